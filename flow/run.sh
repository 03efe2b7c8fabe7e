#!/usr/bin/env bash
set -euo pipefail
root=$(pwd)
work=$root/build/flow
rm -rf "$work"
mkdir -p "$work"

make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" SEGTRACE_ROOT="$root" \
  finish > "$work/flow.log" 2>&1 || { tail -n 30 "$work/flow.log" >&2; exit 1; }

results=$work/results/ihp-sg13g2/ring_counter/base
platform=$FLOW_HOME/platforms/ihp-sg13g2/lib
for corner in slow fast; do
  case $corner in
    slow) lib=$platform/sg13g2_stdcell_slow_1p08V_125C.lib ;;
    fast) lib=$platform/sg13g2_stdcell_fast_1p32V_m40C.lib ;;
  esac
  RESULTS=$results LIBERTY=$lib SDC=$root/flow/constraint.sdc \
    openroad -exit -no_init "$root/flow/sta.tcl" > "$work/sta_$corner.log" 2>&1 \
    || { tail -n 20 "$work/sta_$corner.log" >&2; exit 1; }
done

python3 "$root/flow/figures.py" "$work"
