#!/bin/bash
# Runs the controller through the stock ORFS flow into WORK and prints its figures.
set -euo pipefail

if [ $# -ne 1 ]; then
  echo "usage: flow/run.sh WORK" >&2
  exit 2
fi

root=$(cd "$(dirname "$0")/.." && pwd)
mkdir -p "$1"
work=$(cd "$1" && pwd)
# The machine image keeps OpenROAD-flow-scripts there when FLOW_HOME is not set.
export FLOW_HOME=${FLOW_HOME:-/opt/orfs/flow}
[ -f "$FLOW_HOME/Makefile" ] || { echo "flow: no OpenROAD-flow-scripts in $FLOW_HOME" >&2; exit 1; }
for tool in yosys openroad sta; do
  command -v $tool >/dev/null || { echo "flow: $tool is not on PATH" >&2; exit 1; }
done

# FLOW
# Every run starts clean, so no stage is reused from an older RTL or constraint.
rm -rf "$work/orfs" "$work/final"
make -C "$FLOW_HOME" --no-print-directory \
  DESIGN_CONFIG="$root/flow/config.mk" PAILDO_ROOT="$root" \
  WORK_HOME="$work/orfs" NUM_CORES="${NUM_CORES:-2}" \
  finish > "$work/flow.log" 2>&1 || { tail -30 "$work/flow.log" >&2; echo "flow: ORFS failed, see $work/flow.log" >&2; exit 1; }

# FINAL FILES
stage=ihp-sg13g2/ldo_controller/base
results=$work/orfs/results/$stage
mkdir -p "$work/final"
cp "$results/6_final.v"    "$work/final/ldo_controller.v"
cp "$results/6_final.spef" "$work/final/ldo_controller.spef"
cp "$results/6_final.sdc"  "$work/final/ldo_controller.sdc"
cp "$results/6_final.odb"  "$work/final/ldo_controller.odb"
cp "$results/1_2_yosys.v"  "$work/final/ldo_controller.synth.v"
cp "$work/orfs/reports/$stage/5_route_drc.rpt" "$work/final/route_drc.rpt"
cp "$work/orfs/logs/$stage/5_2_route.log" "$work/final/route.log"

# REPORTS
# One openroad session for each corner, so no latency mixes the two.
lib_dir=$FLOW_HOME/platforms/ihp-sg13g2/lib
for corner in slow fast; do
  case $corner in
    slow) liberty=$lib_dir/sg13g2_stdcell_slow_1p08V_125C.lib ;;
    fast) liberty=$lib_dir/sg13g2_stdcell_fast_1p32V_m40C.lib ;;
  esac
  (cd "$work/final" && PAILDO_CORNER=$corner PAILDO_LIBERTY=$liberty \
    openroad -exit -no_init "$root/flow/report.tcl") > "$work/final/report_$corner.log" 2>&1 \
    || { tail -30 "$work/final/report_$corner.log" >&2; echo "flow: the $corner timing report failed" >&2; exit 1; }
done

cd "$root"
python3 -m paildo.flow_report "$work/final"
