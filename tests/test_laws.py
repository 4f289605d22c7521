# ---------------------------------------------------------------------------
# tests/test_laws.py : first-order laws of the cancellation
# ---------------------------------------------------------------------------
import math

import numpy as np
import pytest

from echela import iip3
from echela.laws import (BenchError, chain_record, core_split, driven_record, ekv_gm_exponent, ekv_pair_cubic,
                         ekv_square, follower_share,
                         held_pair, inversion_coefficient, linear_load, log_slope, relative_cubic, square_law_cubic,
                         square_ratio, stepped_vtail, trimmed_tail)
from rawwrite import write_raw

F1, F2 = iip3.TONES
STEP = 100e-12
STOP = iip3.SETTLE + iip3.PERIODS / (F2 - F1)
TAIL = "i(@m.xdut.xamp.xcore.xm3a.msky130_fd_pr__nfet_01v8[id])"
READ_P = "i(v.xdut.xamp.xcore.vread_cas_p)"
READ_N = "i(v.xdut.xamp.xcore.vread_cas_n)"

NETLIST = """* cells
.subckt vga_core g_p g_n outp outn vcas vtail sq vdd vss
XM4 outn vcas cas_p vss sky130_fd_pr__nfet_01v8 L=0.15 W=50
XM1 cas_p g_p tail vss sky130_fd_pr__nfet_01v8 L=0.15 W=200 nf=40
+ sb=0 sd=0 mult=1 m=1
XM2 cas_n g_n tail vss sky130_fd_pr__nfet_01v8 L=0.15 W=200 nf=40
XM3a tail vtail vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=200 nf=20
.ends
.subckt vga_load outp outn vpg vdd vss
XRLp outp vdd vss sky130_fd_pr__res_high_po W=1.41 L=3.6 mult=1 m=1
XMP1 outp vpg vdd vdd sky130_fd_pr__pfet_01v8 L=0.5 W=120 nf=24
+ sa=0 sb=0 sd=0 mult=1 m=1
XMP2 outn vpg vdd vdd sky130_fd_pr__pfet_01v8 L=0.5 W=120 nf=24
.ends
.subckt vga_inj sq vtail vtail_dc fast fast_b vdd vss
XRbt vtail vtail_dc vss sky130_fd_pr__res_high_po W=0.35 L=50 mult=1 m=1
.ends
"""


def time_axis():
    return np.arange(0, STOP + STEP, STEP)


def two_tones(time, amplitude):
    return amplitude * (np.cos(2 * np.pi * F1 * time) + np.cos(2 * np.pi * F2 * time))


# ---- device laws ----------------------------------------------------------
def test_inversion_coefficient_round_trip():
    slope, thermal = 1.3, 0.02585
    for coefficient in (0.1, 1.0, 3.0, 10.0):
        charge = math.sqrt(coefficient)
        ratio = (1 - math.exp(-charge)) / (charge * slope * thermal)
        assert inversion_coefficient(ratio, slope, thermal) == pytest.approx(coefficient, rel=1e-6)


def test_inversion_coefficient_refuses_weaker_than_weak_inversion():
    with pytest.raises(BenchError):
        inversion_coefficient(50.0, 1.3, 0.02585)
    with pytest.raises(BenchError):
        inversion_coefficient(-5.0, 1.3, 0.02585)


def test_ekv_limits():
    slope, thermal = 1.2, 0.02585
    assert ekv_gm_exponent(1e-6) == pytest.approx(1.0, abs=1e-3)
    assert ekv_gm_exponent(1e6) == pytest.approx(0.5, abs=1e-3)
    assert 0.7 < ekv_gm_exponent(1.0) < 0.85

    # weak inversion: tanh pair and vd^2 / (8 n^2 UT)
    assert ekv_pair_cubic(1e-8, slope, thermal) == pytest.approx(-1 / (12 * (slope * thermal) ** 2), rel=1e-3)
    assert ekv_square(1e-8, slope, thermal) == pytest.approx(1 / (8 * slope ** 2 * thermal), rel=1e-3)

    # strong inversion: the square law in gm/Id form
    coefficient = 1e6
    ratio = (1 - math.exp(-1e3)) / (1e3 * slope * thermal)
    assert ekv_pair_cubic(coefficient, slope, thermal) == pytest.approx(square_law_cubic(ratio), rel=1e-3)
    assert ekv_square(coefficient, slope, thermal) == pytest.approx(ratio / (16 * slope), rel=1e-3)


def test_log_slope_of_a_square_root():
    currents = (1.0e-3, 1.05e-3)
    gms = [math.sqrt(current) for current in currents]
    found = log_slope(gms[0], gms[1], math.log(currents[0]), math.log(currents[1]))
    assert found == pytest.approx(0.5, rel=1e-9)
    assert log_slope(gms[1], gms[0], math.log(currents[0]), math.log(currents[1])) == pytest.approx(-0.5, rel=1e-9)
    with pytest.raises(BenchError):
        log_slope(-1.0, 1.0, 0.0, 1.0)
    with pytest.raises(BenchError):
        log_slope(1.0, 2.0, 1.0, 1.0)


def test_square_law_and_share():
    assert square_law_cubic(20.0) == pytest.approx(-12.5)
    assert follower_share(2e-3, 4e3) == pytest.approx(8 / 9)


# ---- records from raw files -----------------------------------------------
def held_raw(path, a1, a3, amplitude, drop=None):
    """A core alone whose pair current is a1 v + a3 v^3 of the gate difference v."""
    time = time_axis()
    gate = two_tones(time, amplitude)
    current = a1 * gate + a3 * gate ** 3
    vectors = {
        "time": time, "v(dout)": 0.9 + 0 * time, "v(din)": gate,
        "v(xdut.xamp.g_p)": 1.08 + gate / 2, "v(xdut.xamp.g_n)": 1.08 - gate / 2,
        READ_P: -1e-3 - current / 2, READ_N: -1e-3 + current / 2,
    }
    if drop:
        del vectors[drop]
    write_raw(path, vectors)
    return path, [complex(amplitude, 0), complex(amplitude, 0)]


def test_pair_cubic_from_held_currents(tmp_path):
    a1, a3, amplitude = 16e-3, -0.9e-3 * 16, 0.012
    path, tones = held_raw(tmp_path / "held.raw", a1, a3, amplitude)
    record = driven_record(path, tones, held=True)
    im3 = (record["lower"][0] + record["upper"][0]) / 2
    found = relative_cubic(im3, record["output"], amplitude)
    assert found == pytest.approx(a3 / a1, rel=0.03)

    path, tones = held_raw(tmp_path / "expansive.raw", a1, -a3, amplitude)
    record = driven_record(path, tones, held=True)
    assert relative_cubic(record["lower"][0], record["output"], amplitude) == pytest.approx(-a3 / a1, rel=0.03)


def test_held_record_fails_without_its_currents(tmp_path):
    path, tones = held_raw(tmp_path / "held.raw", 16e-3, -1e-3, 0.012, drop=READ_N)
    with pytest.raises(BenchError, match="vread_cas_n"):
        driven_record(path, tones, held=True)


def test_held_record_fails_on_another_drive(tmp_path):
    path, tones = held_raw(tmp_path / "held.raw", 16e-3, -1e-3, 0.012)
    with pytest.raises(BenchError, match="gate drive"):
        driven_record(path, [value * 1.1 for value in tones], held=True)


def chain_raw(path, amplitude, square, coupling, response, drop=None):
    """A chain whose sq holds square * vd^2, vtail coupling * sq and M3a's current response * vtail."""
    time = time_axis()
    gate = two_tones(time, amplitude)
    sq = 0.42 + square * gate ** 2
    vtail = 0.73 + coupling * (sq - 0.42)
    dout = 4 * gate - 20 * gate ** 3
    vectors = {
        "time": time, "v(dout)": dout, "v(din)": gate / 0.3,
        "v(xdut.xamp.g_p)": 1.08 + gate / 2, "v(xdut.xamp.g_n)": 1.08 - gate / 2,
        "v(xdut.xamp.sq)": sq, "v(xdut.xamp.vtail)": vtail,
        TAIL: 0.96e-3 * (1 + response * (vtail - 0.73)),
    }
    if drop:
        del vectors[drop]
    write_raw(path, vectors)
    return path


def test_chain_record_square_coupling_and_tail(tmp_path):
    record = chain_record(chain_raw(tmp_path / "chain.raw", 0.012, 4.5, 0.27, 15.0))
    assert square_ratio(record) == pytest.approx(4.5, rel=0.01)
    sq, vtail = complex(*record["sq"]), complex(*record["vtail"])
    assert vtail / sq == pytest.approx(0.27, rel=1e-3)
    tail = complex(*record["tail_current"]) / record["tail_dc"] / vtail
    assert tail.real == pytest.approx(15.0, rel=0.01)
    assert record["output"]["lower"][0] < 0


def test_square_ratio_doubles_with_the_square(tmp_path):
    low = square_ratio(chain_record(chain_raw(tmp_path / "low.raw", 0.012, 4.5, 0.27, 15.0)))
    high = square_ratio(chain_record(chain_raw(tmp_path / "high.raw", 0.012, 9.0, 0.27, 15.0)))
    assert high / low == pytest.approx(2.0, rel=0.01)


def test_chain_record_fails_without_the_tail_current(tmp_path):
    with pytest.raises(BenchError, match="xm3a"):
        chain_record(chain_raw(tmp_path / "chain.raw", 0.012, 4.5, 0.27, 15.0, drop=TAIL))


def test_chain_record_fails_on_a_garbled_file(tmp_path):
    path = chain_raw(tmp_path / "chain.raw", 0.012, 4.5, 0.27, 15.0)
    path.write_bytes(path.read_bytes()[:2000])
    with pytest.raises(BenchError):
        chain_record(path)


def test_core_split_refers_the_pair_to_the_output():
    def part(real, output):
        return {"output": output, "lower": [real, 0.0], "upper": [real, 0.0]}

    point = {"core": part(-270e-6, 0.16), "linear": part(-250e-6, 0.16), "held": part(-5e-6, 4e-3)}
    split = core_split(point)
    assert split["lower"]["pair"].real == pytest.approx(-200e-6)
    assert split["lower"]["rest"].real == pytest.approx(-70e-6)
    assert split["lower"]["sources"].real == pytest.approx(-20e-6)
    assert split["lower"]["cascodes"].real == pytest.approx(-50e-6)
    assert split["linear_gain"] == pytest.approx(1.0)


# ---- netlist variants -----------------------------------------------------
def test_linear_load_replaces_both_sources():
    text = linear_load(NETLIST, {"xmp1": (0.42e-3, 5e-5, 1.2), "xmp2": (0.42e-3, 5e-5, 1.2)})
    assert "pfet" not in text
    assert "ixmp1 vdd outp dc 0.00042" in text
    assert "rxmp2 outn hold_xmp2 20000" in text
    assert "vxmp1 hold_xmp1 vss dc 1.2" in text
    assert "+ sa=0" not in text
    assert "XRLp outp vdd" in text


def test_linear_load_fails_on_a_missing_source():
    with pytest.raises(BenchError):
        linear_load(NETLIST, {"xmp1": (0.42e-3, 5e-5, 1.2)})
    with pytest.raises(BenchError):
        linear_load(NETLIST, {"xmp1": (-0.42e-3, 5e-5, 1.2), "xmp2": (0.42e-3, 5e-5, 1.2)})


def test_held_pair_moves_the_drains():
    text = held_pair(NETLIST, {"cas_p": 0.477, "cas_n": 0.476})
    assert "XM1 read_cas_p g_p tail vss" in text
    assert "XM2 read_cas_n g_n tail vss" in text
    assert "XM4 outn vcas cas_p vss" in text
    assert "vread_cas_p read_cas_p vss dc 0.477" in text
    assert "vhold_cas_n cas_n vss dc 0.476" in text
    assert text.index("vhold_cas_n") < text.index(".ends")


def test_held_pair_fails_on_other_drains():
    with pytest.raises(BenchError):
        held_pair(NETLIST, {"cas_p": 0.477})
    with pytest.raises(BenchError):
        held_pair(NETLIST.replace("vga_core", "vga_other"), {"cas_p": 0.477, "cas_n": 0.476})


def test_trim_and_step_variants():
    assert "itrim tail vss dc {tail_trim}" in trimmed_tail(NETLIST)
    text = stepped_vtail(NETLIST)
    assert "XRbt vtail_step vtail_dc vss" in text
    assert "vstep vtail vtail_step dc {vtail_step}" in text
    with pytest.raises(BenchError):
        stepped_vtail(NETLIST.replace("XRbt vtail", "XRbt vbias"))
    with pytest.raises(BenchError):
        trimmed_tail(NETLIST.replace("XM3a tail", "XM3a foot"))
