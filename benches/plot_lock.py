#!/usr/bin/env python3
"""Lock transient plot from the loop bench's per-cycle record."""

import csv
import math
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402


def column(rows, name):
    try:
        values = [float(row[name]) for row in rows]
    except (KeyError, TypeError, ValueError):
        sys.exit(f"the record has no readable column {name}")
    if not all(math.isfinite(value) for value in values):
        sys.exit(f"column {name} holds a value that is not finite")
    return values


def read(source):
    with open(source) as stream:
        rows = list(csv.DictReader(stream))
    if not rows:
        sys.exit(f"{source} has no cycles")
    return rows


def main(source, target, run):
    rows = read(source)
    # the short form's settling run, in the model, lies beside the transistor record
    settle = Path(source).with_name("settle.csv")
    settle_rows = read(settle) if settle.is_file() else None
    cycle = column(rows, "cycle")
    panels = 4 if settle_rows else 3
    figure = plt.figure(figsize=(6, 1.7 * panels), dpi=80)
    grid = figure.add_gridspec(panels, 1)
    if settle_rows:
        settling = figure.add_subplot(grid[0])
        settling.axhspan(-7.5, 7.5, color="0.9")
        settling.plot(column(settle_rows, "cycle"), column(settle_rows, "model_ps"), "-", color="tab:blue", lw=1)
        settling.set_ylabel("model (ps)")
        settling.set_xlabel("reference cycle of the settling run, model", fontsize=8)
        settling.set_title(f"Settling run and transistor run, N = 25 ({run})", fontsize=8)
    first = figure.add_subplot(grid[panels - 3])
    axes = [first, figure.add_subplot(grid[panels - 2], sharex=first), figure.add_subplot(grid[panels - 1], sharex=first)]
    axes[0].axhspan(-7.5, 7.5, color="0.9")
    measured = column(rows, "phase_error_ps")
    axes[0].plot(cycle, measured, ".-", color="tab:red", label="transistors")
    axes[0].plot(cycle, column(rows, "model_ps"), "-", color="tab:blue", lw=1,
                 label="model, from its step" if settle_rows else "model")
    # the transistors set the scale, so a model that runs away leaves the plot
    span = max(30.0, max(abs(value) for value in measured) * 1.2)
    axes[0].set_ylim(-span, span)
    axes[0].set_ylabel("fb - ref (ps)")
    axes[0].legend(fontsize=7, loc="lower right")
    axes[1].step(cycle, column(rows, "fine_code"), where="mid")
    axes[1].set_ylabel("fine code")
    axes[2].step(cycle, column(rows, "prop_code"), where="mid", color="tab:green")
    axes[2].set_ylabel("prop (1/8 unit)")
    axes[2].set_xlabel("reference cycle after the transistors' wake")
    if not settle_rows:
        axes[0].set_title(f"Lock transient, N = 25 ({run})", fontsize=8)
    figure.tight_layout()
    figure.savefig(target)


if __name__ == "__main__":
    if len(sys.argv) != 4:
        sys.exit("usage: plot_lock.py RECORD.csv OUT.png 'command that made it'")
    main(*sys.argv[1:])
