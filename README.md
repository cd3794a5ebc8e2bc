# Havrik

Havrik is clock IP for a SerDes transmitter on ASAP7: a bang-bang digital PLL that
makes the 5.0 to 6.5 GHz serializer clock from a 250 MHz reference, with N from 20 to
26. The analog blocks are hand-written SPICE subcircuits at transistor level. The loop
logic is synthesisable SystemVerilog, co-simulated with the transistors through
Verilator and ngspice's d_cosim. The analog blocks are pre-layout, on the predictive
0.7 V FinFET models of the kit, and the logic is routed through the kit's stock OpenROAD
flow.

The loop wakes from preset codes. The divider, the oscillator and the retiming flop
restart together on one reference edge, so the first divided edge lands within a
fraction of a DCO period of the reference and relock needs neither a band search nor
phase slewing.

## Block diagram

```
 ref pin (500 ohm, 20 fF)                                        rst_n, presets
   |                                                                  |
 [refbuf]--ref_clk--+---------------------+----------------------> [logic]  acts on the
                    |                     |                          reference's falling
                 [bbpd]--early----------------------------------->  edge: wake sequence,
                    ^               [retime]<--run_req------------   PI bang-bang filter,
                    |                |   |  run (on a ref rise)       dither
                    +-------fb-------+   +--------+--> dco en            |
                                     ^ tc         v                      |
            [dco]--dco_out------>[prescaler]--pre-->[counters]<--P, S----+
              ^  \                   ^ mc, run-----+
              |   +--dco_clk--->[outbuf]---> clk_out (30 fF serializer load)
   band, fine, prop, pol
```

| block | file | what it is |
|---|---|---|
| refbuf | `cells/refbuf.spice` | two inverters that square the reference edge |
| dco | `cells/dco.spice` | three-stage inverter ring, 5-bit band bank, 127-unit fine array, three proportional loads, stop clamp set by pol; an inverter tap on r2 for the prescaler, and an AC-coupled self-biased slicer on r1 for the output |
| prescaler | `cells/prescaler.spice` | E-TSPC divide-by-3/4 with the mode gate merged into its first flip-flop, parked by run |
| counters | `cells/counters.spice` | swallow and program counters of transmission-gate flip-flops with look-ahead mode control |
| retime | `cells/retime.spice` | retimes the terminal count, makes fb, passes run_req to run on a reference rise |
| bbpd | `cells/bbpd.spice` | StrongARM sense-amplifier flip-flop with an SR latch |
| outbuf | `cells/outbuf.spice` | tapered inverter chain of the kit's lowest-threshold devices into the serializer load |
| top | `cells/havrik.spice` | the blocks and the wire loads between them |
| logic | `rtl/havrik_logic.sv`, `rtl/havrik_next.sv`, `rtl/havrik_pkg.sv` | sequencer, band and fine search, wake trim, PI bang-bang filter, lock detector and register port (see `doc/logic.md`). `havrik_next` computes the next state for both decisions and early picks one at the registers. The package holds the constants and types that both share |
| flow | `flow/` | the logic's ORFS configuration, SDC and run script, for the routed block that the flow bench times (Loop logic, section Layout flow) |
| model | `model/havrik_model.sv`, `model/havrik_plant.sv` | real-number loop around the same RTL, every parameter from the characterisation at its corner |

## Terms

| name | meaning |
|---|---|
| N | division ratio, 20 to 26; N = 3P + S |
| P | program counter load, N div 3 (6, 7 or 8) |
| S | swallow count, N mod 3: the prescaler divides by 4 for S of its cycles and by 3 for the other P - S |
| mc | modulus control from the swallow counter to the prescaler (1 = divide by 4), registered one prescaler cycle early by the look-ahead decode |
| tc | terminal count of the program counter, one prescaler cycle wide |
| tcr | tc retimed by the prescaler output, counted by the logic; it sets fb, and the reference's falling edge clears fb |
| run | DCO enable and divider release, passed from the logic's run_req on a reference rising edge |
| pol | the DCO's stop clamp: the ring stops with its first node high (1) or low (0), which moves its first edge by half a DCO period |
| m | wake trim: the first divided period after a restart is shortened by m DCO cycles, so the first fb edge lands on a reference edge (see `doc/logic.md` for the exact count) |
| W | length of a search count window, in reference cycles (16) |

The design review's findings and what covers each of them are in `doc/design_review.rst`.
The datasheet, `doc/datasheet.md`, gives the results, the margins with doubled wire loads,
the crossings of the specification's ranges and the random-jitter budget by source.

## Planted faults

The sign-off applies each planted fault to a copy of the project and must see its row fail,
or, for the layout fault, the project's own short test.

| fault | slip | row that catches it |
|---|---|---|
| `logic_band_wrap` | the band search wraps past band 31 instead of stopping | logic_bench |
| `dco_prop1_fine_unit` | the 1/4-unit proportional load drawn at a whole fine unit's value, which the logic can't see because it measures only the fine step; the model takes it from the characterisation | bandwidth_high_gear: KP's code of 2/8 is the prop1 load alone. On the tests/cases characterisations with prop_step_ps.1 scaled by the patch's capacitor ratio (2.56), high gear read 26.0 and 34.4 MHz at tt and 30.9 and 35.5 MHz at ff for N = 20 and 25 (one seed each, model, with KP 2/8 before lol_sum 31) |
| `counters_swallow_decode` | the swallow count's S >= 1 decode fed s0 twice, so N = 20, 23 and 26 divide by one less | divider_7g2 (3 moduli wrong at tt and ss) |
| `flow_sdc_no_derate` | the logic's SDC without its timing derate, so the flow and its timing run without the 5 % | `tests/test_flow_constraints.py`, the SDC's derate on the logic synthesised by yosys, timed by OpenSTA as the flow bench times the routed block (0.0 % on the patched copy in the CI run of 7725e8d, 5.0 % clean); the flow bench's flow_derate reads 0 % with the same patch (CI run of c427518) |

The prop1 fault stays on the model bench. The locked limits file names the bandwidth rows'
figures model.bw_high_mhz and model.bw_low_mhz, so only the bench named model can carry
those rows, and a bench of the bandwidth runs alone could carry only rows of the project's
own beside them. Such a bench would still need the whole characterisation but its drift
points and plate sag, because the model takes every parameter from it: about 1,500 s of CPU
a corner against the model bench's 2,300 s. The model bench at ss on three jobs took 903 s
of wall and 2,288 s of CPU, of which the characterisation took 707 s and 1,723 s (run of the
bench at 74f6fd5, `python3 benches/characterise.py --corner ss --jobs 3`). A bandwidth bench
would add about 4,500 s of CPU to the spec stage, where the machine's cores are the limit,
to take about 2,400 s out of the faults.

The layout fault no longer runs the flow a second time. The flow bench spends about 5,500 s
of CPU (7,338 s with every job running at once), three quarters of it in detailed route, so
the fault is caught by the test of the SDC's derate on the synthesised logic, which takes
about a minute of one core on the clean copy and again on the patched one.

## Results

Every transistor figure below is from schematic transistors with estimated wire loads (no
layout exists on this kit). The model rows are the real-number model's, with every
parameter taken from the transistor characterisation that the same bench made at the same
corner. Limits are the specification's. Every row but the relock sweep's, the detector's and
those of `make div-sweep` and `make restart-long` comes from the sign-off of one `.ci/run` on a clean clone of commit
7725e8d, whose bench logs (`build/signoff/havrik/spec/BENCH/CORNER/command.log`) give each
value. The detector rows are from the CI run of c427518, whose detector bench is the one in
use again (failure notes, detector sweep stopped at ff under step governors); in the run of
7725e8d the sweep at ff stopped and the row had no value there. The rows of the two make
targets are from the CI run of c427518, where the divider and restart benches still ran
them, and were not run again at this commit.

| figure | tt | ss | ff | limit | run |
|---|---|---|---|---|---|
| closed loop locked at N = 25 | yes, 6.98 ps | yes, 4.49 ps | yes, 3.15 ps | locked | loop bench, transistors: the specification's two runs at every corner (see below); largest error over the ten lock cycles |
| fitted drift over the ten lock cycles | -0.14 ps a cycle | 0.51 ps a cycle | -0.19 ps a cycle | printed, not judged (the full run holds its 20 cycles under 0.2 ps a cycle) | the same runs |
| settling run of the two-run form, largest error over its last 20 of 160 cycles | 2.39 ps | 3.51 ps | 1.40 ps | 7.5 ps | loop bench, model |
| deterministic jitter in lock, TIE pk-pk of clk_out over the ten lock cycles | 14.75 ps | 9.65 ps | 9.86 ps | at most 15 ps | loop bench, transistors |
| analog supply power in lock at 6.25 GHz | 1.18 mW | 0.74 mW | 1.90 mW | | loop bench, transistors |
| power in lock at 6.25 GHz, analog supply plus the logic before place and route | 2.06 mW (1.18 + 0.88) | | | at most 20 mW | loop bench at tt: the analog part from the transistors, the logic's part from the bench's own synthesis and OpenSTA (synthesised netlist, no parasitics) |
| model against transistors, 20 ps reference step, from the transistors' state | 26.5 % | 19.1 % | 28.7 % | at most 20 % (not met at tt and ff, see `signoff/pending`) | loop bench, model against transistors |
| highest frequency, band 0 at fine 0 | 9.42 GHz | 7.01 GHz | 11.83 GHz | at least 6.5 GHz | dco bench, transistors |
| lowest frequency, band 31 at fine 127 | 2.74 GHz | 1.60 GHz | 4.61 GHz | at most 5.0 GHz | dco bench, transistors |
| least overlap of adjacent bands | 29.5 % | 26.6 % | 30.9 % | at least 25 % | dco bench, transistors |
| fine step near 6.25 GHz | 3.96 MHz | 6.43 MHz | 2.10 MHz | | dco bench, transistors |
| proportional steps (prop0, prop1, prop2), fine units | 0.11, 0.23, 0.46 | 0.15, 0.30, 0.59 | 0.13, 0.26, 0.54 | 1/8, 1/4, 1/2 | dco bench, transistors |
| DCO supply power at 6.25 GHz, with the output slicer | 1.01 mW | 0.59 mW | 1.71 mW | | dco bench, transistors |
| divider moduli wrong at 7.2 GHz, N = 20..26 (wire loads x1 and x2) | 0, 0 | 0, 0 | 0, 0 | 0 | div bench, transistors |
| mode-control margin at 7.2 GHz (wire loads x1, x2) | 358, 338 ps | 330, 295 ps | 375, 364 ps | | div bench, transistors |
| highest input frequency at which every N divides right (wire loads x1 and x2), from a sweep above 7.2 GHz that stops at 12.0 GHz | 12.0, 12.0 GHz | 12.0, 12.0 GHz | 12.0, 12.0 GHz | at least 7.2 GHz (the row itself reads the 7.2 GHz run) | `make div-sweep`, transistors |
| mode-control margin at 12.0 GHz (wire loads x1, x2) | 192, 172 ps | 164, 129 ps | 209, 198 ps | | `make div-sweep`, transistors |
| first divided edge spread after a restart, both pol, four prescaler states, 12 ns and 1 us standby | 0.31 ps | 0.31 ps | 0.56 ps | at most 10 ps | restart bench, transistors |
| after 100 us of standby at 105 C (pol 1, N = 20): first tcr against the shorter standbys, first fb after run | | -21.52 ps, 3202.28 ps | | printed, covered by the relock sweep's phase range | `make restart-long`, transistors |
| the same: mean period of the first and second count of 20 cycles against the running 165.98 ps, and the second count's frequency error | | 164.39, 165.69 ps, 1741 ppm fast | | printed, inside the relock sweep's frequency steps | `make restart-long`, transistors |
| plate sag after 100 us of standby at the corner's own temperature, pol 1, N = 20: the second count's frequency error at the preset code, DCO faster positive | 678 ppm | 1769 ppm | 123 ppm | printed as sag_ppm, spread over the relock sweep's wakes | model bench, transistors |
| wrong detector decisions, fb at -0.49..+0.49 T_ref, every N | 0 of 119 | 0 of 119 | 0 of 119 | 0 | bbpd bench, transistors |
| detector offset | -0.32 ps | -0.16 ps | -0.04 ps | | bbpd bench, transistors |
| clk_out duty cycle into 30 fF, lowest and highest over 20 seeds of 20 mV threshold mismatch at 5.0, 5.75 and 6.5 GHz | 48.5 %, 54.1 % | 48.2 %, 54.8 % | 48.6 %, 53.1 % | 46 % to 54 % (high not met at tt and ss) | duty bench, transistors |
| the same without mismatch, over the three frequencies | 50.0 %, 50.4 % | 50.4 %, 51.1 % | 49.7 %, 49.8 % | | duty bench, transistors |
| cold start with band search and gain measurement from reset, worst over N = 20..26 | 2.99 us (N = 20) | 2.21 us | 2.52 us | at most 3 us (stretch 1.5) | `model/runs.py` on the tests/cases characterisations at fa7e1d2, model |
| relock from standby, slowest of 106 noisy wakes at each N (the relock sweep below), wakes from the ends of the fine array included | 328 ns | 432 ns | 408 ns | at most 250 ns (not met at any corner, see `signoff/pending`) | the same runs |
| the same without the wakes from the ends of the fine array | 220 ns | 232 ns | 224 ns | | the same runs |
| frequency steps at the wake that the relock sweep covers, DCO faster positive | -2408 to +3076 ppm | -2536 to +4262 ppm | -2349 to +2415 ppm | | the same runs |
| jitter-transfer bandwidth, high gear held, worst over N, at the budget's detector noise (1.04, 1.79 and 0.65 ps) with a reference tone of half that noise, mean transfer of four seeds | 20.99 MHz (margin 4.01) | 20.20 MHz (margin 4.80) | 19.80 MHz (margin 5.20) | at most 25 MHz | the same runs |
| the same, low gear held | 14.93 MHz (margin 10.07) | 18.22 MHz (margin 6.78) | 18.17 MHz (margin 6.83) | at most 25 MHz | the same runs |
| random jitter from 10 kHz to 100 MHz, an estimate from device noise and the ring's impulse sensitivity (budget by source in `doc/datasheet.md`) | 0.70 ps rms | 1.00 ps rms | 0.50 ps rms | at most 4 ps rms (stretch 3) | model bench, model estimate from transistor noise |
| timing noise at the detector a reference cycle, which the model's runs draw | 1.04 ps | 1.80 ps | 0.66 ps | | model bench, estimate from transistor noise |
| assertion failures over cold start, relock, standby, a gear shift, the temperature ramp and the supply runs | 0 | 1 | 0 | 0 (not met at ss, see `signoff/pending`) | `model/runs.py` on the tests/cases characterisations at fa7e1d2, model |
| logic bench, 93 closed-loop cases around the model, the lost and returning reference included | 0 failures | | | 0 | logic bench |
| SCALE that the logic measured in the model's cold start at N = 25 (2 fs a fine unit) | 52 | 84 | 27 | | loop bench, model (the loop's preset) |
| temperature coefficient at the running code | -1191 ppm/C | -1268 ppm/C | -1174 ppm/C | | model bench, transistors |
| supply pushing at the running code | 16.6 MHz/mV | 16.2 MHz/mV | 14.7 MHz/mV | | model bench, transistors |
| temperature ramp to 105 C, -20 C and back at 0.5 C/us, N = 20 and 26: band hops, run never stopped | 8 | 4 | 14 | | `model/runs.py` on the tests/cases characterisations at fa7e1d2, model |
| largest phase error within 64 cycles of a hop | 105 ps | 132 ps | 48 ps | | the same runs |
| cycles without lock in the ramp, of 125,000 | 643 | 333 | 1767 | | the same runs |
| largest supply step that keeps every error within 7.5 ps, smaller of N = 20 and 26 | 0.051 mV | 0.090 mV | 0.082 mV | the IP's supply requirement | the same runs |
| largest 1 MHz supply ripple amplitude that does the same | 0.121 mV | 0.125 mV | 0.125 mV | the IP's supply requirement | the same runs |
| unknown outputs after reset (Icarus) | 0 | | | 0 | logic bench |
| logic routed at 250 MHz: routing violations, clock period, derate early and late | 0, 4.0 ns, 5 % | | | 0, at most 4 ns, at least 5 % | flow bench, routed block (sign-off in the CI run of 7725e8d) |
| logic's worst setup and hold slack with the 5 % derate (slow Liberty under ss, fast under ff) | | 0.249, 0.055 ns | 0.629, 0.022 ns | at least 0 | flow bench, routed block (sign-off in the CI run of 7725e8d) |
| logic's standard-cell area | 1712 um2 | | | | flow bench, routed block (sign-off in the CI run of 7725e8d) |
| logic's power in lock at 250 MHz, routed (typical Liberty, registers toggle 3.6 % and inputs 1.9 % of the cycles, from the model in lock at N = 25) | 1.06 mW | | | | flow bench, routed block (sign-off in the CI run of 7725e8d) |

The closed loop runs on transistors in the specification's two runs at every corner,
because the full run takes over 30 minutes at each: 31 minutes at tt in the CI run of
b571322, 33 with `make loop` on an idle machine, and 28 to 56 minutes at ss and ff. The
settling run is the model's, from the codes of its own search at that corner with the
reference 20 ps late at the wake, and must hold lock over the last 20 of its 160 cycles.
Then the transistors wake from the state that the logic's own calibration reaches in the
model's cold start at that corner: band, I with its first four fraction bits, the wake
setting (m, pol) and the measured SCALE, which the wrapper writes as an override because a
preset wake skips the measurement. A three-cycle wake run gives the first phase error with
the reference on time, and the reference is moved by it. The same run gives the code at
which the transistors run on target in its last cycle, which the bench prints beside the
model's I but does not use. Every error of cycles 6 to 15 must stay within the 7.5 ps lock bound
(the wake boost's full proportional load moves the phase by a few ps in the first cycles),
every fb period must count N clk_out edges, and every correction of an error of 2 ps or
more must have the right sign. A 20 ps step follows at cycle 16. The model that is compared
with the transistors takes up their own state two cycles before the step (band, I with its
fraction, the dither accumulator, proportional code, gear and boost, and the phase error),
which the co-simulation wrapper puts out every cycle, and the comparison starts at the
step.

The full run stays `make loop CORNER=tt LOOP_FORM=full`: it wakes from the model's
cold-start state with the reference 20 ps late, settles, holds lock
through 20 cycles and answers the 20 ps step (54 cycles). In the CI run of b571322 it
locked at tt with a largest error of 3.16 ps over its 20-cycle window, a drift of 0.08 ps a
cycle, 6.80 ps pk-pk deterministic jitter, 1.17 mW of analog power (transistors) and a
model difference of 40.1 % of the step, then from the characterised code moved by the
measured period. The full form has not been rerun since the output slicer, the stop clamp
change and the presets from the model.

The DCO's band, fine and proportional switches are the kit's highest-threshold NMOS, so the
floating plates of the off units hold their charge through 1 us of standby at 105 C. After
100 us they have sagged and the DCO wakes fast. The restart bench runs this long standby at
the corner that runs at 105 C only. At ss (CI run of ac67f42, band 1, fine 64) the first tcr
came 21.52 ps early against the shorter standbys, and a first count of 20 cycles ran at
164.39 ps and a second at 165.69 ps against 165.98 ps running, so the DCO woke 1741 ppm fast
in its second count. With rvt switches they leaked, the DCO restarted fast, and the restart
spread at ss was 27.7 ps (see `doc/failures.md`).

The model bench runs the same calibration and long standby at every corner, at the corner's
own temperature and the preset code, and writes the second count's frequency error into the
characterisation file as sag_ppm. Each wake of the relock sweep draws a sag of 0 to
sag_ppm afresh, on top of its own temperature step, and the plates recover while the loop
holds lock (below). The sag is the one at the preset code, not at the code each wake
runs at. The `tests/cases` files carry the sag from the long standby alone at commit 64bdd33
(`python3 benches/restart.py --corner tt --long-only --code 7 22`, and the same at ss and
ff with each file's preset code):

| corner | band, fine | second count against running | sag_ppm | one fine unit near 6.25 GHz |
|---|---|---|---|---|
| tt (25 C) | 7, 22 | 160.54 against 160.65 ps | 668 ppm | 640 ppm |
| ss (105 C) | 1, 40 | 161.65 against 161.92 ps | 1726 ppm | 1029 ppm |
| ff (-20 C) | 18, 85 | 160.28 against 160.29 ps | 66 ppm | 338 ppm |

The leak falls steeply with temperature, so the sag at ff is a tenth of the one at tt. At ss
it is close to the restart bench's 1741 ppm at fine 64. One long standby costs 105 to 113 s
of CPU on one thread. In the characterisation it shares the pool with the other jobs and is
queued behind the ring noise, whose span leaves a worker free. In `python3
benches/characterise.py --corner tt` on three jobs at commit c2ac15c the calibration and the
standby took 29 and 100 s, started after the edge noise and ended 35 s before the ring, so
the fine curve still waited on the ring alone (it started 286 s in). The characterisation
took 479 s of wall and 1,143 s of CPU. That run picked the preset band 7, fine 21 and gave a
sag of 678 ppm.

## Relock

A wake slews the phase across zero, counts the load it applies over 8 and then 16 cycles
with I held, and sets I from each mean (Loop logic, wake). The model's relock sweep runs
106 noisy wakes at each N, after a first wake from the cold start's lock that measures the
phase residual the wake codes leave:

- 100 wakes after standbys of 4 to 32 cycles, each with its own temperature step drawn over
  -2 to +2 C (a step that would leave -20 to 105 C is taken the other way) and its own plate
  sag drawn over 0 to sag_ppm, with the phase residual stepped over a whole DCO period;
- the worst pairs, 2 C cooler with the full sag and 2 C warmer with none, at both ends of
  the phase range;
- a wake from each end of the fine array, at the code nearest that end that a loop in lock
  holds (code 116 at the top and 10 at the bottom, just outside the hop guard band), in the
  band and at the die temperature where that code runs on target, 2 C cooler with the full
  sag at the top end and 2 C warmer with none at the bottom end, so that the target moves
  toward the end.

The plates recover over the long run in lock before a standby, far longer than the sweep
holds lock, so the sweep clears the sag while the DCO stands still in each standby and every
wake steps by its own temperature step and sag alone. No recovery rate is assumed. The runs
check that every row's frequency step is its own temperature step times the tempco plus its
sag, that the worst pairs reach both steps asked for, and print the range covered and the
slowest wake with its N, temperature step, sag and the code it woke from.

On the tests/cases characterisations at commit fa7e1d2 (`model/runs.py` at every N, three
jobs at tt and ss and two at ff, model):

| corner | steps covered, DCO faster positive | slowest wake, ends of the array left out | slowest wake from an end | lock rose past 7.5 ps |
|---|---|---|---|---|
| tt (1.04 ps of detector noise) | -2408 to +3076 ppm | 220 ns | 328 ns (N = 25, band 7 from code 10, 2 C warmer, no sag) | 0 of 742 |
| ss (1.79 ps) | -2536 to +4262 ppm | 232 ns (N = 22, a worst pair) | 432 ns (N = 24, band 1 from code 116, 2 C cooler, 1726 ppm of sag) | 1 of 742 (7.59 ps) |
| ff (0.65 ps) | -2349 to +2415 ppm | 224 ns (N = 24, a worst pair) | 408 ns (N = 20, band 27 from code 116, 2 C cooler, 66 ppm of sag) | 0 of 742 |

Every wake from the sweep and every worst pair relocked within 250 ns at every corner. The
wakes from the ends did not: their targets move into the guard band (at ss 2 C cooler with
the full sag is about 4 units), so the loop locks there and the guard band then hops the
band, or, as in the slowest one at ss in the runs at 0211557, the coarse count leaves I 3.5
units short and the slew takes some 25 cycles to carry the phase across. The relock row therefore stands in
`signoff/pending` with its attempts (failure notes, relock from the ends of the fine
array). A wake from given codes inside the guard band hops on its first decision and then
counts its load, 316 to 484 ns in the runs at dc209b4; no wake from standby in lock starts
there, because the guard band hops before I reaches it. The model counts a lock that rises
with the phase past the 7.5 ps lock bound as an assertion failure, so the invariants row
fails at ss and stands in `signoff/pending` (failure notes, lock judged before I settled).
The relock runs of the three corners alone took about 57 s of wall on four jobs at 0211557.

The search leaves I within half a band step of the middle of the fine array (codes 26 to
about 102), not in its middle half, because a band step of 61 to 90 fine units is wider
than the middle half's 64 units, so some targets have no band that holds them within codes
32 to 95. Drift past an end in lock is taken by a hop.

Once, outside signoff, the transistors woke at ss with I preset 3 units above the model's
lock code (`LOOP_JOBS=2 python3 benches/loop.py --corner ss --wake-offset 3`, at 00b4d00,
transistors with the logic in co-simulation, noiseless). In the loop bench's own wake run at
ss, from the same characterisation and presets, the transistors ran on target at code 28.33. The slew crossed on cycle 9, the coarse count
moved I from 30.81 to 28.88 units (a correction of -1.94, toward the lock code) on cycle
17, and the fine count to 28.30 (-0.58, toward it) on cycle 35. The first 40 cycles:

| cycle | phase error | I | stage, count |
|---|---|---|---|
| 1 | 45.3 ps | 30.50 | slew |
| 2 | 49.8 ps | 30.50 | slew |
| 3 | 52.4 ps | 30.50 | slew |
| 4 | 51.4 ps | 30.50 | slew |
| 5 | 48.2 ps | 30.50 | slew |
| 6 | 39.4 ps | 30.50 | slew |
| 7 | 23.8 ps | 30.50 | slew |
| 8 | 8.6 ps | 30.50 | slew |
| 9 | -6.9 ps | 30.50 | coarse count 1 |
| 10 | -3.0 ps | 30.81 | coarse count 2 |
| 11 | 21.7 ps | 30.81 | coarse count 3 |
| 12 | 36.6 ps | 30.81 | coarse count 4 |
| 13 | 40.0 ps | 30.81 | coarse count 5 |
| 14 | 41.3 ps | 30.81 | coarse count 6 |
| 15 | 40.4 ps | 30.81 | coarse count 7 |
| 16 | 33.5 ps | 30.81 | coarse count 8 |
| 17 | 20.2 ps | 28.88 | waiting for a sign change |
| 18 | 3.1 ps | 28.88 | waiting for a sign change |
| 19 | -20.3 ps | 28.88 | fine count 1 |
| 20 | -26.8 ps | 28.88 | fine count 2 |
| 21 | -9.6 ps | 28.88 | fine count 3 |
| 22 | 7.6 ps | 28.88 | fine count 4 |
| 23 | 12.4 ps | 28.88 | fine count 5 |
| 24 | 3.5 ps | 28.88 | fine count 6 |
| 25 | -5.5 ps | 28.88 | fine count 7 |
| 26 | -2.3 ps | 28.88 | fine count 8 |
| 27 | 12.8 ps | 28.88 | fine count 9 |
| 28 | 15.3 ps | 28.88 | fine count 10 |
| 29 | 6.4 ps | 28.88 | fine count 11 |
| 30 | -2.5 ps | 28.88 | fine count 12 |
| 31 | 0.7 ps | 28.88 | fine count 13 |
| 32 | 5.5 ps | 28.88 | fine count 14 |
| 33 | -3.5 ps | 28.88 | fine count 15 |
| 34 | -0.3 ps | 28.88 | fine count 16 |
| 35 | 14.8 ps | 28.30 | tail |
| 36 | 17.4 ps | 28.25 | tail |
| 37 | 6.4 ps | 28.20 | tail |
| 38 | -6.9 ps | 28.25 | tail |
| 39 | -9.8 ps | 28.30 | tail |
| 40 | -0.7 ps | 28.34 | tail |

`make bandwidth-margin` reads both gears at every N on the three tests/cases
characterisations, from the cold start's code and with the loop placed four units inside
each end of the codes a loop in lock holds (codes 14 and 112), at a tone of half the noise it
draws and from the mean transfer of four seeds. At each corner's own noise (`MARGIN_NOISE=own`
at fa7e1d2, model) the worst in high gear is 20.99 MHz at tt from the cold start's code
(margin 4.01 MHz), 21.20 MHz at ss near the bottom end (margin 3.80 MHz) and 20.56 MHz at ff
near the top end, and in low gear 15.84, 18.22 and 18.59 MHz. At the lowest noise of the
three (0.654 ps, ff's, on every file, the default run at fa7e1d2) high gear reads 25.99 MHz
at tt and 35.87 MHz at ss, both near the top end and over the limit, and low gear 21.82 and
33.79 MHz (ss over the limit). KP is counted in fine units, which at tt and ss are two to
three times ff's, so their loops are widest at a noise that only comes with ff's
smaller unit. That case stands in `signoff/pending` (bandwidth_lowest_noise). At each
corner's own noise the model bench prints the margins as bw_high_margin_mhz and
bw_low_margin_mhz.

The model bench also measures how the DCO drifts at its running code. The curve's middle
point (a restart of the whole top with pol 1) is rerun at -20 C and 105 C at the corner's
supply, and with the top's supply 10 mV above and below vdd at the corner's temperature.
Each drift point runs over one whole divider count and is compared with the first count of
the middle point's own run, so the period's creep after the wake cancels in the difference.
The fine curve itself has five points, 6 codes apart, over two whole counts each, since the
model reads it as a fitted parabola.
The characterisation file carries the results as tempco_ppm_per_c and pushing_mhz_per_mv,
and the bench prints them under those names. These runs were made outside signoff at commit
e340dde (schematic transistors, the band and code of each corner's `tests/cases` file):

| corner | band, fine | period at -20 C, 105 C | period at vdd + 10 mV, vdd - 10 mV | tempco | pushing |
|---|---|---|---|---|---|
| tt (25 C, 0.7 V) | 7, 16 | 149.45, 173.89 ps | 155.98, 164.42 ps | -1204 ppm/C | 16.5 MHz/mV |
| ss (105 C, 0.665 V) | 1, 29 | 138.24, 160.14 ps | 156.11, 164.43 ps | -1268 ppm/C | 16.2 MHz/mV |
| ff (-20 C, 0.735 V) | 18, 80 | 159.98, 187.50 ps | 156.33, 163.86 ps | -1174 ppm/C | 14.7 MHz/mV |

The supply sensitivity is large. At tt a 10 mV step on vdda moves the DCO by about 165 MHz,
some 40 fine units of 3.98 MHz, and one degree moves it by about two units. A drift point
whose temperature is the corner's own (105 C at ss, -20 C at ff) is the curve's middle point
itself and is not rerun.

The logic measures its own loop gain, so no register holds a figure that only a
simulation knows. Once the loop first runs on frequency after a calibration, it holds I,
lengthens one divider count by a DCO period and counts the cycles that a code 4 units fast
takes to walk it back, then does the same 4 units slow with a shorter count, and takes the
mean of the two rates as the phase step of one fine unit (SCALE). KP, given in eighths of a
fine unit, is capped at 1.375 ps through it, KI, given in picoseconds, is set through it, and
the SCALE registers only override it. The model bench's
cold start, relock and bandwidth runs start from reset with nothing written but N. When
temperature takes I to either end of the fine array, the band hops with the DCO running: I
moves by the band step last measured in that direction, and a 32-decision window with a
32-unit proportional step finds the new code. The model bench runs a temperature ramp from
the corner's temperature to 105 C, to -20 C and back at 0.5 C/us at N = 20 and 26, and
prints the hops, the largest phase error within 64 cycles of a hop and the cycles without
lock. It also finds the largest supply step and 1 MHz supply ripple that keep every phase
error within the 7.5 ps lock bound, which is what the IP needs from its supply: with
pushing near 16 MHz/mV and no supply rejection in the ring, that is well under 1 mV, so the
ring must be fed from a quiet, regulated supply (see `doc/logic.md`).

The output has its own tap on the ring. r1 is AC coupled into an inverter that a 100 kOhm
feedback resistor holds at its switching point, so the ring node is sliced at its mean
rather than at a device threshold, and the output duty no longer follows the ring's
unequal transition delays. In standby the slicer's input is parked low, so clk_out rests
high and draws no crossbar current. After a wake the first clk_out fall comes about two
DCO periods after the enable (343 ps at tt, 376 ps at ss), the first cycle is 61 to 67 %
high with no runt pulse, and the duty is within 1 % of its final value after 5 to 9 cycles
(1.0 to 1.6 ns). These figures are from the duty bench's deck at 6.5 GHz, run outside
signoff at tt and ss (transistors). The prescaler keeps its inverter tap on r2, so the
restart alignment is unchanged.

The lock transients are in `doc/lock_transient.png` (tt), `doc/lock_transient_ss.png` and
`doc/lock_transient_ff.png`, and the tuning curves in `doc/tuning_curves.png`, all drawn
from the records of the CI run of d1a40fb (transistors, with the model's traces).

## Commands

| command | what it does | run time on this machine |
|---|---|---|
| `make loop` (`CORNER=ss` or `ff`, `LOOP_FORM=full` or `short`) | the main job: characterises the blocks, takes the presets, runs the closed transistor loop with the logic in co-simulation in the corner's form, and plots `doc/lock_transient[_CORNER].png` | on an idle machine about 20 min at tt, 24 min at ss and 30 min at ff (two-run form); the full form took about 33 min at tt, 28 min at ss and 45 to 56 min at ff. The characterisation's ring and edge noise, which the presets need, add about 200 s of CPU at tt (ring 174 s, edges 23 s, one thread each, outside signoff at b984ec9) and, because the fine curve now waits on the ring, about 2.5 min of wall (the curve started at 318 s in place of 170 s in a characterisation at tt on 3 jobs at 84e387d). At tt the bench also synthesises the logic and takes its power before place and route, on a thread of its own beside the characterisation: 40 s of wall and 39 s of CPU (the power part alone at tt, `flow.pre_route_power`, at ba9450c). It no longer runs the flow |
| `flow/run` (or `python3 benches/flow.py` for the figures) | the logic through the stock OpenROAD flow into `build/flow` (`WORK_HOME` moves it); arguments go to its make (`flow/run synth`, `flow/run clean_all`). The flow bench runs the whole flow afresh each time, in `build/flow` or, under signoff, in its own run folder | about 10 min on 4 cores on an idle machine (the flow bench at f24fd7b: route 617 s); 44 min and 6,340 s of CPU with `NUM_CORES=3` on a loaded machine (`NUM_CORES=3 python3 benches/timed.py python3 benches/flow.py` at ba9450c: cts 511 s, route 1,485 s) |
| `python3 benches/loop.py --corner ss --wake-offset 3` | the loop bench's characterisation and presets, then one transistor wake with I preset 3 units off the model's code and the reference on time, printing 40 cycles of phase error, I and the wake's stage with the count's corrections | about 35 min with two jobs on a loaded machine at 00b4d00 (its 40-cycle run 581 s) |
| `make test` | unit tests of the measurements, the logic testbenches, the model's lock over N = 20..26 and the short transistor tests | 898 tests and one listed miss; 13 min beside the sign-off in the CI run of 7725e8d, about a minute of it the SDC's derate on the synthesised logic |
| `make model-runs` | the model's sign-off figures from a characterisation file (`MODEL_PARAMS`, default `tests/cases/params_tt.txt`), at the file's own timing noise at the detector (`detector_noise_ps`) | about 2 min with three jobs (340 s of CPU on params_tt.txt at 0a3a32f); MODEL_JOBS sets the jobs (3 by default) |
| `make bandwidth-margin` (`MARGIN_NOISE=own`) | both gears' bandwidth at every N for the tt, ss and ff files of tests/cases, from the cold start's code and near both ends of the fine array, all at the lowest detector noise of the three (or each at its own), and each corner's worst with its margin to the limit | about 18 min with eight jobs (504 runs of about 17 s of CPU each) |
| `make wire-x2` | the DCO and detector benches at every corner and the closed loop at tt with every wire load doubled, then one table of their figures (`doc/datasheet.md`) | about 55 min on 3 cores (3,290 s of CPU at 0a99fe1) |
| `make crossings` | the DCO, divider and detector benches at the four crossings of the specification's ranges, then one table with signoff's verdict of each row | about 33 min on 2 cores (3,890 s of CPU at 31d0840) |
| `python3 benches/ring_noise.py --corner tt --band 7 --fine 16` | the ring's impulse sensitivity and bias-point noise alone, outside signoff | about 3 min |
| `python3 benches/edge_noise.py --corner ss` | the edges' timing noise alone, outside signoff | about 20 s |
| `python3 benches/restart.py --corner tt --long-only --code 7 22` | the restart bench's calibration and 100 us standby alone, at the corner's own temperature and the given band and fine, with the plate sag as long_error_ppm | about 2 min (105 s of CPU at tt, 111 s at ss, 113 s at ff) |
| `make signoff` | the whole sign-off as CI runs it: every bench at every corner, all started at once (`-j 26`) with the loop and the flow first by their nice levels, then the planted faults | see CI's time below |
| `make div-sweep` (`CORNER=ss` or `ff`) | the divider bench's search above 7.2 GHz to 12 GHz at one corner, wire loads x1 and x2; the divider row reads the 7.2 GHz run alone | not run at this commit |
| `make restart-long` | the restart bench's 100 us standby at ss, apart from the rows' 12 ns and 1 us standbys | not run at this commit |

`make loop` leaves its per-cycle record in `build/loop/CORNER/`, outside the folder that
the next `signoff sim` empties. It prints a line for each phase and fails on a failed
simulation, while rows that are not met yet do not stop the plot.

## CI's time

A clean-clone `.ci/run` of 7725e8d (empty HOME, shared/ beside it, CI=true) took 91 min on
this machine's 8 cores, against the 60 that CI aims at and the 120 it is allowed. Its
sign-off ended in SIGNOFF FAIL on two faults that are mended since: the detector sweep at
ff stopped under step governors (the bench is back on its breakpoint marks) and the prop1
fault's model bench at ff stopped on a negative plate sag (the relock check now takes it).

| stage | wall | CPU |
|---|---|---|
| packages, venv, `make cosim model` | about 1 min | |
| spec stage, all 26 bench runs at once | 4372 s | 33,507 s |
| faults, four at once with six cores each | 1028 s | about 7,950 s |
| `make test`, beside the sign-off | 788 s | |

Seventeen of the 26 spec jobs ended between 4036 and 4371 s, so the machine stayed busy to
the end (7.7 cores on average). Under that load each bench took about 30 % more CPU than
alone. The largest parts are the flow (7,338 s, three quarters in detailed route), the
loop (2,725, 2,516 and 3,092 s at tt, ss and ff) and the model (2,702, 2,687 and 2,894 s),
whose characterisation runs three more times for the prop1 fault. The block benches took
283 to 307 s (divider), 503 to 536 s (DCO), 700 to 739 s (duty), 789 to 867 s (restart)
and 436 to 528 s (detector, with its governors). CI prints these times per bench at the
end of its log.

## Tools

The project needs `signoff`, the sign-off command installed on the machine. Its last
line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that
everything that failed stands in `signoff/pending`, which CI prints. The other tools
are ngspice 45 with the kit's BSIM-CMG OSDI model, Verilator 5, Icarus Verilog 13,
OpenROAD-flow-scripts in `$FLOW_HOME` with OpenROAD, Yosys (with read_slang built in) and
KLayout, and Python 3 with numpy, pytest and matplotlib (installed into `build/venv` by
`.ci/run`).
