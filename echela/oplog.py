# ---------------------------------------------------------------------------
# echela/oplog.py : transient operating-point fallbacks in ngspice logs
# ---------------------------------------------------------------------------
"""Counts the operating points that ngspice took from a transient."""

import argparse
import re
import sys
from pathlib import Path

# ngspice 45 notes this once gmin and source stepping have both failed. The
# note goes to stderr, which can land inside a line of stdout, so it is not
# anchored to the start of a line.
FALLBACK = re.compile(r"Transient op started")
ANALYSIS = re.compile(r"Doing analysis at TEMP")


class LogError(RuntimeError):
    """A log that cannot be counted."""


def fallbacks(text, name="the log"):
    """Transient fallbacks in the text of one ngspice log."""
    if not ANALYSIS.search(text):
        raise LogError(f"{name} shows no ngspice analysis")
    return len(FALLBACK.findall(text))


def count(paths):
    """Transient fallbacks over every log in paths."""
    paths = [Path(path) for path in paths]
    if not paths:
        raise LogError("no ngspice log to count")
    total = 0
    for path in paths:
        try:
            text = path.read_text(errors="replace")
        except OSError as error:
            raise LogError(f"{path}: {error.strerror or error}") from None
        total += fallbacks(text, str(path))
    return total


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("logs", nargs="+", help="ngspice logs, such as $SIGNOFF_DIR/run.log")
    args = parser.parse_args(argv)
    print(f"op_fallbacks = {count(args.logs)}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except LogError as error:
        print(f"oplog: {error}", file=sys.stderr)
        sys.exit(1)
