#!/usr/bin/env bash
# Routes tsense_ctrl through the stock OpenROAD flow and prints its figures.
set -euo pipefail

usage() {
    echo "usage: flow/run.sh [--report | --check]" >&2
    exit 2
}

mode=build
case $# in
    0) ;;
    1) case $1 in
           --report) mode=report ;;
           --check) mode=check ;;
           *) usage ;;
       esac ;;
    *) usage ;;
esac

root=$(cd "$(dirname "$0")/.." && pwd)
flow=$root/flow
work=${TSENSE_FLOW_WORK:-$root/build/flow}
results=$work/results/ihp-sg13g2/tsense_ctrl/base
logs=$work/logs/ihp-sg13g2/tsense_ctrl/base
export FLOW_HOME=${FLOW_HOME:-/opt/orfs/flow}

# The routed design is out of date when any of these is newer
inputs=("$root/rtl/tsense_ctrl.sv" "$flow/config.mk" "$flow/tsense_ctrl.sdc"
        "$flow/post_cts.tcl" "$flow/make_tracks.tcl" "$flow/fastroute.tcl")
outputs=("$results/6_final.odb" "$results/6_final.v" "$results/6_final.spef"
         "$logs/5_2_route.log")

stale() {
    local output input
    for output in "${outputs[@]}"; do
        [ -f "$output" ] || { echo "$output is missing"; return 0; }
        for input in "${inputs[@]}"; do
            [ -f "$input" ] || { echo "$input is missing"; return 0; }
            [ "$output" -nt "$input" ] || { echo "$output is older than $input"; return 0; }
        done
    done
    return 1
}

# BUILD
if [ $mode = build ] && reason=$(stale); then
    echo "flow: rebuilding, $reason" >&2
    [ -f "$FLOW_HOME/Makefile" ] || { echo "flow: no ORFS Makefile in $FLOW_HOME" >&2; exit 1; }
    rm -rf "$work/results" "$work/logs" "$work/reports" "$work/objects"
    mkdir -p "$work"
    # yosys-abc writes its scratch files under TMPDIR
    export TMPDIR=/tmp
    start=$(date +%s)
    if ! make -C "$work" -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$flow/config.mk" \
            WORK_HOME="$work" NUM_CORES="${NUM_CORES:-$(nproc)}" > "$work/flow.log" 2>&1; then
        tail -n 30 "$work/flow.log" >&2
        echo "flow: the stock flow failed, see $work/flow.log" >&2
        exit 1
    fi
    echo "flow: built in $(( $(date +%s) - start )) s" >&2
fi

# REPORT
# --check only says whether the routed design is usable, for the benches
# that read it.
if reason=$(stale); then
    echo "flow: the routed design is not usable ($reason); run flow/run.sh" >&2
    exit 1
fi
[ $mode = check ] && exit 0
exec tclsh "$flow/report.tcl" "$results" "$logs"
