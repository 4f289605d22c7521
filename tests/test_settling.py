# ---------------------------------------------------------------------------
# tests/test_settling.py : settling time and tone envelope
# ---------------------------------------------------------------------------
import numpy as np
import pytest

from echela import SettlingError, settling_time, tone_envelope
from echela.settling import running_mean

TAU, EDGE = 40e-9, 100e-9


def exponential(sign):
    time = np.linspace(0, 1e-6, 20001)
    rise = np.where(time < EDGE, 0.0, 1 - np.exp(-(time - EDGE) / TAU))
    return time, 1.0 + sign * (1 - rise) if sign else rise


@pytest.mark.parametrize("sign", [-1, 1])
def test_known_exponential_from_either_side(sign):
    time, value = exponential(sign)
    # within 1 % of a unit step after ln(100) time constants
    assert settling_time(time, value, 1.0, 0.01, EDGE) == pytest.approx(TAU * np.log(100), rel=1e-3)


def test_edge_matters():
    time, value = exponential(-1)
    early = settling_time(time, value, 1.0, 0.01, EDGE)
    late = settling_time(time, value, 1.0, 0.01, EDGE + 50e-9)
    assert early - late == pytest.approx(50e-9, rel=1e-6)


def test_never_settles_raises():
    time = np.linspace(0, 1e-6, 1001)
    with pytest.raises(SettlingError, match="end of the record"):
        settling_time(time, np.cos(2 * np.pi * 5e6 * time), 0.0, 0.01, 0.0)


def test_edge_outside_record_raises():
    time, value = exponential(-1)
    with pytest.raises(SettlingError):
        settling_time(time, value, 1.0, 0.01, 2e-6)


def test_envelope_of_growing_tone():
    time = np.linspace(0, 1e-6, 100001)
    amplitude = np.where(time < 300e-9, 0.1, 0.2)
    signal = 1.2 + amplitude * np.sin(2 * np.pi * 10e6 * time)
    centres, amplitudes, means = tone_envelope(time, signal, 10e6, 0.0, 1e-6)
    assert len(centres) == 10
    assert amplitudes[0] == pytest.approx(0.1, rel=1e-3)
    assert amplitudes[-1] == pytest.approx(0.2, rel=1e-3)
    assert np.allclose(means[3:], 1.2, atol=1e-3)


def test_tone_step_under_decaying_offset():
    # 100 mV stepping to 112.2 mV (1 dB) at 500 ns, under 233 mV decaying
    # with 0.53 us. A Fourier amplitude over the same windows reads the
    # ramp as tone.
    time = np.linspace(0, 1.2e-6, 120001)
    amplitude = np.where(time < 500e-9, 0.1, 0.1 * 10 ** (1 / 20))
    offset = -0.233 * np.exp(-time / 0.53e-6)
    signal = offset + amplitude * np.cos(2 * np.pi * 10e6 * time + 0.3)
    centres, amplitudes, levels = tone_envelope(time, signal, 10e6, 0.0, 1.2e-6)
    expected = np.where(centres < 500e-9, 0.1, 0.1 * 10 ** (1 / 20))
    assert np.allclose(20 * np.log10(amplitudes / expected), 0.0, atol=0.05)
    assert np.allclose(levels, -0.233 * np.exp(-centres / 0.53e-6), atol=1e-3)

    first = time < 100e-9
    fourier = 2 * abs(np.mean((signal[first] - signal[first].mean()) * np.exp(-2j * np.pi * 10e6 * time[first])))
    assert abs(20 * np.log10(fourier / 0.1)) > 0.2


def test_sliding_windows():
    time = np.linspace(0, 1e-6, 10001)
    signal = 0.1 * np.sin(2 * np.pi * 10e6 * time)
    centres, amplitudes, _ = tone_envelope(time, signal, 10e6, 0.0, 1e-6, step=5e-9)
    assert centres[0] == pytest.approx(50e-9)
    assert centres[1] - centres[0] == pytest.approx(5e-9)
    assert centres[-1] <= 950e-9 + 1e-15
    assert np.allclose(amplitudes, 0.1, rtol=1e-3)


def test_running_mean_of_a_short_pulse():
    time = np.linspace(0, 200e-9, 2001)
    signal = np.where((time >= 100e-9) & (time < 108e-9), 1.0, 0.0)
    centres, means = running_mean(time, signal, 10e-9)
    assert means.max() == pytest.approx(0.8, abs=0.02)
    assert centres[np.argmax(means)] == pytest.approx(104e-9, abs=1.5e-9)
    assert means[centres < 90e-9].max() == 0.0


def test_running_mean_longer_than_record_raises():
    time = np.linspace(0, 5e-9, 51)
    with pytest.raises(SettlingError):
        running_mean(time, np.zeros_like(time), 10e-9)


def test_envelope_without_a_period_raises():
    time = np.linspace(0, 50e-9, 101)
    with pytest.raises(SettlingError):
        tone_envelope(time, np.zeros_like(time), 10e6, 0.0, 50e-9)
