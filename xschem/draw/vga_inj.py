# ---------------------------------------------------------------------------
# vga_inj.py : IM2 injection into the tail, device table
# ---------------------------------------------------------------------------
import sys

from sheet import cw, mim, n, r, write

PORTS = [("iopin", "sq"), ("opin", "vtail"), ("ipin", "vtail_dc"), ("ipin", "fast"), ("ipin", "fast_b"),
         ("iopin", "vdd"), ("iopin", "vss")]

GROUPS = [
    ("Squaring load", [
        r("R1", "sq", "vss", 1.41, 6, "1.5 kohm, pushes the sq pole well above 220 MHz"),
    ]),
    ("Coupling to the tail gate", [
        mim("Cinj", "vtail", "sq", 60, 60, "7 pF, bottom plate on sq, 0.9 division onto M3"),
        r("Rbt", "vtail_dc", "vtail", 0.35, 50, "50 kohm, corner near 0.4 MHz and 0.4 us to settle"),
    ]),
    ("Fast bypass", [
        n("Msw", "vtail_dc", "fast", "vtail", 0.15, 100, 10, "nMOS for a node near 0.8 V, 2 kohm at ss"),
        n("Mswd", "vtail", "fast_b", "vtail", 0.15, 50, 5, "half of Msw, cancels its charge on vtail"),
    ]),
    ("Wire loads", [cw("Cw1", "sq", "30f"), cw("Cw2", "vtail", "20f")]),
]

write(sys.argv[1], "vga_inj.sch   IM2 injection into the tail", PORTS, GROUPS)
