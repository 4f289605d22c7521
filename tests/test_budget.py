# ---------------------------------------------------------------------------
# tests/test_budget.py : IM3 budget measurement and netlist variants
# ---------------------------------------------------------------------------
import json
import shutil
import subprocess

import numpy as np
import pytest

from echela import budget, iip3
from echela.budget import (BenchError, chain_record, derived, driven_core, held_control, load, phasors,
                           scaled_injection, tables)
from rawwrite import write_raw

F1, F2 = iip3.TONES
STEP = 100e-12
STOP = iip3.SETTLE + iip3.PERIODS / (F2 - F1)

NETLIST = """* cells
.subckt vga_cc a_p a_n g_p g_n vbg fast fast_b vdd vss
XCCP g_p a_p sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=1 m=1
.ends
.subckt vga_inj sq vtail vtail_dc fast fast_b vdd vss
XCinj1 vtail sq sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=1 m=1
XCinj2 vtail sq sky130_fd_pr__cap_mim_m3_1 W=16
+ L=16 MF=1 m=1
XCdiv1 vtail vss sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=1 m=1
.ends
"""


def cosine(time, phasor, frequency):
    return abs(phasor) * np.cos(2 * np.pi * frequency * time + np.angle(phasor))


# ---- phasors and IM3 parts ------------------------------------------------
def test_phasors_of_known_tones():
    time = np.arange(0, STOP + STEP, STEP)
    first, second = 0.012 * np.exp(0.7j), 0.005 * np.exp(-2.1j)
    signal = 0.9 + cosine(time, first, F1) + cosine(time, second, F2)
    found = phasors(time, signal, [F1, F2, F2 - F1])
    assert abs(found[0] - first) < 1e-3 * abs(first)
    assert abs(found[1] - second) < 1e-3 * abs(second)
    assert abs(found[2]) < 1e-6


def chain_raw(path, a3_attenuator, a3_core, coupling, drop=None):
    """A chain whose attenuator and core are memoryless cubics, written as a raw file."""
    time = np.arange(0, STOP + STEP, STEP)
    din = 0.02 * (np.sin(2 * np.pi * F1 * time) + np.sin(2 * np.pi * F2 * time))
    attenuator = 0.3 * din + a3_attenuator * din ** 3
    dout = 4.0 * attenuator + a3_core * attenuator ** 3
    sq = 0.01 * np.cos(2 * np.pi * (F2 - F1) * time)
    vectors = {
        "time": time, "v(dout)": dout, "v(din)": din,
        "v(xdut.xamp.a_p)": 1.2 + attenuator / 2, "v(xdut.xamp.a_n)": 1.2 - attenuator / 2,
        "v(xdut.xamp.g_p)": 1.1 + attenuator / 2, "v(xdut.xamp.g_n)": 1.1 - attenuator / 2,
        "v(xdut.xamp.sq)": 0.5 + sq, "v(xdut.xamp.vtail)": 0.6 + coupling * sq,
    }
    if drop:
        del vectors[drop]
    write_raw(path, vectors)
    return path


def test_chain_record_signs_and_levels(tmp_path):
    record = chain_record(chain_raw(tmp_path / "chain.raw", 0.5, -2.0, 0.25))
    tone = 0.3 * 0.02
    attenuator = 0.75 * 0.5 * 0.02 ** 3
    assert record["attenuator"]["lower"][0] == pytest.approx(attenuator, rel=0.02)
    assert record["attenuator"]["upper"][0] == pytest.approx(attenuator, rel=0.02)
    assert abs(record["attenuator"]["lower"][1]) < 0.02 * attenuator
    output = 4.0 * attenuator - 0.75 * 2.0 * tone ** 3
    assert record["output"]["upper"][0] == pytest.approx(output, rel=0.02)
    assert record["gate_dc"] == pytest.approx([1.1, 1.1])
    assert record["coupling"] == pytest.approx([0.25, 0.0], abs=1e-6)
    assert abs(complex(*record["gate_tones"][0])) == pytest.approx(tone, rel=5e-3)


def test_missing_probe_fails(tmp_path):
    with pytest.raises(BenchError, match="g_n"):
        chain_record(chain_raw(tmp_path / "chain.raw", 0.5, -2.0, 0.25, drop="v(xdut.xamp.g_n)"))


def test_garbled_raw_fails(tmp_path):
    path = chain_raw(tmp_path / "chain.raw", 0.5, -2.0, 0.25)
    path.write_bytes(path.read_bytes()[:-4000])
    with pytest.raises(BenchError):
        chain_record(path)


def core_raw(path, a3):
    time = np.arange(0, STOP + STEP, STEP)
    gate = 0.012 * (np.cos(2 * np.pi * F1 * time) + np.cos(2 * np.pi * F2 * time))
    dout = -13.0 * gate + a3 * gate ** 3
    write_raw(path, {"time": time, "v(dout)": dout, "v(din)": 0 * time,
                     "v(xdut.xamp.g_p)": 1.08 + gate / 2, "v(xdut.xamp.g_n)": 1.08 - gate / 2})
    return path


def test_core_record_against_its_drive(tmp_path):
    path = core_raw(tmp_path / "core.raw", 400.0)
    record = budget.core_record(path, [0.012, 0.012])
    # a cubic of the sign opposite to the gain reads compressive, so negative
    assert record["upper"][0] == pytest.approx(-0.75 * 400.0 * 0.012 ** 3, rel=0.02)
    with pytest.raises(BenchError, match="gate drive"):
        budget.core_record(path, [0.024, 0.012])


# ---- contributions --------------------------------------------------------
def part(lower, upper, output=0.16):
    return {"input": 0.04, "output": output, "lower": [lower.real, lower.imag], "upper": [upper.real, upper.imag]}


def point(native, injected, half, coupling=0.25, half_coupling=0.125, core=-3e-4):
    chain = {"output": part(native + injected, native + injected), "attenuator": part(1e-5, 1e-5, output=0.016),
             "coupling": [coupling + 0.01, 0.0]}
    return {
        "with": chain,
        "without": {"output": part(native, native), "attenuator": part(1e-5, 1e-5, output=0.016), "coupling": [0.01, 0.0]},
        "scaled": {"output": part(native + half, native + half), "coupling": [half_coupling + 0.01, 0.0]},
        "core": part(core, core),
        "held": {"output": part(native, native), "attenuator": part(3e-5, 3e-5, output=0.016)},
    }


def test_injection_is_the_difference():
    values = derived(point(-170e-6 - 10e-6j, 160e-6 - 5e-6j, 80e-6 - 2.5e-6j))
    assert values["upper"]["injected"] == pytest.approx(160e-6 - 5e-6j)
    assert values["lower"]["native"] == pytest.approx(-170e-6 - 10e-6j)
    assert values["lower"]["attenuator_out"] == pytest.approx(1e-4)
    assert values["upper"]["held_attenuator_out"] == pytest.approx(3e-4)
    assert values["coupling"] == pytest.approx(0.25)
    assert values["coupling_ratio"] == pytest.approx(0.5)
    assert abs(values["upper"]["injected_scaled"]) / abs(values["upper"]["injected"]) == pytest.approx(0.5)


def test_tables_read_every_corner(tmp_path):
    for corner, scale in (("tt", 1.0), ("ss", 0.7), ("ff", 3.0)):
        record = {"vcont": 1.27, "levels": {"40": point(-170e-6 * scale, 160e-6, 80e-6)}}
        (tmp_path / f"{corner}.json").write_text(json.dumps(record))
    text = tables(load(tmp_path))
    assert "   * - ss, whole chain without Cinj\n     - -119.00\n" in text
    assert "   * - ff, 40 mV\n     - -510.00\n     - 3.00\n     - 160.00\n     - 1.00\n     - 0.31\n" in text
    (tmp_path / "ss.json").unlink()
    with pytest.raises(BenchError, match="ss.json"):
        load(tmp_path)


# ---- netlist variants -----------------------------------------------------
def test_every_cinj_unit_is_scaled():
    text = scaled_injection(NETLIST, 0.25)
    assert "XCinj1 vtail sq sky130_fd_pr__cap_mim_m3_1 W=15 L=15 MF=1" in text
    assert "W=8\n+ L=8 MF=1" in text
    assert "XCdiv1 vtail vss sky130_fd_pr__cap_mim_m3_1 W=30 L=30" in text
    assert "XCCP g_p a_p sky130_fd_pr__cap_mim_m3_1 W=30 L=30" in text


def test_cinj_without_size_fails():
    with pytest.raises(BenchError, match="XCinj2"):
        scaled_injection(NETLIST.replace("+ L=16", "+ Q=16"), 0.5)
    with pytest.raises(BenchError, match="no instance named Cinj"):
        scaled_injection(NETLIST.replace("XCinj", "XCtop"), 0.5)
    with pytest.raises(BenchError, match="vga_inj"):
        scaled_injection(NETLIST.replace("vga_inj", "vga_other"), 0.5)


def test_core_drive_needs_the_gate_ports():
    with pytest.raises(BenchError, match="g_n"):
        driven_core(NETLIST.replace(" g_n ", " g_m "), [0.01, 0.01], [1.1, 1.1])
    with pytest.raises(BenchError, match="vga_cc"):
        driven_core(NETLIST.replace("vga_cc", "vga_x"), [0.01, 0.01], [1.1, 1.1])


def test_held_control_grounds_vcont():
    assert held_control(NETLIST).rstrip().endswith("cvcont_hold vcont 0 1u")


def test_deck_writes_every_saved_vector():
    text = iip3.deck("h.spice", "n.spice", "1.2", False, "tone.raw", save=budget.CHAIN_SAVE)
    assert f"write tone.raw {' '.join(budget.CHAIN_SAVE)}" in text
    assert "write tone.raw dout din\n" in iip3.deck("h.spice", "n.spice", "1.2", False, "tone.raw")


def test_core_drive_in_ngspice(tmp_path):
    """The written sources reproduce the asked tones and levels in ngspice."""
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    tones = [0.012 * np.exp(0.7j), 0.009 * np.exp(-2.4j)]
    cells = driven_core(NETLIST, tones, [1.08, 1.07])
    deck = "\n".join([
        "core drive check", cells,
        "xcc a_p a_n g_p g_n vbg fast fast_b vdd 0 vga_cc",
        "rgp g_p 0 1meg", "rgn g_n 0 1meg",
        ".control", f"tran {STEP:g} {STOP:g} 0 {STEP:g}", "write drive.raw v(g_p) v(g_n)", ".endc", ".end", ""])
    (tmp_path / "drive.sp").write_text(deck)
    subprocess.run(["ngspice", "-b", "drive.sp"], cwd=tmp_path, check=True, capture_output=True, timeout=120)
    plot = budget.read_plot(tmp_path / "drive.raw")
    gate = plot["v(g_p)"] - plot["v(g_n)"]
    found = phasors(plot["time"], gate, iip3.TONES)
    assert found[0] == pytest.approx(tones[0], abs=2e-5)
    assert found[1] == pytest.approx(tones[1], abs=2e-5)
    assert np.mean(plot["v(g_p)"][plot["time"] >= iip3.SETTLE]) == pytest.approx(1.08, abs=2e-4)
    assert np.mean(plot["v(g_n)"][plot["time"] >= iip3.SETTLE]) == pytest.approx(1.07, abs=2e-4)
