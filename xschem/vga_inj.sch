v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {----------------------------------------------------------------
vga_inj.sch   IM2 injection into the tail gate
----------------------------------------------------------------} -440 -520 0 0 0.4 0.4 {}
C {devices/iopin.sym} -400 -100 0 1 {name=p1 lab=sq}
C {devices/opin.sym} 600 -100 0 0 {name=p2 lab=vtail}
C {devices/ipin.sym} 120 -260 0 0 {name=p3 lab=vtail_dc}
C {devices/ipin.sym} -560 80 0 0 {name=p8 lab=vtrep}
C {devices/ipin.sym} 240 -190 0 0 {name=p4 lab=fast}
C {devices/ipin.sym} 420 -40 0 0 {name=p5 lab=fast_b}
C {devices/iopin.sym} -400 200 0 1 {name=p6 lab=vdd}
C {devices/iopin.sym} -400 240 0 1 {name=p7 lab=vss}
T {Squaring load
--------------------} -360 -320 0 0 0.35 0.35 {}
C {sky130_fd_pr/res_high_po.sym} -300 -30 0 0 {name=R1 W=0.35 L=16 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} -320 -30 0 0 {name=l1 lab=vss}
C {devices/lab_pin.sym} -300 0 0 0 {name=l2 lab=vss}
N -400 -100 -300 -100 {lab=sq}
N -300 -100 -300 -60 {lab=sq}
N -300 -100 -160 -100 {lab=sq}
T {high, so that the sink and not R1
sets the squaring pair's current} -280 -10 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} -480 80 0 0 {name=MSQ L=0.15 W=50 nf=5 mult=1 ad=7.25 as=8.7 pd=52.9 ps=63.48 nrd=0.0058 nrs=0.0058 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N -560 80 -500 80 {lab=vtrep}
C {devices/lab_pin.sym} -460 50 0 1 {name=l14 lab=sq}
C {devices/lab_pin.sym} -460 110 0 1 {name=l15 lab=vss}
C {devices/lab_pin.sym} -460 80 0 1 {name=l16 lab=vss}
T {an eighth of the tail, M3's length and density:
the squaring pair runs at a quarter of the pair's
current density at every corner} -440 130 0 0 0.25 0.25 {}
T {Coupling and divider
--------------------} -160 -320 0 0 0.35 0.35 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} -130 -100 1 0 {name=Cinj1 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} -130 -160 1 0 {name=Cinj2 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} -130 -220 1 0 {name=Cinj3 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} -130 -40 1 0 {name=Cinj4 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
N -160 -220 -160 -40 {lab=sq}
N -100 -220 -100 -40 {lab=vtail}
T {bottom plates on sq; four units against Cdiv1 and M3's gate
give a coupling of about 0.83, set from the budget bench's parts
for the most cancellation at ss and ff that keeps tt's} -250 -270 0 0 0.25 0.25 {}
N -100 -100 -40 -100 {lab=vtail}
N -40 -100 20 -100 {lab=vtail}
N 20 -100 80 -100 {lab=vtail}
N 80 -100 200 -100 {lab=vtail}
C {sky130_fd_pr/cap_mim_m3_1.sym} -40 -70 0 0 {name=Cdiv1 model=cap_mim_m3_1 W=16 L=16 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} -40 -40 0 0 {name=l3 lab=vss}
T {divider with Cinj, and holds the tail gate at the
difference tone when the injection is removed} -80 -10 0 0 0.25 0.25 {}
T {Tail-gate bias and fast bypass
--------------------} 160 -320 0 0 0.35 0.35 {}
C {sky130_fd_pr/res_high_po.sym} 200 -190 0 0 {name=Rbt W=0.35 L=12.5 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 180 -190 0 0 {name=l6 lab=vss}
N 120 -260 200 -260 {lab=vtail_dc}
N 200 -260 200 -220 {lab=vtail_dc}
N 200 -260 320 -260 {lab=vtail_dc}
N 200 -160 200 -100 {lab=vtail}
C {sky130_fd_pr/nfet_01v8.sym} 300 -190 0 0 {name=Msw L=0.15 W=300 nf=30 mult=1 ad=43.5 as=44.95 pd=308.7 ps=319 nrd=0.0029 nrs=0.0029 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 -190 0 1 {name=l7 lab=vss}
N 240 -190 280 -190 {lab=fast}
N 320 -260 320 -220 {lab=vtail_dc}
N 320 -160 320 -100 {lab=vtail}
N 200 -100 320 -100 {lab=vtail}
N 320 -100 500 -100 {lab=vtail}
N 500 -100 600 -100 {lab=vtail}
T {about 50 kohm: with Cinj, Cdiv and M3 the corner sits
near 0.35 MHz, and the tail gate recovers from the sq
step at wake-up within the 500 ns} 120 -360 0 0 0.25 0.25 {}
T {nMOS for a node near 0.8 V, about
0.7 kohm at ss against the 8 pF of the divider} 340 -240 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 480 -40 0 0 {name=Mswd L=0.15 W=180 nf=18 mult=1 ad=26.1 as=27.55 pd=185.22 ps=195.51 nrd=0.00483 nrs=0.00483 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 500 -100 500 -70 {lab=vtail}
N 420 -40 460 -40 {lab=fast_b}
C {devices/lab_pin.sym} 500 -40 0 1 {name=l8 lab=vss}
C {devices/lab_pin.sym} 500 -10 0 1 {name=l9 lab=vtail}
T {cancels the share of Msw's charge that
stays on vtail, set on the wake bench} 520 10 0 0 0.25 0.25 {}
T {Wire loads
--------------------} -360 120 0 0 0.35 0.35 {}
C {devices/capa.sym} -160 220 0 0 {name=Cw1 m=1 value=30f}
C {devices/lab_pin.sym} -160 190 0 0 {name=l10 lab=sq}
C {devices/lab_pin.sym} -160 250 0 0 {name=l11 lab=vss}
C {devices/capa.sym} -40 220 0 0 {name=Cw2 m=1 value=20f}
C {devices/lab_pin.sym} -40 190 0 0 {name=l12 lab=vtail}
C {devices/lab_pin.sym} -40 250 0 0 {name=l13 lab=vss}
T {wire estimates until the
block is drawn} 20 200 0 0 0.25 0.25 {}
