v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Adaptive bias: a scaled copy of the pass current} -200 -460 0 0 0.4 0.4 {}
C {devices/iopin.sym} -200 -380 0 0 {name=p1 lab=VIN}
C {devices/iopin.sym} -200 -350 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} -200 -320 0 0 {name=p3 lab=PG}
C {devices/ipin.sym} -200 -290 0 0 {name=p4 lab=PG2}
C {devices/opin.sym} -200 -260 0 0 {name=p5 lab=NA}
C {devices/ipin.sym} -200 -230 0 0 {name=p6 lab=ENB}
C {sky130_fd_pr/pfet_01v8.sym} 200 -250 0 0 {name=Ms1 L=0.18 W=1.8 nf=1 mult=1 ad=0.522 as=0.522 pd=4.18 ps=4.18 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 -280 0 1 {name=l1 lab=VIN}
C {devices/lab_pin.sym} 180 -250 0 0 {name=l2 lab=PG}
C {devices/lab_pin.sym} 220 -220 0 1 {name=l3 lab=NA}
C {devices/lab_pin.sym} 220 -250 0 1 {name=l4 lab=VIN}
T {senses MP1, 1/1000} 20 -320 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 -250 0 0 {name=Ms2 L=0.18 W=2.7 nf=1 mult=1 ad=0.783 as=0.783 pd=5.98 ps=5.98 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 520 -280 0 1 {name=l5 lab=VIN}
C {devices/lab_pin.sym} 480 -250 0 0 {name=l6 lab=PG2}
C {devices/lab_pin.sym} 520 -220 0 1 {name=l7 lab=NA}
C {devices/lab_pin.sym} 520 -250 0 1 {name=l8 lab=VIN}
T {senses MP2, 1/1000} 420 -320 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 -100 0 0 {name=Mna L=1 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 520 -130 0 1 {name=l9 lab=NA}
C {devices/lab_pin.sym} 480 -100 0 0 {name=l10 lab=NA}
C {devices/lab_pin.sym} 520 -70 0 1 {name=l11 lab=VSS}
C {devices/lab_pin.sym} 520 -100 0 1 {name=l12 lab=VSS}
T {diode of the copy: the second pair's tail
mirrors it at 1/8} 540 -40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 -100 0 0 {name=Msw L=0.5 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 -130 0 1 {name=l13 lab=NA}
C {devices/lab_pin.sym} 780 -100 0 0 {name=l14 lab=ENB}
C {devices/lab_pin.sym} 820 -70 0 1 {name=l15 lab=VSS}
C {devices/lab_pin.sym} 820 -100 0 1 {name=l16 lab=VSS}
T {NA held low while EN is low} 840 -40 0 0 0.2 0.2 {}
