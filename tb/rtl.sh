#!/bin/sh
# Logic testbench and reset test of trip_ctrl in Icarus
set -e
out=${SIGNOFF_DIR:-build/rtl}
mkdir -p "$out"

iverilog -g2012 -Wall -o "$out/bench.vvp" rtl/trip_ctrl.sv tb/trip_top_model.sv tb/trip_ctrl_tb.sv
iverilog -g2012 -Wall -o "$out/reset.vvp" rtl/trip_ctrl.sv tb/trip_ctrl_reset.sv

# Each run must end by printing its figure, or the bench fails.
status=0
for run in bench reset; do
  vvp -n "$out/$run.vvp" > "$out/$run.log" 2>&1 || status=1
  cat "$out/$run.log"
done
grep -q '^failures = [0-9][0-9]*$' "$out/bench.log" || { echo "testbench printed no failure count"; status=1; }
grep -q '^reset_unknown = [0-9][0-9]*$' "$out/reset.log" || { echo "reset test printed no count"; status=1; }
exit $status
