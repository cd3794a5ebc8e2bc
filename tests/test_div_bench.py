import os
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import div  # noqa: E402
import measure  # noqa: E402
import spice  # noqa: E402

VDD = 0.7
PERIOD = 1 / div.FIN_HZ


def square(period, stop, delay=0.0, duty=0.5, step=1e-12):
    time = np.arange(0, stop, step)
    phase = ((time - delay) / period) % 1.0
    return time, np.where((phase < duty) & (time >= delay), VDD, 0.0)


def pulses(time, starts, width):
    value = np.zeros_like(time)
    for start in starts:
        value[(time >= start) & (time < start + width)] = VDD
    return value


# input cycles between tc edges

def test_cycles_counts_clock_rises_between_edges():
    clock = np.arange(100) * PERIOD + 10e-12
    edges = np.array([3, 28, 53, 78]) * PERIOD
    assert list(div.cycles_between(edges, clock)) == [25, 25, 25]


def test_cycles_sees_a_short_period():
    clock = np.arange(100) * PERIOD + 10e-12
    edges = np.array([3, 23, 44]) * PERIOD
    assert list(div.cycles_between(edges, clock)) == [20, 21]


@pytest.mark.parametrize("edges", [[], [5 * PERIOD]])
def test_cycles_needs_two_edges(edges):
    with pytest.raises(measure.WaveError):
        div.cycles_between(edges, np.arange(10) * PERIOD)


def test_cycles_needs_the_clock_to_cover_the_edges():
    with pytest.raises(measure.WaveError):
        div.cycles_between([1e-9, 5e-9], np.arange(10) * PERIOD)


# full-swing levels

@pytest.mark.parametrize("low, high, expected", [(0.0, VDD, True), (0.0, 0.6, False),
                                                 (0.1, VDD, False), (0.0, 0.3, True)])
def test_full_swing(low, high, expected):
    assert div.full_swing(np.array([low, high, low]), VDD) is expected


def test_full_swing_of_a_signal_held_high():
    assert div.full_swing(np.full(5, VDD), VDD)
    assert not div.full_swing(np.full(5, 0.5), VDD)


def test_full_swing_needs_samples():
    with pytest.raises(measure.WaveError):
        div.full_swing(np.array([]), VDD)


# modulus check

def wave_for(modulus, periods=4, tc_cycles=None):
    """Clock at FIN_HZ and a tc pulse every modulus clock cycles (or the cycles listed)."""
    cycles = tc_cycles or [modulus] * periods
    starts = 3 * PERIOD + np.concatenate([[0], np.cumsum(cycles)]) * PERIOD
    stop = starts[-1] + 5 * PERIOD
    time, clock = square(PERIOD, stop)
    tc = pulses(time, starts + 5e-12, 3 * PERIOD)
    mode = np.zeros_like(time)
    return {"time": time, "v(src)": clock, "v(clk)": clock, "v(tc)": tc, "v(pre)": clock, "v(mc)": mode}


def test_check_modulus_passes_a_right_divider():
    ok, counts, notes = div.check_modulus(wave_for(23), 23, VDD, release_s=0.0)
    assert ok and counts == [23] * div.PERIODS and notes == []


def test_check_modulus_fails_one_long_period():
    cycles = [23] * (div.PERIODS - 1) + [24, 23]
    ok, counts, _ = div.check_modulus(wave_for(23, tc_cycles=cycles), 23, VDD, release_s=0.0)
    assert not ok and counts == cycles[:div.PERIODS]


def test_check_modulus_fails_the_neighbour_modulus():
    assert not div.check_modulus(wave_for(22), 23, VDD, release_s=0.0)[0]
    assert not div.check_modulus(wave_for(24), 23, VDD, release_s=0.0)[0]


def test_check_modulus_fails_too_few_edges():
    ok, counts, notes = div.check_modulus(wave_for(23, periods=div.PERIODS - 1), 23, VDD, release_s=0.0)
    assert not ok and counts == [] and "tc edges" in notes[0]


def test_check_modulus_ignores_edges_before_the_release():
    wave = wave_for(23, tc_cycles=[5, 23, 23, 23])
    assert not div.check_modulus(wave, 23, VDD, release_s=0.0)[0]
    assert div.check_modulus(wave, 23, VDD, release_s=4 * PERIOD)[0]


def test_check_modulus_fails_a_weak_tc():
    wave = wave_for(23)
    wave["v(tc)"] = wave["v(tc)"] * 0.8
    ok, _, notes = div.check_modulus(wave, 23, VDD, release_s=0.0)
    assert not ok and "v(tc) is not full swing" in notes


# mc timing

def prescaler_wave(mc_switch_s):
    """Gated clock with state a, b stepping 10, 11, 01, 10 and mc switching once."""
    stop = 12 * PERIOD
    time, clock = square(PERIOD, stop, delay=PERIOD / 2)
    rises = PERIOD / 2 + np.arange(12) * PERIOD
    sequence = [(1, 0), (1, 1), (0, 1)]
    state_a, state_b = np.zeros_like(time), np.zeros_like(time)
    for index, rise in enumerate(rises):
        a, b = sequence[index % 3]
        span = (time >= rise + 15e-12) & (time < rise + PERIOD + 15e-12)
        state_a[span], state_b[span] = a * VDD, b * VDD
    mode = np.where(time >= mc_switch_s, VDD, 0.0)
    return time, clock, state_a, state_b, mode


def test_decision_margin_is_time_from_mc_to_the_edge():
    # state 01 holds after the rises at indices 2, 5, 8, so decisions are at 3, 6, 9
    switch = PERIOD / 2 + 4.3 * PERIOD
    time, clock, state_a, state_b, mode = prescaler_wave(switch)
    margins = div.decision_margins(time, clock, state_a, state_b, mode, VDD)
    decision = PERIOD / 2 + 6 * PERIOD
    assert margins[0] == pytest.approx(decision - switch, abs=2e-12)
    assert len(margins) == 2


def test_decision_margin_needs_an_mc_switch():
    time, clock, state_a, state_b, mode = prescaler_wave(1.0)
    with pytest.raises(measure.WaveError):
        div.decision_margins(time, clock, state_a, state_b, mode, VDD)


def test_decision_margin_needs_decisions():
    time, clock, state_a, state_b, mode = prescaler_wave(4 * PERIOD)
    with pytest.raises(measure.WaveError):
        div.decision_margins(time, clock, np.full_like(time, VDD), state_b, mode, VDD)


def test_lookahead_delay_follows_the_fall_of_pre():
    time, pre = square(4 * PERIOD, 20 * PERIOD)
    fall = 2 * PERIOD
    mode = np.where(time >= fall + 60e-12, VDD, 0.0)
    delays = div.lookahead_delays(time, pre, mode, VDD)
    assert len(delays) == 1 and delays[0] == pytest.approx(60e-12, abs=2e-12)


# decks

def test_code_sources_are_binary_p_and_s():
    lines = div.code_sources(25)
    assert lines[:4] == ["vp0 p0 0 {0}", "vp1 p1 0 {0}", "vp2 p2 0 {0}", "vp3 p3 0 {vdd}"]
    assert lines[4:] == ["vs0 s0 0 {vdd}", "vs1 s1 0 {0}"]


@pytest.mark.parametrize("modulus", [17, 27])
def test_code_sources_refuse_moduli_out_of_range(modulus):
    with pytest.raises(ValueError):
        div.code_sources(modulus)


# first divided period after the release

def first_period_wave(tcr_edge, load_edge, spurious_tcr=False, release=1e-9):
    """Gated clock from half a period after the release, pre high around the named edges."""
    time = np.arange(0, release + 40 * PERIOD, 0.5e-12)
    rises = release + PERIOD / 2 + np.arange(38) * PERIOD
    clock = np.zeros_like(time)
    for rise in rises:
        clock[(time >= rise) & (time < rise + PERIOD / 2)] = VDD
    pre = np.zeros_like(time)
    pre[(time >= rises[1] + 30e-12) & (time < rises[3] + 30e-12)] = VDD
    pre[(time >= rises[tcr_edge - 1] + 30e-12) & (time < rises[load_edge - 1] + 30e-12)] = VDD
    tcr = np.where(time >= rises[tcr_edge - 1] + 80e-12, VDD, 0.0)
    if spurious_tcr:
        tcr[(time >= rises[1] + 80e-12) & (time < rises[5])] = VDD
    tc = np.where(time < rises[load_edge - 1] + 110e-12, VDD, 0.0)
    tc[time < rises[tcr_edge - 3]] = 0.0
    return time, clock, pre, tc, tcr


def test_first_period_known_answer():
    time, clock, pre, tc, tcr = first_period_wave(24, 25)
    assert div.first_period_edges(time, clock, pre, tc, tcr, VDD, 1e-9) == (24, 25)


def test_first_period_counts_an_edge_more_and_less():
    assert div.first_period_edges(*first_period_wave(25, 26), VDD, 1e-9) == (25, 26)
    assert div.first_period_edges(*first_period_wave(23, 24), VDD, 1e-9) == (23, 24)


def test_first_period_sees_a_spurious_tcr_edge_at_release():
    time, clock, pre, tc, tcr = first_period_wave(24, 25, spurious_tcr=True)
    assert div.first_period_edges(time, clock, pre, tc, tcr, VDD, 1e-9)[0] == 2


def test_first_period_sees_a_load_left_from_a_parked_high_tc():
    time, clock, pre, tc, tcr = first_period_wave(24, 25)
    tc[time < 1e-9 + 3.5 * PERIOD + 110e-12] = VDD
    assert div.first_period_edges(time, clock, pre, tc, tcr, VDD, 1e-9)[1] == 4


def test_first_period_fails_without_tcr():
    time, clock, pre, tc, tcr = first_period_wave(24, 25)
    with pytest.raises(measure.WaveError):
        div.first_period_edges(time, clock, pre, tc, np.zeros_like(tcr), VDD, 1e-9)


def test_first_period_fails_without_a_pre_edge():
    time, clock, pre, tc, tcr = first_period_wave(24, 25)
    with pytest.raises(measure.WaveError):
        div.first_period_edges(time, clock, np.zeros_like(pre), tc, tcr, VDD, 1e-9)


# failure count over the moduli

def divider_wave(modulus, fault=None, step=2e-12, frequency=div.FIN_HZ):
    """Bench signals of one run to its stop as the deck gives it, counting right unless fault
    is "count" (the last counted running period one input cycle long) or "first" (the first count
    after the release one long). The prescaler state steps 10, 11, 01 on the gated clock,
    and mc rises 35 ps after each fall of pre."""
    period = 1 / frequency
    stop = float(f"{div.stop_time(modulus, frequency):.4g}")
    time = np.arange(0, stop + step, step)
    clock = np.where((time / period) % 1.0 < 0.5, VDD, 0.0)
    first_rise = np.ceil(div.RUN_RISE_S / period)
    gated = np.where(time > (first_rise - 0.25) * period, clock, 0.0)
    rises = (first_rise + np.arange(6 * modulus)) * period

    state_a, state_b = np.zeros_like(time), np.zeros_like(time)
    for index, rise in enumerate(rises):
        a, b = [(1, 0), (1, 1), (0, 1)][index % 3]
        span = (time >= rise + 15e-12) & (time < rise + period + 15e-12)
        state_a[span], state_b[span] = a * VDD, b * VDD

    cycles = [modulus] * (div.PERIODS + 2)
    cycles[div.PERIODS - 1] += fault == "count"
    ends = (modulus - 1 + (fault == "first")) + np.concatenate([[0], np.cumsum(cycles)])
    pre, tc, tcr, mode = (np.zeros_like(time) for _ in range(4))
    for end in ends:
        pre[(time >= rises[end - 1] + 30e-12) & (time < rises[end] + 30e-12)] = VDD
        tc[(time >= rises[end - 1] + 50e-12) & (time < rises[end] + 110e-12)] = VDD
        tcr[(time >= rises[end - 1] + 80e-12) & (time < rises[end + 2])] = VDD
        mode[(time >= rises[end] + 65e-12) & (time < rises[end + 3])] = VDD
    return {"time": time, "v(src)": clock, "v(clk)": clock, "v(pre)": pre, "v(tc)": tc, "v(tcr)": tcr,
            "v(mc)": mode, "v(xpre.ck)": gated, "v(xpre.a)": state_a, "v(xpre.b)": state_b}


def write_wave(path, wave, stop_s=None):
    keep = wave["time"] <= (stop_s if stop_s is not None else np.inf)
    columns = np.column_stack([wave["time"][keep]] + [wave[name][keep] for name in div.SIGNALS])
    np.savetxt(path, columns, fmt="%.6e", header=" ".join(["time"] + div.SIGNALS), comments="")


def test_divider_wave_counts_right_or_shows_its_fault():
    right, long = [25] * div.PERIODS, [25] * (div.PERIODS - 1) + [26]
    for fault, expected in ((None, (right, (24, 25))), ("count", (long, (24, 25))), ("first", (right, (25, 26)))):
        wave = divider_wave(25, fault)
        ok, counts, _ = div.check_modulus(wave, 25, VDD)
        first = div.first_period_edges(wave["time"], wave["v(xpre.ck)"], wave["v(pre)"], wave["v(tc)"],
                                       wave["v(tcr)"], VDD, div.RUN_RISE_S)
        assert (counts, first) == expected
        assert ok == (fault != "count")


def fake_bench(monkeypatch, tmp_path, fault_of):
    """Bench runs on made-up waveforms; fault_of(modulus, GHz) gives each run's fault."""
    for key in [key for key in os.environ if key.startswith("SIGNOFF_")]:
        monkeypatch.delenv(key)
    ran = []

    def run(folder, name, text, aborts_allowed=False):
        modulus, megahertz = (int(part) for part in name.removeprefix("div_n").removesuffix("m").split("_"))
        assert text.startswith(f"* divider, N = {modulus}\n")
        assert f" {1 / (megahertz * 1e6):g})" in text
        ran.append((modulus, megahertz / 1e3))
        frequency = megahertz * 1e6
        write_wave(Path(folder) / f"{name}.txt",
                   divider_wave(modulus, fault_of(modulus, megahertz / 1e3), frequency=frequency))
        return ""

    monkeypatch.setattr(div.spice, "run", run)
    monkeypatch.setattr(sys, "argv", ["div.py", "--corner", "tt", "--dir", str(tmp_path)])
    return ran


def figures(out):
    return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in out.splitlines()}


@pytest.mark.parametrize("faults", [{21: "count", 24: "first"}, {21: "first", 24: "count"},
                                    {20: "count", 26: "first"}, dict.fromkeys(range(20, 27), "count")])
def test_failed_moduli_counts_each_failing_one(tmp_path, monkeypatch, capsys, faults):
    ran = fake_bench(monkeypatch, tmp_path, lambda modulus, ghz: faults.get(modulus))
    assert div.main() == 0
    out, err = capsys.readouterr()
    assert ran == [(modulus, 7.2) for modulus in div.MODULI]
    assert figures(out)["failed_moduli"] == len(faults)
    assert figures(out)["fin_ghz"] == 0
    wrong = [int(line.split()[2]) for line in err.splitlines() if "WRONG" in line]
    assert wrong == sorted(faults)


def test_bench_sweeps_to_the_first_failing_step(tmp_path, monkeypatch, capsys):
    # N = 23 miscounts from 10.4 GHz up, so 10.2 GHz is the answer
    ran = fake_bench(monkeypatch, tmp_path, lambda modulus, ghz: "count" if modulus == 23 and ghz > 10.3 else None)
    monkeypatch.setattr(sys, "argv", sys.argv + ["--sweep"])
    assert div.main() == 0
    out, err = capsys.readouterr()
    found = figures(out)
    assert found["failed_moduli"] == 0 and found["fin_ghz"] == pytest.approx(10.2, abs=1e-3)
    assert {modulus for modulus, ghz in ran if ghz == pytest.approx(10.2)} == set(div.MODULI)
    assert len(ran) <= len(div.MODULI) + div.SWEEP_RUNS
    # mc rises 35 ps after the fall of pre, at 7.2 GHz and at 10.2 GHz
    assert found["lookahead_ps"] == pytest.approx(35, abs=2)
    assert found["mc_margin_fmax_ps"] < found["mc_margin_ps"]
    assert "the next grid step up fails" in err


def test_bench_says_when_the_sweep_reaches_its_top(tmp_path, monkeypatch, capsys):
    ran = fake_bench(monkeypatch, tmp_path, lambda modulus, ghz: None)
    monkeypatch.setattr(sys, "argv", sys.argv + ["--sweep"])
    assert div.main() == 0
    out, err = capsys.readouterr()
    assert figures(out)["fin_ghz"] == pytest.approx(12.0, abs=0.01)
    assert len(ran) == 2 * len(div.MODULI)
    assert "reached its top of 12.0 GHz" in err


@pytest.mark.parametrize("wlf", ["1", "2"])
def test_bench_runs_the_moduli_alone_unless_asked(tmp_path, monkeypatch, capsys, wlf):
    ran = fake_bench(monkeypatch, tmp_path, lambda modulus, ghz: None)
    monkeypatch.setattr(sys, "argv", sys.argv + ["--wlf", wlf])
    assert div.main() == 0
    out, err = capsys.readouterr()
    assert ran == [(modulus, 7.2) for modulus in div.MODULI]
    assert figures(out)["failed_moduli"] == 0
    assert figures(out)["fin_ghz"] == pytest.approx(7.2, abs=0.01)
    assert "no sweep (--sweep runs it)" in err


def test_doubled_wire_load_sweeps_when_asked(tmp_path, monkeypatch, capsys):
    ran = fake_bench(monkeypatch, tmp_path, lambda modulus, ghz: None)
    monkeypatch.setattr(sys, "argv", sys.argv + ["--wlf", "2", "--sweep"])
    assert div.main() == 0
    assert figures(capsys.readouterr()[0])["fin_ghz"] == pytest.approx(12.0, abs=0.01)
    assert len(ran) == 2 * len(div.MODULI)


# one run at one frequency

def one_run(monkeypatch, tmp_path, writer):
    monkeypatch.setattr(div.spice, "run", lambda folder, name, text, aborts_allowed=False: writer(Path(folder), name))
    env = spice.environment(div.CELLS, corner="tt", run_dir=tmp_path)
    return div.divide(env, 25, 9.0e9, "vrun run 0 {vdd}")


def test_divide_measures_the_input_at_clk(tmp_path, monkeypatch):
    def writer(folder, name):
        wave = divider_wave(25, frequency=9.0e9)
        wave["v(src)"] = np.zeros_like(wave["time"])
        write_wave(folder / f"{name}.txt", wave)

    result = one_run(monkeypatch, tmp_path, writer)
    assert result.ok and not result.aborted
    assert result.fin_hz == pytest.approx(9.0e9, rel=1e-3)
    assert result.delay == pytest.approx(35e-12, abs=2e-12)


def test_divide_fails_a_run_that_aborted(tmp_path, monkeypatch):
    def writer(folder, name):
        write_wave(folder / f"{name}.txt", divider_wave(25, frequency=9.0e9), stop_s=div.stop_time(25, 9.0e9) / 2)

    result = one_run(monkeypatch, tmp_path, writer)
    assert result.aborted and not result.ok and "aborted" in result.notes[0]


def test_divide_fails_a_divider_that_never_sets_tcr(tmp_path, monkeypatch):
    def writer(folder, name):
        wave = divider_wave(25, frequency=9.0e9)
        wave["v(tcr)"] = np.zeros_like(wave["time"])
        write_wave(folder / f"{name}.txt", wave)

    result = one_run(monkeypatch, tmp_path, writer)
    assert not result.ok and any("no first period" in note for note in result.notes)


@pytest.mark.parametrize("text", [None, "", "time v(src)\n0 0\n", "time " + " ".join(div.SIGNALS) + "\n0 x\n"])
def test_divide_raises_on_a_missing_or_garbled_waveform(tmp_path, monkeypatch, text):
    def writer(folder, name):
        if text is not None:
            (folder / f"{name}.txt").write_text(text)

    with pytest.raises(measure.WaveError):
        one_run(monkeypatch, tmp_path, writer)


# sweep

def test_sweep_grid_known_answer():
    grid = div.sweep_grid(7.2e9, 0.2e9, 12.0e9)
    assert len(grid) == 25 and grid[0] == 7.2e9
    assert grid[1] == pytest.approx(7.4e9) and grid[-1] == pytest.approx(12.0e9)


@pytest.mark.parametrize("step, top", [(0.2e9, 7.2e9), (0.0, 12e9), (-0.2e9, 6e9)])
def test_sweep_grid_refuses_an_empty_grid(step, top):
    with pytest.raises(ValueError):
        div.sweep_grid(7.2e9, step, top)


def limits_search(limits, order=(25, 26, 20, 22, 23, 21, 24), runs=div.SWEEP_RUNS):
    """Search on moduli that pass up to their own limit in GHz (12.2 when not named)."""
    grid = div.sweep_grid()
    outcomes = {(grid[0], modulus): True for modulus in div.MODULI}
    calls = []

    def passes(frequency, modulus):
        calls.append((frequency / 1e9, modulus))
        return frequency <= limits.get(modulus, 12.2) * 1e9 + 1e6

    end = div.search(passes, grid, list(order), outcomes, runs=runs)
    return end, div.highest_passing(outcomes) / 1e9, calls


def test_search_finds_the_limit_of_the_hardest_modulus():
    end, found, calls = limits_search({25: 9.6, 26: 10.0})
    assert end == "found" and found == pytest.approx(9.6)
    assert len(calls) <= 2 + 2 * 5 + 5


def test_search_steps_down_when_another_modulus_fails():
    end, found, calls = limits_search({25: 10.0, 21: 9.8})
    assert end == "found" and found == pytest.approx(9.8)
    stepped = [modulus for ghz, modulus in calls if ghz == pytest.approx(9.8)]
    assert set(stepped) == set(div.MODULI)
    assert [modulus for modulus in stepped if modulus not in (25, 26)][0] == 21
    assert len(calls) <= div.SWEEP_RUNS


def test_search_stops_at_the_top():
    end, found, calls = limits_search({})
    assert end == "top" and found == pytest.approx(12.0) and len(calls) == 7


def test_search_keeps_to_its_run_count():
    end, found, calls = limits_search({modulus: 7.3 for modulus in div.MODULI}, runs=3)
    assert end == "runs" and len(calls) == 3 and found == pytest.approx(7.2)


def test_search_takes_no_failure_as_a_pass():
    grid = div.sweep_grid()
    outcomes = {(grid[0], modulus): True for modulus in div.MODULI}
    assert div.search(lambda frequency, modulus: None, grid, list(div.MODULI), outcomes) == "found"
    assert div.highest_passing(outcomes) == grid[0]


# figures

GRID = div.sweep_grid()


def all_pass(*frequencies):
    return {(frequency, modulus): True for frequency in frequencies for modulus in div.MODULI}


def test_highest_passing_known_answer():
    assert div.highest_passing(all_pass(GRID[0], GRID[5], GRID[12])) == GRID[12]


def test_highest_passing_needs_every_modulus():
    outcomes = all_pass(GRID[0], GRID[5])
    outcomes.update({(GRID[12], modulus): True for modulus in div.MODULI if modulus != 23})
    assert div.highest_passing(outcomes) == GRID[5]


def test_highest_passing_stops_below_a_failure_in_the_middle():
    outcomes = all_pass(GRID[0], GRID[4], GRID[12])
    outcomes[(GRID[8], 23)] = False
    assert div.highest_passing(outcomes) == GRID[4]


def test_highest_passing_is_zero_when_the_start_fails():
    outcomes = all_pass(GRID[0])
    outcomes[(GRID[0], 22)] = False
    assert div.highest_passing(outcomes) == 0.0
    assert div.highest_passing({}) == 0.0


@pytest.mark.parametrize("verdict", [None, "ok", 1.0])
def test_highest_passing_takes_only_true_as_a_pass(verdict):
    outcomes = all_pass(GRID[0], GRID[6])
    outcomes[(GRID[6], 26)] = verdict
    assert div.highest_passing(outcomes) == GRID[0]


@pytest.mark.parametrize("values", [[120e-12, 95e-12, None], [None, 95e-12, 120e-12]])
def test_worst_picks_in_either_order(values):
    assert div.worst(values, min) == 95e-12
    assert div.worst(values, max) == 120e-12


@pytest.mark.parametrize("values", [[], [None, None], [95e-12, float("nan")]])
def test_worst_needs_measured_values(values):
    with pytest.raises(measure.WaveError):
        div.worst(values, min)


def test_order_by_margin_puts_the_least_first():
    results = []
    for modulus, margin in ((20, 358e-12), (21, None), (22, 350e-12), (23, 361e-12)):
        result = div.Division(modulus, div.FIN_HZ)
        result.margin = margin
        results.append(result)
    assert div.order_by_margin(results) == [22, 20, 23, 21]
    assert div.order_by_margin(results[::-1]) == [22, 20, 23, 21]


# transistors, typical

def test_divider_counts_two_moduli_on_transistors(tmp_path, monkeypatch):
    # N = 22 (P = 7, S = 1) and 26 (P = 8, S = 2) set each p and s bit one way and then the
    # other. One running period each and a 2 ps step keep the pair to about 42 s of CPU at
    # tt; the bench's 1.5 ps step is for ff with doubled wire loads.
    for key in [key for key in os.environ if key.startswith("SIGNOFF_")]:
        monkeypatch.delenv(key)
    monkeypatch.setattr(div, "PERIODS", 1)
    env = spice.environment(div.CELLS, corner="tt", run_dir=tmp_path)
    run_line = f"vrun run 0 pwl(0 0 {div.RUN_RISE_S:g} 0 {div.RUN_RISE_S + div.EDGE_S:g} {{vdd}})"
    for modulus in (22, 26):
        name = f"div_n{modulus}"
        spice.run(env["dir"], name, div.divider_deck(env, div.pulse_clock(), run_line, modulus, div.stop_time(modulus),
                                                     f"{name}.txt", div.SIGNALS, max_step="2p"))
        wave = measure.read_wrdata(env["dir"] / f"{name}.txt", div.SIGNALS)
        ok, counts, notes = div.check_modulus(wave, modulus, env["vdd"])
        assert ok and counts == [modulus], f"N = {modulus}: {counts} {notes}"
        first = div.first_period_edges(wave["time"], wave["v(xpre.ck)"], wave["v(pre)"], wave["v(tc)"],
                                       wave["v(tcr)"], env["vdd"], div.RUN_RISE_S)
        assert first == (modulus - 1, modulus), f"N = {modulus}"
