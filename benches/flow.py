#!/usr/bin/env python3
"""Loop logic through the stock OpenROAD flow: routing, slack at slow and fast, area and power."""

import fnmatch
import gzip
import os
import re
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))
import runs  # noqa: E402

RESULTS = Path("results/asap7/havrik_logic/base")
LOGS = Path("logs/asap7/havrik_logic/base")
REPORTS = Path("reports/asap7/havrik_logic/base")
FINAL = ["6_final.odb", "6_final.spef", "6_final.gds"]
STEPS = [("synthesis", "1_"), ("floorplan", "2_"), ("place", "3_"), ("cts", "4_"), ("route", "5_"),
         ("finish", "6_")]

TOP = "havrik_logic"
COSIM_WRAPPER = "havrik_cosim.sv"
ACTIVITY_SOURCES = ["tb/logic_activity.sv", "model/havrik_model.sv", "model/havrik_plant.sv"]
ACTIVITY_PARAMS = "tests/cases/params_tt.txt"
ACTIVITY_N = 25
ACTIVITY_CYCLES = 2048

TIME_UNITS_NS = {"fs": 1e-6, "ps": 1e-3, "ns": 1.0, "us": 1e3}
NUMBER = r"-?\d+(?:\.\d*)?(?:[eE][-+]?\d+)?"
# Physical-only rows of report_cell_usage, which carry no logic
PHYSICAL_ONLY = ("Tap cell", "Fill cell", "Endcap cell", "Welltie cell")


class FlowError(Exception):
    pass


# Sources and the run

def logic_sources(root=ROOT):
    """Every SystemVerilog file of the logic: rtl/*.sv but the co-simulation wrapper, packages
    first, because Icarus reads a package before the modules that import it."""
    found = sorted((path for path in (Path(root) / "rtl").glob("*.sv") if path.name != COSIM_WRAPPER),
                   key=lambda path: (not path.stem.endswith("_pkg"), path.name))
    if not any(path.stem == TOP for path in found):
        raise FlowError(f"rtl/{TOP}.sv is missing")
    return found


def run_folder(root=ROOT, environment=None):
    """The bench's own folder: under signoff's run folder, else build/flow."""
    environment = os.environ if environment is None else environment
    if environment.get("SIGNOFF_DIR"):
        return Path(environment["SIGNOFF_DIR"]) / "flow"
    return Path(root) / "build" / "flow"


def run_flow(root, work):
    """Runs the whole flow afresh in work; a failed step or a missing result raises FlowError."""
    for tool in ("openroad", "yosys", "klayout"):
        if shutil.which(tool) is None:
            raise FlowError(f"{tool} is not on PATH")
    shutil.rmtree(work, ignore_errors=True)
    work.mkdir(parents=True)
    with open(work / "flow.log", "w") as log:
        done = subprocess.run([str(root / "flow" / "run")], cwd=root, env=dict(os.environ, WORK_HOME=str(work)),
                              stdout=log, stderr=subprocess.STDOUT)
    if done.returncode != 0:
        raise FlowError(f"the flow failed (exit {done.returncode}), see {work / 'flow.log'}")
    for name in FINAL:
        if not (work / RESULTS / name).is_file():
            raise FlowError(f"the flow finished without {name}")


def step_seconds(logs):
    """{step: seconds} from the 'Elapsed time' lines of the flow's logs."""
    totals = {}
    for step, prefix in STEPS:
        for log in sorted(Path(logs).glob(f"{prefix}*.log")):
            for match in re.finditer(r"Elapsed time: (?:(\d+):)?(\d+):(\d+(?:\.\d+)?)", log.read_text()):
                hours, minutes, seconds = match.groups()
                totals[step] = totals.get(step, 0.0) + int(hours or 0) * 3600 + int(minutes) * 60 + float(seconds)
    return totals


# Report parsers

def route_violations(text):
    """DRC violations left by the detailed router: its last count in the route log."""
    counts = re.findall(r"Number of violations = (\d+)", text)
    if not counts:
        raise FlowError("the route log gives no violation count")
    return int(counts[-1])


def sections(text):
    """{name: text} of the '== name' sections that the timing script prints; it must end."""
    parts = re.split(r"^== (.+)$", text, flags=re.MULTILINE)
    found = {parts[k].strip(): parts[k + 1] for k in range(1, len(parts) - 1, 2)}
    if "end" not in found:
        raise FlowError("the timing session did not finish")
    return found


def section(found, name):
    if name not in found:
        raise FlowError(f"the timing session printed no {name} section")
    return found[name]


def time_unit_ns(text):
    match = re.search(r"^\s*time\s+(\d*\.?\d*)\s*(fs|ps|ns|us)\s*$", text, re.MULTILINE)
    if not match:
        raise FlowError("no time unit in the report of units")
    return float(match.group(1) or 1) * TIME_UNITS_NS[match.group(2)]


def period_ns(text, unit_ns):
    match = re.search(rf"^ref_clk ({NUMBER})\s*$", text, re.MULTILINE)
    if not match:
        raise FlowError("no period of ref_clk")
    return float(match.group(1)) * unit_ns


def worst_slack_ns(text, unit_ns, kind):
    """Least slack over the rows of a '-format end' report; kind is setup or hold."""
    slacks = []
    for line in text.splitlines():
        if "(MET)" not in line and "(VIOLATED)" not in line:
            continue
        match = re.search(rf"\s({NUMBER})\s+({NUMBER})\s+({NUMBER}) \((MET|VIOLATED)\)\s*$", line)
        if not match:
            raise FlowError(f"a slack row can't be read: {line.strip()}")
        required, actual, slack = (float(value) for value in match.group(1, 2, 3))
        expected = required - actual if kind == "setup" else actual - required
        if abs(expected - slack) > 0.01 or (match.group(4) == "MET") != (slack >= 0):
            raise FlowError(f"a slack row disagrees with itself: {line.strip()}")
        slacks.append(slack)
    if not slacks:
        raise FlowError(f"no {kind} slack was reported")
    return min(slacks) * unit_ns


def cell_arcs(text):
    """{(from pin, edge, to pin, edge): delay} of the cell arcs in a full path report."""
    points = []
    for line in text.splitlines():
        if "data arrival time" in line:
            break
        match = re.fullmatch(rf"\s*({NUMBER})\s+({NUMBER})\s+([\^v])\s+(\S+)\s+\((\S+)\)\s*", line)
        if match:
            points.append((float(match.group(1)), match.group(3), match.group(4)))
    arcs = {}
    for (_, edge_in, pin_in), (delay, edge_out, pin_out) in zip(points, points[1:]):
        if "/" in pin_in and pin_in.rsplit("/", 1)[0] == pin_out.rsplit("/", 1)[0]:
            arcs[(pin_in, edge_in, pin_out, edge_out)] = delay
    return arcs


def derate_pct(derated, plain, late):
    """Derate of the longest cell arc that both reports share, in percent.

    A late arc is slower with the derate and an early one faster, so either way the figure
    is the part by which the derate moved it. The longest arc is taken because the delay
    calculation moves by a few parts in 1e6 between the two runs, which matters most on
    the short arcs."""
    with_derate = cell_arcs(derated)
    without = cell_arcs(plain)
    shared = [arc for arc in with_derate if arc in without and without[arc] > 0]
    if not shared:
        raise FlowError("the reports with and without the derate share no cell arc")
    longest = max(shared, key=lambda arc: without[arc])
    ratio = with_derate[longest] / without[longest]
    return ((ratio - 1.0) if late else (1.0 - ratio)) * 100.0


def power_mw(text):
    if "(Watts)" not in text:
        raise FlowError("the power report is not in watts")
    match = re.search(rf"^Total\s+({NUMBER})\s+({NUMBER})\s+({NUMBER})\s+({NUMBER})\s+100\.0%", text, re.MULTILINE)
    if not match:
        raise FlowError("no total in the power report")
    return float(match.group(4)) * 1e3


def logic_area_um2(text):
    """Area of the cells that carry logic: every row of report_cell_usage but physical-only cells."""
    rows = dict(re.findall(rf"^\s+(\S.*?)\s+\d+\s+({NUMBER})\s*$", text, re.MULTILINE))
    if "Total" not in rows:
        raise FlowError("no total in the cell usage report")
    total = float(rows.pop("Total"))
    parts = sum(float(area) for area in rows.values())
    if abs(parts - total) > 0.01 * max(total, 1.0):
        raise FlowError(f"the cell usage rows add to {parts:.2f} against a total of {total:.2f}")
    return total - sum(float(area) for name, area in rows.items() if name in PHYSICAL_ONLY)


def activity(text):
    """Toggles per bit and reference cycle of the registers and the inputs, from the lock run."""
    figures = dict(re.findall(r"^(\w+) = (-?\d+)$", text, re.MULTILINE))
    names = ["cycles", "locked_cycles", "register_bits", "register_toggles", "input_bits", "input_toggles",
             "assert_failures"]
    missing = [name for name in names if name not in figures]
    if missing:
        raise FlowError(f"the activity run printed no {', '.join(missing)}")
    values = {name: int(figures[name]) for name in names}
    if values["cycles"] <= 0 or values["register_bits"] <= 0 or values["input_bits"] <= 0:
        raise FlowError("the activity run counted over nothing")
    if values["locked_cycles"] != values["cycles"]:
        raise FlowError(f"lock held for {values['locked_cycles']} of {values['cycles']} cycles")
    if values["assert_failures"] != 0:
        raise FlowError(f"{values['assert_failures']} assertions failed in the activity run")
    return {
        "registers": values["register_toggles"] / (values["register_bits"] * values["cycles"]),
        "inputs": values["input_toggles"] / (values["input_bits"] * values["cycles"]),
    }


# Runs

def measure_activity(root, folder):
    folder.mkdir(parents=True, exist_ok=True)
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise FlowError(f"{tool} is not on PATH")
    params = runs.write_params(runs.load(root / ACTIVITY_PARAMS), folder)
    image = folder / "logic_activity.vvp"
    # the logic first, because the model imports its package
    sources = [str(path) for path in logic_sources(root)] + [str(root / name) for name in ACTIVITY_SOURCES]
    build = subprocess.run(["iverilog", "-g2012", "-s", "havrik_logic_activity", "-o", str(image), *sources],
                           capture_output=True, text=True)
    if build.returncode != 0 or not image.is_file():
        raise FlowError("iverilog failed on the activity run:\n" + build.stdout + build.stderr)
    done = subprocess.run(["vvp", "-n", str(image), "+mode=bench", f"+params={params}", f"+n={ACTIVITY_N}",
                           f"+cycles={ACTIVITY_CYCLES}"], capture_output=True, text=True, timeout=1800)
    (folder / "activity.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0 or "FATAL" in done.stdout + done.stderr:
        raise FlowError(f"the activity run failed (exit {done.returncode}), see {folder / 'activity.log'}")
    return activity(done.stdout)


def timing_session(root, work, corner, rates=None):
    environment = dict(os.environ, HAVRIK_CORNER=corner, WORK_HOME=str(work))
    if rates:
        environment["HAVRIK_REGISTER_ACTIVITY"] = f"{rates['registers']:.6f}"
        environment["HAVRIK_INPUT_ACTIVITY"] = f"{rates['inputs']:.6f}"
    done = subprocess.run([str(root / "flow" / "run"), "run", "RUN_SCRIPT=flow/timing.tcl",
                           f"RUN_LOG_NAME_STEM=timing_{corner}"], cwd=root, env=environment,
                          capture_output=True, text=True, timeout=3600)
    text = done.stdout + done.stderr
    (work / f"timing_{corner}.log").write_text(text)
    if done.returncode != 0:
        raise FlowError(f"the {corner} timing session failed (exit {done.returncode}), see "
                        f"{work / f'timing_{corner}.log'}")
    if re.search(r"^\[?ERROR", text, re.MULTILINE):
        raise FlowError(f"the {corner} timing session reported an error, see {work / f'timing_{corner}.log'}")
    return sections(text)


def corner_figures(found, corner):
    unit = time_unit_ns(section(found, "units"))
    return {
        "period_ns": period_ns(section(found, "period"), unit),
        f"setup_slack_{corner}_ns": worst_slack_ns(section(found, "setup"), unit, "setup"),
        f"hold_slack_{corner}_ns": worst_slack_ns(section(found, "hold"), unit, "hold"),
        "derate_late_pct": derate_pct(section(found, "late derated"), section(found, "late plain"), late=True),
        "derate_early_pct": derate_pct(section(found, "early derated"), section(found, "early plain"), late=False),
    }


# Pre-route power: the logic synthesised and mapped as the flow maps it, with no tree and no wires

PLATFORM_NAMES = ("WC_NLDM_LIB_FILES", "TC_NLDM_LIB_FILES", "DONT_USE_CELLS", "TIEHI_CELL_AND_PORT",
                  "TIELO_CELL_AND_PORT")


def platform_values(text, names=PLATFORM_NAMES):
    """{name: words} from the flow's 'NAME: value' print lines; each name must be there and hold a value."""
    found = {}
    for line in text.splitlines():
        name, sep, value = line.partition(":")
        if sep and name.strip() in names:
            found[name.strip()] = value.split()
    missing = [name for name in names if not found.get(name)]
    if missing:
        raise FlowError(f"the flow's platform gives no {', '.join(missing)}")
    return found


def platform(root, folder):
    done = subprocess.run([str(root / "flow" / "run"), "-s", *(f"print-{name}" for name in PLATFORM_NAMES)],
                          cwd=root, env=dict(os.environ, WORK_HOME=str(folder / "work")),
                          capture_output=True, text=True, timeout=120)
    if done.returncode != 0:
        raise FlowError(f"the flow's platform variables failed (exit {done.returncode}): {done.stderr.strip()[-300:]}")
    return platform_values(done.stdout)


def unpacked(paths, folder):
    """The Liberty files as plain text in folder; yosys's ABC reads no gzip."""
    folder.mkdir(parents=True, exist_ok=True)
    plain = []
    for name in paths:
        path = Path(name)
        if not path.is_file():
            raise FlowError(f"the Liberty file {path} is missing")
        target = folder / path.name.removesuffix(".gz")
        if path.suffix == ".gz":
            with gzip.open(path, "rb") as source, open(target, "wb") as copy:
                shutil.copyfileobj(source, copy)
        else:
            shutil.copyfile(path, target)
        plain.append(target)
    return plain


def dont_use(libraries, patterns):
    """Cell names of the libraries that match the platform's dont-use patterns."""
    names = set()
    for library in libraries:
        names.update(re.findall(r"^\s*cell\s*\(\s*\"?([\w$]+)\"?\s*\)", Path(library).read_text(), re.MULTILINE))
    return sorted(name for name in names if any(fnmatch.fnmatchcase(name, pattern) for pattern in patterns))


def synthesis_script(sources, libraries, excluded, tie_high, tie_low, netlist, top=TOP):
    liberty = " ".join(f"-liberty {library}" for library in libraries)
    avoid = " ".join(f"-dont_use {name}" for name in excluded)
    # The cells are read as blackboxes first, so that check knows their pins' directions
    return "\n".join([
        *(f"read_liberty -lib -overwrite {library}" for library in libraries),
        f"read_slang --top {top} " + " ".join(str(path) for path in sources),
        f"hierarchy -check -top {top}",
        f"synth -top {top} -flatten",
        f"dfflibmap {liberty} {avoid}",
        "opt",
        "setundef -zero",
        f"abc {liberty} {avoid}",
        "splitnets",
        "opt_clean -purge",
        f"hilomap -singleton -hicell {' '.join(tie_high)} -locell {' '.join(tie_low)}",
        f"stat {liberty}",
        "check -assert -mapped",
        f"write_verilog -noattr {netlist}",
        "",
    ])


def power_script(libraries, netlist, sdc, rates, top=TOP):
    """OpenSTA on the netlist with ideal clocks and no wires, at the given activity per reference cycle."""
    lines = [f"read_liberty {library}" for library in libraries]
    lines += [f"read_verilog {netlist}", f"link_design {top}", f"read_sdc {sdc}",
              f"set_power_activity -input -activity {rates['inputs']:.6f} -clock [get_clocks ref_clk]",
              f"set_power_activity -pins [all_registers -output_pins] -activity {rates['registers']:.6f} "
              "-clock [get_clocks ref_clk]",
              'puts "== power"', "report_power -digits 6", 'puts "== end"', ""]
    return "\n".join(lines)


def run_tool(command, folder, name, timeout=3600):
    for tool in command[:1]:
        if shutil.which(tool) is None:
            raise FlowError(f"{tool} is not on PATH")
    done = subprocess.run(command, cwd=folder, capture_output=True, text=True, timeout=timeout)
    text = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(text)
    if done.returncode != 0 or re.search(r"^(?:ERROR|Error)\b", text, re.MULTILINE):
        raise FlowError(f"{name} failed (exit {done.returncode}), see {folder / f'{name}.log'}")
    return text


def netlist_power_mw(netlist, libraries, sdc, rates, folder):
    """Total power (mW) of a mapped netlist at the libraries and activity, from OpenSTA."""
    for name in ("registers", "inputs"):
        value = rates.get(name)
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not 0 <= value <= 2:
            raise FlowError(f"the {name} activity {value!r} is not a rate per reference cycle")
    script = folder / "power.tcl"
    script.write_text(power_script(libraries, netlist, sdc, rates))
    text = run_tool(["sta", "-no_init", "-no_splash", "-exit", str(script)], folder, "power")
    return power_mw(section(sections(text), "power"))


def synthesised(root, folder, corners):
    """The logic synthesised by yosys and mapped as the flow maps it, at the slow Liberty, into
    folder/netlist.v; returns (netlist, {corner: plain Liberty files}) for the corners asked
    (slow, typical). The caller removes the Liberty folders."""
    values = platform(root, folder)
    names = {"slow": "WC_NLDM_LIB_FILES", "typical": "TC_NLDM_LIB_FILES"}
    libraries = {corner: unpacked(values[names[corner]], folder / corner) for corner in {"slow", *corners}}
    netlist = folder / "netlist.v"
    script = folder / "synth.ys"
    script.write_text(synthesis_script(logic_sources(root), libraries["slow"],
                                       dont_use(libraries["slow"], values["DONT_USE_CELLS"]),
                                       values["TIEHI_CELL_AND_PORT"], values["TIELO_CELL_AND_PORT"], netlist))
    run_tool(["yosys", "-q", "-l", str(folder / "yosys.log"), "-s", str(script)], folder, "synthesis")
    return netlist, libraries


def pre_route_power(root, folder):
    """The logic's power in lock at the typical Liberty, before place and route: synthesised by
    yosys and mapped as the flow maps it, with the model's activity. Returns (mW, activity)."""
    root, folder = Path(root), Path(folder)
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir(parents=True)
    # the unpacked Liberty files take about 180 MB, so they go once the power is read
    try:
        netlist, libraries = synthesised(root, folder, ["typical"])
        rates = measure_activity(root, folder / "activity")
        return netlist_power_mw(netlist, libraries["typical"], root / "flow" / "havrik_logic.sdc", rates, folder), rates
    finally:
        for name in ("slow", "typical"):
            shutil.rmtree(folder / name, ignore_errors=True)


def derate_script(libraries, netlist, sdc, derate_tcl, top=TOP):
    """OpenSTA on the netlist under the SDC, with the derate reports of the routed sessions."""
    lines = [f"read_liberty {library}" for library in libraries]
    lines += [f"read_verilog {netlist}", f"link_design {top}", f"read_sdc {sdc}", f"source {derate_tcl}",
              'puts "== end"', ""]
    return "\n".join(lines)


def pre_route_derate(root, folder):
    """(late, early) derate in percent that the SDC applies to the synthesised logic at the
    slow Liberty, measured as the flow bench measures it on the routed block."""
    root, folder = Path(root), Path(folder)
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir(parents=True)
    try:
        netlist, libraries = synthesised(root, folder, ["slow"])
        script = folder / "derate.tcl"
        script.write_text(derate_script(libraries["slow"], netlist, root / "flow" / "havrik_logic.sdc",
                                        root / "flow" / "derate.tcl"))
        found = sections(run_tool(["sta", "-no_init", "-no_splash", "-exit", str(script)], folder, "derate"))
    finally:
        shutil.rmtree(folder / "slow", ignore_errors=True)
    return (derate_pct(section(found, "late derated"), section(found, "late plain"), late=True),
            derate_pct(section(found, "early derated"), section(found, "early plain"), late=False))


def flow_figures(violations, slow, fast, typical, rates):
    """The bench's printed figures, (name, value) in order, from the route count, the slow
    and fast corner figures, the typical session and the activity."""
    periods = {slow["period_ns"], fast["period_ns"]}
    if len(periods) != 1:
        raise FlowError(f"the corners were timed at different periods: {sorted(periods)}")
    derates = [slow["derate_late_pct"], slow["derate_early_pct"], fast["derate_late_pct"], fast["derate_early_pct"]]
    lines = [("route_violations", violations), ("period_ns", slow["period_ns"]),
             ("derate_late_pct", min(slow["derate_late_pct"], fast["derate_late_pct"])),
             ("derate_early_pct", min(slow["derate_early_pct"], fast["derate_early_pct"])),
             ("derate_pct", min(derates))]
    for corner, figures in (("slow", slow), ("fast", fast)):
        lines += [(f"setup_slack_{corner}_ns", figures[f"setup_slack_{corner}_ns"]),
                  (f"hold_slack_{corner}_ns", figures[f"hold_slack_{corner}_ns"])]
    lines += [("area_um2", logic_area_um2(section(typical, "area"))),
              ("activity_registers", rates["registers"]), ("activity_inputs", rates["inputs"]),
              ("power_mw", power_mw(section(typical, "power")))]
    return lines


FORMATS = {"route_violations": "{:d}", "period_ns": "{:.4f}", "area_um2": "{:.2f}", "activity_registers": "{:.5f}",
           "activity_inputs": "{:.5f}", "power_mw": "{:.4f}"}


def main():
    root = ROOT
    work = run_folder(root)
    run_flow(root, work)
    violations = route_violations((work / LOGS / "5_2_route.log").read_text())
    rates = measure_activity(root, work / "activity")
    with ThreadPoolExecutor(max_workers=3) as pool:
        sessions = dict(zip(("slow", "fast", "typical"), pool.map(
            lambda corner: timing_session(root, work, corner, rates if corner == "typical" else None),
            ("slow", "fast", "typical"))))
    seconds = step_seconds(work / LOGS)
    figures = flow_figures(violations, corner_figures(sessions["slow"], "slow"),
                           corner_figures(sessions["fast"], "fast"), sessions["typical"], rates)

    print(f"flow: a new run in {work} of {', '.join(path.name for path in logic_sources(root))}")
    for step, _ in STEPS:
        print(f"flow step {step}: {seconds.get(step, 0.0):.0f} s")
    print(f"activity: model in lock at N = {ACTIVITY_N} from {ACTIVITY_PARAMS}, {ACTIVITY_CYCLES} reference cycles; "
          f"power at the typical Liberty with the routed parasitics")
    for name, value in figures:
        print(f"{name} = " + FORMATS.get(name, "{:.3f}" if "derate" in name else "{:.4f}").format(value))
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (FlowError, runs.ModelError, OSError, subprocess.TimeoutExpired) as error:
        print(f"flow: {error}", file=sys.stderr)
        sys.exit(1)
