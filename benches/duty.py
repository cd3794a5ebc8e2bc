#!/usr/bin/env python3
"""Duty bench: clk_out's duty cycle into the serializer's 30 fF at 5.0, 5.75 and 6.5 GHz,
over 20 fixed seeds of threshold mismatch on every transistor of the DCO, its prescaler
load and the output buffer.

The codes for the three frequencies come from a nominal scan at this corner (no mismatch);
each seed then runs the three codes in turn in one transient, and the bench prints the
lowest and highest duty cycle over all seeds and frequencies with the frequencies they ran at.
"""

import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import dco  # noqa: E402
import measure  # noqa: E402
import spice  # noqa: E402
from spice import BenchError  # noqa: E402

CELLS = ["dco", "prescaler", "outbuf"]
TARGETS_HZ = (5.0e9, 5.75e9, 6.5e9)
SEEDS = tuple(range(1, 21))
SIGMA_V = 0.020
# the nominal scan: these bands at both ends of the fine array, the rest interpolated
COARSE_BANDS = (0, 4, 8, 12, 16, 20, 24, 28, 31)
# A code's run: the output slicer's bias starts from its standby level at the enable and
# settles within a few RC, so the counted cycles start SETTLE_S after it. The cycles just
# before them must give the same duty within SETTLED_PCT, or the run was too short.
SETTLE_S = 3e-9
SETTLED_PCT = 0.3
COUNT_CYCLES = 4
# A duty run takes its codes from the fastest down. A switch to a slower code moves the
# slicer's bias far less than the wake does, so each later code counts its cycles this long
# after its switch, with the same check. At ss the switch from 5.75 to 5.0 GHz dipped the
# duty by up to 2 %, which settled with a time constant of about 0.3 ns, and a switch up to
# 6.5 GHz left the duty 0.07 % low after 1.2 ns. A code whose check fails after its switch
# runs again in a transient of its own.
SWITCH_SETTLE_S = 1.6e-9
# The scan takes 60 steps a cycle up to the dco bench's 3 ps. A duty run takes 3 ps steps
# throughout, which read the duty at 6.5 GHz within 0.01 % of 60 steps a cycle (2.56 ps).
STEPS_PER_CYCLE = 60
DUTY_MAX_STEP_S = 3e-12
# The dco bench found its period guesses 0.6 % short to 6 % long; the scan's stop time
# is stretched past that.
GUESS_STRETCH = 1.15
# The nominal codes must land within this of their targets, or the interpolation failed.
FREQUENCY_TOLERANCE = 0.04
JOBS = int(os.environ.get("DUTY_JOBS", 2))
DEVICE = re.compile(r"^\s*N\S*\s", re.IGNORECASE)


# mismatch

def mismatched(netlist, seed, sigma=SIGMA_V):
    """The netlist with delvtrand on every transistor, drawn in line order from a Gaussian
    of sigma volts with this seed, and the number of transistors."""
    rng = np.random.default_rng(seed)
    lines, count = netlist.splitlines(), 0
    for index, line in enumerate(lines):
        if not DEVICE.match(line):
            continue
        if index + 1 < len(lines) and lines[index + 1].lstrip().startswith("+"):
            raise BenchError(f"transistor line {index + 1} continues on the next line: {line.strip()}")
        if re.search(r"\bdelvtrand\s*=", line, re.IGNORECASE):
            raise BenchError(f"transistor line {index + 1} already sets delvtrand: {line.strip()}")
        body, dollar, comment = line.partition("$")
        lines[index] = f"{body.rstrip()} delvtrand={rng.normal(0.0, sigma):.6f}" + (f" ${comment}" if dollar else "")
        count += 1
    if count == 0:
        raise BenchError("the netlist holds no transistor")
    return "\n".join(lines) + "\n", count


# figures

def duty_figures(results):
    """Lowest and highest duty cycle in %, with where each came from.

    results maps (seed, target) to (duty, frequency); every seed needs every target.
    """
    if not results:
        raise measure.WaveError("no duty cycle was measured")
    seeds = {seed for seed, _ in results}
    targets = {target for _, target in results}
    missing = [(seed, target) for seed in seeds for target in targets if (seed, target) not in results]
    if missing:
        raise measure.WaveError(f"no duty cycle for (seed, target) {missing}")
    for key, (duty, frequency) in results.items():
        if not (0 < duty < 1 and frequency > 0):
            raise measure.WaveError(f"seed {key[0]} at {key[1] / 1e9:g} GHz: duty {duty} at {frequency} Hz")
    low = min(results, key=lambda key: results[key][0])
    high = max(results, key=lambda key: results[key][0])
    return {"min_pct": 100 * results[low][0], "min_at": low, "max_pct": 100 * results[high][0], "max_at": high}


def nominal_codes(fast, slow, targets):
    """(band, fine) for each target from the coarse scan's periods at fine 0 (fast) and
    fine 127 (slow), each a dict of band to period; bands between are interpolated."""
    bands = np.array(sorted(fast))
    if list(bands) != sorted(slow) or len(bands) < 2:
        raise BenchError("the coarse scan needs the same two or more bands at both fine ends")
    every = np.arange(dco.BANDS)
    fast_s = np.interp(every, bands, [fast[band] for band in bands])
    slow_s = np.interp(every, bands, [slow[band] for band in bands])
    codes = []
    for target in targets:
        band = dco.pick_band(1 / fast_s, 1 / slow_s, target)
        position = (1 / target - fast_s[band]) / (slow_s[band] - fast_s[band])
        codes.append((band, int(np.clip(np.rint(position * dco.FINE_UNITS), 0, dco.FINE_UNITS))))
    return codes


# runs

def stop_time(period, settle_s=SETTLE_S, cycles=COUNT_CYCLES):
    return dco.EN_RISE_S + settle_s + 1.1 * (cycles + 2) * period


def scan_cycles(period):
    """Cycles a scan point counts: over the dco bench's scan span, two at the least."""
    return dco.scan_count(period)[2]


def settled_duty(time, value, level, start, period, check=True, cycles=COUNT_CYCLES):
    """Duty of the whole cycles after start and their frequency. With check, the same
    number of cycles just before start must give the same duty."""
    rises = measure.crossings(time, value, level, "rise")
    before, after = rises[rises < start], rises[rises >= start]
    if len(after) < cycles + 1 or (check and len(before) < cycles + 1):
        raise measure.WaveError(f"{len(before)} rises before {start * 1e9:.3f} ns and {len(after)} after; "
                                f"{cycles + 1} are needed after it" + (" and before it" if check else ""))
    windows = ([before[-cycles - 1:]] if check else []) + [after[:cycles + 1]]
    duties = []
    for window in windows:
        keep = (time >= window[0] - period / 4) & (time <= window[-1] + period / 4)
        duties.append(measure.duty_cycle(time[keep], value[keep], level, skip_s=window[0] - period / 4))
    if check and abs(duties[1] - duties[0]) > SETTLED_PCT / 100:
        raise measure.WaveError(f"duty still moving at {start * 1e9:.3f} ns: {100 * duties[0]:.2f} % "
                                f"before, {100 * duties[1]:.2f} % after")
    counted = after[:cycles + 1]
    return duties[-1], cycles / (counted[-1] - counted[0])


def switch_times(periods):
    """(switch, start) of each code of a duty run, and its stop time: the first code counts
    SETTLE_S after the enable, each later one SWITCH_SETTLE_S after its switch, which comes
    once the code before has had its counted cycles."""
    times, start = [], dco.EN_RISE_S + SETTLE_S
    for index, period in enumerate(periods):
        if index:
            switch = start + 1.1 * (COUNT_CYCLES + 1) * periods[index - 1]
            start = switch + SWITCH_SETTLE_S
        else:
            switch = 0.0
        times.append((switch, start))
    return times, start + 1.1 * (COUNT_CYCLES + 2) * periods[-1]


def run_codes(env, name, netlist, codes, periods, scan=False, cap=None):
    """(duty, frequency) of clk_out at each code, from whole cycles after each code's settle,
    with the duty checked as settled. A scan wants the frequency alone, runs each code from
    the enable in a transient of its own and counts as the dco bench's scan does, from its
    settling time after the enable.

    As in the dco bench, ngspice may give up on a transient's very last step at ss and
    still leave the whole waveform. A duty run that stopped before its stop time runs
    again at the dco bench's 2 ps, and one that stops early at that step fails.
    """
    folder = Path(env["dir"])
    # the dco bench's deck: the DCO with its prescaler and the output buffer into 30 fF
    load = dco.load_lines(Path(netlist).read_text())[0]
    cap = cap or (dco.SCAN_MAX_STEP_S if scan else DUTY_MAX_STEP_S)
    if scan:
        counts = [scan_cycles(period) for period in periods]
        timing = [(min(period / STEPS_PER_CYCLE, cap), stop_time(period, dco.SCAN_SETTLE_S, count))
                  for period, count in zip(periods, counts)]
        text = dco.deck(codes, env["header"], netlist, load, env["vdd"], timing, saved="v(clk_out)",
                        wave=f"{name}_{{index}}.txt", max_step=cap)
        starts = [dco.EN_RISE_S + dco.SCAN_SETTLE_S] * len(codes)
        waves = [(f"{name}_{index}.txt", stop) for index, (_, stop) in enumerate(timing)]
    else:
        order = sorted(range(len(codes)), key=lambda index: periods[index])
        times, stop = switch_times([periods[index] for index in order])
        text = dco.switched_deck([codes[index] for index in order], env["header"], netlist, load, env["vdd"],
                                 [switch for switch, _ in times[1:]], stop, cap, saved="v(clk_out)",
                                 wave=f"{name}.txt")
        starts = [times[order.index(index)][1] for index in range(len(codes))]
        waves = [(f"{name}.txt", stop)] * len(codes)
        counts = [COUNT_CYCLES] * len(codes)
    log = spice.run(folder, name, text, aborts_allowed=True)
    aborts = spice.check_log(log, aborts_allowed=True)
    if aborts:
        print(f"duty bench: {name}: {aborts} transients gave up on a step", file=sys.stderr)
    found = []
    for index, (period, start, (wave_file, stop)) in enumerate(zip(periods, starts, waves)):
        wave = measure.read_wrdata(folder / wave_file, ["v(clk_out)"])
        if not spice.reached(wave["time"], stop):
            if cap > dco.MAX_STEP_S:
                print(f"duty bench: {name}: code {codes[index]} stopped early at a {cap * 1e12:g} ps step, "
                      f"run again at {dco.MAX_STEP_S * 1e12:g} ps", file=sys.stderr)
                return run_codes(env, name, netlist, codes, periods, scan, dco.MAX_STEP_S)
            raise measure.WaveError(f"{name}: code {codes[index]} stopped at {wave['time'][-1] * 1e9:.3f} ns "
                                    f"of {stop * 1e9:.3f} ns")
        try:
            found.append(settled_duty(wave["time"], wave["v(clk_out)"], env["vdd"] / 2, start, period,
                                      check=not scan, cycles=counts[index]))
        except measure.WaveError as error:
            if scan or len(codes) == 1 or order[0] == index or "still moving" not in str(error):
                raise measure.WaveError(f"{name}: code {codes[index]}: {error}") from None
            print(f"duty bench: {name}: code {codes[index]}: {error} after its switch, run again alone",
                  file=sys.stderr)
            found += run_codes(env, f"{name}_code{index}", netlist, [codes[index]], [period], cap=cap)
    return found


def coarse_scan(env):
    """Periods at fine 0 and fine 127 of the coarse bands, no mismatch."""
    netlist = env["netlist"]
    # The ends of the range run at 7.0 to 11.9 GHz and 1.6 to 4.6 GHz over the corners, so
    # these guesses hold the probe's counted cycles everywhere.
    probe = run_codes(env, "probe", netlist, [(0, 0), (dco.BANDS - 1, dco.FINE_UNITS)], [200e-12, 700e-12],
                      scan=True)
    codes = [(band, fine) for band in COARSE_BANDS for fine in (0, dco.FINE_UNITS)]
    guesses = [GUESS_STRETCH * dco.period_guess(1 / probe[0][1], 1 / probe[1][1], band, fine)
               for band, fine in codes]
    found = run_codes(env, "scan", netlist, codes, guesses, scan=True)
    fast = {band: 1 / found[2 * k][1] for k, band in enumerate(COARSE_BANDS)}
    slow = {band: 1 / found[2 * k + 1][1] for k, band in enumerate(COARSE_BANDS)}
    return fast, slow


def main():
    env = spice.environment(CELLS)
    folder = Path(env["dir"])
    print(f"duty bench: corner {env['corner']}, {len(SEEDS)} seeds of {SIGMA_V * 1e3:g} mV threshold mismatch",
          file=sys.stderr)
    fast, slow = coarse_scan(env)
    codes = nominal_codes(fast, slow, TARGETS_HZ)
    periods = [1 / target for target in TARGETS_HZ]
    nominal = run_codes(env, "nominal", env["netlist"], codes, periods)
    for target, code, (duty, frequency) in zip(TARGETS_HZ, codes, nominal):
        print(f"nominal: band {code[0]} fine {code[1]} for {target / 1e9:g} GHz runs at {frequency / 1e9:.3f} GHz, "
              f"duty {100 * duty:.2f} %", file=sys.stderr)
        if abs(frequency / target - 1) > FREQUENCY_TOLERANCE:
            raise BenchError(f"band {code[0]} fine {code[1]} runs at {frequency / 1e9:.3f} GHz, more than "
                             f"{FREQUENCY_TOLERANCE:.0%} from {target / 1e9:g} GHz")

    text = Path(env["netlist"]).read_text()

    def one_seed(seed):
        netlist = folder / f"netlist_seed{seed}.spice"
        body, count = mismatched(text, seed)
        netlist.write_text(body)
        return seed, count, run_codes(env, f"seed{seed}", str(netlist), codes, periods)

    with ThreadPoolExecutor(max_workers=max(1, JOBS)) as pool:
        runs = list(pool.map(one_seed, SEEDS))
    results = {}
    for seed, count, found in runs:
        for target, (duty, frequency) in zip(TARGETS_HZ, found):
            results[(seed, target)] = (duty, frequency)
        print(f"seed {seed} ({count} transistors): " + ", ".join(
            f"{frequency / 1e9:.3f} GHz {100 * duty:.2f} %" for duty, frequency in found), file=sys.stderr)

    figures = duty_figures(results)
    for end in ("min", "max"):
        seed, target = figures[f"{end}_at"]
        print(f"{end}_seed = {seed}")
        print(f"{end}_target_ghz = {target / 1e9:g}")
        print(f"{end}_run_ghz = {results[(seed, target)][1] / 1e9:.4f}")
        print(f"{end}_pct = {figures[f'{end}_pct']:.3f}")
    print(f"nominal_min_pct = {100 * min(duty for duty, _ in nominal):.3f}")
    print(f"nominal_max_pct = {100 * max(duty for duty, _ in nominal):.3f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, measure.WaveError, OSError, ValueError) as error:
        print(f"duty bench: {error}", file=sys.stderr)
        sys.exit(1)
