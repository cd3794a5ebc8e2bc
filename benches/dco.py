#!/usr/bin/env python3
"""DCO bench: tuning range, band overlap, fine and proportional steps, ring power."""

import csv
import os
import re
import subprocess
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import measure  # noqa: E402

BANDS = 32
FINE_UNITS = 127
TARGET_HZ = 6.25e9
REFINE_SPAN = 16

EN_RISE_S = 50e-12
SKIP_EDGES = 3
SCAN_PERIODS = 6
PRESET_PERIODS = 14
STEPS_PER_CYCLE = 50
LONGEST_STEP_S = 5e-12
PROBE_STOP_S = 6e-9
PROBE_STEP_S = 4e-12
MAX_STEP_S = 2e-12

ERROR_PATTERN = re.compile(
    r"^\s*(error|fatal)|\berror:|singular matrix|(?<!tran )simulation\(s\) aborted"
    r"|no such vector|unknown (model|parameter|subckt)|could not find",
    re.IGNORECASE | re.MULTILINE,
)
STEP_PATTERN = re.compile(r"timestep too small", re.IGNORECASE)


class BenchError(Exception):
    pass


# code lines

def code_levels(band, fine, prop=(0, 0, 0)):
    """Logic level of every code line of the dco for one setting."""
    if not 0 <= band < BANDS or not 0 <= fine <= FINE_UNITS:
        raise ValueError(f"no code band {band} fine {fine}")
    levels = {f"band{i}": (band >> i) & 1 for i in range(5)}
    levels.update({f"fine{k}": int(k < fine) for k in range(FINE_UNITS)})
    levels.update({f"prop{i}": int(bool(prop[i])) for i in range(3)})
    return levels


# analysis of the results

def check_log(text, aborts_allowed=True):
    """Number of transients ngspice gave up on; raise on any other error, whatever the exit code."""
    aborts = len(STEP_PATTERN.findall(text))
    found = ERROR_PATTERN.search(text)
    if found is None and aborts and not aborts_allowed:
        found = STEP_PATTERN.search(text)
    if found:
        line = text[text.rfind("\n", 0, found.start()) + 1:text.find("\n", found.end())]
        raise BenchError(f"ngspice: {line.strip()}")
    return aborts


def cycle_edges(edges, skip, count):
    """The count + 1 rising edges that follow the first skip ones."""
    edges = np.asarray(edges, float)
    if len(edges) < skip + count + 1:
        raise measure.WaveError(f"{len(edges)} rising edges; {skip + count + 1} are needed")
    return edges[skip:skip + count + 1]


def ring_power(time, supply_current, vdd, edges):
    """Mean power drawn from the supply over the whole cycles between the first and last edge."""
    edges = np.asarray(edges, float)
    if len(edges) < 2:
        raise measure.WaveError("power needs two or more edges")
    start, stop = edges[0], edges[-1]
    inside = (time > start) & (time < stop)
    t = np.concatenate(([start], time[inside], [stop]))
    i = np.interp(t, time, supply_current)
    charge = np.sum(0.5 * (i[1:] + i[:-1]) * np.diff(t))
    return -vdd * charge / (stop - start)


def period_guess(probe_low, probe_high, band, fine):
    """Rough period at a code, between the periods at (0, 0) and (31, 127)."""
    weight = (band + 1.4 * fine / FINE_UNITS) / (BANDS - 1 + 1.4)
    return probe_low + weight * (probe_high - probe_low)


def pick_band(f_fine0, f_fine127, target):
    """Band whose fine span holds target nearest its middle."""
    high, low = np.asarray(f_fine0, float), np.asarray(f_fine127, float)
    position = (high - target) / (high - low)
    inside = np.nonzero((position >= 0) & (position <= 1))[0]
    if len(inside) == 0:
        raise BenchError(f"no band reaches {target / 1e9:g} GHz")
    return int(inside[np.argmin(np.abs(position[inside] - 0.5))])


def fine_for(codes, freqs, target):
    """Nearest fine code to target, interpolated between measured codes of one band."""
    codes, freqs = np.asarray(codes, float), np.asarray(freqs, float)
    order = np.argsort(codes)
    codes, freqs = codes[order], freqs[order]
    if len(codes) < 2 or np.any(np.diff(freqs) >= 0):
        raise BenchError("the fine code does not slow the DCO down monotonically")
    if not freqs[-1] <= target <= freqs[0]:
        raise BenchError(f"{target / 1e9:g} GHz is outside codes {codes[0]:g}..{codes[-1]:g}")
    code = np.interp(target, freqs[::-1], codes[::-1])
    return int(np.clip(np.rint(code), 0, FINE_UNITS))


def fine_slope(codes, freqs):
    """Mean frequency change for one fine unit, Hz (positive: the DCO slows)."""
    codes, freqs = np.asarray(codes, float), np.asarray(freqs, float)
    if len(codes) < 2 or np.ptp(codes) == 0:
        raise BenchError("the fine step needs two different codes")
    return -np.polyfit(codes, freqs, 1)[0]


# deck

def load_lines(netlist_text):
    """The dco's real next stages when their cells exist, else a stand-in load."""
    have = [os.path.exists(f"cells/{cell}.spice") for cell in ("prescaler", "outbuf")]
    if not all(have):
        return ["cstandin out 0 1f"], "stand-in 1 fF"
    for cell in ("prescaler", "outbuf"):
        if not re.search(rf"^\s*\.subckt\s+{cell}\b", netlist_text, re.IGNORECASE | re.MULTILINE):
            raise BenchError(f"cells/{cell}.spice exists but the netlist has no subckt {cell}")
    return [
        "xprescaler out mc run pre vload 0 prescaler",
        "xoutbuf out clk_out vload 0 outbuf",
        "vmc mc 0 dc 0",
        "vrun run 0 dc {vdd}",
        "cserializer clk_out 0 30f",
    ], "prescaler and outbuf"


def deck(points, header, netlist, load, vdd, timing):
    code_names = list(code_levels(0, 0))
    lines = [
        "* dco tuning points",
        f".include {header}",
        f".include {netlist}",
        ".option method=trap",
        "* run is high while the DCO is stopped, so the prescaler's dynamic nodes float at the",
        "* operating point and sit at leakage ratios that defeat Newton at ss and ff. 1 GOhm a",
        "* node outweighs the off leakage at tt and ff and draws under 1 nA.",
        ".option rshunt=1e9",
        "",
        "vdco vdco 0 dc {vdd}",
        "vload vload 0 dc {vdd}",
        f"ven en 0 pwl(0 0 {EN_RISE_S:g} 0 {EN_RISE_S + 10e-12:g} {{vdd}})",
        "vpol pol 0 dc 0",
    ]
    lines += [f"v{name} {name} 0 dc 0" for name in code_names]
    lines += load
    lines.append("xdco en pol " + " ".join(code_names) + " out vdco 0 dco")
    lines += ["", ".control", "set wr_singlescale", "set wr_vecnames", "save v(out) i(vdco)"]
    state = dict.fromkeys(code_names, 0)
    for index, point in enumerate(points):
        for name, level in code_levels(*point).items():
            if level != state[name]:
                lines.append(f"alter v{name} dc={vdd * level:g}")
                state[name] = level
        step, stop = timing[index]
        # At ff, steps of 4 ps or more across a DCO edge stall Newton at the prescaler's
        # clock gate (timestep too small on ckb), so no step is allowed past 2 ps.
        lines.append(f"tran {step:.4g} {stop:.4g} 0 {min(step, MAX_STEP_S):.4g}")
        lines.append(f"wrdata point{index:03d}.txt v(out) i(vdco)")
        lines.append("destroy all")
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def simulate(name, points, env, load, timing, periods):
    """(frequency, power) at each point, None where the run stopped early or edges ran short."""
    folder = env["dir"]
    path = os.path.join(folder, f"{name}.sp")
    with open(path, "w") as stream:
        stream.write(deck(points, env["header"], env["netlist"], load, env["vdd"], timing))
    for old in os.listdir(folder):
        if re.fullmatch(r"point\d{3}\.txt", old):
            os.remove(os.path.join(folder, old))
    run = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True, text=True)
    log = run.stdout + run.stderr
    with open(os.path.join(folder, f"{name}.log"), "w") as stream:
        stream.write(log)
    aborts = check_log(log)
    if run.returncode != 0:
        raise BenchError(f"ngspice exited with {run.returncode} on {name}.sp")
    results, stopped = [], 0
    for index in range(len(points)):
        wave = measure.read_wrdata(os.path.join(folder, f"point{index:03d}.txt"), ["v(out)", "i(vdco)"])
        # An aborted run still measures when every counted edge came before the abort.
        stopped += wave["time"][-1] < (1 - 1e-7) * float(f"{timing[index][1]:.4g}")
        edges = measure.crossings(wave["time"], wave["v(out)"], env["vdd"] / 2, "rise")
        try:
            edges = cycle_edges(edges, SKIP_EDGES, periods)
        except measure.WaveError:
            results.append(None)
            continue
        frequency = periods / (edges[-1] - edges[0])
        power = ring_power(wave["time"], wave["i(vdco)"], env["vdd"], edges)
        results.append((frequency, power))
    # ngspice can abort on the very last step, leaving a whole waveform, so the points are
    # judged by their counted edges alone.
    if aborts:
        print(f"dco bench: {name}: {aborts} transients aborted, {stopped} of them before their stop time",
              file=sys.stderr)
    return results


def timing_for(period, periods, stretch=1.0, finer=1.0):
    """Time step and stop time that give the skipped and counted cycles at this period."""
    cycles = SKIP_EDGES + periods + 2
    step = min(period / STEPS_PER_CYCLE, LONGEST_STEP_S) / finer
    return step, EN_RISE_S + 1.12 * stretch * cycles * period


def measure_points(name, points, env, load, periods, count):
    """(frequency, power) at each point; a point that failed runs once more, longer and finer."""
    results = simulate(name, points, env, load, [timing_for(period, count) for period in periods], count)
    failed = [index for index, result in enumerate(results) if result is None]
    if failed:
        print(f"dco bench: {len(failed)} {name} points run again", file=sys.stderr)
        again = simulate(name + "_again", [points[i] for i in failed], env, load,
                         [timing_for(periods[i], count, 2.0, 2.0) for i in failed], count)
        for index, result in zip(failed, again):
            if result is None:
                raise BenchError(f"no clean run at band/fine {points[index]}")
            results[index] = result
    return results


def main():
    try:
        env = {
            "header": os.environ["SIGNOFF_HEADER"],
            "netlist": os.environ["SIGNOFF_NETLIST"],
            "dir": os.environ["SIGNOFF_DIR"],
            "vdd": float(os.environ["SIGNOFF_VDD"]),
            "corner": os.environ.get("SIGNOFF_CORNER", "unknown"),
        }
    except (KeyError, ValueError) as error:
        print(f"dco bench: environment: {error}", file=sys.stderr)
        return 2
    with open(env["netlist"]) as stream:
        load, load_name = load_lines(stream.read())
    print(f"dco bench: corner {env['corner']}, out loaded by the {load_name}")

    # ends of the range, for the time steps of the scan
    probe = simulate("probe", [(0, 0), (BANDS - 1, FINE_UNITS)], env, load,
                     [(PROBE_STEP_S, PROBE_STOP_S)] * 2, 4)
    if None in probe:
        raise BenchError("the DCO does not run at one end of its range")
    fastest, slowest = 1 / probe[0][0], 1 / probe[1][0]

    # band scan
    scan = [(band, fine) for band in range(BANDS) for fine in (0, FINE_UNITS)]
    periods = [period_guess(fastest, slowest, band, fine) for band, fine in scan]
    results = measure_points("scan", scan, env, load, periods, SCAN_PERIODS)
    f0 = np.array([results[2 * band][0] for band in range(BANDS)])
    f127 = np.array([results[2 * band + 1][0] for band in range(BANDS)])
    overlaps = measure.band_overlaps(f0, f127)

    with open(os.path.join(env["dir"], "dco_tuning.csv"), "w", newline="") as stream:
        writer = csv.writer(stream)
        writer.writerow(["corner", "band", "f_fine0_ghz", "f_fine127_ghz", "overlap_pct"])
        for band in range(BANDS):
            overlap = f"{overlaps[band]:.2f}" if band < BANDS - 1 else ""
            writer.writerow([env["corner"], band, f"{f0[band] / 1e9:.5f}", f"{f127[band] / 1e9:.5f}", overlap])

    # 6.25 GHz preset, fine step and proportional loads
    band = pick_band(f0, f127, TARGET_HZ)
    guess = int(np.clip(np.rint(FINE_UNITS * (f0[band] - TARGET_HZ) / (f0[band] - f127[band])),
                        REFINE_SPAN, FINE_UNITS - REFINE_SPAN))
    codes = [guess - REFINE_SPAN, guess, guess + REFINE_SPAN]
    points = [(band, code) for code in codes] + [
        (band, guess, tuple(int(i == bit) for i in range(3))) for bit in range(3)
    ]
    results = measure_points("preset", points, env, load, [1 / TARGET_HZ] * len(points), PRESET_PERIODS)
    freqs = [frequency for frequency, _ in results[:3]]
    step = fine_slope(codes, freqs)
    fine = fine_for(codes, freqs, TARGET_HZ)
    props = [freqs[1] - frequency for frequency, _ in results[3:]]

    print(f"fmin_ghz = {f127[-1] / 1e9:.4f}")
    print(f"fmax_ghz = {f0[0] / 1e9:.4f}")
    print(f"overlap_min_pct = {np.min(overlaps):.2f}")
    print(f"band_625 = {band}")
    print(f"fine_625 = {fine}")
    print(f"fine_step_mhz = {step / 1e6:.4f}")
    for bit, gain in enumerate(props):
        print(f"prop{bit}_mhz = {gain / 1e6:.4f}")
        print(f"prop{bit}_units = {gain / step:.3f}")
    print(f"power_mw = {results[1][1] * 1e3:.4f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, measure.WaveError, OSError, ValueError) as error:
        print(f"dco bench failed: {error}", file=sys.stderr)
        sys.exit(1)
