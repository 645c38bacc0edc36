#!/bin/sh
# ==============================================================================
# gains_check.sh  --  the filter on registered NORM x gain, bit for bit, under Icarus
# ==============================================================================
# Prints the bench's counts and fails on any mismatch with the earlier
# arithmetic, or when the bench did not update after a change of NORM, a gain
# or the gear, load, or meet either of the integrator's rails.
set -e
here=$(cd "$(dirname "$0")" && pwd)
work=$(mktemp -d)
trap 'rm -rf "$work"' EXIT
iverilog -g2012 -s gains_tb -o "$work/gains_tb.vvp" "$here"/../rtl/*.sv "$here/gains_tb.sv"
vvp -n "$work/gains_tb.vvp" | tee "$work/out.txt"
figure() {
    value=$(sed -n "s/^$1 = \(-*[0-9]*\)$/\1/p" "$work/out.txt")
    if [ -z "$value" ]; then
        echo "$1 not printed" >&2
        exit 1
    fi
    echo "$value"
}
mismatches=$(figure mismatches)
if [ "$mismatches" -ne 0 ]; then
    echo "gains bench failed: mismatches = $mismatches" >&2
    exit 1
fi
for name in updates_after_change updates_after_gear_change loads clamps_low clamps_high; do
    value=$(figure $name)
    if [ "$value" -eq 0 ]; then
        echo "gains bench failed: $name = 0, the case was not run" >&2
        exit 1
    fi
done
