# ---------------------------------------------------------------------------
# echela/settling.py : tone envelope and settling time
# ---------------------------------------------------------------------------
"""Per-period envelope of a tone, and the time a figure takes to settle."""

import numpy as np


class SettlingError(ValueError):
    """The waveform never settles in the record, or the request is malformed."""


def tone_envelope(time, signal, frequency, start, stop):
    """Amplitude and mean of one tone over consecutive whole periods.

    Returns the centre time of each period, the tone's peak amplitude in it,
    and the signal's mean over it.
    """
    time, signal = np.asarray(time, float), np.asarray(signal, float)
    period = 1.0 / frequency
    count = int(np.floor((min(stop, time[-1]) - start) / period + 1e-9))
    if count < 1 or start < time[0]:
        raise SettlingError("the record holds no whole period in the window asked for")
    points = 64
    centres, amplitudes, means = [], [], []
    for index in range(count):
        begin = start + index * period
        grid = begin + np.arange(points) * (period / points)
        values = np.interp(grid, time, signal)
        phase = np.exp(-2j * np.pi * frequency * grid)
        centres.append(begin + period / 2)
        amplitudes.append(2.0 * abs(np.mean((values - values.mean()) * phase)))
        means.append(values.mean())
    return np.array(centres), np.array(amplitudes), np.array(means)


def settling_time(time, value, final, tolerance, edge):
    """Time from the edge until value stays within tolerance of final.

    The crossing into the band is interpolated between samples. Raises
    SettlingError if the last sample is still outside the band or if the
    edge lies outside the record.
    """
    time, value = np.asarray(time, float), np.asarray(value, float)
    if time.ndim != 1 or time.shape != value.shape or time.size < 2:
        raise SettlingError("time and value must be one-dimensional and of one length")
    if tolerance <= 0:
        raise SettlingError("tolerance must be positive")
    if not time[0] <= edge < time[-1]:
        raise SettlingError(f"edge at {edge:.4g} s lies outside the record")
    error = np.abs(value - final)
    after = time >= edge
    outside = np.flatnonzero(after & (error > tolerance))
    if outside.size and outside[-1] == time.size - 1:
        raise SettlingError("still outside the band at the end of the record")
    if not outside.size:
        return 0.0
    last = outside[-1]
    t0, t1, e0, e1 = time[last], time[last + 1], error[last], error[last + 1]
    crossing = t0 + (e0 - tolerance) / (e0 - e1) * (t1 - t0) if e0 != e1 else t1
    return float(crossing - edge)
