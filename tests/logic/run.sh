#!/bin/sh
# Icarus testbenches of the accumulator, run from the project root
set -u

cd "$(dirname "$0")/../.." || exit 1
work=$(mktemp -d)
trap 'rm -rf "$work"' EXIT
status=0

# Wrapper must build for d_cosim
if ! iverilog -g2012 -o "$work/ldo_accumulator_cosim" \
        rtl/ldo_accumulator.sv rtl/ldo_accumulator_cosim.sv; then
    echo "ldo_accumulator_cosim: compile error"
    status=1
fi

for bench in tb_accumulator tb_reset; do
    if ! iverilog -g2012 -o "$work/$bench" rtl/ldo_accumulator.sv \
            "tests/logic/$bench.sv"; then
        echo "$bench: compile error"
        status=1
        continue
    fi

    # vvp can exit 0 without reaching the summary, so the line is required too
    vvp -n "$work/$bench" > "$work/$bench.log" 2>&1
    result=$?
    cat "$work/$bench.log"
    if [ "$result" -ne 0 ] || ! grep -q "^failures = 0$" "$work/$bench.log"; then
        echo "$bench: FAILED"
        status=1
    fi
done

exit $status
