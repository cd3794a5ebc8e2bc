import math
import os
import re
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "model"))
import characterise as char  # noqa: E402
import measure  # noqa: E402
import runs  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
PS = 1e-12
VDD = 0.7


# codes

def test_codes_band_binary_fine_thermometer_prop_eighths():
    levels = char.code_levels(6, 3, 5)
    assert [levels[f"band{k}"] for k in range(5)] == [0, 1, 1, 0, 0]
    assert [levels[f"fine{k}"] for k in range(5)] == [1, 1, 1, 0, 0]
    assert [levels[f"prop{k}"] for k in range(3)] == [1, 0, 1]
    assert sum(char.code_levels(0, 127)[f"fine{k}"] for k in range(127)) == 127


@pytest.mark.parametrize("band, fine, prop", [(32, 0, 0), (0, 128, 0), (0, 0, 8), (-1, 0, 0)])
def test_codes_out_of_range_fail(band, fine, prop):
    with pytest.raises(ValueError):
        char.code_levels(band, fine, prop)


def test_pick_code_takes_the_band_with_the_target_nearest_its_middle():
    fast = np.array([100, 110, 120, 130]) * PS
    slow = np.array([130, 140, 150, 160]) * PS
    # 138 ps lies in bands 1, 2 and 3, at 0.93, 0.6 and 0.27 of their spans
    assert char.pick_code(fast, slow, 138 * PS) == (2, round(127 * 0.6))
    assert char.pick_code(fast, slow, 100 * PS) == (0, 0)


def test_pick_code_fails_outside_the_range_or_on_swapped_ends():
    fast = np.array([100, 110]) * PS
    slow = np.array([130, 140]) * PS
    with pytest.raises(char.BenchError, match="no band"):
        char.pick_code(fast, slow, 150 * PS)
    with pytest.raises(char.BenchError, match="slow down"):
        char.pick_code(slow, fast, 120 * PS)


# periods

def test_mean_period_skips_the_start():
    edges = np.concatenate(([0.0, 50 * PS], 50 * PS + 160 * PS * np.arange(1, 8)))
    assert char.mean_period(edges, 2, 4) == pytest.approx(160 * PS)
    assert char.mean_period(edges, 0, 4) != pytest.approx(160 * PS)
    with pytest.raises(measure.WaveError, match="rising edges"):
        char.mean_period(edges, 2, 8)


def test_period_change_has_the_right_size_and_sign():
    cycles = np.arange(40)
    base = 10 * PS + 160 * PS * cycles
    slower = 10.4 * PS + (160 + 0.0125) * PS * cycles
    faster = 9.7 * PS + (160 - 0.1) * PS * cycles
    assert char.period_change(base, slower, 4, 30) == pytest.approx(0.0125 * PS, rel=1e-6)
    assert char.period_change(base, faster, 4, 30) == pytest.approx(-0.1 * PS, rel=1e-6)
    assert char.period_change(slower, base, 4, 30) == pytest.approx(-0.0125 * PS, rel=1e-6)


def test_period_change_fails_on_short_or_slipped_edges():
    base = 160 * PS * np.arange(40)
    with pytest.raises(measure.WaveError, match="rising edges"):
        char.period_change(base, base[:20], 4, 30)
    with pytest.raises(measure.WaveError, match="half a period"):
        char.period_change(base, base + 90 * PS, 4, 30)


# restart

def restart_edges(run=2.0e-9, start=0.1e-9, period=160 * PS, count=25, pre_delay=40 * PS,
                  tcr_delay=60 * PS, fb_delay=90 * PS, spurious=False):
    tap = run + start + period * np.arange(40)
    cause = tap[count - 1]
    tcr = [cause + tcr_delay]
    fb = [cause + fb_delay]
    if spurious:
        tcr.insert(0, run + 0.09e-9)
        fb.insert(0, run + 0.12e-9)
    pre = tap[::3] + pre_delay
    return {"run": np.array([0.05e-9, run]), "tap": tap, "pre": pre, "tcr": np.array(tcr), "fb": np.array(fb)}


def test_restart_figures_known_answer():
    result = char.restart_figures(restart_edges(), 25, 0.6e-9)
    assert result["start"] == pytest.approx(0.1e-9)
    assert result["period"] == pytest.approx(160 * PS)
    assert result["tcr_delay"] == pytest.approx(60 * PS)
    assert result["div_delay"] == pytest.approx(90 * PS)
    assert result["first_tcr"] == pytest.approx(0.1e-9 + 24 * 160 * PS + 60 * PS)
    assert result["first_fb"] == pytest.approx(0.1e-9 + 24 * 160 * PS + 90 * PS)
    assert result["count_edges"] == 25


def test_restart_figures_report_a_spurious_first_edge_and_keep_the_running_delays():
    result = char.restart_figures(restart_edges(spurious=True), 25, 0.6e-9)
    assert result["first_tcr"] == pytest.approx(0.09e-9)
    assert result["first_fb"] == pytest.approx(0.12e-9)
    assert result["tcr_delay"] == pytest.approx(60 * PS)
    assert result["div_delay"] == pytest.approx(90 * PS)


def test_restart_figures_fail_on_a_second_run_edge_a_missing_fb_or_a_short_run():
    edges = restart_edges()
    edges["run"] = np.append(edges["run"], 3e-9)
    with pytest.raises(measure.WaveError, match="run rose 2 times"):
        char.restart_figures(edges, 25, 0.6e-9)
    edges = restart_edges()
    edges["fb"] = np.array([])
    with pytest.raises(measure.WaveError, match="no fb edge"):
        char.restart_figures(edges, 25, 0.6e-9)
    edges = restart_edges(count=10)
    with pytest.raises(measure.WaveError, match="no whole count"):
        char.restart_figures(edges, 25, 0.6e-9)


def test_restart_figures_fail_when_tcr_comes_before_its_pre_edge():
    edges = restart_edges()
    edges["pre"] = edges["pre"][edges["pre"] < edges["tcr"][-1] - 2e-9]
    with pytest.raises(measure.WaveError, match="no pre edge"):
        char.restart_figures(edges, 25, 0.6e-9)


# detector

def detector_case():
    wave = measure.read_wrdata(CASES / "char_detector.txt", ["v(ref_clk)", "v(fb)", "v(early)"])
    refs = measure.crossings(wave["time"], wave["v(ref_clk)"], VDD / 2, "rise")
    fbs = measure.crossings(wave["time"], wave["v(fb)"], VDD / 2, "rise")
    return wave, refs, fbs


def test_detector_case_phases_and_decisions():
    # fb leads by 3 ps, lags by 2 ps, leads by 1 ps; early follows the sign
    wave, refs, fbs = detector_case()
    phases, decided = char.cycle_decisions(refs, fbs, wave["time"], wave["v(early)"], VDD)
    assert phases / PS == pytest.approx([3.0, -2.0, 1.0], abs=1e-6)
    assert list(decided) == [1, 0, 1]


def test_detector_undecided_or_missing_fb_fails():
    wave, refs, fbs = detector_case()
    half = np.full_like(wave["v(early)"], VDD / 2)
    with pytest.raises(measure.WaveError, match="undecided"):
        char.cycle_decisions(refs, fbs, wave["time"], half, VDD)
    with pytest.raises(measure.WaveError, match="0 fb edges"):
        char.cycle_decisions(refs, fbs[:1], wave["time"], wave["v(early)"], VDD)
    with pytest.raises(measure.WaveError):
        measure.read_wrdata(CASES / "wrdata_garbled.txt", ["v(ref_clk)"])


def test_decision_flip_known_offset_and_sign():
    phases = np.array([-3, 3, -2, 2, -1, 1, 0.0]) * PS
    assert char.decision_flip(phases, phases > 0.5 * PS)[0] == pytest.approx(0.5 * PS)
    offset, bracket = char.decision_flip(phases, phases > -0.5 * PS)
    assert offset == pytest.approx(-0.5 * PS)
    assert bracket == pytest.approx(1 * PS)


def test_decision_flip_fails_on_a_swapped_sign_or_one_sided_sweep():
    phases = np.array([-3, 3, -2, 2, -1, 1]) * PS
    with pytest.raises(measure.WaveError, match="monotonic"):
        char.decision_flip(phases, phases < 0)
    with pytest.raises(measure.WaveError, match="cross"):
        char.decision_flip(phases, np.ones(6, int))
    with pytest.raises(measure.WaveError):
        char.decision_flip(phases, np.ones(5, int))


@pytest.mark.parametrize("order", [1, -1])
def test_clock_to_early_takes_the_largest_away_from_the_flip(order):
    refs = np.array([4, 8, 12]) * 1e-9
    delays = np.array([40, 55, 90])[::order] * PS
    phases = np.array([3, -3, 3])[::order] * PS
    changes = refs + delays
    assert char.clock_to_early(refs, changes[::2], changes[1::2], phases, 0.0) == pytest.approx(90 * PS)
    # the 90 ps decision lies next to the flip and is left out
    near = np.where(delays == 90 * PS, 0.5 * PS, phases)
    assert char.clock_to_early(refs, changes[::2], changes[1::2], near, 0.0) == pytest.approx(55 * PS)


def test_clock_to_early_fails_without_a_change():
    with pytest.raises(measure.WaveError):
        char.clock_to_early([4e-9], [], [], [3 * PS], 0.0)


# characterisation file and model figures

def full_values():
    values = {key: 1.0 for key in char.KEYS}
    values.update(corner="tt", vdd=0.7, first_modulus=25)
    return values


def test_params_text_has_every_key_once_and_the_command_first():
    text = char.params_text(full_values(), "`python3 benches/characterise.py --corner tt`")
    lines = text.splitlines()
    assert lines[0].startswith("# Generated by `python3 benches/characterise.py --corner tt`")
    keys = [line.split("=")[0].strip() for line in lines if not line.startswith("#")]
    assert keys == char.KEYS
    assert "first_modulus = 25" in lines and "corner = tt" in lines


def test_params_text_fails_on_a_missing_or_garbled_value():
    values = full_values()
    del values["bbpd_tcq_ps"]
    with pytest.raises(char.BenchError, match="bbpd_tcq_ps"):
        char.params_text(values, "x")
    values = full_values()
    values["fine_step_ps"] = math.nan
    with pytest.raises(char.BenchError, match="fine_step_ps"):
        char.params_text(values, "x")
    values["fine_step_ps"] = "fast"
    with pytest.raises(ValueError):
        char.params_text(values, "x")


def test_model_figures_in_order_and_complete():
    result = {"relock_ns": 180.5, "coldstart_us": 1.4, "bw_high_mhz": 19.0, "bw_low_mhz": 4.0,
              "assert_failures": 0, "supply_ripple_mv": 0.11, "ramp_hops": 3, "ramp_error_ps": 8.2,
              "ramp_hop_error_ps": 7.1, "ramp_unlocked_cycles": 410, "supply_step_mv": 0.14,
              "relock_step_low_ppm": -2500.0, "relock_step_high_ppm": 2480.0, "relock_end_ns": 330.0,
              "relock_worst_n": 22, "relock_worst_temp_step_c": -2.0, "relock_worst_sag_ppm": 1726.0,
              "relock_worst_band": 3, "relock_worst_fine": 123}
    assert char.model_figures(result) == [("coldstart_us", 1.4), ("relock_ns", 180.5), ("bw_high_mhz", 19.0),
                                          ("bw_low_mhz", 4.0), ("assert_failures", 0.0), ("ramp_hops", 3.0),
                                          ("ramp_hop_error_ps", 7.1), ("ramp_error_ps", 8.2),
                                          ("ramp_unlocked_cycles", 410.0), ("supply_step_mv", 0.14),
                                          ("supply_ripple_mv", 0.11), ("relock_step_low_ppm", -2500.0),
                                          ("relock_step_high_ppm", 2480.0), ("relock_end_ns", 330.0),
                                          ("relock_worst_n", 22.0), ("relock_worst_temp_step_c", -2.0),
                                          ("relock_worst_sag_ppm", 1726.0), ("relock_worst_band", 3.0),
                                          ("relock_worst_fine", 123.0)]
    for broken in ({k: v for k, v in result.items() if k != "relock_ns"}, dict(result, bw_low_mhz="n/a"),
                   dict(result, coldstart_us=math.inf), dict(result, assert_failures=None),
                   {k: v for k, v in result.items() if k != "supply_step_mv"}, dict(result, ramp_hops=None),
                   {k: v for k, v in result.items() if k != "relock_worst_fine"}):
        with pytest.raises(char.BenchError):
            char.model_figures(broken)


def test_typical_file_holds_every_key():
    lines = (CASES / "params_tt.txt").read_text().splitlines()
    assert re.match(r"# Generated by `python3 benches/(characterise|loop)\.py", lines[0])
    values = dict(line.split(" = ") for line in lines if line and not line.startswith("#"))
    # the case was recorded with nine curve points, where the bench now measures five
    curve = [key for key in values if key.startswith(("curve_fine.", "curve_ps."))]
    assert [key for key in values if key not in curve] == [key for key in char.KEYS if not key.startswith(("curve_fine.", "curve_ps."))]
    assert runs.curve_points({key: float(values[key]) for key in curve}) == 9
    assert values["corner"] == "tt"
    fast = [float(values[f"dco_fast_ps.{band}"]) for band in range(32)]
    assert all(b > a for a, b in zip(fast, fast[1:]))


# stimulus

def test_detector_plan_puts_a_leading_fb_earlier():
    rises, pre, tc = char.detector_plan([3 * PS, -3 * PS], 25 * PS, 55 * PS)
    sets = [time for time, level in pre if level == 1][::2]
    assert sets[0] == pytest.approx(rises[0] + 25 * PS - 3 * PS - 55 * PS)
    assert sets[1] - rises[1] - (sets[0] - rises[0]) == pytest.approx(6 * PS)
    assert all(start < edge for (start, level), edge in zip(tc[::2], sets))


def test_restart_deck_ties_the_first_modulus_and_pol_in_port_order():
    env = {"header": "h.sp", "netlist": "n.sp", "vdd": VDD}
    text, saved = char.restart_deck(env, 6, 92, 1, 8e-9, "w.txt")
    ports = Path(char.TOP).read_text().split(".subckt havrik", 1)[1].split("\n*", 1)[0].replace("+", " ").split()
    instance = text.split("xtop ", 1)[1].split("havrik\n", 1)[0].replace("+", " ").split()
    nets = dict(zip(ports, instance))
    program, swallow = divmod(25, 3)
    assert [nets[f"p{bit}"] for bit in range(4)] == ["hi" if program >> bit & 1 else "lo" for bit in range(4)]
    assert [nets[f"s{bit}"] for bit in range(2)] == ["hi" if swallow >> bit & 1 else "lo" for bit in range(2)]
    assert nets["pol"] == "hi" and nets["run_req"] == "run_req" and nets["vdda"] == "vdda"
    assert [nets[f"band{bit}"] for bit in range(5)] == ["lo", "hi", "hi", "lo", "lo"]
    assert sum(nets[f"fine{k}"] == "hi" for k in range(127)) == 92 and nets["fine91"] == "hi"
    assert saved[0] == "v(run)"


def test_restart_deck_at_a_drift_point_moves_only_its_own_condition():
    env = {"header": "h.sp", "netlist": "n.sp", "vdd": VDD}
    plain = char.restart_deck(env, 6, 92, 1, 8e-9, "w.txt")[0].splitlines()
    assert not any(line.startswith(".temp") for line in plain) and "vsupply vdda 0 dc {vdd}" in plain

    cold = char.restart_deck(env, 6, 92, 1, 8e-9, "w.txt", **char.DRIFT_POINTS["cold"])[0].splitlines()
    # the override follows the header, whose own .temp it must replace
    assert cold.index(".temp -20") > cold.index(".include h.sp")
    assert "vsupply vdda 0 dc {vdd}" in cold
    assert [line for line in cold if line not in plain] == [".temp -20"]

    high = char.restart_deck(env, 6, 92, 1, 8e-9, "w.txt", **char.DRIFT_POINTS["high"])[0]
    assert "vsupply vdda 0 dc {vdd+0.01}" in high.splitlines()
    assert high.count("vdd+0.01") == 1 and "vhi hi 0 dc {vdd}" in high.splitlines()
    assert ".temp" not in high
    low = char.restart_deck(env, 6, 92, 1, 8e-9, "w.txt", **char.DRIFT_POINTS["low"])[0]
    assert "vsupply vdda 0 dc {vdd-0.01}" in low.splitlines() and low.count("vdd-0.01") == 1


@pytest.mark.parametrize("drift, line", [("hot", ".temp 105"), ("low", "vsupply vdda 0 dc {vdd-0.01}")])
def test_curve_point_runs_its_drift_deck_under_its_own_name(tmp_path, monkeypatch, drift, line):
    decks = {}

    def run(folder, name, text):
        decks[name] = text
        raise char.BenchError("stop")

    monkeypatch.setattr(char.spice, "run", run)
    env = {"header": "h.sp", "netlist": "n.sp", "vdd": VDD, "corner": "tt", "dir": tmp_path}
    with pytest.raises(char.BenchError):
        char.curve_point(env, 7, 16, 160 * PS, drift)
    assert list(decks) == [f"char_curve16_{drift}"]
    assert line in decks[f"char_curve16_{drift}"].splitlines()


# drift figures

def drift_periods(cold=6.35, hot=6.2, high=6.28, low=6.24):
    return {name: 1 / (ghz * 1e9) for name, ghz in (("cold", cold), ("hot", hot), ("high", high), ("low", low))}


def test_drift_figures_known_answer():
    # 0.15 GHz lost over 125 C at 6.25 GHz, 40 MHz gained over 20 mV
    tempco, pushing = char.drift_figures(160 * PS, drift_periods())
    assert tempco == pytest.approx(-0.15 / 6.25 / 125 * 1e6, rel=1e-9)
    assert tempco == pytest.approx(-192.0, rel=1e-9)
    assert pushing == pytest.approx(2.0, rel=1e-9)


def test_drift_figures_follow_the_sign_of_each_change():
    tempco, pushing = char.drift_figures(160 * PS, drift_periods(cold=6.2, hot=6.35, high=6.24, low=6.28))
    assert tempco == pytest.approx(192.0, rel=1e-9)
    assert pushing == pytest.approx(-2.0, rel=1e-9)
    # a ring that runs faster at the middle gives a smaller coefficient in ppm
    assert char.drift_figures(1 / 6.4e9, drift_periods())[0] == pytest.approx(-0.15 / 6.4 / 125 * 1e6, rel=1e-9)


@pytest.mark.parametrize("name, value", [("cold", None), ("hot", math.nan), ("high", math.inf), ("low", 0.0),
                                         ("low", "slow"), ("middle", math.nan)])
def test_drift_figures_fail_on_a_missing_or_broken_period(name, value):
    periods = drift_periods()
    middle = 160 * PS
    if name == "middle":
        middle = value
    else:
        periods[name] = value
    with pytest.raises((char.BenchError, ValueError)):
        char.drift_figures(middle, periods)


def test_drift_figures_fail_without_a_point():
    periods = drift_periods()
    del periods["hot"]
    with pytest.raises(char.BenchError, match="no hot period"):
        char.drift_figures(160 * PS, periods)


# plate sag

def test_sag_figure_known_answer():
    # a second count 0.2 % short of the running period is 2004 ppm fast
    assert char.sag_figure({"second_period": 0.998 * 160 * PS, "running_period": 160 * PS}) == pytest.approx(
        2004.008, abs=1e-3)
    assert char.sag_figure({"second_period": 1.001 * 160 * PS, "running_period": 160 * PS}) == pytest.approx(
        -999.001, abs=1e-3)


@pytest.mark.parametrize("found", [None, {}, {"second_period": 160 * PS}, {"running_period": 160 * PS},
                                   {"second_period": None, "running_period": 160 * PS},
                                   {"second_period": 160 * PS, "running_period": math.nan},
                                   {"second_period": "160e-12", "running_period": 160 * PS},
                                   {"second_period": 0.0, "running_period": 160 * PS},
                                   {"second_period": 160 * PS, "running_period": -160 * PS}])
def test_sag_figure_fails_on_a_missing_or_garbled_period(found):
    with pytest.raises(char.BenchError):
        char.sag_figure(found)


# characterise on stubbed measurements

STUB_BAND, STUB_FINE = 11, 47
STUB_FAST = (100.0 + 7.3 * np.arange(32) + 0.011 * np.arange(32) ** 2) * PS
STUB_SLOW = STUB_FAST + (13.1 + 0.2 * np.arange(32)) * PS
STUB_STEPS = (0.0913 * PS, [0.0117 * PS, 0.0253 * PS, 0.0419 * PS], (159.93 * PS, 160.41 * PS))
STUB_RESTARTS = [
    {"start": 184.1 * PS, "first_tcr": 3936.2 * PS, "first_fb": 3964.7 * PS, "period": 160.31 * PS,
     "tcr_delay": 60.7 * PS, "div_delay": 87.3 * PS, "count_edges": 24},
    {"start": 104.9 * PS, "first_tcr": 3859.4 * PS, "first_fb": 3887.9 * PS, "period": 160.77 * PS,
     "tcr_delay": 59.1 * PS, "div_delay": 88.9 * PS, "count_edges": 23},
]
STUB_DETECTOR = (-0.27 * PS, 0.5 * PS, 49.3 * PS)
# the restarts run 0.54 ps slow of 160 ps at fine 47 with 0.0913 ps a unit, so the curve is
# centred on code 41.09
STUB_CURVE_CODES = [29, 35, 41, 47, 53]


# drift periods as factors on the middle point's own, each distinct
STUB_DRIFT = {"cold": 0.9871, "hot": 1.0213, "high": 0.9968, "low": 1.0041}
STUB_TEMP = 25.0
# the long standby's second count, 1.7 per mille short of the calibration's period
STUB_SAG = {"first_tcr": 3180.0 * PS, "first_fb": 3210.0 * PS, "first_period": 164.39 * PS,
            "second_period": 165.69 * PS, "running_period": 165.98 * PS, "error_ppm": 1750.3}


# where the logic's cold start settles in the model: another band than the preset's
STUB_CURVE_BAND = 12
STUB_CENTER = 41.3


def stub_curve_period(fine, drift=None, counts=char.CURVE_COUNTS):
    """A curve point, slower by 0.02 % for each whole count fewer, as the period creeps after run."""
    creep = 1.0 + 2e-4 * (char.CURVE_COUNTS - counts)
    return (150.0 + 0.0913 * fine + 0.0007 * fine ** 2) * PS * STUB_DRIFT.get(drift, 1.0) * creep


# the edges' noise, of which the retime's sets the detector noise over the stub ring's
STUB_RETIME = 0.8 * PS
STUB_RING_ONLY = 300.0 * math.sqrt(1e-22 * char.T_REF / 2)


def stub_measurements(monkeypatch, retime=STUB_RETIME):
    """Every measurement of characterise() replaced by distinct values; returns its calls."""
    calls = []

    def ring(env, band, fine, period):
        calls.append(("ring", band, fine, period))
        return dict(noise_values(0.0)["ring"], band=band, fine=fine, period=period)

    def edges(env, jobs, code):
        calls.append(("edges", code))
        return noise_values(retime)["edges"]

    def scan_bands(env, pool, jobs):
        calls.append(("scan_bands",))
        return STUB_FAST.copy(), STUB_SLOW.copy()

    def pick_code(fast, slow, target):
        assert np.array_equal(fast, STUB_FAST) and np.array_equal(slow, STUB_SLOW)
        assert target == char.TARGET_PERIOD
        return STUB_BAND, STUB_FINE

    def steps(env, band, fine, period):
        calls.append(("steps", band, fine, period))
        return STUB_STEPS

    def restart(env, band, fine, pol, period):
        calls.append(("restart", band, fine, pol, period))
        return dict(STUB_RESTARTS[pol])

    def detector(env):
        calls.append(("detector",))
        return STUB_DETECTOR

    def curve_point(env, band, fine, period, drift=None, counts=(char.CURVE_COUNTS,)):
        calls.append(("curve", band, fine, period, drift, tuple(counts)))
        return tuple(stub_curve_period(fine, drift, count) for count in counts)

    def logic_code(values, workdir):
        calls.append(("logic", values["preset_band"], values["preset_fine"], values["bbpd_offset_ps"],
                      values["detector_noise_ps"]))
        assert not any(key.startswith("curve_") for key in values)
        return STUB_CURVE_BAND, STUB_CENTER

    def plate_sag(env, band, fine):
        calls.append(("sag", band, fine))
        return dict(STUB_SAG)

    for name, stub in (("scan_bands", scan_bands), ("pick_code", pick_code), ("steps", steps),
                       ("restart", restart), ("detector", detector), ("curve_point", curve_point),
                       ("logic_code", logic_code), ("plate_sag", plate_sag)):
        monkeypatch.setattr(char, name, stub)
    monkeypatch.setattr(char.ring_noise, "ring_noise", ring)
    monkeypatch.setattr(char.edge_noise, "path_jitter", edges)
    return calls


def expected_values():
    """Each key of the characterisation from its own stubbed measurement, in ps."""
    values = {"corner": "tt", "vdd": VDD, "first_modulus": char.FIRST_MODULUS,
              "preset_band": STUB_BAND, "preset_fine": STUB_FINE}
    for band in range(32):
        values[f"dco_fast_ps.{band}"] = STUB_FAST[band] / PS
        values[f"dco_slow_ps.{band}"] = STUB_SLOW[band] / PS
    values["fine_step_ps"] = STUB_STEPS[0] / PS
    for bit in range(3):
        values[f"prop_step_ps.{bit}"] = STUB_STEPS[1][bit] / PS
    for pol in (0, 1):
        for name in ("start", "first_fb", "first_tcr"):
            values[f"{name}_ps.{pol}"] = STUB_RESTARTS[pol][name] / PS
    for name in ("period", "div_delay", "tcr_delay"):
        key = "first_period_ps" if name == "period" else f"{name}_ps"
        values[key] = (STUB_RESTARTS[0][name] + STUB_RESTARTS[1][name]) / 2 / PS
    values["bbpd_offset_ps"] = STUB_DETECTOR[0] / PS
    values["bbpd_tcq_ps"] = STUB_DETECTOR[2] / PS
    values["detector_noise_ps"] = math.sqrt(STUB_RETIME ** 2 + STUB_RING_ONLY ** 2) / PS
    values["pol_step_ps"] = (STUB_RESTARTS[1]["period"] - STUB_RESTARTS[0]["period"]) / PS
    values["curve_band"] = STUB_CURVE_BAND
    for index, code in enumerate(STUB_CURVE_CODES):
        values[f"curve_fine.{index}"] = code
        values[f"curve_ps.{index}"] = stub_curve_period(code) / PS
    values["temp_c"] = STUB_TEMP
    values["tempco_ppm_per_c"] = (1 / STUB_DRIFT["hot"] - 1 / STUB_DRIFT["cold"]) / 125 * 1e6
    middle = stub_curve_period(41, counts=char.DRIFT_COUNTS)
    values["pushing_mhz_per_mv"] = (1 / STUB_DRIFT["high"] - 1 / STUB_DRIFT["low"]) / middle / 0.02 * 1e-9
    values["sag_ppm"] = (165.98 / 165.69 - 1) * 1e6
    return values


def test_characterise_takes_each_key_from_its_own_measurement(tmp_path, monkeypatch):
    calls = stub_measurements(monkeypatch)
    values = char.characterise({"corner": "tt", "vdd": VDD, "temp": STUB_TEMP, "dir": tmp_path}, jobs=2, drift=True)
    expected = expected_values()
    assert set(expected) == set(char.KEYS)
    assert values["corner"] == "tt"
    for key in char.KEYS[1:]:
        assert values[key] == pytest.approx(expected[key], rel=1e-12, abs=0), key

    # the preset's period reaches the steps and both restarts
    period = STUB_FAST[STUB_BAND] + (STUB_SLOW[STUB_BAND] - STUB_FAST[STUB_BAND]) * STUB_FINE / 127
    # the ring and the edges at the preset, the ring at the restarts' period, and the
    # detector noise made of them known to the curve's search
    running = (STUB_RESTARTS[0]["period"] + STUB_RESTARTS[1]["period"]) / 2
    assert sorted(call for call in calls if call[0] not in ("restart", "curve")) == sorted(
        [("scan_bands",), ("detector",), ("steps", STUB_BAND, STUB_FINE, pytest.approx(period)),
         ("sag", STUB_BAND, STUB_FINE),
         ("edges", (STUB_BAND, STUB_FINE)), ("ring", STUB_BAND, STUB_FINE, pytest.approx(running)),
         ("logic", STUB_BAND, STUB_FINE, pytest.approx(STUB_DETECTOR[0] / PS),
          pytest.approx(expected["detector_noise_ps"], rel=1e-12))])
    assert [call[0] for call in calls].index("logic") > [call[0] for call in calls].index("ring")
    curve = sorted(call[:4] for call in calls if call[0] == "curve" and call[4] is None)
    assert [call[2] for call in curve] == STUB_CURVE_CODES
    assert all(call[1] == STUB_CURVE_BAND and call[3] == pytest.approx(running) for call in curve)

    # the drift points rerun the curve's middle code, one each
    drift = sorted((call[4], call[1], call[2]) for call in calls if call[0] == "curve" and call[4])
    assert drift == sorted((name, STUB_CURVE_BAND, 41) for name in STUB_DRIFT)
    assert all(call[3] == pytest.approx(running) for call in calls if call[0] == "curve")
    # the drift points and the middle's own reading of them run over DRIFT_COUNTS
    assert all(call[5] == (char.DRIFT_COUNTS,) for call in calls if call[0] == "curve" and call[4])
    plain = [call for call in calls if call[0] == "curve" and call[4] is None]
    assert all(call[5] == ((char.CURVE_COUNTS, char.DRIFT_COUNTS) if call[2] == 41 else (char.CURVE_COUNTS,))
               for call in plain)
    assert sorted(call[3] for call in calls if call[0] == "restart") == [0, 1]
    for call in calls:
        if call[0] == "restart":
            assert call[1:3] == (STUB_BAND, STUB_FINE) and call[4] == pytest.approx(period)
    assert values["settled_ps"] == pytest.approx(160.41)
    notes = "\n".join(values["notes"])
    assert "24 (pol 0), 23 (pol 1)" in notes and "within 0.50 ps" in notes
    assert "159.930 ps" in notes and "160.410 ps" in notes
    assert f"noise at the preset, band {STUB_BAND}, fine {STUB_FINE}" in notes
    assert f"{expected['detector_noise_ps']:.4f} ps" in notes
    assert f"-20 C {stub_curve_period(41, 'cold', char.DRIFT_COUNTS) / PS:.3f} ps" in notes
    assert "165.690 ps against 165.980 ps running" in notes and f"at {STUB_TEMP:g} C" in notes


def test_characterise_without_drift_runs_no_extra_point(tmp_path, monkeypatch):
    calls = stub_measurements(monkeypatch)
    values = char.characterise({"corner": "tt", "vdd": VDD, "dir": tmp_path}, jobs=2)
    assert not any(key in values for key in char.DRIFT_KEYS)
    assert not any(call[0] == "sag" for call in calls)
    curve = [call for call in calls if call[0] == "curve"]
    assert len(curve) == len(STUB_CURVE_CODES) and all(call[4] is None for call in curve)
    text = char.params_text(values, "x", drift=False)
    assert not any(key in text for key in char.DRIFT_KEYS)
    with pytest.raises(char.BenchError, match="temp_c"):
        char.params_text(values, "x")


def test_characterise_with_drift_needs_the_temperature(tmp_path, monkeypatch):
    calls = stub_measurements(monkeypatch)
    with pytest.raises(char.BenchError, match="temperature"):
        char.characterise({"corner": "tt", "vdd": VDD, "temp": None, "dir": tmp_path}, drift=True)
    assert not calls


def test_characterisation_file_and_printed_figures_keep_each_measurement(tmp_path, monkeypatch, capsys):
    for key in [key for key in os.environ if key.startswith("SIGNOFF_")]:
        monkeypatch.delenv(key)
    stub_measurements(monkeypatch)
    copy = tmp_path / "copy.txt"
    monkeypatch.setattr(sys, "argv", ["characterise.py", "--corner", "tt", "--dir", str(tmp_path / "run"),
                                      "--no-model", "--params", str(copy)])
    assert char.main() == 0
    expected = expected_values()

    # the file the model reads
    loaded = runs.load(copy)
    assert copy.read_text() == (tmp_path / "run" / "params.txt").read_text()
    for key in char.KEYS:
        if key == "corner":
            assert loaded[key] == "tt"
        else:
            assert loaded[key] == pytest.approx(expected[key], abs=1e-5), key

    # the bench's printed figures
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["char_fmax_ghz"]) == pytest.approx(1e3 / expected["dco_fast_ps.0"], abs=1e-4)
    assert float(printed["char_fmin_ghz"]) == pytest.approx(1e3 / expected["dco_slow_ps.31"], abs=1e-4)
    assert float(printed["char_preset_settled_ps"]) == pytest.approx(160.41, abs=1e-4)
    for key in char.KEYS[2 + 64:]:
        assert float(printed[f"char_{key.replace('.', '_')}"]) == pytest.approx(expected[key], rel=1e-4), key
    assert float(printed["char_temp_c"]) == 25.0
    for key in ("tempco_ppm_per_c", "pushing_mhz_per_mv", "sag_ppm"):
        assert float(printed[key]) == pytest.approx(expected[key], rel=1e-4)
        assert printed[key] == printed[f"char_{key}"]
    assert float(printed["sag_ppm"]) == pytest.approx(1750.3, abs=0.1)


@pytest.mark.parametrize("first, second", [(0.8 * PS, 1.6 * PS), (1.6 * PS, 0.8 * PS)])
def test_characterisation_file_holds_the_budgets_detector_noise(tmp_path, monkeypatch, first, second):
    for retime in (first, second):
        calls = stub_measurements(monkeypatch, retime)
        values = char.characterise({"corner": "tt", "vdd": VDD, "dir": tmp_path}, jobs=2)
        path = tmp_path / "params.txt"
        path.write_text(char.params_text(values, "x", drift=False))
        sigma_ps = math.sqrt(retime ** 2 + STUB_RING_ONLY ** 2) / PS
        assert runs.load(path, drift=False)["detector_noise_ps"] == pytest.approx(sigma_ps, abs=1e-5)
        assert next(call for call in calls if call[0] == "logic")[4] == pytest.approx(sigma_ps, rel=1e-12)


def test_characterisation_without_the_detector_noise_fails():
    values = expected_values()
    del values["detector_noise_ps"]
    with pytest.raises(char.BenchError, match="detector_noise_ps"):
        char.params_text(values, "x")


# fine curve

def test_curve_codes_centre_and_clip():
    assert char.curve_codes(15.6) == [4, 10, 16, 22, 28]
    assert char.curve_codes(3.0) == [0, 6, 12, 18, 24]
    assert char.curve_codes(126.0) == [103, 109, 115, 121, 127]
    with pytest.raises(char.BenchError):
        char.curve_codes(math.nan)


def test_whole_count_period_known_answer():
    # 160 ps with a repeating +/-0.1 ps pattern of three edges, which two whole counts of 24 cancel
    run = 2e-9
    periods = np.tile([160.1e-12, 159.9e-12, 160.0e-12], 40)
    tap = run + 0.3e-9 + np.concatenate([[0.0], np.cumsum(periods)])
    assert char.whole_count_period(tap, run, 24, 2) == pytest.approx(160e-12, abs=1e-17)
    slow = run + 0.3e-9 + np.arange(120) * 161e-12
    assert char.whole_count_period(slow, run, 25, 2) == pytest.approx(161e-12)


def test_whole_count_period_needs_whole_counts_after_the_first_ns():
    run = 2e-9
    # 54 edges, of which the first four fall within 1 ns of run, leave 50 for 51 that are needed
    tap = run + 0.5e-9 + np.arange(54) * 160e-12
    with pytest.raises(measure.WaveError):
        char.whole_count_period(tap, run, 25, 2)
    with pytest.raises(measure.WaveError):
        char.whole_count_period([], run, 25, 2)


def test_logic_code_is_where_the_model_cold_start_settles(tmp_path):
    # tests/cases at tt without its curve: the search at N = 25 keeps band 6, whose code 98
    # holds the target (band 7 holds it at code 22)
    params = runs.load(CASES / "params_tt.txt")
    values = {key: value for key, value in params.items() if not key.startswith("curve_")}
    band, code = char.logic_code(values, tmp_path)
    assert band == 6 and 95.0 < code < 102.0


def test_logic_code_refuses_a_file_the_model_cannot_read(tmp_path):
    params = runs.load(CASES / "params_tt.txt")
    values = {key: value for key, value in params.items() if not key.startswith("curve_") and key != "vdd"}
    with pytest.raises((char.BenchError, KeyError)):
        char.logic_code(values, tmp_path)


@pytest.mark.parametrize("temp, skipped", [(105.0, "hot"), (-20.0, "cold")])
def test_drift_point_at_the_corners_own_temperature_is_the_curve_middle(tmp_path, monkeypatch, temp, skipped):
    calls = stub_measurements(monkeypatch)
    values = char.characterise({"corner": "tt", "vdd": VDD, "temp": temp, "dir": tmp_path}, jobs=2, drift=True)
    drift = sorted(call[4] for call in calls if call[0] == "curve" and call[4])
    assert drift == sorted(name for name in STUB_DRIFT if name != skipped)
    periods = {name: stub_curve_period(41, name, char.DRIFT_COUNTS) for name in STUB_DRIFT}
    periods[skipped] = stub_curve_period(41, counts=char.DRIFT_COUNTS)
    tempco, _ = char.drift_figures(stub_curve_period(41, counts=char.DRIFT_COUNTS), periods)
    assert values["tempco_ppm_per_c"] == pytest.approx(tempco, rel=1e-12)


# random-jitter budget lines

def budget_found(total=1.2e-12):
    rms = {name: 0.1e-12 for name in ("ring_white", "ring_flicker", "reference", "divider", "retime", "detector")}
    rms["total"] = total
    return {"rms": rms, "sigma": 0.9e-12, "l_1mhz": -90.5, "notes": []}


def test_budget_lines_in_ps():
    lines = dict(char.budget_lines(budget_found()))
    assert lines["rj_ps"] == pytest.approx(1.2)
    assert lines["detector_noise_ps"] == pytest.approx(0.9)
    assert lines["ring_pn_1mhz_dbc"] == pytest.approx(-90.5)
    assert lines["rj_retime_ps"] == pytest.approx(0.1)


@pytest.mark.parametrize("total", [float("nan"), float("inf")])
def test_budget_lines_refuse_unknown_figures(total):
    with pytest.raises(char.BenchError):
        char.budget_lines(budget_found(total))


def test_budget_lines_refuse_a_missing_source():
    found = budget_found()
    del found["rms"]["detector"]
    with pytest.raises(KeyError):
        char.budget_lines(found)


def noise_values(retime):
    grid = np.arange(8) / 8
    isf = {"r0": (grid, np.full(8, 300.0))}
    return {"ring": {"isf": isf, "noise": {"r0": (np.full(8, 1e-22), np.zeros(8), [])}},
            "edges": {"reference": 0.0, "divider": 0.0, "retime": retime, "detector": 0.0}}


def test_the_model_noise_follows_the_budget():
    ring_only = math.sqrt(300.0 ** 2 * 1e-22 * char.T_REF / 2)
    assert char.budget_sources(noise_values(0.0))[2] == pytest.approx(ring_only)
    assert char.budget_sources(noise_values(1e-12))[2] == pytest.approx(math.sqrt(1e-24 + ring_only ** 2))
    with pytest.raises(KeyError):
        char.budget_sources({"ring": noise_values(0.0)["ring"], "edges": {"reference": 0.0}})
