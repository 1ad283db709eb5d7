# Crossings outside CI

CROSSINGS := ss_cold ff_hot_low ss_low_passives ff_high_passives

.PHONY: crossings $(addprefix crossing-,$(CROSSINGS))

# Run the points side by side with make -j, then write the document
crossings: $(addprefix crossing-,$(CROSSINGS))
	$(PYTHON) -m pitch_skew.crossings --write doc/crossings.rst

$(addprefix crossing-,$(CROSSINGS)): crossing-%: build
	$(PYTHON) -m pitch_skew.crossings --point $*
