v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {----------------------------------------------------------------
vga_att.sch   follower attenuator with split triode shunt
----------------------------------------------------------------} -520 -880 0 0 0.4 0.4 {}
T {Followers and sinks} -200 -740 0 0 0.35 0.35 {}
T {Shunt, two halves with a DC sink} 320 -740 0 0 0.35 0.35 {}
T {Wire loads} 920 -740 0 0 0.35 0.35 {}
T {Shunt gate decoupling} 1300 -740 0 0 0.35 0.35 {}
N -300 -560 -20 -560 {lab=inp}
N 20 -620 20 -590 {lab=vdd}
N 20 -530 20 -450 {lab=a_p}
N 20 -490 420 -490 {lab=a_p}
N 20 -390 20 -350 {lab=vss}
N -20 -420 -100 -420 {lab=vbn}
N -100 -420 -100 -140 {lab=vbn}
N -100 -140 -20 -140 {lab=vbn}
N -300 -260 -20 -260 {lab=inn}
N 20 -320 20 -290 {lab=vdd}
N 20 -230 20 -170 {lab=a_n}
N 20 -200 620 -200 {lab=a_n}
N 20 -110 20 -80 {lab=vss}
N 420 -490 420 -430 {lab=a_p}
N 420 -490 780 -490 {lab=a_p}
N 620 -270 620 -200 {lab=a_n}
N 620 -200 780 -200 {lab=a_n}
N 420 -370 420 -340 {lab=mid}
N 420 -340 620 -340 {lab=mid}
N 620 -340 620 -330 {lab=mid}
N 520 -340 520 -310 {lab=mid}
C {devices/ipin.sym} -300 -560 0 0 {name=p1 lab=inp}
C {devices/ipin.sym} -300 -260 0 0 {name=p2 lab=inn}
C {devices/opin.sym} 780 -490 0 0 {name=p3 lab=a_p}
C {devices/opin.sym} 780 -200 0 0 {name=p4 lab=a_n}
C {devices/ipin.sym} -300 -640 0 0 {name=p5 lab=vcont}
C {devices/ipin.sym} -300 -680 0 0 {name=p6 lab=vbn}
C {devices/iopin.sym} -300 -720 0 0 {name=p7 lab=vdd}
C {devices/iopin.sym} -300 -600 0 0 {name=p8 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 -560 0 0 {name=MFP L=0.15 W=25 nf=5 mult=1 ad=3.625 as=4.35 pd=26.45 ps=31.74 nrd=0.0029 nrs=0.0029 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -620 0 1 {name=l1 lab=vdd}
C {devices/lab_pin.sym} 20 -560 0 1 {name=l2 lab=vss}
T {narrow, in strong inversion: its compressive cubic offsets the shunt's
expansive one, its common-mode IM2 stays small, and a_p sits low
so that the shunt keeps its drive at vcont = vdd} 60 -620 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -420 0 0 {name=MSP L=0.5 W=100 nf=10 mult=1 ad=14.5 as=17.4 pd=102.9 ps=123.5 nrd=0.0029 nrs=0.0029 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -420 0 1 {name=l3 lab=vss}
C {devices/lab_pin.sym} 20 -350 0 1 {name=l4 lab=vss}
T {long for output resistance, at the density of the vbn diode} 60 -400 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -260 0 0 {name=MFN L=0.15 W=25 nf=5 mult=1 ad=3.625 as=4.35 pd=26.45 ps=31.74 nrd=0.0029 nrs=0.0029 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -320 0 1 {name=l5 lab=vdd}
C {devices/lab_pin.sym} 20 -260 0 1 {name=l6 lab=vss}
T {matches MFP} 60 -280 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -140 0 0 {name=MSN L=0.5 W=100 nf=10 mult=1 ad=14.5 as=17.4 pd=102.9 ps=123.5 nrd=0.0029 nrs=0.0029 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -140 0 1 {name=l7 lab=vss}
C {devices/lab_pin.sym} 20 -80 0 1 {name=l8 lab=vss}
T {matches MSP} 60 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 -400 0 0 {name=MSHP L=0.15 W=500 nf=100 mult=1 ad=72.5 as=73.95 pd=529 ps=539.58 nrd=0.0004833 nrs=0.0004833 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 380 -400 0 0 {name=l9 lab=vcont}
C {devices/lab_pin.sym} -100 -420 0 0 {name=l26 lab=vbn}
C {devices/lab_pin.sym} 420 -340 0 0 {name=l27 lab=mid}
C {devices/lab_pin.sym} 420 -400 0 1 {name=l10 lab=vss}
T {the least that still gives -5 dB at ss, 1.62 V,
with a 1.4 V input; smaller is more linear at 12 dB} 440 -470 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 -300 2 1 {name=MSHN L=0.15 W=500 nf=100 mult=1 ad=72.5 as=73.95 pd=529 ps=539.58 nrd=0.0004833 nrs=0.0004833 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 580 -300 0 0 {name=l11 lab=vcont}
C {devices/lab_pin.sym} 620 -300 0 1 {name=l12 lab=vss}
T {matches MSHP} 660 -320 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 -280 0 0 {name=MSM L=0.5 W=360 nf=36 mult=1 ad=52.2 as=53.65 pd=370.44 ps=380.73 nrd=0.003625 nrs=0.003625 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 480 -280 0 0 {name=l13 lab=vbn}
C {devices/lab_pin.sym} 520 -280 0 1 {name=l14 lab=vss}
C {devices/lab_pin.sym} 520 -250 0 1 {name=l15 lab=vss}
T {about 2 mA through both halves near 12 dB keeps each channel
well off Vds = 0 and cuts the shunt's expansive cubic; it draws
nothing at maximum gain, where the shunt is off. vbn opens it in power-down} 440 -160 0 0 0.2 0.2 {}
C {devices/capa.sym} 960 -560 0 0 {name=Cwap m=1 value=30f}
C {devices/lab_pin.sym} 960 -590 0 1 {name=l16 lab=a_p}
C {devices/lab_pin.sym} 960 -530 0 1 {name=l17 lab=vss}
C {devices/capa.sym} 960 -420 0 0 {name=Cwan m=1 value=30f}
C {devices/lab_pin.sym} 960 -450 0 1 {name=l18 lab=a_n}
C {devices/lab_pin.sym} 960 -390 0 1 {name=l19 lab=vss}
C {devices/capa.sym} 1080 -560 0 0 {name=Cwvc m=1 value=30f}
C {devices/lab_pin.sym} 1080 -590 0 1 {name=l20 lab=vcont}
C {devices/lab_pin.sym} 1080 -530 0 1 {name=l21 lab=vss}
C {devices/capa.sym} 1080 -420 0 0 {name=Cwbn m=1 value=30f}
C {devices/lab_pin.sym} 1080 -450 0 1 {name=l22 lab=vbn}
C {devices/lab_pin.sym} 1080 -390 0 1 {name=l23 lab=vss}
C {devices/capa.sym} 1200 -560 0 0 {name=Cwmid m=1 value=20f}
C {devices/lab_pin.sym} 1200 -590 0 1 {name=l24 lab=mid}
C {devices/lab_pin.sym} 1200 -530 0 1 {name=l25 lab=vss}
T {wire estimates} 1000 -340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1380 -560 0 0 {name=MCD L=4 W=3000 nf=60 mult=1 ad=435 as=449.5 pd=3017.4 ps=3117.98 nrd=9.67e-05 nrs=9.67e-05 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1360 -560 0 0 {name=l40 lab=vcont}
C {devices/lab_pin.sym} 1400 -590 0 1 {name=l41 lab=vss}
C {devices/lab_pin.sym} 1400 -560 0 1 {name=l42 lab=vss}
C {devices/lab_pin.sym} 1400 -530 0 1 {name=l43 lab=vss}
T {about 100 pF in inversion at the 12 dB point. Holds the shunt gates
at the difference tone, which mid otherwise couples onto them through
their capacitance against the DAC's resistance, turning the IM3's phase.
With 1 kohm outside, the control still has about 1.7 MHz of bandwidth} 1440 -640 0 0 0.2 0.2 {}
