# ---------------------------------------------------------------------------
# tests/test_startup.py : start-up figures on synthetic records
# ---------------------------------------------------------------------------
import numpy as np
import pytest

from echela import RawError
from echela.startup import main, startup_figures
from rawwrite import write_raw


def record(tmp_path, gain_db=20.0, input_peak=0.01):
    time = np.arange(0, 15e-6, 0.5e-9)
    tone = np.sin(2 * np.pi * 10e6 * time + 0.4)
    drift = 0.05 * np.exp(-time / 2e-6)
    output = 10 ** (gain_db / 20) * 2 * input_peak * tone
    path = tmp_path / "startup.raw"
    write_raw(path, {
        "time": time,
        "v(inp)": 1.3 + input_peak * tone,
        "v(inn)": 1.3 - input_peak * tone,
        "v(outp)": 1.2 + drift + output / 2,
        "v(outn)": 1.2 - output / 2,
        "v(vdd)": np.full_like(time, 1.8),
        "i(vmeter)": np.full_like(time, 3.7e-3),
        "v(xdut.xamp.vbn)": np.full_like(time, 0.76),
        "v(xdut.xamp.xbias.vcn)": np.full_like(time, 1.1),
        "v(xdut.xamp.xbias.vbp)": np.full_like(time, 0.74),
        "v(xdut.xamp.vtail)": np.full_like(time, 0.73),
    })
    return path


@pytest.mark.parametrize("gain_db", [-60.0, 18.0])
def test_known_gain_under_a_drifting_output(tmp_path, gain_db):
    figures = startup_figures(record(tmp_path, gain_db=gain_db))
    assert figures["gain_db"] == pytest.approx(gain_db, abs=0.05)
    assert figures["idd_ma"] == pytest.approx(3.7)


def test_dead_bias_reads_far_below_the_limit(tmp_path):
    assert startup_figures(record(tmp_path, gain_db=-100.0))["gain_db"] < -90


def test_missing_input_tone_fails(tmp_path):
    with pytest.raises(ValueError, match="input tone"):
        startup_figures(record(tmp_path, input_peak=0.0))


def test_truncated_raw_fails(tmp_path):
    path = record(tmp_path)
    blob = path.read_bytes()
    path.write_bytes(blob[: len(blob) // 2])
    with pytest.raises(RawError, match="truncated"):
        main([str(path)])
