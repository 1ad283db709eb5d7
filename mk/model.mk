# Loop model rules

MODEL_DIR      ?= build/model
MODEL_IVERILOG ?= iverilog -g2012
MODEL_FIT      ?= tests/cases/fit_$(CORNER).txt

# The packages must be read first by Icarus
MODEL_SOURCES := rtl/dll_ctrl_pkg.sv rtl/dll_ctrl_track.sv rtl/dll_ctrl.sv model/dll_fit_pkg.sv \
                 model/dll_line_model.sv model/dll_detector_model.sv model/dll_model_tb.sv
MODEL_VVP     := $(MODEL_DIR)/dll_model_tb.vvp

.PHONY: model-build model-figures

model-build: $(MODEL_VVP)

# Compile under a private name and rename, because several benches may build at once
$(MODEL_VVP): $(MODEL_SOURCES)
	@mkdir -p $(@D)
	$(MODEL_IVERILOG) -s dll_model_tb -o $@.$$$$.tmp $(MODEL_SOURCES) && mv -f $@.$$$$.tmp $@

# Closed-loop figures of one corner's fit
model-figures: $(MODEL_VVP)
	$(PYTHON) -m pitch_skew.model figures $(MODEL_FIT) --build $(MODEL_DIR)
