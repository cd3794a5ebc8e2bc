#!/usr/bin/env python3
"""Restart bench: the first divided edge after a standby, over prescaler stop states and standby times."""

import argparse
import math
import os
import resource
import sys
import time as clock
from concurrent.futures import ThreadPoolExecutor

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import div  # noqa: E402
import measure  # noqa: E402
import spice  # noqa: E402
from spice import BenchError  # noqa: E402

CELLS = ["dco", "prescaler", "counters", "retime", "outbuf"]
MODULUS = 20
STATES = ("00", "01", "10", "11")
STANDBY_S = (12e-9, 1e-6)
POLS = (0, 1)

# band and fine for roughly 6 GHz at each corner; the bench prints the period it got
CODES = {"tt": (7, 64), "ss": (1, 64), "ff": (11, 64)}

EDGE_S = 20e-12
REF_HIGH_S = 200e-12
REQUEST_AFTER_S = 250e-12
POWER_UP_CLEAR_S = 0.2e-9
FIRST_RELEASE_S = 1.0e-9
CALIBRATION_EDGES = MODULUS + 8
STANDBY_STEP = "1n"
# A long standby, over which the off plates sag. The restart bench runs it at the corner that
# runs at 105 C, where they sag fastest, and the model bench at every corner at the corner's
# own temperature. It runs with pol 1 and a 20 ns maximum step. Straight from 20 ns steps the
# release stopped in timestep too small on en_b, and a governor raised 1 ns early still left
# 18 ps steps at the release, so breakpoints at halving distances bring the step down over
# LONG_LEAD_S first.
LONG_STANDBY_S = 100e-6
LONG_TEMP_C = 105
LONG_POL = 1
LONG_STEP = "20n"
LONG_LEAD_S = 1e-9
# after the release: the first tcr and two reference cycles of N DCO cycles each
LONG_RUN_S = 12e-9
# ngspice keeps a truncation-error bound on every capacitor's charge, and with trap it
# takes about a third of a sine's period on a capacitor that follows one. Two such
# capacitors in quadrature on a 130 GHz sine hold the step at 2.4 to 2.8 ps wherever the
# sine runs, and nothing bounds it outside, so a standby takes long steps. The loop deck
# runs the same blocks at a 3 ps maximum step (2 ps at ff); 4 ps steps failed Newton on the ring.
GOVERNOR_HZ = 130e9
GOVERNOR_RAMP_S = 10e-12
# the largest step the bench accepts inside a governed span
GOVERNED_STEP_S = 3e-12
# Around each release, breakpoint marks as well: ngspice cuts to first order and a tenth
# of the spacing after each one. With the governor alone, the last release of the pol 1
# run at ff stopped in timestep too small on the DCO's en_b as run rose.
RELEASE_MARKS_S = (-50e-12, 300e-12)
MARK_S = 5e-12
# A ring stopped in the half cycle opposite to its clamp flips its tap 0.7 to 1.2 ns
# after run falls, so the governed span runs on past each stop. Long steps over that flip
# ended in timestep too small, and so did 20 ps marks from 0.2 ns after the stop at ff. The
# restart runs' pol 1 stops flipped 0.90 ns after run fell at tt and 1.18 ns at ss, and
# their spans end 1.6 ns after each stop; the long standby keeps 2.5 ns.
SETTLE_S = 2.5e-9
TRIAL_SETTLE_S = 1.6e-9
# The restart runs' standbys take steps of up to 10 ns. Breakpoints at halving distances
# bring the step down over the nanosecond before each release, as in the long standby, but
# the governor starts at each release's own span.
TRIAL_STANDBY_STEP = "10n"
# the last stop and the calibration's stop only need run's fall
TAIL_S = 0.2e-9
# Where run's fall lands between two gated clock rises, as a fraction of the period. The
# prescaler state has settled by then and ck is already low, so the stop never cuts a pulse.
STOP_PHASE = 0.55

SIGNALS = ["v(run)", "v(dco_out)", "v(xpre.ck)", "v(pre)", "v(tc)", "v(tcr)", "v(xpre.a)",
           "v(xpre.b)", "v(fb)"]


# stimulus

def pwl(name, node, points):
    body = " ".join(f"{t:.6e} {v:.4g}" for t, v in points)
    return f"{name} {node} 0 pwl({body})"


def reference_points(events, vdd):
    """A short reference pulse at each event: a power-up clear, then the releases and stops."""
    points = [(0.0, 0.0)]
    for event in events:
        points += [(event, 0.0), (event + EDGE_S, vdd), (event + EDGE_S + REF_HIGH_S, vdd),
                   (event + 2 * EDGE_S + REF_HIGH_S, 0.0)]
    return points


def request_points(releases, stops, vdd):
    """run_req, changed a little after each reference pulse the way the logic would."""
    points = [(0.0, 0.0)]
    for release, stop in zip(releases, [POWER_UP_CLEAR_S] + list(stops)):
        rise = stop + REQUEST_AFTER_S
        points += [(rise, 0.0), (rise + EDGE_S, vdd)]
        fall = release + REQUEST_AFTER_S
        points += [(fall, vdd), (fall + EDGE_S, 0.0)]
    return points


def merged(spans):
    """Spans in time order, those that overlap or touch joined into one."""
    joined = []
    for start, stop in sorted(spans):
        if joined and start <= joined[-1][1]:
            joined[-1] = (joined[-1][0], max(joined[-1][1], stop))
        else:
            joined.append((start, stop))
    return joined


def gate_intervals(spans):
    """(rise, fall) of the governor's gate: the spans joined where they overlap, each rise a
    ramp after time zero or the last fall at the earliest."""
    gates, last_fall = [], 0.0
    for start, stop in merged(spans):
        rise = max(start, last_fall + GOVERNOR_RAMP_S)
        gates.append((rise, stop))
        last_fall = stop + GOVERNOR_RAMP_S
    return gates


def step_governor(spans):
    """Sources and capacitors that hold ngspice's step near 2.5 ps inside the spans only.

    ngspice has one maximum step for the whole run, and BSIM-CMG needs under 4 ps while
    the ring runs. Breakpoint marks would bound the step too, but ngspice starts again at
    a tenth of the spacing after every breakpoint, so 5 ps marks gave steps of 0.4 to 2.3 ps
    (1.1 ps on average). The governor is a gate that is high inside the spans and two
    capacitors on sines in quadrature behind it; they load no node of the circuit.
    """
    points = [(0.0, 0.0)]
    for rise, fall in gate_intervals(spans):
        points += [(rise, 0.0), (rise + GOVERNOR_RAMP_S, 1.0), (fall, 1.0), (fall + GOVERNOR_RAMP_S, 0.0)]
    omega = 2 * np.pi * GOVERNOR_HZ
    return [
        pwl("vgovern", "govern", points),
        f"bgovern_s govern_s 0 v = v(govern) * sin({omega:.8e} * time)",
        f"bgovern_c govern_c 0 v = v(govern) * cos({omega:.8e} * time)",
        "cgovern_s govern_s 0 1f",
        "cgovern_c govern_c 0 1f",
    ]


def largest_governed_step(time, spans):
    """The longest time step that starts where the gate is fully high, and where it starts."""
    steps = np.diff(time)
    starts = time[:-1]
    inside = np.zeros(len(steps), dtype=bool)
    for rise, fall in gate_intervals(spans):
        inside |= (starts >= rise + GOVERNOR_RAMP_S) & (starts < fall)
    if not inside.any():
        raise measure.WaveError("no time point lies inside a governed span")
    index = int(np.argmax(np.where(inside, steps, -1.0)))
    return float(steps[index]), float(starts[index])


def release_marks(releases):
    """A PWL source with a breakpoint every MARK_S around each release."""
    points = []
    for start, stop in merged([(release + RELEASE_MARKS_S[0], release + RELEASE_MARKS_S[1])
                               for release in releases]):
        start = max(start, points[-1][0] + MARK_S) if points else max(start, 0.0)
        count = int(np.ceil((stop - start) / MARK_S - 1e-6))
        points += [(start + index * MARK_S, 1e-3 * (index % 2)) for index in range(count)]
    return pwl("vmarks", "marks", points)


def governed_spans(events, settle=SETTLE_S):
    """Spans from power-up and from each release through its settle; the last stop needs no settle."""
    spans = [(0.0, events[0][0])]
    for index, (release, stop) in enumerate(events):
        end = stop + (TAIL_S if index == len(events) - 1 else settle)
        spans.append((release - 50e-12, end))
    return spans


def schedule(release_to_stops, standbys, first=FIRST_RELEASE_S):
    """(release, stop) reference events: after each stop comes its standby, then the next release."""
    events, release = [], first
    for index, run_length in enumerate(release_to_stops):
        stop = release + run_length
        events.append((release, stop))
        if index < len(standbys):
            release = stop + standbys[index]
    return events


def lead_marks(releases, lead):
    """A PWL source with breakpoints at lead, lead/2, lead/4 ... down to MARK_S before each release."""
    points = []
    for release in releases:
        distance = lead
        while distance >= MARK_S:
            points.append((release - distance, 1e-3 * (len(points) % 2)))
            distance /= 2
    return pwl("vlead", "lead", points)


def led_spans(events, lead, settle=SETTLE_S):
    """The governed spans, each after the first starting lead earlier."""
    spans = governed_spans(events, settle)
    return spans[:1] + [(start - lead, stop) for start, stop in spans[1:]]


def restart_deck(env, pol, band, fine, events, wave_file, step=STANDBY_STEP, lead=0.0, settle=SETTLE_S,
                 mark_lead=0.0):
    vdd = env["vdd"]
    releases = [release for release, _ in events]
    stops = [stop for _, stop in events]
    codes = ([("vdda" if band >> bit & 1 else "0") for bit in range(5)]
             + [("vdda" if unit < fine else "0") for unit in range(127)] + ["0"] * 3)
    program, swallow = divmod(MODULUS, 3)
    divider_codes = ([("vdda" if program >> bit & 1 else "0") for bit in range(4)]
                     + [("vdda" if swallow >> bit & 1 else "0") for bit in range(2)])
    stop_s = stops[-1] + TAIL_S
    lines = [
        f"* restart bench, N = {MODULUS}, pol = {pol}, band {band}, fine {fine}",
        f".include {env['header']}",
        f".include {env['netlist']}",
        "vdd vdda 0 pwl(0 0 50p {vdd})",
        pwl("vref", "ref", reference_points([POWER_UP_CLEAR_S] + sorted(releases + stops), vdd)),
        pwl("vreq", "run_req", request_points(releases, stops, vdd)),
        *step_governor(led_spans(events, lead, settle)),
        release_marks(releases),
        *([lead_marks(releases[1:], max(lead, mark_lead))] if max(lead, mark_lead) > 0 else []),
        f"xdco run {'vdda' if pol else '0'} {' '.join(codes)} dco_out dco_clk vdda 0 dco",
        "xbuf dco_clk clk_out vdda 0 outbuf",
        "cload clk_out 0 30f",
        "xpre dco_out mc run pre vdda 0 prescaler",
        f"xcnt pre {' '.join(divider_codes[:4])} {' '.join(divider_codes[4:])} run mc tc vdda 0 counters",
        "xret pre tc ref run_req fb tcr run vdda 0 retime",
        "cw_dco_out dco_out 0 {0.15f*wlf*cfac}",
        "cw_dco_clk dco_clk 0 {0.15f*wlf*cfac}",
        "cw_pre pre 0 {0.3f*wlf*cfac}",
        "cw_mc mc 0 {0.15f*wlf*cfac}",
        "cw_tc tc 0 {0.15f*wlf*cfac}",
        "cw_fb fb 0 {0.15f*wlf*cfac}",
        "cw_tcr tcr 0 {0.3f*wlf*cfac}",
        "cw_run run 0 {0.45f*wlf*cfac}",
        "cw_ref ref 0 {0.45f*wlf*cfac}",
        "cw_run_req run_req 0 {0.3f*wlf*cfac}",
        # Power-up from zero with run low, as the divider bench does; rshunt as there.
        ".option method=trap rshunt=1e12",
        f".tran 1p {stop_s:.6e} 0 {step} uic",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "run",
        "rusage all",
        f"wrdata {wave_file} {' '.join(SIGNALS)}",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


# measurements

def window(wave, start, stop):
    keep = (wave["time"] >= start) & (wave["time"] <= stop)
    return {name: values[keep] for name, values in wave.items()}


def release_edges(wave, vdd, events):
    """run's rise and fall crossings, one of each for every event pair."""
    level = vdd / 2
    rises = measure.crossings(wave["time"], wave["v(run)"], level, "rise")
    falls = measure.crossings(wave["time"], wave["v(run)"], level, "fall")
    rises = rises[rises > events[0][0]]
    falls = falls[falls > events[0][0]]
    if len(rises) != len(events) or len(falls) != len(events):
        raise measure.WaveError(f"run rose {len(rises)} and fell {len(falls)} times "
                                f"for {len(events)} releases")
    return rises, falls


def prescaler_state(wave, vdd, when):
    level = vdd / 2
    return (f"{int(np.interp(when, wave['time'], wave['v(xpre.a)']) > level)}"
            f"{int(np.interp(when, wave['time'], wave['v(xpre.b)']) > level)}")


def trial(wave, vdd, run_rise, stop):
    """First tcr edge after run's rise, and the tap and gated clock edges that lead to it."""
    span = window(wave, run_rise - 10e-12, stop)
    level = vdd / 2
    tcr = measure.crossings(span["time"], span["v(tcr)"], level, "rise")
    tcr = tcr[tcr > run_rise]
    if len(tcr) == 0:
        return None
    by_tap = div.first_period_edges(span["time"], span["v(dco_out)"], span["v(pre)"], span["v(tc)"],
                                    span["v(tcr)"], vdd, run_rise)
    by_ck = div.first_period_edges(span["time"], span["v(xpre.ck)"], span["v(pre)"], span["v(tc)"],
                                   span["v(tcr)"], vdd, run_rise)
    return {"delay": tcr[0] - run_rise, "tap": by_tap, "ck": by_ck}


def stop_offsets(wave, vdd, run_rise, tcr_load_edges, ref_to_fall):
    """Reference stop time after run's rise for each state, from a calibration run.

    The stop falls after the first load edge, so every trial holds its first tcr edge.
    """
    level = vdd / 2
    rises = measure.crossings(wave["time"], wave["v(xpre.ck)"], level, "rise")
    rises = rises[rises > run_rise]
    offsets = {}
    for index in range(tcr_load_edges, len(rises) - 1):
        fall = rises[index] + STOP_PHASE * (rises[index + 1] - rises[index])
        state = prescaler_state(wave, vdd, fall)
        offsets.setdefault(state, fall - ref_to_fall - run_rise)
    missing = [state for state in STATES if state not in offsets]
    if missing:
        raise measure.WaveError(f"the calibration run never reached state {', '.join(missing)}")
    return offsets


def figures(records):
    """Spread of the first tcr delay per pol and its worst, from (pol, state, standby, delay).

    Every pol needs every state at every standby time, each with an edge (a delay that is
    not None), or no figure can be given.
    """
    by_pol = {}
    for pol, state, standby, delay in records:
        if delay is None:
            raise measure.WaveError(f"no tcr edge after a stop in state {state} with pol = {pol}")
        by_pol.setdefault(pol, {})[(state, standby)] = delay
    if set(by_pol) != set(POLS):
        raise measure.WaveError(f"runs for pol {sorted(by_pol)} only")
    result = {}
    for pol, delays in sorted(by_pol.items()):
        missing = [(state, standby) for state in STATES for standby in STANDBY_S
                   if (state, standby) not in delays]
        if missing:
            raise measure.WaveError(f"pol = {pol} has no run for (state, standby) {missing}")
        values = np.array(list(delays.values()))
        result[f"spread_pol{pol}_ps"] = (values.max() - values.min()) * 1e12
        result[f"delay_pol{pol}_ps"] = values.mean() * 1e12
    result["spread_ps"] = max(result[f"spread_pol{pol}_ps"] for pol in POLS)
    return result


def long_figures(wave, vdd, run_rise, stop, modulus, running_period):
    """First tcr and fb after the release and the mean DCO period of the first two counts
    of modulus cycles, with the second count's frequency error against the running period
    (ppm, DCO faster positive)."""
    span = window(wave, run_rise - 10e-12, stop)
    level = vdd / 2
    tcr = measure.crossings(span["time"], span["v(tcr)"], level, "rise")
    tcr = tcr[tcr > run_rise]
    fb = measure.crossings(span["time"], span["v(fb)"], level, "rise")
    fb = fb[fb > run_rise]
    taps = measure.crossings(span["time"], span["v(dco_out)"], level, "rise")
    taps = taps[taps > run_rise]
    if len(tcr) == 0 or len(fb) == 0:
        raise measure.WaveError("no tcr or fb edge after the long standby")
    if len(taps) < 2 * modulus + 1:
        raise measure.WaveError(f"{len(taps)} DCO edges after the long standby, {2 * modulus + 1} needed")
    if (isinstance(running_period, bool) or not isinstance(running_period, (int, float))
            or not math.isfinite(running_period) or running_period <= 0):
        raise measure.WaveError(f"running period {running_period!r} is not a period")
    periods = np.diff(taps[:2 * modulus + 1])
    first, second = periods[:modulus].mean(), periods[modulus:].mean()
    return {"first_tcr": tcr[0] - run_rise, "first_fb": fb[0] - run_rise, "first_period": first, "second_period": second,
            "error_ppm": (running_period / second - 1.0) * 1e6}


# runs

def simulate(env, name, pol, band, fine, events, step=STANDBY_STEP, lead=0.0, settle=SETTLE_S, mark_lead=0.0):
    """The run's waveform, once its steps inside the governed spans are checked. A lead
    starts the governor early but the check still starts at each span's own start, and a
    mark lead places the breakpoints alone."""
    wave_file = f"{name}.txt"
    spice.run(env["dir"], name, restart_deck(env, pol, band, fine, events, wave_file, step, lead, settle,
                                             mark_lead))
    wave = measure.read_wrdata(env["dir"] / wave_file, SIGNALS)
    step, where = largest_governed_step(wave["time"], governed_spans(events, settle))
    if step > GOVERNED_STEP_S:
        raise BenchError(f"{name}: a {step * 1e12:.2f} ps step at {where * 1e9:.4f} ns inside a governed span "
                         f"(at most {GOVERNED_STEP_S * 1e12:g} ps)")
    print(f"{name}: largest step inside the governed spans {step * 1e12:.2f} ps", file=sys.stderr)
    return wave


def calibrate(env, pol, band, fine):
    """One release from power-up: delays, edge counts and the stop time for each state."""
    vdd = env["vdd"]
    period_guess = 190e-12
    events = schedule([CALIBRATION_EDGES * period_guess], [])
    wave = simulate(env, f"calibrate_pol{pol}", pol, band, fine, events)
    (run_rise,), (run_fall,) = release_edges(wave, vdd, events)
    found = trial(wave, vdd, run_rise, run_fall)
    if found is None:
        raise measure.WaveError(f"no tcr edge in the calibration run with pol = {pol}")
    ref_to_fall = run_fall - (events[0][1] + EDGE_S / 2)
    offsets = stop_offsets(wave, vdd, run_rise, found["ck"][1] + 1, ref_to_fall)
    ref_to_rise = run_rise - (events[0][0] + EDGE_S / 2)
    taps = measure.crossings(wave["time"], wave["v(dco_out)"], vdd / 2, "rise")
    taps = taps[(taps > run_rise) & (taps < run_fall)]
    return {"offsets": {state: offset + ref_to_rise for state, offset in offsets.items()},
            "trial": found, "period": float(np.median(np.diff(taps)))}


def restart_runs(env, pol, band, fine, calibration):
    """Stop in each state, stand by, release; the last release only needs its first edge."""
    vdd = env["vdd"]
    plan = [(state, standby) for standby in STANDBY_S for state in STATES]
    offsets = calibration["offsets"]
    lengths = [offsets[state] for state, _ in plan] + [max(offsets.values())]
    events = schedule(lengths, [standby for _, standby in plan])
    wave = simulate(env, f"restart_pol{pol}", pol, band, fine, events, TRIAL_STANDBY_STEP, settle=TRIAL_SETTLE_S,
                    mark_lead=LONG_LEAD_S)
    rises, falls = release_edges(wave, vdd, events)
    records, notes = [], []
    for index, (state, standby) in enumerate(plan):
        seen = prescaler_state(wave, vdd, falls[index])
        found = trial(wave, vdd, rises[index + 1], falls[index + 1])
        delay = None if found is None else found["delay"]
        records.append((pol, seen, standby, delay))
        if found is None:
            notes.append(f"pol {pol}: stop in {seen}, {standby * 1e9:g} ns standby: no tcr edge")
            continue
        notes.append(f"pol {pol}: stop in {seen} (aimed at {state}), {standby * 1e9:g} ns standby: "
                     f"first tcr {delay * 1e12:.2f} ps after run, set by tap edge {found['tap'][0]} "
                     f"(ck edge {found['ck'][0]}), first load on tap edge {found['tap'][1]}")
    return records, notes


def long_release_figures(wave, vdd, events, running_period):
    """long_figures of the release that ends the long standby, the second of the run's two."""
    if len(events) != 2:
        raise measure.WaveError(f"the long standby's run has {len(events)} releases, 2 expected")
    rises, falls = release_edges(wave, vdd, events)
    return long_figures(wave, vdd, rises[1], falls[1], MODULUS, running_period)


def long_standby(env, band, fine, calibration):
    """Stop in state 00, stand by LONG_STANDBY_S and release with pol LONG_POL."""
    offsets = calibration["offsets"]
    events = schedule([offsets["00"], LONG_RUN_S], [LONG_STANDBY_S])
    wave = simulate(env, f"long_pol{LONG_POL}", LONG_POL, band, fine, events, LONG_STEP, LONG_LEAD_S)
    return long_release_figures(wave, env["vdd"], events, calibration["period"])


def standby_sag(env, band, fine):
    """The long standby at env's own corner and temperature, after a calibration of its own,
    with the calibration's running period."""
    calibration = calibrate(env, LONG_POL, band, fine)
    return dict(long_standby(env, band, fine, calibration), running_period=calibration["period"])


def print_long(found, running_period, shift=None):
    print(f"long_first_tcr_ps = {found['first_tcr'] * 1e12:.2f}")
    print(f"long_first_fb_ps = {found['first_fb'] * 1e12:.2f}")
    if shift is not None:
        print(f"long_tcr_shift_ps = {shift * 1e12:.2f}")
    print(f"long_period_first_ps = {found['first_period'] * 1e12:.2f}")
    print(f"long_period_second_ps = {found['second_period'] * 1e12:.2f}")
    print(f"long_running_period_ps = {running_period * 1e12:.2f}")
    print(f"long_error_ppm = {found['error_ppm']:.0f}")


def long_only(env, band, fine):
    """The calibration and the long standby alone, at any corner."""
    started = clock.monotonic()
    try:
        found = standby_sag(env, band, fine)
    except (BenchError, measure.WaveError, OSError) as error:
        print(f"restart bench: {error}", file=sys.stderr)
        return 1
    finally:
        used = resource.getrusage(resource.RUSAGE_CHILDREN)
        print(f"restart bench: ngspice CPU {used.ru_utime + used.ru_stime:.0f} s, wall "
              f"{clock.monotonic() - started:.0f} s", file=sys.stderr)
    print(f"long standby of {LONG_STANDBY_S * 1e6:g} us at {env['temp']:g} C, pol {LONG_POL}, band {band}, "
          f"fine {fine}", file=sys.stderr)
    print_long(found, found["running_period"])
    return 0


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", choices=sorted(spice.CORNERS))
    parser.add_argument("--dir")
    parser.add_argument("--jobs", type=int, default=len(POLS), help="ngspice runs at once")
    parser.add_argument("--long", action="store_true",
                        help=f"the long standby as well, at a corner that runs at {LONG_TEMP_C} C")
    parser.add_argument("--long-only", action="store_true",
                        help="only the calibration and the long standby, at the corner's own temperature")
    parser.add_argument("--code", type=int, nargs=2, metavar=("BAND", "FINE"),
                        help="band and fine of --long-only (default: the bench's code for the corner)")
    args = parser.parse_args()
    if args.code and not args.long_only:
        parser.error("--code goes with --long-only")
    if args.long and args.long_only:
        parser.error("--long and --long-only exclude each other")
    try:
        env = spice.environment(CELLS, corner=args.corner, run_dir=args.dir)
        band, fine = args.code or CODES[env["corner"]]
    except (KeyError, ValueError, OSError, BenchError) as error:
        print(f"restart bench: environment: {error!r}", file=sys.stderr)
        return 2
    if args.long_only:
        return long_only(env, band, fine)
    print(f"restart bench: corner {env['corner']}, N = {MODULUS}, band {band}, fine {fine}",
          file=sys.stderr)

    # The rows read the short standbys alone, so the long standby runs only when asked for
    # (make restart-long).
    long_run = args.long and env["temp"] == LONG_TEMP_C

    def one_pol(pol):
        calibration = calibrate(env, pol, band, fine)
        if long_run and pol == LONG_POL:
            with ThreadPoolExecutor(max_workers=1) as extra:
                later = extra.submit(long_standby, env, band, fine, calibration)
                runs = restart_runs(env, pol, band, fine, calibration)
                return calibration, runs, later.result()
        return calibration, restart_runs(env, pol, band, fine, calibration), None

    try:
        with ThreadPoolExecutor(max_workers=args.jobs) as pool:
            results = list(pool.map(one_pol, POLS))
        records = [record for _, (found, _), _ in results for record in found]
        result = figures(records)
    except (BenchError, measure.WaveError, OSError) as error:
        print(f"restart bench: {error}", file=sys.stderr)
        return 1
    finally:
        used = resource.getrusage(resource.RUSAGE_CHILDREN)
        print(f"restart bench: ngspice CPU {used.ru_utime + used.ru_stime:.0f} s", file=sys.stderr)

    for pol, (calibration, (_, notes), _) in zip(POLS, results):
        found = calibration["trial"]
        print(f"pol {pol}: DCO period {calibration['period'] * 1e12:.2f} ps; from power-up the "
              f"first tcr came {found['delay'] * 1e12:.2f} ps after run, on tap edge {found['tap'][0]}",
              file=sys.stderr)
        for note in notes:
            print(note, file=sys.stderr)
    for pol in POLS:
        states = {record[1] for record in records if record[0] == pol}
        print(f"states_pol{pol} = {len(states)}")
        print(f"delay_pol{pol}_ps = {result[f'delay_pol{pol}_ps']:.2f}")
        print(f"spread_pol{pol}_ps = {result[f'spread_pol{pol}_ps']:.2f}")
        print(f"tcr_edge_pol{pol} = {results[pol][0]['trial']['tap'][0]}")
    print(f"spread_ps = {result['spread_ps']:.2f}")
    long = [found for _, _, found in results if found is not None]
    if long_run and len(long) != 1:
        print("restart bench: the long standby gave no figures", file=sys.stderr)
        return 1
    if long_run:
        found = long[0]
        shift = found["first_tcr"] - result[f"delay_pol{LONG_POL}_ps"] * 1e-12
        print(f"long standby of {LONG_STANDBY_S * 1e6:g} us at {LONG_TEMP_C} C, pol {LONG_POL}: first tcr "
              f"{shift * 1e12:+.2f} ps against the mean of the shorter standbys", file=sys.stderr)
        print_long(found, results[LONG_POL][0]["period"], shift)
    elif args.long:
        print(f"restart bench: no long standby at {env['temp']:g} C (it runs at {LONG_TEMP_C} C)",
              file=sys.stderr)
    else:
        print("restart bench: no long standby (--long runs it)", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
