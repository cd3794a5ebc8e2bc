#!/usr/bin/env python3
"""Restart bench: the first tc edge after run rises, over prescaler stop states and standby times."""

import argparse
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import div  # noqa: E402
import measure  # noqa: E402

MODULUS = 25
STOP_OFFSETS = (0, 1, 2, 3)
STANDBY_S = (12e-9, 1e-6)
FIRST_RELEASE_S = 0.3e-9
ACTIVE_STEP_S = 2.5e-12
STANDBY_STEP = "1n"
SIGNALS = ["v(src)", "v(run)", "v(tc)", "v(xpre.a)", "v(xpre.b)"]


def schedule(modulus, offsets=STOP_OFFSETS, standbys=STANDBY_S):
    """(release, stop) times of every trial: each offset at each standby time."""
    period = 1 / div.FIN_HZ
    trials, release = [], FIRST_RELEASE_S
    for standby in standbys:
        for offset in offsets:
            stop = release + (modulus + 2 + offset) * period
            trials.append((release, stop))
            release = stop + standby
    return trials


def sources(trials, vdd):
    """PWL clock and run: the clock starts half a period after each release and stops at run's fall.

    The DCO is enabled together with run, so the clock is held low through every standby.
    """
    period, edge = 1 / div.FIN_HZ, div.EDGE_S
    clock, run = [(0.0, 0.0)], [(0.0, 0.0)]
    for release, stop in trials:
        run += [(release, 0.0), (release + edge, vdd), (stop, vdd), (stop + edge, 0.0)]
        rise = release + period / 2
        while rise + period <= stop:
            clock += [(rise, 0.0), (rise + edge, vdd), (rise + period / 2, vdd),
                      (rise + period / 2 + edge, 0.0)]
            rise += period
    return pwl("vsrc", "src", clock), pwl("vrun", "run", run)


def step_marks(trials, step=ACTIVE_STEP_S):
    """A source on its own node with a breakpoint every step while the divider runs.

    BSIM-CMG fails to converge on steps much over a few ps when nodes move, and ngspice has
    one maximum step for the whole run. The breakpoints hold the step down from power-up to
    the first release and around every trial, so the standby spans can take long steps.
    """
    spans = [(0.0, trials[0][0])] + [(release - 50e-12, stop + 200e-12) for release, stop in trials]
    points = []
    for start, stop in spans:
        for index, time in enumerate(np.arange(start, stop, step)):
            points.append((time, 1e-3 * (index % 2)))
    return pwl("vmarks", "marks", points)


def pwl(name, node, points):
    body = " ".join(f"{t:.6e} {v:.4g}" for t, v in points)
    return f"{name} {node} 0 pwl({body})"


def first_edge_delays(time, tc, run, vdd, trials):
    """Time from each release (run crossing vdd/2) to the first tc rise before that trial's stop."""
    level = vdd / 2
    releases = measure.crossings(time, run, level, "rise")
    tc_rises = measure.crossings(time, tc, level, "rise")
    if len(releases) != len(trials):
        raise measure.WaveError(f"{len(releases)} releases of run, {len(trials)} trials")
    delays = []
    for release, (_, stop) in zip(releases, trials):
        inside = tc_rises[(tc_rises > release) & (tc_rises < stop)]
        if len(inside) == 0:
            raise measure.WaveError(f"no tc edge after the release at {release:.4g} s")
        delays.append(inside[0] - release)
    return np.array(delays)


def spread(delays):
    delays = np.asarray(delays, float)
    if len(delays) < 2:
        raise measure.WaveError("a spread needs two or more restarts")
    return float(delays.max() - delays.min())


def stop_states(time, state_a, state_b, vdd, trials):
    """Prescaler state (a, b) just before each stop."""
    level = vdd / 2
    states = []
    for _, stop in trials:
        before = stop - 5e-12
        states.append((int(np.interp(before, time, state_a) > level),
                       int(np.interp(before, time, state_b) > level)))
    return states


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt", choices=sorted(div.CORNERS))
    parser.add_argument("--dir", default="/tmp/havrik-div/restart")
    args = parser.parse_args()
    try:
        env = div.environment(args.corner, run_dir=args.dir)
    except (KeyError, ValueError, OSError) as error:
        print(f"restart bench: environment: {error}", file=sys.stderr)
        return 2
    vdd = env["vdd"]
    trials = schedule(MODULUS)
    clock, run = sources(trials, vdd)
    stop_s = trials[-1][1] + 0.2e-9

    # The reference is held low: its edges would need short steps all through the standby,
    # and the retime only loads pre and tc here.
    deck = div.divider_deck(env, [clock, step_marks(trials)], run, MODULUS, stop_s, "restart.txt",
                            SIGNALS, max_step=STANDBY_STEP, reference=False)
    try:
        div.run_ngspice(deck, "restart", env["dir"])
        wave = measure.read_wrdata(env["dir"] / "restart.txt", SIGNALS)
        delays = first_edge_delays(wave["time"], wave["v(tc)"], wave["v(run)"], vdd, trials)
        result = spread(delays)
    except (div.BenchError, measure.WaveError, OSError) as error:
        print(f"restart bench: {error}", file=sys.stderr)
        return 1

    states = stop_states(wave["time"], wave["v(xpre.a)"], wave["v(xpre.b)"], vdd, trials)
    for (release, stop), state, delay in zip(trials, states, delays):
        print(f"stopped in state a,b = {state[0]}{state[1]}, released at {release * 1e9:.3f} ns: "
              f"first tc after {delay * 1e12:.1f} ps ({delay * div.FIN_HZ:.2f} input cycles)",
              file=sys.stderr)
    print(f"states = {len(set(states))}")
    print(f"spread_ps = {result * 1e12:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
