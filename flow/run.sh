#!/usr/bin/env bash
# ==============================================================================
# run.sh    ORFS flow of hurdlerx_logic and its sign-off figures
# ==============================================================================

set -euo pipefail

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
work=$root/build/flow
results=$work/results/ihp-sg13g2/hurdlerx_logic/base
reports=$work/reports/ihp-sg13g2/hurdlerx_logic/base

fail() {
    echo "flow: $*" >&2
    exit 1
}

# signoff hands every command bench its cores in OMP_NUM_THREADS, one when
# the variable is unset. The flow never starts more threads than that, and
# never reads the host's core count.
threads=${OMP_NUM_THREADS:-1}
[[ $threads =~ ^[1-9][0-9]*$ ]] || fail "OMP_NUM_THREADS is not a thread count: $threads"

# With --logs FOLDER only the report logs of an earlier run are read.
logs=""
if [[ ${1:-} == --logs ]]; then
    [[ -n ${2:-} ]] || fail "--logs needs a folder"
    logs=$2
fi

# ------------------------------------------------------------------------------
# Flow
# ------------------------------------------------------------------------------

run_flow() {
    [[ -n ${FLOW_HOME:-} && -f $FLOW_HOME/Makefile ]] || fail "FLOW_HOME does not hold the ORFS flow"

    # The run stops at finish. The flow's lvs target fails as installed, so it
    # is left out and the layout is not compared with the netlist here.
    rm -rf "$work"
    mkdir -p "$work"
    if ! NUM_CORES=$threads make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" finish \
            >"$work/flow.log" 2>&1; then
        tail -n 40 "$work/flow.log" >&2
        fail "the ORFS flow stopped, see $work/flow.log"
    fi

    for file in "$results/6_final.odb" "$results/6_final.spef" "$results/6_final.gds" \
                "$reports/5_route_drc.rpt"; do
        [[ -f $file ]] || fail "$file is missing"
    done
}

# One corner a session
run_reports() {
    export PLATFORM_DIR=$FLOW_HOME/platforms/ihp-sg13g2
    export LOGIC_SDC=$root/flow/constraint.sdc
    for corner in slow fast; do
        local log=$work/report_$corner.log
        if ! FLOW_RESULTS=$results FLOW_CORNER=$corner \
                openroad -no_init -no_splash -threads 1 -exit "$root/flow/report.tcl" >"$log" 2>&1; then
            tail -n 20 "$log" >&2
            fail "the $corner report stopped, see $log"
        fi
        if [[ -n ${SIGNOFF_DIR:-} ]]; then
            cp "$log" "$SIGNOFF_DIR/"
        fi
    done
}

if [[ -z $logs ]]; then
    run_flow
    run_reports
    logs=$work
fi

# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

# Prints the number of the one line NAME = NUMBER in a report, or fails.
figure() {
    local name=$1 log=$2 lines
    [[ -f $log ]] || fail "$log is missing"
    lines=$(grep -E "^$name = " "$log" || true)
    [[ $(grep -c . <<<"$lines") -eq 1 ]] || fail "no single $name line in $log"
    [[ $lines =~ ^$name\ =\ (-?[0-9]+(\.[0-9]+)?)$ ]] || fail "unreadable line in $log: $lines"
    echo "${BASH_REMATCH[1]}"
}

slow=$logs/report_slow.log
fast=$logs/report_fast.log
route_violations=$(figure route_violations "$slow")
cells=$(figure cells "$slow")
core_area=$(figure core_area_um2 "$slow")
setup_slow=$(figure setup_slack_slow_ns "$slow")
hold_slow=$(figure hold_slack_slow_ns "$slow")
setup_fast=$(figure setup_slack_fast_ns "$fast")
hold_fast=$(figure hold_slack_fast_ns "$fast")
derate_slow=$(figure derate_pct_slow "$slow")
derate_fast=$(figure derate_pct_fast "$fast")
derate=$(awk -v a="$derate_slow" -v b="$derate_fast" 'BEGIN { printf "%.2f", (a < b) ? a : b }')

# Own and children's CPU, user and system. times is run in this shell, since
# a subshell would count only itself.
times_file=$(mktemp)
times >"$times_file"
cpu_s=$(awk '{ for (i = 1; i <= NF; i++) { split($i, t, /[ms]/); sum += 60 * t[1] + t[2] } }
             END { if (NR != 2) exit 1; printf "%.1f", sum }' "$times_file") || fail "unreadable times"
rm -f "$times_file"

echo "route_violations = $route_violations"
echo "derate_pct = $derate"
echo "setup_slack_slow_ns = $setup_slow"
echo "hold_slack_slow_ns = $hold_slow"
echo "setup_slack_fast_ns = $setup_fast"
echo "hold_slack_fast_ns = $hold_fast"
echo "cells = $cells"
echo "core_area_um2 = $core_area"
echo "cpu_s = $cpu_s"
