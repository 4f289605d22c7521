# ---------------------------------------------------------------------------
# vga_inj.py : IM2 injection into the tail, device table
# ---------------------------------------------------------------------------
import sys

from sheet import cw, mim, n, r, write

PORTS = [("iopin", "sq"), ("opin", "vtail"), ("ipin", "vtail_dc"), ("ipin", "fast"), ("ipin", "fast_b"),
         ("iopin", "vdd"), ("iopin", "vss")]

GROUPS = [
    ("Squaring load", [
        r("R1", "sq", "vss", 1.41, 12, "3 kohm, sets the IM2 gain with M12 and M13"),
    ]),
    ("Coupling to the tail gate", [
        mim("Cinj", "vtail", "sq", 31, 31, "2 pF, bottom plate on sq, 0.77 division onto M3"),
        r("Rbt", "vtail_dc", "vtail", 0.35, 200, "corner near 0.3 MHz with Cinj and M3"),
    ]),
    ("Fast bypass", [
        n("Msw", "vtail_dc", "fast", "vtail", 0.15, 10, 2, "nMOS for a node near 0.8 V, wide for ss"),
    ]),
    ("Wire loads", [cw("Cw1", "sq", "30f"), cw("Cw2", "vtail", "20f")]),
]

write(sys.argv[1], "vga_inj.sch   IM2 injection into the tail", PORTS, GROUPS)
