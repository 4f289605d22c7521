# ---------------------------------------------------------------------------
# vga_core.py : gain core with squaring pair, device table
# ---------------------------------------------------------------------------
import sys

from sheet import cw, n, write

PORTS = [("ipin", "g_p"), ("ipin", "g_n"), ("opin", "outp"), ("opin", "outn"), ("ipin", "vcas"),
         ("ipin", "vtail"), ("opin", "sq"), ("iopin", "vdd"), ("iopin", "vss")]

GROUPS = [
    ("Cascodes", [
        n("M4", "outn", "vcas", "cas_p", 0.15, 50, 10, "20 uA/um, as the vcas replica MNCS4"),
        n("M5", "outp", "vcas", "cas_n", 0.15, 50, 10, "20 uA/um, as the vcas replica MNCS4"),
    ]),
    ("Input pair", [
        n("M1", "cas_p", "g_p", "tail", 0.15, 200, 40, "5 uA/um, moderate inversion so gm follows Vgs"),
        n("M2", "cas_n", "g_n", "tail", 0.15, 200, 40, "5 uA/um, moderate inversion so gm follows Vgs"),
    ]),
    ("Tail, split about the centre", [
        n("M3a", "tail", "vtail", "vss", 0.15, 200, 20, "5 uA/um, short and wide for injection gm per gate C"),
        n("M3b", "tail", "vtail", "vss", 0.15, 200, 20, "5 uA/um, short and wide for injection gm per gate C"),
    ]),
    ("Squaring pair", [
        n("M12", "vdd", "g_p", "sq", 0.15, 144, 36, "wide, weak inversion for IM2 gain"),
        n("M13", "vdd", "g_n", "sq", 0.15, 144, 36, "wide, weak inversion for IM2 gain"),
    ]),
    ("Wire loads", [cw("Cw1", "tail", "30f"), cw("Cw2", "outp", "30f"), cw("Cw3", "outn", "30f")]),
]

write(sys.argv[1], "vga_core.sch   gain core with squaring pair", PORTS, GROUPS)
