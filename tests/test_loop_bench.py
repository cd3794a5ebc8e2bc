"""Figure assembly, wake timing and reference of the loop bench."""

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import loop  # noqa: E402
import measure  # noqa: E402

CASES = ROOT / "tests" / "cases"
PERIOD = 1 / 6.25e9


def record(step_cycle=30, cycles=50, lock_error=1.0):
    """A run that settles, dithers by lock_error in the lock window and answers a 20 ps step."""
    errors = np.zeros(cycles)
    errors[:8] = np.linspace(-20.0, -2.0, 8)
    errors[8:step_cycle - 1] = lock_error * (-1.0) ** np.arange(step_cycle - 9)
    response = -20.0 * np.exp(-np.arange(cycles - step_cycle + 1) / 6.0)
    errors[step_cycle - 1:] = response
    return errors


def clock_edges(count=500, wobble=1e-12):
    edges = np.arange(count) * PERIOD
    return edges + wobble * (np.arange(count) % 2)


def test_known_answers():
    errors = record()
    model = errors.copy()
    model[35] += 3.0
    figures = loop.loop_figures(errors, model, 30, clock_edges(), PERIOD, 1.2e-3)
    assert figures["locked"] == 1
    assert figures["lock_error_max_ps"] == pytest.approx(1.0)
    assert figures["model_error_pct"] == pytest.approx(15.0)
    assert figures["model_error_cycle"] == 36
    assert figures["dj_pp_ps"] == pytest.approx(1.0)
    assert figures["power_analog_mw"] == pytest.approx(1.2)


def test_largest_difference_in_both_orders():
    errors = record()
    early, late = errors.copy(), errors.copy()
    early[29] += 2.0
    early[49] += 1.0
    late[29] += 1.0
    late[49] += 2.0
    first = loop.loop_figures(errors, early, 30, clock_edges(), PERIOD, 1e-3)
    second = loop.loop_figures(errors, late, 30, clock_edges(), PERIOD, 1e-3)
    assert first["model_error_pct"] == pytest.approx(10.0)
    assert second["model_error_pct"] == pytest.approx(10.0)
    assert (first["model_error_cycle"], second["model_error_cycle"]) == (30, 50)


def test_difference_before_the_step_is_not_counted():
    errors = record()
    model = errors.copy()
    model[5] += 15.0
    figures = loop.loop_figures(errors, model, 30, clock_edges(), PERIOD, 1e-3)
    assert figures["model_error_pct"] == pytest.approx(0.0)


def test_response_of_the_wrong_sign_is_caught():
    errors = record()
    model = errors.copy()
    model[29:] = -errors[29:]
    figures = loop.loop_figures(errors, model, 30, clock_edges(), PERIOD, 1e-3)
    assert figures["model_error_pct"] == pytest.approx(200.0)


def test_unlocked_run_reads_unlocked():
    errors = record(lock_error=9.0)
    figures = loop.loop_figures(errors, errors, 30, clock_edges(), PERIOD, 1e-3)
    assert figures["locked"] == 0
    drifting = record()
    drifting[8:29] = np.linspace(-6.0, 6.0, 21)
    assert loop.loop_figures(drifting, drifting, 30, clock_edges(), PERIOD, 1e-3)["locked"] == 0


def test_slipping_clock_gives_no_jitter_when_unlocked():
    errors = record(lock_error=9.0)
    edges = np.delete(clock_edges(), 100)
    figures = loop.loop_figures(errors, errors, 30, edges, PERIOD, 1e-3)
    assert figures["dj_pp_ps"] is None
    with pytest.raises(measure.WaveError):
        loop.loop_figures(record(), record(), 30, edges, PERIOD, 1e-3)


@pytest.mark.parametrize("change", ["short model", "nan after step", "nan transistor", "early step",
                                    "late step", "no power", "empty"])
def test_missing_or_garbled_input_fails(change):
    errors, model, step, power = record(), record(), 30, 1e-3
    if change == "short model":
        model = model[:-1]
    elif change == "nan after step":
        model[40] = np.nan
    elif change == "nan transistor":
        errors[3] = np.nan
    elif change == "early step":
        step = 20
    elif change == "late step":
        step = 51
    elif change == "no power":
        power = float("nan")
    elif change == "empty":
        errors, model = [], []
    with pytest.raises(measure.WaveError):
        loop.loop_figures(errors, model, step, clock_edges(), PERIOD, power)


def test_average_power():
    time = np.linspace(0, 4e-9, 401)
    current = np.where(time < 2e-9, -1e-3, -3e-3)
    assert loop.average_power(time, current, 0.7, 2.1e-9, 4e-9) == pytest.approx(2.1e-3)
    assert loop.average_power(time, current, 0.7, 0.0, 1.9e-9) == pytest.approx(0.7e-3)
    with pytest.raises(measure.WaveError):
        loop.average_power(time, current, 0.7, 5e-9, 6e-9)


def test_wake_fall_of_the_wrapper():
    assert loop.wake_fall() == 8


@pytest.mark.parametrize("name", ["loop_wrapper_no_wake_fall.sv", "loop_wrapper_missing.sv"])
def test_wake_fall_missing_fails(name):
    with pytest.raises(loop.BenchError):
        loop.wake_fall(CASES / name)


def test_wake_edge():
    # first falling edge after the release at 2.5 ns, the 8th at 30.5 ns, R0 at 32.5 ns
    assert loop.wake_edge(8) == pytest.approx(32.5e-9)
    assert loop.wake_edge(1) == pytest.approx(4.5e-9)


def test_reference_offset_and_step():
    r0 = loop.wake_edge(8)
    shifts = loop.reference_shifts(r0, 10)
    points = loop.reference_points(0.7, r0 + 15 * loop.T_REF, shifts)
    rises = np.array([t for (t, v), (_, w) in zip(points[1::2], points[2::2]) if v == 0.0 and w == 0.7])
    nominal = loop.REF_DELAY + loop.T_REF * np.round((rises - loop.REF_DELAY) / loop.T_REF)
    shift = (rises - nominal) * 1e12
    cycle = np.round((nominal - r0) / loop.T_REF)
    assert np.allclose(shift[cycle <= 0], 0.0)
    assert np.allclose(shift[(cycle >= 1) & (cycle < 10)], 20.0)
    assert np.allclose(shift[cycle >= 10], 40.0)


def test_settled_cycle():
    assert loop.settled_cycle([-30, -10, -5, 3, 8, 2, -1]) == 6
    assert loop.settled_cycle([1, 2, 3]) == 1
    assert loop.settled_cycle([1, 2, 30]) == 4


def test_logic_inputs_order():
    bits = loop.logic_inputs(scale=0x81, wake_m=0b1000, pol=1, fine=0b1000001, band=0b10001)
    assert len(bits) == 34
    assert bits[:8] == ["hi"] + ["lo"] * 6 + ["hi"]
    assert bits[8:12] == ["hi", "lo", "lo", "lo"]
    assert bits[12] == "hi"
    assert bits[13:20] == ["hi"] + ["lo"] * 5 + ["hi"]
    assert bits[20:25] == ["hi", "lo", "lo", "lo", "hi"]
    assert bits[25:30] == ["hi", "hi", "lo", "lo", "hi"]
    assert bits[30:] == ["d_tcr", "d_early", "d_rst_n", "d_ref_clk"]
    with pytest.raises(loop.BenchError):
        loop.logic_inputs(scale=256, wake_m=0, pol=0, fine=0, band=0)


# wake setting

def test_nearest_wake_picks_the_smallest_error_either_side():
    assert loop.nearest_wake({(0, 0): 111.0, (0, 1): 31.0, (1, 0): -49.0}) == (0, 1)
    assert loop.nearest_wake({(0, 0): -31.0, (0, 1): 111.0, (1, 0): 49.0}) == (0, 0)


def test_nearest_wake_in_both_orders():
    first = {(2, 1): -12.5, (3, 0): 40.0}
    assert loop.nearest_wake(first) == (2, 1)
    assert loop.nearest_wake(dict(reversed(list(first.items())))) == (2, 1)


@pytest.mark.parametrize("first", [{}, {(0, 0): float("nan")}, {(0, 0): 5.0, (1, 1): float("inf")}])
def test_nearest_wake_refuses_missing_or_garbled_errors(first):
    with pytest.raises(loop.BenchError):
        loop.nearest_wake(first)
