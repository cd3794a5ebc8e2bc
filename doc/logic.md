# Loop logic

The logic (`rtl/havrik_logic.sv`) runs on the reference clock and acts on its falling
edge, half a period after each detector decision, so every code it drives (band, fine,
prop, pol, P, S, run_req) changes only on a reference edge. All state that reaches an
output has an asynchronous reset, so every output is known 1 ps after rst_n falls. In
the transistor loop it is co-simulated through Verilator and ngspice's d_cosim by the
wrapper `rtl/havrik_cosim.sv`.

## Sequencer

| state | code | what happens |
|---|---|---|
| RESET | 0 | run_req low. Held for 8 edges after release (or while enable = 0), so a register master can write N, the scales and CAL first |
| START | 1 | one edge. With skip_search, band and I come from CAL and the loop wakes (skip_trim) or goes to WAKETRIM |
| BAND | 2 | 5 trials, binary search from the top bit with fine at 64 |
| FINE | 3 | 7 trials on I's integer part. I ends at the code plus one half |
| WAKETRIM | 4 | (m, pol) stepped by half DCO cycles until the first decision changes sign |
| TRACK_HI | 5 | high gear for one window of 32 decisions from the first sign change |
| TRACK_LO | 6 | low gear. Lock is judged here |
| STANDBY | 7 | run_req low, band, I and gear held |
| CAL_FAIL | 8 | run_req low, cal_fail set, until a restart |

Each search trial applies its codes with run_req low, raises run_req on the next edge and
loads the divider with N - m, so the first fb edge lines up with a reference edge. The
divider takes N on the first falling edge after run (F0). The tcr count closes on the
falling edge half a cycle after the W-th reference edge and is read two edges later,
through the Gray synchroniser. A count above W means the DCO is fast and the trial bit is
kept, below W it is cleared, and a tie is decided by the detector's sign at the W-th edge.
For example, at N = 25 and W = 16 a DCO 1 % slow but started 30 ps early counts 16 edges,
and the late decision at the 16th edge clears the bit. If every fine trial reads fast (or
every one slow), the band steps one toward that end and the fine search runs again. A step
that would leave 0..31 sets CAL_FAIL.

The wake trim runs short trials with the whole proportional load (7/8 unit) and I held.
Each trial records the first decision and the cycles until it changes sign (up to 12).
While the first decision keeps its sign, (m, pol) moves half a DCO cycle the way that
sign asks (early moves fb later). Once it flips, we keep whichever of the last two
settings changed sign sooner and write it to WAKE. At most 8 trials are run.

## Filter and lock

The filter is a PI bang-bang loop. The proportional loads are on when early, and I steps
by KI toward more load when early. I has 7 integer and 8 fraction bits, clamped to
0..127.996, and a first-order delta-sigma dithers its fraction onto the last fine unit.
Whenever the applied KP changes (gear, wake boost, register write, new band group) I moves
by (KP_old - KP_new)/2 on the same edge, so I + KP/2 is continuous.

KP and KI are given in picoseconds and turned into codes with the band group's SCALE and
N. One fine unit moves the phase by N x SCALE x 2 fs a reference cycle. The prop code is
KP in eighths of a unit, rounded and then capped so that KP x dT <= 1.57 ps. KI becomes
LSBs of I (1/256 unit), rounded. At the reset values (N = 25, SCALE = 51) the codes are
KP 4/8 and KI 63 LSB in high gear, KP 3/8 and KI 4 LSB in low gear.

High gear's limit cycle swings I by several units, more than low gear can pull in. At the
shift to low gear I therefore takes its mean over the high-gear window, plus the KP rule's
offset. This is the one edge where I + KP/2 moves by more than KI.

Lock windows run back to back from the first sign change after a start or wake. A window
of 32 decisions passes when |sum| <= lock_sum, no run of equal decisions is longer than
run_limit, and the synchronised tcr count moved by exactly 32. A passing window in low
gear sets lock. A window with |sum| > lol_sum in low gear clears lock, sets lol and
returns to high gear with band and I kept. I held at a clamp for 32 updates steps the
band one toward that clamp and reruns the fine search, or sets CAL_FAIL at band 0 or 31.
CAL_FAIL never sets lock.

A wake from standby raises run_req on the edge after standby is cleared, with (m, pol)
from WAKE. The whole proportional load is used until the first sign change, then high
gear's KP for 32 cycles, then the held gear.

## Registers

Every register acts on the falling edge of ref_clk. Reads are combinational from
reg_addr.

| addr | name | fields (reset value) | a write |
|---|---|---|---|
| 0 | CTRL | [4:0] n (25), [5] enable (1), [6] standby (0), [7] skip_search (0), [8] skip_trim (0) | a new n or enable rising restarts calibration. enable = 0 holds RESET. standby = 1 stops the DCO, standby = 0 wakes it |
| 1 | GEAR_HI | [7:0] kp in 1/16 ps (24), [15:8] ki in 1/256 ps (160) | new codes one edge later, through the KP rule |
| 2 | GEAR_LO | [7:0] kp (16), [15:8] ki (10) | as GEAR_HI |
| 3 | SEARCH | [4:0] w, window in reference cycles (16) | used by the next trial |
| 4 | LOCK | [4:0] lock_sum (8), [9:5] lol_sum (20), [14:10] run_limit (6) | used from the next decision |
| 5 | WAKE | [3:0] m (4), [4] pol (0) | used by the next wake. The wake trim writes it too, and a port write on the same edge wins |
| 6 | STATUS | [3:0] state, [4] lock, [5] lol, [6] cal_fail, [7] high gear, [12:8] band | read only |
| 7 | COUNT | [5:0] tcr count of the last search window (0) | read only |
| 8 | CAL | [4:0] band (16), [11:5] integer part of I (64) | sets the codes used with skip_search. Reads return the current band and I |
| 9 | SCALE_A | [7:0] group 0 (51), [15:8] group 1 (51) | period step of one fine unit in 2 fs, band group = band[4:3] |
| 10 | SCALE_B | [7:0] group 2 (51), [15:8] group 3 (51) | as SCALE_A |

The gain reset values follow the plan's defaults (low gear KP about 1 ps and KI about
1/64 unit at typical, high gear KI 16 times higher and KP 1.5 times). They are to be
replaced by the values the model tunes.

## Co-simulation wrapper

`havrik_cosim` holds the logic and a sequencer standing for the register master. Its
inputs are, most significant first, scale[7:0], wake_m[3:0], preset_pol,
preset_fine[6:0], preset_band[4:0], n_div[4:0], tcr, early, rst_n and ref_clk, in two
17-bit slices. Its outputs are lock, run_req, s1, s0, p3..p0, pol, band4..band0,
prop2..prop0 and fine126..fine0, in slices of 20 and 4 x 31 bits. Every slice is over 16
bits so that Verilator gives them one C type and keeps their order. After rst_n rises the
sequencer writes SCALE_A, SCALE_B, WAKE, CAL, CTRL (standby = 1, both skips) and CTRL
(standby = 0) on falling edges 1 to 6, so run_req rises on falling edge 8 (localparam
WAKE_FALL).

## Rules from the design reviews

- A band step needs I at a clamp (or a fine search that ends at either end). A noisy
  window with I away from the clamps only flags loss of lock (S1).
- The wake trim keeps the residual within a quarter of a DCO period (S2).
- The run limit and window are to be set from at least 100 relock runs with noise at each
  N, and the relock row reports the slowest of them (S3). This has not been run yet.
