# ---------------------------------------------------------------------------
# echela/flow.py : sequencer through the stock OpenROAD flow
# ---------------------------------------------------------------------------
"""Runs the sequencer through ORFS to its final reports and prints violations, slack and retries as name = value."""

import argparse
import json
import math
import os
import shutil
import signal
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "flow" / "config.mk"
DESIGN = "sky130hd/vga_seq/base"
CORNERS = ("slow", "fast")
CHECKS = ("setup", "hold")
CORES = 2
STEPS = ("synth", "floorplan", "place", "cts", "route", "finish")
STEP_LIMIT_S = 240
RETRIES = 1
KILL_GRACE_S = 10

ROUTE_COUNTS = ("detailedroute__route__drc_errors", "detailedroute__antenna__violating__nets")
FINISH_COUNTS = ("finish__timing__drv__max_slew", "finish__timing__drv__max_cap",
                 "finish__timing__drv__max_fanout")


class FlowError(RuntimeError):
    """A flow run or report that could not be read."""


def read_counts(path, keys):
    """Whole, non-negative counts from one of the flow's metric files."""
    try:
        metrics = json.loads(Path(path).read_text())
    except FileNotFoundError as error:
        raise FlowError(f"no report {path}") from error
    except json.JSONDecodeError as error:
        raise FlowError(f"{path} is not JSON: {error}") from error
    counts = {}
    for key in keys:
        if key not in metrics:
            raise FlowError(f"{path} has no {key}")
        value = metrics[key]
        if isinstance(value, bool) or not isinstance(value, (int, float)) or value < 0 or value != int(value):
            raise FlowError(f"{path}: {key} = {value!r} is not a count")
        counts[key] = int(value)
    return counts


def read_corner_slack(path):
    """{(corner, check): slack in ns} from the report that corner_slack.tcl writes."""
    try:
        text = Path(path).read_text()
    except FileNotFoundError as error:
        raise FlowError(f"no report {path}") from error
    slack = {}
    for line in text.splitlines():
        if not line.strip():
            continue
        fields = line.split()
        if len(fields) != 3 or fields[0] not in CORNERS or fields[1] not in CHECKS:
            raise FlowError(f"{path}: unreadable line {line!r}")
        try:
            value = float(fields[2])
        except ValueError as error:
            raise FlowError(f"{path}: no slack in {line!r}") from error
        if not math.isfinite(value):
            raise FlowError(f"{path}: no slack in {line!r}")
        if (fields[0], fields[1]) in slack:
            raise FlowError(f"{path}: {fields[0]} {fields[1]} given twice")
        slack[fields[0], fields[1]] = value
    missing = [f"{corner} {check}" for corner in CORNERS for check in CHECKS if (corner, check) not in slack]
    if missing:
        raise FlowError(f"{path} lacks {', '.join(missing)}")
    return slack


def figures(work):
    """Figures from the reports under the flow's work folder."""
    logs = Path(work) / "logs" / DESIGN
    reports = Path(work) / "reports" / DESIGN
    route = read_counts(logs / "5_2_route.json", ROUTE_COUNTS)
    finish = read_counts(logs / "6_report.json", FINISH_COUNTS)
    slack = read_corner_slack(reports / "6_corner_slack.rpt")

    result = {
        "violations": sum(route.values()) + sum(finish.values()),
        "drc_errors": route["detailedroute__route__drc_errors"],
        "antenna_nets": route["detailedroute__antenna__violating__nets"],
        "drv_violations": sum(finish.values()),
    }
    for (corner, check), value in slack.items():
        result[f"{check}_slack_{corner}_ns"] = value
    result["worst_slack_ns"] = min(slack.values())
    return result


def stop_group(process):
    """Ends a step's whole process group, politely first."""
    try:
        os.killpg(process.pid, signal.SIGTERM)
        process.wait(timeout=KILL_GRACE_S)
    except (ProcessLookupError, subprocess.TimeoutExpired):
        pass
    try:
        os.killpg(process.pid, signal.SIGKILL)
    except ProcessLookupError:
        pass
    process.wait()


def run_step(command, work, environment, log, limit):
    """Exit code of one step, or None if it ran over its limit and was ended."""
    process = subprocess.Popen(command, cwd=work, env=environment, stdin=subprocess.DEVNULL, stdout=log,
                               stderr=subprocess.STDOUT, start_new_session=True)
    try:
        returncode = process.wait(timeout=limit)
    except subprocess.TimeoutExpired:
        stop_group(process)
        return None

    # Anything a finished step left behind in its group goes too.
    try:
        os.killpg(process.pid, signal.SIGKILL)
    except ProcessLookupError:
        pass
    return returncode


def run_steps(steps, work, environment, limit=STEP_LIMIT_S, retries=RETRIES):
    """Runs (name, command, cleanup) steps in order and returns the retries spent.

    A step over its limit is ended, cleaned and run again while retries
    remain, and the next hang anywhere fails the run.
    """
    spent = 0
    with open(work / "flow.log", "a") as log:
        for name, command, cleanup in steps:
            while True:
                log.write(f"==== {name}\n")
                log.flush()
                returncode = run_step(command, work, environment, log, limit)
                if returncode is not None:
                    break
                if spent >= retries:
                    raise FlowError(f"step {name} ran over {limit:g} s and was ended, after {spent} retries")
                spent += 1
                print(f"flow: step {name} ran over {limit:g} s and was ended; retry {spent} of {retries}",
                      file=sys.stderr)
                if cleanup and run_step(cleanup, work, environment, log, limit) != 0:
                    raise FlowError(f"the cleanup of step {name} failed, see {work / 'flow.log'}")
            if returncode != 0:
                raise FlowError(f"step {name} exited {returncode}, see {work / 'flow.log'}")
    return spent


def flow_environment(work, temporary):
    environment = dict(os.environ)

    # The flow's own scripts need PyYAML, which the project's environment lacks,
    # so its bin folder is taken off PATH for them.
    if sys.prefix != sys.base_prefix:
        own_bin = os.path.realpath(Path(sys.prefix) / "bin")
        environment["PATH"] = os.pathsep.join(
            entry for entry in environment.get("PATH", "").split(os.pathsep)
            if os.path.realpath(entry) != own_bin)
        environment.pop("VIRTUAL_ENV", None)

    # KLayout, Yosys and the image step write into HOME and the runtime folder
    for name, folder in (("HOME", "home"), ("XDG_RUNTIME_DIR", "runtime")):
        path = work / folder
        path.mkdir(mode=0o700, parents=True, exist_ok=True)
        environment[name] = str(path)

    # Yosys's ABC pass hangs where TERM is unset and TMPDIR is long (45
    # characters is enough), so both are set here whatever the caller passes.
    environment["TMPDIR"] = str(temporary)
    environment["TERM"] = "xterm"
    return environment


def run_flow(work):
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home or not (Path(flow_home) / "Makefile").exists():
        raise FlowError("FLOW_HOME does not name the OpenROAD flow")
    for tool in ("make", "yosys", "openroad"):
        if shutil.which(tool) is None:
            raise FlowError(f"{tool} is not on PATH")

    make = ["make", "-f", str(Path(flow_home) / "Makefile"), f"DESIGN_CONFIG={CONFIG}",
            f"WORK_HOME={work}", f"NUM_CORES={CORES}"]
    steps = [(step, make + [step], make + [f"clean_{step}"]) for step in STEPS]
    (work / "flow.log").unlink(missing_ok=True)

    temporary = tempfile.mkdtemp(prefix="flow-", dir="/tmp")
    try:
        return run_steps(steps, work, flow_environment(work, temporary), STEP_LIMIT_S)
    finally:
        shutil.rmtree(temporary, ignore_errors=True)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--read", metavar="WORK", help="read the reports of an earlier run in WORK, and run nothing")
    args = parser.parse_args(argv)
    try:
        if args.read:
            work = Path(args.read)
        else:
            work = (Path(os.environ.get("SIGNOFF_DIR", ROOT / "build")) / "flow").resolve()
            work.mkdir(parents=True, exist_ok=True)
            retries = run_flow(work)
        result = figures(work)
        if not args.read:
            result["retries"] = retries
    except (FlowError, OSError) as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1
    for name, value in result.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
