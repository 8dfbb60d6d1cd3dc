# OPENROAD FLOW ON THE CALIBRATION LOGIC

.PHONY: logic_flow

# the figures must be printed, and signoff judges their values
logic_flow:
	flow/run.sh
