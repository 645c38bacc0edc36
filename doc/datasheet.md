# DUMAQ clock generator datasheet

DUMAQ is a per-tile clock generator for a many-tile accelerator on IHP SG13G2 at 1.2 V. From a 50 MHz
reference it gives four quadrature phases (I, Q, IB, QB) at M x 50 MHz, from 250 to 500 MHz in 50 MHz
steps, each phase driving 0.5 pF of tile clock tree. It is an all-digital PLL built around a delay-line
time-to-digital converter (TDC), and it moves between operating points when its tile changes voltage and
frequency. The host writes a new M, and the loop searches its band and relocks without recalibration.

## 1. Design

### 1.1 Frequency plan and loop

A three-stage ring DCO runs at f_DCO = 2 M f_REF, from 500 MHz to 1 GHz in 100 MHz steps. A static
differential divide-by-2 takes it to the output frequency and sets the four phases, Q a quarter period
after I and IB and QB their complements. A divide-by-M (M = 5 to 10) of the I phase gives FB at f_REF in
lock. The TDC measures the delay from each REF edge to the following FB edge, and the control logic,
clocked by REF, filters that phase error into the DCO's fine code. The block diagram below is the one of
the DUMAQ overview, section 1.

```
 REF 50 MHz -->+-----+ th,c,stale +-------------------------+ band[5:0]  +-----+    +-------+ CK,CKB +------+ I,Q,IB,QB +-----------+
               | tdc |----------->| dumaq_ctrl (SV, at REF) |----------->| dco |--->| ckbuf |------->| div2 |---------->| outbuf x4 |--> 0.5 pF each
         FB -->+-----+            | decode, norm, PI, lock  | fine[10:0] +--^--+    +-------+        +------+           +-----+-----+
         ^      ^ sel_ck          |                         |               | pbias,nbias   ck (to the TDC)                   | I tap
         |      +-----------------+                         |---+        +--+---+                                            |
         |                        +-------------------------+   | m,rst  | iref |                                            v
         +------------------------------------------------------+--------+------+------------- FB <-- divm (M = 5..10) <------+
```

The first divider sets where the phases land. It is a differential static toggle flip-flop of two
transfer-gate D-latches whose inverters are cross-coupled through clock-driven transmission gates, so it
holds its state with the clock stopped and has no complement inverter in its critical path.

### 1.2 Blocks

The analog blocks are hand-written SPICE subcircuits on `sg13_lv_nmos` and `sg13_lv_pmos`, one a file in
`analog/`, assembled by `analog/dumaq.spice`. The control logic is synthesisable SystemVerilog in `rtl/`,
with `dumaq_ctrl` as its top. The table lists each block, its MOSFETs as its netlist holds them at
commit bc0cb14, and what it is.

| block | MOSFETs | what it is | state |
|---|---|---|---|
| iref | 12 | rppd-biased beta-multiplier with start-up, eight repeated units, about 88 uA a branch at 27 C (64 to 136 uA over corners) | schematic |
| dco | 164 | three-stage ring starved at both rails; 6-bit cap_cmim band bank whose off plates are held at a mid level; 11-bit steered current DAC whose units carry a fixed share of the ring's bias current | schematic |
| ckbuf | 49 | complementary clock buffer from the ring node to CK and CKB, with a continuous duty-cycle corrector (RC averages of CK and CKB integrated onto the mid stage) and a missing-edge detector that holds the corrector while the clock is stopped | drawn, inside div2 |
| latch | 12 | the differential static latch, sized k = 6 in div2 and k = 1 in divm | drawn in div2, schematic in divm |
| div2 | 83 | clock buffer and two latches as the toggle flip-flop, with a copy of CK for the TDC and an equal dummy on CKB | drawn |
| outbuf | 8 | tapered four-stage inverter chain for 0.5 pF, rise and fall delays matched; its tap stage clocks divm and the TDC's counter (I) or equal dummies (Q, IB, QB) | schematic |
| divm | 150 | divide-by-M of eight latches, M = 5 to 10 | schematic |
| tdc | 470 | 32-tap inverter line with regenerative latch samplers, a stale flag, and a Johnson counter of the divider clock | schematic |
| logic | | TDC decode, normalisation, band search, gain calibration, PI filter with wide and narrow gears, lock and loss-of-lock detection, registers | RTL, through the OpenROAD flow by hand (section 4.6) |

div2 (the clock buffer with its duty corrector and hold, both latches, and the CK copy) is the one drawn
block. It is drawn by a KLayout script from the kit's PCells (`layout/div2.py`), and every bench that
uses div2 simulates its capacitance-only extraction. The other blocks are simulated as schematics with
junction areas and estimated wire loads. Section 4 says of each figure which it comes from.

### 1.3 Process

The design uses the IHP SG13G2 kit's low-voltage core devices at a supply of 1.2 V +- 5 %, from -40 to
125 C. The DCO's band capacitors are the kit's `cap_cmim` and the reference's resistor is `rppd`. The
logic targets the kit's `sg13g2_stdcell` library.

## 2. Pins and registers

### 2.1 Analog assembly

The subcircuit `dumaq` in `analog/dumaq.spice` has the ports below, in the order of its header. Its
control inputs come from the logic's outputs of section 2.2, and its TDC outputs go to the logic's
inputs.

| port | direction | domain | meaning |
|---|---|---|---|
| vdd, vss | supply | | 1.2 V +- 5 % and ground of every analog block |
| ref | in | REF, 50 MHz | reference clock, full swing. Its rise starts the TDC line and clocks the logic. In normalisation its fall samples the line. The benches drive it through 200 ohm at 50 % duty |
| en | in | logic | enables the reference and the DCO; low stops the ring |
| b0 to b5 | in | logic | band code, b0 the LSB. A bit low switches its capacitor in, so band 0 is the slowest |
| f0 to f10 | in | logic | fine code, f0 the LSB; a higher code raises the frequency |
| m0 to m3 | in | logic | M in binary, 5 to 10. m3 is not used by the divider, and other codes are not supported |
| rst_div | in | logic | high holds divm cleared (four divider clocks at least); FB's first rise comes M clocks after release |
| sel_ck | in | logic | high routes CK into the TDC line and makes REF's fall the sampling edge (normalisation) |
| i, q, ib, qb | out | DCO / 2 | the four phases, 250 to 500 MHz, full swing, each for 0.5 pF of clock tree |
| fb | out | DCO / 2M | divm's output, 50 MHz in lock; the TDC's stop input, brought out for observation |
| t0 to t31 | out | FB | the TDC word, held from one sampling edge to the next; even taps carry the line's polarity, odd taps are inverted |
| c0 to c4 | out | REF | five-stage Johnson count of the I tap (DCO / 2), modulo 10, odd bits inverted, sampled at REF's rise |
| stale | out | FB | high from one gate after the sampling edge until a replica of the samplers' regeneration ends; the word may then be changing |

### 2.2 Control logic

The logic's top, `dumaq_ctrl` (`rtl/dumaq_ctrl.sv`), has the ports below. Every register is clocked by
REF's rise. rst_n clears them asynchronously, and the RTL holds no reset synchroniser, so rst_n must be
released away from a REF rise (the reset bench releases it at REF's fall). The parameter NTAP is 32, and
the other parameters are the register reset values of section 2.3. The co-simulation wrapper of the loop
benches (`tb/dumaq_cosim.sv`) connects the assembly to it as the table says.

| port | direction | width | connects to | meaning |
|---|---|---|---|---|
| clk | in | 1 | ref | REF, 50 MHz |
| rst_n | in | 1 | host | asynchronous reset, active low |
| th | in | 32 | t31 to t0 (th[k] = tk) | TDC word, read at REF's rise |
| c | in | 5 | c4 to c0 | counter sample, read at REF's rise |
| stale | in | 1 | stale | read with the word; a stale read is taken as code 0 (FB early) |
| reg_we | in | 1 | host | write strobe, taken at REF's rise |
| reg_addr | in | 4 | host | register address (section 2.3) |
| reg_wdata | in | 16 | host | write data |
| reg_rdata | out | 16 | host | read data of reg_addr, combinational |
| en | out | 1 | en | high in every state after the first REF cycle out of reset |
| band | out | 6 | b5 to b0 | band in use |
| fine | out | 11 | f10 to f0 | fine code in use |
| m | out | 4 | m3 to m0 | M applied to divm |
| rst_div | out | 1 | rst_div | high except while acquiring and locked |
| sel_ck | out | 1 | sel_ck | high in normalisation or when forced by CONTROL |
| lock | out | 1 | host, tile | lock, equal to STATUS[0] |

### 2.3 Register map

The register port takes one write a REF cycle. The table gives each register as `rtl/dumaq_regs.sv` and
`rtl/dumaq_ctrl.sv` define it, with addresses in hex.

| addr | register | access | reset | contents |
|---|---|---|---|---|
| 0 | CONTROL | rw | 0 | [0] gear forced, [1] forced gear is wide, [2] sel_ck forced, [3] restart (strobe, reads 0), [4] bypass calibration, [5] band forced |
| 1 | DIVIDE | rw | 10 | M, 5 to 10; a write of any other value is ignored |
| 2 | BAND | rw | 32 | write: preset or forced band; calibration stores its band here; read: the band in use |
| 3 | FINE_PRESET | rw | 1024 | fine code at the start of tracking in bypass |
| 4 | NORM | rw | 2359 | tau / T_REF, UQ0.20; normalisation stores it here |
| 5 | GAIN_P_WIDE | rw | 29167 | proportional gain g of the wide gear, UQ14.2 fine LSB per REF period of error |
| 6 | GAIN_I_WIDE | rw | 4167 | integral gain k of the wide gear, same format |
| 7 | GAIN_P_NARROW | rw | 12333 | g of the narrow gear |
| 8 | GAIN_I_NARROW | rw | 308 | k of the narrow gear |
| 9 | STATUS | ro | | lock, gear, failure, state, applied M, tracking (table below) |
| A | FINE | ro | | fine code in use, 11 bits |
| B | CODE | ro | | TDC code in use, 6 bits (0 on a stale read) |
| C | SETTLE | rw | 50 | REF cycles of SETTLE (50 is 1 us) |
| D | WINDOW | ro | | last 16-cycle count window, 10 bits (16 M in lock) |
| E | TIMEOUT | rw | 150 | REF cycles from the start of acquisition to lock before recovery, 33 to 65535; a write under 33 is ignored |
| F | | | | unused, reads 0 |

The gain resets are g = 0.35 and k = 0.05 (wide) and g = 0.148 and k = 0.0037 (narrow) at a design DCO
gain of 48 ppm per fine LSB. The start-up's gain calibration stores each reset value times 48 ppm over
the DCO's measured gain per LSB, so the host normally leaves the gains alone.

STATUS packs the sequencer's state into one word, as the next table shows.

| bits | field | meaning |
|---|---|---|
| [0] | lock | locked, with the applied M equal to DIVIDE |
| [1] | narrow gear reached | 8 consecutive reads in the lock window since tracking began |
| [2] | wide | the wide gear is in use |
| [3] | failed | the sequencer stopped in FAILED |
| [6:4] | failed step | 0 none, 1 counter still, 2 coarse search, 3 normalisation, 4 search for M, 5 gain calibration, 6 acquisition (three timed-out attempts in a row) |
| [10:7] | state | 0 IDLE, 1 SETTLE, 2 COARSE, 3 NORMALISE, 4 SEARCH, 5 ACQUIRE, 6 LOCKED, 7 FAILED, 8 GAIN |
| [14:11] | applied M | the M that divm runs at |
| [15] | tracking | the loop filter is updating from the TDC |

### 2.4 Read and write rules

- A read-write register reads what was last written to it over its field, or what calibration stored
  there. Bits above a field read 0.
- BAND reads the band in use, so a written band reads back only once it is in use (band forced, a bypass
  start, or FAILED). Calibration does not store its band while CONTROL.band_forced is set.
- A write that DIVIDE or TIMEOUT ignores leaves the register as it was. TIMEOUT's floor, 33 REF cycles,
  is the shortest acquisition. ACQUIRE's first read is blanked and lock is declared on the 32nd
  consecutive read in the lock window, so no shorter attempt could ever lock.
- Writes to the read-only addresses (9, A, B, D) and to F are ignored.
- Calibration writes NORM, BAND and the four gains as a host would. A host can read them back after a
  lock and restart from them later in bypass (section 3.3).
- CONTROL.restart (write bit 3 as 1) returns the sequencer to SETTLE from any state, FAILED included, and
  clears the count of timed-out attempts.

## 3. Operating modes and sequences

### 3.1 Power-up and cold start

After rst_n is released the sequencer leaves IDLE on the first REF rise, raises en and runs the steps
below. Each step lasts a counted number of REF cycles, so none can hang. divm is held (rst_div high)
until ACQUIRE.

| state | what it does | length |
|---|---|---|
| SETTLE | bias and DCO settle, at band 32 after a reset (the last band in use after a restart) and fine at mid-scale | SETTLE cycles, 1 us by default |
| COARSE | band search at M = 10: band 0 is counted first, then each band that a refitted band model predicts for 16 M counts a window, until the prediction is the band just measured | windows of 16 counting cycles after 2 for settling, at most six |
| NORMALISE | fine code 0; with sel_ck high the line sees CK near 1 GHz, and 64 words give the taps a half period and, with the count over the same cycles, NORM = tau / T_REF | 3 + 64 cycles and a division |
| GAIN | fine code 2047 at the same band; the count over 64 cycles against NORMALISE's gives the DCO's gain per LSB, and the four gains are scaled by it | 3 + 64 cycles, a division and four stores |
| SEARCH | M from DIVIDE is applied and its band predicted, measured and corrected | at most two windows |
| ACQUIRE | divm released on a REF edge, the filter starts at mid-scale in the wide gear, shifts to the narrow gear after 8 reads in the lock window, and declares lock after 32 | 33 cycles at least, TIMEOUT at most |
| LOCKED | tracks in the narrow gear; count windows watch the frequency | until a hop, loss of lock or restart |

The lock window is codes 14 to 17, within 1.5 taps of the boundary between codes 15 and 16 on which the
loop locks (FB 16 taps after REF). The PI filter is

    I[k+1] = I[k] + k e[k],        fine[k+1] = I[k+1] + g e[k]

with e the phase error in REF periods, so a gear shift changes only g and keeps the integrator. The
integrator saturates at the fine code's rails and never wraps.

### 3.2 Hops of M

A write of DIVIDE in LOCKED is a hop. Lock drops, divm is held, SEARCH runs from the band model that the
last count window fitted, and ACQUIRE follows. A hop runs no coarse search and no calibration, so NORM
and the gains stay. An M written during SETTLE, COARSE, NORMALISE or GAIN is stored and applied at
SEARCH. One written during SEARCH, ACQUIRE or a hop restarts the search with the latest value, so no
write is lost. Any M from 5 to 10 may be written, one step or several.

When the tile changes voltage and frequency, the host does this:

1. Before a move to a higher frequency, the tile's supply is raised first. DUMAQ's own supply must stay
   within 1.2 V +- 5 %.
2. The host writes DIVIDE with the new M.
3. It waits for lock (the lock output, or STATUS[0] with STATUS[14:11] equal to the new M). Until then
   the outputs keep running while the band and fine code move, and no row bounds their frequency, so the
   tile's clock consumers must tolerate that or be held.
4. After a move to a lower frequency, the tile's supply is lowered once lock has returned.
5. If STATUS[3] is set, the host follows section 3.5.

A drift of DUMAQ's supply or temperature while locked is tracked by the fine code, whose span is about
10 % of the band's frequency. A drift beyond it drops lock (section 3.4).

### 3.3 Bypass and forced modes

With CONTROL.bypass set when SETTLE ends, the sequencer skips COARSE, NORMALISE, GAIN and SEARCH and
starts ACQUIRE from BAND, FINE_PRESET, NORM and the gain registers as the host left them. This is the
restart from stored codes. The transistor loop runs start this way. The host writes BAND, CONTROL with
bypass and band forced, a SETTLE of ten REF cycles, FINE_PRESET, NORM and the gains, and divm is released
0.20 us after power-up. The other CONTROL bits serve bring-up and test. Gear forced (bit 0) holds the
gear that bit 1 names, band forced (bit 5) drives the BAND register's band at all times, and sel_ck
forced (bit 2) holds the TDC in normalisation mode, which takes it off FB.

### 3.4 Loss of lock and timeout

Loss of lock is armed only in LOCKED. It has two causes: the fine code at a rail for 8 reads, or a
16-cycle count window off 16 M by at least 2 counts and by more than 1 %. Either reruns COARSE,
NORMALISE, GAIN and SEARCH, because a drift that outran the fine range has moved tau and the DCO's gain
as well. Before lock, TIMEOUT cycles from the start of ACQUIRE bound each attempt, and the same recovery
follows. During a recovery the outputs run at the searched bands, from band 0, near the bottom of the
range in section 4.2.

### 3.5 FAILED and recovery

A step that cannot succeed stops in FAILED, and STATUS[6:4] names it. The counter hardly moves (1), no
band reaches the target at M = 10 (2) or at the set M (4), the normalisation finds no usable transitions
(3), the gain span lies outside 32 to 125 counts, which is a gain under 24 or over 96 ppm per LSB or a
dead fine DAC (5), or the third timed-out acquisition in a row fails with no lock between (6). In FAILED
the DCO stays enabled at the BAND register's band (after a failed acquisition, the band that the last
search stored there), the fine code at mid-scale, divm held and lock low. The sequencer never declares
lock from FAILED and never retries by itself. The host retries with CONTROL.restart or a reset, after
acting on the cause.

### 3.6 Measured times

The table gives the times that the benches measured for these sequences. The model bench runs the RTL
under Icarus around the phase-domain plant with the DCO's simulated white and flicker FM. The logic bench
closes the RTL around the same plant at each corner's tables.

| sequence | typ | slow | fast | source, run |
|---|---|---|---|---|
| cold start to lock and a 1 us count within 100 ppm, worst over M = 5 to 10, us (limit 10) | 8.54 | 8.00 | 7.86 | model with the RTL under Icarus, gain calibration included, model bench by hand on a work branch before its merge (commits 7339541 and e7ef5e3), schematic figures; LOCK alone 8.18 / 7.56 / 7.54 |
| cold start to lock at M = 10 and 5, us | 7.4 to 7.6 over the three corners' tables | | | logic bench at the three corners' tables, by hand on a work branch before its merge |
| start from stored codes (bypass), power-up to lock, us (limit 2) | 1.04 | 0.92 | 1.10 | behavioural settling run of the split, divm released at 0.20 us, bench `loop`, CI's runs of commits 1ef2c17 and b6aebec |
| the same, whole transistor loop, us | 1.061 | 1.08 | 1.040 | `make loop-all`, schematic, earlier TDC (typ, fast) and earlier DCO, not rerun since (DUMAQ loop runs) |
| the same, whole transistor loop with div2 extracted, us | 1.081 (from a 2 % frequency error 1.241) | | | `make loop` started on commit 48f99a4, 2026-12-25 (DUMAQ loop runs) |
| one-step hop to 100 ppm over a 1 us count, worst of the ten hops, us (limit 4) | 2.82 | 2.34 | 2.68 | model with the RTL under Icarus, model bench by hand on a work branch before its merge (commits 7339541 and e7ef5e3), schematic figures |
| extreme hop (M = 5 to 10 and back) | not recorded | | | the hopping test, not built yet |
| hop from M = 7 to 5, lock after the write, REF cycles | 64 | | | reset bench (synthetic TDC word and counter, no analog plant), by hand at commit e934f3c |
| hop whose acquisition cannot lock (TIMEOUT 200) | COARSE 200 cycles after ACQUIRE began, lock at M = 9 6.58 us later | | | logic bench case timeout_after_hop_out_of_range, by hand at commit e934f3c |
| recovery after a timed-out hop, COARSE to lock, us | 6.50 to 7.72 | | | logic bench case acquire_timeouts_cleared_by_lock, by hand at commit e934f3c |
| DCO drift out of the fine range in lock | fine at 2047 after 587 cycles, lock low 9 cycles later | | | logic bench case drift_rails_fine_in_lock, by hand at commit e934f3c |
| three timed-out attempts to FAILED (step 6), from reset, us | 27.22; lock 7.50 after a restart | | | logic bench case acquire_retries_end_in_failed, by hand at commit e934f3c |
| gain span outside its limits to FAILED (step 5), from reset, us | 5.28 | | | logic bench cases gain_span_outside_min and _max, by hand at commit e934f3c |

## 4. Electrical characteristics

Every figure below names its run and whether it comes from the schematic (with estimated wire loads), the
extracted div2, or the phase-domain model. ngspice has no periodic noise analysis and its devices are
silent in transient, so jitter and phase noise are estimates from simulated sensitivities and device
noise. Each run is named by its commit or by how it was made, and several ran before later circuit
changes without being repeated since (the DUMAQ overview, section 2, keeps their history). Sign-off
reruns these benches in CI and prints its own table.

### 4.1 Conditions

The specification's corners pair process with the ends of the supply and temperature ranges, and the
project runs two crossings beyond them. The table lists all five.

| name | MOSFETs | supply, V | temperature, C | resistors, capacitors |
|---|---|---|---|---|
| typ | tt | 1.20 | 27 | typ |
| slow | ss | 1.14 | 125 | wcs |
| fast | ff | 1.26 | -40 | bcs |
| slow and cold | ss | 1.14 | -40 | wcs |
| fast and hot at low supply | ff | 1.14 | 125 | bcs |

The DCO's range rows are also run at -40, 27 and 125 C at each corner's process and supply. The DCO,
reference, TDC and clock-buffer benches were each run once at both crossings and with passives against
transistors (ss with bcs, ff with wcs), by hand on the circuits of commit 9b7c142 (DUMAQ block benches at
the crossings of supply, temperature and process). Every figure held there but the TDC's stale flag at
slow and cold, which was mended and is now a row of its own (section 4.5).

### 4.2 Output range and DCO

The range rows below come from the DCO bench, which counts every band at fine codes 0 and 2047.

| figure | limit | typ | slow | fast | source, run |
|---|---|---|---|---|---|
| lowest output frequency, MHz (-40 / 27 / 125 C) | <= 250 | 159 / 158 / 163 | 108 / 108 / 113 | 230 / 226 / 230 | schematic, bench `dco`, CI's runs of commits 1ef2c17 and b6aebec |
| highest output frequency, MHz (-40 / 27 / 125 C) | >= 500 | 978 / 972 / 985 | 674 / 672 / 693 | 1392 / 1373 / 1361 | as above |
| least band overlap, % (-40 / 27 / 125 C) | >= 10 | 64 / 62 / 58 | 39 / 37 / 29 | 78 / 77 / 72 | as above |
| largest band step, % | | 3.963 | 5.435 | 2.959 | schematic, bench `dco` as now built, by hand on a work branch before its merge, at 27 / 125 / -40 C |
| DCO gain, ppm per fine LSB (kdco_ppm) | | 49.23 | 35.61 | 61.82 | schematic, bench `dco` in model/make_tables.py by hand on commit 08b7df5, at 27 / 125 / -40 C |
| DCO drift from 200 ns to 2 us after enable / after a one-band step, ppm | <= 50 (project) | 11.1 / 10.7 | 7.7 / 7.2 | 11.0 / 10.8 | schematic, bench `dco_start`, CI's runs of commits 1ef2c17 and b6aebec |
| DCO phase noise at 1 GHz, 1 MHz offset, dBc/Hz | | -88.3 | -88.6 | -88.8 | schematic, the model bench's ISF and .noise runs, CI's runs of commits 1ef2c17 and b6aebec (DCO phase noise by source); the plan's budget of -92 is missed by 3.7 dB |

The DCO's gain per LSB differs by corner by more than the loop's bandwidth allows, which is why the
start-up calibrates it. The bias sets the DCO's phase noise. At typ its thermal noise gives -90.9 dBc/Hz
(the reference's share -91.3) and its flicker -92.2, against about -103 for the ring itself.

### 4.3 Loop

The loop rows below come from the loop bench, which runs the specification's split in CI (a settling run
with behavioural oscillator and dividers fitted at the corner, and runs of ten REF cycles on transistors
started in lock), from the whole transistor loop run by hand, and from the model bench. The limits are
the specification's.

| figure | limit | typ | slow | fast | source, run |
|---|---|---|---|---|---|
| lock from preset codes and a phase error, us | <= 2 | 1.04 | 0.92 | 1.10 | section 3.6 |
| locked frequency error, ppm | <= 100 | 0.50 | 5.67 | 0.08 | split's settling run, 200 REF cycles after lock, CI's runs of commits 1ef2c17 and b6aebec |
| the same, whole transistor loop with div2 extracted, 50 REF cycles after lock, ppm | <= 100 | 3.6 | | | `make loop` started on commit 48f99a4 (DUMAQ loop runs) |
| reference spur at 500 MHz, dBc | <= -35 | -95.7 | -57.2 | -80.4 | ten REF cycles on transistors in lock, split, by hand at commit 90f6b16, schematic; -62.4 / -57.8 / -73.5 in CI's runs of commits 1ef2c17 and b6aebec, whose window began six REF cycles after a wide-gear start; -77.4 at typ in the whole loop with div2 extracted |
| power at 500 MHz, four outputs on 0.5 pF, mW | <= 20 (at typ) | 6.55 | 5.44 | 8.13 | ten REF cycles on transistors in lock, split, by hand at commit 90f6b16, schematic, analog supply only; 7.27 at typ in the whole loop with div2 extracted |
| FB periods not 2 M DCO periods; corrections of the wrong sign | 0 (project) | 0; 0 | 0; 0 | 0; 0 | split, by hand at commit 90f6b16, schematic |
| model against transistors after a REF offset, RMS code difference over 10 reads, % of the step | <= 20 | 10.4 | 12.9 | 8.8 | split's REF-offset run against the model started from its state, by hand at commit 90f6b16, schematic |
| closed-loop bandwidth, narrow gear, over M = 5 to 10 and every fine code held in lock, MHz | 1.4 to 2.6 | 1.807 to 2.360 | 1.649 to 2.318 | 1.803 to 2.269 | model, CI's run of commit 45e72a8, div2 extracted, schematic figures (the DCO's gain from nine codes a band) |
| closed-loop peaking, narrow gear, worst, dB | <= 2 | 1.06 | 1.12 | 1.06 | model, as above |
| closed-loop bandwidth at the DCO's gain inside 32-code segments, bands of M = 10 and 5, MHz; peaking, dB | 1.4 to 2.6; <= 2 (project) | 1.850 to 2.284; 1.05 | 1.816 to 2.269; 1.05 | 1.855 to 2.191; 1.04 | model, as above, the gain from the DCO inside segments: at M = 10's bands fine 32, 1984 and the lock's segment, at M = 5's fine 1024 |
| integrated jitter, 10 kHz to 25 MHz, at 500 MHz, ps rms | <= 16 (at typ) | 8.80 | 8.62 | 9.20 | model (time-domain loop with the TDC quantised and read at a tap boundary, the DCO's simulated white and flicker FM, NORM and gains as the logic stored them, REF at 1 ps rms as an assumption of the system), model bench by hand (commits 7339541 and e7ef5e3), the same as CI's runs of commits 1ef2c17 and b6aebec; linear estimate 12.44 at typ |
| relock after a one-step hop to 100 ppm, worst, us | <= 4 | 2.82 | 2.34 | 2.68 | section 3.6 |
| cold start to lock, worst over M, us | <= 10 | 8.54 | 8.00 | 7.86 | section 3.6 |

The locked frequency equals M x f_REF on average, because the loop locks the phase. Over a short window
its reading is limited by the TDC's resolution. Ten REF cycles on transistors read 486 / 67 / 192 ppm,
where one tap over that window is 272 / 415 / 189 ppm (split, by hand at commit 90f6b16, schematic). The
power figure is the analog supply's. The logic adds 5.35 mW at typ (the flow's vectorless estimate
of the routed logic with every net but the clock toggling in 0.1 of the cycles, by hand at commit
3dbf774), so the whole transistor loop's 7.27 mW at typ (div2 extracted, the rest schematic, `make loop`
started on commit 48f99a4) becomes 12.6 mW, inside the 20 mW row. In lock the fine code moves a few LSB
inside one 32-code segment of the lower sub-DAC, so the loop's gain is the DCO's slope there, 0.96 to
1.08 of the band's mean slope that the gain calibration measures; the bandwidth is given at both. The model-agreement row can tell the
measured DCO gain from twice or half of it, but a DCO gain 0.7 times the model's reads 11.0 to 18.2 % and
passes it (section 6).

### 4.4 Quadrature phases

The table gives the figures of CI's run of the commit named in its last column, on the drawing whose
duty corrector has its redrawn hold switch; CI's run of commit 04bcd6d read every one of them again. The divider bench tunes the schematic DCO to 1 GHz
inside each run and drives the extracted div2, each phase an output buffer into 0.5 pF. The clock-buffer
bench drives the extracted div2 from a 1 GHz pulse of 0.8 V swing through 200 ohm. Both run 30 fixed-seed
mismatch samples a corner, untrimmed, and a row with samples gives the worst of them.

| figure | limit | typ | slow | fast | source, run |
|---|---|---|---|---|---|
| quadrature spacing error at 500 MHz, worst of 30 samples, ps | <= 15 | 11.92 | 16.63 (missed, 1 of 30) | 9.44 | extracted div2, bench `div`, CI's run of commit d3c1167 |
| lowest duty of the four phases, worst of 30 samples, % | >= 48 | 49.31 | 49.07 | 49.45 | extracted div2, bench `div`, CI's run of commit d3c1167 |
| highest duty of the four phases, worst of 30 samples, % | <= 52 | 50.50 | 50.55 | 50.36 | extracted div2, bench `div`, CI's run of commit d3c1167 |
| quadrature spacing error, clock-buffer bench, worst of 30 samples, ps | <= 15 (project) | 9.30 | 10.40 | 6.86 | extracted div2, bench `ckbuf`, CI's run of commit 134fd6d |
| duty of the four phases, clock-buffer bench, 30 samples, % | 48 to 52 (project) | 49.95 to 50.74 | 49.85 to 50.86 | 49.88 to 50.48 | extracted div2, bench `ckbuf`, CI's run of commit 134fd6d |
| CK duty at the divider, without mismatch (over 30 samples in brackets), % | 49 to 51 (project) | 50.00 (49.90 to 50.10) | 49.88 (49.62 to 50.05) | 49.98 (49.89 to 50.07) | extracted div2, bench `ckbuf`, CI's run of commit 134fd6d |
| highest frequency that div2 divides, GHz | >= 1.25 | 2.0 | 1.4 | 2.9 | extracted div2, bench `div2` (configuration div2), CI's run of commit 134fd6d |
| quadrature error over the first 20 ns after a 1 us clock stop, worse of the two restarts, ps | <= 15 (project) | 6.34 | 12.62 | 3.01 | extracted div2, bench `div2_hold` (configuration div2), CI's run of commit 134fd6d |
| outputs off their rails, states lost or wrong divides over the two clock stops | 0 (project) | 0 | 0 | 0 | extracted div2, bench `div2_hold`, CI's run of commit 134fd6d |

The next table gives the same clock-buffer bench's rows at the two crossings, from the same CI run.

| figure | limit | slow, 1.14 V, -40 C | fast, 1.14 V, 125 C | source, run |
|---|---|---|---|---|
| quadrature spacing error, worst of 30 samples, ps | <= 15 (project) | 13.10 | 8.44 | extracted div2, bench `ckbuf`, CI's run of commit 134fd6d |
| duty of the four phases, 30 samples, % | 48 to 52 (project) | 50.13 to 51.29 | 49.58 to 50.36 | extracted div2, bench `ckbuf`, CI's run of commit 134fd6d |
| CK duty at the divider, 30 samples, % | 49 to 51 (project) | 49.69 to 50.35 | 49.82 to 50.09 | extracted div2, bench `ckbuf`, CI's run of commit 134fd6d |

The divider is static, so the phases hold their state through a stopped clock, and the duty corrector is
held meanwhile, so the first edges after a restart keep the duty of the last ones before the stop (the
hold bench's rows above). The output buffer is sized so that its rise and fall delays stay within 8 ps of
each other at every corner. Its edge rates into 0.5 pF are not characterised here. The drawing's layout
checks come from the same CI run.

| check | limit | result | source, run |
|---|---|---|---|
| DRC errors of the drawn div2 | 0 | 0 | `signoff run signoff/div2.toml`, CI's run of commit 134fd6d |
| LVS of the drawn div2 against its schematic | match | match | as above |

### 4.5 TDC and feedback divider

The TDC bench sweeps FB across the line and decodes CK in sel_ck mode. The divm bench counts FB periods
at every M. All figures in the table are from the schematic.

| figure | limit | typ | slow | fast | source, run |
|---|---|---|---|---|---|
| TDC step, ps | | 56.9 | 83.0 | 40.3 | bench `tdc`, `make tdc-check`, by hand on a work branch before its merge |
| TDC span, ns | >= 1.2 (project) | 1.82 | 2.66 | 1.29 | as above |
| line INL / DNL, taps | | 0.12 / 0.14 | 0.06 / 0.08 | 0.25 / 0.20 | as above |
| CK half period decoded in sel_ck mode, error, % | <= 5 (project) | 0.18 | 1.14 | 2.71 | as above |
| held TDC words that changed before the read | 0 (project) | 0 | 0 | 0 | as above |
| reads of a changing word without the stale flag | 0 (project) | 0 | 0 | 0 | as above; 0 at slow, 1.14 V, -40 C |
| stale flag's window / the word's flux after FB's rise, ns | | 0.20 to 2.95 / 0.33 to 1.01 | 0.28 to 4.82 / 0.47 to 1.61 | 0.15 to 1.90 / 0.24 to 0.88 | as above |
| divide-by-M wrong periods, M = 5 to 10 | 0 (project) | 0 (500 MHz) | 0 (600 MHz) | 0 (600 MHz) | bench `divm` |

### 4.6 Logic

The logic's rows come from its self-checking bench, its reset bench and the OpenROAD flow. The flow is
run by hand, not in CI (section 6).

| figure | limit | result | source, run |
|---|---|---|---|
| failed cases of the logic bench (73 cases, each corner's table) | 0 | 0 | RTL against the plant, bench `logic`, by hand at commit 3dbf774 (the same lines as at commit aee9e4a) |
| output bits unknown after reset | 0 | 0 | Icarus, bench `reset`, CI's runs of commits 1ef2c17 and b6aebec; 0 by hand at commit e934f3c, where the bench also fails on a lock drop or a register sweep change |
| setup slack at 20 ns, slow corner, 5 % derate, ns | >= 0 | 1.206 | routed and extracted, `make flow` by hand at commit 3dbf774, two cores |
| hold slack, fast corner, 5 % derate, ns | >= 0 | 0.101 | the same run |
| routing violations | 0 | 0 | the same run |

### 4.7 Stretch rows and goals

The specification's stretch rows and the project's goals gate nothing. The table sets them beside the
figures above.

| figure | stretch or goal | figure at typ | met |
|---|---|---|---|
| integrated jitter, ps rms | <= 12 (stretch) | 8.80 (model) | yes |
| integrated jitter, ps rms | <= 5 (goal) | 8.80 (model) | no |
| quadrature spacing error, worst of 30 samples, ps | <= 8 (stretch), every corner | 11.92 (divider bench; 16.63 at slow) | no |
| power at 500 MHz, mW | <= 8 (goal) | 6.55 (split, schematic); 7.27 (whole loop, div2 extracted) | yes |

## 5. Plots

The plots below are small PNGs kept with these documents.

- [Tuning curves](tuning_typ.png): every band's frequency from fine code 0 to 2047 against the DCO range
  of 500 MHz to 1 GHz, on the schematic at typ and 27 C (bench `dco` on the DCO of commit 08b7df5, run by
  model/make_tables.py, drawn by doc/plots.py). Band 0 is the slowest, and the band for 1 GHz lies near 50.
- [Lock transient](lock_typ.png): the TDC read and the fine code of the whole transistor loop at typ with
  div2 extracted, from a phase start and from a 2 % frequency start (`make loop` started on commit
  48f99a4, 2026-12-25, drawn by doc/plots.py). Lock comes at 1.08 and 1.24 us, and in lock the read
  toggles about the boundary between codes 15 and 16.
- [Phase noise by source](phase_noise.png): the model's L(f) of the DCO at 1.002 GHz (band 50, fine 1311)
  at typ with each source apart, from the schematic's ISF and .noise runs by hand on a work branch before
  its merge (`make dco-noise`). The bias's thermal noise and flicker set the total,
  -88.3 dBc/Hz at 1 MHz.
- [Layout](div2_layout.png): the drawn div2 from the bottom up, the resistor stack under its MIMs, the
  corrector's amplifier row, the hold row, the clock-buffer row and the two mirrored latches at the top
  (drawn by layout/gds_png.py from the drawing of commit 67c68b3, with the hold switch's PMOS).
  The div2 layout notes describe each row.

No plot of a hop is given: the transistor hop was stopped before its relock, and the logic bench's hops print
their figures (section 3) but draw none.

## 6. Limits and open items

The items below are open in the sign-off's pending list, and no release is cut while one stands.

- Quadrature at slow. The divider bench on the extracted div2 reads 16.63 ps worst of 30 samples at slow
  (one sample over the 15 ps limit; 11.92 at typ, 9.44 at fast; CI's run of commit d3c1167) after the
  drawn divider's third attempt, the duty corrector's hold switch, which let the corrector settle before
  the benches' windows (DUMAQ design failures, section 7, item 9). The output buffers add up to 6.6 ps to
  div2's ports in the worst samples. The row stays open with its figure.
- The logic's flow. The logic goes through the kit's stock OpenROAD flow (`make flow`): setup slack
  1.206 ns at slow (met since the filter takes NORM x gain registered and forms its output's sum beside
  the integrator's clamp; -1.557 ns at commit 304685e), hold slack 0.101 ns at fast, no router
  violations, 23 627 cells and 5.35 mW at typ (vectorless), by hand at commit 3dbf774, 56 minutes on two
  cores; the flow is not run in CI for its time. With the loop's 7.27 mW (whole loop at typ, div2
  extracted) the whole block draws about 12.6 mW against the 20 mW limit.
- Hops. The logic bench steps the loop through every one-step and both extreme hops, with supply drifts
  and steps between some, at each corner's plant (relock 2.10 to 2.96 us a hop, 1 us supply steps
  recalibrating in 7.6 to 8.5 us; by hand on a work branch at commit 39b1c0b); the model bench does not
  run those sequences yet, and the transistor hop was stopped at 2.90 us before its relock. A supply
  step of 20 mV in 1 us drops lock and recalibrates.
- The loop deck holds 984 MOSFETs with div2 extracted (983 in the whole-loop run started on commit
  48f99a4, before the hold switch gained its PMOS), against the plan's budget of about 700. No block
  carries devices the loop does not need, so the budget is what is missed. It bears on simulation time,
  not on the product.
- CI took 128 minutes in its run of commit d3c1167 (67 at commit 04bcd6d, on a day when this machine ran
  the same decks about twice as fast), over its 90-minute limit and the specification's aim of 30 minutes.
  Every core is busy for the whole spec stage, so its time is the work of every row at every corner. The
  logic's flow is not run in CI for its time.

The figures above carry these known limits.

- The jitter, relock, start-up, bandwidth and peaking figures are model estimates. The model takes its
  gains, tables and noise from block simulations at each corner, and it assumes a reference with 1 ps rms
  of white jitter an edge.
- The model-agreement row cannot fail on a DCO gain 30 % below the model's.
- The model's comparison in the wide gear, which would catch plant errors that move the bandwidth, is not
  built.
- The model bench takes the TDC's tap delay, lock point, stale and flux windows, the counter's sampling
  instant and divm's latency from each corner's committed plant table, made by the same decks on the same
  netlists, rather than from simulations in CI's own run.
- The whole transistor loop at slow and fast ran on earlier circuits and has not been rerun.
- The DCO's phase noise misses the plan's budget of -92 dBc/Hz by 3.7 dB at typ. The jitter row is met
  with margin all the same.

A dual-modulus stage built from the same static latch, for finer frequency steps, is later work and is
not built.
