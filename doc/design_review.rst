Design review
=============

The plan was reviewed before design work by reading it against the specification.
Each finding below was worked through a concrete case. The fix went into the plan,
and the last column names the test or run that now covers it. Where the part is not
built yet the row says so, and the item stands in ``signoff/pending``.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 5 35 9 30 21

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - At ff with N = 20 the lowest band reaches only about 5.6 GHz once the
       switched capacitors shrink by 20 %, and at ss band 0 gives 6.6 GHz.
     - serious
     - Typical range widened to about 3.2-9.1 GHz. Band and fine loads are the same
       ideal capacitors, so the overlap follows cfac.
     - ``dco`` bench at every corner (rows range_low, range_high, band_overlap).
       Model cold start at N = 20, ff: not built yet.
   * - R2
     - The range row reads fine code 127 while the plan had a 63-unit array.
     - serious
     - 127 thermometer units, a 7-bit integral code and a seventh fine trial.
     - ``dco`` bench reads fine 127. Logic test ``clamp`` drives I to 0 and 127.996.
   * - R3
     - Shifting KP from 2 to 1/2 with one-sided proportional loads leaves the DCO 0.75
       unit fast, and the phase walks far enough to trip loss of lock.
     - serious
     - On every KP change I moves by (KP_old - KP_new)/2 on the same edge.
     - Logic test of I + KP/2 across the activation step and the gear shift
       (``tests/test_logic.py``). Model runs through the shift at every corner: not
       built yet.
   * - R4
     - High gear with KP x dT = 5 ps gives about 32 MHz of bandwidth at typical.
     - serious
     - KP is set in picoseconds through a band-selected scale, at most 2 ps a cycle.
     - Not built yet (band-selected scale, bandwidth rows).
   * - R5
     - A wake with 80 ps of residual in low gear waits for a second lock window, and
       lock could rise 28 ps off after an overshoot.
     - serious
     - Wake trim of (m, pol), a 32-cycle wake boost, and a lock window that starts at
       the first sign change and refuses runs longer than 6.
     - Wake boost is built. Wake trim and lock detector not built yet. The loop bench
       sets m and pol from one wake run and the oscillator's two start phases.
   * - R6
     - The prescaler restarts from whatever state it stopped in, so the first divided
       edge moves by up to 4 DCO cycles.
     - serious
     - ``run`` parks the prescaler in a static state, and the first cycle's delay is
       part of m.
     - ``tests/test_restart.py`` at typical: the first terminal-count edge after
       restarts from states 11, 01 and 10, each after 12 ns and 1 us of standby.
       State 00 is not stopped in yet, so the restart row stays open.
   * - R7
     - At the end bands the band step wraps, and the search never ends.
     - serious
     - The band saturates, and a step that would leave 0..31 sets CAL_FAIL.
     - Not built yet (band search).
   * - R8
     - At N = 21 a divided clock split by prescaler cycles reads a lead of 0.43 to 0.5
       reference periods as late.
     - minor
     - fb is set by the retimed terminal count and reset by the reference's falling
       edge.
     - ``tests/test_bbpd_sign.py`` (N = 21, fb leading and lagging by 0.45 T_ref).
       Full sweep row detector_sign: not built yet.
   * - R9
     - A lock test of 50 ppm over 20 cycles refuses a locked loop with a normal limit
       cycle.
     - minor
     - Every edge of the last 20 within +/-7.5 ps and a fitted drift under 0.2 ps a
       cycle.
     - ``tests/test_measure.py`` (known drifting and limit-cycle signals).
   * - R10
     - A tied frequency count at 5.2 % fast is decided by a detector that sees only
       half a period, so the search settles 8 % off and lock can still be flagged.
     - serious
     - The count closes half a cycle after the W-th reference edge, and lock needs as
       many divider edges as reference edges.
     - Not built yet (band search and lock detector).

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 5 35 9 30 21

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - Locked at ss with N = 26 in band 0, a 1 mV supply step makes the phase slip 6 ps
       a cycle. All 32 decisions in the window agree, so the window sum alone steps the
       band, and either neighbour loses 6.5 GHz.
     - serious
     - A band step needs I at a clamp. A window sum over 20 alone flags loss of lock
       and returns to high gear with band and I kept.
     - Not built yet (lock detector). Listed as review_band_step.
   * - S2
     - A wake trim that stops at the first sign change can keep a residual of nearly
       T_dco/2 (98 ps at 5 GHz), and the proportional loads remove only KP/2 x dT a
       cycle, so relock takes about 376 ns.
     - serious
     - Compare both neighbouring trim settings and keep the one with the earlier sign
       change. Switch the whole proportional load until the first sign change, then
       restore KP.
     - Not built yet (wake trim). Listed as review_wake_residual.
   * - S3
     - With 2.5 ps rms of timing noise the decisions in lock are nearly independent, so
       a run longer than 6 among 32 decisions refuses about one window in five.
     - serious
     - Relock is judged over at least 100 noisy wakes at each N, slowest reported, and
       the run limit is set from those runs.
     - Not built yet (relock runs with noise). Listed as review_lock_window_noise.
