#!/bin/sh
# ==============================================================================
# reset_bench.sh  --  the reset bench: every output known from reset through lock
# ==============================================================================
# Builds tb/reset_tb.sv with Icarus against every rtl/*.sv, runs it and prints
# unknown_outputs = N, the REF cycle of lock and the figures beside it. Fails on
# a build error, a run error, SORRY, a missing figure, a run that never locked,
# a lock drop outside the hop (lock_drops) and a read-write register that reads
# otherwise after its own value is written back (sweep_changes).
set -eu
start=$(date +%s)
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
# the run must reach lock and lock again after its hop, or it did not run past lock
for name in lock_cycle hop_lock_cycles lock_drops sweep_changes unknown_outputs; do
    if ! grep -q "^$name = [0-9][0-9]*$" "$work/run.log"; then
        echo "reset bench failed: $name not printed" >&2
        exit 1
    fi
done
value=$(sed -n 's/^unknown_outputs = \([0-9][0-9]*\)$/\1/p' "$work/run.log")
echo "unknown_outputs = $value"
status=0
for name in lock_drops sweep_changes; do
    if [ "$(sed -n "s/^$name = \([0-9][0-9]*\)$/\1/p" "$work/run.log")" != 0 ]; then
        echo "reset bench failed: $name is not 0" >&2
        status=1
    fi
done
echo "minutes = $(awk -v s="$start" -v e="$(date +%s)" 'BEGIN { printf "%.2f", (e - s) / 60 }')"
exit $status
