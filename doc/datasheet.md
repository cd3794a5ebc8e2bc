# Havrik datasheet

Havrik is a bang-bang digital PLL for a SerDes transmitter on ASAP7. It makes the 5.0 to
6.5 GHz serializer clock from a 250 MHz reference with N from 20 to 26, from a 0.7 V supply
(5 % either way) over -20 to 105 C. It calibrates itself from reset (band search, fine
search and a measurement of its own loop gain), keeps lock through temperature and supply
drift by hopping bands with the oscillator running, and relocks from standby without a band
search. The analog blocks are schematic transistors with estimated wire loads, since
nothing analog is drawn on this kit, and the loop logic is synthesisable SystemVerilog.

## Results

Every figure is from schematic transistors unless it says model, and names the run that
made it. Limits are the specification's. The full table of sign-off figures is in the
README.

| figure | tt | ss | ff | limit | run |
|---|---|---|---|---|---|
| tuning range, band 0 fine 0 to band 31 fine 127 | 9.45 to 2.74 GHz | 7.03 to 1.60 GHz | 11.86 to 4.61 GHz | 6.5 to 5.0 GHz covered | dco bench, CI run of ac67f42 |
| least overlap of adjacent bands | 29.8 % | 26.5 % | 32.6 % | at least 25 % | dco bench, CI run of ac67f42 |
| divider, every N = 20..26 right up to | 12.0 GHz (sweep top) | 12.0 GHz (sweep top) | 12.0 GHz (sweep top) | at least 7.2 GHz | div bench, CI run of 881a4a3 |
| closed loop at N = 25, largest error over ten lock cycles | 5.14 ps | 7.47 ps | 3.03 ps | 7.5 ps | loop bench, CI run of ac67f42 |
| deterministic jitter in lock at 6.25 GHz, pk-pk | 8.51 ps | 9.34 ps | 5.36 ps | at most 15 ps | loop bench, CI run of ac67f42 |
| random jitter, 10 kHz to 100 MHz (model estimate) | 0.64 ps rms | 1.01 ps rms | 0.46 ps rms | at most 4 ps rms (stretch 3) | model bench, CI run of 881a4a3 |
| cold start from reset, worst over N (model) | 2.99 us | 2.21 us | 2.52 us | at most 3 us | `model/runs.py` on the tests/cases characterisations at fa7e1d2 |
| relock from standby, slowest of 106 noisy wakes at each N (model) | 328 ns | 432 ns | 408 ns | at most 250 ns, not met: wakes from the ends of the fine array fail at every corner (every other wake within 232 ns), and a wake 4300 ppm fast from the top end did not relock within 2 us at tt and ff | `model/runs.py` on the tests/cases characterisations at fa7e1d2 (README, relock); the 4300 ppm wakes from the same runs at df9372b, whose tt and ff figures are the same, with each file's sag raised to make the cooler wakes 4300 ppm fast |
| DCO frequency error after 100 us of standby at the corner's own temperature (plate sag, DCO faster) | 668 ppm | 1726 ppm | 66 ppm | | restart bench's long standby alone at 64bdd33, at the preset code |
| jitter-transfer bandwidth, high and low gear held, worst over N (model) | 20.99, 14.93 MHz | 20.20, 18.22 MHz | 19.80, 18.17 MHz | at most 25 MHz | `model/runs.py` on the tests/cases characterisations at fa7e1d2: reference tone of 0.52, 0.90 and 0.33 ps on 1.04, 1.79 and 0.65 ps of detector noise (half the noise), mean transfer of four seeds |
| analog supply power in lock at 6.25 GHz | 1.18 mW | 0.74 mW | 1.90 mW | | loop bench, CI run of c427518 |
| power in lock at 6.25 GHz, analog supply plus the logic before place and route | 2.03 mW (1.18 + 0.85) | | | at most 20 mW | loop bench at tt: analog part from the CI run of c427518 (transistors), logic's part from the bench's own synthesis and OpenSTA at ba9450c (synthesised netlist, no parasitics) |
| clk_out duty cycle over 20 mismatch seeds | 48.5 to 54.0 % | 48.2 to 54.8 % | 48.5 to 52.9 % | 46 to 54 % (high end not met) | duty bench, CI run of ac67f42 |
| loop logic timing at 250 MHz with a 5 % derate, worst setup and hold slack (slow Liberty under ss, fast under ff) | | 0.033, 0.060 ns | 0.685, 0.027 ns | at least 0 | flow bench, CI run of c427518, routed |
| loop logic standard-cell area, routed | 1380 um2 | | | | flow bench, CI run of c427518 |
| loop logic power in lock, typical Liberty, routed | 1.04 mW | | | | flow bench at ba9450c (`NUM_CORES=3 python3 benches/flow.py`), routed with its parasitics, activity from the model in lock |

The logic's timing, area and routed power come from its routed block (Loop logic, section
Layout flow). The power row adds to the analog supply power that the loop bench measures
at typical the logic's power before place and route, which the loop bench takes from its
own synthesis with no clock tree and no wires (0.85 mW against 1.04 mW routed).

## Supply

The ring has no supply rejection, so it must be fed from a quiet, regulated supply. The
model bench finds the largest supply step and 1 MHz ripple that keep every phase error
within the 7.5 ps lock bound (CI run of 881a4a3, model with the budget's detector noise,
smaller of N = 20 and 26):

| figure | tt | ss | ff |
|---|---|---|---|
| supply pushing at the running code (transistors) | 16.6 MHz/mV | 16.2 MHz/mV | 14.7 MHz/mV |
| largest supply step held | 0.082 mV | 0.098 mV | 0.105 mV |
| largest 1 MHz ripple amplitude held | 0.105 mV | 0.109 mV | 0.137 mV |

## Margins with doubled wire loads

No analog block is drawn on this kit, so the layout step is a rerun with every wire load
doubled (wlf = 2). The figures at wlf = 1 are from the CI run of ac67f42, whose circuits are
those of the wlf = 2 runs, and from the CI run of 881a4a3 for the divider. The wlf = 2
figures are from `make wire-x2` at 0a99fe1 (DCO, detector and loop) and the CI run of
881a4a3 (divider), transistors throughout.
The divider bench no longer sweeps its input frequency with doubled wires in CI, because
that row reads the moduli at 7.2 GHz alone (321 s of CPU at tt without the sweep, against
706 s with it at wlf = 1, `signoff sim` at 491ec6d). `python3 benches/div.py --wlf 2 --sweep`
runs the sweep.

| margin | tt, wlf 1 | tt, wlf 2 | ss, wlf 1 | ss, wlf 2 | ff, wlf 1 | ff, wlf 2 |
|---|---|---|---|---|---|---|
| divider, every N right up to | 12.0 GHz (top) | 12.0 GHz (top) | 12.0 GHz (top) | 12.0 GHz (top) | 12.0 GHz (top) | 12.0 GHz (top) |
| mode-control margin at 7.2 GHz | 358 ps | 338 ps | 330 ps | 295 ps | 375 ps | 364 ps |
| mode-control margin at 12.0 GHz | 192 ps | 172 ps | 164 ps | 129 ps | 209 ps | 198 ps |
| highest frequency, band 0 fine 0 | 9.45 GHz | 9.04 GHz | 7.03 GHz | 6.61 GHz | 11.86 GHz | 11.53 GHz |
| lowest frequency, band 31 fine 127 | 2.74 GHz | 2.73 GHz | 1.60 GHz | 1.59 GHz | 4.61 GHz | 4.60 GHz |
| least band overlap (at least 25 %) | 29.8 % | **7.2 %** | 26.5 % | **2.6 %** | 32.6 % | **10.9 %** |
| fine step near 6.25 GHz | 4.00 MHz | 2.91 MHz | 6.43 MHz | 4.53 MHz | 2.11 MHz | 1.59 MHz |
| wrong detector decisions | 0 | 0 | 0 | 0 | 0 | 0 |
| detector offset | -0.32 ps | +0.67 ps | -0.16 ps | +1.37 ps | -0.04 ps | +0.70 ps |
| loop locked, largest error over ten lock cycles | 5.14 ps | 5.30 ps | | | | |
| deterministic jitter in lock, pk-pk | 8.51 ps | 6.80 ps | | | | |

The divider passes every N at the sweep's 12.0 GHz top at every corner and wire load, above
the DCO's own highest frequency, so the figure is a lower bound. A run outside signoff with
the top raised to 16 GHz found the limit at ss with doubled wire loads between 12.0 and
12.2 GHz, set by the first tcr through the retime rather than by the mode control.

The band overlap does not survive doubled wire loads. An off fine switch leaves its
floating plate with about 0.16 fF, mostly wire, in series with the 0.33 fF unit, so the fine
step shrinks to about 0.75 of its value while the band steps move by about 4 %, and 127
units no longer span a band step. The detector's offset moves by about 1 ps because its
internal nodes are small enough that the wire load sets their edges (its clock to output
grows from 49 to 70 ps at tt). The loop at tt still locks, with the logic's measured SCALE
falling from 50 to 37 with the smaller fine step. The ss and ff loops were not rerun with
doubled wire loads.

## Crossings

Each block's shortest bench was run once at the crossings of the specification's ranges,
through `make crossings` at 31d0840 (transistors, wlf = 1). Every row is met at every
crossing and no block stopped working.

| figure | ss, -20 C, 0.665 V, passives +20 % | ff, 105 C, 0.665 V, passives -20 % | ss, 105 C, 0.665 V, passives -20 % | ff, -20 C, 0.735 V, passives +20 % | limit |
|---|---|---|---|---|---|
| lowest frequency | 1.80 GHz | 3.32 GHz | 2.19 GHz | 3.47 GHz | at most 5.0 GHz |
| highest frequency | 8.19 GHz | 8.78 GHz | 7.26 GHz | 11.60 GHz | at least 6.5 GHz |
| least band overlap | 27.0 % | 32.6 % | 30.5 % | 29.8 % | at least 25 % |
| divider moduli wrong at 7.2 GHz | 0 | 0 | 0 | 0 | 0 |
| wrong detector decisions | 0 | 0 | 0 | 0 | 0 |
| mode-control margin at 7.2 GHz | 338 ps | 364 ps | 342 ps | 370 ps | |
| detector offset | -1.57 ps | +0.15 ps | -0.90 ps | +0.47 ps | |
| DCO power at 6.25 GHz with the slicer | 0.67 mW | 0.99 mW | 0.59 mW | 1.72 mW | |

The slow and cold crossing leaves the least overlap margin (2 points) and slow devices with
fast passives the least range margin (0.76 GHz). The output duty cycle was not measured at
the crossings, because the duty bench always runs its 20 mismatch seeds. The divider was run
with the bench of that commit, at 7.2 GHz only.

## Random-jitter budget

ngspice has no periodic noise analysis and its devices are silent in transient, so the
random jitter is an estimate from device noise, made by the model bench at every corner
(`model/jitter_budget.py`, with the decks in `benches/ring_noise.py` and
`benches/edge_noise.py`). It is made of these parts:

- The ring's impulse sensitivity, from 48 charge kicks of 0.5 fC in one transient, 16 on each
  ring node at steps of 1/16 of a cycle, at the preset code near 6.25 GHz. The model's
  presets draw the budget's timing noise at the detector, so the ring is measured before the
  curve's search and not at the code where the logic's own cold start settles. At tt the
  timing noise at the detector read 1.0398 ps at the preset (band 7, fine 21, a
  characterisation outside signoff at 84e387d) against 1.0392 ps at the running code (band
  6, fine 99, CI run of c427518).
  The delay of the ring's edges a kick causes, per unit charge, is read between the edges
  before the kick and those after it.
- The ring's device noise at 32 bias points of its cycle: `.noise` with the three ring nodes
  held at their voltages of each phase, reading the current noise into each node. White
  noise gives mean(h^2 S) and flicker (mean(h sqrt(K)))^2 / f, summed over the nodes, which
  gives the ring's free-running phase noise.
- The edges that the detector compares (the reference pin behind 500 ohm and refbuf, the
  prescaler from the DCO's tap to pre, the retime flop from pre to fb, and the detector's
  input-referred noise), each from `.noise` at the bias point of its own crossing, with
  every node held, as S_i tau / (2 I^2) for each stage.
- The loop's transfer H in lock (low gear held) from the real-number model at N = 25, with
  the model's detector noise set to the budget's own timing noise at the detector (the edges
  and the ring's delay gathered over a reference cycle), from tones of half that noise,
  averaged over eight seeds. The ring's noise reaches the output through 1 - H, the edges'
  through H.

The CI run of 881a4a3 gives these estimates (model bench at each corner, schematic
transistors), against the 4 ps limit and the 3 ps stretch:

| source, rms jitter at the output from 10 kHz to 100 MHz | tt | ss | ff |
|---|---|---|---|
| ring, white device noise | 0.43 ps | 0.62 ps | 0.27 ps |
| ring, flicker | 0.01 ps | 0.01 ps | 0.00 ps |
| retime flop | 0.46 ps | 0.78 ps | 0.37 ps |
| prescaler | 0.08 ps | 0.13 ps | 0.07 ps |
| reference pin and refbuf | 0.05 ps | 0.08 ps | 0.04 ps |
| detector | 0.04 ps | 0.05 ps | 0.03 ps |
| total | 0.64 ps | 1.01 ps | 0.46 ps |
| ring's free-running phase noise at 1 MHz | -90.6 dBc/Hz | -88.4 dBc/Hz | -93.8 dBc/Hz |
| timing noise at the detector a reference cycle | 1.04 ps | 1.79 ps | 0.65 ps |

The retime flop's hold node gives most of the timing noise at the detector (1.63 ps of the
1.79 ps at ss). That node is charged through a three-device PMOS stack against its keeper
with about 5 uA at its crossing, and is the first place to gain if the budget must shrink.
The supply is not yet a source in the budget.

![Output phase noise by source at ss](phase_noise_ss.png)

Every run of the model draws this timing noise at the detector at its own corner. The
characterisation measures the ring and edge noise at the preset code and writes the figure
into its file as detector_noise_ps, so the model bench's runs, the presets of the fine
curve and of the loop bench, and `make model-runs` all take it from the file they read.
A bang-bang loop's bandwidth goes as its proportional step over that noise, so the
bandwidth is read with a reference tone of half the noise, which leaves the detector's gain
to the noise. The proportional step is counted in fine units, because the noise grows with
the fine unit from corner to corner. `make bandwidth-margin` reads every N from the cold
start's code and four units inside each end of the codes a loop in lock holds, mean transfer
of four seeds (model, tests/cases characterisations):

| gear, worst over N and place | tt | ss | ff | limit |
|---|---|---|---|---|
| high, each corner's own noise (fa7e1d2) | 20.99 MHz | 21.20 MHz | 20.56 MHz | at most 25 MHz |
| low, each corner's own noise (fa7e1d2) | 15.84 MHz | 18.22 MHz | 18.59 MHz | at most 25 MHz |
| high, ff's 0.654 ps on every file (fa7e1d2) | 25.99 MHz | 35.87 MHz | 20.56 MHz | not met at tt and ss (pending) |
| low, ff's 0.654 ps on every file (fa7e1d2) | 21.82 MHz | 33.79 MHz | 18.59 MHz | not met at ss (pending) |
