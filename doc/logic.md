# Loop logic

The logic (`rtl/havrik_logic.sv`, with its next state in `rtl/havrik_next.sv` and the
constants and types they share in `rtl/havrik_pkg.sv`) runs on the reference clock and
acts on its falling edge, half a period after each detector decision, so every code it
drives (band, fine, prop, pol, P, S, run_req) changes only on a reference edge. All state that reaches an
output has an asynchronous reset, so every output is known 1 ps after rst_n falls. In
the transistor loop it is co-simulated through Verilator and ngspice's d_cosim by the
wrapper `rtl/havrik_cosim.sv`.

## Sequencer

| state | code | what happens |
|---|---|---|
| RESET | 0 | run_req low. Held for 8 edges after release (or while enable = 0), so a register master can write N and CAL first |
| START | 1 | one edge. With skip_search, band and I come from CAL and the loop wakes (skip_trim) or goes to WAKETRIM |
| BAND | 2 | 5 trials, binary search from the top bit with fine at 26 |
| FINE | 3 | 7 trials on I's integer part. I ends at the code plus one half |
| WAKETRIM | 4 | (m, pol) stepped by half DCO cycles until the first decision changes sign |
| TRACK_HI | 5 | high gear until a window of 32 decisions passes, one window after a clean capture |
| TRACK_LO | 6 | low gear. Lock is judged here |
| STANDBY | 7 | run_req low, band, I and gear held |
| CAL_FAIL | 8 | run_req low, cal_fail set, until a restart |
| MEASURE | 9 | the phase step of one fine unit, measured with the DCO running, once after a calibration |
| HOP | 10 | I at a clamp: the band steps and a window of 32 decisions finds the new code, with the DCO running |

Each search trial applies its codes with run_req low, raises run_req on the next edge and
loads the divider with N + 1 - m for the first count, so the first fb edge lines up with a
reference edge. The divider takes N on the first falling edge after run (F0).

The extra cycle is there because the divider ends its first count after a restart one
DCO edge early (N - 1 tap rises). With N - m alone, even m = 0 left the first fb 36 ps
(N = 26) to 128 ps (N = 20) early at typical, and m can't go negative. With N + 1 - m,
m counts whole DCO cycles that the first fb is moved earlier, and pol moves it by about
half a cycle (pol = 1 starts the ring 80 ps sooner). The reset value m = 0, pol = 1 puts
the first fb between 8 ps early and 38 ps late over N = 20..26 at typical, so the search
trials start near zero offset. This matters because a tie is decided by the detector's
sign after W cycles, and the start offset adds straight to that phase. At N = 25 the old
m = 4 started about 680 ps off, which moved the fine result by 16 codes.

The tcr count closes on the falling edge half a cycle after the W-th reference edge and
is read two edges later, through the Gray synchroniser. A count above W means the DCO is
fast and the trial bit is kept, below W it is cleared, and a tie is decided by the
detector's sign at the W-th edge. For example, at N = 25 and W = 16 a DCO 1 % slow but started 30 ps early counts 16 edges,
and the late decision at the 16th edge clears the bit. If every fine trial reads fast (or
every one slow), the band steps one toward that end and the fine search runs again. A step
that would leave 0..31 sets CAL_FAIL.

The band trials run at fine 26, the middle code less half a band step (76 units at reset),
so the band found puts the target between codes 26 and about 102. A band switch moves the
DCO by 61 to 90 fine units (CI run of 1a55fb1, all three corners), more than the middle
half of the array, so some targets have no band that leaves I inside codes 32 to 95. The
search leaves I within half a band step of the middle, and drift beyond that is taken by a
hop (below). For example, at typical and N = 25 the target sits at code 98 of band 6 or
code 22 of band 7, and the search keeps band 6.

The wake trim runs short trials with the wake slew (below) and I held. Each trial records
the first decision and the cycles until it changes sign (up to 24). The trim orders its
settings by how early they put the first fb, which is by 2m + pol: (0,0), (0,1), (1,0),
(1,1), (2,0) and so on, because m moves fb by whole DCO cycles and pol = 1 starts the
ring about half a cycle sooner. While the first decision keeps its sign, (m, pol) moves
one setting along this order, down when early (fb came first and must come later) and up
when late. It stops at the ends, (0,0) and (15,1). Once the sign flips, we keep whichever
of the last two settings changed sign sooner and write it to WAKE. At most 8 trials are
run. For example, with first errors of 90 ps late at the reset value (0,1), 10 ps late at
(1,0) and 70 ps early at (1,1), the trim steps up twice and keeps (1,0).

## Filter and lock

The filter is a PI bang-bang loop. The proportional loads are on when early, and I steps
by KI toward more load when early. I has 7 integer and 8 fraction bits, clamped to
0..127.996, and a first-order delta-sigma dithers its fraction onto the last fine unit.
Whenever the applied KP changes (gear, wake boost, register write, new band group) I moves
by (KP_old - KP_new)/2 on the same edge, so I + KP/2 is continuous.

KP is given in eighths of a fine unit and KI in picoseconds. One fine unit moves the phase
by dT = N x SCALE x 2 fs a reference cycle. SCALE is the step that the logic measured
itself (below), unless the band group's SCALE register holds an override. A bang-bang
detector's gain is about 0.8 over the timing noise at its input, so the loop's bandwidth
goes as KP over that noise. The noise grows with the fine unit from corner to corner
(0.66, 1.04 and 1.80 ps against a dT of 1.35, 2.6 and 4.2 ps at ff, tt and ss with
N = 25), so a KP in units keeps the bandwidth about level, where one KP in picoseconds
gave ff a loop 2.7 times as wide as ss for the same KP. The prop code is KP, lowered
until KP x dT <= 1.375 ps but never below one eighth. The cap holds the loop where the fine
step is large without the noise to match, as with a fine array of twice its size (logic
bench). KI stays in picoseconds, because the drift that I follows in lock is a rate of
phase, and becomes LSBs of I (1/256 unit), rounded. Until the measurement, SCALE is 40,
which is within a factor of 2.5 of every corner's step (23 to 103 over the fine codes the
search reaches at ff, tt and ss). At N = 25 that gives KP 2/8 in both gears, KI 26 LSB in
high gear and 7 LSB in low gear, and a wake slew S of 3 units (kept in quarter units, 12).

The KP code is a few comparisons and is registered from N x SCALE on every edge. KI's
step and the wake slew are divisions by N x SCALE, and the measured SCALE below divides
two products, so they are computed serially to keep every path well inside the 4 ns
cycle. One restoring divider takes one quotient bit an edge and divides only as many bits
as each result holds (12 for a KI step, 4 for the slew, 8 for SCALE). A quotient too large
for its bits is detected before the division starts and saturated. The gains are redone
whenever N, the SCALE in use or a gear register differs from the values they were last
computed from, and a change during the divisions starts them again. KI's steps and the
slew therefore follow a change within 33 reference edges (132 ns), in the order high
gear's KI, low gear's KI and the slew, while KP's code follows on the next edge. The
measured SCALE lands 12 edges after the measurement ends, and the gains follow it. In
lock no input changes and the divider's registers hold. A start from RESET and a wake from
STANDBY wait until the gains are computed, so a SCALE or gear written in standby is in use
from the first decision. The logic testbench checks the
gains against their rules within 34 edges for typical, saturated and uneven values, and
the measured SCALE exactly against its legs.

## Gain measurement

The loop gain must not depend on the corner, so the logic measures the phase step of one
fine unit once the loop first runs on frequency, at the first quiet window in high gear
after a calibration. I is held with the proportional path off, so the mean load stays
where the loop had it, and the fine code runs 4 units below it. One count of N + 1 puts
fb one DCO period T = T_ref / N late, and the faster DCO walks it back at
4 x N x dT a cycle. The first early decision ends the leg, and the next leg starts
there. The decision right after the longer count still sees the phase from before it and
is skipped. Legs run until they have taken 20 cycles, and then the same is done with the
code 4 units above I and a count of N - 1.

Each side's legs telescope, so their total in cycles is (legs x T / (4 N dT)) plus one on
the fast side and two on the slow one, to within one cycle whatever the phase at the
start. The logic takes the mean of the two sides' rates,

    SCALE = 250000 x (legs_fast / (cycles_fast - 1) + legs_slow / (cycles_slow - 2)) / N^2

in 2 fs (250000 is T_ref / (2 fs x 4 x 2) for the 4 ns reference). A frequency error left
in I adds to one side's rate and takes from the other's, so it cancels. For example, at
typical and N = 25 with dT = 84 fs, T = 160 ps takes about 19 cycles a leg at 4 units, so
each side runs one or two legs and the measurement takes 40 to 60 cycles. In cold starts
of the model at N = 20..26 from the characterisation files in tests/cases (tt, ss, ff),
the measured SCALE lay within 5 % of the plant's own step at the code in use. A leg that does not end within
63 cycles stops the measurement, keeps the old SCALE and hands over to the wake boost.

After the measurement the loop goes to low gear, and the new codes reach it through
the KP rule once the divider has computed them (about 45 edges), and lock is judged there. A restart or a new N clears the measurement. Standby and wakes
keep it.

The shift to low gear is an ordinary KP change. With high gear's KI four times low gear's,
the high-gear limit cycle moves I by a fraction of a unit, so I is not reset to a window
mean and I + KP/2 never moves by more than one KI step.

Lock windows run back to back from the first sign change after a start or wake. A window
of 32 decisions passes when |sum| <= lock_sum, the sum of its last 16 decisions is within
3/4 of lock_sum (9 at reset, so 8 for an even sum), no run of equal decisions is longer
than run_limit, and the synchronised tcr count moved by exactly 32. The rule on the last half is there for the
wake, whose first window starts with the fine count (below): its first 16 decisions have I
at the coarse value and a slew that forces them to alternate, so their sum is near zero
whatever the phase does, and a tail of 14 early against 2 late (sum 12, longest run 7)
passed on the whole sum alone with the phase parked on one side. A bound of half lock_sum
cost a whole window on about 1 % of the model's noisy wakes at every corner, with no lock
past the phase bound among them, so the bound is 3/4 of lock_sum. High gear shifts to low
gear at the end of a passing window, and a passing window in low gear sets lock. A window
with |sum| > lol_sum clears lock, sets lol (in low gear) and starts an acquisition in
high gear with band and I kept. The logic testbench drives early and tcr itself to check
each of these bounds in high gear, in low gear and in lock: sums at and one past lock_sum
and lol_sum on either side, a run at run_limit and one longer, a window with one tcr edge
too few or too many, and last halves at +8, +10 and -10 after an alternating first half.
It also wakes the loop from standby with every decision written out, and a tail of 14
early against 2 late after the fine count must not raise lock where a balanced one does.
A window of 32 decisions has an even sum, so the case one past a limit writes the limit
one lower (lock_sum 11 against a sum of 12). The runs at run_limit sit in the middle of
the window, so that both of its halves balance.

During an acquisition the wake slew (below) acts as a proportional path of S units on
top of KP, while I integrates at high gear's KI. The slew halves after every window with
|sum| <= lock_sum, and the acquisition ends once it would drop below half a unit. We added
this because KP is a fraction of a unit, so a frequency error of a few units (a 0.2 %
step of the DCO is 3 units at N = 25) made I ring through a thousand cycles, with phase
swings of 300 ps. With the slew the phase stays within a few ps while I walks to its new
value, and lock returns about 200 cycles after such a step.

I held at a clamp for 32 updates hops the band one toward that clamp with the DCO
running, or sets CAL_FAIL at band 0 or 31. In lock, and on the first decision of a wake, I
within 10 units of either end (below 10 or from 117 up) hops at once toward that end, as
the guard band of the band hop below describes. The clamp counter counts up on every update at
the clamp and down on every update away from it. A target just past
the end of the fine range is held by the prop path with I leaving the clamp for one KI
step now and then, and a counter that cleared there never stepped the band. CAL_FAIL
never sets lock.

## Band hop

Temperature moves the DCO by about 0.12 % a C, so a locked loop drifts across the whole
fine array within the temperature range and must change band without stopping the clock.
At the hop the band steps on a reference edge, and I is set to the code that the last
measured band step in that direction predicts, less 16 units. The loop then runs
bang-bang with a proportional step of 32 whole units, I held and no dither, so the phase
swings by about 16 units of phase step a cycle around the reference. The first two
decisions still see the phase from before the hop and are not counted. Over the next 32
the count of early decisions gives the code at which the new band holds the target, to
one unit. I is set there, the distance from the clamp is kept as the band step for the
next hop in that direction, and the loop goes back to its gear through the wake's slew
and count, which take up the unit or two that the window's count leaves in I.

If the first 8 counted decisions (or all 32) agree, the target lies outside the window, so
its base moves 24 units that way and the window starts again, up to six windows. Up and
down steps are kept apart because the fine array is bowed. Its units are about twice as
large near code 0 as near code 127, so at typical and N = 20 the hop down from code 0 of
band 10 found code 62 of band 9, and the hop up from code 127 of band 9 found code 43 of
band 10, a step of 84 units. Both steps start at 76 units after reset.

**Guard band.** A locked loop whose I comes within 10 units of an end hops before it gets
there, and so does a wake whose I starts within 10 units of an end (a start from given
codes, say). We chose the guard band over a wake that hops once its slew clamps, for two
reasons. A wake can't tell a target past the end from one just inside it, because the
slew clamps in both cases and the phase comes back only slowly from the second, so a hop
on a clamped slew would either wait or hop for nothing. The guard band decides on I alone,
and in lock, so a standby never starts from I nearer an end than 10 units. A wake steps
the DCO by at most about 8 units (2 C and the full sag at ff, where the unit is smallest),
so its target stays inside the array and no wake from standby needs a hop. A band step is
61 to 90 units, so the code after a hop lies at least 51 units from the guard on the
other side and the loop never hops back. The hop starts its window from the code it left,
not from the clamp, and measures its band step from that code too. A hop still swings the
phase (design review R23), so a wake that does hop takes 316 to 484 ns to lock in the
model, against about 200 ns for a wake that does not.

In the model's temperature ramp at typical (N = 20, characterisation file of tests/cases),
the largest phase error within 64 cycles of a hop was 86 ps, and the loop was back within
5 ps about 40 cycles after the window.

## Wake

A wake from standby raises run_req on the edge after standby is cleared, with (m, pol)
from WAKE. The divider restarts on a reference edge, so the phase comes back within a
fraction of a DCO period, but the frequency need not. The die's temperature moves the
DCO by about 0.12 % a C, and after a long standby the off plates have sagged and the
ring restarts fast (the characterisation's sag_ppm, the error after 100 us of standby at
the corner's own temperature: 668 ppm at typical, 1726 ppm at ss). A 2 C change is 4 units at
typical and N = 25, 9.6 ps of phase a reference cycle. The first bang-bang decisions
can't tell such an error from a phase residual, so the wake integrates none of them. It
slews the phase across zero, measures where the DCO runs on target from the load it
applied, and sets I there. Its gain falls with the error, because a wake with no
frequency error measures a mean equal to I and moves nothing.

**Slew.** Until the first sign change the whole proportional load is switched, I is
held and the fine code slews by S about I, up when early and down when late. S is set
from SCALE and N for about 6 ps of phase a cycle and kept in quarter units, since at ss
and N = 20 one unit moves the phase 4 ps. A slew that loses doubles after every two
equal decisions, up to 8S, so an error of up to about 40 ps a cycle still crosses in a
few cycles. The third doubling is there for the worst wake at ss and N = 20 (2 C cooler
and the full sag, 4262 ppm or 17 ps a cycle), which 4S crossed only slowly: with two
doublings that wake took 252 to 432 ns at every N in the model at ss, and with three
220 to 232 ns.

**Count.** From the first sign change the load applied each cycle (fine code, fraction and
prop) is summed with I held. Over any run of cycles the mean load differs from the load
that runs on target only by the phase change over the run divided by its length, and
near a sign change the phase is near zero. The sum starts with the load that carried the
phase across zero, because the phase after it stands about one such step past zero. The
coarse count takes 8 cycles. Its slew halves at each sign change and doubles again after
two equal decisions, never below a quarter of the level it crossed with, and its mean
sets I. The fine count starts at the next sign change and takes 16 cycles, with the slew
halving at sign changes down to the same floor and doubling only after four equal
decisions. Its mean sets I once more, KP's half taken off, so that I + KP/2 lands on the
mean. The count adds the load registered on the edge before, so its adders sit between
registers and not on the path from the decision to the fine code.

**Tail.** The boost then goes on with the slew in use, halving at each sign change down
to S/4, for 32 cycles, while I integrates at twice high gear's KI for the last tenths of
a unit. That KI saturates at the largest KI step (4095 LSB), as the divider saturates a
step, so a KI step of 2048 or more does not wrap. High gear's KP and KI stay for 32 more before the held gear returns. A wake into
low gear runs high gear's KP through the whole boost. The lock window opens at the fine
count's first sign change and needs its last 16 decisions, those of the tail after I has
its final value, to balance within 3/4 of lock_sum. Opening the window at the tail instead
would put lock 16 cycles (64 ns) later on every wake.

A start from given codes (skip_search and skip_trim, as the co-simulation wrapper wakes
the transistor loop) is a wake too and runs the same slew, count and tail.

For example, in the relock sweep of `make model-runs` at 00b4d00 (typical, N = 25, wake 2
of the sweep, traced with the model's +trace option) the die came back warmer and the DCO
1704 ppm slow, with the phase 71 ps early at the first decision. The slew doubled once and
crossed on the sixth decision. The coarse count moved I from 100.64 to 98.33 units and the
fine count to 97.17, within 0.2 units of where the loop then held, and lock rose on cycle
47, 192 ns after the wake. In the model's relock sweep, with each wake's own temperature
step of up to 2 C and its own sag of up to the corner's 100 us figure, every wake that did
not start near an end of the fine array relocked within 232 ns but one at ss (460 ns), and
the wakes from near an end, which hop, took 316 to 484 ns (README, relock).

The lock window's first pass after a start or wake closes early on a run longer than
run_limit and reopens at the next sign change, once. The synchronised tcr count reads
zero for the first three edges, so a window is opened from the third decision after run
rises on.

After a cold start, a hop window or a gain measurement that found no catch-up the loop
enters tracking through the same slew without the count, because the search or the window
has just set I. There the slew halves at each sign change and the boost ends once it
would drop below half a unit.

## Lost reference

Every decision is taken on a falling edge of the reference, so a reference that stops,
high or low, freezes the sequencer. run_req stays high, the DCO runs on at its last codes,
and without a check lock would stay set. The check is clocked by tcr, which runs as long
as run is high. A toggle in the reference domain flips on every falling edge. In the tcr
domain it passes two synchroniser flops and a third that holds the value seen before,
and a counter counts the tcr edges on which it did not change. The fourth such edge
(QUIET_EDGES) sets ref_lost. Counted from the last falling edge of the reference, that is
the seventh tcr edge, about 28 ns. The outputs are then lock = q.lock & ~ref_lost and
lol = q.lol | ref_lost, and STATUS[13] reads ref_lost. In tracking a tcr edge comes near
the reference's rising edge, half a period from the toggle, so every tcr edge sees one
change. A frequency error slips one edge past a toggle now and then, so the count reaches
1 at most.

The detector is armed while run_req is high, except in the band trials. A band trial can
run the DCO at about half the target's rate (at ss, band 16 at fine 26 gives 378 ps
against 190 ps at N = 21), and a toggle sampled at half its own rate aliases and looks
stopped. In model cold starts at ss with the detector armed in every trial, N = 20 to 22
flagged a lost reference in the first band trial (band 16). N = 21 and 22 did so again
after every restart, 91 times in the 2000 cycles allowed, and never locked. Armed as it
is, no flag rose in cold starts at tt, ss and ff over N = 20..26 (the characterisation
files of tests/cases), and the count never passed 1. A reference lost in a band trial is
not flagged, and the search goes on with that trial's count once it returns.

When the reference returns, its own domain takes ref_lost through two flops, which held 0
through the loss because no reference edge came. The rising edge of the synchronised flag
restarts the loop as a standby of four cycles (RESTART_CYCLES) and a wake. The DCO stops
at a reference edge, lol is set, and the wake restarts the DCO aligned to the reference
with the held gear behind the wake boost. Lock comes back with the next passing window,
which also clears lol. A loss in the middle of a calibration returns to START instead.
For example, a reference that comes back with a rising edge is seen by the first flop on
the next falling edge (F1) and by the second on F2. The restart is loaded on F3, run_req
falls on F4 and rises again on F8, so the DCO stops for 16 ns, longer than the 12 ns
shortest standby of the restart bench.

Two things keep the restart single. ref_lost holds until the restart takes run_req low,
which disarms the detector, so lock can't rise again before the sequencer has cleared its
own flag. The flag reaches the reference domain two edges late and is still high there
after the DCO has stopped, and tcr is stopped too, so only its rising edge starts a
restart. Standby from CTRL and CAL_FAIL work as before, since both hold run_req low and
the detector disarmed.

The logic bench at commit e096e71 (model, tests/cases/params_tt.txt, N = 25) ran three
cases from lock, and all 93 of its cases passed:

| case | what is driven | result |
|---|---|---|
| ref_stop_high | reference held high for 100 cycles | lock fell and lol rose on tcr edge 7, 101 tcr edges, run high, DCO period unchanged |
| ref_stop_low | reference held low for 100 cycles | lock fell and lol rose on tcr edge 7, 100 tcr edges, run high, DCO period unchanged |
| ref_return | reference held high for 1 us, then back on its grid | one restart, lock 180.0 ns after the first reference edge (limit 250 ns), lol set until then |

A variant of ref_return run once over N = 20..26, with the reference held low for 20 and
1013 cycles and high for 250, relocked in 168 to 186 ns. It is not part of the bench. The
logic testbench (`tb/havrik_logic_tb.sv`) drives tcr itself with the reference held, and
checks that lock is still set on the sixth tcr edge and cleared on the seventh at either
level, and that the restart takes run_req low on F4 and high again on F8.

## Next state

The detector decides on the rising edge of the reference, and the logic samples early on
the falling edge, so early has half a period less the detector's budget (1.5 ns in the
SDC), while every register has the whole period. We therefore compute the next state
from the registers alone for both decisions, with two instances of `havrik_next`, one
with early tied to 1 and one to 0, and early only picks one of the two results at the
registers' inputs (`havrik_pick`, a row of 2:1 multiplexers). Past the multiplexers it
meets no more than a few gates: the fine array's thermometer decoder, the wake count's
clear and the reference detector's arming.

`havrik_next` holds the sequencer's case statement (d from q), the filter step, the wake
count's mean, and the level, dither and code of the fine array. Its results are d, the
trim's result for WAKE, the end of a gain measurement, the level for the wake count, the
dither and the fine code. What does not depend on early (KP's code in use, KI's step, the
wake count's mean) comes out the same from both instances, and synthesis merges it.

Synthesis must keep `havrik_pick` a module of its own, and its `keep_hierarchy` attribute
does that. Flattened, yosys moves the multiplexers back through the adders and clamps
that the two results share an input with, and early passes them again. In a generic
yosys synthesis of the logic, early reached a register through 69 gate levels with the
module flattened and through 9 with it kept (yosys synth of the sources of 9925b28, and of
the same with the attribute taken out).

The next-state testbench (`tb/havrik_next_tb.sv`, in `make test`) checks the split
against a reference copy of the logic whose next state is one piece of code that reads
early (`tb/havrik_logic_reference.sv`). It loads the same random registers into both on
4000 edges with a fixed seed, compares every next-state result for either decision, and
then every register and output after the edge. Values that open the rarer branches
(timer at a window's end, I at a clamp, counts at their limits) are drawn often, so every
state is visited about 350 times. Any change to the next state must be made in the
reference copy as well, or the testbench fails.

## Registers

Every register acts on the falling edge of ref_clk. Reads are combinational from
reg_addr.

| addr | name | fields (reset value) | a write |
|---|---|---|---|
| 0 | CTRL | [4:0] n (25), [5] enable (1), [6] standby (0), [7] skip_search (0), [8] skip_trim (0) | a new n or enable rising restarts calibration. enable = 0 holds RESET. standby = 1 stops the DCO, standby = 0 wakes it |
| 1 | GEAR_HI | [7:0] kp in eighths of a fine unit (2), [15:8] ki in 1/256 ps (52) | new codes one edge later, through the KP rule |
| 2 | GEAR_LO | [7:0] kp (2), [15:8] ki (13) | as GEAR_HI |
| 3 | SEARCH | [4:0] w, window in reference cycles (16) | used by the next trial |
| 4 | LOCK | [4:0] lock_sum (12), [9:5] lol_sum (31), [14:10] run_limit (16) | used from the next decision |
| 5 | WAKE | [3:0] m (0), [4] pol (1) | used by the next wake, first count N + 1 - m. The wake trim writes it too, and a port write on the same edge wins |
| 6 | STATUS | [3:0] state, [4] lock, [5] lol, [6] cal_fail, [7] high gear, [12:8] band, [13] ref_lost | read only. ref_lost is read straight from the tcr domain, so it shows while the reference is stopped |
| 7 | COUNT | [5:0] tcr count of the last search window (0) | read only |
| 8 | CAL | [4:0] band (16), [11:5] integer part of I (64), [15:12] first four fraction bits of I (0) | sets the codes used with skip_search. Reads return the current band and I |
| 9 | SCALE_A | [7:0] group 0 (0), [15:8] group 1 (0) | period step of one fine unit in 2 fs, band group = band[4:3]. 0 takes the measured step |
| 10 | SCALE_B | [7:0] group 2 (0), [15:8] group 3 (0) | as SCALE_A |
| 11 | MEASURED | [7:0] measured SCALE (40) | read only |
| 12 | STEPS | [6:0] band step up in fine units (76), [14:8] band step down (76) | read only, measured at each hop |

The gain reset values keep both gears under 25 MHz at every N and corner at the corner's
own detector noise, with the loop run from the cold start's code and near either end of the
fine array (`make bandwidth-margin MARGIN_NOISE=own`, README): KP 2/8 of a fine unit in both
gears, KI 0.203 ps in high gear and 0.051 ps in low gear. At ff's lower noise the tt and ss
characterisations read up to 25.99 and 35.87 MHz in high gear and ss 33.79 MHz in low gear
(fa7e1d2), which stands in `signoff/pending`. The lock reset values are
lock_sum 12, lol_sum 31 and run_limit 16. In the relock runs (106 wakes at each N, each
followed by two locked windows) the longest run in a locked window was 18 to 22 and the
largest |sum| 16 to 20 at tt, and a slow swing of the low gear right after the gain
measurement made runs of 30 equal decisions, so lol_sum sits at the top of its field and
only a whole window of one sign is a loss of lock. A run limit of 12 failed the first
window after some wakes for no fault of the loop, which cost a whole extra window (304 ns at
N = 26), so it is 16.

## Co-simulation wrapper

`havrik_cosim` holds the logic and a sequencer standing for the register master. Its
inputs are, most significant first, scale[7:0], wake_m[3:0], preset_pol,
preset_fine[6:0], preset_band[4:0], n_div[4:0], tcr, early, rst_n and ref_clk, in two
19-bit slices. Its outputs are the filter state (below), then lock, run_req, s1, s0,
p3..p0, pol, band4..band0, prop2..prop0 and fine126..fine0, in slices of 26, 26, 25, 20
and 4 x 31 bits. Every slice is over 16 bits so that Verilator gives them one C type and
keeps their order.

The filter state goes out so that the loop bench can start the model from the
transistors' own state. It is read from the logic's registers through the hierarchy, and
no register of the chip carries it.

| field | bits | what it is |
|---|---|---|
| integral | 15 | I, 7 integer and 8 fraction bits |
| dither | 8 | the delta-sigma accumulator |
| kp_applied | 3 | the proportional code in use |
| state | 4 | sequencer state (5 and 6 are the two gears) |
| boost, boost_count, slew_shift | 2, 6, 3 | wake boost stage, its cycle count and the slew's halvings |
| acquire | 1 | acquisition after a noisy window |
| have_decision, last_decision | 1, 1 | the previous decision |
| window_on, window_count, window_sum, run_length, run_fail, retry_left | 1, 5, 7, 6, 1, 1 | the lock window (window_sum signed) |
| clamp_count | 6 | updates at a clamp |
| window_gap | 6 | synchronised tcr count less the window's starting count |

After rst_n rises the sequencer writes SCALE_A, SCALE_B, WAKE, CAL and CTRL (standby = 1,
both skips) on falling edges 1 to 5. The last write that moves N x SCALE lands on edge 4,
and the gains for it take up to 33 edges more, so the sequencer releases standby
(CTRL with standby = 0) on edge 41 and run_req rises on falling edge 43 (localparam
WAKE_FALL). The logic would hold the wake for its gains anyway, but a fixed edge lets the
loop bench place its reference. scale goes to both SCALE registers as an override, because a
run that starts from presets skips the calibration that measures it. The loop bench gives
it the SCALE that the logic measured in the model's own cold start at that corner. wake_m goes to WAKE unchanged, so the first count after the wake is
N + 1 - wake_m.

## Layout flow

The logic goes through the kit's stock OpenROAD flow (ORFS, platform asap7) with
`flow/run`, which runs `make -f $FLOW_HOME/Makefile DESIGN_CONFIG=flow/config.mk
WORK_HOME=build/flow` from the project's root on NUM_CORES cores (default: all of them).
WORK_HOME in the environment moves the run folder. The flow reads every `rtl/*.sv` but the
co-simulation wrapper, and so does the loop bench's synthesis.
Arguments after `flow/run` go to make, so `flow/run synth` stops after synthesis and
`flow/run clean_all` removes its results. The flow reads the RTL with yosys-slang and
synthesises it against the slow Liberty (CORNER = WC). Placement, the clock tree and
routing repair timing at the slow and the fast corner together (CORNERS = slow fast).
The flow's own repair after the clock tree is switched off, and `flow/post_cts.tcl` runs it
instead with the SDC read again and clocks propagated. Each repair aims 50 ps past zero
setup slack and 20 ps past zero hold slack. On the logic of cf454f7 the setup margin took the
routed block's setup slack at ss from 29 ps (flow bench at 9f4a739) to 79 ps (flow bench
at cf454f7).

Two settings are there for timing. With the platform's full-adder map the filter's
adders ripple, and while early still passed them its path took about 3 ns at ss, so we
leave adders to yosys and ABC (ADDER_MAP_FILE empty). LVT cells are allowed beside RVT
(ASAP7_USE_VT = RVT LVT), so the repair can speed up what is still too slow. Since the
next state is computed for both decisions (section Next state), early passes only a
buffer tree, the multiplexers and four gates. In the flow bench on the sources of
9925b28 (`python3 benches/flow.py`, routed block) the worst setup slack at ss is 220 ps,
on the register read from the state register to reg_rdata. A timing query of the same
routed block at the slow Liberty (report_checks from early) gave 915 ps on the path from
early. The `make lvs` target of the flow fails as installed and is not used.

### Constraints

`flow/havrik_logic.sdc` is in ps and fF. Both clocks have a 4000 ps period. ref_clk is
the reference, and the logic acts on its falling edge. tcr is the divided DCO, about
250 MHz, with no phase relation to the reference. Every path has a 5 % derate, early and
late, on cells and nets.

| port | constraint | reason |
|---|---|---|
| early | input, 500 ps after the rising edge of ref_clk | the detector decides on the rising edge. Its clock-to-output is 74 ps at ss, and a decision near zero phase resolves later |
| reg_we, reg_addr, reg_wdata | input, 1000 ps after the rising edge | the host drives the register port from the rising edge |
| rst_n | max delay 2000 ps, no hold or removal check | asynchronous reset |
| band, fine, prop, pol, p, s, run_req, lock, lol, cal_fail, reg_rdata | output, settled 1000 ps before the rising edge, 1 fF | they leave on the falling edge, and the DCO, divider and host use them on the next rising edge |

The two clocks meet at four crossings. The tcr count crosses Gray-coded through two flops
(gray_meta, gray_sync), and ref_lost crosses through two more (lost_meta, lost_sync) and
also reaches lock, lol and STATUS without a flop. The reference's toggle enters the tcr
domain through toggle_sync, and watch and run_req clear tcr flops asynchronously. Each
direction has a max delay of half a period (2000 ps, clock latency left out) and no hold
check. For the Gray count that keeps the skew between bits well under one tcr period, so
a read is never off by more than one count.

### Flow bench

`benches/flow.py` (bench flow) runs the whole flow afresh in its own run folder, `flow/`
under signoff's run folder or `build/flow` outside signoff, and reuses nothing from an
earlier run. Each corner is then timed in its own OpenROAD session, as signoff would, with
that corner's Liberty alone, the routed design and the flow's extracted SPEF. The activity
run and the typical session run once.
A failed step, a missing report or a line that can't be read stops the bench with an
error.

| figure | how it is measured |
|---|---|
| route_violations | the detailed router's last violation count |
| period_ns | ref_clk's period as the timing session reads it |
| derate_pct | the least of the late and early derates at both corners. Each is the longest cell arc of the worst path, reported with the SDC's derate and again over the same pins with the derate removed |
| setup_slack_CORNER_ns, hold_slack_CORNER_ns | the least slack over every endpoint at the slow and the fast corner |
| area_um2 | standard cells of the routed block, fill and tap cells left out |
| power_mw | total power at the typical Liberty (TT, 0.7 V) with the routed parasitics, clocks at 250 MHz |
| activity_registers, activity_inputs | the switching activity that the power uses, in toggles a bit and reference cycle |

The activity comes from the logic in lock. `tb/logic_activity.sv` runs the model at the
typical characterisation (tests/cases/params_tt.txt) at N = 25, waits for lock and 64 more
cycles, and then counts over 2048 reference cycles how many bits of the logic's registers
and of its inputs (clocks left out) changed from one falling edge to the next. Every
register that the RTL assigns must be in its list, which a test checks. In lock about one
register bit in 27 toggles each cycle, and of the inputs only early moves, in 45 % of the
cycles. OpenSTA takes the register figure on every
register output and the input figure on every input, and propagates them through the
logic.

### Power before place and route

The power row adds the logic's power to the loop's analog power, and the loop bench takes
the logic's part itself at tt, from no other bench's run. It synthesises the logic with
yosys (read_slang) as the flow does: the slow Liberty of RVT and LVT cells with the
platform's dont-use list, the same tie cells, and `check -assert -mapped` on the result.
OpenSTA then reports the power of that netlist at the typical Liberty, with the activity of
its own run of `tb/logic_activity.sv`. The netlist has ideal clocks, no clock tree, no
repair buffers and no wires, so the figure is printed as power_logic_mw and called
pre-route. The flow bench's power_mw is the routed figure. A test puts 10 fF more on a net
of a small netlist and checks that the power rises by its switching power, 0.5 C V^2 times
the activity a second, within 2 %, for a net behind an input and one behind a register.

These are the figures of the flow bench at commit f24fd7b, whose flow run took 17 minutes
on 4 cores, most of it in routing. The CI run of c427518 gave the same figures from the
same sources, on one thread in 40 minutes:

| figure | value | limit |
|---|---|---|
| routing violations | 0 | 0 |
| clock period | 4.000 ns | at most 4.0 ns |
| derate | 5.000 % | at least 5 % |
| setup slack, slow / fast | 0.033 / 0.685 ns | at least 0 |
| hold slack, slow / fast | 0.060 / 0.027 ns | at least 0 |
| standard-cell area | 1380 um2 | |
| power in lock at typical | 1.01 mW | |
| register and input activity | 0.0373, 0.0197 toggles a cycle | |

The worst setup path at ss runs from early through 42 cells to fine[112]. The worst hold
paths at both corners are the Gray count's second synchroniser stage (gray_meta to
gray_sync).

## Results in the model

These come from `model/runs.py` on tests/cases/params_tt.txt (the transistor
characterisation at typical with its 1.04 ps rms at the detector and its plate sag, the
model and logic of commit fa7e1d2, three jobs), with every register at reset but N, so the
gain is the logic's own measurement. Each row is the worst over N = 20..26 (the drift rows
over N = 20 and 26). The bandwidths are read with a reference tone of 0.52 ps, half the
detector noise, from the mean transfer of four seeds.

| row | figure | limit |
|---|---|---|
| cold start | 2.99 us (N = 20) | 3 us (stretch 1.5 us) |
| relock, 106 wakes per N, residual over +/-T_dco/2, the die up to 2 C off and a plate sag | 328 ns (N = 25, the wake from code 10), the other end wakes within 244 ns and every other wake within 220 ns | 250 ns |
| bandwidth, high gear held | 20.99 MHz (N = 26) | 25 MHz |
| bandwidth, low gear held | 14.93 MHz (N = 24) | 25 MHz |
| assertion failures, the ramp's included | 0 | 0 |
| band hops in the temperature ramp, largest error within 64 cycles of one | 8, 105 ps | |
| supply step and 1 MHz ripple held within 7.5 ps | 0.051 mV, 0.121 mV | |

## Drift in the model

A die's temperature and supply move while the loop runs, and the model's DCO follows both.
The plant takes the die temperature T and the supply's offset dV from the corner's vdd as
two inputs, and moves the frequency of the present codes by

f = f_codes x (1 + tempco x (T - temp_c)) + pushing x dV

where temp_c, tempco_ppm_per_c and pushing_mhz_per_mv come from the characterisation file,
measured at the running code. T starts at temp_c and dV at 0. The logic bench's
period_scale still scales the period on top of this.

Three runs of `model/runs.py` drive these inputs after a cold start and lock:

| run | model mode | drive | figures |
|---|---|---|---|
| temperature ramp | `ramp` | temp_c to 105 C, to -20 C and back to temp_c at 0.5 C/us, then 64 more cycles | ramp_hops, ramp_hop_error_ps, ramp_error_ps, ramp_unlocked_cycles |
| supply step | `supply_step` | dV steps to X and is followed for 1000 cycles, then back to 0 for 1000 more | supply_step_mv |
| supply ripple | `ripple` | dV = A sin(2 pi 1 MHz t), moved at every falling edge, for 2000 cycles | supply_ripple_mv |

Every corner's ramp covers 250 C, so a ramp at 0.5 C/us is 125,000 reference cycles. That
rate is hundreds of times faster than a die heats or cools, and still slow enough that
lock holds between hops. With a tempco near -1200 ppm/C at N = 25, one degree moves the DCO
by about two fine units near code 0 and four near code 127, where the bowed array's units
are smaller, and I must follow at up to 0.5 LSB a cycle. At 1 C/us the decisions in low
gear leaned past lol_sum near code 127, and the loop dropped lock for 15 % of the ramp while
its phase error stayed within 5 ps.

The ramp counts a band hop for every change of the band code, and records the largest
|phase error| within 64 cycles after a hop and over the whole ramp, and the cycles without
lock. A cycle without an fb edge counts as 2000 ps (half a reference period), the most the
detector's window can hold. Run must stay high through the whole ramp. Each fall of run is
a failure of the invariant kind drift (`assert_drift`), so it is part of `assert_failures`
and of the invariants row. In `make model-runs` on the characterisation files of tests/cases
(commit e69c940), run never fell, the ramp made 8 hops at tt and 4 at ss, the largest error
within 64 cycles of a hop was 88 ps at tt and 176 ps at ss, and lock was lost for about 130
cycles at each hop, 1115 and 953 of 125,000 cycles in all.

The supply figures are the largest X and A for which every phase error after the drive
stays below the 7.5 ps lock bound. The model judges each run (`supply_held`), and a
bisection over 0 to 1 mV takes exactly 8 runs, which resolves 1/256 mV. Every run of one
search is a cold start with the same seed, so the runs differ only in the level. The
figure is the smallest over N. These are the limits the supply must meet: a step larger
than supply_step_mv or a 1 MHz ripple larger than supply_ripple_mv takes the phase out of
lock.

A ramp costs about 70 s of CPU and a step or ripple run about 1.3 s, so the drift runs of
one N take about a minute and a half. We run them at N = 20 and 26 only, the ends of the
range, which keeps a corner's model part near 8 min of CPU. A first set of runs at N = 20, 23 and 26
put every drift figure of N = 23 between those of the ends.

## Rules from the design reviews

- A band step needs I at a clamp (or a fine search that ends at either end). A noisy
  window with I away from the clamps only flags loss of lock (S1).
- Once the loop tracks, only a restart, a new N, enable low or standby stops the DCO. A
  band step in tracking is a hop with the DCO running, and CAL_FAIL in tracking needs I at
  a clamp in band 0 or 31.
- lock never outlasts the reference by more than seven tcr edges, and a returning
  reference restarts the loop once (R21).
- No register holds a figure that only a simulation knows. The gain is measured by the
  logic, and the SCALE registers are overrides whose reset value means measured.
- The wake trim keeps the residual within a quarter of a DCO period (S2).
- The run limit and window are set from at least 100 relock runs with noise at each N,
  and the relock row reports the slowest of them (S3). The model's relock runs make 101
  wakes per N at the timing noise at the detector of their characterisation file.
- A wake takes up a frequency error by counting the load it applies, and the relock sweep
  moves the die up to 2 C and adds a plate sag at each wake (R22).
- Both gears stay under 25 MHz at every N and corner, read with a tone of half the
  detector noise, with I at the cold start's code and near either end of the fine array
  (R26, R36, `make bandwidth-margin`). This holds at each corner's own noise; at the lowest
  noise of the three it is not met at tt and ss (pending).
