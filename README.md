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
| dco | analog/dco.spice | 123 | three-stage ring starved at both rails, 6-bit cap_cmim band bank, 11-bit steered current DAC on a local bias copy |
| ckbuf | analog/ckbuf.spice | 20 | complementary clock buffer, first stage trips at mid-swing |
| latch | analog/latch.spice | 12 | the differential static latch |
| div2 | analog/div2.spice | 54 | ckbuf and two latches as a toggle flip-flop, CK copy for the TDC with an equal dummy on CKB |
| divm | analog/divm.spice | 150 | divide-by-M of eight latches, M = 5 to 10 |
| tdc | analog/tdc.spice | 345 | 32-tap inverter line with clocked-inverter samplers, stale flag, Johnson counter of the divider clock |
| outbuf | analog/outbuf.spice | 8 | tapered inverter chain for 0.5 pF of tile clock tree |
| logic | rtl/*.sv | | TDC decode, error in REF periods, PI filter with wide and narrow gears, lock detector, registers |

## 2. Results

The table below gives the figures measured so far against the specification's limits. Every analog figure
is from the schematic with estimated wire loads; nothing is extracted yet. The run column names the bench
that made each figure. Sign-off runs the same benches in CI and prints its own table in
`build/signoff/dumaq/`.

| figure | limit | typ | slow | fast | source, run |
|---|---|---|---|---|---|
| lowest output frequency, MHz (-40 / 27 / 125 C) | <= 250 | 156 / 157 / 166 | 105 / 107 / 116 | 225 / 225 / 234 | schematic, bench `dco` |
| highest output frequency, MHz (-40 / 27 / 125 C) | >= 500 | 778 / 794 / 832 | 558 / 573 / 610 | 1056 / 1066 / 1097 | schematic, bench `dco` |
| least band overlap, % (-40 / 27 / 125 C) | >= 10 | 52 / 60 / 62 | 29 / 38 / 42 | 70 / 74 / 75 | schematic, bench `dco` |
| lock from a +0.3 ns REF phase step, us | <= 2 | 0.939 | 0.939 | no figure | schematic, bench `loop` |
| locked frequency error, ppm | <= 100 | 3.8 | 10.5 | no figure | schematic, bench `loop` |
| reference spur at 500 MHz, dBc | <= -35 | -71.8 | -72.6 | no figure | schematic, bench `loop` |
| power at 500 MHz, four outputs on 0.5 pF, mW | <= 20 | 5.45 | | | schematic, bench `loop` (analog supply; the logic's power is not included) |
| CK duty at the divider, 1 GHz input, % | 50 +- 1 (budget) | 49.93 | 50.26 | 50.12 | schematic, bench `ckbuf`, no mismatch |
| quadrature error at 500 MHz, ps | <= 15 | 0.07 | 3.48 | 1.97 | schematic, bench `ckbuf`, no mismatch; the specification's row needs the drawn divider |
| duty of the four phases, % | 48 to 52 | 50.20 to 50.30 | 49.72 to 49.85 | 50.51 to 50.59 | schematic, bench `ckbuf`, no mismatch |
| divide-by-M wrong periods, M = 5 to 10 | 0 | 0 (500 MHz) | 0 (600 MHz) | 0 (600 MHz) | schematic, bench `divm` |
| TDC step, ps | | 56.4 | 82.5 | 39.6 | schematic, bench `tdc` |
| TDC span, ns | >= 1.2 | 1.81 | 2.64 | 1.27 | schematic, bench `tdc` |
| decoded CK half period in sel_ck mode, error % | <= 5 | 0.3 | 2.2 | 3.4 | schematic, bench `tdc` |
| held TDC words that changed before the read | 0 | 0 | 2 | 0 | schematic, bench `tdc` |
| closed-loop bandwidth, narrow gear, MHz | 1.4 to 2.6 | 2.02 | | | model, model/loop.py at its nominal gains, not yet over M and corners |
| closed-loop peaking, narrow gear, dB | <= 2 | 1.00 | | | model, as above |
| MOSFETs in the loop deck | about 700 | 728 | | | bench `loop` |

The loop bench starts the transistor loop at M = 10 (1 GHz DCO, 500 MHz outputs) from the code that a short
DCO sweep at the same corner finds, with the bias nodes at their running values and a REF phase step of
+0.3 ns applied at the first read after the divider's release (measured against the delay the loop
settled to, the step was +0.43 ns at typ). The loop figures come from the clean-clone run of `.ci/run`
before this landing (`signoff run`, bench `loop`). At the typical corner the 1.4 us run took 107 103 time points
and about 43 minutes on one core, beside the other benches, so it passes the 30 minutes after which the
specification's split applies; the split is not built yet. At the fast corner the loop deck's operating point does not converge
with the bias preset, so that corner gives no loop figure. The lock transient is in doc/lock_typ.png and
the band table in doc/tuning_typ.png, both drawn by doc/plots.py from those runs' folders. The
block-by-block swap runs that led to this loop are in doc/swap.md.

The jitter, relock, start-up, bandwidth-over-corners and model-agreement rows need the model bench, and
the quadrature and duty rows need the drawn divider with mismatch samples. Neither is built yet, and
`signoff/pending` lists them with every other open item.

## 3. Loop and logic

The TDC measures the delay from a REF edge to the FB edge: REF runs down 32 inverter taps and FB's rise
samples them. The logic decodes the word into a code (odd taps inverted, code 16 in lock) and expresses
the error in REF periods, e = (code - 16) tau/T_REF, through a normalisation register. The PI filter

    fine[k+1] = fine[k] + g (e[k] - e[k-1]) + k e[k]

is designed in z with the loop's true delay, because the word sampled at FB k is read at REF k+1 and
moves FB k+2. Its gains per REF cycle are g = 0.35, k = 0.05 in the wide gear (acquisition) and g = 0.16,
k = 0.004 in the narrow gear, which gives a closed-loop bandwidth of 2.02 MHz with 1.0 dB of peaking
(model/loop.py, not yet run over M and corners). The registers hold these gains in LSB of the fine code,
divided by the DCO's measured gain per LSB. The integrator saturates at the fine code's rails and never
wraps, and the gear shift keeps it. Lock is declared after 32 consecutive REF cycles with |e| of at most
2 taps.

The logic now starts from preset codes. The start-up sequencer (band search, normalisation with sel_ck,
the count-window frequency detector on c[4:0]) is not built yet. When it is, these rules hold:

- During start-up an M write is only stored. The latest value is applied when the sequencer reaches the
  search for the set M, or as a hop after lock, so normalisation always sees the DCO near 1 GHz.
- After a hop, the band is corrected from the count window's measured error, not by a single step, and
  the cap model's scale is refitted from it. On loss of lock the band search is repeated.
- The jitter row is computed from the time-domain loop with the quantised TDC, the logic's integer
  arithmetic and injected DCO and reference noise, not from the linear model alone, because the TDC's
  dead zone lets the phase wander across one tap.

## 4. Running it

The tools are the machine's: ngspice 45 with XSPICE `d_cosim` and Icarus Verilog (`ivlng`), the IHP SG13G2
kit under `$PDK_ROOT`, Python 3 with the packages in `requirements.txt`, and `signoff`, the sign-off
command that this project needs. Only a last line of `SIGNOFF PASS` from `signoff run` is signed off. A
last line of `SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending`.

On a fresh machine, first install the Python packages with `python3 -m pip install -r requirements.txt`.
The main job, the whole transistor loop at the typical corner with its figures (about an hour):

    make loop

The tests and sign-off, as continuous integration runs them (`make test` alone runs the quick tests):

    make check

`make dco CORNER=slow`, `make div-check`, `make divm-check` and `make tdc-check` run single block benches
at one corner.

## 5. Layout of the project

| folder | contents |
|---|---|
| analog/ | the blocks, one subcircuit a file, and the assembly |
| rtl/ | the control logic |
| tb/ | the co-simulation wrapper and the logic's small benches |
| benches/ | ngspice benches, the loop bench and the behavioural stand-ins (benches/behav) |
| model/ | the phase-domain loop model |
| signoff/ | the sign-off configuration, the specification's limits and the pending list |
| tests/ | pytest: measurements, model, logic |
| doc/ | review table, design failures, plots |
