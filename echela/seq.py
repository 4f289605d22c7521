# ---------------------------------------------------------------------------
# echela/seq.py : sequencer testbenches in Icarus
# ---------------------------------------------------------------------------
"""Runs the sequencer's testbench and reset test and prints their counts as name = value."""

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RTL = ["rtl/vga_seq.sv"]
TESTBENCHES = {
    "vga_seq_tb": ("tests/seq/vga_seq_tb.sv", ("failures", "checks")),
    "vga_seq_reset_tb": ("tests/seq/vga_seq_reset_tb.sv", ("unknowns", "checks")),
}
TIMEOUT_S = 300
MESSAGES = 20


class SeqError(RuntimeError):
    """A testbench that could not be built, run or read."""


def parse_counts(text, names):
    """Each name's count from lines 'name = N'; exactly one whole line each."""
    counts = {}
    for name in names:
        lines = [line.strip() for line in text.splitlines() if re.match(rf"\s*{name}\s*=", line)]
        if not lines:
            raise SeqError(f"no '{name} = N' line in the output")
        if len(lines) > 1:
            raise SeqError(f"{len(lines)} '{name} =' lines in the output")
        match = re.fullmatch(rf"{name}\s*=\s*(\d+)", lines[0])
        if not match:
            raise SeqError(f"garbled count line: {lines[0]!r}")
        counts[name] = int(match.group(1))
    return counts


def run_testbench(name, folder):
    source, names = TESTBENCHES[name]
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise SeqError(f"{tool} is not on PATH")

    # compile
    image = folder / name
    compile_run = subprocess.run(
        ["iverilog", "-g2012", "-o", str(image), *[str(ROOT / path) for path in RTL + [source]]],
        capture_output=True, text=True, timeout=TIMEOUT_S,
    )
    (folder / f"{name}.compile.log").write_text(compile_run.stdout + compile_run.stderr)
    if compile_run.returncode != 0 or not image.exists():
        raise SeqError(f"iverilog failed on {source}:\n{compile_run.stderr.strip()}")

    # simulate
    try:
        sim_run = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True,
                                 timeout=TIMEOUT_S, cwd=folder)
    except subprocess.TimeoutExpired as error:
        raise SeqError(f"{name} ran over {TIMEOUT_S} s") from error
    (folder / f"{name}.log").write_text(sim_run.stdout + sim_run.stderr)
    if sim_run.returncode != 0:
        raise SeqError(f"vvp exited {sim_run.returncode} on {name}:\n{sim_run.stderr.strip()}")

    counts = parse_counts(sim_run.stdout, names)
    if counts["checks"] == 0:
        raise SeqError(f"{name} made no compare")
    return counts, sim_run.stdout


def main(argv=None):
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "seq"))
    folder.mkdir(parents=True, exist_ok=True)
    try:
        bench, bench_text = run_testbench("vga_seq_tb", folder)
        reset, reset_text = run_testbench("vga_seq_reset_tb", folder)
    except (SeqError, OSError, subprocess.SubprocessError) as error:
        print(f"seq: {error}", file=sys.stderr)
        return 1

    # first messages to stderr, figures to stdout
    messages = [line for line in (bench_text + reset_text).splitlines()
                if line.strip() and not re.match(r"\w+ = ", line) and "$finish" not in line]
    for line in messages[:MESSAGES]:
        print(line, file=sys.stderr)

    print(f"failures = {bench['failures']}")
    print(f"unknowns = {reset['unknowns']}")
    print(f"checks = {bench['checks'] + reset['checks']}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
