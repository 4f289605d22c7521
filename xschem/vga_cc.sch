v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {----------------------------------------------------------------
vga_cc.sch   AC coupling to the core gates
----------------------------------------------------------------} -600 -900 0 0 0.4 0.4 {}
T {Ports
------------------------} -600 -700 0 0 0.35 0.35 {}
C {devices/ipin.sym} -560 -620 0 0 {name=p1 lab=a_p}
C {devices/ipin.sym} -560 -580 0 0 {name=p2 lab=a_n}
C {devices/opin.sym} -560 -540 0 0 {name=p3 lab=g_p}
C {devices/opin.sym} -560 -500 0 0 {name=p4 lab=g_n}
C {devices/ipin.sym} -560 -460 0 0 {name=p5 lab=vbg}
C {devices/ipin.sym} -560 -420 0 0 {name=p6 lab=fast}
C {devices/ipin.sym} -560 -380 0 0 {name=p7 lab=fast_b}
C {devices/iopin.sym} -560 -340 0 0 {name=p8 lab=vdd}
C {devices/iopin.sym} -560 -300 0 0 {name=p9 lab=vss}
T {Coupling capacitors
------------------------} -200 -700 0 0 0.35 0.35 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} -140 -560 0 0 {name=CCP model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} -140 -590 2 0 {name=l9 sig_type=std_logic lab=g_p}
C {devices/lab_pin.sym} -140 -530 2 0 {name=l10 sig_type=std_logic lab=a_p}
T {1.82 pF at the kit's 30 um limit,
bottom plate on the low-impedance side} -50 -580 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} -140 -400 0 0 {name=CCN model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} -140 -430 2 0 {name=l11 sig_type=std_logic lab=g_n}
C {devices/lab_pin.sym} -140 -370 2 0 {name=l12 sig_type=std_logic lab=a_n}
T {matches CCP} -50 -420 0 0 0.25 0.25 {}
T {Bias resistors
------------------------} -200 -280 0 0 0.35 0.35 {}
C {sky130_fd_pr/res_high_po.sym} -140 -140 0 0 {name=RBP model=res_high_po W=0.35 L=199.6 mult=1 spiceprefix=X}
C {devices/lab_pin.sym} -140 -170 2 0 {name=l13 sig_type=std_logic lab=g_p}
C {devices/lab_pin.sym} -140 -110 2 0 {name=l14 sig_type=std_logic lab=vbg}
C {devices/lab_pin.sym} -160 -140 0 0 {name=l15 sig_type=std_logic lab=vss}
T {200 kohm, corner near 0.4 MHz with Cc} -50 -160 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} -140 20 0 0 {name=RBN model=res_high_po W=0.35 L=199.6 mult=1 spiceprefix=X}
C {devices/lab_pin.sym} -140 -10 2 0 {name=l16 sig_type=std_logic lab=g_n}
C {devices/lab_pin.sym} -140 50 2 0 {name=l17 sig_type=std_logic lab=vbg}
C {devices/lab_pin.sym} -160 20 0 0 {name=l18 sig_type=std_logic lab=vss}
T {matches RBP} -50 0 0 0 0.25 0.25 {}
T {Fast switches
------------------------} 400 -700 0 0 0.35 0.35 {}
C {sky130_fd_pr/pfet_01v8.sym} 460 -560 0 0 {name=MWP L=0.15 W=100 nf=20 mult=1 ad=14.5 as=15.95 pd=105.8 ps=116.4 nrd=0.0029 nrs=0.0029 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 440 -560 0 0 {name=l19 sig_type=std_logic lab=fast_b}
C {devices/lab_pin.sym} 480 -530 2 0 {name=l20 sig_type=std_logic lab=g_p}
C {devices/lab_pin.sym} 480 -590 2 0 {name=l21 sig_type=std_logic lab=vbg}
C {devices/lab_pin.sym} 480 -560 2 0 {name=l22 sig_type=std_logic lab=vdd}
T {about 230 ohm at ss with both ends at
1.15 V, where body bias leaves little overdrive} 570 -580 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 460 -400 0 0 {name=MWN L=0.15 W=100 nf=20 mult=1 ad=14.5 as=15.95 pd=105.8 ps=116.4 nrd=0.0029 nrs=0.0029 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 440 -400 0 0 {name=l23 sig_type=std_logic lab=fast_b}
C {devices/lab_pin.sym} 480 -370 2 0 {name=l24 sig_type=std_logic lab=g_n}
C {devices/lab_pin.sym} 480 -430 2 0 {name=l25 sig_type=std_logic lab=vbg}
C {devices/lab_pin.sym} 480 -400 2 0 {name=l26 sig_type=std_logic lab=vdd}
T {matches MWP} 570 -420 0 0 0.25 0.25 {}
T {Charge-cancelling dummies
------------------------} 1000 -700 0 0 0.35 0.35 {}
C {sky130_fd_pr/pfet_01v8.sym} 1060 -560 0 0 {name=MDP L=0.15 W=50 nf=10 mult=1 ad=7.25 as=8.7 pd=52.9 ps=63.48 nrd=0.0058 nrs=0.0058 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1040 -560 0 0 {name=l31 sig_type=std_logic lab=fast}
C {devices/lab_pin.sym} 1080 -530 2 0 {name=l32 sig_type=std_logic lab=g_p}
C {devices/lab_pin.sym} 1080 -590 2 0 {name=l33 sig_type=std_logic lab=g_p}
C {devices/lab_pin.sym} 1080 -560 2 0 {name=l34 sig_type=std_logic lab=vdd}
T {half of MWP, shorted, driven by fast.
It takes back the channel charge and gate
feedthrough that MWP puts on g_p when it opens,
which would otherwise shift the core's common
mode for several Rb Cc time constants.} 1170 -600 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1060 -400 0 0 {name=MDN L=0.15 W=50 nf=10 mult=1 ad=7.25 as=8.7 pd=52.9 ps=63.48 nrd=0.0058 nrs=0.0058 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1040 -400 0 0 {name=l35 sig_type=std_logic lab=fast}
C {devices/lab_pin.sym} 1080 -370 2 0 {name=l36 sig_type=std_logic lab=g_n}
C {devices/lab_pin.sym} 1080 -430 2 0 {name=l37 sig_type=std_logic lab=g_n}
C {devices/lab_pin.sym} 1080 -400 2 0 {name=l38 sig_type=std_logic lab=vdd}
T {matches MDP} 1170 -420 0 0 0.25 0.25 {}
T {Wire loads
------------------------} 400 -280 0 0 0.35 0.35 {}
C {devices/capa.sym} 460 -140 0 0 {name=Cwbg m=1 value=30f}
C {devices/lab_pin.sym} 460 -170 2 0 {name=l27 sig_type=std_logic lab=vbg}
C {devices/lab_pin.sym} 460 -110 2 0 {name=l28 sig_type=std_logic lab=vss}
T {wire estimate} 550 -160 0 0 0.25 0.25 {}
C {devices/capa.sym} 460 0 0 0 {name=Cwfb m=1 value=30f}
C {devices/lab_pin.sym} 460 -30 2 0 {name=l29 sig_type=std_logic lab=fast_b}
C {devices/lab_pin.sym} 460 30 2 0 {name=l30 sig_type=std_logic lab=vss}
T {wire estimate} 550 -20 0 0 0.25 0.25 {}
