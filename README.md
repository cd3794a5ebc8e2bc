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
| logic | `rtl/havrik_logic.sv` | wake sequence and PI bang-bang filter (see `doc/logic.md`) |

## Results

RESULTS_TABLE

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
