# DRAWN BLOCKS
# the mixer core and the baseband amplifier

PYTHON ?= python3
SIGNOFF ?= signoff
KLAYOUT ?= klayout

LAYOUT_BLOCKS := mixer_core bb_amp
LAYOUT_GDS := $(LAYOUT_BLOCKS:%=build/gds/%.gds)
LAYOUT_LEAN := $(LAYOUT_BLOCKS:%=build/extracted/%_lean.spice)
LAYOUT_PNG := $(LAYOUT_BLOCKS:%=doc/%_layout.png)
BB_AMP_SOURCES := layout/bb_amp.py layout/bb_amp_caps.py layout/bb_amp_output.py layout/bb_amp_input.py \
	layout/bb_amp_res.py layout/mixer_core.py

.PHONY: layout layout-gds layout-extract layout-png

layout-gds: $(LAYOUT_GDS)

build/gds/mixer_core.gds: layout/mixer_core.py
	mkdir -p $(dir $@)
	$(PYTHON) layout/mixer_core.py $@

build/gds/bb_amp.gds: $(BB_AMP_SOURCES)
	mkdir -p $(dir $@)
	$(PYTHON) layout/bb_amp.py $@

# capacitance-only extraction with parallel fingers merged, which the receiver benches simulate
layout-extract: $(LAYOUT_LEAN)

build/extracted/%_lean.spice: build/gds/%.gds tools/lean_netlist.py
	$(SIGNOFF) extract signoff/$*.toml $*
	$(PYTHON) tools/lean_netlist.py build/extracted/$*.spice $@ cells/$*.spice

# DRC, LVS, extraction and each block's own row
layout: layout-gds
	$(SIGNOFF) run signoff/mixer_core.toml; core=$$?; $(SIGNOFF) run signoff/bb_amp.toml && exit $$core

# pictures for the docs, committed with their generator
layout-png: layout-gds
	for block in $(LAYOUT_BLOCKS); do \
	  $(KLAYOUT) -zz -rd gds=build/gds/$$block.gds -rd png=doc/$${block}_layout.png -r layout/png.py || exit 1; \
	done
