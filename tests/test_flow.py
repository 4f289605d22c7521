# ---------------------------------------------------------------------------
# tests/test_flow.py : flow report reading on written reports
# ---------------------------------------------------------------------------
import json

import pytest

from echela.flow import DESIGN, FlowError, figures, main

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
