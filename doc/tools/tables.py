# ---------------------------------------------------------------------------
# tables.py : result tables for the README and the headroom record
# ---------------------------------------------------------------------------
"""Prints the README's results table from a run's spec/table.md, or the
headroom table from the output of `make headroom`."""

import argparse
import re
import sys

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
    "IIP3 at 12 dB gain over that of the netlist without Cinj, every corner": "Injection never lowers IIP3",
}
STATUS = {
    "met on the schematic": "met",
    "missed on the schematic": "missed, pending",
    "missed on the schematic (stretch)": "missed (stretch, gates nothing)",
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


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("kind", choices=("results", "headroom"))
    parser.add_argument("source")
    args = parser.parse_args(argv)
    print(results(args.source) if args.kind == "results" else headroom(args.source))
    return 0


if __name__ == "__main__":
    sys.exit(main())
