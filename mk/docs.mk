# DATASHEET, TABLES AND PLOTS

PYTHON ?= python3
SIGNOFF ?= signoff
DOCS_CONFIG ?= signoff/robin_quad.toml
DOCS_BUILD := build/docs
DOCS_CODES := 0 7 15
# changes under doc/ (the data that these runs write) do not count as local changes
DOCS_COMMIT := $(shell git rev-parse --short HEAD 2>/dev/null || echo "an unknown commit")$(shell git diff --quiet HEAD -- . ':!doc' 2>/dev/null || echo ' with local changes')
PYTHON_MODULES := numpy pytest matplotlib

# the signoff run that the tables are taken from, and its name in them
RUN ?= build/signoff/robin_quad
RUN_LABEL ?=

# tt at three codes, and the slow and fast corners at both ends of the code
DOCS_PASSBAND_RUNS := $(addprefix docs-passband-tt-,$(DOCS_CODES)) \
  docs-passband-ss_cold-0 docs-passband-ss_cold-15 docs-passband-ff_hot-0 docs-passband-ff_hot-15

.PHONY: python-deps docs docs-data docs-cal-trace $(DOCS_PASSBAND_RUNS)

# PYTHON PACKAGES
python-deps:
	@for module in $(PYTHON_MODULES); do \
	  $(PYTHON) -c "import $$module" 2>/dev/null && continue; \
	  $(PYTHON) -m pip install -q --disable-pip-version-check $$module 2>&1 | grep -v "running pip as the 'root' user"; \
	  $(PYTHON) -c "import $$module" || { echo "python-deps: $$module did not install" >&2; exit 1; }; \
	done

# TABLES AND PLOTS FROM doc/data
# the passband plot needs the model's curves, which `make sweep` writes into doc/data
docs: python-deps
	@test -n '$(RUN_LABEL)' || { echo "make docs: give RUN_LABEL, the name of the run in RUN ($(RUN))" >&2; exit 1; }
	$(PYTHON) tools/results_table.py $(RUN) --label '$(RUN_LABEL)' --readme README.md --datasheet doc/datasheet.md
	$(PYTHON) tools/plots.py s11 doc/data doc/s11_tt.png
	$(PYTHON) tools/plots.py passband doc/data doc/passband_tt.png
	$(PYTHON) tools/plots.py cal doc/data/cal_trace_tt.csv doc/cal_trace_tt.png

# TRANSISTOR RUNS BEHIND doc/data
# docs-passband-CORNER-CODE: two 2.5 us transients of the whole receiver side by side, 25 to 50 CPU
# minutes each; make -j4 runs four at once
docs-data: $(DOCS_PASSBAND_RUNS) docs-cal-trace

# CORNER-CODE into its corner and its code
docs_corner = $(word 1,$(subst -, ,$(1)))
docs_code = $(word 2,$(subst -, ,$(1)))
docs_passband_sim = signoff sim $(DOCS_CONFIG) passband --corner $(call docs_corner,$(1)) --at if_code=$(call docs_code,$(1))

$(DOCS_PASSBAND_RUNS): docs-passband-%: python-deps cosim layout-extract
	$(call docs_passband_sim,$*) --out $(DOCS_BUILD)/passband_$*
	$(PYTHON) tools/plots.py passband-data $(DOCS_BUILD)/passband_$* \
	  doc/data/passband_$(call docs_corner,$*)_code$(call docs_code,$*).csv \
	  --source '$(call docs_passband_sim,$*) on $(DOCS_COMMIT)'

docs-cal-trace: python-deps cosim
	$(SIGNOFF) sim $(DOCS_CONFIG) cal --corner tt --out $(DOCS_BUILD)/cal_tt
	$(PYTHON) tools/cal_trace.py $(DOCS_BUILD)/cal_tt doc/data/cal_trace_tt.csv --work $(DOCS_BUILD)/cal_trace \
	  --source 'the calibration deck of benches/cal_run.py with its waveforms written, from signoff sim $(DOCS_CONFIG) cal --corner tt on $(DOCS_COMMIT)'
