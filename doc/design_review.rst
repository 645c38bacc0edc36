DUMAQ design review: second reading of the plan
===============================================

A second reading of the plan and the specification reported four cases. Each was traced through the
design as it stands. The first review's faults, R-1 to R-7, are in the project's review table. The table
below gives each case, its severity, the fix or the reason for none, and the test or run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - failing case
     - severity
     - fix
     - test or run
   * - S-1
     - A supply or temperature change after start-up leaves the band predicted by the cap model about
       8 % slow. The logic steps at most one band, the fine code rails, loss of lock is flagged and nothing
       acts on it, so the output stays slow.
     - high
     - The sequencer must choose the corrected band from the count window's measured error rather than a
       single step, refit the cap model's scale from it, and repeat the band search on loss of lock. The
       band search, hop and recovery are not built yet.
     - Not built yet. A supply-change case in the model and the logic bench is listed in the pending list.
   * - S-2
     - An M write during start-up moves the DCO before normalisation, so the stored tau is half its true
       value and the narrow bandwidth falls to about 0.9 MHz with no flag.
     - high
     - During start-up an M write must only be stored, and the latest value applied when the sequencer
       reaches the search for the set M (or as a hop after lock). The start-up sequence is not built yet.
     - Not built yet. Writes in every start-up state are a listed case of the logic bench.
   * - S-3
     - The linear jitter model treats TDC quantisation as white noise, but the loop holds e = 0 inside the
       45 ps bin, so the phase wanders across it (about 13 ps rms), for about 16.5 ps in total.
     - high
     - The jitter row must come from the time-domain loop with the quantised TDC, the logic's integer
       arithmetic and injected DCO and reference noise, integrated from 10 kHz to 25 MHz. The measured
       TDC step is 54 to 56 ps at the typical corner, above the 45 ps of the budget, which makes the case
       worse. The jitter model is not built yet.
     - Not built yet, listed in the pending list.
   * - S-4
     - With sel_ck high, REF clocked the samplers and the logic read the word on the same edge, so a read
       could mix two words and overstate tau.
     - medium
     - The TDC samples on REF's falling edge when sel_ck is high, half a period before the read.
     - The TDC bench runs sel_ck mode at every corner and decodes the half period of a 1 GHz CK (row
       tdc_normalisation of the sign-off configuration).
