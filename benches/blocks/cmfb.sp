* vga_cmfb block testbench
* ----------------------------------------------------------------
* cmfb.sp   common-mode loop margin, level and power-down
* ----------------------------------------------------------------

.option num_threads=1
.param vdd=1.8
.param wp=40
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../../build/netlist/vga_cmfb.spice

* ----------------------------------------------------------------
* Supplies and references
* ----------------------------------------------------------------
* Vdda feeds the CMFB alone so that its own current can be read.
Vdd     vdd     0   {vdd}
Vdda    vdda    0   {vdd}
Vss     vss     0   0
Vocm    vocm    0   {vdd-0.6}
Vcas    vcasb   0   {vdd-0.35}

* vbo from a diode at the vbo recipe, clamped low in power-down.
Ibo     vdd     vbo     pwl(0 10u 2u 10u 2.001u 0)
Xbo     vbo vbo vss vss   sky130_fd_pr__nfet_01v8 L=0.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xboc    vbo pdn vss vss   sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Vpdn    pdn_src 0  pwl(0 0 2u 0 2.001u {vdd})
Rpdn    pdn_src pdn 1k

* Power-down from 2 us.
Vpwr    pwr_src 0  pwl(0 {vdd} 2u {vdd} 2.001u 0)
Rpwr    pwr_src pwr_en 1k

* ----------------------------------------------------------------
* Output stage stand-in
* ----------------------------------------------------------------
* Per side: load pMOS on cm_in and RL 1 kohm from vdd, a cascode on a
* 1 mA sink below, 250 fF of external load.
Xmpp    outp cm_in vdd vdd  sky130_fd_pr__pfet_01v8 L=0.5 W={wp} nf={wp/5} ad={wp/2*0.29} as={(wp/10+1)*5*0.29} pd={wp/5*5.29} ps={(wp/5+2)*5.29}
Xmpn    outn cm_in vdd vdd  sky130_fd_pr__pfet_01v8 L=0.5 W={wp} nf={wp/5} ad={wp/2*0.29} as={(wp/10+1)*5*0.29} pd={wp/5*5.29} ps={(wp/5+2)*5.29}
Xrlp    outp vdd vss        sky130_fd_pr__res_high_po W=1.41 L=3.135
Xrln    outn vdd vss        sky130_fd_pr__res_high_po W=1.41 L=3.135
Xmcp    outp vcasb csp vss  sky130_fd_pr__nfet_01v8 L=0.15 W=50 nf=10 ad=7.25 as=8.7 pd=52.9 ps=63.48
Xmcn    outn vcasb csn vss  sky130_fd_pr__nfet_01v8 L=0.15 W=50 nf=10 ad=7.25 as=8.7 pd=52.9 ps=63.48
Xmsp    csp vsk vss vss     sky130_fd_pr__nfet_01v8 L=0.5 W=100 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.48
Xmsn    csn vsk vss vss     sky130_fd_pr__nfet_01v8 L=0.5 W=100 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.48
Isk     vdd     vsk     100u
Xsk     vsk vsk vss vss     sky130_fd_pr__nfet_01v8 L=0.5 W=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
Clp     outp    0       250f
Cln     outn    0       250f

* ----------------------------------------------------------------
* Device under test and loop break
* ----------------------------------------------------------------
* Tian's method: vi in series from cm_out to cm_in, ii into cm_in.
Xcmfb   outp outn vocm vbo pwr_en cm_out vdda vss vga_cmfb
Vi      cm_in   cm_out  dc 0 ac 0
Ii      0       cm_in   dc 0 ac 0

.control
* ----------------------------------------------------------------
* Operating point and level against vocm
* ----------------------------------------------------------------
op
let out_cm_v   = (v(outp) + v(outn))/2
let vocm_v     = v(vocm)
let cm_err_mv  = 1000*(out_cm_v - vocm_v)
let cm_out_v   = v(cm_out)
let i_cmfb_ua  = -1e6*i(vdda)
let i_load_ua  = 1e6*@m.xmpp.msky130_fd_pr__pfet_01v8[id]
print out_cm_v vocm_v cm_err_mv cm_out_v i_cmfb_ua i_load_ua

let vocm_lo = vocm_v - 0.1
let vocm_hi = vocm_v + 0.1
set vocm_lo = $&vocm_lo
set vocm_hi = $&vocm_hi
set vocm_mid = $&vocm_v
alter Vocm dc = $vocm_lo
op
let cm_err_lo_mv = 1000*((v(outp) + v(outn))/2 - v(vocm))
print cm_err_lo_mv
alter Vocm dc = $vocm_hi
op
let cm_err_hi_mv = 1000*((v(outp) + v(outn))/2 - v(vocm))
print cm_err_hi_mv
alter Vocm dc = $vocm_mid

* ----------------------------------------------------------------
* Loop gain by Tian's two injections
* ----------------------------------------------------------------
alter Vi acmag = 1
alter Ii acmag = 0
ac dec 40 1k 10g
set run_v = $curplot
alter Vi acmag = 0
alter Ii acmag = 1
ac dec 40 1k 10g
set run_i = $curplot
alter Ii acmag = 0
let tloop = 1/(1/(2*({$run_v}.i(vi)*v(cm_in) - {$run_v}.v(cm_in)*i(vi)) + {$run_v}.v(cm_in) + i(vi)) - 1)
let tmag = mag(tloop)
let tph  = 180/pi*cph(tloop)
if tph[0] > 90
  let tph = tph - 360
end
let dc_gain_db = db(tmag[0])
print dc_gain_db

* Unity-gain crossing found by hand, so that a latched loop with no
* crossing reads as pm_deg = -180 rather than as a failed measure.
let freq = real(frequency)
let n = length(tmag)
let k = 1
let kx = 0
while k < n
  if kx = 0
    if tmag[k] < 1
      if tmag[k-1] >= 1
        let kx = k
      end
    end
  end
  let k = k + 1
end
let ugf_mhz = 0
let pm_deg = -180
if kx > 0
  let a = ln(tmag[kx-1])/(ln(tmag[kx-1]) - ln(tmag[kx]))
  let ugf_mhz = freq[kx-1]*(freq[kx]/freq[kx-1])^a/1e6
  let pm_deg = 180 + tph[kx-1] + a*(tph[kx] - tph[kx-1])
end
print ugf_mhz pm_deg

* ----------------------------------------------------------------
* Power-down
* ----------------------------------------------------------------
tran 1n 3u
meas tran i_on_a  avg i(vdda) from=1.5u to=1.9u
meas tran i_pd_a  avg i(vdda) from=2.5u to=3u
meas tran cm_out_pd_v avg v(cm_out) from=2.5u to=3u
let i_on_ua = -1e6*i_on_a
let i_pd_ua = -1e6*i_pd_a
print i_on_ua i_pd_ua cm_out_pd_v
.endc

.end
