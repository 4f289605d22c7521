# ---------------------------------------------------------------------------
# tests/test_settling.py : settling time and tone envelope
# ---------------------------------------------------------------------------
import numpy as np
import pytest

from echela import SettlingError, settling_time, tone_envelope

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


def test_envelope_without_a_period_raises():
    time = np.linspace(0, 50e-9, 101)
    with pytest.raises(SettlingError):
        tone_envelope(time, np.zeros_like(time), 10e6, 0.0, 50e-9)
