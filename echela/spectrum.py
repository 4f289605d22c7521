# ---------------------------------------------------------------------------
# echela/spectrum.py : two-tone intercept by coherent DFT
# ---------------------------------------------------------------------------
"""Two-tone third-order intercept from a transient, over whole difference-tone periods."""

from dataclasses import dataclass

import numpy as np


@dataclass
class TwoTone:
    input_amplitude: float
    output_amplitude: float
    im3_lower: float
    im3_upper: float
    iip3_lower: float
    iip3_upper: float

    @property
    def gain(self):
        return self.output_amplitude / self.input_amplitude

    @property
    def iip3(self):
        """The worse of the two sidebands."""
        return min(self.iip3_lower, self.iip3_upper)


def tone_phasor(time, signal, frequency):
    """Complex peak amplitude of one frequency, cosine phase, on a uniform grid of whole periods."""
    phase = np.exp(-2j * np.pi * frequency * time)
    return 2.0 * np.mean((signal - np.mean(signal)) * phase)


def tone_amplitude(time, signal, frequency):
    """Peak amplitude of one frequency on a uniform grid that spans whole periods of it."""
    return abs(tone_phasor(time, signal, frequency))


def uniform_window(time, signal, start, length, points):
    """The signal resampled on a uniform grid over [start, start + length)."""
    time, signal = np.asarray(time, float), np.asarray(signal, float)
    if time.ndim != 1 or time.shape != signal.shape or time.size < 2:
        raise ValueError("time and signal must be one-dimensional and of one length")
    if np.any(np.diff(time) < 0):
        raise ValueError("time must not run backwards")
    if start < time[0] or start + length > time[-1] * (1 + 1e-12):
        raise ValueError(f"window {start:.4g} to {start + length:.4g} s lies outside the run ({time[0]:.4g} to {time[-1]:.4g} s)")
    grid = start + np.arange(points) * (length / points)
    return grid, np.interp(grid, time, signal)


def holds_whole_periods(tones, periods):
    """True where `periods` difference-tone periods hold whole periods of both tones."""
    spacing = abs(tones[1] - tones[0])
    return all(abs(count - round(count)) < 1e-6 for count in (frequency * periods / spacing for frequency in tones))


def whole_periods(tones, least=3, most=12):
    """The fewest difference-tone periods, from `least`, that hold whole periods of both tones."""
    for periods in range(least, most + 1):
        if holds_whole_periods(tones, periods):
            return periods
    raise ValueError(f"no window of {least} to {most} difference-tone periods holds whole periods of both tones")


def window_points(low, high, periods):
    """Samples for a window of `periods` difference-tone periods: 16 per period of the upper IM3 product."""
    return max(64, int(np.ceil(16 * (2 * high - low) / (high - low)))) * int(periods)


def _window(time, vin, vout, f1, f2, start, periods, points_per_period):
    low, high = sorted((float(f1), float(f2)))
    difference = high - low
    if difference <= 0:
        raise ValueError("the two tones must differ")
    if periods < 1 or int(periods) != periods:
        raise ValueError("periods must be a whole number")
    # a tone cut off inside the window leaks into the IM3 bins
    if not holds_whole_periods((low, high), periods):
        raise ValueError(f"{periods} difference-tone periods do not hold whole periods of {low:.6g} and {high:.6g} Hz")
    length = periods / difference
    points = int(points_per_period) * int(periods) if points_per_period else window_points(low, high, periods)
    grid, sampled_in = uniform_window(time, vin, start, length, points)
    _, sampled_out = uniform_window(time, vout, start, length, points)
    return low, high, grid, sampled_in, sampled_out


def two_tone(time, vin, vout, f1, f2, start, periods=4, points_per_period=None):
    """IIP3 per tone, as a peak amplitude in the units of vin.

    The window holds exactly `periods` periods of the difference tone, so the
    tones and both third-order products fall on exact bins.
    """
    low, high, grid, sampled_in, sampled_out = _window(time, vin, vout, f1, f2, start, periods, points_per_period)

    inputs = [tone_amplitude(grid, sampled_in, frequency) for frequency in (low, high)]
    outputs = [tone_amplitude(grid, sampled_out, frequency) for frequency in (low, high)]
    im3_lower = tone_amplitude(grid, sampled_out, 2 * low - high)
    im3_upper = tone_amplitude(grid, sampled_out, 2 * high - low)
    if min(inputs) <= 0 or min(outputs) <= 0:
        raise ValueError("a tone is missing at the input or the output")

    input_amplitude, output_amplitude = np.mean(inputs), np.mean(outputs)
    floor = 1e-30
    return TwoTone(
        input_amplitude=float(input_amplitude),
        output_amplitude=float(output_amplitude),
        im3_lower=float(im3_lower),
        im3_upper=float(im3_upper),
        iip3_lower=float(input_amplitude * np.sqrt(output_amplitude / max(im3_lower, floor))),
        iip3_upper=float(input_amplitude * np.sqrt(output_amplitude / max(im3_upper, floor))),
    )


@dataclass
class Intermod:
    """Third-order products referred to the phase of the cube of the output tones."""
    input_amplitude: float
    output_amplitude: float
    lower: complex
    upper: complex


def im3_parts(time, vin, vout, f1, f2, start, periods=4, points_per_period=None):
    """IM3 at 2 f_low - f_high and 2 f_high - f_low as complex parts.

    The real part is in phase with the product of the output tones that a
    memoryless cubic would make (2 phi_low - phi_high for the lower product),
    the imaginary part is in quadrature with it, so a time shift of the
    record leaves both unchanged.
    """
    low, high, grid, sampled_in, sampled_out = _window(time, vin, vout, f1, f2, start, periods, points_per_period)
    inputs = [abs(tone_phasor(grid, sampled_in, frequency)) for frequency in (low, high)]
    tone_low, tone_high = (tone_phasor(grid, sampled_out, frequency) for frequency in (low, high))
    if min(inputs) <= 0 or min(abs(tone_low), abs(tone_high)) <= 0:
        raise ValueError("a tone is missing at the input or the output")
    product_low = tone_phasor(grid, sampled_out, 2 * low - high)
    product_high = tone_phasor(grid, sampled_out, 2 * high - low)
    reference_low = 2 * np.angle(tone_low) - np.angle(tone_high)
    reference_high = 2 * np.angle(tone_high) - np.angle(tone_low)
    return Intermod(
        input_amplitude=float(np.mean(inputs)),
        output_amplitude=float(np.mean([abs(tone_low), abs(tone_high)])),
        lower=complex(product_low * np.exp(-1j * reference_low)),
        upper=complex(product_high * np.exp(-1j * reference_high)),
    )
