"""Runs of the real-number model: presets, step response and the sign-off figures."""

import math
import os
import re
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from jitter_budget import TONE_FRACTION

ROOT = Path(__file__).resolve().parents[1]
MODEL = ROOT / "build" / "model" / "havrik_model.vvp"
LIMITS = ROOT / "signoff" / "havrik.limits.toml"

N_VALUES = range(20, 27)
REF_MHZ = 250.0
TONE_CYCLES = 2048
TONE_MHZ = (2.0, 4.0, 6.0, 8.0, 11.0, 15.0, 20.0, 27.0, 36.0, 50.0)
# A tone inside the detector noise reads noisily, so each bandwidth is read from the mean
# transfer of runs with seeds fixed apart
BANDWIDTH_SEEDS = 4
# Ends of the fine array that make bandwidth-margin places the loop at after its cold start
BANDWIDTH_ENDS = ("low", "high")
RELOCK_WAKES = 100
# Waits for lock, in reference cycles; a run that does not lock reports the wait as its figure
COLD_CYCLES = 2000
RELOCK_CYCLES = 500
# One DCO period at the lowest N, in ns
WAKE_SHIFT_NS = 1e3 / (REF_MHZ * min(N_VALUES))
RELOCK_SEED = 101
# Each standby of the relock sweep changes the die temperature by up to this much, either
# way, so the DCO wakes off the frequency it was locked to
WAKE_TEMP_C = 2.0
# Relock rows: index, phase target, relock time, frequency step, temperature step, sag, band
# and fine code woken from, kind of wake
RELOCK_FIELDS = 9
RELOCK_KINDS = ("sweep", "pair", "end")
# the specification's temperature range, which the ramp spans and the relock sweep stays in
TEMP_LOW_C = -20.0
TEMP_HIGH_C = 105.0
COLD_SEED = 11
TONE_SEED = 211
# Drift runs at the two ends of the N range only, because a ramp costs about 70 s of CPU.
# The ramp is hundreds of times faster than a die heats or cools, and slow enough that lock
# holds between hops (doc/logic.md).
DRIFT_N = (20, 26)
RAMP_C_PER_US = 0.5
RAMP_SEED = 307
# Supply searches: a bisection over 0..1 mV in 8 runs gives 1/256 mV. A step settles within
# 200 cycles, and the ripple is followed over 8 of its periods.
SUPPLY_SEED = 401
SUPPLY_RANGE_MV = 1.0
SUPPLY_RUNS = 8
STEP_CYCLES = 1000
RIPPLE_CYCLES = 2000
RIPPLE_MHZ = 1.0

# fine curve points: an odd number, at least three for the parabola and at most what the plant reads
CURVE_MOST = 9
# temperature and supply drift at the running code and the plate sag after a long standby;
# only the model bench measures them
DRIFT_KEYS = ["temp_c", "tempco_ppm_per_c", "pushing_mhz_per_mv", "sag_ppm"]
KEYS = ([f"dco_fast_ps.{band}" for band in range(32)]
        + [f"dco_slow_ps.{band}" for band in range(32)]
        + ["fine_step_ps"]
        + [f"prop_step_ps.{bit}" for bit in range(3)]
        + [f"{name}.{pol}" for name in ("start_ps", "first_fb_ps", "first_tcr_ps") for pol in (0, 1)]
        + ["first_modulus", "first_period_ps", "pol_step_ps", "div_delay_ps", "tcr_delay_ps",
           "bbpd_offset_ps", "bbpd_tcq_ps", "detector_noise_ps", "vdd", "preset_band", "preset_fine",
           "curve_band"]
        + DRIFT_KEYS)


class ModelError(Exception):
    pass


# Characterisation file

def load(path, drift=True):
    """Characterisation as {key: float}, with corner as a string; drift=False allows a file without DRIFT_KEYS."""
    params = {}
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        text = line.split("#", 1)[0].strip()
        if not text:
            continue
        key, sep, value = (part.strip() for part in text.partition("="))
        if not sep or not key or not value or " " in key:
            raise ModelError(f"{path}:{number}: garbled line {line!r}")
        if key in params:
            raise ModelError(f"{path}:{number}: {key} given twice")
        if key == "corner":
            params[key] = value
            continue
        try:
            params[key] = float(value)
        except ValueError:
            raise ModelError(f"{path}:{number}: {key} is not a number: {value!r}") from None
        if not math.isfinite(params[key]):
            raise ModelError(f"{path}:{number}: {key} is not finite")
    required = KEYS if drift else [key for key in KEYS if key not in DRIFT_KEYS]
    missing = [key for key in required + ["corner"] if key not in params]
    if missing:
        raise ModelError(f"{path}: missing {', '.join(missing[:5])}" + (" ..." if len(missing) > 5 else ""))
    try:
        detector_noise(params)
        curve_points(params)
    except ModelError as error:
        raise ModelError(f"{path}: {error}") from None
    return params


def curve_points(params):
    """Number of fine curve points in a characterisation, numbered from 0 in both keys."""
    counts = []
    for name in ("curve_fine", "curve_ps"):
        found = sorted(int(key.split(".", 1)[1]) for key in params
                       if key.startswith(f"{name}.") and key.split(".", 1)[1].isdigit())
        if found != list(range(len(found))):
            raise ModelError(f"{name} points must be numbered from 0 without a gap: {found}")
        counts.append(len(found))
    if counts[0] != counts[1]:
        raise ModelError(f"{counts[0]} curve codes against {counts[1]} curve periods")
    if counts[0] < 3 or counts[0] > CURVE_MOST or counts[0] % 2 == 0:
        raise ModelError(f"{counts[0]} curve points: the curve takes an odd number from 3 to {CURVE_MOST}")
    return counts[0]


def curve_keys(params):
    return [f"{name}.{index}" for name in ("curve_fine", "curve_ps") for index in range(curve_points(params))]


def detector_noise(params, noise_ps=None):
    """Timing noise at the detector (ps rms) that a run draws: the characterisation's own
    figure from the random-jitter budget, unless noise_ps is given."""
    if noise_ps is None:
        if "detector_noise_ps" not in params:
            raise ModelError("the characterisation has no detector_noise_ps")
        noise_ps = params["detector_noise_ps"]
    if isinstance(noise_ps, bool) or not isinstance(noise_ps, (int, float)) or not (
            math.isfinite(noise_ps) and noise_ps > 0):
        raise ModelError(f"detector noise {noise_ps!r} ps is not a noise")
    return float(noise_ps)


def write_params(params, folder):
    path = Path(folder) / "params.txt"
    path.parent.mkdir(parents=True, exist_ok=True)
    keys = ([key for key in KEYS if key not in DRIFT_KEYS] + curve_keys(params)
            + [key for key in DRIFT_KEYS if key in params])
    lines = [f"corner = {params['corner']}"] + [f"{key} = {float(params[key])!r}" for key in keys]
    path.write_text("\n".join(lines) + "\n")
    return path


# DCO curve

def bow(params):
    """Bow of the fine array as a fraction of the band's span, fitted to first_period_ps.

    The period is fast + span * x * (1 + bow * (1 - x)) with x = fine / 127, so the term
    is zero at both ends and meets the measured period at the preset code.
    """
    band, fine = params["preset_band"], params["preset_fine"]
    if band != int(band) or not 0 <= band <= 31 or fine != int(fine) or not 1 <= fine <= 126:
        raise ModelError(f"preset band {band}, fine {fine} is not a code inside the fine array")
    fast, slow = params[f"dco_fast_ps.{int(band)}"], params[f"dco_slow_ps.{int(band)}"]
    if slow <= fast:
        raise ModelError(f"band {int(band)} does not slow down with its fine code")
    x = fine / 127.0
    return (params["first_period_ps"] - fast - (slow - fast) * x) / ((slow - fast) * x * (1.0 - x))


def bowed_ps(params, band, fine, bow_fraction):
    fast, slow = params[f"dco_fast_ps.{band}"], params[f"dco_slow_ps.{band}"]
    x = fine / 127.0
    return fast + (slow - fast) * x * (1.0 + bow_fraction * (1.0 - x))


def curve_correction(params, band, fine, bow_fraction):
    """Measured curve less the bowed line in the curve's band, zero in the other bands.

    A least-squares parabola through the curve points stands for the curve between its end
    codes, and the difference tapers linearly to zero at both ends of the array. The curve
    runs at pol 1 and the bowed line at the mean of both pol.
    """
    if band != int(params["curve_band"]):
        return 0.0
    points = curve_points(params)
    codes = [params[f"curve_fine.{index}"] for index in range(points)]
    if any(code != int(code) or not 1 <= code <= 126 for code in codes) or any(
            later <= earlier for earlier, later in zip(codes, codes[1:])):
        raise ModelError("curve codes must rise inside the fine array")
    middle = codes[points // 2]
    fit = np.polyfit(np.array(codes) - middle,
                     [params[f"curve_ps.{index}"] - params["pol_step_ps"] / 2 for index in range(points)], 2)

    def difference(code):
        return float(np.polyval(fit, code - middle)) - bowed_ps(params, band, code, bow_fraction)

    if fine < codes[0]:
        return difference(codes[0]) * fine / codes[0]
    if fine > codes[-1]:
        return difference(codes[-1]) * (127 - fine) / (127 - codes[-1])
    return difference(fine)


def period_ps(params, band, fine, bow_fraction=None, pol=None):
    """Model DCO period at a band and fine code, prop off, at one pol or the mean of both."""
    if bow_fraction is None:
        bow_fraction = bow(params)
    side = 0.0 if pol is None else (0.5 if pol else -0.5)
    return (bowed_ps(params, band, fine, bow_fraction) + curve_correction(params, band, fine, bow_fraction)
            + side * params["pol_step_ps"])


# Specification limits

# (gear, figure, row of the limits file)
GEAR_ROWS = (("high", "bw_high_mhz", "bandwidth_high_gear"), ("low", "bw_low_mhz", "bandwidth_low_gear"))


def limit_max(name, path=LIMITS):
    """The max of one row of the specification's limits file."""
    try:
        spec = tomllib.loads(Path(path).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise ModelError(f"limits {path}: {error}") from None
    rows = [row for row in spec.get("spec", []) if row.get("name") == name]
    if len(rows) != 1:
        raise ModelError(f"limits {path}: {len(rows)} rows named {name}")
    value = rows[0].get("max")
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ModelError(f"limits {path}: row {name} has no max")
    return float(value)


def bandwidth_margins(figures, path=LIMITS):
    """(name, limit less figure in MHz) of both gears' bandwidth; positive is inside the limit."""
    lines = []
    for _, figure, row in GEAR_ROWS:
        value = figures.get(figure)
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise ModelError(f"no bandwidth {figure} to take a margin of: {value!r}")
        lines.append((figure.replace("_mhz", "_margin_mhz"), limit_max(row, path) - value))
    return lines


# One model run

def parse_output(text):
    """{name: [values, ...]} from 'name = v1 v2 ...' lines; ASSERT lines kept under 'assert'."""
    figures = {}
    for line in text.splitlines():
        if line.startswith("ASSERT"):
            figures.setdefault("assert", []).append(line)
            continue
        match = re.fullmatch(r"([A-Za-z_][\w.]*) = (.+)", line.strip())
        if match:
            figures.setdefault(match.group(1), []).append(match.group(2).split())
    return figures


def scalar(figures, name, kind=float):
    if name not in figures:
        raise ModelError(f"the model printed no {name}")
    if len(figures[name]) != 1 or len(figures[name][0]) != 1:
        raise ModelError(f"the model printed {name} {len(figures[name])} times")
    try:
        return kind(figures[name][0][0])
    except ValueError:
        raise ModelError(f"{name} = {figures[name][0][0]!r} is not a number") from None


def run_model(params, workdir, name, arguments, timeout=3600):
    if not MODEL.is_file():
        raise ModelError(f"{MODEL} is missing: run make model")
    folder = Path(workdir) / name
    folder.mkdir(parents=True, exist_ok=True)
    path = write_params(params, folder)
    command = ["vvp", "-n", str(MODEL), f"+params={path}", *arguments]
    done = subprocess.run(command, capture_output=True, text=True, timeout=timeout)
    text = done.stdout + done.stderr
    (folder / "model.log").write_text(" ".join(command) + "\n" + text)
    if done.returncode != 0 or "FATAL" in text or "$finish called" not in text:
        raise ModelError(f"model run {name} failed (exit {done.returncode}), see {folder / 'model.log'}")
    figures = parse_output(done.stdout)
    scalar(figures, "assert_failures", int)
    return figures


# KP in eighths of a fine unit, KI in ps
SETTINGS = ("kp_hi", "ki_hi_ps", "kp_lo", "ki_lo_ps", "lock_sum", "lol_sum", "run_limit")


def gain_arguments(gains):
    """Register values written over the logic's reset values; None keeps them all."""
    if gains is None:
        return []
    unknown = set(gains) - set(SETTINGS)
    if unknown:
        raise ModelError(f"unknown settings {sorted(unknown)}")
    return [f"+{key}={gains[key]}" for key in SETTINGS if key in gains]


# Figure assembly

def worst(values, expected=None):
    """Largest of {key: value}; every expected key must be there with a finite value."""
    if not values:
        raise ModelError("no values to pick the worst from")
    if expected is not None:
        missing = [key for key in expected if key not in values]
        if missing:
            raise ModelError(f"no value for {missing}")
    for key, value in values.items():
        if value is None or not isinstance(value, (int, float)) or not math.isfinite(value) or value < 0:
            raise ModelError(f"value {value!r} for {key} is not a time")
    return max(values.values())


def lock_time_ns(figures, name, wait_ns):
    """Lock time printed by the model, or the whole wait (a bound) when -1 says no lock."""
    value = scalar(figures, name)
    if value == -1:
        return wait_ns
    if not math.isfinite(value) or value <= 0 or value > wait_ns:
        raise ModelError(f"{name} = {value} is not a lock time within {wait_ns} ns")
    return value


def relock_times(figures, wait_ns):
    """Relock times of every wake, in ns; a wake without lock counts as the whole wait."""
    rows = figures.get("relock", [])
    if not rows:
        raise ModelError("the model printed no relock rows")
    times = []
    for index, row in enumerate(rows):
        if len(row) != RELOCK_FIELDS or int(row[0]) != index or row[-1] not in RELOCK_KINDS:
            raise ModelError(f"relock row {row} out of order")
        try:
            value = float(row[2])
        except ValueError:
            raise ModelError(f"relock row {row} has no time") from None
        # The wake moves the reference by up to half a DCO period, so a lock on the wait's
        # last edge can read up to one DCO period past the wait
        if value == -1:
            value = wait_ns
        elif not math.isfinite(value) or value <= 0 or value > wait_ns + WAKE_SHIFT_NS:
            raise ModelError(f"relock row {row} is not a lock time within {wait_ns} ns")
        times.append(value)
    return times


def relock_error_range(figures):
    """Smallest and largest frequency step (ppm, DCO faster positive) that the wakes covered."""
    rows = figures.get("relock", [])
    if not rows:
        raise ModelError("the model printed no relock rows")
    try:
        steps = [float(row[3]) for row in rows]
    except (IndexError, ValueError):
        raise ModelError(f"a relock row has no frequency step: {rows[:3]}") from None
    if not all(math.isfinite(step) for step in steps):
        raise ModelError("a relock row's frequency step is not a number")
    return min(steps), max(steps)


def relock_conditions(row):
    """{temp_step_c, sag_ppm, band, fine, kind} of one relock row."""
    if len(row) != RELOCK_FIELDS or row[-1] not in RELOCK_KINDS:
        raise ModelError(f"relock row {row} is not {RELOCK_FIELDS} fields ending in a kind of wake")
    try:
        found = {"temp_step_c": float(row[4]), "sag_ppm": float(row[5]), "band": int(row[6]), "fine": int(row[7])}
    except ValueError:
        raise ModelError(f"relock row {row} has no conditions") from None
    if not all(math.isfinite(value) for value in found.values()):
        raise ModelError(f"relock row {row} has no conditions")
    found["kind"] = row[-1]
    return found


# Slack on the printed steps, which carry one decimal of ppm and three of a C
STEP_SLACK_PPM = 1.0


def relock_coverage(rows_by_n, tempco_ppm_per_c, sag_ppm, temp_step_c=WAKE_TEMP_C):
    """(low, high) frequency step of the relock rows at every N, after checking that each row's
    step is its own temperature step and sag, that none passes what was asked, and that both
    worst pairs (temp_step_c cooler with the full sag, as much warmer with none) were reached,
    as well as a wake from each end of the fine array."""
    if not rows_by_n:
        raise ModelError("no relock rows to check")
    # the two extremes asked for; a negative tempco makes the cooler wake the faster
    cool = -temp_step_c * tempco_ppm_per_c + sag_ppm
    warm = temp_step_c * tempco_ppm_per_c
    asked_low, asked_high = min(cool, warm), max(cool, warm)
    low, high = math.inf, -math.inf
    for n, rows in rows_by_n.items():
        if not rows:
            raise ModelError(f"no relock rows at N = {n}")
        kinds = []
        for row in rows:
            found = relock_conditions(row)
            step = float(row[3])
            kinds.append(found["kind"])
            # a plate that leaks the other way slows the DCO, and its sag is negative
            sag_low, sag_high = min(0.0, sag_ppm) - STEP_SLACK_PPM, max(0.0, sag_ppm) + STEP_SLACK_PPM
            if abs(found["temp_step_c"]) > temp_step_c + 1e-3 or not sag_low <= found["sag_ppm"] <= sag_high:
                raise ModelError(f"relock row {row} at N = {n} steps past {temp_step_c} C or a sag of {sag_ppm} ppm")
            own = tempco_ppm_per_c * found["temp_step_c"] + found["sag_ppm"]
            if abs(step - own) > STEP_SLACK_PPM + abs(tempco_ppm_per_c) * 1e-3:
                raise ModelError(f"relock row {row} at N = {n}: step {step} ppm is not its own {own:.1f} ppm")
        if kinds.count("end") < 2 or kinds.count("pair") < 2:
            raise ModelError(f"relock rows at N = {n} lack the worst pairs or the wakes from the array's ends")
        pairs = [float(row[3]) for row in rows if row[-1] == "pair"]
        if min(pairs) > asked_low + STEP_SLACK_PPM or max(pairs) < asked_high - STEP_SLACK_PPM:
            raise ModelError(f"the worst pairs at N = {n} span {min(pairs)} to {max(pairs)} ppm, "
                             f"not {asked_low:.1f} to {asked_high:.1f} ppm")
        steps = [float(row[3]) for row in rows]
        low, high = min(low, min(steps)), max(high, max(steps))
    return low, high


def relock_worst(rows_by_n, wait_ns):
    """(N, row's conditions and time) of the slowest wake over every N; the first of equals."""
    found = None
    for n, rows in rows_by_n.items():
        times = relock_times({"relock": rows}, wait_ns)
        for row, time_ns in zip(rows, times):
            if found is None or time_ns > found["relock_ns"]:
                found = dict(relock_conditions(row), n=n, relock_ns=time_ns, step_ppm=float(row[3]))
    if found is None:
        raise ModelError("no relock rows")
    return found


def corner_3db(tones):
    """-3 dB point (MHz) of the jitter transfer from [(f_mhz, gain), ...].

    The gain must start above 1/sqrt(2); the point is where it first falls below,
    interpolated on log frequency. A curve that never falls gives the highest tone, which
    the bandwidth is at least, so a loop far too wide still fails its limit as a figure. A
    slipped cycle gives no point and fails.
    """
    level = 1.0 / math.sqrt(2.0)
    points = sorted(tones)
    if len(points) < 2:
        raise ModelError("the jitter transfer needs two tones or more")
    if len({f for f, _ in points}) != len(points):
        raise ModelError("two tones at one frequency")
    for f, gain in points:
        if not (math.isfinite(f) and math.isfinite(gain)) or f <= 0 or gain < 0:
            raise ModelError(f"tone ({f}, {gain}) is not a frequency and a gain")
    if points[0][1] < level:
        raise ModelError(f"gain {points[0][1]:.3f} at the lowest tone {points[0][0]} MHz is already below -3 dB")
    for (f0, g0), (f1, g1) in zip(points, points[1:]):
        if g1 < level:
            x = (g0 - level) / (g0 - g1)
            return math.exp(math.log(f0) + x * (math.log(f1) - math.log(f0)))
    return points[-1][0]


def tone_rows(figures):
    """(MHz, gain, phase in degrees) of every tone row; a slipped cycle fails."""
    rows = figures.get("tone", [])
    if not rows:
        raise ModelError("the model printed no tones")
    tones = []
    for row in rows:
        if len(row) != 4:
            raise ModelError(f"tone row {row} is not frequency, gain, slips and phase")
        try:
            f_mhz, gain, slips, phase = float(row[0]), float(row[1]), int(row[2]), float(row[3])
        except ValueError:
            raise ModelError(f"tone row {row} is not frequency, gain, slips and phase") from None
        if slips != 0:
            raise ModelError(f"the loop slipped {slips} cycles at {f_mhz} MHz")
        tones.append((f_mhz, gain, phase))
    return tones


def tone_gains(figures):
    return [(f_mhz, gain) for f_mhz, gain, _ in tone_rows(figures)]


def tone_transfer(figures):
    """[(MHz, H)] with H the complex jitter transfer from the reference to fb."""
    return [(f_mhz, gain * complex(math.cos(math.radians(phase)), math.sin(math.radians(phase))))
            for f_mhz, gain, phase in tone_rows(figures)]


def smallest(values, expected=None):
    """Least of {key: value}, checked as worst checks them; for a limit every N must meet."""
    worst(values, expected)
    return min(values.values())


def ramp_figures(figures):
    """Band hops, largest |phase error| within 64 cycles of a hop and over the whole ramp, and
    the cycles without lock."""
    hops = scalar(figures, "ramp_hops", int)
    hop_error, error = scalar(figures, "ramp_hop_error_ps"), scalar(figures, "ramp_error_ps")
    unlocked, cycles = scalar(figures, "ramp_unlocked_cycles", int), scalar(figures, "ramp_cycles", int)
    if hops < 0 or not all(math.isfinite(value) and value >= 0 for value in (hop_error, error)):
        raise ModelError(f"ramp figures {hops}, {hop_error}, {error} are not counts and errors")
    if hop_error > error:
        raise ModelError(f"the error after a hop ({hop_error} ps) exceeds the ramp's ({error} ps)")
    if not 0 <= unlocked <= cycles:
        raise ModelError(f"{unlocked} cycles without lock in a ramp of {cycles}")
    return {"ramp_hops": hops, "ramp_hop_error_ps": hop_error, "ramp_error_ps": error,
            "ramp_unlocked_cycles": unlocked}


def bisect(holds, low, high, runs):
    """Largest value in low..high for which holds() is true, to (high - low) / 2**runs.

    holds() is called exactly runs times. low is taken to hold and high is never tried, so a
    result within one step of high says the range is too small.
    """
    if runs < 1 or not low < high:
        raise ModelError(f"no bisection over {low}..{high} in {runs} runs")
    for _ in range(runs):
        middle = (low + high) / 2
        if holds(middle):
            low = middle
        else:
            high = middle
    return low


def supply_limit(figures, runs=SUPPLY_RUNS):
    """Largest held value of a supply search's probe rows (mV, held, error), 0 when none held."""
    rows = figures.get("probe", [])
    if len(rows) != runs:
        raise ModelError(f"the supply search has {len(rows)} probes, not {runs}")
    held_mv = [0.0]
    for row in rows:
        if len(row) != 3 or row[1] not in ("0", "1"):
            raise ModelError(f"probe row {row} is not a level, a verdict and an error")
        try:
            level, error = float(row[0]), float(row[2])
        except ValueError:
            raise ModelError(f"probe row {row} is not a level, a verdict and an error") from None
        if not (math.isfinite(level) and math.isfinite(error)) or level < 0 or error < 0:
            raise ModelError(f"probe row {row} is not a level, a verdict and an error")
        if row[1] == "1":
            held_mv.append(level)
    return max(held_mv)


def failure_count(counts):
    """Sum of assertion failures over runs; every run must have reported a count."""
    if not counts:
        raise ModelError("no runs to count failures over")
    total = 0
    for name, count in counts.items():
        if count is None or not isinstance(count, int) or count < 0:
            raise ModelError(f"run {name} reported no failure count")
        total += count
    return total


def tone_bins(frequencies_mhz=TONE_MHZ):
    """Tones placed on the DFT grid of one measurement window."""
    return [max(1, round(f / REF_MHZ * TONE_CYCLES)) for f in frequencies_mhz]


# Driver interface

def presets(params, n, workdir, gains=None, noise_ps=None):
    noise_ps = detector_noise(params, noise_ps)
    figures = run_model(params, workdir, f"presets_n{n}",
                        ["+mode=cold", f"+n={n}", f"+seed={COLD_SEED}", f"+lock_cycles={COLD_CYCLES}",
                         f"+noise_ps={noise_ps!r}", *gain_arguments(gains)])
    lock_time_ns(figures, "coldstart_ns", COLD_CYCLES * 1e3 / REF_MHZ)
    return {"band": scalar(figures, "preset_band", int), "fine": scalar(figures, "preset_fine", int),
            "fraction": scalar(figures, "preset_fraction", int), "m": scalar(figures, "wake_m", int),
            "pol": scalar(figures, "wake_pol", int), "scale": scalar(figures, "measured_scale", int)}


def step_response(params, n, band, fine, m, pol, ref_offset_ps, step_ps, step_cycle, cycles, workdir,
                  gains=None, noise_ps=0.0, fraction=0, scale=0):
    """Phase error at each cycle after a wake from presets; fraction is I's first 4 fraction bits,
    and a scale above 0 is written to the SCALE registers as the wake skips the measurement."""
    if not 0 <= fraction < 16:
        raise ModelError(f"fraction {fraction} does not fit 4 bits")
    if not 0 <= scale < 256:
        raise ModelError(f"scale {scale} does not fit 8 bits")
    figures = run_model(params, workdir, f"step_n{n}",
                        ["+mode=step", f"+n={n}", f"+band={band}", f"+fine={fine}", f"+fraction={fraction}", f"+m={m}",
                         f"+pol={pol}", f"+ref_offset_ps={ref_offset_ps}", f"+step_ps={step_ps}",
                         f"+step_cycle={step_cycle}", f"+cycles={cycles}", f"+noise_ps={noise_ps}",
                         f"+scale={scale}", *gain_arguments(gains)])
    rows = figures.get("phase", [])
    if [int(row[0]) for row in rows] != list(range(1, cycles + 1)):
        raise ModelError("step response rows are not cycles 1..cycles")
    return [float(row[1]) for row in rows]


# Filter fields that a state load sets, as the loop bench records them, then the codes
LOAD_FIELDS = ("integral", "dither", "kp_applied", "state", "boost", "boost_count", "slew_shift", "acquire",
               "have_decision", "last_decision", "window_on", "window_count", "window_sum", "run_length",
               "run_fail", "retry_left", "clamp_count", "window_gap", "fine", "prop", "wake_stage", "wake_count",
               "wake_round", "wake_run", "slew_up", "wake_sum", "wake_last")
ALIGN_TOLERANCE_PS = 0.01


def state_arguments(state, load_cycle, scale):
    """Plusargs that load a recorded filter state after the falling edge of load_cycle."""
    missing = [name for name in LOAD_FIELDS if name not in state]
    if missing:
        raise ModelError(f"the state lacks {', '.join(missing)}")
    for name in LOAD_FIELDS:
        value = state[name]
        if isinstance(value, bool) or not isinstance(value, int):
            raise ModelError(f"state field {name} = {value!r} is not an integer")
    if not 1 <= load_cycle or not 0 < scale < 256:
        raise ModelError(f"load cycle {load_cycle} or scale {scale} is out of range")
    return [f"+load_cycle={load_cycle}", f"+scale={scale}"] + [f"+load_{name}={state[name]}" for name in LOAD_FIELDS]


def state_response(params, n, presets, scale, ref_offset_ps, step_ps, step_cycle, cycles, state, phase_ps,
                   workdir):
    """Phase error at each cycle of a model run that takes up a transistor run's state.

    The model wakes from the transistors' presets with their reference offset and SCALE.
    After the falling edge of cycle step_cycle - 2 it takes the recorded filter state and
    codes, and the reference moves so that the phase error of cycle step_cycle - 1 is
    phase_ps. The DCO's edge before that cycle's reference rise does not depend on the
    reference, so a first run finds the move and a second one makes it.
    """
    load_cycle = step_cycle - 2
    if not math.isfinite(phase_ps):
        raise ModelError(f"phase error {phase_ps!r} at the load is not a number")
    arguments = ["+mode=step", f"+n={n}", f"+band={presets['band']}", f"+fine={presets['fine']}",
                 f"+fraction={presets['fraction']}", f"+m={presets['m']}", f"+pol={presets['pol']}",
                 f"+ref_offset_ps={ref_offset_ps}", f"+step_ps={step_ps}", f"+step_cycle={step_cycle}",
                 f"+cycles={cycles}", "+noise_ps=0", *state_arguments(state, load_cycle, scale)]

    def phases(align):
        figures = run_model(params, workdir, f"state_n{n}", arguments + [f"+align_ps={align}"])
        rows = figures.get("phase", [])
        if [int(row[0]) for row in rows] != list(range(1, cycles + 1)):
            raise ModelError("state response rows are not cycles 1..cycles")
        if scalar(figures, "loaded_cycle", int) != load_cycle:
            raise ModelError("the model did not load the state")
        return [float(row[1]) for row in rows]

    first = phases(0.0)[load_cycle]
    if not math.isfinite(first):
        raise ModelError(f"the model has no phase error at cycle {load_cycle + 1}")
    aligned = phases(first - phase_ps)
    if abs(aligned[load_cycle] - phase_ps) > ALIGN_TOLERANCE_PS:
        raise ModelError(f"cycle {load_cycle + 1} reads {aligned[load_cycle]:.3f} ps after the move, "
                         f"not {phase_ps:.3f} ps")
    return aligned


def tone_amplitude(noise_ps):
    """Reference tone (ps) of a jitter-transfer run. A bang-bang detector's gain falls as the
    jitter at its input grows, so the tone stays well inside the detector noise."""
    return TONE_FRACTION * detector_noise({}, noise_ps)


def bandwidth_arguments(n, gear_high, seed, noise_ps, tones_mhz=TONE_MHZ, gains=None, end=None):
    """Plusargs of a jitter-transfer run with one gear held, its tone set by the noise; end
    places the loop near that end of the fine array after its cold start."""
    if end is not None and end not in BANDWIDTH_ENDS:
        raise ModelError(f"no end of the fine array called {end!r}")
    arguments = ["+mode=bandwidth", f"+seed={seed}", f"+gear_high={int(gear_high)}", f"+lock_cycles={COLD_CYCLES}"]
    arguments += [f"+tone{index}={bin}" for index, bin in enumerate(tone_bins(tones_mhz))]
    arguments += [f"+tone_ps={tone_amplitude(noise_ps)!r}"] + ([f"+bandwidth_end={end}"] if end else [])
    return arguments + [f"+n={n}", f"+noise_ps={noise_ps!r}", *gain_arguments(gains)]


def bandwidth_run(params, workdir, gear, n, seed, gains=None, noise_ps=None, end=None, tones_mhz=TONE_MHZ):
    """Output of one jitter-transfer run; seed numbers the runs that one bandwidth averages."""
    if gear not in ("high", "low") or seed < 0:
        raise ModelError(f"no bandwidth run of gear {gear!r} and seed {seed}")
    noise_ps = detector_noise(params, noise_ps)
    arguments = bandwidth_arguments(n, gear == "high", TONE_SEED + n + 1000 * seed, noise_ps, tones_mhz, gains, end)
    return run_model(params, workdir, f"{gear}_n{n}_s{seed}" + (f"_{end}" if end else ""), arguments)


def mean_transfer(outputs):
    """[(MHz, H)] with H the mean over runs of the complex jitter transfer."""
    if not isinstance(outputs, list) or not outputs:
        raise ModelError("no list of jitter-transfer runs to average")
    found = [tone_transfer(output) for output in outputs]
    frequencies = [f_mhz for f_mhz, _ in found[0]]
    if any([f_mhz for f_mhz, _ in transfer] != frequencies for transfer in found):
        raise ModelError("the seeds' runs gave different tones")
    return [(f_mhz, sum(transfer[index][1] for transfer in found) / len(found))
            for index, f_mhz in enumerate(frequencies)]


def bandwidth_mhz(outputs):
    """-3 dB point of the mean jitter transfer of one gear's runs."""
    return corner_3db([(f_mhz, abs(h)) for f_mhz, h in mean_transfer(outputs)])


def wake_sag(params):
    """The plate sag (ppm) that the relock sweep spreads over its wakes, from the model bench."""
    value = params.get("sag_ppm")
    if value is None:
        raise ModelError("the relock sweep needs sag_ppm, the plate sag that the model bench measures")
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ModelError(f"sag_ppm = {value!r} is not a number")
    return float(value)


def one_run(params, workdir, kind, n, gains, noise_ps=None):
    noise_ps = detector_noise(params, noise_ps)
    if kind == "cold":
        arguments = ["+mode=cold", f"+seed={COLD_SEED + n}", f"+lock_cycles={COLD_CYCLES}"]
    elif kind == "relock":
        arguments = ["+mode=relock", f"+seed={RELOCK_SEED + n}", f"+wakes={RELOCK_WAKES}",
                     f"+lock_cycles={COLD_CYCLES}", f"+relock_cycles={RELOCK_CYCLES}",
                     f"+wake_temp_c={WAKE_TEMP_C}", f"+wake_sag_ppm={wake_sag(params)!r}",
                     f"+temp_low_c={TEMP_LOW_C}", f"+temp_high_c={TEMP_HIGH_C}"]
    else:
        raise ModelError(f"no model run of kind {kind!r}")
    arguments += [f"+n={n}", f"+noise_ps={noise_ps!r}", *gain_arguments(gains)]
    return kind, n, run_model(params, workdir, f"{kind}_n{n}", arguments)


DRIFT_KINDS = ("ramp", "supply_step", "ripple")


def supply_search(params, workdir, kind, n, gains=None, runs=SUPPLY_RUNS, noise_ps=None):
    """Bisection for the largest supply step or ripple that keeps every phase error within the
    lock bound, as one output: a 'probe = mV held error' row a run and the failures of all.

    Every probe is a cold start with the same seed, so the probes differ only in the level.
    A step goes from the corner's vdd to the level and back, so steps of both signs must hold.
    """
    noise_ps = detector_noise(params, noise_ps)
    rows, counts = [], {}

    def holds(level):
        name = f"{kind}_n{n}_{len(rows)}"
        arguments = [f"+mode={kind}", f"+n={n}", f"+seed={SUPPLY_SEED + n}", f"+lock_cycles={COLD_CYCLES}",
                     f"+supply_mv={level!r}", f"+noise_ps={noise_ps!r}", *gain_arguments(gains)]
        if kind == "ripple":
            arguments += [f"+supply_cycles={RIPPLE_CYCLES}", f"+ripple_mhz={RIPPLE_MHZ}"]
        else:
            arguments += [f"+supply_cycles={STEP_CYCLES}"]
        figures = run_model(params, workdir, name, arguments)
        held = scalar(figures, "supply_held", int)
        rows.append([repr(level), str(held), repr(scalar(figures, "supply_error_ps"))])
        counts[name] = scalar(figures, "assert_failures", int)
        return held == 1

    bisect(holds, 0.0, SUPPLY_RANGE_MV, runs)
    return {"probe": rows, "assert_failures": [[str(failure_count(counts))]]}


def drift_run(params, workdir, kind, n, gains, noise_ps=None):
    noise_ps = detector_noise(params, noise_ps)
    if kind == "ramp":
        arguments = ["+mode=ramp", f"+n={n}", f"+seed={RAMP_SEED + n}", f"+lock_cycles={COLD_CYCLES}",
                     f"+ramp_c_per_us={RAMP_C_PER_US}", f"+ramp_high_c={TEMP_HIGH_C}", f"+ramp_low_c={TEMP_LOW_C}",
                     f"+noise_ps={noise_ps!r}", *gain_arguments(gains)]
        return kind, n, run_model(params, workdir, f"ramp_n{n}", arguments)
    return kind, n, supply_search(params, workdir, kind, n, gains, noise_ps=noise_ps)


def lock_transfer(params, n, noise_ps, workdir, tones_mhz, seeds=1, jobs=1, gains=None):
    """Jitter transfer in lock (low gear held) at the given detector noise, [(MHz, H)], the mean
    of H over runs with seeds fixed apart."""
    if not noise_ps > 0 or seeds < 1:
        raise ModelError(f"noise {noise_ps} ps and {seeds} seeds must both be above zero")

    def one(seed):
        return bandwidth_run(params, Path(workdir) / "lock_transfer", "low", n, seed, gains, noise_ps,
                             tones_mhz=tones_mhz)

    with ThreadPoolExecutor(max_workers=max(1, jobs)) as pool:
        return mean_transfer(list(pool.map(one, range(seeds))))


def run_all(params, workdir, jobs=1, gains=None, noise_ps=None):
    noise_ps = detector_noise(params, noise_ps)
    # the drift jobs go first because they are the longest
    jobs_list = [(kind, n) for kind in DRIFT_KINDS for n in DRIFT_N]
    jobs_list += [(kind, n) for kind in ("cold", "relock") for n in N_VALUES]
    jobs_list += [(gear, n, seed) for gear in ("high", "low") for n in N_VALUES for seed in range(BANDWIDTH_SEEDS)]

    def job_run(job):
        if len(job) == 3:
            return job, bandwidth_run(params, workdir, *job, gains, noise_ps)
        if job[0] in DRIFT_KINDS:
            return job, drift_run(params, workdir, job[0], job[1], gains, noise_ps)[2]
        return job, one_run(params, workdir, job[0], job[1], gains, noise_ps)[2]

    with ThreadPoolExecutor(max_workers=max(1, jobs)) as pool:
        results = list(pool.map(job_run, jobs_list))
    figures = {}
    for job, output in results:
        if len(job) == 3:
            figures.setdefault(job[:2], []).append(output)
        else:
            figures[job] = output

    result = assemble(figures)
    low, high = relock_coverage(result["relock_rows"], params["tempco_ppm_per_c"], wake_sag(params))
    result["relock_asked_low_ppm"], result["relock_asked_high_ppm"] = low, high
    return result


def assemble(figures):
    """Sign-off figures from the runs' outputs, {(kind, n): parsed output}, where each gear's
    bandwidth at N has the list of its seeds' outputs.

    A run that did not lock gives its whole wait, so an unmet row still has a figure.
    Only a missing or garbled output raises, after every row has been tried.
    """
    cold_ns = COLD_CYCLES * 1e3 / REF_MHZ
    relock_ns = RELOCK_CYCLES * 1e3 / REF_MHZ
    rows = {"coldstart_us": lambda n: lock_time_ns(figures["cold", n], "coldstart_ns", cold_ns) / 1000.0,
            "relock_ns": lambda n: max(relock_times(figures["relock", n], relock_ns)),
            "bw_high_mhz": lambda n: bandwidth_mhz(figures["high", n]),
            "bw_low_mhz": lambda n: bandwidth_mhz(figures["low", n])}
    drift_rows = {name: lambda n, name=name: ramp_figures(figures["ramp", n])[name]
                  for name in ("ramp_hops", "ramp_hop_error_ps", "ramp_error_ps", "ramp_unlocked_cycles")}
    drift_rows.update(supply_step_mv=lambda n: supply_limit(figures["supply_step", n]),
                      supply_ripple_mv=lambda n: supply_limit(figures["ripple", n]))
    per_n, problems = {}, []
    for group, n_values in ((rows, N_VALUES), (drift_rows, DRIFT_N)):
        for row, figure in group.items():
            per_n[row] = {}
            for n in n_values:
                try:
                    per_n[row][n] = figure(n)
                except (ModelError, KeyError) as error:
                    problems.append(f"{row} at N = {n}: {error}")
    counts = {}
    for (kind, n), output in figures.items():
        for seed, one in (enumerate(output) if isinstance(output, list) else [(None, output)]):
            name = f"{kind}_n{n}" + ("" if seed is None else f"_s{seed}")
            try:
                counts[name] = scalar(one, "assert_failures", int)
            except ModelError as error:
                problems.append(f"{name}: {error}")
    if problems:
        raise ModelError("; ".join(problems) + f"; rows found: {per_n}")

    result = {row: worst(per_n[row], N_VALUES) for row in rows}
    for row in drift_rows:
        result[row] = (smallest if row.startswith("supply") else worst)(per_n[row], DRIFT_N)
    result["ramp_drift_failures"] = sum(scalar(figures["ramp", n], "assert_drift", int) for n in DRIFT_N)
    result["assert_failures"] = failure_count(counts)
    result["cold_unlocked"] = sum(scalar(figures["cold", n], "coldstart_ns") == -1 for n in N_VALUES)
    result["relock_unlocked"] = sum(float(row[2]) == -1 for n in N_VALUES for row in figures["relock", n]["relock"])
    result["per_n"] = per_n
    result["relock_rows"] = {n: figures["relock", n]["relock"] for n in N_VALUES}
    ranges = [relock_error_range(figures["relock", n]) for n in N_VALUES]
    result["relock_step_low_ppm"] = min(low for low, _ in ranges)
    result["relock_step_high_ppm"] = max(high for _, high in ranges)
    worst_wake = relock_worst(result["relock_rows"], relock_ns)
    result.update({f"relock_worst_{name}": worst_wake[name] for name in ("n", "temp_step_c", "sag_ppm", "band", "fine",
                                                                           "step_ppm")})
    result["relock_end_ns"] = max(time for n in N_VALUES
                                  for row, time in zip(figures["relock", n]["relock"],
                                                       relock_times(figures["relock", n], relock_ns))
                                  if row[-1] == "end")
    result["lock_windows"] = {n: {name: scalar(figures["relock", n], name, int) for name in
                                  ("locked_longest_run", "locked_largest_sum", "locked_cycles_lost")}
                              for n in N_VALUES if "locked_longest_run" in figures["relock", n]}
    return result


def main(argv):
    if len(argv) < 2:
        print("usage: runs.py PARAMS [WORKDIR] [JOBS]")
        return 2
    params = load(argv[1])
    workdir = Path(argv[2]) if len(argv) > 2 else ROOT / "build" / "model" / "runs"
    jobs = int(argv[3]) if len(argv) > 3 else int(os.environ.get("MODEL_JOBS", "1"))
    result = run_all(params, workdir, jobs)
    print(f"detector_noise_ps = {params['detector_noise_ps']!r}")
    for key in ("coldstart_us", "relock_ns", "bw_high_mhz", "bw_low_mhz", "assert_failures", "cold_unlocked",
                "relock_unlocked", "ramp_hops", "ramp_hop_error_ps", "ramp_error_ps", "ramp_unlocked_cycles",
                "supply_step_mv", "supply_ripple_mv", "ramp_drift_failures", "relock_step_low_ppm",
                "relock_step_high_ppm", "relock_worst_n", "relock_worst_temp_step_c", "relock_worst_sag_ppm",
                "relock_worst_band", "relock_worst_fine", "relock_worst_step_ppm", "relock_end_ns"):
        print(f"model.{key} = {result[key]}")
    for name, margin in bandwidth_margins(result):
        print(f"model.{name} = {margin:g}")
    for key, values in result["per_n"].items():
        print(key, " ".join(f"{n}:{value:.3f}" for n, value in values.items()))
    for n, window in result["lock_windows"].items():
        print(f"locked windows N = {n}: " + ", ".join(f"{name} {value}" for name, value in window.items()))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
