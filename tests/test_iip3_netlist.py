# ---------------------------------------------------------------------------
# tests/test_iip3_netlist.py : netlist without the injection capacitor
# ---------------------------------------------------------------------------
import math

import pytest

from echela import iip3
from echela.iip3 import BenchError, without_injection

NETLIST = """* cells
.subckt vga_cc a_p a_n g_p g_n vbg fast_b vdd vss
XCCP g_p a_p sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=1 m=1
.ends
.subckt vga_inj sq vtail vtail_dc fast fast_b vdd vss
XR1 sq vss vss sky130_fd_pr__res_high_po W=0.35 L=2 mult=1 m=1
XCinj1 vtail sq sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=1 m=1
XCinj2 vtail sq sky130_fd_pr__cap_mim_m3_1 W=30 L=30
+ MF=1 m=1
XCinj3 vtail sq sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=1 m=1
XCinj4 vtail sq sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=1 m=1
XCw3 vtail vss sky130_fd_pr__cap_mim_m3_1 W=5 L=5 MF=1 m=1
XRbt vtail_dc vtail vss sky130_fd_pr__res_high_po W=0.35 L=35 mult=1 m=1
.ends
.subckt vga_core g_p g_n outp outn vcas vtail sq vdd vss
XCinjx tail vss sky130_fd_pr__cap_mim_m3_1 W=5 L=5 MF=1 m=1
.ends
"""


def injection_block(text):
    return text[text.index(".subckt vga_inj"):text.index(".subckt vga_core")]


def test_every_unit_goes():
    plain = without_injection(NETLIST)
    block = injection_block(plain)
    assert "Cinj" not in block
    assert "+ MF=1" not in block
    assert plain.count("\n") == NETLIST.count("\n") - 5


def test_other_devices_stay():
    plain = without_injection(NETLIST)
    block = injection_block(plain)
    assert "XCw3 vtail vss sky130_fd_pr__cap_mim_m3_1" in block
    assert "XR1 sq vss" in block
    assert "XRbt vtail_dc" in block
    assert "XCCP g_p a_p" in plain
    assert "XCinjx tail vss" in plain


def test_no_injection_block_raises():
    with pytest.raises(BenchError):
        without_injection(NETLIST.replace("vga_inj", "vga_other"))


def test_no_injection_capacitor_raises():
    bare = "\n".join(line for line in NETLIST.split("\n") if not line.startswith(("XCinj", "+")))
    assert "XCinj1" not in bare
    with pytest.raises(BenchError):
        without_injection(bare)


class Result:
    def __init__(self, iip3):
        self.iip3, self.gain, self.im3_lower, self.im3_upper = iip3, 4.0, 1e-4, 1e-4


@pytest.fixture
def bench(tmp_path, monkeypatch):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(NETLIST)
    for name, value in (("HEADER", tmp_path / "header.spice"), ("NETLIST", netlist), ("DIR", tmp_path), ("VDD", "1.8")):
        monkeypatch.setenv(f"SIGNOFF_{name}", str(value))
    calls = []
    monkeypatch.setattr(iip3, "search_point", lambda *args: (1.27, 12.0, Result(2.0)))
    monkeypatch.setattr(iip3, "fixed_point", lambda *args: calls.append(args) or Result(1.0))
    monkeypatch.setattr(iip3, "fallbacks", lambda: 3)
    return calls


@pytest.mark.parametrize("seed, compared", [("", True), ("3", False)])
def test_comparison_only_without_a_seed(bench, monkeypatch, capsys, seed, compared):
    monkeypatch.setenv("SIGNOFF_SEED", seed)
    assert iip3.main([]) == 0
    printed = capsys.readouterr().out
    assert ("cancel_db = 6.0206" in printed) == compared
    assert ("cancel_min_db = 0\n" in printed) == compared
    assert len(bench) == 3 * int(compared)
    assert "iip3_mv = 2000" in printed
    assert "op_fallbacks = 3\n" in printed
    if compared:
        assert sorted((call[3], call[5]) for call in bench) == [
            ("iip3_noinj", 0.04), ("iip3_small", 0.01), ("iip3_small_noinj", 0.01)]


def test_cancellation_is_the_intercept_ratio_in_db():
    assert iip3.cancellation(2.0, 1.0) == pytest.approx(6.0206, abs=1e-4)
    assert iip3.cancellation(1.0, 2.0) == pytest.approx(-6.0206, abs=1e-4)


def test_worst_cancellation_takes_the_lower_level_in_either_order():
    good, bad = (4.0, 1.0), (0.9, 1.0)
    assert iip3.worst_cancellation({0.04: good, 0.01: bad}) == pytest.approx(20 * math.log10(0.9))
    assert iip3.worst_cancellation({0.04: bad, 0.01: good}) == pytest.approx(20 * math.log10(0.9))


def test_worst_cancellation_refuses_no_level_or_a_bad_intercept():
    with pytest.raises(BenchError):
        iip3.worst_cancellation({})
    with pytest.raises(BenchError):
        iip3.worst_cancellation({0.04: (0.0, 1.0)})


def test_grounded_injection_keeps_every_unit_with_vtail_on_vss():
    grounded = iip3.injection_grounded(NETLIST)
    block = injection_block(grounded)
    assert block.count("XCinj") == 4
    assert "XCinj1 vss sq " in block and "XCinj3 vss sq " in block
    assert "XCinj2 vss sq sky130_fd_pr__cap_mim_m3_1 W=30 L=30\n+ MF=1 m=1" in block
    assert "XCw3 vtail vss" in block and "XRbt vtail_dc vtail" in block
    assert grounded.count("vga_core") == NETLIST.count("vga_core")


def test_grounded_injection_fails_without_a_unit_or_its_vtail_plate():
    with pytest.raises(BenchError):
        iip3.injection_grounded(NETLIST.replace("XCinj", "XCload"))
    with pytest.raises(BenchError):
        iip3.injection_grounded(NETLIST.replace("XCinj1 vtail sq", "XCinj1 tail sq"))
    with pytest.raises(BenchError):
        iip3.injection_grounded("* no injection\n")


def test_kept_draws_compare_on_a_sample_against_the_grounded_units(bench, monkeypatch, capsys, tmp_path):
    monkeypatch.setenv("SIGNOFF_SEED", "3")
    assert iip3.main(["--keep-draws"]) == 0
    assert "cancel_db = 6.0206" in capsys.readouterr().out
    assert len(bench) == 3
    assert "XCinj1 vss sq" in (tmp_path / "cells_noinj.spice").read_text()
