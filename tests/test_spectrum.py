# ---------------------------------------------------------------------------
# tests/test_spectrum.py : two-tone intercept
# ---------------------------------------------------------------------------
import numpy as np
import pytest

from echela import two_tone
from echela.spectrum import im3_parts

F1, F2 = 100e6, 110e6
AMPLITUDE = 0.04


def record(f1, f2, transfer, start=0.0, length=500e-9, step=20e-12):
    time = np.arange(0, start + length + step, step)
    vin = AMPLITUDE * (np.sin(2 * np.pi * f1 * time) + np.sin(2 * np.pi * f2 * time + 0.3))
    return time, vin, transfer(vin)


@pytest.mark.parametrize("a1, a3", [(4.0, -2.0), (4.0, 2.0), (1.0, -0.05)])
def test_known_cubic(a1, a3):
    time, vin, vout = record(F1, F2, lambda x: 1.2 + a1 * x + a3 * x ** 3)
    result = two_tone(time, vin, vout, F1, F2, start=100e-9, periods=4)
    exact = np.sqrt(4 / 3 * abs(a1 / a3))
    assert result.iip3 == pytest.approx(exact, rel=0.01)
    assert result.input_amplitude == pytest.approx(AMPLITUDE, rel=1e-3)
    assert result.gain == pytest.approx(a1, rel=0.01)


def test_tones_in_either_order():
    transfer = lambda x: 3 * x - 1.5 * x ** 3
    time, vin, vout = record(F1, F2, transfer)
    forward = two_tone(time, vin, vout, F1, F2, start=100e-9)
    time, vin, vout = record(F2, F1, transfer)
    backward = two_tone(time, vin, vout, F2, F1, start=100e-9)
    assert forward.iip3 == pytest.approx(backward.iip3, rel=1e-3)
    assert forward.iip3 == pytest.approx(np.sqrt(4 / 3 * 2), rel=0.01)


def sidebands(lower, upper, time):
    fundamental = 0.16 * (np.sin(2 * np.pi * F1 * time) + np.sin(2 * np.pi * F2 * time))
    return (fundamental + lower * np.sin(2 * np.pi * (2 * F1 - F2) * time + 0.7)
            + upper * np.sin(2 * np.pi * (2 * F2 - F1) * time - 0.4))


@pytest.mark.parametrize("lower, upper", [(1e-4, 4e-4), (4e-4, 1e-4)])
@pytest.mark.parametrize("order", [(F1, F2), (F2, F1)])
def test_worse_sideband_is_reported(lower, upper, order):
    time = np.arange(0, 600e-9, 20e-12)
    vin = AMPLITUDE * (np.sin(2 * np.pi * F1 * time) + np.sin(2 * np.pi * F2 * time))
    vout = sidebands(lower, upper, time)
    result = two_tone(time, vin, vout, *order, start=100e-9)
    worse = max(lower, upper)
    assert result.im3_lower == pytest.approx(lower, rel=1e-3)
    assert result.im3_upper == pytest.approx(upper, rel=1e-3)
    assert result.iip3 == pytest.approx(AMPLITUDE * np.sqrt(0.16 / worse), rel=1e-3)


def test_window_outside_run_raises():
    time, vin, vout = record(F1, F2, lambda x: x)
    with pytest.raises(ValueError, match="outside the run"):
        two_tone(time, vin, vout, F1, F2, start=300e-9, periods=4)


def test_equal_tones_raise():
    time, vin, vout = record(F1, F2, lambda x: x)
    with pytest.raises(ValueError):
        two_tone(time, vin, vout, F1, F1, start=100e-9)


def test_missing_tone_raises():
    time = np.arange(0, 600e-9, 20e-12)
    vin = np.zeros_like(time)
    with pytest.raises(ValueError, match="missing"):
        two_tone(time, vin, vin, F1, F2, start=100e-9)


# ---- IM3 parts against the phase of the tones' cube -------------------------
@pytest.mark.parametrize("a1, a3, sign", [(4.0, -2.0, -1), (4.0, 2.0, 1), (-4.0, 2.0, -1)])
def test_cubic_part_is_in_phase(a1, a3, sign):
    time, vin, vout = record(F1, F2, lambda x: 0.9 + a1 * x + a3 * x ** 3)
    parts = im3_parts(time, vin, vout, F1, F2, start=100e-9)
    exact = 0.75 * abs(a3) * AMPLITUDE ** 3
    for product in (parts.lower, parts.upper):
        assert product.real == pytest.approx(sign * exact, rel=0.01)
        assert abs(product.imag) < 0.01 * exact


def test_parts_ignore_a_delay():
    delay = 1.3e-9
    time, vin, _ = record(F1, F2, lambda x: x)
    shifted = np.interp(time - delay, time, vin)
    vout = 3 * shifted - 1.5 * shifted ** 3
    parts = im3_parts(time, vin, vout, F1, F2, start=100e-9)
    assert parts.lower.real == pytest.approx(-0.75 * 1.5 * AMPLITUDE ** 3, rel=0.01)
    assert abs(parts.lower.imag) < 0.01 * abs(parts.lower.real)


@pytest.mark.parametrize("order", [(F1, F2), (F2, F1)])
def test_quadrature_part_and_sidebands(order):
    time = np.arange(0, 600e-9, 20e-12)
    vin = AMPLITUDE * (np.cos(2 * np.pi * F1 * time) + np.cos(2 * np.pi * F2 * time + 0.3))
    tones = 4 * vin
    lower = 2e-4 * np.cos(2 * np.pi * (2 * F1 - F2) * time - 0.3 + np.pi / 2)
    upper = -5e-4 * np.cos(2 * np.pi * (2 * F2 - F1) * time + 0.6)
    parts = im3_parts(time, vin, tones + lower + upper, *order, start=100e-9)
    assert parts.lower == pytest.approx(2e-4j, abs=2e-6)
    assert parts.upper == pytest.approx(-5e-4, abs=2e-6)
    assert parts.output_amplitude == pytest.approx(4 * AMPLITUDE, rel=1e-3)


def test_parts_missing_tone_raises():
    time = np.arange(0, 600e-9, 20e-12)
    with pytest.raises(ValueError, match="missing"):
        im3_parts(time, np.zeros_like(time), np.zeros_like(time), F1, F2, start=100e-9)


def test_parts_window_outside_run_raises():
    time, vin, vout = record(F1, F2, lambda x: x)
    with pytest.raises(ValueError, match="outside the run"):
        im3_parts(time, vin, vout, F1, F2, start=300e-9)


def test_window_cutting_a_tone_raises():
    # 100 and 103 MHz: four periods of 3 MHz hold 133.3 periods of 100 MHz
    time, vin, vout = record(100e6, 103e6, lambda x: x, length=1.5e-6)
    with pytest.raises(ValueError, match="whole periods"):
        two_tone(time, vin, vout, 100e6, 103e6, start=100e-9, periods=4)
    assert two_tone(time, vin, vout, 100e6, 103e6, start=100e-9, periods=3).gain == pytest.approx(1.0, rel=1e-3)
