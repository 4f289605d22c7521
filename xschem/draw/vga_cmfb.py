# ---------------------------------------------------------------------------
# vga_cmfb.py : output common-mode feedback, device table
# ---------------------------------------------------------------------------
import sys

from sheet import cw, mim, n, p, r, write

PORTS = [("ipin", "outp"), ("ipin", "outn"), ("ipin", "vocm"), ("ipin", "vbo"), ("ipin", "pwr_en"),
         ("opin", "cm_out"), ("iopin", "vdd"), ("iopin", "vss")]

GROUPS = [
    ("Common-mode sense", [
        r("RSP", "outp", "cms", 0.35, 19.13, "20 kohm, 4% of the output load"),
        r("RSN", "outn", "cms", 0.35, 19.13, "20 kohm, 4% of the output load"),
    ]),
    ("Input pair and tail", [
        n("MNTAIL", "tail", "vbo", "vss", 0.5, 8, 4, "vbo recipe, about 45 uA"),
        n("MNINS", "da", "cms", "tail", 0.15, 4, 2, "short, low Vgs for 1.02 V at ss"),
        n("MNINR", "db", "vocm", "tail", 0.15, 4, 2, "matches MNINS"),
        p("MPLS", "da", "da", "vdd", 0.25, 16, 4, "L=0.25, pair stays saturated at ss"),
        p("MPLR", "db", "db", "vdd", 0.25, 16, 4, "matches MPLS"),
    ]),
    ("Output mirrors", [
        p("MPOS", "cm_out", "da", "vdd", 0.25, 8, 2, "half of MPLS, sets loop gain"),
        p("MPOR", "dn", "db", "vdd", 0.25, 8, 2, "half of MPLR"),
        n("MNMD", "dn", "dn", "vss", 0.5, 2, 1, "long, output reaches 0.15 V"),
        n("MNMO", "cm_out", "dn", "vss", 0.5, 2, 1, "matches MNMD"),
        mim("CCMP", "cm_out", "vdd", 12, 12, "0.3 pF, 70 MHz and 70 deg at tt"),
        p("MPPU", "cm_out", "pwr_en", "vdd", 0.15, 1, 1, "power-down pull-up"),
    ]),
    ("Wire loads", [
        cw("CWCMS", "cms", "20f"), cw("CWOUT", "cm_out", "30f"),
    ]),
]

write(sys.argv[1], "vga_cmfb.sch   output common-mode feedback", PORTS, GROUPS)
