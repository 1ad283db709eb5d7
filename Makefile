# pitch-skew four-phase DLL

SIGNOFF ?= signoff
PYTHON ?= python3
CONFIG := signoff/dll.toml
CORNER ?= tt

.PHONY: all loop build test check signoff plots clean

all: loop

-include mk/ctrl.mk
-include mk/crossings.mk
-include mk/model.mk

# Closed loop at one corner
loop: build
	$(SIGNOFF) sim $(CONFIG) loop --corner $(CORNER) --out build/signoff_loop_$(CORNER)

# Everything the benches need
build: $(CTRL_BUILD)

# Short tests
test:
	$(PYTHON) -m pytest -q tests

# Short tests, then the whole sign-off
check: build test $(CTRL_TESTS) signoff

signoff:
	$(SIGNOFF) run $(CONFIG)

# Datasheet plots from the last whole sign-off run (needs matplotlib)
plots:
	$(PYTHON) -m pitch_skew.plots build/signoff/dll --out doc

clean:
	rm -rf build
