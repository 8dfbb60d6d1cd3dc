# MODEL

MODEL_DIR := build/model
SWEEP_DIR := build/sweep
SWEEP_CORNERS := tt ss_cold ff_hot

.PHONY: model sweep

# equation checks of model/rx_model.sv, then block runs, fit and the 16 codes at one corner
model: cosim layout-extract python-deps
	$(PYTHON) -m pytest -q tests/test_rx_model.py
	$(SIGNOFF) sim $(CONFIG) if_sweep --corner $(call corner_name,$(CORNER)) --out $(MODEL_DIR)/$(CORNER)
	@echo "model: parameters in $(MODEL_DIR)/$(CORNER)/spec/if_sweep/$(call corner_name,$(CORNER))/params.txt"

# the three corners side by side; the table records a failed corner too, then make fails
sweep: cosim layout-extract python-deps
	rm -rf $(SWEEP_DIR)
	mkdir -p $(SWEEP_DIR)
	for corner in $(SWEEP_CORNERS); do \
	  $(SIGNOFF) sim $(CONFIG) if_sweep --corner $$corner --out $(SWEEP_DIR)/$$corner > $(SWEEP_DIR)/$$corner.log 2>&1 & \
	done; wait
	cat $(SWEEP_DIR)/*.log
	$(PYTHON) tools/sweep_table.py $(SWEEP_DIR) "make sweep on commit $$(git rev-parse --short HEAD)$$(git diff --quiet HEAD -- . ':!doc' || echo ' with local changes')"
