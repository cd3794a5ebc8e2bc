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

Every figure below is from schematic transistors with estimated wire loads (no layout
exists on this kit), except the model rows. The transistor figures come from one CI run
of commit c5237ff (`.ci/run` on a clean clone, `signoff run signoff/havrik.toml`), whose
bench logs give each value. Limits are the specification's.

| figure | tt | ss | ff | limit | run |
|---|---|---|---|---|---|
| closed loop locked at N = 25 (every edge of the last 20 within 7.5 ps, drift under 0.2 ps a cycle) | yes: largest error 2.05 ps, drift 0.085 ps a cycle, settled from cycle 27 | no (see below) | no (see below) | locked | loop bench |
| first phase error after the wake (20 ps reference step included) | -33.6 ps | | | | loop bench |
| deterministic jitter in lock, TIE pk-pk of clk_out over the last 20 cycles | 5.16 ps | | | at most 15 ps | loop bench |
| analog supply power in lock at 6.25 GHz | 1.17 mW | | | 20 mW with the logic | loop bench |
| highest frequency, band 0 at fine 0 | 9.39 GHz | 6.98 GHz* | 11.81 GHz | at least 6.5 GHz | dco bench |
| lowest frequency, band 31 at fine 127 | 2.73 GHz | 1.59 GHz* | 4.60 GHz | at most 5.0 GHz | dco bench |
| least overlap of adjacent bands | 30.7 % | 27.3 %* | 32.0 % | at least 25 % | dco bench |
| fine step near 6.25 GHz | 3.98 MHz | 6.70 MHz* | 2.11 MHz | | dco bench |
| DCO supply power at 6.25 GHz | 1.01 mW | 0.59 mW* | 1.71 mW | | dco bench |
| divider moduli wrong at 7.2 GHz, N = 20..26 | 0 | 0 | 0 | 0 | div bench |
| the same with doubled wire loads | 0 | 0 | 0 | 0 | div bench |
| mode-control margin before the prescaler's decision edge | 358 ps | 330 ps | 375 ps | | div bench |
| wrong detector decisions, fb at -0.49..+0.49 T_ref, every N | 0 of 119 | 0 of 119 | 0 of 119 | 0 | bbpd bench |
| detector offset | -0.32 ps | -0.15 ps | -0.04 ps | | bbpd bench |

The dco bench failed at ss in that CI run (ngspice aborted six transients at their stop
time, and the bench refused the count), so the ss figures marked * come from an earlier
`signoff sim signoff/havrik.toml dco --corner ss`, run with a 1 Gohm node shunt and
before the 2 ps step cap. The bench fix is described in `doc/failures.md`.

The loop at ss and ff does not lock yet. At ss the wake timing chosen from the
calibration run left the first phase error at +108 ps, so the 220 ns run ended with
the error still at 49 ps. At ff ngspice aborts the wake run with a collapsed step.
Both stand in `signoff/pending`, with every row and part not built yet.

The model (`model/havrik_model.sv`, real numbers around the same RTL) locks at every N
from 20 to 26 at typical with a 20 ps start error (`make model-sweep`, at most 67
reference cycles to lock with the model's default DCO gains). Its figures are the
model's, not the transistors'.

The lock transient of the CI run at tt is in `doc/lock_transient.png` (transistors), and
the tuning curves in `doc/tuning_curves.png` (dco bench at tt, transistors).


## Commands

The main job runs the closed loop on transistors at the typical corner and leaves the
lock transient in `doc/lock_transient.png`:

    make loop

The tests (unit tests of the measurements, the logic benches, the model and the short
transistor tests) are what CI runs before sign-off:

    make test

`make signoff` runs the whole sign-off, and `make model-sweep` runs the model at every N.

## Tools

The project needs `signoff`, the sign-off command installed on the machine. Its last
line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that
everything that failed stands in `signoff/pending`, which CI prints. The other tools
are ngspice 45 with the kit's BSIM-CMG OSDI model, Verilator 5, Icarus Verilog 13 and
Python 3 with numpy, pytest and matplotlib (installed into `build/venv` by `.ci/run`).
