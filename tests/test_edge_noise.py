import math
import os
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import edge_noise  # noqa: E402
import measure  # noqa: E402
from spice import BenchError  # noqa: E402

CASES = Path(__file__).parent / "cases"
BOLTZMANN = 1.380649e-23


# sums

def test_sigma_on_known_numbers():
    # sqrt(4e-24 * 10e-12 / 2) / 1e-4
    assert edge_noise.timing_sigma(4e-24, 10e-12, 1e-4) == pytest.approx(4.4721e-14, rel=1e-4)


def test_sigma_scales_with_tau_and_current_but_not_its_sign():
    base = edge_noise.timing_sigma(4e-24, 10e-12, 1e-4)
    assert edge_noise.timing_sigma(4e-24, 20e-12, 1e-4) == pytest.approx(base * math.sqrt(2))
    assert edge_noise.timing_sigma(4e-24, 10e-12, 2e-4) == pytest.approx(base / 2)
    assert edge_noise.timing_sigma(4e-24, 10e-12, -1e-4) == pytest.approx(base)


@pytest.mark.parametrize("density, tau, current", [
    (0.0, 10e-12, 1e-4), (-4e-24, 10e-12, 1e-4), (float("nan"), 10e-12, 1e-4),
    (4e-24, 0.0, 1e-4), (4e-24, 10e-12, 0.0), (4e-24, 10e-12, float("inf")),
])
def test_sigma_refuses_bad_inputs(density, tau, current):
    with pytest.raises(BenchError):
        edge_noise.timing_sigma(density, tau, current)


def test_detector_sigma_on_known_numbers():
    # sqrt(1e-23 * 20e-12 / 2) / (1e-4 * 0.5)
    assert edge_noise.detector_sigma(1e-23, 1e-4, 20e-12, 0.5) == pytest.approx(2e-13)
    assert edge_noise.detector_sigma(1e-23, 1e-4, 20e-12, -0.5) == pytest.approx(2e-13)
    assert edge_noise.detector_sigma(1e-23, 2e-4, 20e-12, 0.5) == pytest.approx(1e-13)
    with pytest.raises(BenchError):
        edge_noise.detector_sigma(1e-23, 1e-4, 20e-12, 0.0)
    with pytest.raises(BenchError):
        edge_noise.detector_sigma(1e-23, 0.0, 20e-12, 0.5)


def test_root_sum_square():
    assert edge_noise.root_sum_square([3e-15, 4e-15]) == pytest.approx(5e-15)


# edges

def ramp(start, stop, rising=True, top=1.0):
    time = np.arange(0, 1e-9, 0.1e-12)
    value = np.clip((time - start) / (stop - start), 0, 1) * top
    return time, value if rising else top - value


def test_edge_shape_of_a_linear_rise():
    time, value = ramp(100e-12, 200e-12)
    crossing, slew, tau = edge_noise.edge_shape(time, value, 1.0, "rise", 140e-12)
    assert crossing == pytest.approx(150e-12, abs=1e-15)
    assert slew == pytest.approx(1e10, rel=1e-3)
    assert tau == pytest.approx(60e-12, rel=1e-3)


def test_edge_shape_of_a_linear_fall_has_a_negative_slew():
    time, value = ramp(100e-12, 150e-12, rising=False)
    crossing, slew, tau = edge_noise.edge_shape(time, value, 1.0, "fall", 130e-12)
    assert crossing == pytest.approx(125e-12, abs=1e-15)
    assert slew == pytest.approx(-2e10, rel=1e-3)
    assert tau == pytest.approx(30e-12, rel=1e-3)


def test_edge_shape_takes_the_edge_nearest_the_anchor():
    time, first = ramp(100e-12, 200e-12)
    second = np.clip((time - 600e-12) / 100e-12, 0, 1)
    value = np.where(time < 400e-12, first, 0) + second
    assert edge_noise.edge_shape(time, value, 1.0, "rise", 600e-12)[0] == pytest.approx(650e-12, abs=1e-15)
    assert edge_noise.edge_shape(time, value, 1.0, "rise", 200e-12)[0] == pytest.approx(150e-12, abs=1e-15)


def test_edge_shape_fails_on_the_wrong_edge_a_far_edge_or_a_short_swing():
    time, value = ramp(100e-12, 200e-12)
    with pytest.raises(measure.WaveError):
        edge_noise.edge_shape(time, value, 1.0, "fall", 150e-12)
    with pytest.raises(measure.WaveError):
        edge_noise.edge_shape(time, value, 1.0, "rise", 500e-12)
    time, value = ramp(100e-12, 200e-12, top=0.7)
    with pytest.raises(measure.WaveError):
        edge_noise.edge_shape(time, value, 1.0, "rise", 170e-12)


# ngspice output

def test_spectrum_is_read_as_a_power_density():
    density = edge_noise.read_spectrum(CASES / "edge_noise_spectrum.txt")
    expected = np.mean([(5.7386e-12 * (1 + 0.01 * k)) ** 2 for k in range(6)])
    assert density == pytest.approx(expected, rel=1e-6)


@pytest.mark.parametrize("name", ["edge_noise_spectrum_garbled.txt", "edge_noise_spectrum_no_column.txt",
                                  "edge_noise_spectrum_sloped.txt", "edge_noise_spectrum_short_row.txt",
                                  "edge_noise_spectrum_missing.txt", "wrdata_empty.txt"])
def test_bad_spectrum_fails(name):
    with pytest.raises(measure.WaveError):
        edge_noise.read_spectrum(CASES / name)


def test_sense_values_need_a_number():
    assert edge_noise.sense_values("v(sense) = -4.38e-07\nv(sense) = 1e-6\n") == [-4.38e-07, 1e-6]
    with pytest.raises(BenchError):
        edge_noise.sense_values("No. of Data Rows : 1\n")
    with pytest.raises(BenchError):
        edge_noise.sense_values("v(sense) = 4.3x8e-07\n")


def test_node_names_drop_device_internals_and_branches(tmp_path):
    path = tmp_path / "nodes.txt"
    path.write_text(" time  n.xa.nn1#di  out  time  vsrc#branch  xa.mid\n 0 0 0 0 0 0\n")
    assert edge_noise.node_names(path) == ["out", "xa.mid"]
    path.write_text(" out  xa.mid\n 0 0\n")
    with pytest.raises(measure.WaveError):
        edge_noise.node_names(path)


def test_frozen_deck_senses_the_difference_of_two_outputs():
    env = {"header": "h.sp", "netlist": "n.sp"}
    deck = edge_noise.frozen_deck(env, "t", [], {"a": 0.1, "b": 0.2, "c": 0.3}, {"a": 1, "c": -1})
    assert "vhold0 a 0 dc 0.1" in deck
    assert "hsense0 sense sense0 vhold0 1" in deck
    assert "hsense1 sense0 0 vhold2 -1" in deck
    assert ".option sparse" in deck
    with pytest.raises(BenchError):
        edge_noise.frozen_deck(env, "t", [], {"a": 0.1}, {"x": 1})


# frozen bias on a resistor into a capacitor, whose noise current is 4kT/R

def rc_env(folder):
    (folder / "header.sp").write_text(".temp 25\n.param vdd=1.0 rfac=1 cfac=1 wlf=1\n")
    (folder / "netlist.sp").write_text("* no cells\n")
    (folder / ".spiceinit").write_text("set num_threads=1\n")
    return {"header": str(folder / "header.sp"), "netlist": str(folder / "netlist.sp"), "dir": folder,
            "vdd": 1.0, "corner": "tt", "wlf": 1.0, "temp": 25.0}


@pytest.mark.parametrize("edge, levels", [("rise", "0 {vdd}"), ("fall", "{vdd} 0")])
def test_resistor_noise_into_a_ramped_capacitor(tmp_path, edge, levels):
    env = rc_env(tmp_path)
    low, high = levels.split()
    circuit = ["r1 src out 2k", "c1 out 0 10f"]
    sources = [f"vsrc src 0 pwl(0 {low} 100p {low} 300p {high})"]
    wave, names = edge_noise.simulate(env, "rc", circuit, sources, 500e-12)
    crossing, sigma, note = edge_noise.stage_jitter(env, "rc", circuit, wave, names, "out", edge, 200e-12)

    density = edge_noise.read_spectrum(tmp_path / "rc_out_noise.txt")
    assert density == pytest.approx(4 * BOLTZMANN * 298.15 / 2e3, rel=0.03)
    source = float(np.interp(crossing, wave["time"], wave["src"]))
    current = (source - 0.5) / 2e3
    _, _, tau = edge_noise.edge_shape(wave["time"], wave["out"], 1.0, edge, crossing)
    assert sigma == pytest.approx(math.sqrt(density * tau / 2) / abs(current), rel=0.02)
    assert f"out {edge}" in note


def test_a_current_against_the_edge_fails(monkeypatch):
    time, value = ramp(100e-12, 200e-12)
    wave = {"time": time, "out": value}
    monkeypatch.setattr(edge_noise, "frozen_noise", lambda *args, **kwargs: (1e-23, [-1e-5]))
    env = {"vdd": 1.0}
    with pytest.raises(BenchError, match="against the rise edge"):
        edge_noise.stage_jitter(env, "t", [], wave, ["out"], "out", "rise", 150e-12)
    monkeypatch.setattr(edge_noise, "frozen_noise", lambda *args, **kwargs: (1e-23, [1e-5]))
    assert edge_noise.stage_jitter(env, "t", [], wave, ["out"], "out", "rise", 150e-12)[1] > 0


def detector_wave(decides=True):
    time = np.arange(0, 300e-12, 0.1e-12)

    def line(points):
        return np.interp(time, [t for t, _ in points], [v for _, v in points])

    low = 0.0 if decides else 0.4
    return {
        "time": time,
        "ref_clk": line([(0, 0), (90e-12, 0), (110e-12, 0.7), (300e-12, 0.7)]),
        "fb": line([(0, 0), (85e-12, 0), (105e-12, 0.7), (300e-12, 0.7)]),
        "xbbpd.outa": line([(0, 0.7), (100e-12, 0.7), (120e-12, 0.35), (150e-12, low), (300e-12, low)]),
        "xbbpd.outb": line([(0, 0.7), (100e-12, 0.7), (120e-12, 0.35), (150e-12, 0.7), (300e-12, 0.7)]),
        "xbbpd.dd": line([(0, 0), (100e-12, 0), (130e-12, 0.7), (300e-12, 0.7)]),
        "xbbpd.dn": line([(0, 0.7), (100e-12, 0.7), (130e-12, 0), (300e-12, 0)]),
    }


def test_detector_window_bias_and_sigma(monkeypatch):
    wave = detector_wave()
    frozen = {}

    def fake(env, title, circuit, bias, outputs, probes=()):
        frozen.update(bias)
        assert outputs == {"xbbpd.x1": 1, "xbbpd.x2": -1}
        return 1e-23, [2e-6, 2e-6 + 0.5e-7, 2e-6 + 0.5e-7]

    monkeypatch.setattr(edge_noise, "frozen_noise", fake)
    sigma, note = edge_noise.detector_jitter({"vdd": 0.7}, [], wave, list(wave)[1:], 100e-12, 95e-12)
    # the mean falls from 0.7 to its lowest 0.35, 90 % of the way at 118 ps; frozen at 109 ps
    assert frozen["xbbpd.dd"] == pytest.approx(0.7 * 9 / 30, abs=1e-3)
    # dd - dn moves from -0.7 to 0.14 V over the 18 ps window, gm is 100 uS
    assert sigma == pytest.approx(math.sqrt(1e-23 * 18e-12 / 2) / (1e-4 * 0.84), rel=1e-2)
    assert "window 18 ps" in note


def test_detector_without_a_decision_fails(monkeypatch):
    monkeypatch.setattr(edge_noise, "frozen_noise", lambda *args, **kwargs: (1e-23, [0.0, 1e-7, 1e-7]))
    wave = detector_wave(decides=False)
    with pytest.raises(measure.WaveError):
        edge_noise.detector_jitter({"vdd": 0.7}, [], wave, list(wave)[1:], 100e-12, 95e-12)
