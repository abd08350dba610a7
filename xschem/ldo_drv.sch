v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Pass-gate driver} -200 -420 0 0 0.4 0.4 {}
T {long Mb1: a few uA at the EAO
floor at ff, 105 C} 20 -40 0 0 0.2 0.2 {}
T {weak diode, W/L about 1/2500 of MP} 240 -300 0 0 0.2 0.2 {}
T {about 51 kOhm: sets the PG node
at light load, 10 uA at no load (tt)} 440 -250 0 0 0.2 0.2 {}
T {PG hold while EN is low} 640 -300 0 0 0.2 0.2 {}
T {EAO hold while EN is low} 640 -40 0 0 0.2 0.2 {}
C {devices/iopin.sym} -200 -340 0 0 {name=p1 lab=VIN}
C {devices/iopin.sym} -200 -310 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} -200 -280 0 0 {name=p3 lab=EAO}
C {devices/opin.sym} -200 -250 0 0 {name=p4 lab=PG}
C {devices/ipin.sym} -200 -220 0 0 {name=p5 lab=EN}
C {devices/ipin.sym} -200 -190 0 0 {name=p6 lab=ENB}
C {sky130_fd_pr/nfet_01v8.sym} 200 -100 0 0 {name=Mb1 L=1.5 W=3 nf=1 mult=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 -130 0 1 {name=p10 lab=PG}
C {devices/lab_pin.sym} 180 -100 0 0 {name=p11 lab=EAO}
C {devices/lab_pin.sym} 220 -70 0 1 {name=p12 lab=VSS}
C {devices/lab_pin.sym} 220 -100 0 1 {name=p13 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 200 -250 0 0 {name=Mb2 L=0.5 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 -280 0 1 {name=p14 lab=VIN}
C {devices/lab_pin.sym} 180 -250 0 0 {name=p15 lab=PG}
C {devices/lab_pin.sym} 220 -220 0 1 {name=p16 lab=PG}
C {devices/lab_pin.sym} 220 -250 0 1 {name=p17 lab=VIN}
C {sky130_fd_pr/res_high_po_1p41.sym} 420 -250 0 0 {name=Rpg L=220 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 420 -280 0 0 {name=p18 lab=VIN}
C {devices/lab_pin.sym} 420 -220 0 0 {name=p19 lab=PG}
C {devices/lab_pin.sym} 400 -250 0 0 {name=p20 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 620 -250 0 0 {name=Mhp L=0.5 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 640 -280 0 1 {name=p21 lab=VIN}
C {devices/lab_pin.sym} 600 -250 0 0 {name=p22 lab=EN}
C {devices/lab_pin.sym} 640 -220 0 1 {name=p23 lab=PG}
C {devices/lab_pin.sym} 640 -250 0 1 {name=p24 lab=VIN}
C {sky130_fd_pr/nfet_01v8.sym} 620 -100 0 0 {name=Mhe L=0.5 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 640 -130 0 1 {name=p25 lab=EAO}
C {devices/lab_pin.sym} 600 -100 0 0 {name=p26 lab=ENB}
C {devices/lab_pin.sym} 640 -70 0 1 {name=p27 lab=VSS}
C {devices/lab_pin.sym} 640 -100 0 1 {name=p28 lab=VSS}
