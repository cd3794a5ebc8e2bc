import os
import sys
from pathlib import Path

import numpy as np
import pytest

BENCHES = Path(__file__).resolve().parents[1] / "benches"
CASES = Path(__file__).resolve().parent / "cases"
sys.path.insert(0, str(BENCHES))
import measure  # noqa: E402
import restart  # noqa: E402
import spice  # noqa: E402

VDD = 0.7
PERIOD = 160e-12


# figure assembly

def records(delays_pol0, delays_pol1):
    """One record per pol, state and standby, the delays taken in that order."""
    rows = []
    for pol, delays in ((0, delays_pol0), (1, delays_pol1)):
        plan = [(state, standby) for standby in restart.STANDBY_S for state in restart.STATES]
        rows += [(pol, state, standby, delay) for (state, standby), delay in zip(plan, delays)]
    return rows


def test_figures_known_answer():
    pol0 = [4.0e-9] * 7 + [4.003e-9]
    pol1 = [4.08e-9] * 8
    result = restart.figures(records(pol0, pol1))
    assert result["spread_pol0_ps"] == pytest.approx(3.0, abs=1e-6)
    assert result["spread_pol1_ps"] == pytest.approx(0.0, abs=1e-6)
    assert result["spread_ps"] == pytest.approx(3.0, abs=1e-6)
    assert result["delay_pol1_ps"] == pytest.approx(4080.0, abs=1e-6)


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_figures_take_the_worse_pol_in_either_order(order):
    wide = [4.0e-9, 4.007e-9] + [4.002e-9] * 6
    narrow = [4.1e-9, 4.102e-9] + [4.101e-9] * 6
    pols = {order[0]: wide, order[1]: narrow}
    result = restart.figures(records(pols[0], pols[1]))
    assert result["spread_ps"] == pytest.approx(7.0, abs=1e-6)


def test_pol_shift_is_not_a_spread():
    # pol moves the first edge by half a period on purpose, so spreads are taken per pol
    result = restart.figures(records([4.0e-9] * 8, [4.08e-9] * 8))
    assert result["spread_ps"] == pytest.approx(0.0, abs=1e-6)


def test_figures_fail_on_a_missing_state():
    rows = [row for row in records([4e-9] * 8, [4e-9] * 8) if not (row[0] == 1 and row[1] == "00")]
    with pytest.raises(measure.WaveError):
        restart.figures(rows)


def test_figures_fail_on_a_state_seen_twice_instead_of_another():
    rows = records([4e-9] * 8, [4e-9] * 8)
    rows = [(pol, "01" if (pol, state) == (0, "00") else state, standby, delay)
            for pol, state, standby, delay in rows]
    with pytest.raises(measure.WaveError):
        restart.figures(rows)


def test_figures_fail_on_a_missing_edge():
    rows = records([4e-9] * 8, [4e-9] * 7 + [None])
    with pytest.raises(measure.WaveError):
        restart.figures(rows)


def test_figures_need_both_pols():
    rows = [row for row in records([4e-9] * 8, [4e-9] * 8) if row[0] == 0]
    with pytest.raises(measure.WaveError):
        restart.figures(rows)


# stimulus

def points_of(source):
    body = source[source.index("pwl(") + 4:-1].split()
    values = np.array([float(x) for x in body])
    return values[0::2], values[1::2]


def test_schedule_puts_each_standby_after_its_stop():
    events = restart.schedule([5e-9, 6e-9, 5e-9], [12e-9, 1e-6])
    assert events[0] == pytest.approx((restart.FIRST_RELEASE_S, restart.FIRST_RELEASE_S + 5e-9))
    assert events[1][0] - events[0][1] == pytest.approx(12e-9)
    assert events[1][1] - events[1][0] == pytest.approx(6e-9)
    assert events[2][0] - events[1][1] == pytest.approx(1e-6)


def test_run_request_is_high_at_every_release_and_low_at_every_stop():
    events = restart.schedule([5e-9, 6e-9, 5e-9], [12e-9, 1e-6])
    releases = [release for release, _ in events]
    stops = [stop for _, stop in events]
    times, values = points_of(restart.pwl("vreq", "run_req", restart.request_points(releases, stops, VDD)))
    assert np.all(np.diff(times) >= 0)
    level = lambda when: np.interp(when, times, values)  # noqa: E731
    assert all(level(release + restart.EDGE_S) == VDD for release in releases)
    assert all(level(stop + restart.EDGE_S) == 0.0 for stop in stops)
    assert level(restart.POWER_UP_CLEAR_S + restart.EDGE_S) == 0.0


def test_reference_pulses_rise_at_each_event():
    times, values = points_of(restart.pwl("vref", "ref", restart.reference_points([1e-9, 3e-9], VDD)))
    rises = measure.crossings(times, values, VDD / 2, "rise")
    assert rises == pytest.approx([1e-9 + restart.EDGE_S / 2, 3e-9 + restart.EDGE_S / 2])


def test_governor_gate_is_high_only_inside_the_spans():
    lines = restart.step_governor([(0.0, 95e-12), (1e-6, 1e-6 + 45e-12)])
    times, values = points_of(lines[0])
    ramp = restart.GOVERNOR_RAMP_S
    high = np.interp([ramp * 2, 80e-12, 0.5e-6, 1e-6 + 30e-12, 2e-6], times, values)
    assert high == pytest.approx([1.0, 1.0, 0.0, 1.0, 0.0])
    assert np.all(np.diff(times) > 0)
    assert any("sin(" in line for line in lines) and any("cos(" in line for line in lines)


def test_governor_joins_overlapping_spans_into_one_gate():
    gates = restart.gate_intervals([(95e-12, 200e-12), (0.0, 100e-12), (1e-9, 2e-9)])
    assert np.ravel(gates) == pytest.approx([restart.GOVERNOR_RAMP_S, 200e-12, 1e-9, 2e-9])


def test_governor_gate_rises_a_ramp_after_the_last_fall():
    gates = restart.gate_intervals([(0.0, 100e-12), (105e-12, 200e-12)])
    assert gates[1][0] == pytest.approx(100e-12 + 2 * restart.GOVERNOR_RAMP_S)


def test_largest_governed_step_ignores_steps_outside_the_gates():
    time = np.concatenate([np.arange(0, 101) * 2.5e-12, [1e-9, 2e-9], 2e-9 + np.arange(1, 41) * 2e-12])
    time[50] += 0.5e-12  # one 3 ps step inside the first span
    step, where = restart.largest_governed_step(time, [(0.0, 240e-12), (2e-9, 2.08e-9)])
    assert step == pytest.approx(3e-12)
    assert where == pytest.approx(time[49])
    # the same in the other order of spans, and a long step between them changes nothing
    assert restart.largest_governed_step(time, [(2e-9, 2.08e-9), (0.0, 240e-12)])[0] == pytest.approx(3e-12)


def test_largest_governed_step_picks_the_later_span_when_it_holds_the_long_step():
    time = np.concatenate([np.arange(0, 101) * 2e-12, [1e-9], 1e-9 + np.arange(1, 41) * 2e-12])
    time[-20:] += 4e-12  # one 6 ps step in the second span
    step, where = restart.largest_governed_step(time, [(0.0, 200e-12), (1e-9, 1.08e-9)])
    assert step == pytest.approx(6e-12)
    assert where > 1e-9


def test_largest_governed_step_fails_without_a_point_inside():
    with pytest.raises(measure.WaveError):
        restart.largest_governed_step(np.array([0.0, 1e-9, 2e-9]), [(3e-9, 4e-9)])


def test_release_marks_cover_each_release_only():
    times, _ = points_of(restart.release_marks([1e-9, 20e-9]))
    before, after = restart.RELEASE_MARKS_S
    assert times[0] == pytest.approx(1e-9 + before)
    assert np.all(np.diff(times) > 0)
    first = times[times < 10e-9]
    assert np.diff(first) == pytest.approx([restart.MARK_S] * (len(first) - 1))
    assert first[-1] > 1e-9 + after - restart.MARK_S - 1e-15
    assert np.all((times < 1e-9 + after) | (times >= 20e-9 + before))


def test_release_marks_stay_increasing_where_releases_are_close():
    times, _ = points_of(restart.release_marks([1e-9, 1.1e-9]))
    assert np.all(np.diff(times) > 0)
    assert times[-1] < 1.1e-9 + restart.RELEASE_MARKS_S[1]


def test_governed_spans_run_through_each_settle_but_the_last():
    events = restart.schedule([4e-9, 4e-9, 4e-9], [12e-9, 1e-6])
    spans = restart.governed_spans(events)
    assert spans[0] == pytest.approx((0.0, events[0][0]))
    for (release, stop), (start, end) in zip(events[:-1], spans[1:-1]):
        assert start < release
        assert end == pytest.approx(stop + restart.SETTLE_S)
    assert spans[-1][1] == pytest.approx(events[-1][1] + restart.TAIL_S)

    trial = restart.governed_spans(events, restart.TRIAL_SETTLE_S)
    assert [end for _, end in trial[1:-1]] == pytest.approx([stop + restart.TRIAL_SETTLE_S for _, stop in events[:-1]])


def test_restart_deck_marks_a_lead_without_an_early_governor():
    env = {"vdd": 0.7, "header": "h.sp", "netlist": "n.sp"}
    events = restart.schedule([4e-9, 4e-9], [1e-6])
    plain = restart.restart_deck(env, 1, 7, 64, events, "w.txt")
    marked = restart.restart_deck(env, 1, 7, 64, events, "w.txt", restart.TRIAL_STANDBY_STEP,
                                  settle=restart.TRIAL_SETTLE_S, mark_lead=restart.LONG_LEAD_S)
    assert "vlead" not in plain
    lead = next(line for line in marked.splitlines() if line.startswith("vlead"))
    times, _ = points_of(lead)
    assert times[0] == pytest.approx(events[1][0] - restart.LONG_LEAD_S)
    assert times[-1] > events[1][0] - 2 * restart.MARK_S
    governor = next(line for line in marked.splitlines() if line.startswith("vgovern"))
    rises = [restart.gate_intervals(restart.governed_spans(events, restart.TRIAL_SETTLE_S))[1][0]]
    assert f"{rises[0]:.6e}" in governor
    assert f".tran 1p {events[-1][1] + restart.TAIL_S:.6e} 0 {restart.TRIAL_STANDBY_STEP} uic" in marked


# measurements on a synthetic restart

def synthetic(run_rise, stop, tcr_edge, load_edge, first_tap=None, extra_tcr=None):
    """run, tap, ck and the divided signals of one restart, edges counted from run's rise."""
    time = np.arange(0, stop + 1e-9, 0.5e-12)
    first_tap = run_rise + 0.6 * PERIOD if first_tap is None else first_tap
    tap_rises = first_tap + np.arange(60) * PERIOD
    tap = np.zeros_like(time)
    for rise in tap_rises:
        tap[(time >= rise) & (time < rise + PERIOD / 2)] = VDD
    ck = np.zeros_like(time)
    for rise in tap_rises + 20e-12:
        ck[(time >= rise) & (time < rise + PERIOD / 2)] = VDD
    run = np.where((time >= run_rise) & (time < stop), VDD, 0.0)
    pre = np.zeros_like(time)
    pre_rise = tap_rises[tcr_edge - 1] + 50e-12
    pre[(time >= pre_rise) & (time < tap_rises[load_edge - 1] + 50e-12)] = VDD
    early = tap_rises[2] + 50e-12
    pre[(time >= early) & (time < early + PERIOD)] = VDD
    tcr = np.where(time >= pre_rise + 40e-12, VDD, 0.0)
    if extra_tcr is not None:
        tcr[(time >= extra_tcr) & (time < extra_tcr + PERIOD)] = VDD
    tc = np.where((time >= tap_rises[tcr_edge - 3]) & (time < tap_rises[load_edge - 1] + 120e-12), VDD, 0.0)
    state_a = np.full_like(time, VDD)
    state_b = np.zeros_like(time)
    return {"time": time, "v(run)": run, "v(dco_out)": tap, "v(xpre.ck)": ck, "v(pre)": pre,
            "v(tc)": tc, "v(tcr)": tcr, "v(xpre.a)": state_a, "v(xpre.b)": state_b}


def test_trial_known_answer():
    wave = synthetic(1e-9, 7e-9, 24, 25)
    found = restart.trial(wave, VDD, 1e-9 + 10e-12, 7e-9)
    expected = 0.6 * PERIOD + 23 * PERIOD + 50e-12 + 40e-12 - 10e-12
    assert found["delay"] == pytest.approx(expected, abs=1e-12)
    assert found["tap"] == (24, 25) and found["ck"] == (24, 25)


def test_trial_sees_an_early_tcr_edge():
    early_pre = 1e-9 + 0.6 * PERIOD + 2 * PERIOD + 50e-12
    wave = synthetic(1e-9, 7e-9, 24, 25, extra_tcr=early_pre + 40e-12)
    found = restart.trial(wave, VDD, 1e-9 + 10e-12, 7e-9)
    assert found["delay"] < 0.6e-9 and found["tap"][0] == 3


def test_trial_without_tcr_gives_none():
    wave = synthetic(1e-9, 7e-9, 24, 25)
    wave["v(tcr)"][:] = 0.0
    assert restart.trial(wave, VDD, 1e-9 + 10e-12, 7e-9) is None


def test_release_edges_need_one_rise_and_fall_per_event():
    wave = synthetic(1e-9, 7e-9, 24, 25)
    rises, falls = restart.release_edges(wave, VDD, [(0.9e-9, 6.9e-9)])
    assert rises[0] == pytest.approx(1e-9, abs=1e-12) and falls[0] == pytest.approx(7e-9, abs=1e-12)
    with pytest.raises(measure.WaveError):
        restart.release_edges(wave, VDD, [(0.9e-9, 6.9e-9), (20e-9, 25e-9)])


def test_prescaler_state_reads_a_then_b():
    wave = synthetic(1e-9, 7e-9, 24, 25)
    assert restart.prescaler_state(wave, VDD, 3e-9) == "10"


def test_stop_offsets_find_each_state_after_the_load():
    wave = synthetic(1e-9, 9e-9, 24, 25)
    time = wave["time"]
    rises = measure.crossings(time, wave["v(xpre.ck)"], VDD / 2, "rise")
    sequence = ["11", "01", "00", "10"]
    for index, rise in enumerate(rises):
        state = sequence[index % 4]
        span = (time >= rise + 10e-12) & (time < rise + PERIOD + 10e-12)
        wave["v(xpre.a)"][span] = VDD * int(state[0])
        wave["v(xpre.b)"][span] = VDD * int(state[1])
    offsets = restart.stop_offsets(wave, VDD, 1e-9, 26, ref_to_fall=50e-12)
    assert sorted(offsets) == sorted(restart.STATES)
    first = rises[26] + restart.STOP_PHASE * PERIOD - 50e-12 - 1e-9
    assert offsets[sequence[26 % 4]] == pytest.approx(first, abs=1e-12)


def test_stop_offsets_fail_when_a_state_never_shows():
    wave = synthetic(1e-9, 9e-9, 24, 25)
    with pytest.raises(measure.WaveError):
        restart.stop_offsets(wave, VDD, 1e-9, 26, ref_to_fall=50e-12)


def test_a_wave_file_without_tcr_fails():
    with pytest.raises(measure.WaveError):
        measure.read_wrdata(CASES / "restart_no_tcr.txt", restart.SIGNALS)


# transistors, typical

@pytest.mark.slow
def test_first_tcr_edge_after_a_wake_with_the_tap_parked_high(tmp_path, monkeypatch):
    # pol = 0 parks the tap high, the case where run's own rise once clocked the prescaler
    for key in [key for key in os.environ if key.startswith("SIGNOFF_")]:
        monkeypatch.delenv(key)
    env = spice.environment(restart.CELLS, corner="tt", run_dir=tmp_path)
    band, fine = restart.CODES["tt"]
    found = restart.calibrate(env, 0, band, fine)["trial"]
    assert found["tap"] == (restart.MODULUS - 1, restart.MODULUS)
    assert found["ck"] == found["tap"]


# the long standby's figures

def long_wave(periods, tcr_at, stop=12e-9, run_rise=1e-9):
    """run, tap and tcr of a release whose DCO cycles take the given periods."""
    time = np.arange(0, stop, 0.25e-12)
    rises = run_rise + 0.6 * PERIOD + np.concatenate(([0.0], np.cumsum(periods)))
    tap = np.zeros_like(time)
    for rise, period in zip(rises, list(periods) + [PERIOD]):
        tap[(time >= rise) & (time < rise + period / 2)] = VDD
    run = np.where(time >= run_rise, VDD, 0.0)
    tcr = np.where(time >= tcr_at, VDD, 0.0)
    fb = np.where(time >= tcr_at + 30e-12, VDD, 0.0)
    return {"time": time, "v(run)": run, "v(dco_out)": tap, "v(tcr)": tcr, "v(fb)": fb}


def test_long_figures_known_answer():
    periods = [0.97 * PERIOD] * 20 + [0.998 * PERIOD] * 20 + [PERIOD] * 10
    found = restart.long_figures(long_wave(periods, 4.2e-9), VDD, 1e-9, 12e-9, 20, PERIOD)
    assert found["first_tcr"] == pytest.approx(3.2e-9, abs=0.5e-12)
    assert found["first_fb"] == pytest.approx(3.23e-9, abs=0.5e-12)
    assert found["first_period"] == pytest.approx(0.97 * PERIOD, rel=1e-4)
    assert found["second_period"] == pytest.approx(0.998 * PERIOD, rel=1e-4)
    # a faster DCO is a positive error: 1/0.998 - 1, within the 0.25 ps sampling over 20 cycles
    assert found["error_ppm"] == pytest.approx(2004, abs=60)


def test_long_figures_slow_dco_is_negative():
    periods = [PERIOD] * 20 + [1.001 * PERIOD] * 20 + [PERIOD] * 10
    found = restart.long_figures(long_wave(periods, 4.2e-9), VDD, 1e-9, 12e-9, 20, PERIOD)
    assert found["error_ppm"] == pytest.approx(-999, abs=60)


def test_long_figures_fail_without_tcr_or_enough_cycles():
    periods = [PERIOD] * 50
    with pytest.raises(measure.WaveError):
        restart.long_figures(long_wave(periods, 20e-9), VDD, 1e-9, 12e-9, 20, PERIOD)
    with pytest.raises(measure.WaveError):
        restart.long_figures(long_wave(periods[:30], 4.2e-9, stop=7e-9), VDD, 1e-9, 7e-9, 20, PERIOD)
    with pytest.raises(measure.WaveError):
        restart.long_figures(long_wave(periods, 4.2e-9), VDD, 1e-9, 12e-9, 20, float("nan"))


def two_release_wave(periods, first=(1e-9, 3e-9), second_rise=5e-9, stop=16e-9):
    """A short release and stop, then the long standby's release of the given periods."""
    wave = long_wave(periods, second_rise + 3.2e-9, stop=stop, run_rise=second_rise)
    time = wave["time"]
    wave["v(run)"] = np.where(((time >= first[0]) & (time < first[1])) | (time >= second_rise), VDD, 0.0)
    # run falls at the end of the second release too
    wave["v(run)"][-1] = 0.0
    return wave


def test_long_release_figures_take_the_second_release():
    periods = [0.97 * PERIOD] * 20 + [0.998 * PERIOD] * 20 + [PERIOD] * 10
    events = [(0.98e-9, 2.98e-9), (4.98e-9, 15.9e-9)]
    found = restart.long_release_figures(two_release_wave(periods), VDD, events, PERIOD)
    assert found["first_tcr"] == pytest.approx(3.2e-9, abs=0.5e-12)
    assert found["second_period"] == pytest.approx(0.998 * PERIOD, rel=1e-4)
    assert found["error_ppm"] == pytest.approx(2004, abs=60)


def test_long_release_figures_fail_on_a_missing_release_or_a_garbled_period():
    periods = [0.97 * PERIOD] * 20 + [0.998 * PERIOD] * 20 + [PERIOD] * 10
    events = [(0.98e-9, 2.98e-9), (4.98e-9, 15.9e-9)]
    wave = two_release_wave(periods)
    with pytest.raises(measure.WaveError):
        restart.long_release_figures(wave, VDD, events[:1], PERIOD)
    single = dict(wave, **{"v(run)": np.where(wave["time"] >= 5e-9, wave["v(run)"], 0.0)})
    with pytest.raises(measure.WaveError, match="rose 1"):
        restart.long_release_figures(single, VDD, events, PERIOD)
    for period in (None, "160e-12", float("inf"), -PERIOD, True):
        with pytest.raises(measure.WaveError, match="not a period"):
            restart.long_release_figures(wave, VDD, events, period)


def test_led_spans_move_every_release_but_not_power_up():
    events = restart.schedule([3e-9, 12e-9], [100e-6])
    plain = restart.governed_spans(events)
    led = restart.led_spans(events, 1e-9)
    assert led[0] == plain[0]
    assert all(a == pytest.approx(b - 1e-9) and c == d for (a, c), (b, d) in zip(led[1:], plain[1:]))


def test_lead_marks_halve_towards_each_release():
    source = restart.lead_marks([10e-9, 50e-9], 80e-12)
    times = [float(word) for word in source.split("pwl(")[1].rstrip(")").split()[0::2]]
    # 80, 40, 20, 10 and 5 ps before each release, in time order
    expected = [release - distance for release in (10e-9, 50e-9) for distance in (80e-12, 40e-12, 20e-12, 10e-12, 5e-12)]
    assert times == pytest.approx(expected, abs=1e-16)
