# DLL controller rules

CTRL_DIR      ?= build/ctrl
CTRL_IVERILOG ?= iverilog -g2012
CTRL_VVP      ?= vvp -n
CTRL_YOSYS    ?= yosys

# The package must be read first by Icarus
CTRL_RTL      := rtl/dll_ctrl_pkg.sv rtl/dll_ctrl_track.sv rtl/dll_ctrl.sv
CTRL_TB       := model/dll_fit_pkg.sv model/dll_line_model.sv model/dll_detector_model.sv tb/dll_loop_model.sv tb/dll_ctrl_tb.sv
CTRL_COSIM    := $(CTRL_DIR)/ctrl_cosim.vvp
CTRL_TB_VVP   := $(CTRL_DIR)/dll_ctrl_tb.vvp
CTRL_RESET_VVP := $(CTRL_DIR)/dll_ctrl_reset_tb.vvp

# Products the benches need, and the controller's own checks
CTRL_BUILD  := $(CTRL_COSIM)
CTRL_TESTS  := logic-tb logic-reset logic-lint

.PHONY: ctrl-cosim logic-tb-build logic-reset-build logic-tb logic-reset logic-lint

# Compile under a private name and rename, because several sign-off benches
# may build the same file at once.
define ctrl_compile
	@mkdir -p $(@D)
	$(CTRL_IVERILOG) -s $(1) -o $@.$$$$.tmp $(2) && mv -f $@.$$$$.tmp $@
endef

ctrl-cosim: $(CTRL_COSIM)
logic-tb-build: $(CTRL_TB_VVP)
logic-reset-build: $(CTRL_RESET_VVP)

$(CTRL_COSIM): $(CTRL_RTL) benches/ctrl_cosim.sv
	$(call ctrl_compile,ctrl_cosim,$(CTRL_RTL) benches/ctrl_cosim.sv)

$(CTRL_TB_VVP): $(CTRL_RTL) $(CTRL_TB)
	$(call ctrl_compile,dll_ctrl_tb,$(CTRL_RTL) $(CTRL_TB))

$(CTRL_RESET_VVP): $(CTRL_RTL) tb/dll_ctrl_reset_tb.sv
	$(call ctrl_compile,dll_ctrl_reset_tb,$(CTRL_RTL) tb/dll_ctrl_reset_tb.sv)

# Run the testbench through its bench, which names every failed case and counts the listed misses apart
logic-tb: $(CTRL_TB_VVP)
	$(PYTHON) benches/logic.py

logic-reset: $(CTRL_RESET_VVP)
	$(CTRL_VVP) $< | tee $(CTRL_DIR)/logic_reset.log
	@grep -q '^reset unknown outputs: 0$$' $(CTRL_DIR)/logic_reset.log

logic-lint: $(CTRL_RTL)
	@mkdir -p $(CTRL_DIR)
	$(CTRL_YOSYS) -q -l $(CTRL_DIR)/logic_lint.log -p "read_slang rtl/*.sv; synth -top dll_ctrl; tee -o $(CTRL_DIR)/logic_stat.txt stat"
	@grep 'cells$$' $(CTRL_DIR)/logic_stat.txt
