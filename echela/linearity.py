# ---------------------------------------------------------------------------
# echela/linearity.py : IM3 against tone level at the 12 dB point
# ---------------------------------------------------------------------------
"""Runs the iip3 bench's two-tone deck at several tone levels, with and without Cinj."""

import argparse
import json
import math
import sys
from concurrent.futures import ThreadPoolExecutor

from . import iip3
from .iip3 import BenchError, environment, fixed_point, search_point, without_injection
from .spectrum import whole_periods

LEVELS_MV = (5, 10, 20, 40, 60)
SEARCH_MV = 40
WORKERS = 2


def slope(points, low, high):
    """IM3 growth in dB per dB of tone level between two levels."""
    rise = 20 * math.log10(points[high]["im3"] / points[low]["im3"])
    return rise / (20 * math.log10(points[high]["tone"] / points[low]["tone"]))


def sweep(levels, tones=iip3.TONES, periods=iip3.PERIODS, workers=WORKERS):
    header, netlist, folder, supply = environment()
    plain = folder / "cells_noinj.spice"
    plain.write_text(without_injection(netlist.read_text()))

    search_folder = folder / f"inj_{SEARCH_MV:g}mv"
    search_folder.mkdir(exist_ok=True)
    vcont, gain, found = search_point(header, netlist, search_folder, supply, SEARCH_MV * 1e-3, tones, periods)

    jobs = {}
    with ThreadPoolExecutor(max_workers=workers) as pool:
        for level in levels:
            for case, cells in (("inj", netlist), ("noinj", plain)):
                if case == "inj" and level == SEARCH_MV:
                    continue
                point_folder = folder / f"{case}_{level:g}mv"
                point_folder.mkdir(exist_ok=True)
                jobs[case, level] = pool.submit(fixed_point, header, cells, point_folder, "tone", vcont, level * 1e-3,
                                                tones, periods)
    results = {key: job.result() for key, job in jobs.items()}
    if SEARCH_MV in levels:
        results["inj", SEARCH_MV] = found

    table = {"vcont": vcont, "gain": gain, "points": {}}
    for case in ("inj", "noinj"):
        points = {}
        for level in levels:
            result = results[case, level]
            points[level] = {
                "tone": result.input_amplitude,
                "im3": max(result.im3_lower, result.im3_upper),
                "iip3": result.iip3,
                "gain": result.gain,
            }
        table["points"][case] = points
    return table


def figures(table, levels):
    values = {"vcont_12db_v": table["vcont"], "gain_12db_db": table["gain"]}
    for case, points in table["points"].items():
        tag = "" if case == "inj" else "_noinj"
        for level in levels:
            values[f"iip3{tag}_{level:g}mv_mv"] = points[level]["iip3"] * 1e3
            values[f"im3{tag}_{level:g}mv_uv"] = points[level]["im3"] * 1e6
        for low, high in zip(levels, levels[1:]):
            values[f"slope{tag}_{low:g}_{high:g}"] = slope(points, low, high)
    for level in levels:
        inj, noinj = table["points"]["inj"][level], table["points"]["noinj"][level]
        values[f"cancel_{level:g}mv_db"] = 20 * math.log10(inj["iip3"] / noinj["iip3"])
    return values


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--levels", type=float, nargs="+", default=LEVELS_MV, help="tone levels in mV per tone")
    parser.add_argument("--upper-mhz", type=float, help="upper tone in MHz, the lower staying at 100 MHz")
    args = parser.parse_args(argv)
    levels = sorted(args.levels)

    # A closer tone pair moves the difference tone, which the injection path
    # must pass as well as the 10 MHz one.
    tones, periods = iip3.TONES, iip3.PERIODS
    if args.upper_mhz is not None:
        if not tones[0] / 1e6 < args.upper_mhz < 2 * tones[0] / 1e6:
            raise BenchError(f"an upper tone of {args.upper_mhz:g} MHz is outside 100 to 200 MHz")
        tones = (tones[0], args.upper_mhz * 1e6)
        try:
            periods = whole_periods(tones)
        except ValueError as error:
            raise BenchError(str(error)) from None
    table = sweep(levels, tones, periods)
    values = figures(table, levels)
    values["op_fallbacks"] = iip3.fallbacks()
    _, _, folder, _ = environment()
    record = {"levels_mv": levels, "settle_s": iip3.SETTLE, "tones_hz": list(tones), "periods": periods, **table}
    (folder / "linearity.json").write_text(json.dumps(record, indent=1))
    for name, value in values.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except BenchError as error:
        print(f"linearity: {error}", file=sys.stderr)
        sys.exit(1)
