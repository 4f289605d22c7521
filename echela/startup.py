# ---------------------------------------------------------------------------
# echela/startup.py : start-up figures from the start-up bench
# ---------------------------------------------------------------------------
"""Reads the start-up bench's raw file and prints its figures as name = value."""

import argparse
import sys

import numpy as np

from .raw import read_raw
from .settling import tone_envelope

TONE = 10e6
PERIODS = 10


def startup_figures(path):
    plot = read_raw(path)[0]
    time = plot["time"]
    stop = time[-1]
    start = stop - PERIODS / TONE

    # gain over the last ten periods, each fitted with offset and slope
    output = plot["v(outp)"] - plot["v(outn)"]
    source = plot["v(inp)"] - plot["v(inn)"]
    _, output_amplitude, _ = tone_envelope(time, output, TONE, start, stop)
    _, input_amplitude, _ = tone_envelope(time, source, TONE, start, stop)
    if input_amplitude.min() <= 0:
        raise ValueError("the input tone is missing from the record")
    gains = 20 * np.log10(np.maximum(output_amplitude, 1e-15) / input_amplitude)

    # levels at the end of the record
    final = time >= start
    mean = lambda name: float(np.mean(plot[name][final]))
    return {
        "gain_db": float(np.mean(gains)),
        "gain_spread_db": float(np.ptp(gains)),
        "vdd_v": mean("v(vdd)"),
        "idd_ma": mean("i(vmeter)") * 1e3,
        "vbn_v": mean("v(xdut.xamp.vbn)"),
        "vcn_v": mean("v(xdut.xamp.xbias.vcn)"),
        "vbp_v": mean("v(xdut.xamp.xbias.vbp)"),
        "vtail_v": mean("v(xdut.xamp.vtail)"),
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("raw", help="raw file written by the start-up bench")
    args = parser.parse_args(argv)
    for name, value in startup_figures(args.raw).items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
