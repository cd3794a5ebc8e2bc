"""The SDC's derate on the synthesised logic, the short check of the planted layout fault."""

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import flow  # noqa: E402


def test_derate_script_sources_the_reports_after_the_sdc(tmp_path):
    text = flow.derate_script(["slow_a.lib", "slow_b.lib"], "netlist.v", "logic.sdc", "derate.tcl")
    lines = text.splitlines()
    assert lines[:2] == ["read_liberty slow_a.lib", "read_liberty slow_b.lib"]
    assert lines.index("read_sdc logic.sdc") < lines.index("source derate.tcl") < lines.index('puts "== end"')
    assert f"link_design {flow.TOP}" in lines


def test_sdc_derates_the_synthesised_logic_five_percent_early_and_late(tmp_path):
    late, early = flow.pre_route_derate(ROOT, tmp_path / "derate")
    assert late == pytest.approx(5.0, abs=0.01)
    assert early == pytest.approx(5.0, abs=0.01)
