import shutil
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import wire_table  # noqa: E402
from wire_table import TableError  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
BAD = CASES / "wire_x2_bad"
RUNS = ["dco_tt", "bbpd_ss", "loop_tt"]
DCO_LOG = Path("dco_tt/spec/dco/tt_wlf_2.0/command.log")
DCO_VALUES = Path("dco_tt/spec/values.csv")


@pytest.fixture
def runs(tmp_path):
    shutil.copytree(CASES / "wire_x2", tmp_path / "wire_x2")
    return tmp_path / "wire_x2"


def swap_in(folder, path, case):
    shutil.copy(BAD / case, folder / path)


# known runs

def test_known_runs():
    table, times = wire_table.assemble(CASES / "wire_x2", RUNS)
    assert table == [
        ("dco", "tt", "fmin_ghz", 2.6143),
        ("dco", "tt", "fmax_ghz", 9.0217),
        ("dco", "tt", "overlap_min_pct", 29.41),
        ("dco", "tt", "fine_step_mhz", 3.912),
        ("dco", "tt", "prop0_units", 0.11),
        ("dco", "tt", "prop1_units", 0.224),
        ("dco", "tt", "prop2_units", 0.45),
        ("dco", "tt", "power_mw", 1.0532),
        ("bbpd", "ss", "wrong_signs", 0.0),
        ("bbpd", "ss", "offset_ps", -0.213),
        ("loop", "tt", "locked", 1.0),
        ("loop", "tt", "lock_error_max_ps", 5.318),
        ("loop", "tt", "dj_pp_ps", 8.734),
        ("loop", "tt", "power_analog_mw", 1.2207),
        ("loop", "tt", "model_error_pct", 24.12),
    ]
    assert times == {"dco_tt": (1404, 1391), "bbpd_ss": (1710, 1688), "loop_tt": (1530, 2904)}


def test_rows_map_to_their_own_figures():
    rows = wire_table.row_figures()
    assert rows["range_low"] == "dco.fmin_ghz"
    assert rows["range_high"] == "dco.fmax_ghz"
    assert rows["detector_sign"] == "bbpd.wrong_signs"


def test_main_prints_both_tables(capsys):
    assert wire_table.main([str(CASES / "wire_x2"), *RUNS]) == 0
    out = capsys.readouterr().out
    assert "| bbpd | ss | offset_ps | -0.213 |" in out
    assert "| loop_tt | 1530 | 2904 |" in out


# missing runs and figures

def test_missing_values_file_fails(runs):
    (runs / DCO_VALUES).unlink()
    with pytest.raises(TableError, match="values.csv is missing"):
        wire_table.assemble(runs, RUNS)


def test_missing_log_fails(runs):
    (runs / DCO_LOG).unlink()
    with pytest.raises(TableError, match="command.log is missing"):
        wire_table.assemble(runs, RUNS)


def test_missing_run_fails(runs):
    with pytest.raises(TableError, match="0 run folders of bbpd at tt"):
        wire_table.assemble(runs, ["bbpd_tt"])


def test_missing_figure_fails(runs):
    swap_in(runs, "loop_tt/spec/loop/tt_wlf_2.0/command.log", "loop_log_no_jitter.log")
    (runs / "loop_tt/spec/values.csv").write_text(
        "row,where,value,unit,netlist\nlock_typical,tt wlf=2.0,1.0,1 = locked,configured\n")
    with pytest.raises(TableError, match="no figure dj_pp_ps"):
        wire_table.assemble(runs, ["loop_tt"])


def test_unfinished_bench_fails(runs):
    swap_in(runs, DCO_LOG, "dco_log_unfinished.log")
    with pytest.raises(TableError, match="did not finish"):
        wire_table.assemble(runs, ["dco_tt"])


def test_failed_bench_fails(runs):
    swap_in(runs, DCO_LOG, "dco_log_failed.log")
    with pytest.raises(TableError, match="exited with 1"):
        wire_table.assemble(runs, ["dco_tt"])


def test_unknown_run_fails(runs):
    with pytest.raises(TableError, match="not BENCH_CORNER"):
        wire_table.assemble(runs, ["duty_tt"])


def test_failure_exits_nonzero(runs, capsys):
    (runs / DCO_LOG).unlink()
    assert wire_table.main([str(runs), *RUNS]) == 1
    assert "command.log is missing" in capsys.readouterr().err


# garbled values

@pytest.mark.parametrize("case", ["values_garbled.csv", "values_nan.csv"])
def test_garbled_row_value_fails(runs, case):
    swap_in(runs, DCO_VALUES, case)
    with pytest.raises(TableError, match="is not a number"):
        wire_table.assemble(runs, ["dco_tt"])


def test_values_without_header_fail(runs):
    swap_in(runs, DCO_VALUES, "values_no_header.csv")
    with pytest.raises(TableError, match="no row, where and value columns"):
        wire_table.assemble(runs, ["dco_tt"])


def test_garbled_printed_value_fails(runs):
    swap_in(runs, DCO_LOG, "dco_log_garbled.log")
    with pytest.raises(TableError, match="fine_step_mhz: '3.9l20' is not a number"):
        wire_table.assemble(runs, ["dco_tt"])


def test_row_and_log_must_agree(runs):
    swap_in(runs, DCO_LOG, "dco_log_other_fmin.log")
    with pytest.raises(TableError, match="fmin_ghz is 2.6143 in values.csv and 2.7143 in the log"):
        wire_table.assemble(runs, ["dco_tt"])


@pytest.mark.parametrize("order", [(-0.213, 0.213), (0.213, -0.213)])
def test_two_printed_values_fail(runs, order):
    log = runs / "bbpd_ss/spec/bbpd/ss_wlf_2.0/command.log"
    text = (BAD / "bbpd_log_two_offsets.log").read_text()
    log.write_text(text.replace("offset_ps = -0.213\noffset_ps = 0.213",
                                f"offset_ps = {order[0]}\noffset_ps = {order[1]}"))
    with pytest.raises(TableError, match="offset_ps printed as -0.213, 0.213"):
        wire_table.assemble(runs, ["bbpd_ss"])


# runs that are not at doubled wire loads

def test_rows_at_single_wire_load_fail(runs):
    swap_in(runs, DCO_VALUES, "values_wlf1.csv")
    with pytest.raises(TableError, match="not tt at wlf 2"):
        wire_table.assemble(runs, ["dco_tt"])


def test_run_folder_at_single_wire_load_fails(runs):
    folder = runs / "dco_tt/spec/dco"
    (folder / "tt_wlf_2.0").rename(folder / "tt_wlf_1.0")
    with pytest.raises(TableError, match="ran at wlf 1.0"):
        wire_table.assemble(runs, ["dco_tt"])


def test_run_without_wire_setting_fails(runs):
    folder = runs / "dco_tt/spec/dco"
    (folder / "tt_wlf_2.0").rename(folder / "tt")
    with pytest.raises(TableError, match="0 run folders"):
        wire_table.assemble(runs, ["dco_tt"])


def test_rows_of_another_corner_fail(runs):
    values = runs / DCO_VALUES
    values.write_text(values.read_text().replace("tt wlf=2.0", "ss wlf=2.0"))
    with pytest.raises(TableError, match="from 'ss wlf=2.0', not tt"):
        wire_table.assemble(runs, ["dco_tt"])


def test_rows_of_figures_not_tabled_are_passed_over(runs):
    values = runs / "loop_tt/spec/values.csv"
    values.write_text(values.read_text() + "power,tt wlf=2.0,nan,mW,configured\n")
    table, _ = wire_table.assemble(runs, ["loop_tt"])
    assert [name for _, _, name, _ in table] == list(wire_table.FIGURES["loop"])
