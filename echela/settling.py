# ---------------------------------------------------------------------------
# echela/settling.py : tone envelope and settling time
# ---------------------------------------------------------------------------
"""Per-period fit of a tone, running mean, and the time a figure takes to settle."""

import numpy as np

POINTS_PER_PERIOD = 64


class SettlingError(ValueError):
    """The waveform never settles in the record, or the request is malformed."""


def _check_record(time, signal):
    time, signal = np.asarray(time, float), np.asarray(signal, float)
    if time.ndim != 1 or time.shape != signal.shape or time.size < 2:
        raise SettlingError("time and signal must be one-dimensional and of one length")
    if not np.all(np.isfinite(signal)) or np.any(np.diff(time) < 0):
        raise SettlingError("the record is not finite or its time runs backwards")
    return time, signal


def tone_envelope(time, signal, frequency, start, stop, step=None):
    """Amplitude and offset of one tone, fitted over one-period windows.

    Each window is fitted by least squares with the tone, an offset and a
    slope, so an offset that drifts through the window is not read as tone.
    Windows begin at start and every step after it (one period if step is
    None) and end by stop. Returns the centre time of each window, the
    tone's peak amplitude and the offset at the centre.
    """
    time, signal = _check_record(time, signal)
    period = 1.0 / frequency
    step = period if step is None else step
    if step <= 0:
        raise SettlingError("the window step must be positive")
    count = int(np.floor((min(stop, time[-1]) - start - period) / step + 1e-9)) + 1
    if count < 1 or start < time[0]:
        raise SettlingError("the record holds no whole period in the window asked for")

    offsets = np.arange(POINTS_PER_PERIOD) * (period / POINTS_PER_PERIOD)
    centred = offsets - period / 2
    basis = np.column_stack([
        np.cos(2 * np.pi * frequency * offsets),
        np.sin(2 * np.pi * frequency * offsets),
        np.ones_like(offsets),
        centred / period,
    ])
    solver = np.linalg.pinv(basis)

    begins = start + np.arange(count) * step
    grid = begins[:, None] + offsets[None, :]
    values = np.interp(grid.ravel(), time, signal).reshape(grid.shape)
    cosine, sine, level, _ = solver @ values.T
    return begins + period / 2, np.hypot(cosine, sine), level


def running_mean(time, signal, width, spacing=None):
    """Mean of the signal over a sliding window of the given width.

    The record is resampled on a uniform grid first (spacing defaults to a
    fiftieth of the width). Returns the window centres and the means.
    """
    time, signal = _check_record(time, signal)
    spacing = width / 50 if spacing is None else spacing
    if width <= 0 or spacing <= 0 or time[-1] - time[0] < width:
        raise SettlingError("the record is shorter than the averaging window")
    grid = np.arange(time[0], time[-1] + spacing / 2, spacing)
    values = np.interp(grid, time, signal)
    span = max(int(round(width / spacing)), 1)
    total = np.concatenate([[0.0], np.cumsum(values)])
    means = (total[span:] - total[:-span]) / span
    centres = grid[: means.size] + (span - 1) * spacing / 2
    return centres, means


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
