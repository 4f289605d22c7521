# ---------------------------------------------------------------------------
# tests/test_seq.py : sequencer bench count parsing and failures
# ---------------------------------------------------------------------------
import pytest

from echela import seq
from echela.seq import SeqError, parse_counts

GOOD = """\
3/5 normal wake at 400.0 ns (cycle): pwr_en fast ready = 101, model 100
failures = 2
checks = 5508
tests/seq/vga_seq_tb.sv:275: $finish called at 12211000 (1ps)
"""


def test_known_good_output():
    assert parse_counts(GOOD, ("failures", "checks")) == {"failures": 2, "checks": 5508}


def test_order_of_lines_does_not_matter():
    text = "checks = 12\nunknowns = 0\n"
    assert parse_counts(text, ("unknowns", "checks")) == {"unknowns": 0, "checks": 12}


def test_missing_line_fails():
    with pytest.raises(SeqError, match="no 'failures = N' line"):
        parse_counts("checks = 5508\n", ("failures", "checks"))


@pytest.mark.parametrize("line", ["failures = x", "failures = 3.5", "failures = -1",
                                  "failures = 2 of 7", "failures ="])
def test_garbled_line_fails(line):
    with pytest.raises(SeqError, match="garbled"):
        parse_counts(f"{line}\nchecks = 10\n", ("failures", "checks"))


def test_repeated_line_fails():
    with pytest.raises(SeqError, match="2 'failures ='"):
        parse_counts("failures = 0\nfailures = 1\nchecks = 4\n", ("failures", "checks"))


def test_missing_simulator_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("PATH", str(tmp_path))
    assert seq.main([]) != 0
    assert "iverilog is not on PATH" in capsys.readouterr().err


def test_no_compare_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(seq.subprocess, "run", fake_run("failures = 0\nchecks = 0\n"))
    monkeypatch.setattr(seq.shutil, "which", lambda tool: tool)
    with pytest.raises(SeqError, match="no compare"):
        seq.run_testbench("vga_seq_tb", tmp_path)


def test_compile_error_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(seq.subprocess, "run", fake_run("", returncode=1))
    monkeypatch.setattr(seq.shutil, "which", lambda tool: tool)
    with pytest.raises(SeqError, match="iverilog failed"):
        seq.run_testbench("vga_seq_tb", tmp_path)


def fake_run(stdout, returncode=0):
    def run(command, **options):
        if command[0] == "iverilog":
            image = command[command.index("-o") + 1]
            open(image, "w").close()
        return seq.subprocess.CompletedProcess(command, returncode, stdout, "")
    return run
