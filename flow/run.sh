#!/bin/bash
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=$root/build/flow

fail() {
    echo "flow: $*" >&2
    exit 1
}

for tool in make yosys openroad klayout awk; do
    command -v "$tool" > /dev/null || fail "$tool is not installed"
done
[ -n "${FLOW_HOME:-}" ] && [ -f "$FLOW_HOME/Makefile" ] || fail "FLOW_HOME does not hold OpenROAD-flow-scripts"

# The flow's makefile is not safe under a parent make's jobserver (make test runs the
# configurations with -j), so the flags of any parent make are dropped.
unset MAKEFLAGS MFLAGS MAKELEVEL
orfs=(make --no-print-directory -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work")

flow_variable() {
    "${orfs[@]}" -s "print-$1" | sed -n "s/^$1: *//p" | awk '{print $1}'
}

# a clean run every time, so that no stale result is reported
rm -rf "$work"
mkdir -p "$work"
if ! "${orfs[@]}" > "$work/flow.log" 2>&1; then
    tail -n 40 "$work/flow.log" >&2
    fail "the flow stopped; its log is $work/flow.log"
fi

results=$(flow_variable RESULTS_DIR)
reports=$(flow_variable REPORTS_DIR)
logs=$(flow_variable LOG_DIR)
rules=$(flow_variable RCX_RULES)
slow_lib=$(flow_variable SLOW_LIB_FILES)
fast_lib=$(flow_variable FAST_LIB_FILES)
typical_lib=$(flow_variable TYP_LIB_FILES)
for file in "$results/6_final.odb" "$reports/5_route_drc.rpt" "$logs/5_2_route.log" "$rules" "$slow_lib" "$fast_lib" "$typical_lib"; do
    [ -f "$file" ] || fail "$file is missing"
done

# routing violations from the router's last report, which must agree with its log
drc=$(grep -c "violation type" "$reports/5_route_drc.rpt" || true)
logged=$(sed -n 's/.*Number of violations = \([0-9]*\).*/\1/p' "$logs/5_2_route.log" | tail -n 1)
[ -n "$logged" ] || fail "no violation count in $logs/5_2_route.log"
[ "$drc" -eq "$logged" ] || fail "the router reports $drc violations and logs $logged"

figure() {
    local value
    value=$(sed -n "s/^$1 = \(-\{0,1\}[0-9][0-9]*\.[0-9]*\)$/\1/p" "$2" | tail -n 1)
    [ -n "$value" ] || fail "no $1 in $2"
    echo "$value"
}

# The platform has one set of extraction rules, so the rc corners are its nominal extraction
# scaled by 1.11 at the slow corner and by 0.89 at the fast one.
declare -A slack
unrouted=0
for corner in slow fast; do
    if [ "$corner" = slow ]; then lib=$slow_lib; scale=1.11; else lib=$fast_lib; scale=0.89; fi
    log=$work/timing_$corner.log
    if ! RESULTS=$results LIBERTY=$lib RC_SCALE=$scale RCX_RULES=$rules SDC=$root/flow/constraint.sdc \
        SPEF=$work/6_final_$corner.spef openroad -exit -no_splash -threads 1 "$root/flow/report.tcl" > "$log" 2>&1; then
        tail -n 20 "$log" >&2
        fail "timing at the $corner corner stopped; its log is $log"
    fi
    setup=$(figure setup_slack_ns "$log")
    hold=$(figure hold_slack_ns "$log")
    count=$(sed -n 's/^unrouted_nets = \([0-9][0-9]*\)$/\1/p' "$log")
    [ -n "$count" ] || fail "no unrouted net count in $log"
    unrouted=$count
    # a slack beyond the clock period means that no path was timed
    slack[$corner]=$(awk -v s="$setup" -v h="$hold" 'BEGIN {
        w = s < h ? s : h
        if (w > 250 || w < -250) exit 1
        printf "%.3f", w
    }') || fail "$corner corner: slack $setup / $hold ns, no timed path"
    echo "$corner corner: setup $setup ns, hold $hold ns" >&2
done

# power of the routed logic at the typical corner and the clock of the constraints (4 MHz)
log=$work/power_typical.log
if ! RESULTS=$results LIBERTY=$typical_lib RCX_RULES=$rules SDC=$root/flow/constraint.sdc \
    openroad -exit -no_splash -threads 1 "$root/flow/power.tcl" > "$log" 2>&1; then
    tail -n 20 "$log" >&2
    fail "the power report stopped; its log is $log"
fi
activity=$(figure cmpo_activity "$log")
power=$(figure power_uw "$log")
leakage=$(figure leakage_uw "$log")
echo "power at typical: $power uW, leakage $leakage uW; $(grep "^activity:" "$log")" >&2

echo "violations = $((drc + unrouted))"
echo "slack_slow_ns = ${slack[slow]}"
echo "slack_fast_ns = ${slack[fast]}"
echo "logic_power_uw = $power"
echo "logic_cmpo_activity = $activity"
