* Echela vga_att block testbench
*------------------------------------------------------------------------------
* att.sp   attenuator gain span, bias and two-tone IIP3
*------------------------------------------------------------------------------
.option num_threads=1
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../../build/netlist/vga_att.spice
.include ../../build/netlist/vga_cc.spice
.include ../../build/netlist/vga_bias.spice
.include ../../build/netlist/vga_core.spice
.include ../../build/netlist/vga_load.spice
.include ../../build/netlist/vga_inj.spice
.include ../../build/netlist/vga_cmfb.spice

.param vdd     = 1.8
.param vicm    = 1.3
.param vtone   = 0.02

*------------------------------------------------------------------------------
* Supplies and neighbours
*------------------------------------------------------------------------------
vdd   vdd    0     {vdd}
vss   vss    0     0

* reference mirrored from vdd as in the amplifier's fixture
iref  ref    0     20u
xpref ref    ref   vdd  vdd  sky130_fd_pr__pfet_01v8 L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpmir iref   ref   vdd  vdd  sky130_fd_pr__pfet_01v8 L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
vpwr  pwr_src 0    {vdd}
rpwr  pwr_src pwr_en 1k
vfst  fst_src 0    0
rfst  fst_src fast 1k
xbias iref pwr_en fast vbn vbg vcas vtail_dc vtrep vocm vbo fast_b vdd vss vga_bias

* AGC DAC through 1 kohm
vcs   vcs    0     0
rcont vcs    vcont 1k

*------------------------------------------------------------------------------
* Input, 100 ohm differential, two tones per side
*------------------------------------------------------------------------------
vip1  sp1    0     dc {vicm} ac 0.5     sin({vicm} {vtone} 100e6)
vip2  sp     sp1   dc 0               sin(0 {vtone} 110e6)
vin1  sn1    0     dc {vicm} ac 0.5 180 sin({vicm} {-vtone} 100e6)
vin2  sn     sn1   dc 0               sin(0 {-vtone} 110e6)
rsp   sp     inp   50
rsn   sn     inn   50

*------------------------------------------------------------------------------
* Device under test and next stage
*------------------------------------------------------------------------------
xatt  inp inn a_p a_n vcont vbn vdd vss vga_att
xcc   a_p a_n g_p g_n vbg fast fast_b vdd vss vga_cc

* the core loads the coupling, with its own load, injection and CMFB
xcore g_p g_n outp outn vcas vtail sq vdd vss vga_core
xload outp outn vpg vdd vss vga_load
xinj  sq vtail vtail_dc vtrep fast fast_b vdd vss vga_inj
xcmfb outp outn vocm vbo pwr_en vpg vdd vss vga_cmfb
clp   outp   0     250f
cln   outn   0     250f

.control
let supply = @vdd[dc]
set vsup = "$&supply"

*------------------------------------------------------------------------------
* DC level and gain span at each input common mode
*------------------------------------------------------------------------------
foreach cm 1.2 1.3 1.4
  alter vip1 dc = $cm
  alter vin1 dc = $cm
  set tag = cm12
  if $cm = 1.3
    set tag = cm13
  end
  if $cm = 1.4
    set tag = cm14
  end

  alter vcs dc = 0
  op
  let ap     = v(a_p)
  let margin = v(a_p) - @m.xatt.xmsp.msky130_fd_pr__nfet_01v8[vdsat]
  let ifol   = @m.xatt.xmfp.msky130_fd_pr__nfet_01v8[id]
  echo "a_p_v_$tag = $&ap"
  echo "sink_margin_v_$tag = $&margin"
  let ifol_ma = ifol * 1000
  echo "follower_ma_$tag = $&ifol_ma"

  alter vcs dc = $vsup
  op
  let mid    = v(xatt.mid)
  let margin = v(xatt.mid) - @m.xatt.xmsm.msky130_fd_pr__nfet_01v8[vdsat]
  let ishunt = @m.xatt.xmsm.msky130_fd_pr__nfet_01v8[id] * 1000
  echo "mid_v_$tag = $&mid"
  echo "shunt_sink_margin_v_$tag = $&margin"
  echo "shunt_sink_ma_$tag = $&ishunt"
  alter vcs dc = 0

  ac lin 1 10e6 10e6
  let att   = db((v(a_p) - v(a_n)) / (v(inp) - v(inn)))
  let chain = db((v(g_p) - v(g_n)) / (v(inp) - v(inn)))
  echo "att_max_db_$tag = $&att"
  echo "chain_max_db_$tag = $&chain"

  alter vcs dc = $vsup
  ac lin 1 10e6 10e6
  let att   = db((v(a_p) - v(a_n)) / (v(inp) - v(inn)))
  let chain = db((v(g_p) - v(g_n)) / (v(inp) - v(inn)))
  echo "att_min_db_$tag = $&att"
  echo "chain_min_db_$tag = $&chain"
  destroy all
end

*------------------------------------------------------------------------------
* vcont for -8.5 dB of chain gain (amplifier 12 dB point)
*------------------------------------------------------------------------------
alter vip1 dc = 1.3
alter vin1 dc = 1.3
set lo = 0
set hi = $vsup
repeat 16
  let mid = ($lo + $hi) / 2
  set vmid = "$&mid"
  alter vcs dc = $vmid
  ac lin 1 10e6 10e6
  let chain = db((v(g_p) - v(g_n)) / (v(inp) - v(inn)))
  if chain > -8.5
    set lo = $vmid
  else
    set hi = $vmid
  end
  set vchain = "$&chain"
  destroy all
end
echo "vcont_att8_v = $vmid"
echo "chain_att8_db = $vchain"

*------------------------------------------------------------------------------
* Two tones, 100 and 110 MHz, whole 10 MHz periods after settling
*------------------------------------------------------------------------------
* Resample before the DFT because ngspice keeps its own breakpoints, so the
* raw time axis is not uniform even with a 10 ps maximum step.
tran 10p 130n 30n 10p
linearize v(inp) v(inn) v(a_p) v(a_n) v(g_p) v(g_n)
let n   = length(time)
let tw  = time[0,n-2]
define amp(y, f) 2*sqrt(mean(y*cos(2*pi*f*tw))^2 + mean(y*sin(2*pi*f*tw))^2)
let vi  = v(inp)[0,n-2] - v(inn)[0,n-2]
let va  = v(a_p)[0,n-2] - v(a_n)[0,n-2]
let vg  = v(g_p)[0,n-2] - v(g_n)[0,n-2]
let ain = (amp(vi, 100e6) + amp(vi, 110e6)) / 2

let a1  = (amp(va, 100e6) + amp(va, 110e6)) / 2
let a3  = max(amp(va, 90e6), amp(va, 120e6))
let iip3_att_mv = 1000 * ain * sqrt(a1 / a3)
let a1  = (amp(vg, 100e6) + amp(vg, 110e6)) / 2
let a3  = max(amp(vg, 90e6), amp(vg, 120e6))
let iip3_chain_mv = 1000 * ain * sqrt(a1 / a3)
let tone_mv = 1000 * ain
echo "tone_in_mv = $&tone_mv"
echo "iip3_att_mv = $&iip3_att_mv"
echo "iip3_chain_mv = $&iip3_chain_mv"
.endc
.end
