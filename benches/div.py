#!/usr/bin/env python3
"""Divider bench: prescaler and counters at 7.2 GHz for every N = 20..26."""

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
PERIODS = 3
# At ff with wlf = 2, steps of 2 ps and more stall Newton on a clock edge (timestep too
# small on clk at N = 25), so the step is held to 1.5 ps.
MAX_STEP = "1.5p"
SWING = 0.1

# The DCO's tap isolation inverter is about 16 fins, and a fin is 6-8.5 kohm in the linear
# region at typical, so the tap looks like 400 ohm. It is scaled by rfac like a resistor so
# the slow corner sees a weaker tap.
SOURCE_OHM = 400

SIGNALS = ["v(src)", "v(pre)", "v(tc)", "v(tcr)", "v(mc)", "v(xpre.ck)", "v(xpre.a)", "v(xpre.b)"]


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


def pulse_clock():
    period = 1 / FIN_HZ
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


def lookahead_delays(time, pre, mode, vdd):
    """Delay from each fall of pre to the mc crossing it causes (within one input period)."""
    level = vdd / 2
    falls = measure.crossings(time, pre, level, "fall")
    switches = np.sort(np.concatenate([measure.crossings(time, mode, level, "rise"),
                                       measure.crossings(time, mode, level, "fall")]))
    delays = []
    for edge in falls:
        after = switches[(switches > edge) & (switches < edge + 1 / FIN_HZ)]
        if len(after):
            delays.append(after[0] - edge)
    return np.array(delays)


def check_modulus(wave, modulus, vdd, release_s=RUN_RISE_S):
    """(ok, input cycles of each period after the first, notes) for one run."""
    level = vdd / 2
    time = wave["time"]
    clock_edges = measure.crossings(time, wave["v(src)"], level, "rise")
    tc_edges = measure.crossings(time, wave["v(tc)"], level, "rise")
    tc_edges = tc_edges[tc_edges > release_s]
    notes = []
    if len(tc_edges) < PERIODS + 1:
        return False, [], [f"{len(tc_edges)} tc edges, {PERIODS + 1} needed"]
    counts = cycles_between(tc_edges[:PERIODS + 1], clock_edges)
    periods = np.diff(tc_edges[:PERIODS + 1]) * FIN_HZ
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

def stop_time(modulus):
    return RUN_RISE_S + (PERIODS + 1 + 0.1) * modulus / FIN_HZ


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", choices=sorted(spice.CORNERS))
    parser.add_argument("--wlf", type=float)
    parser.add_argument("--dir")
    args = parser.parse_args()
    try:
        env = spice.environment(CELLS, corner=args.corner, wlf=args.wlf, run_dir=args.dir)
    except (KeyError, ValueError, OSError, BenchError) as error:
        print(f"div bench: environment: {error}", file=sys.stderr)
        return 2
    vdd = env["vdd"]
    run_line = (f"vrun run 0 pwl(0 0 {RUN_RISE_S:g} 0 {RUN_RISE_S + EDGE_S:g} {{vdd}})")
    print(f"div bench: corner {env['corner']}, wlf {env['wlf']:g}", file=sys.stderr)

    failed, fins, margins, delays = 0, [], [], []
    for modulus in MODULI:
        name = f"div_n{modulus}"
        wave_file = f"{name}.txt"
        try:
            spice.run(env["dir"], name, divider_deck(env, pulse_clock(), run_line, modulus,
                                                     stop_time(modulus), wave_file, SIGNALS))
            wave = measure.read_wrdata(env["dir"] / wave_file, SIGNALS)
            fins.append(measure.frequency(wave["time"], wave["v(src)"], vdd / 2))
            first = first_period_edges(wave["time"], wave["v(xpre.ck)"], wave["v(pre)"],
                                       wave["v(tc)"], wave["v(tcr)"], vdd, RUN_RISE_S)
        except (BenchError, measure.WaveError, OSError) as error:
            print(f"div bench: {error}", file=sys.stderr)
            return 1
        ok, counts, notes = check_modulus(wave, modulus, vdd)
        if first != (modulus - 1, modulus):
            ok = False
            notes.append("first period wrong")
        failed += not ok
        try:
            margins.append(decision_margins(wave["time"], wave["v(xpre.ck)"], wave["v(xpre.a)"],
                                            wave["v(xpre.b)"], wave["v(mc)"], vdd,
                                            RUN_RISE_S).min())
            delays.append(lookahead_delays(wave["time"], wave["v(pre)"], wave["v(mc)"], vdd).max())
        except (measure.WaveError, ValueError) as error:
            notes.append(f"no mc timing: {error}")
        print(f"N = {modulus}: {'ok' if ok else 'WRONG'}, input cycles a period {counts}, "
              f"tcr set by clock edge {first[0]} and first load on edge {first[1]} after run "
              f"{' '.join(notes)}", file=sys.stderr)

    print(f"failed_moduli = {failed}")
    print(f"fin_ghz = {min(fins) / 1e9:.4f}")
    if margins:
        print(f"mc_margin_ps = {min(margins) * 1e12:.1f}")
    if delays:
        print(f"lookahead_ps = {max(delays) * 1e12:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
