#!/usr/bin/env python3
"""Divider bench: prescaler and counters at 7.2 GHz for every N = 20..26, and on request the highest input frequency."""

import argparse
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import measure  # noqa: E402
import spice  # noqa: E402
from spice import BenchError  # noqa: E402

CELLS = ["prescaler", "counters", "retime"]
MODULI = range(20, 27)
FIN_HZ = 7.2e9
EDGE_S = 20e-12
RUN_RISE_S = 0.3e-9
REF_HZ = 250e6
# The first period from the release is judged edge by edge, and one running period after
# it is counted. That period starts from the first load, as every later one does, so more
# periods would repeat it.
PERIODS = 1
# At ff with wlf = 2, steps of 2 ps and more stall Newton on a clock edge (timestep too
# small on clk at N = 25), so the step is held to 1.5 ps.
MAX_STEP = "1.5p"
SWING = 0.1

# frequency sweep
# The source keeps its 20 ps edges and the 1.5 ps step at every frequency, because the DCO
# tap's edges do not sharpen with frequency and the ff stall needs the short step anyway.
# At 12 GHz that still leaves 21.7 ps flat at each level and 55 steps a cycle, and 12 GHz
# is above the DCO's own top at every corner, so the search stops there.
SWEEP_STEP_HZ = 0.2e9
SWEEP_TOP_HZ = 12.0e9
SEARCHED = 2
SWEEP_RUNS = 20

# The DCO's tap isolation inverter is about 16 fins, and a fin is 6-8.5 kohm in the linear
# region at typical, so the tap looks like 400 ohm. It is scaled by rfac like a resistor so
# the slow corner sees a weaker tap.
SOURCE_OHM = 400

SIGNALS = ["v(src)", "v(clk)", "v(pre)", "v(tc)", "v(tcr)", "v(mc)", "v(xpre.ck)", "v(xpre.a)", "v(xpre.b)"]


# decks

def code_sources(modulus):
    """Voltage sources for p3..p0 and s1 s0 of one modulus."""
    program, swallow = divmod(modulus, 3)
    if not 6 <= program <= 8 or not 0 <= swallow <= 2:
        raise ValueError(f"N = {modulus} is outside the divider's range")
    lines = [f"vp{bit} p{bit} 0 {{{'vdd' if program >> bit & 1 else 0}}}" for bit in range(4)]
    lines += [f"vs{bit} s{bit} 0 {{{'vdd' if swallow >> bit & 1 else 0}}}" for bit in range(2)]
    return lines


def divider_deck(env, clock_lines, run_line, modulus, stop_s, wave_file, signals, max_step=MAX_STEP,
                 first_step="1p"):
    """Prescaler, counters and retime behind the tap's resistance."""
    lines = [
        f"* divider, N = {modulus}",
        f".include {env['header']}",
        f".include {env['netlist']}",
        "vdd vdd 0 pwl(0 0 50p {vdd})",
        *clock_lines,
        f"rsrc src clk {{{SOURCE_OHM}*rfac}}",
        run_line,
        *code_sources(modulus),
        "xpre clk mc run pre vdd 0 prescaler",
        "xcnt pre p0 p1 p2 p3 s0 s1 run mc tc vdd 0 counters",
    ]
    period = 1 / REF_HZ
    lines += [
        f"vref ref 0 pulse(0 {{vdd}} 1n {EDGE_S:g} {EDGE_S:g} {period / 2 - EDGE_S:g} {period:g})",
        "xret pre tc ref vdd fb tcr retime_run vdd 0 retime",
    ]
    # The operating point does not converge with the retime in, so we power up from zero
    # with run low, which parks the divider before the release. rshunt (1 Tohm a node) cures
    # a timestep-too-small abort at a reference edge with the retime in.
    step = f" 0 {max_step}" if max_step else ""
    lines += [
        ".option method=trap rshunt=1e12",
        f".tran {first_step} {stop_s:.4g}{step} uic",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "run",
        f"wrdata {wave_file} {' '.join(signals)}",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def pulse_clock(frequency=FIN_HZ):
    period = 1 / frequency
    return [f"vsrc src 0 pulse(0 {{vdd}} 0 {EDGE_S:g} {EDGE_S:g} {period / 2 - EDGE_S:g} {period:g})"]


# analysis

def cycles_between(edges, clock_edges):
    """Input cycles in each interval between consecutive edges, counted from the clock's rises."""
    edges, clock_edges = np.asarray(edges, float), np.asarray(clock_edges, float)
    if len(edges) < 2:
        raise measure.WaveError(f"{len(edges)} edges; a period needs 2")
    if len(clock_edges) == 0 or clock_edges[0] > edges[0] or clock_edges[-1] < edges[-1]:
        raise measure.WaveError("the clock does not cover the edges")
    counts = np.searchsorted(clock_edges, edges)
    return np.diff(counts)


def full_swing(value, vdd, fraction=SWING):
    """True when every level the signal takes is within the fraction of vdd of a rail."""
    value = np.asarray(value, float)
    if len(value) == 0:
        raise measure.WaveError("no samples")
    high_ok = value.max() < vdd / 2 or value.max() >= (1 - fraction) * vdd
    low_ok = value.min() > vdd / 2 or value.min() <= fraction * vdd
    return bool(high_ok and low_ok)


def decision_margins(time, clock, state_a, state_b, mode, vdd, after_s=0.0):
    """Time from the last mc crossing to each decision edge (a clock rise that leaves a=0, b=1)."""
    level = vdd / 2
    rises = measure.crossings(time, clock, level, "rise")
    rises = rises[rises > after_s]
    early = rises - 10e-12
    a_before = np.interp(early, time, state_a) < level
    b_before = np.interp(early, time, state_b) > level
    decisions = rises[a_before & b_before]
    if len(decisions) == 0:
        raise measure.WaveError("no decision edges")
    switches = np.sort(np.concatenate([measure.crossings(time, mode, level, "rise"),
                                       measure.crossings(time, mode, level, "fall")]))
    margins = []
    for edge in decisions:
        before = switches[switches < edge]
        if len(before):
            margins.append(edge - before[-1])
    if not margins:
        raise measure.WaveError("mc never switched before a decision edge")
    return np.array(margins)


def lookahead_delays(time, pre, mode, vdd, period=1 / FIN_HZ):
    """Delay from each fall of pre to the mc crossing it causes (within one input period)."""
    level = vdd / 2
    falls = measure.crossings(time, pre, level, "fall")
    switches = np.sort(np.concatenate([measure.crossings(time, mode, level, "rise"),
                                       measure.crossings(time, mode, level, "fall")]))
    delays = []
    for edge in falls:
        after = switches[(switches > edge) & (switches < edge + period)]
        if len(after):
            delays.append(after[0] - edge)
    return np.array(delays)


def check_modulus(wave, modulus, vdd, release_s=RUN_RISE_S, frequency=FIN_HZ):
    """(ok, input cycles of each period after the first, notes) for one run."""
    level = vdd / 2
    time = wave["time"]
    clock_edges = measure.crossings(time, wave["v(clk)"], level, "rise")
    tc_edges = measure.crossings(time, wave["v(tc)"], level, "rise")
    tc_edges = tc_edges[tc_edges > release_s]
    notes = []
    if len(tc_edges) < PERIODS + 1:
        return False, [], [f"{len(tc_edges)} tc edges, {PERIODS + 1} needed"]
    counts = cycles_between(tc_edges[:PERIODS + 1], clock_edges)
    periods = np.diff(tc_edges[:PERIODS + 1]) * frequency
    ok = bool(np.all(counts == modulus) and np.all(np.abs(periods - modulus) < 0.25))
    settled = time > tc_edges[0]
    for name in ("v(pre)", "v(tc)", "v(mc)"):
        if not full_swing(wave[name][settled], vdd):
            ok = False
            notes.append(f"{name} is not full swing")
    return ok, [int(count) for count in counts], notes


def first_period_edges(time, clock, pre, tc, tcr, vdd, release_s):
    """Gated clock rises after the release up to the one that sets tcr, and up to the load edge.

    Each edge is traced back through its cause: tcr rises on a pre rise, the load (tc's
    fall) comes on a pre fall, and each pre edge follows the last ck rise before it.
    """
    level = vdd / 2
    ck_rises = measure.crossings(time, clock, level, "rise")
    ck_rises = ck_rises[ck_rises > release_s]

    def first_after(value, edge):
        found = measure.crossings(time, value, level, edge)
        found = found[found > release_s]
        if len(found) == 0:
            raise measure.WaveError(f"no {edge} after the release")
        return found[0]

    def cause(value, edge, before):
        found = measure.crossings(time, value, level, edge)
        found = found[(found > release_s) & (found < before)]
        if len(found) == 0:
            raise measure.WaveError(f"no pre {edge} before the edge it should cause")
        return found[-1]

    to_tcr = np.count_nonzero(ck_rises < cause(pre, "rise", first_after(tcr, "rise")))
    to_load = np.count_nonzero(ck_rises < cause(pre, "fall", first_after(tc, "fall")))
    if to_tcr == 0 or to_load == 0:
        raise measure.WaveError("no clock edge before the first divided edges")
    return int(to_tcr), int(to_load)


# bench

def stop_time(modulus, frequency=FIN_HZ):
    return RUN_RISE_S + (PERIODS + 1 + 0.1) * modulus / frequency


class Division:
    """What one run at one frequency gave."""

    def __init__(self, modulus, frequency):
        self.modulus, self.frequency = modulus, frequency
        self.ok, self.aborted, self.counts, self.first, self.notes = False, False, [], None, []
        self.fin_hz = self.margin = self.delay = None

    def line(self):
        first = (f"tcr set by clock edge {self.first[0]} and first load on edge {self.first[1]} after run"
                 if self.first else "no first period")
        return (f"N = {self.modulus} at {self.frequency / 1e9:.1f} GHz: {'ok' if self.ok else 'WRONG'}, "
                f"input cycles a period {self.counts}, {first} {' '.join(self.notes)}").rstrip()


def divide(env, modulus, frequency, run_line):
    """Run one modulus at one input frequency and judge it.

    A transient that ngspice gave up on, or a divider that never sets tcr, is a wrong
    division, never a pass. A waveform that can't be read raises, so the bench fails.
    """
    vdd = env["vdd"]
    name = f"div_n{modulus}_{frequency / 1e6:.0f}m"
    wave_file = f"{name}.txt"
    stop = stop_time(modulus, frequency)
    spice.run(env["dir"], name, divider_deck(env, pulse_clock(frequency), run_line, modulus, stop,
                                             wave_file, SIGNALS), aborts_allowed=True)
    wave = measure.read_wrdata(env["dir"] / wave_file, SIGNALS)
    result = Division(modulus, frequency)
    if not spice.reached(wave["time"], stop):
        result.aborted = True
        result.notes.append(f"aborted at {wave['time'][-1] * 1e12:.0f} ps of {stop * 1e12:.0f}")
        return result

    result.fin_hz = measure.frequency(wave["time"], wave["v(clk)"], vdd / 2, skip_s=RUN_RISE_S)
    result.ok, result.counts, result.notes = check_modulus(wave, modulus, vdd, RUN_RISE_S, result.fin_hz)
    try:
        result.first = first_period_edges(wave["time"], wave["v(xpre.ck)"], wave["v(pre)"],
                                          wave["v(tc)"], wave["v(tcr)"], vdd, RUN_RISE_S)
    except measure.WaveError as error:
        result.notes.append(f"no first period: {error}")
    if result.first != (modulus - 1, modulus):
        result.ok = False
        result.notes.append("first period wrong")

    try:
        result.margin = decision_margins(wave["time"], wave["v(xpre.ck)"], wave["v(xpre.a)"],
                                         wave["v(xpre.b)"], wave["v(mc)"], vdd, RUN_RISE_S).min()
    except measure.WaveError as error:
        result.notes.append(f"no mc margin: {error}")
    delays = lookahead_delays(wave["time"], wave["v(pre)"], wave["v(mc)"], vdd, 1 / frequency)
    if len(delays):
        result.delay = delays.max()
    return result


# sweep

def sweep_grid(start=FIN_HZ, step=SWEEP_STEP_HZ, top=SWEEP_TOP_HZ):
    """The start frequency, then every step above it up to top."""
    count = int(round((top - start) / step)) if step > 0 else 0
    if count < 1:
        raise ValueError(f"no grid from {start:g} to {top:g} Hz in steps of {step:g}")
    return [start + index * step for index in range(count + 1)]


def search(passes, grid, order, outcomes, searched=SEARCHED, runs=SWEEP_RUNS):
    """Run the sweep above grid[0] and say what ended it ("top", "found" or "runs").

    passes(frequency, modulus) runs one modulus and is True when it divides right, and
    outcomes holds every (frequency, modulus) run so far, grid[0] included, where each
    modulus must have passed. We try the top and then bisect the grid on the first `searched`
    moduli of order, then run every modulus at the frequency found, failing ones first, and
    step down a grid step while any fails. At most `runs` runs are made.
    """
    spent = 0

    def probe(frequency, moduli):
        nonlocal spent
        for modulus in moduli:
            if (frequency, modulus) not in outcomes:
                if spent == runs:
                    return None
                spent += 1
                outcomes[(frequency, modulus)] = passes(frequency, modulus) is True
            if not outcomes[(frequency, modulus)]:
                return False
        return True

    # the top first, which a sound divider passes, then bisection on the hardest moduli
    low, high = 0, len(grid) - 1
    verdict = probe(grid[-1], order[:searched])
    if verdict is None:
        return "runs"
    if verdict:
        low = high
    while high - low > 1:
        middle = (low + high) // 2
        verdict = probe(grid[middle], order[:searched])
        if verdict is None:
            return "runs"
        low, high = (middle, high) if verdict else (low, middle)

    # every modulus at the frequency found
    while low > 0:
        failed = {modulus for (_, modulus), ok in outcomes.items() if not ok}
        verdict = probe(grid[low], sorted(order, key=lambda modulus: modulus not in failed))
        if verdict is None:
            return "runs"
        if verdict:
            break
        low -= 1
    return "top" if low == len(grid) - 1 else "found"


# figures

def highest_passing(outcomes, moduli=MODULI):
    """Highest frequency at which every modulus divided right, with no failure at or below it.

    outcomes maps (frequency, modulus) to True for a right division; anything else (a wrong
    division, an aborted run) is a failure. 0 when no frequency qualifies.
    """
    lowest_failure = min((frequency for (frequency, _), ok in outcomes.items() if ok is not True),
                         default=float("inf"))
    frequencies = {frequency for frequency, _ in outcomes}
    passed = [frequency for frequency in frequencies if frequency < lowest_failure
              and all(outcomes.get((frequency, modulus)) is True for modulus in moduli)]
    return max(passed, default=0.0)


def worst(values, pick):
    """The least (pick=min) or greatest (pick=max) of the values that were measured."""
    values = [value for value in values if value is not None]
    if not values:
        raise measure.WaveError("nothing measured")
    if not np.all(np.isfinite(values)):
        raise measure.WaveError("a value that is not finite")
    return pick(values)


def order_by_margin(results):
    """Moduli from the least mc margin up; moduli with no mc margin come last."""
    return [result.modulus for result in sorted(
        results, key=lambda result: (result.margin is None, result.margin or 0.0, result.modulus))]


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", choices=sorted(spice.CORNERS))
    parser.add_argument("--wlf", type=float)
    parser.add_argument("--dir")
    parser.add_argument("--sweep", action="store_true", help="sweep the input frequency above 7.2 GHz")
    args = parser.parse_args()
    try:
        env = spice.environment(CELLS, corner=args.corner, wlf=args.wlf, run_dir=args.dir)
    except (KeyError, ValueError, OSError, BenchError) as error:
        print(f"div bench: environment: {error}", file=sys.stderr)
        return 2
    run_line = (f"vrun run 0 pwl(0 0 {RUN_RISE_S:g} 0 {RUN_RISE_S + EDGE_S:g} {{vdd}})")
    print(f"div bench: corner {env['corner']}, wlf {env['wlf']:g}", file=sys.stderr)
    grid = sweep_grid()
    results = {}

    def passes(frequency, modulus):
        result = divide(env, modulus, frequency, run_line)
        results[(frequency, modulus)] = result
        print(result.line(), file=sys.stderr)
        return result.ok

    try:
        # every modulus at 7.2 GHz
        for modulus in MODULI:
            passes(FIN_HZ, modulus)
        start = [results[(FIN_HZ, modulus)] for modulus in MODULI]
        if any(result.aborted for result in start):
            print("div bench: a run at the bench's own frequency aborted", file=sys.stderr)
            return 1
        failed = sum(not result.ok for result in start)

        # The rows read the moduli at 7.2 GHz alone, so the sweep runs only when asked for
        # (make div-sweep), and only when every modulus passes.
        outcomes = {key: result.ok for key, result in results.items()}
        if failed:
            end = "no sweep"
        elif not args.sweep:
            end = "not asked"
        else:
            end = search(passes, grid, order_by_margin(start), outcomes)
        fmax = highest_passing(outcomes)

        # figures at 7.2 GHz and at the highest passing input
        figures = {"failed_moduli": failed, "fin_ghz": 0.0}
        if fmax:
            at_fmax = [results[(fmax, modulus)] for modulus in MODULI]
            figures["fin_ghz"] = worst([result.fin_hz for result in at_fmax], min) / 1e9
            figures["mc_margin_ps"] = worst([result.margin for result in start], min) * 1e12
            figures["lookahead_ps"] = worst([result.delay for result in start], max) * 1e12
            figures["mc_margin_fmax_ps"] = worst([result.margin for result in at_fmax], min) * 1e12
    except (BenchError, measure.WaveError, OSError) as error:
        print(f"div bench: {error}", file=sys.stderr)
        return 1

    # A broken divider may have no mc timing to show, so its margins are printed when found.
    if not fmax:
        for name, values, pick in (("mc_margin_ps", [result.margin for result in start], min),
                                   ("lookahead_ps", [result.delay for result in start], max)):
            if any(value is not None for value in values):
                figures[name] = worst(values, pick) * 1e12

    notes = {"top": f"the sweep reached its top of {grid[-1] / 1e9:.1f} GHz",
             "runs": f"the sweep stopped after its {SWEEP_RUNS} runs",
             "found": "the next grid step up fails",
             "no sweep": "no sweep, a modulus fails at 7.2 GHz",
             "not asked": "no sweep (--sweep runs it)"}
    print(f"div bench: highest passing input {fmax / 1e9:.1f} GHz, {notes[end]}", file=sys.stderr)
    print(f"failed_moduli = {figures.pop('failed_moduli')}")
    print(f"fin_ghz = {figures.pop('fin_ghz'):.4f}")
    for name, value in figures.items():
        print(f"{name} = {value:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
