# ---------------------------------------------------------------------------
# echela/wake.py : wake-up figures from the wake bench
# ---------------------------------------------------------------------------
"""Reads the wake bench's raw file and prints its figures as name = value."""

import argparse
import sys

import numpy as np

from .raw import read_raw
from .settling import settling_time, tone_envelope

TONE = 10e6
GAIN_BAND_DB = 0.5
CM_BAND = 0.020
FINAL_PERIODS = 3


def crossing(time, signal, level, rising=True, after=0.0):
    """First time after `after` that the signal crosses level in the given sense."""
    above = signal > level
    edges = np.flatnonzero((above[1:] & ~above[:-1]) if rising else (~above[1:] & above[:-1]))
    edges = edges[time[edges + 1] > after]
    if not edges.size:
        raise ValueError(f"no {'rising' if rising else 'falling'} crossing of {level:.3g} V after {after:.3g} s")
    index = edges[0]
    t0, t1, y0, y1 = time[index], time[index + 1], signal[index], signal[index + 1]
    return t0 + (level - y0) / (y1 - y0) * (t1 - t0)


def wake_figures(path):
    plot = read_raw(path)[0]
    time = plot["time"]
    logic_high = max(plot["v(en)"].max(), 1e-3)
    half = logic_high / 2

    en_edge = crossing(time, plot["v(en)"], half)
    fast_open = crossing(time, plot["v(fast)"], half, rising=False, after=en_edge)
    ready_edge = crossing(time, plot["v(ready)"], half, after=en_edge)

    difference = plot["v(outp)"] - plot["v(outn)"]
    common = (plot["v(outp)"] + plot["v(outn)"]) / 2
    centres, amplitude, _ = tone_envelope(time, difference, TONE, 0.0, time[-1])
    _, _, mean_common = tone_envelope(time, common, TONE, 0.0, time[-1])
    final_amplitude = np.mean(amplitude[-FINAL_PERIODS:])
    final_common = np.mean(mean_common[-FINAL_PERIODS:])
    gain_error_db = 20 * np.log10(np.maximum(amplitude, 1e-12) / final_amplitude)

    gain_settle = settling_time(centres, gain_error_db, 0.0, GAIN_BAND_DB, en_edge)
    common_settle = settling_time(centres, mean_common, final_common, CM_BAND, en_edge)
    wake = max(gain_settle, common_settle)

    # gate and tail errors at the moment the fast switches open
    final_window = time > time[-1] - FINAL_PERIODS / TONE
    gate = (plot["v(xdut.xamp.g_p)"] + plot["v(xdut.xamp.g_n)"]) / 2
    tail = plot["v(xdut.xamp.vtail)"]
    gate_error = np.interp(fast_open, time, gate) - gate[final_window].mean()
    tail_error = np.interp(fast_open, time, tail) - tail[final_window].mean()

    return {
        "wake_ns": wake * 1e9,
        "wake_gain_ns": gain_settle * 1e9,
        "wake_cm_ns": common_settle * 1e9,
        "ready_ns": (ready_edge - en_edge) * 1e9,
        "ready_margin_ns": (ready_edge - en_edge - wake) * 1e9,
        "fast_ns": (fast_open - en_edge) * 1e9,
        "gate_err_mv": gate_error * 1e3,
        "tail_err_mv": tail_error * 1e3,
        "final_cm_v": final_common,
        "final_amp_mv": final_amplitude * 1e3,
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("raw", help="raw file written by the wake bench")
    args = parser.parse_args(argv)
    for name, value in wake_figures(args.raw).items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
