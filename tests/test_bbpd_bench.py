import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import bbpd  # noqa: E402
import measure  # noqa: E402

PS = 1e-12
NS = 1e-9


# fb phase per reference cycle

def test_phase_sign_and_size():
    ref = [4 * NS, 8 * NS, 12 * NS]
    fb = [4 * NS - 100 * PS, 8 * NS + 300 * PS]
    phases, doubled = bbpd.cycle_phases(ref, fb)
    assert phases[0] == pytest.approx(100 * PS)
    assert phases[1] == pytest.approx(-300 * PS)
    assert np.isnan(phases[2])
    assert doubled == 0


def test_phase_window_is_half_a_period():
    phases, _ = bbpd.cycle_phases([4 * NS], [4 * NS - 1.99 * NS, 4 * NS + 2.01 * NS])
    assert phases[0] == pytest.approx(1.99 * NS)


def test_doubled_fb_edge_is_counted():
    phases, doubled = bbpd.cycle_phases([4 * NS, 8 * NS], [3.9 * NS, 4.1 * NS, 7.9 * NS])
    assert doubled == 1
    assert phases[1] == pytest.approx(100 * PS)


# decisions

def test_decisions_read_early_at_the_samples():
    time = np.array([0.0, 1.0, 1.01, 2.0, 2.01, 3.0, 3.01, 4.0]) * NS
    early = np.array([0.0, 0.0, 0.7, 0.7, 0.35, 0.35, 0.0, 0.0])
    assert list(bbpd.decisions(time, early, np.array([0.5, 1.5, 2.5, 3.5]) * NS, 0.7)) == [0, 1, -1, 0]


def test_sample_outside_the_wave_fails():
    time = np.array([0.0, 1.0]) * NS
    with pytest.raises(measure.WaveError):
        bbpd.decisions(time, np.zeros(2), np.array([2.0]) * NS, 0.7)


def test_wrong_signs_skip_phases_near_zero():
    phases = np.array([-5, -1, 1, 5]) * PS
    assert bbpd.wrong_signs(phases, np.array([0, 1, 0, 1])) == 0
    assert bbpd.wrong_signs(phases, np.array([1, 0, 1, 0])) == 2
    assert bbpd.wrong_signs(phases, np.array([0, 0, 0, 0])) == 1
    assert bbpd.wrong_signs(phases, np.array([-1, 0, 1, -1])) == 2


def test_wrong_signs_need_one_decision_a_phase():
    with pytest.raises(ValueError):
        bbpd.wrong_signs(np.array([1.0, 2.0]), np.array([1]))


# offset

def test_flip_phase_between_the_last_late_and_first_early():
    phases = np.array([-3, -1, 1, 3]) * PS
    centre, width = bbpd.flip_phase(phases, np.array([0, 0, 1, 1]))
    assert centre == pytest.approx(0.0, abs=1e-15)
    assert width == pytest.approx(2 * PS)
    centre, width = bbpd.flip_phase(phases, np.array([0, 0, 0, 1]))
    assert centre == pytest.approx(2 * PS)
    centre, _ = bbpd.flip_phase(phases[::-1], np.array([1, 0, 0, 0]))
    assert centre == pytest.approx(2 * PS)


def test_flip_phase_needs_both_decisions():
    with pytest.raises(measure.WaveError):
        bbpd.flip_phase(np.array([-1, 1]) * PS, np.array([1, 1]))


# delays

def test_edge_delays_take_the_latest_cause():
    causes = np.array([0.0, 1.0, 1.02]) * NS
    effects = np.array([0.03, 1.05, 3.0]) * NS
    assert bbpd.edge_delays(causes, effects, 0.5 * NS) == pytest.approx(np.array([30, 30]) * PS)


# stimulus

@pytest.mark.parametrize("n", [20, 21, 26])
def test_divider_edges_end_each_period_on_its_target(n):
    targets = np.array([8, 12, 16.2]) * NS
    pre, pulses = bbpd.divider_edges(targets, n)
    p, s = divmod(n, 3)
    for start, stop, (rise, fall) in zip(targets[:-1], targets[1:], pulses[1:]):
        inside = pre[(pre >= start) & (pre < stop)]
        assert len(inside) == p
        assert inside[0] == pytest.approx(start)
        last = (stop - start) / n * 3
        assert stop - inside[-1] == pytest.approx(last)
        assert rise == pytest.approx(inside[-1] + bbpd.TC_DELAY_S)
        assert fall == pytest.approx(stop + bbpd.TC_DELAY_S)
    assert pre[-1] == pytest.approx(targets[-1])


def test_pwl_rejects_crowded_edges():
    with pytest.raises(bbpd.BenchError):
        bbpd.pwl([(1 * NS, 1), (1 * NS + 5 * PS, 0)], 0.7)


def test_plan_rejects_a_large_upward_phase_step():
    with pytest.raises(bbpd.BenchError):
        bbpd.plan([-0.45 * bbpd.T_REF, 0.45 * bbpd.T_REF], 21, 25 * PS, 55 * PS)


def test_log_error_fails():
    with pytest.raises(bbpd.BenchError):
        bbpd.check_log("Circuit: bbpd bench\nError: no such vector v(fb)\n")
    bbpd.check_log("Circuit: bbpd bench\nNo. of Data Rows : 100\n")
