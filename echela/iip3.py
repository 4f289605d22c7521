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
from pathlib import Path

from .raw import read_raw
from .spectrum import two_tone

ROOT = Path(__file__).resolve().parent.parent
TARGET_DB = 12.0
TONES = (100e6, 110e6)
TONE_PEAK = 0.040
SETTLE = 300e-9
PERIODS = 4
STEP = 25e-12
SEARCH_STEPS = 16


class BenchError(RuntimeError):
    """A simulation that did not give what the measurement needs."""


def deck(header, netlist, vcont_text, search, raw_name, supply=1.8):
    """One ngspice deck: search vcont (or take it as given), then the two-tone run."""
    stop = SETTLE + PERIODS / abs(TONES[1] - TONES[0])
    half = TONE_PEAK / 2
    lines = [
        "Echela VGA two-tone IIP3 at 12 dB",
        f'.include "{header}"',
        f'.include "{netlist}"',
        f'.include "{ROOT / "spice" / "vga.spice"}"',
        f'.include "{ROOT / "benches" / "fixture.spice"}"',
        "* two tones, 40 mV per tone differential peak",
        f"vsp1 sp sp_tone 0 sin(0 {half} {TONES[0]:g})",
        f"vsp2 sp_tone 0 sin({{vicm}} {half} {TONES[1]:g}) ac 0.5",
        f"vsn1 sn sn_tone 0 sin(0 {-half} {TONES[0]:g})",
        f"vsn2 sn_tone 0 sin({{vicm}} {-half} {TONES[1]:g}) ac 0.5 180",
        "vpwr pwr_src 0 {vdd}",
        "rpwr pwr_src pwr_en 1k",
        "vfst fst_src 0 0",
        "rfst fst_src fast 1k",
        ".options reltol=1e-5 vntol=1e-7",
        ".save dout din",
        ".control",
    ]
    if search:
        # Bisection on vcont. The source is altered, never re-parsed, so a
        # mismatch sample keeps its draw through the search and the two-tone run.
        lines += [
            "set low = 0",
            f"set high = {supply:g}",
            f"repeat {SEARCH_STEPS}",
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
    lines += [
        f"tran {STEP:g} {stop:g} 0 {STEP:g}",
        f"write {raw_name} dout din",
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
    output = log.read_text(errors="replace")
    errors = [line for line in output.splitlines() if re.match(r"\s*(Error|ERROR)\b", line)]
    if done.returncode != 0 or errors:
        raise BenchError(f"ngspice failed on {path.name}: {errors[:3] or done.returncode}")
    return output


def printed(output, name):
    found = re.findall(rf"(?m)^{name}\s*=\s*(\S+)", output)
    if not found:
        raise BenchError(f"the run printed no {name}")
    return float(found[-1])


def without_injection(netlist_text):
    """The same leaves with the injection capacitor taken out of vga_inj."""
    match = re.search(r"(?ims)^\.subckt\s+vga_inj\b.*?^\.ends\b", netlist_text)
    if not match:
        raise BenchError("the netlist has no subcircuit vga_inj")
    body = match[0].split("\n")
    caps = [index for index, line in enumerate(body) if re.search(r"(?i)\bsky130_fd_pr__cap_mim_m3_1\b", line)]
    if len(caps) != 1:
        raise BenchError(f"vga_inj holds {len(caps)} MIM capacitors, not the one injection capacitor")
    cut = caps[0]
    while cut + 1 < len(body) and body[cut + 1].startswith("+"):
        del body[cut + 1]
    del body[cut]
    return netlist_text[: match.start()] + "\n".join(body) + netlist_text[match.end():]


def measure(raw_path):
    plot = read_raw(raw_path)[-1]
    return two_tone(plot["time"], plot["v(din)"], plot["v(dout)"], *TONES, start=SETTLE, periods=PERIODS)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--no-compare", action="store_true", help="skip the run without the injection capacitor")
    args = parser.parse_args(argv)
    try:
        header = Path(os.environ["SIGNOFF_HEADER"])
        netlist = Path(os.environ["SIGNOFF_NETLIST"])
        folder = Path(os.environ["SIGNOFF_DIR"])
        supply = float(os.environ["SIGNOFF_VDD"])
    except KeyError as missing:
        raise SystemExit(f"iip3: {missing} is not set; run this through signoff") from None

    output = run(folder, "iip3", deck(header, netlist, None, True, "iip3.raw", supply))
    top, vcont, gain = (printed(output, name) for name in ("search_gain_top", "search_vcont", "search_gain"))
    if top < TARGET_DB:
        raise BenchError(f"the gain at vcont 0 is {top:.2f} dB, under the {TARGET_DB:g} dB point")
    if abs(gain - TARGET_DB) > 0.05:
        raise BenchError(f"the search ended at {gain:.3f} dB, not {TARGET_DB:g} dB")
    result = measure(folder / "iip3.raw")
    figures = {
        "vcont_12db_v": vcont,
        "gain_12db_db": gain,
        "gain_tone_db": 20 * math.log10(result.gain),
        "iip3_mv": result.iip3 * 1e3,
        "im3_lower_uv": result.im3_lower * 1e6,
        "im3_upper_uv": result.im3_upper * 1e6,
    }

    if not args.no_compare:
        plain = folder / "cells_noinj.spice"
        plain.write_text(without_injection(netlist.read_text()))
        run(folder, "iip3_noinj", deck(header, plain, f"{vcont:.9g}", False, "iip3_noinj.raw"))
        reference = measure(folder / "iip3_noinj.raw")
        figures["iip3_noinj_mv"] = reference.iip3 * 1e3
        figures["cancel_db"] = 20 * math.log10(result.iip3 / reference.iip3)

    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except BenchError as error:
        print(f"iip3: {error}", file=sys.stderr)
        sys.exit(1)
