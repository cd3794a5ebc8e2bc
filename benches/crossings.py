#!/usr/bin/env python3
"""One table of the crossing runs: each row's figure and signoff's verdict at every crossing."""

import argparse
import csv
import math
import re
import sys
from pathlib import Path

# signoff sim prints one line a row, e.g. "row divider_7g2, met: 0 moduli (at most 0) at ss_cold wlf=1.0"
ROW_LINE = re.compile(r"^row (\w+), (met|missed|measured|not measured)(?: on the schematic)?: (.*)$")
LIMITS = re.compile(r"\(((?:at (?:least|most) [^,()]+)(?:, at most [^,()]+)?|no limit)\)")
COLUMNS = ["row", "where", "value", "unit", "netlist"]


class CollectError(Exception):
    pass


def read_values(path):
    """{row: (value, unit, where)} from a sim's spec/values.csv, one value a row."""
    path = Path(path)
    if not path.is_file():
        raise CollectError(f"{path}: no such file")
    with path.open(newline="") as stream:
        reader = csv.reader(stream)
        header = next(reader, None)
        if header != COLUMNS:
            raise CollectError(f"{path}: header {header}, {COLUMNS} expected")
        found = {}
        for number, line in enumerate(reader, start=2):
            if len(line) != len(COLUMNS):
                raise CollectError(f"{path}:{number}: {len(line)} fields, {len(COLUMNS)} expected")
            row, where, text, unit, _ = line
            try:
                value = float(text)
            except ValueError:
                raise CollectError(f"{path}:{number}: {row} has the value {text!r}") from None
            if not math.isfinite(value):
                raise CollectError(f"{path}:{number}: {row} has the value {text!r}")
            if row in found:
                raise CollectError(f"{path}:{number}: a second value of {row}")
            found[row] = (value, unit, where)
    return found


def read_verdicts(path):
    """{row: (status, limits)} from the row lines of a sim's output."""
    path = Path(path)
    if not path.is_file():
        raise CollectError(f"{path}: no such file")
    found = {}
    for line in path.read_text(errors="replace").splitlines():
        match = ROW_LINE.match(line.strip())
        if not match:
            continue
        row, status, text = match.groups()
        limits = LIMITS.search(text)
        if status != "not measured" and not limits:
            raise CollectError(f"{path}: no limits in the line of {row}: {line.strip()}")
        found[row] = (status, limits.group(1) if limits else "")
    if not found:
        raise CollectError(f"{path}: no row lines; the sim did not finish")
    return found


def collect(runs, leave_out=()):
    """Rows, limits and cells of the table, and the problems that fail it.

    runs maps a crossing's name to (values, verdicts). A row is dropped when it is in leave_out.
    """
    rows, limits, cells, problems = [], {}, {}, []
    for crossing, (values, verdicts) in runs.items():
        for row in verdicts:
            if row not in leave_out and row not in rows:
                rows.append(row)
        for row in values:
            if row not in verdicts:
                problems.append(f"{crossing}: {row} has a value but no verdict")
    for row in rows:
        for crossing, (values, verdicts) in runs.items():
            if row not in verdicts:
                cells[row, crossing] = "not run"
                problems.append(f"{crossing}: {row} was not run")
                continue
            status, limit = verdicts[row]
            if limit:
                limits.setdefault(row, limit)
            if status == "not measured":
                cells[row, crossing] = "not measured"
                problems.append(f"{crossing}: {row} was not measured")
                continue
            if row not in values:
                cells[row, crossing] = "no value"
                problems.append(f"{crossing}: {row} is {status} but values.csv has no value")
                continue
            value, unit, where = values[row]
            if where.split()[:1] != [crossing]:
                problems.append(f"{crossing}: {row} was measured at {where}")
            cells[row, crossing] = f"{value:.5g} {unit}, {status}"
    return rows, limits, cells, problems


def table(rows, limits, cells, crossings):
    header = ["row", "limit", *crossings]
    lines = [[row, limits.get(row, ""), *(cells[row, crossing] for crossing in crossings)] for row in rows]
    widths = [max(len(str(line[index])) for line in [header, *lines]) for index in range(len(header))]
    text = [" | ".join(word.ljust(width) for word, width in zip(line, widths)).rstrip() for line in [header, *lines]]
    text.insert(1, "-+-".join("-" * width for width in widths))
    return "\n".join(text)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("runs", nargs="+", type=Path,
                        help="a sim's --out folder for each crossing, named as the crossing; its output is FOLDER.log")
    parser.add_argument("--leave-out", action="append", default=[], metavar="ROW")
    args = parser.parse_args(argv)

    runs = {}
    try:
        for folder in args.runs:
            runs[folder.name] = (read_values(folder / "spec" / "values.csv"),
                                 read_verdicts(folder.with_name(folder.name + ".log")))
    except CollectError as error:
        print(f"crossings: {error}", file=sys.stderr)
        return 1

    rows, limits, cells, problems = collect(runs, set(args.leave_out))
    print(table(rows, limits, cells, list(runs)))
    missed = sum(cell.endswith("missed") for cell in cells.values())
    print(f"\n{missed} of {len(cells)} row and crossing pairs missed")
    for problem in problems:
        print(f"crossings: {problem}", file=sys.stderr)
    return 1 if problems or not rows else 0


if __name__ == "__main__":
    sys.exit(main())
