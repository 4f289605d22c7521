v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {----------------------------------------------------------------
vga_att.sch   follower attenuator with triode shunt
----------------------------------------------------------------} -600 -900 0 0 0.4 0.4 {}
T {Ports
------------------------} -600 -700 0 0 0.35 0.35 {}
C {devices/ipin.sym} -560 -620 0 0 {name=p1 lab=inp}
C {devices/ipin.sym} -560 -580 0 0 {name=p2 lab=inn}
C {devices/opin.sym} -560 -540 0 0 {name=p3 lab=a_p}
C {devices/opin.sym} -560 -500 0 0 {name=p4 lab=a_n}
C {devices/ipin.sym} -560 -460 0 0 {name=p5 lab=vcont}
C {devices/ipin.sym} -560 -420 0 0 {name=p6 lab=vbn}
C {devices/iopin.sym} -560 -380 0 0 {name=p7 lab=vdd}
C {devices/iopin.sym} -560 -340 0 0 {name=p8 lab=vss}
T {Followers
------------------------} -200 -700 0 0 0.35 0.35 {}
C {sky130_fd_pr/nfet_01v8.sym} -140 -560 0 0 {name=MFP L=0.15 W=100 nf=20 mult=1 ad=14.5 as=15.95 pd=105.8 ps=116.4 nrd=0.0029 nrs=0.0029 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -160 -560 0 0 {name=l9 sig_type=std_logic lab=inp}
C {devices/lab_pin.sym} -120 -590 2 0 {name=l10 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -120 -530 2 0 {name=l11 sig_type=std_logic lab=a_p}
C {devices/lab_pin.sym} -120 -560 2 0 {name=l12 sig_type=std_logic lab=vss}
T {5 uA/um, square law gives the common-mode
IM2 that the pinned tail turns into expansion} -30 -580 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} -140 -400 0 0 {name=MFN L=0.15 W=100 nf=20 mult=1 ad=14.5 as=15.95 pd=105.8 ps=116.4 nrd=0.0029 nrs=0.0029 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -160 -400 0 0 {name=l13 sig_type=std_logic lab=inn}
C {devices/lab_pin.sym} -120 -430 2 0 {name=l14 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -120 -370 2 0 {name=l15 sig_type=std_logic lab=a_n}
C {devices/lab_pin.sym} -120 -400 2 0 {name=l16 sig_type=std_logic lab=vss}
T {matches MFP} -30 -420 0 0 0.25 0.25 {}
T {Sinks
------------------------} -200 -280 0 0 0.35 0.35 {}
C {sky130_fd_pr/nfet_01v8.sym} -140 -140 0 0 {name=MSP L=0.5 W=100 nf=10 mult=1 ad=14.5 as=17.4 pd=102.9 ps=123.5 nrd=0.0029 nrs=0.0029 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -160 -140 0 0 {name=l17 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} -120 -170 2 0 {name=l18 sig_type=std_logic lab=a_p}
C {devices/lab_pin.sym} -120 -110 2 0 {name=l19 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -120 -140 2 0 {name=l20 sig_type=std_logic lab=vss}
T {vbn recipe, 5 uA/um for 0.5 mA} -30 -160 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} -140 20 0 0 {name=MSN L=0.5 W=100 nf=10 mult=1 ad=14.5 as=17.4 pd=102.9 ps=123.5 nrd=0.0029 nrs=0.0029 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -160 20 0 0 {name=l21 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} -120 -10 2 0 {name=l22 sig_type=std_logic lab=a_n}
C {devices/lab_pin.sym} -120 50 2 0 {name=l23 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -120 20 2 0 {name=l24 sig_type=std_logic lab=vss}
T {matches MSP} -30 0 0 0 0.25 0.25 {}
T {Shunt
------------------------} 400 -700 0 0 0.35 0.35 {}
C {sky130_fd_pr/nfet_01v8.sym} 460 -560 0 0 {name=MSH L=0.15 W=300 nf=60 mult=1 ad=43.5 as=44.95 pd=317.4 ps=328 nrd=0.0009667 nrs=0.0009667 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 440 -560 0 0 {name=l25 sig_type=std_logic lab=vcont}
C {devices/lab_pin.sym} 480 -590 2 0 {name=l26 sig_type=std_logic lab=a_p}
C {devices/lab_pin.sym} 480 -530 2 0 {name=l27 sig_type=std_logic lab=a_n}
C {devices/lab_pin.sym} 480 -560 2 0 {name=l28 sig_type=std_logic lab=vss}
T {wide for the span against the low follower
impedance, and for more drive at 12 dB} 570 -580 0 0 0.25 0.25 {}
T {Wire loads
------------------------} 400 -280 0 0 0.35 0.35 {}
C {devices/capa.sym} 460 -140 0 0 {name=Cwap m=1 value=30f}
C {devices/lab_pin.sym} 460 -170 2 0 {name=l29 sig_type=std_logic lab=a_p}
C {devices/lab_pin.sym} 460 -110 2 0 {name=l30 sig_type=std_logic lab=vss}
T {wire estimate} 550 -160 0 0 0.25 0.25 {}
C {devices/capa.sym} 460 0 0 0 {name=Cwan m=1 value=30f}
C {devices/lab_pin.sym} 460 -30 2 0 {name=l31 sig_type=std_logic lab=a_n}
C {devices/lab_pin.sym} 460 30 2 0 {name=l32 sig_type=std_logic lab=vss}
T {wire estimate} 550 -20 0 0 0.25 0.25 {}
C {devices/capa.sym} 800 -140 0 0 {name=Cwvc m=1 value=30f}
C {devices/lab_pin.sym} 800 -170 2 0 {name=l33 sig_type=std_logic lab=vcont}
C {devices/lab_pin.sym} 800 -110 2 0 {name=l34 sig_type=std_logic lab=vss}
T {wire estimate} 890 -160 0 0 0.25 0.25 {}
C {devices/capa.sym} 800 0 0 0 {name=Cwbn m=1 value=30f}
C {devices/lab_pin.sym} 800 -30 2 0 {name=l35 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 800 30 2 0 {name=l36 sig_type=std_logic lab=vss}
T {wire estimate} 890 -20 0 0 0.25 0.25 {}
