# ---------------------------------------------------------------------------
# tests/test_flow.py : flow reports and step limits on stand-ins
# ---------------------------------------------------------------------------
import json
import os
import sys
import tempfile
import time
from pathlib import Path

import pytest

from echela import flow
from echela.flow import DESIGN, FlowError, figures, main, run_steps

SLACK = """\
slow setup 14.588564
slow hold 0.230860
fast setup 15.473191
fast hold 0.104709
"""


def work_folder(tmp_path, slack=SLACK, drc=0, antenna=0, slew=0, route_extra=None):
    logs = tmp_path / "logs" / DESIGN
    reports = tmp_path / "reports" / DESIGN
    logs.mkdir(parents=True)
    reports.mkdir(parents=True)
    route = {"detailedroute__route__drc_errors__iter:0": 3, "detailedroute__route__drc_errors": drc,
             "detailedroute__antenna__violating__nets": antenna}
    route.update(route_extra or {})
    (logs / "5_2_route.json").write_text(json.dumps(route))
    (logs / "6_report.json").write_text(json.dumps({
        "finish__timing__drv__max_slew": slew, "finish__timing__drv__max_cap": 0,
        "finish__timing__drv__max_fanout": 0, "finish__timing__setup__ws": 14.5886}))
    (reports / "6_corner_slack.rpt").write_text(slack)
    return tmp_path


def test_clean_run(tmp_path):
    result = figures(work_folder(tmp_path))
    assert result["violations"] == 0
    assert result["worst_slack_ns"] == pytest.approx(0.104709)
    assert result["setup_slack_slow_ns"] == pytest.approx(14.588564)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_slack_in_either_order(tmp_path, order):
    lines = "slow setup 3.0\nslow hold -0.02\nfast setup 4.0\nfast hold 0.5\n".splitlines()
    result = figures(work_folder(tmp_path, slack="\n".join(lines[::order]) + "\n"))
    assert result["worst_slack_ns"] == pytest.approx(-0.02)


def test_violations_add_up(tmp_path):
    result = figures(work_folder(tmp_path, drc=4, antenna=1, slew=2))
    assert result["violations"] == 7
    assert result["drc_errors"] == 4


def test_missing_report_fails(tmp_path):
    folder = work_folder(tmp_path)
    (folder / "logs" / DESIGN / "5_2_route.json").unlink()
    with pytest.raises(FlowError, match="no report"):
        figures(folder)


def test_missing_corner_fails(tmp_path):
    with pytest.raises(FlowError, match="lacks fast hold"):
        figures(work_folder(tmp_path, slack=SLACK.replace("fast hold 0.104709\n", "")))


@pytest.mark.parametrize("line", ["fast hold none", "fast hold 0.1 ns", "fast hold nan", "fast hold"])
def test_garbled_slack_fails(tmp_path, line):
    with pytest.raises(FlowError):
        figures(work_folder(tmp_path, slack=SLACK.replace("fast hold 0.104709", line)))


def test_garbled_count_fails(tmp_path):
    with pytest.raises(FlowError, match="not a count"):
        figures(work_folder(tmp_path, route_extra={"detailedroute__route__drc_errors": "ERR"}))


def test_truncated_metrics_fail(tmp_path):
    folder = work_folder(tmp_path)
    path = folder / "logs" / DESIGN / "6_report.json"
    path.write_text(path.read_text()[:20])
    with pytest.raises(FlowError, match="not JSON"):
        figures(folder)


def test_command_exits_nonzero_on_a_bad_report(tmp_path, capsys):
    folder = work_folder(tmp_path, slack="")
    assert main(["--read", str(folder)]) == 1
    assert "lacks" in capsys.readouterr().err


# ---- steps under a time limit ----------------------------------------------

STAND_IN = """\
import os, signal, subprocess, sys, time
from pathlib import Path

step = sys.argv[1]
record = Path("steps.txt")
runs = record.read_text().split().count(step) if record.exists() else 0
with record.open("a") as out:
    out.write(step + "\\n")
Path("environment.txt").write_text(f"{os.environ.get('TMPDIR', '')}\\n{os.environ.get('TERM', '')}\\n")

if runs < int(os.environ.get("HANGS_" + step.upper(), "0")):
    if os.environ.get("STUBBORN"):
        signal.signal(signal.SIGTERM, signal.SIG_IGN)
    child = subprocess.Popen([sys.executable, "-c", "import time; time.sleep(120)"])
    Path("child.pid").write_text(str(child.pid))
    time.sleep(120)
sys.exit(int(os.environ.get("EXIT_" + step.upper(), "0")))
"""

MAKEFILE = """\
synth floorplan place cts route finish:
\t{python} {stand_in} $@

clean_%:
\techo $@ >> cleaned.txt
"""


def stand_in(tmp_path):
    script = tmp_path / "stand_in.py"
    script.write_text(STAND_IN)
    return [sys.executable, str(script)]


def alive(pid):
    try:
        state = Path(f"/proc/{pid}/stat").read_text().rsplit(")", 1)[1].split()[0]
    except FileNotFoundError:
        return False
    return state != "Z"


def ended(pid, polls=100):
    """True once the process is gone; a signal can take a moment to land on a loaded machine."""
    for _ in range(polls):
        if not alive(pid):
            return True
        time.sleep(0.05)
    return False


def steps(tmp_path, names):
    command = stand_in(tmp_path)
    return [(name, command + [name], ["sh", "-c", f"echo {name} >> cleaned.txt"]) for name in names]


@pytest.fixture
def quick(monkeypatch):
    monkeypatch.setattr(flow, "KILL_GRACE_S", 0.5)


def test_hung_step_is_ended_and_retried_once(tmp_path, monkeypatch, capsys, quick):
    monkeypatch.setenv("HANGS_SECOND", "1")
    started = time.monotonic()
    spent = run_steps(steps(tmp_path, ["first", "second", "third"]), tmp_path, dict(os.environ), limit=1.0)
    assert spent == 1
    assert time.monotonic() - started < 20
    assert (tmp_path / "steps.txt").read_text().split() == ["first", "second", "second", "third"]
    assert (tmp_path / "cleaned.txt").read_text().split() == ["second"]
    assert ended(int((tmp_path / "child.pid").read_text()))
    assert "step second ran over 1 s and was ended; retry 1 of 1" in capsys.readouterr().err


def test_step_that_ignores_sigterm_is_killed(tmp_path, monkeypatch, quick):
    monkeypatch.setenv("HANGS_FIRST", "1")
    monkeypatch.setenv("STUBBORN", "1")
    assert run_steps(steps(tmp_path, ["first"]), tmp_path, dict(os.environ), limit=1.0) == 1
    assert ended(int((tmp_path / "child.pid").read_text()))


def test_second_hang_of_a_step_fails(tmp_path, monkeypatch, quick):
    monkeypatch.setenv("HANGS_FIRST", "2")
    with pytest.raises(FlowError, match="step first ran over 1 s and was ended, after 1 retries"):
        run_steps(steps(tmp_path, ["first", "second"]), tmp_path, dict(os.environ), limit=1.0)
    assert (tmp_path / "steps.txt").read_text().split() == ["first", "first"]
    assert ended(int((tmp_path / "child.pid").read_text()))


def test_hangs_in_two_steps_fail(tmp_path, monkeypatch, quick):
    monkeypatch.setenv("HANGS_FIRST", "1")
    monkeypatch.setenv("HANGS_SECOND", "1")
    with pytest.raises(FlowError, match="step second ran over"):
        run_steps(steps(tmp_path, ["first", "second"]), tmp_path, dict(os.environ), limit=1.0)


def test_failing_step_stops_the_run(tmp_path, monkeypatch):
    monkeypatch.setenv("EXIT_SECOND", "2")
    with pytest.raises(FlowError, match="step second exited 2"):
        run_steps(steps(tmp_path, ["first", "second", "third"]), tmp_path, dict(os.environ), limit=30)
    assert (tmp_path / "steps.txt").read_text().split() == ["first", "second"]


# ---- the bench on a stand-in flow ------------------------------------------

@pytest.fixture
def stand_in_flow(tmp_path, monkeypatch, quick):
    """A flow folder whose Makefile runs the stand-in, and reports already in place."""
    home = tmp_path / "orfs"
    home.mkdir()
    script = tmp_path / "stand_in.py"
    script.write_text(STAND_IN)
    (home / "Makefile").write_text(MAKEFILE.format(python=sys.executable, stand_in=script))
    tools = tmp_path / "bin"
    tools.mkdir()
    for tool in ("yosys", "openroad"):
        (tools / tool).write_text("#!/bin/sh\nexit 1\n")
        (tools / tool).chmod(0o755)

    monkeypatch.setenv("FLOW_HOME", str(home))
    monkeypatch.setenv("PATH", f"{tools}{os.pathsep}{os.environ['PATH']}")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "run"))
    # the caller's own TMPDIR is long and TERM unset, as in CI
    caller_temporary = tmp_path / ("long" * 12)
    caller_temporary.mkdir()
    monkeypatch.setenv("TMPDIR", str(caller_temporary))
    monkeypatch.setattr(tempfile, "tempdir", None)
    monkeypatch.delenv("TERM", raising=False)
    monkeypatch.setattr(flow, "STEP_LIMIT_S", 1.0)
    work = tmp_path / "run" / "flow"
    work.mkdir(parents=True)
    return work_folder(work)


def test_bench_prints_its_retries(stand_in_flow, monkeypatch, capsys):
    monkeypatch.setenv("HANGS_CTS", "1")
    assert main([]) == 0
    out = capsys.readouterr().out
    assert "retries = 1\n" in out
    assert "violations = 0\n" in out
    assert (stand_in_flow / "steps.txt").read_text().split() == [
        "synth", "floorplan", "place", "cts", "cts", "route", "finish"]
    assert (stand_in_flow / "cleaned.txt").read_text().split() == ["clean_cts"]


def test_bench_without_a_hang_prints_no_retries(stand_in_flow, capsys):
    assert main([]) == 0
    assert "retries = 0\n" in capsys.readouterr().out


def test_bench_gives_the_flow_a_short_temporary_folder_and_a_terminal(stand_in_flow):
    assert main([]) == 0
    temporary, terminal = (stand_in_flow / "environment.txt").read_text().split("\n")[:2]
    assert Path(temporary).parent == Path("/tmp") and len(temporary) < 30
    assert terminal
    assert not Path(temporary).exists()


def test_bench_fails_on_a_second_hang(stand_in_flow, monkeypatch, capsys):
    monkeypatch.setenv("HANGS_SYNTH", "2")
    assert main([]) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "step synth ran over" in captured.err


def test_bench_fails_on_an_unreadable_report_after_a_retry(stand_in_flow, monkeypatch, capsys):
    monkeypatch.setenv("HANGS_ROUTE", "1")
    (stand_in_flow / "reports" / DESIGN / "6_corner_slack.rpt").write_text("slow setup ERR\n")
    assert main([]) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "no slack" in captured.err
