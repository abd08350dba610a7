v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Second pass-gate driver} -200 -460 0 0 0.4 0.4 {}
C {devices/iopin.sym} -200 -380 0 0 {name=p1 lab=VIN}
C {devices/iopin.sym} -200 -350 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} -200 -320 0 0 {name=p3 lab=EAO}
C {devices/opin.sym} -200 -290 0 0 {name=p4 lab=PG2}
C {devices/ipin.sym} -200 -260 0 0 {name=p5 lab=EN}
C {sky130_fd_pr/nfet_01v8.sym} 200 -100 0 0 {name=Mb3 L=2 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 -130 0 1 {name=l1 lab=PG2}
C {devices/lab_pin.sym} 180 -100 0 0 {name=l2 lab=EAO}
C {devices/lab_pin.sym} 220 -70 0 1 {name=l3 lab=VSS}
C {devices/lab_pin.sym} 220 -100 0 1 {name=l4 lab=VSS}
T {a tenth of Mb1 into 4.5 times R_PG: while Mb4 is
off, MP2's VSG is under half of MP1's, so MP2 stays
off at light load, and Mb3 costs 1.3 uA at no load} 20 -40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 -250 0 0 {name=Mb4 L=0.5 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 -280 0 1 {name=l5 lab=VIN}
C {devices/lab_pin.sym} 180 -250 0 0 {name=l6 lab=PG2}
C {devices/lab_pin.sym} 220 -220 0 1 {name=l7 lab=PG2}
C {devices/lab_pin.sym} 220 -250 0 1 {name=l8 lab=VIN}
T {diode that MP2 mirrors, 1/3750 of MP2, so
Mb3's few microamperes reach 50 mA} 240 -320 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 440 -250 0 0 {name=Rpg2 L=1000 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 440 -280 0 0 {name=l9 lab=VIN}
C {devices/lab_pin.sym} 440 -220 0 0 {name=l10 lab=PG2}
C {devices/lab_pin.sym} 420 -250 0 0 {name=l11 lab=VSS}
T {R_PG2, about 230 kOhm, the load-independent pull-up} 460 -210 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1250 -250 0 0 {name=Mh2 L=0.5 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1270 -280 0 1 {name=l24 lab=VIN}
C {devices/lab_pin.sym} 1230 -250 0 0 {name=l25 lab=EN}
C {devices/lab_pin.sym} 1270 -220 0 1 {name=l26 lab=PG2}
C {devices/lab_pin.sym} 1270 -250 0 1 {name=l27 lab=VIN}
T {PG2 hold while EN is low} 1270 -320 0 0 0.2 0.2 {}
