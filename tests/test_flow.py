"""Flow bench: report parsers, the worst slack, the derate, the activity count, the run and the pre-route power."""

import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import flow  # noqa: E402

CASES = ROOT / "tests" / "cases" / "flow"


def slow_session():
    return (CASES / "timing_slow.log").read_text()


def typical_session():
    return (CASES / "timing_typical.log").read_text()


# Routing

def test_route_takes_the_last_count():
    assert flow.route_violations((CASES / "route.log").read_text()) == 0


def test_route_left_violations():
    text = (CASES / "route.log").read_text() + "[INFO DRT-0199]   Number of violations = 3.\n"
    assert flow.route_violations(text) == 3


def test_route_without_a_count_fails():
    with pytest.raises(flow.FlowError):
        flow.route_violations("[INFO DRT-0267] cpu time = 00:00:22\n")


# Sections, units and period

def test_session_sections():
    found = flow.sections(slow_session())
    assert {"units", "period", "setup", "hold", "late derated", "late plain", "early derated",
            "early plain", "end"} <= set(found)


def test_session_cut_short_fails():
    text = slow_session()
    with pytest.raises(flow.FlowError):
        flow.sections(text[:text.index("== hold")])


def test_missing_section_fails():
    found = flow.sections(slow_session().replace("== period", "== periods"))
    with pytest.raises(flow.FlowError):
        flow.section(found, "period")


@pytest.mark.parametrize("line, unit", [(" time 1ps", 1e-3), (" time 1ns", 1.0), (" time 10ps", 1e-2)])
def test_time_unit(line, unit):
    assert flow.time_unit_ns(f"{line}\n capacitance 1fF\n") == pytest.approx(unit)


def test_time_unit_missing_fails():
    with pytest.raises(flow.FlowError):
        flow.time_unit_ns(" capacitance 1fF\n")


def test_period_in_ns():
    found = flow.sections(slow_session())
    unit = flow.time_unit_ns(found["units"])
    assert flow.period_ns(found["period"], unit) == pytest.approx(4.0)
    assert flow.period_ns("ref_clk 4.000000\n", 1.0) == pytest.approx(4.0)


def test_period_garbled_fails():
    with pytest.raises(flow.FlowError):
        flow.period_ns("ref_clk four\n", 1e-3)


# Slack

def test_setup_takes_the_worst_group():
    found = flow.sections(slow_session())
    assert flow.worst_slack_ns(found["setup"], 1e-3, "setup") == pytest.approx(-2.0670879)


def test_hold_slack():
    found = flow.sections(slow_session())
    assert flow.worst_slack_ns(found["hold"], 1e-3, "hold") == pytest.approx(0.0495306)


ROW = "{name} (DFFASRHQNx1_ASAP7_75t_R) {required:.4f} {actual:.4f} {slack:.4f} ({verdict})"


def rows(pairs, kind):
    lines = []
    for name, (required, actual) in pairs:
        slack = required - actual if kind == "setup" else actual - required
        verdict = "MET" if slack >= 0 else "VIOLATED"
        lines.append(ROW.format(name=name, required=required, actual=actual, slack=slack, verdict=verdict))
    return "\n".join(lines) + "\n"


@pytest.mark.parametrize("kind", ["setup", "hold"])
def test_worst_slack_in_either_order(kind):
    first = ("a/D", (2000.0, 1500.0) if kind == "setup" else (50.0, 150.0))
    second = ("b/D", (2000.0, 1800.0) if kind == "setup" else (50.0, 90.0))
    for pairs in ([first, second], [second, first]):
        assert flow.worst_slack_ns(rows(pairs, kind), 1e-3, kind) == pytest.approx(0.2 if kind == "setup" else 0.04)


def test_negative_slack_keeps_its_sign():
    text = rows([("a/D", (2000.0, 2300.0)), ("b/D", (2000.0, 1900.0))], "setup")
    assert flow.worst_slack_ns(text, 1e-3, "setup") == pytest.approx(-0.3)


def test_hold_read_as_setup_fails():
    text = rows([("a/D", (50.0, 150.0))], "hold")
    with pytest.raises(flow.FlowError):
        flow.worst_slack_ns(text, 1e-3, "setup")


def test_garbled_slack_row_fails():
    found = flow.sections(slow_session())
    with pytest.raises(flow.FlowError):
        flow.worst_slack_ns(found["setup"].replace("-2067.0879 (VIOLATED)", "-2067.0879x (VIOLATED)"), 1e-3,
                            "setup")


def test_verdict_against_sign_fails():
    found = flow.sections(slow_session())
    with pytest.raises(flow.FlowError):
        flow.worst_slack_ns(found["setup"].replace("-2067.0879 (VIOLATED)", "-2067.0879 (MET)"), 1e-3, "setup")


def test_no_paths_fails():
    with pytest.raises(flow.FlowError):
        flow.worst_slack_ns("No paths found.\n", 1e-3, "setup")


# Derate

def test_derate_from_the_reports():
    found = flow.sections(slow_session())
    late = flow.derate_pct(found["late derated"], found["late plain"], late=True)
    early = flow.derate_pct(found["early derated"], found["early plain"], late=False)
    assert late == pytest.approx(5.0, abs=1e-3)
    assert early == pytest.approx(5.0, abs=1e-3)


def test_derate_cell_arcs_only():
    found = flow.sections(slow_session())
    arcs = flow.cell_arcs(found["late plain"])
    assert arcs[("ref_lost$_DFFE_PN0P_/CLK", "^", "ref_lost$_DFFE_PN0P_/QN", "^")] == pytest.approx(121.886726)
    assert arcs[("_5476_/A", "^", "_5476_/Y", "v")] == pytest.approx(51.378651)
    assert len(arcs) == 7
    assert not any(pin_out == "reg_rdata[4]" for _, _, pin_out, _ in arcs)


def path(delays):
    lines = ["      Delay        Time   Description"]
    time = 0.0
    for index, delay in enumerate(delays):
        lines.append(f"   0.000000 {time:11.6f} ^ u{index}/A (INVx1_ASAP7_75t_R)")
        time += delay
        lines.append(f"{delay:11.6f} {time:11.6f} v u{index}/Y (INVx1_ASAP7_75t_R)")
    lines.append(f"            {time:11.6f}   data arrival time")
    return "\n".join(lines) + "\n"


def test_derate_takes_the_longest_arc():
    assert flow.derate_pct(path([21.0, 41.2]), path([20.0, 40.0]), late=True) == pytest.approx(3.0)
    assert flow.derate_pct(path([41.2, 21.0]), path([40.0, 20.0]), late=True) == pytest.approx(3.0)
    assert flow.derate_pct(path([19.6, 38.0]), path([20.0, 40.0]), late=False) == pytest.approx(5.0)
    assert flow.derate_pct(path([38.0, 19.6]), path([40.0, 20.0]), late=False) == pytest.approx(5.0)


def test_derate_missing_is_zero():
    plain = path([20.0, 40.0])
    assert flow.derate_pct(plain, plain, late=True) == pytest.approx(0.0)
    assert flow.derate_pct(plain, plain, late=False) == pytest.approx(0.0)


def test_derate_wrong_way_is_negative():
    plain = path([20.0, 40.0])
    assert flow.derate_pct(path([19.0, 38.0]), plain, late=True) == pytest.approx(-5.0)
    assert flow.derate_pct(path([21.0, 42.0]), plain, late=False) == pytest.approx(-5.0)


def test_derate_without_shared_arcs_fails():
    with pytest.raises(flow.FlowError):
        flow.derate_pct(path([21.0]), "No paths found.\n", late=True)


# Power and area

def test_power_total_in_mw():
    assert flow.power_mw(typical_session()) == pytest.approx(0.4379954)


def test_power_without_total_fails():
    with pytest.raises(flow.FlowError):
        flow.power_mw(typical_session().replace("Total", "Sum"))


def test_power_in_other_units_fails():
    with pytest.raises(flow.FlowError):
        flow.power_mw(typical_session().replace("(Watts)", "(mW)"))


def test_area_leaves_out_fill_and_taps():
    found = flow.sections(typical_session())
    assert flow.logic_area_um2(found["area"]) == pytest.approx(1437.00 - 744.70 - 10.24)


def test_area_rows_that_do_not_add_up_fail():
    text = typical_session().replace("332.13", "132.13")
    with pytest.raises(flow.FlowError):
        flow.logic_area_um2(text[text.index("Cell type report"):])


def test_area_without_total_fails():
    text = typical_session().replace("  Total", "  All")
    with pytest.raises(flow.FlowError):
        flow.logic_area_um2(text[text.index("Cell type report"):])


# Activity

def test_activity_rates():
    rates = flow.activity((CASES / "activity.log").read_text())
    assert rates["registers"] == pytest.approx(53638 / (703 * 2048))
    assert rates["inputs"] == pytest.approx(926 / (23 * 2048))


@pytest.mark.parametrize("old, new", [
    ("locked_cycles = 2048", "locked_cycles = 2000"),
    ("register_toggles = 53638\n", ""),
    ("assert_failures = 0", "assert_failures = 2"),
    ("register_bits = 703", "register_bits = 0"),
    ("input_toggles = 926", "input_toggles = many"),
])
def test_activity_bad_runs_fail(old, new):
    text = (CASES / "activity.log").read_text()
    assert old in text
    with pytest.raises(flow.FlowError):
        flow.activity(text.replace(old, new))


def test_activity_testbench_counts(tmp_path):
    """The lock run itself, whose inputs toggle only through early."""
    rates = flow.measure_activity(ROOT, tmp_path)
    text = (tmp_path / "activity.log").read_text()
    assert "register_bits = " in text
    assert 0.0 < rates["registers"] < 0.5
    assert 0.0 < rates["inputs"] < 1.0 / 23 + 1e-9


# Step times

def test_step_seconds(tmp_path):
    (tmp_path / "1_2_yosys.log").write_text("Elapsed time: 1:02:03.50[h:]min:sec. CPU time: user 1\n")
    (tmp_path / "5_1_grt.log").write_text("Elapsed time: 0:14.36[h:]min:sec.\n")
    (tmp_path / "5_2_route.log").write_text("Elapsed time: 3:32.96[h:]min:sec.\n")
    seconds = flow.step_seconds(tmp_path)
    assert seconds["synthesis"] == pytest.approx(3723.5)
    assert seconds["route"] == pytest.approx(14.36 + 212.96)
    assert "place" not in seconds


def test_activity_counts_every_register():
    """Each register that the RTL assigns with <= is in the activity testbench's list."""
    rtl = "".join(path.read_text() for path in flow.logic_sources(ROOT))
    assigned = set(re.findall(r"^\s*([A-Za-z_]\w*)(?:\[[^\]]*\])*(?:\.\w+)?\s*<=", rtl, re.MULTILINE)) - {"if", "for"}
    listed = set(re.findall(r"`CORE\.(\w+)", (ROOT / "tb" / "logic_activity.sv").read_text()))
    assert assigned and not assigned - listed, sorted(assigned - listed)


# The run

def test_run_folder_is_the_bench_own():
    assert flow.run_folder(ROOT, {"SIGNOFF_DIR": "/tmp/signoff/flow/tt"}) == Path("/tmp/signoff/flow/tt/flow")
    assert flow.run_folder(ROOT, {}) == ROOT / "build" / "flow"


def test_logic_sources_leave_out_the_wrapper(tmp_path):
    (tmp_path / "rtl").mkdir()
    for name in ("havrik_logic.sv", "havrik_cosim.sv", "havrik_next.sv", "havrik_pkg.sv", "notes.txt"):
        (tmp_path / "rtl" / name).write_text("")
    # the package first, as Icarus needs it
    assert [path.name for path in flow.logic_sources(tmp_path)] == ["havrik_pkg.sv", "havrik_logic.sv",
                                                                    "havrik_next.sv"]
    (tmp_path / "rtl" / "havrik_logic.sv").unlink()
    with pytest.raises(flow.FlowError):
        flow.logic_sources(tmp_path)


def test_flow_takes_the_same_sources():
    text = subprocess.run([str(ROOT / "flow" / "run"), "-s", "print-VERILOG_FILES"], cwd=ROOT, capture_output=True,
                          text=True, check=True).stdout
    assert text.split(":", 1)[1].split() == [str(path) for path in flow.logic_sources(ROOT)]


# Figures

def corner(period=4.0, setup=0.1, hold=0.02, late=5.0, early=5.0, name="slow"):
    return {"period_ns": period, f"setup_slack_{name}_ns": setup, f"hold_slack_{name}_ns": hold,
            "derate_late_pct": late, "derate_early_pct": early}


def test_flow_figures_keep_each_corner_and_the_least_derate():
    slow = corner(setup=-0.066, hold=0.05, late=5.0, early=5.2)
    fast = corner(setup=1.2, hold=0.013, late=5.4, early=4.8, name="fast")
    rates = {"registers": 0.036, "inputs": 0.019}
    for first, second in ((slow, fast), (dict(slow), dict(fast))):
        figures = dict(flow.flow_figures(0, first, second, flow.sections(typical_session()), rates))
        assert figures["setup_slack_slow_ns"] == pytest.approx(-0.066)
        assert figures["hold_slack_fast_ns"] == pytest.approx(0.013)
        assert figures["derate_late_pct"] == pytest.approx(5.0)
        assert figures["derate_early_pct"] == pytest.approx(4.8)
        assert figures["derate_pct"] == pytest.approx(4.8)
        assert figures["power_mw"] == pytest.approx(0.4379954)
    swapped = dict(flow.flow_figures(0, corner(late=4.7), corner(late=5.3, name="fast"),
                                     flow.sections(typical_session()), rates))
    assert swapped["derate_late_pct"] == pytest.approx(4.7) and swapped["derate_pct"] == pytest.approx(4.7)


def test_flow_figures_refuse_two_periods():
    with pytest.raises(flow.FlowError):
        flow.flow_figures(0, corner(), corner(period=3.0, name="fast"), flow.sections(typical_session()),
                          {"registers": 0.036, "inputs": 0.019})


def recorded_flow(monkeypatch, sessions):
    def run_flow(root, work):
        logs = work / flow.LOGS
        logs.mkdir(parents=True)
        (logs / "5_2_route.log").write_text((CASES / "route.log").read_text())
        (logs / "1_2_yosys.log").write_text("Elapsed time: 1:17.43[h:]min:sec.\n")

    def timing_session(root, work, name, rates=None):
        assert (rates is not None) == (name == "typical")
        return flow.sections(sessions[name])

    monkeypatch.setattr(flow, "run_flow", run_flow)
    monkeypatch.setattr(flow, "timing_session", timing_session)
    monkeypatch.setattr(flow, "measure_activity", lambda root, folder: flow.activity((CASES / "activity.log").read_text()))


def test_main_on_a_recorded_run(monkeypatch, tmp_path, capsys):
    sessions = {name: (CASES / f"timing_{name}.log").read_text() for name in ("slow", "fast", "typical")}
    recorded_flow(monkeypatch, sessions)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert flow.main() == 0
    printed = dict(re.findall(r"^(\w+) = (\S+)$", capsys.readouterr().out, re.MULTILINE))
    assert printed["route_violations"] == "0"
    assert printed["period_ns"] == "4.0000"
    assert printed["setup_slack_slow_ns"] == "-2.0671"
    assert printed["hold_slack_slow_ns"] == "0.0495"
    assert printed["setup_slack_fast_ns"] == "0.6084"
    assert printed["hold_slack_fast_ns"] == "0.0273"
    assert printed["derate_pct"] == "5.000"
    assert printed["power_mw"] == "0.4380"
    assert printed["activity_registers"] == f"{53638 / (703 * 2048):.5f}"


def test_main_fails_on_a_garbled_fast_session(monkeypatch, tmp_path):
    sessions = {name: (CASES / f"timing_{name}.log").read_text() for name in ("slow", "fast", "typical")}
    sessions["fast"] = sessions["fast"].replace("== hold", "== holds")
    recorded_flow(monkeypatch, sessions)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(flow.FlowError):
        flow.main()


# Pre-route power

def test_platform_values():
    text = "TC_NLDM_LIB_FILES: /a/x.lib.gz /a/y.lib\nDONT_USE_CELLS: *x1p*_ASAP7* SDF*\nTIEHI_CELL_AND_PORT: T H\n"
    found = flow.platform_values(text, ("TC_NLDM_LIB_FILES", "DONT_USE_CELLS", "TIEHI_CELL_AND_PORT"))
    assert found["TC_NLDM_LIB_FILES"] == ["/a/x.lib.gz", "/a/y.lib"]
    assert found["DONT_USE_CELLS"] == ["*x1p*_ASAP7*", "SDF*"]
    with pytest.raises(flow.FlowError):
        flow.platform_values(text.replace("DONT_USE_CELLS: *x1p*_ASAP7* SDF*", "DONT_USE_CELLS:"),
                             ("TC_NLDM_LIB_FILES", "DONT_USE_CELLS"))


def test_dont_use_matches_the_patterns(tmp_path):
    library = tmp_path / "cells.lib"
    library.write_text('library (x) {\n  cell (INVx1_ASAP7_75t_R) {\n  }\n  cell ("INVxp33_ASAP7_75t_R") {\n  }\n'
                       "  cell (SDFHx1_ASAP7_75t_R) {\n  }\n}\n")
    assert flow.dont_use([library], ["*xp*_ASAP7*", "SDF*"]) == ["INVxp33_ASAP7_75t_R", "SDFHx1_ASAP7_75t_R"]


@pytest.fixture(scope="module")
def typical_rvt(tmp_path_factory):
    folder = tmp_path_factory.mktemp("liberty")
    values = flow.platform(ROOT, folder)
    return flow.unpacked([name for name in values["TC_NLDM_LIB_FILES"] if "_RVT_" in name], folder)


TINY = """module havrik_logic(ref_clk, a, y, q);
  input ref_clk, a;
  output y, q;
  wire qn;
  INVx1_ASAP7_75t_R u1 (.A(a), .Y(y));
  DFFHQNx1_ASAP7_75t_R r1 (.CLK(ref_clk), .D(a), .QN(qn));
  INVx1_ASAP7_75t_R u2 (.A(qn), .Y(q));
endmodule
"""


def tiny_power(folder, libraries, load_y, load_q, rates):
    (folder / "tiny.v").write_text(TINY)
    (folder / "tiny.sdc").write_text("create_clock -name ref_clk -period 4000 [get_ports ref_clk]\n"
                                     f"set_load {load_y} [get_ports y]\nset_load {load_q} [get_ports q]\n")
    return flow.netlist_power_mw(folder / "tiny.v", libraries, folder / "tiny.sdc", rates, folder)


def switching_mw(load_ff, rate, vdd=0.7, period=4e-9):
    return 0.5 * load_ff * 1e-15 * vdd ** 2 * rate / period * 1e3


def test_pre_route_power_of_an_input_net(typical_rvt, tmp_path):
    """10 fF more on the inverter that the input drives adds its switching power at the input activity alone."""
    rates = {"registers": 0.0, "inputs": 0.5}
    added = tiny_power(tmp_path, typical_rvt, 20, 0, rates) - tiny_power(tmp_path, typical_rvt, 10, 0, rates)
    assert added == pytest.approx(switching_mw(10, 0.5), rel=0.02)
    rates = {"registers": 0.5, "inputs": 0.0}
    assert tiny_power(tmp_path, typical_rvt, 20, 0, rates) == pytest.approx(tiny_power(tmp_path, typical_rvt, 10, 0, rates))


def test_pre_route_power_of_a_register_net(typical_rvt, tmp_path):
    """The same on the inverter behind the register, at the register activity alone."""
    rates = {"registers": 1.0, "inputs": 0.0}
    added = tiny_power(tmp_path, typical_rvt, 0, 10, rates) - tiny_power(tmp_path, typical_rvt, 0, 0, rates)
    assert added == pytest.approx(switching_mw(10, 1.0), rel=0.02)
    rates = {"registers": 0.0, "inputs": 1.0}
    assert tiny_power(tmp_path, typical_rvt, 0, 10, rates) == pytest.approx(tiny_power(tmp_path, typical_rvt, 0, 0, rates))


@pytest.mark.parametrize("rates", [{"registers": 0.03}, {"registers": 0.03, "inputs": -0.1},
                                   {"registers": "0.03", "inputs": 0.02}])
def test_pre_route_power_refuses_a_missing_or_garbled_activity(rates, typical_rvt, tmp_path):
    with pytest.raises(flow.FlowError, match="activity"):
        tiny_power(tmp_path, typical_rvt, 10, 10, rates)


def test_pre_route_power_report_in_mw():
    found = flow.sections((CASES / "pre_route_power.log").read_text())
    assert flow.power_mw(found["power"]) == pytest.approx(0.8459886)


def test_synthesis_maps_every_cell(typical_rvt, tmp_path):
    """A counter with an asynchronous reset, through the bench's own script, leaves only kit cells."""
    source = tmp_path / "havrik_logic.sv"
    source.write_text("module havrik_logic(input logic ref_clk, rst_n, output logic [3:0] count);\n"
                      "  always_ff @(negedge ref_clk or negedge rst_n)\n"
                      "    if (!rst_n) count <= '0; else count <= count + 4'd1;\n"
                      "endmodule\n")
    netlist = tmp_path / "netlist.v"
    excluded = flow.dont_use(typical_rvt, ["*x1p*_ASAP7*", "*xp*_ASAP7*", "SDF*", "ICG*"])
    (tmp_path / "synth.ys").write_text(flow.synthesis_script([source], typical_rvt, excluded,
                                                             ["TIEHIx1_ASAP7_75t_R", "H"],
                                                             ["TIELOx1_ASAP7_75t_R", "L"], netlist))
    flow.run_tool(["yosys", "-q", "-s", str(tmp_path / "synth.ys")], tmp_path, "synthesis")
    text = netlist.read_text()
    assert len(re.findall(r"^\s*DFF\w*_ASAP7_75t_R\s", text, re.MULTILINE)) == 4
    assert "$_" not in text
