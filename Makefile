CORNER ?= tt
TEMP ?= 27
VDD ?= 1.8
IF ?= 10
JOBS ?= 3
# signoff's jobs times each bench's own runs at once (BENCH_JOBS) stays within the cores. Four jobs of
# two runs fill eight; with three times that many a receiver transient took five times the CPU.
CORES := $(shell nproc)
SIGNOFF_JOBS ?= $(shell n=$(CORES); [ $$n -lt 4 ] && echo $$n || echo 4)
SIGNOFF_JOBS := $(SIGNOFF_JOBS)
BENCH_JOBS ?= $(shell n=$$(( $(CORES) / $(SIGNOFF_JOBS) )); [ $$n -lt 1 ] && echo 1 || echo $$n)
BENCH_JOBS := $(BENCH_JOBS)
export BENCH_JOBS

CONFIG := signoff/robin_quad.toml
PYTHON ?= python3
SIGNOFF ?= signoff

# process corner to the configuration's corner, whose passives follow the process
corner_name = $(if $(filter tt,$(1)),tt,$(if $(filter ss,$(1)),ss_cold,ff_hot))

.PHONY: all tb cal test unit signoff signoff-core signoff-amp signoff-receiver crossings check-args clean

all: cosim

include mk/logic.mk
include mk/flow.mk
include mk/model.mk
include mk/layout.mk
include mk/docs.mk

check-args:
	@$(PYTHON) tools/check_args.py '$(CORNER)' '$(TEMP)' '$(VDD)' '$(IF)'

# WHOLE RECEIVER
tb: check-args cosim python-deps
	$(SIGNOFF) sim $(CONFIG) tb --corner $(call corner_name,$(CORNER)) --at temp=$(TEMP) --at vdd=$(VDD) --at if_mhz=$(IF)

# CALIBRATION
cal: check-args cosim python-deps
	$(SIGNOFF) sim $(CONFIG) cal --corner $(call corner_name,$(CORNER)) --at temp=$(TEMP) --at vdd=$(VDD)

# TESTS
unit: python-deps
	$(PYTHON) -m pytest -q tests

# the unit tests, the builds, the logic benches and the drawn blocks' sign-off side by side (a few runs
# at once), then the receiver's sign-off alone on the machine; each part runs whatever the others give
test: python-deps
	$(MAKE) --no-print-directory -k -j3 -Otarget unit cosim logic logic_reset signoff-core signoff-amp; first=$$?; \
	  $(MAKE) --no-print-directory signoff-receiver && exit $$first

# every configuration in signoff/; both run whatever the first gives
signoff: cosim layout-extract python-deps
	$(MAKE) --no-print-directory signoff-core; core=$$?; $(MAKE) --no-print-directory signoff-amp; amp=$$?; \
	  $(MAKE) --no-print-directory signoff-receiver && exit $$(( core || amp ))

signoff-core: layout-extract python-deps
	$(SIGNOFF) run -j $(SIGNOFF_JOBS) signoff/mixer_core.toml

signoff-amp: layout-extract python-deps
	$(SIGNOFF) run -j $(SIGNOFF_JOBS) signoff/bb_amp.toml

signoff-receiver: cosim layout-extract python-deps
	$(SIGNOFF) run -j $(SIGNOFF_JOBS) $(CONFIG)

# CROSSINGS
# outside CI: every bench's shortest run at the crossings, table in doc/crossings.md
crossings: cosim layout-extract python-deps
	$(PYTHON) tools/crossings.py --jobs $(JOBS)

clean:
	rm -rf build
