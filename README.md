# Havrik

Havrik is clock IP for a SerDes transmitter on ASAP7: a bang-bang digital PLL that
makes the 5.0 to 6.5 GHz serializer clock from a 250 MHz reference, with N from 20 to
26. The analog blocks are hand-written SPICE subcircuits at transistor level. The loop
logic is synthesisable SystemVerilog, co-simulated with the transistors through
Verilator and ngspice's d_cosim. The design is pre-layout, on the predictive 0.7 V
FinFET models of the kit.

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
            [dco]--dco_out--+--->[prescaler]--pre-->[counters]<--P, S----+
              ^             |        ^ mc, run-----+
   band, fine, prop, pol    +--->[outbuf]---> clk_out (30 fF serializer load)
```

| block | file | what it is |
|---|---|---|
| refbuf | `cells/refbuf.spice` | two inverters that square the reference edge |
| dco | `cells/dco.spice` | three-stage inverter ring, 5-bit band bank, 127-unit fine array, three proportional loads, stop clamp set by pol |
| prescaler | `cells/prescaler.spice` | E-TSPC divide-by-3/4 with the mode gate merged into its first flip-flop, parked by run |
| counters | `cells/counters.spice` | swallow and program counters of transmission-gate flip-flops with look-ahead mode control |
| retime | `cells/retime.spice` | retimes the terminal count, makes fb, passes run_req to run on a reference rise |
| bbpd | `cells/bbpd.spice` | StrongARM sense-amplifier flip-flop with an SR latch |
| outbuf | `cells/outbuf.spice` | tapered inverter chain into the serializer load |
| top | `cells/havrik.spice` | the blocks and the wire loads between them |
| logic | `rtl/havrik_logic.sv` | sequencer, band and fine search, wake trim, PI bang-bang filter, lock detector and register port (see `doc/logic.md`) |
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

## Results

Every transistor figure below is from schematic transistors with estimated wire loads (no
layout exists on this kit). The model rows are the real-number model's, with every
parameter taken from a transistor characterisation at the same corner. Limits are the
specification's. Each figure comes from a single-bench run of this session, named in the
last column (`signoff sim signoff/havrik.toml BENCH --corner C`, or the standalone command
given); the CI run on a clean clone reruns every one of them.

| figure | tt | ss | ff | limit | run |
|---|---|---|---|---|---|
| closed loop locked at N = 25 (every edge of the last 20 within 7.5 ps, drift under 0.2 ps a cycle) | yes, 2.29 ps | yes, 2.27 ps (outside signoff) | yes, 2.09 ps | locked | loop bench, transistors |
| deterministic jitter in lock, TIE pk-pk of clk_out | 3.29 ps | 5.47 ps (outside signoff) | 3.40 ps | at most 15 ps | loop bench, transistors |
| analog supply power in lock at 6.25 GHz | 1.17 mW | 0.73 mW | 1.89 mW | 20 mW with the logic | loop bench, transistors |
| model against transistors, 20 ps reference step | not met | not met | not met | at most 20 % | loop bench (see below) |
| highest frequency, band 0 at fine 0 | 9.40 GHz | 6.99 GHz | 11.81 GHz | at least 6.5 GHz | dco bench, transistors |
| lowest frequency, band 31 at fine 127 | 2.73 GHz | 1.59 GHz | 4.60 GHz | at most 5.0 GHz | dco bench, transistors |
| least overlap of adjacent bands | 30.7 % | 27.5 % | 31.9 % | at least 25 % | dco bench, transistors |
| fine step near 6.25 GHz | 3.98 MHz | 6.67 MHz | 2.10 MHz | | dco bench, transistors |
| proportional steps (prop0, prop1, prop2), fine units | 0.11, 0.23, 0.45 | 0.15, 0.30, 0.58 | 0.13, 0.26, 0.54 | 1/8, 1/4, 1/2 | dco bench, transistors |
| divider moduli wrong at 7.2 GHz, N = 20..26 | 0 | 0 | 0 | 0 | div bench, transistors |
| the same with doubled wire loads | 0 | 0 | 0 | 0 | div bench, transistors |
| mode-control margin (wire loads x1, x2) | 358, 338 ps | 330, 295 ps | 375, 364 ps | | div bench, transistors |
| first divided edge spread after a restart, both pol, four prescaler states, 12 ns and 1 us standby | 0.44 ps | 27.7 ps (not met) | 0.44 ps | at most 10 ps | restart bench, transistors |
| wrong detector decisions, fb at -0.49..+0.49 T_ref, every N | 0 of 119 | | | 0 | bbpd bench, transistors |
| detector offset | -0.32 ps | -0.21 ps | -0.22 ps | | bbpd bench (tt), characterisation (ss, ff) |
| cold start with band search, worst over N = 20..26 | 2.14 us | 2.39 us | 2.02 us | at most 3 us (stretch 1.5) | model |
| relock from standby, slowest of 101 noisy wakes at each N | 204 ns | 200 ns | 200 ns | at most 250 ns | model |
| jitter-transfer bandwidth, high gear held, worst over N | 14.8 MHz | 16.2 MHz | 13.5 MHz | at most 25 MHz | model |
| the same, low gear held | 12.5 MHz | 13.9 MHz | 11.1 MHz | at most 25 MHz | model |
| assertion failures over cold start, relock, standby and a gear shift | 0 | 0 | 0 | 0 | model |
| logic bench, 84 closed-loop cases around the model | 0 failures | | | 0 | logic bench |
| unknown outputs after reset (Icarus) | 0 | | | 0 | logic bench |

The model figures at ss and ff come from `model/runs.py` on the characterisation files
`tests/cases/params_ss.txt` and `params_ff.txt`, the tt figures from the same on
`params_tt.txt` after the model took the fine array's bow. The ss loop lock and jitter come
from a loop run outside signoff with presets corrected by the measured period. The first
signoff run at ss took straight-line presets and ran away, and the model then ran away too
where the transistors locked, so the model's step response did not match at any corner
(955 to 9825 % of the step). The model now carries the bow measured at the preset code, and
the comparison is rerun by the loop bench in CI. The ss restart spread of 27.7 ps comes from
the DCO running fast after 1 us of standby at 105 C, because the charge on the floating
bottom plates of the switched capacitors leaks away. A PMOS across each switched capacitor
that shorts it while the DCO is stopped brought the spread to 0.13 ps in a trial copy, but
it is not in the DCO yet (see `doc/failures.md`).

The lock transients are in `doc/lock_transient.png` (tt), `doc/lock_transient_ss.png` and
`doc/lock_transient_ff.png` (loop bench, transistors, with the model's trace), and the
tuning curves in `doc/tuning_curves.png` (dco bench at tt, transistors).

## Commands

| command | what it does | run time on this machine |
|---|---|---|
| `make loop` (`CORNER=ss` or `ff`) | the main job: characterises the blocks, takes the presets from the model, runs the closed transistor loop with the logic in co-simulation, and plots `doc/lock_transient[_CORNER].png` | about 35 min at tt and ss, about 60 min at ff |
| `make test` | unit tests of the measurements, the logic testbenches, the model's lock over N = 20..26 and the short transistor tests | about 5 min |
| `make model-runs` | the model's sign-off figures from a characterisation file (`MODEL_PARAMS`, default `tests/cases/params_tt.txt`) | about 3 min with 3 jobs |
| `make signoff` | the whole sign-off, every bench at every corner side by side | about 65 min on 8 cores |

`make loop` leaves its per-cycle record in `build/loop/CORNER/`, outside the folder that
the next `signoff sim` empties. It prints a line for each phase and fails on a failed
simulation, while rows that are not met yet do not stop the plot.

## Tools

The project needs `signoff`, the sign-off command installed on the machine. Its last
line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that
everything that failed stands in `signoff/pending`, which CI prints. The other tools
are ngspice 45 with the kit's BSIM-CMG OSDI model, Verilator 5, Icarus Verilog 13 and
Python 3 with numpy, pytest and matplotlib (installed into `build/venv` by `.ci/run`).
