* ---------------------------------------------------------------------------
* vga.spice : Echela VGA top level
* ---------------------------------------------------------------------------

* ===========================================================================
* vga_amp : amplifier with the common-mode loop open at cm_out and cm_in
* ===========================================================================
.subckt vga_amp inp inn outp outn vcont iref pwr_en fast cm_out cm_in vdd vss

* signal path
xatt   inp inn a_p a_n vcont vbn vdd vss                vga_att
xcc    a_p a_n g_p g_n vbg fast fast_b vdd vss          vga_cc
xcore  g_p g_n outp outn vcas vtail sq vdd vss          vga_core
xload  outp outn cm_in vdd vss                          vga_load

* linearisation
xinj   sq vtail vtail_dc vtrep fast fast_b vdd vss      vga_inj

* common-mode loop and bias
xcmfb  outp outn vocm vbo pwr_en cm_out vdd vss         vga_cmfb
xbias  iref pwr_en fast vbn vbg vcas vtail_dc vtrep vocm vbo fast_b vdd vss vga_bias

* wire estimates between blocks
cw_ap    a_p      vss  15f
cw_an    a_n      vss  15f
cw_vbg   vbg      vss  30f
cw_vcas  vcas     vss  30f
cw_vtdc  vtail_dc vss  30f
cw_vbn   vbn      vss  30f
cw_vocm  vocm     vss  20f
cw_fastb fast_b   vss  30f
cw_cmin  cm_in    vss  15f
.ends vga_amp

* ===========================================================================
* vga : the macro, common-mode loop closed on vpg
* ===========================================================================
.subckt vga inp inn outp outn vcont iref pwr_en fast vdd vss
xamp inp inn outp outn vcont iref pwr_en fast vpg vpg vdd vss vga_amp
.ends vga
