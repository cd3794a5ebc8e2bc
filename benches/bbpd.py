#!/usr/bin/env python3
"""Detector bench: retime and BBPD decisions over the fb phase, with refbuf on the reference."""

import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import measure  # noqa: E402
import spice  # noqa: E402
from spice import BenchError  # noqa: E402

CELLS = ["refbuf", "retime", "bbpd"]
T_REF = 4e-9
EDGE_S = 20e-12
LEAST_PS = 2.0
WARMUP_CYCLES = 2
TYPICAL_N = 21
MODULI = range(20, 27)
STEP = "0.5p"
# Breakpoint marks keep the step near a picosecond around every edge (ngspice restarts at a
# tenth of the spacing after each one), and the step grows to IDLE_STEP between edges. Every
# edge is marked because a single Newton failure at an 8 ps step, on an unmarked pre edge,
# ended the run in timestep too small (tt). A run that aborts anyway is run again at FALLBACK_STEP.
IDLE_STEP = "10p"
FALLBACK_STEP = "1p"
# mark spacing: reference rise and tcr set, other reference and tcr edges, other pre and tc edges
FINE_MARK_S = 2e-12
MARK_S = 4e-12
DIVIDER_MARK_S = 8e-12
# marked spans (before, after)
EVENT_SPAN_S = (-20e-12, 150e-12)
FINE_SPAN_S = (-20e-12, 80e-12)
DIVIDER_SPAN_S = (-15e-12, 80e-12)
# The uic start settles every node from zero, and a 10 ps step there stops Newton.
POWER_UP_S = 0.5e-9

# fb phase against the reference rise, positive when fb leads
R8_PHASES = [-0.45 * T_REF, -0.25 * T_REF, -0.05 * T_REF, -2e-12,
             2e-12, 0.05 * T_REF, 0.25 * T_REF, 0.45 * T_REF]
FULL_PHASES = [f * T_REF for f in (-0.49, -0.45, -0.4, -0.3, -0.2, -0.1, -0.05)] + [-2e-12, 2e-12] \
    + [f * T_REF for f in (0.05, 0.1, 0.2, 0.3, 0.4, 0.45, 0.49)]
WRAP_PHASE = -0.25 * T_REF

# first guesses of the bench delays, until calibrate() has measured them
REF_DELAY_S = 25e-12
FB_DELAY_S = 55e-12
TC_DELAY_S = 30e-12

SIGNALS = ["v(refpin)", "v(ref_clk)", "v(pre)", "v(tc)", "v(tcr)", "v(fb)", "v(early)", "v(run)", "v(run_req)"]


# stimulus

def divider_edges(targets, moduli, first_period=T_REF):
    """Rising pre edges, and tc's (rise, fall) pairs, that make tcr fire at each target time.

    Each divider period is N DCO cycles, S of them in pre cycles of 4 and P - S in cycles
    of 3, with the DCO period set so the period ends exactly at the next target. moduli is
    one N for every period or an N for each target.
    """
    moduli = np.broadcast_to(moduli, (len(targets),))
    pre, pulses = [], []
    starts = [targets[0] - first_period] + list(targets[:-1])
    for start, stop, n in zip(starts, targets, moduli):
        p, s = divmod(int(n), 3)
        lengths = [4] * s + [3] * (p - s)
        dco = (stop - start) / n
        edges = start + dco * np.cumsum([0] + lengths[:-1])
        pre.extend(edges[edges > EDGE_S])
        pulses.append((edges[-1] + TC_DELAY_S, stop + TC_DELAY_S))
    pre.append(targets[-1])
    return np.array(pre), pulses


def pwl(transitions, vdd, start_level=0):
    """PWL points for a list of (time, level) transitions with EDGE_S edges."""
    points = [(0.0, start_level * vdd)]
    level = start_level
    for time, new in transitions:
        if new == level:
            continue
        if time - EDGE_S / 2 <= points[-1][0]:
            raise BenchError(f"transitions too close together at {time:.4g} s")
        points += [(time - EDGE_S / 2, level * vdd), (time + EDGE_S / 2, new * vdd)]
        level = new
    return " ".join(f"{t:.6e} {v:.4g}" for t, v in points)


def clock_transitions(rises):
    """A pre-like clock: high for half of each cycle."""
    rises = np.asarray(rises, float)
    widths = np.diff(rises) / 2
    transitions = []
    for rise, width in zip(rises, np.append(widths, widths[-1] if len(widths) else T_REF / 40)):
        transitions += [(rise, 1), (rise + width, 0)]
    return transitions


# analysis

def cycle_phases(ref_rises, fb_rises, period=T_REF):
    """fb phase at each reference rise (positive: fb leads) and the number of fb rises in that
    cycle's window of +/- half a period. The phase is NaN where the window holds none."""
    ref_rises, fb_rises = np.asarray(ref_rises, float), np.asarray(fb_rises, float)
    phases, counts = [], []
    for edge in ref_rises:
        inside = fb_rises[(fb_rises > edge - period / 2) & (fb_rises <= edge + period / 2)]
        counts.append(len(inside))
        phases.append(edge - inside[0] if len(inside) else np.nan)
    return np.array(phases), np.array(counts, int)


def decisions(time, early, sample_times, vdd):
    """early at each sample time: 1, 0, or -1 when it sits between 20 % and 80 % of vdd."""
    levels = np.interp(sample_times, time, early)
    if np.any(np.asarray(sample_times) > time[-1]) or np.any(np.asarray(sample_times) < time[0]):
        raise measure.WaveError("a sample time lies outside the waveform")
    return np.where(levels > 0.8 * vdd, 1, np.where(levels < 0.2 * vdd, 0, -1))


def wrong_signs(phases, decided, counts, least=LEAST_PS * 1e-12):
    """Failed cycles: a decision against the sign of a phase at least `least` from zero, or a
    cycle without exactly one fb edge, whatever its decision."""
    phases, decided, counts = np.asarray(phases, float), np.asarray(decided), np.asarray(counts)
    if not phases.shape == decided.shape == counts.shape or phases.ndim != 1:
        raise ValueError("one decision and one fb edge count per phase")
    if not np.all(np.isin(decided, (-1, 0, 1))):
        raise ValueError("a decision is not 1, 0 or -1")
    if np.any(counts < 0) or np.any(np.isnan(phases) != (counts == 0)):
        raise ValueError("the phases and the fb edge counts disagree")
    judged = ~(np.abs(phases) < least)
    right = np.where(phases > 0, 1, 0)
    return int(np.sum((judged & (decided != right)) | (counts != 1)))


def figures(sweeps, flip):
    """Bench figures from the sweeps ({N: (phases, decided, counts)}) and the offset flip
    (centre, width in s). The worst N is the one with the most failed cycles, the lowest on a tie."""
    if not sweeps:
        raise ValueError("no sweep")
    failed = {n: wrong_signs(*sweeps[n]) for n in sorted(sweeps)}
    worst = max(failed, key=failed.get)
    try:
        centre, width = (float(value) for value in flip)
    except (TypeError, ValueError):
        raise ValueError(f"offset flip {flip!r} is not a centre and a width") from None
    if not (np.isfinite(centre) and np.isfinite(width) and width >= 0):
        raise ValueError(f"offset flip {centre!r} with bracket {width!r}")
    counts = np.concatenate([np.asarray(sweep[2]) for sweep in sweeps.values()])
    return {
        "decisions": int(counts.size),
        "missing_fb_edges": int(np.sum(counts == 0)),
        "doubled_fb_edges": int(np.sum(counts > 1)),
        "worst_n": worst,
        "worst_n_wrong": failed[worst],
        "offset_bracket_ps": width * 1e12,
        "offset_ps": centre * 1e12,
        "wrong_signs": sum(failed.values()),
    }


def flip_phase(phases, decided):
    """Phase at which the decision flips from late to early: midway between the latest phase
    read as late and the earliest read as early, and the width of that bracket."""
    phases, decided = np.asarray(phases, float), np.asarray(decided)
    if np.any(np.isnan(phases)):
        raise measure.WaveError("a cycle of the offset sweep has no fb edge")
    late, early = phases[decided == 0], phases[decided == 1]
    if len(late) == 0 or len(early) == 0:
        raise measure.WaveError("the sweep does not cross the decision flip")
    low, high = np.max(late), np.min(early)
    return (low + high) / 2, high - low


def edge_delays(causes, effects, limit):
    """Delay from each effect to the latest cause before it, for those within limit."""
    causes, effects = np.sort(np.asarray(causes, float)), np.asarray(effects, float)
    delays = []
    for effect in effects:
        before = causes[causes < effect]
        if len(before) and effect - before[-1] <= limit:
            delays.append(effect - before[-1])
    return np.array(delays)


# deck

def plan(phases, moduli, ref_delay, fb_delay):
    """Source timing for one run: reference start, tcr targets, the N of each divider period
    and the run_req steps. moduli is one N for the run or an N for each phase."""
    moduli = np.broadcast_to(moduli, (len(phases),))
    moduli = np.concatenate([[moduli[0]] * WARMUP_CYCLES, moduli]).astype(int)
    phases = [phases[0]] * WARMUP_CYCLES + list(phases)
    longest = 4 * T_REF / moduli[0]
    start = T_REF / 2 + 0.5e-9
    while start + ref_delay - phases[0] - fb_delay - T_REF - longest < 0.1e-9:
        start += T_REF
    rises = start + EDGE_S / 2 + T_REF * np.arange(len(phases))
    targets = rises + ref_delay - np.array(phases) - fb_delay
    if np.any(np.diff(targets) < 0.6 * T_REF):
        raise BenchError("a phase step shortens a divider period below 0.6 T_ref: sweep upward in small steps")
    run_steps = [(rises[0] + T_REF / 2, 1), (rises[1] + T_REF / 2, 0)]
    return {"phases": phases, "moduli": moduli, "ref_start": start, "ref_rises": rises,
            "targets": targets, "run_steps": run_steps, "stop": rises[-1] + T_REF / 2 + 0.3e-9}


def active_spans(timing, pre, tc):
    """(start, stop, spacing) of the marked spans: the power-up, every reference, pre and tc
    edge, closer marks where tcr moves, and the finest around the reference rises and the pre
    edges that set tcr."""
    rises, targets = np.asarray(timing["ref_rises"], float), np.asarray(timing["targets"], float)
    pre = np.sort(np.asarray(pre, float))
    following = np.searchsorted(pre, targets + EDGE_S, side="right")
    clears = pre[following[following < len(pre)]]
    groups = [(np.concatenate([rises, targets]), FINE_SPAN_S, FINE_MARK_S),
              (np.concatenate([rises, rises + T_REF / 2, targets, clears]), EVENT_SPAN_S, MARK_S),
              (np.concatenate([pre, tc]), DIVIDER_SPAN_S, DIVIDER_MARK_S)]
    spans = [(0.0, POWER_UP_S, MARK_S)]
    spans += [(max(time + before, 0.0), time + after, spacing)
              for times, (before, after), spacing in groups for time in times]
    return sorted(spans)


def step_marks(spans):
    """A PWL source with a breakpoint every spacing inside each span. Where spans overlap, a
    mark closer than 3/4 of the finer spacing to the one before it is dropped."""
    times = np.sort(np.concatenate([start + spacing * np.arange(np.ceil((stop - start) / spacing - 1e-6))
                                    for start, stop, spacing in spans]))
    least = 0.75 * min(spacing for _, _, spacing in spans)
    kept = [times[0]]
    for time in times[1:]:
        if time - kept[-1] >= least:
            kept.append(time)
    return "vmarks marks 0 pwl(" + " ".join(f"{time:.6e} {1e-3 * (index % 2):g}"
                                            for index, time in enumerate(kept)) + ")"


def deck(timing, header, netlist, vdd, wave_file="wave.txt", max_step=IDLE_STEP):
    pre, pulses = divider_edges(timing["targets"], timing["moduli"])
    tc = [edge for rise, fall in pulses for edge in ((rise, 1), (fall, 0))]
    transitions = clock_transitions(pre)
    moduli = sorted(set(int(n) for n in timing["moduli"]))
    lines = [
        f"* bbpd bench, N = {', '.join(str(n) for n in moduli)}",
        f".include {header}",
        f".include {netlist}",
        ".option method=trap",
        "",
        "vsupply vdd 0 dc {vdd}",
        "",
        "* reference through the pin's source impedance",
        f"vref refsrc 0 pulse(0 {{vdd}} {timing['ref_start']:.6e} {EDGE_S:g} {EDGE_S:g} "
        f"{T_REF / 2 - EDGE_S:g} {T_REF:g})",
        "rref refsrc refpin {500*rfac}",
        "cref refpin 0 {20f*cfac}",
        "xrefbuf refpin ref_clk vdd 0 refbuf",
        "",
        "* divider and logic stand-ins: prescaler output, counters tc, run_req",
        f"vpre presrc 0 pwl({pwl(transitions, vdd)})",
        "rpre presrc pre {300*rfac} $ prescaler output stage",
        f"vtc tcsrc 0 pwl({pwl(tc, vdd)})",
        "rtc tcsrc tc {1k*rfac} $ counters flip-flop output",
        f"vrunreq runreqsrc 0 pwl({pwl(timing['run_steps'], vdd)})",
        "rrunreq runreqsrc run_req {1k*rfac} $ logic output cell",
        "",
        "xretime pre tc ref_clk run_req fb tcr run vdd 0 retime",
        "xbbpd ref_clk fb early vdd 0 bbpd",
        "",
        "* wire loads between blocks, and the run gates of DCO, prescaler and counters",
        "cw_ref_clk ref_clk 0 {0.45f*wlf*cfac}",
        "cw_pre pre 0 {0.3f*wlf*cfac}",
        "cw_tc tc 0 {0.15f*wlf*cfac}",
        "cw_fb fb 0 {0.15f*wlf*cfac}",
        "cw_tcr tcr 0 {0.3f*wlf*cfac}",
        "cw_early early 0 {0.3f*wlf*cfac}",
        "cw_run run 0 {0.45f*wlf*cfac}",
        "cw_run_req run_req 0 {0.3f*wlf*cfac}",
        "crun_gates run 0 {3f*cfac}",
        "",
        "* step marks",
        step_marks(active_spans(timing, [time for time, _ in transitions], [time for time, _ in tc])),
        "",
        "* Start from zero (uic) because the operating point does not converge at ff.",
        "* The warm-up cycles settle every latch.",
        f".tran {STEP} {timing['stop']:.6e} 0 {max_step} uic",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "run",
        f"wrdata {wave_file} " + " ".join(SIGNALS),
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


def simulate(name, phases, moduli, env, ref_delay=REF_DELAY_S, fb_delay=FB_DELAY_S):
    """Run one sweep (one N, or an N for each phase) and return its waveforms and per-cycle results."""
    folder, vdd = env["dir"], env["vdd"]
    timing = plan(phases, moduli, ref_delay, fb_delay)
    wave_path = os.path.join(folder, f"{name}.txt")
    if os.path.exists(wave_path):
        os.remove(wave_path)
    log = spice.run(folder, name, deck(timing, env["header"], env["netlist"], vdd, f"{name}.txt"),
                    aborts_allowed=True)
    if spice.STEP_PATTERN.search(log):
        print(f"{name}: aborted with a {IDLE_STEP} step between the marks, run again at {FALLBACK_STEP}",
              file=sys.stderr)
        spice.run(folder, name, deck(timing, env["header"], env["netlist"], vdd, f"{name}.txt", FALLBACK_STEP))
    return analyse(measure.read_wrdata(wave_path, SIGNALS), timing, vdd, name)


def analyse(wave, timing, vdd, name):
    """Edges, fb phase, fb edge count and decision of every cycle after the warm-up."""
    time, half = wave["time"], vdd / 2
    edges = {signal: {edge: measure.crossings(time, wave[f"v({signal})"], half, edge) for edge in ("rise", "fall")}
             for signal in ("refpin", "ref_clk", "pre", "tc", "tcr", "fb", "early", "run", "run_req")}
    ref_rises, ref_falls = edges["ref_clk"]["rise"], edges["ref_clk"]["fall"]
    expected = len(timing["ref_rises"])
    if len(ref_rises) != expected:
        raise BenchError(f"{name}: {len(ref_rises)} reference edges, {expected} expected")
    if len(ref_falls) == 0 or ref_falls[-1] <= ref_rises[-1]:
        raise measure.WaveError(f"{name}: the last reference rise has no fall after it")
    samples = np.array([ref_falls[ref_falls > rise][0] for rise in ref_rises])
    phases, counts = cycle_phases(ref_rises, edges["fb"]["rise"])
    decided = decisions(time, wave["v(early)"], samples, vdd)
    keep = slice(WARMUP_CYCLES, None)
    return {
        "wave": wave,
        "edges": edges,
        "phases": phases[keep],
        "decided": decided[keep],
        "counts": counts[keep],
        "ref_delay": float(np.mean(ref_rises - timing["ref_rises"])),
        "fb_delay": float(np.nanmedian(ref_rises - phases - timing["targets"])),
    }


def info_figures(result, vdd):
    """Median delays and edges: refbuf, retime clock to output, detector clock to early."""
    edges, wave = result["edges"], result["wave"]
    pin, ref, pre, tcr, fb = edges["refpin"], edges["ref_clk"], edges["pre"], edges["tcr"], edges["fb"]
    run, early = edges["run"], edges["early"]
    window = 0.5e-9
    low = {edge: measure.crossings(wave["time"], wave["v(ref_clk)"], 0.2 * vdd, edge) for edge in ("rise", "fall")}
    high = {edge: measure.crossings(wave["time"], wave["v(ref_clk)"], 0.8 * vdd, edge) for edge in ("rise", "fall")}
    delays = {
        "refbuf_rise_ps": edge_delays(pin["rise"], ref["rise"], window),
        "refbuf_fall_ps": edge_delays(pin["fall"], ref["fall"], window),
        "ref_clk_rise_20_80_ps": edge_delays(low["rise"], high["rise"], 0.1e-9),
        "ref_clk_fall_80_20_ps": edge_delays(high["fall"], low["fall"], 0.1e-9),
        "pre_to_tcr_rise_ps": edge_delays(pre["rise"], tcr["rise"], window),
        "pre_to_tcr_fall_ps": edge_delays(pre["rise"], tcr["fall"], window),
        "tcr_to_fb_ps": edge_delays(tcr["rise"], fb["rise"], window),
        "reffall_to_fb_ps": edge_delays(ref["fall"], fb["fall"], window),
        "refrise_to_run_rise_ps": edge_delays(ref["rise"], run["rise"], window),
        "refrise_to_run_fall_ps": edge_delays(ref["rise"], run["fall"], window),
        "clk_to_early_rise_ps": edge_delays(ref["rise"], early["rise"], window),
        "clk_to_early_fall_ps": edge_delays(ref["rise"], early["fall"], window),
    }
    return {name: float(np.median(values)) * 1e12 for name, values in delays.items() if len(values)}


def calibrate(env):
    """Reference and fb delays of the bench, so the later runs put fb where they mean to."""
    result = simulate("calibrate", [WRAP_PHASE], TYPICAL_N, env)
    if not np.isfinite(result["fb_delay"]):
        raise BenchError("calibrate: no fb edge in any cycle")
    return result["ref_delay"], result["fb_delay"]


def listed(values, digits):
    return " ".join(f"{value:.{digits}f}" for value in values)


def split(result, moduli, length):
    """Per-N (phases, decided, counts) from one run that took every modulus in turn."""
    moduli = list(moduli)
    if len(result["phases"]) != length * len(moduli):
        raise BenchError(f"{len(result['phases'])} judged cycles, {length * len(moduli)} expected")
    return {n: tuple(result[key][index * length:(index + 1) * length] for key in ("phases", "decided", "counts"))
            for index, n in enumerate(moduli)}


def sweep(env, moduli, phases, ref_delay, fb_delay):
    """Every modulus over the phase list, ascending and then one wrap cycle back to a lag.

    The moduli follow each other in one run, so only the first gets warm-up cycles. The
    wrap cycle of one N leads into the first phase of the next.
    """
    cycle = list(phases) + [WRAP_PHASE]
    result = simulate("sweep", cycle * len(moduli), np.repeat(list(moduli), len(cycle)), env,
                      ref_delay, fb_delay)
    sweeps = split(result, moduli, len(cycle))
    for n, (phases_s, decided, counts) in sweeps.items():
        print(f"N = {n}: phases_ps = {listed(phases_s * 1e12, 1)}; "
              f"early = {listed(decided, 0)}; fb_edges = {listed(counts, 0)}; "
              f"failed {wrong_signs(phases_s, decided, counts)}")
    return sweeps, result


def offset(env, ref_delay, fb_delay):
    """Decision flip at the typical modulus: a 2 ps sweep near zero, then 0.25 ps steps across
    its bracket. The coarse answer stands if the fine run lands beside the flip."""
    found = None
    for name, steps in (("offset_coarse", 2e-12 * np.arange(-4, 5)), ("offset_fine", 0.25e-12 * np.arange(-5, 6))):
        centre = found[0] if found else 0.0
        result = simulate(name, list(centre + steps), TYPICAL_N, env, ref_delay, fb_delay)
        print(f"{name}: phases_ps = {listed(result['phases'] * 1e12, 2)}; "
              f"early = {listed(result['decided'], 0)}; fb_edges = {listed(result['counts'], 0)}")
        if np.any(result["counts"] != 1):
            raise BenchError(f"{name}: a cycle without exactly one fb edge")
        try:
            found = flip_phase(result["phases"], result["decided"])
        except measure.WaveError:
            if found is None:
                raise
    return found


def main():
    try:
        env = spice.environment(CELLS)
    except (KeyError, ValueError, BenchError, OSError) as error:
        print(f"bbpd bench: environment: {error}", file=sys.stderr)
        return 2
    full = os.environ.get("BBPD_SWEEP", "r8").lower() == "full"
    moduli, phases = (MODULI, FULL_PHASES) if full else ([TYPICAL_N], R8_PHASES)
    print(f"bbpd bench: corner {env['corner']}, {'full sweep' if full else 'R8 sweep'}, "
          f"N = {', '.join(str(n) for n in moduli)}")

    try:
        ref_delay, fb_delay = calibrate(env)
        sweeps, run = sweep(env, moduli, phases, ref_delay, fb_delay)
        for name, value in info_figures(run, env["vdd"]).items():
            print(f"{name} = {value:.2f}")
        result = figures(sweeps, offset(env, ref_delay, fb_delay))
    except (BenchError, measure.WaveError, ValueError) as error:
        print(f"bbpd bench: {error}", file=sys.stderr)
        return 1

    for name, value in result.items():
        print(f"{name} = {value:.3f}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
