#!/usr/bin/env python3
# ==============================================================================
# band_table.py  --  the logic's cap-model table, written as SystemVerilog
# ==============================================================================
"""The DCO's band model as the logic holds it.

Each band adds (63 - b) units of C_u to the ring's C_min, so the frequency at
mid-scale fine follows

    f(b) = f(0) (1 + 63 r) / (1 + (63 - b) r),      r = C_u / C_min.

The logic keeps ratio[b] = f(b) / f(0) and inverse[b] = f(0) / f(b) as
constants and fits only the scale f(0) from count windows, so no division is
needed to predict a band. Run with an output path to write
rtl/dumaq_band_table.sv.
"""
import argparse
from pathlib import Path

BANDS = 64

# C_u / C_min of the band bank, from a straight-line fit of 1/f against b to
# the dco bench's band table at the typical corner (within 1.9 %); slow fits
# 0.0626 and fast 0.0536. The logic refits the scale after every count
# window, so a few percent of shape error costs at most one more window.
UNIT_RATIO = 0.0584

RATIO_FRACTION = 11     # UQ3.11
INVERSE_FRACTION = 15   # UQ1.15


def ratio(band, r=UNIT_RATIO):
    return (1 + 63 * r) / (1 + (63 - band) * r)


def table(r=UNIT_RATIO):
    """(ratio, inverse) of every band in the logic's fixed point."""
    rows = []
    for band in range(BANDS):
        value = ratio(band, r)
        rows.append((round(value * 2**RATIO_FRACTION), round(2**INVERSE_FRACTION / value)))
    return rows


def verilog(r=UNIT_RATIO):
    lines = [
        "// " + "=" * 78,
        "// dumaq_band_table.sv  --  band model constants (generated)",
        "// " + "=" * 78,
        f"// Written by model/band_table.py with r = C_u / C_min = {r}; do not edit.",
        "`timescale 1ps/1ps",
        "",
        "module dumaq_band_table (",
        "    input  logic [5:0]  ratio_band,",
        "    input  logic [5:0]  inverse_band,",
        f"    output logic [13:0] ratio,      // f(b) / f(0), UQ3.{RATIO_FRACTION}",
        f"    output logic [15:0] inverse     // f(0) / f(b), UQ1.{INVERSE_FRACTION}",
        ");",
        "",
        "    always_comb begin",
        "        case (ratio_band)",
    ]
    rows = table(r)
    lines += [f"            6'd{b:<2}: ratio = 14'd{rows[b][0]};" for b in range(BANDS)]
    lines += ["            default: ratio = 14'd0;", "        endcase", "    end", "",
              "    always_comb begin", "        case (inverse_band)"]
    lines += [f"            6'd{b:<2}: inverse = 16'd{rows[b][1]};" for b in range(BANDS)]
    lines += ["            default: inverse = 16'd0;", "        endcase", "    end", "", "endmodule", ""]
    return "\n".join(lines)


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("output", type=Path)
    args = parser.parse_args()
    args.output.write_text(verilog())


if __name__ == "__main__":
    main()
