#!/bin/sh
# ==============================================================================
# reset_bench.sh  --  the reset bench: every output known after reset
# ==============================================================================
# Builds tb/reset_tb.sv with Icarus against every rtl/*.sv, runs it and prints
# unknown_outputs = N. Fails on a build error, a run error, SORRY or a missing figure.
set -eu
here=$(cd "$(dirname "$0")" && pwd)
root=$(cd "$here/.." && pwd)
work=${1:-${SIGNOFF_DIR:-$root/build}/reset}
mkdir -p "$work"
if ! command -v iverilog >/dev/null || ! command -v vvp >/dev/null; then
    echo "reset bench failed: Icarus Verilog is not installed" >&2
    exit 1
fi
if ! iverilog -g2012 -s reset_tb -o "$work/reset_tb.vvp" "$root"/rtl/*.sv "$here/reset_tb.sv" \
        >"$work/build.log" 2>&1; then
    cat "$work/build.log" >&2
    echo "reset bench failed: build error" >&2
    exit 1
fi
if ! vvp -n "$work/reset_tb.vvp" >"$work/run.log" 2>&1; then
    cat "$work/run.log" >&2
    echo "reset bench failed: the simulation stopped" >&2
    exit 1
fi
grep -v "^unknown_outputs = " "$work/run.log" || true
# a run-time SORRY of vvp leaves the design unsimulated
if grep -q "SORRY" "$work/run.log"; then
    echo "reset bench failed: vvp reported SORRY" >&2
    exit 1
fi
value=$(sed -n 's/^unknown_outputs = \([0-9][0-9]*\)$/\1/p' "$work/run.log")
if [ -z "$value" ]; then
    echo "reset bench failed: unknown_outputs not printed" >&2
    exit 1
fi
echo "unknown_outputs = $value"
