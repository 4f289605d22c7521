Echela vga_bias block testbench with its real neighbours
* ----------------------------------------------------------------
* bias.sp : bias levels, branch currents and the fast phase
* ----------------------------------------------------------------
.param vicm = 1.3

* ---- supplies --------------------------------------------------
* vdd feeds only the bias block and the reference mirror's output, so
* its current is the block's own with the 20 uA reference. Each
* neighbour has its own meter.
vdd     vdd     0   {vdd}
vatt    vdd_a   0   {vdd}
vcore   vdd_c   0   {vdd}
vload   vdd_l   0   {vdd}
vcmfb   vdd_m   0   {vdd}
vrest   vddx    0   {vdd}

* ---- reference current through a kit pMOS mirror ---------------
iref0   refd    0       20u
xmpr0   refd refd vddx vddx sky130_fd_pr__pfet_01v8 L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmpr1   iref refd vdd vdd   sky130_fd_pr__pfet_01v8 L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* ---- logic -----------------------------------------------------
* Power-down to 1 us, then pwr_en and fast rise together and fast
* falls 200 ns later, as the sequencer's ten cycles.
vpwr    pwr_src  0  pwl(0 0 1u 0 1.001u {vdd})
vfast   fast_src 0  pwl(0 0 1u 0 1.001u {vdd} 1.2u {vdd} 1.201u 0)
rpwr    pwr_src  pwr_en  200
rfast   fast_src fast    200

* ---- device under test and its neighbours ----------------------
vinp    inp     0   {vicm}
vinn    inn     0   {vicm}
vvc     vcont   0   0
xbias   iref pwr_en fast vbn vbg vcas vtail_dc vtrep vocm vbo fast_b vdd 0 vga_bias
xatt    inp inn a_p a_n vcont vbn vdd_a 0                         vga_att
xcc     a_p a_n g_p g_n vbg fast fast_b vddx 0                    vga_cc
xcore   g_p g_n outp outn vcas vtail sq vdd_c 0                   vga_core
xload   outp outn vpg vdd_l 0                                     vga_load
xinj    sq vtail vtail_dc vtrep fast fast_b vddx 0                      vga_inj
xcmfb   outp outn vocm vbo pwr_en vpg vdd_m 0                     vga_cmfb
clp     outp    0   250f
cln     outn    0   250f

* wire estimates between blocks, as in vga_amp
cwvbg   vbg      0  30f
cwvcas  vcas     0  30f
cwvtdc  vtail_dc 0  30f
cwvbn   vbn      0  30f
cwvocm  vocm     0  20f
cwfb    fast_b   0  30f

.control
* ----------------------------------------------------------------
* Power-down, wake-up and the settled state
* ----------------------------------------------------------------
save v(vdd) v(iref) v(pwr_en) v(fast) v(vbn) v(vbg) v(vcas) v(vtail_dc) v(vocm) v(vbo)
+ v(fast_b) v(g_p) v(vtail) v(xcore.tail) v(xcore.cas_p) v(outp) v(outn)
+ i(vdd) i(vatt) i(vcore) i(vload) i(vcmfb)
tran 0.2n 3u 0 0.5n

meas tran vdd_v         avg v(vdd) from=2.8u to=3u
meas tran i_pd_a        avg i(vdd) from=0.5u to=0.99u
meas tran i_on_a        avg i(vdd) from=2.8u to=3u
meas tran fast_b_pd_v   avg v(fast_b) from=0.5u to=0.99u
meas tran fast_b_on_v   avg v(fast_b) from=1.05u to=1.19u
meas tran fast_b_run_v  avg v(fast_b) from=2.8u to=3u
meas tran vbn_v         avg v(vbn) from=2.8u to=3u
meas tran vbo_v         avg v(vbo) from=2.8u to=3u
meas tran vtail_dc_v    avg v(vtail_dc) from=2.8u to=3u
meas tran vbg_v         avg v(vbg) from=2.8u to=3u
meas tran vcas_v        avg v(vcas) from=2.8u to=3u
meas tran vocm_v        avg v(vocm) from=2.8u to=3u
meas tran iref_v        avg v(iref) from=2.8u to=3u
let outcm = (v(outp) + v(outn))/2
meas tran outcm_v       avg outcm from=2.8u to=3u
meas tran tail_v        avg v(xcore.tail) from=2.8u to=3u
meas tran cas_src_v     avg v(xcore.cas_p) from=2.8u to=3u
meas tran i_att_a       avg i(vatt) from=2.8u to=3u
meas tran i_sq_a        avg i(vcore) from=2.8u to=3u
meas tran i_tail_a      avg i(vload) from=2.8u to=3u
meas tran i_cmfb_a      avg i(vcmfb) from=2.8u to=3u
meas tran g_end_v       find v(g_p) at=1.199u
meas tran vt_end_v      find v(vtail) at=1.199u
meas tran g_fin_v       find v(g_p) at=3u
meas tran vt_fin_v      find v(vtail) at=3u

let i_pd_ua        = -1e6*i_pd_a
let i_on_ua        = -1e6*i_on_a
let vocm_err_mv    = 1000*(vocm_v - vdd_v + 0.6)
let outcm_err_mv   = 1000*(outcm_v - vocm_v)
let tail_ma        = -1000*i_tail_a
let sq_ua          = -1e6*i_sq_a
let att_ua         = -1e6*i_att_a
let cmfb_ua        = -1e6*i_cmfb_a
let g_err_mv       = 1000*(g_end_v - g_fin_v)
let vtail_err_mv   = 1000*(vt_end_v - vt_fin_v)
print vbn_v vbo_v vtail_dc_v vbg_v vcas_v vocm_v vocm_err_mv outcm_err_mv iref_v
print tail_v cas_src_v tail_ma sq_ua att_ua cmfb_ua
print i_on_ua i_pd_ua fast_b_pd_v fast_b_on_v fast_b_run_v g_err_mv vtail_err_mv

* ----------------------------------------------------------------
* Fast-phase settling
* ----------------------------------------------------------------
* Time from the enable edge until vbg and vtail_dc stay within 5 mV of
* their settled levels up to the end of the fast phase.
let tg = time
let eg = abs(v(vbg) - vbg_v)
let et = abs(v(vtail_dc) - vtail_dc_v)
let n = length(tg)
let k = 0
let g_last = 1u
let t_last = 1u
while k < n
  if tg[k] > 1u
    if tg[k] < 1.199u
      if eg[k] > 5m
        let g_last = tg[k]
      end
      if et[k] > 5m
        let t_last = tg[k]
      end
    end
  end
  let k = k + 1
end
meas tran t_bg90_s  when v(vbg)='0.9*vbg_v' rise=1
meas tran t_td90_s  when v(vtail_dc)='0.9*vtail_dc_v' rise=1
let vbg_rise_ns        = 1e9*(t_bg90_s - 1u)
let vtail_dc_rise_ns   = 1e9*(t_td90_s - 1u)
let vbg_settle_ns      = 1e9*(g_last - 1u)
let vtail_dc_settle_ns = 1e9*(t_last - 1u)
print vbg_rise_ns vtail_dc_rise_ns vbg_settle_ns vtail_dc_settle_ns
.endc

.end
