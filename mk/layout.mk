# DRAWN MIXER CORE

LAYOUT_GDS := build/gds/mixer_core.gds
LAYOUT_PNG := doc/mixer_core_layout.png
PYTHON ?= python3
SIGNOFF ?= signoff
KLAYOUT ?= klayout

LAYOUT_EXTRACTED := build/extracted/mixer_core.spice
LAYOUT_LEAN := build/extracted/mixer_core_lean.spice

.PHONY: layout layout-gds layout-extract layout-png

layout-gds: $(LAYOUT_GDS)

$(LAYOUT_GDS): layout/mixer_core.py
	mkdir -p $(dir $@)
	$(PYTHON) layout/mixer_core.py $@

# capacitance-only extraction with parallel fingers merged, which the receiver benches simulate
layout-extract: $(LAYOUT_LEAN)

$(LAYOUT_LEAN): $(LAYOUT_GDS) tools/lean_netlist.py
	$(SIGNOFF) extract signoff/mixer_core.toml mixer_core
	$(PYTHON) tools/lean_netlist.py $(LAYOUT_EXTRACTED) $@

# DRC, LVS, extraction and the core's row
layout: layout-gds
	$(SIGNOFF) run signoff/mixer_core.toml

# picture for the docs, committed with its generator
layout-png: layout-gds
	$(KLAYOUT) -zz -rd gds=$(LAYOUT_GDS) -rd png=$(LAYOUT_PNG) -r layout/mixer_core_png.py
