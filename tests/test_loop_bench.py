"""Figure assembly, wake timing and reference of the loop bench."""

import re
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


def test_total_power():
    assert loop.total_power(7.25, 0.5) == pytest.approx(7.75)
    assert loop.total_power(0.5, 7.25) == pytest.approx(7.75)


@pytest.mark.parametrize("analog, logic", [(7.0, 0.0), (7.0, -0.4), (float("nan"), 0.4), (7.0, None), ("7", 0.4)])
def test_total_power_refuses_missing_parts(analog, logic):
    with pytest.raises(measure.WaveError):
        loop.total_power(analog, logic)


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
    assert loop.wake_fall() == 43


@pytest.mark.parametrize("name", ["loop_wrapper_no_wake_fall.sv", "loop_wrapper_missing.sv"])
def test_wake_fall_missing_fails(name):
    with pytest.raises(loop.BenchError):
        loop.wake_fall(CASES / name)


def test_wake_edge():
    # first falling edge after the release at 2.5 ns, falls 2 to 7 on the 250 ps preamble up
    # to 4 ns, a rise at 4.125 ns, the 8th fall at 6.125 ns and R0 at 8.125 ns
    assert loop.PREAMBLE_PERIOD == pytest.approx(0.25e-9)
    assert loop.wake_edge(8) == pytest.approx(8.125e-9)
    assert loop.wake_edge(2) == pytest.approx(6.625e-9)
    with pytest.raises(loop.BenchError):
        loop.wake_edge(1)


def test_nominal_edges_count_the_falls_to_the_wake():
    r0 = loop.wake_edge(8)
    edges = np.array(loop.nominal_edges(r0, r0 + 3 * loop.T_REF))
    rises, falls = edges[0::2], edges[1::2]
    after_release = falls[falls > loop.RESET_RISE]
    assert after_release[7] == pytest.approx(r0 - loop.T_REF / 2)
    assert np.any(np.isclose(rises, r0)) and np.any(np.isclose(rises, r0 - loop.T_REF))
    assert np.all(np.diff(edges) > 0)
    # the reference's own period from one cycle before R0
    assert np.allclose(np.diff(rises[rises >= r0 - loop.T_REF - 1e-15]), loop.T_REF)
    assert np.allclose(np.diff(falls[(falls > loop.first_fall()) & (falls < r0 - loop.T_REF)]), loop.PREAMBLE_PERIOD)


def test_reference_offset_and_step():
    r0 = loop.wake_edge(8)
    shifts = loop.reference_shifts(r0, 10)
    points = loop.reference_points(0.7, r0, r0 + 15 * loop.T_REF, shifts)
    rises = np.array([t for (t, v), (_, w) in zip(points[1::2], points[2::2]) if v == 0.0 and w == 0.7])
    rises = rises[rises > r0 - loop.T_REF / 2]
    nominal = r0 + loop.T_REF * np.round((rises - r0) / loop.T_REF)
    shift = (rises - nominal) * 1e12
    cycle = np.round((nominal - r0) / loop.T_REF)
    assert np.allclose(shift[cycle <= 0], 0.0)
    assert np.allclose(shift[(cycle >= 1) & (cycle < 10)], 20.0)
    assert np.allclose(shift[cycle >= 10], 40.0)
    later = loop.reference_points(0.7, r0, r0 + 15 * loop.T_REF, loop.reference_shifts(r0, 10, offset_ps=-3.5))
    moved = np.array([t for (t, v), (_, w) in zip(later[1::2], later[2::2]) if v == 0.0 and w == 0.7])
    moved = moved[moved > r0 + loop.T_REF / 2]
    assert (moved[0] - (r0 + loop.T_REF)) * 1e12 == pytest.approx(-3.5)


def test_settled_cycle():
    assert loop.settled_cycle([-30, -10, -5, 3, 8, 2, -1]) == 6
    assert loop.settled_cycle([1, 2, 3]) == 1
    assert loop.settled_cycle([1, 2, 30]) == 4


def test_logic_inputs_order():
    bits = loop.logic_inputs(scale=0x81, wake_m=0b1000, pol=1, fraction=0b0011, fine=0b1000001, band=0b10001)
    assert len(bits) == 38
    assert bits[:8] == ["hi"] + ["lo"] * 6 + ["hi"]
    assert bits[8:12] == ["hi", "lo", "lo", "lo"]
    assert bits[12] == "hi"
    assert bits[13:17] == ["lo", "lo", "hi", "hi"]
    assert bits[17:24] == ["hi"] + ["lo"] * 5 + ["hi"]
    assert bits[24:29] == ["hi", "lo", "lo", "lo", "hi"]
    assert bits[29:34] == ["hi", "hi", "lo", "lo", "hi"]
    assert bits[34:] == ["d_tcr", "d_early", "d_rst_n", "d_ref_clk"]
    with pytest.raises(loop.BenchError):
        loop.logic_inputs(scale=256, wake_m=0, pol=0, fraction=0, fine=0, band=0)
    with pytest.raises(loop.BenchError):
        loop.logic_inputs(scale=0, wake_m=0, pol=0, fraction=16, fine=0, band=0)


def test_wrapper_input_width_matches_the_bench():
    text = loop.WRAPPER.read_text()
    widths = [int(high) - int(low) + 1 for high, low in
              re.findall(r"input\s+logic\s+\[(\d+):(\d+)\]\s+din_", text)]
    assert sum(widths) == len(loop.logic_inputs(0, 0, 0, 0, 0, 0))


# count and correction sign

def test_count_misses_known_answer():
    clock = np.arange(0, 101) * 1.0
    assert loop.count_misses([0.5, 25.5, 50.5, 75.5], clock, 25) == 0
    assert loop.count_misses([0.5, 25.5, 49.5, 75.5], clock, 25) == 2
    assert loop.count_misses([0.5, 25.5, 50.5, 75.5], clock, 24) == 3


def test_count_misses_fails_without_edges_or_cover():
    clock = np.arange(0, 101) * 1.0
    with pytest.raises(measure.WaveError):
        loop.count_misses([10.5], clock, 25)
    with pytest.raises(measure.WaveError):
        loop.count_misses([0.5, 25.5, 150.5], clock, 25)
    with pytest.raises(measure.WaveError):
        loop.count_misses([0.5, 25.5], [], 25)


def test_wrong_corrections_known_answer():
    errors = [-10.0, -3.0, -1.0, 1.0, 3.0, 10.0]
    assert loop.wrong_corrections(errors, [4, 4, 0, 4, 0, 0]) == 0
    assert loop.wrong_corrections(errors, [0, 4, 0, 4, 0, 4]) == 2
    # the opposite rule, load on when late, is every cycle of 2 ps or more wrong
    assert loop.wrong_corrections(errors, [0, 0, 4, 0, 4, 4]) == 4


@pytest.mark.parametrize("errors, codes", [([1.0, 2.0], [0.0]), ([], []), ([float("nan")], [0.0]),
                                           ([1.0], [float("nan")])])
def test_wrong_corrections_garbled_input_fails(errors, codes):
    with pytest.raises(measure.WaveError):
        loop.wrong_corrections(errors, codes)


def test_lock_verdict_needs_every_part():
    assert loop.lock_verdict(True, 0, 0) == 1
    assert loop.lock_verdict(True, 0, 0, model_locked=True) == 1
    assert loop.lock_verdict(True, 0, 0, model_locked=False) == 0
    assert loop.lock_verdict(False, 0, 0) == 0
    assert loop.lock_verdict(True, 1, 0) == 0
    assert loop.lock_verdict(True, 0, 1) == 0
    with pytest.raises(measure.WaveError):
        loop.lock_verdict(True, -1, 0)


def test_settings_short_unless_full_is_asked_for(monkeypatch):
    for name in ("LOOP_FORM", "LOOP_STEP_CYCLE", "LOOP_CYCLES"):
        monkeypatch.delenv(name, raising=False)
    assert loop.settings()[:4] == ("short", loop.SHORT_STEP_CYCLE, loop.SHORT_CYCLES, loop.SHORT_LOCK_CYCLES)
    monkeypatch.setenv("LOOP_FORM", "full")
    assert loop.settings()[:4] == ("full", loop.STEP_CYCLE, loop.CYCLES, loop.LOCK_CYCLES)
    monkeypatch.setenv("LOOP_FORM", "half")
    with pytest.raises(loop.BenchError):
        loop.settings()


def test_short_form_has_ten_cycles_in_lock_after_the_wake_boost_and_a_response():
    assert loop.SHORT_LOCK_CYCLES == 10
    assert loop.SHORT_STEP_CYCLE - 1 - loop.SHORT_LOCK_CYCLES == 5
    assert loop.SHORT_CYCLES - loop.SHORT_STEP_CYCLE >= 15


def test_short_lock_window():
    errors = np.concatenate([1.0 * (-1.0) ** np.arange(10), -20.0 * np.exp(-np.arange(20) / 6.0)])
    figures = loop.loop_figures(errors, errors, 11, clock_edges(), PERIOD, 1e-3, lock_cycles=10)
    assert figures["locked"] == 1 and figures["lock_error_max_ps"] == pytest.approx(1.0)
    with pytest.raises(measure.WaveError):
        loop.loop_figures(errors, errors, 11, clock_edges(), PERIOD, 1e-3, lock_cycles=20)


# the code on target in the wake run

def rises(period_ps, count=20, start=1e-9):
    return start + np.arange(count) * period_ps * 1e-12


def test_lock_code_known_answers():
    steps = [0.02, 0.05, 0.1]
    # 160.2 ps at code 20 with 0.2 ps a unit: one unit too slow
    assert loop.lock_code(rises(160.2), 0, 1, [20] * 5, [0] * 5, steps, 0.2) == pytest.approx(19.0)
    # fast by half a unit with prop 2 (0.05 ps, a quarter unit) on
    assert loop.lock_code(rises(159.9), 0, 1, [20] * 5, [2] * 5, steps, 0.2) == pytest.approx(20.75)
    # prop 5 is bits 0 and 2
    assert loop.lock_code(rises(160.0), 0, 1, [7] * 5, [5] * 5, steps, 0.2) == pytest.approx(7.6)


def test_lock_code_window_and_garbled_input():
    steps = [0.02, 0.05, 0.1]
    edges = rises(160.2, count=40)
    assert loop.lock_code(edges, edges[10], edges[30], [20] * 5, [0] * 5, steps, 0.2) == pytest.approx(19.0)
    with pytest.raises(loop.BenchError):
        loop.lock_code(edges, edges[10], edges[13], [20] * 5, [0] * 5, steps, 0.2)
    with pytest.raises(loop.BenchError):
        loop.lock_code(edges, 0, 1, [20, 21, 20], [0] * 3, steps, 0.2)
    with pytest.raises(loop.BenchError):
        loop.lock_code(edges, 0, 1, [20] * 3, [0, 2, 0], steps, 0.2)
    with pytest.raises(loop.BenchError):
        loop.lock_code(edges, 0, 1, [20] * 3, [0] * 3, steps[:2], 0.2)
    with pytest.raises(loop.BenchError):
        loop.lock_code(edges, 0, 1, [], [0] * 3, steps, 0.2)


def test_window_held_by_form():
    # ten cycles within 2.7 ps that wander up by 0.37 ps a cycle, as at ss
    wander = {"locked": 0, "lock_error_max_ps": 2.72, "lock_drift_ps": 0.37}
    assert loop.window_held(wander, "short") is True
    assert loop.window_held(wander, "full") is False
    outside = {"locked": 0, "lock_error_max_ps": 7.6, "lock_drift_ps": 0.0}
    assert loop.window_held(outside, "short") is False
    assert loop.window_held({"locked": 1, "lock_error_max_ps": 3.0, "lock_drift_ps": 0.05}, "full") is True
    with pytest.raises(loop.BenchError):
        loop.window_held(wander, "half")


def test_prop_load_sums_the_bits():
    steps = [0.02, 0.05, 0.1]
    assert loop.prop_load(0, steps, 0.2) == 0
    assert loop.prop_load(2, steps, 0.2) == pytest.approx(0.25)
    assert loop.prop_load(5, steps, 0.2) == pytest.approx(0.6)
    assert loop.prop_load(7, steps, 0.2) == pytest.approx(0.85)


# Step response from the transistors' state

def responses():
    table = np.genfromtxt(CASES / "step_responses.csv", delimiter=",", names=True)
    return {name: table[name] for name in table.dtype.names}


def test_step_difference_known_answers():
    table = responses()
    assert loop.step_difference(table["transistors_ps"], table["model_equal_ps"], 4) == (0.0, 4)
    # 3 ps off at cycle 6 is 15 % of the step; the 8 ps before the step does not count
    pct, cycle = loop.step_difference(table["transistors_ps"], table["model_late_ps"], 4)
    assert (pct, cycle) == (pytest.approx(15.0), 6)
    assert loop.step_difference(table["transistors_ps"], table["model_early_ps"], 4) == (pytest.approx(10.0), 4)


def test_step_difference_picks_the_worst_in_both_orders():
    table = responses()
    # 1 ps at cycle 4 and 2 ps at cycle 8, then the same with the two responses swapped
    assert loop.step_difference(table["transistors_ps"], table["model_both_ps"], 4) == (pytest.approx(10.0), 8)
    assert loop.step_difference(table["model_both_ps"], table["transistors_ps"], 4) == (pytest.approx(10.0), 8)


@pytest.mark.parametrize("change", [
    lambda t, m, s: (t[:-1], m, s),
    lambda t, m, s: (t, np.where(np.arange(len(m)) == 5, np.nan, m), s),
    lambda t, m, s: (t, m, 0),
    lambda t, m, s: (t, m, len(t) + 1),
    lambda t, m, s: ([], [], s),
])
def test_step_difference_refuses_missing_or_garbled_input(change):
    table = responses()
    transistors, model, step = change(table["transistors_ps"], table["model_late_ps"], 4)
    with pytest.raises(measure.WaveError):
        loop.step_difference(transistors, model, step)


def test_filter_states_read_each_field():
    wave = measure.read_wrdata(CASES / "loop_state.txt", [f"f_{name}" for name, _ in loop.FILTER_FIELDS])
    first, second = loop.filter_states(wave["time"], wave, [0.5e-9, 2.0e-9])
    assert first["integral"] == 22704 and first["dither"] == 176 and first["window_sum"] == 0
    assert second["integral"] == 22720 and second["boost_count"] == 33 and second["window_gap"] == 18
    assert (second["wake_stage"], second["wake_count"], second["wake_round"], second["wake_run"], second["slew_up"]) \
        == (2, 9, 1, 3, 2)
    assert second["wake_sum"] == 512345 and second["wake_last"] == 25510 and first["wake_sum"] == 0
    # seven bits of 125 read as -3
    assert second["window_sum"] == -3


@pytest.mark.parametrize("moment, drop", [(1.008e-9, None), (3.5e-9, None), (0.5e-9, "f_dither")])
def test_filter_states_refuse_an_edge_a_gap_or_a_missing_field(moment, drop):
    wave = measure.read_wrdata(CASES / "loop_state.txt", [f"f_{name}" for name, _ in loop.FILTER_FIELDS])
    if drop:
        del wave[drop]
    with pytest.raises(measure.WaveError):
        loop.filter_states(wave["time"], wave, [moment])


def test_loop_deck_drives_and_decodes_every_state_line():
    env = {"vdd": 0.7, "corner": "tt", "header": "h.sp", "netlist": "n.sp"}
    presets = {"m": 0, "pol": 1, "fraction": 3, "fine": 98, "band": 6}
    deck = loop.loop_deck(env, presets, 48, loop.wake_edge(8), 30e-9, [], "loop.txt")
    assert len(loop.STATE) == sum(width for _, width in loop.FILTER_FIELDS) == 125
    for name in loop.STATE:
        assert f"adrive_{name} [d_{name}] [{name}] code_driver" in deck
    assert "wrdata loop_state.txt " + " ".join(f"f_{name}" for name, _ in loop.FILTER_FIELDS) in deck
    assert "let f_window_sum = (1 * v(st_window_sum0) + 2 * v(st_window_sum1)" in deck


def test_wrapper_output_width_matches_the_bench():
    text = loop.WRAPPER.read_text()
    widths = [int(high) - int(low) + 1 for high, low in
              re.findall(r"output\s+logic\s+\[(\d+):(\d+)\]\s+dout_", text)]
    assert sum(widths) == len(loop.OUTPUTS)


def test_record_reads_back():
    settings, errors, codes, states = loop.read_record(CASES / "loop_record")
    assert settings["band"] == 6 and settings["scale"] == 48 and settings["step_cycle"] == 5
    assert settings["reference_offset_ps"] == pytest.approx(-12.5)
    assert errors[4] == pytest.approx(-18.4)
    assert codes[2] == (98.0, 5.0)
    assert states[5]["window_sum"] == -2
    loaded = loop.loaded_state(states, codes, 3)
    assert (loaded["integral"], loaded["fine"], loaded["prop"], loaded["boost"]) == (25278, 98, 5, 1)


@pytest.mark.parametrize("damage", [
    lambda folder: (folder / "presets.txt").unlink(),
    lambda folder: (folder / "transistors.csv").write_text(
        (folder / "transistors.csv").read_text().replace("\n3,", "\n4,", 1)),
    lambda folder: (folder / "presets.txt").write_text("band 6\n"),
    lambda folder: (folder / "transistors.csv").write_text(
        (folder / "transistors.csv").read_text().replace("25278", "x", 1)),
])
def test_record_refuses_missing_or_garbled_files(tmp_path, damage):
    import shutil
    folder = tmp_path / "record"
    shutil.copytree(CASES / "loop_record", folder)
    damage(folder)
    with pytest.raises(loop.BenchError):
        loop.read_record(folder)


def test_loaded_state_refuses_a_code_between_units():
    _, _, codes, states = loop.read_record(CASES / "loop_record")
    codes[2] = (98.4, 5.0)
    with pytest.raises(loop.BenchError):
        loop.loaded_state(states, codes, 3)
    with pytest.raises(loop.BenchError):
        loop.loaded_state(states, codes, 7)


def test_model_code_error_in_units():
    # the example's curve runs band 6 at 160.0294 ps at fine 35 with pol 1, and pol 0 runs pol_step_ps faster
    params = dict(loop.runs.load(CASES / "model_params_example.txt"), fine_step_ps=0.1)
    assert loop.model_code_error(params, {"band": 6, "pol": 1}, 35) == pytest.approx(0.294, abs=0.001)
    assert loop.model_code_error(dict(params, pol_step_ps=0.2), {"band": 6, "pol": 0}, 35) == \
        pytest.approx(0.294 - 2.0, abs=0.001)


def wake_states(stages, rounds, integrals):
    return [{"wake_stage": stage, "wake_round": round_, "integral": integral, "wake_count": 1}
            for stage, round_, integral in zip(stages, rounds, integrals)]


def test_count_corrections_find_both_counts():
    states = wake_states([1, 2, 2, 2, 2, 3, 3], [0, 0, 0, 1, 1, 1, 1],
                         [25600, 25600, 25600, 25088, 25088, 24832, 24845])
    assert loop.count_corrections(states) == [(4, 100.0, 98.0), (6, 98.0, 97.0)]


def test_count_corrections_keep_a_later_wake_apart():
    # a second wake's coarse count starts from round 0 again
    states = wake_states([2, 3, 0, 1, 2, 2], [1, 1, 1, 0, 0, 1], [25600, 24576, 24576, 24576, 24576, 25856])
    assert loop.count_corrections(states) == [(2, 100.0, 96.0), (6, 96.0, 101.0)]


def test_offset_wake_rows_name_the_stage():
    states = wake_states([1, 2, 3], [0, 0, 1], [25600, 25600, 25344])
    rows = loop.offset_wake_rows([-12.5, 3.0, 0.5], states)
    assert rows[0] == (1, -12.5, 100.0, "slew", 1, 0) and rows[2][2:4] == (99.0, "tail")


@pytest.mark.parametrize("errors, stage", [([1.0, 2.0], 1), ([1.0], 5)])
def test_offset_wake_rows_refuse_a_short_or_garbled_record(errors, stage):
    with pytest.raises(loop.BenchError):
        loop.offset_wake_rows(errors, wake_states([stage], [0], [25600]))


# Printed figures

def short_run(errors, offset_ps=2.0):
    presets = {"band": 7, "fine": 40, "fraction": 3, "m": 2, "pol": 1}
    return {"form": "short", "presets": presets, "scale": 100, "offset_ps": offset_ps, "errors": errors,
            "step_cycle": loop.SHORT_STEP_CYCLE, "wake": {"first_ps": offset_ps, "target": 40.25,
                                                         "model_at_target": -0.5},
            "settle_largest_ps": 2.5}


def locked_figures(power_mw=1.2):
    return {"locked": 1, "lock_error_max_ps": 3.0, "lock_drift_ps": 0.01, "model_error_pct": 5.0,
            "model_error_cycle": 18, "power_analog_mw": power_mw, "dj_pp_ps": 0.5}


def test_bench_figures_sum_the_power_and_keep_the_sign():
    errors = [-3.0] + [1.0] * (loop.SHORT_CYCLES - 1)
    lines = loop.bench_figures(short_run(errors), locked_figures(1.2), (True, 0, 0, True), logic_mw=0.85)
    printed = dict(lines)
    assert printed["first_error_ps"] == pytest.approx(-3.0)
    assert printed["wake_first_error_ps"] == pytest.approx(2.0)
    assert printed["power_analog_mw"] == pytest.approx(1.2)
    assert printed["power_logic_mw"] == pytest.approx(0.85)
    assert printed["power_mw"] == pytest.approx(2.05)
    assert printed["locked"] == 1
    assert len(printed) == len(lines)


def test_bench_figures_without_the_logic_print_no_sum():
    lines = dict(loop.bench_figures(short_run([1.0] * loop.SHORT_CYCLES), locked_figures(), (True, 0, 0, True)))
    assert "power_mw" not in lines and "power_logic_mw" not in lines
    assert lines["power_analog_mw"] == pytest.approx(1.2)


@pytest.mark.parametrize("verdict", [(False, 0, 0, True), (True, 1, 0, True), (True, 0, 2, True), (True, 0, 0, False)])
def test_bench_figures_lock_needs_every_part(verdict):
    lines = dict(loop.bench_figures(short_run([1.0] * loop.SHORT_CYCLES), locked_figures(), verdict, 0.85))
    assert lines["locked"] == 0


@pytest.mark.parametrize("logic", [0.0, None, float("nan"), -0.85])
def test_bench_figures_refuse_a_missing_logic_power(logic):
    run = short_run([1.0] * loop.SHORT_CYCLES)
    if logic is None:
        with pytest.raises(measure.WaveError):
            loop.total_power(1.2, logic)
        return
    with pytest.raises(measure.WaveError):
        loop.bench_figures(run, locked_figures(), (True, 0, 0, True), logic)


# main() on a stubbed transistor run

T = loop.T_REF
CLOCK = T / loop.N_DIV


def square(rises, stop, vdd, ramp=1e-12):
    """A clock with 1 ps edges rising at rises, half a clock period high."""
    time, value = [0.0], [0.0]
    for rise in rises:
        for moment, level in ((rise - ramp / 2, 0.0), (rise + ramp / 2, vdd), (rise + CLOCK / 2 - ramp / 2, vdd),
                              (rise + CLOCK / 2 + ramp / 2, 0.0)):
            time.append(moment)
            value.append(level)
    time.append(stop)
    value.append(0.0)
    return np.array(time), np.array(value)


def stub_run(vdd, r0, cycles, error_ps, current=-1.6e-3):
    """A transistor run in lock: fb error_ps after each reference rise, clk_out exactly N to a period."""
    edges = r0 + T * np.arange(1, cycles + 1)
    feedback = r0 + T * np.arange(0, cycles + 2) + error_ps * 1e-12
    rises = feedback[0] - 80e-12 + CLOCK * np.arange(0, (cycles + 2) * loop.N_DIV)
    length = r0 + (cycles + 2) * T
    time, clock = square(rises, length, vdd)
    flat = np.ones_like(time)
    wave = {"time": time, "v(clk_out)": clock, "i(vsupply)": current * flat, "finecode": 40.0 * flat,
            "propcode": 0.0 * flat, "v(lock_flag)": 0.0 * flat, "v(ref_clk)": 0.0 * flat, "v(fb)": 0.0 * flat,
            "v(run)": 0.0 * flat}
    states = [{name: 0 for name, _ in loop.FILTER_FIELDS} for _ in range(cycles)]
    return wave, r0, edges, feedback, 1.0, 1.0, length, states


def run_main(monkeypatch, tmp_path, capsys, corner):
    import characterise
    import runs

    built = tmp_path / "built"
    built.write_text("")
    monkeypatch.setattr(loop, "COSIM", built)
    monkeypatch.setattr(runs, "MODEL", built)
    monkeypatch.setattr(characterise, "characterise", lambda env, jobs: {})
    monkeypatch.setattr(characterise, "params_text",
                        lambda values, origin, drift: (CASES / "params_tt.txt").read_text())
    presets = {"band": 7, "fine": 40, "fraction": 0, "m": 2, "pol": 1, "scale": 100, "residual_ps": 1.0}
    monkeypatch.setattr(loop, "find_presets", lambda params, folder: dict(presets))
    settle = [0.5] * loop.SETTLE_CYCLES + [0.5] * (loop.SHORT_CYCLES - loop.SHORT_STEP_CYCLE + 1)
    monkeypatch.setattr(runs, "step_response", lambda *args, **kwargs: list(settle))
    errors = {"loop_wake": 2.0, "loop": 3.0}

    def transistor_run(env, folder, name, presets, scale, r0, cycles, shifts):
        return stub_run(env["vdd"], r0, cycles, errors[name])

    monkeypatch.setattr(loop, "transistor_run", transistor_run)
    step = loop.SHORT_STEP_CYCLE
    model = [3.0] * (step - 1) + [4.0] * (loop.SHORT_CYCLES - step + 1)
    monkeypatch.setattr(loop, "state_model", lambda *args: list(model))
    asked = []

    def pre_route_power(root, folder):
        asked.append(folder)
        return 0.85, {"registers": 0.036, "inputs": 0.019}

    monkeypatch.setattr(loop.flow, "pre_route_power", pre_route_power)
    monkeypatch.delenv("LOOP_FORM", raising=False)
    monkeypatch.setattr(sys, "argv", ["loop.py", "--corner", corner, "--dir", str(tmp_path / "run"),
                                      "--records", str(tmp_path / "records")])
    assert loop.main() is None
    printed = dict(re.findall(r"^(\w+) = (\S+)$", capsys.readouterr().out, re.MULTILINE))
    return printed, asked


def test_main_on_a_stubbed_run(monkeypatch, tmp_path, capsys):
    printed, asked = run_main(monkeypatch, tmp_path, capsys, "tt")
    assert printed["locked"] == "1"
    assert printed["first_error_ps"] == "3.00"
    assert printed["wake_first_error_ps"] == "2.00"
    assert printed["reference_offset_ps"] == "2.00"
    assert printed["count_misses"] == "0"
    assert printed["wrong_corrections"] == "0"
    assert float(printed["power_analog_mw"]) == pytest.approx(0.70 * 1.6, abs=1e-4)
    assert printed["power_logic_mw"] == "0.8500"
    assert float(printed["power_mw"]) == pytest.approx(0.70 * 1.6 + 0.85, abs=1e-4)
    assert float(printed["model_error_pct"]) == pytest.approx(5.0)
    assert float(printed["lock_code_units"]) == pytest.approx(40.0, abs=1e-3)
    assert len(asked) == 1


def test_main_away_from_typical_leaves_out_the_logic(monkeypatch, tmp_path, capsys):
    printed, asked = run_main(monkeypatch, tmp_path, capsys, "ss")
    assert asked == []
    assert "power_mw" not in printed and "power_logic_mw" not in printed
    assert float(printed["power_analog_mw"]) == pytest.approx(0.665 * 1.6, abs=1e-4)
    assert printed["locked"] == "1"
