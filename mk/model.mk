# MODEL

MODEL_DIR := build/model
SWEEP_DIR := build/sweep
SWEEP_CORNERS := tt ss_cold ff_hot
SWEEP_LOS := 1g 0.8g

.PHONY: model sweep

# equation checks of model/rx_model.sv, then block runs, fit and the 16 codes at one corner
model: cosim layout-extract python-deps
	$(PYTHON) -m pytest -q tests/test_rx_model.py
	$(SIGNOFF) sim $(CONFIG) if_sweep --corner $(call corner_name,$(CORNER)) --out $(MODEL_DIR)/$(CORNER)
	@echo "model: parameters in $(MODEL_DIR)/$(CORNER)/spec/if_sweep/$(call corner_name,$(CORNER))/params.txt"

# each LO in turn, its three corners side by side; the table records a failed run too, then make fails
sweep: cosim layout-extract python-deps
	rm -rf $(SWEEP_DIR)
	for lo in $(SWEEP_LOS); do \
	  mkdir -p $(SWEEP_DIR)/$$lo; \
	  for corner in $(SWEEP_CORNERS); do \
	    $(SIGNOFF) sim $(CONFIG) if_sweep --corner $$corner --at flo=$$lo --out $(SWEEP_DIR)/$$lo/$$corner \
	      > $(SWEEP_DIR)/$$lo/$$corner.log 2>&1 & \
	  done; wait; \
	done
	cat $(SWEEP_DIR)/*/*.log
	$(PYTHON) tools/sweep_table.py $(SWEEP_DIR) "make sweep on commit $$(git rev-parse --short HEAD)$$(git diff --quiet HEAD -- . ':!doc' || echo ' with local changes')"
