#!/usr/bin/env bash
# Conversion controller through the stock ORFS flow on sky130hd, then sign-off timing and power
set -euo pipefail

: "${FLOW_HOME:?FLOW_HOME must point at OpenROAD-flow-scripts/flow}" "${PDK_ROOT:?PDK_ROOT is not set}"

root=$(cd "$(dirname "$0")/.." && pwd)
work=$root/build/flow
design=sky130hd/onarampstretch_ctrl/base
results=$work/results/$design
reports=$work/reports/$design
logs=$work/logs/$design
liberty=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib
models=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/verilog

# Figures go to stdout, so every tool writes to its own log
run() {
  local log=$1
  shift
  if ! "$@" > "$log" 2>&1; then
    tail -n 30 "$log" >&2
    echo "flow: failed, see $log" >&2
    exit 1
  fi
}

# Stock flow
# Always from an empty folder, so that no figure can come from an earlier netlist.
# MAKEFLAGS is dropped because signoff may call us from make.
rm -rf "$work"
mkdir -p "$work"
run "$work/flow.log" env -u MAKEFLAGS -u MAKELEVEL -u MFLAGS \
  make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" NUM_CORES=2 finish

# Sign-off timing, one session a corner on its own extraction
for corner in slow:ss_100C_1v60:max fast:ff_n40C_1v95:min; do
  IFS=: read -r name library rc <<< "$corner"
  run "$work/sta_$name.log" env FLOW_CORNER="$name" FLOW_LIBERTY="$liberty/sky130_fd_sc_hd__$library.lib" \
    FLOW_NETLIST="$results/6_final.v" FLOW_SDC="$root/flow/ctrl.sdc" FLOW_SPEF="$results/6_final_$rc.spef" \
    FLOW_REPORT="$work/timing_$name.rpt" sta -no_init -exit "$root/flow/sta.tcl"
done

# Activity of the routed netlist in Icarus, twenty 1 us windows of one photon each
# (normal mode, see flow/activity_tb.sv)
run "$work/activity_build.log" iverilog -g2012 -DFUNCTIONAL -DUNIT_DELAY=#1 -o "$work/activity.vvp" \
  "$models/primitives.v" "$models/sky130_fd_sc_hd.v" "$results/6_final.v" "$root/flow/activity_tb.sv"
run "$work/activity.log" vvp -n "$work/activity.vvp" +vcd="$work/activity.vcd"

# Power at typical
run "$work/sta_power.log" env FLOW_CORNER=typical FLOW_LIBERTY="$liberty/sky130_fd_sc_hd__tt_025C_1v80.lib" \
  FLOW_NETLIST="$results/6_final.v" FLOW_SDC="$root/flow/ctrl.sdc" FLOW_SPEF="$results/6_final_nom.spef" \
  FLOW_VCD="$work/activity.vcd" FLOW_SCOPE=activity_tb/dut FLOW_REPORT="$work/power.rpt" \
  sta -no_init -exit "$root/flow/sta.tcl"

cd "$root"
python3 -m onarampstretch.flow_reports \
  --route-metrics "$logs/5_2_route.json" --drc "$reports/5_route_drc.rpt" --antennas "$reports/drt_antennas.log" \
  --timing slow="$work/timing_slow.rpt" --timing fast="$work/timing_fast.rpt" --power "$work/power.rpt"
