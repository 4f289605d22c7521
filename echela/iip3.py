# ---------------------------------------------------------------------------
# echela/iip3.py : two-tone IIP3 at 12 dB gain, with and without injection
# ---------------------------------------------------------------------------
"""Searches vcont for 12 dB of 10 MHz gain, then measures the two-tone IIP3.

Run by sign-off as a command bench: it reads $SIGNOFF_HEADER (models,
corner, seed) and $SIGNOFF_NETLIST (the leaves), works in $SIGNOFF_DIR and
prints its figures as name = value.
"""

import argparse
import math
import os
import re
import subprocess
import sys
import threading
from pathlib import Path

from . import oplog
from .raw import read_raw
from .spectrum import two_tone

ROOT = Path(__file__).resolve().parent.parent
SURROUND = ROOT / "benches" / "surround.spice"
TARGET_DB = 12.0
TONES = (100e6, 110e6)
TONE_PEAK = 0.040
# The injection must help at small signal too, where the chain is closest to cubic.
SMALL_TONE_PEAK = 0.010
# Three of the longest bias time constant, Rb (Cc + gate) at ss, about 0.5 us.
SETTLE = 1.6e-6
PERIODS = 4
# 100 ps gave the same IIP3 as 50 ps within 0.02 dB at tt, ss and ff, in
# half the time, and 50 ps the same as 25 ps within 0.01 dB at tt.
STEP = 100e-12
SEARCH_STEPS = 16

# every ngspice log that this process has run
LOGS = []
LOGS_LOCK = threading.Lock()


class BenchError(RuntimeError):
    """A simulation that did not give what the measurement needs."""


def surround_defaults(path=SURROUND):
    """{name: default} of the parameters that the bench surroundings set."""
    found = {}
    for line in re.findall(r"(?im)^\.param\s+(.*)$", Path(path).read_text()):
        found.update(re.findall(r"(\w+)\s*=\s*(\S+)", line))
    if not found:
        raise BenchError(f"{Path(path).name} sets no parameter")
    return found


def swept(environment=None):
    """{name: value} of the surround's parameters that sign-off sets, from SIGNOFF_<NAME>."""
    environment = os.environ if environment is None else environment
    values = {name: environment.get(f"SIGNOFF_{name.upper()}", "") for name in surround_defaults()}
    return {name: value for name, value in values.items() if value.strip()}


def parameter(name):
    """A surround parameter as this run has it: sign-off's value, else the default."""
    return swept().get(name, surround_defaults()[name])


def restated():
    """.param lines for the fixture's end, where they outlast the surround's defaults."""
    return [f".param {name}={value}" for name, value in swept().items()]


def bisection(supply, steps):
    """Control lines that bisect vcont on the 10 MHz gain, leaving the bracket in low and high."""
    return [
        "set low = 0",
        f"set high = {supply:g}",
        f"repeat {steps}",
        "  let middle = ($low + $high) / 2",
        '  set mid = "$&middle"',
        "  alter vvc dc = $mid",
        "  ac lin 1 10e6 10e6",
        "  let gain = vdb(dout) - vdb(din)",
        f"  if gain > {TARGET_DB}",
        "    set low = $mid",
        "  else",
        "    set high = $mid",
        "  end",
        "end",
    ]


def stop_time(settle, tones, periods, step):
    """The end of a two-tone run: two steps past its window, so that rounding never ends the run inside it."""
    return settle + periods / abs(tones[1] - tones[0]) + 2 * step


def deck(header, netlist, vcont_text, search, raw_name, supply=1.8, tone=TONE_PEAK, before_tran=(), save=("dout", "din"), step=STEP, settle=SETTLE,
         tones=TONES, periods=PERIODS):
    """One ngspice deck: search vcont (or take it as given), then the two-tone run."""
    stop = stop_time(settle, tones, periods, step)
    half = tone / 2
    lines = [
        "Echela VGA two-tone IIP3 at 12 dB",
        f'.include "{header}"',
        f'.include "{netlist}"',
        f'.include "{ROOT / "spice" / "vga.spice"}"',
        f'.include "{ROOT / "benches" / "fixture.spice"}"',
        # ngspice keeps the last .param of a name, so the surround's defaults
        # would hide a value swept in $SIGNOFF_HEADER unless it is given again.
        *restated(),
        f"* two tones, {tone * 1e3:g} mV per tone differential peak",
        f"vsp1 sp sp_tone 0 sin(0 {half} {tones[0]:g})",
        f"vsp2 sp_tone 0 sin({{vicm}} {half} {tones[1]:g}) ac 0.5",
        f"vsn1 sn sn_tone 0 sin(0 {-half} {tones[0]:g})",
        f"vsn2 sn_tone 0 sin({{vicm}} {-half} {tones[1]:g}) ac 0.5 180",
        "vpwr pwr_src 0 {vdd}",
        "rpwr pwr_src pwr_en 1k",
        "vfst fst_src 0 0",
        "rfst fst_src fast 1k",
        ".options reltol=1e-5 vntol=1e-7",
        f".save {' '.join(save)}",
        ".control",
    ]
    if search:
        # Bisection on vcont. The source is altered, never re-parsed, so a
        # mismatch sample keeps its draw through the search and the two-tone run.
        lines += bisection(supply, SEARCH_STEPS)
        lines += [
            "alter vvc dc = 0",
            "ac lin 1 10e6 10e6",
            "let gain = vdb(dout) - vdb(din)",
            'echo "search_gain_top = $&gain"',
            "let middle = ($low + $high) / 2",
            'set mid = "$&middle"',
            "alter vvc dc = $mid",
            "ac lin 1 10e6 10e6",
            "let gain = vdb(dout) - vdb(din)",
            'echo "search_vcont = $mid"',
            'echo "search_gain = $&gain"',
        ]
    else:
        lines += [f"alter vvc dc = {vcont_text}"]
    lines += list(before_tran)
    lines += [
        f"tran {step:g} {stop:g} 0 {step:g}",
        f"write {raw_name} {' '.join(save)}",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def run(folder, name, text):
    path = folder / f"{name}.sp"
    path.write_text(text)
    log = folder / f"{name}.log"
    with open(log, "w") as out:
        done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, stdout=out, stderr=subprocess.STDOUT)
    with LOGS_LOCK:
        LOGS.append(log)
    output = log.read_text(errors="replace")
    errors = [line for line in output.splitlines() if re.match(r"\s*(Error|ERROR)\b", line)]
    if done.returncode != 0 or errors:
        raise BenchError(f"ngspice failed on {path.name}: {errors[:3] or done.returncode}")
    return output


def fallbacks():
    """Transient operating-point fallbacks over every ngspice log that this process ran."""
    with LOGS_LOCK:
        logs = list(LOGS)
    try:
        return oplog.count(logs)
    except oplog.LogError as error:
        raise BenchError(str(error)) from None


def printed(output, name):
    found = re.findall(rf"(?m)^{name}\s*=\s*(\S+)", output)
    if not found:
        raise BenchError(f"the run printed no {name}")
    return float(found[-1])


def without_injection(netlist_text):
    """The same leaves with every unit of the injection capacitor taken out of vga_inj."""
    match = re.search(r"(?ims)^\.subckt\s+vga_inj\b.*?^\.ends\b", netlist_text)
    if not match:
        raise BenchError("the netlist has no subcircuit vga_inj")
    kept, removed, dropping = [], 0, False
    for line in match[0].split("\n"):
        if line.startswith("+") and dropping:
            continue
        dropping = bool(re.match(r"(?i)x?cinj\w*\s", line))
        if dropping:
            removed += 1
            continue
        kept.append(line)
    if not removed:
        raise BenchError("vga_inj holds no instance named Cinj")
    return netlist_text[: match.start()] + "\n".join(kept) + netlist_text[match.end():]


def injection_grounded(netlist_text):
    """The same leaves with each Cinj unit's vtail plate moved to vss.

    Every device stays in place, so a mismatch sample keeps all of its other
    draws, and sq keeps its load.
    """
    match = re.search(r"(?ims)^\.subckt\s+vga_inj\b.*?^\.ends\b", netlist_text)
    if not match:
        raise BenchError("the netlist has no subcircuit vga_inj")
    lines, moved = match[0].split("\n"), 0
    for index, line in enumerate(lines):
        fields = line.split()
        if fields and re.match(r"(?i)x?cinj\w*$", fields[0]):
            if len(fields) < 3 or "vtail" not in [node.lower() for node in fields[1:3]]:
                raise BenchError(f"Cinj unit {fields[0]} has no vtail plate")
            plates = [("vss" if node.lower() == "vtail" else node) for node in fields[1:3]]
            lines[index] = " ".join([fields[0], *plates, *fields[3:]])
            moved += 1
    if not moved:
        raise BenchError("vga_inj holds no instance named Cinj")
    return netlist_text[: match.start()] + "\n".join(lines) + netlist_text[match.end():]


def measure(raw_path, tones=TONES, periods=PERIODS):
    plot = read_raw(raw_path)[-1]
    return two_tone(plot["time"], plot["v(din)"], plot["v(dout)"], *tones, start=SETTLE, periods=periods)


def search_point(header, netlist, folder, supply, tone, tones=TONES, periods=PERIODS):
    """vcont for 12 dB and the two-tone result there, with the injection."""
    output = run(folder, "iip3", deck(header, netlist, None, True, "iip3.raw", supply, tone, tones=tones, periods=periods))
    top, vcont, gain = (printed(output, name) for name in ("search_gain_top", "search_vcont", "search_gain"))
    if top < TARGET_DB:
        raise BenchError(f"the gain at vcont 0 is {top:.2f} dB, under the {TARGET_DB:g} dB point")
    if abs(gain - TARGET_DB) > 0.05:
        raise BenchError(f"the search ended at {gain:.3f} dB, not {TARGET_DB:g} dB")
    return vcont, gain, measure(folder / "iip3.raw", tones, periods)


def fixed_point(header, netlist, folder, name, vcont, tone, tones=TONES, periods=PERIODS):
    """The two-tone result at a given vcont."""
    run(folder, name, deck(header, netlist, f"{vcont:.9g}", False, f"{name}.raw", tone=tone, tones=tones, periods=periods))
    return measure(folder / f"{name}.raw", tones, periods)


def cancellation(with_injection, without):
    """IIP3 gain of the injection in dB, from the two intercepts."""
    if with_injection <= 0 or without <= 0:
        raise BenchError("an intercept that is not positive")
    return 20 * math.log10(with_injection / without)


def worst_cancellation(levels):
    """{tone level: (IIP3 with Cinj, IIP3 without)} to the lowest cancellation in dB."""
    if not levels:
        raise BenchError("no tone level was compared")
    return min(cancellation(*pair) for pair in levels.values())


def environment():
    try:
        return (Path(os.environ["SIGNOFF_HEADER"]), Path(os.environ["SIGNOFF_NETLIST"]),
                Path(os.environ["SIGNOFF_DIR"]), float(os.environ["SIGNOFF_VDD"]))
    except KeyError as missing:
        raise SystemExit(f"iip3: {missing} is not set; run this through signoff") from None


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--no-compare", action="store_true", help="skip the run without the injection capacitor")
    parser.add_argument("--tone-mv", type=float, default=TONE_PEAK * 1e3, help="tone level, differential peak per tone")
    parser.add_argument("--keep-draws", action="store_true",
                        help="compare on mismatch samples too, against Cinj with its vtail plate on vss")
    args = parser.parse_args(argv)
    header, netlist, folder, supply = environment()
    tone = args.tone_mv * 1e-3

    vcont, gain, result = search_point(header, netlist, folder, supply, tone)
    figures = {
        "vcont_12db_v": vcont,
        "gain_12db_db": gain,
        "gain_tone_db": 20 * math.log10(result.gain),
        "iip3_mv": result.iip3 * 1e3,
        "im3_lower_uv": result.im3_lower * 1e6,
        "im3_upper_uv": result.im3_upper * 1e6,
    }

    # No sign-off row reads the comparison on a mismatch sample, so it is
    # skipped there unless the draws are kept.
    if not args.no_compare and (args.keep_draws or not os.environ.get("SIGNOFF_SEED")):
        plain = folder / "cells_noinj.spice"
        remove = injection_grounded if args.keep_draws else without_injection
        plain.write_text(remove(netlist.read_text()))
        reference = fixed_point(header, plain, folder, "iip3_noinj", vcont, tone)
        figures["iip3_noinj_mv"] = reference.iip3 * 1e3
        figures["cancel_db"] = cancellation(result.iip3, reference.iip3)
        levels = {tone: (result.iip3, reference.iip3)}

        # the same vcont at the small tone level, with and without Cinj
        if abs(SMALL_TONE_PEAK - tone) > 1e-6:
            small = fixed_point(header, netlist, folder, "iip3_small", vcont, SMALL_TONE_PEAK)
            small_reference = fixed_point(header, plain, folder, "iip3_small_noinj", vcont, SMALL_TONE_PEAK)
            figures["iip3_10mv_mv"] = small.iip3 * 1e3
            figures["iip3_noinj_10mv_mv"] = small_reference.iip3 * 1e3
            figures["cancel_10mv_db"] = cancellation(small.iip3, small_reference.iip3)
            levels[SMALL_TONE_PEAK] = (small.iip3, small_reference.iip3)
        figures["cancel_min_db"] = worst_cancellation(levels)

    figures["op_fallbacks"] = fallbacks()

    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except BenchError as error:
        print(f"iip3: {error}", file=sys.stderr)
        sys.exit(1)
