# ---------------------------------------------------------------------------
# vga_core.py : gain core with squaring pair, device table
# ---------------------------------------------------------------------------
import sys

from sheet import cw, n, write

PORTS = [("ipin", "g_p"), ("ipin", "g_n"), ("opin", "outp"), ("opin", "outn"), ("ipin", "vcas"),
         ("ipin", "vtail"), ("opin", "sq"), ("iopin", "vdd"), ("iopin", "vss")]

GROUPS = [
    ("Cascodes", [
        n("M4", "outn", "vcas", "cas_p", 0.15, 50, 10, "same density as M1, so the vcas replica tracks"),
        n("M5", "outp", "vcas", "cas_n", 0.15, 50, 10, "same density as M2, so the vcas replica tracks"),
    ]),
    ("Input pair", [
        n("M1", "cas_p", "g_p", "tail", 0.15, 50, 10, "20 uA/um at 1 mA sets gm"),
        n("M2", "cas_n", "g_n", "tail", 0.15, 50, 10, "20 uA/um at 1 mA sets gm"),
    ]),
    ("Tail, split about the centre", [
        n("M3a", "tail", "vtail", "vss", 0.15, 200, 20, "5 uA/um, short and wide for injection gm per gate C"),
        n("M3b", "tail", "vtail", "vss", 0.15, 200, 20, "5 uA/um, short and wide for injection gm per gate C"),
    ]),
    ("Squaring pair", [
        n("M12", "vdd", "g_p", "sq", 0.15, 96, 24, "wide and near weak inversion for IM2 gain"),
        n("M13", "vdd", "g_n", "sq", 0.15, 96, 24, "wide and near weak inversion for IM2 gain"),
    ]),
    ("Wire loads", [cw("Cw1", "tail", "30f"), cw("Cw2", "outp", "30f"), cw("Cw3", "outn", "30f")]),
]

write(sys.argv[1], "vga_core.sch   gain core with squaring pair", PORTS, GROUPS)
