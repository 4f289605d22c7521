# ---------------------------------------------------------------------------
# tests/test_raw.py : raw file reader
# ---------------------------------------------------------------------------
import numpy as np
import pytest

from echela import RawError, read_raw


def test_binary_rc_step(rc_raw):
    binary, _ = rc_raw
    plot = read_raw(binary)[0]
    time, out = plot["time"], plot["v(out)"]
    assert plot.variables == ["time", "v(in)", "v(out)"]
    # 1k and 1p: 63 % of the step one time constant after the 1 ns ramp's middle
    expected = 1 - np.exp(-(6e-9 - 0.5e-9) / 1e-9)
    assert np.interp(6e-9, time, out) == pytest.approx(expected, abs=0.01)
    assert out[0] == pytest.approx(0, abs=1e-9)


def test_ascii_matches_binary(rc_raw):
    binary, ascii_file = rc_raw
    first, second = read_raw(binary)[0], read_raw(ascii_file)[0]
    assert np.allclose(first["v(out)"], second["v(out)"], rtol=1e-6, atol=1e-12)


def test_truncated_binary_raises(rc_raw, tmp_path):
    binary, _ = rc_raw
    cut = tmp_path / "truncated.raw"
    cut.write_bytes(binary.read_bytes()[:-100])
    with pytest.raises(RawError, match="truncated"):
        read_raw(cut)


def test_truncated_ascii_raises(rc_raw, tmp_path):
    _, ascii_file = rc_raw
    text = ascii_file.read_text()
    cut = tmp_path / "truncated_ascii.raw"
    cut.write_text(text[: len(text) // 2])
    with pytest.raises(RawError):
        read_raw(cut)


@pytest.mark.parametrize("old, new", [
    ("No. Points:", "No. Pints:"),
    ("No. Variables: 3", "No. Variables: three"),
    ("\t1\tv(in)\tvoltage", "\tv(in)\tvoltage"),
    ("Flags: real", "Flags real"),
])
def test_garbled_header_raises(rc_raw, tmp_path, old, new):
    binary, _ = rc_raw
    blob = binary.read_bytes()
    assert old.encode() in blob
    bad = tmp_path / "garbled.raw"
    bad.write_bytes(blob.replace(old.encode(), new.encode(), 1))
    with pytest.raises(RawError):
        read_raw(bad)


def test_missing_vector_raises(rc_raw):
    binary, _ = rc_raw
    with pytest.raises(RawError):
        read_raw(binary)[0]["v(nowhere)"]


def test_empty_file_raises(tmp_path):
    empty = tmp_path / "empty.raw"
    empty.write_bytes(b"")
    with pytest.raises(RawError):
        read_raw(empty)
