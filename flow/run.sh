#!/bin/bash
# Stock OpenROAD flow on cal_sar for sky130hd, then the figures of bench logic_flow.
set -euo pipefail

ROOT=$(cd "$(dirname "$0")/.." && pwd)
WORK=$ROOT/build/flow
RESULTS=$WORK/results/sky130hd/cal_sar/base
LOGS=$WORK/logs/sky130hd/cal_sar/base
LIB_DIR=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib

fail() { echo "logic_flow: $*" >&2; exit 1; }

# FLOW
# a fresh run, apart from any make that called this; TMPDIR=/tmp, since Yosys's abc hangs with a long one
rm -rf "$WORK"
mkdir -p "$WORK"
cd "$WORK"
env -u MAKEFLAGS -u MFLAGS -u MAKELEVEL TMPDIR=/tmp \
  make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$ROOT/flow/config.mk" > flow.log 2>&1 \
  || { tail -n 20 flow.log >&2; fail "the flow failed, see build/flow/flow.log"; }

# VIOLATIONS
# the route step's metrics (5_2_route.json): DRC markers after the router's last iteration (5_route_drc.rpt)
# and nets that break the antenna rule in check_antennas after routing (drt_antennas.log); unrouted nets stop the flow
metric() {
  python3 -c 'import json, sys; print(json.load(open(sys.argv[1]))[sys.argv[2]])' "$LOGS/5_2_route.json" "$1" \
    | grep -E '^[0-9]+$' || fail "no integer $1 in 5_2_route.json"
}
drc=$(metric detailedroute__route__drc_errors)
antenna=$(metric detailedroute__antenna__violating__nets)

# SLACK
# OpenSTA on the final layout, one corner loaded at a time, with the flow's RCX parasitics and clocks propagated
slack() {
  cat > "sta_$1.tcl" <<TCL
read_db $RESULTS/6_final.odb
read_liberty $LIB_DIR/$2
read_sdc $ROOT/flow/cal_sar.sdc
read_spef $RESULTS/6_final.spef
set_propagated_clock [all_clocks]
report_worst_slack -max -digits 3
report_worst_slack -min -digits 3
TCL
  openroad -no_init -no_splash -exit -threads 2 "sta_$1.tcl" > "sta_$1.log" 2>&1 || fail "OpenSTA failed at $1"
  for check in max min; do
    grep -E "^worst slack $check -?[0-9]+\.[0-9]+$" "sta_$1.log" | awk '{print $4}' | grep . \
      || fail "no worst $check slack at $1, see build/flow/sta_$1.log"
  done
}
slow=($(slack slow sky130_fd_sc_hd__ss_100C_1v60.lib))
fast=($(slack fast sky130_fd_sc_hd__ff_n40C_1v95.lib))
[ ${#slow[@]} -eq 2 ] && [ ${#fast[@]} -eq 2 ] || fail "slack not read at both corners"

echo "violations = $((drc + antenna))"
awk -v a="${slow[0]}" -v b="${fast[0]}" 'BEGIN { print "setup_slack_ns = " (a < b ? a : b) }'
awk -v a="${slow[1]}" -v b="${fast[1]}" 'BEGIN { print "hold_slack_ns = " (a < b ? a : b) }'
