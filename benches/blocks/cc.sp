* Echela vga_cc block testbench
*------------------------------------------------------------------------------
* cc.sp   coupling network, fast switch and wake charge
*------------------------------------------------------------------------------
.option num_threads=1
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../../build/netlist/vga_cc.spice

.param vdd     = 1.8
.param vbgdc   = 1.15
.param vapdc   = 0.43
.param vapoff  = 0.75
.param cgate   = 0.1p
.param itest   = 20u

*------------------------------------------------------------------------------
* Supplies and neighbours
*------------------------------------------------------------------------------
vdd   vdd    0     {vdd}
vss   vss    0     0

* follower outputs, 150 ohm, settling from the power-down level
vap   sap    0     dc {vapdc} ac 0.5     pwl(0 {vapoff} 10n {vapoff} 30n {vapdc})
van   san    0     dc {vapdc} ac 0.5 180 pwl(0 {vapoff} 10n {vapoff} 30n {vapdc})
rap   sap    a_p   150
ran   san    a_n   150

* vbg buffer during fast, 0.5 mA either way
bbuf  0      vbg   i = 0.5m * tanh(({vbgdc} - v(vbg)) / 0.05)

* fast high and fast_b low for 150 ns
vfst  fast   0     pwl(0 {vdd} 150n {vdd} 151n 0)
vfb   fast_b 0     pwl(0 0 150n 0 151n {vdd})

* test current into g_p
itst  0      g_p   0

*------------------------------------------------------------------------------
* Device under test and core gates
*------------------------------------------------------------------------------
xcc   a_p a_n g_p g_n vbg fast fast_b vdd vss vga_cc
cgp   g_p    0     {cgate}
cgn   g_n    0     {cgate}

.ic v(a_p)=0.75 v(a_n)=0.75 v(g_p)=0 v(g_n)=0 v(vbg)=0

.control
let supply = @vdd[dc]
set vsup = "$&supply"

*------------------------------------------------------------------------------
* Switch on-resistance, both ends near vbg
*------------------------------------------------------------------------------
alter vfst dc = $vsup
alter vfb dc = 0
op
let drop = v(g_p) - v(vbg)
set v0 = "$&drop"
alter itst dc = 20u
op
let ron = (v(g_p) - v(vbg) - $v0) / 20u
echo "vbg_v = $&v(vbg)"
echo "ron_ohm = $&ron"

*------------------------------------------------------------------------------
* Bias resistor with the switch open
*------------------------------------------------------------------------------
alter vfst dc = 0
alter vfb dc = $vsup
alter itst dc = 0
op
set v0 = "$&v(g_p)"
alter itst dc = 1u
op
let rb = (v(g_p) - $v0) / 1u / 1000
echo "rb_kohm = $&rb"
alter itst dc = 0
destroy all

*------------------------------------------------------------------------------
* Coupling loss at 10 MHz and high-pass corner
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
* Wake from power-down: g and vbg from 0 V, a_p from 0.75 V
*------------------------------------------------------------------------------
tran 50p 300n uic
let gerr = v(g_p) - v(vbg)
meas tran wake_s when v(g_p)=1.14 rise=1
meas tran gerr_v find gerr at=149n
meas tran gopen_v find gerr at=250n
let wake_ns = wake_s * 1e9
let gerr_mv = gerr_v * 1000
let gopen_mv = gopen_v * 1000
echo "wake_ns = $&wake_ns"
echo "gerr_mv = $&gerr_mv"
echo "gopen_mv = $&gopen_mv"
.endc
.end
