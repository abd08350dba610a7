v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Second input pair on the adaptive tail} -200 -460 0 0 0.4 0.4 {}
C {devices/iopin.sym} -200 -380 0 0 {name=p1 lab=VSS}
C {devices/ipin.sym} -200 -350 0 0 {name=p2 lab=VREFI}
C {devices/ipin.sym} -200 -320 0 0 {name=p3 lab=FB}
C {devices/ipin.sym} -200 -290 0 0 {name=p4 lab=NA}
C {devices/ipin.sym} -200 -260 0 0 {name=p5 lab=NB}
C {devices/iopin.sym} -200 -230 0 0 {name=p6 lab=N1}
C {devices/iopin.sym} -200 -200 0 0 {name=p7 lab=N2}
C {devices/iopin.sym} -200 -170 0 0 {name=p8 lab=VOUT}
C {devices/iopin.sym} -200 -140 0 0 {name=p9 lab=EAO}
T {undegenerated, drains at ldo_ea's cascode
sources: nothing at no load, 2.4 uA of tail
at 20 mA and 5 uA at 50 mA} 240 -150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 -100 0 0 {name=Md7 L=2 W=10 nf=2 mult=1 ad=2.9 as=2.9 pd=21.16 ps=21.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 -130 0 1 {name=l1 lab=N1}
C {devices/lab_pin.sym} 180 -100 0 0 {name=l2 lab=VREFI}
C {devices/lab_pin.sym} 220 -70 0 1 {name=l3 lab=tail2}
C {devices/lab_pin.sym} 220 -100 0 1 {name=l4 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 500 -100 0 0 {name=Md8 L=2 W=10 nf=2 mult=1 ad=2.9 as=2.9 pd=21.16 ps=21.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 520 -130 0 1 {name=l5 lab=N2}
C {devices/lab_pin.sym} 480 -100 0 0 {name=l6 lab=FB}
C {devices/lab_pin.sym} 520 -70 0 1 {name=l7 lab=tail2}
C {devices/lab_pin.sym} 520 -100 0 1 {name=l8 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 350 20 0 0 {name=Mt2 L=1 W=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 370 -10 0 1 {name=l9 lab=tail2}
C {devices/lab_pin.sym} 330 20 0 0 {name=l10 lab=NA}
C {devices/lab_pin.sym} 370 50 0 1 {name=l11 lab=lim}
C {devices/lab_pin.sym} 370 20 0 1 {name=l12 lab=VSS}
T {tail, 1/8 of the copy's diode} 390 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 350 150 0 0 {name=Mlim L=1 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 370 120 0 1 {name=l13 lab=lim}
C {devices/lab_pin.sym} 330 150 0 0 {name=l14 lab=NB}
C {devices/lab_pin.sym} 370 180 0 1 {name=l15 lab=VSS}
C {devices/lab_pin.sym} 370 150 0 1 {name=l16 lab=VSS}
T {limit: 8 uA on NB, so an output short or the inrush
cannot run the tail away; off while EN is low} 390 210 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 750 -100 0 0 {name=Cc2 model=cap_mim_m3_1 W=30 L=16.7 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 750 -130 0 0 {name=l17 lab=N1}
C {devices/lab_pin.sym} 750 -70 0 0 {name=l18 lab=VOUT}
C {sky130_fd_pr/cap_mim_m3_1.sym} 950 -100 0 0 {name=Ce2 model=cap_mim_m3_1 W=30 L=30 MF=6 spiceprefix=X}
C {devices/lab_pin.sym} 950 -130 0 0 {name=l19 lab=EAO}
C {devices/lab_pin.sym} 950 -70 0 0 {name=l20 lab=VSS}
T {1 pF beside Cc and 10.8 pF beside C_EAO: Kp falls
from ldo's 0.14 to 0.12 for the margin at 2 mA to 5 mA,
and the zero beta Gm1/(2 pi Cc) falls by 1.4, which the
no-load margin needs with the 14 uA divider} 750 -20 0 0 0.2 0.2 {}
