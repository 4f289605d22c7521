# ---------------------------------------------------------------------------
# echela/wake.py : wake-up figures from the wake bench
# ---------------------------------------------------------------------------
"""Reads the wake bench's raw file and prints its figures as name = value."""

import argparse
import sys

import numpy as np

from .raw import read_raw
from .settling import running_mean, settling_time, tone_envelope

TONE = 10e6
GAIN_BAND_DB = 0.5
CM_BAND = 0.020
CM_AVERAGE = 10e-9
WINDOW_STEP = 2e-9
FINAL_PERIODS = 3
KICK_DELAY = 5e-9
KICK_WIDTH = 10e-9
PHASE_LIMIT_DEG = 10.0
INPUT_FLOOR = 1e-3
OPENING_FRACTION = 0.5
GAIN_FLOOR_DB = -20.0
OUTPUT_FRACTION = 0.5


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


def window_mean(time, signal, start, width):
    grid = np.linspace(start, start + width, 101)
    return float(np.mean(np.interp(grid, time, signal)))


def tone_phase_at(time, signal, instant):
    """Angle in degrees between the tone's peak and the instant (0 at the peak)."""
    period = 1 / TONE
    _, amplitude, level = tone_envelope(time, signal, TONE, instant - period / 2, instant + period / 2)
    value = np.interp(instant, time, signal) - level[0]
    return float(np.degrees(np.arccos(np.clip(value / amplitude[0], -1.0, 1.0))))


def wake_figures(path):
    plot = read_raw(path)[0]
    time = plot["time"]
    period = 1 / TONE
    logic_high = max(plot["v(en)"].max(), 1e-3)
    half = logic_high / 2

    # edges
    en_edge = crossing(time, plot["v(en)"], half)
    fast_open = crossing(time, plot["v(fast)"], half, rising=False, after=en_edge)
    ready_edge = crossing(time, plot["v(ready)"], half, after=en_edge)
    end = time[-1]
    if end - ready_edge < (FINAL_PERIODS + 1) * period:
        raise ValueError("the record ends too soon after ready to give final values")

    # drive present from the opening to the end
    tone_input = plot["v(inp)"] - plot["v(inn)"]
    final_start = end - FINAL_PERIODS * period
    _, drive_amplitudes, _ = tone_envelope(time, tone_input, TONE, final_start, end)
    drive = float(np.mean(drive_amplitudes))
    if drive < INPUT_FLOOR:
        raise ValueError(f"the input tone is {drive * 1e3:.3g} mV at the end of the record, "
                         f"below {INPUT_FLOOR * 1e3:.3g} mV")
    _, opening_amplitude, _ = tone_envelope(time, tone_input, TONE, fast_open - period / 2, fast_open + period / 2)
    if opening_amplitude[0] < OPENING_FRACTION * drive:
        raise ValueError(f"the input tone is {opening_amplitude[0] * 1e3:.3g} mV when fast opens "
                         f"against {drive * 1e3:.3g} mV at the end")

    # The Cc hold the input's value at the opening, so the bench puts the
    # tone's peak there to give the largest offset. A bench whose clock or
    # fast count has moved gives another offset and is refused.
    phase = tone_phase_at(time, tone_input, fast_open)
    if phase > PHASE_LIMIT_DEG:
        raise ValueError(f"the input tone is {phase:.1f} degrees from its peak when fast opens")

    # final values
    difference = plot["v(outp)"] - plot["v(outn)"]
    common = (plot["v(outp)"] + plot["v(outn)"]) / 2
    _, final_amplitudes, final_offsets = tone_envelope(time, difference, TONE, final_start, end)
    final_amplitude = float(np.mean(final_amplitudes))

    # The gain floor lies below the lowest gain at any vcont, so an output
    # tone under half of it is no signal and its fitted settling is noise.
    output_floor = OUTPUT_FRACTION * drive * 10 ** (GAIN_FLOOR_DB / 20)
    if final_amplitude < output_floor:
        raise ValueError(f"the output tone is {final_amplitude * 1e3:.3g} mV, below {output_floor * 1e3:.3g} mV "
                         f"for a {drive * 1e3:.3g} mV input at {GAIN_FLOOR_DB:.0f} dB")
    final_common = window_mean(time, common, final_start, FINAL_PERIODS * period)

    # gain from a sliding one-period fit
    centres, amplitude, offset = tone_envelope(time, difference, TONE, time[0], end, WINDOW_STEP)
    gain_error_db = 20 * np.log10(np.maximum(amplitude, 1e-12) / final_amplitude)
    gain_settle = settling_time(centres, gain_error_db, 0.0, GAIN_BAND_DB, en_edge)

    # common mode on a short running mean
    cm_time, cm_mean = running_mean(time, common, CM_AVERAGE)
    common_settle = settling_time(cm_time, cm_mean, final_common, CM_BAND, en_edge)
    wake = max(gain_settle, common_settle)

    # first period after the opening, and offset at ready
    _, first_amplitude, _ = tone_envelope(time, difference, TONE, fast_open, fast_open + period)
    first_error_db = 20 * np.log10(first_amplitude[0] / final_amplitude)
    _, _, ready_offset = tone_envelope(time, difference, TONE, ready_edge - period / 2, ready_edge + period / 2)

    # gate and tail errors just after the switches open
    gate = (plot["v(xdut.xamp.g_p)"] + plot["v(xdut.xamp.g_n)"]) / 2
    tail = plot["v(xdut.xamp.vtail)"]
    kick_start = fast_open + KICK_DELAY
    final_gate = window_mean(time, gate, final_start, FINAL_PERIODS * period)
    final_tail = window_mean(time, tail, final_start, FINAL_PERIODS * period)
    gate_error = window_mean(time, gate, kick_start, KICK_WIDTH) - final_gate
    tail_error = window_mean(time, tail, kick_start, KICK_WIDTH) - final_tail

    return {
        "wake_ns": wake * 1e9,
        "wake_gain_ns": gain_settle * 1e9,
        "wake_cm_ns": common_settle * 1e9,
        "ready_ns": (ready_edge - en_edge) * 1e9,
        "ready_margin_ns": (ready_edge - en_edge - wake) * 1e9,
        "fast_ns": (fast_open - en_edge) * 1e9,
        "first_period_err_db": first_error_db,
        "gate_err_mv": gate_error * 1e3,
        "tail_err_mv": tail_error * 1e3,
        "offset_ready_mv": float(ready_offset[0]) * 1e3,
        "tone_phase_deg": phase,
        "final_cm_v": final_common,
        "final_amp_mv": final_amplitude * 1e3,
        "final_offset_mv": float(np.mean(final_offsets)) * 1e3,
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
