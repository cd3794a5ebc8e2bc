#!/usr/bin/env python3
"""Lock transient plot from the loop bench's per-cycle record."""

import csv
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402


def main(source, target, run):
    with open(source) as stream:
        rows = list(csv.DictReader(stream))
    if not rows:
        sys.exit(f"{source} has no cycles")
    cycle = [int(row["cycle"]) for row in rows]
    figure, axes = plt.subplots(3, 1, sharex=True, figsize=(6, 5), dpi=80)
    axes[0].plot(cycle, [float(row["phase_error_ps"]) for row in rows], ".-", color="tab:red")
    axes[0].axhspan(-7.5, 7.5, color="0.9")
    axes[0].set_ylabel("fb - ref (ps)")
    axes[1].step(cycle, [float(row["fine_code"]) for row in rows], where="mid")
    axes[1].set_ylabel("fine code")
    axes[2].step(cycle, [float(row["prop_code"]) for row in rows], where="mid", color="tab:green")
    axes[2].set_ylabel("prop (units)")
    axes[2].set_xlabel("reference cycle after wake")
    axes[0].set_title(f"Lock transient, N = 25 ({run})", fontsize=9)
    figure.tight_layout()
    figure.savefig(target)


if __name__ == "__main__":
    if len(sys.argv) != 4:
        sys.exit("usage: plot_lock.py RECORD.csv OUT.png 'run that made it'")
    main(*sys.argv[1:])
