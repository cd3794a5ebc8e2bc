#!/usr/bin/env python3
"""Table of the figures from the benches rerun with every wire load doubled."""

import csv
import math
import re
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
LIMITS = ROOT / "signoff" / "havrik.limits.toml"
WLF = 2.0

FIGURES = {
    "dco": ("fmin_ghz", "fmax_ghz", "overlap_min_pct", "fine_step_mhz",
            "prop0_units", "prop1_units", "prop2_units", "power_mw"),
    "bbpd": ("wrong_signs", "offset_ps"),
    "loop": ("locked", "lock_error_max_ps", "dj_pp_ps", "power_analog_mw", "model_error_pct"),
}

PRINTED = re.compile(r"^(\w+) = (\S+)\s*$")
TIMES = re.compile(r"^bench time: (\d+) s wall, (\d+) s CPU, exit (-?\d+)\s*$")


class TableError(Exception):
    pass


def number(text, what):
    try:
        value = float(text)
    except (TypeError, ValueError):
        raise TableError(f"{what}: {text!r} is not a number") from None
    if not math.isfinite(value):
        raise TableError(f"{what}: {text!r} is not a number")
    return value


def row_figures(limits=LIMITS):
    """{row name: figure} of the specification's rows."""
    with open(limits, "rb") as stream:
        return {row["name"]: row["figure"] for row in tomllib.load(stream).get("spec", [])}


def run_folder(folder, bench, corner):
    """The one point folder of a run, which must be the corner at doubled wire loads."""
    found = sorted((Path(folder) / "spec" / bench).glob(f"{corner}_wlf_*"))
    if len(found) != 1:
        raise TableError(f"{folder}: {len(found)} run folders of {bench} at {corner} with wlf set, not one")
    wlf = found[0].name[len(f"{corner}_wlf_"):]
    if number(wlf, f"{found[0]}: wlf") != WLF:
        raise TableError(f"{found[0]} ran at wlf {wlf}, not {WLF:g}")
    return found[0]


def logged(path):
    """({figure: printed text}, (wall s, CPU s)) of a bench's command.log."""
    if not path.is_file():
        raise TableError(f"{path} is missing")
    printed, times = {}, None
    for line in path.read_text().splitlines():
        if found := TIMES.match(line):
            times = int(found[1]), int(found[2]), int(found[3])
        elif found := PRINTED.match(line):
            printed.setdefault(found[1].lower(), []).append(found[2])
    if times is None:
        raise TableError(f"{path} has no bench time line, so the bench did not finish")
    if times[2] != 0:
        raise TableError(f"{path}: the bench exited with {times[2]}")
    return printed, times[:2]


def tabled(path, bench, corner, rows):
    """{figure: value} of the bench's tabled figures in a run's values.csv, each at the corner and wlf 2."""
    if not path.is_file():
        raise TableError(f"{path} is missing")
    found = {}
    with open(path, newline="") as stream:
        table = csv.DictReader(stream)
        if not {"row", "where", "value"} <= set(table.fieldnames or []):
            raise TableError(f"{path} has no row, where and value columns")
        for line in table:
            figure = rows.get(line["row"])
            if figure is None:
                raise TableError(f"{path}: no specification row {line['row']!r}")
            owner, name = figure.split(".", 1)
            if owner != bench or name not in FIGURES[bench]:
                continue
            where = line["where"].split()
            settings = dict(word.split("=", 1) for word in where[1:] if "=" in word)
            if not where or where[0] != corner or "wlf" not in settings \
                    or number(settings["wlf"], f"{path}: wlf") != WLF:
                raise TableError(f"{path}: row {line['row']} is from {line['where']!r}, not {corner} at wlf {WLF:g}")
            value = number(line["value"], f"{path}: row {line['row']}")
            if name in found and found[name] != value:
                raise TableError(f"{path}: {name} is both {found[name]:g} and {value:g}")
            found[name] = value
    return found


def assemble(folder, runs, limits=LIMITS):
    """Rows (bench, corner, figure, value) and {run: (wall s, CPU s)} of the named runs
    (BENCH_CORNER folders under folder). A figure with a specification row is taken from
    values.csv and must agree with the log; the others are the bench's printed figures."""
    rows = row_figures(limits)
    table, times = [], {}
    for run in runs:
        bench, _, corner = run.rpartition("_")
        if bench not in FIGURES or not corner:
            raise TableError(f"run {run!r} is not BENCH_CORNER of {', '.join(FIGURES)}")
        base = Path(folder) / run
        point = run_folder(base, bench, corner)
        printed, times[run] = logged(point / "command.log")
        judged = tabled(base / "spec" / "values.csv", bench, corner, rows)
        for name in FIGURES[bench]:
            texts = set(printed.get(name, []))
            if len(texts) > 1:
                raise TableError(f"{point}: {name} printed as {', '.join(sorted(texts))}")
            value = number(texts.pop(), f"{point}: {name}") if texts else None
            if name in judged:
                if value is not None and not math.isclose(value, judged[name], rel_tol=1e-9, abs_tol=1e-12):
                    raise TableError(f"{run}: {name} is {judged[name]:g} in values.csv and {value:g} in the log")
                value = judged[name]
            if value is None:
                raise TableError(f"{run}: no figure {name}")
            table.append((bench, corner, name, value))
    return table, times


def markdown(header, lines):
    return "\n".join(["| " + " | ".join(header) + " |", "|---" * len(header) + "|",
                      *("| " + " | ".join(str(cell) for cell in line) + " |" for line in lines)])


def main(argv):
    if len(argv) < 2:
        print("usage: wire_table.py FOLDER RUN [RUN ...]", file=sys.stderr)
        return 2
    try:
        table, times = assemble(argv[0], argv[1:])
    except (TableError, OSError, tomllib.TOMLDecodeError) as error:
        print(f"wire table: {error}", file=sys.stderr)
        return 1
    print(markdown(("bench", "corner", "figure", f"value at wlf {WLF:g}"),
                   [(bench, corner, name, f"{value:.6g}") for bench, corner, name, value in table]))
    print()
    print(markdown(("run", "wall s", "CPU s"), [(run, wall, cpu) for run, (wall, cpu) in times.items()]))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
