#!/usr/bin/env python3
"""Icarus reset test of the loop logic, as the signoff bench logic_reset."""

import re
import shutil
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import spice  # noqa: E402

ROOT = spice.ROOT
SOURCES = [*(ROOT / "rtl" / name for name in ("havrik_pkg.sv", "havrik_next.sv", "havrik_logic.sv")),
           ROOT / "tb" / "havrik_logic_reset_tb.sv"]
CHECKS = 404


def reset_unknown(text):
    """Unknown-output count from the testbench's log; any doubt raises BenchError."""
    if "logic_reset_tb: PASS" not in text and "logic_reset_tb: FAIL" not in text:
        raise spice.BenchError("the reset testbench did not finish")
    values = dict(re.findall(r"^(reset_checks|reset_unknown) = (\d+)$", text, re.MULTILINE))
    if set(values) != {"reset_checks", "reset_unknown"}:
        raise spice.BenchError("reset figures missing from the log")
    if int(values["reset_checks"]) != CHECKS:
        raise spice.BenchError(f"{values['reset_checks']} checks ran, expected {CHECKS}")
    unknown = int(values["reset_unknown"])
    if unknown == 0 and "logic_reset_tb: PASS" not in text:
        raise spice.BenchError("zero unknowns reported by a failing run")
    return unknown


def main():
    folder = spice.environment([])["dir"]
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise spice.BenchError(f"{tool} is not on PATH")
    image = Path(folder) / "logic_reset.vvp"
    build = subprocess.run(["iverilog", "-g2012", "-o", str(image)] + [str(path) for path in SOURCES],
                           capture_output=True, text=True)
    if build.returncode != 0:
        raise spice.BenchError("iverilog failed:\n" + build.stdout + build.stderr)
    run = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, timeout=600)
    (Path(folder) / "logic_reset.log").write_text(run.stdout + run.stderr)
    unknown = reset_unknown(run.stdout)
    print("simulated: Icarus reset test of rtl/havrik_logic.sv with its next state (RTL, no corner)")
    print(f"reset_unknown = {unknown}")
    if run.returncode != 0 and unknown == 0:
        raise spice.BenchError("vvp failed:\n" + run.stdout + run.stderr)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.BenchError, subprocess.TimeoutExpired) as error:
        print(f"logic_reset: {error}", file=sys.stderr)
        sys.exit(1)
