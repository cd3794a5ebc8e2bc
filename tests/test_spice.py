import os
import stat
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import spice  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
NS = 1e-9


def case(name):
    return (CASES / name).read_text()


# clean logs

def test_clean_log_with_model_warnings_passes():
    assert spice.check_log(case("spice_clean.log")) == 0
    assert spice.check_log(case("spice_clean.log"), aborts_allowed=True) == 0


# error logs, every one written by ngspice 45
# The no-vector and no-command logs come from runs that exited 0.

@pytest.mark.parametrize("name, words", [
    ("spice_no_vector.log", "no such vector nosuch"),
    ("spice_no_command.log", "no such command"),
    ("spice_unknown_subckt.log", "unknown subckt"),
    ("spice_no_include.log", "could not find include file"),
    ("spice_no_model.log", "error on line 4"),
    ("spice_undefined_parameter.log", "undefined parameter"),
    ("spice_too_few_parameters.log", "too few parameters"),
    ("spice_singular.log", "singular matrix"),
])
@pytest.mark.parametrize("aborts_allowed", [False, True])
def test_error_log_fails(name, words, aborts_allowed):
    with pytest.raises(spice.BenchError, match="(?i)" + words):
        spice.check_log(case(name), aborts_allowed)


# kinds that have no log of their own here, each added to the clean log

@pytest.mark.parametrize("line", [
    "Error: no such vector v(fb)",
    "  ERROR: fatal error in ngspice, exit(1)",
    "Fatal: out of memory",
    "doAnalyses: error: bad analysis",
    "Error on line 12 or its substitute:",
    "Warning: singular matrix:  check node xbbpd.n3",
    "dc simulation(s) aborted",
    "Unknown model type nmos_xyz - ignored",
    "unknown parameter (nfins)",
    "Unable to open wave.txt for writing",
    "Too many parameters for subcircuit type \"bbpd\" (instance: xbbpd)",
])
def test_each_error_kind_fails(line):
    text = case("spice_clean.log").replace("No. of Data Rows", line + "\nNo. of Data Rows", 1)
    assert line in text
    with pytest.raises(spice.BenchError, match="ngspice: "):
        spice.check_log(text, aborts_allowed=True)


# aborts

def test_tran_abort_fails_unless_allowed():
    text = case("spice_abort_tran.log")
    with pytest.raises(spice.BenchError, match="(?i)timestep too small"):
        spice.check_log(text)
    assert spice.check_log(text, aborts_allowed=True) == 1


def test_aborts_are_counted():
    assert spice.check_log(case("spice_abort_tran.log") * 2, aborts_allowed=True) == 2


@pytest.mark.parametrize("name", ["spice_abort_last.log", "spice_abort_run.log"])
def test_abort_of_the_last_or_only_run_fails(name):
    # ngspice follows these with an error line and exits 1
    with pytest.raises(spice.BenchError):
        spice.check_log(case(name))


@pytest.mark.parametrize("name", ["spice_abort_last.log", "spice_abort_run.log"])
def test_abort_of_the_last_run_counts_as_an_abort_where_allowed(name):
    assert spice.check_log(case(name), aborts_allowed=True) == 1


def test_error_after_the_abort_tail_still_fails():
    text = case("spice_abort_last.log") + "\nError: unknown subckt: xdut\n"
    with pytest.raises(spice.BenchError, match="unknown subckt"):
        spice.check_log(text, aborts_allowed=True)


def test_no_simulation_without_an_abort_fails():
    text = case("spice_clean.log") + "\nError: incomplete or empty netlist\nno simulations run!\n"
    with pytest.raises(spice.BenchError, match="incomplete or empty netlist"):
        spice.check_log(text, aborts_allowed=True)


# stop time

def test_wave_that_reaches_its_stop_time():
    assert spice.reached(np.linspace(0, 20 * NS, 101), 20 * NS)


def test_stop_time_is_compared_as_the_deck_writes_it():
    # the deck writes 2.0004e-8 as 2e-08, so the run ends there
    assert spice.reached(np.linspace(0, 20 * NS, 101), 20.0004 * NS)
    assert not spice.reached(np.linspace(0, 20 * NS, 101), 20.01 * NS)


def test_wave_short_of_its_stop_time():
    assert not spice.reached(np.linspace(0, 19.99 * NS, 101), 20 * NS)
    assert not spice.reached(np.linspace(0, 10 * NS, 101), 20 * NS)
    assert not spice.reached(np.array([]), 20 * NS)


# environment outside signoff

@pytest.fixture
def designing(monkeypatch):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_CORNER", "SIGNOFF_WLF"):
        monkeypatch.delenv(name, raising=False)


@pytest.mark.parametrize("corner, process, vdd, temp, spread", [
    ("tt", "TT", 0.70, 25, 1.0),
    ("ss", "SS", 0.665, 105, 1.2),
    ("ff", "FF", 0.735, -20, 0.8),
])
def test_environment_writes_the_corner(designing, tmp_path, corner, process, vdd, temp, spread):
    env = spice.environment(["bbpd", "retime"], corner=corner, run_dir=tmp_path)
    assert env["corner"] == corner
    assert env["vdd"] == pytest.approx(vdd) and env["temp"] == temp
    assert Path(env["dir"]) == tmp_path

    header = Path(env["header"]).read_text().splitlines()
    model = Path(header[0].split()[1])
    assert model.name == f"7nm_{process}.pm" and model.exists()
    assert f".temp {temp}" in header
    assert f".param vdd={vdd} rfac={spread} cfac={spread} wlf=1.0" in header

    netlist = Path(env["netlist"]).read_text()
    assert ".subckt bbpd " in netlist and ".subckt retime " in netlist

    init = (tmp_path / ".spiceinit").read_text()
    assert "set num_threads=1" in init
    assert f"osdi {spice.OSDI}" in init and spice.OSDI.exists()


def test_environment_sets_the_wire_load_factor(designing, tmp_path):
    env = spice.environment(["bbpd"], corner="tt", wlf=2, run_dir=tmp_path)
    assert env["wlf"] == 2.0
    assert "wlf=2.0" in Path(env["header"]).read_text()


def test_wrong_corner_fails(designing, tmp_path):
    with pytest.raises(spice.BenchError, match="nokit"):
        spice.environment(["bbpd"], corner="nokit", run_dir=tmp_path)
    assert not (tmp_path / "header.sp").exists()


def test_missing_cell_fails(designing, tmp_path):
    with pytest.raises(FileNotFoundError):
        spice.environment(["nocell"], corner="tt", run_dir=tmp_path)


# environment under signoff

def signoff_variables(monkeypatch, tmp_path, vdd="0.665"):
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", vdd)
    monkeypatch.setenv("SIGNOFF_CORNER", "ss")
    monkeypatch.setenv("SIGNOFF_WLF", "2")
    monkeypatch.setenv("SIGNOFF_TEMP", "105")


def test_environment_under_signoff_takes_its_settings(monkeypatch, tmp_path):
    signoff_variables(monkeypatch, tmp_path)
    env = spice.environment(["bbpd"])
    assert env["header"] == str(tmp_path / "header.spice")
    assert env["vdd"] == pytest.approx(0.665) and env["corner"] == "ss" and env["wlf"] == 2.0
    assert env["temp"] == 105.0
    assert not (tmp_path / "header.sp").exists()


def test_environment_under_signoff_refuses_a_garbled_supply(monkeypatch, tmp_path):
    signoff_variables(monkeypatch, tmp_path, vdd="0.7V")
    with pytest.raises(ValueError):
        spice.environment(["bbpd"])


def test_environment_under_signoff_needs_every_file(monkeypatch, tmp_path):
    signoff_variables(monkeypatch, tmp_path)
    monkeypatch.delenv("SIGNOFF_NETLIST")
    with pytest.raises(KeyError):
        spice.environment(["bbpd"])


# runner

DECK = """* runner check
v1 a 0 dc 1
r1 a 0 1k
.tran 1p 10p
.control
run
wrdata wave.txt {vector}
.endc
.end
"""


def test_run_keeps_the_deck_and_the_log(tmp_path):
    log = spice.run(tmp_path, "check", DECK.format(vector="v(a)"))
    assert "No. of Data Rows" in log
    assert (tmp_path / "check.sp").read_text() == DECK.format(vector="v(a)")
    assert (tmp_path / "check.log").read_text() == log


def test_run_fails_on_a_log_error_after_exit_0(tmp_path):
    with pytest.raises(spice.BenchError, match="no such vector"):
        spice.run(tmp_path, "check", DECK.format(vector="v(nosuch)"))
    assert "no such vector" in (tmp_path / "check.log").read_text()


def fake_ngspice(tmp_path, monkeypatch, log_name, code):
    """A stand-in ngspice on PATH that prints a stored log and exits with code."""
    bin_dir = tmp_path / "bin"
    bin_dir.mkdir()
    fake = bin_dir / "ngspice"
    fake.write_text(f"#!/bin/sh\ncat {CASES / log_name}\nexit {code}\n")
    fake.chmod(fake.stat().st_mode | stat.S_IXUSR)
    monkeypatch.setenv("PATH", f"{bin_dir}{os.pathsep}{os.environ['PATH']}")


def test_run_takes_an_abort_of_the_last_analysis_where_allowed(tmp_path, monkeypatch):
    fake_ngspice(tmp_path, monkeypatch, "spice_abort_last.log", 1)
    assert "Timestep too small" in spice.run(tmp_path, "check", "* deck\n.end\n", aborts_allowed=True)
    with pytest.raises(spice.BenchError, match="(?i)timestep too small"):
        spice.run(tmp_path, "check", "* deck\n.end\n")


def test_run_fails_on_exit_1_without_an_abort(tmp_path, monkeypatch):
    fake_ngspice(tmp_path, monkeypatch, "spice_clean.log", 1)
    with pytest.raises(spice.BenchError, match="exited with 1"):
        spice.run(tmp_path, "check", "* deck\n.end\n", aborts_allowed=True)


def test_run_fails_on_a_nonzero_exit(tmp_path, monkeypatch):
    # a stand-in ngspice that writes a clean log and exits 3
    bin_dir = tmp_path / "bin"
    bin_dir.mkdir()
    fake = bin_dir / "ngspice"
    fake.write_text("#!/bin/sh\necho 'No. of Data Rows : 10'\nexit 3\n")
    fake.chmod(fake.stat().st_mode | stat.S_IXUSR)
    monkeypatch.setenv("PATH", f"{bin_dir}{os.pathsep}{os.environ['PATH']}")
    with pytest.raises(spice.BenchError, match="exited with 3"):
        spice.run(tmp_path, "check", DECK.format(vector="v(a)"))


# operating points found by gmin stepping after a singular first try

def test_recovered_singular_passes_only_when_asked():
    text = case("spice_singular_recovered.log")
    assert spice.check_log(text, gmin_recovery=True) == 0
    with pytest.raises(spice.BenchError, match="singular matrix"):
        spice.check_log(text)


@pytest.mark.parametrize("name", ["spice_singular_unrecovered.log", "spice_singular.log"])
def test_singular_without_completed_gmin_stepping_fails(name):
    with pytest.raises(spice.BenchError, match="singular matrix"):
        spice.check_log(case(name), gmin_recovery=True)


def test_recovery_does_not_hide_another_error():
    text = case("spice_singular_recovered.log") + "noise simulation(s) aborted\n"
    with pytest.raises(spice.BenchError, match="aborted"):
        spice.check_log(text, gmin_recovery=True)
