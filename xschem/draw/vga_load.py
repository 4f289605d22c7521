# ---------------------------------------------------------------------------
# vga_load.py : output load resistors and sources, device table
# ---------------------------------------------------------------------------
import sys

from sheet import p, r, write

PORTS = [("iopin", "outp"), ("iopin", "outn"), ("ipin", "vpg"), ("iopin", "vdd"), ("iopin", "vss")]

GROUPS = [
    ("Load resistors", [
        r("RLp", "vdd", "outp", 1.41, 3.6, "1.07 kohm, 0.6 V at 0.56 mA, low for gate swing"),
        r("RLn", "vdd", "outn", 1.41, 3.6, "1.07 kohm, 0.6 V at 0.56 mA, low for gate swing"),
    ]),
    ("Current sources", [
        p("MP1", "outp", "vpg", "vdd", 0.5, 80, 16, "0.42 mA, long for low Vdsat and high ro"),
        p("MP2", "outn", "vpg", "vdd", 0.5, 80, 16, "0.42 mA, long for low Vdsat and high ro"),
    ]),
]

write(sys.argv[1], "vga_load.sch   output load resistors and sources", PORTS, GROUPS)
