#!/bin/sh
# Accumulator through the stock OpenROAD flow, run from the project root
set -u

root=$(cd "$(dirname "$0")/.." && pwd) || exit 1
work=$root/build/flow
results=$work/results/sky130hd/ldo_accumulator/base
reports=$work/reports/sky130hd/ldo_accumulator/base

rm -rf "$work"
mkdir -p "$work" || exit 1
cd "$work" || exit 1

# Yosys's abc hangs with a long TMPDIR
export TMPDIR=/tmp
export NUM_CORES=2

# Synthesis to routed database
# The flow stops at the route stage, because the figures need only the routed
# database and neither the final report nor the GDS.
if ! make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" \
        WORK_HOME="$work" route > flow.log 2>&1; then
    tail -n 30 flow.log
    echo "flow: make failed, see $work/flow.log"
    exit 1
fi

# Router violations
report=$reports/5_route_drc.rpt
if [ ! -f "$report" ]; then
    echo "flow: no detailed router report $report"
    exit 1
fi
violations=$(grep -c "^violation type" "$report")
logged=$(sed -n 's/.*Number of violations = \([0-9]*\)\./\1/p' \
    "$work/logs/sky130hd/ldo_accumulator/base/5_2_route.log" | tail -n 1)
if [ "$violations" != "$logged" ]; then
    echo "flow: router report has $violations violations, its log '$logged'"
    exit 1
fi

# Final timing and power, one corner a session
for corner in slow fast typical; do
    if ! FLOW_CORNER=$corner FLOW_RESULTS=$results \
            FLOW_SDC=$root/flow/ldo_accumulator.sdc \
            openroad -no_init -no_splash -exit "$root/flow/final.tcl" \
            > "final_$corner.log" 2>&1; then
        tail -n 20 "final_$corner.log"
        echo "flow: final $corner session failed"
        exit 1
    fi
done

# Figures
status=0
read_figure() {
    sed -n "s/^$1 = //p" "final_$2.log" | tail -n 1
}

figure() {
    value=$(read_figure "$1" "$2")
    if [ -z "$value" ]; then
        echo "flow: $1 not found in final_$2.log"
        status=1
    else
        echo "$1 = $value"
    fi
}

figure setup_slack_ns slow
figure hold_slack_ns fast

# Both timing sessions must hold the same derate
derate_slow=$(read_figure derate_pct slow)
derate_fast=$(read_figure derate_pct fast)
if [ -z "$derate_slow" ] || [ "$derate_slow" != "$derate_fast" ]; then
    echo "flow: derates differ or are missing (slow '$derate_slow', fast '$derate_fast')"
    status=1
else
    echo "derate_pct = $derate_slow"
fi

echo "route_violations = $violations"
figure logic_leakage_ua typical
figure logic_hold_ua typical
figure logic_step_ua typical
figure logic_fast_step_ua typical
figure logic_wait_ua typical

exit $status
