# DUMAQ review table

The design review of the plan found seven faults, R-1 to R-7. The table below names the test or run that
answers each in this project, or says plainly that none does yet and why.

| # | fault | fix in the design | test or run that answers it | status |
|---|---|---|---|---|
| R-1 | PI gains set without the loop's extra cycle of delay | The PI filter is designed in z with the true delay (the word sampled at FB k is read at REF k+1 and moves FB k+2). The gains per REF cycle are narrow g = 0.16, k = 0.004 and wide g = 0.35, k = 0.05. | `tests/test_model_loop.py` (model: narrow 2.02 MHz and 1.0 dB, wide largest pole 0.78, two cycles of delay before a step moves); `tb/filter_tb.sv` in `tests/test_rtl_sim.py` (the filter's sign and rails) | answered by the model's own tests; the model rows bandwidth and peaking over M and corners are not built yet |
| R-2 | normalisation taken once at an unknown frequency | The error is expressed in REF periods through the register tau/T_REF. | The loop bench presets the register from the measured tap delay. The sel_ck measurement sequence is not built yet. | not yet: the logic's normalisation sequence is a later part |
| R-3 | a 5-bit bank leaves gaps where f is proportional to 1/C | 6-bit binary band bank and an 11-bit fine DAC sized from the largest band step | bench `dco` at every corner and both temperature ends (overlap_min_pct, step_max_pct) | answered on the schematic: overlap at least 29 % at all nine corner and temperature pairs; the largest band step is 5.0 to 5.6 % at the slow corner, above the plan's 4.8 %, and the fine span there is 7.4 % against the plan's 11 % |
| R-4 | relock with band re-selection exceeds 4 us | frequency detector on divm-clock edges; band predicted from the cap model | The TDC carries the Johnson counter c0..c4 and the logic takes c[4:0]. The hop sequence and the model's relock row are not built yet. | not yet |
| R-5 | CK, the counter and stale not wired | div2's ck port with an equal dummy on CKB; c[4:0], stale and en in the co-simulation vectors | `benches/loop.py` closes the loop through `tb/dumaq_cosim.sv`, whose vectors carry every port | answered for the tracking loop: the transistor loop locks in 0.939 us at typ and slow (bench `loop`, schematic); the start-up sequence that uses CK, the counter and sel_ck is not built yet |
| R-6 | nothing holds CK's duty | ring starved at both rails, ckbuf's first stage trips at mid-swing, crossing held by cross-coupled inverters | bench `ckbuf` (`benches/div_check.py`: ck_duty_pct at typ, slow, fast, schematic, no mismatch; rows ck_duty_low and ck_duty_high). The mismatch samples and the div rows on the drawn divider are not built yet. | partly: 49.93, 50.26 and 50.12 % without mismatch |
| R-7 | the loop run passes 30 minutes a corner | loop deck under 700 MOSFETs; the bench prints its MOSFET and time-point counts | `benches/loop.py` prints mosfets, timepoints and iterations | not met: the deck has 728 MOSFETs (the TDC alone 345, the steered DCO 123) and a 1.4 us run takes about 40 minutes of one core at the typical corner; the specification's split is not built |
