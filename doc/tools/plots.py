#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# plots.py : typical curves for the datasheet
# ---------------------------------------------------------------------------
import argparse
import json
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))
from echela.raw import read_raw  # noqa: E402

CORNERS = (("tt", "tab:blue"), ("ss", "tab:green"), ("ff", "tab:red"))
SIZE = (6.0, 4.0)
DPI = 100


def vectors(path):
    """Every vector of every plot in a raw file, by name, with its own scale."""
    if not path.exists():
        raise SystemExit(f"plots: {path} is missing")
    found = {}
    for plot in read_raw(path):
        scale = plot.scale.real
        for name in plot.variables[1:]:
            found[name] = (scale, plot.data[name].real)
    return found


def finish(figure, axis, output):
    axis.grid(True, which="major", linewidth=0.3)
    axis.legend(fontsize=7, loc="best")
    figure.tight_layout()
    figure.savefig(output, dpi=DPI)
    plt.close(figure)
    print(f"plots: wrote {output} ({output.stat().st_size // 1024} kB)")


def gain_law(runs, output):
    figure, axis = plt.subplots(figsize=SIZE, dpi=DPI)
    for corner, colour in CORNERS:
        vcont, gain = vectors(runs / f"curves_{corner}.raw")["gain_law"]
        axis.plot(vcont, gain, color=colour, linewidth=1.3, label=corner)
    axis.axhline(12, color="black", linewidth=0.7, linestyle=":")
    axis.set_xlabel("vcont (V)")
    axis.set_ylabel("gain at 10 MHz (dB)")
    finish(figure, axis, output)


def response(runs, output):
    figure, axis = plt.subplots(figsize=SIZE, dpi=DPI)
    for corner, colour in CORNERS:
        found = vectors(runs / f"curves_{corner}.raw")
        for name, style, label in (("response_max", "-", "vcont 0"), ("response_g12", "--", "12 dB")):
            frequency, gain = found[name]
            axis.semilogx(frequency, gain, style, color=colour, linewidth=1.2, label=f"{corner}, {label}")
    axis.set_xlim(1e6, 5e9)
    axis.set_ylim(-20, 25)
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("gain (dB)")
    finish(figure, axis, output)


def common_mode(runs, output):
    figure, axis = plt.subplots(figsize=SIZE, dpi=DPI)
    for corner, colour in CORNERS:
        frequency, gain = vectors(runs / f"curves_{corner}.raw")["common_mode"]
        axis.semilogx(frequency, gain, color=colour, linewidth=1.3, label=corner)
    axis.set_xlim(1e6, 5e9)
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("output CM over input CM (dB)")
    finish(figure, axis, output)


def noise(runs, output):
    figure, axis = plt.subplots(figsize=SIZE, dpi=DPI)
    for corner, colour in CORNERS:
        found = vectors(runs / f"noise_{corner}.raw")
        for name, style, label in (("inoise_max", "-", "vcont 0"), ("inoise_g12", "--", "12 dB")):
            frequency, density = found[name]
            axis.loglog(frequency, density * 1e9, style, color=colour, linewidth=1.2, label=f"{corner}, {label}")
    axis.axvspan(10e6, 500e6, color="0.9", zorder=0)
    axis.set_xlim(1e6, 2e9)
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("input noise (nV/sqrt(Hz), differential)")
    finish(figure, axis, output)


def intermodulation(records, output):
    figure, axis = plt.subplots(figsize=SIZE, dpi=DPI)
    for corner, colour in CORNERS:
        path = records / f"{corner}.json"
        if not path.exists():
            raise SystemExit(f"plots: {path} is missing (make linearity)")
        record = json.loads(path.read_text())
        levels = record["levels_mv"]
        for case, style, label in (("inj", "-o", "with Cinj"), ("noinj", "--s", "without Cinj")):
            points = record["points"][case]
            im3 = [points[f"{level}"]["im3"] * 1e6 for level in levels]
            axis.loglog(levels, im3, style, color=colour, markersize=3.5, linewidth=1.2, label=f"{corner}, {label}")
    axis.set_xticks(levels)
    axis.set_xticklabels([f"{level:g}" for level in levels])
    axis.minorticks_off()
    axis.set_xlabel("tone level (mV per tone, differential peak)")
    axis.set_ylabel("IM3 at the output (uV, worse sideband)")
    finish(figure, axis, output)


def wake(runs, output):
    plot = read_raw(runs / "wake_tt.raw")[0]
    time = plot["time"] * 1e9
    shown = time <= 1500
    figure, (logic, analog) = plt.subplots(2, 1, figsize=SIZE, dpi=DPI, sharex=True,
                                           gridspec_kw={"height_ratios": [1, 1.6]})
    for offset, name in enumerate(("en", "pwr_en", "fast", "ready")):
        trace = plot[f"v({name})"]
        high = max(trace.max(), 1e-3)
        logic.plot(time[shown], trace[shown] / high * 0.8 - 1.1 * offset, linewidth=1.1, label=name)
        logic.text(1510, 0.4 - 1.1 * offset, name, fontsize=7, va="center")
    logic.set_yticks([])
    logic.set_ylabel("logic")
    logic.grid(True, linewidth=0.3)
    difference = plot["v(outp)"] - plot["v(outn)"]
    level = (plot["v(outp)"] + plot["v(outn)"]) / 2
    analog.plot(time[shown], difference[shown] * 1e3, linewidth=0.8, color="tab:blue", label="outp - outn")
    analog.plot(time[shown], (level[shown] - level[-1]) * 1e3, linewidth=1.1, color="tab:red",
                label="output CM less final")
    analog.set_xlim(0, 1650)
    analog.set_xlabel("time (ns)")
    analog.set_ylabel("mV")
    finish(figure, analog, output)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Typical curves for the datasheet.")
    parser.add_argument("runs", type=Path, help="raw files copied from the signoff sim runs")
    parser.add_argument("linearity", type=Path, help="records of make linearity")
    parser.add_argument("output", type=Path, help="folder for the PNG files")
    args = parser.parse_args(argv)

    gain_law(args.runs, args.output / "gain_vcont.png")
    response(args.runs, args.output / "response.png")
    intermodulation(args.linearity, args.output / "im3_level.png")
    noise(args.runs, args.output / "noise.png")
    wake(args.runs, args.output / "wake.png")
    common_mode(args.runs, args.output / "cm_transfer.png")
    return 0


if __name__ == "__main__":
    sys.exit(main())
