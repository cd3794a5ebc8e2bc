# Design failures

Each entry is a failure met while building Havrik, with its cause and the fix.

## Oscillator

**Ring too fast with twice the minimum length.** The first ring ran at 18 GHz at band 0,
its fixed load being mostly its own small devices. Ideal capacitors added to slow it
would follow cfac and push band 0 at ss below 6.5 GHz. The ring devices are now 70 nm
long and 240 fins wide, so the fixed load stays in device capacitance.

**Band 8 faster than band 7.** Only stage 0 was gated by the enable, so the three ring
nodes responded unequally to load (5.8 to 8.8 ps per band step) and the binary bank was
not monotonic. Every stage now has the same header and footer, band bits 3 and 4 are
split over the three nodes, and bits 0 to 2 are trimmed.

**Overlap of 22 % at typical.** With single-node band bits the least overlap missed 25 %.
The bit trims and a fine unit 8 % larger give 30.8 % at typical.

**Start phases 0.75 cycle apart.** With 6-fin enable inverters the footer switched one
inverter later than the header, so the two pol settings started 0.75 of a cycle apart.
The enable inverters are now 24 and 96 fins, which gives 0.546 of a cycle.

**Proportional loads did not track corners.** The first cut of the 1/8, 1/4 and 1/2 unit
loads was a fine unit with a shunt capacitor on its bottom plate (3.43, 1.47 and 0.49 fF).
It gave 0.03, 0.14 and 0.38 unit at tt but 0.08, 0.22 and 0.49 at ff, and a 50 fF shunt
gave no step at any corner. Small top capacitors on unit switches track within about 20 %
over the corners and replaced the shunts.

**Period creeps after enable.** After en rises the DCO period lengthens over about 20
cycles while the floating bottom plates of the off fine and band switches settle: 2.5 %
at band 0 with fine 0 at tt, 0.3 % at the 6.25 GHz preset and none at fine 127. The
characterisation's band table reads cycles 3 and 4, so it reads short at fine 0, and each
characterisation file records the settled preset period beside it (160.38 ps against
159.94 ps at tt). Not mended in the circuit yet: a search count taken right after a
restart sees the same creep.

**Duty cycle spread under mismatch.** The first duty bench runs (signoff sim of the
duty bench on the working tree before its first commit) gave clk_out duty cycles of 43.3
to 55.6 % at tt, 42.0 to 58.3 % at ss and 44.9 to 54.8 % at ff over 20 seeds of 20 mV threshold mismatch and the
three frequencies, against 46 to 54 %; the nominal duty is 49.7 to 51.5 % at tt and 48.4
to 52.9 % at ss, depending on the code, because the band bits load the three ring nodes
unequally. The output stage does not set the spread. Seed 9 at tt, rerun with its
mismatch on parts of the netlist only (the bench's decks, ngspice run outside signoff), gave 43.6 %
at 6.5 GHz with mismatch on the DCO alone, 49.7 % on the prescaler alone and 49.5 % on the
output buffer alone (nominal 49.75 %); within the DCO, the six ring P and N devices alone
gave 46.2 % and the tap inverter alone 47.1 %, while the enable, clamp and 139 switch
devices moved nothing. A single-ended ring's high time is the sum of three of its six
transition delays, so a 20 mV shift on a ring device moves the duty directly, and the tap
inverter reads the ring node's slow edge. Resizing the output stage can't reach this; the
rows stay pending with these figures, and the mend belongs to the ring and its tap.

**Duty cycle from a slicer at the ring node's mean.** The output path now has its own tap:
r1 is AC coupled into an inverter that a feedback resistor holds at its switching point,
so the ring node is sliced at its mean, and the prescaler keeps the inverter tap on r2. The
duty bench was changed with it, because the slicer starts from its standby bias at the
enable: it counts from 3 ns after the enable and checks that the four cycles before give
the same duty within 0.3 %. Each attempt was first run on the bench's decks by a script
outside the project (tt, the bench's codes for tt), then with `signoff sim` on the duty
bench.

| attempt | circuit | tt | ss | ff |
|---|---|---|---|---|
| 1 | slicer with an enable header and footer, 200 kOhm, rvt output buffer | 46.9 to 52.2 % | 46.3 % low at seed 2 (seeds 1 to 3 only) | not run |
| 2 | no header or footer, sl parked low in standby, 100 kOhm | 49.2 to 54.5 % (seeds 1, 2, 4, 7, 9, 17, 20) | not run | not run |
| 3 | attempt 2 with the output buffer in slvt | 48.5 to 54.1 % | 48.2 to 54.8 % | 48.5 to 52.9 % |
| 3b | attempt 3 with 8 or 12 fF coupling (RC kept) | seed 20 at 6.5 GHz: 54.3 and 54.2 % | not run | not run |

Attempt 3 meets the low limit at every corner and misses the high one at tt and ss on one
seed, 20 (54.1 % at tt and 6.5 GHz, 54.8 % at ss and 5 GHz). Its mismatch put on parts of
the netlist at tt (the bench's deck at 6.5 GHz, run outside signoff) moved the duty by +2.7 % with
the two slicer devices alone, +0.6 % with the output buffer alone and +0.3 % with the ring
alone. The slicer's pair drew +43 and -51 mV, which moves its switching point by about
47 mV, three times its sigma. Through the self-bias loop a switching point offset dV moves
the duty by k dV / (1 + k vdd), with k about 1 /V for the 0.6 V swing at sl, so 0.06 % a
mV. A larger coupling capacitor raised the swing at sl by a few percent and gained nothing.
The slicer's offset is that of one inverter, about 14 mV sigma whatever its size or
threshold flavour, and a stage that switches at the crossing of two nodes has the larger
offset of a pair, so no direction measured here clears seed 20. duty_high stays pending
with its best figure, 54.8 % at ss.

**Overlap lost with doubled wire loads.** With every wire load doubled the least band
overlap fell to 7.2 % at tt, 2.6 % at ss and 10.9 % at ff (make wire-x2 at 0a99fe1,
transistors). An off fine switch leaves its floating plate with about 0.16 fF, mostly the
plate's wire load, in series with the 0.33 fF unit, so the fine step follows the wire load
(0.73 to 0.75 of its value at wlf 2) while the band steps move about 4 %. Not mended. A
larger unit, or a plate wire kept short by placing each switch at its capacitor, is the way
out, and the fine step and every gain then move with it.

## Divider

**Dead counters.** The counters' transmission gates had gate and source pins swapped,
so mc and tc never moved. The pin order is fixed.

**False first edge.** tc parks high while run is low, so the power-up gave a false first
edge and a period of N + 1 in the divider bench. The bench counts only edges after the
release. In the loop the same parked tc gives one extra fb edge just after run rises,
which the reference's next falling edge clears before the detector samples.

**DCO bench without an operating point at ss and ff.** The bench held the prescaler's
run high while the ring was stopped, which never happens in the loop, so the E-TSPC's
dynamic nodes floated at leakage ratios and Newton failed on the clock gate. A 1 Gohm
node shunt in that bench outweighs the off leakage.

**Step collapse at ff.** The DCO bench aborted on fast oscillator edges with 4 ps steps,
and the divider bench at N = 25 with doubled wire loads at 2.5 ps. The maximum steps
are now 2 ps and 1.5 ps. Extra capacitance on the prescaler's nodes did not help, so no
circuit fault was found.

**DCO bench failed at ss on aborts at the stop time.** With the 2 ps step cap, six
transients at ss aborted within picoseconds of their stop time. The bench counted a
run as stopped only below 99.9 % of its stop time, found six aborts and no short
waveform, and failed. A point now measures whenever every counted edge came before
an abort, and any other point is run again with a finer step. The first version of
this fix compared a waveform's end with the unrounded stop time, while the deck writes
it to four digits, so half of the complete runs looked short. The comparison then used
the stop time as written, but at ss ngspice aborts on the very last step and leaves a
whole waveform, so the count of aborts still disagreed with the count of short runs.
The bench now judges each point by its counted edges alone and reports the aborts.

**Restart bench too slow.** A 2.5 ps step through 1 us of standby takes hours, and a
larger step fails to converge. The restart bench places dense breakpoints only around
the active spans.

**Run edge clocked the prescaler (R11).** With ck = clk AND run, a tap parked high made
run's own rise a clock edge, so one park level started a DCO period early. The gate is now
gate = run AND (clkn OR gate), then ck = clk AND gate: it can open only while clk is low,
so the first ck rise after run rises is a DCO edge at either park level.

**Spurious tcr and a long first cycle (R12).** Every counter flop parked at 1, so tc was
high at release and the parked mc = 1 stretched the first prescaler cycle. The flops and
the prescaler now park in the state right after a load, so release acts as a load edge,
the first tcr comes on DCO edge N - 1 and the first period is exactly N.

**DCO fast after a long standby at ss.** After 1 us of standby at 105 C the first periods
run 160.9, 162.4 ... 167.2 ps against 167.65 ps after 12 ns, so the first tcr comes about
27 ps early and the restart spread at ss is 27.7 ps (limit 10). The divider's own part is
under 0.1 ps. Probing a DCO-only deck at ss (band 1, fine 64, pol 0) showed the cause.
The bottom plate of an off unit on a node that stops high sits at its running high level
(0.45 V for fine units, 0.64 V for band units) and leaks toward vss in standby, reaching
0.21 and 0.30 V after 1 us. The off switch conducts only weakly below vss, so the plates
take far longer than 20 cycles to recover. Two mends were tried in a copy of the DCO. An
NMOS from each plate to vss in standby made both standby times equal (0.02 ps at edge 20)
but left a 2 % creep after every restart. A PMOS across each switched capacitor, gated by
en_d so that it shorts the capacitor while the DCO is stopped (one fin, four on the band
bits), restarts every plate at its running level: the restart spread at ss fell to
0.13 ps and the creep after enable went away, at a cost of 1.1 % in period (fmax 6.84 GHz
and least overlap 26.5 % at ss, fmin 4.59 GHz at ff). It is not in the DCO yet, because
the ss operating point of one short deck warned of a singular matrix, and the DCO bench at
ss and the restart bench at tt were not completed with it.

An operating point at ss (band 1, fine 64, standby) then showed that the short across
every capacitor also shorts the units that are switched on, a DC path from the stopped
node through the short and the on switch to vss: r0 sat at 0.31 V with pol = 1 and the
DCO drew 0.24 mA in standby. In a second copy the band shorts pass through a PMOS gated by
their own bit, and the fine and prop switches return to vss through a 64-fin footer per
node that is off in standby. Standby fell back to 0.3 uA and the restart spread at ss to
0.71 ps, but the footers' resistance shrinks the fine span, so the least band overlap at
ss fell to 20.7 % (limit 25). Footers of 256 and 1024 fins gave 25.4 and 26.4 %, with the
latter's 3072 fins of gate on en_d. The 151 extra devices made the restart bench 40 %
slower at ss and the DCO bench ran past its 45 minutes there, so neither copy is in the
DCO. A footer that large or larger fine units are the next attempt. The singular-matrix
warning also comes from the checkout's DCO in a plain operating point at pol = 0 without
rshunt (stage 0's internal node with its header and footer off); the benches start with
uic and rshunt and do not meet it.

The third attempt cut the leak itself and added no devices. Every switch of the band,
fine and prop arrays is now the kit's highest-threshold NMOS (nmos_sram), with its fins
unchanged. In the DCO-only deck at ss the off plates on the high node sag by 34 mV (band)
and 23 mV (fine) in 1 us, against 320 and 230 mV with rvt switches, and edge 20 after the
release moves by 0.01 ps between the two standby times instead of 17.5 ps. Single restart
bench runs gave a spread of 0.31 ps at ss, 0.40 ps at tt and 0.45 ps at ff. The higher
on-resistance moves no band's fine span by more than about 2 %, and the DCO runs about
1 % faster (165.65 ps at band 1, fine 64 at ss, against 167.65 ps). Single DCO bench runs
gave fmax 7.04 GHz and a least overlap of 26.87 % at ss, and fmin 4.61 GHz at ff.

## Retime and detector

**fb never set.** The retime's reset pulse, from a minimum inverter chain into the NOR,
was too narrow and reached only 0.47 V. The delay inverters are now twice the minimum
length and the NOR pull-up is stronger.

**A set lost near +T/2.** The first arming latch of the retime would have been disarmed
by a reset while tcr was high, losing a tcr rise during the pulse. The latch is now
cleared by the set itself, so such a rise sets fb once the pulse ends. This was found by
analysis before simulation.

**Slow flip-flop falling edges.** Minimum keepers fought the master inverter through the
slave gate, so tcr fell 90 ps and run 153 ps after the clock. Keepers twice the minimum
length and a 3-fin master inverter bring these to 35 and 49 ps.

**Detector offset of about -5 ps, and a stalled output.** When d moved during evaluation
it cut off an input device, and one output stuck at 0.25 V. A cross pair from the outputs
to the tail now finishes the decision. The offset came from kickback on the weaker driven
input and from the late decision. A minimum inverter delay on d, a 4-fin true driver and
a long-gate complement bring it within 0.4 ps at all three corners.

**Detector bench steps too large.** Jumping from -0.45 to +0.45 T_ref in one step gave one
divider period of 0.1 T_ref. The sweep now moves in small steps and refuses a period
under 0.6 T_ref, and a calibration run places the +/-2 ps points.

**Detector bench hid a missing fb edge.** The bench replaced a cycle without an fb edge
by the phase it meant to set, so a lost edge could pass as a right decision. Every judged
cycle now needs exactly one fb edge, and any other count adds to the wrong signs whatever
the decision.

## Simulation

**Blocks left unpowered.** ngspice substitutes the parameter vdd for a node of the same
name when that node stands past about the 96th node of an instance line. The oscillator's
line has 137, so the top level and the benches name their supply vdda.

**No operating point.** The divider's dynamic nodes and the retime cell leave ngspice
without an operating point. The loop and divider decks start from zero with uic and let
the circuit settle for several nanoseconds before the wake.

**Step collapse at the first reference edge.** The loop deck aborted with a 4e-24 s step
70 ps after the first reference edge, and the divider bench once at a reference edge at
N = 24. A 10 Gohm shunt from every node (`.option rshunt`, 70 pA at 0.7 V) cures it,
so a node floats there.

**Temperature option lost to the header's .temp.** The drift points run the whole top at
-20 C and 105 C through the corner's own header, which sets `.temp` itself. In a check deck
(an ASAP7 NMOS and a resistor with tc1 at the operating point, tt header), an
`.option temp=-20` after the header's include left both at 25 C without a warning, and a
`.temp -20` placed before the include lost too. A `.temp` line after the include wins, so
the restart deck places it there. The tt restart at band 7, fine 16 ran 149.453169 ps at
-20 C both with that line and with a copy of the header rewritten to -20 C.

**Reset never fired in co-simulation.** The logic's asynchronous reset needs a falling
edge of rst_n, and the loop deck started it low, so the registers started from zero
and the filter ran in low gear from the first update. The deck now drives a reset pulse
that is held across one reference falling edge.

**Reference offset cancelled itself.** Delaying the whole reference by 20 ps also delayed
the wake, which follows the reference, so the first phase error was the wake residual
alone. The offset is now a phase step of the reference just after the wake edge.

**Loop did not settle in 160 ns.** At typical the first phase error after the wake was
-34 ps, and the bang-bang loop overshot to +12 ps before settling from cycle 27, so a
160 ns run left the tail in the 20-cycle lock window. The run is now 220 ns (50 cycles)
and locks. At ss the wake timing chosen from the calibration run was about 128 ps off
(first error +108 ps), and at ff the wake run aborts on a collapsed step. Both are open.

**Presets two units off.** The fine code taken from the DCO bench, or from a DCO-only
run, left the oscillator in the loop deck about two fine units slow, so the loop
drifted 5 ps a cycle and overshot to +41 ps. The loop bench now measures the period
between the wake and R1 in the loop deck itself and moves the fine code by the error
before choosing m and pol.

**Abort of a deck's last analysis failed the bench.** After a "timestep too small" in the
last transient of a deck, ngspice 45 adds "no simulations run" and exits 1, so a bench that
judges each waveform's end itself still failed. The shared runner now takes that block as
part of the abort where aborts are allowed, and fails on any other error or exit code.

**Detector deck aborted at ff from a uic start.** With the supply stepped straight to vdd
the characterisation's detector deck stopped 9 ps in ("timestep too small" on ref_in).
The supply now ramps over 50 ps. A 4 ps step also lost Newton at ff on the slowest band,
so the band scan's step is a 70th of the period and at most 4 ps.

**Restart bench step control.** Breakpoints every 2 ps gave 0.45 ps average steps, because
ngspice restarts at a tenth of the spacing after each breakpoint, and marks 10 ps apart
failed with "timestep too small". The marks are now 5 ps apart, run 2.5 ns past each stop,
and overlapping spans are merged.

**Step collapse in the detector at ff.** The loop's wake run at ff stopped on "timestep
too small" at the detector's clock node whenever fb moved during a decision. It stayed
with the reference buffer replaced by a wire and with the code lines replayed from
sources, so neither the buffer nor the bridges cause it. gmin, itl4, cshunt, xmu, gear and
2 ps breakpoints around the edges had no effect. 0.45 fF on the sense nodes or a 2-fin
input pair cured the abort but made the detector answer early at every phase, and a
smaller tail, a weaker driver, no latch, no cross pair and swapped PMOS terminals either
kept the abort or broke the decisions. The loop deck runs at ff with a 2 ps maximum step,
which ran the 40-phase detector test on two grids and the full loop cleanly. The circuit
cause is not mended, and the ff loop run takes about 45 to 56 minutes.

**Presets off by the bow of the fine array.** The model took each band as a straight line
between fine 0 and 127, and the transistors bow 0.55 ps (tt) to 1.9 ps (ss) away from it.
At ss the straight-line code ran 1.9 ps slow and the phase ran away at 43 ps a cycle, and
at tt the model's code was still 50 ps late when the boost ended. The loop bench then moved
the fine code by the measured period at the characterised code, which locked from cycles
9 (tt), 4 (ss) and 1 (ff). The model now carries the bow from the characterisation.

**Detector bench cost.** Each N ran its own 80 ns transient at a 1 ps step, although the
circuit moves only near its edges, so the bench took about 1,500 s of CPU at each corner.
One transient now takes every N in turn, and breakpoint marks keep the step near a
picosecond around each edge while it grows to 10 ps between them (2.4 times fewer time
points, about 750 s). With marks only where tcr moves, a Newton failure at an 8 ps step on
an unmarked pre edge ended the run at tt, so every edge is marked.

**Divider bench step.** A 3 ps step with 4 ps marks around the reference edges cut the
divider bench's CPU by 29 % at tt, but at ff N = 22, 23 and 24 still stopped in "timestep
too small" 10 ps after a reference fall, inside the marked span. The bench keeps its
1.5 ps step.

**Restart bench settle marks.** With 20 ps marks from 0.2 ns after each stop, the restart
run at ff stopped in "timestep too small" at the DCO's en_b. The settle keeps its 5 ps
marks to 2.5 ns, and only the last stop of each run and the calibration's stop end 0.2 ns
after run falls. A smooth step limit from a small capacitor driven by a 50 GHz sine, in
place of the breakpoints, stopped at the power-up ramp at ff and was dropped.

**Loop bench cost (R14).** Side by side under the same load, the deck with the logic and
its bridges cost 10 % more CPU per device-ns than the same deck with the code lines from
sources (0.0130 against 0.0118 s at 45 ns), not twice. Timepoints were 6 % more and device
evaluation about 78 % of the CPU. The rest of the old doubling was machine load (0.0070 s
a device-ns at load 4 against 0.0130 at load 13) and the old bench's extra runs (band walk,
calibration wake, two start runs), which are gone. One bridge a code line saves another
2.6 %. The full 275 ns run takes 27.6 min at tt and about 27 min at ss.

**Short loop form and fitted DCO curve lost lock.** The CI run of 92478cd tried the
specification's two runs at ss and ff (a settling run in the model, then 30 transistor
cycles woken in lock with a 20 ps step), a model DCO curve scaled to the running period
and bent to the measured fine step at the preset, restart edges counted from the ref_clk
rise that raises run (the retime's 47 to 69 ps to run had been missing from the model's
wake), and a full tt run of 54 cycles. The model's first error then matched the
transistors within 4 ps at every corner. But at ss and ff the preset code lies about half
a fine unit from the target, the proportional load covers only a quarter unit, and the
integral needs some 50 cycles to pull the rest in, so the transistors drifted 0.24 ps a
cycle through their ten lock cycles (ss 13.7 ps, DJ 18.2 ps). At tt the now exact wake
chose m 1, pol 0, which starts 37 ps early, and the loop settled only at cycle 29, past
the shortened lock window. The loop bench, characterisation and model were taken back to
the full 60-cycle run at every corner. A short form needs the integral's fraction preset
from the settling run, and the wake choice must weigh the start offset.

**Short form settled in the model from the transistors' codes.** The second try of the
short form set I to the characterised code moved by the period of the first whole count
after a restart, to a sixteenth of a unit through a new fraction field of CAL (band 1,
fine 19 and 12/16 at ss), and settled the model from those codes. The model's fine curve
between the characterised code and that one puts it 2.7 units fast at ss, so the model
drifted 12 ps a cycle and had not locked after 160 cycles. The settling run now starts
from the codes of the model's own search (band 0, fine 91 and 7/16 at ss), where it
settles by cycle 5.

**Short form drifted through its ten cycles at ss.** With the transistors woken in
phase (a 19.4 ns wake-only run gave the first error, 37.9 ps, and the reference was
moved by it) the ten cycles at ss still drifted -0.86 ps a cycle, every error within
6.4 ps, so the window failed. The code from the first whole count was a quarter unit
fast, because the period creeps for about 25 DCO cycles after a restart, and the
integral needs some 15 cycles to pull that in. The wake run now lasts three cycles and
measures clk_out's period in the second half of its last one, where the codes hold and
the creep is over. I starts half the high-gear proportional load below the code found
there (20.00 at ss, so 19 and 14/16). The ss short form with the earlier DCO then held
3.8 ps with a drift of -0.13 ps a cycle.

**Ten-cycle drift fit followed the loop's own wander.** With the switches on nmos_sram, the
ss short form's first cycles rose to +6.2 ps under the wake boost's full proportional
load, and the fit over cycles 1 to 10 read -0.51 ps a cycle. With the window moved to
cycles 6 to 15 every error stayed within 2.7 ps, but the fit read +0.37 ps a cycle,
because the proportional load of 0.3 units slews the phase 1.3 ps a cycle and the
bang-bang loop wanders by a few ps over some ten cycles. The 0.2 ps drift limit was set
for the full run's 20 settled cycles. The short form now requires its ten cycles to stay
within the 7.5 ps bound, every fb period to count N and every correction to have the right
sign, and prints the fitted drift beside them. The lock over time is the settling run's.

**CI over 60 minutes.** The CI run of b571322 took 61 minutes and the one of 764811d 65.
signoff starts eight jobs at once in the order of the limits rows, so the three loop jobs,
each a serial chain of 25 to 31 minutes, started 25 to 30 minutes in, behind the DCO,
divider, restart and detector jobs (about 14,000 s of CPU). The restart bench alone took
about 5,000 s: ngspice starts again at a tenth of the spacing after every breakpoint, so its
5 ps marks held the step at 1.1 ps on average (55,000 time points a pol). A step governor
replaced the marks: two 1 fF capacitors on 130 GHz sines in quadrature, gated on the same
spans, make ngspice's truncation-error bound hold the step at 2.4 to 2.8 ps (a third of
the sine's period), and the bench fails a run whose step inside a span exceeds 3 ps. The
earlier 50 GHz sine (restart bench settle marks, above) gave steps near 6.7 ps by the same
rule, past the 4 ps at which Newton fails on the ring. With the
governor alone, the last release of the pol 1 run at ff stopped in "timestep too small" on
the DCO's en_b as run rose; 5 ps marks from 50 ps before to 300 ps after each release
mend it (the same deck then ran through, with fewer iterations than without them). The
restart bench now takes 35 % fewer Newton iterations (about 880 s of CPU a corner on an
idle machine), with spreads of 0.32, 0.31 and 0.57 ps. The closed loop at tt also takes the
specification's two runs now, because its full run took over 30 minutes (31 in the CI run
of b571322, 33 with `make loop` on an idle machine).

**Ring noise read at singular bias points.** The noise deck holds the three ring nodes at
each phase of the cycle. The stop clamp's off devices then carry no current at all, the
first Newton pass is singular, and ngspice finds the operating point by gmin stepping. At
two or three of the 32 phases the noise it then reported was 10^3 to 10^8 times its
neighbours'. The runner accepts a singular warning only inside a gmin stepping that
completes, and a bias point over ten times the median is replaced by its neighbours (at
most four a node, or the run fails).

**Ring sensitivity biased by the period's creep.** The first fit of the charge kicks gave
every kick a delay of the same sign (1.2 to 2.3 ps a fC), because one period was fitted over
the whole run while the period still crept by 0.05 ps as the off plates settled. Each kick
is now read between a line through the edges before it and one through the edges after its
two recovery cycles, each with its own slope, which gives a sensitivity that changes sign
over the cycle (about 0.35 ps a fC rms at tt). With the kicks four cycles apart each line
runs through two edges.

**Loop transfer too noisy below 2 MHz.** With a tone of half the detector noise, one run of
2048 cycles read |H| as 1.24 at 0.5 MHz and 1.38 to 1.52 at 2 to 3 MHz at ss, because the
loop's own wander swamps the tone there, and the ring's noise through 1 - H then held the
budget's phase noise flat at -94 dBc/Hz below 0.5 MHz. The budget now measures from 2 MHz
up, takes the mean of H over eight seeds (1.14 and 1.25 at 2 and 3 MHz), and lets 1 - H fall
as f squared below the lowest tone, as the integral path holds the frequency.

**Duty runs switched up to the next code.** The first duty bench that ran a seed's three
codes in one transient took them from 5.0 GHz up. The switch to 6.5 GHz left the output
duty 0.07 % low after 1.2 ns at ss, still settling through the slicer's coupling. Taken
from the fastest down, the three codes of seed 20 and of the nominal run read within
0.02 % of runs of their own. With 1.2 ns after each switch, seed 2's switch to 5.0 GHz
then failed the settling check at ss (49.35 % before, 49.75 % after), because its duty dipped
by 2 % and the check's earlier cycles still held the dip. Each code now counts 1.6 ns after
its switch, and a code that fails the check runs again in a transient of its own.

**Detector sweep stopped at ff under step governors.** With step governors in place of the
breakpoint marks the full sweep took 303 s in place of 514 s at ss with every decision the
same, but at ff it ended in timestep too small on refpin, whose RC is 6.4 ps there: 170 ps
before a reference fall with 20 ps idle steps between the governed spans, and 24 ns in
with 10 ps (CI run of 7725e8d) and with 5 ps, each time falling back to a whole sweep at a
1 ps step. The bench keeps its breakpoint marks, which ran the sweep at ff without a
fallback (about 620 s of CPU).

## Logic and co-simulation

**Wide output port did not build.** One 143-bit output port of the d_cosim wrapper did
not compile. The vlnggen glue reads ports with 32-bit masks and can't take Verilator's
type for ports over 64 bits. The outputs now leave in slices of at most 31 bits,
declared highest first, so the instance line still reads as one vector.

**Failed library build passed silently.** vlnggen names the library `.so` when given
`.sv` sources, and ngspice exits 0 when the build fails. The build now runs in a
cleared folder, renames the library, and fails when it is missing.

**Codes one nanosecond late.** d_cosim delays its outputs by 1 ns by default, so
run_req and every code moved 1 ns after the reference edge. The loop deck sets the
model's `delay` to 1 ps.

**Reset test saw unknown outputs.** The reset testbench declared rst_n with an initial
0, so Icarus saw no falling edge and the asynchronous reset never fired. The benches
now drive rst_n from x to 0. The RTL was right.

**Slow lock after the gear shift.** With KI at 1/4 unit in high gear and 1/64 in low
gear, the model at typical never locked at N = 22 within 1 us (the phase swung +/-60 ps)
and needed 124 cycles at N = 23. The integral code was still 1 to 2 units off when low
gear took over after 32 updates, and low gear's proportional swing can't hold that
error. KI is now 1/8 unit in high gear and 1/32 in low gear, and every N from 20 to 26
locks in the model (`make model-sweep`, worst 67 cycles).

**High gear oscillated after the search.** With high gear's KI at 16 times low gear's and
KP capped at 1.57 ps, I swung about 5 units and the phase about 120 ps. A shift to low gear
at an arbitrary point of that swing left I about 3 units off, so low gear slipped cycles
and lost lock over and over. High gear now lasts one 32-decision window, and at the shift
I takes its mean over that window.

**CAL_FAIL could not be reached.** With the DCO 3 % out of range, tracking wraps the
detector, so I never rested at a clamp and the band never stepped. A fine search whose
trials all read fast (or all slow) now steps the band toward that end, or sets CAL_FAIL
at band 0 or 31.

**Search carried the restart offset.** With WAKE m reset to 4 the first fb came about
680 ps off at N = 25, so the tie sign of every fine trial read that offset and the search
settled 16 codes off. The first count is now N + 1 - m with m reset to 0 and pol to 1,
because the divider ends its first count one edge early, and the first fb lands between
8 ps early and 38 ps late over N = 20..26.

**Gear shift broke the KP rule.** Setting I to its window mean at the shift to low gear
moved I + KP/2 on every shift (445 assertion failures in the model). With the retuned
gains high gear's KI is only twice low gear's, so the shift is now a plain KP change.

**Wake boost hung or overshot.** With I integrating through the boost the phase
overshot after the first sign change, and with I held for the whole boost a search two
codes off never changed sign. I is now held only until the first sign change, the fine
code slews by about 6 ps a cycle after a wake and halves the slew at each sign change,
and the boost ends after 32 cycles.

**First lock window failed after a wake.** A window opened on the second decision after
run counted 31 tcr edges, because the synchroniser still read zero. Windows now open from
the third decision on.

**Frequency step rang for a thousand cycles.** A 0.2 % DCO step (3 units) swung the phase
by 300 ps with the gear flipping every window. After a window at the loss-of-lock level
the slew now acts as a large proportional path while I integrates, and high gear holds
until a window passes.

**Band never stepped from a held clamp.** A target just past fine 127 was held by the
proportional path, and single KI steps off the clamp kept clearing the clamp counter. The
counter now counts down instead of clearing.

**Run limit below the locked runs.** A run limit of 12 refused locked windows after noisy
wakes, whose longest runs reached 13 and 14, so relock took up to 304 ns. The limit is 16
(lock_sum 12, lol_sum 24), set from about 1,400 locked windows of the model's relock runs.

**Wake trim steps pol the wrong way.** The trim was written for a DCO whose pol = 1 start
comes half a period later than pol = 0, as the first loop measured before R11. With the
prescaler's new clock gate the tap parks low at pol = 1 and its first rise comes earlier
(104 ps against 184 ps after run at tt), so the trim's half-cycle steps run in the wrong
order and can stop a whole half period off. In the CI run the model's cold start left
first errors of 111 ps (tt, m 0, pol 0) and 158 ps (ss) for the transistor loop to remove,
against -5.4 ps at ff. The trim now steps 2m + pol by one a trial, down when early and
up when late, between (0,0) and (15,1). In the model the first error at N = 25 fell from
111 to 31 ps at tt and from 158 to -1.6 ps at ss, and the cold start from 2.14 to 2.02 us
at tt and from 2.85 to 2.75 us at ss (`make model-runs` from tests/cases/params_tt.txt and
params_ss.txt). At ss, N = 22 and 23 the trim still keeps 47 and 54 ps, over a quarter
period (45.5 and 43.5 ps), because the fine search leaves about one unit of frequency
error and the keep rule (the setting whose decisions changed sign sooner) reads it as
phase.

**Model presets one unit off.** The CI run of 3eba216 took the loop's presets from the
model's cold start (6/88 at tt, 0/91 at ss, with the bow fitted at one code and, at ss,
carried to another band). On transistors that code was about one fine unit off, and low
gear's KI can't pull in a unit before the lock window, so the loop drifted 1.3 ps a cycle
at tt and 6.6 ps a cycle at ss and did not lock. The loop bench again moves the
characterised fine code by the period measured there and takes (m, pol) from the model's
smallest first error, which are the codes of this session's locked runs at every corner.

**Gain measured on one side only.** The first cut of the logic's own gain measurement ran
its legs with the code 4 units below I only. In cold starts of the model (tests/cases
characterisation files, N = 20..26) the measured SCALE read up to 13 % high at ss (76
against the plant's 67 at N = 20), because I was still up to a quarter unit off frequency
after the first quiet window in high gear, and that error adds straight to the 4-unit
offset. The measurement now runs a fast side and a slow side and takes the mean of their
rates, so the frequency error cancels. Every corner and N then came within 5 %.

**Cold start at ff slowed by the reset SCALE.** With the SCALE registers left at reset
(51) and the measurement added, the model's cold start at ff and N = 20 took 3.11 us. KP
and KI in picoseconds came out at about half their values, since the true step at ff is
23 to 29, and a fine search that ended 3 units off took 240 cycles to pull in. The
measurement itself cost 87 cycles. The reset SCALE is now 40, each side of the
measurement stops at 20 cycles, and the band trials run at fine 26, so the search leaves
I nearer the middle. The worst cold start over N = 20..26 became 2.08 us at ff, 2.13 us
at ss and 1.93 us at tt.

**Hop window read the phase from before the hop.** In the first model ramp with the hop
(tt, N = 20, characterisation file of tests/cases), the hop up from band 9 set code 49 of
band 10 from the band step measured on the way down, while the target sat near code 43.
The phase was already 66 ps early when I left the clamp, so the window's first two
decisions were early and the rest late, and a window of 2 early decisions in 32 was read as
a result instead of a miss. The loop came out 6 units off and slipped to 1.5 ns of phase
error. The window now skips its first two decisions and moves its base as soon as its first
8 counted decisions agree, and the up and down steps are kept apart, because the bowed
fine array makes them differ (62 and 84 units between bands 9 and 10 at tt). The largest
error within 64 cycles of a hop came down to 86 ps.

**Wake without a frequency path.** The first relock sweep with a temperature change of up
to 2 C over each standby (model, tt, tests/cases characterisation) left 8 of 100 wakes at
N = 25 and 21 at N = 20 without lock after 2 us, because the 6 ps slew could not outrun
the 7 to 10 ps a cycle of the frequency error and I was held until the first sign change.
Four wakes were tried in the model, and none is in the logic.

1. I moved by a quarter of the slew once 4 (then 12) decisions in a row agreed. The
   frequency cases locked, but I wound up on every large phase residual, and a
   phase-only wake then took up to 1.46 us.
2. A 12 to 20 ps slew, halved at a sign change only after stages of 8 decisions, with a
   wake KI of an eighth of the slew. A 2 C change relocked within 300 ns but rang,
   because the KI fell only as fast as the slew.
3. The same with a wake KI that falls by a quarter at each halving. Every wake of the
   sweep at N = 20, 23 and 26 relocked within 176 ns at every corner (model), and the
   model bench's runs on the tests/cases files gave relock 168, 168 and 176 ns at tt, ss
   and ff. Lock rose with the phase 7.7 to 9.0 ps off after 2 of 700 wakes at each
   corner. The transistor loop bench at ss (signoff sim at the commit that had it) then
   failed: its wake, 0.5 units off frequency with the phase on time, rang by 17.5 ps over
   cycles 6 to 15 (locked 0, DJ 40.3 ps), where the wake above keeps 7.47 ps. In the model
   every wake whose first error was within 10 ps rang past 7.5 ps in those cycles (20 to
   29 ps), against 4 of 12 wakes at up to 12.6 ps with the wake above.
4. A slew that starts at a quarter of 20 ps and doubles on every 3, 4 or 6 equal
   decisions, with the stages and KI of 3. The quiet wakes rang less (2 to 9 of 12 past
   7.5 ps), but the doubling and halving fought after a frequency error, and the slowest
   wakes took 1.0 to 1.8 us.

What was left was a wake that measures the frequency error before it integrates it, since
a bang-bang decision alone can't tell a phase residual from a frequency error over the
first cycles. The fifth wake, the one in the logic now, counts the load it applies and
sets I from its mean (`doc/logic.md`, wake). The notes below are the failures on the way
there, all in model relock sweeps of 100 wakes at each N on the tests/cases
characterisation files, with the budget's detector noise of each corner.

**Wake count read the crossing step as a frequency error.** The first count began on the
cycle after the first sign change. After the slew had doubled to 4S the phase stood one
large step past zero there (up to 40 ps at tt), and an 8-cycle mean read that step as a
frequency error of up to 2.4 units. The sum now starts with the load that carried the
phase across zero.

**Slew halved below the error during the count.** Halving at every sign change took the
slew down to S/2 while the DCO was still 2 to 4 units off, so the phase walked away during
the count (to 87 ps at tt, N = 20) and the mean missed by over a unit. The coarse count
now doubles the slew again after two equal decisions, and neither count halves it below a
quarter of its largest value.

**Doubling on two equal decisions kept the relay wide.** In the fine count a run of two,
which the loop's delay gives at every half period of a wide relay, doubled the slew as
often as a sign change halved it. The slew stayed at 3S to 4S (about 10 units either way)
and the mean missed by 1.5 units at tt, N = 21. The fine count doubles only after four
equal decisions.

**First lock window failed during the count.** With the lock window opened at the first
sign change, 2 to 16 wakes of 100 at each N failed it on the count's unbalanced decisions
and locked one window later, at 320 to 340 ns. The window now opens at the fine count's
first sign change, and after the count the boost keeps a slew of at least S/4 for its 32
cycles, so the last tenths of a unit in I are taken up while the decisions stay balanced.

**A lower KI lost lock after the wake.** With KP cut to 1.0 ps for the bandwidth rows, KI
was first cut in proportion to KP squared (0.047 and 0.023 ps). The count's residual error
then ran on in low gear and lock fell again 33 to 165 cycles after it rose in 1 to 5 wakes
at each N at tt. KI stays at 0.102 and 0.051 ps, which costs under 1 MHz of bandwidth.

**Whole-unit slew at ss.** At ss and N = 20 the slew rounded from 1.46 units to 1, so even
4S took 20 cycles to bring a 100 ps residual back against a 2855 ppm error, and 4 of 100
wakes with a plate sag of up to 1741 ppm took 252 to 312 ns. The slew is kept in quarter
units, and every wake of that sweep relocked within 220 ns.

**The count's adder made the logic miss 250 MHz.** The first cut summed the load being
set on the same edge, so the 20-bit adder followed the decision, the slew and the level
on the way to the fine code. The flow bench on the sources of cdc3816 was stopped in the
repair after clock tree synthesis with its worst slack at -287 ps on wake_sum at the slow
corner. The sum now adds the load registered on the edge before, which moves each
count's end by one edge. The routed block still missed setup at ss by 71 ps (flow bench on
the sources of 00b4d00) on the path from early to the fine code, through the wake's slew
rules, and by 66 ps once the slew's doublings counted from the register (9433115). ABC
maps against the whole 4 ns period while that path has 1500 ps, but mapping against
1500 ps (ABC_CLOCK_PERIOD_IN_PS, flow bench at dda1263) gave the same netlist and the same
-66.4 ps, and the setting was taken out again. The fix is the next entry.

**Both next states merged back into one.** The next state is now computed from the
registers alone for both decisions, by two instances of `havrik_next` with early tied to 1
and 0, and early only picks one of the results at the registers (Loop logic, section Next
state). The first synthesis of it, with the multiplexers in the logic itself (the flow's
synthesis step, sources not committed), gave the same area as before (1475 um2) and 34
cell levels from early to a register, through the adders' carry cells. Once the design was
flattened, yosys had moved the multiplexers back through the adders and clamps that the
two results share an input with. That run was stopped after synthesis. The multiplexers
are now a module of their own that synthesis keeps (`keep_hierarchy`), and early passes a
buffer tree, a multiplexer and four gates to a register. The flow bench on the sources of
9925b28 met setup at ss with 220 ps, and the worst path there is now a register read from
the state register to reg_rdata. The path from early keeps 915 ps at ss. The duplicated
logic grew the block from 1478 to 1604 um2, and the power in lock went from 1.04 to 1.01
mW.

**The transistor loop's wake ran no count.** The co-simulation wrapper wakes the loop as a
start from given codes (skip_search and skip_trim), which entered tracking straight from
START, so the loop bench's wake and its run with I preset 3 units off (ss, at cdc3816)
never counted: the phase ran away at 3.5 ps a cycle for 40 cycles. Such a start now runs
the wake's slew, count and tail, and the lock cases of the logic testbench, which start
that way, open their window after the coarse count.

**Lock rose with the phase past the bound.** The model checks the phase at the first
measurement after lock rises. With the count in place, 3 to 7 wakes of 2100 at ss
(detector noise 1.79 ps) raised lock with the phase 7.7 to 11 ps off, while tt and ff
stayed clean. The fine count leaves I a few tenths of a unit off, and in the boost's tail
two or three noisy decisions carry the phase past 7.5 ps while the window's sum passes.
Tried in the model over three seed sets of 700 wakes a corner: a third count of 16 cycles
(12 such lock rises and more at tt), a fixed slew through both counts (13 to 28 and
relock up to 490 ns), halving only when two runs balance (21 to 25), a tail that ends
after 8 or 16 cycles (5 to 85), a tail slew floor of S/8 or S/16 (3 to 5, relock to
244 ns), lock deferred to the next sign change when a window ends in a run (6 to 15),
and a tail KI of twice or four times high gear's. Twice high gear's KI in the tail is in
the logic: every wake relocked within 224 ns, and 7 of 2100 wakes at ss still raised lock
with the phase 7.7 to 9.4 ps off (none at tt and ff).

**The relock sweep applied less than it claimed.** Its die temperature moved at most
1.6 C between wakes, and each wake's plate sag was held through lock, so the next wake
stepped by the difference of two sags. At ss the steps reached +2656 ppm, where 2 C cooler
with the full sag is +4305 ppm (design review R28). The sweep now draws each wake's
temperature step over the full +/-2 C and a fresh sag, and the plates recover while the
loop holds lock (README, relock). With the wake slew
doubling twice, the forced pair of 2 C cooler and the full sag took 252 to 432 ns at every
N at ss (model, tests/cases characterisation). A third doubling brought it to 220 to 232 ns
at every N (dc209b4).

**A wake past the end of the fine array waited for the clamp.** From I near 127 a wake
whose target lay past the end clamped its slew, never changed sign, and hopped only after
the clamp count, about 1.2 us (design review R29). With a guard band of 10 units (the band
hop in the loop logic notes) such a wake hops on its first decision, but the hop window's
count left I 1.5 units off, and low gear's KI then walked it in over 300 cycles: the wake
from band 3, code 123 at ss, N = 20 locked after 1456 ns. The return from a hop now counts
its load as a wake does, and that wake locked after 380 ns. A hop and a count take longer
than 250 ns in every case (316 to 484 ns over the three corners), so the relock row is not met on these
wakes; the guard band keeps them out of any wake from standby.

**Relock from the ends of the fine array.** The wakes from 4 units inside an end started
inside the guard band, which a loop in lock never reaches, so they were moved to the codes
just outside it (116 and 10), where the loop can stand at a standby. The sweep also stopped
ramping the plates' sag down in lock at a rate that no bench measures, and clears it in
standby instead, where the DCO stands still. The relock runs on the tests/cases
characterisations at 0211557 then gave 248, 412 and 372 ns at tt, ss and ff for these wakes,
against 224 to 232 ns for every other wake. Their targets move toward the end by up to 4
units at ss and 7 at ff, into the guard band: the bottom wake at ff locks and the guard band
hops it at once, and the top wake at ss (N = 23, band 2, 2 C cooler with 1726 ppm of sag)
had its coarse count leave I at 118.4 units against a target near 122, so the slew took 25
cycles to carry the phase across before the fine count. Not mended: a guard band that
leaves room for the largest wake step at every corner, or a wake that steps the band when
its count lands inside the guard band, are the next two things to try.

**Lock judged before I settled.** The lock window after a wake opens at the fine count's
first sign change, so its first 16 decisions have I at its coarse value and a slew that
forces them to alternate, and a tail of 14 early against 2 late passed (design review R30).
A window now also needs its last 16 decisions to balance. With a bound of half lock_sum,
the model's relock sweep (`python3 model/runs.py` on the tests/cases characterisations at
310835c, 749 wakes a corner) had 6 wakes at ss, 9 at tt and 8 at ff fail their first window
and lock one window later (316 to 460 ns). In the one traced (ss, N = 20, wake 71,
+1429 ppm) the coarse count overshot by 1.1 units and the fine count left I 0.5 units high,
so the tail sat 3 to 7 ps late for 30 cycles, a tail the old rule would have locked on. At
3/4 of lock_sum (dc209b4) one wake at ss is left (460 ns) and none at tt and ff, and the
14-to-2 tail still fails. 2 wakes at ss still raise lock with the phase 9.0 and 10.3 ps off
under either bound: the first wake of a run, whose pol differs from the cold start's, and
one at N = 22 and 2021 ppm. Both came at the end of a run of two or three equal decisions
in the tail, whose slew of at least S/4 and doubled KI swing the phase by about 10 ps over
a dozen cycles while the decisions balance. Tried on top of the half-lock_sum bound, each
over the same 749 wakes at ss (lock rises past the bound, wakes over 250 ns besides those
from the array's ends): a tail slew floor of S/8 (3 and 17), a tail KI of high gear's (2
and 21), lock deferred to the next sign change after a passing window (4 and 16), a tail of
16 cycles (3 and 11), the count's slew floor at S after the third doubling (none and 21,
the slow ones the large fast steps near +3300 ppm), the same in the fine count only (2 and
31), and two doublings instead of three (2 and 13, the forced pairs the slow ones). None is
in the logic.

**Lock error and jitter at tt rose with the five-point curve.** In the CI run of 7725e8d the
transistor loop at tt locked with its largest error at 6.98 ps (bound 7.5) and 14.75 ps of
deterministic jitter (limit 15), where the loop bench at 278d453 gave 3.12 and 5.92 ps and
at c4c252b, with the nine-point curve and the shorter preamble, 5.92 ps of jitter. Through
the ten lock cycles the fine code swings between 99 and 103 and the phase by about 7 ps
either way with a period of six or seven cycles, the wake's count still at work. The five
points move the model's presets from I = 100.94 to 101.00 units and the reference offset
from 61.66 to 63.75 ps, so the count that the lock run starts with ends differently. At ss
and ff the largest errors are 4.49 and 3.15 ps and the jitter 9.65 and 9.86 ps. Not
mended: the lock run started in tracking, with no count across it, is the fix the model
comparison needs too.

**The prop1 fault's model bench stopped on a negative sag.** In the CI run of 7725e8d the
model bench on the prop1 fault's copy measured a plate sag of -11 ppm at ff (the DCO a
little slower after the long standby), and the relock sweep drew each wake's sag between
that and none, but the check of the sweep's rows allowed only sags from 0 up to sag_ppm. The
bench exited 1 at ff, so the fault's row had no value there and the fault counted as not
caught. The check now allows a sag between none and sag_ppm of either sign, and the model
bench on a patched copy of 8a0317c at ff gave 37.0 MHz in high gear (caught).

**Long standby stopped at its release.** The restart bench's first 100 us standby at ss ran
at a 20 ns maximum step and ended in timestep too small on the DCO's en_b at the release.
Raising the step governor 1 ns early still left steps of 18 to 230 ps inside the governed
span, because after 20 ns steps the governor's capacitors did not pull the step down in
time. Breakpoints at 1 ns, 0.5 ns, 0.25 ns and so on down to 5 ps before the release now
bring the step down first, and the governed span's check holds at 2.83 ps.

## Model

**Every assertion failed at first.** `$isunknown` over a wide concatenation of the
outputs reported x with every output known, an Icarus 13 fault. The model checks each
port on its own.

**The model DCO never toggled.** Its output was set from pol at time 0, while pol was
still x. The output is now clamped from `pol === 1` when run rises.

**First count one tap edge short.** After a restart the transistor divider ends the first
count after N - 1 rising edges of the tap (24 for a modulus of 25, at both pol), because
the prescaler's first state already holds one count. The old model counted N and woke a
period late. The plant now takes the first count from the characterised first fb, and its
first fb and tcr match the transistors within 1.7 ps.

**Relock residual read after lock.** The first relock sweep took the wake residual from a
run that had already locked (about 0 ps), so every wake was judged at the wrong residual
(-129 ps at N = 20). The residual is now the first cycle's phase error of a plain wake.

**Step response compared from another lock state.** Up to attempt 5 the model that was
compared with the transistors ran from the codes of its own search, with its own I
fraction, dither and phase, so much of the difference (21.3 % of the 20 ps step at tt in
the CI run of 9fb7a29) was the point of the bang-bang cycle at which each reached the
step. The co-simulation wrapper now puts out the filter's state, the loop bench records
it every cycle, and the model takes up that state and the codes after the falling edge
two cycles before the step. The reference in the model is then moved so that its phase
error in the cycle before the step equals the transistors'. The DCO edge before that
reference rise does not depend on the reference, so a first model run finds the move and
a second makes it. In attempt 6, replayed (`python3 benches/loop.py --replay RECORD`)
against the transistor loop runs of commit 219fbfa (`python3 benches/loop.py --corner tt`
and `--corner ss`, schematic transistors), the model with its old bowed fine line answered
441 % of the step at tt and 608 % at ss, because that line put the DCO 1.9 fine units fast
at the code the transistors ran at tt.

**Fine curve from rings alone.** A curve of nine rings, each with its prescaler and
output buffer, ran 0.18 ps faster at tt than the whole top at the same code, and the
period of the whole top at fine 15 moves with the largest step: 159.83, 159.88 and
159.97 ps at 1, 2 and 3 ps (restarts at tt, schematic transistors). Each curve point is
now a restart of the whole top at the loop's own largest step, measured over two whole
divider counts, and a parabola through the nine points smooths their scatter of about
10 fs.

**Pol moves the DCO period.** With pol = 1 the stop clamp's on device hangs its node on
the ring's first node, so the ring runs 0.127 ps (tt) and 0.163 ps (ss) slower than with
pol = 0 (the two restarts at the preset code). The model took the mean of both, and at ss,
where the loop woke with pol = 0, its DCO ran 0.97 fine units slow. The characterisation
now gives the step (pol_step_ps), and the curve is taken at pol = 1. In attempt 7,
replayed against the loop runs of 219fbfa with the curve and the step measured at the
same corners, the model answered within 2.5 % of the step at ss (3.0 % with the parabola)
and 41 % at tt (30 %). Attempt 8 ran the same in one loop bench run at each corner
(`python3 benches/loop.py --corner CORNER` at 8777f9c, one job): 30.1 % at tt, 3.0 % at
ss and 1.9 % at ff, and the model's period at the code on which each wake run ran on
target was 0.36, 0.18 and 0.07 fine units off.

**Cold start at ss slowed by the pol step.** The CI run of 7e19c40, the first with the
model's pol step, gave a cold start of 3.61 us at ss and N = 26 (2.08 to 2.41 us at the
other N), against 3 us. The logic searches the fine code with the DCO restarted at one pol
and then tracks at the wake's pol, which ran about one fine unit faster, so the search
ended 2 units off the lock code and the loop slewed the phase to -400 ps before it caught
up. The same model run with pol_step_ps set to 0 locked in 2.47 us. The cause was in the
stop clamp: its pol-gated PMOS sat next to r0, so with pol = 1 the running ring carried
the stack's inner node. The enable-gated PMOS now sits next to r0, as the NMOS side already
had it, and two restarts of the whole top at ss (band 1, fine 39, run outside signoff)
gave 161.8184 and 161.8191 ps for pol 0 and 1, a step of 0.0007 ps. The same CI run met
the model agreement at every corner (10.5 % at tt, 11.3 % at ss, 7.0 % at ff), so its
pending row was removed with this change. With the clamp changed, the CI run of 1a55fb1
met the cold start at every corner (2.04, 2.43 and 2.08 us), but its model agreement was
14.4 % at tt, 33.4 % at ss and 4.5 % at ff, the ss difference growing to the last cycle of
the run, so the row is pending again. The loop at ss was not traced further.

**DCO in the loop 0.02 ps faster at tt.** Over the loop run at tt the transistors' DCO ran
about 0.2 fine units (0.02 ps) faster than a restart of the whole top at the same code, pol
and largest step, and the slew after the step turns that into 0.5 ps a cycle (30.1 % of
the step in the loop run of 8777f9c). It is not the length of the stop before the wake
(13 ns against 2 ns moved the restart's period by 3 fs), not the breakpoints of the
logic's bridges (a 15 ps ramp at every reference edge moved it by 3 fs), and not a memory
of the proportional loads (prop 5 switched every cycle and then held off gave 159.973 ps
off, as a static run). Part of it is the fine array's floating plates. In the loop the
logic holds its reset codes (band 16, fine 64) until the register writes, so the units
between the running code and 64 are on for the first 6 ns, and their plates are held at
ground while the ring is parked. Once those units are switched off, their plates keep
that charge. A restart at tt from the reset codes to fine 15 at 6 ns, woken at 13 ns as in
the loop, ran 159.838 ps over its first count, 159.943 ps over its third and 159.964 ps
over its twelfth, against 159.970 ps for a restart whose units were never on (schematic
transistors, pol 1, 3 ps step). At ss (105 C) the same restart runs within 10 fs of the
static curve from its eighth count on, and at ff the running code lies above 64, so no
unit is switched off after the reset. The whole top replaying the loop's own codes of the
tt run of 8777f9c from sources (reset codes, wake boost, dither and prop, no logic) ran
20 to 27 fs faster than the model's curve over the first five cycles, as the loop did,
but only 2 fs faster on average from cycle 12 on, where the loop ran about 18 fs faster.
The loop deck itself, with the logic and its bridges running but the DCO's code lines
cut from them and driven by the same replayed sources, ran 16 fs faster than the curve at
fine 15 from cycle 12 on, as the loop did. So the DCO's code history explains the first
cycles, and the rest comes with the co-simulated deck (the logic, d_cosim and its
bridges), not with the codes or their drivers. It is most likely the way the logic's
events cut ngspice's steps, since the ring's period moves by 0.14 ps between a 1 ps and a
3 ps step, but that is not shown yet. The model's DCO has no plate memory, and the cells
are not changed here.

**Fast ramp never reached a clamp.** The first test of the drift check ramped 40 C up and
back at 40 C/us, and runs at 10 and 20 C/us over 80 C did no better: the phase ran away
within a few hundred cycles, the detector's decisions averaged out over the slipped
cycles, and I stopped following, so no hop and no fall of run was ever seen. The test now
ramps 80 C up and back at 5 C/us, which takes I into its clamp and hops the band.

**Drift pick test read another N's hop error.** The assembly test that swaps the drift
figures of N = 20 and 26 left the other N values with the default ramp output of 2000 ps,
so the largest hop error came from those. Every N of the test now has its own ramp output.

**Bandwidth read with a tone that set the detector's gain.** The jitter-transfer runs
drove the reference with a 2 ps tone, two to three times the detector noise the runs draw.
A bang-bang detector's gain falls as the jitter at its input grows, so the rows read 17 to
21 MHz while the loop ran at up to 30 MHz at tt and 42 MHz at ff with a tone of half the
noise (`model/runs.py` on the tests/cases characterisations at aa0e0ef, four seeds, KP
1.0 ps). The rows now read a tone of half the noise, from the mean transfer of four seeds.
With KP in picoseconds the bandwidth goes as KP over the noise, which spans 0.65 to 1.8 ps
over the corners, and an eighth of a unit is 0.14 ps at ff against 0.3 to 0.4 ps at tt, so
no KP put ff under 25 MHz and left tt a code that acquires. These were run on the tests/cases
characterisations (model, two seeds unless said):

| KP, KI high, KI low | what failed |
|---|---|
| 0.5 ps, 0.031 ps, 0.016 ps | cold start 3.8 us at ss, a wake at tt that never relocked, lock lost through nearly all of the ramp at tt and ss (its decisions need KI near 0.05 ps to stay inside lock_sum) |
| 0.5 ps, 0.102 ps, 0.051 ps | 26.8 MHz in high gear at ff near the bottom of the array, cold start 3.23 us at ss |
| 0.44 ps, 0.203 ps (low gear 0.5 ps), 0.051 ps | 26.0 MHz in high gear at ff (four seeds), the code 3/8 of a 1.44 ps unit |
| 0.31 ps (low gear 0.5 ps), 0.203 ps, 0.051 ps | one eighth at tt and ss before the gain measurement, and cold starts of up to 6.5 us |
| 3/8 unit, 0.102 ps, 0.051 ps | 24 to 27 MHz in high gear at every corner |

KP is now counted in eighths of a fine unit, 2/8 in both gears, lowered until it is at
most 1.375 ps a cycle. A first cap of 0.8 ps left ss at 1/8 of its unit, and in the CI run of
cff044e the transistor loop at ss then wandered 6.57 ps over its ten lock cycles against a
wake 0.34 unit off target, for 15.10 ps of deterministic jitter against the 15 ps limit
(9.65 ps with KP 1.0 ps); at 1.375 ps ss keeps 2/8, and a fine array of twice its size at
tt (SCALE 112 at N = 25 in the logic bench) still falls to 1/8. The detector noise grows with the fine unit over the corners, so the
bandwidth stays near 15 to 21 MHz at each corner's own noise. At ff's noise the larger units
of tt and ss read up to 26.0 MHz in high gear with the 0.8 ps cap, and ss 35.87 MHz with
the 1.375 ps cap (make bandwidth-margin at fa7e1d2; pending). High gear's KI rose to 0.203 ps, which took
cold start at ss and the wake's tail back to their old times. With the slower loop the
decisions of a locked window came to |sums| of 22 to 24 (relock runs at tt), so a window
at lol_sum 24 dropped lock in low gear and a cold start at tt and N = 20 took 2.99 us.
In 140 cold starts a corner with other seeds (7 N, 20 seeds, model) the slowest took 3.30,
3.44 and 3.02 us at tt, ss and ff, where the gains of aa0e0ef took at most 2.55 us. A slow
swing of low gear right after the gain measurement made runs of 30 equal decisions, so
lol_sum is now 31 and only a whole window of one sign drops lock: the same cold starts then
took at most 2.54, 2.86 and 2.78 us. The sign-off seed at tt and N = 20 still swings twice
and takes 2.99 us. The wake from the bottom end of the array at tt and N = 25, whose target
lies in the guard band, took 216 ns with the old gains and takes 328 ns with these; its time
swung between 216 and 456 ns over the gain sets above, and it stays with the other end wakes
in the pending relock row.

**A far too wide loop read as a broken bench.** The CI run of 260d786 planted the prop1
fault (a proportional load drawn at a fine unit's value) and the model bench at ss, now at
the budget's detector noise of 1.8 ps, found the gain above -3 dB up to the top tone of
50 MHz at N = 25. The bandwidth measurement raised on a curve that never falls, the bench
exited 1, and the sign-off counted an error rather than a caught fault. A curve that never
falls now gives the highest tone, which the bandwidth is at least, so the row fails as a
figure.

**A lock on the wait's last edge read past the wait.** With the gains divided serially the
relock sweep of `make model-runs` at tt had a wake at N = 21 lock on the 500th and last
edge of its wait. The wake had moved the reference 73 ps, so its relock time read
2000.07 ns, and the check that every time lies within the 2000 ns wait stopped the run.
A lock time may now run one DCO period at the lowest N (0.2 ns) past the wait.

**The transistor loop woke on the reset gains.** With the gains divided serially, the loop
bench at tt (signoff sim at 067f5d9) missed its lock rows: 8.25 ps over the ten lock
cycles against 7.5 ps, where the CI run of 881a4a3 held 5.14 ps. The co-simulation wrapper
writes the model's SCALE on the first falling edge and woke the loop on the eighth, while
the divider took about 33 edges to turn that SCALE into KI and the wake slew. The short
form's 31 cycles ran almost wholly on the gains of the reset SCALE (slew 3 units instead of
2). A start or a wake now waits for the gains, and the wrapper releases standby on edge 41.
The rerun at 4e08efc locked at 5.13 ps.

**The flow ran on one thread under signoff.** In the CI run of c427518 the flow bench's
detailed routing ran on one thread (ORD-0030 "Using 1 thread(s)") and took over 25 minutes,
where the same step took about 10 minutes on 4 cores outside signoff. signoff sets
OMP_NUM_THREADS=1 for its simulators, and `nproc`, which `flow/run` took NUM_CORES from,
honours that variable. `flow/run` now counts the machine's processors with `nproc --all`.

**The filter's adders rippled past half a period.** The first routed runs of the flow put
the path from early through the filter's adders to the fine code at about 3 ns at ss, where
early, sampled on the falling edge, has half the 4 ns period less the detector's budget. The
platform's full-adder map had built those adders as ripple chains. The flow now leaves
adders to yosys and ABC (ADDER_MAP_FILE empty) and allows LVT cells beside RVT, and the
repair aims 50 ps past zero setup slack: the CI run of c427518 kept 33 ps at ss.

**CI at 116 minutes, the flow behind a lock.** In the CI run of 74f6fd5 the loop bench at
tt took the logic's power from the flow run that it shared with the flow bench through a
file lock. signoff starts the jobs in the order of the limits rows, so the flow bench, last
of 26, started 46 minutes in, once 18 jobs had ended, and ran 33 minutes while the loop
bench waited on it. The spec stage took 4715 s. The prop1 fault then reran the model bench
at every corner with two cores (eight shared by four faults), two corners and then the
third, about 40 minutes of the faults' 2208 s. The loop bench now synthesises the logic
itself and takes its power before place and route, the flow bench runs its own flow, and
CI was set to run signoff with `-j 32`, which starts every job at once and gives each fault 8 cores.

**CI with every job at once.** A clean-clone `.ci/run` of 4afdeb5 with `signoff run -j 32`
started all 26 jobs together and held the machine's load near 32 for its first hour. Every
bench stretched to most of that hour (restart 2955 to 3148 s of wall for 833 to 1062 s of
CPU, the detector 3728 s for 576 s), and the flow bench, at four threads among them,
reached 60 % of its detailed route at 60 minutes, where signoff stopped it at the bench's
time limit. The run was stopped there, since the flow's rows could no longer be judged.
CI is back on signoff's own order of eight jobs at a time, in which the flow starts last,
and the flow bench's limit is 90 minutes. The flow starting with the sign-off stays open
(pending ci_time).

**The flow's route did not shorten with more room.** The flow bench took 2061 s of wall
and 5567 s of CPU on 4 cores on a loaded machine at 278d453, three quarters of it in
detailed route (pin access about 355 s, then passes of about 23, 23, 12 and 4 CPU-minutes).
Its first pass left 3,100 to 3,700 violations, mostly end-of-line rules on M2, at 40 %
utilisation, at 30 % with a lower placement density, and with a free site beside every
cell, and the passes cost the same each time (`signoff sim` of the flow bench at 278d453).
The padded run with no repair after global route took 1991 s and 5672 s with every flow row
met. Neither change is in the flow. The layout fault, which ran the whole flow a second
time, is now caught by the SDC's derate on the synthesised logic, so CI runs the flow once.
