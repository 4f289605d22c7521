#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# linearity_plot.py : IIP3 against tone level, from make linearity
# ---------------------------------------------------------------------------
import json
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
from matplotlib.ticker import NullFormatter, ScalarFormatter

CORNERS = (("tt", "tab:blue"), ("ss", "tab:green"), ("ff", "tab:red"))


def main(folder, output):
    figure, axis = plt.subplots(figsize=(5.0, 3.4), dpi=90)
    for corner, colour in CORNERS:
        path = Path(folder) / f"{corner}.json"
        if not path.exists():
            raise SystemExit(f"linearity_plot: {path} is missing")
        record = json.loads(path.read_text())
        levels = record["levels_mv"]
        for case, style, label in (("inj", "-o", "with Cinj"), ("noinj", "--s", "without Cinj")):
            points = record["points"][case]
            iip3 = [points[f"{level}"]["iip3"] * 1e3 for level in levels]
            axis.plot(levels, iip3, style, color=colour, markersize=4, linewidth=1.2, label=f"{corner}, {label}")
    axis.axhline(250, color="black", linewidth=0.8, linestyle=":")
    axis.set_xscale("log")
    axis.set_yscale("log")
    axis.set_xticks(levels)
    axis.set_xticklabels([f"{level:g}" for level in levels])
    axis.xaxis.set_minor_formatter(NullFormatter())
    low, high = axis.get_ylim()
    axis.set_yticks([tick for tick in (100, 200, 300, 500, 1000, 2000, 3000, 5000, 10000) if low <= tick <= high])
    axis.yaxis.set_major_formatter(ScalarFormatter())
    axis.yaxis.set_minor_formatter(NullFormatter())
    axis.set_xlabel("tone level, mV per tone (differential peak)")
    axis.set_ylabel("IIP3, mV per tone")
    axis.grid(True, which="both", linewidth=0.3)
    axis.legend(fontsize=6.5, ncol=2, loc="best")
    figure.tight_layout()
    figure.savefig(output, dpi=90)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        raise SystemExit("usage: linearity_plot.py FOLDER OUTPUT.png")
    main(sys.argv[1], sys.argv[2])
