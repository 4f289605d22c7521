# ---------------------------------------------------------------------------
# tables.py : result tables for the README, headroom record and datasheet
# ---------------------------------------------------------------------------
"""Prints the README's results table from a run's spec/table.md, the
headroom table from the output of `make headroom`, or the datasheet's
electrical characteristics from a run's spec/values.csv."""

import argparse
import csv
import re
import sys
import tomllib
from pathlib import Path

SHORT = {
    "Gain at Vcont = 0 less gain at Vcont = vdd, from a transient of the whole amplifier, typical corner": "Gain span, tt",
    "Gain at Vcont = 0 less gain at Vcont = vdd, from a transient of the whole amplifier, every corner": "Gain span",
    "Maximum gain over Vcont, untrimmed, extracted core": "Maximum gain",
    "Minimum gain over Vcont, untrimmed, extracted core": "Minimum gain",
    "-3 dB bandwidth at maximum gain, 250 fF per output, extracted core": "Bandwidth at maximum gain",
    "IIP3 per tone, differential peak, tones 100 and 110 MHz, Vcont searched for 12 dB gain, extracted core": "IIP3 at 12 dB gain",
    "IIP3 at 12 dB gain over 10 fixed-seed mismatch samples at the typical corner, extracted core": "IIP3, 10 mismatch samples",
    "IIP3 at 12 dB gain over that of the same netlist with the injection capacitor removed": "Cancellation",
    "Supply power at maximum gain, enabled, transistors": "Power",
    "Supply current in power-down, transistors": "Power-down current",
    "Enable to gain within 0.5 dB and output common mode within 20 mV of final, transistors with the sequencer acting": "Wake-up",
    "Cancellation improvement of 10 dB at every corner": "Cancellation, every corner (stretch)",
    "ready rises after gain and common mode have settled": "ready after settling",
    "en to ready, en asserted just after a clock edge": "en to ready",
    "Model IIP3 at 12 dB gain against the extracted transistors, magnitude of the difference": "Model IIP3 error",
    "Phase margin of the common-mode feedback loop, loop broken at the OTA output": "CMFB phase margin",
    "10 MHz gain at Vcont = 0 after the supply rises from 0 over 10 us with pwr_en held high, every node starting at 0 V, transistors": "Gain after a dead start",
    "Sequencer RTL against its reference model: mismatches in the self-checking bench (Icarus)": "Sequencer bench mismatches",
    "Sequencer outputs that are unknown after reset, in the Icarus reset test": "Sequencer unknowns after reset",
    "Sequencer through the kit's stock OpenROAD flow: routing and DRC violations": "Sequencer routing violations",
    "Sequencer worst setup or hold slack at the slow and fast corners with a 5% derate": "Sequencer worst slack",
    "Least model IIP3 over the whole gain range, slow corner": "Model IIP3 over the gain range (stretch)",
    "Maximum gain over vcont with the input common mode at 1.2 and 1.4 V": "Maximum gain, input CM 1.2 and 1.4 V",
    "Minimum gain over vcont with the input common mode at 1.2 and 1.4 V": "Minimum gain, input CM 1.2 and 1.4 V",
    "IIP3 at 12 dB gain over that of the netlist without Cinj, the worse of 40 and 10 mV per tone, every corner": "Injection never lowers IIP3, 40 and 10 mV",
    "IIP3 at 12 dB gain over that of the netlist without Cinj, 40 mV per tone, slow and fast corners": "Cancellation at ss and ff",
    "Maximum gain over vcont inside a 2 dB window about the typical corner's, every corner": "Maximum gain window",
    "The model's own IIP3 at 12 dB gain, on its table from this corner": "Model IIP3 at 12 dB",
}
STATUS = {
    "met": "met",
    "met on the schematic": "met",
    "missed on the schematic": "missed, pending",
    "missed on the schematic (stretch)": "missed (stretch, gates nothing)",
    "met on the schematic (stretch)": "met (stretch)",
    "not measured": "not built, pending",
    "not measured (stretch)": "not built (stretch)",
}

DEVICES = [
    ("follower", "MFP follower (vga_att)"), ("sink", "MSP sink (vga_att)"),
    ("midsink", "MSM shunt sink (vga_att)"),
    ("pair", "M1 pair (vga_core)"), ("cascode", "M4 cascode (vga_core)"), ("tail", "M3a tail (vga_core)"),
    ("source", "MP1 load source (vga_load)"), ("otatail", "MNTAIL OTA tail (vga_cmfb)"),
    ("otainput", "MNINS OTA input (vga_cmfb)"), ("outcm", "output common mode (V)"),
]
CORNERS = ("tt", "ss", "ff")


def results(path):
    lines = ["| Figure | Limit | Worst | Unit | Where | Range over runs | Status |", "|---|---|---|---|---|---|---|"]
    for row in open(path):
        cells = [cell.strip() for cell in row.strip().strip("|").split("|")]
        if len(cells) != 8 or cells[0] in ("Row", "---"):
            continue
        name, limit, worst, unit, where, least, greatest, status = cells
        if name not in SHORT or status not in STATUS:
            raise SystemExit(f"{path}: no short form for the row '{name}' or its status '{status}'")
        span = least if least == greatest else f"{least} to {greatest}"
        status = STATUS[status]
        lines.append(f"| {SHORT[name]} | {limit} | {worst or '-'} | {unit} | {where or '-'} | {span or '-'} | {status} |")
    if len(lines) == 2:
        raise SystemExit(f"{path}: no row of the table was recognised")
    return "\n".join(lines)


def headroom(path):
    values = {}
    for line in open(path):
        match = re.match(r"headroom (\w+): (.*)", line)
        if match:
            for name, number in re.findall(r"(\w+)=([-\d.e+]+)", match[2]):
                values.setdefault(name, {})[match[1]] = float(number)
    lines = [".. list-table::", "   :header-rows: 1", "", "   * - Device",
             "     - tt (1.8 V, 27 C)", "     - ss (1.62 V, -40 C)", "     - ff (1.98 V, 85 C)"]
    for key, label in DEVICES:
        lines.append(f"   * - {label}")
        for corner in CORNERS:
            swept = [values.get(f"{key}_v_cm1p{tenth}", {}).get(corner) for tenth in (2, 3, 4)]
            if all(value is not None for value in swept):
                lines.append("     - " + " / ".join(f"{value:.3f}" for value in swept))
            elif corner in values.get(f"{key}_v", {}):
                lines.append(f"     - {values[f'{key}_v'][corner]:.3f}")
            else:
                raise SystemExit(f"{path}: no {key} figure at {corner}")
    return "\n".join(lines)


# datasheet rows: sign-off row, parameter, condition
CHARACTERISTICS = [
    ("gain_max", "Maximum gain", "10 MHz, highest over vcont"),
    ("gain_min", "Minimum gain", "10 MHz, lowest over vcont"),
    ("function", "Gain span, transient", "20 mV tone at 10 MHz, vcont 0 against vdd"),
    ("gain_max_vicm", "Maximum gain, input CM 1.2 and 1.4 V", "as maximum gain"),
    ("gain_min_vicm", "Minimum gain, input CM 1.2 and 1.4 V", "as minimum gain"),
    ("bandwidth", "-3 dB bandwidth", "vcont 0, 250 fF per output"),
    ("iip3", "IIP3 per tone", "12 dB gain, 40 mV tones at 100 and 110 MHz"),
    ("iip3_mismatch", "IIP3 per tone, mismatch", "as IIP3, 10 fixed-seed samples"),
    ("cancellation", "IIP3 with Cinj over IIP3 without", "as IIP3"),
    ("cancellation_corners", "IIP3 with Cinj over IIP3 without", "as IIP3"),
    ("cancel_never_hurts", "IIP3 with Cinj over IIP3 without, worse level", "40 and 10 mV tones"),
    ("power", "Supply power", "enabled, vcont 0"),
    ("powerdown", "Power-down supply current", "pwr_en low, reference included"),
    ("wakeup", "Wake-up time", "en to gain within 0.5 dB and CM within 20 mV"),
    ("wake_ready_time", "en to ready", "en just after a clock edge"),
    ("wake_ready_settled", "ready after settling", "ready less wake-up time"),
    ("cmfb_pm", "CMFB phase margin", "loop broken between cm_out and cm_in"),
    ("startup", "Gain after a dead start", "10 us supply ramp from 0 V, vcont 0"),
    ("model_iip3", "Model IIP3 error", "model against transistors at 12 dB, magnitude"),
    ("model_iip3_own", "Model IIP3 per tone", "model at its own 12 dB point"),
]
# limits shown where a row is the project's own
LIMIT_TEXT = {"cancellation_corners": "at least 6 (own row)", "cancel_never_hurts": "at least 0 (own row)"}


def limits(config):
    """Every row's limit text, from a configuration and the files that it includes."""
    root = Path(config).resolve().parents[1]
    rows, pending = {}, [Path(config)]
    while pending:
        path = pending.pop()
        data = tomllib.loads(path.read_text())
        included = data.get("include", [])
        pending += [root / name for name in ([included] if isinstance(included, str) else included)]
        for row in data.get("spec", []):
            words = [f"at least {row['min']:g}" if "min" in row else "", f"at most {row['max']:g}" if "max" in row else ""]
            rows[row["name"]] = (" and ".join(word for word in words if word), row.get("unit", ""))
    return rows


def number(value):
    return f"{value:.4g}" if abs(value) < 1e4 else f"{value:.0f}"


def datasheet(source, config="signoff/vga.toml"):
    bounds = limits(config)
    runs = {}
    for record in csv.DictReader(open(source)):
        runs.setdefault(record["row"], []).append((record["where"], float(record["value"])))
    lines = [".. list-table::", "   :header-rows: 1", "", "   * - Parameter", "     - Condition", "     - Min",
             "     - Typ", "     - Max", "     - Unit", "     - Specification"]
    for row, parameter, condition in CHARACTERISTICS:
        if row not in runs:
            raise SystemExit(f"{source}: no figure for the row {row}")
        if row not in bounds:
            raise SystemExit(f"{config}: no row named {row}")
        limit, unit = bounds[row]
        values = [value for _, value in runs[row]]
        typical = [value for where, value in runs[row] if where == "tt"]
        low, high = number(min(values)), number(max(values))
        if len(values) == 1 and not typical:
            low, high = ("", high) if limit.startswith("at most") else (low, "")
        elif len(values) == 1:
            low = high = ""
        seen = {where.split()[0] for where, _ in runs[row]}
        where = ", ".join(corner for corner in CORNERS if corner in seen)
        lines += [f"   * - {parameter}", f"     - {condition} ({where})", f"     - {low}",
                  f"     - {number(typical[0]) if typical else ''}", f"     - {high}", f"     - {unit}",
                  f"     - {LIMIT_TEXT.get(row, limit)}"]
    return "\n".join(lines)


NOISE = [
    ("vcont_12db_v", "vcont at the 12 dB point (V)", "{:.3f}"),
    ("gain_db_max", "Gain at 10 MHz, vcont 0 (dB)", "{:.2f}"),
    ("noise_nv_max", "Input noise at 100 MHz, vcont 0 (nV/sqrt(Hz))", "{:.2f}"),
    ("noise_uv_max", "Input noise 10 to 500 MHz, vcont 0 (uV rms)", "{:.1f}"),
    ("nf_db_max", "Noise figure at 100 MHz, vcont 0 (dB)", "{:.1f}"),
    ("noise_nv_g12", "Input noise at 100 MHz, 12 dB (nV/sqrt(Hz))", "{:.2f}"),
    ("noise_uv_g12", "Input noise 10 to 500 MHz, 12 dB (uV rms)", "{:.1f}"),
    ("nf_db_g12", "Noise figure at 100 MHz, 12 dB (dB)", "{:.1f}"),
    ("rpoly_noise_ratio", "Poly resistor noise over 4kTR", "{:.3f}"),
]
OFFSET = [
    ("offset_ready_mv", "Differential output offset at ready (mV)", "{:.0f}"),
    ("final_amp_mv", "Settled output tone, differential peak (mV)", "{:.0f}"),
    ("fast_ns", "en to fast falling (ns)", "{:.1f}"),
    ("wake_ns", "en to settled (ns)", "{:.1f}"),
    ("ready_ns", "en to ready (ns)", "{:.1f}"),
]
MODEL = [
    ("transistor_vcont_v", "vcont at 12 dB, transistors (V)", "{:.4f}"),
    ("model_vcont_v", "vcont at 12 dB, model (V)", "{:.4f}"),
    ("transistor_iip3_mv", "IIP3 at 12 dB, transistors (mV)", "{:.0f}"),
    ("iip3_mv", "IIP3 at 12 dB, model (mV)", "{:.0f}"),
    ("iip3_err_db", "Model against transistors at 12 dB, magnitude (dB)", "{:.2f}"),
    ("midway_gain_db", "Gain at the midway check (dB)", "{:.2f}"),
    ("midway_err_db", "Model against transistors there, magnitude (dB)", "{:.2f}"),
    ("table_fine_step_db", "Widest step between points near 12 dB (dB)", "{:.2f}"),
    ("iip3_range_mv", "Least model IIP3, vcont 0 to vdd (mV)", "{:.0f}"),
    ("range_vcont_v", "vcont of the least model IIP3 (V)", "{:.2f}"),
]
HEADINGS = {"tt": "tt (1.8 V, 27 C)", "ss": "ss (1.62 V, -40 C)", "ff": "ff (1.98 V, 85 C)"}


def printed(path):
    """The last value printed under each name in a run's log."""
    if not path.exists():
        raise SystemExit(f"{path} is missing: run the bench that writes it")
    return {name: float(value) for name, value in re.findall(r"(?m)^(\w+) = ([-+\d.eE]+)\s*$", path.read_text())}


def by_corner(folder, pattern, rows):
    figures = {corner: printed(Path(folder) / pattern.format(corner=corner)) for corner in CORNERS}
    lines = [".. list-table::", "   :header-rows: 1", "", "   * - Figure"]
    lines += [f"     - {HEADINGS[corner]}" for corner in CORNERS]
    for name, label, form in rows:
        lines.append(f"   * - {label}")
        for corner in CORNERS:
            if name not in figures[corner]:
                raise SystemExit(f"{folder}: no {name} at {corner}")
            lines.append(f"     - {form.format(figures[corner][name])}")
    return "\n".join(lines)


def replace_between(path, text, name):
    """Put text between the comment lines `.. begin NAME` and `.. end NAME` of a document."""
    document = Path(path).read_text()
    pattern = re.compile(rf"(?ms)^(\.\. begin {name}\n).*?^(\.\. end {name}\n)")
    if not pattern.search(document):
        raise SystemExit(f"{path}: no '.. begin {name}' and '.. end {name}' lines")
    Path(path).write_text(pattern.sub(lambda match: f"{match[1]}\n{text}\n\n{match[2]}", document))


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("kind", choices=("results", "headroom", "datasheet", "noise", "offset", "model"))
    parser.add_argument("source", help="a run's table.md or values.csv, the headroom log, the make plots folder, or a run's spec/model folder")
    parser.add_argument("--into", help="write the table into this document between its begin and end lines")
    args = parser.parse_args(argv)
    tables = {
        "results": lambda: results(args.source),
        "headroom": lambda: headroom(args.source),
        "datasheet": lambda: datasheet(args.source),
        "noise": lambda: by_corner(args.source, "noise_{corner}.log", NOISE),
        "offset": lambda: by_corner(args.source, "wake_{corner}.post", OFFSET),
        "model": lambda: by_corner(args.source, "{corner}/command.log", MODEL),
    }
    table = tables[args.kind]()
    if args.into:
        replace_between(args.into, table, {"datasheet": "characteristics"}.get(args.kind, args.kind))
    else:
        print(table)
    return 0


if __name__ == "__main__":
    sys.exit(main())
