"""Flow bench: report parsers, the worst slack, the derate, the activity count and the run's reuse."""

import re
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


# Step times and reuse

def test_step_seconds(tmp_path):
    (tmp_path / "1_2_yosys.log").write_text("Elapsed time: 1:02:03.50[h:]min:sec. CPU time: user 1\n")
    (tmp_path / "5_1_grt.log").write_text("Elapsed time: 0:14.36[h:]min:sec.\n")
    (tmp_path / "5_2_route.log").write_text("Elapsed time: 3:32.96[h:]min:sec.\n")
    seconds = flow.step_seconds(tmp_path)
    assert seconds["synthesis"] == pytest.approx(3723.5)
    assert seconds["route"] == pytest.approx(14.36 + 212.96)
    assert "place" not in seconds


def test_digest_follows_every_source(tmp_path):
    for name in flow.SOURCES:
        (tmp_path / name).parent.mkdir(parents=True, exist_ok=True)
        (tmp_path / name).write_text(name)
    before = flow.sources_digest(tmp_path)
    (tmp_path / "flow" / "havrik_logic.sdc").write_text("set_timing_derate -late 1.0\n")
    assert flow.sources_digest(tmp_path) != before
    (tmp_path / "flow" / "run").unlink()
    with pytest.raises(flow.FlowError):
        flow.sources_digest(tmp_path)


def test_finished_run_is_reused(tmp_path, monkeypatch):
    for name in flow.SOURCES:
        (tmp_path / name).parent.mkdir(parents=True, exist_ok=True)
        (tmp_path / name).write_text(name)
    work = tmp_path / "build" / "flow"
    (work / flow.RESULTS).mkdir(parents=True)
    for name in flow.FINAL:
        (work / flow.RESULTS / name).write_text("")
    (work / "sources.sha256").write_text(flow.sources_digest(tmp_path) + "\n")
    started = []
    monkeypatch.setattr(flow, "run_flow", lambda root, folder: started.append(folder))
    assert flow.ensure_flow(tmp_path, work) is False
    (tmp_path / "rtl" / "havrik_next.sv").write_text("changed")
    assert flow.ensure_flow(tmp_path, work) is True
    assert started == [work]


def test_activity_counts_every_register():
    """Each register that the RTL assigns with <= is in the activity testbench's list."""
    rtl = "".join((ROOT / name).read_text() for name in flow.SOURCES if name.endswith(".sv"))
    assigned = set(re.findall(r"^\s*([A-Za-z_]\w*)(?:\[[^\]]*\])*(?:\.\w+)?\s*<=", rtl, re.MULTILINE)) - {"if", "for"}
    listed = set(re.findall(r"`CORE\.(\w+)", (ROOT / "tb" / "logic_activity.sv").read_text()))
    assert assigned and not assigned - listed, sorted(assigned - listed)
