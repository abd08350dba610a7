v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Pseudo-telescopic error amplifier} -200 -520 0 0 0.4 0.4 {}
T {lvt loads, 78 um2 each: offset and VIN term} 240 -470 0 0 0.2 0.2 {}
T {Cc returned into Md3's source,
so the Miller loop stays negative} -170 -330 0 0 0.2 0.2 {}
T {wide cascodes, 13.5 uA each:
keeps gm3/Cc well above crossover} 560 -330 0 0 0.2 0.2 {}
T {pair 1.5 uA each, degenerated so
the slew rate grows without raising gm1} 240 -180 0 0 0.2 0.2 {}
T {cascode boost sinks, 12 uA: four
15 um fingers at L = 12 for matching} 690 -180 0 0 0.2 0.2 {}
T {3 uA tail, three units} 390 10 0 0 0.2 0.2 {}
T {16 pF: sets Cc/C_EAO near 0.14} 780 -330 0 0 0.2 0.2 {}
C {devices/iopin.sym} -200 -440 0 0 {name=p1 lab=VIN}
C {devices/iopin.sym} -200 -410 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} -200 -380 0 0 {name=p3 lab=VREFI}
C {devices/ipin.sym} -200 -350 0 0 {name=p4 lab=FB}
C {devices/ipin.sym} -200 -300 0 0 {name=p5 lab=NB}
C {devices/ipin.sym} -200 -270 0 0 {name=p6 lab=NC}
C {devices/iopin.sym} -200 -240 0 0 {name=p7 lab=VOUT}
C {devices/opin.sym} -200 -210 0 0 {name=p8 lab=EAO}
C {devices/iopin.sym} -200 -180 0 0 {name=p50 lab=n1}
C {devices/iopin.sym} -200 -150 0 0 {name=p51 lab=n2}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 -400 0 0 {name=Md5 L=5.6 W=14 nf=4 mult=1 ad=2.03 as=2.03 pd=15.16 ps=15.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 220 -430 0 1 {name=p10 lab=VIN}
C {devices/lab_pin.sym} 180 -400 0 0 {name=p11 lab=n3}
C {devices/lab_pin.sym} 220 -370 0 1 {name=p12 lab=n3}
C {devices/lab_pin.sym} 220 -400 0 1 {name=p13 lab=VIN}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 500 -400 0 0 {name=Md6 L=5.6 W=14 nf=4 mult=1 ad=2.03 as=2.03 pd=15.16 ps=15.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 520 -430 0 1 {name=p14 lab=VIN}
C {devices/lab_pin.sym} 480 -400 0 0 {name=p15 lab=n3}
C {devices/lab_pin.sym} 520 -370 0 1 {name=p16 lab=EAO}
C {devices/lab_pin.sym} 520 -400 0 1 {name=p17 lab=VIN}
C {sky130_fd_pr/nfet_01v8.sym} 200 -250 0 0 {name=Md3 L=1 W=30 nf=4 mult=1 ad=4.35 as=8.7 pd=31.16 ps=62.32 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 -280 0 1 {name=p18 lab=n3}
C {devices/lab_pin.sym} 180 -250 0 0 {name=p19 lab=NC}
C {devices/lab_pin.sym} 220 -220 0 1 {name=p20 lab=n1}
C {devices/lab_pin.sym} 220 -250 0 1 {name=p21 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 500 -250 0 0 {name=Md4 L=1 W=30 nf=4 mult=1 ad=4.35 as=6.525 pd=31.16 ps=46.74 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 520 -280 0 1 {name=p22 lab=EAO}
C {devices/lab_pin.sym} 480 -250 0 0 {name=p23 lab=NC}
C {devices/lab_pin.sym} 520 -220 0 1 {name=p24 lab=n2}
C {devices/lab_pin.sym} 520 -250 0 1 {name=p25 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 200 -100 0 0 {name=Md1 L=2 W=10 nf=2 mult=1 ad=2.9 as=2.9 pd=21.16 ps=21.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 -130 0 1 {name=p26 lab=n1}
C {devices/lab_pin.sym} 180 -100 0 0 {name=p27 lab=VREFI}
C {devices/lab_pin.sym} 220 -70 0 1 {name=p28 lab=s1}
C {devices/lab_pin.sym} 220 -100 0 1 {name=p29 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 500 -100 0 0 {name=Md2 L=2 W=10 nf=2 mult=1 ad=1.45 as=2.9 pd=10.58 ps=21.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 520 -130 0 1 {name=p30 lab=n2}
C {devices/lab_pin.sym} 480 -100 0 0 {name=p31 lab=FB}
C {devices/lab_pin.sym} 520 -70 0 1 {name=p32 lab=s2}
C {devices/lab_pin.sym} 520 -100 0 1 {name=p33 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 350 50 0 0 {name=Mt L=4 W=6 nf=3 mult=1 ad=1.16 as=1.16 pd=9.16 ps=9.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 370 20 0 1 {name=p34 lab=tail}
C {devices/lab_pin.sym} 330 50 0 0 {name=p35 lab=NB}
C {devices/lab_pin.sym} 370 80 0 1 {name=p36 lab=VSS}
C {devices/lab_pin.sym} 370 50 0 1 {name=p37 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 50 -100 0 0 {name=Mx1 L=12 W=60 nf=4 mult=1 ad=8.7 as=13.05 pd=61.16 ps=91.74 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 70 -130 0 1 {name=p38 lab=n1}
C {devices/lab_pin.sym} 30 -100 0 0 {name=p39 lab=NB}
C {devices/lab_pin.sym} 70 -70 0 1 {name=p40 lab=VSS}
C {devices/lab_pin.sym} 70 -100 0 1 {name=p41 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 650 -100 0 0 {name=Mx2 L=12 W=60 nf=4 mult=1 ad=8.7 as=8.7 pd=61.16 ps=61.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 670 -130 0 1 {name=p42 lab=n2}
C {devices/lab_pin.sym} 630 -100 0 0 {name=p43 lab=NB}
C {devices/lab_pin.sym} 670 -70 0 1 {name=p44 lab=VSS}
C {devices/lab_pin.sym} 670 -100 0 1 {name=p45 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 50 -250 0 0 {name=Cc model=cap_mim_m3_1 W=30 L=19.3 MF=2 spiceprefix=X}
C {devices/lab_pin.sym} 50 -280 0 0 {name=p46 lab=n1}
C {devices/lab_pin.sym} 50 -220 0 0 {name=p47 lab=VOUT}
C {sky130_fd_pr/cap_mim_m3_1.sym} 750 -250 0 0 {name=Ce model=cap_mim_m3_1 W=30 L=30 MF=9 spiceprefix=X}
C {devices/lab_pin.sym} 750 -280 0 0 {name=p48 lab=EAO}
C {devices/lab_pin.sym} 750 -220 0 0 {name=p49 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 300 -20 0 0 {name=Rs1 L=42 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 300 -50 0 0 {name=p50 lab=s1}
C {devices/lab_pin.sym} 300 10 0 0 {name=p51 lab=tail}
C {devices/lab_pin.sym} 280 -20 0 0 {name=p52 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 420 -20 0 0 {name=Rs2 L=42 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 420 -50 0 0 {name=p53 lab=s2}
C {devices/lab_pin.sym} 420 10 0 0 {name=p54 lab=tail}
C {devices/lab_pin.sym} 400 -20 0 0 {name=p55 lab=VSS}
T {39 kOhm each} 440 -40 0 0 0.2 0.2 {}
