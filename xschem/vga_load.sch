v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {----------------------------------------------------------------
vga_load.sch   output load resistors and pMOS sources
----------------------------------------------------------------} -320 -700 0 0 0.4 0.4 {}
T {Positive output} -40 -520 0 0 0.35 0.35 {}
T {Negative output} 400 -520 0 0 0.35 0.35 {}
N 0 -400 580 -400 {lab=vdd}
N 0 -400 0 -330 {lab=vdd}
N 140 -400 140 -330 {lab=vdd}
N 440 -400 440 -330 {lab=vdd}
N 580 -400 580 -330 {lab=vdd}
N 0 -270 0 -220 {lab=outp}
N 140 -270 140 -220 {lab=outp}
N -120 -220 140 -220 {lab=outp}
N 440 -270 440 -220 {lab=outn}
N 580 -270 580 -220 {lab=outn}
N 440 -220 700 -220 {lab=outn}
N 100 -300 100 -160 {lab=vpg}
N 100 -160 540 -160 {lab=vpg}
N 540 -160 540 -300 {lab=vpg}
N 320 -160 320 -100 {lab=vpg}
C {devices/iopin.sym} -120 -220 2 0 {name=p1 lab=outp}
C {devices/iopin.sym} 700 -220 0 0 {name=p2 lab=outn}
C {devices/ipin.sym} 320 -100 3 0 {name=p3 lab=vpg}
C {devices/iopin.sym} -120 -400 2 0 {name=p4 lab=vdd}
C {devices/iopin.sym} -120 -460 2 0 {name=p5 lab=vss}
N -120 -400 0 -400 {lab=vdd}
C {sky130_fd_pr/res_high_po.sym} 0 -300 0 0 {name=RLp
W=1.41
L=3.35
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} -20 -300 0 0 {name=l1 lab=vss}
T {sets the core's gain with the sources,
and the output pole with the 250 fF load} -300 -360 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 120 -300 0 0 {name=MP1
L=0.5
W=70
nf=14
mult=1
ad=10.15 as=11.6
pd=74.06 ps=84.64
nrd=0.002417 nrs=0.002417
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 140 -300 0 1 {name=l2 lab=vdd}
T {long for high ro against RL; they carry a fixed share (about 0.3)
of the tail because vocm follows the tail, so this width keeps
Vdsat near 0.3 V at ff with less drain capacitance} 160 -360 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 440 -300 0 0 {name=RLn
W=1.41
L=3.35
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 420 -300 0 0 {name=l3 lab=vss}
T {matches RLp} 360 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 560 -300 0 0 {name=MP2
L=0.5
W=70
nf=14
mult=1
ad=10.15 as=11.6
pd=74.06 ps=84.64
nrd=0.002417 nrs=0.002417
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 580 -300 0 1 {name=l4 lab=vdd}
T {matches MP1} 600 -260 0 0 0.2 0.2 {}
