# CALIBRATION LOGIC

COSIM_DIR := build/cosim
COSIM_LIB := $(COSIM_DIR)/cal_sar_cosim.so
CAL_SAR_RTL := rtl/cal_sar_cosim.sv rtl/cal_sar.sv
LOGIC_DIR := build/logic

.PHONY: cosim cosim_clean_clone logic logic_reset

cosim: $(COSIM_LIB)

# vlnggen names its output after the first .v argument, so .sv sources leave it as .so
$(COSIM_LIB): $(CAL_SAR_RTL)
	rm -rf $(COSIM_DIR)
	mkdir -p $(COSIM_DIR)
	cd $(COSIM_DIR) && ngspice vlnggen -- --top-module cal_sar_cosim -Wall $(addprefix $(CURDIR)/,$(CAL_SAR_RTL))
	test -f $(COSIM_DIR)/.so
	mv $(COSIM_DIR)/.so $@

# the committed tree alone must build the library
cosim_clean_clone:
	rm -rf build/clean_clone
	git clone --quiet . build/clean_clone
	$(MAKE) -C build/clean_clone -f mk/logic.mk cosim
	test -f build/clean_clone/$(COSIM_LIB)

# the figure must be printed, and signoff judges its value
logic: $(LOGIC_DIR)/tb_cal_sar.vvp
	vvp -n $< > $(LOGIC_DIR)/tb_cal_sar.log
	cat $(LOGIC_DIR)/tb_cal_sar.log
	grep -q "^failures = [0-9][0-9]*$$" $(LOGIC_DIR)/tb_cal_sar.log

logic_reset: $(LOGIC_DIR)/tb_reset.vvp
	vvp -n $< > $(LOGIC_DIR)/tb_reset.log
	cat $(LOGIC_DIR)/tb_reset.log
	grep -q "^unknown_outputs = [0-9][0-9]*$$" $(LOGIC_DIR)/tb_reset.log

# the logic bench runs cal_sar around the replica's model
$(LOGIC_DIR)/tb_cal_sar.vvp: model/replica_model.sv

$(LOGIC_DIR)/%.vvp: tests/logic/%.sv rtl/cal_sar.sv
	mkdir -p $(LOGIC_DIR)
	iverilog -g2012 -Wall -Wno-timescale -o $@ $^
