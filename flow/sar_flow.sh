#!/bin/bash
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
cd "$root"
work=${SIGNOFF_DIR:-$root/build/flow}/orfs
: "${FLOW_HOME:?FLOW_HOME is not set}"
: "${PDK_ROOT:?PDK_ROOT is not set}"
export LATTICE_ROOT=$root

orfs=(make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" NUM_CORES=1)
results=$work/results/sky130hd/trim_sar/base
reports=$work/reports/sky130hd/trim_sar/base
logs=$work/logs/sky130hd/trim_sar/base

# FLOW
rm -rf "$work"
mkdir -p "$work"
if ! "${orfs[@]}" finish > "$work/flow.log" 2>&1; then
    tail -n 40 "$work/flow.log"
    echo "sar_flow: the stock flow failed, see $work/flow.log" >&2
    exit 1
fi

# TIMING, ONE CORNER A SESSION
export SAR_ODB=$results/6_final.odb
export SAR_SPEF=$results/6_final.spef
export SAR_SDC_FILE=$root/flow/trim_sar.sdc
for corner in slow fast; do
    variable=${corner^^}_LIB_FILES
    SAR_LIBS=$("${orfs[@]}" -s "print-$variable" | sed -n "s/^$variable: //p")
    if [[ -z $SAR_LIBS ]]; then
        echo "sar_flow: the flow names no $variable" >&2
        exit 1
    fi
    export SAR_LIBS SAR_CORNER=$corner
    openroad -no_init -no_splash -exit -threads 1 "$root/flow/timing.tcl" > "$work/timing_$corner.log" 2>&1 || {
        tail -n 20 "$work/timing_$corner.log"
        echo "sar_flow: timing at the $corner corner failed" >&2
        exit 1
    }
done

# FIGURES
python3 -m lattice.flow --timing "$work"/timing_slow.log "$work"/timing_fast.log \
    --drc "$reports/5_route_drc.rpt" --route-log "$logs/5_2_route.log"
