* ---------------------------------------------------------------------------
* surround.spice : supply, reference, loads and controls
* ---------------------------------------------------------------------------
.param vicm=1.3 vcv=0 enable=1 fastlevel=0

* supply, metered at the macro's pin
vsup      vdd_bus  0        {vdd}
vmeter    vdd_bus  vdd      0

* reference current, mirrored from the macro's own supply
iref_src  ref      0        20u
xpref     ref      ref      vdd_bus  vdd_bus  sky130_fd_pr__pfet_01v8 L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpmir     iref     ref      vdd      vdd      sky130_fd_pr__pfet_01v8 L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* gain control through the DAC's 1 kohm
vvc       vc_src   0        {min(vcv, vdd)}
rvc       vc_src   vcont    1k

* 100 ohm differential source
rsp       sp       inp      50
rsn       sn       inn      50

* ADC load
clp       outp     0        250f
cln       outn     0        250f

* differential probes
eout      dout     0        outp  outn  1
ein       din      0        inp   inn   1
