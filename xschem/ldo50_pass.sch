v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Segmented pass device with passive bulk modulation} 0 -260 0 0 0.4 0.4 {}
C {devices/iopin.sym} 0 -180 0 0 {name=p1 lab=VIN}
C {devices/iopin.sym} 0 -150 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} 0 -120 0 0 {name=p3 lab=PG}
C {devices/ipin.sym} 0 -90 0 0 {name=p4 lab=PG2}
C {devices/opin.sym} 0 -60 0 0 {name=p5 lab=VOUT}
C {devices/ipin.sym} 0 -30 0 0 {name=p6 lab=EN}
C {devices/iopin.sym} 0 0 0 0 {name=p7 lab=NW}
C {devices/ipin.sym} 0 30 0 0 {name=p8 lab=ENB}
C {sky130_fd_pr/pfet_01v8.sym} 300 0 0 0 {name=MP1 L=0.18 W=1800 nf=360 mult=1 ad=283.05 as=270 pd=2003.22 ps=1908 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 -30 0 0 {name=l1 lab=VIN}
C {devices/lab_pin.sym} 280 0 0 1 {name=l2 lab=PG}
C {devices/lab_pin.sym} 320 30 0 0 {name=l3 lab=VOUT}
C {devices/lab_pin.sym} 320 0 0 0 {name=l4 lab=NW}
T {ldo's MP, 360 fingers of 5 um, alone up to
about 20 mA: ldo_drv's ratio and the light-load
loop stay ldo's. A smaller segment let the loop
cross at 5 MHz at ss, -40 C and 100 uA.} 340 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 200 0 0 {name=MP2 L=0.25 W=2700 nf=540 mult=1 ad=424.575 as=405 pd=3004.83 ps=2862 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 170 0 0 {name=l5 lab=VIN}
C {devices/lab_pin.sym} 280 200 0 1 {name=l6 lab=PG2}
C {devices/lab_pin.sym} 320 230 0 0 {name=l7 lab=VOUT}
C {devices/lab_pin.sym} 320 200 0 0 {name=l8 lab=NW}
T {540 fingers of 5 um: with MP1, 4.5 mm carries
50 mA at 1.65 V and 105 C, ss} 340 240 0 0 0.2 0.2 {}
T {L 0.25: at 0.18 the two segments leak 1.1 uA at ff, 105 C with EN low.} 340 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 700 0 0 0 {name=MC L=0.15 W=400 nf=80 mult=1 ad=68.9 as=66 pd=447.56 ps=426.4 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 720 -30 0 0 {name=l9 lab=VIN}
C {devices/lab_pin.sym} 680 0 0 1 {name=l10 lab=EN}
C {devices/lab_pin.sym} 720 30 0 0 {name=l11 lab=NW}
C {devices/lab_pin.sym} 720 0 0 0 {name=l12 lab=VIN}
T {NW clamp while disabled, twice ldo's MC
for a well and C1 2.5 times larger} 740 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1150 0 0 0 {name=R1 L=250 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1150 -30 0 0 {name=l13 lab=VIN}
C {devices/lab_pin.sym} 1150 30 0 0 {name=l14 lab=NW}
C {devices/lab_pin.sym} 1130 0 0 1 {name=l15 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1350 0 0 0 {name=C1A model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1350 -30 0 0 {name=l16 lab=NW}
C {devices/lab_pin.sym} 1350 30 0 0 {name=l17 lab=VOUT}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1450 0 0 0 {name=C1B model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1450 -30 0 0 {name=l18 lab=NW}
C {devices/lab_pin.sym} 1450 30 0 0 {name=l19 lab=VOUT}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1550 0 0 0 {name=C1C model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1550 -30 0 0 {name=l20 lab=NW}
C {devices/lab_pin.sym} 1550 30 0 0 {name=l21 lab=VOUT}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1650 0 0 0 {name=C1D model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1650 -30 0 0 {name=l22 lab=NW}
C {devices/lab_pin.sym} 1650 30 0 0 {name=l23 lab=VOUT}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1750 0 0 0 {name=C1E model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1750 -30 0 0 {name=l24 lab=NW}
C {devices/lab_pin.sym} 1750 30 0 0 {name=l25 lab=VOUT}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1350 150 0 0 {name=C1F model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1350 120 0 0 {name=l26 lab=NW}
C {devices/lab_pin.sym} 1350 180 0 0 {name=l27 lab=VOUT}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1450 150 0 0 {name=C1G model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1450 120 0 0 {name=l28 lab=NW}
C {devices/lab_pin.sym} 1450 180 0 0 {name=l29 lab=VOUT}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1550 150 0 0 {name=C1H model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1550 120 0 0 {name=l30 lab=NW}
C {devices/lab_pin.sym} 1550 180 0 0 {name=l31 lab=VOUT}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1650 150 0 0 {name=C1I model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1650 120 0 0 {name=l32 lab=NW}
C {devices/lab_pin.sym} 1650 180 0 0 {name=l33 lab=VOUT}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1750 150 0 0 {name=C1J model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1750 120 0 0 {name=l34 lab=NW}
C {devices/lab_pin.sym} 1750 180 0 0 {name=l35 lab=VOUT}
T {C1, ten 30 um units: the well grows with the pass width,
so C1 grows with it to keep NW following VOUT} 1350 220 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 950 200 0 0 {name=MD L=0.5 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 970 170 0 1 {name=l36 lab=VOUT}
C {devices/lab_pin.sym} 930 200 0 0 {name=l37 lab=ENB}
C {devices/lab_pin.sym} 970 230 0 1 {name=l38 lab=VSS}
C {devices/lab_pin.sym} 970 200 0 1 {name=l39 lab=VSS}
T {VOUT discharge while EN is low: the divider alone
holds VOUT at 55 mV against the pass leakage at ff, 105 C} 990 240 0 0 0.2 0.2 {}
