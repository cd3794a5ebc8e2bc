"""Logic tests: the Icarus testbenches, the reset figure, a Verilator lint and the wrapper build."""

import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import logic_reset  # noqa: E402
import spice  # noqa: E402

RTL = ROOT / "rtl" / "havrik_logic.sv"
# the package first, for Icarus
SOURCES = [ROOT / "rtl" / "havrik_pkg.sv", ROOT / "rtl" / "havrik_next.sv", RTL]
COSIM = ROOT / "rtl" / "havrik_cosim.sv"
BENCHES = ROOT / "tb"
CASES = ROOT / "tests" / "cases"


def tool(name):
    path = shutil.which(name)
    assert path, f"{name} is not on PATH"
    return path


def figures(text):
    pattern = re.compile(r"^(\w+) = (-?\d+(?:\.\d+)?)$", re.MULTILINE)
    return {name: float(value) for name, value in pattern.findall(text)}


def run_bench(tmp_path, bench, extra=()):
    image = tmp_path / f"{bench}.vvp"
    build = subprocess.run(
        [tool("iverilog"), "-g2012", "-o", str(image), *map(str, SOURCES), *map(str, extra),
         str(BENCHES / f"{bench}.sv")],
        capture_output=True, text=True)
    assert build.returncode == 0, build.stdout + build.stderr
    run = subprocess.run([tool("vvp"), "-n", str(image)], capture_output=True, text=True, timeout=600)
    assert run.returncode == 0, run.stdout + run.stderr
    return run.stdout


def test_rtl_lint():
    for top, sources in (("havrik_logic", SOURCES), ("havrik_cosim", [COSIM, *SOURCES])):
        lint = subprocess.run([tool("verilator"), "--lint-only", "-Wall", "--top-module", top]
                              + [str(source) for source in sources], capture_output=True, text=True)
        assert lint.returncode == 0, lint.stdout + lint.stderr


# Directed cases of the lock detector and the missing-reference detector, in run order
LOCK_CASES = [f"{gear}_{case}" for gear in ("high", "low") for case in (
    "sum_at_lock_sum", "sum_past_lock_sum", "late_sum_at_lock_sum", "late_sum_past_lock_sum",
    "run_at_limit", "run_past_limit", "tcr_short", "tcr_extra")]
DIRECTED = (["wake_waits_for_gains", "wake_count_slower", "wake_count_faster", "wake_count_none", "wake_low_gear_kp"]
            + LOCK_CASES[:8] + ["high_sum_at_lol_sum", "high_early_excess"]
            + ["high_tail_parked", "high_tail_at_limit", "high_tail_past_limit", "high_tail_late_past_limit"]
            + ["high_late_excess"] + LOCK_CASES[8:14]
            + ["low_tail_parked", "low_tail_balanced", "low_tail_at_limit", "low_tail_past_limit"] + LOCK_CASES[14:]
            + ["locked_sum_past_lock_sum", "locked_sum_at_lol_sum", "locked_late_sum_at_lol_sum",
               "locked_early_excess", "locked_late_excess"]
            + [f"ref_lost_{level}_{count}" for level in ("high", "low") for count in ("one_short", "at_limit")]
            + ["ref_lost_return", "wake_tail_parked", "wake_tail_balanced", "wake_tail_ki_doubled",
               "wake_tail_ki_saturated", "guard_top", "guard_below_top", "guard_bottom", "guard_above_bottom"]
            + ["gains_typical", "gains_saturated", "gains_largest_product", "gains_uneven", "gains_n20", "gains_n26",
               "gains_n26_reset", "gains_n26_reset_capped", "gains_n20_low_saturated", "gains_n20_high_saturated"])


def directed_verdicts(text):
    return re.findall(r"^directed = (\S+) (\S+)", text, re.MULTILINE)


def test_logic_bench(tmp_path):
    output = run_bench(tmp_path, "havrik_logic_tb")
    values = figures(output)
    verdicts = directed_verdicts(output)
    assert [name for name, _ in verdicts] == DIRECTED
    assert [name for name, verdict in verdicts if verdict != "pass"] == []
    assert values["directed_failures"] == 0
    assert "logic_tb: PASS" in output
    assert values["failures"] == 0
    assert values["rule_kp_changes"] >= 4
    assert values["sync_checks"] >= 500
    assert values["cold_start_cycles"] < 750
    assert (values["wake_trim_up_trials"], values["wake_trim_down_trials"]) == (3, 2)
    # regression bound for this DCO; the relock row itself is judged on the model
    assert values["relock_cycles"] < 100


def test_next_state_matches_reference(tmp_path):
    """The next state for both decisions equals the reference's, edge by edge from random registers."""
    output = run_bench(tmp_path, "havrik_next_tb", [BENCHES / "havrik_logic_reference.sv"])
    values = figures(output)
    assert "next_tb: PASS" in output
    assert values["next_mismatches"] == 0
    assert values["next_edges"] >= 4000
    assert values["next_checks"] == 24 * values["next_edges"]
    # every state visited, and the decision moved the next state on a good part of the edges
    assert min(values[f"next_visits_{state}"] for state in range(11)) >= 200
    assert values["next_decided"] >= values["next_edges"] / 5


def test_reset(tmp_path):
    output = run_bench(tmp_path, "havrik_logic_reset_tb")
    assert "logic_reset_tb: PASS" in output
    assert logic_reset.reset_unknown(output) == 0


# Figure assembly of the reset bench
def test_reset_figure_pass():
    assert logic_reset.reset_unknown((CASES / "logic_reset_pass.log").read_text()) == 0


def test_reset_figure_counts_unknowns():
    assert logic_reset.reset_unknown((CASES / "logic_reset_fail.log").read_text()) == 2


@pytest.mark.parametrize("text", [
    (CASES / "logic_reset_garbled.log").read_text(),
    "",
    "reset_checks = 404\nreset_unknown = 0\n",
    "reset_checks = 5\nreset_unknown = 0\nlogic_reset_tb: PASS\n",
    "reset_checks = 404\nreset_unknown = 0\nlogic_reset_tb: FAIL\n",
])
def test_reset_figure_refuses_bad_logs(text):
    with pytest.raises(spice.BenchError):
        logic_reset.reset_unknown(text)


def test_reset_bench_command():
    run = subprocess.run([sys.executable, str(ROOT / "benches" / "logic_reset.py")],
                         cwd=ROOT, capture_output=True, text=True, timeout=600)
    assert run.returncode == 0, run.stdout + run.stderr
    assert re.search(r"^reset_unknown = 0$", run.stdout, re.MULTILINE)


def test_cosim_builds():
    tool("verilator")
    build = subprocess.run([tool("make"), "-f", str(ROOT / "rtl" / "rtl.mk"), "cosim"],
                           cwd=ROOT, capture_output=True, text=True, timeout=600)
    assert build.returncode == 0, build.stdout + build.stderr
    assert (ROOT / "build" / "logic" / "havrik_cosim.so").is_file()


# Register reset values: the gains and lock limits the model runs at typical were made with
def reset_values():
    pattern = re.compile(r"localparam logic (?:\[\d+:0\] )?(\w+_RESET)\s*=\s*\d+'d(\d+);")
    return {name: int(value) for name, value in pattern.findall(RTL.read_text())}


def test_reset_gains():
    values = reset_values()
    # KP in eighths of a fine unit, KI in 1/256 ps
    assert values["KP_HI_RESET"] == values["KP_LO_RESET"] == 2
    assert values["KI_HI_RESET"] / 256 == pytest.approx(0.203, abs=0.002)
    assert values["KI_LO_RESET"] / 256 == pytest.approx(0.051, abs=0.002)
    assert (values["LOCK_SUM_RESET"], values["LOL_SUM_RESET"], values["RUN_LIMIT_RESET"]) == (12, 31, 16)


def test_reset_wake_and_search():
    values = reset_values()
    assert (values["N_RESET"], values["W_RESET"], values["M_RESET"]) == (25, 16, 0)
    assert re.search(r"localparam logic\s+POL_RESET\s*=\s*1'b1;", RTL.read_text())
