#!/usr/bin/env python3
"""Closed loop on transistors with the logic in co-simulation: wake, lock, jitter, power."""

import csv
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
COSIM = ROOT / "build" / "logic" / "havrik_cosim.so"
TOP = ROOT / "cells" / "havrik.spice"

F_REF = 250e6
T_REF = 1 / F_REF
N_DIV = 25
REF_DELAY = 0.5e-9          # first reference rising edge
RESET_START = 0.1e-9
RESET_RELEASE = 3.0e-9       # after the first reference falling edge, which loads the presets
REF_OFFSET = 20e-12         # reference later than the wake timing that m and pol were set for
LOCK_CYCLES = 20
PRESET_BAND_DEFAULT = 7

FINE = [f"fine{k}" for k in range(127)]
BAND = [f"band{k}" for k in range(5)]
PROP = [f"prop{k}" for k in range(3)]
FAILURE = re.compile(r"(?im)^\s*(error\b|fatal\b)|simulation\(s\) aborted|timestep too small|"
                     r"no such command|unable to open|undefined parameter|too (few|many) parameters")


class BenchError(Exception):
    pass


def environment():
    wanted = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_CORNER")
    missing = [name for name in wanted if name not in os.environ]
    if missing:
        raise BenchError(f"run through 'signoff sim signoff/havrik.toml loop' ({', '.join(missing)} unset)")
    if not COSIM.is_file():
        raise BenchError(f"{COSIM} is missing: run 'make cosim' first")
    return {name: os.environ[name] for name in wanted}


def ngspice(folder, name, text):
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True)
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    if done.returncode != 0 or FAILURE.search(log):
        line = FAILURE.search(log)
        raise BenchError(f"ngspice failed on {name}: {line.group(0) if line else 'exit ' + str(done.returncode)}; see {folder / name}.log")
    return log


# DCO presets

def dco_deck(env, band, fine, length, pol=0):
    vdd = float(env["SIGNOFF_VDD"])
    codes = [band >> bit & 1 for bit in range(5)] + [1 if k < fine else 0 for k in range(127)] + [0, 0, 0]
    sources = "\n".join(f"v{name} {name} 0 {vdd if level else 0}" for name, level in zip(BAND + FINE + PROP, codes))
    return f"""* dco preset point band {band} fine {fine}
.include {env['SIGNOFF_HEADER']}
.include {env['SIGNOFF_NETLIST']}
vsupply vdda 0 {vdd}
ven en 0 pulse(0 {vdd} 50p 15p 15p 1 2)
vpol pol 0 {vdd if pol else 0}
{sources}
xdco en pol {' '.join(BAND)}
+ {' '.join(FINE)}
+ {' '.join(PROP)} dco_out vdda 0 dco
xprescaler dco_out 0 en pre vdda 0 prescaler
xoutbuf dco_out clk_out vdda 0 outbuf
cload clk_out 0 30f
* The prescaler's run follows en, as in the loop, so it is parked while the ring is
* stopped. rshunt: 1 Gohm a node outweighs the off leakage of its dynamic nodes.
.option method=trap rshunt=1e9
.tran 1p {length:.4g} 0 2p
.control
set wr_singlescale
set wr_vecnames
run
wrdata dco.txt v(dco_out)
.endc
.end
"""


def dco_frequency(env, folder, band, fine, length=2.5e-9):
    ngspice(folder, "dco", dco_deck(env, band, fine, length))
    wave = measure.read_wrdata(folder / "dco.txt", ["v(dco_out)"])
    return measure.frequency(wave["time"], wave["v(dco_out)"], float(env["SIGNOFF_VDD"]) / 2, skip_s=0.8e-9)


def dco_start(env, folder, band, fine, pol):
    """First rising edge of the oscillator's output after en rises, for this clamp polarity."""
    ngspice(folder, "dco", dco_deck(env, band, fine, 0.8e-9, pol))
    wave = measure.read_wrdata(folder / "dco.txt", ["v(dco_out)"])
    edges = measure.crossings(wave["time"], wave["v(dco_out)"], float(env["SIGNOFF_VDD"]) / 2, "rise")
    edges = edges[edges > 50e-12]
    if not len(edges):
        raise BenchError(f"the oscillator did not start with pol = {pol}")
    return edges[0]


def band_fine(env, folder, band, target):
    """(fine code, f at fine 0, f at fine 127) for the target in this band, the period taken as linear in the code."""
    fast, slow = dco_frequency(env, folder, band, 0), dco_frequency(env, folder, band, 127)
    return 127 * (1 / target - 1 / fast) / (1 / slow - 1 / fast), fast, slow


def find_codes(env, folder, target):
    """The first band, searched from LOOP_BAND, that holds the target, and the fine code there."""
    band = int(os.environ.get("LOOP_BAND", PRESET_BAND_DEFAULT))
    for _ in range(32):
        fine, fast, slow = band_fine(env, folder, band, target)
        if 0 <= fine <= 127:
            break
        band += -1 if fine < 0 else 1
        if not 0 <= band <= 31:
            raise BenchError(f"no band reaches {target / 1e9:.3f} GHz")
    else:
        raise BenchError(f"the band search for {target / 1e9:.3f} GHz did not settle")

    middle = dco_frequency(env, folder, band, int(round(fine)))
    step = (1 / slow - 1 / fast) / 127
    fine = int(np.clip(round(round(fine) + (1 / target - 1 / middle) / step), 0, 127))
    return band, fine, fast, slow


# whole loop

def wake_edge():
    """R0: the reference rise after the second falling edge that follows reset."""
    first_fall = int(np.ceil((RESET_RELEASE - REF_DELAY - T_REF / 2) / T_REF))
    return REF_DELAY + (first_fall + 2) * T_REF


def reference_source(vdd, length, ref_shift, rise=20e-12):
    """The reference as a PWL, with every edge after R0 moved by ref_shift.

    Moving the whole reference would move the wake with it, so the offset is a phase
    step of the reference just after the wake edge.
    """
    points, level, time = [(0.0, 0.0)], 0.0, REF_DELAY
    while time < length:
        shift = ref_shift if time > wake_edge() + T_REF / 4 else 0.0
        points += [(time + shift, level), (time + shift + rise, vdd - level)]
        level, time = vdd - level, time + T_REF / 2
    words = [f"{t:.6g} {v:.4g}" for t, v in points]
    lines = [" ".join(words[k:k + 6]) for k in range(0, len(words), 6)]
    return "vref ref_source 0 pwl(" + "\n+ ".join(lines) + ")"


def loop_deck(env, band, fine, pol, wake_m, ref_shift, length, save_codes):
    vdd = float(env["SIGNOFF_VDD"])
    din = (["lo" if (wake_m >> bit & 1) == 0 else "hi" for bit in range(3, -1, -1)]
           + ["hi" if pol else "lo"]
           + ["hi" if fine >> bit & 1 else "lo" for bit in range(6, -1, -1)]
           + ["hi" if band >> bit & 1 else "lo" for bit in range(4, -1, -1)]
           + ["hi" if N_DIV >> bit & 1 else "lo" for bit in range(4, -1, -1)]
           + ["d_tcr", "d_early", "d_rst_n", "d_ref_clk"])
    outputs = ["run_req", "s1", "s0", "p3", "p2", "p1", "p0", "pol", *reversed(BAND), *reversed(PROP), *reversed(FINE)]
    digital = [f"d_{name}" for name in outputs]
    saved = "v(ref_clk) v(fb) v(clk_out) v(early) v(run) i(vsupply) " + " ".join(f"v({name})" for name in PROP)
    if save_codes:
        saved += " " + " ".join(f"v({name})" for name in FINE)
    fine_sum = " + ".join(f"v({name})" for name in FINE)
    return f"""* havrik closed loop, N = {N_DIV}
.include {env['SIGNOFF_HEADER']}
.include {env['SIGNOFF_NETLIST']}
.include {TOP}
vsupply vdda 0 {vdd}

* reference through its source impedance
{reference_source(vdd, length, ref_shift)}
rref ref_source ref_in {{500*rfac}}
cpin ref_in 0 {{20f*cfac}}
vreset reset 0 pwl(0 {vdd} {RESET_START:.4g} {vdd} {RESET_START + 20e-12:.4g} 0 {RESET_RELEASE:.4g} 0 {RESET_RELEASE + 20e-12:.4g} {vdd})

* the IP
xtop ref_in clk_out ref_clk fb early tcr run
+ {' '.join(BAND)}
+ {' '.join(FINE)}
+ {' '.join(PROP)} pol p0 p1 p2 p3 s0 s1 run_req vdda 0 havrik
cserializer clk_out 0 30f

* logic in co-simulation
ainputs [ref_clk reset early tcr] [d_ref_clk d_rst_n d_early d_tcr] input_bridge
.model input_bridge adc_bridge in_low={vdd / 2} in_high={vdd / 2} rise_delay=1p fall_delay=1p
atie_hi hi tie_hi
.model tie_hi d_pullup
atie_lo lo tie_lo
.model tie_lo d_pulldown
alogic [{' '.join(din)}]
+ [{' '.join(digital)}] logic
.model logic d_cosim simulation="{COSIM}" delay=1p
adrivers [{' '.join(digital)}]
+ [{' '.join(outputs)}] code_drivers
.model code_drivers dac_bridge out_low=0 out_high={vdd} out_undef=0 t_rise=15p t_fall=15p

* rshunt: 10 Gohm from every node to ground. Without it a node of the detector floats
* at the first reference edge after the uic start and the step collapses.
.option method=trap rshunt=1e10
.save {saved}
* uic: the dynamic nodes of the divider leave the operating point without a solution,
* so the run starts from zero and settles for several ns before the wake.
.tran 1p {length:.6g} 0 3p uic
.control
set wr_singlescale
set wr_vecnames
run
{"let finecode = (" + fine_sum + ") / " + str(vdd) if save_codes else ""}
let propcode = (v(prop0) / 2 + v(prop1) + 2 * v(prop2)) / {vdd}
wrdata loop.txt v(ref_clk) v(fb) v(clk_out) v(early) v(run) i(vsupply) propcode {"finecode" if save_codes else ""}
.endc
.end
"""


def reference_edges(wave, vdd):
    return measure.crossings(wave["time"], wave["v(ref_clk)"], vdd / 2, "rise")


def first_wake(env, folder, band, fine):
    """(fb's first edge against R1, DCO period) from one wake with m = 0 and pol = 0.

    The period is measured in the loop deck itself, with its loads and time step, between
    the wake and R1, where the codes are still the presets.
    """
    length = wake_edge() + 1.25 * T_REF
    ngspice(folder, "wake", loop_deck(env, band, fine, 0, 0, 0.0, length, False))
    wave = measure.read_wrdata(folder / "loop.txt", ["v(ref_clk)", "v(fb)", "v(run)", "v(clk_out)"])
    vdd = float(env["SIGNOFF_VDD"])
    run = wake(wave, vdd)
    edges = reference_edges(wave, vdd)
    after = edges[edges > run + T_REF / 2]
    fb = measure.crossings(wave["time"], wave["v(fb)"], vdd / 2, "rise")
    if not len(after) or not len(fb):
        raise BenchError("no feedback edge after the wake")
    running = (wave["time"] > run + 0.6e-9) & (wave["time"] < after[0] - 0.1e-9)
    period = 1 / measure.frequency(wave["time"][running], wave["v(clk_out)"][running], vdd / 2)
    return measure.phase_errors(after[:1], fb, T_REF)[0], period


def wake(wave, vdd):
    """The rising edge of run after reset; the flop may start high in the first picoseconds."""
    run = measure.crossings(wave["time"], wave["v(run)"], vdd / 2, "rise")
    run = run[run > RESET_RELEASE]
    if len(run) != 1:
        raise BenchError(f"run rose {len(run)} times after reset")
    return run[0]


def main():
    env = environment()
    folder = Path(env["SIGNOFF_DIR"])
    vdd = float(env["SIGNOFF_VDD"])
    target = N_DIV * F_REF

    band, fine, fast, slow = find_codes(env, folder, target)
    step = (1 / slow - 1 / fast) / 127

    # presets corrected by the period seen in the loop deck, then the wake timing
    residual, period = first_wake(env, folder, band, fine)
    moved = int(np.clip(round(fine - (period - 1 / target) / step), 0, 127)) - fine
    fine += moved
    period += moved * step
    residual += N_DIV * moved * step
    half_cycle = dco_start(env, folder, band, fine, 1) - dco_start(env, folder, band, fine, 0)
    choices = [(abs(residual + pol * half_cycle - m * period), m, pol, residual + pol * half_cycle - m * period)
               for pol in (0, 1) for m in range(0, 16)]
    _, wake_m, pol, left = min(choices)

    length = float(os.environ.get("LOOP_NS", 220)) * 1e-9
    ngspice(folder, "loop", loop_deck(env, band, fine, pol, wake_m, REF_OFFSET, length, True))
    wave = measure.read_wrdata(folder / "loop.txt", ["v(ref_clk)", "v(fb)", "v(clk_out)", "v(run)", "i(vsupply)",
                                                     "propcode", "finecode"])
    time = wave["time"]
    run = wake(wave, vdd)
    edges = reference_edges(wave, vdd)
    edges = edges[(edges > run + T_REF / 2) & (edges < time[-1] - T_REF / 4)]
    feedback = measure.crossings(time, wave["v(fb)"], vdd / 2, "rise")
    errors = measure.phase_errors(edges, feedback, T_REF)
    locked, largest, drift = measure.lock_test(errors, LOCK_CYCLES)

    start, stop = edges[-LOCK_CYCLES], edges[-1]
    output = measure.crossings(time, wave["v(clk_out)"], vdd / 2, "rise")
    output = output[(output >= start) & (output <= stop)]
    window = (time >= start) & (time <= stop)
    power = -vdd * np.trapezoid(wave["i(vsupply)"][window], time[window]) / (stop - start)

    # per-cycle record: codes sampled a quarter period after each falling edge
    with open(folder / "lock_transient.csv", "w", newline="") as stream:
        table = csv.writer(stream)
        table.writerow(["cycle", "time_ns", "phase_error_ps", "fine_code", "prop_code"])
        for cycle, (edge, error) in enumerate(zip(edges, errors), 1):
            sample = edge + 0.75 * T_REF
            table.writerow([cycle, f"{edge * 1e9:.4f}", f"{error * 1e12:.3f}",
                            f"{np.interp(sample, time, wave['finecode']):.2f}",
                            f"{np.interp(sample, time, wave['propcode']):.2f}"])

    print(f"preset_band = {band}")
    print(f"preset_fine = {fine}")
    print(f"band_fast_ghz = {fast / 1e9:.4f}")
    print(f"band_slow_ghz = {slow / 1e9:.4f}")
    print(f"wake_m = {wake_m}")
    print(f"wake_pol = {pol}")
    print(f"wake_residual_ps = {left * 1e12:.2f}")
    print(f"fine_moved = {moved}")
    print(f"pol_shift_ps = {half_cycle * 1e12:.2f}")
    print(f"first_error_ps = {errors[0] * 1e12:.2f}")
    print(f"cycles = {len(errors)}")
    inside = np.abs(errors) <= 7.5e-12
    settled = next((k for k in range(len(errors)) if inside[k:].all()), len(errors))
    print(f"settled_cycle = {settled + 1}")
    print(f"lock_error_max_ps = {largest * 1e12:.3f}")
    print(f"lock_drift_ps = {drift * 1e12:.4f}")
    print(f"locked = {int(locked)}")
    print(f"power_analog_mw = {power * 1e3:.4f}")

    # time interval error is defined in lock only: an unlocked clock slips whole cycles
    try:
        jitter = measure.tie_peak_to_peak(output, T_REF / N_DIV)
    except measure.WaveError as error:
        if locked:
            raise
        print(f"loop bench: no jitter figure, the loop is not locked ({error})", file=sys.stderr)
        return
    print(f"dj_pp_ps = {jitter * 1e12:.3f}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, measure.WaveError) as error:
        print(f"loop bench: {error}", file=sys.stderr)
        sys.exit(1)
