Echela VGA dead start on a rising supply
* ---------------------------------------------------------------------------
* startup.sp : supply ramp from 0 V, gain at vcont 0 afterwards
* ---------------------------------------------------------------------------
.include ../spice/vga.spice

.param vicm  = 1.3
.param tramp = 10u

* ---- supply and reference, rising together ---------------------------------
* The reference current and the TIA's common mode come up with the supply,
* as a real reference and TIA would, so neither lends the bias a start.
vsup      vdd_bus  0        pwl(0 0 {tramp} {vdd})
vmeter    vdd_bus  vdd      0
iref_src  ref      0        pwl(0 0 {tramp} 20u)
xpref     ref      ref      vdd_bus  vdd_bus  sky130_fd_pr__pfet_01v8 L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpmir     iref     ref      vdd      vdd      sky130_fd_pr__pfet_01v8 L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* ---- logic: pwr_en follows the supply, fast held low ------------------------
vpwr      pwr_src  0        pwl(0 0 {tramp} {vdd})
rpwr      pwr_src  pwr_en   200
rfst      fast     0        200

* ---- 10 MHz, 20 mV differential peak, on a rising common mode --------------
vcm       cm       0        pwl(0 0 {tramp} {vicm})
vsp       sp       cm       sin(0  10m 10e6)
vsn       sn       cm       sin(0 -10m 10e6)
rsp       sp       inp      50
rsn       sn       inn      50

* ---- gain control, ADC load ------------------------------------------------
vvc       vc_src   0        0
rvc       vc_src   vcont    1k
clp       outp     0        250f
cln       outn     0        250f

xdut      inp inn outp outn vcont iref pwr_en fast vdd 0 vga

.save inp inn outp outn vdd i(vmeter) xdut.xamp.vbn xdut.xamp.xbias.vcn xdut.xamp.xbias.vbp xdut.xamp.vtail

.control
* Every node starts at 0 V, with every source at 0 V or 0 A at t = 0. The
* gain is read over the last 1 us, 4 us after the ramp.
tran 1n 15u 0 0.5n uic
write startup.raw inp inn outp outn vdd i(vmeter) xdut.xamp.vbn xdut.xamp.xbias.vcn xdut.xamp.xbias.vbp xdut.xamp.vtail
.endc
.end
