# ---------------------------------------------------------------------------
# echela/model.py : model table from the transistors, and its check
# ---------------------------------------------------------------------------
"""Builds the Verilog-A model's table at one corner from transistor runs,
then simulates the model and compares its IIP3 at 12 dB with the transistors.

Run by sign-off as a command bench, like echela.iip3.
"""

import argparse
import cmath
import math
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import iip3
from .iip3 import BenchError, environment, printed, run, search_point
from .raw import read_raw
from .spectrum import im3_parts, two_tone

ROOT = Path(__file__).resolve().parent.parent
OSDI = ROOT / "build" / "model" / "vga.osdi"
POINTS = 12
WORKERS = 4

# ---- table placement --------------------------------------------------------
# Near 12 dB the gain moves by about 90 to 110 dB/V, so the points there are
# placed by gain, 0.9 dB apart, with 12 dB in the middle of an interval.
FINE_DB = (14.25, 13.35, 12.45, 11.55, 10.65, 9.75, 8.85)
COARSE_DB = (5.0, 0.0)
KNEE_BELOW_TOP_DB = 0.5
CLEARANCE_DB = 0.3
COARSE_SWEEP_V = 0.1
FINE_SWEEP_V = 0.025
REFINE_DB = 0.5
MIDWAY = (13.35, 12.45)

# The table points open their two-tone window at 1.0 us, which moved the
# IIP3 by at most 0.04 dB against the row's 1.6 us at ss and ff.
TABLE_STEP = iip3.STEP
TABLE_SETTLE = 1.0e-6
MODEL_SETTLE = 100e-9
RANGE_STEP_V = 0.05


@dataclass
class Point:
    vcont: float
    gain: float          # 10 MHz gain, V/V, signed
    tau: float
    common: float
    lower: complex       # IM3 coefficients of the model's cubic relative to its gain, 1/V^2
    upper: complex
    iip3: float          # the transistors' two-tone IIP3 here, V


# ---- small-signal helpers ---------------------------------------------------
def single_pole(frequency, tau):
    return 1.0 / math.sqrt(1.0 + (2 * math.pi * frequency * tau) ** 2)


def corner_frequency(frequency, gain_db, reference_db):
    """First frequency, above the 10 MHz reference, where the gain is 3 dB below it."""
    frequency, gain_db = np.asarray(frequency, float), np.asarray(gain_db, float)
    if frequency.ndim != 1 or frequency.shape != gain_db.shape or frequency.size < 2:
        raise BenchError("the ac sweep is empty or malformed")
    level = reference_db - 3.0
    above = np.nonzero((frequency > 10e6) & (gain_db < level))[0]
    if not above.size:
        raise BenchError(f"the gain never falls 3 dB below {reference_db:.2f} dB up to {frequency[-1]:.3g} Hz")
    k = above[0]
    if k == 0:
        raise BenchError("the ac sweep starts below the -3 dB level")
    span = np.log10(frequency[k - 1 : k + 1])
    return float(10 ** np.interp(level, gain_db[k - 1 : k + 1][::-1], span[::-1]))


def coefficients(intermod, tau):
    """IM3 parts as coefficients of the model's cubic, which lies ahead of its pole.

    The coefficient is scaled so that the model, whose own worse sideband is
    the lower one, gives the same ratio of tone to IM3 as the transistors.
    """
    amplitude = intermod.input_amplitude
    tones = 0.5 * (single_pole(iip3.TONES[0], tau) + single_pole(iip3.TONES[1], tau))
    lower = single_pole(2 * min(iip3.TONES) - max(iip3.TONES), tau)
    scale = tones / (0.75 * amplitude ** 2 * lower * intermod.output_amplitude)
    return intermod.lower * scale, intermod.upper * scale


# ---- placement --------------------------------------------------------------
def place(sweep, supply, points=POINTS):
    """vcont of each table point, from a monotonic sweep of 10 MHz gain in dB."""
    vcont = np.array([v for v, _ in sweep])
    gain = np.array([g for _, g in sweep])
    if np.any(np.diff(vcont) <= 0):
        raise BenchError("the sweep's vcont must rise")
    if np.any(np.diff(gain) > 0.05):
        raise BenchError("the gain rises with vcont somewhere; the table assumes it falls")
    top, bottom = gain[0], gain[-1]

    def at(target):
        return float(np.interp(target, gain[::-1], vcont[::-1]))

    if not bottom + CLEARANCE_DB < iip3.TARGET_DB < top - CLEARANCE_DB:
        raise BenchError(f"the gain span {bottom:.2f} to {top:.2f} dB does not straddle {iip3.TARGET_DB:g} dB")
    targets = [t for t in FINE_DB if bottom + CLEARANCE_DB < t < top - CLEARANCE_DB]
    knee = top - KNEE_BELOW_TOP_DB
    if knee > FINE_DB[0] + 2 * CLEARANCE_DB:
        targets.append(knee)
    targets += [t for t in COARSE_DB if bottom + CLEARANCE_DB < t < min(targets) - CLEARANCE_DB]

    chosen = {0.0: top, supply: bottom}
    for target in targets:
        chosen[at(target)] = target
    while len(chosen) < points:
        order = sorted(chosen.items())
        widest = max(range(len(order) - 1), key=lambda k: order[k][1] - order[k + 1][1])
        target = 0.5 * (order[widest][1] + order[widest + 1][1])
        if order[widest][1] - order[widest + 1][1] < 0.2:
            target = None
        vc = 0.5 * (order[widest][0] + order[widest + 1][0]) if target is None else at(target)
        chosen[vc] = target if target is not None else float(np.interp(vc, vcont, gain))
    if len(chosen) > points:
        raise BenchError(f"{len(chosen)} table points, more than the model's {points}")
    return sorted(chosen)


# ---- transistor decks -------------------------------------------------------
def sweep_deck(header, netlist, values):
    lines = [
        "Echela VGA 10 MHz gain against vcont",
        f'.include "{header}"',
        f'.include "{netlist}"',
        f'.include "{ROOT / "spice" / "vga.spice"}"',
        f'.include "{ROOT / "benches" / "fixture.spice"}"',
        *iip3.restated(),
        "vsp sp 0 dc {vicm} ac 0.5",
        "vsn sn 0 dc {vicm} ac 0.5 180",
        "vpwr pwr_src 0 {vdd}",
        "rpwr pwr_src pwr_en 1k",
        "vfst fst_src 0 0",
        "rfst fst_src fast 1k",
        ".save dout din",
        ".control",
    ]
    for value in values:
        lines += [
            f"alter vvc dc = {value:.6g}",
            "ac lin 1 10e6 10e6",
            "let gain = vdb(dout) - vdb(din)",
            f'echo "sweep {value:.6g} $&gain"',
        ]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def gain_sweep(header, netlist, folder, supply, pool):
    """10 MHz gain over vcont: a coarse grid, refined where it falls steeply."""
    def chunked(values, name):
        groups = [values[k::WORKERS] for k in range(WORKERS)]
        jobs = []
        for k, group in enumerate(groups):
            if not group:
                continue
            sub = folder / f"{name}{k}"
            sub.mkdir(exist_ok=True)
            jobs.append(pool.submit(run, sub, "sweep", sweep_deck(header, netlist, group)))
        found = {}
        for job in jobs:
            for value, gain in re.findall(r"(?m)^sweep (\S+) (\S+)", job.result()):
                found[float(value)] = float(gain)
        missing = [v for v in values if round(v, 6) not in {round(k, 6) for k in found}]
        if missing:
            raise BenchError(f"the sweep printed no gain at vcont {missing[:3]}")
        return found

    coarse = list(np.round(np.arange(0, supply + 1e-9, COARSE_SWEEP_V), 6))
    if coarse[-1] < supply - 1e-9:
        coarse.append(supply)
    found = chunked(coarse, "sweep_coarse_")
    order = sorted(found.items())
    # The knee bends within one coarse step, where a straight line between
    # two coarse points put a table point 0.2 dB off its target at ff.
    fine = []
    for (v0, g0), (v1, g1) in zip(order, order[1:]):
        if abs(g1 - g0) > REFINE_DB and g0 > min(COARSE_DB) - 1.0:
            fine += list(np.round(np.arange(v0 + FINE_SWEEP_V, v1 - 1e-9, FINE_SWEEP_V), 6))
    if fine:
        found.update(chunked(fine, "sweep_fine_"))
    return sorted(found.items())


def point_lines():
    """Operating point and small-signal sweep, ahead of the two-tone run."""
    return [
        "op",
        "let common = (v(outp) + v(outn)) / 2",
        'echo "point_common = $&common"',
        "ac dec 40 1e6 10e9",
        "let gain_db = vdb(dout) - vdb(din)",
        "let gain_phase = cph(dout) - cph(din)",
        "write small.raw gain_db gain_phase",
    ]


def table_point(header, netlist, folder, vcont):
    """Gain, pole, common mode and IM3 parts of the transistors at one vcont."""
    folder.mkdir(exist_ok=True)
    text = iip3.deck(header, netlist, f"{vcont:.9g}", False, "tone.raw", tone=iip3.TONE_PEAK,
                     before_tran=point_lines(), save=("dout", "din", "outp", "outn"), step=TABLE_STEP, settle=TABLE_SETTLE)
    return read_point(folder, vcont, run(folder, "point", text))


def read_point(folder, vcont, output):
    """A table point from the printed common mode and the two raw files of its run."""
    common = printed(output, "point_common")

    small = read_raw(folder / "small.raw")[-1]
    frequency = np.real(small["frequency"])
    gain_db = np.real(small["gain_db"])
    phase = np.real(small["gain_phase"])
    reference_db = float(np.interp(7.0, np.log10(frequency), gain_db))
    reference_phase = float(np.interp(7.0, np.log10(frequency), np.unwrap(phase)))
    f3db = corner_frequency(frequency, gain_db, reference_db)
    tau = 1.0 / (2 * math.pi * f3db)
    polarity = 1.0 if math.cos(reference_phase) > 0 else -1.0
    gain = polarity * 10 ** (reference_db / 20) / single_pole(10e6, tau)

    tone = read_raw(folder / "tone.raw")[-1]
    arguments = (tone["time"], tone["v(din)"], tone["v(dout)"], *iip3.TONES)
    intermod = im3_parts(*arguments, start=TABLE_SETTLE, periods=iip3.PERIODS)
    result = two_tone(*arguments, start=TABLE_SETTLE, periods=iip3.PERIODS)
    lower, upper = coefficients(intermod, tau)
    return Point(vcont, gain, tau, common, lower, upper, result.iip3)


# ---- model table ------------------------------------------------------------
def table_text(corner, points):
    """The table as a subcircuit around one instance of the compiled model."""
    columns = {
        "vc": [p.vcont for p in points],
        "lg": [math.log(abs(p.gain)) for p in points],
        "tau": [p.tau for p in points],
        "il": [p.lower.real for p in points],
        "ql": [p.lower.imag for p in points],
        "iu": [p.upper.real for p in points],
        "qu": [p.upper.imag for p in points],
        "cm": [p.common for p in points],
    }
    signs = {math.copysign(1.0, p.gain) for p in points}
    if len(signs) != 1:
        raise BenchError("the gain changes sign across the table")
    lines = [
        f"* vga_{corner}.spice : Echela VGA model table, corner {corner}"
        f" ({os.environ.get('SIGNOFF_VDD', '?')} V, {os.environ.get('SIGNOFF_TEMP', '?')} C)",
        "* Generated by python3 -m echela.model (make model) from transistor runs",
        "* of the amplifier with its core extracted. Do not edit; rerun make model.",
        "* Load the model with pre_osdi build/model/vga.osdi (make model compiles it).",
        ".model vga_va vga",
        f".subckt vga_model_{corner} inp inn outp outn vcont vdd vss",
        "nvga inp inn outp outn vcont vdd vss vga_va",
        f"+ polarity={signs.pop():g}",
    ]
    for name, values in columns.items():
        for start in range(0, len(values), 4):
            lines.append("+ " + " ".join(f"{name}{k}={values[k]:.9g}" for k in range(start, min(start + 4, len(values)))))
    lines.append(".ends")
    return "\n".join(lines) + "\n"


def model_deck(table, corner, title, control, supply, tone=iip3.TONE_PEAK):
    lines = [
        title,
        f'.include "{table}"',
        f".param vdd={supply:g} vicm={iip3.parameter('vicm')} tone={tone:g}",
        "vsup vdd 0 {vdd}",
        "vsp1 sp sp_tone 0 sin(0 {tone/2} 100e6)",
        "vsp2 sp_tone 0 sin({vicm} {tone/2} 110e6) ac 0.5",
        "vsn1 sn sn_tone 0 sin(0 {-tone/2} 100e6)",
        "vsn2 sn_tone 0 sin({vicm} {-tone/2} 110e6) ac 0.5 180",
        "rsp sp inp 50",
        "rsn sn inn 50",
        "vvc vc_src 0 0",
        "rvc vc_src vcont 1k",
        f"xdut inp inn outp outn vcont vdd 0 vga_model_{corner}",
        "clp outp 0 250f",
        "cln outn 0 250f",
        "eout dout 0 outp outn 1",
        "ein din 0 inp inn 1",
        ".save dout din",
        ".control",
        f"pre_osdi {OSDI}",
    ]
    return "\n".join(lines + control + [".endc", ".end"]) + "\n"


def model_tone_lines(raw_name):
    stop = iip3.stop_time(MODEL_SETTLE, iip3.TONES, iip3.PERIODS, iip3.STEP)
    return [f"tran {iip3.STEP:g} {stop:g} 0 {iip3.STEP:g}", f"write {raw_name} dout din"]


def model_measure(path):
    plot = read_raw(path)[-1]
    return two_tone(plot["time"], plot["v(din)"], plot["v(dout)"], *iip3.TONES, start=MODEL_SETTLE, periods=iip3.PERIODS)


def model_search(table, corner, folder, supply):
    """The model's own 12 dB vcont by bisection, then its two-tone IIP3 there."""
    control = iip3.bisection(supply, iip3.SEARCH_STEPS + 8)
    control += ["let middle = ($low + $high) / 2", 'set mid = "$&middle"', "alter vvc dc = $mid",
                "ac lin 1 10e6 10e6", "let gain = vdb(dout) - vdb(din)",
                'echo "model_vcont = $mid"', 'echo "model_gain = $&gain"']
    control += model_tone_lines("model_12db.raw")
    text = model_deck(table, corner, "Echela VGA model at 12 dB", control, supply)
    output = run(folder, "model_12db", text)
    vcont, gain = printed(output, "model_vcont"), printed(output, "model_gain")
    if abs(gain - iip3.TARGET_DB) > 0.05:
        raise BenchError(f"the model's search ended at {gain:.3f} dB")
    return vcont, model_measure(folder / "model_12db.raw")


def model_fixed(table, corner, folder, name, values, supply):
    """The model's two-tone IIP3 at each vcont, in one ngspice run."""
    control = []
    for k, value in enumerate(values):
        control += [f"alter vvc dc = {value:.9g}"] + model_tone_lines(f"{name}_{k}.raw")
    text = model_deck(table, corner, "Echela VGA model two-tone points", control, supply)
    run(folder, name, text)
    return [model_measure(folder / f"{name}_{k}.raw") for k in range(len(values))]


def db(ratio):
    return 20 * math.log10(ratio)


# ---- bench ------------------------------------------------------------------
def main(argv=None):
    argparse.ArgumentParser(description=__doc__).parse_args(argv)
    header, netlist, folder, supply = environment()
    corner = os.environ.get("SIGNOFF_CORNER", "tt")
    if not OSDI.is_file():
        raise BenchError(f"{OSDI} is missing; make model compiles it")

    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        sweep = gain_sweep(header, netlist, folder, supply, pool)
        chosen = place(sweep, supply)

        # the transistors at 12 dB, exactly as the iip3 row runs them
        reference_folder = folder / "transistor_12db"
        reference_folder.mkdir(exist_ok=True)
        reference = pool.submit(search_point, header, netlist, reference_folder, supply, iip3.TONE_PEAK)

        jobs = [pool.submit(table_point, header, netlist, folder / f"point_{k:02d}", vc) for k, vc in enumerate(chosen)]
        points = [job.result() for job in jobs]

        order = [p.vcont for p in points]
        steps = [abs(db(abs(a.gain) / abs(b.gain))) for a, b in zip(points, points[1:])]
        near = [s for a, b, s in zip(points, points[1:], steps)
                if db(abs(a.gain)) < FINE_DB[0] + 0.5 and db(abs(b.gain)) > FINE_DB[-1] - 0.5]
        upper_mid, lower_mid = (min(points, key=lambda p: abs(db(abs(p.gain)) - target)) for target in MIDWAY)
        midway_vcont = 0.5 * (upper_mid.vcont + lower_mid.vcont)
        midway = pool.submit(table_point, header, netlist, folder / "midway", midway_vcont)
        if not near or max(near) > 1.0:
            raise BenchError(f"the points near 12 dB are up to {max(near, default=float('nan')):.2f} dB apart, over 1 dB")

        reference_vcont, reference_gain, reference_result = reference.result()
        midway_point = midway.result()

    table = folder / f"vga_{corner}.spice"
    table.write_text(table_text(corner, points))

    model_vcont, model_result = model_search(table, corner, folder, supply)
    mid_model = model_fixed(table, corner, folder, "model_midway", [midway_vcont], supply)[0]
    span = list(np.round(np.arange(0, supply + 1e-9, RANGE_STEP_V), 6)) + order
    span = sorted(set(min(v, supply) for v in span))
    ranged = model_fixed(table, corner, folder, "model_range", span, supply)

    figures = {
        "iip3_err_db": abs(db(model_result.iip3 / reference_result.iip3)),
        "iip3_mv": model_result.iip3 * 1e3,
        "iip3_range_mv": min(r.iip3 for r in ranged) * 1e3,
        "transistor_iip3_mv": reference_result.iip3 * 1e3,
        "transistor_vcont_v": reference_vcont,
        "model_vcont_v": model_vcont,
        "midway_err_db": abs(db(mid_model.iip3 / midway_point.iip3)),
        "midway_gain_db": db(abs(midway_point.gain)),
        "table_points": len(points),
        "table_fine_step_db": max(near),
        "range_vcont_v": span[int(np.argmin([r.iip3 for r in ranged]))],
        "op_fallbacks": iip3.fallbacks(),
    }
    for point in points:
        print(f"table vcont={point.vcont:.4f} gain_db={db(abs(point.gain)):.3f} f3db_mhz={1e-6 / (2 * math.pi * point.tau):.1f} "
              f"common={point.common:.4f} lower={point.lower.real:.4g}{point.lower.imag:+.4g}j "
              f"upper={point.upper.real:.4g}{point.upper.imag:+.4g}j iip3_mv={point.iip3 * 1e3:.1f}")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except BenchError as error:
        print(f"model: {error}", file=sys.stderr)
        sys.exit(1)
