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
    return {"time": time, "v(src)": clock, "v(tc)": tc, "v(pre)": clock, "v(mc)": mode}


def test_check_modulus_passes_a_right_divider():
    ok, counts, notes = div.check_modulus(wave_for(23), 23, VDD, release_s=0.0)
    assert ok and counts == [23, 23, 23] and notes == []


def test_check_modulus_fails_one_long_period():
    ok, counts, _ = div.check_modulus(wave_for(23, tc_cycles=[23, 24, 23]), 23, VDD, release_s=0.0)
    assert not ok and counts == [23, 24, 23]


def test_check_modulus_fails_the_neighbour_modulus():
    assert not div.check_modulus(wave_for(22), 23, VDD, release_s=0.0)[0]
    assert not div.check_modulus(wave_for(24), 23, VDD, release_s=0.0)[0]


def test_check_modulus_fails_too_few_edges():
    ok, counts, notes = div.check_modulus(wave_for(23, periods=2), 23, VDD, release_s=0.0)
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

def divider_wave(modulus, fault=None, step=2e-12):
    """Bench signals of one run, counting right unless fault is "count" (the second running
    period one input cycle long) or "first" (the first count after the release one long)."""
    time = np.arange(0, div.stop_time(modulus) + step, step)
    clock = np.where((time / PERIOD) % 1.0 < 0.5, VDD, 0.0)
    first_rise = np.ceil(div.RUN_RISE_S / PERIOD)
    gated = np.where(time > (first_rise - 0.25) * PERIOD, clock, 0.0)
    rises = (first_rise + np.arange(6 * modulus)) * PERIOD

    cycles = [modulus, modulus + (fault == "count"), modulus, modulus]
    ends = (modulus - 1 + (fault == "first")) + np.concatenate([[0], np.cumsum(cycles)])
    pre, tc, tcr, mode = (np.zeros_like(time) for _ in range(4))
    for end in ends:
        pre[(time >= rises[end - 1] + 30e-12) & (time < rises[end] + 30e-12)] = VDD
        tc[(time >= rises[end - 1] + 50e-12) & (time < rises[end] + 110e-12)] = VDD
        tcr[(time >= rises[end - 1] + 80e-12) & (time < rises[end + 2])] = VDD
        mode[(time >= rises[end - 6]) & (time < rises[end - 3])] = VDD
    return {"time": time, "v(src)": clock, "v(pre)": pre, "v(tc)": tc, "v(tcr)": tcr, "v(mc)": mode,
            "v(xpre.ck)": gated, "v(xpre.a)": np.zeros_like(time), "v(xpre.b)": np.zeros_like(time)}


def test_divider_wave_counts_right_or_shows_its_fault():
    for fault, expected in ((None, ([25, 25, 25], (24, 25))), ("count", ([25, 26, 25], (24, 25))),
                            ("first", ([25, 25, 25], (25, 26)))):
        wave = divider_wave(25, fault)
        ok, counts, _ = div.check_modulus(wave, 25, VDD)
        first = div.first_period_edges(wave["time"], wave["v(xpre.ck)"], wave["v(pre)"], wave["v(tc)"],
                                       wave["v(tcr)"], VDD, div.RUN_RISE_S)
        assert (counts, first) == expected
        assert ok == (fault != "count")


@pytest.mark.parametrize("faults", [{}, {21: "count", 24: "first"}, {21: "first", 24: "count"},
                                    {20: "count", 26: "first"}, dict.fromkeys(range(20, 27), "count")])
def test_failed_moduli_counts_each_failing_one(tmp_path, monkeypatch, capsys, faults):
    for key in [key for key in os.environ if key.startswith("SIGNOFF_")]:
        monkeypatch.delenv(key)
    ran = []

    def run(folder, name, text, aborts_allowed=False):
        modulus = int(name.removeprefix("div_n"))
        assert text.startswith(f"* divider, N = {modulus}\n")
        ran.append(modulus)
        wave = divider_wave(modulus, faults.get(modulus))
        columns = np.column_stack([wave["time"]] + [wave[name] for name in div.SIGNALS])
        np.savetxt(Path(folder) / f"{name}.txt", columns, fmt="%.6e", header=" ".join(["time"] + div.SIGNALS),
                   comments="")
        return ""

    monkeypatch.setattr(div.spice, "run", run)
    monkeypatch.setattr(sys, "argv", ["div.py", "--corner", "tt", "--dir", str(tmp_path)])
    assert div.main() == 0
    out, err = capsys.readouterr()
    assert ran == list(div.MODULI)
    assert f"failed_moduli = {len(faults)}" in out.splitlines()
    wrong = [int(line.split()[2].rstrip(":")) for line in err.splitlines() if "WRONG" in line]
    assert wrong == sorted(faults)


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
