v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {----------------------------------------------------------------
vga_cmfb.sch   output common-mode feedback OTA
----------------------------------------------------------------} -560 -520 0 0 0.4 0.4 {}
C {devices/ipin.sym} -300 -200 1 0 {name=p1 lab=outp}
C {devices/ipin.sym} -180 -200 1 0 {name=p2 lab=outn}
C {devices/ipin.sym} 300 0 0 1 {name=p3 lab=vocm}
C {devices/ipin.sym} 20 160 0 0 {name=p4 lab=vbo}
C {devices/ipin.sym} 1080 -130 0 1 {name=p5 lab=pwr_en}
C {devices/opin.sym} 1100 -160 0 0 {name=p6 lab=cm_out}
C {devices/iopin.sym} -540 260 0 1 {name=p7 lab=vdd}
C {devices/iopin.sym} -540 300 0 1 {name=p8 lab=vss}
T {Sense
--------------------} -380 -320 0 0 0.35 0.35 {}
C {sky130_fd_pr/res_high_po.sym} -300 -100 0 0 {name=RSP W=0.35 L=19.13 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} -320 -100 0 0 {name=l1 lab=vss}
C {sky130_fd_pr/res_high_po.sym} -180 -100 0 0 {name=RSN W=0.35 L=19.13 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} -200 -100 0 0 {name=l2 lab=vss}
N -300 -200 -300 -130 {lab=outp}
N -180 -200 -180 -130 {lab=outn}
N -300 -70 -300 0 {lab=cms}
N -180 -70 -180 0 {lab=cms}
N -300 0 -180 0 {lab=cms}
N -180 0 -20 0 {lab=cms}
C {devices/lab_pin.sym} -100 0 3 0 {name=l3 lab=cms}
T {about 20 kohm each, a light load on the
outputs that still averages them} -420 -20 0 0 0.25 0.25 {}
T {Pair and tail
--------------------} -40 -320 0 0 0.35 0.35 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MNINS L=0.15 W=16 nf=4 mult=1 ad=2.32 as=3.48 pd=17.16 ps=25.74 nrd=0.018125 nrs=0.018125 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 200 0 0 1 {name=MNINR L=0.15 W=16 nf=4 mult=1 ad=2.32 as=3.48 pd=17.16 ps=25.74 nrd=0.018125 nrs=0.018125 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 180 0 0 0 {name=l5 lab=vss}
N 220 0 300 0 {lab=vocm}
N 20 30 20 60 {lab=tail}
N 180 30 180 60 {lab=tail}
N 20 60 100 60 {lab=tail}
N 100 60 180 60 {lab=tail}
N 100 60 100 130 {lab=tail}
C {sky130_fd_pr/nfet_01v8.sym} 80 160 0 0 {name=MNTAIL L=0.5 W=4 nf=2 mult=1 ad=0.58 as=1.16 pd=4.58 ps=9.16 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 20 160 60 160 {lab=vbo}
C {devices/lab_pin.sym} 100 160 0 1 {name=l6 lab=vss}
C {devices/lab_pin.sym} 100 190 0 1 {name=l7 lab=vss}
C {devices/lab_pin.sym} 100 90 0 1 {name=l8 lab=tail}
T {wide and short, so that its low Vgs keeps
the tail out of triode at ss} -40 40 0 0 0.25 0.25 {}
T {matches MNINS} 230 40 0 0 0.25 0.25 {}
T {at the vbo diode's density, a quarter
of the old tail current per um less Vgs} 130 150 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -140 0 0 {name=MPLS L=0.25 W=16 nf=4 mult=1 ad=2.32 as=3.48 pd=17.16 ps=25.74 nrd=0.01812 nrs=0.01812 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -140 0 1 {name=l9 lab=vdd}
C {devices/lab_pin.sym} 20 -170 0 1 {name=l10 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 200 -140 0 1 {name=MPLR L=0.25 W=16 nf=4 mult=1 ad=2.32 as=3.48 pd=17.16 ps=25.74 nrd=0.01812 nrs=0.01812 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 180 -140 0 0 {name=l11 lab=vdd}
C {devices/lab_pin.sym} 180 -170 0 0 {name=l12 lab=vdd}
N 20 -30 20 -70 {lab=da}
N 20 -70 20 -110 {lab=da}
N -20 -140 -40 -140 {lab=da}
N -40 -140 -40 -70 {lab=da}
N -40 -70 20 -70 {lab=da}
N 180 -30 180 -70 {lab=db}
N 180 -70 180 -110 {lab=db}
N 220 -140 240 -140 {lab=db}
N 240 -140 240 -70 {lab=db}
N 240 -70 180 -70 {lab=db}
C {devices/lab_pin.sym} -40 -100 0 0 {name=l13 lab=da}
C {devices/lab_pin.sym} 240 -100 0 1 {name=l14 lab=db}
T {L 0.25 for matching, and short enough that
the pair keeps Vds at ss} -220 -250 0 0 0.25 0.25 {}
T {matches MPLS} 260 -180 0 0 0.25 0.25 {}
T {Output stage
--------------------} 460 -320 0 0 0.35 0.35 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 -140 0 1 {name=MPOR L=0.25 W=8 nf=2 mult=1 ad=1.16 as=2.32 pd=8.58 ps=17.16 nrd=0.03625 nrs=0.03625 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 520 -140 0 1 {name=l15 lab=db}
C {devices/lab_pin.sym} 480 -140 0 0 {name=l16 lab=vdd}
C {devices/lab_pin.sym} 480 -170 0 0 {name=l17 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 500 0 0 1 {name=MNMD L=0.5 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 480 0 0 0 {name=l18 lab=vss}
C {devices/lab_pin.sym} 480 30 0 0 {name=l19 lab=vss}
N 480 -110 480 -70 {lab=dn}
N 480 -70 480 -30 {lab=dn}
N 480 -70 560 -70 {lab=dn}
N 560 -70 560 0 {lab=dn}
N 520 0 560 0 {lab=dn}
N 560 0 680 0 {lab=dn}
C {devices/lab_pin.sym} 560 -40 0 1 {name=l32 lab=dn}
C {sky130_fd_pr/pfet_01v8.sym} 700 -140 0 0 {name=MPOS L=0.25 W=8 nf=2 mult=1 ad=1.16 as=2.32 pd=8.58 ps=17.16 nrd=0.03625 nrs=0.03625 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 680 -140 0 0 {name=l20 lab=da}
C {devices/lab_pin.sym} 720 -140 0 1 {name=l21 lab=vdd}
C {devices/lab_pin.sym} 720 -170 0 1 {name=l22 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 700 0 0 0 {name=MNMO L=0.5 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 0 0 1 {name=l23 lab=vss}
C {devices/lab_pin.sym} 720 30 0 1 {name=l24 lab=vss}
N 720 -110 720 -70 {lab=cm_out}
N 720 -70 720 -30 {lab=cm_out}
N 720 -70 860 -70 {lab=cm_out}
T {half of the loads, sets the
loop's gain} 360 -260 0 0 0.25 0.25 {}
T {long for matching, so cm_out
reaches 0.15 V} 420 60 0 0 0.25 0.25 {}
T {Compensation and power-down
--------------------} 820 -320 0 0 0.35 0.35 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 860 -40 0 0 {name=CCMP model=cap_mim_m3_1 W=12 L=12 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 860 -10 0 0 {name=l25 lab=vdd}
N 860 -70 860 -160 {lab=cm_out}
N 860 -160 1000 -160 {lab=cm_out}
N 1000 -160 1100 -160 {lab=cm_out}
C {sky130_fd_pr/pfet_01v8.sym} 1020 -130 2 0 {name=MPPU L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 1040 -130 1080 -130 {lab=pwr_en}
C {devices/lab_pin.sym} 1000 -130 0 0 {name=l26 lab=vdd}
C {devices/lab_pin.sym} 1000 -100 0 0 {name=l27 lab=vdd}
T {dominant pole on cm_out, sized for
about 65 degrees at every corner} 880 20 0 0 0.25 0.25 {}
T {minimum size, pulls cm_out to vdd
in power-down so the loads turn off} 1040 -80 0 0 0.25 0.25 {}
T {Wire loads
--------------------} -380 200 0 0 0.35 0.35 {}
C {devices/capa.sym} -300 300 0 0 {name=CWCMS m=1 value=20f}
C {devices/lab_pin.sym} -300 270 0 0 {name=l28 lab=cms}
C {devices/lab_pin.sym} -300 330 0 0 {name=l29 lab=vss}
C {devices/capa.sym} -160 300 0 0 {name=CWOUT m=1 value=30f}
C {devices/lab_pin.sym} -160 270 0 0 {name=l30 lab=cm_out}
C {devices/lab_pin.sym} -160 330 0 0 {name=l31 lab=vss}
T {wire estimates until the
block is drawn} -100 280 0 0 0.25 0.25 {}
