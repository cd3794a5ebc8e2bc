#!/usr/bin/env python3
"""Characterisation of every block on transistors for the model, then the model's runs."""

import argparse
import math
import os
import resource
import sys
import time as clock
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "model"))
import edge_noise  # noqa: E402
import jitter_budget  # noqa: E402
import measure  # noqa: E402
import restart as restart_bench  # noqa: E402
import ring_noise  # noqa: E402
import runs  # noqa: E402
import spice  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
TOP = ROOT / "cells" / "havrik.spice"
CELLS = ["refbuf", "dco", "prescaler", "counters", "retime", "bbpd", "outbuf"]

BANDS = 32
FINE_UNITS = 127
T_REF = 4e-9
TARGET_PERIOD = 1 / 6.25e9
FIRST_MODULUS = 25

EN_RISE = 50e-12
SCAN_SKIP = 2
SCAN_COUNT = 2
PROBE_PERIODS = [250e-12, 750e-12]
STEP_MAX = 2e-12
SCAN_STEP_MAX = 4e-12
PROBE_STEP_MAX = 2.5e-12
DIFF_SKIP = 4
DIFF_COUNT = 24
DIFF_FINE = 4

# Fine curve of the preset band around the code that runs on target, each point a restart
# of the whole top as the loop runs it, over two whole divider counts. The ring's period
# moves by 0.14 ps at tt between a 1 ps and a 3 ps largest step, so the curve runs at the
# loop's own largest step for the corner.
CURVE_OFFSETS = (-12, -6, 0, 6, 12)
CURVE_COUNTS = 2
LOOP_STEP_MAX = 3e-12
LOOP_STEP_MAX_CORNER = {"ff": 2e-12}

# Drift of the running code: the curve's middle point rerun at both temperature ends at the
# corner's supply, and with the top's supply 10 mV either side at the corner's temperature
DRIFT_TEMPS = (-20, 105)
DRIFT_SUPPLY = 0.01
# The drift decks run over one whole count, against the curve's middle over its first count,
# because the figures are differences of periods and the period's creep after run is common
# to them all.
DRIFT_COUNTS = 1
DRIFT_POINTS = {
    "cold": {"temp": DRIFT_TEMPS[0]},
    "hot": {"temp": DRIFT_TEMPS[1]},
    "high": {"supply": DRIFT_SUPPLY},
    "low": {"supply": -DRIFT_SUPPLY},
}
DRIFT_KEYS = runs.DRIFT_KEYS
# The ring runs 9 % slower at 105 C than at 25 C (tt) and 17 % slower than at -20 C (ff), so a
# drift point's stop time allows for a period 25 % longer than the curve's.
DRIFT_STRETCH = 1.25

REF_EDGE = 20e-12
PARK_RISE = 0.5e-9
WAKE_RISE = 2.0e-9
RUN_REQ_RISE = 1.3e-9

DETECTOR_REF_DELAY = 25e-12
DETECTOR_FB_DELAY = 55e-12
DETECTOR_SWEEP = [sign * step * 0.5e-12 for step in range(5, 0, -1) for sign in (-1, 1)] + [0.0]
DETECTOR_WARMUP = [-10e-12, 10e-12]
DETECTOR_GUARD = 1.5e-12
DETECTOR_SAMPLE = 1e-9
DETECTOR_STEP_MAX = 6e-12
DETECTOR_STEP_FINE = 0.5e-12

KEYS = (["corner", "vdd"]
        + [f"dco_fast_ps.{band}" for band in range(BANDS)]
        + [f"dco_slow_ps.{band}" for band in range(BANDS)]
        + ["fine_step_ps"] + [f"prop_step_ps.{bit}" for bit in range(3)]
        + [f"{name}.{pol}" for name in ("start_ps", "first_fb_ps", "first_tcr_ps") for pol in (0, 1)]
        + ["first_modulus", "first_period_ps", "pol_step_ps", "div_delay_ps", "tcr_delay_ps",
           "bbpd_offset_ps", "bbpd_tcq_ps", "detector_noise_ps", "preset_band", "preset_fine", "curve_band"]
        + [f"{name}.{index}" for name in ("curve_fine", "curve_ps") for index in range(len(CURVE_OFFSETS))]
        + DRIFT_KEYS)
MODEL_FIGURES = ("coldstart_us", "relock_ns", "bw_high_mhz", "bw_low_mhz", "assert_failures", "ramp_hops",
                 "ramp_hop_error_ps", "ramp_error_ps", "ramp_unlocked_cycles", "supply_step_mv", "supply_ripple_mv",
                 "relock_step_low_ppm", "relock_step_high_ppm", "relock_end_ns", "relock_worst_n",
                 "relock_worst_temp_step_c", "relock_worst_sag_ppm", "relock_worst_band", "relock_worst_fine")

FINE = [f"fine{k}" for k in range(FINE_UNITS)]
BAND = [f"band{k}" for k in range(5)]
PROP = [f"prop{k}" for k in range(3)]


class BenchError(Exception):
    pass


# codes

def code_levels(band, fine, prop=0):
    """Level (0 or 1) of every dco code line; prop counts eighths of a fine unit."""
    if not 0 <= band < BANDS or not 0 <= fine <= FINE_UNITS or not 0 <= prop <= 7:
        raise ValueError(f"no code band {band} fine {fine} prop {prop}")
    levels = {f"band{k}": band >> k & 1 for k in range(5)}
    levels.update({f"fine{k}": int(k < fine) for k in range(FINE_UNITS)})
    levels.update({f"prop{k}": prop >> k & 1 for k in range(3)})
    return levels


def pick_code(fast, slow, target):
    """(band, fine) whose fine span holds the target period nearest its middle."""
    fast, slow = np.asarray(fast, float), np.asarray(slow, float)
    if fast.shape != slow.shape or np.any(slow <= fast):
        raise BenchError("every band must slow down with its fine code")
    position = (target - fast) / (slow - fast)
    inside = np.nonzero((position >= 0) & (position <= 1))[0]
    if not len(inside):
        raise BenchError(f"no band holds a period of {target * 1e12:.2f} ps")
    band = int(inside[np.argmin(np.abs(position[inside] - 0.5))])
    return band, int(np.rint(position[band] * FINE_UNITS))


# edge arithmetic

def mean_period(edges, skip, count):
    """Mean period over count cycles after the first skip rising edges."""
    edges = np.asarray(edges, float)
    if len(edges) < skip + count + 1:
        raise measure.WaveError(f"{len(edges)} rising edges; {skip + count + 1} are needed")
    return (edges[skip + count] - edges[skip]) / count


def period_change(base, other, skip, count):
    """Period of other minus period of base, fitted over the same cycles of both.

    Both rings start on the same enable edge, so their kth edges stay within a fraction of
    a period while the difference grows by the period change each cycle.
    """
    base, other = np.asarray(base, float), np.asarray(other, float)
    if min(len(base), len(other)) < skip + count + 1:
        raise measure.WaveError(f"{min(len(base), len(other))} rising edges; {skip + count + 1} are needed")
    base, other = base[skip:skip + count + 1], other[skip:skip + count + 1]
    lag = other - base
    if np.max(np.abs(lag)) > 0.5 * np.min(np.diff(base)):
        raise measure.WaveError("the two rings are more than half a period apart")
    return float(np.polyfit(np.arange(count + 1), lag, 1)[0])


def first_after(edges, start, what):
    edges = np.asarray(edges, float)
    later = edges[edges > start]
    if not len(later):
        raise measure.WaveError(f"no {what} edge after {start * 1e9:.4f} ns")
    return float(later[0])


def latest_before(edges, stop, within, what):
    """The last edge before stop, which must lie within the given time of it."""
    edges = np.asarray(edges, float)
    earlier = edges[edges < stop]
    if not len(earlier) or stop - earlier[-1] > within:
        raise measure.WaveError(f"no {what} edge within {within * 1e12:.1f} ps before {stop * 1e9:.4f} ns")
    return float(earlier[-1])


def single_rise(edges, after, what):
    edges = np.asarray(edges, float)
    edges = edges[edges > after]
    if len(edges) != 1:
        raise measure.WaveError(f"{what} rose {len(edges)} times after {after * 1e9:.3f} ns; once is expected")
    return float(edges[0])


def restart_figures(edges, modulus, park_end):
    """Start, first tcr and first fb after run's rise, the period, and the running divider delays.

    edges holds the rising edges of run, tap (the DCO output), pre, tcr and fb. The running
    count is the last tcr of the run, traced back through its pre edge to the tap edge.
    """
    run = single_rise(edges["run"], park_end, "run")
    tap = np.asarray(edges["tap"], float)
    steady = tap[tap > run + 1e-9]
    if len(steady) < 8:
        raise measure.WaveError(f"{len(steady)} tap edges in the steady part; 8 are needed")
    period = (steady[-1] - steady[0]) / (len(steady) - 1)

    last_tcr = np.asarray(edges["tcr"], float)
    last_tcr = last_tcr[last_tcr > run]
    if not len(last_tcr) or last_tcr[-1] - run < (modulus - 2) * period:
        raise measure.WaveError("the run holds no whole count after the release")
    tcr = float(last_tcr[-1])
    pre = latest_before(edges["pre"], tcr, 4 * period, "pre")
    cause = latest_before(tap, pre, period, "tap")
    fb = first_after(edges["fb"], tcr, "fb")
    if fb - tcr > 0.5e-9:
        raise measure.WaveError("fb did not follow the running tcr within 0.5 ns")
    return {
        "start": first_after(tap, run, "tap") - run,
        "first_tcr": first_after(edges["tcr"], run, "tcr") - run,
        "first_fb": first_after(edges["fb"], run, "fb") - run,
        "period": period,
        "tcr_delay": tcr - cause,
        "div_delay": fb - cause,
        "count_edges": int(np.count_nonzero((tap > run) & (tap <= cause + 1e-15))),
    }


# detector

def cycle_decisions(ref_rises, fb_rises, early_time, early, vdd, sample=DETECTOR_SAMPLE):
    """(phase, decision) for each reference rise: phase = ref - fb (positive: fb leads), decision
    early's level a sample time after the rise. A cycle without exactly one fb rise within half a
    period, or an early between 20 % and 80 % of vdd, fails."""
    ref_rises, fb_rises = np.asarray(ref_rises, float), np.asarray(fb_rises, float)
    early_time, early = np.asarray(early_time, float), np.asarray(early, float)
    phases, decided = [], []
    for edge in ref_rises:
        near = fb_rises[np.abs(fb_rises - edge) < T_REF / 2]
        if len(near) != 1:
            raise measure.WaveError(f"{len(near)} fb edges near the reference rise at {edge * 1e9:.3f} ns")
        if edge + sample > early_time[-1]:
            raise measure.WaveError(f"the run ends before early is sampled at {(edge + sample) * 1e9:.3f} ns")
        level = np.interp(edge + sample, early_time, early)
        if 0.2 * vdd < level < 0.8 * vdd:
            raise measure.WaveError(f"early is undecided after the reference rise at {edge * 1e9:.3f} ns")
        phases.append(edge - near[0])
        decided.append(int(level >= 0.8 * vdd))
    return np.array(phases), np.array(decided)


def decision_flip(phases, decided):
    """(offset, bracket): midway between the largest phase read late and the smallest read early."""
    phases, decided = np.asarray(phases, float), np.asarray(decided)
    if phases.shape != decided.shape or not len(phases):
        raise measure.WaveError("one decision for each phase is needed")
    late, early = phases[decided == 0], phases[decided == 1]
    if not len(late) or not len(early):
        raise measure.WaveError("the sweep does not cross the detector's flip")
    low, high = float(np.max(late)), float(np.min(early))
    if low >= high:
        raise measure.WaveError(f"decisions are not monotonic in phase ({low * 1e12:.2f} ps read late, "
                                f"{high * 1e12:.2f} ps early)")
    return (low + high) / 2, high - low


def clock_to_early(ref_rises, early_rises, early_falls, phases, offset, guard=DETECTOR_GUARD):
    """Largest delay from a reference rise to early's change, over the cycles that change it and
    lie at least guard from the flip."""
    delays = []
    changes = np.sort(np.concatenate([np.asarray(early_rises, float), np.asarray(early_falls, float)]))
    for edge, phase in zip(ref_rises, phases):
        if abs(phase - offset) < guard:
            continue
        after = changes[(changes > edge) & (changes < edge + T_REF / 2)]
        if len(after):
            delays.append(after[0] - edge)
    if not delays:
        raise measure.WaveError("no decision changed early away from the flip")
    return float(max(delays))


# drift

def drift_figures(middle, periods):
    """(tempco in ppm/C, pushing in MHz/mV) of the frequency from the middle and drift periods, s."""
    for name in DRIFT_POINTS:
        if name not in periods or periods[name] is None:
            raise BenchError(f"no {name} period for the drift figures")
    checked = {name: float(periods[name]) for name in DRIFT_POINTS}
    checked["middle"] = float(middle)
    for name, period in checked.items():
        if not math.isfinite(period) or period <= 0:
            raise BenchError(f"the {name} period is {period}")
    frequency = {name: 1 / period for name, period in checked.items()}
    tempco = (frequency["hot"] - frequency["cold"]) / frequency["middle"] / (DRIFT_TEMPS[1] - DRIFT_TEMPS[0])
    pushing = (frequency["high"] - frequency["low"]) / (2 * DRIFT_SUPPLY)
    return tempco * 1e6, pushing * 1e-9


def plate_sag(env, band, fine):
    """The restart bench's long standby at env's corner and temperature, with its calibration."""
    return restart_bench.standby_sag(env, band, fine)


def sag_figure(found):
    """Plate sag (ppm, DCO faster positive) from the long standby's figures: the second whole
    count's frequency against the calibration's running period."""
    try:
        second, running = (found[key] for key in ("second_period", "running_period"))
    except (KeyError, TypeError):
        raise BenchError(f"the long standby gave no periods: {found!r}") from None
    for name, period in (("second count's", second), ("running", running)):
        if isinstance(period, bool) or not isinstance(period, (int, float)) or not math.isfinite(period) or period <= 0:
            raise BenchError(f"the long standby's {name} period {period!r} is not a period")
    return (running / second - 1) * 1e6


# parameters file

def file_keys(drift=True):
    return KEYS if drift else [key for key in KEYS if key not in DRIFT_KEYS]


def check_params(values, drift=True):
    missing = [key for key in file_keys(drift) if key not in values]
    if missing:
        raise BenchError(f"characterisation lacks {', '.join(missing)}")
    for key in file_keys(drift):
        if key != "corner" and not math.isfinite(float(values[key])):
            raise BenchError(f"{key} is not a finite number")


def params_text(values, origin, drift=True):
    check_params(values, drift)
    lines = [f"# Generated by {origin} on schematic transistors; times in ps."]
    for note in values.get("notes", []):
        lines.append(f"# {note}")
    for key in file_keys(drift):
        value = values[key]
        lines.append(f"{key} = {value}" if isinstance(value, (str, int)) else f"{key} = {value:.5f}")
    return "\n".join(lines) + "\n"


def model_figures(result):
    """The model's figures as (name, value) lines, in a fixed order; any missing or non-number fails."""
    lines = []
    for name in MODEL_FIGURES:
        if name not in result:
            raise BenchError(f"the model gave no {name}")
        try:
            value = float(result[name])
        except (TypeError, ValueError):
            raise BenchError(f"the model's {name} is not a number: {result[name]!r}") from None
        if not math.isfinite(value):
            raise BenchError(f"the model's {name} is {value}")
        lines.append((name, value))
    return lines


# decks

def head(title, env, options, temp=None, supply=0.0):
    """Title, includes and options, and vdda at vdd moved by supply (V)."""
    lines = [f"* {title}", f".include {env['header']}"]
    # ngspice takes the last .temp of a deck, so this line overrides the header's own. An
    # `.option temp=` in its place would be ignored, because the header's .temp wins over it.
    if temp is not None:
        lines.append(f".temp {temp:g}")
    lines += [f".include {env['netlist']}", f".option method=trap {options}"]
    lines.append(f"vsupply vdda 0 dc {{vdd{supply:+g}}}" if supply else "vsupply vdda 0 dc {vdd}")
    return lines


def dco_with_loads(tag, en, codes):
    """One ring with the prescaler and the output buffer on their taps, parked together as in the loop."""
    out = f"dco_out{tag}"
    return [
        f"xdco{tag} {en} {codes['pol']} " + " ".join(codes[name] for name in BAND + FINE + PROP)
        + f" {out} dco_clk{tag} vdda 0 dco",
        f"xprescaler{tag} {out} lo {en} pre{tag} vdda 0 prescaler",
        f"xoutbuf{tag} dco_clk{tag} clk_out{tag} vdda 0 outbuf",
        f"cserializer{tag} clk_out{tag} 0 30f",
        f"cw_dco_out{tag} {out} 0 {{0.15f*wlf*cfac}}",
        f"cw_dco_clk{tag} dco_clk{tag} 0 {{0.15f*wlf*cfac}}",
        f"cw_pre{tag} pre{tag} 0 {{0.3f*wlf*cfac}}",
    ]


def tied_codes(band, fine, prop=0, pol=0):
    codes = {name: "hi" if level else "lo" for name, level in code_levels(band, fine, prop).items()}
    codes["pol"] = "hi" if pol else "lo"
    return codes


def scan_deck(env, points, timing, files):
    """The points in turn, each a fresh start of one ring, codes set by alter."""
    lines = head("dco periods", env, "rshunt=1e9")
    lines += ["vhi hi 0 dc {vdd}", "vlo lo 0 dc 0", f"ven en 0 pwl(0 0 {EN_RISE:g} 0 {EN_RISE + 15e-12:g} {{vdd}})"]
    names = BAND + FINE + PROP
    lines += [f"v{name} {name} 0 dc 0" for name in names]
    lines += dco_with_loads("", "en", {**{name: name for name in names}, "pol": "lo"})
    lines += [".control", "set wr_singlescale", "set wr_vecnames", "save v(dco_out)"]
    state = dict.fromkeys(names, 0)
    for (band, fine), (step, stop), name in zip(points, timing, files):
        for line, level in code_levels(band, fine).items():
            if level != state[line]:
                lines.append(f"alter v{line} dc={env['vdd'] * level:g}")
                state[line] = level
        lines += [f"tran {step:.4g} {stop:.4g} 0 {step:.4g}", f"wrdata {name} v(dco_out)",
                  "destroy all"]
    return "\n".join(lines + [".endc", ".end", ""])


def differential_deck(env, band, fine, period, stop, wave):
    """Rings at the preset, four fine units slower and with each prop load, side by side."""
    lines = head("dco fine and prop steps", env, "rshunt=1e9")
    lines += ["vhi hi 0 dc {vdd}", "vlo lo 0 dc 0", f"ven en 0 pwl(0 0 {EN_RISE:g} 0 {EN_RISE + 15e-12:g} {{vdd}})"]
    variants = {"base": (fine, 0), "fine": (fine + DIFF_FINE, 0)}
    variants.update({f"prop{bit}": (fine, 1 << bit) for bit in range(3)})
    for tag, (code, prop) in variants.items():
        lines += dco_with_loads(f"_{tag}", "en", tied_codes(band, code, prop))
    saved = " ".join(f"v(dco_out_{tag})" for tag in variants)
    step = period / 60
    lines += [f".tran {step:.4g} {stop:.4g} 0 {min(step, STEP_MAX):.4g}", ".control", "set wr_singlescale",
              "set wr_vecnames", f"save {saved}", "run", f"wrdata {wave} {saved}", ".endc", ".end", ""]
    return "\n".join(lines), list(variants)


def curve_codes(center):
    """Fine codes of the curve, centred on a code in units and kept inside the array."""
    if not math.isfinite(center):
        raise BenchError(f"no fine curve about code {center}")
    reach = max(abs(offset) for offset in CURVE_OFFSETS)
    middle = int(np.clip(round(center), reach, FINE_UNITS - reach))
    return [middle + offset for offset in CURVE_OFFSETS]


def reference_pwl(times_high, vdd, stop):
    """Reference source: (rise, fall) pairs, 20 ps edges."""
    points = [(0.0, 0.0)]
    for rise, fall in times_high:
        points += [(rise, 0.0), (rise + REF_EDGE, vdd), (fall, vdd), (fall + REF_EDGE, 0.0)]
    points.append((stop, 0.0))
    words = [f"{t:.6g} {v:.4g}" for t, v in points]
    return "pwl(" + "\n+ ".join(" ".join(words[k:k + 6]) for k in range(0, len(words), 6)) + ")"


def restart_deck(env, band, fine, pol, stop, wave, step=3e-12, temp=None, supply=0.0):
    """The loop's analog top parked by a short first reference cycle, woken by run_req on R0.

    The codes are tied, the divider loaded with the first modulus, and the reference reaches
    refbuf through its pin. temp and supply move the temperature and the top's own supply;
    the code levels, the reference and run_req stay at vdd.
    """
    vdd = env["vdd"]
    program, swallow = divmod(FIRST_MODULUS, 3)
    codes = tied_codes(band, fine, 0, pol)
    divider = ["hi" if program >> bit & 1 else "lo" for bit in range(4)]
    divider += ["hi" if swallow >> bit & 1 else "lo" for bit in range(2)]
    highs, rise = [(PARK_RISE, PARK_RISE + 0.5e-9)], WAKE_RISE
    while rise < stop:
        highs.append((rise, rise + T_REF / 2))
        rise += T_REF
    lines = head(f"restart, pol {pol}", env, "rshunt=1e10", temp, supply)
    lines += [
        f".include {TOP}",
        "vhi hi 0 dc {vdd}", "vlo lo 0 dc 0",
        f"vref ref_source 0 {reference_pwl(highs, vdd, stop)}",
        "rref ref_source ref_in {500*rfac}",
        "cpin ref_in 0 {20f*cfac}",
        f"vrunreq run_req 0 pwl(0 0 {RUN_REQ_RISE:g} 0 {RUN_REQ_RISE + 15e-12:g} {vdd})",
        "xtop ref_in clk_out ref_clk fb early tcr run",
        "+ " + " ".join(codes[name] for name in BAND),
        "+ " + " ".join(codes[name] for name in FINE),
        "+ " + " ".join(codes[name] for name in PROP) + f" {codes['pol']} " + " ".join(divider)
        + " run_req vdda 0 havrik",
        "cserializer clk_out 0 30f",
    ]
    saved = "v(run) v(xtop.dco_out) v(xtop.pre) v(tcr) v(fb)"
    # uic: the divider's dynamic nodes leave the operating point without a solution
    lines += [f".tran 1p {stop:.4g} 0 {step:g} uic", ".control", "set wr_singlescale", "set wr_vecnames",
              f"save {saved}", "run", f"wrdata {wave} {saved}", ".endc", ".end", ""]
    return "\n".join(lines), saved.split()


def detector_plan(phases, ref_delay, fb_delay, start=0.5e-9):
    """Reference rises, and the pre and tc transitions that put fb at each phase before them."""
    rises = start + T_REF * np.arange(len(phases))
    pre, tc = [], []
    for rise, phase in zip(rises, phases):
        set_edge = rise + ref_delay - phase - fb_delay
        pre += [(set_edge, 1), (set_edge + 0.25e-9, 0), (set_edge + 1.0e-9, 1), (set_edge + 1.25e-9, 0)]
        tc += [(set_edge - 0.5e-9, 1), (set_edge + 0.5e-9, 0)]
    return rises, pre, tc


def transitions_pwl(transitions, vdd):
    points, level = [(0.0, 0.0)], 0
    for time, new in transitions:
        if new != level:
            points += [(time - REF_EDGE / 2, level * vdd), (time + REF_EDGE / 2, new * vdd)]
            level = new
    words = [f"{t:.6g} {v:.4g}" for t, v in points]
    return "pwl(" + "\n+ ".join(" ".join(words[k:k + 6]) for k in range(0, len(words), 6)) + ")"


def detector_deck(env, phases, ref_delay, fb_delay, wave):
    """refbuf, retime and bbpd; pre, tc and run_req stand for the divider and the logic."""
    vdd = env["vdd"]
    rises, pre, tc = detector_plan(phases, ref_delay, fb_delay)
    stop = rises[-1] + T_REF / 2 + 0.2e-9
    highs = [(rise, rise + T_REF / 2) for rise in rises]
    # Breakpoints every half picosecond around each reference edge hold the step there, so
    # the decisions are resolved while the idle rest of the cycle takes long steps.
    marks = []
    for rise in rises:
        for index, moment in enumerate(np.arange(rise - 80e-12, rise + 160e-12, DETECTOR_STEP_FINE)):
            marks.append((moment, 1e-3 * (index % 2)))
    lines = head("detector offset", env, "rshunt=1e10")
    # The supply ramps up over 50 ps: a step to vdd at the uic start aborts at ff.
    lines[-1] = "vsupply vdda 0 pwl(0 0 50p {vdd})"
    lines += [
        f"vref ref_source 0 {reference_pwl(highs, vdd, stop)}",
        "rref ref_source ref_in {500*rfac}",
        "cpin ref_in 0 {20f*cfac}",
        "xrefbuf ref_in ref_clk vdda 0 refbuf",
        f"vpre pre_source 0 {transitions_pwl(pre, vdd)}",
        "rpre pre_source pre {300*rfac} $ prescaler output stage",
        f"vtc tc_source 0 {transitions_pwl(tc, vdd)}",
        "rtc tc_source tc {1k*rfac} $ counters flip-flop output",
        "rrunreq run_req 0 {1k*rfac} $ logic output cell, held low",
        "xretime pre tc ref_clk run_req fb tcr run vdda 0 retime",
        "xbbpd ref_clk fb early vdda 0 bbpd",
        "cw_ref_clk ref_clk 0 {0.45f*wlf*cfac}",
        "cw_fb fb 0 {0.15f*wlf*cfac}",
        "cw_tcr tcr 0 {0.3f*wlf*cfac}",
        "cw_early early 0 {0.3f*wlf*cfac}",
        "cw_run run 0 {0.45f*wlf*cfac}",
        "vmarks marks 0 pwl(" + " ".join(f"{t:.6e} {v:.4g}" for t, v in marks) + ")",
        "rmarks marks 0 1k",
    ]
    saved = "v(ref_clk) v(fb) v(early)"
    lines += [f".tran {DETECTOR_STEP_FINE:g} {stop:.4g} 0 {DETECTOR_STEP_MAX:g} uic", ".control",
              "set wr_singlescale", "set wr_vecnames", f"save {saved}", "run", f"wrdata {wave} {saved}",
              ".endc", ".end", ""]
    return "\n".join(lines), rises


# runs

def timing_for(period, count, skip=SCAN_SKIP, stretch=1.0, longest=SCAN_STEP_MAX):
    """Step and stop time of one point.

    A 4 ps step lost Newton at ff at the slow end of the range (timestep too small on vdda),
    so the step is also held to a 70th of the period, about 3 ps there.
    """
    step = min(period / 70, longest)
    return step, EN_RISE + 1.1 * stretch * (skip + count + 1.5) * period


def scan(env, name, points, periods, count, stretch=1.0, longest=SCAN_STEP_MAX):
    """Mean period at each (band, fine) point."""
    files = [f"{name}_{index:03d}.txt" for index in range(len(points))]
    timing = [timing_for(period, count, stretch=stretch, longest=longest) for period in periods]
    spice.run(env["dir"], name, scan_deck(env, points, timing, files))
    results = []
    for file in files:
        wave = measure.read_wrdata(env["dir"] / file, ["v(dco_out)"])
        edges = measure.crossings(wave["time"], wave["v(dco_out)"], env["vdd"] / 2, "rise")
        try:
            results.append(mean_period(edges, SCAN_SKIP, count))
        except measure.WaveError:
            results.append(None)
    return results


def scan_bands(env, pool, jobs):
    # the probe's periods are guesses that set its stop time, so its step is held short
    probe = scan(env, "char_probe", [(0, 0), (BANDS - 1, FINE_UNITS)], PROBE_PERIODS, 2, longest=PROBE_STEP_MAX)
    if None in probe:
        raise BenchError("the DCO does not run at one end of its range")
    fastest, slowest = probe
    points = [(band, fine) for band in range(BANDS) for fine in (0, FINE_UNITS)]
    guesses = [fastest + (band + 1.4 * fine / FINE_UNITS) / (BANDS - 1 + 1.4) * (slowest - fastest)
               for band, fine in points]
    parts = max(1, min(jobs, 2))
    chunks = [range(k, len(points), parts) for k in range(parts)]
    futures = [pool.submit(scan, env, f"char_scan{k}", [points[i] for i in chunk], [guesses[i] for i in chunk],
                           SCAN_COUNT) for k, chunk in enumerate(chunks)]
    periods = [None] * len(points)
    for chunk, future in zip(chunks, futures):
        for index, value in zip(chunk, future.result()):
            periods[index] = value
    failed = [index for index, value in enumerate(periods) if value is None]
    if failed:
        again = scan(env, "char_scan_again", [points[i] for i in failed], [guesses[i] for i in failed],
                     SCAN_COUNT, stretch=2.5)
        for index, value in zip(failed, again):
            if value is None:
                raise BenchError(f"band {points[index][0]} fine {points[index][1]} gave too few edges")
            periods[index] = value
    return np.array(periods[0::2]), np.array(periods[1::2])


def steps(env, band, fine, period):
    """Fine step and prop steps (period change, s) around the preset."""
    fine = int(np.clip(fine, 0, FINE_UNITS - DIFF_FINE))
    stop = EN_RISE + (DIFF_SKIP + DIFF_COUNT + 3) * period * 1.15
    text, tags = differential_deck(env, band, fine, period, stop, "char_steps.txt")
    spice.run(env["dir"], "char_steps", text)
    names = [f"v(dco_out_{tag})" for tag in tags]
    wave = measure.read_wrdata(env["dir"] / "char_steps.txt", names)
    edges = {tag: measure.crossings(wave["time"], wave[name], env["vdd"] / 2, "rise") for tag, name in zip(tags, names)}
    change = {tag: period_change(edges["base"], edges[tag], DIFF_SKIP, DIFF_COUNT) for tag in tags[1:]}
    early = mean_period(edges["base"], SCAN_SKIP, SCAN_COUNT)
    late = mean_period(edges["base"], DIFF_SKIP + DIFF_COUNT - 8, 8)
    return change["fine"] / DIFF_FINE, [change[f"prop{bit}"] for bit in range(3)], (early, late)


def restart_span(period):
    """Time from run's rise to the end of a restart run."""
    return (FIRST_MODULUS + 3) * period * 1.1 + 0.6e-9


def whole_count_period(tap, run, modulus, counts):
    """Mean period over whole divider counts of tap edges, from the first edge 1 ns after run."""
    tap = np.asarray(tap, float)
    tap = tap[tap > run + 1e-9]
    if len(tap) < modulus * counts + 1:
        raise measure.WaveError(f"{len(tap)} tap edges after the first ns; {modulus * counts + 1} are needed")
    return float((tap[modulus * counts] - tap[0]) / (modulus * counts))


def curve_point(env, band, fine, period, drift=None, counts=(CURVE_COUNTS,)):
    """Periods of the whole top at one fine code, restarted with pol 1, over each number of
    whole counts from 1 ns after run, s.

    drift names one of DRIFT_POINTS, whose temperature or supply the run takes.
    """
    longest = max(counts)
    stop = WAKE_RISE + 1.2e-9 + (longest * FIRST_MODULUS + 4) * period * (DRIFT_STRETCH if drift else 1.05)
    step = LOOP_STEP_MAX_CORNER.get(env["corner"], LOOP_STEP_MAX)
    name = f"char_curve{fine}" + (f"_{drift}" if drift else "")
    text, saved = restart_deck(env, band, fine, 1, stop, f"{name}.txt", step, **DRIFT_POINTS.get(drift, {}))
    spice.run(env["dir"], name, text)
    wave = measure.read_wrdata(env["dir"] / f"{name}.txt", saved)
    level = env["vdd"] / 2
    run = single_rise(measure.crossings(wave["time"], wave[saved[0]], level, "rise"), PARK_RISE + 0.1e-9, "run")
    tap = measure.crossings(wave["time"], wave[saved[1]], level, "rise")
    return tuple(whole_count_period(tap, run, FIRST_MODULUS, count) for count in counts)


def restart(env, band, fine, pol, period):
    stop = WAKE_RISE + restart_span(period)
    name = f"char_restart{pol}"
    text, saved = restart_deck(env, band, fine, pol, stop, f"{name}.txt")
    spice.run(env["dir"], name, text)
    wave = measure.read_wrdata(env["dir"] / f"{name}.txt", saved)
    level = env["vdd"] / 2
    edges = {key: measure.crossings(wave["time"], wave[signal], level, "rise")
             for key, signal in zip(("run", "tap", "pre", "tcr", "fb"), saved)}
    return restart_figures(edges, FIRST_MODULUS, PARK_RISE + 0.1e-9)


def detector(env):
    """(offset, clock to early) of the detector behind refbuf and retime, s."""
    level = env["vdd"] / 2

    def simulate(name, phases, ref_delay, fb_delay):
        text, _ = detector_deck(env, phases, ref_delay, fb_delay, f"{name}.txt")
        spice.run(env["dir"], name, text)
        wave = measure.read_wrdata(env["dir"] / f"{name}.txt", ["v(ref_clk)", "v(fb)", "v(early)"])
        refs = measure.crossings(wave["time"], wave["v(ref_clk)"], level, "rise")
        fbs = measure.crossings(wave["time"], wave["v(fb)"], level, "rise")
        if len(refs) != len(phases):
            raise measure.WaveError(f"{len(refs)} reference rises for {len(phases)} cycles")
        measured, decided = cycle_decisions(refs, fbs, wave["time"], wave["v(early)"], env["vdd"])
        return refs, measured, decided, wave

    # a short run finds the bench's own delays, then the sweep is centred on zero phase
    _, measured, _, _ = simulate("char_detector_aim", [10e-12, -10e-12, 0.0], DETECTOR_REF_DELAY,
                                 DETECTOR_FB_DELAY)
    aim_error = float(np.mean(measured[1:] - np.array([-10e-12, 0.0])))
    phases = DETECTOR_WARMUP + DETECTOR_SWEEP
    refs, measured, decided, wave = simulate("char_detector", phases, DETECTOR_REF_DELAY,
                                             DETECTOR_FB_DELAY - aim_error)
    keep = slice(len(DETECTOR_WARMUP), None)
    offset, bracket = decision_flip(measured[keep], decided[keep])
    tcq = clock_to_early(refs[keep], measure.crossings(wave["time"], wave["v(early)"], level, "rise"),
                         measure.crossings(wave["time"], wave["v(early)"], level, "fall"), measured[keep], offset)
    return offset, bracket, tcq


def at_corner(env, name):
    """True where a drift point's temperature is the corner's own, at the corner's supply."""
    point = DRIFT_POINTS[name]
    return "temp" in point and env.get("temp") is not None and float(point["temp"]) == float(env["temp"])


def file_values(env, fast, slow, fine_step, prop_steps, starts, offset, tcq, band, fine):
    """Every key of the file but the curve's, in ps."""
    values = {"corner": env["corner"], "vdd": env["vdd"]}
    for band_index in range(BANDS):
        values[f"dco_fast_ps.{band_index}"] = fast[band_index] * 1e12
        values[f"dco_slow_ps.{band_index}"] = slow[band_index] * 1e12
    values["fine_step_ps"] = fine_step * 1e12
    for bit, change in enumerate(prop_steps):
        values[f"prop_step_ps.{bit}"] = change * 1e12
    for pol, result in enumerate(starts):
        values[f"start_ps.{pol}"] = result["start"] * 1e12
        values[f"first_fb_ps.{pol}"] = result["first_fb"] * 1e12
        values[f"first_tcr_ps.{pol}"] = result["first_tcr"] * 1e12
    values["first_modulus"] = FIRST_MODULUS
    values["first_period_ps"] = float(np.mean([result["period"] for result in starts])) * 1e12
    values["pol_step_ps"] = (starts[1]["period"] - starts[0]["period"]) * 1e12
    values["div_delay_ps"] = float(np.mean([result["div_delay"] for result in starts])) * 1e12
    values["tcr_delay_ps"] = float(np.mean([result["tcr_delay"] for result in starts])) * 1e12
    values["bbpd_offset_ps"] = offset * 1e12
    values["bbpd_tcq_ps"] = tcq * 1e12
    values["preset_band"], values["preset_fine"] = band, fine
    return values


def logic_code(values, workdir):
    """(band, code in units) where the logic's own cold start at N = FIRST_MODULUS settles in
    the model, with the bowed line standing in for the curve that is not measured yet."""
    band, fine = int(values["preset_band"]), int(values["preset_fine"])
    line = dict(values, curve_band=band)
    fraction = runs.bow(line)
    for index, code in enumerate(curve_codes(fine)):
        line[f"curve_fine.{index}"] = code
        line[f"curve_ps.{index}"] = runs.bowed_ps(line, band, code, fraction) + line["pol_step_ps"] / 2
    try:
        found = runs.presets(line, FIRST_MODULUS, workdir)
    except runs.ModelError as error:
        raise BenchError(f"no code for the curve: {error}") from None
    return found["band"], found["fine"] + found["fraction"] / 16


def characterise(env, jobs=1, drift=False):
    """Every figure of the characterisation file at env's corner (times in ps), with notes.

    The ring's impulse sensitivity and bias point noise and the edges' timing noise are
    measured at the preset code (keys ring, edges), and the random-jitter budget's timing
    noise at the detector made of them is the file's detector_noise_ps. drift adds the
    temperature coefficient and supply pushing at the curve's middle code, four more
    restarts of the whole top, and the plate sag after the restart bench's long standby at
    the preset code.
    """
    env = dict(env, dir=Path(env["dir"]))
    if drift and env.get("temp") is None:
        raise BenchError("the corner's temperature is unknown, so the drift can't be measured")
    with ThreadPoolExecutor(max_workers=max(1, jobs)) as pool:
        detector_job = pool.submit(detector, env)
        fast, slow = scan_bands(env, pool, jobs)
        band, fine = pick_code(fast, slow, TARGET_PERIOD)
        preset_period = fast[band] + (slow[band] - fast[band]) * fine / FINE_UNITS
        restart_jobs = [pool.submit(restart, env, band, fine, pol, preset_period) for pol in (0, 1)]
        step_job = pool.submit(steps, env, band, fine, preset_period)
        edge_job = pool.submit(edge_noise.path_jitter, env, 1, (band, fine))
        starts = [job.result() for job in restart_jobs]

        # The presets of the curve's search draw the detector noise, so the ring, the longest
        # job, starts as soon as the restarts give its period.
        running = float(np.mean([result["period"] for result in starts]))
        ring_job = pool.submit(ring_noise.ring_noise, env, band, fine, running)
        # the sag goes behind the ring, where the other jobs leave a worker free
        sag_job = pool.submit(plate_sag, env, band, fine) if drift else None
        fine_step, prop_steps, settling = step_job.result()
        offset, bracket, tcq = detector_job.result()
        values = file_values(env, fast, slow, fine_step, prop_steps, starts, offset, tcq, band, fine)
        values["ring"], values["edges"] = ring_job.result(), edge_job.result()
        values["detector_noise_ps"] = budget_sources(values)[2] * 1e12

        # The curve is centred where the logic's own cold start settles in the model, first
        # run on the bowed line, because the loop runs there and the search may pick another
        # band than the preset's.
        curve_band, center = logic_code(values, env["dir"] / "curve_model")
        codes = curve_codes(center)
        middle = codes[len(codes) // 2]
        curve_jobs = [pool.submit(curve_point, env, curve_band, code, running, None,
                                  (CURVE_COUNTS, DRIFT_COUNTS) if code == middle and drift else (CURVE_COUNTS,))
                      for code in codes]
        # a temperature end that is the corner's own is the curve's middle point itself
        drift_names = list(DRIFT_POINTS) if drift else []
        drift_jobs = {name: pool.submit(curve_point, env, curve_band, middle, running, name, (DRIFT_COUNTS,))
                      for name in drift_names if not at_corner(env, name)}
        found = [job.result() for job in curve_jobs]
        curve = [periods[0] for periods in found]
        drift_middle = found[len(codes) // 2][-1]
        drift_periods = {name: drift_jobs[name].result()[0] if name in drift_jobs else drift_middle
                         for name in drift_names}
        sag = sag_job.result() if drift else None

    values["curve_band"] = curve_band
    for index, (code, period) in enumerate(zip(codes, curve)):
        values[f"curve_fine.{index}"] = code
        values[f"curve_ps.{index}"] = period * 1e12
    values["notes"] = [
        f"preset near 6.25 GHz: band {band}, fine {fine}; restarts with N = {FIRST_MODULUS} at that code",
        "tap rises from run's rise to the edge that ends the first whole count: "
        + ", ".join(f"{result['count_edges']} (pol {pol})" for pol, result in enumerate(starts)),
        "edges at vdd/2; detector times against ref_clk at the refbuf output, offset as fb's lead on it",
        f"detector flip bracketed within {bracket * 1e12:.2f} ps",
        f"band table from cycles {SCAN_SKIP + 1} to {SCAN_SKIP + SCAN_COUNT} after the enable; at the preset those "
        f"give {settling[0] * 1e12:.3f} ps and cycles {DIFF_SKIP + DIFF_COUNT - 7} to {DIFF_SKIP + DIFF_COUNT} "
        f"{settling[1] * 1e12:.3f} ps, as the off switches' floating nodes settle",
        f"ring and edge noise at the preset, band {band}, fine {fine}; the budget's timing noise at the detector, "
        f"{values['detector_noise_ps']:.4f} ps, is the noise the model draws in every run, the curve's search included",
        f"fine curve of band {curve_band} about code {center:.2f}, where the logic's cold start at N = "
        f"{FIRST_MODULUS} settles in the model on the bowed line: restarts of the whole top with pol 1, {CURVE_COUNTS} whole counts from 1 ns "
        f"after run, largest step {LOOP_STEP_MAX_CORNER.get(env['corner'], LOOP_STEP_MAX) * 1e12:g} ps as in the loop",
    ]
    if drift:
        values["temp_c"] = float(env["temp"])
        values["tempco_ppm_per_c"], values["pushing_mhz_per_mv"] = drift_figures(drift_middle, drift_periods)
        values["notes"].append(
            f"drift at band {curve_band}, fine {middle}, over {DRIFT_COUNTS} whole count from 1 ns after run "
            f"({drift_middle * 1e12:.3f} ps at the corner): {DRIFT_TEMPS[0]} C {drift_periods['cold'] * 1e12:.3f} ps, "
            f"{DRIFT_TEMPS[1]} C {drift_periods['hot'] * 1e12:.3f} ps, vdd + {DRIFT_SUPPLY * 1e3:g} mV "
            f"{drift_periods['high'] * 1e12:.3f} ps, vdd - {DRIFT_SUPPLY * 1e3:g} mV "
            f"{drift_periods['low'] * 1e12:.3f} ps")
        values["sag_ppm"] = sag_figure(sag)
        values["notes"].append(
            f"plate sag after {restart_bench.LONG_STANDBY_S * 1e6:g} us of standby at {env['temp']:g} C, band {band}, "
            f"fine {fine}, pol {restart_bench.LONG_POL}, N = {restart_bench.MODULUS}: second count "
            f"{sag['second_period'] * 1e12:.3f} ps against {sag['running_period'] * 1e12:.3f} ps running")
    values["band"], values["fine"], values["settled_ps"] = band, fine, settling[1] * 1e12
    check_params(values, drift)
    return values


# random-jitter budget

BUDGET_N = 25


def budget_sources(values):
    """(ring spectrum, edges' sigma by source, timing noise at the detector in s) of a
    characterisation's ring and edge noise."""
    ring = values["ring"]
    noise = {node: part[:2] for node, part in ring["noise"].items()}
    _, spectrum = jitter_budget.ring_spectrum(ring["isf"], noise)
    inputs = {name: values["edges"][name] for name in jitter_budget.INPUT_SOURCES}
    return spectrum, inputs, jitter_budget.detector_sigma(spectrum, inputs, T_REF)


def random_jitter(values, sources, params, workdir, table=None, jobs=1):
    """The budget's figures (s, and dBc/Hz) from the ring and edge noise of a characterisation
    and the budget_sources made of it.

    The detector noise that the loop's transfer is measured at is the budget's own.
    """
    ring = values["ring"]
    spectrum, inputs, sigma = sources
    try:
        tones = runs.lock_transfer(params, BUDGET_N, sigma * 1e12, str(Path(workdir) / "budget"),
                                   jitter_budget.TONES_MHZ, seeds=jitter_budget.TONE_SEEDS, jobs=jobs)
    except runs.ModelError as error:
        raise BenchError(f"budget transfer: {error}") from None
    rms, f, parts = jitter_budget.budget(spectrum, inputs, tones, 1 / T_REF)
    f0 = 1 / ring["period"]
    if table is not None:
        jitter_budget.write_table(table, f, parts, f0)
    notes = [f"ring at band {ring['band']}, fine {ring['fine']}, {ring['period'] * 1e12:.3f} ps; "
             f"bias points replaced as outliers: " + ", ".join(f"{node} {part[2]}" for node, part in ring["noise"].items()),
             f"ring excess delay over a reference period {jitter_budget.accumulated_sigma(*spectrum, T_REF) * 1e15:.1f} fs",
             f"loop transfer in lock from the model at N = {BUDGET_N}, low gear, detector noise {sigma * 1e12:.3f} ps, "
             f"mean of {jitter_budget.TONE_SEEDS} seeds: "
             + ", ".join(f"{f_mhz:g} MHz {abs(h):.3f}" for f_mhz, h in tones)]
    notes += [f"edge {note}" for note in values["edges"].get("notes", [])]
    return {"rms": rms, "sigma": sigma,
            "l_1mhz": float(jitter_budget.phase_noise_dbc(jitter_budget.dco_psd(1e6, *spectrum), f0)),
            "notes": notes}


def budget_lines(found):
    """The budget's printed figures, in ps and dBc/Hz; any missing or unknown figure fails."""
    rms = found["rms"]
    lines = [("rj_ps", rms["total"] * 1e12), ("detector_noise_ps", found["sigma"] * 1e12),
             ("ring_pn_1mhz_dbc", found["l_1mhz"])]
    lines += [(f"rj_{name}_ps", rms[name] * 1e12) for name in ("ring_white", "ring_flicker") + jitter_budget.INPUT_SOURCES]
    for name, value in lines:
        if not math.isfinite(value):
            raise BenchError(f"budget figure {name} is not a number")
    return lines


def children_cpu():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", choices=sorted(spice.CORNERS),
                        help="run outside signoff at this corner (default: signoff's settings)")
    parser.add_argument("--dir", help="run folder outside signoff")
    parser.add_argument("--jobs", type=int, default=int(os.environ.get("CHARACTERISE_JOBS", 1)))
    parser.add_argument("--params", help="also copy the characterisation file here")
    parser.add_argument("--no-model", action="store_true", help="stop after the characterisation file")
    args = parser.parse_args()
    if "SIGNOFF_HEADER" not in os.environ and not args.corner:
        raise BenchError("outside signoff, name a corner (--corner tt)")
    env = spice.environment(CELLS, corner=args.corner,
                            run_dir=args.dir or (f"/tmp/havrik-char/{args.corner}" if args.corner else None))
    origin = "`" + " ".join(["python3 benches/characterise.py"] + sys.argv[1:]) + "`"
    if not args.corner:
        origin += f" as signoff's bench model at {env['corner']}"

    started = clock.monotonic()
    values = characterise(env, args.jobs, drift=True)
    spice_cpu = children_cpu()
    text = params_text(values, origin)
    path = Path(env["dir"]) / "params.txt"
    path.write_text(text)
    if args.params:
        Path(args.params).write_text(text)

    print(f"characterise: corner {env['corner']}, transistors; file {path}", file=sys.stderr)
    print(f"char_fmax_ghz = {1e3 / values['dco_fast_ps.0']:.4f}")
    print(f"char_fmin_ghz = {1e3 / values['dco_slow_ps.31']:.4f}")
    print(f"char_preset_settled_ps = {values['settled_ps']:.4f}")
    for key in KEYS[2 + 2 * BANDS:]:
        print(f"char_{key.replace('.', '_')} = {values[key]:.5g}")
    for key in ("tempco_ppm_per_c", "pushing_mhz_per_mv", "sag_ppm"):
        print(f"{key} = {values[key]:.5g}")
    print(f"char_cpu_s = {spice_cpu:.1f}")
    print(f"char_wall_s = {clock.monotonic() - started:.1f}")
    if args.no_model:
        return 0

    workdir = Path(env["dir"]) / "model"
    workdir.mkdir(exist_ok=True)
    params = runs.load(str(path))
    sources = budget_sources(values)
    print(f"characterise: the model's detector noise is the file's {params['detector_noise_ps']:.5f} ps",
          file=sys.stderr)
    try:
        result = runs.run_all(params, str(workdir), jobs=args.jobs)
    except runs.ModelError as error:
        raise BenchError(f"model: {error}") from None
    for name, value in model_figures(result):
        print(f"{name} = {value:g}")
    try:
        margins = runs.bandwidth_margins(result)
    except runs.ModelError as error:
        raise BenchError(f"bandwidth margin: {error}") from None
    for name, value in margins:
        print(f"{name} = {value:g}")
    found = random_jitter(values, sources, params, workdir, Path(env["dir"]) / "budget.csv", args.jobs)
    for name, value in budget_lines(found):
        print(f"{name} = {value:.5g}")
    for note in found["notes"]:
        print(f"budget: {note}", file=sys.stderr)
    for row, values in result.get("per_n", {}).items():
        print(f"model {row} by N: " + ", ".join(f"{n}: {value:g}" for n, value in values.items()), file=sys.stderr)
    print(f"model_cpu_s = {children_cpu() - spice_cpu:.1f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, spice.BenchError, measure.WaveError, OSError, ValueError, ImportError) as error:
        print(f"characterise failed: {error}", file=sys.stderr)
        sys.exit(1)
