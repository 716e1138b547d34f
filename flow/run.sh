#!/usr/bin/env bash
# trip_ctrl through the stock OpenROAD flow, then timing at both corners and the figures
set -euo pipefail
root=$(cd "$(dirname "$0")/.." && pwd)
export FLOW_HOME=${FLOW_HOME:-/opt/orfs/flow}
export TRIP_CTRL_RTL=${TRIP_CTRL_RTL:-$root/rtl/trip_ctrl.sv}
work=$root/build/flow
results=$work/results/ihp-sg13g2/trip_ctrl/base
libs=$FLOW_HOME/platforms/ihp-sg13g2/lib

[ -s "$TRIP_CTRL_RTL" ] || { echo "flow: no RTL at $TRIP_CTRL_RTL" >&2; exit 1; }
rm -rf "$work" && mkdir -p "$work"

# The flow's own log is long, so it goes to a file and only the figures reach stdout.
start=$(date +%s)
(cd "$work" && make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" \
  NUM_CORES="${FLOW_CORES:-4}" finish) > "$work/flow.log" 2>&1 \
  || { tail -n 30 "$work/flow.log" | sed 's/^/flow: /' >&2; echo "flow: the stock flow failed, see $work/flow.log" >&2; exit 1; }

# Sign-off timing, one corner loaded at a time
for corner in slow fast; do
  case $corner in
    slow) lib=$libs/sg13g2_stdcell_slow_1p08V_125C.lib ;;
    fast) lib=$libs/sg13g2_stdcell_fast_1p32V_m40C.lib ;;
  esac
  RESULTS=$results CORNER_LIB=$lib SDC=$root/flow/trip_ctrl.sdc \
    openroad -exit -no_init -threads 1 "$root/flow/sta.tcl" > "$work/sta_$corner.log" 2>&1 \
    || { echo "flow: timing at the $corner corner failed, see $work/sta_$corner.log" >&2; exit 1; }
done
echo "flow: $(( $(date +%s) - start )) s wall" >&2

python3 "$root/measure/flow.py" "$work"
