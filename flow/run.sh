#!/usr/bin/env bash
# ------------------------------------------------------------------------
# run.sh  the sequencer through the stock ORFS flow
# ------------------------------------------------------------------------
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=$(realpath -m "${SIGNOFF_DIR:-$root/build/flow}/orfs")

export PROJECT_DIR=$root FLOW_DIR=$root/flow
rm -rf "$work"
mkdir -p "$work"

# ---------------------------------------------------------------- flow
if ! make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" \
        NUM_CORES=1 finish > "$work/flow.log" 2>&1; then
    tail -n 40 "$work/flow.log" >&2
    echo "run.sh: the flow stopped, see $work/flow.log" >&2
    exit 1
fi

results=$work/results/ihp-sg13g2/sequencer/base
reports=$work/reports/ihp-sg13g2/sequencer/base
logs=$work/logs/ihp-sg13g2/sequencer/base

# ---------------------------------------------------------------- routed timing
lib=$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib
for corner in slow fast; do
    case $corner in
        slow) liberty=$lib/sg13g2_stdcell_slow_1p08V_125C.lib ;;
        fast) liberty=$lib/sg13g2_stdcell_fast_1p32V_m40C.lib ;;
    esac
    ODB=$results/6_final.odb LIBERTY=$liberty SPEF=$work/$corner.spef \
    RCX_RULES=$FLOW_HOME/platforms/ihp-sg13g2/rcx_patterns.rules \
    SEQUENCER_SDC=$root/flow/sequencer.sdc \
        openroad -no_init -threads 1 -exit "$root/flow/corner_timing.tcl" \
        > "$work/timing_$corner.rpt" 2>&1 \
        || { tail -n 20 "$work/timing_$corner.rpt" >&2; exit 1; }
done

# ---------------------------------------------------------------- figures
exec python3 "$root/scripts/flow_report.py" \
    --timing slow="$work/timing_slow.rpt" --timing fast="$work/timing_fast.rpt" \
    --drc "$reports/5_route_drc.rpt" --route-log "$logs/5_2_route.log" \
    --netlist "$results/6_final.v"
