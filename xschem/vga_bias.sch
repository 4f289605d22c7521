v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------
vga_bias.sch   bias references and power-down control
------------------------------------------------------------} -700 -320 0 0 0.4 0.4 {}

T {Ports} -700 -120 0 0 0.35 0.35 {}
C {devices/ipin.sym} -660 -60 0 0 {name=p1 lab=iref}
C {devices/ipin.sym} -660 -20 0 0 {name=p2 lab=pwr_en}
C {devices/ipin.sym} -660 20 0 0 {name=p3 lab=fast}
C {devices/opin.sym} -600 60 0 0 {name=p4 lab=vbn}
C {devices/opin.sym} -600 100 0 0 {name=p5 lab=vbg}
C {devices/opin.sym} -600 140 0 0 {name=p6 lab=vcas}
C {devices/opin.sym} -600 180 0 0 {name=p7 lab=vtail_dc}
C {devices/opin.sym} -600 200 0 0 {name=p13 lab=vtrep}
C {devices/opin.sym} -600 220 0 0 {name=p8 lab=vocm}
C {devices/opin.sym} -600 260 0 0 {name=p9 lab=vbo}
C {devices/opin.sym} -600 300 0 0 {name=p10 lab=fast_b}
C {devices/iopin.sym} -660 340 0 0 {name=p11 lab=vdd}
C {devices/iopin.sym} -660 380 0 0 {name=p12 lab=vss}

T {Reference and cascode generator} -320 -120 0 0 0.35 0.35 {}
T {The cascode loop (vcn into MNTURNC, vbp into MPCN) also rests
with no current, so the start-up group below must leave that state.} -320 -80 0 0 0.2 0.2 {}

N -300 100 -140 100 {lab=iref}
N -140 100 20 100 {lab=iref}
N -140 100 -140 170 {lab=iref}
N 20 100 20 170 {lab=iref}
N 20 230 20 290 {lab=ref_s}
N -140 230 -140 320 {lab=vbn}
N -140 320 -20 320 {lab=vbn}
N -140 320 -140 420 {lab=vbn}
C {devices/lab_pin.sym} -300 100 0 0 {name=l1 sig_type=std_logic lab=iref}
C {devices/lab_pin.sym} -140 420 0 0 {name=l2 sig_type=std_logic lab=vbn}

C {sky130_fd_pr/nfet_01v8.sym} -160 200 0 0 {name=MNREFSW L=0.15 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -180 200 0 0 {name=l3 sig_type=std_logic lab=pwr_en}
C {devices/lab_pin.sym} -140 200 2 0 {name=l4 sig_type=std_logic lab=vss}
T {gate path of the diode only, so its
drop costs nothing; opens iref in
power-down} -360 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 200 0 0 {name=MNREFC L=0.5 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -20 200 0 0 {name=l5 sig_type=std_logic lab=vcn}
C {devices/lab_pin.sym} 20 200 2 0 {name=l6 sig_type=std_logic lab=vss}
T {cascode of the same size as
MNREF, like every vcn cascode} 40 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 320 0 0 {name=MNREF L=0.5 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 350 0 0 {name=l7 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 320 2 0 {name=l8 sig_type=std_logic lab=vss}
T {the unit of every vbn mirror,
long for matching} 40 340 0 0 0.2 0.2 {}

N 320 90 320 130 {lab=vcn}
N 320 130 320 170 {lab=vcn}
N 280 200 260 200 {lab=vcn}
N 260 200 260 130 {lab=vcn}
N 260 130 320 130 {lab=vcn}
N 320 230 320 260 {lab=cn_s}
C {sky130_fd_pr/pfet_01v8.sym} 300 60 0 0 {name=MPCN L=0.5 W=10 nf=2 mult=1 ad=1.45 as=2.9 pd=10.58 ps=21.16 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 60 0 0 {name=l9 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 320 30 0 0 {name=l10 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 320 60 2 0 {name=l11 sig_type=std_logic lab=vdd}
T {half the unit current; vcn drives
gates only} 340 20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 200 0 0 {name=MNCN L=0.5 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 260 130 0 0 {name=l12 sig_type=std_logic lab=vcn}
C {devices/lab_pin.sym} 320 200 2 0 {name=l13 sig_type=std_logic lab=vss}
T {the cascodes' density, so vcn
is their Vgs plus RCN's drop} 340 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 320 290 0 0 {name=RCN model=res_high_po W=0.35 L=29.18 mult=1 spiceprefix=X}
C {devices/lab_pin.sym} 320 320 0 0 {name=l14 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 300 290 0 0 {name=l15 sig_type=std_logic lab=vss}
T {0.3 V puts every cascode source
above its mirror device's Vdsat} 340 280 0 0 0.2 0.2 {}

N 620 90 620 130 {lab=vbp}
N 620 130 620 170 {lab=vbp}
N 580 60 560 60 {lab=vbp}
N 560 60 560 130 {lab=vbp}
N 560 130 620 130 {lab=vbp}
N 620 230 620 290 {lab=turn_s}
C {sky130_fd_pr/pfet_01v8.sym} 600 60 0 0 {name=MPBP L=0.5 W=20 nf=4 mult=1 ad=2.9 as=4.35 pd=21.16 ps=31.74 nrd=0.0145 nrs=0.0145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 30 0 0 {name=l16 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 620 60 2 0 {name=l17 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 560 130 0 0 {name=l18 sig_type=std_logic lab=vbp}
T {vbp diode at 20 uA, the unit of
every pMOS mirror, long for matching} 640 20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 200 0 0 {name=MNTURNC L=0.5 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 580 200 0 0 {name=l19 sig_type=std_logic lab=vcn}
C {devices/lab_pin.sym} 620 200 2 0 {name=l20 sig_type=std_logic lab=vss}
T {matches MNREFC} 640 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 320 0 0 {name=MNTURN L=0.5 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 580 320 0 0 {name=l21 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 620 350 0 0 {name=l22 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 620 320 2 0 {name=l23 sig_type=std_logic lab=vss}
T {copies iref into the vbp diode} 640 310 0 0 0.2 0.2 {}

T {Start-up} -320 470 0 0 0.35 0.35 {}
N -280 590 -280 650 {lab=start_x}
C {sky130_fd_pr/nfet_01v8.sym} -300 560 0 0 {name=MNSTSW L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -280 530 0 0 {name=l24 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -320 560 0 0 {name=l25 sig_type=std_logic lab=pwr_en}
C {devices/lab_pin.sym} -280 560 2 0 {name=l26 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} -300 680 0 0 {name=MNSTART L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -320 680 0 0 {name=l27 sig_type=std_logic lab=iref}
C {devices/lab_pin.sym} -280 710 0 0 {name=l28 sig_type=std_logic lab=vcn}
C {devices/lab_pin.sym} -280 680 2 0 {name=l29 sig_type=std_logic lab=vss}
T {With no current the iref pin rises above vcn, and
MNSTART feeds vcn until the loop runs. Running, iref
sits below vcn and both devices carry only leakage,
so they are kept small.} -240 610 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 600 0 0 {name=MNKICK L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 570 0 0 {name=l30 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 280 600 0 0 {name=l31 sig_type=std_logic lab=fast_early}
C {devices/lab_pin.sym} 320 630 0 0 {name=l32 sig_type=std_logic lab=vcn}
C {devices/lab_pin.sym} 320 600 2 0 {name=l33 sig_type=std_logic lab=vss}
T {lifts vcn at every wake, so the
loop is up before the buffers need it} 340 590 0 0 0.2 0.2 {}

T {Mirror to vtail_dc} 860 -120 0 0 0.35 0.35 {}
N 920 90 920 130 {lab=vtail_dc}
N 920 130 920 170 {lab=vtail_dc}
N 880 320 860 320 {lab=vtail_dc}
N 860 320 860 130 {lab=vtail_dc}
N 860 130 920 130 {lab=vtail_dc}
N 920 130 1000 130 {lab=vtail_dc}
N 920 230 920 290 {lab=td_s}
C {devices/lab_pin.sym} 1000 130 2 0 {name=l34 sig_type=std_logic lab=vtail_dc}
C {sky130_fd_pr/pfet_01v8.sym} 900 60 0 0 {name=MPTD L=0.5 W=24 nf=4 mult=1 ad=3.48 as=5.22 pd=25.16 ps=37.74 nrd=0.01208 nrs=0.01208 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 880 60 0 0 {name=l35 sig_type=std_logic lab=vbt}
C {devices/lab_pin.sym} 920 30 0 0 {name=l36 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 920 60 2 0 {name=l37 sig_type=std_logic lab=vdd}
T {48 uA at tt, 1/40 of the tail, from the
constant-gm reference rather than vbp} 940 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 200 0 0 {name=MNTDC L=0.5 W=10 nf=2 mult=1 ad=1.45 as=2.9 pd=10.58 ps=21.16 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 880 200 0 0 {name=l38 sig_type=std_logic lab=vcn}
C {devices/lab_pin.sym} 920 200 2 0 {name=l39 sig_type=std_logic lab=vss}
T {holds MNTD's drain near the core
tail node's 0.28 V} 940 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 320 0 0 {name=MNTD L=0.15 W=10 nf=1 mult=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 350 0 0 {name=l40 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 920 320 2 0 {name=l41 sig_type=std_logic lab=vss}
T {1/40 replica of the tail M3
(two 200/0.15)} 940 310 0 0 0.2 0.2 {}

T {Vgs replicas for vbg, vcas and vocm} 1160 -120 0 0 0.35 0.35 {}
N 1220 90 1220 130 {lab=vbg}
N 1220 130 1220 170 {lab=vbg}
N 1180 320 1160 320 {lab=vbg}
N 1160 320 1160 130 {lab=vbg}
N 1160 130 1220 130 {lab=vbg}
N 1220 130 1300 130 {lab=vbg}
N 1220 230 1220 290 {lab=bg_x}
N 1220 350 1220 380 {lab=bg_t}
C {devices/lab_pin.sym} 1300 130 2 0 {name=l42 sig_type=std_logic lab=vbg}
C {sky130_fd_pr/pfet_01v8.sym} 1200 60 0 0 {name=MPBG L=0.5 W=100 nf=20 mult=1 ad=14.5 as=15.95 pd=105.8 ps=116.4 nrd=0.0029 nrs=0.0029 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1180 60 0 0 {name=l43 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 1220 30 0 0 {name=l44 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1220 60 2 0 {name=l45 sig_type=std_logic lab=vdd}
T {100 uA, 1/10 of M1} 1240 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 200 0 0 {name=MNBG4 L=0.15 W=5 nf=1 mult=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 nrd=0.058 nrs=0.058 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1180 200 0 0 {name=l46 sig_type=std_logic lab=vcas}
C {devices/lab_pin.sym} 1220 200 2 0 {name=l47 sig_type=std_logic lab=vss}
T {1/10 replica of the cascode M4,
so MNBG1 sees M1's drain level} 1240 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 320 0 0 {name=MNBG1 L=0.15 W=20 nf=4 mult=1 ad=2.9 as=4.35 pd=21.16 ps=31.74 nrd=0.0145 nrs=0.0145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 320 2 0 {name=l48 sig_type=std_logic lab=vss}
T {1/10 replica of M1} 1240 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1220 410 0 0 {name=RBGT model=res_high_po W=1.41 L=11.82 mult=1 spiceprefix=X}
C {devices/lab_pin.sym} 1220 440 0 0 {name=l49 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1200 410 0 0 {name=l50 sig_type=std_logic lab=vss}
T {the tail node's 0.28 V at 1/10
current, tracking M3's Vds} 1240 400 0 0 0.2 0.2 {}

N 1520 90 1520 130 {lab=vcas}
N 1520 130 1520 170 {lab=vcas}
N 1480 200 1460 200 {lab=vcas}
N 1460 200 1460 130 {lab=vcas}
N 1460 130 1520 130 {lab=vcas}
N 1520 130 1600 130 {lab=vcas}
N 1520 230 1520 260 {lab=cs_x}
C {devices/lab_pin.sym} 1600 130 2 0 {name=l51 sig_type=std_logic lab=vcas}
C {sky130_fd_pr/pfet_01v8.sym} 1500 60 0 0 {name=MPCS L=0.5 W=25 nf=5 mult=1 ad=4.35 as=4.35 pd=31.74 ps=31.74 nrd=0.0116 nrs=0.0116 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1480 60 0 0 {name=l52 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 1520 30 0 0 {name=l53 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1520 60 2 0 {name=l54 sig_type=std_logic lab=vdd}
T {25 uA, 1/40 of M4} 1540 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 200 0 0 {name=MNCS4 L=0.15 W=1.25 nf=1 mult=1 ad=0.3625 as=0.3625 pd=3.08 ps=3.08 nrd=0.232 nrs=0.232 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 200 2 0 {name=l55 sig_type=std_logic lab=vss}
T {1/40 replica of M4} 1540 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1520 290 0 0 {name=RCSX model=res_high_po W=1.41 L=112 mult=1 spiceprefix=X}
C {devices/lab_pin.sym} 1520 320 0 0 {name=l56 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1500 290 0 0 {name=l57 sig_type=std_logic lab=vss}
T {puts the cascode source where M1 keeps
0.1 V over Vdsat at ff and 0.15 V at tt} 1540 280 0 0 0.2 0.2 {}

N 1820 90 1820 130 {lab=vocm}
N 1820 130 1820 170 {lab=vocm}
N 1820 130 1940 130 {lab=vocm}
N 1940 120 1940 130 {lab=vocm}
N 1940 130 2020 130 {lab=vocm}
N 1820 230 1820 290 {lab=oc_t}
C {devices/lab_pin.sym} 2020 130 2 0 {name=l58 sig_type=std_logic lab=vocm}
C {sky130_fd_pr/res_high_po.sym} 1820 60 0 0 {name=RREP model=res_high_po W=1.41 L=129.06 mult=1 spiceprefix=X}
C {devices/lab_pin.sym} 1820 30 0 0 {name=l59 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1800 60 0 0 {name=l60 sig_type=std_logic lab=vss}
T {a scaled copy of RL: vocm is vdd less the
load's drop at a fixed share of the tail} 1840 20 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1940 90 2 1 {name=COCM model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1940 60 0 0 {name=l61 sig_type=std_logic lab=vdd}
T {ties vocm to vdd at high
frequency, as the load is} 1960 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 200 0 0 {name=MNOC L=0.15 W=6.4 nf=1 mult=1 ad=1.856 as=1.856 pd=13.38 ps=13.38 nrd=0.045 nrs=0.045 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1780 200 0 0 {name=l62 sig_type=std_logic lab=vtrep}
C {devices/lab_pin.sym} 1820 200 2 0 {name=l63 sig_type=std_logic lab=vss}
T {the tail's density, so RL carries about
0.7 of each side's current at every corner} 1840 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 320 0 0 {name=MNOCB L=0.5 W=7.5 nf=1 mult=1 ad=2.175 as=2.175 pd=15.58 ps=15.58 nrd=0.0387 nrs=0.0387 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1780 320 0 0 {name=l64 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 1820 350 0 0 {name=l65 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1820 320 2 0 {name=l66 sig_type=std_logic lab=vss}
T {in series, caps the drop near 0.8 V at ff
so that the cascodes keep their headroom} 1840 310 0 0 0.2 0.2 {}

T {OTA bias} 2160 -120 0 0 0.35 0.35 {}
N 2220 90 2220 130 {lab=vbo}
N 2220 130 2220 170 {lab=vbo}
N 2180 320 2160 320 {lab=vbo}
N 2160 320 2160 130 {lab=vbo}
N 2160 130 2220 130 {lab=vbo}
N 2220 130 2300 130 {lab=vbo}
N 2220 230 2220 290 {lab=bo_s}
C {devices/lab_pin.sym} 2300 130 2 0 {name=l67 sig_type=std_logic lab=vbo}
C {sky130_fd_pr/pfet_01v8.sym} 2200 60 0 0 {name=MPBO L=0.5 W=10 nf=2 mult=1 ad=1.45 as=2.9 pd=10.58 ps=21.16 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2180 60 0 0 {name=l68 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 2220 30 0 0 {name=l69 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2220 60 2 0 {name=l70 sig_type=std_logic lab=vdd}
T {10 uA, 1/4 of the CMFB tail} 2240 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2200 200 0 0 {name=MNBOC L=0.5 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2180 200 0 0 {name=l71 sig_type=std_logic lab=vcn}
C {devices/lab_pin.sym} 2220 200 2 0 {name=l72 sig_type=std_logic lab=vss}
T {matches MNCN} 2240 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2200 320 0 0 {name=MNBO L=0.5 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2220 350 0 0 {name=l73 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2220 320 2 0 {name=l74 sig_type=std_logic lab=vss}
T {1/4 replica of the CMFB tail
(8/0.5)} 2240 310 0 0 0.2 0.2 {}

T {Fast-phase buffers} -320 760 0 0 0.35 0.35 {}
T {Each buffer is a replica at five to ten times its slow branch's current,
switched on by fast_early. It sources 0.5 mA, which charges both Cc and
Cinj within the first tens of nanoseconds of the fast phase.} -320 800 0 0 0.2 0.2 {}
N 20 1030 20 1070 {lab=vbq}
N 20 1070 20 1110 {lab=vbq}
N -20 1000 -60 1000 {lab=vbq}
N -60 1000 -60 1070 {lab=vbq}
N -60 1070 20 1070 {lab=vbq}
N -140 1030 -140 1070 {lab=vbq}
N -140 1070 -60 1070 {lab=vbq}
N 20 1070 100 1070 {lab=vbq}
N 20 1170 20 1230 {lab=q_d}
C {devices/lab_pin.sym} 100 1070 2 0 {name=l75 sig_type=std_logic lab=vbq}
C {sky130_fd_pr/pfet_01v8.sym} -160 1000 0 0 {name=MPQPU L=0.15 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -180 1000 0 0 {name=l76 sig_type=std_logic lab=fast_early}
C {devices/lab_pin.sym} -140 970 0 0 {name=l77 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -140 1000 2 0 {name=l78 sig_type=std_logic lab=vdd}
T {holds the buffers off outside
fast_early} -320 1120 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1000 0 0 {name=MPQ L=0.35 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 970 0 0 {name=l79 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 1000 2 0 {name=l80 sig_type=std_logic lab=vdd}
T {1/10 of the buffer pMOS} 40 980 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1140 0 0 {name=MNQSW L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -20 1140 0 0 {name=l81 sig_type=std_logic lab=fast_early}
C {devices/lab_pin.sym} 20 1140 2 0 {name=l82 sig_type=std_logic lab=vss}
T {series switch, no current outside
fast_early} 40 1120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1260 0 0 {name=MNQ L=0.5 W=10 nf=2 mult=1 ad=1.45 as=2.9 pd=10.58 ps=21.16 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -20 1260 0 0 {name=l83 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 20 1290 0 0 {name=l84 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 1260 2 0 {name=l85 sig_type=std_logic lab=vss}
T {50 uA from vbn} 40 1250 0 0 0.2 0.2 {}

N 420 1030 420 1070 {lab=vbg}
N 420 1070 420 1110 {lab=vbg}
N 380 1260 360 1260 {lab=vbg}
N 360 1260 360 1070 {lab=vbg}
N 360 1070 420 1070 {lab=vbg}
N 420 1070 500 1070 {lab=vbg}
N 420 1170 420 1230 {lab=bgf_x}
N 420 1290 420 1320 {lab=bgf_t}
C {devices/lab_pin.sym} 500 1070 2 0 {name=l86 sig_type=std_logic lab=vbg}
C {sky130_fd_pr/pfet_01v8.sym} 400 1000 0 0 {name=MPBGF L=0.35 W=40 nf=8 mult=1 ad=5.8 as=7.25 pd=42.32 ps=52.9 nrd=0.00725 nrs=0.00725 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 380 1000 0 0 {name=l87 sig_type=std_logic lab=vbq}
C {devices/lab_pin.sym} 420 970 0 0 {name=l88 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 420 1000 2 0 {name=l89 sig_type=std_logic lab=vdd}
T {0.5 mA into vbg} 440 980 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 1140 0 0 {name=MNBG4F L=0.15 W=25 nf=5 mult=1 ad=4.35 as=4.35 pd=31.74 ps=31.74 nrd=0.0116 nrs=0.0116 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 380 1140 0 0 {name=l90 sig_type=std_logic lab=fast_early}
C {devices/lab_pin.sym} 420 1140 2 0 {name=l91 sig_type=std_logic lab=vss}
T {switch, and MNBG4's drop at
five times its size} 440 1120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 1260 0 0 {name=MNBG1F L=0.15 W=100 nf=20 mult=1 ad=14.5 as=15.95 pd=105.8 ps=116.4 nrd=0.0029 nrs=0.0029 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 1260 2 0 {name=l92 sig_type=std_logic lab=vss}
T {MNBG1's density at five times
its size} 440 1250 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 420 1350 0 0 {name=RBGTF model=res_high_po W=1.41 L=1.398 mult=1 spiceprefix=X}
C {devices/lab_pin.sym} 420 1380 0 0 {name=l93 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 400 1350 0 0 {name=l94 sig_type=std_logic lab=vss}
T {RBGT's drop at the buffer current} 440 1340 0 0 0.2 0.2 {}

N 720 1030 720 1070 {lab=vtail_dc}
N 720 1070 720 1110 {lab=vtail_dc}
N 680 1260 660 1260 {lab=vtail_dc}
N 660 1260 660 1070 {lab=vtail_dc}
N 660 1070 720 1070 {lab=vtail_dc}
N 720 1070 800 1070 {lab=vtail_dc}
N 720 1170 720 1230 {lab=tdf_s}
C {devices/lab_pin.sym} 800 1070 2 0 {name=l95 sig_type=std_logic lab=vtail_dc}
C {sky130_fd_pr/pfet_01v8.sym} 700 1000 0 0 {name=MPTDF L=0.35 W=40 nf=8 mult=1 ad=5.8 as=7.25 pd=42.32 ps=52.9 nrd=0.00725 nrs=0.00725 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 680 1000 0 0 {name=l96 sig_type=std_logic lab=vbq}
C {devices/lab_pin.sym} 720 970 0 0 {name=l97 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 720 1000 2 0 {name=l98 sig_type=std_logic lab=vdd}
T {matches MPBGF} 740 980 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 1140 0 0 {name=MNTDCF L=0.5 W=100 nf=10 mult=1 ad=14.5 as=17.4 pd=102.9 ps=123.5 nrd=0.0029 nrs=0.0029 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 680 1140 0 0 {name=l99 sig_type=std_logic lab=fast_early}
C {devices/lab_pin.sym} 720 1140 2 0 {name=l100 sig_type=std_logic lab=vss}
T {switch, and MNTDC's drop at
the buffer current} 740 1120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 1260 0 0 {name=MNTDF L=0.15 W=100 nf=10 mult=1 ad=14.5 as=17.4 pd=102.9 ps=123.5 nrd=0.0029 nrs=0.0029 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 1290 0 0 {name=l101 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 720 1260 2 0 {name=l102 sig_type=std_logic lab=vss}
T {MNTD's density at ten times
its size} 740 1250 0 0 0.2 0.2 {}

T {Power-down switches} 1100 760 0 0 0.35 0.35 {}
T {Each bias line is pulled to its rail in power-down, so no mirror
conducts. The switches carry no current, and minimum width
keeps their leakage and load on the lines small.} 1100 800 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1140 960 0 0 {name=MNPDBN L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1160 930 0 0 {name=l103 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 1120 960 0 0 {name=l104 sig_type=std_logic lab=pwr_off}
C {devices/lab_pin.sym} 1160 990 0 0 {name=l105 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1160 960 2 0 {name=l106 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1340 960 0 0 {name=MNPDCN L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1360 930 0 0 {name=l107 sig_type=std_logic lab=vcn}
C {devices/lab_pin.sym} 1320 960 0 0 {name=l108 sig_type=std_logic lab=pwr_off}
C {devices/lab_pin.sym} 1360 990 0 0 {name=l109 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1360 960 2 0 {name=l110 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1540 960 0 0 {name=MNPDBO L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1560 930 0 0 {name=l111 sig_type=std_logic lab=vbo}
C {devices/lab_pin.sym} 1520 960 0 0 {name=l112 sig_type=std_logic lab=pwr_off}
C {devices/lab_pin.sym} 1560 990 0 0 {name=l113 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1560 960 2 0 {name=l114 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1740 960 0 0 {name=MNPDTD L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1760 930 0 0 {name=l115 sig_type=std_logic lab=vtail_dc}
C {devices/lab_pin.sym} 1720 960 0 0 {name=l116 sig_type=std_logic lab=pwr_off}
C {devices/lab_pin.sym} 1760 990 0 0 {name=l117 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1760 960 2 0 {name=l118 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1140 1160 0 0 {name=MNPDBG L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1160 1130 0 0 {name=l119 sig_type=std_logic lab=vbg}
C {devices/lab_pin.sym} 1120 1160 0 0 {name=l120 sig_type=std_logic lab=pwr_off}
C {devices/lab_pin.sym} 1160 1190 0 0 {name=l121 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1160 1160 2 0 {name=l122 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1340 1160 0 0 {name=MNPDCS L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1360 1130 0 0 {name=l123 sig_type=std_logic lab=vcas}
C {devices/lab_pin.sym} 1320 1160 0 0 {name=l124 sig_type=std_logic lab=pwr_off}
C {devices/lab_pin.sym} 1360 1190 0 0 {name=l125 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1360 1160 2 0 {name=l126 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1540 1160 0 0 {name=MPPUBP L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1560 1130 0 0 {name=l127 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1520 1160 0 0 {name=l128 sig_type=std_logic lab=pwr_en}
C {devices/lab_pin.sym} 1560 1190 0 0 {name=l129 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 1560 1160 2 0 {name=l130 sig_type=std_logic lab=vdd}
T {vbp to vdd, so every
pMOS mirror is off} 1580 1180 0 0 0.2 0.2 {}

T {Logic} -320 1480 0 0 0.35 0.35 {}
N 20 1580 20 1600 {lab=pwr_off}
N 20 1600 20 1620 {lab=pwr_off}
N -20 1550 -60 1550 {lab=pwr_en}
N -60 1550 -60 1600 {lab=pwr_en}
N -60 1600 -60 1650 {lab=pwr_en}
N -60 1650 -20 1650 {lab=pwr_en}
N -100 1600 -60 1600 {lab=pwr_en}
N 20 1600 100 1600 {lab=pwr_off}
C {devices/lab_pin.sym} -100 1600 0 0 {name=l131 sig_type=std_logic lab=pwr_en}
C {devices/lab_pin.sym} 100 1600 2 0 {name=l132 sig_type=std_logic lab=pwr_off}
C {sky130_fd_pr/pfet_01v8.sym} 0 1550 0 0 {name=MPINV L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1520 0 0 {name=l133 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 1550 2 0 {name=l134 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 1650 0 0 {name=MNINV L=0.15 W=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1680 0 0 {name=l135 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 1650 2 0 {name=l136 sig_type=std_logic lab=vss}
T {drives only the six
power-down gates} -40 1700 0 0 0.2 0.2 {}

N 320 1580 320 1610 {lab=fast_b}
N 320 1610 320 1640 {lab=fast_b}
N 470 1580 470 1610 {lab=fast_b}
N 320 1610 470 1610 {lab=fast_b}
N 470 1610 540 1610 {lab=fast_b}
N 320 1700 320 1760 {lab=nand_x}
N 280 1550 260 1550 {lab=fast}
N 260 1550 260 1610 {lab=fast}
N 260 1610 260 1670 {lab=fast}
N 260 1670 280 1670 {lab=fast}
C {devices/lab_pin.sym} 260 1610 0 0 {name=l137 sig_type=std_logic lab=fast}
C {devices/lab_pin.sym} 540 1610 2 0 {name=l138 sig_type=std_logic lab=fast_b}
C {sky130_fd_pr/pfet_01v8.sym} 300 1550 0 0 {name=MPNANDF L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 1520 0 0 {name=l139 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 320 1550 2 0 {name=l140 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 450 1550 0 0 {name=MPNANDE L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 430 1550 0 0 {name=l141 sig_type=std_logic lab=pwr_en}
C {devices/lab_pin.sym} 470 1520 0 0 {name=l142 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 470 1550 2 0 {name=l143 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 300 1670 0 0 {name=MNNANDF L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 1670 2 0 {name=l144 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 300 1790 0 0 {name=MNNANDE L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 1790 0 0 {name=l145 sig_type=std_logic lab=pwr_en}
C {devices/lab_pin.sym} 320 1820 0 0 {name=l146 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 320 1790 2 0 {name=l147 sig_type=std_logic lab=vss}
T {fast_b drives every switch gate in
vga_cc and vga_inj (about 0.4 pF)} 360 1700 0 0 0.2 0.2 {}

N 720 1580 720 1600 {lab=fast_on}
N 720 1600 720 1620 {lab=fast_on}
N 680 1550 660 1550 {lab=fast_b}
N 660 1550 660 1600 {lab=fast_b}
N 660 1600 660 1650 {lab=fast_b}
N 660 1650 680 1650 {lab=fast_b}
N 620 1600 660 1600 {lab=fast_b}
N 720 1600 870 1600 {lab=fast_on}
C {devices/lab_pin.sym} 620 1600 0 0 {name=l148 sig_type=std_logic lab=fast_b}
C {sky130_fd_pr/pfet_01v8.sym} 700 1550 0 0 {name=MPFAST L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 1520 0 0 {name=l149 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 720 1550 2 0 {name=l150 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 700 1650 0 0 {name=MNFAST L=0.15 W=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 1680 0 0 {name=l151 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 720 1650 2 0 {name=l152 sig_type=std_logic lab=vss}
T {drives only the delay} 660 1700 0 0 0.2 0.2 {}

N 930 1600 980 1600 {lab=dly}
N 980 1600 980 1630 {lab=dly}
N 980 1600 1060 1600 {lab=dly}
C {sky130_fd_pr/res_high_po.sym} 900 1600 3 0 {name=RDLY model=res_high_po W=0.35 L=70 mult=1 spiceprefix=X}
C {devices/lab_pin.sym} 900 1620 0 0 {name=l153 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 980 1660 0 0 {name=CDLY model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 980 1690 0 0 {name=l154 sig_type=std_logic lab=vss}
T {RDLY CDLY set the length of fast_early, sized
so that the buffers still charge Cc and Cinj
with the passives low at ss (66 ns there,
108 ns with them high)} 860 1720 0 0 0.2 0.2 {}

N 1120 1580 1120 1600 {lab=dly_b}
N 1120 1600 1120 1620 {lab=dly_b}
N 1080 1550 1060 1550 {lab=dly}
N 1060 1550 1060 1600 {lab=dly}
N 1060 1600 1060 1650 {lab=dly}
N 1060 1650 1080 1650 {lab=dly}
N 1120 1600 1200 1600 {lab=dly_b}
C {sky130_fd_pr/pfet_01v8.sym} 1100 1550 0 0 {name=MPDLY1 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1120 1520 0 0 {name=l155 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1120 1550 2 0 {name=l156 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1100 1650 0 0 {name=MNDLY1 L=0.15 W=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1120 1680 0 0 {name=l157 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1120 1650 2 0 {name=l158 sig_type=std_logic lab=vss}

N 1260 1580 1260 1600 {lab=fast_late}
N 1260 1600 1260 1620 {lab=fast_late}
N 1220 1550 1200 1550 {lab=dly_b}
N 1200 1550 1200 1600 {lab=dly_b}
N 1200 1600 1200 1650 {lab=dly_b}
N 1200 1650 1220 1650 {lab=dly_b}
N 1260 1600 1340 1600 {lab=fast_late}
C {devices/lab_pin.sym} 1340 1600 2 0 {name=l159 sig_type=std_logic lab=fast_late}
C {sky130_fd_pr/pfet_01v8.sym} 1240 1550 0 0 {name=MPDLY2 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1260 1520 0 0 {name=l160 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1260 1550 2 0 {name=l161 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1240 1650 0 0 {name=MNDLY2 L=0.15 W=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1260 1680 0 0 {name=l162 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1260 1650 2 0 {name=l163 sig_type=std_logic lab=vss}
T {two stages square the RC edge} 1080 1700 0 0 0.2 0.2 {}

N 1520 1580 1520 1640 {lab=nor_x}
N 1520 1700 1520 1730 {lab=fast_early}
N 1520 1730 1520 1760 {lab=fast_early}
N 1520 1730 1670 1730 {lab=fast_early}
N 1670 1730 1670 1760 {lab=fast_early}
N 1670 1730 1750 1730 {lab=fast_early}
C {devices/lab_pin.sym} 1750 1730 2 0 {name=l164 sig_type=std_logic lab=fast_early}
C {sky130_fd_pr/pfet_01v8.sym} 1500 1550 0 0 {name=MPNORB L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1480 1550 0 0 {name=l165 sig_type=std_logic lab=fast_b}
C {devices/lab_pin.sym} 1520 1520 0 0 {name=l166 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1520 1550 2 0 {name=l167 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1500 1670 0 0 {name=MPNORL L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1480 1670 0 0 {name=l168 sig_type=std_logic lab=fast_late}
C {devices/lab_pin.sym} 1520 1670 2 0 {name=l169 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1500 1790 0 0 {name=MNNORB L=0.15 W=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1480 1790 0 0 {name=l170 sig_type=std_logic lab=fast_b}
C {devices/lab_pin.sym} 1520 1820 0 0 {name=l171 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1520 1790 2 0 {name=l172 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1650 1790 0 0 {name=MNNORL L=0.15 W=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1630 1790 0 0 {name=l173 sig_type=std_logic lab=fast_late}
C {devices/lab_pin.sym} 1670 1820 0 0 {name=l174 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1670 1790 2 0 {name=l175 sig_type=std_logic lab=vss}
T {fast_early is high from the start of fast
until the delay ends; the series pMOS are
twice as wide to balance the edges} 1700 1620 0 0 0.2 0.2 {}

T {Wire loads} -320 1900 0 0 0.35 0.35 {}
T {estimates until the block is drawn} -320 1940 0 0 0.2 0.2 {}
C {devices/capa.sym} -280 2040 0 0 {name=CWBN m=1 value=50f}
C {devices/lab_pin.sym} -280 2010 2 0 {name=l176 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} -280 2070 2 0 {name=l177 sig_type=std_logic lab=vss}
C {devices/capa.sym} -160 2040 0 0 {name=CWBG m=1 value=50f}
C {devices/lab_pin.sym} -160 2010 2 0 {name=l178 sig_type=std_logic lab=vbg}
C {devices/lab_pin.sym} -160 2070 2 0 {name=l179 sig_type=std_logic lab=vss}
C {devices/capa.sym} -40 2040 0 0 {name=CWCAS m=1 value=30f}
C {devices/lab_pin.sym} -40 2010 2 0 {name=l180 sig_type=std_logic lab=vcas}
C {devices/lab_pin.sym} -40 2070 2 0 {name=l181 sig_type=std_logic lab=vss}
C {devices/capa.sym} 80 2040 0 0 {name=CWTD m=1 value=50f}
C {devices/lab_pin.sym} 80 2010 2 0 {name=l182 sig_type=std_logic lab=vtail_dc}
C {devices/lab_pin.sym} 80 2070 2 0 {name=l183 sig_type=std_logic lab=vss}
C {devices/capa.sym} 200 2040 0 0 {name=CWOCM m=1 value=30f}
C {devices/lab_pin.sym} 200 2010 2 0 {name=l184 sig_type=std_logic lab=vocm}
C {devices/lab_pin.sym} 200 2070 2 0 {name=l185 sig_type=std_logic lab=vss}
C {devices/capa.sym} 320 2040 0 0 {name=CWBO m=1 value=30f}
C {devices/lab_pin.sym} 320 2010 2 0 {name=l186 sig_type=std_logic lab=vbo}
C {devices/lab_pin.sym} 320 2070 2 0 {name=l187 sig_type=std_logic lab=vss}
C {devices/capa.sym} 440 2040 0 0 {name=CWFB m=1 value=30f}
C {devices/lab_pin.sym} 440 2010 2 0 {name=l188 sig_type=std_logic lab=fast_b}
C {devices/lab_pin.sym} 440 2070 2 0 {name=l189 sig_type=std_logic lab=vss}
C {devices/capa.sym} 560 2040 0 0 {name=CWBP m=1 value=20f}
C {devices/lab_pin.sym} 560 2010 2 0 {name=l190 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 560 2070 2 0 {name=l191 sig_type=std_logic lab=vss}
C {devices/capa.sym} 680 2040 0 0 {name=CWCN m=1 value=20f}
C {devices/lab_pin.sym} 680 2010 2 0 {name=l192 sig_type=std_logic lab=vcn}
C {devices/lab_pin.sym} 680 2070 2 0 {name=l193 sig_type=std_logic lab=vss}

C {devices/lab_wire.sym} 20 260 3 0 {name=l194 sig_type=std_logic lab=ref_s}
C {devices/lab_wire.sym} 320 250 3 0 {name=l195 sig_type=std_logic lab=cn_s}
C {devices/lab_wire.sym} 620 260 3 0 {name=l196 sig_type=std_logic lab=turn_s}
C {devices/lab_wire.sym} -280 620 3 0 {name=l197 sig_type=std_logic lab=start_x}
C {devices/lab_wire.sym} 920 260 3 0 {name=l198 sig_type=std_logic lab=td_s}
C {devices/lab_wire.sym} 1220 260 3 0 {name=l199 sig_type=std_logic lab=bg_x}
C {devices/lab_wire.sym} 1220 365 3 0 {name=l200 sig_type=std_logic lab=bg_t}
C {devices/lab_wire.sym} 1520 245 3 0 {name=l201 sig_type=std_logic lab=cs_x}
C {devices/lab_wire.sym} 1820 260 3 0 {name=l202 sig_type=std_logic lab=oc_t}
C {devices/lab_wire.sym} 2220 260 3 0 {name=l203 sig_type=std_logic lab=bo_s}
C {devices/lab_wire.sym} 20 1200 3 0 {name=l204 sig_type=std_logic lab=q_d}
C {devices/lab_wire.sym} 420 1200 3 0 {name=l205 sig_type=std_logic lab=bgf_x}
C {devices/lab_wire.sym} 420 1305 3 0 {name=l206 sig_type=std_logic lab=bgf_t}
C {devices/lab_wire.sym} 720 1200 3 0 {name=l207 sig_type=std_logic lab=tdf_s}
C {devices/lab_wire.sym} 320 1730 3 0 {name=l208 sig_type=std_logic lab=nand_x}
C {devices/lab_wire.sym} 800 1600 0 0 {name=l209 sig_type=std_logic lab=fast_on}
C {devices/lab_wire.sym} 1020 1600 0 0 {name=l210 sig_type=std_logic lab=dly}
C {devices/lab_wire.sym} 1160 1600 0 0 {name=l211 sig_type=std_logic lab=dly_b}
C {devices/lab_wire.sym} 1520 1610 3 0 {name=l212 sig_type=std_logic lab=nor_x}
T {Constant-gm reference for the tail} 2600 -120 0 0 0.35 0.35 {}
T {The tail current falls as 1 / (mu Cox R^2), so the pair's gm times RL, and with it
the maximum gain, holds at the cold corner instead of rising 2.3 dB there.
The attenuator then works at one point at 12 dB and the chain's cubic follows
the injection. About 0.6 times the tt current at ss and 1.5 times at ff} 2600 -80 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2700 60 0 0 {name=MPBMB L=0.5 W=20 nf=4 mult=1 ad=2.9 as=4.35 pd=21.16 ps=31.74 nrd=0.0145 nrs=0.0145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2720 30 0 1 {name=l300 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2720 60 0 1 {name=l301 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2720 90 0 1 {name=l302 sig_type=std_logic lab=vbt}
C {devices/lab_pin.sym} 2680 60 0 0 {name=l303 sig_type=std_logic lab=vbt}
T {as MPBP, so vbt sits near vbp at tt} 2740 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2900 60 0 0 {name=MPBMA L=0.5 W=20 nf=4 mult=1 ad=2.9 as=4.35 pd=21.16 ps=31.74 nrd=0.0145 nrs=0.0145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2920 30 0 1 {name=l304 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2920 60 0 1 {name=l305 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2920 90 0 1 {name=l306 sig_type=std_logic lab=bm_a}
C {devices/lab_pin.sym} 2880 60 0 0 {name=l307 sig_type=std_logic lab=vbt}
C {sky130_fd_pr/nfet_01v8.sym} 2700 200 0 0 {name=MNBMB L=4 W=8 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.03625 nrs=0.03625 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2720 170 0 1 {name=l308 sig_type=std_logic lab=vbt}
C {devices/lab_pin.sym} 2720 200 0 1 {name=l309 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2720 230 0 1 {name=l310 sig_type=std_logic lab=bm_s}
C {devices/lab_pin.sym} 2680 200 0 0 {name=l311 sig_type=std_logic lab=bm_a}
T {four times MNBMA; long and narrow, so both stay
in strong inversion, where the 1 / mu law holds} 2460 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2900 200 0 0 {name=MNBMA L=4 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2920 170 0 1 {name=l312 sig_type=std_logic lab=bm_a}
C {devices/lab_pin.sym} 2920 200 0 1 {name=l313 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2920 230 0 1 {name=l314 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2880 200 0 0 {name=l315 sig_type=std_logic lab=bm_a}
C {sky130_fd_pr/res_high_po.sym} 2720 320 0 0 {name=RBM W=0.35 L=8 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2720 290 0 1 {name=l316 sig_type=std_logic lab=bm_s}
C {devices/lab_pin.sym} 2720 350 0 1 {name=l317 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2700 320 0 0 {name=l318 sig_type=std_logic lab=vss}
T {41 uA at tt; the same poly as RL,
so the gain tracks it} 2740 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3100 60 0 0 {name=MPBMS L=0.5 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3120 30 0 1 {name=l319 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 3120 60 0 1 {name=l320 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 3120 90 0 1 {name=l321 sig_type=std_logic lab=bm_a}
C {devices/lab_pin.sym} 3080 60 0 0 {name=l322 sig_type=std_logic lab=vbp}
T {about 1 uA from iref's mirror into MNBMA, which starts
the loop out of its zero-current state once vbp runs} 3140 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3100 200 0 0 {name=MPPUBT L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3120 170 0 1 {name=l323 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 3120 200 0 1 {name=l324 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 3120 230 0 1 {name=l325 sig_type=std_logic lab=vbt}
C {devices/lab_pin.sym} 3080 200 0 0 {name=l326 sig_type=std_logic lab=pwr_en}
C {sky130_fd_pr/nfet_01v8.sym} 3100 340 0 0 {name=MNPDBM L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3120 310 0 1 {name=l327 sig_type=std_logic lab=bm_a}
C {devices/lab_pin.sym} 3120 340 0 1 {name=l328 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 3120 370 0 1 {name=l329 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 3080 340 0 0 {name=l330 sig_type=std_logic lab=pwr_off}
T {power-down: vbt to vdd, bm_a to vss} 3140 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3100 480 0 0 {name=MNBMK L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3120 450 0 1 {name=l335 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 3120 480 0 1 {name=l336 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 3120 510 0 1 {name=l337 sig_type=std_logic lab=bm_a}
C {devices/lab_pin.sym} 3080 480 0 0 {name=l338 sig_type=std_logic lab=fast_early}
T {lifts bm_a at every wake, as MNKICK does vcn. The 1 uA alone
left the tail 12 mV low at ss when fast opened (wake 859 ns)} 3140 460 0 0 0.2 0.2 {}
C {devices/capa.sym} 800 2040 0 0 {name=CWBT m=1 value=20f}
C {devices/lab_pin.sym} 800 2010 2 0 {name=l331 sig_type=std_logic lab=vbt}
C {devices/lab_pin.sym} 800 2070 2 0 {name=l332 sig_type=std_logic lab=vss}
C {devices/capa.sym} 920 2040 0 0 {name=CWBM m=1 value=20f}
C {devices/lab_pin.sym} 920 2010 2 0 {name=l333 sig_type=std_logic lab=bm_a}
C {devices/lab_pin.sym} 920 2070 2 0 {name=l334 sig_type=std_logic lab=vss}

T {Tail replica for the squaring sink and vocm} 3560 -120 0 0 0.35 0.35 {}
N 3620 90 3620 130 {lab=vtrep}
N 3620 130 3620 170 {lab=vtrep}
N 3580 320 3560 320 {lab=vtrep}
N 3560 320 3560 130 {lab=vtrep}
N 3560 130 3620 130 {lab=vtrep}
N 3620 130 3700 130 {lab=vtrep}
N 3620 230 3620 290 {lab=tr_s}
C {devices/lab_pin.sym} 3700 130 2 0 {name=l301 sig_type=std_logic lab=vtrep}
C {sky130_fd_pr/pfet_01v8.sym} 3600 60 0 0 {name=MPTR L=0.5 W=24 nf=4 mult=1 ad=3.48 as=5.22 pd=25.16 ps=37.74 nrd=0.01208 nrs=0.01208 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3580 60 0 0 {name=l302 sig_type=std_logic lab=vbt}
C {devices/lab_pin.sym} 3620 30 0 0 {name=l303 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 3620 60 2 0 {name=l304 sig_type=std_logic lab=vdd}
T {as MPTD, but without the fast buffer, so the
sq sink does not follow vtail_dc's fast-phase step} 3640 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3600 200 0 0 {name=MNTRC L=0.5 W=10 nf=2 mult=1 ad=1.45 as=2.9 pd=10.58 ps=21.16 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3580 200 0 0 {name=l305 sig_type=std_logic lab=vcn}
C {devices/lab_pin.sym} 3620 200 2 0 {name=l306 sig_type=std_logic lab=vss}
T {matches MNTDC} 3640 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3600 320 0 0 {name=MNTR L=0.15 W=10 nf=1 mult=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3620 350 0 0 {name=l307 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 3620 320 2 0 {name=l308 sig_type=std_logic lab=vss}
T {matches MNTD} 3640 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3600 500 0 0 {name=MNPDTR L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3620 470 0 0 {name=l309 sig_type=std_logic lab=vtrep}
C {devices/lab_pin.sym} 3580 500 0 0 {name=l310 sig_type=std_logic lab=pwr_off}
C {devices/lab_pin.sym} 3620 530 0 0 {name=l311 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 3620 500 2 0 {name=l312 sig_type=std_logic lab=vss}
C {devices/capa.sym} 3800 300 0 0 {name=CWTR m=1 value=30f}
C {devices/lab_pin.sym} 3800 270 2 0 {name=l313 sig_type=std_logic lab=vtrep}
C {devices/lab_pin.sym} 3800 330 2 0 {name=l314 sig_type=std_logic lab=vss}
C {devices/lab_wire.sym} 3620 260 3 0 {name=l315 sig_type=std_logic lab=tr_s}
