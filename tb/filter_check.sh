#!/bin/sh
# ==============================================================================
# filter_check.sh  --  the logic's filter bench under Icarus
# ==============================================================================
# Prints the bench's counts and fails on any decode, sign, wrap, stale, boundary
# or window error.
set -e
here=$(cd "$(dirname "$0")" && pwd)
work=$(mktemp -d)
trap 'rm -rf "$work"' EXIT
iverilog -g2012 -s filter_tb -o "$work/filter_tb.vvp" "$here"/../rtl/*.sv "$here/filter_tb.sv"
vvp -n "$work/filter_tb.vvp" | tee "$work/out.txt"
for name in decode_errors sign_errors wraps stale_errors boundary_errors window_errors; do
    value=$(sed -n "s/^$name = \(-*[0-9]*\)$/\1/p" "$work/out.txt")
    if [ -z "$value" ]; then
        echo "$name not printed" >&2
        exit 1
    fi
    if [ "$value" -ne 0 ]; then
        echo "filter bench failed: $name = $value" >&2
        exit 1
    fi
done
