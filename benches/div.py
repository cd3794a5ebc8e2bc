#!/usr/bin/env python3
"""Divider bench: prescaler and counters at 7.2 GHz for every N = 20..26."""

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import measure  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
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

CORNERS = {
    "tt": ("TT", 25, 0.70, 1.0),
    "ss": ("SS", 105, 0.665, 1.2),
    "ff": ("FF", -20, 0.735, 0.8),
}

ERROR_PATTERN = re.compile(
    r"^\s*(error|fatal)|\berror:|timestep too small|singular matrix|simulation\(s\) aborted"
    r"|no such vector|unknown (model|parameter|subckt)|could not find",
    re.IGNORECASE | re.MULTILINE,
)

SIGNALS = ["v(src)", "v(pre)", "v(tc)", "v(mc)", "v(xpre.ck)", "v(xpre.a)", "v(xpre.b)"]


class BenchError(Exception):
    pass


# environment

def environment(corner="tt", wlf=1.0, run_dir=None):
    """Header, netlist, run folder and supply: signoff's, or made here for a standalone run."""
    if "SIGNOFF_HEADER" in os.environ:
        return {
            "header": os.environ["SIGNOFF_HEADER"],
            "netlist": os.environ["SIGNOFF_NETLIST"],
            "dir": Path(os.environ["SIGNOFF_DIR"]),
            "vdd": float(os.environ["SIGNOFF_VDD"]),
            "corner": os.environ.get("SIGNOFF_CORNER", "unknown"),
        }
    process, temp, vdd, spread = CORNERS[corner]
    run_dir = Path(run_dir or f"/tmp/havrik-div/{corner}")
    run_dir.mkdir(parents=True, exist_ok=True)
    header = run_dir / "header.sp"
    header.write_text(
        f".include /opt/pdk/asap7/models/ngspice/7nm_{process}.pm\n"
        f".temp {temp}\n"
        f".param vdd={vdd} rfac={spread} cfac={spread} wlf={wlf}\n")
    netlist = run_dir / "netlist.sp"
    cells = [ROOT / "cells" / f"{name}.spice" for name in ("prescaler", "counters", "retime")]
    netlist.write_text("\n".join(cell.read_text() for cell in cells if cell.exists()))
    (run_dir / ".spiceinit").write_text(
        "set num_threads=1\nset ngbehavior=hsa\nosdi /opt/pdk/asap7/models/osdi/bsimcmg.osdi\n")
    return {"header": str(header), "netlist": str(netlist), "dir": run_dir, "vdd": vdd,
            "corner": corner}


def has_retime(netlist):
    text = Path(netlist).read_text()
    return re.search(r"^\s*\.subckt\s+retime\b", text, re.IGNORECASE | re.MULTILINE) is not None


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
                 first_step="1p", reference=True):
    """Prescaler and counters with the retime (or its stand-in load) behind the tap's resistance."""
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
    if has_retime(env["netlist"]):
        period = 1 / REF_HZ
        lines += [
            f"vref ref 0 pulse(0 {{vdd}} 1n {EDGE_S:g} {EDGE_S:g} {period / 2 - EDGE_S:g} {period:g})"
            if reference else "vref ref 0 0",
            "xret pre tc ref vdd fb tcr retime_run vdd 0 retime",
        ]
    else:
        lines += ["cpre pre 0 0.5f", "ctc tc 0 0.5f"]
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


def run_ngspice(deck_text, name, run_dir):
    deck = Path(run_dir) / f"{name}.sp"
    deck.write_text(deck_text)
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=run_dir, capture_output=True, text=True)
    log = result.stdout + result.stderr
    (Path(run_dir) / f"{name}.log").write_text(log)
    found = ERROR_PATTERN.search(log)
    if found or result.returncode != 0:
        where = log[log.rfind("\n", 0, found.start()) + 1:log.find("\n", found.end())] if found else ""
        raise BenchError(f"ngspice on {name}: exit {result.returncode} {where.strip()}")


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


# bench

def stop_time(modulus):
    return RUN_RISE_S + (PERIODS + 1 + 0.1) * modulus / FIN_HZ


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt", choices=sorted(CORNERS))
    parser.add_argument("--wlf", type=float, default=1.0)
    args = parser.parse_args()
    try:
        env = environment(args.corner, args.wlf)
    except (KeyError, ValueError, OSError) as error:
        print(f"div bench: environment: {error}", file=sys.stderr)
        return 2
    vdd = env["vdd"]
    run_line = (f"vrun run 0 pwl(0 0 {RUN_RISE_S:g} 0 {RUN_RISE_S + EDGE_S:g} {{vdd}})")
    print(f"div bench: corner {env['corner']}, retime "
          f"{'cell' if has_retime(env['netlist']) else 'stand-in 0.5 fF'}", file=sys.stderr)

    failed, fins, margins, delays = 0, [], [], []
    for modulus in MODULI:
        name = f"div_n{modulus}"
        wave_file = f"{name}.txt"
        try:
            run_ngspice(divider_deck(env, pulse_clock(), run_line, modulus, stop_time(modulus),
                                     wave_file, SIGNALS), name, env["dir"])
            wave = measure.read_wrdata(env["dir"] / wave_file, SIGNALS)
            fins.append(measure.frequency(wave["time"], wave["v(src)"], vdd / 2))
        except (BenchError, measure.WaveError, OSError) as error:
            print(f"div bench: {error}", file=sys.stderr)
            return 1
        ok, counts, notes = check_modulus(wave, modulus, vdd)
        failed += not ok
        try:
            margins.append(decision_margins(wave["time"], wave["v(xpre.ck)"], wave["v(xpre.a)"],
                                            wave["v(xpre.b)"], wave["v(mc)"], vdd,
                                            RUN_RISE_S).min())
            delays.append(lookahead_delays(wave["time"], wave["v(pre)"], wave["v(mc)"], vdd).max())
        except (measure.WaveError, ValueError) as error:
            notes.append(f"no mc timing: {error}")
        print(f"N = {modulus}: {'ok' if ok else 'WRONG'}, input cycles a period {counts} "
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
