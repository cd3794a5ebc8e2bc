#!/usr/bin/env python3
"""Plot the output phase noise by source from the model bench's budget.csv."""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent))
import jitter_budget  # noqa: E402

LABELS = {
    "ring_white": "ring, white device noise (through 1 - H)",
    "ring_flicker": "ring, flicker (through 1 - H)",
    "reference": "reference pin and refbuf (through H)",
    "divider": "prescaler (through H)",
    "retime": "retime flop (through H)",
    "detector": "detector (through H)",
}


def main(table, png, origin):
    f, levels = jitter_budget.read_table(table)
    figure, axes = plt.subplots(figsize=(7.5, 4.5))
    total = 10 * np.log10(sum(10 ** (level / 10) for level in levels.values()))
    for name, level in levels.items():
        axes.semilogx(f, level, label=LABELS.get(name, name))
    axes.semilogx(f, total, "k", linewidth=2, label="total")
    axes.set_xlabel("offset frequency (Hz)")
    axes.set_ylabel("L(f) (dBc/Hz)")
    axes.set_ylim(max(total.max() + 10, -60) - 90, total.max() + 10)
    axes.grid(True, which="both", alpha=0.3)
    axes.legend(fontsize=7, loc="lower left")
    axes.set_title(f"Output phase noise by source, estimate ({origin})", fontsize=8)
    figure.tight_layout()
    figure.savefig(png, dpi=110)
    return 0


if __name__ == "__main__":
    if len(sys.argv) != 4:
        print("usage: plot_budget.py BUDGET_CSV PNG ORIGIN", file=sys.stderr)
        sys.exit(2)
    sys.exit(main(*sys.argv[1:]))
