* vga_bias block testbench
* ----------------------------------------------------------------
* bias.sp   bias levels, supply current and fast phase
* ----------------------------------------------------------------

.option num_threads=1
.param vdd=1.8
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../../build/netlist/vga_bias.spice

* ----------------------------------------------------------------
* Supplies
* ----------------------------------------------------------------
* Vdd feeds the block and the reference mirror's output device only,
* so its current is the block's own including the 20 uA reference.
* Everything that stands in for a neighbour runs from vddx.
Vdd     vdd     0   {vdd}
Vddx    vddx    0   {vdd}
Vss     vss     0   0

* ----------------------------------------------------------------
* Reference current through a kit pMOS mirror
* ----------------------------------------------------------------
Iref0   refd    0       20u
Xmpr0   refd refd vddx vddx sky130_fd_pr__pfet_01v8 L=1 W=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
Xmpr1   iref refd vdd vdd   sky130_fd_pr__pfet_01v8 L=1 W=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16

* ----------------------------------------------------------------
* Logic
* ----------------------------------------------------------------
* Power-down to 1 us, then pwr_en and fast rise together and fast
* falls 150 ns later.
Vpwr    pwr_src  0  pwl(0 0 1u 0 1.001u {vdd})
Vfast   fast_src 0  pwl(0 0 1u 0 1.001u {vdd} 1.15u {vdd} 1.151u 0)
Rpwr    pwr_src  pwr_en  1k
Rfast   fast_src fast    1k

* ----------------------------------------------------------------
* Device under test
* ----------------------------------------------------------------
Xbias   iref pwr_en fast vbn vbg vcas vtail_dc vocm vbo fast_b vdd vss vga_bias

* ----------------------------------------------------------------
* Users of the bias lines
* ----------------------------------------------------------------
* Coupling network as in vga_cc: Cc 2 pF, Rb 200 kohm, pMOS switches.
Xswp    vbg fast_b g_p vddx sky130_fd_pr__pfet_01v8 L=0.15 W=100 nf=20 ad=14.5 as=15.95 pd=105.8 ps=116.4
Xswn    vbg fast_b g_n vddx sky130_fd_pr__pfet_01v8 L=0.15 W=100 nf=20 ad=14.5 as=15.95 pd=105.8 ps=116.4
Rbp     vbg     g_p     200k
Rbn     vbg     g_n     200k
Ccp     g_p     0       2p
Ccn     g_n     0       2p

* Injection tail network as in vga_inj: Rbt 200 kohm, Cinj 2 pF and
* 2 pF more for wiring and plates. The transmission gate needs about
* 40 um per side to follow vtail_dc within the fast phase at ss.
Xswtn   vtail_dc fast   vtail 0    sky130_fd_pr__nfet_01v8 L=0.15 W=40 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9
Xswtp   vtail_dc fast_b vtail vddx sky130_fd_pr__pfet_01v8 L=0.15 W=40 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9
Rbt     vtail_dc vtail  200k
Cinj    vtail   0       4p

* Core at its first-cut sizes, outputs held at vdd - 0.6 V.
Vout    outcm   0       {vdd-0.6}
Xm4     outcm vcas cas_p 0    sky130_fd_pr__nfet_01v8 L=0.15 W=50 nf=10 ad=7.25 as=8.7 pd=52.9 ps=63.48
Xm5     outcm vcas cas_n 0    sky130_fd_pr__nfet_01v8 L=0.15 W=50 nf=10 ad=7.25 as=8.7 pd=52.9 ps=63.48
Xm1     cas_p g_p tail 0      sky130_fd_pr__nfet_01v8 L=0.15 W=50 nf=10 ad=7.25 as=8.7 pd=52.9 ps=63.48
Xm2     cas_n g_n tail 0      sky130_fd_pr__nfet_01v8 L=0.15 W=50 nf=10 ad=7.25 as=8.7 pd=52.9 ps=63.48
Vm3     tail    tail_m  0
Xm3a    tail_m vtail 0 0      sky130_fd_pr__nfet_01v8 L=0.5 W=100 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.48
Xm3b    tail_m vtail 0 0      sky130_fd_pr__nfet_01v8 L=0.5 W=100 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.48

* Attenuator sink at its output level, and the CMFB tail.
Vatt    att_d   0       0.4
Xsink   att_d vbn 0 0         sky130_fd_pr__nfet_01v8 L=0.5 W=100 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.48
Vota    ota_d   0       0.45
Xotat   ota_d vbo 0 0         sky130_fd_pr__nfet_01v8 L=0.5 W=8 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74

* Load resistor of vga_load held at vocm, to read its current.
Xrl     vddx rl_m vss         sky130_fd_pr__res_high_po W=1.41 L=3.135
Erl     rl_m    0   vocm 0  1

.control
* ----------------------------------------------------------------
* Power-down, wake-up and the settled state
* ----------------------------------------------------------------
save v(vdd) v(iref) v(pwr_en) v(fast) v(vbn) v(vbg) v(vcas) v(vtail_dc) v(vocm) v(vbo)
+ v(fast_b) v(g_p) v(vtail) v(tail) v(cas_p) i(vdd) i(vm3) i(vatt) i(vota) i(erl)
tran 0.2n 3u 0 0.5n

meas tran vdd_v         avg v(vdd) from=2.8u to=3u
meas tran i_pd_a        avg i(vdd) from=0.5u to=0.99u
meas tran i_on_a        avg i(vdd) from=2.8u to=3u
meas tran fast_b_pd_v   avg v(fast_b) from=0.5u to=0.99u
meas tran fast_b_on_v   avg v(fast_b) from=1.05u to=1.14u
meas tran fast_b_run_v  avg v(fast_b) from=2.8u to=3u
meas tran vbn_v         avg v(vbn) from=2.8u to=3u
meas tran vbo_v         avg v(vbo) from=2.8u to=3u
meas tran vtail_dc_v    avg v(vtail_dc) from=2.8u to=3u
meas tran vbg_v         avg v(vbg) from=2.8u to=3u
meas tran vcas_v        avg v(vcas) from=2.8u to=3u
meas tran vocm_v        avg v(vocm) from=2.8u to=3u
meas tran iref_v        avg v(iref) from=2.8u to=3u
meas tran tail_v        avg v(tail) from=2.8u to=3u
meas tran cas_src_v     avg v(cas_p) from=2.8u to=3u
meas tran i_m3_a        avg i(vm3) from=2.8u to=3u
meas tran i_sink_a      avg i(vatt) from=2.8u to=3u
meas tran i_otat_a      avg i(vota) from=2.8u to=3u
meas tran i_rl_a        avg i(erl) from=2.8u to=3u
meas tran g_end_v       find v(g_p) at=1.15u
meas tran vt_end_v      find v(vtail) at=1.15u
meas tran g_fin_v       find v(g_p) at=3u
meas tran bg_end_v      find v(vbg) at=1.15u
meas tran td_end_v      find v(vtail_dc) at=1.15u
meas tran vt_fin_v      find v(vtail) at=3u

let i_pd_ua        = -1e6*i_pd_a
let i_on_ua        = -1e6*i_on_a
let vocm_err_mv    = 1000*(vocm_v - vdd_v + 0.6)
let tail_ma        = 1000*i_m3_a
let att_sink_ua    = -1e6*i_sink_a
let ota_tail_ua    = -1e6*i_otat_a
let rl_ua          = 1e6*i_rl_a
let g_err_mv       = 1000*(g_end_v - g_fin_v)
let vtail_err_mv   = 1000*(vt_end_v - vt_fin_v)
let vbg_err_mv     = 1000*(bg_end_v - vbg_v)
let vtail_dc_err_mv = 1000*(td_end_v - vtail_dc_v)
print vbn_v vbo_v vtail_dc_v vbg_v vcas_v vocm_v vocm_err_mv iref_v
print tail_v cas_src_v tail_ma att_sink_ua ota_tail_ua rl_ua
print i_on_ua i_pd_ua fast_b_pd_v fast_b_on_v fast_b_run_v

* ----------------------------------------------------------------
* Fast-phase settling
* ----------------------------------------------------------------
* Time from the enable edge until vbg and vtail_dc stay within 5 mV of
* their settled levels up to the end of the fast phase. The switches in
* the users kick both lines when fast falls, which is not the bias
* block's settling.
let tg = time
let eg = abs(v(vbg) - vbg_v)
let et = abs(v(vtail_dc) - vtail_dc_v)
let n = length(tg)
let k = 0
let g_last = 0
let t_last = 0
while k < n
  if tg[k] > 1u
    if tg[k] < 1.15u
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
print vbg_err_mv vtail_dc_err_mv g_err_mv vtail_err_mv
print vbg_rise_ns vtail_dc_rise_ns vbg_settle_ns vtail_dc_settle_ns
.endc

.end
