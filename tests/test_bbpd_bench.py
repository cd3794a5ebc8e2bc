import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import bbpd  # noqa: E402
import measure  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
PS = 1e-12
NS = 1e-9


# fb phase per reference cycle

def test_phase_sign_and_size():
    ref = [4 * NS, 8 * NS, 12 * NS]
    fb = [4 * NS - 100 * PS, 8 * NS + 300 * PS]
    phases, counts = bbpd.cycle_phases(ref, fb)
    assert phases[0] == pytest.approx(100 * PS)
    assert phases[1] == pytest.approx(-300 * PS)
    assert np.isnan(phases[2])
    assert list(counts) == [1, 1, 0]


def test_phase_window_is_half_a_period():
    phases, _ = bbpd.cycle_phases([4 * NS], [4 * NS - 1.99 * NS, 4 * NS + 2.01 * NS])
    assert phases[0] == pytest.approx(1.99 * NS)


def test_doubled_fb_edge_is_counted():
    phases, counts = bbpd.cycle_phases([4 * NS, 8 * NS], [3.9 * NS, 4.1 * NS, 7.9 * NS])
    assert list(counts) == [2, 1]
    assert phases[0] == pytest.approx(100 * PS)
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


ONE_EACH = np.ones(4, int)


def test_wrong_signs_skip_phases_near_zero():
    phases = np.array([-5, -1, 1, 5]) * PS
    assert bbpd.wrong_signs(phases, np.array([0, 1, 0, 1]), ONE_EACH) == 0
    assert bbpd.wrong_signs(phases, np.array([1, 0, 1, 0]), ONE_EACH) == 2
    assert bbpd.wrong_signs(phases, np.array([0, 0, 0, 0]), ONE_EACH) == 1
    assert bbpd.wrong_signs(phases, np.array([-1, 0, 1, -1]), ONE_EACH) == 2


def test_wrong_signs_at_the_judging_limit():
    phases = np.array([-2.01, -1.99, 1.99, 2.01]) * PS
    assert bbpd.wrong_signs(phases, np.array([1, 1, 0, 0]), ONE_EACH) == 2


def test_cycle_without_an_fb_edge_is_wrong():
    # the decision 0 would be right for the lag that was meant
    phases = np.array([300 * PS, np.nan, -300 * PS])
    assert bbpd.wrong_signs(phases, np.array([1, 0, 0]), np.array([1, 0, 1])) == 1
    assert bbpd.wrong_signs(phases, np.array([1, 1, 0]), np.array([1, 0, 1])) == 1


def test_cycle_with_two_fb_edges_is_wrong():
    phases = np.array([300 * PS, 300 * PS, -300 * PS])
    assert bbpd.wrong_signs(phases, np.array([1, 1, 0]), np.array([1, 2, 1])) == 1
    assert bbpd.wrong_signs(phases, np.array([1, 0, 0]), np.array([1, 2, 1])) == 1


@pytest.mark.parametrize("phases, decided, counts", [
    ([1.0, 2.0], [1], [1, 1]),
    ([1.0, 2.0], [1, 1], [1]),
    ([1.0, 2.0], [1, 2], [1, 1]),
    ([1.0, np.nan], [1, 1], [1, 1]),
    ([1.0, 2.0], [1, 1], [1, 0]),
    ([1.0, 2.0], [1, 1], [1, -1]),
])
def test_wrong_signs_refuse_garbled_cycles(phases, decided, counts):
    with pytest.raises(ValueError):
        bbpd.wrong_signs(np.array(phases) * NS, np.array(decided), np.array(counts))


# figures

LEAD, LAG = 300 * PS, -300 * PS


def clean(cycles=4):
    phases = np.array([LEAD, LAG] * (cycles // 2))
    return phases, (phases > 0).astype(int), np.ones(cycles, int)


def with_failures(wrong=0, missing=0, doubled=0):
    phases, decided, counts = clean(8)
    decided[:wrong] = 1 - decided[:wrong]
    phases[wrong:wrong + missing] = np.nan
    counts[wrong:wrong + missing] = 0
    counts[wrong + missing:wrong + missing + doubled] = 2
    return phases, decided, counts


def test_figures_of_a_clean_sweep():
    result = bbpd.figures({20: clean(), 21: clean()}, (-0.32 * PS, 0.25 * PS))
    assert result["decisions"] == 8
    assert result["wrong_signs"] == 0
    assert result["missing_fb_edges"] == 0 and result["doubled_fb_edges"] == 0
    assert result["offset_ps"] == pytest.approx(-0.32)
    assert result["offset_bracket_ps"] == pytest.approx(0.25)


def test_figures_add_every_kind_of_failure_over_n():
    sweeps = {20: with_failures(wrong=1), 21: with_failures(missing=2), 22: with_failures(doubled=1),
              23: with_failures(wrong=1, missing=1, doubled=1)}
    result = bbpd.figures(sweeps, (0.0, 0.25 * PS))
    assert result["decisions"] == 32
    assert result["wrong_signs"] == 7
    assert result["missing_fb_edges"] == 3
    assert result["doubled_fb_edges"] == 2


@pytest.mark.parametrize("order", [(20, 21), (21, 20)])
def test_worst_n_is_the_one_with_most_failures(order):
    counts = dict(zip(order, (1, 3)))
    result = bbpd.figures({n: with_failures(wrong=counts[n]) for n in order}, (0.0, 0.25 * PS))
    assert result["worst_n"] == order[1]
    assert result["worst_n_wrong"] == 3
    assert result["wrong_signs"] == 4


def test_worst_n_on_a_tie_is_the_lowest():
    result = bbpd.figures({24: with_failures(missing=1), 22: with_failures(wrong=1)}, (0.0, 0.25 * PS))
    assert result["worst_n"] == 22


@pytest.mark.parametrize("flip", [None, (1.0,), (np.nan, 0.25 * PS), (0.0, -0.25 * PS), ("x", 0.0)])
def test_figures_refuse_a_garbled_offset(flip):
    with pytest.raises(ValueError):
        bbpd.figures({21: clean()}, flip)


def test_figures_refuse_no_sweep_or_a_garbled_one():
    with pytest.raises(ValueError):
        bbpd.figures({}, (0.0, 0.25 * PS))
    phases, decided, counts = clean()
    with pytest.raises(ValueError):
        bbpd.figures({21: (phases, decided[:-1], counts)}, (0.0, 0.25 * PS))


# a waveform with a good lead, a missing fb edge, a doubled one and a good lag

def gaps_timing(cycles=6):
    rises = 2.5 * NS + 4 * NS * np.arange(cycles)
    return {"ref_rises": rises - 10 * PS, "targets": rises - 1 * NS - 50 * PS}


def test_wave_with_fb_gaps_counts_them_wrong():
    wave = measure.read_wrdata(CASES / "bbpd_fb_gaps.txt", bbpd.SIGNALS)
    result = bbpd.analyse(wave, gaps_timing(), 0.7, "case")
    assert list(result["counts"]) == [1, 0, 2, 1]
    assert list(result["decided"]) == [1, 0, 1, 0]
    assert result["phases"][0] == pytest.approx(1 * NS)
    assert np.isnan(result["phases"][1])
    assert result["phases"][3] == pytest.approx(-1 * NS)
    assert result["ref_delay"] == pytest.approx(10 * PS)
    assert result["fb_delay"] == pytest.approx(50 * PS)
    assert bbpd.wrong_signs(result["phases"], result["decided"], result["counts"]) == 2


def test_wave_with_a_reference_edge_too_few_fails():
    wave = measure.read_wrdata(CASES / "bbpd_fb_gaps.txt", bbpd.SIGNALS)
    with pytest.raises(bbpd.BenchError):
        bbpd.analyse(wave, gaps_timing(7), 0.7, "case")


def test_wave_cut_before_the_last_sample_fails():
    wave = measure.read_wrdata(CASES / "bbpd_fb_gaps.txt", bbpd.SIGNALS)
    short = {name: values[wave["time"] < 24 * NS] for name, values in wave.items()}
    with pytest.raises(measure.WaveError):
        bbpd.analyse(short, gaps_timing(), 0.7, "case")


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


def test_flip_phase_refuses_a_cycle_without_fb():
    with pytest.raises(measure.WaveError):
        bbpd.flip_phase(np.array([-1, np.nan, 1]) * PS, np.array([0, 0, 1]))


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



@pytest.mark.parametrize("order", [(20, 26), (26, 20)])
def test_divider_edges_take_each_period_at_its_own_n(order):
    targets = np.array([8, 12, 16]) * NS
    pre, pulses = bbpd.divider_edges(targets, [order[0], order[0], order[1]])
    for (start, stop), n in zip(((8 * NS, 12 * NS), (12 * NS, 16 * NS)), order):
        inside = pre[(pre >= start) & (pre < stop)]
        assert len(inside) == n // 3
        assert stop - inside[-1] == pytest.approx((stop - start) / n * 3)


def test_plan_gives_the_warm_up_the_first_n():
    timing = bbpd.plan([-0.1 * bbpd.T_REF, 0.0, 0.1 * bbpd.T_REF], [22, 20, 26], 25 * PS, 55 * PS)
    assert list(timing["moduli"]) == [22] * bbpd.WARMUP_CYCLES + [22, 20, 26]
    assert len(timing["targets"]) == bbpd.WARMUP_CYCLES + 3
    assert list(bbpd.plan([0.0], 21, 25 * PS, 55 * PS)["moduli"]) == [21] * (bbpd.WARMUP_CYCLES + 1)


# one run over every N

def test_split_hands_each_n_its_own_cycles():
    result = {"phases": np.arange(6.0), "decided": np.array([0, 0, 1, 1, 0, 1]), "counts": np.ones(6, int)}
    sweeps = bbpd.split(result, [26, 20, 23], 2)
    assert list(sweeps) == [26, 20, 23]
    assert list(sweeps[20][0]) == [2.0, 3.0]
    assert list(sweeps[23][1]) == [0, 1]


def test_split_refuses_a_cycle_too_many_or_too_few():
    result = {"phases": np.arange(5.0), "decided": np.zeros(5, int), "counts": np.ones(5, int)}
    with pytest.raises(bbpd.BenchError):
        bbpd.split(result, [20, 21], 2)
    with pytest.raises(bbpd.BenchError):
        bbpd.split(result, [20, 21], 3)


# step marks

def test_active_spans_cover_every_edge_and_mark_the_decision_finely():
    timing = bbpd.plan([-0.3 * bbpd.T_REF, -0.1 * bbpd.T_REF], 21, 25 * PS, 55 * PS)
    pre, pulses = bbpd.divider_edges(timing["targets"], timing["moduli"])
    tc = [edge for pulse in pulses for edge in pulse]
    spans = bbpd.active_spans(timing, pre, tc)

    def spacing(time):
        inside = [step for start, stop, step in spans if start <= time <= stop]
        return min(inside) if inside else None

    assert spans[0][0] == 0.0 and spacing(bbpd.POWER_UP_S - 1 * PS)
    assert [span[0] for span in spans] == sorted(span[0] for span in spans)
    for rise in timing["ref_rises"]:
        assert spacing(rise + 60 * PS) == bbpd.FINE_MARK_S
        assert spacing(rise + 120 * PS) == bbpd.MARK_S
        assert spacing(rise + bbpd.T_REF / 2 + 120 * PS) == bbpd.MARK_S
        assert spacing(rise + bbpd.T_REF / 2 - 40 * PS) is None
    for target in timing["targets"]:
        assert spacing(target + 60 * PS) == bbpd.FINE_MARK_S
    for target in timing["targets"][:-1]:
        assert spacing(pre[pre > target + bbpd.EDGE_S][0] + 120 * PS) == bbpd.MARK_S
    for edge in list(pre) + tc:
        assert spacing(edge + 60 * PS) is not None
    gaps = [edge + 150 * PS for edge in pre[:-1]]
    assert any(spacing(gap) is None for gap in gaps)


def test_step_marks_every_spacing_inside_the_spans():
    line = bbpd.step_marks([(0.0, 20 * PS, 4 * PS), (1 * NS, 1 * NS + 8 * PS, 2 * PS)])
    assert line.startswith("vmarks marks 0 pwl(") and line.endswith(")")
    values = np.array(line[line.index("(") + 1:-1].split(), float).reshape(-1, 2)
    assert np.allclose(values[:, 0] / PS, [0, 4, 8, 12, 16, 1000, 1002, 1004, 1006])
    assert np.allclose(values[:, 1], [0, 1e-3] * 4 + [0])


def test_step_marks_drop_crowded_marks_where_spans_overlap():
    line = bbpd.step_marks([(0.0, 8 * PS, 2 * PS), (1 * PS, 13 * PS, 4 * PS)])
    values = np.array(line[line.index("(") + 1:-1].split(), float).reshape(-1, 2)
    assert np.allclose(values[:, 0] / PS, [0, 2, 4, 6, 9])
