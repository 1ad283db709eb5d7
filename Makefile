# pitch-skew four-phase DLL

SIGNOFF ?= signoff
PYTHON ?= python3
CONFIG := signoff/dll.toml
CORNER ?= tt

.PHONY: all loop build deps test check signoff plots spacing-plot budget-plot layout-plot spacing-blocks clean

all: loop

-include mk/ctrl.mk
-include mk/crossings.mk
-include mk/model.mk

# Python packages that the project imports, installed once
DEPS_STAMP := build/.requirements

deps: $(DEPS_STAMP)

$(DEPS_STAMP): requirements.txt
	@mkdir -p $(@D)
	$(PYTHON) -m pip install -q -r requirements.txt
	@touch $@

# Closed loop at one corner, with the bench's log shown as it runs
# The wire loads stay at their drawn value, because the doubled-load point is a sign-off study. The sign-off
# command's own report goes to a file, because under --at it also names the doubled-load rows of the loop's
# figures, which this run does not measure.
LOOP_OUT := build/signoff_loop_$(CORNER)
LOOP_REPORT := build/signoff_loop_$(CORNER).txt

loop: build
	@rm -rf $(LOOP_OUT) $(LOOP_REPORT)
	@$(SIGNOFF) sim $(CONFIG) loop --corner $(CORNER) --at arb_wire_scale=1 --out $(LOOP_OUT) -j 1 > $(LOOP_REPORT) 2>&1 & \
	  sim=$$!; \
	  while kill -0 $$sim 2>/dev/null && [ -z "$$(find $(LOOP_OUT) -name command.log 2>/dev/null)" ]; do sleep 2; done; \
	  log=$$(find $(LOOP_OUT) -name command.log 2>/dev/null | head -n 1); \
	  if [ -n "$$log" ]; then tail -n +1 -f --pid=$$sim "$$log"; fi; \
	  wait $$sim; status=$$?; \
	  echo "loop at $(CORNER): the sign-off command's report is in $(LOOP_REPORT), exit status $$status"; \
	  exit $$status

# Everything the benches need
build: deps $(CTRL_BUILD)

# Short tests
test: deps
	$(PYTHON) -m pytest -q tests

# Short tests, then the whole sign-off
# The controller's bench and reset test are left to the sign-off, which runs both.
check: build test logic-lint signoff

signoff:
	$(SIGNOFF) run $(CONFIG)

# Datasheet plots from the last whole sign-off run
plots: deps
	$(PYTHON) -m pitch_skew.plots build/signoff/dll --out doc

# Spacing plot from one spacing bench run at tt
SPACING_RUN ?= build/s15_spacing_tt/spec/spacing/tt_arb_wire_scale_1.0

spacing-plot: deps
	$(PYTHON) -m pitch_skew.plots $(SPACING_RUN) --spacing --out doc

# Phase-noise plot from one budget bench run at tt
BUDGET_RUN ?= build/rj_budget_tt/spec/budget/tt_arb_wire_scale_1.0

budget-plot: deps
	$(PYTHON) -m pitch_skew.plots $(BUDGET_RUN) --budget --out doc

# Routed controller plot from the flow's last run, drawn with KLayout's Python module
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)
FLOW_GDS := build/flow/results/asap7/dll_ctrl/base/6_final.gds

layout-plot:
	$(KLAYOUT_PYTHON) flow/layout_plot.py $(FLOW_GDS) --out doc/controller_layout.png --size 700

# Spread with mismatch on one block group at a time, on the named seeds at tt, outside sign-off
# It reuses the header, cells and ngspice start-up file of the spacing run above, at the lock code LOCK that it printed.
LOCK ?= 6 1
BLOCKS_OUT := build/spacing_blocks_tt

spacing-blocks: deps
	@rm -rf $(BLOCKS_OUT) && mkdir -p $(BLOCKS_OUT)
	cp $(SPACING_RUN)/header.spice $(SPACING_RUN)/cells.spice $(BLOCKS_OUT)/
	cd $(CURDIR) && SIGNOFF_DIR=$(CURDIR)/$(BLOCKS_OUT) SIGNOFF_HEADER=$(CURDIR)/$(BLOCKS_OUT)/header.spice \
	  SIGNOFF_NETLIST=$(CURDIR)/$(BLOCKS_OUT)/cells.spice SIGNOFF_VDD=0.7 SIGNOFF_CORNER=tt \
	  SPICE_USERINIT_DIR=$(CURDIR)/$(SPACING_RUN)/../../../spice \
	  $(PYTHON) benches/spacing.py blocks $(LOCK)

clean:
	rm -rf build
