# DUMAQ

DUMAQ is a per-tile clock generator for a many-tile accelerator, on IHP SG13G2 at 1.2 V. It is an
all-digital PLL built around a delay-line time-to-digital converter (TDC). A 50 MHz reference sets a
three-stage ring DCO between 500 MHz and 1 GHz, and a static differential divide-by-2 gives four
quadrature phases (I, Q, IB, QB) at 250 to 500 MHz. A programmable divide-by-M (M = 5 to 10) closes the
loop, and SystemVerilog control at the reference clock filters the TDC's phase error into the DCO's fine
code. The clock hops between operating points when its tile changes voltage and frequency.

The first divider is a differential static toggle flip-flop. Its two transfer-gate D-latches have their
inverters cross-coupled through clock-driven transmission gates, so it holds state statically and has no
complement inverter in its critical path. It sets where the four phases land.

## 1. Block diagram

```
 REF 50 MHz -->+-----+ th,c,stale +-------------------------+ band[5:0]  +-----+    +-------+ CK,CKB +------+ I,Q,IB,QB +-----------+
               | tdc |----------->| dumaq_ctrl (SV, at REF) |----------->| dco |--->| ckbuf |------->| div2 |---------->| outbuf x4 |--> 0.5 pF each
         FB -->+-----+            | decode, norm, PI, lock  | fine[10:0] +--^--+    +-------+        +------+           +-----+-----+
         ^      ^ sel_ck          |                         |               | pbias,nbias   ck (to the TDC)                   | I tap
         |      +-----------------+                         |---+        +--+---+                                            |
         |                        +-------------------------+   | m,rst  | iref |                                            v
         +------------------------------------------------------+--------+------+------------- FB <-- divm (M = 5..10) <------+
```

The blocks are hand-written SPICE subcircuits on `sg13_lv_nmos` and `sg13_lv_pmos`, one a file in
`analog/`, with the reason for each size beside the device. `analog/dumaq.spice` assembles them.

| block | file | MOSFETs | what it is |
|---|---|---|---|
| iref | analog/iref.spice | 12 | rppd-biased beta-multiplier with start-up |
| dco | analog/dco.spice | 75 | three-stage ring starved at both rails, 6-bit cap_cmim band bank, 11-bit current DAC |
| ckbuf | analog/ckbuf.spice | 20 | complementary clock buffer, first stage trips at mid-swing |
| latch | analog/latch.spice | 12 | the differential static latch |
| div2 | analog/div2.spice | 54 | ckbuf and two latches as a toggle flip-flop, CK copy for the TDC with an equal dummy on CKB |
| divm | analog/divm.spice | 150 | divide-by-M of eight latches, M = 5 to 10 |
| tdc | analog/tdc.spice | 345 | 32-tap inverter line with clocked-inverter samplers, stale flag, Johnson counter of the divider clock |
| outbuf | analog/outbuf.spice | 8 | tapered inverter chain for 0.5 pF of tile clock tree |
| logic | rtl/*.sv | | TDC decode, error in REF periods, PI filter with wide and narrow gears, lock detector, registers |

## 2. Results

RESULTS_TABLE

## 3. Running it

The tools are the machine's: ngspice 45 with XSPICE `d_cosim` and Icarus Verilog (`ivlng`), the IHP SG13G2
kit under `$PDK_ROOT`, Python 3 with the packages in `requirements.txt`, and `signoff`, the sign-off
command that this project needs. Only a last line of `SIGNOFF PASS` from `signoff run` is signed off. A
last line of `SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending`.

The main job, the whole transistor loop at the typical corner with its figures:

    make loop

The tests and sign-off, as continuous integration runs them:

    make check

`make dco CORNER=slow`, `make div-check`, `make divm-check` and `make tdc-check` run single block benches
at one corner.

## 4. Layout of the project

| folder | contents |
|---|---|
| analog/ | the blocks, one subcircuit a file, and the assembly |
| rtl/ | the control logic |
| tb/ | the co-simulation wrapper and the logic's small benches |
| benches/ | ngspice benches, the loop bench and the behavioural stand-ins (benches/behav) |
| model/ | the phase-domain loop model |
| signoff/ | the sign-off configuration, the specification's limits and the pending list |
| tests/ | pytest: measurements, model, logic |
| docs/ | review table, design failures, plots |
