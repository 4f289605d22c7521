# ---------------------------------------------------------------------------
# tests/test_swept.py : swept parameters in the command benches' decks
# ---------------------------------------------------------------------------
import re
import shutil

import pytest

from echela import iip3, model

# ---- stand-ins for the kit and the leaves -----------------------------------
# The first definition of a subcircuit is the one ngspice keeps, so this vga
# stands in for the one in spice/vga.spice and no leaf is needed.
STUB_CELLS = """* stand-in macro
.subckt vga inp inn outp outn vcont iref pwr_en fast vdd vss
rinp  inp    outp 1k
rinn  inn    outn 1k
routp outp   vss  1g
routn outn   vss  1g
rvc   vcont  vss  1meg
riref iref   vss  1meg
ren   pwr_en vss  1meg
rfast fast   vss  1meg
rvdd  vdd    vss  1meg
.ends
"""

STUB_PFET = """.subckt sky130_fd_pr__pfet_01v8 d g s b l=1 w=1 nf=1 ad=0 as=0 pd=0 ps=0
rds d s 1meg
.ends
"""


@pytest.fixture
def bench(tmp_path, monkeypatch):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH, so the written decks cannot be run")
    for name in iip3.surround_defaults():
        monkeypatch.delenv(f"SIGNOFF_{name.upper()}", raising=False)
    monkeypatch.setattr(iip3, "LOGS", [])
    netlist = tmp_path / "cells.spice"
    netlist.write_text(STUB_CELLS)
    return tmp_path, netlist


def header(folder, *parameters):
    path = folder / "header.spice"
    path.write_text("* tt\n.param vdd=1.8\n" + "".join(f".param {text}\n" for text in parameters) + STUB_PFET)
    return path


def input_common_mode(output):
    found = re.findall(r"(?m)^v\(inp\)\s*=\s*(\S+)", output)
    assert found, "the deck printed no v(inp)"
    return float(found[-1])


def two_tone_deck(folder, netlist, header_path):
    text = iip3.deck(header_path, netlist, "0.5", False, "probe.raw", before_tran=["op", "print v(inp)"],
                     save=("dout", "din", "inp"), step=1e-9, settle=0.0)
    return input_common_mode(iip3.run(folder, "probe", text))


def sweep_deck(folder, netlist, header_path):
    text = model.sweep_deck(header_path, netlist, [0.5])
    text = text.replace(".save dout din\n.control\n", ".save dout din inp\n.control\nop\nprint v(inp)\n", 1)
    return input_common_mode(iip3.run(folder, "sweep", text))


# ---- surround parameters ----------------------------------------------------
def test_surround_defaults_are_read_from_the_fixture():
    defaults = iip3.surround_defaults()
    assert defaults["vicm"] == "1.3"
    assert {"vcv", "enable", "fastlevel"} <= set(defaults)


def test_only_the_surround_parameters_that_signoff_sets_are_restated():
    environment = {"SIGNOFF_VICM": "1.22", "SIGNOFF_VDD": "1.62", "SIGNOFF_CORNER": "ss", "SIGNOFF_VCV": ""}
    assert iip3.swept(environment) == {"vicm": "1.22"}
    assert iip3.swept({}) == {}


def test_a_surround_without_parameters_fails(tmp_path):
    bare = tmp_path / "surround.spice"
    bare.write_text("* no parameters\nvsup vdd 0 1.8\n")
    with pytest.raises(iip3.BenchError):
        iip3.surround_defaults(bare)


# ---- written decks through ngspice ------------------------------------------
@pytest.mark.parametrize("write", [two_tone_deck, sweep_deck], ids=["iip3", "model_sweep"])
def test_swept_common_mode_reaches_the_deck(bench, monkeypatch, write):
    folder, netlist = bench
    monkeypatch.setenv("SIGNOFF_VICM", "1.22")
    assert write(folder, netlist, header(folder, "vicm=1.22")) == pytest.approx(1.22, abs=1e-6)


@pytest.mark.parametrize("write", [two_tone_deck, sweep_deck], ids=["iip3", "model_sweep"])
def test_unswept_common_mode_keeps_the_default(bench, write):
    folder, netlist = bench
    assert write(folder, netlist, header(folder)) == pytest.approx(1.3, abs=1e-6)


def test_model_deck_takes_the_swept_common_mode(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_VICM", "1.38")
    assert "vicm=1.38 " in model.model_deck(tmp_path / "table.spice", "tt", "title", [], 1.8)
    monkeypatch.delenv("SIGNOFF_VICM")
    assert "vicm=1.3 " in model.model_deck(tmp_path / "table.spice", "tt", "title", [], 1.8)
