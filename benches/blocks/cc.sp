Echela vga_cc block testbench with its real neighbours
*------------------------------------------------------------------------------
* cc.sp : coupling network, fast switch and wake charge
*------------------------------------------------------------------------------
.param vicm = 1.3

*------------------------------------------------------------------------------
* Supply, reference and logic
*------------------------------------------------------------------------------
vdd    vdd      0   {vdd}
iref0  refd     0   20u
xmpr0  refd refd vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmpr1  iref refd vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* The DC values serve the operating points and the ac run. The transient
* starts in power-down, and fast falls 200 ns after the enable.
vpwr   pwr_src  0   dc {vdd} pwl(0 0 100n 0 100.2n {vdd})
vfst   fst_src  0   dc 0     pwl(0 0 100n 0 100.2n {vdd} 300n {vdd} 300.2n 0)
rpwr   pwr_src  pwr_en  200
rfst   fst_src  fast    200

*------------------------------------------------------------------------------
* Device under test and its neighbours
*------------------------------------------------------------------------------
vinp   inp      0   dc {vicm} ac 0.5
vinn   inn      0   dc {vicm} ac 0.5 180
vvc    vcont    0   0
itst   0        g_p dc 0
xcc    a_p a_n g_p g_n vbg fast fast_b vdd 0                     vga_cc
xatt   inp inn a_p a_n vcont vbn vdd 0                           vga_att
xcore  g_p g_n outp outn vcas vtail sq vdd 0                     vga_core
xload  outp outn vpg vdd 0                                       vga_load
xinj   sq vtail vtail_dc vtrep fast fast_b vdd 0                       vga_inj
xcmfb  outp outn vocm vbo pwr_en vpg vdd 0                       vga_cmfb
xbias  iref pwr_en fast vbn vbg vcas vtail_dc vtrep vocm vbo fast_b vdd 0 vga_bias
clp    outp     0   250f
cln    outn     0   250f

.control
let supply = @vdd[dc]
set vsup = "$&supply"

*------------------------------------------------------------------------------
* Switch on-resistance at the real vbg
*------------------------------------------------------------------------------
alter vfst dc = $vsup
op
echo "vbg_v = $&v(vbg)"
let drop = v(g_p) - v(vbg)
set v0 = "$&drop"
alter itst dc = 2u
op
let ron = (v(g_p) - v(vbg) - $v0) / 2u
echo "ron_ohm = $&ron"

*------------------------------------------------------------------------------
* Bias resistor with the switch open
*------------------------------------------------------------------------------
alter vfst dc = 0
alter itst dc = 0
op
let drop = v(g_p) - v(vbg)
set v0 = "$&drop"
alter itst dc = 1u
op
let rb = (v(g_p) - v(vbg) - $v0) / 1u / 1000
echo "rb_kohm = $&rb"
alter itst dc = 0
destroy all

*------------------------------------------------------------------------------
* Coupling loss at 10 MHz and high-pass corner, real follower and gates
*------------------------------------------------------------------------------
ac dec 50 10k 100e6
let cpl = vdb(g_p, g_n) - vdb(a_p, a_n)
meas ac cpl_db find cpl at=10e6
set ref = "$&cpl_db"
let ref = $ref - 3
meas ac fc_hz when cpl=ref cross=1
let fc_khz = fc_hz / 1000
echo "cpl_db = $&cpl_db"
echo "fc_khz = $&fc_khz"
destroy all

*------------------------------------------------------------------------------
* Wake from power-down
*------------------------------------------------------------------------------
* g charges from vss through the switches while the follower outputs fall
* from their power-down level. gopen is the gate common mode 5 to 15 ns
* after the switches open, against vbg.
tran 0.1n 500n
let gerr = v(g_p) - v(vbg)
let gcm = (v(g_p) + v(g_n))/2 - v(vbg)
meas tran g_fin_v find v(g_p) at=500n
let g_band = g_fin_v - 0.02
meas tran wake_s when v(g_p)=g_band rise=1
meas tran gerr_v find gerr at=299n
meas tran gopen_v avg gcm from=305n to=315n
let wake_ns = (wake_s - 100n) * 1e9
let gerr_mv = gerr_v * 1000
let gopen_mv = gopen_v * 1000
echo "wake_ns = $&wake_ns"
echo "gerr_mv = $&gerr_mv"
echo "gopen_mv = $&gopen_mv"
.endc
.end
