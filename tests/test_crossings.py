"""Collector of the crossing runs, on two real runs and on broken copies of them."""

import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import crossings  # noqa: E402

CASES = ROOT / "tests" / "cases" / "crossings"
GARBLED = ROOT / "tests" / "cases" / "crossings_garbled"


def run(*folders, leave_out=()):
    options = [word for row in leave_out for word in ("--leave-out", row)]
    return subprocess.run([sys.executable, str(ROOT / "benches" / "crossings.py"), *options, *map(str, folders)],
                          capture_output=True, text=True)


def cells(stdout):
    """{(row, crossing): cell} from the printed table."""
    lines = [line for line in stdout.splitlines() if " | " in line]
    header = [word.strip() for word in lines[0].split("|")]
    found = {}
    for line in lines[1:]:
        words = [word.strip() for word in line.split("|")]
        for crossing, word in zip(header[2:], words[2:]):
            found[words[0], crossing] = word
    return found


@pytest.fixture
def copies(tmp_path):
    for name in ("ss_cold", "ff_hot"):
        shutil.copytree(CASES / name, tmp_path / name)
        shutil.copy(CASES / f"{name}.log", tmp_path / f"{name}.log")
    return tmp_path


# known runs

def test_table_of_two_runs():
    done = run(CASES / "ss_cold", CASES / "ff_hot")
    assert done.returncode == 0, done.stderr
    table = cells(done.stdout)
    assert table["range_low", "ss_cold"] == "1.8022 GHz, met"
    assert table["range_low", "ff_hot"] == "3.3232 GHz, met"
    assert table["band_overlap", "ss_cold"] == "26.96 %, met"
    assert table["band_overlap", "ff_hot"] == "32.61 %, met"
    assert table["detector_sign", "ff_hot"] == "0 decisions, met"
    assert "at least 6.5" in done.stdout.splitlines()[3]
    assert "0 of 14 row and crossing pairs missed" in done.stdout


def test_columns_follow_the_order_given():
    done = run(CASES / "ff_hot", CASES / "ss_cold")
    header = done.stdout.splitlines()[0]
    assert header.index("ff_hot") < header.index("ss_cold")
    assert cells(done.stdout)["range_high", "ss_cold"] == "8.1887 GHz, met"


def test_left_out_row_is_not_printed():
    done = run(CASES / "ss_cold", CASES / "ff_hot", leave_out=["divider_wire_x2"])
    assert done.returncode == 0
    assert "divider_wire_x2" not in done.stdout
    assert "divider_7g2" in done.stdout
    assert "0 of 12 row and crossing pairs missed" in done.stdout


def test_missed_row_is_counted(copies):
    log = copies / "ff_hot.log"
    log.write_text(log.read_text().replace("row band_overlap, met on the schematic: 32.61",
                                           "row band_overlap, missed on the schematic: 32.61"))
    done = run(copies / "ss_cold", copies / "ff_hot")
    assert done.returncode == 0
    table = cells(done.stdout)
    assert table["band_overlap", "ff_hot"] == "32.61 %, missed"
    assert table["band_overlap", "ss_cold"] == "26.96 %, met"
    assert "1 of 14 row and crossing pairs missed" in done.stdout


def test_verdict_line_with_two_limits(tmp_path):
    log = tmp_path / "ss_cold.log"
    log.write_text("row duty, missed: 55.1 % (at least 46, at most 54) at ss_cold wlf=1.0\n")
    assert crossings.read_verdicts(log) == {"duty": ("missed", "at least 46, at most 54")}


# missing and broken inputs

def test_missing_values_file_fails(copies):
    (copies / "ff_hot" / "spec" / "values.csv").unlink()
    done = run(copies / "ss_cold", copies / "ff_hot")
    assert done.returncode == 1
    assert "values.csv: no such file" in done.stderr


def test_missing_log_fails(copies):
    (copies / "ss_cold.log").unlink()
    done = run(copies / "ss_cold", copies / "ff_hot")
    assert done.returncode == 1
    assert "ss_cold.log: no such file" in done.stderr


def test_log_without_row_lines_fails(copies):
    (copies / "ss_cold.log").write_text("Traceback (most recent call last):\n")
    done = run(copies / "ss_cold", copies / "ff_hot")
    assert done.returncode == 1
    assert "no row lines" in done.stderr


def test_missing_figure_fails(copies):
    values = copies / "ff_hot" / "spec" / "values.csv"
    values.write_text("".join(line for line in values.read_text().splitlines(keepends=True)
                              if not line.startswith("detector_sign,")))
    done = run(copies / "ss_cold", copies / "ff_hot")
    assert done.returncode == 1
    assert cells(done.stdout)["detector_sign", "ff_hot"] == "no value"
    assert "detector_sign is met but values.csv has no value" in done.stderr


def test_row_not_measured_fails(copies):
    log = copies / "ss_cold.log"
    text = log.read_text().replace(
        "row detector_sign, met on the schematic: 0 decisions (at most 0) at ss_cold wlf=1.0",
        "row detector_sign, not measured: bench bbpd failed at ss_cold wlf=1.0")
    log.write_text(text)
    values = copies / "ss_cold" / "spec" / "values.csv"
    values.write_text(values.read_text().replace("detector_sign,ss_cold wlf=1.0,0.0,decisions,schematic\n", ""))
    done = run(copies / "ss_cold", copies / "ff_hot")
    assert done.returncode == 1
    assert cells(done.stdout)["detector_sign", "ss_cold"] == "not measured"
    assert "ss_cold: detector_sign was not measured" in done.stderr


def test_row_absent_from_one_run_fails(copies):
    log = copies / "ff_hot.log"
    log.write_text("".join(line for line in log.read_text().splitlines(keepends=True)
                           if not line.startswith("row range_low,")))
    done = run(copies / "ss_cold", copies / "ff_hot")
    assert done.returncode == 1
    assert "ff_hot: range_low was not run" in done.stderr


def test_run_of_another_crossing_fails(copies):
    shutil.copy(copies / "ss_cold" / "spec" / "values.csv", copies / "ff_hot" / "spec" / "values.csv")
    done = run(copies / "ss_cold", copies / "ff_hot")
    assert done.returncode == 1
    assert "ff_hot: range_low was measured at ss_cold wlf=1.0" in done.stderr


def test_garbled_values_fail():
    with pytest.raises(crossings.CollectError, match="range_high has the value '8.18B7'"):
        crossings.read_values(GARBLED / "ss_cold" / "spec" / "values.csv")


@pytest.mark.parametrize("line, message", [
    ("range_low,ss_cold wlf=1.0,nan,GHz,schematic\n", "has the value 'nan'"),
    ("range_low,ss_cold wlf=1.0,,GHz,schematic\n", "has the value ''"),
    ("range_low,ss_cold wlf=1.0,1.8\n", "3 fields, 5 expected"),
    ("range_low,ss_cold wlf=1.0,1.9,GHz,schematic\n", "a second value of range_low"),
])
def test_broken_value_line_fails(copies, line, message):
    values = copies / "ss_cold" / "spec" / "values.csv"
    values.write_text(values.read_text() + line)
    with pytest.raises(crossings.CollectError, match=message):
        crossings.read_values(values)


def test_wrong_header_fails(tmp_path):
    values = tmp_path / "values.csv"
    values.write_text("row,value\nrange_low,1.8\n")
    with pytest.raises(crossings.CollectError, match="header"):
        crossings.read_values(values)


def test_verdict_without_limits_fails(tmp_path):
    log = tmp_path / "ss_cold.log"
    log.write_text("row range_low, met on the schematic: 1.8022 GHz at ss_cold wlf=1.0\n")
    with pytest.raises(crossings.CollectError, match="no limits"):
        crossings.read_verdicts(log)
