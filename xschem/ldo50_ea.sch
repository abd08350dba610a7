v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Error amplifier with an adaptive second pair} -200 -520 0 0 0.4 0.4 {}
T {lvt loads, 78 um2 each, as in ldo} 240 -470 0 0 0.2 0.2 {}
T {Cc returned into Md3's source} -170 -330 0 0 0.2 0.2 {}
T {cascodes 13.5 uA each at no load} 560 -330 0 0 0.2 0.2 {}
T {degenerated pair, 1.5 uA each} 240 -180 0 0 0.2 0.2 {}
T {boost sinks, 12 uA} 690 -180 0 0 0.2 0.2 {}
T {3 uA tail} 390 10 0 0 0.2 0.2 {}
T {18 pF: Kp = Cc/C_EAO near 0.13} 780 -330 0 0 0.2 0.2 {}
C {devices/iopin.sym} -200 -440 0 0 {name=p1 lab=VIN}
C {devices/iopin.sym} -200 -410 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} -200 -380 0 0 {name=p3 lab=VREFI}
C {devices/ipin.sym} -200 -350 0 0 {name=p4 lab=FB}
C {devices/ipin.sym} -200 -300 0 0 {name=p5 lab=NB}
C {devices/ipin.sym} -200 -270 0 0 {name=p6 lab=NC}
C {devices/ipin.sym} -200 -240 0 0 {name=p7 lab=NA}
C {devices/iopin.sym} -200 -210 0 0 {name=p8 lab=VOUT}
C {devices/opin.sym} -200 -180 0 0 {name=p9 lab=EAO}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 -400 0 0 {name=Md5 L=5.6 W=14 nf=4 mult=1 ad=2.03 as=2.03 pd=15.16 ps=15.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 220 -430 0 1 {name=l1 lab=VIN}
C {devices/lab_pin.sym} 180 -400 0 0 {name=l2 lab=n3}
C {devices/lab_pin.sym} 220 -370 0 1 {name=l3 lab=n3}
C {devices/lab_pin.sym} 220 -400 0 1 {name=l4 lab=VIN}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 500 -400 0 0 {name=Md6 L=5.6 W=14 nf=4 mult=1 ad=2.03 as=2.03 pd=15.16 ps=15.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 520 -430 0 1 {name=l5 lab=VIN}
C {devices/lab_pin.sym} 480 -400 0 0 {name=l6 lab=n3}
C {devices/lab_pin.sym} 520 -370 0 1 {name=l7 lab=EAO}
C {devices/lab_pin.sym} 520 -400 0 1 {name=l8 lab=VIN}
C {sky130_fd_pr/nfet_01v8.sym} 200 -280 0 0 {name=Md3 L=1 W=30 nf=4 mult=1 ad=4.35 as=8.7 pd=31.16 ps=62.32 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 -310 0 1 {name=l9 lab=n3}
C {devices/lab_pin.sym} 180 -280 0 0 {name=l10 lab=NC}
C {devices/lab_pin.sym} 220 -250 0 1 {name=l11 lab=n1}
C {devices/lab_pin.sym} 220 -280 0 1 {name=l12 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 500 -280 0 0 {name=Md4 L=1 W=30 nf=4 mult=1 ad=4.35 as=6.525 pd=31.16 ps=46.74 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 520 -310 0 1 {name=l13 lab=EAO}
C {devices/lab_pin.sym} 480 -280 0 0 {name=l14 lab=NC}
C {devices/lab_pin.sym} 520 -250 0 1 {name=l15 lab=n2}
C {devices/lab_pin.sym} 520 -280 0 1 {name=l16 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 200 -130 0 0 {name=Md1 L=2 W=10 nf=2 mult=1 ad=2.9 as=2.9 pd=21.16 ps=21.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 -160 0 1 {name=l17 lab=n1}
C {devices/lab_pin.sym} 180 -130 0 0 {name=l18 lab=VREFI}
C {devices/lab_pin.sym} 220 -100 0 1 {name=l19 lab=s1}
C {devices/lab_pin.sym} 220 -130 0 1 {name=l20 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 500 -130 0 0 {name=Md2 L=2 W=10 nf=2 mult=1 ad=1.45 as=2.9 pd=10.58 ps=21.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 520 -160 0 1 {name=l21 lab=n2}
C {devices/lab_pin.sym} 480 -130 0 0 {name=l22 lab=FB}
C {devices/lab_pin.sym} 520 -100 0 1 {name=l23 lab=s2}
C {devices/lab_pin.sym} 520 -130 0 1 {name=l24 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 250 -50 0 0 {name=Rs1 L=42 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 250 -80 0 0 {name=l25 lab=s1}
C {devices/lab_pin.sym} 250 -20 0 0 {name=l26 lab=tail}
C {devices/lab_pin.sym} 230 -50 0 0 {name=l27 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 450 -50 0 0 {name=Rs2 L=42 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 450 -80 0 0 {name=l28 lab=s2}
C {devices/lab_pin.sym} 450 -20 0 0 {name=l29 lab=tail}
C {devices/lab_pin.sym} 430 -50 0 0 {name=l30 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 350 50 0 0 {name=Mt L=4 W=6 nf=3 mult=1 ad=1.16 as=1.16 pd=9.16 ps=9.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 370 20 0 1 {name=l31 lab=tail}
C {devices/lab_pin.sym} 330 50 0 0 {name=l32 lab=NB}
C {devices/lab_pin.sym} 370 80 0 1 {name=l33 lab=VSS}
C {devices/lab_pin.sym} 370 50 0 1 {name=l34 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 750 -130 0 0 {name=Mx1 L=12 W=60 nf=4 mult=1 ad=8.7 as=13.05 pd=61.16 ps=91.74 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 770 -160 0 1 {name=l35 lab=n1}
C {devices/lab_pin.sym} 730 -130 0 0 {name=l36 lab=NB}
C {devices/lab_pin.sym} 770 -100 0 1 {name=l37 lab=VSS}
C {devices/lab_pin.sym} 770 -130 0 1 {name=l38 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 950 -130 0 0 {name=Mx2 L=12 W=60 nf=4 mult=1 ad=8.7 as=8.7 pd=61.16 ps=61.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 970 -160 0 1 {name=l39 lab=n2}
C {devices/lab_pin.sym} 930 -130 0 0 {name=l40 lab=NB}
C {devices/lab_pin.sym} 970 -100 0 1 {name=l41 lab=VSS}
C {devices/lab_pin.sym} 970 -130 0 1 {name=l42 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 -280 0 0 {name=Cc model=cap_mim_m3_1 W=30 L=19.3 MF=2 spiceprefix=X}
C {devices/lab_pin.sym} 0 -310 0 0 {name=l43 lab=n1}
C {devices/lab_pin.sym} 0 -250 0 0 {name=l44 lab=VOUT}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 -280 0 0 {name=Ce model=cap_mim_m3_1 W=30 L=30 MF=10 spiceprefix=X}
C {devices/lab_pin.sym} 800 -310 0 0 {name=l45 lab=EAO}
C {devices/lab_pin.sym} 800 -250 0 0 {name=l46 lab=VSS}
T {undegenerated pair on the adaptive tail:
nothing at no load, about 2.3 uA at 20 mA} 240 130 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 200 0 0 {name=Md7 L=2 W=10 nf=2 mult=1 ad=2.9 as=2.9 pd=21.16 ps=21.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 170 0 1 {name=l47 lab=n1}
C {devices/lab_pin.sym} 180 200 0 0 {name=l48 lab=VREFI}
C {devices/lab_pin.sym} 220 230 0 1 {name=l49 lab=tail2}
C {devices/lab_pin.sym} 220 200 0 1 {name=l50 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 500 200 0 0 {name=Md8 L=2 W=10 nf=2 mult=1 ad=2.9 as=2.9 pd=21.16 ps=21.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 520 170 0 1 {name=l51 lab=n2}
C {devices/lab_pin.sym} 480 200 0 0 {name=l52 lab=FB}
C {devices/lab_pin.sym} 520 230 0 1 {name=l53 lab=tail2}
C {devices/lab_pin.sym} 520 200 0 1 {name=l54 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 350 300 0 0 {name=Mt2 L=1 W=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 370 270 0 1 {name=l55 lab=tail2}
C {devices/lab_pin.sym} 330 300 0 0 {name=l56 lab=NA}
C {devices/lab_pin.sym} 370 330 0 1 {name=l57 lab=lim}
C {devices/lab_pin.sym} 370 300 0 1 {name=l58 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 350 420 0 0 {name=Mlim L=1 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 370 390 0 1 {name=l59 lab=lim}
C {devices/lab_pin.sym} 330 420 0 0 {name=l60 lab=NB}
C {devices/lab_pin.sym} 370 450 0 1 {name=l61 lab=VSS}
C {devices/lab_pin.sym} 370 420 0 1 {name=l62 lab=VSS}
T {limit: 8 uA on NB, so an output short or the inrush
cannot run the tail away; off while EN is low} 390 480 0 0 0.2 0.2 {}
