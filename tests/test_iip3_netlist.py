# ---------------------------------------------------------------------------
# tests/test_iip3_netlist.py : netlist without the injection capacitor
# ---------------------------------------------------------------------------
import pytest

from echela.iip3 import BenchError, without_injection

NETLIST = """* cells
.subckt vga_cc a_p a_n g_p g_n vbg fast_b vdd vss
XC1 g_p a_p sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=1 m=1
.ends
.subckt vga_inj sq vtail vtail_dc fast fast_b vdd vss
XR1 sq vss vss sky130_fd_pr__res_high_po W=0.35 L=2 mult=1 m=1
XCinj vtail sq sky130_fd_pr__cap_mim_m3_1 W=30 L=30
+ MF=1 m=1
XRbt vtail_dc vtail vss sky130_fd_pr__res_high_po W=0.35 L=35 mult=1 m=1
.ends
"""


def test_only_the_injection_capacitor_goes():
    plain = without_injection(NETLIST)
    assert "XCinj" not in plain
    assert "+ MF=1" not in plain
    assert "XC1 g_p a_p" in plain
    assert "XRbt vtail_dc" in plain
    assert plain.count("\n") == NETLIST.count("\n") - 2


def test_no_injection_block_raises():
    with pytest.raises(BenchError):
        without_injection(NETLIST.replace("vga_inj", "vga_other"))


def test_two_capacitors_raise():
    doubled = NETLIST.replace("XRbt", "XC2 vtail vss sky130_fd_pr__cap_mim_m3_1 W=5 L=5\nXRbt")
    with pytest.raises(BenchError):
        without_injection(doubled)
