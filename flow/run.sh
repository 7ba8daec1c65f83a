#!/usr/bin/env bash
# ------------------------------------------------------------------------
# run.sh  the sequencer through the stock ORFS flow
# ------------------------------------------------------------------------
# `flow/run.sh build NAME [PARAMETER=VALUE ...]` routes one variant into
# build/flow/NAME (make build). With no arguments it times both routed
# variants as built and prints the figures of the sequencer_flow bench.
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
built=$root/build/flow
variants=(sequencer sequencer_fastwake)
lib=${PDK_ROOT:?run.sh: PDK_ROOT is not set}/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib
: "${FLOW_HOME:?run.sh: FLOW_HOME is not set}"

export PROJECT_DIR=$root FLOW_DIR=$root/flow

results() { echo "$built/$1/orfs/results/ihp-sg13g2/sequencer/base"; }
reports() { echo "$built/$1/orfs/reports/ihp-sg13g2/sequencer/base"; }
logs()    { echo "$built/$1/orfs/logs/ihp-sg13g2/sequencer/base"; }

# ---------------------------------------------------------------- build
if [[ ${1:-} == build ]]; then
    (( $# >= 2 )) || { echo "run.sh: build NAME [PARAMETER=VALUE ...]" >&2; exit 2; }
    name=$2
    shift 2
    parameters=()
    for setting in "$@"; do
        [[ $setting == *=* ]] || { echo "run.sh: '$setting' is not PARAMETER=VALUE" >&2; exit 2; }
        parameters+=("${setting%%=*} ${setting#*=}")
    done

    work=$built/$name
    rm -rf "$work"
    mkdir -p "$work/orfs"
    if ! make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work/orfs" \
            NUM_CORES=1 VERILOG_TOP_PARAMS="${parameters[*]}" finish > "$work/flow.log" 2>&1; then
        tail -n 40 "$work/flow.log" >&2
        echo "run.sh: the flow stopped, see $work/flow.log" >&2
        exit 1
    fi

    # routed.v is written last and stands for the whole run in the Makefile.
    ODB=$(results "$name")/6_final.odb NETLIST=$work/routed.v.part \
        openroad -no_init -threads 1 -exit "$root/flow/write_netlist.tcl" > "$work/netlist.log" 2>&1 \
        || { tail -n 20 "$work/netlist.log" >&2; exit 1; }
    mv "$work/routed.v.part" "$work/routed.v"
    exit 0
fi
(( $# == 0 )) || { echo "run.sh: unknown arguments '$*'" >&2; exit 2; }

# ---------------------------------------------------------------- built runs
# The bench judges what make build routed, so a run older than any input of
# the flow is refused.
for name in "${variants[@]}"; do
    stamp=$built/$name/routed.v
    if [[ ! -s $stamp ]]; then
        echo "run.sh: $stamp is missing, run make build" >&2
        exit 1
    fi
    newer=$(find "$root/rtl/sequencer.sv" "$root/flow" -type f -newer "$stamp")
    if [[ -n $newer ]]; then
        echo "run.sh: $name was routed before these changed, run make build:" $newer >&2
        exit 1
    fi
done

# ---------------------------------------------------------------- routed timing
out=$(realpath -m "${SIGNOFF_DIR:-$built/report}")
arguments=()
for name in "${variants[@]}"; do
    mkdir -p "$out/$name"
    for corner in slow fast; do
        case $corner in
            slow) liberty=$lib/sg13g2_stdcell_slow_1p08V_125C.lib ;;
            fast) liberty=$lib/sg13g2_stdcell_fast_1p32V_m40C.lib ;;
        esac
        report=$out/$name/timing_$corner.rpt
        ODB=$(results "$name")/6_final.odb LIBERTY=$liberty SPEF=$out/$name/$corner.spef \
        RCX_RULES=$FLOW_HOME/platforms/ihp-sg13g2/rcx_patterns.rules \
        SEQUENCER_SDC=$root/flow/sequencer.sdc \
            openroad -no_init -threads 1 -exit "$root/flow/corner_timing.tcl" > "$report" 2>&1 \
            || { tail -n 20 "$report" >&2; exit 1; }
        arguments+=(--timing "$name:$corner=$report")
    done
    arguments+=(--drc "$name=$(reports "$name")/5_route_drc.rpt"
                --route-log "$name=$(logs "$name")/5_2_route.log"
                --netlist "$name=$(results "$name")/6_final.v"
                --synthesised "$name=$(results "$name")/1_2_yosys.v")
done

# ---------------------------------------------------------------- clock pin
clock=$out/sequencer/clock_load.rpt
ODB=$(results sequencer)/6_final.odb LIBERTY=$lib/sg13g2_stdcell_typ_1p20V_25C.lib \
SPEF=$(results sequencer)/6_final.spef \
    openroad -no_init -threads 1 -exit "$root/flow/clock_load.tcl" > "$clock" 2>&1 \
    || { tail -n 20 "$clock" >&2; exit 1; }

# ---------------------------------------------------------------- figures
exec python3 "$root/scripts/flow_report.py" "${arguments[@]}" --clock-load "$clock" \
    --kit-cells "$root/flow/kit_cells.tcl"
