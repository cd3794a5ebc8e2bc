import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "model"))
sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import jitter_budget as jb  # noqa: E402
import ring_noise  # noqa: E402

KT = 1.380649e-23 * 300.0
EDGES = {"reference": 0.0, "divider": 0.0, "retime": 0.0, "detector": 0.0}


def flat(node_count=3, points=32, h=300.0, white=1e-22, flicker=0.0):
    grid = np.arange(points) / points
    isf = {f"r{k}": (grid, np.full(points, h)) for k in range(node_count)}
    noise = {f"r{k}": (np.full(points, white), np.full(points, flicker)) for k in range(node_count)}
    return isf, noise


# ring spectrum

def test_constant_sensitivity_gives_h_squared_times_noise():
    isf, noise = flat(h=300.0, white=1e-22, flicker=2e-17)
    parts, (white, flicker) = jb.ring_spectrum(isf, noise)
    assert white == pytest.approx(3 * 300.0 ** 2 * 1e-22)
    assert flicker == pytest.approx(3 * 300.0 ** 2 * 2e-17)


def test_odd_sensitivity_keeps_white_but_cancels_flicker():
    points = 64
    grid = np.arange(points) / points
    h = 400.0 * np.sin(2 * math.pi * grid)
    isf = {"r0": (grid, h)}
    noise = {"r0": (np.full(points, 1e-22), np.full(points, 1e-17))}
    _, (white, flicker) = jb.ring_spectrum(isf, noise)
    assert white == pytest.approx(400.0 ** 2 / 2 * 1e-22, rel=1e-3)
    assert flicker == pytest.approx(0.0, abs=1e-12 * 400.0 ** 2 * 1e-17)


def test_noise_only_where_the_sensitivity_is():
    points = 32
    grid = np.arange(points) / points
    h = np.where(grid < 0.5, 200.0, 0.0)
    quiet = np.where(grid < 0.5, 0.0, 1e-22)
    loud = np.where(grid < 0.5, 1e-22, 0.0)
    isf = {"r0": (grid, h)}
    low = jb.ring_spectrum(isf, {"r0": (quiet, quiet * 0)})[1][0]
    high = jb.ring_spectrum(isf, {"r0": (loud, loud * 0)})[1][0]
    assert high > 10 * max(low, 1e-40)


@pytest.mark.parametrize("change", ["nodes", "negative", "nan", "few"])
def test_ring_spectrum_refuses(change):
    isf, noise = flat()
    if change == "nodes":
        noise = {"x": noise["r0"]}
    elif change == "negative":
        noise["r1"] = (-noise["r1"][0], noise["r1"][1])
    elif change == "nan":
        noise["r2"] = (noise["r2"][0] * np.nan, noise["r2"][1])
    else:
        noise["r0"] = (noise["r0"][0][:3], noise["r0"][1][:3])
    with pytest.raises(jb.BudgetError):
        jb.ring_spectrum(isf, noise)


def test_sensitivity_wraps_round_the_cycle():
    grid = np.array([0.05, 0.3, 0.55, 0.8])
    values = np.array([1.0, 2.0, 3.0, 4.0])
    assert jb.periodic_values(grid, values, [0.0])[0] == pytest.approx(1.6)
    with pytest.raises(jb.BudgetError):
        jb.periodic_values(grid + 1, values, [0.0])


# ring's accumulated delay and phase noise

def test_white_accumulation_is_the_random_walk():
    white = 4e-17
    assert jb.accumulated_sigma(white, 0.0, 4e-9) == pytest.approx(math.sqrt(white * 4e-9 / 2))
    assert jb.accumulated_sigma(white, 0.0, 16e-9) == pytest.approx(2 * jb.accumulated_sigma(white, 0.0, 4e-9))


def test_phase_noise_falls_20_db_a_decade_for_white():
    psd = jb.dco_psd(np.array([1e5, 1e6]), 4e-17, 0.0)
    levels = jb.phase_noise_dbc(psd, 6.25e9)
    assert levels[0] - levels[1] == pytest.approx(20.0)
    # L(1 MHz) of white noise S: 10 log10(f0^2 S / (2 f^2) / 2)... written out
    expected = 10 * math.log10((2 * math.pi * 6.25e9) ** 2 * 4e-17 / (2 * math.pi * 1e6) ** 2 / 2)
    assert levels[1] == pytest.approx(expected)


# loop

def first_order(f_mhz, bandwidth_mhz=10.0):
    return 1 / (1 + 1j * f_mhz / bandwidth_mhz)


TONES = [(f, first_order(f)) for f in (0.01, 0.5, 1.0, 2.0, 4.0, 8.0, 16.0, 32.0, 64.0, 120.0)]


def test_transfer_follows_the_tones_and_extends_them():
    assert jb.transfer_at(8e6, TONES)[0] == pytest.approx(first_order(8.0))
    below = jb.transfer_at(0.001e6, TONES)[0]
    assert abs(1 - below) == pytest.approx(abs(1 - first_order(0.01)) * 0.01, rel=1e-6)
    above = jb.transfer_at(240e6, TONES)[0]
    assert abs(above) == pytest.approx(abs(first_order(120.0)) / 2, rel=1e-6)


def test_input_noise_passes_the_loop_and_ring_noise_its_complement():
    sigma = 1e-12
    inputs = dict(EDGES, retime=sigma)
    rms, f, parts = jb.budget((0.0, 0.0), inputs, TONES, 250e6)
    # white input through a first-order 10 MHz loop: 2 sigma^2 / f_ref * 10 MHz * atan(f/10 MHz)
    expected = math.sqrt(2 * sigma ** 2 / 250e6 * 10e6 * (math.atan(10.0) - math.atan(1e-3)))
    assert rms["retime"] == pytest.approx(expected, rel=0.03)
    assert rms["total"] == pytest.approx(rms["retime"])
    assert rms["ring_white"] == 0.0

    ring = (4e-17, 0.0)
    rms, _, _ = jb.budget(ring, EDGES, TONES, 250e6)
    # |1 - H|^2 S_x for white FM and a first-order loop: S / (4 pi^2) / (f^2 + fc^2)
    fc = 10e6
    expected = math.sqrt(4e-17 / (4 * math.pi ** 2) / fc * (math.atan(1e8 / fc) - math.atan(1e4 / fc)))
    assert rms["ring_white"] == pytest.approx(expected, rel=0.03)


def test_a_wider_loop_passes_more_input_and_less_ring():
    wide = [(f, first_order(f, 30.0)) for f, _ in TONES]
    inputs = dict(EDGES, reference=1e-12)
    narrow_rms, _, _ = jb.budget((4e-17, 0.0), inputs, TONES, 250e6)
    wide_rms, _, _ = jb.budget((4e-17, 0.0), inputs, wide, 250e6)
    assert wide_rms["reference"] > narrow_rms["reference"]
    assert wide_rms["ring_white"] < narrow_rms["ring_white"]


@pytest.mark.parametrize("inputs", [{"reference": 1e-12}, dict(EDGES, divider=float("nan")),
                                    dict(EDGES, detector=-1e-12)])
def test_budget_refuses_missing_or_garbled_sources(inputs):
    with pytest.raises(jb.BudgetError):
        jb.budget((1e-17, 0.0), inputs, TONES, 250e6)


def test_transfer_refuses_a_single_or_repeated_tone():
    with pytest.raises(jb.BudgetError):
        jb.transfer_at(1e6, TONES[:1])
    with pytest.raises(jb.BudgetError):
        jb.transfer_at(1e6, [TONES[0], TONES[0]])


def test_detector_sigma_adds_the_edges_and_the_ring():
    ring = (4e-17, 0.0)
    inputs = dict(EDGES, retime=1e-12)
    ring_only = math.sqrt(4e-17 * 4e-9 / 2)
    assert jb.detector_sigma(ring, inputs, 4e-9) == pytest.approx(math.sqrt(1e-24 + ring_only ** 2))


def test_table_round_trip(tmp_path):
    f = np.array([1e4, 1e5, 1e6])
    parts = {"ring_white": jb.dco_psd(f, 4e-17, 0.0), "reference": np.full(3, 1e-33)}
    jb.write_table(tmp_path / "budget.csv", f, parts, 6.25e9)
    frequencies, levels = jb.read_table(tmp_path / "budget.csv")
    assert list(frequencies) == pytest.approx(list(f))
    assert levels["ring_white"][2] == pytest.approx(jb.phase_noise_dbc(parts["ring_white"][2], 6.25e9), abs=1e-3)
    (tmp_path / "bad.csv").write_text("f_hz,ring\n1e4,-80\n1e5,x\n1e6,-100\n")
    with pytest.raises(jb.BudgetError):
        jb.read_table(tmp_path / "bad.csv")


# ring noise bench: kicks

def test_kick_response_reads_a_known_delay_under_a_drifting_period():
    period, charge = 160e-12, 0.5e-15
    kicks = np.array([20.3, 26.3, 32.3]) * period
    shifts = np.array([0.2e-12, -0.3e-12, 0.05e-12])
    count = np.arange(40)
    edges = count * period + 0.0002e-12 * count ** 2 / 2
    for kick, shift in zip(kicks, shifts):
        edges = edges + np.where(edges > kick, shift, 0.0)
    delays, fitted = ring_noise.kick_response(edges, kicks, charge)
    assert delays * charge == pytest.approx(shifts, abs=0.003e-12)
    assert fitted == pytest.approx(period, rel=1e-3)


def test_kick_response_needs_edges_on_both_sides():
    edges = np.arange(10) * 160e-12
    with pytest.raises(ring_noise.NoiseError):
        ring_noise.kick_response(edges, [8.6 * 160e-12], 0.5e-15)


def test_kick_phases():
    edges = np.arange(5) * 100e-12
    assert ring_noise.kick_phases(edges, [125e-12, 390e-12]) == pytest.approx([0.25, 0.9])
    with pytest.raises(ring_noise.NoiseError):
        ring_noise.kick_phases(edges, [450e-12])


def test_kick_plan_steps_each_node_through_the_cycle():
    plan = ring_noise.kick_plan(160e-12, per_node=4)
    assert [node for node, _ in plan[:3]] == ["r0", "r1", "r2"]
    times = np.array([time for node, time in plan if node == "r1"])
    phases = ((times - ring_noise.SETTLE) / 160e-12) % 1
    assert np.all(np.diff(phases) == pytest.approx(3 / 12))


def test_probed_subckt_adds_the_nodes_as_ports():
    text = ".subckt dco en out\n+ vdd vss\nm1 out en vdd vdd p\n.ends dco\n.subckt other a\n.ends\n"
    probed = ring_noise.probed_subckt(text)
    assert probed.splitlines()[:3] == [".subckt dco_probe en out", "+ vdd vss", "+ r0 r1 r2"]
    assert "other" not in probed
    with pytest.raises(ring_noise.NoiseError):
        ring_noise.probed_subckt(".subckt dcox a\n.ends\n")


# ring noise bench: spectra and outliers

def test_read_spectrum_squares_the_density(tmp_path):
    path = tmp_path / "s.txt"
    path.write_text(" frequency onoise_spectrum\n 1e3 2e-11\n 1e9 1e-11\n")
    f, density = ring_noise.read_spectrum(path)
    assert list(density) == pytest.approx([4e-22, 1e-22])
    path.write_text(" frequency onoise_spectrum\n 1e3 abc\n 1e9 1e-11\n")
    with pytest.raises(ring_noise.NoiseError):
        ring_noise.read_spectrum(path)
    with pytest.raises(ring_noise.NoiseError):
        ring_noise.read_spectrum(tmp_path / "missing.txt")


def test_outliers_are_replaced_by_their_neighbours():
    white = np.full(16, 1e-22)
    white[5] = 1e-14
    flicker = np.full(16, 1e-17)
    clean, clean_flicker, dropped = ring_noise.clean_points(white, flicker)
    assert dropped == [5]
    assert clean[5] == pytest.approx(1e-22)
    white[[1, 3, 7, 9, 11]] = 1e-14
    with pytest.raises(ring_noise.NoiseError):
        ring_noise.clean_points(white, flicker)


def test_kt_over_c_scale():
    # a sanity anchor for the units: thermal current noise of 1 kOhm
    assert 4 * KT / 1e3 == pytest.approx(1.657e-23, rel=1e-3)
