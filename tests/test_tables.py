# ---------------------------------------------------------------------------
# test_tables.py : datasheet tables from run records
# ---------------------------------------------------------------------------
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "doc" / "tools"))
import tables  # noqa: E402

CONFIG = ROOT / "signoff" / "vga.toml"


def write_values(path, rows):
    lines = ["row,where,value,unit,netlist"]
    lines += [f"{row},{where},{value},dB,schematic" for row, where, value in rows]
    path.write_text("\n".join(lines) + "\n")


def every_row(gain_max):
    rows = [(row, "tt", 1.0) for row, _, _ in tables.CHARACTERISTICS if row != "gain_max"]
    return rows + [("gain_max", corner, value) for corner, value in gain_max]


def cells(table, parameter):
    lines = table.splitlines()
    start = lines.index(f"   * - {parameter}")
    return [line.strip()[2:] for line in lines[start + 1:start + 7]]


@pytest.mark.parametrize("order", [("tt", "ss", "ff"), ("ff", "ss", "tt")])
def test_min_typical_max_in_both_orders(tmp_path, order):
    figures = {"tt": 18.83, "ss": 21.06, "ff": 15.24}
    write_values(tmp_path / "values.csv", every_row([(corner, figures[corner]) for corner in order]))
    table = tables.datasheet(tmp_path / "values.csv", CONFIG)
    condition, low, typical, high, unit, limit = cells(table, "Maximum gain")
    assert (low, typical, high) == ("15.24", "18.83", "21.06")
    assert condition.endswith("(tt, ss, ff)")
    assert limit == "at least 15"


def test_single_corner_value_goes_to_its_bound(tmp_path):
    rows = [row for row in every_row([("tt", 18.8)]) if row[0] != "powerdown"] + [("powerdown", "ff", 0.32)]
    write_values(tmp_path / "values.csv", rows)
    _, low, typical, high, _, limit = cells(tables.datasheet(tmp_path / "values.csv", CONFIG), "Power-down supply current")
    assert (low, typical, high, limit) == ("", "", "0.32", "at most 5")


def test_missing_row_fails(tmp_path):
    rows = [row for row in every_row([("tt", 18.8)]) if row[0] != "bandwidth"]
    write_values(tmp_path / "values.csv", rows)
    with pytest.raises(SystemExit, match="bandwidth"):
        tables.datasheet(tmp_path / "values.csv", CONFIG)


def test_noise_table_reads_the_last_printed_value(tmp_path):
    for corner in tables.CORNERS:
        lines = [f"{name} = 1.0" for name, _, _ in tables.NOISE] + ["noise_nv_max = 5.3049"]
        (tmp_path / f"noise_{corner}.log").write_text("\n".join(lines) + "\n")
    table = tables.by_corner(tmp_path, "noise_{corner}.log", tables.NOISE)
    assert cells(table, "Input noise at 100 MHz, vcont 0 (nV/sqrt(Hz))")[:3] == ["5.30", "5.30", "5.30"]


def test_garbled_noise_log_fails(tmp_path):
    for corner in tables.CORNERS:
        (tmp_path / f"noise_{corner}.log").write_text("noise_nv_max = \n")
    with pytest.raises(SystemExit, match="no vcont_12db_v"):
        tables.by_corner(tmp_path, "noise_{corner}.log", tables.NOISE)


def test_document_gets_the_table_between_its_markers(tmp_path):
    document = tmp_path / "sheet.rst"
    document.write_text("Text.\n\n.. begin noise\n\nold\n\n.. end noise\n\nMore.\n")
    tables.replace_between(document, "new", "noise")
    assert document.read_text() == "Text.\n\n.. begin noise\n\nnew\n\n.. end noise\n\nMore.\n"
    with pytest.raises(SystemExit):
        tables.replace_between(document, "new", "offset")
