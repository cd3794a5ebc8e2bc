Design review
=============

The plan was reviewed before design work by reading it against the specification, and the
first loop was reviewed again once it locked at typical.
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
       Model cold start at every N from the ``model`` bench at each corner (row
       cold_start).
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
     - Logic testbench check of I + KP/2 on every update (``tb/havrik_logic_tb.sv``),
       the model's KP-rule assertion over cold start, relock, standby and a gear shift
       (row invariants), and the logic bench case that writes GEAR_LO in lock (row
       logic_bench).
   * - R4
     - High gear with KP x dT = 5 ps gives about 32 MHz of bandwidth at typical.
     - serious
     - KP is set in eighths of a fine unit, at most 1.375 ps a cycle through a band-selected
       scale (R36).
     - KP capped and KI in picoseconds through the band group's SCALE (``doc/logic.md``). Rows
       bandwidth_high_gear and bandwidth_low_gear from the ``model`` bench, worst over
       N = 20..26 at every corner.
   * - R5
     - A wake with 80 ps of residual in low gear waits for a second lock window, and
       lock could rise 28 ps off after an overshoot.
     - serious
     - Wake trim of (m, pol), a 32-cycle wake boost, and a lock window that starts at
       the first sign change and refuses runs longer than 6.
     - Row relock from the ``model`` bench (at least 100 noisy wakes at each N, residual
       swept over +/-T_dco/2), and the model's assertion that |phase| < 7.5 ps when lock
       rises (row invariants).
   * - R6
     - The prescaler restarts from whatever state it stopped in, so the first divided
       edge moves by up to 4 DCO cycles.
     - serious
     - ``run`` parks the prescaler in a static state, and the first cycle's delay is
       part of m.
     - ``restart`` bench at every corner: the real DCO parked at both pol, all four
       prescaler states, 12 ns and 1 us of standby (row restart_spread).
   * - R7
     - At the end bands the band step wraps, and the search never ends.
     - serious
     - The band saturates, and a step that would leave 0..31 sets CAL_FAIL.
     - Logic bench cases with the DCO 2 % out of range at each end (row logic_bench),
       the logic testbench's CAL_FAIL cases, and the planted band-wrap fault.
   * - R8
     - At N = 21 a divided clock split by prescaler cycles reads a lead of 0.43 to 0.5
       reference periods as late.
     - minor
     - fb is set by the retimed terminal count and reset by the reference's falling
       edge.
     - ``bbpd`` bench at every corner, fb phases of -0.49..+0.49 T_ref at every N, a
       cycle without exactly one fb edge counted wrong (row detector_sign).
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
     - Logic bench sweep of trial errors from -8 % to +8 % at each N and the case with
       the DCO exactly on target counting W (row logic_bench); model cold start at
       every N (row cold_start).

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
     - Logic bench case of a small frequency step in lock that keeps band and I (row
       logic_bench).
   * - S2
     - A wake trim that stops at the first sign change can keep a residual of nearly
       T_dco/2 (98 ps at 5 GHz), and the proportional loads remove only KP/2 x dT a
       cycle, so relock takes about 376 ns.
     - serious
     - Compare both neighbouring trim settings and keep the one with the earlier sign
       change. Switch the whole proportional load until the first sign change, then
       restore KP.
     - Wake trim in the logic (``doc/logic.md``); row relock with the residual swept
       over +/-T_dco/2.
   * - S3
     - With 2.5 ps rms of timing noise the decisions in lock are nearly independent, so
       a run longer than 6 among 32 decisions refuses about one window in five.
     - serious
     - Relock is judged over at least 100 noisy wakes at each N, slowest reported, and
       the run limit is set from those runs.
     - The ``model`` bench's relock runs (at least 100 noisy wakes at each N, at the
       random-jitter budget's timing noise at the detector of the corner); the lock
       window's thresholds were set from the locked windows of earlier runs at 2.5 ps.

Review of the first loop
------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 35 9 30 21

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R11
     - At ss with pol = 0 the tap rests high, so run's own rising edge clocked the
       prescaler once and the wake model was one DCO period off.
     - serious
     - The prescaler's clock gate passes run only while the tap is low, so only a DCO
       edge can clock it.
     - ``restart`` bench with both park levels and all four prescaler states at every
       corner (row restart_spread); model test of the first fb and tcr after a wake
       against the characterised transistor edges, both pol (``tests/test_model.py``).
   * - R12
     - Every counter flop parked at 1, so tc was high at release and the first pre rise
       made a spurious tcr edge, and a restart-aligned count read one edge high.
     - serious
     - The counters park with tc low, so the first tcr edge is the loaded terminal
       count.
     - ``restart`` bench (first tcr edge after each release); logic bench case with
       the DCO exactly on target counting W (row logic_bench).
   * - R13
     - The half-unit proportional load alone gave 2.1 ps a cycle at ss, over the
       1.57 ps that a 20 MHz bandwidth allows.
     - serious
     - Proportional loads of 1/8, 1/4 and 1/2 unit, KP capped and KI in picoseconds
       through a band-selected scale from the DCO bench.
     - ``dco`` bench prints each prop step at every corner; rows bandwidth_high_gear
       and bandwidth_low_gear.
   * - R14
     - The transistor loop took about 30 min a corner, twice the cost per device of
       the same blocks without the logic.
     - serious
     - Measured side by side, the logic and its bridges add 10 %, and the rest was
       machine load and the old bench's extra preset runs, now removed. The register
       writes before the wake run on a 1 ns reference, which saves 20 ns of stopped DCO
       a run. The full run (54 cycles) still took 31 min at tt in the CI run of
       b571322 and needs 28 to 56 min at ss and ff, so the specification's two runs
       serve at every corner: a settling run in the model from the codes of its own
       search, and 31 transistor cycles woken in lock, with ten in lock after the wake
       boost and a 20 ps step at cycle 16. The full run stays
       ``make loop CORNER=tt LOOP_FORM=full``, with its results of the CI run of
       b571322 recorded in the README.
     - The CI log's bench times (each bench prints its wall and CPU time); rows
       lock_corners and dj_lock name the form of each corner's run.

Review of the logic, model and corners
--------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 35 9 30 21

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R15
     - Seed 9 of the duty bench at tt and 6.5 GHz gave 43.6 % with mismatch on the DCO
       alone. A single-ended ring's high time is the sum of three of its six transition
       delays, and the tap inverter sliced the slow ring edge at its own threshold.
     - serious
     - The output has its own tap: r1 is AC coupled into an inverter held at its
       switching point by a feedback resistor, so the ring node is sliced at its mean,
       and the output buffer uses the kit's lowest-threshold devices. Seed 9 now gives
       50.2 to 50.6 % at tt. The slicer's own offset is left (about 0.06 % of duty a mV),
       and one seed still misses the high limit at tt and ss (failure notes, duty cycle
       from a slicer at the ring node's mean).
     - ``duty`` bench, 20 seeds at three frequencies at every corner (rows duty_low
       and duty_high).
   * - R16
     - The model compared with the transistors ran from its own search's codes, I
       fraction, dither and phase, so at tt the difference (21.3 % of the 20 ps step)
       came from the phase at the step, and at ss the model's DCO, which ignored pol,
       ran a fine unit slow (50.9 %).
     - serious
     - The co-simulation wrapper puts out the filter's state, and the model takes up the
       transistors' state, codes and phase two cycles before the step. The fine curve is
       measured at nine codes around the running code by restarts of the whole top at
       the loop's largest step, and the characterisation gives the period step of pol.
       At the code on which the transistors' wake run ran on target, the model's period
       is now 0.36 (tt), 0.18 (ss) and 0.07 (ff) fine units off, where the old bowed line
       was 1.9 units off at tt.
     - Row model_agreement at every corner (loop runs of 8777f9c: 30.1 % at tt, 3.0 % at
       ss, 1.9 % at ff; CI run of 7e19c40: 10.5, 11.3 and 7.0 %; CI run of 1a55fb1, with
       the stop clamp's load no longer set by pol: 14.4 % at tt, 33.4 % at ss and 4.5 %
       at ff, so the row is pending).
   * - R17
     - At ss with N = 25 and SCALE at its reset value, KP came out at twice the value the
       bandwidth row was run with, and at half at ff. The model and loop benches wrote
       SCALE from the corner's characterisation before every run, which a chip can't do.
     - serious
     - The logic measures the phase step of one fine unit itself, once the loop first
       runs on frequency: with I held, one count of N + 1 (or N - 1) moves fb by one DCO
       period and the code 4 units off I walks it back, and the mean of the rates of a
       fast and a slow side gives SCALE (``doc/logic.md``, gain measurement). The SCALE
       registers are overrides whose reset value means measured. The model bench runs
       cold start, relock and both bandwidths from reset with only N written, and the
       loop bench presets the state of the model's own cold start, measured SCALE
       included.
     - Rows cold_start, relock, bandwidth_high_gear, bandwidth_low_gear and invariants
       at every corner (CI run of d1a40fb: cold start 1.87, 1.81 and 2.67 us, relock 216,
       204 and 204 ns, measured SCALE 50, 82 and 28 at N = 25); logic bench cases with the fine array and prop loads at half and
       twice their size, each gear's bandwidth and the measured SCALE checked (row
       logic_bench); the Icarus testbench reads the measured SCALE of its behavioural DCO.
   * - R18
     - At tt, N = 25, about 17 C of heating took I to a clamp, and the band step then
       dropped run_req for a new fine search, so clk_out stopped.
     - serious
     - I at a clamp hops the band with the DCO running. I is set from the last measured
       band step, and a 32-cycle bang-bang window with a 32-unit proportional step finds
       the new code and measures the step again. CAL_FAIL in tracking needs band 0 or 31.
       The band trials run at fine 26, so the search leaves I within half a band step of
       the middle. A band step is 61 to 90 fine units, more than the middle half of the
       array, so the middle half itself can't be kept for every target.
     - Logic bench cases hop_up and hop_down (row logic_bench); the model bench's
       temperature ramp from the corner's temperature to 105 C, -20 C and back at every
       corner, in which a fall of run is an assertion failure (row invariants), with the
       hops and the largest error at a hop printed (CI run of d1a40fb: 6, 4 and 14 hops,
       113, 134 and 56 ps, run never fell).
   * - R19
     - At tt a 10 mV supply step moves the DCO by about 165 MHz, some 40 fine units, and
       the proportional path corrects under one unit a cycle.
     - serious
     - The characterisation measures the temperature coefficient and supply pushing at
       the running code (model.tempco_ppm_per_c, model.pushing_mhz_per_mv), and the model
       finds the largest supply step and 1 MHz ripple that keep every phase error within
       the 7.5 ps lock bound. The README states them as what the IP needs from its
       supply. A regulated ring supply is not built, and the supply is not yet a source
       in the random-jitter budget (pending supply_in_budget).
     - Model bench figures supply_step_mv and supply_ripple_mv at every corner (CI run of
       d1a40fb: 0.059 to 0.074 mV of step and 0.098 to 0.109 mV of ripple, model).
   * - R20
     - Relock was shown only for a phase residual after standbys of 16 to 128 ns. With a
       6 ps slew and I held for the whole first stage of the boost, a die 2 C cooler or
       warmer after a standby (4 units at tt) walks the phase 7 to 10 ps a cycle, and in
       the model 8 of 100 wakes at tt, N = 25 had no lock after 2 us. After 100 us of
       standby at 105 C the off plates have sagged and the DCO restarts fast.
     - serious, fixed (R22)
     - The model's relock sweep changes the die temperature over every standby by up to
       2 C either way and adds a plate sag of up to sag_ppm at each wake. The restart
       bench stands by 100 us at the corner that runs at 105 C and prints the first tcr
       and fb and the period of the first two counts. The model bench runs the same
       standby at every corner at its own temperature and writes the second count's
       error into the characterisation file as sag_ppm (668, 1726 and 66 ppm at tt, ss
       and ff from the long standby alone at 64bdd33). The wake's frequency path is R22's
       fix, after four wakes that were tried in the model and not kept (failure notes,
       wake without a frequency path).
     - Row relock at every corner over the frequency steps that the bench prints as
       model.relock_step_low_ppm and model.relock_step_high_ppm; the restart
       bench's long_tcr_shift_ps and long_error_ppm at ss; the model bench's sag_ppm at
       every corner.
   * - R21
     - In lock at any N the reference stops high or low. Every flag and decision is
       clocked by ref_clk, so run holds 1, the DCO free-runs on its last codes and
       STATUS reads lock.
     - serious
     - A toggle of the reference is sampled by tcr, which runs while run is high. On the
       fourth tcr edge without a change, the seventh after the last falling edge,
       ref_lost clears lock, sets lol and reads in STATUS[13]. The detector is not armed
       in the band trials, where the DCO can run at half the target's rate and the toggle
       aliases. The rising edge of the flag, synchronised back to the reference, restarts
       the loop as a standby of four cycles and a wake (``doc/logic.md``, lost reference).
     - Logic bench cases ref_stop_high, ref_stop_low and ref_return (row logic_bench;
       logic bench at e096e71: lock fell and lol rose on the seventh tcr edge at either
       level, lock back 180 ns after the first reference edge); the logic testbench's
       directed cases on the sixth and seventh tcr edge at either level and the restart's
       edges (``tb/havrik_logic_tb.sv``).

Review of the drift repairs
---------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 35 9 30 21

   * - Case
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - R22
     - At tt and N = 25 a 2 C change over a standby leaves the DCO about 2400 ppm off,
       9.6 ps a reference cycle, against a wake slew of 4 to 6 ps, and I is held until a
       sign change that never comes.
     - serious, fixed
     - The wake slews the phase across zero with a slew that doubles while it loses, then
       counts the load it applies over 8 and then 16 cycles with I held and sets I from
       each mean (``doc/logic.md``, wake). A wake with no frequency error measures a mean
       equal to I. The relock sweep moves the die up to 2 C over each standby inside the
       temperature range and adds a plate sag of up to the corner's 100 us figure.
     - Row relock at every corner, with the range of frequency steps the model bench
       prints (relock_step_low_ppm, relock_step_high_ppm): 224, 228 and 224 ns over
       -2121 to +2087, -2872 to +2656 and -1849 to +1832 ppm at tt, ss and ff in the
       sign-off of b16f58b (model); the logic testbench's cases
       wake_count_slower, wake_count_faster and wake_count_none (I + KP/2 after the count
       within half a unit of a 4-unit step either way, and unmoved without one); the loop
       bench's lock rows after the transistors' wake; the transistors' wake at ss with I
       preset 3 units off (README, relock). The model's check of the phase at each lock
       rise fails at ss in about 1 wake of 300, so row invariants is pending there.
   * - R23
     - A band hop's search window switches 32 whole units of load, so the phase swings by
       56 to 134 ps and lock drops for about 130 cycles.
     - serious, open
     - A hop that steps band and I together by a step known to a fraction of a unit. Not
       built.
     - The model bench's ramp figures (largest error within 64 cycles of a hop, cycles
       without lock); pending review_hop_phase.
   * - R24
     - A standby or a returning reference during a hop window wakes 10 to 18 units off and
       never relocks.
     - serious, open
     - Resume the hop after the wake, or hold standby until the window closes. Not built.
     - Pending review_hop_standby.
   * - R25
     - A reference lost in a band trial wraps the 6-bit tcr count and keeps a wrong band
       bit.
     - moderate, open
     - A saturating count, and a trial past what any band can reach taken as a lost
       reference. Not built.
     - Pending review_band_trial_reference.
   * - R26
     - Both bandwidth rows were judged with a detector noise of 2.5 ps written into the
       model's runs, and a bang-bang loop's bandwidth grows as that noise falls.
     - serious, fixed
     - The random-jitter budget gives the timing noise at the detector at each corner (the
       edges' own noise and the ring's delay gathered over a reference cycle), and the
       characterisation file holds it, so every model run draws it, the presets
       included. The gains are set against it (R36).
     - Rows bandwidth_high_gear and bandwidth_low_gear with each corner's own noise and
       ``make bandwidth-margin`` with the lowest (R36); tests that the file's figure reaches
       every run.
   * - R27
     - The model's DCO runs 0.2 to 0.25 fine units off the transistor loop at the running
       code, because the simulator's step sets the ring's period to about 0.1 %.
     - moderate, open
     - Run both at the same step control, or extrapolate from two steps. Not built.
     - Row model_agreement (not met, pending).
   * - R36
     - A 2 ps tone set the detector's gain: at half the noise the loop ran 30 MHz at tt, 42 at ff.
     - serious, fixed
     - Tone of half the noise, four seeds; KP 2/8 unit, at most 1.375 ps.
     - Both bandwidth rows; ``make bandwidth-margin``.
   * - R37
     - Documents gave results from before the gain change, and LOCK's lol_sum reset as 24.
     - moderate, fixed
     - Figures from ``model/runs.py`` at fa7e1d2; lol_sum 31.
     - README, datasheet, logic document.

Review of the wake and the gains
--------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 35 9 30 21

   * - Case
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - R28
     - The relock sweep never applied the wake it claimed: the die moved at most 1.6 C
       between wakes, and each sag was held through lock, so a wake stepped by the
       difference of two sags.
     - serious, fixed in the model; relock not met on the wakes from the array's ends
     - Each wake draws its own temperature step over +/-2 C and its own sag over 0 to
       sag_ppm, and the sag is cleared in standby, so every wake steps by its own. The
       worst pairs (2 C cooler with the full sag, 2 C warmer with none) run at every N, and
       the wake slew doubles a third time. The runs check that each row's step is its own
       and that the pairs reach both extremes.
     - Row relock: every sweep wake and worst pair within 224, 232 and 224 ns at tt, ss and
       ff over steps of -2408 to +3076, -2536 to +4262 and -2349 to +2415 ppm (relock runs
       of ``model/runs.py`` on the tests/cases characterisations at 0211557, model); tests
       of the coverage check on stubbed rows and on a short model run.
   * - R29
     - A wake whose target lies past an end of the fine array clamps its slew and waits
       for the clamp count and a hop, about 1.2 us.
     - serious, fixed; relock not met on these wakes
     - A guard band: I within 10 units of an end hops in lock and on a wake's first
       decision, and the return from a hop counts its load as a wake does. A wake from
       standby then starts at least 10 units from an end, more than any wake's step.
     - Wakes from codes 116 and 10 with the step toward the end at every N: 248, 412 and
       372 ns at tt, ss and ff (same runs), against 250 ns, because their targets move into
       the guard band (pending relock, three attempts in the failure notes); logic
       testbench cases of the guard band at codes 9, 10, 116 and 117.
   * - R30
     - Lock after a wake was judged on a window whose first half had I at its coarse
       value, so a tail parked on one side passed.
     - serious, fixed; invariants not met at ss
     - A window's last 16 decisions must also balance, within 3/4 of lock_sum.
     - Logic testbench cases of a wake written out decision by decision (a tail of 14
       early against 2 late does not raise lock, a balanced one does) and last halves at
       and past the bound. Row invariants: 4 lock rises past the bound at ss and 1 at tt of
       742 wakes, none at ff (same runs as R28; pending).
   * - R31
     - The path from the detector's decision through the wake's slew rules, the filter's
       adders, the clamp and the dither to the fine code missed setup at the slow corner by
       66 ps after the wake count.
     - serious, fixed
     - The next state is computed for both decisions from the registers (``havrik_next``,
       instanced twice), and the decision picks one at the registers through a 2:1
       multiplexer kept as its own hierarchy, so synthesis can't fold it back into the
       adders.
     - Row setup_slow: +0.220 ns at ss, hold 0.051 ns, setup and hold at ff 0.611 and
       0.022 ns (``python3 benches/flow.py`` on the sources of 9925b28, routed block);
       the logic testbench's equivalence case of the next state against a copy of the
       single-decision logic, 4000 edges from random registers, both decisions.
   * - R35
     - The loop bench at tt took the logic's routed power from a flow run that it shared
       with the flow bench through a file lock in the build folder, so two benches shared
       a result, and the whole flow sat on the loop bench's time. In the CI run of 74f6fd5
       the flow started 46 minutes in, behind 25 SPICE jobs, ran 33 minutes, and the spec
       stage took 4715 s.
     - moderate, fixed in part
     - The loop bench computes the logic's power itself, before place and route: the
       logic synthesised by yosys and mapped to the kit's ASAP7 Liberty as the flow maps
       it, and OpenSTA's power at the typical Liberty with the model's activity in lock.
       The flow bench runs the flow afresh in its own run folder and prints the routed
       power as its own figure. CI starts every job at once (``-j 26``) with nice levels
       that give the loop and the flow their cores first, the layout fault is caught by a
       two-minute test of the SDC's derate on the synthesised logic in place of a second
       flow, and the benches were cut (five-point fine curve, shorter preambles and
       settling). The whole ``.ci/run`` still takes over 60 minutes (pending ci_time).
     - Row power (analog plus pre-route logic); the flow bench's power_mw; tests of the
       loop bench's main() and the flow bench's main() on stubbed and recorded runs, of
       the power sum, and of the pre-route power on a small netlist against its switching
       power by hand; the bench times in CI's log, the planted faults' included.
