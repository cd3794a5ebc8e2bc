#!/usr/bin/env python3
"""Closed-loop logic bench around the model, as the signoff bench logic."""

import os
import re
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "model"))
import logic_reset  # noqa: E402
import runs  # noqa: E402
import spice  # noqa: E402

ROOT = spice.ROOT
# the logic first, because the model reads constants from its package
SOURCES = [*(ROOT / "rtl" / name for name in ("havrik_pkg.sv", "havrik_next.sv", "havrik_logic.sv")),
           ROOT / "tb" / "logic_bench.sv", ROOT / "model" / "havrik_model.sv", ROOT / "model" / "havrik_plant.sv"]
TYPICAL = ROOT / "tests" / "cases" / "params_tt.txt"
EXAMPLE = ROOT / "tests" / "cases" / "model_params_example.txt"

# Cases of each group, in the order the testbench runs them
GROUPS = {
    "cold": [f"cold_n{n}" for n in range(20, 27)],
    "misc": ["cal_fail_fast_end", "cal_fail_slow_end", "count_on_target", "frequency_step", "gear_lo_write",
             "standby_wake"] + [f"write_in_state_{state}" for state in range(8)],
    "reference": ["ref_stop_high", "ref_stop_low", "ref_return"],
    "hop": ["hop_down", "hop_up"],
    "gain": [f"fine_step_{size}_{gear}" for size in ("half", "twice") for gear in ("high", "low")],
    "trial_low": [f"trial_n{n}_{error}pct" for n in range(20, 23) for error in range(-8, 9, 2)],
    "trial_high": [f"trial_n{n}_{error}pct" for n in range(23, 27) for error in range(-8, 9, 2)],
}


def case_failures(text, expected):
    """Failed cases in one group's log; a missing, extra or garbled case raises BenchError."""
    rows = re.findall(r"^case = (\S+) (\S+)(.*)$", text, re.MULTILINE)
    names = [name for name, _, _ in rows]
    if names != expected:
        missing = [name for name in expected if name not in names]
        raise spice.BenchError(f"cases {names[:3]}... do not match the group (missing {missing[:3]})")
    verdicts = [verdict for _, verdict, _ in rows]
    if any(verdict not in ("pass", "fail") for verdict in verdicts):
        raise spice.BenchError(f"a case verdict is neither pass nor fail: {verdicts}")
    totals = dict(re.findall(r"^(cases|case_failures) = (\d+)$", text, re.MULTILINE))
    if set(totals) != {"cases", "case_failures"}:
        raise spice.BenchError("the testbench did not finish")
    failed = [name for name, verdict, _ in rows if verdict == "fail"]
    if int(totals["cases"]) != len(expected) or int(totals["case_failures"]) != len(failed):
        raise spice.BenchError("the testbench's totals disagree with its case lines")
    return failed


def run_group(image, params, arguments, folder, group):
    log = folder / f"logic_{group}.log"
    done = subprocess.run(["vvp", "-n", str(image), "+mode=bench", f"+params={params}", f"+group={group}", *arguments],
                          capture_output=True, text=True, timeout=3600)
    log.write_text(done.stdout + done.stderr)
    if done.returncode != 0 or "FATAL" in done.stdout + done.stderr:
        raise spice.BenchError(f"group {group} failed to run (exit {done.returncode}), see {log}")
    return group, done.stdout


def main():
    folder = Path(spice.environment([])["dir"])
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise spice.BenchError(f"{tool} is not on PATH")
    source = TYPICAL if TYPICAL.exists() else EXAMPLE
    loaded = runs.load(source)
    params = runs.write_params(loaded, folder)

    tones = [f"+tone{index}={bin}" for index, bin in enumerate(runs.tone_bins())]
    tones.append(f"+tone_ps={runs.tone_amplitude(runs.detector_noise(loaded))!r}")

    image = folder / "logic_bench.vvp"
    build = subprocess.run(["iverilog", "-g2012", "-s", "havrik_logic_bench", "-o", str(image),
                            *map(str, SOURCES)], capture_output=True, text=True)
    if build.returncode != 0 or not image.exists():
        raise spice.BenchError("iverilog failed:\n" + build.stdout + build.stderr)

    jobs = int(os.environ.get("LOGIC_JOBS", "3"))
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        logs = dict(pool.map(lambda group: run_group(image, params, tones, folder, group), GROUPS))

    failed = []
    for group, expected in GROUPS.items():
        failed += case_failures(logs[group], expected)
    print(f"simulated: logic bench of rtl/havrik_logic.sv and its next state around the model (RTL, no corner), DCO from {source.name}")
    for name in failed:
        print(f"failed case: {name}")
    print(f"cases = {sum(len(cases) for cases in GROUPS.values())}")
    print(f"failures = {len(failed)}")
    return logic_reset.main()


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.BenchError, runs.ModelError, subprocess.TimeoutExpired) as error:
        print(f"logic: {error}", file=sys.stderr)
        sys.exit(1)
