# ---------------------------------------------------------------------------
# echela/budget.py : IM3 budget of the chain at the 12 dB point
# ---------------------------------------------------------------------------
"""Splits the chain's IM3 at 12 dB into attenuator, core and injection parts."""

import argparse
import json
import math
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from . import iip3
from .iip3 import BenchError, environment, search_point, without_injection
from .raw import RawError, read_raw
from .spectrum import im3_parts, tone_phasor, uniform_window, window_points

LEVELS_MV = (40, 10)
SEARCH_MV = 40
HELD_MV = 40
AREA_SCALE = 0.5
WORKERS = 2
CORNERS = ("tt", "ss", "ff")

PREFIX = "xdut.xamp."
PROBES = ("a_p", "a_n", "g_p", "g_n", "sq", "vtail")
CHAIN_SAVE = ("dout", "din") + tuple(PREFIX + name for name in PROBES)
CORE_SAVE = ("dout", "din", PREFIX + "g_p", PREFIX + "g_n")

# The ideal gate drive must reproduce the chain's tones, or the core's IM3
# is taken at another level.
DRIVE_TOLERANCE = 0.01


# ---- measurement ----------------------------------------------------------
def phasors(time, signal, frequencies, start=iip3.SETTLE, periods=iip3.PERIODS):
    """Complex peak amplitudes (cosine phase, time origin at 0) over whole periods of the tone spacing."""
    low, high = sorted(iip3.TONES)
    grid, sampled = uniform_window(time, signal, start, periods / (high - low), window_points(low, high, periods))
    return [complex(tone_phasor(grid, sampled, frequency)) for frequency in frequencies]


def pair(value):
    return [float(np.real(value)), float(np.imag(value))]


def number(values):
    return complex(values[0], values[1])


def parts(time, vin, vout):
    """IM3 of vout as in-phase and quadrature parts, on the iip3 bench's window."""
    result = im3_parts(time, vin, vout, *iip3.TONES, start=iip3.SETTLE, periods=iip3.PERIODS)
    return {"input": result.input_amplitude, "output": result.output_amplitude,
            "lower": pair(result.lower), "upper": pair(result.upper)}


def vector(plot, node):
    try:
        return plot[f"v({node})"]
    except RawError as error:
        raise BenchError(f"{error}; the bench probes {node}") from None


def read_plot(path):
    try:
        return read_raw(path)[-1]
    except (RawError, OSError) as error:
        raise BenchError(f"{path.name}: {error}") from None


def chain_record(path):
    """Output, attenuator and gate IM3 of one run of the whole chain."""
    plot = read_plot(path)
    time = plot["time"]
    din, dout = vector(plot, "din"), vector(plot, "dout")
    node = {name: vector(plot, PREFIX + name) for name in PROBES}
    attenuator = node["a_p"] - node["a_n"]
    gate = node["g_p"] - node["g_n"]
    spacing = abs(iip3.TONES[1] - iip3.TONES[0])
    sq, = phasors(time, node["sq"], [spacing])
    vtail, = phasors(time, node["vtail"], [spacing])
    if abs(sq) == 0:
        raise BenchError(f"{path.name}: no difference tone on sq")
    return {
        "output": parts(time, din, dout),
        "attenuator": parts(time, din, attenuator),
        "gate": parts(time, din, gate),
        "gate_tones": [pair(value) for value in phasors(time, gate, iip3.TONES)],
        # The tones are zero at t = 0, so the first point is the operating point.
        "gate_dc": [float(node["g_p"][0]), float(node["g_n"][0])],
        "coupling": pair(vtail / sq),
    }


def driven_gate(plot, path, tones):
    """The gate difference and its tones under the ideal drive, checked against the tones asked for."""
    gate = vector(plot, PREFIX + "g_p") - vector(plot, PREFIX + "g_n")
    driven = phasors(plot["time"], gate, iip3.TONES)
    for asked, got in zip(tones, driven):
        if abs(got - asked) > DRIVE_TOLERANCE * abs(asked):
            raise BenchError(f"{path.name}: the gate drive is {got:.4g} V, not {asked:.4g} V")
    return gate, driven


def core_record(path, tones):
    """Output IM3 of the core under the ideal drive."""
    plot = read_plot(path)
    gate, driven = driven_gate(plot, path, tones)
    record = parts(plot["time"], gate, vector(plot, "dout"))
    record["gate_tones"] = [pair(value) for value in driven]
    return record


# ---- netlist variants -----------------------------------------------------
def subcircuit(text, name):
    match = re.search(rf"(?ims)^\.subckt\s+{name}\b.*?^\.ends\b", text)
    if not match:
        raise BenchError(f"the netlist has no subcircuit {name}")
    return match


def scaled_injection(text, area):
    """Every Cinj unit of vga_inj with W and L scaled for `area` times its area."""
    match = subcircuit(text, "vga_inj")
    factor = math.sqrt(area)
    lines, units, inside, found = match[0].split("\n"), [], False, set()

    def scale(hit):
        found.add(hit[1].upper())
        return f"{hit[1]}={float(hit[2]) * factor:.6g}"

    for index, line in enumerate(lines):
        if not line.startswith("+"):
            if inside and found != {"W", "L"}:
                raise BenchError(f"{units[-1]} in vga_inj has no W and L to scale")
            inside = bool(re.match(r"(?i)x?cinj\w*\s", line))
            found = set()
            if inside:
                units.append(line.split()[0])
        if inside:
            lines[index] = re.sub(r"(?i)(?<![\w.])([WL])\s*=\s*([0-9.]+(?:e[-+]?\d+)?)\b", scale, line)
    if inside and found != {"W", "L"}:
        raise BenchError(f"{units[-1]} in vga_inj has no W and L to scale")
    if not units:
        raise BenchError("vga_inj holds no instance named Cinj")
    return text[: match.start()] + "\n".join(lines) + text[match.end():]


def driven_core(text, tones, levels):
    """vga_cc replaced by ideal sources that drive g_p and g_n with `tones` about `levels`."""
    match = subcircuit(text, "vga_cc")
    first = match[0].split("\n")[0]
    ports = [word.lower() for word in first.split()[2:]]
    for needed in ("g_p", "g_n", "vss"):
        if needed not in ports:
            raise BenchError(f"vga_cc has no port {needed}, so the core cannot be driven alone")

    lines = [first, "* ideal drive at the chain's gate tones and operating point"]
    for side, sign, level in (("p", 1, levels[0]), ("n", -1, levels[1])):
        node = f"g_{side}"
        for index, (frequency, tone) in enumerate(zip(iip3.TONES, tones)):
            last = index == len(tones) - 1
            following = "vss" if last else f"drive_{side}{index + 1}"
            offset = level if last else 0
            amplitude = sign * abs(tone) / 2
            phase = math.degrees(np.angle(tone)) + 90
            lines.append(f"vdrive_{side}{index} {node} {following} "
                         f"sin({offset:.9g} {amplitude:.9g} {frequency:g} 0 0 {phase:.6f})")
            node = following
    lines.append(".ends")
    return text[: match.start()] + "\n".join(lines) + text[match.end():]


def held_control(text):
    """The bench's vcont node held at AC ground, for the shunt-gate diagnostic."""
    return text + "\n* vcont held at AC ground\ncvcont_hold vcont 0 1u\n"


# ---- runs -----------------------------------------------------------------
def tone_run(header, netlist, folder, vcont, level, save):
    """One two-tone run at a given vcont, saving `save`; the path of its raw file."""
    folder.mkdir(exist_ok=True)
    text = iip3.deck(header, netlist, f"{vcont:.9g}", False, "tone.raw", tone=level * 1e-3, save=save)
    iip3.run(folder, "tone", text)
    return folder / "tone.raw"


def driven_netlist(cells, folder, gates):
    """The core alone in `cells`, driven at the gate tones of the chain record `gates`: its path and the tones."""
    folder.mkdir(exist_ok=True)
    tones = [number(value) for value in gates["gate_tones"]]
    netlist = folder / "cells_core.spice"
    netlist.write_text(driven_core(cells, tones, gates["gate_dc"]))
    return netlist, tones


def chain_point(header, netlist, folder, vcont, level):
    return chain_record(tone_run(header, netlist, folder, vcont, level, CHAIN_SAVE))


def core_point(header, cells, folder, vcont, level, chain):
    """The core alone, driven as the chain's gates were in `chain` (a future)."""
    netlist, tones = driven_netlist(cells, folder, chain.result())
    return core_record(tone_run(header, netlist, folder, vcont, level, CORE_SAVE), tones)


def measure(levels, workers=WORKERS):
    header, netlist, folder, supply = environment()
    text = netlist.read_text()
    variants = {
        "with": text,
        "without": without_injection(text),
        "scaled": scaled_injection(text, AREA_SCALE),
    }
    variants["held"] = held_control(variants["without"])
    paths = {}
    for case, body in variants.items():
        paths[case] = folder / f"cells_{case}.spice"
        paths[case].write_text(body)

    search_folder = folder / "search"
    search_folder.mkdir(exist_ok=True)
    vcont, gain, found = search_point(header, netlist, search_folder, supply, SEARCH_MV * 1e-3)

    # Each core run waits on its chain run, which was queued ahead of it.
    jobs = {}
    with ThreadPoolExecutor(max_workers=workers) as pool:
        for level in levels:
            jobs["with", level] = pool.submit(chain_point, header, paths["with"], folder / f"with_{level:g}mv", vcont, level)
        for level in levels:
            jobs["without", level] = pool.submit(chain_point, header, paths["without"], folder / f"without_{level:g}mv", vcont, level)
            jobs["core", level] = pool.submit(core_point, header, variants["without"], folder / f"core_{level:g}mv",
                                              vcont, level, jobs["with", level])
        for level in levels:
            jobs["scaled", level] = pool.submit(chain_point, header, paths["scaled"], folder / f"scaled_{level:g}mv", vcont, level)
        jobs["held", HELD_MV] = pool.submit(chain_point, header, paths["held"], folder / f"held_{HELD_MV:g}mv", vcont, HELD_MV)
    results = {key: job.result() for key, job in jobs.items()}

    record = {"vcont": vcont, "gain": gain, "search_iip3_mv": found.iip3 * 1e3, "area_scale": AREA_SCALE,
              "tones_hz": list(iip3.TONES), "settle_s": iip3.SETTLE, "levels": {}}
    for (case, level), value in results.items():
        record["levels"].setdefault(f"{level:g}", {})[case] = value
    return record


# ---- figures --------------------------------------------------------------
def derived(point):
    """Complex IM3 parts (V) of each contribution at one level, per sideband."""
    result = {}
    for side in ("lower", "upper"):
        with_, without = point["with"], point["without"]
        native = number(without["output"][side])
        injected = number(with_["output"][side]) - native
        values = {
            "chain": number(with_["output"][side]),
            "native": native,
            "attenuator": number(with_["attenuator"][side]),
            "attenuator_out": number(with_["attenuator"][side]) * with_["output"]["output"] / with_["attenuator"]["output"],
            "injected": injected,
        }
        if "core" in point:
            values["core"] = number(point["core"][side])
        if "scaled" in point:
            values["injected_scaled"] = number(point["scaled"]["output"][side]) - native
        if "held" in point:
            held = point["held"]
            values["held"] = number(held["output"][side])
            values["held_attenuator_out"] = number(held["attenuator"][side]) * held["output"]["output"] / held["attenuator"]["output"]
        result[side] = values

    coupling = number(point["with"]["coupling"]) - number(point["without"]["coupling"])
    result["coupling"] = abs(coupling)
    if "scaled" in point:
        scaled = number(point["scaled"]["coupling"]) - number(point["without"]["coupling"])
        result["coupling_ratio"] = abs(scaled) / abs(coupling)
    return result


def figures(record):
    values = {"vcont_12db_v": record["vcont"], "gain_12db_db": record["gain"], "iip3_search_mv": record["search_iip3_mv"]}
    for level, point in record["levels"].items():
        found = derived(point)
        for side in ("lower", "upper"):
            for name, value in found[side].items():
                values[f"{name}_{level}mv_{side}_re_uv"] = value.real * 1e6
                values[f"{name}_{level}mv_{side}_im_uv"] = value.imag * 1e6
            if "injected_scaled" in found[side]:
                values[f"scaled_ratio_{level}mv_{side}"] = abs(found[side]["injected_scaled"]) / abs(found[side]["injected"])
        values[f"coupling_{level}mv"] = found["coupling"]
        if "coupling_ratio" in found:
            values[f"coupling_ratio_{level}mv"] = found["coupling_ratio"]
    return values


# ---- tables for the linearity document ------------------------------------
PARTS = (
    ("chain", "whole chain as is"),
    ("native", "whole chain without Cinj"),
    ("attenuator", "attenuator at a_p - a_n"),
    ("attenuator_out", "attenuator referred to the output"),
    ("core", "core alone, ideal gate drive"),
    ("injected", "injection J, with less without Cinj"),
    ("injected_scaled", "injection J, Cinj at half area"),
    ("held", "without Cinj, vcont held at AC ground"),
    ("held_attenuator_out", "attenuator referred to the output, vcont held"),
)


def list_table(intro, header, rows):
    lines = [intro, "", ".. list-table::", "   :header-rows: 1", ""]
    for row in [header] + rows:
        lines.append(f"   * - {row[0]}")
        lines += [f"     - {cell}" for cell in row[1:]]
    return "\n".join(lines) + "\n"


def load(folder, bench="budget"):
    """The records of `bench` at every corner, from folder/<corner>.json."""
    records = {}
    for corner in CORNERS:
        path = Path(folder) / f"{corner}.json"
        if not path.is_file():
            raise BenchError(f"{path} is missing: run the {bench} bench at {corner}")
        records[corner] = json.loads(path.read_text())
    return records


def in_phase(values, name):
    """Mean in-phase part of the two sidebands."""
    return (values["lower"][name].real + values["upper"][name].real) / 2


def tables(records):
    found = {corner: {level: derived(point) for level, point in record["levels"].items()}
             for corner, record in records.items()}
    levels = sorted(next(iter(found.values())), key=float, reverse=True)
    text = []

    for level in levels:
        rows = []
        for corner, points in found.items():
            values = points[level]
            for name, label in PARTS:
                if name not in values["lower"]:
                    continue
                rows.append([f"{corner}, {label}"] + [f"{values[side][name].real * 1e6:.2f}" if part == "re"
                                                      else f"{values[side][name].imag * 1e6:.2f}"
                                                      for side in ("lower", "upper") for part in ("re", "im")])
        text.append(list_table(f"IM3 parts in uV at {level} mV per tone.",
                               ["Corner, part", "Lower, in phase", "Lower, quadrature", "Upper, in phase", "Upper, quadrature"],
                               rows))

    rows = []
    for corner, points in found.items():
        values = points[levels[0]]
        rows.append([corner, f"{records[corner]['vcont']:.4f}", f"{values['coupling']:.4f}", f"{values['coupling_ratio']:.3f}",
                     f"{abs(values['lower']['injected_scaled']) / abs(values['lower']['injected']):.3f}",
                     f"{abs(values['upper']['injected_scaled']) / abs(values['upper']['injected']):.3f}"])
    text.append(list_table(f"Coupling at {levels[0]} mV per tone.",
                           ["Corner", "vcont (V)", "Coupling", "Coupling ratio, half area", "J ratio, lower", "J ratio, upper"], rows))

    rows = []
    for level in levels:
        base = found["tt"][level]
        for corner, points in found.items():
            values = points[level]
            native, injected = in_phase(values, "native"), in_phase(values, "injected")
            rows.append([f"{corner}, {level} mV", f"{native * 1e6:.2f}", f"{native / in_phase(base, 'native'):.2f}",
                         f"{injected * 1e6:.2f}", f"{injected / in_phase(base, 'injected'):.2f}", f"{-injected / native:.2f}"])
    text.append(list_table("Tracking of the in-phase parts, mean of the two sidebands.",
                           ["Corner, level", "Native (uV)", "Native / tt", "Injected (uV)", "Injected / tt", "Injected / -native"], rows))
    return "\n".join(text)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--levels", type=float, nargs="+", default=LEVELS_MV, help="tone levels in mV per tone")
    parser.add_argument("--tables", metavar="FOLDER", help="print the document's tables from tt.json, ss.json and ff.json")
    args = parser.parse_args(argv)
    if args.tables:
        print(tables(load(args.tables)))
        return 0
    if SEARCH_MV not in args.levels or HELD_MV not in args.levels:
        raise BenchError(f"the levels must include {SEARCH_MV:g} mV")
    record = measure(args.levels)
    _, _, folder, _ = environment()
    (folder / "budget.json").write_text(json.dumps(record, indent=1))
    values = figures(record)
    values["op_fallbacks"] = iip3.fallbacks()
    for name, value in values.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except BenchError as error:
        print(f"budget: {error}", file=sys.stderr)
        sys.exit(1)
