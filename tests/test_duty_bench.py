import re
import sys
from pathlib import Path

import numpy as np
import pytest

BENCHES = Path(__file__).resolve().parents[1] / "benches"
sys.path.insert(0, str(BENCHES))
import duty  # noqa: E402
import measure  # noqa: E402
import spice  # noqa: E402

NETLIST = """* two inverters
.subckt inv a y vdd vss
Np1 y a vdd vdd pmos_rvt l=20n nfin=2 $ light load
Nn1 y a vss vss nmos_rvt l=20n nfin=2
cw y vss 0.1f
.ends inv
"""


# mismatch

def values_of(text):
    return [float(part.split("=")[1]) for part in text.split() if part.startswith("delvtrand=")]


def test_mismatch_reaches_every_transistor_and_keeps_comments():
    text, count = duty.mismatched(NETLIST, seed=3)
    assert count == 2
    assert len(values_of(text)) == 2
    assert "$ light load" in text
    assert "delvtrand" not in text.splitlines()[4]  # the capacitor line


def test_mismatch_is_fixed_by_its_seed_and_differs_between_seeds():
    assert values_of(duty.mismatched(NETLIST, 3)[0]) == values_of(duty.mismatched(NETLIST, 3)[0])
    assert values_of(duty.mismatched(NETLIST, 3)[0]) != values_of(duty.mismatched(NETLIST, 4)[0])


def test_mismatch_has_the_stated_sigma():
    big = ".subckt many a y vdd vss\n" + "".join(
        f"Nn{k} y a vss vss nmos_rvt l=20n nfin=1\n" for k in range(4000)) + ".ends\n"
    draws = np.array(values_of(duty.mismatched(big, seed=1)[0]))
    assert np.std(draws) == pytest.approx(duty.SIGMA_V, rel=0.05)
    assert abs(np.mean(draws)) < 0.002


@pytest.mark.parametrize("text", [
    ".subckt x a\nNn1 y a vss vss nmos_rvt\n+ l=20n nfin=2\n.ends\n",
    ".subckt x a\nNn1 y a vss vss nmos_rvt l=20n nfin=2 delvtrand=0.01\n.ends\n",
    ".subckt x a\ncw a 0 1f\n.ends\n",
])
def test_mismatch_refuses_a_netlist_it_cannot_mark(text):
    with pytest.raises(spice.BenchError):
        duty.mismatched(text, 1)


# figures

def test_duty_figures_known_answer_in_either_order():
    results = {(1, 5e9): (0.47, 5.01e9), (1, 6.5e9): (0.52, 6.49e9),
               (2, 5e9): (0.495, 5.0e9), (2, 6.5e9): (0.503, 6.5e9)}
    for ordered in (results, dict(reversed(list(results.items())))):
        found = duty.duty_figures(ordered)
        assert found["min_pct"] == pytest.approx(47.0)
        assert found["min_at"] == (1, 5e9)
        assert found["max_pct"] == pytest.approx(52.0)
        assert found["max_at"] == (1, 6.5e9)


def test_duty_figures_fail_on_a_missing_run():
    with pytest.raises(measure.WaveError):
        duty.duty_figures({(1, 5e9): (0.5, 5e9), (1, 6.5e9): (0.5, 6.5e9), (2, 5e9): (0.5, 5e9)})


@pytest.mark.parametrize("value", [(50.0, 5e9), (float("nan"), 5e9), (0.5, 0.0)])
def test_duty_figures_fail_on_a_garbled_value(value):
    with pytest.raises(measure.WaveError):
        duty.duty_figures({(1, 5e9): value})


def test_duty_figures_fail_on_nothing():
    with pytest.raises(measure.WaveError):
        duty.duty_figures({})


# codes

def linear_table():
    """Periods that grow 10 ps a band from 100 ps, and 12 ps across the fine array."""
    fast = {band: 100e-12 + 10e-12 * band for band in duty.COARSE_BANDS}
    slow = {band: 112e-12 + 10e-12 * band for band in duty.COARSE_BANDS}
    return fast, slow


def test_nominal_codes_known_answer():
    fast, slow = linear_table()
    # 195 ps lies in band 9 only (190 to 202 ps), 5/12 of the way across its fine array
    (band, fine), = duty.nominal_codes(fast, slow, [1 / 195e-12])
    assert band == 9
    assert fine == round(127 * 5 / 12)


def test_nominal_codes_take_the_band_with_the_target_nearer_its_middle():
    fast = {band: 100e-12 + 10e-12 * band for band in duty.COARSE_BANDS}
    slow = {band: 120e-12 + 10e-12 * band for band in duty.COARSE_BANDS}
    # 193 ps is 3/20 across band 9 (190 to 210) and 13/20 across band 8 (180 to 200)
    (band, fine), = duty.nominal_codes(fast, slow, [1 / 193e-12])
    assert band == 8
    assert fine == round(127 * 13 / 20)


def test_nominal_codes_interpolate_bands_between_the_scanned_ones():
    fast, slow = linear_table()
    (band, fine), = duty.nominal_codes(fast, slow, [1 / 153e-12])
    assert band == 5
    assert fine == round(127 * 3 / 12)


def test_nominal_codes_fail_out_of_range_and_on_unequal_scans():
    fast, slow = linear_table()
    with pytest.raises(spice.BenchError):
        duty.nominal_codes(fast, slow, [1 / 50e-12])
    slow.pop(31)
    with pytest.raises(spice.BenchError):
        duty.nominal_codes(fast, slow, [1 / 153e-12])


# measurement on a synthetic clk_out

def test_run_codes_measures_duty_and_frequency(tmp_path, monkeypatch):
    period, high = 160e-12, 0.46 * 160e-12
    time = np.arange(0, duty.switch_times([period])[1] + 0.1e-9, 0.5e-12)
    value = np.where(((time - 20e-12) % period) < high, 0.7, 0.0)
    np.savetxt(tmp_path / "x.txt", np.column_stack([time, value]), header="time v(clk_out)", comments="")
    monkeypatch.setattr(spice, "run", lambda folder, name, text, aborts_allowed=False: "")
    env = {"dir": tmp_path, "vdd": 0.7, "header": "h", "netlist": str(tmp_path / "n.sp")}
    (tmp_path / "n.sp").write_text(".subckt prescaler a\n.ends\n.subckt outbuf a\n.ends\n")
    monkeypatch.chdir(BENCHES.parent)
    (found,) = duty.run_codes(env, "x", env["netlist"], [(3, 64)], [period])
    assert found[0] == pytest.approx(0.46, abs=0.005)
    assert found[1] == pytest.approx(1 / period, rel=1e-3)


def synthetic_run(tmp_path, monkeypatch, stop, period, wave="x.txt"):
    time = np.arange(0, stop, 0.5e-12)
    value = np.where((time % period) < period / 2, 0.7, 0.0)
    np.savetxt(tmp_path / wave, np.column_stack([time, value]), header="time v(clk_out)", comments="")
    monkeypatch.setattr(spice, "run", lambda folder, name, text, aborts_allowed=False: "")
    env = {"dir": tmp_path, "vdd": 0.7, "header": "h", "netlist": str(tmp_path / "n.sp")}
    (tmp_path / "n.sp").write_text(".subckt prescaler a\n.ends\n.subckt outbuf a\n.ends\n")
    monkeypatch.chdir(BENCHES.parent)
    return env


def test_run_codes_fail_on_too_few_cycles(tmp_path, monkeypatch):
    env = synthetic_run(tmp_path, monkeypatch, stop=duty.switch_times([160e-12])[1] + 0.1e-9, period=800e-12)
    with pytest.raises(measure.WaveError, match="rises"):
        duty.run_codes(env, "x", env["netlist"], [(3, 64)], [160e-12])


def test_run_codes_fail_on_a_transient_that_stopped_early(tmp_path, monkeypatch):
    env = synthetic_run(tmp_path, monkeypatch, stop=duty.switch_times([160e-12])[1] - 0.2e-9, period=160e-12)
    with pytest.raises(measure.WaveError, match="stopped"):
        duty.run_codes(env, "x", env["netlist"], [(3, 64)], [160e-12])


def test_run_codes_run_a_short_duty_run_again_at_two_ps(tmp_path, monkeypatch):
    period = 160e-12
    env = synthetic_run(tmp_path, monkeypatch, stop=duty.switch_times([period])[1] + 0.1e-9, period=period)
    decks = []

    def run(folder, name, text, aborts_allowed=False):
        decks.append(text)
        stop = duty.switch_times([period])[1] - (0.2e-9 if len(decks) == 1 else -0.1e-9)
        time = np.arange(0, stop, 0.5e-12)
        value = np.where((time % period) < period / 2, 0.7, 0.0)
        np.savetxt(tmp_path / "x.txt", np.column_stack([time, value]), header="time v(clk_out)", comments="")
        return ""

    monkeypatch.setattr(spice, "run", run)
    (found,) = duty.run_codes(env, "x", env["netlist"], [(3, 64)], [period])
    assert found[0] == pytest.approx(0.5, abs=0.005)
    steps = [re.findall(r"^tran \S+ \S+ 0 (\S+)$", deck, re.MULTILINE) for deck in decks]
    assert steps == [[f"{duty.DUTY_MAX_STEP_S:.4g}"], ["2e-12"]]


def test_run_codes_scan_takes_the_dco_bench_scan_step(tmp_path, monkeypatch):
    period = 400e-12
    stop = duty.stop_time(period, duty.dco.SCAN_SETTLE_S, duty.scan_cycles(period))
    env = synthetic_run(tmp_path, monkeypatch, stop=stop + 0.1e-9, period=period, wave="x_0.txt")
    decks = []
    monkeypatch.setattr(spice, "run", lambda folder, name, text, aborts_allowed=False: decks.append(text) or "")
    duty.run_codes(env, "x", env["netlist"], [(3, 64)], [period], scan=True)
    assert re.findall(r"^tran \S+ \S+ 0 (\S+)$", decks[0], re.MULTILINE) == [f"{duty.dco.SCAN_MAX_STEP_S:.4g}"]


def test_switch_times_known_answer():
    times, stop = duty.switch_times([200e-12, 150e-12])
    first = duty.dco.EN_RISE_S + duty.SETTLE_S
    switch = first + 1.1 * (duty.COUNT_CYCLES + 1) * 200e-12
    assert times == [(0.0, pytest.approx(first)), (pytest.approx(switch), pytest.approx(switch + duty.SWITCH_SETTLE_S))]
    assert stop == pytest.approx(switch + duty.SWITCH_SETTLE_S + 1.1 * (duty.COUNT_CYCLES + 2) * 150e-12)


def test_run_codes_read_each_code_after_its_switch(tmp_path, monkeypatch):
    # the faster code runs first: 150 ps at 53 % until the switch, then 200 ps at 46 %
    periods, duties = [200e-12, 150e-12], [0.46, 0.53]
    times, stop = duty.switch_times(periods[::-1])
    switch = times[1][0]
    time = np.arange(0, stop + 0.1e-9, 0.25e-12)
    phase = np.where(time < switch, (time % periods[1]) / periods[1], ((time - switch) % periods[0]) / periods[0])
    value = np.where(phase < np.where(time < switch, duties[1], duties[0]), 0.7, 0.0)
    env = synthetic_run(tmp_path, monkeypatch, stop=stop + 0.1e-9, period=periods[0])
    np.savetxt(tmp_path / "x.txt", np.column_stack([time, value]), header="time v(clk_out)", comments="")
    decks = []
    monkeypatch.setattr(spice, "run", lambda folder, name, text, aborts_allowed=False: decks.append(text) or "")
    found = duty.run_codes(env, "x", env["netlist"], [(3, 64), (2, 10)], periods)
    assert [value for value, _ in found] == [pytest.approx(duty, abs=0.003) for duty in duties]
    assert [frequency for _, frequency in found] == [pytest.approx(1 / period, rel=1e-3) for period in periods]
    assert re.findall(r"^tran \S+ \S+ 0 (\S+)$", decks[0], re.MULTILINE) == [f"{duty.DUTY_MAX_STEP_S:.4g}"]
    assert re.search(r"^vband0 band0 0 pwl\(0\.000000e\+00 0 ", decks[0], re.MULTILINE)
    assert re.search(r"^vband2 band2 0 dc 0$", decks[0], re.MULTILINE)


def test_run_codes_run_a_code_again_alone_when_its_switch_has_not_settled(tmp_path, monkeypatch):
    # the slower code's duty still moves from 40 % to 46 % over its settle after the switch
    periods = [200e-12, 150e-12]
    times, stop = duty.switch_times(periods[::-1])
    switch, start = times[1]
    time = np.arange(0, stop + 0.1e-9, 0.25e-12)
    phase = np.where(time < switch, (time % periods[1]) / periods[1], ((time - switch) % periods[0]) / periods[0])
    late = np.interp(time, [switch, start], [0.40, 0.46])
    value = np.where(phase < np.where(time < switch, 0.53, late), 0.7, 0.0)
    env = synthetic_run(tmp_path, monkeypatch, stop=stop + 0.1e-9, period=periods[0])
    np.savetxt(tmp_path / "x.txt", np.column_stack([time, value]), header="time v(clk_out)", comments="")
    alone = duty.switch_times(periods[:1])[1]
    time = np.arange(0, alone + 0.1e-9, 0.25e-12)
    value = np.where((time % periods[0]) < 0.46 * periods[0], 0.7, 0.0)
    np.savetxt(tmp_path / "x_code0.txt", np.column_stack([time, value]), header="time v(clk_out)", comments="")
    names = []
    monkeypatch.setattr(spice, "run", lambda folder, name, text, aborts_allowed=False: names.append(name) or "")
    found = duty.run_codes(env, "x", env["netlist"], [(3, 64), (2, 10)], periods)
    assert names == ["x", "x_code0"]
    assert [value for value, _ in found] == [pytest.approx(0.46, abs=0.003), pytest.approx(0.53, abs=0.003)]


# settling of the output slicer

def settling_clock(period, start_duty, end_duty, settle_s, stop_s):
    """A clock whose duty moves linearly from start_duty to end_duty over settle_s."""
    time = np.arange(0, stop_s, 0.25e-12)
    cycle = np.floor(time / period)
    duty_now = np.interp(cycle * period, [0, settle_s], [start_duty, end_duty])
    return time, np.where((time % period) < duty_now * period, 0.7, 0.0)


def test_settled_duty_known_answer_after_settling():
    period = 160e-12
    time, value = settling_clock(period, 0.60, 0.47, 1.5e-9, 4e-9)
    found, frequency = duty.settled_duty(time, value, 0.35, 3e-9, period)
    assert found == pytest.approx(0.47, abs=0.002)
    assert frequency == pytest.approx(1 / period, rel=1e-3)


def test_settled_duty_fails_while_the_duty_still_moves():
    period = 160e-12
    time, value = settling_clock(period, 0.60, 0.47, 3.5e-9, 4e-9)
    with pytest.raises(measure.WaveError, match="still moving"):
        duty.settled_duty(time, value, 0.35, 3e-9, period)


def test_settled_duty_needs_cycles_before_its_start_unless_unchecked():
    period = 700e-12
    time, value = settling_clock(period, 0.5, 0.5, 0, 7e-9)
    with pytest.raises(measure.WaveError, match="before it"):
        duty.settled_duty(time, value, 0.35, 2.1e-9, period)
    found, frequency = duty.settled_duty(time, value, 0.35, 2.1e-9, period, check=False)
    assert found == pytest.approx(0.5, abs=0.002)
    assert frequency == pytest.approx(1 / period, rel=1e-3)
