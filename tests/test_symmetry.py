# ---------------------------------------------------------------------------
# tests/test_symmetry.py : odd fit of a device current through zero
# ---------------------------------------------------------------------------
import numpy as np
import pytest

from echela.raw import RawError
from echela.symmetry import figures, odd_fit
from rawwrite import write_raw

VOLTAGE = np.linspace(-0.1, 0.1, 401)


@pytest.mark.parametrize("k", [6.7e-3, -6.7e-3])
def test_known_abs_term(k):
    g, c = 4.0e-3, 0.02
    fit = odd_fit(VOLTAGE, g * VOLTAGE + k * VOLTAGE * np.abs(VOLTAGE) + c * VOLTAGE ** 3)
    assert fit.conductance == pytest.approx(g, rel=1e-6)
    assert fit.abs_term == pytest.approx(k, rel=1e-6)
    assert fit.cubic == pytest.approx(c, rel=1e-4)
    assert fit.ratio == pytest.approx(k / g, rel=1e-6)
    assert fit.curvature_below == pytest.approx(-2 * k + 6 * c * -0.0125, rel=0.02)
    assert fit.curvature_above == pytest.approx(2 * k + 6 * c * 0.0125, rel=0.02)
    assert fit.even_residual < 1e-15


def test_smooth_current_has_no_abs_term():
    fit = odd_fit(VOLTAGE, 4e-3 * np.tanh(VOLTAGE / 0.3) * 0.3)
    assert abs(fit.ratio) < 0.01
    assert abs(fit.curvature_above) < 2e-3
    assert fit.curvature_below == pytest.approx(-fit.curvature_above, rel=0.1)


def test_even_part_is_reported():
    fit = odd_fit(VOLTAGE, 4e-3 * VOLTAGE + 1e-3 * VOLTAGE ** 2)
    assert fit.even_residual == pytest.approx(1e-3 * 0.05 ** 2, rel=1e-3)


def test_short_or_falling_sweep_fails():
    with pytest.raises(ValueError):
        odd_fit(VOLTAGE[VOLTAGE > -0.02], VOLTAGE[VOLTAGE > -0.02])
    with pytest.raises(ValueError):
        odd_fit(VOLTAGE[::-1], VOLTAGE)


def test_truncated_raw_fails(tmp_path):
    current = 4e-3 * VOLTAGE + 6.7e-3 * VOLTAGE * np.abs(VOLTAGE)
    path = tmp_path / "symmetry.raw"
    write_raw(path, {"v(x)": VOLTAGE, "i(vmvss)": current, "i(vmcm)": current, "split": 2 * current})
    result = figures(path)
    assert result["ratio_vss_per_v"] == pytest.approx(6.7 / 4.0, rel=1e-6)
    assert result["g_split_ms"] == pytest.approx(8.0, rel=1e-6)
    path.write_bytes(path.read_bytes()[:-100])
    with pytest.raises(RawError):
        figures(path)
