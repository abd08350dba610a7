v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Pass device with passive bulk modulation} 0 -260 0 0 0.4 0.4 {}
C {devices/iopin.sym} 0 -180 0 0 {name=p1 lab=VIN}
C {devices/iopin.sym} 0 -150 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} 0 -120 0 0 {name=p3 lab=PG}
C {devices/opin.sym} 0 -90 0 0 {name=p4 lab=VOUT}
C {devices/ipin.sym} 0 -60 0 0 {name=p5 lab=EN}
C {devices/iopin.sym} 0 -30 0 0 {name=p6 lab=NW}
C {sky130_fd_pr/pfet_01v8.sym} 300 0 0 0 {name=MP L=0.18 W=1800 nf=360 mult=1 ad=283.05 as=270 pd=2003.22 ps=1908 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 -30 0 0 {name=l1 lab=VIN}
C {devices/lab_pin.sym} 280 0 0 1 {name=l2 lab=PG}
C {devices/lab_pin.sym} 320 30 0 0 {name=l3 lab=VOUT}
C {devices/lab_pin.sym} 320 0 0 0 {name=l4 lab=NW}
T {360 fingers of 5 um: 25 mA at 200 mV
needs 1370 um at ss_cold, and the extra
width keeps MP out of deep triode at
20 mA, ss_hot, where the loop gain sets settling} 340 40 0 0 0.2 0.2 {}
T {L is 0.18 because 0.15 leaks about 4 uA at ff_hot.} 340 130 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 600 0 0 0 {name=MC L=0.15 W=200 nf=40 mult=1 ad=34.45 as=33 pd=223.78 ps=213.2 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 620 -30 0 0 {name=l5 lab=VIN}
C {devices/lab_pin.sym} 580 0 0 1 {name=l6 lab=EN}
C {devices/lab_pin.sym} 620 30 0 0 {name=l7 lab=NW}
C {devices/lab_pin.sym} 620 0 0 0 {name=l8 lab=VIN}
T {NW clamp while disabled} 640 40 0 0 0.2 0.2 {}
T {Body on VIN, so its NW junction stays off when NW dips.} 640 60 0 0 0.2 0.2 {}
T {Wide because it turns on no earlier than the PG hold, while VOUT is already falling.} 640 80 0 0 0.2 0.2 {}
T {hvt: with EN high and NW lifted above VIN by the overshoot, a standard device at L 0.15
leaks 8 uA at 0.2 V (ff, 105 C) and clips NW there; hvt passes 7 uA only at 0.4 V.} 640 100 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1150 0 0 0 {name=R1 L=250 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1150 -30 0 0 {name=l9 lab=VIN}
C {devices/lab_pin.sym} 1150 30 0 0 {name=l10 lab=NW}
C {devices/lab_pin.sym} 1130 0 0 1 {name=l11 lab=VSS}
T {R1 C1 near 2 us} 1170 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1350 0 0 0 {name=C1A model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1350 -30 0 0 {name=l12 lab=NW}
C {devices/lab_pin.sym} 1350 30 0 0 {name=l13 lab=VOUT}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1500 0 0 0 {name=C1B model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1500 -30 0 0 {name=l14 lab=NW}
C {devices/lab_pin.sym} 1500 30 0 0 {name=l15 lab=VOUT}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1650 0 0 0 {name=C1C model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1650 -30 0 0 {name=l16 lab=NW}
C {devices/lab_pin.sym} 1650 30 0 0 {name=l17 lab=VOUT}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1800 0 0 0 {name=C1D model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1800 -30 0 0 {name=l18 lab=NW}
C {devices/lab_pin.sym} 1800 30 0 0 {name=l19 lab=VOUT}
T {C1, four 30 um units} 1350 60 0 0 0.2 0.2 {}
T {Top plates go to NW, so the bottom-plate parasitic loads VOUT instead.} 1350 80 0 0 0.2 0.2 {}
