* vga_core block testbench
* ----------------------------------------------------------------
* core.sp   gain core with its load and injection
* ----------------------------------------------------------------

.option num_threads=1
.option reltol=1e-4
.param vdd=1.8
.param tone=16m
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../../build/netlist/vga_core.spice
.include ../../build/netlist/vga_load.spice
.include ../../build/netlist/vga_inj.spice
.include ../../build/netlist/vga_cc.spice
.include ../../build/netlist/vga_cmfb.spice
.include ../../build/netlist/vga_bias.spice

* ----------------------------------------------------------------
* Supply, reference and logic
* ----------------------------------------------------------------
Vdd     vdd     0   {vdd}
Vss     vss     0   0
Iref    ref     0   20u
Xpref   ref ref vdd vdd   sky130_fd_pr__pfet_01v8 L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xpmir   iref ref vdd vdd  sky130_fd_pr__pfet_01v8 L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Vpwr    pwr_src 0   {vdd}
Rpwr    pwr_src pwr_en  1k
Vfast   fst_src 0   0
Rfast   fst_src fast    1k

* ----------------------------------------------------------------
* Two-tone drive at the follower outputs
* ----------------------------------------------------------------
* 100 ohm stands for the followers' output impedance at 0.5 mA.
Vp1     sp1     0       dc 0.4 ac 0.5 sin(0.4 {tone} 100meg)
Vp2     sp2     sp1     sin(0 {tone} 110meg)
Vn1     sn1     0       dc 0.4 ac 0.5 180 sin(0.4 {-tone} 100meg)
Vn2     sn2     sn1     sin(0 {-tone} 110meg)
Rsp     sp2     a_p     100
Rsn     sn2     a_n     100

* ----------------------------------------------------------------
* Device under test and its neighbours
* ----------------------------------------------------------------
Xcc     a_p a_n g_p g_n vbg fast fast_b vdd vss             vga_cc
Xcore   g_p g_n outp outn vcas vtail sq vdd vss             vga_core
Xload   outp outn vpg vdd vss                               vga_load
Xinj    sq vtail vtail_dc vtrep fast fast_b vdd vss               vga_inj
Xcmfb   outp outn vocm vbo pwr_en vpg vdd vss               vga_cmfb
Xbias   iref pwr_en fast vbn vbg vcas vtail_dc vtrep vocm vbo fast_b vdd vss vga_bias
Clp     outp    0   250f
Cln     outn    0   250f

* injection path probe
Iprobe  0       sq  dc 0 ac 0

.control
* ----------------------------------------------------------------
* Operating point
* ----------------------------------------------------------------
op
let vbg_v       = v(vbg)
let vcas_v      = v(vcas)
let vtail_dc_v  = v(vtail_dc)
let vpg_v       = v(vpg)
let tail_v      = v(xcore.tail)
let cas_src_v   = v(xcore.cas_p)
let out_cm_v    = (v(outp) + v(outn))/2
let sq_v        = v(sq)
let i_core_ma   = -1000*i(vdd)
let m3_margin_v = @m.xcore.xm3a.msky130_fd_pr__nfet_01v8[vds] - @m.xcore.xm3a.msky130_fd_pr__nfet_01v8[vdsat]
let m1_margin_v = @m.xcore.xm1.msky130_fd_pr__nfet_01v8[vds] - @m.xcore.xm1.msky130_fd_pr__nfet_01v8[vdsat]
let m4_margin_v = @m.xcore.xm4.msky130_fd_pr__nfet_01v8[vds] - @m.xcore.xm4.msky130_fd_pr__nfet_01v8[vdsat]
let mp_margin_v = abs(@m.xload.xmp1.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xload.xmp1.msky130_fd_pr__pfet_01v8[vdsat])
let i_m1_ma     = 1000*@m.xcore.xm1.msky130_fd_pr__nfet_01v8[id]
let i_sq_ma     = 1000*(@m.xcore.xm12.msky130_fd_pr__nfet_01v8[id] + @m.xcore.xm13.msky130_fd_pr__nfet_01v8[id])
let gm_m1_ms    = 1000*@m.xcore.xm1.msky130_fd_pr__nfet_01v8[gm]
let i_mp_ma     = 1000*@m.xload.xmp1.msky130_fd_pr__pfet_01v8[id]
let gds_mp_us   = 1e6*@m.xload.xmp1.msky130_fd_pr__pfet_01v8[gds]
let gds_m4_us   = 1e6*@m.xcore.xm4.msky130_fd_pr__nfet_01v8[gds]
print vbg_v vcas_v vtail_dc_v vpg_v tail_v cas_src_v out_cm_v sq_v
print i_core_ma i_m1_ma i_sq_ma gm_m1_ms i_mp_ma gds_mp_us gds_m4_us
print m3_margin_v m1_margin_v m4_margin_v mp_margin_v

* ----------------------------------------------------------------
* Small-signal gain and bandwidth
* ----------------------------------------------------------------
ac dec 40 1meg 10g
let gain = db((v(outp) - v(outn))/(v(g_p) - v(g_n)))
meas ac gain_db find gain at=10e6
let gain_3db = gain_db - 3
meas ac bw_hz when gain=gain_3db fall=last
let bw_mhz = bw_hz/1e6
print gain_db bw_mhz

* ----------------------------------------------------------------
* Injection path flatness
* ----------------------------------------------------------------
* Transimpedance from a current at sq to the tail gate, 10 to 220 MHz.
alter @Vp1[acmag]=0
alter @Vn1[acmag]=0
alter @Iprobe[acmag]=1
ac lin 211 10meg 220meg
let hinj = v(vtail)
let inj_mag_db = db(hinj)
let inj_ph_deg = 180/pi*cph(hinj)
let inj_db_spread  = maximum(inj_mag_db) - minimum(inj_mag_db)
let inj_deg_spread = maximum(inj_ph_deg) - minimum(inj_ph_deg)
let inj_ohm_10m    = abs(hinj[0])
let inj_ohm_210m   = abs(hinj[200])
let inj_deg_10m    = inj_ph_deg[0]
let inj_deg_210m   = inj_ph_deg[200]
print inj_ohm_10m inj_ohm_210m inj_deg_10m inj_deg_210m inj_db_spread inj_deg_spread
alter @Iprobe[acmag]=0

* ----------------------------------------------------------------
* Two-tone IM3
* ----------------------------------------------------------------
* 0.3 us of settling, then exactly 100 periods of the 10 MHz difference
* tone on a 20 ps grid, read bin by bin.
tran 20p 1.3u 0 20p
linearize v(outp) v(outn) v(g_p) v(g_n)
let t  = time[15000,64999]
let vo = v(outp)[15000,64999] - v(outn)[15000,64999]
let vg = v(g_p)[15000,64999] - v(g_n)[15000,64999]
let w  = 2*pi*10e6*t
let o90  = 2*sqrt(mean(vo*cos(9*w))^2  + mean(vo*sin(9*w))^2)
let o100 = 2*sqrt(mean(vo*cos(10*w))^2 + mean(vo*sin(10*w))^2)
let o110 = 2*sqrt(mean(vo*cos(11*w))^2 + mean(vo*sin(11*w))^2)
let o120 = 2*sqrt(mean(vo*cos(12*w))^2 + mean(vo*sin(12*w))^2)
let g100 = 2*sqrt(mean(vg*cos(10*w))^2 + mean(vg*sin(10*w))^2)
let g110 = 2*sqrt(mean(vg*cos(11*w))^2 + mean(vg*sin(11*w))^2)
let fund   = (o100 + o110)/2
let im3    = max(o90, o120)
let vin_mv = 1000*(g100 + g110)/2
let tone_out_mv = 1000*fund
let im3_lo_dbc  = db(o90/fund)
let im3_hi_dbc  = db(o120/fund)
let im3_dbc     = db(im3/fund)
let iip3_gate_mv = vin_mv*sqrt(fund/im3)
print vin_mv tone_out_mv im3_lo_dbc im3_hi_dbc im3_dbc iip3_gate_mv
.endc

.end
