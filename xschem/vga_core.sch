v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {----------------------------------------------------------------
vga_core.sch   cascode gain core with squaring pair
----------------------------------------------------------------} -760 -900 0 0 0.4 0.4 {}
T {Ports
------------------------} -760 -720 0 0 0.35 0.35 {}
C {devices/ipin.sym} -720 -640 0 0 {name=p1 lab=g_p}
C {devices/ipin.sym} -720 -600 0 0 {name=p2 lab=g_n}
C {devices/opin.sym} -720 -560 0 0 {name=p3 lab=outp}
C {devices/opin.sym} -720 -520 0 0 {name=p4 lab=outn}
C {devices/ipin.sym} -720 -480 0 0 {name=p5 lab=vcas}
C {devices/ipin.sym} -720 -440 0 0 {name=p6 lab=vtail}
C {devices/opin.sym} -720 -400 0 0 {name=p7 lab=sq}
C {devices/iopin.sym} -720 -360 0 0 {name=p8 lab=vdd}
C {devices/iopin.sym} -720 -320 0 0 {name=p9 lab=vss}
T {Cascodes
------------------------} -80 -620 0 0 0.35 0.35 {}
C {sky130_fd_pr/nfet_01v8.sym} 40 -400 0 1 {name=M4 L=0.25 W=80 nf=8 mult=1 ad=11.6 as=14.5 pd=82.32 ps=102.9 nrd=0.0058 nrs=0.0058 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 360 -400 0 0 {name=M5 L=0.25 W=80 nf=8 mult=1 ad=11.6 as=14.5 pd=82.32 ps=102.9 nrd=0.0058 nrs=0.0058 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 20 -430 20 -480 {}
N 380 -430 380 -480 {}
N 60 -400 200 -400 {}
N 200 -400 340 -400 {}
C {devices/lab_pin.sym} 20 -480 0 0 {name=l1 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 380 -480 2 0 {name=l2 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 200 -400 3 0 {name=l3 sig_type=std_logic lab=vcas}
C {devices/lab_pin.sym} 20 -400 0 0 {name=l4 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 380 -400 2 0 {name=l5 sig_type=std_logic lab=vss}
T {0.25 um for the output resistance that
holds the fast corner's gain; vcas set
for 0.1 V over Vdsat on M1 at ff} -320 -480 0 0 0.25 0.25 {}
T {matches M4} 460 -480 0 0 0.25 0.25 {}
N 20 -370 20 -350 {}
N 20 -350 20 -330 {}
N 380 -370 380 -350 {}
N 380 -350 380 -330 {}
C {devices/lab_pin.sym} 20 -350 0 0 {name=l6 sig_type=std_logic lab=cas_p}
C {devices/lab_pin.sym} 380 -350 2 0 {name=l7 sig_type=std_logic lab=cas_n}
T {Input pair
------------------------} -320 -260 0 0 0.35 0.35 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -300 0 0 {name=M1 L=0.15 W=200 nf=40 mult=1 ad=29 as=30.45 pd=211.6 ps=222.2 nrd=0.00145 nrs=0.00145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 400 -300 0 1 {name=M2 L=0.15 W=200 nf=40 mult=1 ad=29 as=30.45 pd=211.6 ps=222.2 nrd=0.00145 nrs=0.00145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N -20 -300 -80 -300 {}
N 420 -300 480 -300 {}
C {devices/lab_pin.sym} -80 -300 0 0 {name=l8 sig_type=std_logic lab=g_p}
C {devices/lab_pin.sym} 480 -300 2 0 {name=l9 sig_type=std_logic lab=g_n}
C {devices/lab_pin.sym} 20 -300 2 0 {name=l10 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 380 -300 0 0 {name=l11 sig_type=std_logic lab=vss}
T {moderate inversion at 5 uA/um,
so gm follows Vgs closely} -320 -220 0 0 0.25 0.25 {}
T {matches M1, drawn
interdigitated with it} 460 -220 0 0 0.25 0.25 {}
N 20 -270 20 -240 {}
N 380 -270 380 -240 {}
N 20 -240 200 -240 {}
N 200 -240 380 -240 {}
N 200 -240 200 -200 {}
N 120 -200 200 -200 {}
N 200 -200 280 -200 {}
N 120 -200 120 -180 {}
N 280 -200 280 -180 {}
C {devices/lab_pin.sym} 200 -240 3 0 {name=l12 sig_type=std_logic lab=tail}
T {Tail
------------------------} -320 -100 0 0 0.35 0.35 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 -150 0 0 {name=M3a L=0.15 W=200 nf=20 mult=1 ad=29 as=31.9 pd=205.8 ps=226.4 nrd=0.00145 nrs=0.00145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 300 -150 0 1 {name=M3b L=0.15 W=200 nf=20 mult=1 ad=29 as=31.9 pd=205.8 ps=226.4 nrd=0.00145 nrs=0.00145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 120 -150 2 0 {name=l13 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 280 -150 0 0 {name=l14 sig_type=std_logic lab=vss}
N 120 -120 120 -100 {}
N 280 -120 280 -100 {}
N 120 -100 200 -100 {}
N 200 -100 280 -100 {}
C {devices/lab_pin.sym} 200 -100 1 0 {name=l15 sig_type=std_logic lab=vss}
N 80 -150 60 -150 {}
N 60 -150 60 -60 {}
N 60 -60 200 -60 {}
N 200 -60 340 -60 {}
N 340 -60 340 -150 {}
N 340 -150 320 -150 {}
C {devices/lab_pin.sym} 200 -60 1 0 {name=l16 sig_type=std_logic lab=vtail}
T {short and wide for most injection
gm per unit of gate capacitance} -320 -60 0 0 0.25 0.25 {}
T {half of the tail, placed on the
other side of the centre from M3a} 460 -60 0 0 0.25 0.25 {}
T {Squaring pair
------------------------} 600 -460 0 0 0.35 0.35 {}
C {sky130_fd_pr/nfet_01v8.sym} 640 -300 0 0 {name=M12 L=0.15 W=100 nf=20 mult=1 ad=14.5 as=15.95 pd=105.8 ps=116.4 nrd=0.002014 nrs=0.002014 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 840 -300 0 1 {name=M13 L=0.15 W=100 nf=20 mult=1 ad=14.5 as=15.95 pd=105.8 ps=116.4 nrd=0.002014 nrs=0.002014 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 -300 0 0 {name=l17 sig_type=std_logic lab=g_p}
C {devices/lab_pin.sym} 860 -300 2 0 {name=l18 sig_type=std_logic lab=g_n}
C {devices/lab_pin.sym} 660 -300 2 0 {name=l19 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 820 -300 0 0 {name=l20 sig_type=std_logic lab=vss}
N 660 -330 660 -360 {}
N 820 -330 820 -360 {}
N 660 -360 740 -360 {}
N 740 -360 820 -360 {}
C {devices/lab_pin.sym} 740 -360 3 0 {name=l21 sig_type=std_logic lab=vdd}
N 660 -270 660 -240 {}
N 820 -270 820 -240 {}
N 660 -240 740 -240 {}
N 740 -240 820 -240 {}
C {devices/lab_pin.sym} 740 -240 1 0 {name=l22 sig_type=std_logic lab=sq}
T {pair's length at a quarter of its
current density, set by the tail-ratio
sink in vga_inj, so gm/Id tracks the pair} 600 -200 0 0 0.25 0.25 {}
T {matches M12} 880 -340 0 0 0.25 0.25 {}
