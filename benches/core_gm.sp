Echela gain core alone: differential gain at 10 MHz into resistive loads
* ---------------------------------------------------------------------------
* core_gm.sp : core gain and transconductance
* ---------------------------------------------------------------------------

* replica bias at the core's current densities, so levels follow the corner
ibg    vdd  vbg    100u
vbgs   bgs  0      0.30
xbg    vbg  vbg    bgs   vss  sky130_fd_pr__nfet_01v8 L=0.15 W=20 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
icas   vdd  vcas   100u
vcss   css  0      0.50
xcas   vcas vcas   css   vss  sky130_fd_pr__nfet_01v8 L=0.15 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
itail  vdd  vtail  50u
xtail  vtail vtail vss   vss  sky130_fd_pr__nfet_01v8 L=0.15 W=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58

vdd    vdd  0      {vdd}
vss    vss  0      0

* gates driven about the replica level
egp    g_p  vbg    dp    0  1
egn    g_n  vbg    dn    0  1
vdp    dp   0      dc 0  ac 0.5
vdn    dn   0      dc 0  ac 0.5 180

xcore  g_p g_n outp outn vcas vtail sq vdd vss vga_core

* loads: 500 ohm to vdd, and the injection resistor from sq
rlp    vdd  outp   500
rln    vdd  outn   500
rsq    sq   vss    3k

.save outp outn g_p g_n

.control
op
let out_cm_v = (v(outp) + v(outn)) / 2
echo "out_cm_v = $&out_cm_v"
ac lin 1 10e6 10e6
let gain = mag((v(outp) - v(outn)) / (v(g_p) - v(g_n)))
let gain_db = db(gain)
let gm_ms = 1000 * gain / 500
echo "gain_db = $&gain_db"
echo "gm_ms = $&gm_ms"

* the same gain from the slope of a +-1 mV DC step, as a check
alter vdp dc = 0.5m
alter vdn dc = -0.5m
op
let high = v(outp) - v(outn)
set high = "$&high"
alter vdp dc = -0.5m
alter vdn dc = 0.5m
op
let low = v(outp) - v(outn)
let slope_db = db(($high - low) / 2e-3)
echo "slope_db = $&slope_db"
.endc
.end
