#!/usr/bin/env python3
"""The ring's impulse sensitivity from charge kicks, and its device noise at the cycle's bias points."""

import argparse
import math
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import dco  # noqa: E402
import measure  # noqa: E402
import spice  # noqa: E402

CELLS = ["dco", "prescaler", "outbuf"]
NODES = ("r0", "r1", "r2")

# kicks
EN_RISE = 50e-12
SETTLE = 2e-9
KICK_CHARGE = 0.5e-15
KICK_WIDTH = 2e-12
KICKS_PER_NODE = 16
# Four cycles a kick leave two edges on either side past the recovery. At tt the ring's
# spectrum read within 0.3 % of the fit over four edges a side with six cycles a kick.
KICK_SPACING = 4
RECOVERY = 2
KICK_STEP_MAX = 1e-12

# noise
PHASES = 32
NOISE_FREQUENCIES = (1e3, 1e4, 1e5, 1e6, 1e7, 1e8, 1e9)
OUTLIER_RATIO = 10.0
OUTLIERS_MOST = 4


class NoiseError(Exception):
    pass


# netlist

def probed_subckt(netlist_text, name="dco", probe="dco_probe", nodes=NODES):
    """The named subckt as a copy whose internal nodes are also ports, appended last."""
    pattern = re.compile(rf"^[ \t]*\.subckt\s+{name}\b.*?^[ \t]*\.ends\b[^\n]*", re.IGNORECASE | re.MULTILINE | re.DOTALL)
    found = pattern.search(netlist_text)
    if not found:
        raise NoiseError(f"the netlist has no subckt {name}")
    lines = found.group(0).splitlines()
    header = 1
    while header < len(lines) and lines[header].lstrip().startswith("+"):
        header += 1
    lines[0] = re.sub(rf"(\.subckt\s+){name}\b", rf"\g<1>{probe}", lines[0], flags=re.IGNORECASE)
    return "\n".join(lines[:header] + ["+ " + " ".join(nodes)] + lines[header:]) + "\n"


def code_sources(band, fine):
    return [f"v{name} {name} 0 dc {{vdd*{level}}}" for name, level in dco.code_levels(band, fine).items()]


def instance(probe="dco_probe", ports=("vdco", "0"), nodes=NODES):
    codes = " ".join(dco.code_levels(0, 0))
    return f"xdco en pol {codes} out clk {' '.join(ports)} {' '.join(nodes)} {probe}"


# kicks

def kick_plan(period, nodes=NODES, per_node=KICKS_PER_NODE, spacing=KICK_SPACING, start=SETTLE):
    """(node, time) of every kick: the nodes take turns, and each kick falls a little later in
    its cycle than the last, so each node's kicks step through the whole cycle."""
    count = len(nodes) * per_node
    plan = []
    for index in range(count):
        phase = (index + 0.5) / count
        plan.append((nodes[index % len(nodes)], start + (index * spacing + 1 + phase) * period))
    return plan


def kick_sources(plan, charge=KICK_CHARGE, width=KICK_WIDTH, nodes=NODES):
    """One PWL current source a node, each kick a square pulse of the charge into the node."""
    amplitude = charge / width
    lines = []
    for node in nodes:
        points = ["0 0"]
        for name, time in plan:
            if name == node:
                points += [f"{time:.6g} 0", f"{time + 0.1e-12:.6g} {amplitude:.6g}",
                           f"{time + width:.6g} {amplitude:.6g}", f"{time + width + 0.1e-12:.6g} 0"]
        lines.append(f"ikick_{node} 0 {node} pwl({' '.join(points)})")
    return lines


def deck_head(env, title, options):
    """Title, models, cells and the probed copy of the dco, then the options line."""
    return [f"* {title}", f".include {env['header']}", f".include {env['netlist']}",
            probed_subckt(Path(env["netlist"]).read_text()), f".option {options}"]


def kick_deck(env, band, fine, plan, stop, wave, load):
    lines = [
        *deck_head(env, "ring impulse sensitivity: charge kicks into the running ring", "method=trap rshunt=1e9"),
        "vdco vdco 0 dc {vdd}",
        "vload vload 0 dc {vdd}",
        f"ven en 0 pwl(0 0 {EN_RISE:g} 0 {EN_RISE + 10e-12:g} {{vdd}})",
        "vpol pol 0 dc 0",
        *code_sources(band, fine),
        *load,
        instance(),
        *kick_sources(plan),
        f".tran 0.2p {stop:.6g} 0 {KICK_STEP_MAX:g}",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "run",
        f"wrdata {wave} " + " ".join(f"v({node})" for node in NODES),
        "rusage all",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def kick_response(edges, kicks, charge, recovery=RECOVERY, span=4):
    """Delay of the ring's edges per unit charge for each kick (s/C), and the period.

    A line through the last span edges before a kick and one through the first span edges
    after it, past the cycles in which the ring's amplitude recovers, are compared at the
    kick. Each line has its own slope, so the slow drift of the period as the off switches'
    floating plates settle does not read as a delay.
    """
    edges, kicks = np.asarray(edges, float), np.sort(np.asarray(kicks, float))
    if len(kicks) < 1 or charge == 0:
        raise NoiseError("a kick response needs a kick and a charge")
    bounds = np.concatenate([[-np.inf], kicks, [np.inf]])
    index = np.arange(len(edges))
    delays, periods = [], []
    for k, kick in enumerate(kicks):
        before = index[(edges > bounds[k]) & (edges <= kick)]
        if k > 0:
            before = before[recovery:]
        after = index[(edges > kick) & (edges <= bounds[k + 2])][recovery:]
        before, after = before[-span:], after[:span]
        if len(before) < 2 or len(after) < 2:
            raise NoiseError(f"kick {k} has {len(before)} edges before it and {len(after)} after, 2 each needed")
        line_before = np.polyfit(before, edges[before], 1)
        line_after = np.polyfit(after, edges[after], 1)
        at = np.interp(kick, edges, index)
        delays.append(np.polyval(line_after, at) - np.polyval(line_before, at))
        periods.append(line_before[0])
    return np.array(delays) / charge, float(np.median(periods))


def kick_phases(edges, kicks):
    """Phase (0..1) of each kick after the last rising edge of the reference node before it."""
    edges = np.asarray(edges, float)
    phases = []
    for kick in kicks:
        before = np.nonzero(edges <= kick)[0]
        if len(before) == 0 or before[-1] + 1 >= len(edges):
            raise NoiseError(f"kick at {kick:.4g} s has no cycle around it")
        start, end = edges[before[-1]], edges[before[-1] + 1]
        phases.append((kick - start) / (end - start))
    return np.array(phases)


def isf(env, band, fine, period, load):
    """{node: (phases, delay per charge in s/C)}, the settled waveform's cycle, and the period."""
    plan = kick_plan(period)
    stop = plan[-1][1] + (KICK_SPACING + 1) * period
    name = "ring_kicks"
    spice.run(env["dir"], name, kick_deck(env, band, fine, plan, stop, f"{name}.txt", load))
    signals = [f"v({node})" for node in NODES]
    wave = measure.read_wrdata(Path(env["dir"]) / f"{name}.txt", signals)
    level = env["vdd"] / 2
    edges = measure.crossings(wave["time"], wave["v(r0)"], level, "rise")
    kicks = np.array([time for _, time in plan])
    response, fitted = kick_response(edges, kicks + KICK_WIDTH / 2, KICK_CHARGE)
    phases = kick_phases(edges, kicks + KICK_WIDTH / 2)
    result = {}
    for node in NODES:
        mine = np.array([index for index, (name, _) in enumerate(plan) if name == node])
        order = np.argsort(phases[mine])
        result[node] = (phases[mine][order], response[mine][order])
    cycle = settled_cycle(wave, edges, signals)
    return result, cycle, fitted


def settled_cycle(wave, edges, signals, phases=PHASES):
    """Node voltages at evenly spaced phases of the last whole cycle before the first kick."""
    start_edges = edges[edges < SETTLE]
    if len(start_edges) < 2:
        raise NoiseError("the ring gave fewer than two edges before the kicks")
    start, end = start_edges[-2], start_edges[-1]
    times = start + (end - start) * np.arange(phases) / phases
    return {signal[2:-1]: np.interp(times, wave["time"], wave[signal]) for signal in signals}


# noise at the bias points

def noise_deck(env, band, fine, cycle, output):
    """Every ring node held at its voltage of each phase in turn; .noise of the current into
    each node, read through a 1 ohm current-controlled source."""
    lines = [
        *deck_head(env, "ring device noise at the cycle's bias points", "sparse rshunt=1e9"),
        "vdco vdco 0 dc {vdd}",
        "ven en 0 dc {vdd}",
        "vpol pol 0 dc 0",
        *code_sources(band, fine),
        instance(nodes=[f"hold_{node}" for node in NODES]),
    ]
    for node in NODES:
        lines += [f"vhold_{node} hold_{node} 0 dc 0 ac 1", f"hsense_{node} sense_{node} 0 vhold_{node} 1",
                  f"rsense_{node} sense_{node} 0 1e9"]
    lines += [".control", "set wr_singlescale", "set wr_vecnames"]
    points = NOISE_FREQUENCIES
    plot = 0
    for index in range(len(cycle[NODES[0]])):
        for node in NODES:
            lines.append(f"alter vhold_{node} dc={cycle[node][index]:.6g}")
        for node in NODES:
            plot += 1
            lines += [f"noise v(sense_{node}) vhold_{node} dec 1 {points[0]:g} {points[-1]:g}",
                      f"setplot noise{2 * plot - 1}",
                      f"wrdata {output.format(index=index, node=node)} onoise_spectrum",
                      "setplot const"]
    lines += ["rusage all", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def read_spectrum(path):
    """(frequencies, current noise density in A^2/Hz) of one wrdata file of onoise_spectrum."""
    try:
        rows = [line.split() for line in Path(path).read_text().splitlines() if line.strip()]
    except OSError as error:
        raise NoiseError(f"{path}: {error.strerror}") from None
    if not rows or rows[0][0].lower() != "frequency":
        raise NoiseError(f"{path}: no header line starting with 'frequency'")
    try:
        data = np.array([[float(value) for value in row] for row in rows[1:]])
    except ValueError:
        raise NoiseError(f"{path}: a value that is not a number") from None
    if data.ndim != 2 or data.shape[0] < 2 or data.shape[1] != 2 or not np.all(np.isfinite(data)):
        raise NoiseError(f"{path}: not a spectrum of two columns")
    if np.any(data[:, 1] < 0):
        raise NoiseError(f"{path}: a negative noise density")
    return data[:, 0], data[:, 1] ** 2


def bias_noise(env, band, fine, cycle):
    """{node: (white A^2/Hz, flicker A^2 at 1 Hz, outliers replaced)} at every phase of the cycle.

    White is read at the highest frequency; flicker is what stands above white at the
    lowest, scaled as 1/f to 1 Hz.
    """
    name = "ring_noise"
    output = "ring_noise_{index:02d}_{node}.txt"
    spice.run(env["dir"], name, noise_deck(env, band, fine, cycle, output), gmin_recovery=True)
    result = {}
    for node in NODES:
        white, flicker = [], []
        for index in range(len(cycle[node])):
            frequency, density = read_spectrum(Path(env["dir"]) / output.format(index=index, node=node))
            white.append(density[-1])
            flicker.append(max(density[0] - density[-1], 0.0) * frequency[0])
        white, flicker, dropped = clean_points(np.array(white), np.array(flicker))
        result[node] = (white, flicker, dropped)
    return result


def clean_points(white, flicker, ratio=OUTLIER_RATIO, most=OUTLIERS_MOST):
    """The bias points with the outliers replaced by their neighbours, and the outliers' indices.

    At a few bias points an off device of the stop clamp carries no current at all, ngspice
    finds the operating point only by gmin stepping, and the noise it then reports stands
    orders of magnitude above the points on either side. Such a point is replaced by the
    mean of its neighbours; more than a few of them fail the run.
    """
    white, flicker = np.asarray(white, float), np.asarray(flicker, float)
    median = np.median(white)
    if not median > 0:
        raise NoiseError("the ring's white noise is zero at most bias points")
    bad = np.nonzero(white > ratio * median)[0]
    if len(bad) > most:
        raise NoiseError(f"{len(bad)} bias points stand over {ratio:g} times the median noise")
    good = np.setdiff1d(np.arange(len(white)), bad)
    white, flicker = white.copy(), flicker.copy()
    for index in bad:
        neighbours = [good[(np.searchsorted(good, index) - 1) % len(good)], good[np.searchsorted(good, index) % len(good)]]
        white[index] = np.mean(white[neighbours])
        flicker[index] = np.mean(flicker[neighbours])
    return white, flicker, [int(index) for index in bad]


def ring_noise(env, band, fine, period):
    """ISF and bias-point noise of the ring at a code, with notes."""
    with open(env["netlist"]) as stream:
        load, _ = dco.load_lines(stream.read())
    sensitivity, cycle, fitted = isf(env, band, fine, period, load)
    noise = bias_noise(env, band, fine, cycle)
    return {"isf": sensitivity, "noise": noise, "period": fitted, "band": band, "fine": fine,
            "charge": KICK_CHARGE}


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", choices=sorted(spice.CORNERS), default="tt")
    parser.add_argument("--band", type=int, required=True)
    parser.add_argument("--fine", type=int, required=True)
    parser.add_argument("--period-ps", type=float, default=160.0)
    parser.add_argument("--dir")
    args = parser.parse_args()
    env = spice.environment(CELLS, corner=args.corner, run_dir=args.dir or f"/tmp/havrik-ring/{args.corner}")
    found = ring_noise(env, args.band, args.fine, args.period_ps * 1e-12)
    print(f"period_ps = {found['period'] * 1e12:.4f}")
    for node in NODES:
        phases, delay = found["isf"][node]
        white, flicker, dropped = found["noise"][node]
        print(f"{node}: delay per fC " + " ".join(f"{p:.3f}:{d * 1e-15 * 1e12:.4f}" for p, d in zip(phases, delay)))
        print(f"{node}: white pA/rtHz {np.sqrt(white.min()) * 1e12:.2f}..{np.sqrt(white.max()) * 1e12:.2f}, "
              f"flicker at 1 kHz pA/rtHz {np.sqrt(flicker.max() / 1e3) * 1e12:.2f}, outliers {dropped}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
