DUMAQ design review
===================

The plan and the design were read six times. The first reading found seven faults (R-1 to
R-7), a second reading of the plan and the specification four cases (S-1 to S-4), a third reading of
the logic's sequences after the first loop five faults (L-1 to L-5), a fourth reading of the blocks,
the model and the logic after the model eight faults between the parts (M-1 to M-8), and a fifth
reading of the drawn divider, the model's comparison and the logic's last gaps eight more (N-1 to N-8).
F-1 is a fault in the loop's gain found after design by the model bench. A sixth reading of the logic's
size and constraints, the duty corrector's loop, the hops and the supply found eight more (O-1 to O-8),
not yet worked: each stands open in signoff/pending under review_o1 to review_o8.
Each earlier fault was worked through the
design as it stands. The table gives the failing case, its severity, the fix, and the test or run that
answers it. A case of the logic bench is named as ``logic:NAME`` (``tb/logic/test_logic.py``, bench
``logic``, cocotb on Icarus around the plant of ``model/plant.py`` at each corner's table). Where no test
answers a case yet, the table says so.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - failing case
     - severity
     - fix
     - test or run
   * - R-1
     - PI gains set from the continuous-time bandwidth ignore the loop's extra cycle of delay (the word
       sampled at FB k is read at REF k+1 and moves FB k+2), giving 2.9 MHz and 2.3 dB in the narrow gear
       and an unstable wide gear.
     - high
     - The PI filter is designed in z with the true delay. Gains per REF cycle are g = 0.16, k = 0.004
       (narrow) and g = 0.35, k = 0.05 (wide).
     - ``tests/test_model_loop.py`` (model: narrow 2.02 MHz and 1.0 dB, wide largest pole 0.78);
       ``logic:phase_step_decays_wide`` and ``logic:phase_step_decays_narrow`` (a phase step in each gear
       decays); bench ``model`` (``make model CORNER=C``, model on the schematic's figures, by hand on
       commit 1bc4b62): the narrow gear with the true delay at the DCO's local gain over every fine code
       held in lock (1 to 2046), at the band that each of the logic's runs locked in at M = 5 to 10 and the
       NORM and gains that it stored after its gain calibration, gives 1.731 to 2.319 MHz and at most
       1.07 dB at typ, 1.527 to 2.364 MHz and 1.15 dB at slow, and 1.792 to 2.269 MHz and 1.06 dB at fast.
   * - R-2
     - Normalisation taken once at the reset band, at an unknown frequency, scales the loop gain by the
       ratio of that frequency to 1 GHz.
     - high
     - The coarse search at M = 10 comes first, the normalisation runs near 1 GHz in sel_ck mode and stores
       tau/T_REF, and the error is expressed in REF periods at every M.
     - ``logic:cold_start_*`` (stored NORM against the plant's tau/T_REF at each corner, M = 10 and 5);
       ``logic:normalise_at_half_and_one_ghz`` (tap words at 0.52 and 0.94 GHz); TDC bench row
       tdc_normalisation at every corner.
   * - R-3
     - A 5-bit linear cap bank leaves gaps where f is proportional to 1/C.
     - high
     - 6-bit binary band bank; the fine span sized from the largest band step.
     - Bench ``dco`` at every corner and both temperature ends (band_overlap, step_max_pct); bench
       ``model`` measures every band at mid-scale and cold-starts the RTL at every M = 5 to 10 on that
       table (startup_us 8.16 / 7.54 / 7.62 us at typ / slow / fast with the gain calibration, model on
       the schematic's figures, by hand on commit 1bc4b62).
   * - R-4
     - Relock with band re-selection took about 6 us, and after a restart FB lands outside the TDC's
       span.
     - high
     - A Johnson counter of the divm clock is read each REF cycle and summed over 16-cycle windows. A hop
       predicts the band from the cap model fitted at start-up, measures one window, and moves the band by
       as many steps as the error needs.
     - ``logic:hop_m*_to_m*`` (every one-step hop in both directions and the extremes, relock time
       printed); bench ``model`` (relock_us, the RTL under Icarus around the plant at the run's own
       table and the DCO's white FM (no flicker FM in the plant), to 100 ppm on a 1 us frequency count): worst of the ten hops 2.94 / 2.58 /
       2.70 us at typ / slow / fast (model on the schematic's figures, by hand on commit 1bc4b62); with
       the first, one-unit reference's noise four of the ten hops never held the count within 100 ppm.
   * - R-5
     - CK, the counter and the stale flag were not wired to the logic.
     - high
     - div2 has a ck port with an equal dummy on CKB; c[4:0], stale, en and sel_ck are in the
       co-simulation's vectors.
     - Bench ``loop`` (the transistor loop with the logic co-simulated through ``tb/dumaq_cosim.sv``).
   * - R-6
     - Nothing held CK's duty, and the I to Q spacing is CK's high time.
     - high
     - Ring starved at both rails, ckbuf's first stage trips at mid-swing.
     - Bench ``ckbuf`` (rows ck_duty_low and ck_duty_high without mismatch, ck_duty_low_mismatch and
       ck_duty_high_mismatch with 30 samples at every corner, and the crossings' rows). ckbuf now has a
       continuous duty-cycle corrector (an integrator on the RC averages of CK and CKB moving the mid
       stage): 49.83 to 50.09 % over 30 samples at every corner and at both crossings
       (``signoff sim signoff/dumaq.toml ckbuf --corner C --samples 30``, schematic); quadrature worst
       12.7 ps (doc/phase_path.md).
   * - R-7
     - The whole-transistor loop run passes 30 minutes a corner.
     - medium
     - Shorter runs that stop at lock plus ten REF cycles; where a corner still passes 30 minutes, the
       specification's split in CI and the whole run as a recorded make target.
     - Bench ``loop`` prints mosfets, timepoints and minutes; ``doc/loop_runs.md`` records the whole runs.
   * - S-1
     - A supply or temperature change after start-up strands the loop on a wrong band: the fine code
       rails and nothing acts on it.
     - high
     - A hop moves the band by as many steps as the count window's error needs and refits the cap model's
       scale. Loss of lock (fine at a rail for 8 cycles, or a count window off) reruns the calibration.
     - ``logic:drift_8pct_then_hop`` (8 % slower DCO while locked, recovery, then a hop);
       ``logic:hop_sequence_supply_typ``, ``_slow``, ``_fast`` with the supply bench's measured shifts
       (the DCO 17 to 20 % over 1.14 to 1.26 V, not the review's 8 %): a 20 mV drift over 10 us held in
       lock and the hop after it relocking in 2.68 to 2.78 us; each 1 us supply step drops lock and
       recalibrates in 7.58 to 8.48 us (DUMAQ design failures, section 4, item 15; bench ``logic``, by
       hand on a work branch at commit 39b1c0b).
   * - S-2
     - An M write during start-up moves the DCO before normalisation, so the stored tau/T_REF is half its
       true value.
     - high
     - During SETTLE, COARSE, NORMALISE and GAIN an M write is only stored; the latest value is applied at
       the search for the set M.
     - ``logic:m_write_in_settle``, ``logic:m_write_in_coarse``, ``logic:m_write_in_normalise``,
       ``logic:m_write_in_gain`` (NORM checked after each).
   * - S-3
     - TDC quantisation treated as white noise, though the loop's dead zone lets the phase wander across a
       tap.
     - high
     - The jitter row comes from the time-domain loop with the quantised TDC and the logic's integer
       arithmetic.
     - Bench ``model`` prints jitter_ps (the logic's tap-boundary read, M-2), jitter_mid_tread_ps (the
       earlier read, whose zero zone is a tap wide) and linear_jitter_ps: 8.80 / 17.20 / 12.44 ps at typ,
       8.62 / 24.25 / 13.43 at slow and 9.20 / 13.13 / 11.37 at fast (model on the schematic's figures,
       the DCO at -88.3 / -88.6 / -88.8 dBc/Hz at 1 MHz, by hand on commit 1bc4b62): the zone's wander
       doubles the jitter at typ, as the case says. ``model.timeloop.read_effect`` gives the same
       comparison at a chosen phase noise. Before the DCO's repair (-84.5 dBc/Hz at typ, CI's run of
       commit 5f45550, mid-tread read) the time-domain loop gave 20.7 ps against 18.8 linear.
   * - S-4
     - In sel_ck mode the TDC word changed on the REF edge that reads it.
     - medium
     - The samplers are clocked on REF's falling edge in sel_ck mode, half a period before the read.
     - TDC bench row tdc_normalisation at every corner.
   * - L-1
     - Loss of lock fired inside a hop's own correction, so a one-step hop fell back to a full search.
     - high
     - Loss of lock is armed only in LOCKED, and lock drops at a hop. Before lock, one timeout (TIMEOUT,
       150 REF cycles from the start of acquisition) bounds the attempt.
     - ``logic:hop_without_search_slow`` and every ``logic:hop_*`` case (the state never returns to COARSE
       during a one-step hop).
   * - L-2
     - An M write after the search for the set M has begun is never applied, or truncates the search.
     - high
     - From SEARCH until lock, and during a hop, a new M restarts the search with the latest value. Lock
       needs the applied M to equal the register.
     - ``logic:m_write_in_search``, ``logic:m_write_in_acquire_wide``, ``logic:m_write_in_acquire_narrow``,
       ``logic:m_write_in_hop``.
   * - L-3
     - The 1 % frequency rule is less than one count at M = 5 and 6, so a counter edge at the sampling
       instant toggles lock.
     - medium
     - Loss of lock needs a window off by at least 2 counts as well as by more than 1 %.
     - ``logic:counter_edge_at_sampling_m5`` (2000 REF cycles locked at M = 5 with the counter's edge at the
       sampling instant).
   * - L-4
     - Recovery kept the start-up normalisation, though the drift that forced it moved tau too.
     - medium
     - Loss of lock or the timeout reruns the coarse search at M = 10 and the normalisation.
     - ``logic:drift_tau_20pct`` (DCO and tau both 20 % faster; NORM after recovery and the bandwidth
       from ``model/loop.py`` checked).
   * - L-5
     - With the incremental PI form, a gear shift left the wide gear's proportional term in the fine code.
     - medium
     - The filter keeps the positional form, I += k e and fine = I + g e, so a shift changes only g.
     - ``logic:phase_step_across_gear_shift``.
   * - M-1
     - The TDC's stale flag qualified the read after the one it was computed for: the logic took the word
       and the flag at REF's rise, the flag from the earlier read, so a changing word was decoded and the
       next settled one zeroed; the TDC bench read the two 10 ns apart and the plant's window was 0.4 to
       0.9 ns where the transistors give 0 to 0.55 ns.
     - high
     - The flag is a level from the sampling clock's fall to the end of a replica of the samplers'
       regeneration, so it reaches the logic with the word it qualifies; the plant takes each corner's
       window from the transistors.
     - Bench ``tdc`` reads the word and the flag at REF's rise, as the logic does: stale_missed 0 at typ,
       slow and fast and at slow, 1.14 V, -40 C (row tdc_stale_slow_cold), schematic, by hand on this
       branch; ``logic:fb_just_before_ref`` (FB 0.1 to 0.9 ns before REF: every stale read is code 0);
       ``logic:hop_first_fb_in_stale_window``.
   * - M-2
     - The TDC's zero zone set the jitter: with the mid-tread read the phase wandered across a tap unseen.
     - high
     - The logic, the model and the plant read a tap boundary, e = (code - 16 + 1/2) tau/T_REF, as
       (2 code - 31) NORM in half taps; the loop locks on the 15/16 boundary.
     - Bench ``model`` prints jitter_ps with the boundary read and jitter_mid_tread_ps with the earlier
       one: 8.80 / 17.20 ps at typ, 8.62 / 24.25 at slow, 9.20 / 13.13 at fast (model on the schematic's
       figures, the DCO at -88.3 / -88.6 / -88.8 dBc/Hz at 1 MHz, by hand on commit 1bc4b62);
       ``logic:boundary_read_in_lock`` (399 reads in lock, codes 15 and 16 half each); bench ``loop``
       (split) prints spur_dbc, spur_half_dbc and ferr_ppm with the new read (figures in the README's
       results).
   * - M-3
     - The DCO crept for microseconds after every band change, as the off band plates charged by leakage.
     - high
     - Each switched plate is held at the stage's local mid-supply by a transmission gate that its bit's
       complement turns on.
     - Bench ``dco_start``, rows dco_drift_enable and dco_drift_band (drift from 200 ns to 2 us, at most
       50 ppm): 11.1 / 10.7 ppm at typ, 7.7 / 7.2 at slow, 11.0 / 10.8 at fast (schematic, by hand on this
       branch).
   * - M-4
     - The bias filter was rejected at the wrong node: the DCO's own pgate and ngate diodes set its
       flicker noise, downstream of the reference.
     - high
     - A filter at the ring sources' gates was simulated and rejected again, for the gates' leakage ramp
       against the drift rows (doc/failures.md, section 6, item 8); the ring sources and the bias diodes
       were scaled in length together (0.52 um, twice the width).
     - DCO noise by source (doc/phase_noise.md, bench ``model``'s noise part): bias flicker -92.2 dBc/Hz
       at 1 MHz at typ (-86.6 before), the whole DCO -88.3, now set by the reference's thermal noise
       (-90.9); the jitter row as in M-2.
   * - M-5
     - The lowest bandwidth was taken at a half-range mean of the DCO's gain, where the local gain at the
       fine code's top is lower.
     - high
     - The model judges bandwidth and peaking at the local gain over every fine code the loop may hold
       (1 to 2046), at each band and NORM the logic stored. The DCO's gain per LSB then still spread from
       31 to 73 ppm over the corners, so the logic calibrates it at start-up (step GAIN: the divm count at
       fine 0 and 2047 at M = 10's band) and stores the four gains scaled to it.
     - Bench ``model``, bw_min_mhz / bw_max_mhz / peaking_db: 1.731 / 2.319 / 1.07 at typ, 1.527 / 2.364
       / 1.15 at slow, 1.792 / 2.269 / 1.06 at fast (model on the schematic's figures, by hand on commit
       1bc4b62; 1.30 to 4.13 MHz with the fixed gains in CI's run of commit 12d527f);
       ``logic:cal_fail_dead_fine_dac``, the cold starts' stored gains (gain_stored_err_pct, at most
       1.8 %); planted fault fine_dac_top_bit fails bandwidth_low and bandwidth_low_typical
       (the row the faults stage runs).
   * - M-6
     - The model's agreement was judged against a behavioural copy of itself, blind to a DCO gain measured
       wrong.
     - high
     - The split's second transistor run, started in lock, moves REF ten taps earlier and runs eleven reads
       on; the model (model/timeloop.py) starts in lock from that run's own state at the offset (the fine
       code and code read there and the sampled FB's measured phase), with the measured DCO gain, tau, and
       the NORM and gains the host wrote, and nothing fitted. step_err_pct is the RMS difference of the
       codes over the ten reads after the first, as a share of the step; the same reads judge the model at
       twice and at half the DCO gain. A gain 0.7 times the model's cannot be made to fail the row with any
       step (3 to 12 taps) or window (4 to 20 reads) tried, and the README says so.
     - Bench ``loop`` (split), step_err_pct 10.4 / 12.9 / 8.8 at typ / slow / fast, at twice the gain
       32.2 / 34.9 / 26.8 (failing the row), at half 28.1 / 25.1 / 31.2 (schematic, by hand on commit
       90f6b16); ``tests/test_step_agreement.py``.
   * - M-7
     - Relock was timed on the commanded frequency, with no flicker FM in the plant.
     - medium
     - The plant carries the DCO's flicker FM beside its white FM, both from its corner's table (the
       phase-noise bench's figures at the band the logic locks in at M = 10). Start-up and relock are
       counted on the output's own cycles over 1 us gates against the target, to 100 ppm. The model takes
       NORM and the gains from the logic's registers and, for bandwidth, peaking and jitter, the loop delay
       from the measured lock point less div2's and divm's latencies (the time-domain loop carries FB that
       latency behind the DCO's edge). The reference's 1 ps rms is an assumption of
       the system, and the bench prints it as one.
     - Bench ``model``, ten one-step hops and six start-ups at each corner: relock_us 2.82 / 2.34 / 2.68
       and startup_us 8.54 / 8.00 / 7.86 at typ / slow / fast (model on the schematic's figures, by hand
       on commits 7339541 and e7ef5e3).
   * - M-8
     - Three logic features that no bench case reached (the acquisition timeout, FAILED's band load, the
       fine-rail rule), an illegal counter read dropping lock, DIVIDE applying 4 or 12, the plant's
       tables older than the TDC, and the reset bench stopping in the band search.
     - medium
     - The counter's previous value advances by the count expected over an illegal read; DIVIDE ignores a
       write outside 5 to 10; cases for each feature, each run once on an RTL copy without it (README,
       section 3.5); the plant's tables were made again on the present blocks with the DCO's measured
       noise, and both pytest and the logic bench fail on a table whose netlist hashes differ from
       analog/; the reset bench runs in bypass through lock, a hop and a sweep of every register.
     - ``logic:timeout_after_hop_out_of_range``, ``logic:failed_holds_band_register`` and the five
       ``logic:cal_fail_*``, ``logic:drift_rails_fine_in_lock``, ``logic:illegal_count_read_m5`` to
       ``_m10``, ``logic:divide_ignores_out_of_range``: each fails on its copy, but for the illegal read
       at M = 10, where the old and new counters read alike (recorded so); bench ``reset`` (lock at REF
       cycle 84, unknown_outputs 0 through 464 cycles);
       ``tests/test_plant.py::test_committed_tables_match_the_analog_netlists`` and bench ``logic``'s own
       hash check.
   * - N-1
     - The latch row's channel order loaded the slave's outputs with its own storage nodes (q-sab 1.56 fF
       against i-mab 0.37), so on the extracted block the slave's rising outputs came 4 to 7 ps behind
       the master's (7.95 ps at typ without mismatch).
     - high
     - One latch drawn by one function over its own span and placed twice, mirrored about the block's
       axis with its nets renamed; channels in the order own output, input, storage, supply shield,
       storage, input, own complement output, the PMOS side reversed; a shield between a and ab in the
       gate channels too; the cross pairs as mirrored Metal4 jumpers in the gap, the inputs stepping onto
       free levels of the gap so that all four phases cross alike; CK and CKB lines mirrored, each with a
       phase jumper beside it (doc/div2_layout.md).
     - The extraction's capacitance table in doc/div2_layout.md (``make caps``, layout/cap_table.py):
       own output to its held storage node 3.57 / 3.57 / 3.65 / 3.64 fF for I, Q, IB, QB, input to the
       storage node beside it 5.00 / 4.99 / 5.08 / 5.09 fF; bench ``ckbuf`` on the extracted block
       without mismatch, 2.50 / 3.88 / 2.85 ps at typ / slow / fast (by hand on the main line before its
       CI run, doc/failures.md, section 7, item 6), and bench ``div`` in CI.
   * - N-2
     - The wire on every latch net (17 to 21 fF on the first drawing) doubled the latch's delay and its
       random share: 25.7 ps worst of 30 samples at typ on the extracted block.
     - high
     - Each latch's tracks run over that latch alone; the latches at k = 6 (three times the first
       drawing's widths), the CK drivers at 3.6u / 5.2u, the output buffer's first two stages doubled.
     - Bench ``div`` (the specification's quadrature row, 30 samples at every corner on the extracted
       block) in CI: met at typ and fast, missed at slow (pending, with its worst figure and the attempt
       count in doc/failures.md, section 7, item 6); by hand at slow, spacing RMS over 30 samples 5.1 ps
       with all mismatch, 3.4 ps with the output buffers' alone.
   * - N-3
     - The duty corrector's integrator ran to a rail whenever the clock stopped, so for tens of ns after
       a restart CK's duty was 45 to 58 % and the phases 35 to 87 ps off quadrature; the hold bench paired
       each output change with the last input edge of either sign.
     - high
     - A missing-edge detector in the clock buffer (two rppd-MIM timers, a NOR, a slow release) opens a
       switch between the first stage and the Miller integrator, which holds its charge; ties keep the
       averaging filter at its average while stopped. The hold bench pairs I changes with input rises and
       Q changes with input falls, lets the corrector settle before the first stop, and reads the
       quadrature over the first 20 ns after each restart.
     - Bench ``div2_hold`` (configuration div2): rows hold_errors and restart_quadrature at every corner,
       restart_quad_ps 3.8 / 10.0 / 3.2 ps at typ / slow / fast on the extracted block (signoff sim, by
       hand on the main line before its CI run), and CI; ``tests/test_div2_hold.py`` with a synthetic
       divider of 650 ps delay at 1 GHz through both stop orders, which the first pairing failed.
   * - N-4
     - The extracted latch's rise and fall differed threefold, so the phases' duty sat at the row's edge
       (51.92 % at slow, 1.14 V, -40 C).
     - medium
     - The latches sized for the extracted load (k = 6) and the output buffer's first two stages doubled.
     - Bench ``div`` (duty_low and duty_high, 30 samples at every corner) and bench ``ckbuf``'s crossing
       rows (slow, 1.14 V, -40 C and fast, 1.14 V, 125 C, 30 samples each) in CI.
   * - N-5
     - The model's agreement could not fail for plant errors that move the bandwidth.
     - high
     - The split's REF-offset run forces the wide gear, the host writing the wide gains the logic's
       start-up stores for the measured DCO gain; REF moves nine taps earlier (ten carried the wide
       gear's undershoot to REF's edge at typ and fast) and the run goes on eleven reads. The model starts
       in lock from the run's own state with the measured DCO gain, tau, NORM, wide gains and the loop
       delay from the measured lock point and dividers' latencies, nothing fitted; its first read is held
       within one code of the transistors' (row loop_first_read) and no compared FB may rise before its
       REF edge (row loop_step_after_ref). On the model alone at the bench's step and window, DCO gain
       0.5x, 1.5x, 2x, no integral path and integral 4x fail the row at every start (21.4 % lowest);
       0.7x (16 to 32 %) and tau 1.2x (7 to 24 %) are not separated, and the README says so.
     - Bench ``loop`` (split, div2 extracted), step_err_pct 19.1 / 19.0 / 14.4 at typ / slow / fast,
       twice the gain 73.1 / 103.0 / 78.9, half 40.4 / 45.0 / 40.4, first reads 0 / 0 / 1 code apart
       (by hand on commits 178aade and 7ec5e7b); ``tests/test_step_agreement.py``; the margin goes to
       the TDC's in-loop reads and the DCO's lag after a fine step, which the model lacks (README 3.4).
   * - N-6
     - GAIN's span limits and the acquisition's retries were untested or unbounded: an RTL copy without
       the span check passed every logic case (the one GAIN failure case failed through the divider's
       overflow), and with TIMEOUT written 20 no attempt could last the 33 cycles that lock needs, so the
       sequencer ran COARSE and GAIN again and again (seven times in 2000 cycles from reset) without lock
       or FAILED.
     - medium
     - TIMEOUT ignores a write under 33 REF cycles, the shortest acquisition (one blanked read and 32 in
       the lock window); the third timed-out attempt in a row, with no lock between, stops in FAILED with
       step 6 (acquisition) in STATUS[6:4], and a lock, a restart or a reset clears the count. Cases sit
       2.5 counts inside and outside each span limit (32 and 125).
     - ``logic:gain_span_inside_min``, ``_outside_min``, ``_inside_max``, ``_outside_max``,
       ``logic:timeout_ignores_short_writes``, ``logic:acquire_retries_end_in_failed``,
       ``logic:acquire_timeouts_cleared_by_lock``: each fails on a scratch copy without its feature (span
       check removed, limits 4 counts inside, floor removed, retry limit removed, count kept across lock)
       and passes on the product (README, section 3.5; by hand on commit e934f3c); bench ``reset`` starts
       at the floor and locks on ACQUIRE's 33rd cycle, and never locks on a copy that takes 32.
   * - N-7
     - The reset bench printed lock_drops and sweep_changes and failed on neither, and nothing read a
       register back: an RTL copy that stores NORM writes halved passed both benches, and a copy whose
       lock drops every 16 cycles passed the reset bench.
     - medium
     - The reset bench fails when lock_drops or sweep_changes is not 0; a logic case writes every
       read-write register over its field and reads it back, and writes each read-only address and the
       unused one, which must ignore the write.
     - Bench ``reset``: lock_drops 0 and sweep_changes 0 on the product; on the NORM-halved copy it fails
       with sweep_changes 1 (signoff's logic_reset row not measured), on the lock-drop copy with
       lock_drops 19, and on a copy whose read-only writes land in NORM. ``logic:registers_write_read_back``
       fails on the NORM-halved and read-only-alias copies; the lock-drop copy fails 59 of 67 logic cases
       (README, section 3.5; by hand on commit e934f3c).
   * - N-8
     - The plant's timing was typed: the TDC's stale and flux windows, divm's FB latency and the
       counter's sampling instant as constants, and the lock point 16 taps after REF where the loop
       bench's vernier reads about seven (397 / 606 / 262 ps at typ / slow / fast); make_tables neither
       measured nor hashed them; relock was counted without LOCK.
     - medium
     - benches/plant_timing.py measures tau and the lock point (the loop bench's tap-delay deck and
       vernier), the flag's and flux windows and the counter's sampling instant (the TDC bench's line
       deck, which now writes the read pulse and the counter's stages) and divm's latency (the divider
       bench's deck); make_tables and the model bench put each figure in their table with the sha1 of the
       decks and netlists that made it, and the plant holds FB's word 16 tau - t_lock after FB's rise.
       pytest and the logic bench fail on a changed deck, netlist or figure (measured_sha1). Relock is the
       later of LOCK and the 100 ppm count. rst_div's release and the counter's aperture stay assumed.
     - ``tests/test_plant.py::test_a_changed_window_fails_the_hash_check``,
       ``::test_sources_check_sees_a_changed_timing_source``, ``::test_committed_tables_carry_measured_timing``;
       tables by hand on commit 97a9b36 (t_count 357 / 497 / 271 ps, t_fb 214 / 291 / 164 ps); bench
       ``logic`` with boundary_read_in_lock, phase_step_across_gear_shift and fb_just_before_ref reading
       the plant's lock point (3 failed as they stood); bench ``model`` at typ inside signoff on commit
       24fc689: relock_us 2.980 (LOCK 2.600), startup_us 8.480, jitter_ps 8.873.
   * - F-1
     - Inside a 32-code segment the DCO's gain was 0.67 to 0.85 of the calibrated mean: 1.20 MHz at slow,
       M = 10.
     - high
     - The lower sub-DAC mirrors a wide upper unit through fingers matched to its diode.
     - Bench ``model``: bandwidth_segment_low, bandwidth_segment_high, peaking_segment.
   * - O-1
     - Arithmetic that changes only on a register write or a calibration store is combinational and
       recomputed every REF cycle: about four times a controller's cells (23 627 routed).
     - high
     - One shift-add unit fills the products after a write or a store, and the filter is cut to the widths
       its formats need.
     - None yet: open in signoff/pending (review_o1).
   * - O-2
     - The SDC turns every input into a hold repair and leaves the outputs unconstrained against the plant,
       which takes rst_div's release 0.3 ns after REF.
     - high
     - Input delays from the real launches, the outputs constrained to the plant's figure, the plant given
       the routed clock-to-output.
     - None yet: open in signoff/pending (review_o2).
   * - O-3
     - The TDC word is launched by FB (by REF's fall in normalisation), but the SDC times it as a
       REF-clocked input with 4 ns.
     - high
     - The word's launch declared as it happens, or the word registered at a safe edge with its delay put
       into the model.
     - None yet: open in signoff/pending (review_o3).
   * - O-4
     - The duty corrector's loop has 38 to 46 degrees of phase margin; its ringing puts sample 30 of the
       divider bench at 16.6 ps at slow.
     - high
     - More phase at the present crossover (Rg, Rz and Cc), checked in transient and under mismatch.
     - None yet: open in signoff/pending (review_o4).
   * - O-5
     - The DCO's drift after enable is read on CK, so it counts the clock buffer's settling as DCO drift.
     - medium
     - The drift read at the ring node, with CK's drift as a row of its own.
     - None yet: open in signoff/pending (review_o5).
   * - O-6
     - The DCO's frequency rises with its supply (1250 to 1680 ppm per mV), so a 20 mV step in 1 us drops
       lock.
     - high
     - Two saturated reads in LOCKED return the filter to the wide gear without a search; a regulated ring
       supply for faster steps.
     - None yet: open in signoff/pending (review_o6).
   * - O-7
     - A recovery reruns the coarse search at M = 10 and sweeps the tile's clock up to 540 MHz.
     - high
     - The band searched again at the applied M from the band in use, NORM and the gains kept; the output's
       highest frequency printed.
     - None yet: open in signoff/pending (review_o7).
   * - O-8
     - Hop cases that the hopping test needs are missing or run at one corner.
     - medium
     - Those cases at three corners, each hop timed to LOCK and to the output's count within 100 ppm.
     - None yet: open in signoff/pending (review_o8).
