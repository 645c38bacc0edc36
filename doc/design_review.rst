DUMAQ design review
===================

The plan was read three times before and during design. The first reading found seven faults (R-1 to
R-7), a second reading of the plan and the specification four cases (S-1 to S-4), and a third reading of
the logic's sequences after the first loop five faults (L-1 to L-5). Each fault was worked through the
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
       decays); bench ``model`` (``make model CORNER=C``, schematic, by hand on this branch, on the DCO
       of commit 3a84fdc): the narrow gear with the true delay at the DCO's local gain
       over every fine code held in lock (1 to 2046), at the band that each of the logic's runs locked in
       at M = 5 to 10 and the NORM that it stored, gives 1.464 to 2.794 MHz and at most 1.20 dB at typ,
       and 1.171 to 2.686 MHz and 1.38 dB at slow, lowest at M = 10 with fine at 2046 and highest at M = 5
       with fine at 1; both corners miss the bandwidth limits. Fast was not run on this evaluation.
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
       table (startup_us 6.34 / 6.86 / 7.30 us at typ / slow / fast, schematic, by hand).
   * - R-4
     - Relock with band re-selection took about 6 us, and after a restart FB lands outside the TDC's
       span.
     - high
     - A Johnson counter of the divm clock is read each REF cycle and summed over 16-cycle windows. A hop
       predicts the band from the cap model fitted at start-up, measures one window, and moves the band by
       as many steps as the error needs.
     - ``logic:hop_m*_to_m*`` (every one-step hop in both directions and the extremes, relock time
       printed); bench ``model`` (relock_us, the RTL under Icarus around the plant at the run's own
       table and the DCO's white FM (no flicker FM in the plant), to 100 ppm on a 1 us frequency count): worst of the ten hops 3.82 / 3.48 /
       3.12 us at typ / slow / fast (schematic, by hand, the reference as eight units); with the
       one-unit reference's noise four of the ten hops never held the count within 100 ppm.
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
     - ``logic:drift_8pct_then_hop`` (8 % slower DCO while locked, recovery, then a hop).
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
     - Bench ``model`` prints jitter_ps (one-tap zero zone), jitter_no_dead_zone_ps (a TDC read half a
       tap off) and linear_jitter_ps: 20.7 / 16.3 / 18.8 ps at typ and 26.0 / 10.6 / 16.6 ps at slow
       (schematic, by hand, the DCO at -84.5 and -85.9 dBc/Hz at 1 MHz); with the one-unit reference's
       noise (-79.4 dBc/Hz) the three read 32.0 / 32.1 / 32.4 ps at typ, the DCO swamping the TDC. With a DCO at -95 dBc/Hz (white FM) on the
       same run's typ table, ``model.timeloop.dead_zone_effect`` run by hand gives 13.9 ps with the zone,
       5.2 ps without it and 7.3 ps linear: the zone's wander doubles the jitter that a linear model
       gives, as the case says.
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
