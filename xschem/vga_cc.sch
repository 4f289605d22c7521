v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------
vga_cc.sch   AC coupling to the core gates
------------------------------------------------------------} -700 -860 0 0 0.4 0.4 {}
T {Coupling, p side} -560 -620 0 0 0.35 0.35 {}
T {Coupling, n side} -560 20 0 0 0.35 0.35 {}
T {Gate bias and fast switches} -180 -620 0 0 0.35 0.35 {}
T {Charge dummies} 160 -620 0 0 0.35 0.35 {}
T {Dummy gate driver} -180 120 0 0 0.35 0.35 {}
T {Wire loads} 500 120 0 0 0.35 0.35 {}
T {Control and supply} -700 120 0 0 0.35 0.35 {}

N -600 -500 -330 -500 {lab=a_p}
N -270 -500 -100 -500 {lab=g_p}
N -100 -500 20 -500 {lab=g_p}
N 20 -500 220 -500 {lab=g_p}
N 220 -500 280 -500 {lab=g_p}
N 280 -500 400 -500 {lab=g_p}
N -100 -500 -100 -470 {lab=g_p}
N 20 -500 20 -470 {lab=g_p}
N 220 -500 220 -470 {lab=g_p}
N 220 -410 280 -410 {lab=g_p}
N 280 -410 280 -500 {lab=g_p}
N -100 -410 -100 -300 {lab=vbg}
N 20 -410 20 -300 {lab=vbg}
N -600 -300 -100 -300 {lab=vbg}
N -100 -300 20 -300 {lab=vbg}
N -100 -190 -100 -300 {lab=vbg}
N 20 -190 20 -300 {lab=vbg}
N -600 -100 -330 -100 {lab=a_n}
N -270 -100 -100 -100 {lab=g_n}
N -100 -100 20 -100 {lab=g_n}
N 20 -100 220 -100 {lab=g_n}
N 220 -100 280 -100 {lab=g_n}
N 280 -100 400 -100 {lab=g_n}
N -100 -130 -100 -100 {lab=g_n}
N 20 -130 20 -100 {lab=g_n}
N 220 -130 220 -100 {lab=g_n}
N 220 -190 280 -190 {lab=g_n}
N 280 -190 280 -100 {lab=g_n}
N -60 240 -60 290 {lab=fast_b}
N -60 290 -60 340 {lab=fast_b}
N -20 240 -60 240 {lab=fast_b}
N -20 340 -60 340 {lab=fast_b}
N -140 290 -60 290 {lab=fast_b}
N 20 270 20 290 {lab=fast_d}
N 20 290 20 310 {lab=fast_d}
N 20 290 120 290 {lab=fast_d}

C {devices/ipin.sym} -600 -500 0 0 {name=p1 lab=a_p}
C {devices/ipin.sym} -600 -100 0 0 {name=p2 lab=a_n}
C {devices/opin.sym} 400 -500 0 0 {name=p3 lab=g_p}
C {devices/opin.sym} 400 -100 0 0 {name=p4 lab=g_n}
C {devices/ipin.sym} -600 -300 0 0 {name=p5 lab=vbg}
C {devices/ipin.sym} -640 200 0 0 {name=p6 lab=fast}
C {devices/ipin.sym} -640 240 0 0 {name=p7 lab=fast_b}
C {devices/iopin.sym} -640 280 0 0 {name=p8 lab=vdd}
C {devices/iopin.sym} -640 320 0 0 {name=p9 lab=vss}
T {fast stays in the port list. The dummies
take their timing from fast_b instead.} -600 360 0 0 0.2 0.2 {}

C {sky130_fd_pr/cap_mim_m3_1.sym} -300 -500 1 0 {name=CCP model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
T {kit's largest single MIM, bottom plate
on the follower so that g sees little
substrate capacitance} -400 -460 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} -300 -100 1 0 {name=CCN model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
T {matches CCP} -400 -60 0 0 0.2 0.2 {}

C {sky130_fd_pr/res_high_po.sym} -100 -440 0 0 {name=RBP model=res_high_po W=0.35 L=199.6 mult=1 spiceprefix=X}
C {devices/lab_pin.sym} -120 -440 0 0 {name=l1 sig_type=std_logic lab=vss}
T {with Cc, a corner near 0.4 MHz
and a 0.4 us recovery} -240 -400 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} -100 -160 2 1 {name=RBN model=res_high_po W=0.35 L=199.6 mult=1 spiceprefix=X}
C {devices/lab_pin.sym} -120 -160 0 0 {name=l2 sig_type=std_logic lab=vss}
T {matches RBP} -240 -230 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8.sym} 0 -440 2 1 {name=MWP L=0.15 W=70 nf=14 mult=1 ad=10.15 as=11.6 pd=74.06 ps=84.64 nrd=0.00414 nrs=0.00414 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -20 -440 0 0 {name=l3 sig_type=std_logic lab=fast_b}
C {devices/lab_pin.sym} 20 -440 2 0 {name=l4 sig_type=std_logic lab=vdd}
T {holds g on vbg through the fast
phase at ss, and no wider, because its
charge and junctions on g cost gain at ff} 40 -400 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -160 0 0 {name=MWN L=0.15 W=70 nf=14 mult=1 ad=10.15 as=11.6 pd=74.06 ps=84.64 nrd=0.00414 nrs=0.00414 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -20 -160 0 0 {name=l5 sig_type=std_logic lab=fast_b}
C {devices/lab_pin.sym} 20 -160 2 0 {name=l6 sig_type=std_logic lab=vdd}
T {matches MWP} 40 -230 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8.sym} 200 -440 2 1 {name=MDP L=0.15 W=45.5 nf=13 mult=1 ad=7.105 as=7.105 pd=53.06 ps=53.06 nrd=0.00637 nrs=0.00637 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 180 -440 0 0 {name=l7 sig_type=std_logic lab=fast_d}
C {devices/lab_pin.sym} 220 -440 2 0 {name=l8 sig_type=std_logic lab=vdd}
T {takes back the share of MWP's charge
that lands on g_p when fast_b rises,
about two thirds of it at every corner} 300 -460 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 -160 0 0 {name=MDN L=0.15 W=45.5 nf=13 mult=1 ad=7.105 as=7.105 pd=53.06 ps=53.06 nrd=0.00637 nrs=0.00637 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 180 -160 0 0 {name=l9 sig_type=std_logic lab=fast_d}
C {devices/lab_pin.sym} 220 -160 2 0 {name=l10 sig_type=std_logic lab=vdd}
T {matches MDP} 300 -180 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8.sym} 0 240 0 0 {name=MIP L=0.15 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 210 2 0 {name=l11 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 240 2 0 {name=l12 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 340 0 0 {name=MIN L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 370 2 0 {name=l13 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 340 2 0 {name=l14 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -140 290 0 0 {name=l15 sig_type=std_logic lab=fast_b}
C {devices/lab_pin.sym} 120 290 2 0 {name=l16 sig_type=std_logic lab=fast_d}
T {The dummies must turn on only after the
switches are off, or their charge comes
from vbg through the closed switches.
Driven from fast_b, they follow it by
about 1 ns, which sets these sizes.} 60 320 0 0 0.2 0.2 {}

C {devices/capa.sym} 540 240 0 0 {name=Cwbg m=1 value=30f}
C {devices/lab_pin.sym} 540 210 2 0 {name=l17 sig_type=std_logic lab=vbg}
C {devices/lab_pin.sym} 540 270 2 0 {name=l18 sig_type=std_logic lab=vss}
C {devices/capa.sym} 680 240 0 0 {name=Cwfb m=1 value=30f}
C {devices/lab_pin.sym} 680 210 2 0 {name=l19 sig_type=std_logic lab=fast_b}
C {devices/lab_pin.sym} 680 270 2 0 {name=l20 sig_type=std_logic lab=vss}
T {estimates until the block is drawn} 520 300 0 0 0.2 0.2 {}
