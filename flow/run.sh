#!/usr/bin/env bash
# Run from the project root: flow/run.sh
set -euo pipefail

root=$(pwd)
work=$root/build/flow
results=$work/results/sky130hd/sumcolp_cal/base
logs=$work/logs/sky130hd/sumcolp_cal/base
flow=(make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" NUM_CORES=2)

# STOCK FLOW
rm -rf "$work"
mkdir -p "$work"
"${flow[@]}" > "$work/flow.log" 2>&1 || { tail -30 "$work/flow.log"; exit 1; }

for file in 6_final.v 6_final.spef; do
    test -s "$results/$file" || { echo "flow left no $file" >&2; exit 1; }
done

# SIGN-OFF TIMING
for corner in slow fast; do
    variable=${corner^^}_LIB_FILES
    lib=$("${flow[@]}" -s "print-$variable" | sed -n "s/^$variable: *//p")
    test -s "$lib" || { echo "no single Liberty file for the $corner corner" >&2; exit 1; }
    LIB=$lib NETLIST=$results/6_final.v SPEF=$results/6_final.spef SDC=$root/flow/constraint.sdc \
        sta -no_init -no_splash -exit "$root/flow/sta.tcl" > "$work/sta_$corner.log" 2>&1 \
        || { tail -20 "$work/sta_$corner.log"; exit 1; }
done

# FIGURES
python3 flow/figures.py "$work/sta_slow.log" "$work/sta_fast.log" \
    "$work/reports/sky130hd/sumcolp_cal/base/5_route_drc.rpt" "$logs/5_2_route.log"
