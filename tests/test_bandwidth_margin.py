import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))
import bandwidth_margin  # noqa: E402
import runs  # noqa: E402

CASES = ROOT / "tests" / "cases"


@pytest.mark.parametrize("first, second", [(0.654, 1.79), (1.79, 0.654)])
def test_lowest_noise_either_order(first, second):
    params = {"a.txt": {"detector_noise_ps": first}, "b.txt": {"detector_noise_ps": second}}
    assert bandwidth_margin.lowest_noise(params) == (("a.txt", first) if first < second else ("b.txt", second))


def test_lowest_noise_of_the_corner_files():
    params = {corner: runs.load(CASES / f"params_{corner}.txt") for corner in ("tt", "ss", "ff")}
    assert bandwidth_margin.lowest_noise(params) == ("ff", 0.6541)


@pytest.mark.parametrize("params", [{}, {"a.txt": {}}, {"a.txt": {"detector_noise_ps": 0.654}, "b.txt": {}},
                                    {"a.txt": {"detector_noise_ps": 0.0}},
                                    {"a.txt": {"detector_noise_ps": float("nan")}}])
def test_lowest_noise_refuses_a_missing_or_garbled_noise(params):
    with pytest.raises(runs.ModelError):
        bandwidth_margin.lowest_noise(params)


def per_n(peak, at):
    values = dict.fromkeys(runs.N_VALUES, 15.0)
    values[at] = peak
    return values


@pytest.mark.parametrize("at", [min(runs.N_VALUES), max(runs.N_VALUES)])
def test_worst_margins_known_answer(at):
    bandwidths = {("tt", "high", "start"): per_n(27.94, at), ("tt", "low", "start"): per_n(21.5, at),
                  ("ff", "high", "start"): per_n(23.5, at)}
    rows = bandwidth_margin.worst_margins(bandwidths, {"high": 25.0, "low": 24.0})
    assert rows == [("tt", "high", 27.94, pytest.approx(-2.94), "start"),
                    ("tt", "low", 21.5, pytest.approx(2.5), "start"), ("ff", "high", 23.5, pytest.approx(1.5), "start")]


@pytest.mark.parametrize("order", [("start", "low", "high"), ("high", "low", "start")])
def test_worst_margins_take_the_widest_place_in_either_order(order):
    peaks = {"start": 18.0, "low": 22.5, "high": 19.0}
    bandwidths = {("ff", "high", place): per_n(peaks[place], 24) for place in order}
    assert bandwidth_margin.worst_margins(bandwidths, {"high": 25.0}) == [
        ("ff", "high", 22.5, pytest.approx(2.5), "low")]


def test_worst_margins_refuse_a_missing_n_or_limit():
    gap = per_n(20.0, 23)
    del gap[24]
    with pytest.raises(runs.ModelError):
        bandwidth_margin.worst_margins({("tt", "high", "start"): gap}, {"high": 25.0})
    with pytest.raises(runs.ModelError):
        bandwidth_margin.worst_margins({("tt", "low", "start"): per_n(20.0, 23)}, {"high": 25.0})
    with pytest.raises(runs.ModelError):
        bandwidth_margin.worst_margins({("tt", "high", "low"): per_n(float("nan"), 23)}, {"high": 25.0})


@pytest.mark.parametrize("order", [("a.txt", "b.txt"), ("b.txt", "a.txt")])
def test_runs_draw_the_lowest_noise_or_their_own(order):
    noises = {"a.txt": 0.654, "b.txt": 1.79}
    params = {name: {"detector_noise_ps": noises[name]} for name in order}
    assert bandwidth_margin.run_noises(params, own=False) == {"a.txt": 0.654, "b.txt": 0.654}
    assert bandwidth_margin.run_noises(params, own=True) == noises
    with pytest.raises(runs.ModelError):
        bandwidth_margin.run_noises({"a.txt": {"detector_noise_ps": 0.0}}, own=True)
