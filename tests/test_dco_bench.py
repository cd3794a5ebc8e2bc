import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import dco  # noqa: E402
import measure  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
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


# ngspice log

def test_clean_log_with_model_warnings_passes():
    dco.check_log((CASES / "dco_ngspice_clean.log").read_text())


def test_error_log_fails():
    with pytest.raises(dco.BenchError, match="no such vector"):
        dco.check_log((CASES / "dco_ngspice_error.log").read_text())


def test_aborted_transients_are_counted_or_fail():
    log = ("No. of Data Rows : 240\ndoAnalyses: TRAN:  Timestep too small; time = 1.55e-09\n"
           "tran simulation(s) aborted\n") * 2
    assert dco.check_log(log) == 2
    assert dco.check_log("No. of Data Rows : 1507\n") == 0
    with pytest.raises(dco.BenchError, match="Timestep too small"):
        dco.check_log(log, aborts_allowed=False)


@pytest.mark.parametrize("line", [
    "Error: unknown subckt: xdco en pol dco",
    "ngspice.c: Error: singular matrix",
    "Error: no such vector v(outx)",
    "run simulation(s) aborted",
])
def test_other_errors_fail(line):
    with pytest.raises(dco.BenchError):
        dco.check_log("Circuit: * dco\n" + line + "\nNo. of Data Rows : 12\n")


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
