# ---------------------------------------------------------------------------
# vga_bias.py : bias references and power-down control, device table
# ---------------------------------------------------------------------------
import sys

from sheet import cw, mim, n, p, r, write

PORTS = [("ipin", "iref"), ("ipin", "pwr_en"), ("ipin", "fast"), ("opin", "vbn"), ("opin", "vbg"),
         ("opin", "vcas"), ("opin", "vtail_dc"), ("opin", "vocm"), ("opin", "vbo"), ("opin", "fast_b"),
         ("iopin", "vdd"), ("iopin", "vss")]

GROUPS = [
    ("Control inverters", [
        p("MPINV", "pwr_off", "pwr_en", "vdd", 0.15, 1, 1, "min logic"),
        n("MNINV", "pwr_off", "pwr_en", "vss", 0.15, 0.5, 1, "min logic"),
        p("MPNANDF", "fast_b", "fast", "vdd", 0.15, 2, 1, "drives three switch gates"),
        p("MPNANDE", "fast_b", "pwr_en", "vdd", 0.15, 2, 1, "drives three switch gates"),
        n("MNNANDF", "fast_b", "fast", "nand_x", 0.15, 2, 1, "series pair, 2x"),
        n("MNNANDE", "nand_x", "pwr_en", "vss", 0.15, 2, 1, "series pair, 2x"),
        p("MPFAST", "fast_on", "fast_b", "vdd", 0.15, 1, 1, "min logic"),
        n("MNFAST", "fast_on", "fast_b", "vss", 0.15, 0.5, 1, "min logic"),
    ]),
    ("Reference input", [
        n("MNREFSW", "iref", "pwr_en", "vbn", 0.15, 4, 1, "gate path only, no DC drop"),
        n("MNREFC", "iref", "vcn", "ref_s", 0.5, 4, 1, "cascode, 5 uA/um as vcn diode"),
        n("MNREF", "ref_s", "vbn", "vss", 0.5, 4, 1, "vbn recipe, 5 uA/um, 4 um finger"),
        n("MNKICK", "vdd", "fast_early", "vcn", 0.15, 2, 1, "lifts vcn during fast_early"),
        n("MNSTSW", "vdd", "pwr_en", "start_x", 0.15, 1, 1, "start-up, open in power-down"),
        n("MNSTART", "start_x", "iref", "vcn", 0.15, 1, 1, "on only while iref is pulled high"),
        n("MNPDBN", "vbn", "pwr_off", "vss", 0.15, 1, 1, "power-down clamp"),
        n("MNPDCN", "vcn", "pwr_off", "vss", 0.15, 1, 1, "power-down clamp"),
    ]),
    ("Cascode bias", [
        p("MPCN", "vcn", "vbp", "vdd", 0.5, 10, 2, "10 uA at 1 uA/um"),
        n("MNCN", "vcn", "vcn", "cn_s", 0.5, 2, 1, "5 uA/um, sets cascode Vgs"),
        r("RCN", "cn_s", "vss", 0.35, 29.18, "30 kohm, 0.30 V under cascodes"),
    ]),
    ("pMOS mirror", [
        n("MNTURN", "turn_s", "vbn", "vss", 0.5, 4, 1, "copy of MNREF"),
        n("MNTURNC", "vbp", "vcn", "turn_s", 0.5, 4, 1, "copy of MNREFC"),
        p("MPBP", "vbp", "vbp", "vdd", 0.5, 20, 4, "20 uA at 1 uA/um, low Vsg at ss"),
        p("MPPUBP", "vbp", "pwr_en", "vdd", 0.15, 1, 1, "power-down clamp"),
    ]),
    ("OTA tail bias vbo", [
        p("MPBO", "vbo", "vbp", "vdd", 0.5, 10, 2, "10 uA"),
        n("MNBOC", "vbo", "vcn", "bo_s", 0.5, 2, 1, "cascode, 5 uA/um"),
        n("MNBO", "bo_s", "vbo", "vss", 0.5, 2, 1, "5 uA/um, 2 um finger as CMFB tail"),
        n("MNPDBO", "vbo", "pwr_off", "vss", 0.15, 1, 1, "power-down clamp"),
    ]),
    ("Tail bias vtail_dc", [
        p("MPTD", "vtail_dc", "vbp", "vdd", 0.5, 50, 10, "50 uA"),
        n("MNTDC", "vtail_dc", "vcn", "td_s", 0.5, 10, 2, "cascode, 5 uA/um"),
        n("MNTD", "td_s", "vtail_dc", "vss", 0.15, 10, 1, "one finger of M3, 5 uA/um"),
        n("MNPDTD", "vtail_dc", "pwr_off", "vss", 0.15, 1, 1, "power-down clamp"),
    ]),
    ("Gate bias vbg, replica of M4 on M1 on the tail node", [
        p("MPBG", "vbg", "vbp", "vdd", 0.5, 100, 20, "100 uA, sets the fine settling"),
        n("MNBG4", "vbg", "vcas", "bg_x", 0.15, 5, 1, "M4 at 20 uA/um, one finger of M4"),
        n("MNBG1", "bg_x", "vbg", "bg_t", 0.15, 20, 4, "M1 at 5 uA/um, four fingers of M1"),
        r("RBGT", "bg_t", "vss", 1.41, 11.82, "3 kohm, 0.30 V replica tail"),
        n("MNPDBG", "vbg", "pwr_off", "vss", 0.15, 1, 1, "power-down clamp"),
    ]),
    ("Cascode gate vcas", [
        p("MPCS", "vcas", "vbp", "vdd", 0.5, 25, 5, "25 uA"),
        n("MNCS4", "vcas", "vcas", "cs_x", 0.15, 1.25, 1, "M4 at 20 uA/um"),
        r("RCSX", "cs_x", "vss", 1.41, 85.64, "20 kohm, 0.50 V cascode source"),
        n("MNPDCS", "vcas", "pwr_off", "vss", 0.15, 1, 1, "power-down clamp"),
    ]),
    ("Output common-mode reference vocm", [
        r("RREP", "vdd", "vocm", 1.41, 129.06, "30 x RL at its width"),
        n("MNOCC", "vocm", "vcn", "oc_s", 0.5, 4, 1, "cascode, 5 uA/um"),
        n("MNOC", "oc_s", "vbn", "vss", 0.5, 4, 1, "20 uA, copy of MNREF"),
        mim("COCM", "vocm", "vdd", 10, 10, "0.2 pF, 6 ns filter to vdd"),
    ]),
    ("Fast-phase timing", [
        r("RDLY", "fast_on", "dly", 0.35, 70, "70 kohm, coarse phase about 50 ns"),
        mim("CDLY", "dly", "vss", 22, 22, "1 pF"),
        p("MPDLY1", "dly_b", "dly", "vdd", 0.15, 1, 1, "min logic"),
        n("MNDLY1", "dly_b", "dly", "vss", 0.15, 0.5, 1, "min logic"),
        p("MPDLY2", "fast_late", "dly_b", "vdd", 0.15, 1, 1, "min logic"),
        n("MNDLY2", "fast_late", "dly_b", "vss", 0.15, 0.5, 1, "min logic"),
        p("MPNORB", "nor_x", "fast_b", "vdd", 0.15, 2, 1, "series pair, 2x"),
        p("MPNORL", "fast_early", "fast_late", "nor_x", 0.15, 2, 1, "series pair, 2x"),
        n("MNNORB", "fast_early", "fast_b", "vss", 0.15, 0.5, 1, "min logic"),
        n("MNNORL", "fast_early", "fast_late", "vss", 0.15, 0.5, 1, "min logic"),
    ]),
    ("Coarse charge bias vbq", [
        p("MPQ", "vbq", "vbq", "vdd", 0.35, 4, 1, "50 uA, 12.5 uA/um"),
        n("MNQSW", "vbq", "fast_early", "q_d", 0.15, 1, 1, "switch"),
        n("MNQ", "q_d", "vbn", "vss", 0.5, 10, 2, "50 uA at 5 uA/um"),
        p("MPQPU", "vbq", "fast_early", "vdd", 0.15, 4, 1, "turns coarse sources off within 1 ns"),
    ]),
    ("Coarse charge on vbg", [
        p("MPBGF", "vbg", "vbq", "vdd", 0.35, 40, 8, "10 x MPQ, 0.5 mA"),
        n("MNBG4F", "vbg", "fast_early", "bgf_x", 0.15, 25, 5, "5 x MNBG4, gated"),
        n("MNBG1F", "bgf_x", "vbg", "bgf_t", 0.15, 100, 20, "5 x MNBG1"),
        r("RBGTF", "bgf_t", "vss", 1.41, 1.398, "RBGT / 5"),
    ]),
    ("Coarse charge on vtail_dc", [
        p("MPTDF", "vtail_dc", "vbq", "vdd", 0.35, 40, 8, "10 x MPQ, 0.5 mA"),
        n("MNTDCF", "vtail_dc", "fast_early", "tdf_s", 0.5, 100, 10, "10 x MNTDC, gated"),
        n("MNTDF", "tdf_s", "vtail_dc", "vss", 0.15, 100, 10, "10 x MNTD"),
    ]),
    ("Wire loads", [
        cw("CWBN", "vbn", "50f"), cw("CWBG", "vbg", "50f"), cw("CWCAS", "vcas", "30f"),
        cw("CWTD", "vtail_dc", "50f"), cw("CWOCM", "vocm", "30f"), cw("CWBO", "vbo", "30f"),
        cw("CWFB", "fast_b", "30f"), cw("CWBP", "vbp", "20f"), cw("CWCN", "vcn", "20f"),
    ]),
]

write(sys.argv[1], "vga_bias.sch   bias references and power-down control", PORTS, GROUPS)
