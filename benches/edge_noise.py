#!/usr/bin/env python3
"""Random timing jitter of the edges that the detector compares, from device noise at frozen bias points."""

import argparse
import math
import os
import re
import resource
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import measure  # noqa: E402
import spice  # noqa: E402
from spice import BenchError  # noqa: E402

CELLS = ["refbuf", "dco", "prescaler", "counters", "retime", "bbpd"]
BANDS, FINE_UNITS = 5, 127
NOISE_BAND = (1e9, 1e10)
NOISE_POINTS = 5
# the flat part of a frozen-bias spectrum varies by a few percent at most
FLAT_RATIO = 1.5
STEP = 0.5e-12
# The divider deck holds 315 transistors, so it runs at 1 ps to keep within the CPU budget.
DIVIDER_STEP = 1e-12
REF_EDGE = 20e-12
# running code near 6.25 GHz, the loop's preset at each corner
PRESETS = {"tt": (7, 22), "ss": (1, 40), "ff": (18, 85)}
MODULUS = 25
# probe step of the detector's differential input
INPUT_STEP = 1e-3
ALIGN_TOLERANCE = 1e-12
# the detector has decided within this time of its clock edge, and its window ends where
# the outputs' mean has fallen this share of the way to its lowest point
DECISION_S = 100e-12
INTEGRATED = 0.9

# stages in path order: (node, edge); a node inside a block is named as ngspice flattens it
REFERENCE_STAGES = [("refpin", "rise"), ("xrefbuf.mid", "fall"), ("ref_clk", "rise")]
DIVIDER_STAGES = [("dco_out", "rise"), ("xprescaler.ckb", "fall"), ("xprescaler.ck", "rise"),
                  ("xprescaler.a", "fall"), ("pre", "rise")]
RETIME_STAGES = [("xretime.pren", "fall"), ("xretime.tcrn", "fall"),
                 ("xretime.hold", "rise"), ("xretime.holdn", "fall"), ("fb", "rise")]


# sums

def timing_sigma(density, tau, current):
    """rms crossing error (s) of a node charged by current (A) with white noise density (A^2/Hz) over tau (s).

    The noise charge gathered over the transition, sqrt(density * tau / 2) for a single-sided
    density, moves the crossing by that charge over the charging current.
    """
    for name, value in (("noise density", density), ("transition time", tau)):
        if not (math.isfinite(value) and value > 0):
            raise BenchError(f"{name} {value!r} is not a positive number")
    if not (math.isfinite(current) and current != 0):
        raise BenchError(f"charging current {current!r} is zero or not a number")
    return math.sqrt(density * tau / 2) / abs(current)


def root_sum_square(values):
    return math.sqrt(sum(value * value for value in values))


def detector_sigma(density, gain, window, swing):
    """rms timing error (s) of a sense amplifier that integrates over window (s).

    density is the differential noise current (A^2/Hz) at the input pair's drains, gain the
    pair's differential transconductance (A/V) and swing the change of the differential
    input (V) over the window that a 1 s shift of the data edge would give, its mean slew
    times the window.
    """
    for name, value in (("noise density", density), ("transconductance", gain),
                        ("integration window", window)):
        if not (math.isfinite(value) and value > 0):
            raise BenchError(f"{name} {value!r} is not a positive number")
    if not (math.isfinite(swing) and swing != 0):
        raise BenchError(f"input swing {swing!r} over the window is zero or not a number")
    return math.sqrt(density * window / 2) / (gain * abs(swing))


# waveforms

def edge_shape(time, value, vdd, edge, anchor, reach=100e-12):
    """(t_c, slew, tau) of the edge of this direction whose vdd/2 crossing is nearest anchor.

    The slew (V/s) is signed. tau is the 20-80 % transition time around that crossing.
    """
    time, value = np.asarray(time, float), np.asarray(value, float)
    found = measure.crossings(time, value, vdd / 2, edge)
    if len(found) == 0:
        raise measure.WaveError(f"no {edge} edge")
    crossing = found[np.argmin(np.abs(found - anchor))]
    if abs(crossing - anchor) > reach:
        raise measure.WaveError(f"no {edge} edge within {reach * 1e12:g} ps of {anchor * 1e9:.4f} ns")
    index = np.searchsorted(time, crossing)
    index = min(max(index, 1), len(time) - 1)
    slew = (value[index] - value[index - 1]) / (time[index] - time[index - 1])
    low, high = (0.2 * vdd, 0.8 * vdd) if edge == "rise" else (0.8 * vdd, 0.2 * vdd)
    starts = measure.crossings(time, value, low, edge)
    ends = measure.crossings(time, value, high, edge)
    starts, ends = starts[starts <= crossing], ends[ends >= crossing]
    if len(starts) == 0 or len(ends) == 0:
        raise measure.WaveError(f"the {edge} edge at {crossing * 1e9:.4f} ns does not swing 20 to 80 %")
    return float(crossing), float(slew), float(ends[0] - starts[-1])


def node_names(path):
    """Circuit nodes in a wrdata header, without device-internal nodes and branch currents."""
    try:
        with open(path) as stream:
            header = stream.readline().split()
    except OSError as error:
        raise measure.WaveError(f"{path}: {error.strerror}") from None
    if not header or header[0].lower() != "time":
        raise measure.WaveError(f"{path}: no header line starting with 'time'")
    names = [name for name in header if name.lower() != "time" and "#" not in name and name != "0"]
    if not names:
        raise measure.WaveError(f"{path}: no nodes")
    return list(dict.fromkeys(names))


def voltages_at(wave, names, when):
    return {name: float(np.interp(when, wave["time"], wave[name])) for name in names}


# ngspice output

def read_spectrum(path, band=NOISE_BAND):
    """Mean of onoise_spectrum squared over band, from a wrdata file of a noise plot."""
    try:
        with open(path) as stream:
            header = stream.readline().split()
            rows = [line.split() for line in stream if line.strip()]
    except OSError as error:
        raise measure.WaveError(f"{path}: {error.strerror}") from None
    if header[:1] != ["frequency"] or "onoise_spectrum" not in header:
        raise measure.WaveError(f"{path}: no 'frequency' and 'onoise_spectrum' columns")
    if not rows or any(len(row) != len(header) for row in rows):
        raise measure.WaveError(f"{path}: no rows, or rows of unequal length")
    try:
        data = np.array(rows, dtype=float)
    except ValueError:
        raise measure.WaveError(f"{path}: a value that is not a number") from None
    frequency, density = data[:, 0], data[:, header.index("onoise_spectrum")] ** 2
    inside = (frequency >= band[0] * 0.999) & (frequency <= band[1] * 1.001)
    if inside.sum() < 2 or not np.all(np.isfinite(density[inside])) or np.any(density[inside] <= 0):
        raise measure.WaveError(f"{path}: no positive noise between {band[0]:g} and {band[1]:g} Hz")
    spread = density[inside].max() / density[inside].min()
    if spread > FLAT_RATIO:
        raise measure.WaveError(f"{path}: the noise varies by a factor {spread:.2f} over the band, it is not white")
    return float(density[inside].mean())


# decks

def control(lines, saved, wave):
    """Transient control block that writes the saved nodes, or every vector when saved is None."""
    head = [".control", "set wr_singlescale", "set wr_vecnames"]
    if saved is not None:
        head.append("save " + " ".join(saved))
    return lines + head + ["run", "rusage all", f"wrdata {wave} " + (" ".join(saved) if saved else "all"),
                           ".endc", ".end", ""]


def simulate(env, name, circuit, sources, stop, start=0.0, step=STEP):
    """Transient of circuit and its sources; returns every circuit node's waveform from start on."""
    folder = Path(env["dir"])
    top = [f"* {name}", f".include {env['header']}", f".include {env['netlist']}", ".option method=trap"]

    # A one-step run names the circuit's nodes, so the real run saves those and no device internals.
    probe = f"{name}_nodes.txt"
    spice.run(folder, f"{name}_nodes", "\n".join(control(
        top + circuit + sources + [f".tran {STEP:g} {STEP:g} 0 {STEP:g} uic"], None, probe)))
    names = node_names(folder / probe)

    wave = f"{name}.txt"
    if (folder / wave).exists():
        (folder / wave).unlink()
    # uic: the dynamic nodes of the divider leave the operating point without a solution
    spice.run(folder, name, "\n".join(control(
        top + circuit + sources + [f".tran {step:g} {stop:.6e} {start:.6e} {step:g} uic"], names, wave)))
    found = measure.read_wrdata(folder / wave, names)
    if not spice.reached(found["time"], stop):
        raise BenchError(f"{name}: the waveform stops at {found['time'][-1] * 1e9:.4f} ns")
    return found, names


def frozen_deck(env, title, circuit, bias, outputs, probes=()):
    """DC deck with every node held at its bias, and the current into each output node sensed.

    sense reads the sum of the output currents with their signs (+1 or -1), as a voltage
    through 1 ohm. Each probe (node, step) is an extra operating point with that node
    moved by step, to read the change of sense.
    """
    lines = [f"* {title}", f".include {env['header']}", f".include {env['netlist']}",
             "* KLU breaks the noise analysis", ".option sparse", ""] + circuit + [""]
    holders = {}
    for index, (node, level) in enumerate(bias.items()):
        holders[node] = f"vhold{index}"
        lines.append(f"vhold{index} {node} 0 dc {level:.9g}")
    if not outputs or any(node not in holders for node in outputs):
        raise BenchError(f"{title}: an output node is not in the bias")
    chain = "sense"
    for index, (node, sign) in enumerate(outputs.items()):
        below = "0" if index == len(outputs) - 1 else f"sense{index}"
        lines.append(f"hsense{index} {chain} {below} {holders[node]} {sign:g}")
        chain = below
    # The noise runs first: ngspice numbers plots across analyses, so only then is it noise1.
    lines += ["vnoisein noisein 0 dc 0 ac 1", "rnoisein noisein 0 1k", "", ".control",
              f"noise v(sense) vnoisein dec {NOISE_POINTS} {NOISE_BAND[0]:g} {NOISE_BAND[1]:g}",
              "setplot noise1", "set wr_vecnames", f"wrdata {title}_noise.txt onoise_spectrum",
              "op", "print v(sense)"]
    for node, step in probes:
        lines += [f"alter {holders[node]} dc={bias[node] + step:.9g}", "op", "print v(sense)",
                  f"alter {holders[node]} dc={bias[node]:.9g}"]
    lines += ["rusage all", ".endc", ".end", ""]
    return "\n".join(lines)


def sense_values(log):
    """Every printed v(sense), in order."""
    found = re.findall(r"^v\(sense\)\s*=\s*(\S+)\s*$", log, re.IGNORECASE | re.MULTILINE)
    try:
        values = [float(value) for value in found]
    except ValueError:
        raise BenchError("a printed v(sense) is not a number") from None
    if not values or not all(math.isfinite(value) for value in values):
        raise BenchError("no printed v(sense) in the log")
    return values


def frozen_noise(env, title, circuit, bias, outputs, probes=()):
    """(white current noise density in A^2/Hz, sensed currents) at the frozen bias."""
    folder = Path(env["dir"])
    spectrum = folder / f"{title}_noise.txt"
    if spectrum.exists():
        spectrum.unlink()
    log = spice.run(folder, title, frozen_deck(env, title, circuit, bias, outputs, probes))
    currents = sense_values(log)
    if len(currents) != 1 + len(probes):
        raise BenchError(f"{title}: {len(currents)} operating points in the log, {1 + len(probes)} expected")
    return read_spectrum(spectrum), currents


def stage_jitter(env, tag, circuit, wave, names, node, edge, anchor):
    """Timing error of one stage's output edge, and a note of its figures.

    Every node is held, so only the devices on the output node itself count. The far device
    of a stack puts its noise into the held node between them, which makes a stacked
    stage's figure somewhat low.
    """
    vdd = env["vdd"]
    crossing, slew, tau = edge_shape(wave["time"], wave[node], vdd, edge, anchor)
    bias = voltages_at(wave, names, crossing)
    bias[node] = vdd / 2
    title = f"{tag}_{node.replace('.', '_')}"
    density, (current,) = frozen_noise(env, title, circuit, bias, {node: 1})
    if (current > 0) != (edge == "rise"):
        raise BenchError(f"{title}: the frozen current {current:.4g} A runs against the {edge} edge")
    # tau, the 20-80 % time, stands in for the span over which noise moves the crossing
    sigma = timing_sigma(density, tau, current)
    note = (f"{node} {edge}: S_i {density:.4g} A2/Hz, I {current * 1e6:.4g} uA, tau {tau * 1e12:.3g} ps, "
            f"slew {slew * 1e-9:.4g} V/ns, sigma {sigma * 1e15:.4g} fs")
    return crossing, sigma, note


def path(env, tag, circuit, wave, names, stages, anchor, backwards=False):
    """Stage timing errors along a path, each edge found near the one before it."""
    order = list(reversed(stages)) if backwards else stages
    sigmas, notes, times = [], [], {}
    for node, edge in order:
        crossing, sigma, note = stage_jitter(env, tag, circuit, wave, names, node, edge, anchor)
        anchor = crossing
        times[node] = crossing
        sigmas.append(sigma)
        notes.append(f"{tag}: {note}")
    return root_sum_square(sigmas), notes, times


# blocks

def pulse_pwl(steps, vdd, edge=REF_EDGE):
    """Source from (time, level) steps with linear edges, starting at the first level."""
    points = [(0.0, steps[0][1] * vdd)]
    for time, level in steps[1:]:
        points += [(time, points[-1][1]), (time + edge, level * vdd)]
    return "pwl(" + " ".join(f"{time:.6e} {value:.4g}" for time, value in points) + ")"


def reference_circuit():
    return [
        "rref refsrc refpin {500*rfac}",
        "cref refpin 0 {20f*cfac}",
        "xrefbuf refpin ref_clk vdda 0 refbuf",
        "xbbpd ref_clk fb early vdda 0 bbpd",
        "xretime pre tc ref_clk run_req fb tcr run vdda 0 retime",
        "cw_ref_clk ref_clk 0 {0.45f*wlf*cfac}",
        "cw_pre pre 0 {0.3f*wlf*cfac}",
        "cw_tc tc 0 {0.15f*wlf*cfac}",
        "cw_fb fb 0 {0.15f*wlf*cfac}",
        "cw_tcr tcr 0 {0.3f*wlf*cfac}",
        "cw_early early 0 {0.3f*wlf*cfac}",
        "cw_run run 0 {0.45f*wlf*cfac}",
        "cw_run_req run_req 0 {0.3f*wlf*cfac}",
        "rpre presrc pre {300*rfac}",
        "rtc tcsrc tc {1k*rfac}",
    ]


def reference_sources(vdd, ref_rise, pre_rise):
    # pre clocks tc low into tcr, the reference fall arms the set, then tc is taken by pre
    return [
        "vsupply vdda 0 dc {vdd}",
        f"vref refsrc 0 {pulse_pwl([(0, 1), (0.2e-9, 0), (ref_rise, 1)], vdd)}",
        f"vpre presrc 0 {pulse_pwl([(0, 0), (0.1e-9, 1), (0.3e-9, 0), (pre_rise, 1)], vdd)}",
        f"vtc tcsrc 0 {pulse_pwl([(0, 0), (0.4e-9, 1)], vdd)}",
        "vrunreq run_req 0 dc 0",
    ]


def reference_and_detector(env):
    """Reference path from the pin to ref_clk, and the detector with fb landing on ref_clk's edge."""
    vdd, ref_rise = env["vdd"], 1.0e-9
    circuit = reference_circuit()
    pre_rise = ref_rise - 40e-12
    for attempt in range(3):
        wave, names = simulate(env, "edge_reference", circuit, reference_sources(vdd, ref_rise, pre_rise),
                               ref_rise + 0.2e-9, ref_rise - 0.2e-9)
        ref_clk = edge_shape(wave["time"], wave["ref_clk"], vdd, "rise", ref_rise + 30e-12)[0]
        fb = edge_shape(wave["time"], wave["fb"], vdd, "rise", pre_rise + 60e-12)[0]
        if abs(fb - ref_clk) <= ALIGN_TOLERANCE:
            break
        pre_rise += ref_clk - fb
    else:
        raise BenchError(f"fb stays {(fb - ref_clk) * 1e12:.2f} ps from ref_clk after three runs")

    jitter, notes, times = path(env, "reference", circuit, wave, names, REFERENCE_STAGES, ref_rise + REF_EDGE / 2)
    detector, note = detector_jitter(env, circuit, wave, names, times["ref_clk"], fb)
    return jitter, detector, notes + [note]


def detector_jitter(env, circuit, wave, names, clock, data):
    """StrongARM timing noise, frozen in the middle of its integration window.

    After the clock edge both outputs fall together while the pair integrates, until the
    latch takes over and they split. The window ends where their mean has fallen 90 % of
    the way to its lowest point. At that end the pair's drains have collapsed and its
    transconductance is a few uS, which would overstate the noise many times, so the bias
    is taken halfway. There every node is held, the differential noise current into the
    pair's drains (x1, x2) is read, and the pair's transconductance refers it to the
    differential input (dd - dn), whose change over the window is what a shift of fb gives.
    """
    vdd, time = env["vdd"], wave["time"]
    middle = (wave["xbbpd.outa"] + wave["xbbpd.outb"]) / 2
    after = (time >= clock) & (time <= clock + DECISION_S)
    if time[-1] < clock + DECISION_S:
        raise measure.WaveError("the waveform ends before the detector has decided")
    if min(wave["xbbpd.outa"][after][-1], wave["xbbpd.outb"][after][-1]) > vdd / 2:
        raise measure.WaveError(f"neither detector output is low {DECISION_S * 1e12:g} ps after the clock edge")
    start = float(np.interp(clock, time, middle))
    level = start - INTEGRATED * (start - middle[after].min())
    falls = measure.crossings(time[after], middle[after], level, "fall")
    if len(falls) == 0:
        raise measure.WaveError("the detector's outputs do not fall together after the clock edge")
    window = falls[0] - clock
    frozen = clock + window / 2
    difference = wave["xbbpd.dd"] - wave["xbbpd.dn"]
    swing = float(np.interp(falls[0], time, difference) - np.interp(clock, time, difference))
    bias = voltages_at(wave, names, frozen)
    density, currents = frozen_noise(
        env, "detector_frozen", circuit, bias, {"xbbpd.x1": 1, "xbbpd.x2": -1},
        [("xbbpd.dd", INPUT_STEP / 2), ("xbbpd.dn", -INPUT_STEP / 2)])
    gain = abs((currents[1] - currents[0]) + (currents[2] - currents[0])) / INPUT_STEP
    sigma = detector_sigma(density, gain, window, swing)
    referred = math.sqrt(density / (2 * window)) / gain
    fb_slew = edge_shape(time, wave["fb"], vdd, "rise", data)[1]
    clock_slew = edge_shape(time, wave["ref_clk"], vdd, "rise", clock)[1]
    note = (f"detector: S_i {density:.4g} A2/Hz (x1 - x2), gm {gain * 1e6:.4g} uS, window {window * 1e12:.3g} ps, "
            f"dd - dn moves {swing * 1e3:.4g} mV, input-referred {referred * 1e3:.3g} mV rms, fb slew {fb_slew * 1e-9:.4g} V/ns, "
            f"ref_clk slew {clock_slew * 1e-9:.4g} V/ns, sigma {sigma * 1e15:.4g} fs")
    return sigma, note


def preset(env, code):
    if code is not None:
        return code
    if env["corner"] not in PRESETS:
        raise BenchError(f"no running code for corner {env['corner']}; give one")
    return PRESETS[env["corner"]]


def divider_circuit(band, fine):
    # The supply is vdda: ngspice puts the parameter vdd in place of a node of that name
    # late in the ring's long instance line.
    program, swallow = divmod(MODULUS, 3)
    levels = [band >> bit & 1 for bit in range(BANDS)] + [int(unit < fine) for unit in range(FINE_UNITS)]
    codes = " ".join("hi" if level else "lo" for level in levels)
    divider = " ".join("hi" if program >> bit & 1 else "lo" for bit in range(4))
    divider += " " + " ".join("hi" if swallow >> bit & 1 else "lo" for bit in range(2))
    return [
        f"xdco run lo {codes} lo lo lo dco_out dco_clk vdda 0 dco",
        "xprescaler dco_out mc run pre vdda 0 prescaler",
        f"xcounters pre {divider} run mc tc_count vdda 0 counters",
        "xretime pre tc ref_clk run_req fb tcr run_retime vdda 0 retime",
        "xbbpd ref_clk fb early vdda 0 bbpd",
        "cdco_clk dco_clk 0 {3f*cfac} $ output buffer's input",
        "cw_dco_out dco_out 0 {0.15f*wlf*cfac}",
        "cw_dco_clk dco_clk 0 {0.15f*wlf*cfac}",
        "cw_pre pre 0 {0.3f*wlf*cfac}",
        "cw_mc mc 0 {0.15f*wlf*cfac}",
        "cw_tc tc 0 {0.15f*wlf*cfac}",
        "cw_tc_count tc_count 0 {0.15f*wlf*cfac}",
        "cw_fb fb 0 {0.15f*wlf*cfac}",
        "cw_tcr tcr 0 {0.3f*wlf*cfac}",
        "cw_early early 0 {0.3f*wlf*cfac}",
        "cw_run run 0 {0.45f*wlf*cfac}",
        "cw_ref_clk ref_clk 0 {0.45f*wlf*cfac}",
        "rtc tcsrc tc {1k*rfac}",
    ]


def divider_and_retime(env, code=None):
    """Tap edge to pre through the prescaler, and pre to fb through the retime flop."""
    vdd = env["vdd"]
    band, fine = preset(env, code)
    circuit = divider_circuit(band, fine)
    tc_rise, stop = 1.2e-9, 2.0e-9
    sources = [
        "vsupply vdda 0 dc {vdd}",
        "vhi hi 0 dc {vdd}",
        "vlo lo 0 dc 0",
        f"vrun run 0 {pulse_pwl([(0, 0), (0.1e-9, 1)], vdd)}",
        f"vref ref_clk 0 {pulse_pwl([(0, 1), (0.2e-9, 0)], vdd)}",
        f"vtc tcsrc 0 {pulse_pwl([(0, 0), (tc_rise, 1)], vdd)}",
        "vrunreq run_req 0 dc 0",
    ]
    # The retime's run output is left to itself, the divider runs from vrun.
    wave, names = simulate(env, "edge_divider", circuit, sources, stop, tc_rise - 0.2e-9, DIVIDER_STEP)
    pre = measure.crossings(wave["time"], wave["pre"], vdd / 2, "rise")
    pre = pre[pre > tc_rise + REF_EDGE]
    if len(pre) == 0:
        raise measure.WaveError("no pre rise after tc")
    divider, divider_notes, _ = path(env, "divider", circuit, wave, names, DIVIDER_STAGES, pre[0], backwards=True)
    retime, retime_notes, _ = path(env, "retime", circuit, wave, names, RETIME_STAGES, pre[0])
    return divider, retime, divider_notes[::-1] + retime_notes


def path_jitter(env, jobs=1, code=None):
    """rms timing jitter per edge (s) of each path, white from one reference cycle to the next."""
    # jobs is part of the budget's interface. The two decks share one run folder, so they run in turn.
    reference, detector, reference_notes = reference_and_detector(env)
    divider, retime, divider_notes = divider_and_retime(env, code)
    return {"reference": reference, "divider": divider, "retime": retime, "detector": detector,
            "notes": reference_notes + divider_notes}


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt", choices=sorted(spice.CORNERS))
    parser.add_argument("--wlf", type=float, default=1.0)
    parser.add_argument("--dir", default=None, help="run folder")
    args = parser.parse_args()
    env = spice.environment(CELLS, args.corner, args.wlf, args.dir or f"/tmp/havrik-edge/{args.corner}")
    result = path_jitter(env)
    for note in result["notes"]:
        print(note)
    for name in ("reference", "divider", "retime", "detector"):
        print(f"{name}: {result[name] * 1e15:.2f} fs rms")
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"ngspice CPU {used.ru_utime + used.ru_stime:.1f} s at {args.corner}, wlf {args.wlf:g}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, measure.WaveError) as error:
        sys.exit(f"edge_noise: {error}")
