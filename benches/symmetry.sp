Echela shunt device current through Vds = 0
* ---------------------------------------------------------------------------
* symmetry.sp : triode shunt alone, terminals driven antisymmetrically
* ---------------------------------------------------------------------------
* A single 300/0.15 triode shunt, as the first vga_att had, with the gate at
* the tt 12 dB vcont and the terminals at +vx/2 and -vx/2 about the
* attenuator's common mode. One copy has its body at vss, the other at the
* common mode. The third is the split shunt of vga_att, two 600/0.15 halves
* from each terminal to mid with 0.4 mA drawn from mid, so neither channel
* reaches Vds = 0.
.param vgate = 1.2788
.param vmid  = 0.55

vg    gate  0     {vgate}
vcm   cm    0     {vmid}
vx    x     0     0

* drive
ep    dp    cm    x  0   0.5
en    dn    cm    x  0  -0.5

* shunt, body at vss
vmvss dp    dvss  0
xmvss dvss  gate  dn  0   sky130_fd_pr__nfet_01v8 L=0.15 W=300 nf=60 ad=43.5 as=44.95 pd=317.4 ps=328
+ nrd=0.0009667 nrs=0.0009667 sa=0 sb=0 sd=0 mult=1

* shunt, body at the common mode
vmcm  dp    dcm   0
xmcm  dcm   gate  dn  cm  sky130_fd_pr__nfet_01v8 L=0.15 W=300 nf=60 ad=43.5 as=44.95 pd=317.4 ps=328
+ nrd=0.0009667 nrs=0.0009667 sa=0 sb=0 sd=0 mult=1

* split shunt with its DC sink
vmsp  dp    dsp   0
vmsn  dn    dsn   0
xmsp  dsp   gate  mid 0   sky130_fd_pr__nfet_01v8 L=0.15 W=600 nf=120 ad=87 as=88.45 pd=634.8 ps=645.4
+ nrd=0.0004833 nrs=0.0004833 sa=0 sb=0 sd=0 mult=1
xmsn  dsn   gate  mid 0   sky130_fd_pr__nfet_01v8 L=0.15 W=600 nf=120 ad=87 as=88.45 pd=634.8 ps=645.4
+ nrd=0.0004833 nrs=0.0004833 sa=0 sb=0 sd=0 mult=1
isink mid   0     0.4m

.control
dc vx -0.1 0.1 0.5m
let split = (i(vmsp) - i(vmsn)) / 2
write symmetry.raw v(x) i(vmvss) i(vmcm) split v(mid)
.endc
.end
