# ---------------------------------------------------------------------------
# tests/test_wake.py : wake-up figures on a synthetic record
# ---------------------------------------------------------------------------
import numpy as np
import pytest

from echela.wake import wake_figures
from rawwrite import write_raw

EN, FAST_OPEN, READY = 110e-9, 330e-9, 470e-9
TAU_GAIN, TAU_CM = 30e-9, 50e-9
START = 170e-9


def record(tmp_path, ready=READY, gain_tau=TAU_GAIN, cm_tau=TAU_CM):
    time = np.arange(0, 3e-6, 0.1e-9)
    step = lambda edge: (time >= edge) * 1.8
    on = time >= START
    amplitude = np.where(on, 0.16 * (1 - np.exp(-(time - START) / gain_tau)), 0.0)
    common = np.where(on, 1.2 - 0.3 * np.exp(-(time - START) / cm_tau), 1.8)
    tone = amplitude * np.sin(2 * np.pi * 10e6 * time)
    path = tmp_path / "wake.raw"
    write_raw(path, {
        "time": time,
        "v(outp)": common + tone / 2,
        "v(outn)": common - tone / 2,
        "v(en)": step(EN),
        "v(pwr_en)": step(START),
        "v(fast)": step(START) - step(FAST_OPEN),
        "v(ready)": step(ready),
        "v(xdut.xamp.g_p)": np.full_like(time, 1.15),
        "v(xdut.xamp.g_n)": np.full_like(time, 1.15),
        "v(xdut.xamp.vtail)": np.where(time < FAST_OPEN + 2e-9, 0.81, 0.8),
    })
    return path


def test_known_settling(tmp_path):
    figures = wake_figures(record(tmp_path))
    # common mode: 300 mV step within 20 mV after ln(15) time constants
    expected_cm = START - EN + TAU_CM * np.log(0.3 / 0.020)
    assert figures["wake_cm_ns"] == pytest.approx(expected_cm * 1e9, abs=60)
    assert figures["wake_ns"] >= figures["wake_gain_ns"]
    assert figures["wake_ns"] >= figures["wake_cm_ns"]
    assert figures["ready_ns"] == pytest.approx((READY - EN) * 1e9, abs=0.5)
    assert figures["fast_ns"] == pytest.approx((FAST_OPEN - EN) * 1e9, abs=0.5)
    assert figures["tail_err_mv"] == pytest.approx(10.0, abs=0.5)
    assert figures["ready_margin_ns"] == pytest.approx(figures["ready_ns"] - figures["wake_ns"], abs=1e-6)


def test_slower_common_mode_takes_longer(tmp_path):
    fast = wake_figures(record(tmp_path))
    slow = wake_figures(record(tmp_path, cm_tau=2 * TAU_CM))
    assert slow["wake_cm_ns"] > fast["wake_cm_ns"] + 50


def test_early_ready_gives_negative_margin(tmp_path):
    figures = wake_figures(record(tmp_path, ready=200e-9))
    assert figures["ready_margin_ns"] < 0


def test_missing_ready_edge_raises(tmp_path):
    with pytest.raises(ValueError):
        wake_figures(record(tmp_path, ready=10e-6))
