#!/usr/bin/env python3
"""Closed loop on transistors with the logic in co-simulation, against the model's step response."""

import argparse
import csv
import math
import os
import re
import resource
import shutil
import sys
import time as clock
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "model"))
import characterise  # noqa: E402
import flow  # noqa: E402
import measure  # noqa: E402
import runs  # noqa: E402
import spice  # noqa: E402

COSIM = ROOT / "build" / "logic" / "havrik_cosim.so"
WRAPPER = ROOT / "rtl" / "havrik_cosim.sv"
TOP = ROOT / "cells" / "havrik.spice"
RECORDS = ROOT / "build" / "loop"
CELLS = ["refbuf", "dco", "prescaler", "counters", "retime", "bbpd", "outbuf"]

F_REF = 250e6
T_REF = 1 / F_REF
N_DIV = 25
REF_DELAY = 0.5e-9
REF_RISE = 20e-12
RESET_FALL = 0.1e-9
RESET_RISE = 1.0e-9
REF_OFFSET_PS = 20.0
STEP_PS = 20.0
LOCK_BOUND_PS = 7.5
POWER_CORNER = "tt"
CORRECTION_LEAST_PS = 2.0
STEP_MAX = characterise.LOOP_STEP_MAX

# The register sequencer's writes before the wake run on a 250 ps reference, so the stopped
# DCO costs 31 ns less a run than on a 1 ns one. The reference keeps its own period from one
# cycle before R0.
PREAMBLE_PERIOD = 0.25e-9

# full run: wake 20 ps off, settle, a lock window, then the step
STEP_CYCLE = 34
CYCLES = 54
LOCK_CYCLES = 20

# Short form, at every corner, because the full run costs over 30 minutes at each (about
# 31 min at tt in the CI run of b571322, 28 at ss and 45 to 56 at ff): the model settles from the 20 ps
# offset, and the transistors wake in lock. A wake-only run on the transistors gives the
# reference offset that starts them in lock. The wake boost's full proportional load moves
# the phase by up to 6 ps in the first cycles, so the ten lock cycles start at cycle 6.
SHORT_LOCK_CYCLES = 10
SHORT_STEP_CYCLE = 16
SHORT_CYCLES = 31
SETTLE_CYCLES = 160
WAKE_RUN_CYCLES = 3

# At ff, Newton fails on the detector's clock node with a 3 ps step whenever fb moves during
# a decision, and the step collapses. No change of the detector cured it and kept its
# decisions right, so that corner runs at 2 ps, which costs half as much again.
STEP_MAX_CORNER = characterise.LOOP_STEP_MAX_CORNER

FINE = [f"fine{k}" for k in range(127)]
BAND = [f"band{k}" for k in range(5)]
PROP = [f"prop{k}" for k in range(3)]

# The filter's state as the wrapper's state slices carry it, most significant first
FILTER_FIELDS = [("integral", 15), ("dither", 8), ("kp_applied", 3), ("state", 4), ("boost", 2),
                 ("boost_count", 6), ("slew_shift", 3), ("acquire", 1), ("have_decision", 1),
                 ("last_decision", 1), ("window_on", 1), ("window_count", 5), ("window_sum", 7),
                 ("run_length", 6), ("run_fail", 1), ("retry_left", 1), ("clamp_count", 6), ("window_gap", 6),
                 ("wake_stage", 2), ("wake_count", 5), ("wake_round", 1), ("wake_run", 2), ("slew_up", 2),
                 ("wake_sum", 20), ("wake_last", 16)]
SIGNED_FIELDS = ("window_sum",)
STATE = [f"st_{name}{bit}" for name, width in FILTER_FIELDS for bit in range(width - 1, -1, -1)]

OUTPUTS = [*STATE, "lock_flag", "run_req", "s1", "s0", "p3", "p2", "p1", "p0", "pol",
           *reversed(BAND), *reversed(PROP), *reversed(FINE)]


class BenchError(Exception):
    pass


# wake timing

def localparams(path, names):
    """Integer localparams of an RTL file, each declared exactly once."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise BenchError(f"{path}: {error.strerror}") from None
    values = {}
    for name in names:
        found = re.findall(rf"localparam\s+(?:int|logic\s*\[\d+:0\])\s+{name}\s*=\s*(?:\d+'d)?(\d+)\s*;", text)
        if len(found) != 1:
            raise BenchError(f"{path}: no single localparam {name}")
        values[name] = int(found[0])
    return values


def wake_fall(path=WRAPPER):
    """The falling edge of ref_clk, counted from the release, on which the wrapper raises run_req."""
    return localparams(path, ("WAKE_FALL",))["WAKE_FALL"]


def first_fall():
    """The first falling edge of ref_clk after the reset release."""
    return REF_DELAY + T_REF / 2 + math.ceil((RESET_RISE - REF_DELAY - T_REF / 2) / T_REF) * T_REF


def wake_edge(fall):
    """R0, the reference rise after falling edge number fall following the reset release.

    Falls 1 to fall - 1 come on the preamble, and fall itself half a period before R0.
    """
    if fall < 2:
        raise BenchError(f"WAKE_FALL {fall} leaves no room for the preamble")
    return first_fall() + (fall - 2) * PREAMBLE_PERIOD + PREAMBLE_PERIOD / 2 + T_REF


def nominal_edges(r0, length):
    """Unshifted ref_clk edges, rise first: one normal half period, the preamble, then the
    reference's own period from R0 - T_REF on."""
    edges, moment = [REF_DELAY, first_fall()], first_fall()
    while moment + PREAMBLE_PERIOD / 2 < r0 - T_REF + 1e-15:
        moment += PREAMBLE_PERIOD / 2
        edges.append(moment)
    if abs(moment - (r0 - T_REF)) > 1e-15 or len(edges) % 2 == 0:
        raise BenchError(f"the preamble does not end on a rise one period before R0 at {r0 * 1e9:.3f} ns")
    while moment + T_REF / 2 < length:
        moment += T_REF / 2
        edges.append(moment)
    return edges


def reference_shifts(r0, step_cycle, offset_ps=REF_OFFSET_PS):
    """(from, shift) pairs: the wake offset from R1 on, then the step from the rise of step_cycle on.

    Each shift starts a quarter period before the first edge it moves, so the edge ahead of
    it keeps its time. This matches the model, which adds each shift on the falling edge
    before its first rise.
    """
    return [(r0 + T_REF / 4, offset_ps * 1e-12),
            (r0 + (step_cycle - 0.25) * T_REF, STEP_PS * 1e-12)]


def reference_points(vdd, r0, length, shifts):
    points, level = [(0.0, 0.0)], 0.0
    for nominal in nominal_edges(r0, length):
        moved = nominal + sum(shift for start, shift in shifts if nominal > start)
        points += [(moved, level), (moved + REF_RISE, vdd - level)]
        level = vdd - level
    return points


def pwl(name, nodes, points):
    words = [f"{t:.7g} {v:.4g}" for t, v in points]
    lines = [" ".join(words[k:k + 6]) for k in range(0, len(words), 6)]
    return f"{name} {nodes} pwl(" + "\n+ ".join(lines) + ")"


# deck

def logic_inputs(scale, wake_m, pol, fraction, fine, band):
    """The wrapper's input vector, most significant bit first."""
    fields = [(scale, 8), (wake_m, 4), (pol, 1), (fraction, 4), (fine, 7), (band, 5), (N_DIV, 5)]
    bits = []
    for value, width in fields:
        if not 0 <= value < 1 << width:
            raise BenchError(f"preset {value} does not fit {width} bits")
        bits += ["hi" if value >> bit & 1 else "lo" for bit in range(width - 1, -1, -1)]
    return bits + ["d_tcr", "d_early", "d_rst_n", "d_ref_clk"]


def loop_deck(env, presets, scale, r0, length, shifts, wave="loop.txt"):
    vdd = env["vdd"]
    step = STEP_MAX_CORNER.get(env["corner"], STEP_MAX)
    inputs = logic_inputs(scale, presets["m"], presets["pol"], presets["fraction"], presets["fine"],
                          presets["band"])
    digital = [f"d_{name}" for name in OUTPUTS]
    drivers = "\n".join(f"adrive_{name} [d_{name}] [{name}] code_driver" for name in OUTPUTS)
    saved = ["v(ref_clk)", "v(fb)", "v(clk_out)", "v(run)", "i(vsupply)", "v(lock_flag)",
             *(f"v({name})" for name in PROP + FINE + STATE)]
    fine_sum = " + ".join(f"v({name})" for name in FINE)
    fields = "\n".join(f"let f_{name} = ("
                       + " + ".join(f"{1 << bit} * v(st_{name}{bit})" for bit in range(width)) + f") / {vdd}"
                       for name, width in FILTER_FIELDS)
    state_wave = wave.replace(".txt", "_state.txt")
    reset = [(0, vdd), (RESET_FALL, vdd), (RESET_FALL + 20e-12, 0), (RESET_RISE, 0), (RESET_RISE + 20e-12, vdd)]
    return f"""* havrik closed loop, N = {N_DIV}
.include {env['header']}
.include {env['netlist']}
.include {TOP}
vsupply vdda 0 {vdd}

* reference through its source impedance
{pwl("vref", "ref_source 0", reference_points(vdd, r0, length, shifts))}
rref ref_source ref_in {{500*rfac}}
cpin ref_in 0 {{20f*cfac}}
{pwl("vreset", "reset 0", reset)}

* the IP
xtop ref_in clk_out ref_clk fb early tcr run
+ {' '.join(BAND)}
+ {' '.join(FINE)}
+ {' '.join(PROP)} pol p0 p1 p2 p3 s0 s1 run_req vdda 0 havrik
cserializer clk_out 0 30f
cflag lock_flag 0 1f

* logic in co-simulation
ainputs [ref_clk reset early tcr] [d_ref_clk d_rst_n d_early d_tcr] input_bridge
.model input_bridge adc_bridge in_low={vdd / 2} in_high={vdd / 2} rise_delay=1p fall_delay=1p
atie_hi hi tie_hi
.model tie_hi d_pullup
atie_lo lo tie_lo
.model tie_lo d_pulldown
alogic [{' '.join(inputs)}]
+ [{' '.join(digital)}] logic
.model logic d_cosim simulation="{COSIM}" delay=1p

* One bridge a line: a bridge computes all of its lines whenever one changes, and the
* dither and proportional lines change every cycle.
{drivers}
.model code_driver dac_bridge out_low=0 out_high={vdd} out_undef=0 t_rise=15p t_fall=15p

* rshunt: 10 Gohm from every node to ground. Without it a node of the detector floats
* at the first reference edge after the uic start and the step collapses.
.option method=trap rshunt=1e10
.save {' '.join(saved)}
* uic: the dynamic nodes of the divider leave the operating point without a solution,
* so the run starts from zero and settles for several ns before the wake.
.tran 1p {length:.7g} 0 {step:g} uic
.control
set wr_singlescale
set wr_vecnames
run
let finecode = ({fine_sum}) / {vdd}
let propcode = (v(prop0) + 2 * v(prop1) + 4 * v(prop2)) / {vdd}
wrdata {wave} v(ref_clk) v(fb) v(clk_out) v(run) i(vsupply) v(lock_flag) propcode finecode
{fields}
wrdata {state_wave} {' '.join(f"f_{name}" for name, _ in FILTER_FIELDS)}
.endc
.end
"""


# figures

def average_power(time, current, vdd, start, stop):
    """Mean supply power from start to stop, with i(vsupply) flowing into the source's + node."""
    time, current = np.asarray(time, float), np.asarray(current, float)
    window = (time >= start) & (time <= stop)
    if stop <= start or np.count_nonzero(window) < 2:
        raise measure.WaveError("no samples in the power window")
    return float(-vdd * np.trapezoid(current[window], time[window]) / (time[window][-1] - time[window][0]))


def total_power(analog_mw, logic_mw):
    """Power row, mW: the loop's analog supply power in lock plus the logic's pre-route power."""
    for name, value in (("analog", analog_mw), ("logic", logic_mw)):
        if isinstance(value, bool) or not (isinstance(value, (int, float)) and math.isfinite(value) and value > 0):
            raise measure.WaveError(f"the {name} power {value!r} is not a power")
    return analog_mw + logic_mw


def loop_figures(errors_ps, model_ps, step_cycle, clock_edges, clock_period, power_w, lock_cycles=LOCK_CYCLES):
    """Lock flag, jitter, model agreement and power from one run.

    errors_ps and model_ps are fb minus reference at cycles 1, 2, ... after the wake, from
    the transistors and the model. The lock window is the lock_cycles cycles before the step,
    and clock_edges are clk_out's rises inside it. The model error is the largest difference
    from the step on, in % of the step.
    """
    errors = np.asarray(errors_ps, float)
    model = np.asarray(model_ps, float)
    if errors.ndim != 1 or model.ndim != 1 or not len(errors):
        raise measure.WaveError("the phase records must be lists of numbers")
    if len(model) != len(errors):
        raise measure.WaveError(f"{len(errors)} transistor cycles against {len(model)} model cycles")
    if not lock_cycles < step_cycle <= len(errors):
        raise measure.WaveError(f"step cycle {step_cycle} leaves no lock window or no response")
    if not np.all(np.isfinite(errors)):
        raise measure.WaveError("a transistor cycle has no phase error")
    after = slice(step_cycle - 1, len(errors))
    if not np.all(np.isfinite(model[after])):
        raise measure.WaveError("a model cycle after the step has no phase error")
    if not (math.isfinite(power_w) and power_w > 0):
        raise measure.WaveError(f"supply power {power_w!r} is not a power")

    before = errors[:step_cycle - 1]
    locked, largest, drift = measure.lock_test(before * 1e-12, lock_cycles, bound=LOCK_BOUND_PS * 1e-12)
    model_pct, model_cycle = step_difference(errors, model, step_cycle)
    figures = {
        "locked": int(locked),
        "lock_error_max_ps": largest * 1e12,
        "lock_drift_ps": drift * 1e12,
        "model_error_pct": model_pct,
        "model_error_cycle": model_cycle,
        "power_analog_mw": power_w * 1e3,
        "dj_pp_ps": None,
    }
    try:
        figures["dj_pp_ps"] = measure.tie_peak_to_peak(clock_edges, clock_period) * 1e12
    except measure.WaveError:
        # an unlocked clock slips whole cycles, so its interval error means nothing
        if locked:
            raise
    return figures


def step_difference(errors_ps, model_ps, step_cycle, step_ps=STEP_PS):
    """Largest difference of the model's phase errors from the transistors' from the step
    cycle on, in % of the step, and the cycle where it falls (the first of equal ones)."""
    errors, model = np.asarray(errors_ps, float), np.asarray(model_ps, float)
    if errors.ndim != 1 or model.ndim != 1 or len(errors) != len(model):
        raise measure.WaveError("the two responses must be lists of one length")
    if not 1 <= step_cycle <= len(errors) or not (math.isfinite(step_ps) and step_ps > 0):
        raise measure.WaveError(f"step cycle {step_cycle} or step {step_ps} ps leaves no response")
    after = slice(step_cycle - 1, len(errors))
    if not (np.all(np.isfinite(errors[after])) and np.all(np.isfinite(model[after]))):
        raise measure.WaveError("a cycle after the step has no phase error")
    difference = np.abs(errors[after] - model[after])
    worst = int(np.argmax(difference))
    return float(100 * difference[worst] / step_ps), step_cycle + worst


def count_misses(feedback, clock, n):
    """fb periods that hold other than n rises of clk_out."""
    feedback, clock = np.asarray(feedback, float), np.asarray(clock, float)
    if feedback.ndim != 1 or len(feedback) < 2:
        raise measure.WaveError("fewer than two fb edges to count between")
    if len(clock) == 0 or clock[0] > feedback[0] or clock[-1] < feedback[-1]:
        raise measure.WaveError("clk_out does not cover the fb edges")
    counts = np.searchsorted(clock, feedback[1:]) - np.searchsorted(clock, feedback[:-1])
    return int(np.count_nonzero(counts != n))


def wrong_corrections(errors_ps, prop_codes, least_ps=CORRECTION_LEAST_PS):
    """Cycles whose proportional code answers an error of least_ps or more the wrong way.

    An early fb (negative error, DCO fast) must switch proportional load on for the next
    cycle, and a late one must leave it off.
    """
    errors, codes = np.asarray(errors_ps, float), np.asarray(prop_codes, float)
    if errors.shape != codes.shape or errors.ndim != 1 or not len(errors):
        raise measure.WaveError("the errors and the proportional codes must be lists of one length")
    if not (np.all(np.isfinite(errors)) and np.all(np.isfinite(codes))):
        raise measure.WaveError("a cycle has no error or no proportional code")
    loaded = codes > 0.5
    wrong = ((errors <= -least_ps) & ~loaded) | ((errors >= least_ps) & loaded)
    return int(np.count_nonzero(wrong))


def window_held(figures, form):
    """Whether the transistors' lock window held lock. The full run's 20 cycles must stay
    within the bound and show no drift. The short form's ten cycles must stay within the
    bound: over ten cycles a drift fit follows the bang-bang loop's own wander of a few ps,
    and the settling run judges the lock over time."""
    if form == "full":
        return bool(figures["locked"])
    if form == "short":
        return figures["lock_error_max_ps"] <= LOCK_BOUND_PS
    raise BenchError(f"form {form} is neither full nor short")


def lock_verdict(window_locked, misses, wrong, model_locked=None):
    """1 where the transistors' window held lock, every fb period counted N and every
    correction had the right sign; in the short form the model's settling run must lock too."""
    if misses < 0 or wrong < 0:
        raise measure.WaveError("a count of misses is negative")
    parts = [bool(window_locked), misses == 0, wrong == 0]
    if model_locked is not None:
        parts.append(bool(model_locked))
    return int(all(parts))


def filter_states(time, columns, moments):
    """The filter's fields at each moment, as integers, from the decoded state waves.

    A field must read within 0.05 of a whole number there, so a moment on a bridge's edge
    fails rather than giving a wrong state.
    """
    time = np.asarray(time, float)
    states = []
    for moment in moments:
        if not len(time) or not time[0] <= moment <= time[-1]:
            raise measure.WaveError(f"the state record does not cover {moment * 1e9:.3f} ns")
        state = {}
        for name, width in FILTER_FIELDS:
            if f"f_{name}" not in columns:
                raise measure.WaveError(f"the state record has no field {name}")
            value = float(np.interp(moment, time, np.asarray(columns[f"f_{name}"], float)))
            whole = int(round(value))
            if not math.isfinite(value) or abs(value - whole) > 0.05 or not 0 <= whole < 1 << width:
                raise measure.WaveError(f"field {name} reads {value:.3f} at {moment * 1e9:.3f} ns")
            if name in SIGNED_FIELDS and whole >= 1 << (width - 1):
                whole -= 1 << width
            state[name] = whole
        states.append(state)
    return states


def settled_cycle(errors_ps, bound=LOCK_BOUND_PS):
    """First cycle from which every error stays within bound (len + 1 if none)."""
    inside = np.abs(np.asarray(errors_ps, float)) <= bound
    return next((k + 1 for k in range(len(inside)) if inside[k:].all()), len(inside) + 1)


def bench_figures(run, figures, verdict, logic_mw=None):
    """The bench's printed figures, (name, value) in order.

    run holds the presets, scale, the reference offset, the transistors' phase errors
    (fb - ref, ps) and the step cycle, with wake and settle for the short form. verdict is
    (window held, count misses, wrong corrections, the model's settling lock or None). The
    power sum is printed where logic_mw, the logic's power, is given.
    """
    errors, step_cycle = np.asarray(run["errors"], float), run["step_cycle"]
    held, misses, wrong, model_locked = verdict
    lines = [("form", int(run["form"] == "full"))]
    lines += [(name, run["presets"][key]) for name, key in
              (("preset_band", "band"), ("preset_fine", "fine"), ("preset_fraction", "fraction"), ("wake_m", "m"),
               ("wake_pol", "pol"))]
    lines += [("scale", run["scale"]), ("reference_offset_ps", run["offset_ps"])]
    if run.get("wake"):
        lines += [("wake_first_error_ps", run["wake"]["first_ps"]), ("lock_code_units", run["wake"]["target"]),
                  ("model_at_lock_code_units", run["wake"]["model_at_target"])]
    lines += [("first_error_ps", float(errors[0])), ("settled_cycle", settled_cycle(errors[:step_cycle - 1]))]
    if model_locked is not None:
        lines += [("settle_model_locked", int(model_locked)), ("settle_model_error_max_ps", run["settle_largest_ps"])]
    lines += [("window_locked", figures["locked"]), ("window_held", int(held)),
              ("lock_error_max_ps", figures["lock_error_max_ps"]), ("lock_drift_ps", figures["lock_drift_ps"]),
              ("count_misses", misses), ("wrong_corrections", wrong),
              ("locked", lock_verdict(held, misses, wrong, model_locked))]
    if figures["dj_pp_ps"] is not None:
        lines.append(("dj_pp_ps", figures["dj_pp_ps"]))
    lines.append(("power_analog_mw", figures["power_analog_mw"]))
    if logic_mw is not None:
        lines += [("power_logic_mw", logic_mw), ("power_mw", total_power(figures["power_analog_mw"], logic_mw))]
    lines += [("model_error_pct", figures["model_error_pct"]), ("model_error_cycle", figures["model_error_cycle"])]
    return lines


FORMATS = {"reference_offset_ps": "{:.2f}", "wake_first_error_ps": "{:.2f}", "lock_code_units": "{:.3f}",
           "model_at_lock_code_units": "{:.3f}", "first_error_ps": "{:.2f}", "settle_model_error_max_ps": "{:.3f}",
           "lock_error_max_ps": "{:.3f}", "lock_drift_ps": "{:.4f}", "dj_pp_ps": "{:.3f}", "power_analog_mw": "{:.4f}",
           "power_logic_mw": "{:.4f}", "power_mw": "{:.4f}", "model_error_pct": "{:.2f}"}


def print_figures(lines):
    for name, value in lines:
        print(f"{name} = " + FORMATS.get(name, "{}").format(value))


# presets

TARGET_PERIOD_PS = 1e12 * T_REF / N_DIV


def prop_load(code, prop_steps_ps, fine_step_ps):
    """Proportional load of a code, in fine units."""
    return sum(prop_steps_ps[bit] for bit in range(3) if code >> bit & 1) / fine_step_ps


def lock_code(clock, start, stop, fine_codes, prop_codes, prop_steps_ps, fine_step_ps, target_ps=TARGET_PERIOD_PS):
    """Fine code, in units, at which the DCO would run on target, from clk_out's rises
    between start and stop while the codes hold: the code in use plus its proportional load,
    moved by the period measured there."""
    rises = np.asarray(clock, float)
    rises = rises[(rises >= start) & (rises <= stop)]
    if len(rises) < 6:
        raise BenchError(f"{len(rises)} clk_out rises to measure the running period; 6 are needed")
    fine_codes, prop_codes = np.asarray(fine_codes, float), np.asarray(prop_codes, float)
    if not len(fine_codes) or np.ptp(fine_codes) > 0.1 or not len(prop_codes) or np.ptp(prop_codes) > 0.1:
        raise BenchError("the codes change while the running period is measured")
    if fine_step_ps <= 0 or len(prop_steps_ps) != 3:
        raise BenchError("the fine step and three proportional steps are needed")
    period_ps = np.polyfit(np.arange(len(rises)), rises, 1)[0] * 1e12
    load = prop_load(int(round(float(np.mean(prop_codes)))), prop_steps_ps, fine_step_ps)
    return float(np.mean(fine_codes)) + load - (period_ps - target_ps) / fine_step_ps


def find_presets(params, workdir):
    """Band, I with its first four fraction bits, wake setting and measured SCALE that the
    logic's own calibration reaches in the model's cold start at this corner, with the
    model's first error after a wake from them."""
    searched = runs.presets(params, N_DIV, workdir)
    first = runs.step_response(params, N_DIV, searched["band"], searched["fine"], searched["m"], searched["pol"],
                               0.0, 0.0, 0, 1, workdir, fraction=searched["fraction"], scale=searched["scale"])[0]
    return dict(searched, residual_ps=first)


# bench

def children_cpu():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def say(started, text):
    print(f"loop: {text} ({clock.monotonic() - started:.0f} s)", flush=True)


def settings():
    """(form, step cycle, cycles, lock cycles, jobs) of the run, the short form unless LOOP_FORM asks for the full one."""
    form = os.environ.get("LOOP_FORM") or "short"
    jobs = int(os.environ.get("LOOP_JOBS", 1))
    if form == "short":
        return form, SHORT_STEP_CYCLE, SHORT_CYCLES, SHORT_LOCK_CYCLES, jobs
    if form != "full":
        raise BenchError(f"LOOP_FORM {form} is neither full nor short")
    step_cycle = int(os.environ.get("LOOP_STEP_CYCLE", STEP_CYCLE))
    cycles = int(os.environ.get("LOOP_CYCLES", CYCLES))
    if not LOCK_CYCLES < step_cycle < cycles:
        raise BenchError(f"LOOP_STEP_CYCLE {step_cycle} must lie between {LOCK_CYCLES} and LOOP_CYCLES {cycles}")
    return form, step_cycle, cycles, LOCK_CYCLES, jobs


def transistor_run(env, folder, name, presets, scale, r0, cycles, shifts):
    """One loop deck on transistors: its waveform, the run's rise, the reference rises of the
    cycles after it, fb's rises, wall and CPU seconds."""
    vdd = env["vdd"]
    length = float(f"{r0 + (cycles + 0.6) * T_REF:.4g}")
    run_started, cpu_started = clock.monotonic(), children_cpu()
    spice.run(folder, name, loop_deck(env, presets, scale, r0, length, shifts, f"{name}.txt"))
    seconds, cpu = clock.monotonic() - run_started, children_cpu() - cpu_started
    wave = measure.read_wrdata(folder / f"{name}.txt", ["v(ref_clk)", "v(fb)", "v(clk_out)", "v(run)", "i(vsupply)",
                                                        "v(lock_flag)", "propcode", "finecode"])
    time = wave["time"]
    if not spice.reached(time, length):
        raise BenchError(f"the {name} run stopped at {time[-1] * 1e9:.3f} ns of {length * 1e9:.3f}")
    rises = measure.crossings(time, wave["v(run)"], vdd / 2, "rise")
    rises = rises[rises > RESET_RISE]
    if len(rises) != 1 or abs(rises[0] - r0) > T_REF / 4:
        raise BenchError(f"run rose {len(rises)} times after the release, not once near R0 at {r0 * 1e9:.2f} ns")
    wake = rises[0]
    edges = measure.crossings(time, wave["v(ref_clk)"], vdd / 2, "rise")
    edges = edges[edges > wake + T_REF / 2][:cycles]
    if len(edges) != cycles:
        raise BenchError(f"{len(edges)} reference cycles after the wake; {cycles} are needed")
    feedback = measure.crossings(time, wave["v(fb)"], vdd / 2, "rise")
    state_wave = measure.read_wrdata(folder / f"{name}_state.txt", [f"f_{field}" for field, _ in FILTER_FIELDS])
    states = filter_states(state_wave["time"], state_wave, [edge + 0.55 * T_REF for edge in edges])
    return wave, wake, edges, feedback, seconds, cpu, length, states


def write_cycles(path, edges, errors, codes, states):
    """Per-cycle record of the transistor run: the reference rise, the phase error, and the
    codes and filter state after the falling edge that follows."""
    names = [name for name, _ in FILTER_FIELDS]
    with open(path, "w", newline="") as stream:
        table = csv.writer(stream)
        table.writerow(["cycle", "time_ns", "phase_error_ps", "fine_code", "prop_code", *names])
        for cycle, (edge, error, (fine, prop), state) in enumerate(zip(edges, errors, codes, states), 1):
            table.writerow([cycle, f"{edge * 1e9:.4f}", f"{error:.3f}", f"{fine:.2f}", f"{prop:.2f}",
                            *(state[name] for name in names)])


PRESET_KEYS = ("band", "fine", "fraction", "m", "pol")

# A wake with I preset off the lock code, outside signoff
OFFSET_WAKE_CYCLES = 40
WAKE_STAGES = {0: "off", 1: "slew", 2: "count", 3: "tail"}


def offset_wake_rows(errors, states):
    """(cycle, phase error, I in units, wake stage, count, round) of each cycle of a wake run."""
    if len(errors) != len(states) or not len(errors):
        raise BenchError(f"{len(errors)} phase errors against {len(states)} states")
    rows = []
    for cycle, (error, state) in enumerate(zip(errors, states), 1):
        if state["wake_stage"] not in WAKE_STAGES:
            raise BenchError(f"cycle {cycle}: wake stage {state['wake_stage']} is not a stage")
        rows.append((cycle, float(error), state["integral"] / 256, WAKE_STAGES[state["wake_stage"]],
                     state["wake_count"], state["wake_round"]))
    return rows


def count_corrections(states):
    """(cycle, I before, I after) in units at each edge where the wake count set I: the end of
    the coarse count (the round turns 1) and of the fine one (the stage turns to the tail)."""
    corrections = []
    for cycle, (before, after) in enumerate(zip(states, states[1:]), 2):
        coarse = before["wake_stage"] == 2 and before["wake_round"] == 0 and after["wake_round"] == 1
        fine = before["wake_stage"] == 2 and after["wake_stage"] == 3
        if coarse or fine:
            corrections.append((cycle, before["integral"] / 256, after["integral"] / 256))
    return corrections


def offset_wake(env, folder, params, presets, scale, r0, offset_units, started):
    """Transistor wake with I preset offset_units off the model's lock code, the reference on
    time, and its first cycles printed with the count's corrections."""
    fine = presets["fine"] + offset_units
    if not 0 <= fine <= 127:
        raise BenchError(f"a preset of {fine} is outside the fine array")
    moved = dict(presets, fine=fine)
    wave, wake, edges, feedback, seconds, cpu, _, states = transistor_run(
        env, folder, "loop_offset_wake", moved, scale, r0, OFFSET_WAKE_CYCLES, [])
    errors = measure.phase_errors(edges, feedback, T_REF) * 1e12
    say(started, f"offset wake (transistors, {seconds:.0f} s, {cpu:.0f} s CPU): I preset {offset_units:+d} units "
                 f"at {fine}, run rose {(wake - r0) * 1e12:.1f} ps after R0")
    for cycle, error, integral, stage, count, round_ in offset_wake_rows(errors, states):
        print(f"offset_wake_cycle = {cycle} {error:.2f} {integral:.3f} {stage} {count} {round_}")
    corrections = count_corrections(states)
    for cycle, before, after in corrections:
        sign = "toward" if (after - before) * offset_units < 0 else "away from"
        print(f"offset_wake_correction = {cycle} {before:.3f} {after:.3f} {after - before:+.3f} {sign}")
    print(f"offset_wake_units = {offset_units}")
    print(f"offset_wake_run_s = {seconds:.0f}")
    return 0


def model_code_error(params, presets, code):
    """The model's period at a fine code of the presets' band and pol, less the target, in fine units."""
    period = runs.period_ps(params, presets["band"], code, pol=presets["pol"])
    return (period - TARGET_PERIOD_PS) / params["fine_step_ps"]


def loaded_state(states, codes, cycle):
    """Filter state and codes after the falling edge of a cycle, as the model loads them."""
    if not 1 <= cycle <= min(len(states), len(codes)):
        raise BenchError(f"no recorded state at cycle {cycle}")
    state = dict(states[cycle - 1])
    for name, value in zip(("fine", "prop"), codes[cycle - 1]):
        if not math.isfinite(value) or abs(value - round(value)) > 0.05:
            raise BenchError(f"the {name} code reads {value:.2f} after cycle {cycle}")
        state[name] = int(round(value))
    return state


def state_model(params, presets, scale, offset_ps, errors, codes, states, step_cycle, cycles, workdir):
    """The model's phase errors from the transistors' state two cycles before the step."""
    state = loaded_state(states, codes, step_cycle - 2)
    return runs.state_response(params, N_DIV, presets, scale, offset_ps, STEP_PS, step_cycle, cycles, state,
                               float(errors[step_cycle - 2]), workdir)


def read_record(folder):
    """Presets, settings, errors, codes and states of a recorded transistor run."""
    folder = Path(folder)
    try:
        lines = (folder / "presets.txt").read_text().splitlines()
        with open(folder / "transistors.csv", newline="") as stream:
            rows = list(csv.DictReader(stream))
    except OSError as error:
        raise BenchError(f"{folder}: {error.strerror}") from None
    settings = {}
    names = [name for name, _ in FILTER_FIELDS]
    try:
        for line in lines:
            key, sep, value = (part.strip() for part in line.partition("="))
            if not sep:
                raise BenchError(f"{folder / 'presets.txt'}: garbled line {line!r}")
            settings[key] = float(value) if key == "reference_offset_ps" else int(value)
        if not rows or [int(row["cycle"]) for row in rows] != list(range(1, len(rows) + 1)):
            raise BenchError(f"{folder / 'transistors.csv'}: cycles missing or out of order")
        errors = np.array([float(row["phase_error_ps"]) for row in rows])
        codes = [(float(row["fine_code"]), float(row["prop_code"])) for row in rows]
        states = [{name: int(row[name]) for name in names} for row in rows]
    except (KeyError, TypeError, ValueError) as error:
        raise BenchError(f"{folder}: garbled record ({error})") from None
    missing = [key for key in (*PRESET_KEYS, "scale", "reference_offset_ps", "step_cycle", "cycles")
               if key not in settings]
    if missing:
        raise BenchError(f"{folder / 'presets.txt'}: no {', '.join(missing)}")
    return settings, errors, codes, states


def replay(record, workdir):
    """The comparison of a recorded run against the model as it is now, for model work."""
    settings, errors, codes, states = read_record(record)
    params = runs.load(Path(record) / "params.txt", drift=False)
    presets = {key: settings[key] for key in PRESET_KEYS}
    step_cycle, cycles = settings["step_cycle"], settings["cycles"]
    model = state_model(params, presets, settings["scale"], settings["reference_offset_ps"], errors, codes, states,
                        step_cycle, cycles, Path(workdir))
    pct, cycle = step_difference(errors, model, step_cycle)
    for index in range(step_cycle - 2, cycles):
        print(f"cycle {index + 1}: transistors {errors[index]:7.2f} ps, model {model[index]:7.2f} ps, "
              f"fine {codes[index][0]:.0f}, prop {codes[index][1]:.0f}")
    print(f"model_error_pct = {pct:.2f}")
    print(f"model_error_cycle = {cycle}")
    return 0


def main():
    started = clock.monotonic()
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", choices=sorted(spice.CORNERS),
                        help="run outside signoff at this corner (default: signoff's settings)")
    parser.add_argument("--dir", help="run folder outside signoff")
    parser.add_argument("--records", default=str(RECORDS), help="folder of the per-corner records")
    parser.add_argument("--replay", metavar="RECORD", help="compare a recorded run with the model, and stop")
    parser.add_argument("--wake-offset", type=int, metavar="UNITS",
                        help="wake the transistors with I preset this many units off the model's code, "
                             f"print {OFFSET_WAKE_CYCLES} cycles, and stop")
    args = parser.parse_args()
    if args.replay:
        return replay(args.replay, args.dir or "/tmp/havrik-replay")
    env = spice.environment(CELLS, corner=args.corner,
                            run_dir=args.dir or (f"/tmp/havrik-loop/{args.corner}" if args.corner else None))
    folder = Path(env["dir"])
    corner = env["corner"]
    vdd = env["vdd"]
    form, step_cycle, cycles, lock_cycles, jobs = settings()
    record = Path(args.records) / corner
    shutil.rmtree(record, ignore_errors=True)
    record.mkdir(parents=True)
    if not COSIM.is_file():
        raise BenchError(f"{COSIM} is missing: run make cosim")
    if not runs.MODEL.is_file():
        raise BenchError(f"{runs.MODEL} is missing: run make model")
    fall = wake_fall()

    # The power row stands at typical. The logic's pre-route power runs beside the
    # characterisation, on a thread of its own.
    power_pool = ThreadPoolExecutor(max_workers=1)
    logic_job = None
    if corner == POWER_CORNER and args.wake_offset is None:
        logic_job = power_pool.submit(flow.pre_route_power, ROOT, folder / "logic_power")

    # block characterisation at this corner, as the model reads it, with the noise and
    # without the drift points
    values = characterise.characterise(env, jobs)
    params_path = folder / "loop_params.txt"
    params_path.write_text(characterise.params_text(values, f"benches/loop.py at {corner}", drift=False))
    params = runs.load(params_path, drift=False)
    say(started, f"characterise at {corner}, fine step {params['fine_step_ps']:.4f} ps, detector noise "
                 f"{params['detector_noise_ps']:.4f} ps from the random-jitter budget")

    presets = find_presets(params, folder / "model")
    scale = presets["scale"]
    say(started, "presets from the model's cold start: band {band}, fine {fine} and {fraction}/16, wake m {m}, "
                 "pol {pol}, measured SCALE {scale}, first error in the model {residual_ps:.1f} ps".format(**presets))
    r0 = wake_edge(fall)
    if args.wake_offset is not None:
        return offset_wake(env, folder, params, presets, scale, r0, args.wake_offset, started)

    # The short form settles in the model from the codes its own search finds, with the step
    # after SETTLE_CYCLES, then wakes the transistors in lock: a wake-only transistor run
    # gives the first error, and the reference is moved by it.
    model_locked = None
    if form == "short":
        settle_run = runs.step_response(params, N_DIV, presets["band"], presets["fine"], presets["m"], presets["pol"],
                                        REF_OFFSET_PS, STEP_PS, SETTLE_CYCLES + 1,
                                        SETTLE_CYCLES + cycles - step_cycle + 1, folder / "model",
                                        fraction=presets["fraction"], scale=scale)
        settle = settle_run[:SETTLE_CYCLES]
        model_locked, settle_largest, _ = measure.lock_test(np.array(settle) * 1e-12, LOCK_CYCLES,
                                                            bound=LOCK_BOUND_PS * 1e-12)
        say(started, f"settling run (model, from its cold start's codes): {REF_OFFSET_PS:g} ps off at "
                     f"the wake, {SETTLE_CYCLES} cycles, {'locked' if model_locked else 'not locked'}, largest "
                     f"error over the last {LOCK_CYCLES} {settle_largest * 1e12:.2f} ps, settled from cycle "
                     f"{settled_cycle(settle)}")
        wake_wave, _, wake_edges, wake_feedback, seconds, cpu, _, _ = transistor_run(
            env, folder, "loop_wake", presets, scale, r0, WAKE_RUN_CYCLES, [])
        first_ps = float(measure.phase_errors(wake_edges, wake_feedback, T_REF)[0] * 1e12)

        # The restart creep is over by the last cycle of the wake run, so its running period
        # gives the code on which the transistors run on target, printed beside the model's.
        times = wake_wave["time"]
        start, stop = wake_edges[-1] - T_REF / 2 + 0.1e-9, wake_edges[-1] + T_REF / 2 - 0.1e-9
        samples = np.linspace(start, stop, 20)
        prop_steps = [params[f"prop_step_ps.{bit}"] for bit in range(3)]
        target = lock_code(measure.crossings(times, wake_wave["v(clk_out)"], vdd / 2, "rise"), start, stop,
                           np.interp(samples, times, wake_wave["finecode"]),
                           np.interp(samples, times, wake_wave["propcode"]),
                           prop_steps, params["fine_step_ps"])
        offset_ps = first_ps
        say(started, f"wake run (transistors, {seconds:.0f} s, {cpu:.0f} s CPU): first error {first_ps:.2f} ps with "
                     f"the reference on time, on target at code {target:.2f} in its last cycle against I = "
                     f"{presets['fine'] + presets['fraction'] / 16:.2f} from the model, so the reference moves "
                     f"{offset_ps:.2f} ps")
    else:
        offset_ps = REF_OFFSET_PS

    shifts = reference_shifts(r0, step_cycle, offset_ps)
    wave, wake, edges, feedback, run_seconds, run_cpu, length, states = transistor_run(
        env, folder, "loop", presets, scale, r0, cycles, shifts)
    time = wave["time"]
    errors = measure.phase_errors(edges, feedback, T_REF) * 1e12
    codes = [(float(np.interp(edge + 0.75 * T_REF, time, wave["finecode"])),
              float(np.interp(edge + 0.75 * T_REF, time, wave["propcode"]))) for edge in edges]
    write_cycles(record / "transistors.csv", edges, errors, codes, states)
    say(started, f"wake ({form} run, reference {offset_ps:.1f} ps late): run rose {(wake - r0) * 1e12:.1f} ps "
                 f"after R0, first error {errors[0]:.2f} ps, settled from cycle {settled_cycle(errors[:step_cycle - 1])}")

    start, stop = edges[step_cycle - 1 - lock_cycles], edges[step_cycle - 2]
    output = measure.crossings(time, wave["v(clk_out)"], vdd / 2, "rise")
    window = output[(output >= start) & (output <= stop)]
    power = average_power(time, wave["i(vsupply)"], vdd, start, stop)
    flag = measure.crossings(time, wave["v(lock_flag)"], vdd / 2, "rise")
    flag_cycle = int(np.searchsorted(edges, flag[0])) if len(flag) else None
    say(started, f"lock run: {len(edges)} cycles, {length * 1e9:.0f} ns in {run_seconds:.0f} s ({run_cpu:.0f} s CPU), "
                 f"logic lock flag {'from cycle ' + str(flag_cycle) if flag_cycle else 'never raised'}")

    counted = feedback[(feedback > edges[0] - T_REF / 2) & (feedback < edges[-1] + T_REF / 2)]
    misses = count_misses(counted, output, N_DIV)
    props = np.array([np.interp(edge + 0.75 * T_REF, time, wave["propcode"]) for edge in edges])
    wrong = wrong_corrections(errors, props)
    say(started, f"counts: {misses} of {len(counted) - 1} fb periods not {N_DIV} clk_out rises; "
                 f"corrections: {wrong} of {len(errors)} cycles with the wrong sign")

    # The model takes up the transistors' own state two cycles before the step and is
    # compared cycle for cycle from the step on. The model run from its own codes is printed
    # beside it.
    (record / "presets.txt").write_text("".join(f"{key} = {presets[key]}\n" for key in PRESET_KEYS)
                                        + f"scale = {scale}\nreference_offset_ps = {offset_ps!r}\n"
                                        + f"step_cycle = {step_cycle}\ncycles = {cycles}\n")
    model = state_model(params, presets, scale, offset_ps, errors, codes, states, step_cycle, cycles,
                        folder / "model")
    if form == "short":
        own_model = settle_run[SETTLE_CYCLES - step_cycle + 1:]
    else:
        own_model = runs.step_response(params, N_DIV, presets["band"], presets["fine"], presets["m"], presets["pol"],
                                       REF_OFFSET_PS, STEP_PS, step_cycle, cycles, folder / "model",
                                       fraction=presets["fraction"], scale=scale)
    own_pct, _ = step_difference(errors, own_model, step_cycle)
    say(started, f"step: {STEP_PS:g} ps reference step at cycle {step_cycle}, transistors "
                 f"{errors[step_cycle - 1]:.2f} ps, model {model[step_cycle - 1]:.2f} ps on that cycle "
                 f"(model from its own codes {own_pct:.1f} % of the step)")

    figures = loop_figures(errors, model, step_cycle, window, T_REF / N_DIV, power, lock_cycles)
    held = window_held(figures, form)
    say(started, f"comparison: largest difference at cycle {figures['model_error_cycle']}, "
                 f"{figures['model_error_pct']:.1f} % of the step")

    with open(record / "lock_transient.csv", "w", newline="") as stream:
        table = csv.writer(stream)
        table.writerow(["cycle", "time_ns", "phase_error_ps", "model_ps", "fine_code", "prop_code"])
        for cycle, (edge, error, expected) in enumerate(zip(edges, errors, model), 1):
            sample = edge + 0.75 * T_REF
            table.writerow([cycle, f"{edge * 1e9:.4f}", f"{error:.3f}", f"{expected:.3f}",
                            f"{np.interp(sample, time, wave['finecode']):.2f}", f"{props[cycle - 1]:.2f}"])
    if form == "short":
        with open(record / "settle.csv", "w", newline="") as stream:
            table = csv.writer(stream)
            table.writerow(["cycle", "model_ps"])
            table.writerows([cycle, f"{error:.3f}"] for cycle, error in enumerate(settle, 1))
    (record / "step_cycle").write_text(f"{step_cycle}\n")
    (record / "form").write_text(f"{form}\n")
    shutil.copy(params_path, record / "params.txt")

    run = {"form": form, "presets": presets, "scale": scale, "offset_ps": offset_ps, "errors": errors,
           "step_cycle": step_cycle}
    if form == "short":
        run["wake"] = {"first_ps": first_ps, "target": target,
                       "model_at_target": model_code_error(params, presets, target)}
        run["settle_largest_ps"] = settle_largest * 1e12
    logic_mw = None
    if logic_job is not None:
        logic_mw, rates = logic_job.result()
        power_pool.shutdown()
        say(started, f"logic power before place and route: {logic_mw:.4f} mW at the typical Liberty, the netlist "
                     f"synthesised by yosys with no clock tree or wires, activity {rates['registers']:.5f} "
                     f"(registers) and {rates['inputs']:.5f} (inputs) a reference cycle from the model in lock")
    print_figures(bench_figures(run, figures, (held, misses, wrong, model_locked), logic_mw))
    print(f"model_own_codes_error_pct = {own_pct:.2f}")
    print(f"loop_run_s = {run_seconds:.0f}")
    print(f"loop_run_cpu_s = {run_cpu:.0f}")
    print(f"bench_s = {clock.monotonic() - started:.0f}")


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, spice.BenchError, characterise.BenchError, runs.ModelError, measure.WaveError,
            flow.FlowError, OSError, ValueError) as error:
        print(f"loop bench: {error}", file=sys.stderr)
        sys.exit(1)
