#!/usr/bin/env bash
# OpenROAD flow of the control logic
set -euo pipefail
cd "$(dirname "$0")/.."
root=$PWD
work=$root/build/flow
results=$work/results/asap7/pll_ctrl/base
reports=$work/reports/asap7/pll_ctrl/base
logs=$work/logs/asap7/pll_ctrl/base

fail() {
    echo "flow: FAIL: $*" >&2
    exit 1
}

flow_make() {
    make -C "$FLOW_HOME" FLOW_HOME="$FLOW_HOME" WORK_HOME="$work" \
        DESIGN_CONFIG="$root/flow/config.mk" NUM_CORES=2 "$@"
}

# Check the tools and sources
[ -n "${FLOW_HOME:-}" ] && [ -f "$FLOW_HOME/Makefile" ] || fail "FLOW_HOME does not point at OpenROAD-flow-scripts"
for tool in make yosys openroad; do
    command -v "$tool" > /dev/null || fail "$tool is not on this machine"
done
[ -f rtl/files.f ] || fail "rtl/files.f is missing"
mapfile -t sources < <(sed -e 's@//.*@@' -e 's/#.*//' -e 's/[[:space:]]//g' rtl/files.f | grep -v '^$' || true)
[ "${#sources[@]}" -gt 0 ] || fail "rtl/files.f lists no file"
for source in "${sources[@]}"; do
    [ -f "$source" ] || fail "$source, listed in rtl/files.f, is missing"
done

# Run the stock flow from an empty folder
rm -rf "$work"
mkdir -p "$work"
for stage in synth floorplan place cts route finish; do
    echo "flow: $stage (${SECONDS} s)" >&2
    if ! flow_make "$stage" >> "$work/flow.log" 2>&1; then
        tail -n 25 "$work/flow.log" >&2
        fail "stage $stage failed, see $work/flow.log"
    fi
done
for file in 6_final.odb 6_final.sdc 6_final.spef; do
    [ -s "$results/$file" ] || fail "the flow wrote no $file"
done

# Time the routed design one corner at a time
setup=""
hold=""
for corner in slow fast; do
    variable=${corner^^}_LIB_FILES
    libraries=$(flow_make --no-print-directory "print-$variable" | sed -n "s/^$variable: //p")
    [ -n "$libraries" ] || fail "no Liberty files for the $corner corner"
    echo "flow: timing at the $corner corner (${SECONDS} s)" >&2
    timing_log=$work/timing_$corner.log
    if ! FLOW_RESULTS=$results FLOW_LIBRARIES=$libraries \
        openroad -no_init -no_splash -threads 1 -exit flow/timing.tcl > "$timing_log" 2>&1; then
        tail -n 25 "$timing_log" >&2
        fail "timing at the $corner corner failed, see $timing_log"
    fi
    ! grep -q '^\[ERROR' "$timing_log" || fail "openroad reported an error, see $timing_log"
    corner_setup=$(sed -n 's/^corner_setup_slack_ps = \(-\?[0-9]\+\.[0-9]\+\)$/\1/p' "$timing_log")
    corner_hold=$(sed -n 's/^corner_hold_slack_ps = \(-\?[0-9]\+\.[0-9]\+\)$/\1/p' "$timing_log")
    [ -n "$corner_setup" ] && [ -n "$corner_hold" ] || fail "no slack figures in $timing_log"
    echo "flow: $corner corner: setup slack $corner_setup ps, hold slack $corner_hold ps" >&2
    setup=$(awk -v a="$corner_setup" -v b="${setup:-$corner_setup}" 'BEGIN { print (a < b) ? a : b }')
    hold=$(awk -v a="$corner_hold" -v b="${hold:-$corner_hold}" 'BEGIN { print (a < b) ? a : b }')
done
sed -n 's/^cells = /flow: cells /p' "$work/timing_slow.log" >&2

# Count the router's violations
# The count from the report must agree with the router's own metric, so a report that was not written
# or not read cannot pass as zero.
[ -f "$reports/5_route_drc.rpt" ] || fail "the router wrote no violation report"
violations=$(grep -c '^violation type' "$reports/5_route_drc.rpt" || true)
metric=$(sed -n 's/.*"detailedroute__route__drc_errors": *\([0-9]\+\).*/\1/p' "$logs/5_2_route.json")
[ -n "$metric" ] || fail "no violation count in $logs/5_2_route.json"
[ "$violations" = "$metric" ] || fail "the router's report lists $violations violations and its metric $metric"

echo "flow: done in ${SECONDS} s" >&2
echo "setup_slack_ps = $setup"
echo "hold_slack_ps = $hold"
echo "route_violations = $violations"

# Print the CPU of the finished child processes, the flow and its timing runs
echo "cpu_seconds = $(awk -v hz="$(getconf CLK_TCK)" '{ sub(/^.*\) /, ""); printf "%.0f", ($14 + $15) / hz }' "/proc/$$/stat")"
