# ---------------------------------------------------------------------------
# tests/test_oplog.py : transient operating-point fallback count
# ---------------------------------------------------------------------------
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from echela import iip3, oplog
from echela.iip3 import BenchError

CASES = Path(__file__).parent / "cases"
TWICE = CASES / "op_fallback.log"
CLEAN = CASES / "op_clean.log"


def test_two_fallbacks_count_two():
    assert oplog.count([TWICE]) == 2


def test_a_clean_log_counts_none():
    assert oplog.count([CLEAN]) == 0


def test_logs_add_up():
    assert oplog.count([TWICE, CLEAN, TWICE]) == 4


def test_a_missing_log_fails(tmp_path):
    with pytest.raises(oplog.LogError, match="missing.log"):
        oplog.count([CLEAN, tmp_path / "missing.log"])


def test_a_log_without_an_analysis_fails(tmp_path):
    garbled = tmp_path / "garbled.log"
    garbled.write_text(TWICE.read_text().replace("Doing analysis", "Doing nothing"))
    with pytest.raises(oplog.LogError, match="no ngspice analysis"):
        oplog.count([garbled])
    with pytest.raises(oplog.LogError):
        oplog.fallbacks("")


def test_no_log_at_all_fails():
    with pytest.raises(oplog.LogError):
        oplog.count([])


def test_command_line_prints_the_figure(capsys):
    assert oplog.main([str(TWICE), str(CLEAN)]) == 0
    assert capsys.readouterr().out == "op_fallbacks = 2\n"


def test_command_line_exits_non_zero_on_a_missing_log(tmp_path):
    done = subprocess.run([sys.executable, "-m", "echela.oplog", str(tmp_path / "run.log")],
                          capture_output=True, text=True, timeout=60)
    assert done.returncode != 0
    assert "op_fallbacks" not in done.stdout


# ---- with the installed ngspice ---------------------------------------------
@pytest.fixture
def ngspice(tmp_path, monkeypatch):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH, so the fallback cases cannot be run")
    monkeypatch.setattr(iip3, "LOGS", [])
    return tmp_path


def test_installed_ngspice_still_notes_each_fallback(ngspice):
    iip3.run(ngspice, "twice", (CASES / "op_fallback.cir").read_text())
    iip3.run(ngspice, "clean", (CASES / "op_clean.cir").read_text())
    assert oplog.count([ngspice / "twice.log"]) == 2
    assert iip3.fallbacks() == 2


def test_command_bench_count_fails_when_a_log_is_gone(ngspice):
    iip3.run(ngspice, "clean", (CASES / "op_clean.cir").read_text())
    assert iip3.fallbacks() == 0
    (ngspice / "clean.log").unlink()
    with pytest.raises(BenchError, match="clean.log"):
        iip3.fallbacks()


def test_command_bench_count_fails_when_nothing_ran(ngspice):
    with pytest.raises(BenchError):
        iip3.fallbacks()
