#!/usr/bin/env bash
# rtl/sar.sv through the stock ORFS flow in a work folder (default build/flow), timed at both corners
set -euo pipefail

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
work=${1:-$root/build/flow}
mkdir -p "$work"
work=$(cd "$work" && pwd)

# The flow writes only below the work folder, which must not be one of the sources
case "$work/" in
  "$root/build/"*) ;;
  "$root/"*)
    echo "error: work folder $work is inside the sources; use build/ or a folder outside" >&2
    exit 2
    ;;
esac

: "${FLOW_HOME:?FLOW_HOME must point to the ORFS flow folder}"
export FLOW_HOME
export NUM_CORES=${NUM_CORES:-3}

# The flow's Makefile is not safe in parallel (its .sdc files come out of the .odb rules), and a
# parent make's -j reaches it through MAKEFLAGS, so it runs on its own settings
unset MAKEFLAGS MFLAGS MAKELEVEL

# Yosys's abc hangs on this machine when TMPDIR is long and TERM is unset or dumb
export TMPDIR=/tmp

# Fresh run
rm -rf "$work/logs" "$work/objects" "$work/reports" "$work/results"
rm -f "$work"/timing_*.rpt "$work"/timing_*.err

start=$(date +%s)
(cd "$work" && make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work") \
  > "$work/flow.log" 2>&1 || {
  tail -n 40 "$work/flow.log" >&2
  echo "error: the flow failed, see $work/flow.log" >&2
  exit 1
}
seconds=$(( $(date +%s) - start ))

# Timing at each corner, with one Liberty loaded at a time
platform=$FLOW_HOME/platforms/ihp-sg13g2
results=$work/results/ihp-sg13g2/sar/base
for corner in slow fast; do
  case $corner in
    slow) lib=$platform/lib/sg13g2_stdcell_slow_1p08V_125C.lib ;;
    fast) lib=$platform/lib/sg13g2_stdcell_fast_1p32V_m40C.lib ;;
  esac
  SAR_CORNER=$corner SAR_LIB=$lib SAR_RESULTS=$results SAR_SDC=$root/flow/constraint.sdc \
    openroad -no_init -no_splash -exit -threads 1 "$root/flow/timing.tcl" \
    > "$work/timing_$corner.rpt" 2> "$work/timing_$corner.err" || {
    cat "$work/timing_$corner.err" >&2
    echo "error: timing at the $corner corner failed, see $work/timing_$corner.rpt" >&2
    exit 1
  }
done

echo "flow: routed in $seconds s on $NUM_CORES cores, timing reports in $work"
