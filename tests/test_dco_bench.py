import os
import re
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import dco  # noqa: E402
import measure  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
PS = 1e-12
GHZ = 1e9


# code lines

def test_band_is_binary_with_band0_the_lsb():
    levels = dco.code_levels(6, 0)
    assert [levels[f"band{i}"] for i in range(5)] == [0, 1, 1, 0, 0]


def test_fine_is_a_thermometer():
    levels = dco.code_levels(0, 3)
    assert [levels[f"fine{k}"] for k in range(5)] == [1, 1, 1, 0, 0]
    assert sum(dco.code_levels(0, 127)[f"fine{k}"] for k in range(127)) == 127


def test_prop_bits_and_bad_codes():
    levels = dco.code_levels(0, 0, (0, 1, 0))
    assert [levels[f"prop{i}"] for i in range(3)] == [0, 1, 0]
    with pytest.raises(ValueError):
        dco.code_levels(32, 0)
    with pytest.raises(ValueError):
        dco.code_levels(0, 128)


# ngspice log, through the shared runner

def test_clean_log_with_model_warnings_passes():
    assert dco.spice.check_log((CASES / "dco_ngspice_clean.log").read_text(), aborts_allowed=True) == 0


def test_error_log_fails():
    with pytest.raises(dco.BenchError, match="no such vector"):
        dco.spice.check_log((CASES / "dco_ngspice_error.log").read_text(), aborts_allowed=True)


def test_aborted_transients_are_counted_or_fail():
    log = ("No. of Data Rows : 240\ndoAnalyses: TRAN:  Timestep too small; time = 1.55e-09\n"
           "tran simulation(s) aborted\n") * 2
    assert dco.spice.check_log(log, aborts_allowed=True) == 2
    with pytest.raises(dco.BenchError, match="Timestep too small"):
        dco.spice.check_log(log)


# aborted points and their rerun

def fake_run(files, log="No. of Data Rows : 60\n"):
    def run(folder, name, text, aborts_allowed=False):
        assert aborts_allowed
        for index, case in enumerate(files):
            (Path(folder) / f"point{index:03d}.txt").write_text((CASES / case).read_text())
        return log
    return run


def point_env(tmp_path):
    return {"dir": tmp_path, "header": "h.sp", "netlist": "n.sp", "vdd": 0.7}


def test_whole_points_are_measured(tmp_path, monkeypatch):
    monkeypatch.setattr(dco.spice, "run", fake_run(["dco_point_whole.txt"] * 2))
    results = dco.simulate("t", [(0, 0), (0, 1)], point_env(tmp_path), [], [(4e-12, 2.4e-9)] * 2, [(3, 0.0, 4)] * 2)
    assert results[0][0] == pytest.approx(160 * PS)
    assert results[1][2] == pytest.approx(0.7e-3)


def test_point_aborted_before_its_stop_is_not_measured(tmp_path, monkeypatch):
    # every counted edge is there, but the transient ended 0.4 ns early
    log = "doAnalyses: TRAN:  Timestep too small; time = 2e-09\ntran simulation(s) aborted\n"
    monkeypatch.setattr(dco.spice, "run", fake_run(["dco_point_whole.txt", "dco_point_aborted.txt"], log))
    timing = [(4e-12, 2.4e-9)] * 2
    results = dco.simulate("t", [(0, 0), (0, 1)], point_env(tmp_path), [], timing, [(3, 0.0, 4)] * 2)
    assert results[0] is not None and results[1] is None
    with pytest.raises(dco.BenchError, match="before its stop time"):
        dco.simulate("t", [(0, 0), (0, 1)], point_env(tmp_path), [], timing, [(3, 0.0, 4)] * 2, final=True)


def test_rerun_fails_on_a_second_abort(tmp_path, monkeypatch):
    monkeypatch.setattr(dco.spice, "run", fake_run(["dco_point_aborted.txt"]))
    with pytest.raises(dco.BenchError, match="before its stop time"):
        dco.measure_points("t", [(0, 0)], point_env(tmp_path), [], [160 * PS], [(3, 0.0, 8)])


def test_rerun_fails_on_missing_edges(tmp_path, monkeypatch):
    monkeypatch.setattr(dco.spice, "run", fake_run(["dco_point_whole.txt"]))
    with pytest.raises(dco.BenchError, match="rising edges"):
        dco.simulate("t", [(0, 0)], point_env(tmp_path), [], [(4e-12, 2.4e-9)], [(3, 0.0, 40)], final=True)


def test_missing_waveform_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(dco.spice, "run", fake_run([]))
    with pytest.raises(measure.WaveError):
        dco.simulate("t", [(0, 0)], point_env(tmp_path), [], [(4e-12, 2.4e-9)], [(3, 0.0, 4)])


# edges and power

def test_cycle_edges_skips_then_counts():
    edges = np.arange(20) * 100 * PS
    picked = dco.cycle_edges(edges, 6, 10)
    assert len(picked) == 11
    assert picked[0] == pytest.approx(600 * PS)
    assert picked[-1] == pytest.approx(1600 * PS)


def test_cycle_edges_too_few_fails():
    with pytest.raises(measure.WaveError):
        dco.cycle_edges(np.arange(16) * 100 * PS, 6, 10)


def test_period_fit_known_answer():
    edges = 100 * PS + 160 * PS * np.arange(65)
    period, error = dco.period_fit(edges)
    assert period == pytest.approx(160 * PS, rel=1e-9)
    assert error < 1e-6 * PS
    # alternating 20 fs scatter: the fit keeps the period and reports a small error
    noisy = edges + 20e-15 * (-1) ** np.arange(65)
    period, error = dco.period_fit(noisy)
    assert abs(period - 160 * PS) < 1e-15
    assert 0 < error < 2e-15


def test_period_fit_bad_edges_fail():
    with pytest.raises(measure.WaveError):
        dco.period_fit([1e-12, 2e-12])
    with pytest.raises(measure.WaveError):
        dco.period_fit(np.arange(10)[::-1] * 160 * PS)


def test_power_of_a_known_current():
    time = np.linspace(0, 1e-9, 1001)
    current = np.where(time < 0.5e-9, -2e-3, -1e-3)
    # window covers 0.25 ns at 2 mA and 0.25 ns at 1 mA
    power = dco.ring_power(time, current, 0.7, [0.25e-9, 0.75e-9])
    assert power == pytest.approx(0.7 * 1.5e-3, rel=1e-2)
    assert dco.ring_power(time, -current, 0.7, [0.25e-9, 0.75e-9]) < 0


def test_power_needs_two_edges():
    with pytest.raises(measure.WaveError):
        dco.ring_power(np.array([0.0, 1.0]), np.array([0.0, 0.0]), 0.7, [0.5])


# tuning table

def test_period_guess_spans_the_probes():
    assert dco.period_guess(100 * PS, 400 * PS, 0, 0) == pytest.approx(100 * PS)
    assert dco.period_guess(100 * PS, 400 * PS, 31, 127) == pytest.approx(400 * PS)
    assert 100 * PS < dco.period_guess(100 * PS, 400 * PS, 16, 0) < 400 * PS


def test_pick_band_prefers_the_middle_of_a_span():
    f0 = np.array([7.0, 6.5, 6.35]) * GHZ
    f127 = np.array([6.6, 6.2, 6.0]) * GHZ
    # 6.25 GHz sits at 83 % of band 1 and at 29 % of band 2
    assert dco.pick_band(f0, f127, 6.25 * GHZ) == 2
    f0 = np.array([7.0, 6.45, 6.27]) * GHZ
    f127 = np.array([6.6, 6.05, 5.9]) * GHZ
    assert dco.pick_band(f0, f127, 6.25 * GHZ) == 1


def test_pick_band_out_of_range_fails():
    with pytest.raises(dco.BenchError):
        dco.pick_band([7e9, 6.8e9], [6.7e9, 6.4e9], 6.25e9)


def test_fine_for_interpolates():
    codes = [40, 56, 72]
    freqs = np.array([6.30, 6.26, 6.20]) * GHZ
    # a sixth of the way from 56 to 72
    assert dco.fine_for(codes, freqs, 6.25 * GHZ) == 59
    assert dco.fine_for(codes[::-1], freqs[::-1], 6.25 * GHZ) == 59


def test_fine_for_outside_or_not_monotonic_fails():
    with pytest.raises(dco.BenchError):
        dco.fine_for([40, 56, 72], np.array([6.40, 6.35, 6.30]) * GHZ, 6.25 * GHZ)
    with pytest.raises(dco.BenchError):
        dco.fine_for([40, 56, 72], np.array([6.30, 6.31, 6.20]) * GHZ, 6.25 * GHZ)


def test_fine_slope_is_positive_when_the_dco_slows():
    codes = [40, 56, 72]
    freqs = 6.3e9 - 2.7e6 * np.array(codes)
    assert dco.fine_slope(codes, freqs) == pytest.approx(2.7e6)
    assert dco.fine_slope(codes, freqs[::-1]) == pytest.approx(-2.7e6)
    with pytest.raises(dco.BenchError):
        dco.fine_slope([56, 56], [6.2e9, 6.3e9])


# next stages

def test_stand_in_until_both_cells_exist(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    (tmp_path / "cells").mkdir()
    (tmp_path / "cells" / "prescaler.spice").write_text(".subckt prescaler clk mc run out vdd vss\n.ends\n")
    lines, name = dco.load_lines("")
    assert name.startswith("stand-in") and lines == ["cstandin out 0 1f"]


def test_real_cells_when_present(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    (tmp_path / "cells").mkdir()
    for cell in ("prescaler", "outbuf"):
        (tmp_path / "cells" / f"{cell}.spice").write_text("")
    netlist = ".subckt prescaler clk mc run out vdd vss\n.ends\n.subckt outbuf in out vdd vss\n.ends\n"
    lines, _ = dco.load_lines(netlist)
    assert any(line.startswith("xprescaler out mc run") for line in lines)
    with pytest.raises(dco.BenchError):
        dco.load_lines(".subckt outbuf in out vdd vss\n.ends\n")


# figures

def scan_table(span_scale=None):
    """32 bands of 40 % fine span, each 4 % slower than the one before: 86.5 % overlap."""
    high = 9e9 / 1.04 ** np.arange(32)
    low = high / 1.4
    if span_scale:
        band, scale = span_scale
        low[band] = high[band] - scale * (high[band] - low[band])
    return high, low


def preset(step=0.1 * PS, props=(1 / 8, 1 / 4, 1 / 2)):
    reference = 160 * PS
    fine = reference + step * np.array([-16, 0, 16])
    return [48, 64, 80], fine, reference + step * np.array(props)


def test_figures_known_answers():
    high, low = scan_table()
    found = dco.figures(high, low, *preset())
    assert found["fmax_ghz"] == pytest.approx(9.0)
    assert found["fmin_ghz"] == pytest.approx(9 / 1.04 ** 31 / 1.4)
    overlap = 100 * (high[1] - low[0]) / (high[0] - low[0])
    assert found["overlap_min_pct"] == pytest.approx(overlap)
    assert found["fine_step_ps"] == pytest.approx(0.1)
    # 0.1 ps at 160 ps is 3.906 MHz at 6.25 GHz
    assert found["fine_step_mhz"] == pytest.approx(1e-13 / (160 * PS) ** 2 / 1e6, rel=1e-3)
    for bit, units in enumerate((1 / 8, 1 / 4, 1 / 2)):
        assert found[f"prop{bit}_units"] == pytest.approx(units)
        assert found[f"prop{bit}_step_ps"] == pytest.approx(0.1 * units)
        assert found[f"prop{bit}_step_mhz"] > 0


def test_figures_pick_the_least_overlap_either_way():
    for band in (3, 27):
        high, low = scan_table((band, 0.8))
        found = dco.figures(high, low, *preset())
        # the narrow band overlaps less with its slower neighbour
        assert found["overlap_min_band"] == band
        assert found["overlap_min_pct"] == pytest.approx(69.2, abs=0.1)


def test_figures_signs_of_the_steps():
    high, low = scan_table()
    found = dco.figures(high, low, *preset(props=(-1 / 8, 1 / 4, 1 / 2)))
    assert found["prop0_units"] == pytest.approx(-1 / 8)
    assert found["prop0_step_mhz"] < 0
    with pytest.raises(dco.BenchError, match="does not slow"):
        dco.figures(high, low, *preset(step=-0.1 * PS))


@pytest.mark.parametrize("garble", ["short scan", "nan", "zero", "prop missing", "two fine points"])
def test_figures_garbled_input_fails(garble):
    high, low = scan_table()
    codes, fine, props = preset()
    if garble == "short scan":
        high = high[:31]
    elif garble == "nan":
        low = low.copy()
        low[5] = np.nan
    elif garble == "zero":
        fine = fine.copy()
        fine[1] = 0
    elif garble == "prop missing":
        props = props[:2]
    else:
        codes, fine = codes[:2], fine[:2]
    with pytest.raises((dco.BenchError, measure.WaveError)):
        dco.figures(high, low, codes, fine, props)



def test_stop_time_holds_the_counted_edges():
    # first edge 1.7 periods after en, period 0.6 % longer than guessed
    for skip, count in ((dco.SKIP_EDGES, 4), (dco.PRESET_SKIP_EDGES, dco.PRESET_PERIODS)):
        step, stop = dco.timing_for(100e-12, (skip, 0.0, count))
        last_edge = dco.EN_RISE_S + (1.7 + skip + count) * 100.6e-12
        assert stop > last_edge
        assert step <= 2e-12
    # a scan point: the first edge after the settle, then its periods
    for period in (140e-12, 300e-12, 610e-12):
        count = dco.scan_count(period)
        step, stop = dco.timing_for(period, count)
        first = max(dco.EN_RISE_S + (1.7 + count[0]) * 1.006 * period,
                    dco.EN_RISE_S + count[1] + 1.006 * period)
        assert stop > first + count[2] * 1.006 * period


def test_scan_count_spans_its_time_or_two_periods():
    assert dco.scan_count(610e-12) == (1, dco.SCAN_SETTLE_S, 2)
    assert dco.scan_count(140e-12) == (1, dco.SCAN_SETTLE_S, 3)
    assert dco.scan_count(dco.SCAN_SPAN_S / 4) == (1, dco.SCAN_SETTLE_S, 4)


def test_cycle_edges_skip_the_settle_or_the_count_whichever_is_more():
    edges = dco.EN_RISE_S + 100e-12 * np.arange(1, 30)
    assert list(dco.cycle_edges(edges, 3, 2)) == list(edges[3:6])
    assert list(dco.cycle_edges(edges, 1, 2, settle_s=0.98e-9)) == list(edges[9:12])
    with pytest.raises(measure.WaveError):
        dco.cycle_edges(edges, 1, 20, settle_s=1.0e-9)


# transistors, typical

def test_neighbouring_fine_codes_step_evenly_on_transistors(tmp_path, monkeypatch):
    # Three codes around the typical preset, 16 periods each: about 24 s of CPU at tt. The
    # points start alike, so their steps agreed with 32-period fits to 0.2 fs.
    for key in [key for key in os.environ if key.startswith("SIGNOFF_")]:
        monkeypatch.delenv(key)
    monkeypatch.chdir(ROOT)
    lines = (CASES / "params_tt.txt").read_text().splitlines()
    params = dict(line.split(" = ") for line in lines if line and not line.startswith("#"))
    band, fine = int(params["preset_band"]), int(params["preset_fine"])
    env = dco.spice.environment(["dco", "prescaler", "outbuf"], corner="tt", run_dir=tmp_path)
    load, load_name = dco.load_lines(Path(env["netlist"]).read_text())
    assert load_name == "prescaler and outbuf"
    count = (dco.SKIP_EDGES, 0.0, 16)
    points = [(band, fine - 1), (band, fine), (band, fine + 1)]
    timing = [dco.timing_for(1 / dco.TARGET_HZ, count)] * len(points)
    results = dco.simulate("fine", points, env, load, timing, [count] * len(points), final=True)
    steps = np.diff([period for period, _, _ in results])
    assert np.all(steps > 0), steps
    assert np.all(steps <= 1.5 * steps.mean()), steps


# printed figures from stubbed runs

FAST_PS = 154.032 + 9.5 * (np.arange(32) - 6)
SPAN_PS = 13.0
PROP_PS = (0.0117, 0.0253, 0.0419)


def stub_point(point, name, index):
    """(period, standard error, power) of a DCO whose period is linear in the fine code."""
    band, fine, prop = (point + ((0, 0, 0),))[:3]
    period = FAST_PS[band] + SPAN_PS * fine / 127 + sum(step for step, on in zip(PROP_PS, prop) if on)
    if name.startswith("preset"):
        # the middle fine point draws 1.0123 mW, and the prop0 point has the largest error
        error = 2.7 if index == 3 else 1.1 + 0.1 * index
        power = 1.0123e-3 if index == 1 else (0.9 + 0.01 * index) * 1e-3
    else:
        error, power = 9.0, 2.0e-3
    return period * PS, error * 1e-15, power


def test_deck_caps_each_step_at_its_maximum():
    timing = [(5e-12, 2e-9), (2.5e-12, 1e-9), (1e-12, 1e-9)]
    steps = lambda text: re.findall(r"^tran \S+ \S+ 0 (\S+)$", text, re.MULTILINE)
    assert steps(dco.deck([(0, 0)] * 3, "h.sp", "n.sp", [], 0.7, timing)) == ["2e-12", "2e-12", "1e-12"]
    wider = dco.deck([(0, 0)] * 3, "h.sp", "n.sp", [], 0.7, timing, max_step=3e-12)
    assert steps(wider) == ["3e-12", "2.5e-12", "1e-12"]


def test_printed_figures_come_from_their_own_runs(tmp_path, monkeypatch, capsys):
    for key in [key for key in os.environ if key.startswith("SIGNOFF_")]:
        monkeypatch.delenv(key)
    monkeypatch.chdir(ROOT)
    ran = []

    def simulate(name, points, env, load, timing, counts, final=False, max_step=dco.MAX_STEP_S):
        ran.append((name, max_step, counts[0], counts[-1]))
        return [stub_point(point, name, index) for index, point in enumerate(points)]

    monkeypatch.setattr(dco, "simulate", simulate)
    env = dco.spice.environment(["dco", "prescaler", "outbuf"], corner="tt", run_dir=tmp_path)
    assert dco.main(env) == 0
    preset = (dco.PRESET_SKIP_EDGES, 0.0, dco.PRESET_PERIODS)
    assert ran == [("probe", 2e-12, (3, 0.0, 4), (3, 0.0, 4)),
                   ("scan", 3e-12, dco.scan_count(FAST_PS[0] * PS), dco.scan_count((FAST_PS + SPAN_PS)[31] * PS)),
                   ("preset", 3e-12, preset, preset)]
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)

    fast, slow = FAST_PS * PS, (FAST_PS + SPAN_PS) * PS
    assert float(printed["fmax_ghz"]) == pytest.approx(1 / fast[0] / GHZ, abs=1e-4)
    assert float(printed["fmin_ghz"]) == pytest.approx(1 / slow[31] / GHZ, abs=1e-4)
    overlaps = measure.band_overlaps(1 / fast, 1 / slow)
    assert float(printed["overlap_min_pct"]) == pytest.approx(np.min(overlaps), abs=0.01)
    assert int(printed["overlap_min_band"]) == np.argmin(overlaps)
    # 160 ps lies in band 6 alone, at code 58.3
    assert int(printed["band_625"]) == 6 and int(printed["fine_625"]) == 58
    assert float(printed["fine_step_ps"]) == pytest.approx(SPAN_PS / 127, abs=1e-5)
    for bit, step in enumerate(PROP_PS):
        assert float(printed[f"prop{bit}_step_ps"]) == pytest.approx(step, abs=1e-5)
        assert float(printed[f"prop{bit}_units"]) == pytest.approx(step / (SPAN_PS / 127), abs=1e-3)
        assert float(printed[f"prop{bit}_step_mhz"]) > 0
    assert float(printed["period_error_fs"]) == pytest.approx(2.7)
    assert float(printed["power_mw"]) == pytest.approx(1.0123)

    rows = (tmp_path / "dco_tuning.csv").read_text().splitlines()
    assert rows[1 + 6].split(",")[:4] == ["tt", "6", f"{1 / fast[6] / GHZ:.5f}", f"{1 / slow[6] / GHZ:.5f}"]
