#!/usr/bin/env python3
"""DCO bench: tuning range, band overlap, fine and proportional steps, ring power."""

import csv
import os
import re
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import measure  # noqa: E402
import spice  # noqa: E402
from spice import BenchError  # noqa: E402

BANDS = 32
FINE_UNITS = 127
PROP_BITS = 3
TARGET_HZ = 6.25e9
REFINE_SPAN = 16

EN_RISE_S = 50e-12
CODE_EDGE_S = 10e-12
SKIP_EDGES = 3
# The ring's period creeps up for about a nanosecond after the enable, by 2 % at band 0 and
# under 0.2 % from band 20 up at ss. The band scan counts from the first edge SCAN_SETTLE_S
# after the enable (one edge at the least), over SCAN_SPAN_S or two periods. The slow
# bands, whose points cost most, then run five cycles, and every point is read after the
# same settling time.
SCAN_SETTLE_S = 1.0e-9
SCAN_SPAN_S = 0.4e-9
SCAN_PERIODS = 2
# The prop0 step is 1/8 of a fine unit, about 7 fs of period at ff. The preset points skip
# the creep's first ten edges and fit a line to 25, whose standard error is about 10 fs at
# ss, but the points near 6.25 GHz start alike and differ in one load, so their time-step
# error and start-up drift cancel in the steps. At ff the prop steps came out equal to
# 0.15 fs with 1 ps and 2 ps time steps, and at ss the 3 ps steps moved prop0 by 0.002 unit.
PRESET_SKIP_EDGES = 10
PRESET_PERIODS = 24
PRESET_MAX_STEP_S = 3e-12
STEPS_PER_CYCLE = 50
LONGEST_STEP_S = 5e-12
# fastest and slowest end; each holds the probe's edges at ss, the slowest corner
PROBE_STOPS_S = (2e-9, 6e-9)
PROBE_STEP_S = 4e-12
MAX_STEP_S = 2e-12
# The band scan's points may take 3 ps, which aborted none at tt or ff. A scan point that
# aborts anyway runs again, longer and at 2 ps or less.
SCAN_MAX_STEP_S = 3e-12


# code lines

def code_levels(band, fine, prop=(0, 0, 0)):
    """Logic level of every code line of the dco for one setting."""
    if not 0 <= band < BANDS or not 0 <= fine <= FINE_UNITS:
        raise ValueError(f"no code band {band} fine {fine}")
    levels = {f"band{i}": (band >> i) & 1 for i in range(5)}
    levels.update({f"fine{k}": int(k < fine) for k in range(FINE_UNITS)})
    levels.update({f"prop{i}": int(bool(prop[i])) for i in range(PROP_BITS)})
    return levels


# edges and power

def cycle_edges(edges, skip, count, settle_s=0.0):
    """The count + 1 rising edges that follow the first skip ones and those in the first
    settle_s after the enable."""
    edges = np.asarray(edges, float)
    skip = max(skip, int(np.count_nonzero(edges < EN_RISE_S + settle_s)))
    if len(edges) < skip + count + 1:
        raise measure.WaveError(f"{len(edges)} rising edges; {skip + count + 1} are needed")
    return edges[skip:skip + count + 1]


def period_fit(edges):
    """(period, standard error) of a line fitted to the edge times against their index."""
    edges = np.asarray(edges, float)
    if len(edges) < 3:
        raise measure.WaveError(f"{len(edges)} edges; a period fit needs 3 or more")
    index = np.arange(len(edges))
    (period, offset), residuals = np.polyfit(index, edges, 1, full=True)[:2]
    if not period > 0:
        raise measure.WaveError("edge times do not increase")
    scatter = edges - (period * index + offset)
    error = np.sqrt(np.sum(scatter ** 2) / (len(edges) - 2) / np.sum((index - index.mean()) ** 2))
    return float(period), float(error)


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


# tuning table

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


def checked(values, count, what):
    values = np.asarray(values, float)
    if values.shape != (count,):
        raise BenchError(f"{what}: {values.size} values, {count} expected")
    if not np.all(np.isfinite(values) & (values > 0)):
        raise BenchError(f"{what}: a value that is not a positive number")
    return values


def figures(f_fine0, f_fine127, fine_codes, fine_periods, prop_periods):
    """Sign-off figures from the band scan and the points near 6.25 GHz.

    fine_periods are the periods (s) at fine_codes with every prop bit off, the middle code
    being the one at which prop_periods (bit 0, 1, 2 alone on) were taken.
    """
    f_fine0 = checked(f_fine0, BANDS, "band scan at fine 0")
    f_fine127 = checked(f_fine127, BANDS, "band scan at fine 127")
    fine_periods = checked(fine_periods, len(fine_codes), "fine points")
    prop_periods = checked(prop_periods, PROP_BITS, "prop points")
    if len(fine_codes) != 3:
        raise BenchError(f"{len(fine_codes)} fine points, 3 expected")
    overlaps = measure.band_overlaps(f_fine0, f_fine127)

    step_s = np.polyfit(np.asarray(fine_codes, float), fine_periods, 1)[0]
    if not step_s > 0:
        raise BenchError("the fine code does not slow the DCO down")
    reference = fine_periods[1]
    found = {
        "fmin_ghz": f_fine127[-1] / 1e9,
        "fmax_ghz": f_fine0[0] / 1e9,
        "overlap_min_pct": float(np.min(overlaps)),
        "overlap_min_band": int(np.argmin(overlaps)),
        "fine_step_ps": step_s / 1e-12,
        "fine_step_mhz": fine_slope(fine_codes, 1 / fine_periods) / 1e6,
    }
    for bit, period in enumerate(prop_periods):
        found[f"prop{bit}_step_ps"] = (period - reference) / 1e-12
        found[f"prop{bit}_step_mhz"] = (1 / reference - 1 / period) / 1e6
        found[f"prop{bit}_units"] = (period - reference) / step_s
    return found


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
        "xoutbuf clk clk_out vload 0 outbuf",
        "vmc mc 0 dc 0",
        "vrun run 0 dc {vdd}",
        "cserializer clk_out 0 30f",
    ], "prescaler and outbuf"


def circuit_lines(title, header, netlist, load):
    """Title, supplies, enable and load of a dco deck, before its code sources."""
    return [
        title,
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


def deck(points, header, netlist, load, vdd, timing, saved="v(out) i(vdco)", wave="point{index:03d}.txt",
         max_step=MAX_STEP_S):
    """One transient a code point, each after the code lines are altered; each writes the
    saved vectors to the wave file named by its index."""
    code_names = list(code_levels(0, 0))
    lines = circuit_lines("* dco tuning points", header, netlist, load)
    lines += [f"v{name} {name} 0 dc 0" for name in code_names]
    lines += load
    lines.append("xdco en pol " + " ".join(code_names) + " out clk vdco 0 dco")
    lines += ["", ".control", "set wr_singlescale", "set wr_vecnames", f"save {saved}"]
    state = dict.fromkeys(code_names, 0)
    for index, point in enumerate(points):
        for name, level in code_levels(*point).items():
            if level != state[name]:
                lines.append(f"alter v{name} dc={vdd * level:g}")
                state[name] = level
        step, stop = timing[index]
        # At ff, steps of 4 ps or more across a DCO edge stall Newton at the prescaler's
        # clock gate (timestep too small on ckb), so no step is allowed past 2 ps, or
        # 3 ps in the band scan.
        lines.append(f"tran {step:.4g} {stop:.4g} 0 {min(step, max_step):.4g}")
        lines.append(f"wrdata {wave.format(index=index)} {saved}")
        lines.append("destroy all")
    lines += ["rusage all", ".endc", ".end", ""]
    return "\n".join(lines)


def switched_deck(points, header, netlist, load, vdd, switches, stop, step, saved="v(clk_out)",
                  wave="switched.txt"):
    """One transient that starts at the first code point and switches to each next one at
    its time in switches, with CODE_EDGE_S edges on the code lines."""
    switches = list(switches)
    if len(switches) != len(points) - 1 or switches != sorted(switches) or min(switches, default=1) <= EN_RISE_S:
        raise ValueError(f"{len(points)} points need {len(points) - 1} switch times in order after the enable")
    levels = [code_levels(*point) for point in points]
    lines = circuit_lines("* dco code points in one run", header, netlist, load)
    for name in levels[0]:
        values = [level[name] for level in levels]
        if len(set(values)) == 1:
            lines.append(f"v{name} {name} 0 dc {vdd * values[0]:g}")
            continue
        pwl = [(0.0, values[0])]
        for when, value in zip(switches, values[1:]):
            if value != pwl[-1][1]:
                pwl += [(when, pwl[-1][1]), (when + CODE_EDGE_S, value)]
        lines.append(f"v{name} {name} 0 pwl(" + " ".join(f"{t:.6e} {vdd * v:g}" for t, v in pwl) + ")")
    lines += load
    lines.append("xdco en pol " + " ".join(levels[0]) + " out clk vdco 0 dco")
    lines += ["", ".control", "set wr_singlescale", "set wr_vecnames", f"save {saved}",
              f"tran {step:.4g} {stop:.4g} 0 {step:.4g}", f"wrdata {wave} {saved}",
              "rusage all", ".endc", ".end", ""]
    return "\n".join(lines)


def simulate(name, points, env, load, timing, counts, final=False, max_step=MAX_STEP_S):
    """(period, standard error, power) at each point, counted as its (skip, settle_s, periods)
    in counts says.

    A point whose transient ended before its stop time, or lacks its counted edges, gives
    None, and on the final run it fails the bench instead.
    """
    folder = env["dir"]
    for old in os.listdir(folder):
        if re.fullmatch(r"point\d{3}\.txt", old):
            os.remove(os.path.join(folder, old))
    log = spice.run(folder, name, deck(points, env["header"], env["netlist"], load, env["vdd"], timing,
                                       max_step=max_step), aborts_allowed=True)
    aborts = spice.check_log(log, aborts_allowed=True)

    results, short = [], 0
    for index, point in enumerate(points):
        wave = measure.read_wrdata(os.path.join(folder, f"point{index:03d}.txt"), ["v(out)", "i(vdco)"])
        stop = timing[index][1]
        if not spice.reached(wave["time"], stop):
            short += 1
            if final:
                raise BenchError(f"{name}: point {point} aborted at {wave['time'][-1]:.4g} s, "
                                 f"before its stop time of {stop:.4g} s")
            results.append(None)
            continue
        edges = measure.crossings(wave["time"], wave["v(out)"], env["vdd"] / 2, "rise")
        try:
            edges = cycle_edges(edges, counts[index][0], counts[index][2], counts[index][1])
        except measure.WaveError as error:
            if final:
                raise BenchError(f"{name}: point {point}: {error}") from None
            results.append(None)
            continue
        period, error = period_fit(edges)
        power = ring_power(wave["time"], wave["i(vdco)"], env["vdd"], edges)
        results.append((period, error, power))

    # ngspice can abort on the last step and still leave a whole waveform
    if aborts:
        print(f"dco bench: {name}: {aborts} transients aborted, {short} of them before their stop time",
              file=sys.stderr)
    return results


def timing_for(period, count, stretch=1.0, finer=1.0):
    """Time step and stop time that give the skipped and counted cycles of count, its
    (skip, settle_s, periods), at this period.

    The first edge comes 1.2 to 1.7 periods after en, and the scan's guessed periods were
    0.6 % short to 6 % long of the measured ones at every corner, so 4 % over the guess
    still leaves a period or more past the last counted edge.
    """
    skip, settle_s, periods = count
    cycles = max(skip + 1.7, settle_s / period + 1) + periods + 0.3
    step = min(period / STEPS_PER_CYCLE, LONGEST_STEP_S) / finer
    return step, EN_RISE_S + 1.04 * stretch * cycles * period


def scan_count(period):
    """(skip, settle_s, periods) of a band scan point at this guessed period."""
    return 1, SCAN_SETTLE_S, max(SCAN_PERIODS, int(np.ceil(SCAN_SPAN_S / period - 1e-9)))


def measure_points(name, points, env, load, periods, counts, max_step=MAX_STEP_S):
    """(period, standard error, power) at each point; a failed point runs once more, longer and finer."""
    results = simulate(name, points, env, load, [timing_for(period, count) for period, count in zip(periods, counts)],
                       counts, max_step=max_step)
    failed = [index for index, result in enumerate(results) if result is None]
    if failed:
        print(f"dco bench: {len(failed)} {name} points run again", file=sys.stderr)
        again = simulate(name + "_again", [points[i] for i in failed], env, load,
                         [timing_for(periods[i], counts[i], 2.0, 2.0) for i in failed], [counts[i] for i in failed],
                         final=True)
        for index, result in zip(failed, again):
            results[index] = result
    return results


def main(env=None):
    env = env or spice.environment(["dco", "prescaler", "outbuf"])
    with open(env["netlist"]) as stream:
        load, load_name = load_lines(stream.read())
    print(f"dco bench: corner {env['corner']}, out loaded by the {load_name}")

    # ends of the range, for the time steps of the scan
    probe = simulate("probe", [(0, 0), (BANDS - 1, FINE_UNITS)], env, load,
                     [(PROBE_STEP_S, stop) for stop in PROBE_STOPS_S], [(SKIP_EDGES, 0.0, 4)] * 2, final=True)
    fastest, slowest = probe[0][0], probe[1][0]

    # band scan
    scan = [(band, fine) for band in range(BANDS) for fine in (0, FINE_UNITS)]
    periods = [period_guess(fastest, slowest, band, fine) for band, fine in scan]
    results = measure_points("scan", scan, env, load, periods, [scan_count(period) for period in periods],
                             SCAN_MAX_STEP_S)
    f0 = np.array([1 / results[2 * band][0] for band in range(BANDS)])
    f127 = np.array([1 / results[2 * band + 1][0] for band in range(BANDS)])

    # 6.25 GHz preset, fine step and proportional loads
    band = pick_band(f0, f127, TARGET_HZ)
    guess = int(np.clip(np.rint(FINE_UNITS * (f0[band] - TARGET_HZ) / (f0[band] - f127[band])),
                        REFINE_SPAN, FINE_UNITS - REFINE_SPAN))
    codes = [guess - REFINE_SPAN, guess, guess + REFINE_SPAN]
    points = [(band, code) for code in codes] + [
        (band, guess, tuple(int(i == bit) for i in range(PROP_BITS))) for bit in range(PROP_BITS)
    ]
    results = measure_points("preset", points, env, load, [1 / TARGET_HZ] * len(points),
                             [(PRESET_SKIP_EDGES, 0.0, PRESET_PERIODS)] * len(points), PRESET_MAX_STEP_S)
    preset_periods = np.array([period for period, _, _ in results])
    found = figures(f0, f127, codes, preset_periods[:3], preset_periods[3:])
    overlaps = measure.band_overlaps(f0, f127)

    with open(os.path.join(env["dir"], "dco_tuning.csv"), "w", newline="") as stream:
        writer = csv.writer(stream)
        writer.writerow(["corner", "band", "f_fine0_ghz", "f_fine127_ghz", "overlap_pct"])
        for row in range(BANDS):
            overlap = f"{overlaps[row]:.2f}" if row < BANDS - 1 else ""
            writer.writerow([env["corner"], row, f"{f0[row] / 1e9:.5f}", f"{f127[row] / 1e9:.5f}", overlap])

    print(f"fmin_ghz = {found['fmin_ghz']:.4f}")
    print(f"fmax_ghz = {found['fmax_ghz']:.4f}")
    print(f"overlap_min_pct = {found['overlap_min_pct']:.2f}")
    print(f"overlap_min_band = {found['overlap_min_band']}")
    print(f"band_625 = {band}")
    print(f"fine_625 = {fine_for(codes, 1 / preset_periods[:3], TARGET_HZ)}")
    print(f"fine_step_ps = {found['fine_step_ps']:.5f}")
    print(f"fine_step_mhz = {found['fine_step_mhz']:.4f}")
    for bit in range(PROP_BITS):
        print(f"prop{bit}_step_ps = {found[f'prop{bit}_step_ps']:.5f}")
        print(f"prop{bit}_step_mhz = {found[f'prop{bit}_step_mhz']:.4f}")
        print(f"prop{bit}_units = {found[f'prop{bit}_units']:.3f}")
    print(f"period_error_fs = {max(error for _, error, _ in results) / 1e-15:.3f}")
    print(f"power_mw = {results[1][2] * 1e3:.4f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, measure.WaveError, OSError, ValueError, KeyError) as error:
        print(f"dco bench failed: {error}", file=sys.stderr)
        sys.exit(1)
