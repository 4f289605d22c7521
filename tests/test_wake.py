# ---------------------------------------------------------------------------
# tests/test_wake.py : wake-up figures on synthetic records
# ---------------------------------------------------------------------------
import numpy as np
import pytest

from echela import RawError
from echela.wake import main, wake_figures
from rawwrite import write_raw

EN, START, FAST_OPEN, READY = 110e-9, 170e-9, 330e-9, 570e-9
TONE = 10e6
FINAL_AMPLITUDE, FINAL_CM = 0.2, 1.0
DRIVE = 0.02
OFFSET, OFFSET_TAU = -0.23, 0.53e-6
GATE, TAIL = 1.15, 0.8


def record(tmp_path, gain_db=1.0, gain_tau=200e-9, cm_tau=30e-9, cm_kick=None,
           ready=READY, phase_deg=0.0, final_amplitude=FINAL_AMPLITUDE, drive_from=0.0, name="wake.raw"):
    """A wake record with a gain error, a decaying offset and a common-mode settling.

    The gain is gain_db high at the opening and its error decays with
    gain_tau. The common mode settles exponentially from pwr_en, and
    cm_kick adds (start, width, height) on top. The input tone starts at
    drive_from.
    """
    time = np.arange(0, 3e-6, 0.1e-9)
    step = lambda edge: (time >= edge) * 1.8
    opened = time >= FAST_OPEN
    after = np.where(opened, time - FAST_OPEN, 0.0)

    error_db = gain_db * np.exp(-after / gain_tau)
    amplitude = np.where(opened, final_amplitude * 10 ** (error_db / 20), final_amplitude / 40)
    offset = np.where(opened, OFFSET * np.exp(-after / OFFSET_TAU), 0.0)
    angle = 2 * np.pi * TONE * (time - FAST_OPEN) + np.radians(phase_deg)
    difference = offset + amplitude * np.cos(angle)

    common = np.where(time >= START, FINAL_CM + 0.3 * np.exp(-(time - START) / cm_tau), 1.8)
    if cm_kick:
        begin, width, height = cm_kick
        common = common + np.where((time >= begin) & (time < begin + width), height, 0.0)

    # gate and tail kicks: 20 mV over the first 5 ns, then 10 mV and 15 mV
    kick = lambda early, late: np.select(
        [(time >= FAST_OPEN) & (time < FAST_OPEN + 5e-9), (time >= FAST_OPEN + 5e-9) & (time < FAST_OPEN + 15e-9)],
        [early, late], 0.0)

    drive = np.where(time >= drive_from, DRIVE * np.cos(angle), 0.0)

    path = tmp_path / name
    write_raw(path, {
        "time": time,
        "v(inp)": 1.3 + drive / 2,
        "v(inn)": 1.3 - drive / 2,
        "v(outp)": common + difference / 2,
        "v(outn)": common - difference / 2,
        "v(en)": step(EN),
        "v(pwr_en)": step(START),
        "v(fast)": step(START) - step(FAST_OPEN),
        "v(ready)": step(ready),
        "v(xdut.xamp.g_p)": GATE + kick(0.020, 0.010),
        "v(xdut.xamp.g_n)": GATE + kick(0.020, 0.010),
        "v(xdut.xamp.vtail)": TAIL + kick(0.030, 0.015),
    })
    return path


# ---- gain under a decaying offset ------------------------------------------

@pytest.mark.parametrize("gain_db", [-1.0, 1.0])
def test_gain_error_under_decaying_offset(tmp_path, gain_db):
    # within 0.5 dB after ln(2) time constants
    tau = 200e-9
    figures = wake_figures(record(tmp_path, gain_db=gain_db, gain_tau=tau))
    expected = FAST_OPEN + tau * np.log(2) - EN
    assert figures["wake_gain_ns"] == pytest.approx(expected * 1e9, abs=0.05 / (0.5 / tau) * 1e9)
    first = gain_db * tau / 100e-9 * (1 - np.exp(-100e-9 / tau))
    assert figures["first_period_err_db"] == pytest.approx(first, abs=0.05)
    assert figures["final_amp_mv"] == pytest.approx(FINAL_AMPLITUDE * 1e3, rel=0.005)


def test_settled_gain_reads_no_error_under_offset(tmp_path):
    # The gain is final from the opening, so only the decaying offset could
    # make it read as unsettled.
    figures = wake_figures(record(tmp_path, gain_db=0.0))
    assert abs(figures["first_period_err_db"]) < 0.05
    assert figures["wake_gain_ns"] < (FAST_OPEN + 0.6 / TONE - EN) * 1e9


def test_offset_at_ready(tmp_path):
    figures = wake_figures(record(tmp_path))
    expected = OFFSET * np.exp(-(READY - FAST_OPEN) / OFFSET_TAU)
    assert figures["offset_ready_mv"] == pytest.approx(expected * 1e3, abs=1.0)


# ---- the later of gain and common mode -------------------------------------

def test_gain_slower_than_common_mode(tmp_path):
    figures = wake_figures(record(tmp_path, gain_tau=250e-9, cm_tau=30e-9))
    assert figures["wake_gain_ns"] > figures["wake_cm_ns"] + 100
    assert figures["wake_ns"] == figures["wake_gain_ns"]


def test_common_mode_slower_than_gain(tmp_path):
    # 300 mV within 20 mV after ln(15) time constants
    cm_tau = 150e-9
    figures = wake_figures(record(tmp_path, gain_tau=20e-9, cm_tau=cm_tau))
    expected = START - EN + cm_tau * np.log(0.3 / 0.020)
    assert figures["wake_cm_ns"] == pytest.approx(expected * 1e9, abs=6)
    assert figures["wake_cm_ns"] > figures["wake_gain_ns"] + 100
    assert figures["wake_ns"] == figures["wake_cm_ns"]


def test_short_common_mode_kick_is_seen(tmp_path):
    # 60 mV for 8 ns: a 10 ns mean leaves the 20 mV band once the window
    # overlaps the kick by less than 3.3 ns, 1.7 ns after the kick ends.
    begin, width = 700e-9, 8e-9
    figures = wake_figures(record(tmp_path, gain_tau=50e-9, cm_kick=(begin, width, 0.060)))
    expected = begin + width + (10e-9 / 2 - 10e-9 / 3) - EN
    assert figures["wake_cm_ns"] == pytest.approx(expected * 1e9, abs=1.0)
    assert figures["wake_ns"] == figures["wake_cm_ns"]


# ---- gate and tail errors, ready -------------------------------------------

def test_gate_and_tail_errors_after_the_opening(tmp_path):
    figures = wake_figures(record(tmp_path))
    assert figures["gate_err_mv"] == pytest.approx(10.0, abs=0.1)
    assert figures["tail_err_mv"] == pytest.approx(15.0, abs=0.1)
    assert figures["fast_ns"] == pytest.approx((FAST_OPEN - EN) * 1e9, abs=0.5)
    assert figures["ready_ns"] == pytest.approx((READY - EN) * 1e9, abs=0.5)


def test_early_ready_gives_negative_margin(tmp_path):
    figures = wake_figures(record(tmp_path, ready=300e-9))
    assert figures["ready_margin_ns"] < 0
    assert figures["ready_margin_ns"] == pytest.approx(figures["ready_ns"] - figures["wake_ns"], abs=1e-6)


# ---- records that must be refused ------------------------------------------

def test_missing_ready_edge_raises(tmp_path):
    with pytest.raises(ValueError):
        wake_figures(record(tmp_path, ready=10e-6))


def test_tone_off_its_peak_at_the_opening_raises(tmp_path):
    with pytest.raises(ValueError, match="degrees from its peak"):
        wake_figures(record(tmp_path, phase_deg=30.0))


@pytest.mark.parametrize("final_amplitude", [3e-9, FINAL_AMPLITUDE])
def test_tone_starting_after_ready_is_refused(tmp_path, final_amplitude):
    # the input is quiet through the wake whether or not the output is
    path = record(tmp_path, drive_from=READY + 50e-9, final_amplitude=final_amplitude)
    with pytest.raises(ValueError, match="when fast opens"):
        wake_figures(path)


def test_record_without_a_drive_is_refused(tmp_path):
    with pytest.raises(ValueError, match="input tone is .* at the end"):
        wake_figures(record(tmp_path, drive_from=10e-6, final_amplitude=3e-9))


def test_quiet_output_is_refused(tmp_path):
    with pytest.raises(ValueError, match="output tone"):
        wake_figures(record(tmp_path, final_amplitude=3e-9))


@pytest.mark.parametrize("scale, accepted", [(2.0, True), (0.5, False)])
def test_output_floor_at_the_lowest_gain(tmp_path, scale, accepted):
    # half the 20 mV drive at -20 dB is 1 mV
    path = record(tmp_path, final_amplitude=1e-3 * scale)
    if accepted:
        assert wake_figures(path)["final_amp_mv"] == pytest.approx(scale, rel=0.005)
    else:
        with pytest.raises(ValueError, match="output tone"):
            wake_figures(path)


def test_truncated_raw_fails(tmp_path):
    path = record(tmp_path)
    blob = path.read_bytes()
    path.write_bytes(blob[: len(blob) * 2 // 3])
    with pytest.raises(RawError, match="truncated"):
        main([str(path)])


def test_garbled_raw_fails(tmp_path):
    path = record(tmp_path)
    blob = path.read_bytes()
    path.write_bytes(blob.replace(b"No. Variables: 12", b"No. Variables: 1x", 1))
    with pytest.raises(RawError):
        main([str(path)])


def test_raw_without_a_needed_vector_fails(tmp_path):
    path = record(tmp_path)
    blob = path.read_bytes()
    path.write_bytes(blob.replace(b"v(xdut.xamp.vtail)", b"v(xdut.xamp.vtaix)", 1))
    with pytest.raises(RawError, match="vtail"):
        wake_figures(path)
