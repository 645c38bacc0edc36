#!/bin/sh
# ==============================================================================
# build_cosim.sh  --  compile the d_cosim wrapper with Icarus
# ==============================================================================
# Usage: build_cosim.sh OUTPUT [NAME=VALUE ...]
# Each NAME=VALUE overrides a reset default of dumaq_cosim (for example
# FINE_RESET=1100). d_cosim loads OUTPUT through sim_args.
set -e
here=$(cd "$(dirname "$0")" && pwd)
rtl="$here/../rtl"
output=$1
shift
overrides=""
for assignment in "$@"; do
    overrides="$overrides -Pdumaq_cosim.$assignment"
done
# shellcheck disable=SC2086
iverilog -g2012 -s dumaq_cosim -o "$output" $overrides \
    "$rtl"/*.sv "$here/dumaq_cosim.sv"
