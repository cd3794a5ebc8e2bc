# Loop logic

The logic runs on the reference clock and acts on its falling edge, half a period
after each detector decision, so every code it drives (band, fine, prop, pol, P, S,
run_req) changes only on a reference edge. It is written in synthesisable
SystemVerilog (`rtl/`) and co-simulated in the transistor loop through Verilator and
ngspice's d_cosim, with its code lines driven through bridges with 15 ps edges.

## What is built

| part | state |
|---|---|
| wake from preset codes | built: band, I, pol and the P, S of N - m are preset in reset; run_req rises two falling edges after reset, and P, S switch to N on the first falling edge after run |
| PI bang-bang filter | built: proportional loads on when early, integral I with 7 integer and 8 fraction bits clamped to 0..127.996 |
| KP change rule | built: I moves by (KP_old - KP_new)/2 on every KP change, including the first step from 0 when the filter starts |
| gears | built: high gear for 32 updates after the filter starts, then low gear |
| dither | built: first-order delta-sigma on I's fraction, onto the thermometer's last unit |
| band and fine search, wake trim, lock and loss-of-lock, standby, registers | not built yet |

Gains are in fine units. KP is counted in half units (prop0 is half a unit, prop1 one,
prop2 two), and KI in 1/256 of a unit. The defaults are KP = 1 unit and KI = 1/4 unit in
high gear, KP = 1/2 unit and KI = 1/64 unit in low gear. At typical one fine unit moves
the phase by about 1.7 ps a reference cycle.

## Rules for the parts not built yet

These rules come from the design reviews and bind the parts when they are built.

- A band step needs I at a clamp. A window with |sum| > 20 and I away from both clamps
  flags loss of lock and returns to high gear with band and I kept, because a small
  supply step can push every decision of a window the same way without the band being
  wrong. The band saturates at 0 and 31, and a step that would leave them sets
  CAL_FAIL, which never flags lock.
- The wake trim compares the two neighbouring (m, pol) settings around the first sign
  change and keeps the one whose sign changes first, so the residual is at most a
  quarter of a DCO period. Until the first sign change after a wake the whole
  proportional load (3.5 units) is switched, then KP is restored by the KP change rule.
- The lock window starts at the first sign change after a start or wake and needs
  |sum| <= 8, no run of equal decisions longer than the run limit, and as many retimed
  divider edges as reference edges. The run limit and window are set from at least 100
  relock runs with noise at each N, and the relock row reports the slowest of them.
