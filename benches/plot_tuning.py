#!/usr/bin/env python3
"""Plot the DCO tuning table written by benches/dco.py."""

import argparse
import csv
import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402


def read_table(path):
    with open(path, newline="") as stream:
        rows = list(csv.DictReader(stream))
    if not rows:
        raise ValueError(f"{path}: no rows")
    try:
        bands = [int(row["band"]) for row in rows]
        high = [float(row["f_fine0_ghz"]) for row in rows]
        low = [float(row["f_fine127_ghz"]) for row in rows]
    except (KeyError, ValueError) as error:
        raise ValueError(f"{path}: {error}") from None
    corners = {row["corner"] for row in rows}
    return bands, high, low, ", ".join(sorted(corners))


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("tables", nargs="+", help="dco_tuning.csv files, one per corner")
    parser.add_argument("--output", default="doc/tuning_curves.png")
    parser.add_argument("--run", help="the run that wrote the tables, for the title")
    args = parser.parse_args()

    figure, axes = plt.subplots(figsize=(6, 4), dpi=100)
    for path in args.tables:
        bands, high, low, corner = read_table(path)
        shade = axes.fill_between(bands, low, high, alpha=0.35, step=None, label=f"{corner}")
        axes.plot(bands, high, color=shade.get_facecolor()[0], alpha=1, linewidth=1)
        axes.plot(bands, low, color=shade.get_facecolor()[0], alpha=1, linewidth=1, linestyle="--")

    axes.axhspan(5.0, 6.5, color="0.85", zorder=0, label="5.0-6.5 GHz")
    axes.set_xlabel("band (fine 0 solid, fine 127 dashed)")
    axes.set_ylabel("frequency (GHz)")
    axes.set_xlim(0, 31)
    axes.grid(True, linewidth=0.3)
    axes.legend(fontsize=8)
    runs = args.run or ", ".join(os.path.relpath(path) for path in args.tables)
    axes.set_title(f"DCO tuning curves\nfrom {runs}", fontsize=7)
    figure.tight_layout()
    os.makedirs(os.path.dirname(args.output) or ".", exist_ok=True)
    figure.savefig(args.output)
    print(f"wrote {args.output}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (OSError, ValueError) as error:
        print(f"plot_tuning: {error}", file=sys.stderr)
        sys.exit(1)
