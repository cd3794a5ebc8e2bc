import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import measure  # noqa: E402

CASES = Path(__file__).parent / "cases"


def square(frequency, duty=0.5, stop=5e-9, step=1e-13, delay=0.0):
    time = np.arange(0, stop, step)
    phase = ((time - delay) * frequency) % 1.0
    return time, np.where((phase < duty) & (time >= delay), 0.7, 0.0)


# wrdata files

def test_reads_named_columns():
    wave = measure.read_wrdata(CASES / "wrdata_good.txt", ["v(fb)", "v(ref)"])
    assert list(wave["time"]) == [0.0, 1e-12, 2e-12]
    assert list(wave["v(ref)"]) == [0.7, 0.7, 0.0]
    assert list(wave["v(fb)"]) == [0.0, 0.35, 0.7]


@pytest.mark.parametrize("case", ["wrdata_missing.txt", "wrdata_garbled.txt", "wrdata_short_row.txt",
                                  "wrdata_no_header.txt", "wrdata_empty.txt", "wrdata_backwards.txt"])
def test_bad_files_fail(case):
    with pytest.raises(measure.WaveError):
        measure.read_wrdata(CASES / case, ["v(fb)"])


def test_missing_column_fails():
    with pytest.raises(measure.WaveError):
        measure.read_wrdata(CASES / "wrdata_good.txt", ["v(early)"])


# edges and frequency

def test_crossings_interpolate_and_tell_edges_apart():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    value = np.array([0.0, 1.0, 1.0, 0.0, 0.0])
    assert measure.crossings(time, value, 0.25, "rise") == pytest.approx([0.25])
    assert measure.crossings(time, value, 0.25, "fall") == pytest.approx([2.75])


def test_frequency_of_known_square():
    time, value = square(6.25e9)
    assert measure.frequency(time, value, 0.35, skip_s=0.5e-9) == pytest.approx(6.25e9, rel=1e-3)
    time, value = square(3.125e9)
    assert measure.frequency(time, value, 0.35) == pytest.approx(3.125e9, rel=1e-3)


def test_frequency_needs_edges():
    time, value = square(1e9, stop=2e-9)
    with pytest.raises(measure.WaveError):
        measure.frequency(time, value, 0.35, skip_s=1.5e-9)


def test_duty_cycle():
    time, value = square(5e9, duty=0.46)
    assert measure.duty_cycle(time, value, 0.35, skip_s=0.1e-9) == pytest.approx(0.46, abs=0.002)
    time, value = square(5e9, duty=0.54)
    assert measure.duty_cycle(time, value, 0.35, skip_s=0.1e-9) == pytest.approx(0.54, abs=0.002)


# tuning range

def test_band_overlap_known_answer():
    # band 0 spans 9.0..8.0, band 1 spans 8.25..7.5: overlap 0.25 of the larger span (1.0)
    overlap = measure.band_overlaps([9.0, 8.25], [8.0, 7.5])
    assert overlap == pytest.approx([25.0])


def test_band_overlap_worst_pair_either_order():
    first = measure.band_overlaps([9.0, 8.5, 7.5], [8.0, 7.5, 6.5])
    assert min(first) == pytest.approx(0.0)
    second = measure.band_overlaps([9.0, 8.0, 7.5], [8.0, 7.0, 6.5])
    assert list(first) != list(second)
    assert min(second) == pytest.approx(0.0)
    assert measure.band_overlaps([9.0, 8.5, 7.8], [8.0, 7.5, 6.5])[1] == pytest.approx(100 * 0.3 / 1.3)


def test_band_gap_is_negative():
    assert measure.band_overlaps([9.0, 7.5], [8.0, 6.5])[0] == pytest.approx(-50.0)


def test_band_table_must_run_the_right_way():
    with pytest.raises(measure.WaveError):
        measure.band_overlaps([8.0, 9.0], [7.0, 8.0])
    with pytest.raises(measure.WaveError):
        measure.band_overlaps([9.0, 8.0], [9.5, 7.0])


# lock

def test_phase_error_sign():
    reference = np.arange(10) * 4e-9
    assert measure.phase_errors(reference, reference + 3e-12, 4e-9) == pytest.approx(np.full(10, 3e-12))
    assert measure.phase_errors(reference, reference - 3e-12, 4e-9) == pytest.approx(np.full(10, -3e-12))


def test_phase_error_fails_without_nearby_edge():
    reference = np.arange(4) * 4e-9
    with pytest.raises(measure.WaveError):
        measure.phase_errors(reference, reference[:2], 4e-9)


def test_lock_test_passes_a_limit_cycle():
    errors = 4e-12 * np.where(np.arange(40) % 2, 1.0, -1.0)
    locked, largest, drift = measure.lock_test(errors)
    assert locked and largest == pytest.approx(4e-12) and abs(drift) < 0.1e-12


def test_lock_test_rejects_drift():
    # 0.3 ps a cycle, all inside +/-7.5 ps: the drift alone fails it (design-review R9)
    errors = (np.arange(40) - 30) * 0.3e-12
    locked, largest, drift = measure.lock_test(errors)
    assert not locked and drift == pytest.approx(0.3e-12)
    locked, _, drift = measure.lock_test(-errors)
    assert not locked and drift == pytest.approx(-0.3e-12)


def test_lock_test_accepts_slow_drift_that_50ppm_would_refuse():
    errors = (np.arange(20) - 10) * 0.15e-12 + 3e-12 * np.where(np.arange(20) % 2, 1, -1)
    assert measure.lock_test(errors)[0]


def test_lock_test_rejects_large_error():
    errors = np.zeros(20)
    errors[5] = 8e-12
    assert not measure.lock_test(errors)[0]
    errors[5] = -8e-12
    assert not measure.lock_test(errors)[0]


def test_lock_test_needs_cycles():
    with pytest.raises(measure.WaveError):
        measure.lock_test(np.zeros(19))


# time interval error

def test_tie_peak_to_peak_known():
    period = 160e-12
    edges = np.arange(100) * period + 5e-12 * np.sin(np.arange(100))
    assert measure.tie_peak_to_peak(edges, period) == pytest.approx(
        np.ptp(5e-12 * np.sin(np.arange(100))), rel=1e-6)


def test_tie_sees_a_frequency_offset():
    period = 160e-12
    edges = np.arange(100) * period * (1 + 1e-4)
    assert measure.tie_peak_to_peak(edges, period) == pytest.approx(99 * period * 1e-4, rel=1e-3)


def test_tie_fails_on_missing_edge():
    edges = np.delete(np.arange(20) * 160e-12, 7)
    with pytest.raises(measure.WaveError):
        measure.tie_peak_to_peak(edges, 160e-12)
