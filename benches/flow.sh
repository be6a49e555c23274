#!/bin/sh
# Flow bench of giasdc_cfg (command bench, no corners): runs `make flow` (flow/flow.mk:
# the kit's stock OpenROAD flow, then timing one corner at a time with the SDC's 5 %
# derate; make is incremental, so a built flow is not run again) and prints
#   violations = N          DRC violations left after detailed routing (the router's last
#                           count, which must agree with the flow's metrics)
#   setup_slack_ns = S      worst setup (and recovery) slack over the slow and fast corners
#   hold_slack_ns = H       worst hold (and removal) slack over the slow and fast corners
# and, under other names, each corner's slacks and the antenna violations after routing.
# Exits non-zero when the flow fails or a report or line it needs is missing.
# Run from the project's root: sh benches/flow.sh
set -u
dir=${SIGNOFF_DIR:-build/flow}
mkdir -p "$dir" || exit 2
log=$dir/flow_make.log
flow=build/flow
base=$flow/logs/ihp-sg13g2/giasdc_cfg/base

fail() { echo "flow.sh: $*" >&2; exit 1; }

t0=$(date +%s)
if ! make --no-print-directory -f flow/flow.mk flow > "$log" 2>&1; then
    tail -40 "$log" >&2
    fail "make flow failed (see $log)"
fi
echo "flow.sh: make flow took $(( $(date +%s) - t0 )) s" >&2

# DRC after detailed routing: the router's last 'Number of violations = N' and its metric
[ -s "$base/5_2_route.log" ] || fail "$base/5_2_route.log is missing"
[ -s "$base/5_2_route.json" ] || fail "$base/5_2_route.json is missing"
v_log=$(sed -n 's/.*DRT-0199\].*Number of violations = \([0-9][0-9]*\)\..*/\1/p' "$base/5_2_route.log" | tail -1)
v_json=$(sed -n 's/.*"detailedroute__route__drc_errors": *\([0-9][0-9]*\).*/\1/p' "$base/5_2_route.json" | tail -1)
[ -n "$v_log" ] || fail "no violation count in $base/5_2_route.log"
[ -n "$v_json" ] || fail "no detailedroute__route__drc_errors in $base/5_2_route.json"
[ "$v_log" = "$v_json" ] || fail "router log says $v_log violations, metrics say $v_json"
ant=$(sed -n 's/.*"detailedroute__antenna__violating__nets": *\([0-9][0-9]*\).*/\1/p' "$base/5_2_route.json" | tail -1)
[ -n "$ant" ] || fail "no antenna count in $base/5_2_route.json"

# timing: one line a corner from flow/sta_corner.tcl
for c in slow fast; do
    rpt=$flow/timing_$c.rpt
    [ -s "$rpt" ] || fail "$rpt is missing"
    line=$(grep -E "^GIASDC_CFG_TIMING corner $c setup_slack_ns -?[0-9.]+ hold_slack_ns -?[0-9.]+\$" "$rpt" | tail -1)
    [ -n "$line" ] || fail "no GIASDC_CFG_TIMING line in $rpt"
    set -- $line
    eval "setup_$c=$5 hold_$c=$7"
    # the SDC must constrain every port and endpoint (check_setup prints nothing)
    grep -q '^Warning: There ' "$rpt" \
        && fail "check_setup warns in $rpt"
done

min() { awk -v a="$1" -v b="$2" 'BEGIN { print (a < b) ? a : b }'; }
echo "violations = $v_log"
echo "setup_slack_ns = $(min "$setup_slow" "$setup_fast")"
echo "hold_slack_ns = $(min "$hold_slow" "$hold_fast")"
echo "setup_slack_slow_ns = $setup_slow"
echo "setup_slack_fast_ns = $setup_fast"
echo "hold_slack_slow_ns = $hold_slow"
echo "hold_slack_fast_ns = $hold_fast"
echo "antenna_nets = $ant"
