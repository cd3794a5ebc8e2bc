import math
import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
MODEL = ROOT / "model" / "havrik_model.sv"
LOGIC = ROOT / "rtl" / "havrik_logic.sv"

sys.path.insert(0, str(ROOT / "benches"))
import measure  # noqa: E402


def build(folder, sources):
    binary = folder / "model.vvp"
    subprocess.run(["iverilog", "-g2012", "-s", "havrik_model", "-o", str(binary), *map(str, sources)],
                   check=True, capture_output=True, text=True)
    return binary


def run(binary, *args):
    done = subprocess.run(["vvp", "-n", str(binary), *args], capture_output=True, text=True, timeout=120)
    figures = {}
    for line in done.stdout.splitlines():
        match = re.fullmatch(r"(\w+) = (-?[0-9.]+)", line.strip())
        if match:
            figures[match.group(1)] = float(match.group(2))
    return done.returncode, figures, done.stdout + done.stderr


def read_log(path):
    lines = path.read_text().splitlines()
    assert lines[0].split() == ["cycle", "time_ns", "phase_ps", "early", "fine", "prop", "integral", "band"]
    return [[float(value) for value in line.split()] for line in lines[1:]]


@pytest.fixture(scope="module")
def model(tmp_path_factory):
    return build(tmp_path_factory.mktemp("model"), [MODEL, LOGIC])


# Closed loop at typical

def test_typical_locks(model, tmp_path):
    log = tmp_path / "n25.log"
    status, figures, output = run(model, "+n_div=25", "+cycles=75", f"+log={log}")
    assert status == 0, output
    assert figures["assert_failures"] == 0
    assert figures["locked"] == 1
    assert 1 <= figures["cycles_to_within"] <= figures["cycles_to_lock"] <= 40
    assert abs(figures["first_phase_ps"] + 20.0) < 0.1
    assert figures["preset_band"] == 12
    assert abs(figures["final_integral"] - figures["preset_fine"]) < 2.0

    rows = read_log(log)
    assert [row[0] for row in rows] == list(range(1, 76))
    assert all(abs(b[1] - a[1] - 4.0) < 1e-3 for a, b in zip(rows[1:], rows[2:]))
    phases = [row[2] * 1e-12 for row in rows]
    locked, largest, drift = measure.lock_test(phases)
    assert locked
    assert largest * 1e12 == pytest.approx(max(-figures["last20_min_ps"], figures["last20_max_ps"]), abs=2e-3)
    assert drift * 1e12 == pytest.approx(figures["last20_drift_ps"], abs=2e-4)


def test_presets_sit_on_target(model):
    status, figures, output = run(model, "+n_div=25", "+cycles=20", "+expect_lock=0")
    assert status == 0, output
    assert abs(figures["preset_freq_ghz"] / 6.25 - 1.0) < 4.3e-4
    assert abs(figures["wake_residual_ps"]) <= 40.0


def test_late_start_speeds_the_dco(model, tmp_path):
    log = tmp_path / "late.log"
    status, figures, output = run(model, "+n_div=25", "+cycles=20", "+ref_offset_ps=-20", "+expect_lock=0",
                                  f"+log={log}")
    assert status == 0, output
    assert abs(figures["first_phase_ps"] - 20.0) < 0.1
    rows = read_log(log)
    assert rows[0][3] == 0
    assert rows[5][6] < figures["preset_fine"]


def test_far_preset_does_not_lock(model):
    status, figures, output = run(model, "+n_div=25", "+cycles=40", "+preset_fine=30")
    assert status != 0
    assert figures["locked"] == 0
    assert figures["assert_failures"] > 0
    status, figures, output = run(model, "+n_div=25", "+cycles=40", "+preset_fine=30", "+expect_lock=0")
    assert status == 0, output
    assert figures["locked"] == 0


# Invariant checks, against a copy of the logic with a deliberate fault

FAULTY_WRAPPER = """// Deliberate test bug: band[0] follows the BBPD output between reference edges
// and prop goes unknown at 100 ns.
`timescale 1ps/1fs
module havrik_logic (
  input logic ref_clk, rst_n, early, tcr,
  input logic [4:0] n_div, preset_band, input logic [6:0] preset_fine,
  input logic preset_pol, input logic [3:0] wake_m,
  output logic [4:0] band, output logic [126:0] fine, output logic [2:0] prop,
  output logic pol, output logic [3:0] p, output logic [1:0] s, output logic run_req
);
  logic [4:0] band_core;
  logic [2:0] prop_core;
  logic [14:0] integral;
  havrik_logic_core core (.band(band_core), .prop(prop_core), .*);
  assign integral = core.integral;
  assign band = {band_core[4:1], band_core[0] ^ (FAULT_BAND & early)};
  assign prop = (FAULT_X && $realtime > 100000.0) ? 3'bx : prop_core;
endmodule
"""


@pytest.mark.parametrize("band_fault, x_fault, message", [(1, 0, "code changed"), (0, 1, "unknown value")])
def test_checks_catch_a_faulty_logic(tmp_path, band_fault, x_fault, message):
    core = re.sub(r"\bmodule\s+havrik_logic\b", "module havrik_logic_core", LOGIC.read_text())
    (tmp_path / "core.sv").write_text(core)
    wrapper = FAULTY_WRAPPER.replace("FAULT_BAND", f"1'b{band_fault}").replace("FAULT_X", f"1'b{x_fault}")
    (tmp_path / "faulty.sv").write_text(wrapper)
    binary = build(tmp_path, [MODEL, tmp_path / "core.sv", tmp_path / "faulty.sv"])
    status, figures, output = run(binary, "+n_div=25", "+cycles=40", "+expect_lock=0")
    assert status != 0
    assert figures["assert_failures"] > 0
    assert message in output


# Lock test on given phase errors (ps)

def judge(model, tmp_path, values):
    path = tmp_path / "phases.txt"
    path.write_text("".join(f"{value}\n" for value in values))
    return run(model, f"+phases={path}")


@pytest.mark.parametrize("values, locked", [
    ([5.0] * 20, 1),
    ([-7.5] * 10 + [7.5] * 10, 0),                    # a step, fitted as 1.13 ps a cycle
    ([7.6] + [0.0] * 19, 0),
    ([0.0] * 19 + [-7.6], 0),
    ([-2.4 + 0.25 * k for k in range(20)], 0),
    ([2.4 - 0.25 * k for k in range(20)], 0),
    ([-1.5 + 0.15 * k for k in range(20)], 1),
    ([30.0] * 10 + [1.0] * 20, 1),
])
def test_lock_verdict(model, tmp_path, values, locked):
    status, figures, output = judge(model, tmp_path, values)
    assert status == 0, output
    assert figures["locked"] == locked
    expected, _, drift = measure.lock_test([value * 1e-12 for value in values])
    assert figures["locked"] == int(expected)
    assert figures["last20_drift_ps"] == pytest.approx(drift * 1e12, abs=2e-4)


def test_lock_figures_known_answer(model, tmp_path):
    values = [-20.0, -10.0, -5.0, 8.0] + [1.0] * 16 + [-3.0, 2.0, 6.0, -6.5]
    status, figures, output = judge(model, tmp_path, values)
    assert status == 0, output
    assert figures["cycles_to_within"] == 3
    assert figures["cycles_to_lock"] == 5
    assert figures["last20_min_ps"] == -6.5
    assert figures["last20_max_ps"] == 6.0
    assert figures["locked"] == 1


@pytest.mark.parametrize("text", ["1.0\n" * 19, "1.0\n" * 10 + "one\n" + "1.0\n" * 10, ""])
def test_bad_phase_files_fail(model, tmp_path, text):
    path = tmp_path / "phases.txt"
    path.write_text(text)
    status, figures, output = run(model, f"+phases={path}")
    assert status != 0
    assert "locked" not in figures


def test_missing_phase_file_fails(model, tmp_path):
    status, figures, output = run(model, f"+phases={tmp_path / 'none.txt'}")
    assert status != 0
    assert "locked" not in figures


def test_phase_bound_is_inclusive(model, tmp_path):
    status, figures, _ = judge(model, tmp_path, [7.5, -7.5] * 10)
    assert figures["locked"] == 1
    assert math.isclose(figures["last20_drift_ps"], measure.lock_test([7.5e-12, -7.5e-12] * 10)[2] * 1e12,
                        abs_tol=2e-4)
