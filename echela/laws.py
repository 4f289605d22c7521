# ---------------------------------------------------------------------------
# echela/laws.py : first-order laws of the IM3 cancellation at 12 dB
# ---------------------------------------------------------------------------
"""Measures the pair's cubic, the squaring pair's IM2 and the tail's response at the 12 dB point."""

import argparse
import json
import math
import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np

from . import iip3
from .budget import (WORKERS, driven_gate, driven_netlist, list_table, load, number, pair, parts, phasors, read_plot,
                     subcircuit, tone_run, vector)
from .iip3 import BenchError, environment, printed, search_point, without_injection
from .raw import RawError

LEVELS_MV = (40, 10)
SEARCH_MV = 40
# Tail current steps of +-2.5 % and vtail steps of +-2 mV for the derivatives.
TRIM = 0.025
STEP_V = 2e-3
BOLTZMANN_OVER_Q = 8.617333e-5

PREFIX = "xdut.xamp."
DEVICES = {
    "m1": ("xcore", "xm1", "nfet_01v8"),
    "m2": ("xcore", "xm2", "nfet_01v8"),
    "m3a": ("xcore", "xm3a", "nfet_01v8"),
    "m3b": ("xcore", "xm3b", "nfet_01v8"),
    "m12": ("xcore", "xm12", "nfet_01v8"),
    "m13": ("xcore", "xm13", "nfet_01v8"),
    "mp1": ("xload", "xmp1", "pfet_01v8"),
    "mp2": ("xload", "xmp2", "pfet_01v8"),
}
PARAMETERS = ("id", "gm", "gmbs", "gds", "vth", "vdsat")
NODES = {
    "outp": "outp", "outn": "outn", "g_p": PREFIX + "g_p", "g_n": PREFIX + "g_n", "sq": PREFIX + "sq",
    "vtail": PREFIX + "vtail", "tail": PREFIX + "xcore.tail", "cas_p": PREFIX + "xcore.cas_p",
    "cas_n": PREFIX + "xcore.cas_n",
}
TAIL_CURRENT = "@m.xdut.xamp.xcore.xm3a.msky130_fd_pr__nfet_01v8[id]"
READS = ("v.xdut.xamp.xcore.vread_cas_p", "v.xdut.xamp.xcore.vread_cas_n")
CHAIN_SAVE = ("dout", "din", TAIL_CURRENT) + tuple(PREFIX + name for name in ("g_p", "g_n", "sq", "vtail"))
HELD_SAVE = ("dout", "din", PREFIX + "g_p", PREFIX + "g_n") + tuple(f"{name}#branch" for name in READS)
CORE_SAVE = ("dout", "din") + tuple(PREFIX + name for name in ("g_p", "g_n", "sq"))


def device(name, parameter):
    block, instance, kind = DEVICES[name]
    return f"@m.{PREFIX}{block}.{instance}.msky130_fd_pr__{kind}[{parameter}]"


# ---- device laws ----------------------------------------------------------
def thermal_voltage(celsius):
    return BOLTZMANN_OVER_Q * (celsius + 273.15)


def ekv_charge(gm_over_id, slope, thermal):
    """q = sqrt(IC) of the EKV law I = Is ln^2(1 + e^(u/2)), from gm/Id = (1 - e^-q) / (q n UT)."""
    ratio = gm_over_id * slope * thermal
    if not 0 < ratio < 1:
        raise BenchError(f"gm/Id of {gm_over_id:.4g} 1/V is not between 0 and 1/(n UT)")
    low, high = 1e-9, 1e4
    for _ in range(200):
        middle = math.sqrt(low * high)
        if (1 - math.exp(-middle)) / middle > ratio:
            low = middle
        else:
            high = middle
    return math.sqrt(low * high)


def ekv_shape(charge):
    """F1 / F, F2 / F1 and F3 / F1 of F(u) = ln^2(1 + e^(u/2)), Fk its k-th derivative, at q = sqrt(F)."""
    sigma = 1 - math.exp(-charge)
    first = charge * sigma
    second = sigma ** 2 / 2 + charge * sigma * (1 - sigma) / 2
    third = 0.75 * sigma ** 2 * (1 - sigma) + charge * sigma * (1 - sigma) * (1 - 2 * sigma) / 4
    return first / charge ** 2, second / first, third / first


def inversion_coefficient(gm_over_id, slope, thermal):
    return ekv_charge(gm_over_id, slope, thermal) ** 2


def ekv_gm_exponent(coefficient):
    """d ln gm / d ln I at inversion coefficient IC."""
    first, second, _ = ekv_shape(math.sqrt(coefficient))
    return second / first


def ekv_pair_cubic(coefficient, slope, thermal):
    """a3 / a1 (1/V2) of a pair at IC with its tail current held."""
    _, second, third = ekv_shape(math.sqrt(coefficient))
    return (third / 24 - second ** 2 / 8) / (slope * thermal) ** 2


def ekv_square(coefficient, slope, thermal):
    """Source shift over vd^2 (1/V) of a common-source pair at IC with its current held."""
    _, second, _ = ekv_shape(math.sqrt(coefficient))
    return second / (8 * slope ** 2 * thermal)


def log_slope(low, high, x_low, x_high):
    """d ln y / d x, or d ln y / d ln x when x holds logarithms, from two points."""
    if min(low, high) <= 0:
        raise BenchError("a value for the log slope that is not positive")
    if x_high == x_low:
        raise BenchError("two points at one abscissa")
    return (math.log(high) - math.log(low)) / (x_high - x_low)


def relative_cubic(im3_in_phase, tone_out, tone_in):
    """a3 / a1 (1/V2) of y = a1 x + a3 x^3 from its two-tone IM3, in phase with the cube."""
    if tone_out <= 0 or tone_in <= 0:
        raise BenchError("a tone that is not positive")
    return 4 / 3 * im3_in_phase / (tone_out * tone_in ** 2)


def square_law_cubic(gm_over_id):
    """a3 / a1 of a square-law pair, -1 / (8 Vov^2) with Vov = 2 Id / gm."""
    return -gm_over_id ** 2 / 32


def follower_share(conductance, resistance):
    """Share of the held-current IM2 left at sq with R1 as the only load."""
    product = conductance * resistance
    return product / (1 + product)


# ---- netlist variants -----------------------------------------------------
def instances(block, pattern):
    """(start, end) line spans of the instances in `block` whose first field matches `pattern`."""
    lines, spans = block.split("\n"), []
    for index, line in enumerate(lines):
        if re.match(pattern, line.split()[0] if line.split() else ""):
            end = index + 1
            while end < len(lines) and lines[end].startswith("+"):
                end += 1
            spans.append((index, end))
    return lines, spans


def linear_load(text, sources):
    """vga_load's pMOS sources as ideal DC currents, each with its gds to a node held at its drain's level.

    `sources` maps an instance name (lower case) to (current, gds, drain level).
    """
    match = subcircuit(text, "vga_load")
    lines, spans = instances(match[0], r"(?i)x?mp\w*$")
    names = [lines[start].split()[0].lower() for start, _ in spans]
    if sorted(names) != sorted(sources):
        raise BenchError(f"vga_load holds pMOS sources {names}, the operating point gives {sorted(sources)}")
    for start, end in reversed(spans):
        fields = lines[start].split()
        name, drain, source = fields[0].lower(), fields[1], fields[3]
        current, gds, level = sources[name]
        if current <= 0 or gds <= 0:
            raise BenchError(f"{name} has current {current:.4g} A and gds {gds:.4g} S")
        lines[start:end] = [
            f"i{name} {source} {drain} dc {current:.9g}",
            f"r{name} {drain} hold_{name} {1 / gds:.9g}",
            f"v{name} hold_{name} vss dc {level:.9g}",
        ]
    return text[: match.start()] + "\n".join(lines) + text[match.end():]


def held_pair(text, levels):
    """M1 and M2 drain into sources held at the cascodes' source levels, which are held too.

    `levels` maps cas_p and cas_n to their DC levels. The pair's currents are
    the branch currents of vread_cas_p and vread_cas_n.
    """
    match = subcircuit(text, "vga_core")
    lines, spans = instances(match[0], r"(?i)xm[12]$")
    drains = sorted(lines[start].split()[1].lower() for start, _ in spans)
    if drains != sorted(levels):
        raise BenchError(f"the pair drains into {drains}, not {sorted(levels)}")
    for start, _ in spans:
        fields = lines[start].split()
        fields[1] = f"read_{fields[1].lower()}"
        lines[start] = " ".join(fields)
    ends = len(lines) - 1
    for node, level in sorted(levels.items()):
        lines[ends:ends] = [f"vread_{node} read_{node} vss dc {level:.9g}", f"vhold_{node} {node} vss dc {level:.9g}"]
    return text[: match.start()] + "\n".join(lines) + text[match.end():]


def trimmed_tail(text):
    """A current source of value {tail_trim}, a parameter of the deck, from the tail node to vss beside M3."""
    match = subcircuit(text, "vga_core")
    lines = match[0].split("\n")
    if not any(re.match(r"(?i)xm3\w*\s+tail\s", line) for line in lines):
        raise BenchError("vga_core has no tail device on node tail")
    lines[-1:-1] = ["itrim tail vss dc {tail_trim}"]
    return text[: match.start()] + "\n".join(lines) + text[match.end():]


def stepped_vtail(text):
    """vtail lifted {vtail_step}, a parameter of the deck, above Rbt's end, which carries no DC current."""
    match = subcircuit(text, "vga_inj")
    lines, spans = instances(match[0], r"(?i)xrbt$")
    if len(spans) != 1:
        raise BenchError("vga_inj has no single Rbt")
    start, _ = spans[0]
    fields = lines[start].split()
    if "vtail" not in [field.lower() for field in fields[1:3]]:
        raise BenchError("Rbt does not end on vtail")
    fields[1:3] = [("vtail_step" if field.lower() == "vtail" else field) for field in fields[1:3]]
    lines[start] = " ".join(fields)
    lines[-1:-1] = ["vstep vtail vtail_step dc {vtail_step}"]
    return text[: match.start()] + "\n".join(lines) + text[match.end():]


# ---- operating points -----------------------------------------------------
def op_deck(header, netlist, vcont, parameters=()):
    lines = [
        "Echela VGA operating point at 12 dB",
        f'.include "{header}"',
        f'.include "{netlist}"',
        f'.include "{iip3.ROOT / "spice" / "vga.spice"}"',
        f'.include "{iip3.ROOT / "benches" / "fixture.spice"}"',
        "vsp sp 0 dc {vicm}",
        "vsn sn 0 dc {vicm}",
        "vpwr pwr_src 0 {vdd}",
        "rpwr pwr_src pwr_en 1k",
        "vfst fst_src 0 0",
        "rfst fst_src fast 1k",
        ".options reltol=1e-5 vntol=1e-7",
    ]
    lines += [f".param {name}={value:.9g}" for name, value in parameters]
    lines += [".control", f"alter vvc dc = {vcont:.9g}", "op"]
    for name in DEVICES:
        for parameter in PARAMETERS:
            lines += [f"let {name}_{parameter} = {device(name, parameter)}", f'echo "{name}_{parameter} = $&{name}_{parameter}"']
    for name, node in NODES.items():
        lines += [f"let v_{name} = v({node})", f'echo "v_{name} = $&v_{name}"']
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def operating_point(header, netlist, folder, vcont, parameters=()):
    folder.mkdir(exist_ok=True)
    output = iip3.run(folder, "op", op_deck(header, netlist, vcont, parameters))
    names = [f"{name}_{parameter}" for name in DEVICES for parameter in PARAMETERS] + [f"v_{name}" for name in NODES]
    return {name: printed(output, name) for name in names}


def tail_current(point):
    return point["m3a_id"] + point["m3b_id"]


# ---- two-tone records -----------------------------------------------------
def branch(plot, name, path):
    """A saved current, which ngspice writes as i(name)."""
    try:
        return plot[f"i({name})"]
    except RawError as error:
        raise BenchError(f"{path.name}: {error}") from None


def chain_record(path):
    """Output IM3, gate tones, the difference tone at sq and vtail, and M3a's current there."""
    plot = read_plot(path)
    time = plot["time"]
    gate = vector(plot, PREFIX + "g_p") - vector(plot, PREFIX + "g_n")
    spacing = abs(iip3.TONES[1] - iip3.TONES[0])
    sq, = phasors(time, vector(plot, PREFIX + "sq"), [spacing])
    vtail, = phasors(time, vector(plot, PREFIX + "vtail"), [spacing])
    current = branch(plot, TAIL_CURRENT, path)
    tail, = phasors(time, current, [spacing])
    common, = phasors(time, (vector(plot, PREFIX + "g_p") + vector(plot, PREFIX + "g_n")) / 2, [spacing])
    if abs(sq) == 0:
        raise BenchError(f"{path.name}: no difference tone on sq")
    return {
        "gate_common": pair(common),
        "output": parts(time, vector(plot, "din"), vector(plot, "dout")),
        "gate_tones": [pair(value) for value in phasors(time, gate, iip3.TONES)],
        "gate_dc": [float(vector(plot, PREFIX + "g_p")[0]), float(vector(plot, PREFIX + "g_n")[0])],
        "sq": pair(sq),
        "vtail": pair(vtail),
        "tail_current": pair(tail),
        "tail_dc": float(np.mean(current)),
    }


def driven_record(path, tones, held):
    """IM3 of the core under the ideal drive, of dout or of the pair's held currents."""
    plot = read_plot(path)
    time = plot["time"]
    gate, driven = driven_gate(plot, path, tones)
    if held:
        signal = branch(plot, READS[0], path) - branch(plot, READS[1], path)
    else:
        signal = vector(plot, "dout")
    record = parts(time, gate, signal)
    record["gate_tones"] = [pair(value) for value in driven]
    if not held:
        record["sq"] = pair(phasors(time, vector(plot, PREFIX + "sq"), [abs(iip3.TONES[1] - iip3.TONES[0])])[0])
    return record


# ---- runs -----------------------------------------------------------------
def chain_point(header, netlist, folder, vcont, level):
    return chain_record(tone_run(header, netlist, folder, vcont, level, CHAIN_SAVE))


def core_point(header, cells, folder, vcont, level, chain, held):
    """The core alone in `cells` (a future of its text), driven as the chain's gates were in `chain`."""
    netlist, tones = driven_netlist(cells.result(), folder, chain.result())
    save = HELD_SAVE if held else CORE_SAVE
    return driven_record(tone_run(header, netlist, folder, vcont, level, save), tones, held)


def variant_text(base, point, kind):
    """The core's variant netlist from the operating point (a future)."""
    values = point.result()
    if kind == "linear":
        return linear_load(base, {f"x{name}": (abs(values[f"{name}_id"]), values[f"{name}_gds"], values[f"v_{drain}"])
                                  for name, drain in (("mp1", "outp"), ("mp2", "outn"))})
    if kind == "held":
        return held_pair(base, {"cas_p": values["v_cas_p"], "cas_n": values["v_cas_n"]})
    return base


def trimmed_point(header, netlist, folder, vcont, base, fraction):
    return operating_point(header, netlist, folder, vcont, [("tail_trim", fraction * tail_current(base.result()))])


def measure(levels, workers=WORKERS):
    header, netlist, folder, supply = environment()
    text = netlist.read_text()
    plain = without_injection(text)
    paths = {"with": netlist, "without": folder / "cells_without.spice",
             "trim": folder / "cells_trim.spice", "step": folder / "cells_step.spice"}
    paths["without"].write_text(plain)
    paths["trim"].write_text(trimmed_tail(text))
    paths["step"].write_text(stepped_vtail(text))

    search_folder = folder / "search"
    search_folder.mkdir(exist_ok=True)
    vcont, gain, found = search_point(header, netlist, search_folder, supply, SEARCH_MV * 1e-3)

    # Every job that waits on another was queued after it.
    jobs = {}
    with ThreadPoolExecutor(max_workers=workers) as pool:
        jobs["op"] = pool.submit(operating_point, header, netlist, folder / "op", vcont)
        for sign, name in ((-1, "down"), (1, "up")):
            jobs[f"trim_{name}"] = pool.submit(trimmed_point, header, paths["trim"], folder / f"trim_{name}", vcont,
                                               jobs["op"], sign * TRIM)
            jobs[f"step_{name}"] = pool.submit(operating_point, header, paths["step"], folder / f"step_{name}", vcont,
                                               [("vtail_step", sign * STEP_V)])
        for level in levels:
            jobs["with", level] = pool.submit(chain_point, header, paths["with"], folder / f"with_{level:g}mv", vcont, level)
        texts = {kind: pool.submit(variant_text, plain, jobs["op"], kind) for kind in ("core", "linear", "held")}
        for level in levels:
            jobs["without", level] = pool.submit(chain_point, header, paths["without"], folder / f"without_{level:g}mv",
                                                 vcont, level)
            for kind in ("core", "linear", "held"):
                jobs[kind, level] = pool.submit(core_point, header, texts[kind], folder / f"{kind}_{level:g}mv", vcont,
                                                level, jobs["with", level], kind == "held")
    results = {key: job.result() for key, job in jobs.items()}

    record = {"vcont": vcont, "gain": gain, "search_iip3_mv": found.iip3 * 1e3, "tones_hz": list(iip3.TONES),
              "temperature_c": float(os.environ.get("SIGNOFF_TEMP", "nan")), "trim": TRIM, "step_v": STEP_V,
              "points": {}, "levels": {}}
    for key, value in results.items():
        if isinstance(key, tuple):
            record["levels"].setdefault(f"{key[1]:g}", {})[key[0]] = value
        else:
            record["points"][key] = value
    if math.isnan(record["temperature_c"]):
        raise BenchError("SIGNOFF_TEMP is not set, so the thermal voltage is unknown")
    return record


# ---- figures --------------------------------------------------------------
def mean_in_phase(values):
    return (values["lower"][0] + values["upper"][0]) / 2


def core_split(point):
    """Complex IM3 parts (V at the output) per sideband: core, linear load, pair and the differences."""
    core, linear, held = point["core"], point["linear"], point["held"]
    transfer = core["output"] / held["output"]
    result = {}
    for side in ("lower", "upper"):
        values = {"core": number(core[side]), "linear": number(linear[side]), "pair": number(held[side]) * transfer}
        values["rest"] = values["core"] - values["pair"]
        values["sources"] = values["core"] - values["linear"]
        values["cascodes"] = values["linear"] - values["pair"]
        result[side] = values
    result["linear_gain"] = linear["output"] / core["output"]
    return result


def tone_product(record):
    first, second = (abs(number(value)) for value in record["gate_tones"])
    if first * second == 0:
        raise BenchError("a gate tone is missing")
    return first * second


def square_ratio(record):
    """Difference tone at sq over the product of the two gate tones (1/V)."""
    return abs(number(record["sq"])) / tone_product(record)


def device_laws(record):
    points = record["points"]
    base = points["op"]
    thermal = thermal_voltage(record["temperature_c"])
    result = {"thermal_v": thermal}

    # pair
    ratio = base["m1_gm"] / base["m1_id"]
    slope = 1 + base["m1_gmbs"] / base["m1_gm"]
    up, down = points["trim_up"], points["trim_down"]
    result["pair"] = {
        "current": base["m1_id"], "tail": tail_current(base), "gm_over_id": ratio, "slope": slope,
        "ic": inversion_coefficient(ratio, slope, thermal),
        "vov": base["v_g_p"] - base["v_tail"] - base["m1_vth"], "vdsat": base["m1_vdsat"],
        "gm_exponent": log_slope(down["m1_gm"], up["m1_gm"], math.log(down["m1_id"]), math.log(up["m1_id"])),
        "square_law": square_law_cubic(ratio),
        "cubic": {},
    }
    result["pair"]["ekv_exponent"] = ekv_gm_exponent(result["pair"]["ic"])
    result["pair"]["ekv_cubic"] = ekv_pair_cubic(result["pair"]["ic"], slope, thermal)
    for level, point in record["levels"].items():
        held = point["held"]
        tone = float(np.mean([abs(number(value)) for value in held["gate_tones"]]))
        result["pair"]["cubic"][level] = relative_cubic(mean_in_phase(held), held["output"], tone)

    # squaring pair
    ratio = base["m12_gm"] / base["m12_id"]
    slope = 1 + base["m12_gmbs"] / base["m12_gm"]
    conductance = sum(base[f"{name}_{part}"] for name in ("m12", "m13") for part in ("gm", "gmbs", "gds"))
    resistance = base["v_sq"] / (base["m12_id"] + base["m13_id"])
    share = follower_share(conductance, resistance)
    follower = (base["m12_gm"] + base["m13_gm"]) / (conductance + 1 / resistance)
    square = {"current": base["m12_id"], "gm_over_id": ratio, "slope": slope,
              "ic": inversion_coefficient(ratio, slope, thermal), "law": ratio / 8, "r1": resistance,
              "share": share, "follower": follower, "measured": {}, "common": {}, "sum": {}}
    square["ekv"] = ekv_square(square["ic"], slope, thermal)
    for level, point in record["levels"].items():
        for case in ("with", "without", "core"):
            square["measured"][f"{case}_{level}"] = square_ratio(point[case])
        # The chain's gates carry a common-mode difference tone, which sq follows.
        chain, core = point["without"], point["core"]
        common = number(chain["gate_common"]) / tone_product(chain)
        square["common"][level] = abs(common)
        alone = number(core["sq"]) / tone_product(core)
        square["sum"][level] = abs(alone + follower * common) / square_ratio(chain)
    result["square"] = square

    # tail
    ratio = base["m3a_gm"] / base["m3a_id"]
    slope = 1 + base["m3a_gmbs"] / base["m3a_gm"]
    up, down = points["step_up"], points["step_down"]
    tail = {"gm_over_id": ratio, "ic": inversion_coefficient(ratio, slope, thermal), "slope": slope,
            "step": log_slope(tail_current(down), tail_current(up), -record["step_v"], record["step_v"]),
            "tone": {}}
    for level, point in record["levels"].items():
        with_, without = point["with"], point["without"]
        current = (number(with_["tail_current"]) - number(without["tail_current"])) / with_["tail_dc"]
        tail["tone"][level] = current / (number(with_["vtail"]) - number(without["vtail"]))
    result["tail"] = tail
    return result


def injection(record, laws):
    """J, coupling, J per unit c, J from the three laws, and the c that the core's part would need."""
    result = {}
    for level, point in record["levels"].items():
        with_, without = point["with"], point["without"]
        coupling = (number(with_["vtail"]) / number(with_["sq"]) - number(without["vtail"]) / number(without["sq"]))
        measured = mean_in_phase(with_["output"]) - mean_in_phase(without["output"])
        core = mean_in_phase(point["core"])
        sq = abs(number(with_["sq"]))
        law = (with_["output"]["output"] * laws["pair"]["gm_exponent"] * laws["tail"]["gm_over_id"]
               * abs(coupling) * sq / 2)
        tail = abs(number(with_["tail_current"]) - number(without["tail_current"])) / with_["tail_dc"]
        per_unit = measured / abs(coupling)
        linear = mean_in_phase(point["linear"])
        result[level] = {
            "coupling": abs(coupling), "coupling_with": abs(number(with_["vtail"]) / number(with_["sq"])),
            "injected": measured, "per_unit": per_unit, "law": law, "core": core,
            "from_tail": with_["output"]["output"] * laws["pair"]["gm_exponent"] * tail / 2,
            "needed_linear": -linear / per_unit,
            "native": mean_in_phase(without["output"]),
            "needed": -core / per_unit, "needed_low": -core * 2 / 3 / per_unit, "needed_high": -core * 4 / 3 / per_unit,
        }
    return result


def figures(record):
    values = {"vcont_12db_v": record["vcont"], "gain_12db_db": record["gain"]}
    for level, point in record["levels"].items():
        split = core_split(point)
        for name in ("core", "linear", "pair", "rest", "sources", "cascodes"):
            values[f"{name}_{level}mv_uv"] = (split["lower"][name].real + split["upper"][name].real) / 2 * 1e6
        values[f"linear_gain_{level}mv"] = split["linear_gain"]
    laws = device_laws(record)
    for group in ("pair", "square", "tail"):
        for name, value in laws[group].items():
            if isinstance(value, dict):
                for key, item in value.items():
                    values[f"{group}_{name}_{key}"] = abs(item) if isinstance(item, complex) else item
            else:
                values[f"{group}_{name}"] = value
    for level, found in injection(record, laws).items():
        for name, value in found.items():
            values[f"injection_{level}mv_{name}"] = value
    return values


# ---- tables for the linearity document ------------------------------------
SPLIT = (
    ("core", "core alone"),
    ("linear", "core alone, pMOS sources linear"),
    ("pair", "pair alone, drains held"),
    ("rest", "rest (core less pair)"),
    ("sources", "pMOS sources (core less linear)"),
    ("cascodes", "cascodes and RL (linear less pair)"),
)


def tables(records):
    text = []
    levels = sorted(next(iter(records.values()))["levels"], key=float, reverse=True)
    splits = {corner: {level: core_split(record["levels"][level]) for level in levels} for corner, record in records.items()}
    laws = {corner: device_laws(record) for corner, record in records.items()}
    injections = {corner: injection(record, laws[corner]) for corner, record in records.items()}

    for level in levels:
        rows = []
        for corner, split in splits.items():
            for name, label in SPLIT:
                values = split[level]
                rows.append([f"{corner}, {label}"] + [f"{getattr(values[side][name], part) * 1e6:.2f}"
                                                      for side in ("lower", "upper") for part in ("real", "imag")])
        text.append(list_table(f"Core IM3 parts in uV at the output, {level} mV per tone.",
                               ["Corner, part", "Lower, in phase", "Lower, quadrature", "Upper, in phase", "Upper, quadrature"],
                               rows))

    rows = []
    for corner, found in laws.items():
        pair_ = found["pair"]
        rows.append([corner, f"{pair_['tail'] * 1e3:.3f}", f"{pair_['gm_over_id']:.2f}", f"{pair_['slope']:.3f}",
                     f"{pair_['ic']:.2f}", f"{pair_['vov'] * 1e3:.0f}", f"{2 / pair_['gm_over_id'] * 1e3:.0f}",
                     f"{pair_['gm_exponent']:.3f}", f"{pair_['ekv_exponent']:.3f}"])
    text.append(list_table("The pair's operating point and gm exponent.",
                           ["Corner", "Tail (mA)", "gm/Id (1/V)", "n", "IC", "Vgs - Vth (mV)", "2 Id / gm (mV)",
                            "d ln gm / d ln I", "EKV at IC"], rows))

    rows = []
    for corner, found in laws.items():
        pair_ = found["pair"]
        measured = pair_["cubic"][levels[0]]
        rows.append([corner] + [f"{pair_['cubic'][level]:.2f}" for level in levels]
                    + [f"{pair_['square_law']:.2f}", f"{measured / pair_['square_law']:.2f}",
                       f"{pair_['ekv_cubic']:.2f}", f"{measured / pair_['ekv_cubic']:.2f}"])
    text.append(list_table("The pair's relative cubic a3 / a1 in 1/V2, drains held.",
                           ["Corner"] + [f"Measured, {level} mV" for level in levels]
                           + ["-(gm/Id)^2 / 32", "Measured / square law", "EKV at IC", "Measured / EKV"], rows))

    rows = []
    for corner, found in laws.items():
        square = found["square"]
        measured = square["measured"][f"core_{levels[0]}"]
        row = [corner, f"{square['current'] * 1e6:.1f}", f"{square['gm_over_id']:.2f}", f"{square['ic']:.2f}",
               f"{square['share']:.3f}"]
        row += [f"{square['measured'][f'core_{level}']:.3f}" for level in levels]
        row += [f"{square['law']:.3f}", f"{measured / (square['law'] * square['share']):.2f}",
                f"{square['ekv']:.3f}", f"{measured / (square['ekv'] * square['share']):.2f}"]
        rows.append(row)
    text.append(list_table("The squaring pair's difference tone at sq over the gate tones' product, in 1/V, "
                           "core alone under a differential drive.",
                           ["Corner", "Id per device (uA)", "gm/Id (1/V)", "IC", "R1 share"]
                           + [f"Core alone, {level} mV" for level in levels]
                           + ["(gm/Id) / 8", "Measured / law with share", "EKV at IC", "Measured / EKV with share"],
                           rows))

    rows = []
    for corner, found in laws.items():
        square = found["square"]
        for level in levels:
            rows.append([f"{corner}, {level} mV", f"{square['measured'][f'without_{level}']:.3f}",
                         f"{square['measured'][f'with_{level}']:.3f}", f"{square['common'][level]:.3f}",
                         f"{square['follower']:.3f}", f"{square['sum'][level]:.3f}"])
    text.append(list_table("The difference tone at sq in the chain, over the gate tones' product, in 1/V.",
                           ["Corner, level", "Without Cinj", "With Cinj", "Gate common mode", "Follower gain",
                            "Core alone and common mode / chain"], rows))

    rows = []
    for corner, found in laws.items():
        tail = found["tail"]
        tone = tail["tone"][levels[0]]
        rows.append([corner, f"{tail['gm_over_id']:.2f}", f"{tail['ic']:.2f}", f"{tail['step']:.2f}",
                     f"{abs(tone):.2f}", f"{math.degrees(np.angle(tone)):.1f}"])
    text.append(list_table("The tail's response d(I_tail) / I_tail per volt at vtail.",
                           ["Corner", "(gm/Id)_3 (1/V)", "IC", "DC step (1/V)", f"10 MHz, {levels[0]} mV (1/V)",
                            "Phase (deg)"], rows))

    rows = []
    for level in levels:
        for corner, found in injections.items():
            values = found[level]
            rows.append([f"{corner}, {level} mV", f"{values['coupling']:.4f}", f"{values['coupling_with']:.4f}",
                         f"{values['injected'] * 1e6:.2f}", f"{values['law'] * 1e6:.2f}",
                         f"{values['from_tail'] * 1e6:.2f}", f"{values['per_unit'] * 1e6:.1f}"])
    text.append(list_table("Injection J and its value per unit of the coupling c, in-phase parts as the mean of the "
                           "two sidebands.",
                           ["Corner, level", "c", "vtail / sq with Cinj", "J (uV)", "J from the laws (uV)",
                            "J from the tail current (uV)", "J / c (uV)"], rows))

    rows = []
    for level in levels:
        for corner, found in injections.items():
            values = found[level]
            rows.append([f"{corner}, {level} mV", f"{values['core'] * 1e6:.2f}", f"{values['needed']:.3f}",
                         f"{values['needed_low']:.3f} to {values['needed_high']:.3f}",
                         f"{values['needed_linear']:.3f}"])
    text.append(list_table("The coupling that would cancel the core's part.",
                           ["Corner, level", "Core alone (uV)", "c for the core", "c, attenuator at a third",
                            "c for the core, pMOS sources linear"], rows))
    return "\n".join(text)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--tables", metavar="FOLDER", help="print the document's tables from tt.json, ss.json and ff.json")
    args = parser.parse_args(argv)
    if args.tables:
        print(tables(load(args.tables, "laws")))
        return 0
    record = measure(LEVELS_MV)
    _, _, folder, _ = environment()
    (folder / "laws.json").write_text(json.dumps(record, indent=1, default=pair_default))
    for name, value in figures(record).items():
        print(f"{name} = {value:.6g}")
    return 0


def pair_default(value):
    if isinstance(value, complex):
        return pair(value)
    raise TypeError(f"{type(value).__name__} is not JSON")


if __name__ == "__main__":
    try:
        sys.exit(main())
    except BenchError as error:
        print(f"laws: {error}", file=sys.stderr)
        sys.exit(1)
