import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

BENCHES = Path(__file__).resolve().parents[1] / "benches"
sys.path.insert(0, str(BENCHES))
import div  # noqa: E402
import measure  # noqa: E402
import restart  # noqa: E402

VDD = 0.7
PERIOD = 1 / div.FIN_HZ


# schedule and sources

def test_schedule_covers_every_offset_at_every_standby():
    trials = restart.schedule(25, offsets=(0, 1), standbys=(12e-9, 1e-6))
    assert len(trials) == 4
    runs = [stop - release for release, stop in trials]
    assert runs[1] - runs[0] == pytest.approx(PERIOD)
    assert trials[1][0] - trials[0][1] == pytest.approx(12e-9)
    assert trials[3][0] - trials[2][1] == pytest.approx(1e-6)


def test_clock_starts_half_a_period_after_release_and_stops_before_run_falls():
    trials = [(1e-9, 1e-9 + 10 * PERIOD)]
    clock, run = restart.sources(trials, VDD)
    points = np.array([float(x) for x in re.search(r"pwl\((.*)\)", clock).group(1).split()])
    times, values = points[0::2], points[1::2]
    assert np.all(np.diff(times) >= 0)
    rises = measure.crossings(times, values, VDD / 2, "rise")
    assert rises[0] == pytest.approx(1e-9 + PERIOD / 2 + div.EDGE_S / 2)
    assert len(rises) == 9
    falls = measure.crossings(times, values, VDD / 2, "fall")
    assert falls[-1] < trials[0][1]
    assert run.startswith("vrun run 0 pwl(")


# first edge after each release

def restart_wave(delays, trials):
    time = np.arange(0, trials[-1][1] + 1e-9, 1e-12)
    run = np.zeros_like(time)
    tc = np.zeros_like(time)
    for (release, stop), delay in zip(trials, delays):
        run[(time >= release) & (time < stop)] = VDD
        for start in (release + delay, release + delay + 25 * PERIOD):
            tc[(time >= start) & (time < min(start + 3 * PERIOD, stop))] = VDD
    return time, tc, run


TRIALS = [(1e-9, 1e-9 + 60 * PERIOD), (20e-9, 20e-9 + 61 * PERIOD)]


def test_first_edge_delays_known_answer():
    time, tc, run = restart_wave([3.50e-9, 3.52e-9], TRIALS)
    delays = restart.first_edge_delays(time, tc, run, VDD, TRIALS)
    assert delays == pytest.approx([3.50e-9, 3.52e-9], abs=2e-12)


@pytest.mark.parametrize("order", [(3.50e-9, 3.52e-9), (3.52e-9, 3.50e-9)])
def test_spread_is_max_minus_min_in_either_order(order):
    time, tc, run = restart_wave(order, TRIALS)
    delays = restart.first_edge_delays(time, tc, run, VDD, TRIALS)
    assert restart.spread(delays) == pytest.approx(20e-12, abs=2e-12)


def test_a_trial_without_tc_fails():
    time, tc, run = restart_wave([3.5e-9, 3.5e-9], TRIALS)
    tc[time > 15e-9] = 0.0
    with pytest.raises(measure.WaveError):
        restart.first_edge_delays(time, tc, run, VDD, TRIALS)


def test_a_missing_release_fails():
    time, tc, run = restart_wave([3.5e-9, 3.5e-9], TRIALS)
    with pytest.raises(measure.WaveError):
        restart.first_edge_delays(time, tc, run, VDD, TRIALS + [(50e-9, 60e-9)])


def test_spread_needs_two_restarts():
    with pytest.raises(measure.WaveError):
        restart.spread([3.5e-9])


# transistors, typical

@pytest.mark.slow
def test_restart_spread_at_typical(tmp_path):
    # a standalone run: signoff's header and netlist would name another corner
    env = {key: value for key, value in os.environ.items()
           if not key.startswith("SIGNOFF_") and key != "SPICE_USERINIT_DIR"}
    result = subprocess.run([sys.executable, str(BENCHES / "restart.py"), "--corner", "tt",
                             "--dir", str(tmp_path)], capture_output=True, text=True, env=env)
    assert result.returncode == 0, result.stderr
    figures = dict(re.findall(r"^(\w+) = ([-\d.eE+]+)$", result.stdout, re.MULTILINE))
    assert int(figures["states"]) >= 2
    assert float(figures["spread_ps"]) < 10.0
