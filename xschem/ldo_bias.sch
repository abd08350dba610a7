v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -500 -300 0 0 {name=p1 lab=VIN}
C {devices/iopin.sym} -500 -260 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} -500 -220 0 0 {name=p3 lab=IBIAS}
C {devices/ipin.sym} -500 -180 0 0 {name=p4 lab=EN}
C {devices/ipin.sym} -500 -140 0 0 {name=p5 lab=VREF}
C {devices/opin.sym} -500 -100 0 0 {name=p6 lab=VREFI}
C {devices/opin.sym} -500 -60 0 0 {name=p7 lab=NB}
C {devices/opin.sym} -500 -20 0 0 {name=p8 lab=NC}
C {devices/opin.sym} -500 20 0 0 {name=p9 lab=ENB}
T {Bias currents, cascode bias and reference soft-start} -520 -420 0 0 0.4 0.4 {}
T {Edited by hand. Its first version was typed by a script that is not kept.} -520 -380 0 0 0.2 0.2 {}
T {IBIAS diode and NB} -120 -360 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -200 0 0 {name=MN0 L=4 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -230 0 1 {name=p10 lab=IBIAS}
C {devices/lab_pin.sym} -20 -200 0 0 {name=p11 lab=IBIAS}
C {devices/lab_pin.sym} 20 -170 0 1 {name=p12 lab=VSS}
C {devices/lab_pin.sym} 20 -200 0 1 {name=p13 lab=VSS}
T {1 uA unit, as every sink} -40 -155 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 50 0 0 {name=MNP L=0.5 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 20 0 1 {name=p14 lab=IBIAS}
C {devices/lab_pin.sym} -20 50 0 0 {name=p15 lab=EN}
C {devices/lab_pin.sym} 20 80 0 1 {name=p16 lab=NB}
C {devices/lab_pin.sym} 20 50 0 1 {name=p17 lab=VSS}
T {NB pass, gates only} -40 95 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 300 0 0 {name=MS1 L=0.5 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 270 0 1 {name=p18 lab=NB}
C {devices/lab_pin.sym} -20 300 0 0 {name=p19 lab=ENB}
C {devices/lab_pin.sym} 20 330 0 1 {name=p20 lab=VSS}
C {devices/lab_pin.sym} 20 300 0 1 {name=p21 lab=VSS}
T {NB off} -40 345 0 0 0.2 0.2 {}
T {PMOS mirror, 1:3} 330 -360 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 -200 0 0 {name=MP1 L=8 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 420 -230 0 1 {name=p22 lab=VIN}
C {devices/lab_pin.sym} 380 -200 0 0 {name=p23 lab=PB}
C {devices/lab_pin.sym} 420 -170 0 1 {name=p24 lab=PM1}
C {devices/lab_pin.sym} 420 -200 0 1 {name=p25 lab=VIN}
T {0.25 uA reference} 360 -155 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 0 0 0 {name=MP1C L=3 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 420 -30 0 1 {name=p26 lab=PM1}
C {devices/lab_pin.sym} 380 0 0 0 {name=p27 lab=PB}
C {devices/lab_pin.sym} 420 30 0 1 {name=p28 lab=PB}
C {devices/lab_pin.sym} 420 0 0 1 {name=p29 lab=VIN}
T {lvt cascode} 360 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 750 -200 0 0 {name=MP2 L=8 W=3 nf=3 mult=1 ad=0.87 as=0.87 pd=7.74 ps=7.74 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 770 -230 0 1 {name=p30 lab=VIN}
C {devices/lab_pin.sym} 730 -200 0 0 {name=p31 lab=PB}
C {devices/lab_pin.sym} 770 -170 0 1 {name=p32 lab=PM2}
C {devices/lab_pin.sym} 770 -200 0 1 {name=p33 lab=VIN}
T {0.75 uA, three fingers} 710 -155 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 750 0 0 0 {name=MP2C L=3 W=3 nf=3 mult=1 ad=0.87 as=0.87 pd=7.74 ps=7.74 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 770 -30 0 1 {name=p34 lab=PM2}
C {devices/lab_pin.sym} 730 0 0 0 {name=p35 lab=PB}
C {devices/lab_pin.sym} 770 30 0 1 {name=p36 lab=NC}
C {devices/lab_pin.sym} 770 0 0 1 {name=p37 lab=VIN}
T {lvt cascode, three fingers} 710 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 300 0 0 {name=MS4 L=0.5 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 270 0 1 {name=p38 lab=VIN}
C {devices/lab_pin.sym} 380 300 0 0 {name=p39 lab=EN}
C {devices/lab_pin.sym} 420 330 0 1 {name=p40 lab=PB}
C {devices/lab_pin.sym} 420 300 0 1 {name=p41 lab=VIN}
T {mirror off} 360 345 0 0 0.2 0.2 {}
T {Both cascodes share the mirror gate. The L=8 mirror devices need
about 0.15 V more gate voltage than the L=3 cascodes, and that
difference is their drain bias, with no extra bias branch.} 330 400 0 0 0.2 0.2 {}
T {NC replica of the input stage} 1080 -360 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 1150 -200 0 0 {name=MR3 L=1 W=2.5 nf=1 mult=1 ad=0.725 as=0.725 pd=5.58 ps=5.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1170 -230 0 1 {name=p42 lab=NC}
C {devices/lab_pin.sym} 1130 -200 0 0 {name=p43 lab=NC}
C {devices/lab_pin.sym} 1170 -170 0 1 {name=p44 lab=XR}
C {devices/lab_pin.sym} 1170 -200 0 1 {name=p45 lab=VSS}
T {Md3 replica, 0.75 uA} 1110 -155 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1450 -250 0 0 {name=RD1 L=83 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1450 -280 0 1 {name=p46 lab=XR}
C {devices/lab_pin.sym} 1450 -220 0 1 {name=p47 lab=RD1}
C {devices/lab_pin.sym} 1430 -250 0 0 {name=p48 lab=VSS}
T {0.18 V shift, 250k} 1410 -205 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1450 -120 0 0 {name=RD2 L=83 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1450 -150 0 1 {name=p49 lab=RD1}
C {devices/lab_pin.sym} 1450 -90 0 1 {name=p50 lab=RD2}
C {devices/lab_pin.sym} 1430 -120 0 0 {name=p51 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 1450 10 0 0 {name=RD3 L=83 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1450 -20 0 1 {name=p52 lab=RD2}
C {devices/lab_pin.sym} 1450 40 0 1 {name=p53 lab=CSR}
C {devices/lab_pin.sym} 1430 10 0 0 {name=p54 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1150 50 0 0 {name=MR1 L=2 W=2.5 nf=1 mult=1 ad=0.725 as=0.725 pd=5.58 ps=5.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1170 20 0 1 {name=p58 lab=PB}
C {devices/lab_pin.sym} 1130 50 0 0 {name=p59 lab=VREF}
C {devices/lab_pin.sym} 1170 80 0 1 {name=p60 lab=CSR}
C {devices/lab_pin.sym} 1170 50 0 1 {name=p61 lab=VSS}
T {Md1 replica, 0.25 uA} 1110 95 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1150 300 0 0 {name=MN1 L=4 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1170 270 0 1 {name=p62 lab=CSR}
C {devices/lab_pin.sym} 1130 300 0 0 {name=p63 lab=NB}
C {devices/lab_pin.sym} 1170 330 0 1 {name=p64 lab=VSS}
C {devices/lab_pin.sym} 1170 300 0 1 {name=p65 lab=VSS}
T {1 uA replica tail} 1110 345 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1150 550 0 0 {name=MS2 L=0.5 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1170 520 0 1 {name=p66 lab=NC}
C {devices/lab_pin.sym} 1130 550 0 0 {name=p67 lab=ENB}
C {devices/lab_pin.sym} 1170 580 0 1 {name=p68 lab=VSS}
C {devices/lab_pin.sym} 1170 550 0 1 {name=p69 lab=VSS}
T {NC off} 1110 595 0 0 0.2 0.2 {}
T {MR1 drains into the mirror diode, so the tail current splits 1:3
between MR1 and MR3 and VREF alone starts the loop.} 1080 650 0 0 0.2 0.2 {}
T {Enable} 1730 -360 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 -200 0 0 {name=MIP L=0.5 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 -230 0 1 {name=p70 lab=VIN}
C {devices/lab_pin.sym} 1780 -200 0 0 {name=p71 lab=EN}
C {devices/lab_pin.sym} 1820 -170 0 1 {name=p72 lab=ENB}
C {devices/lab_pin.sym} 1820 -200 0 1 {name=p73 lab=VIN}
C {sky130_fd_pr/nfet_01v8.sym} 1800 0 0 0 {name=MIN L=0.5 W=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 -30 0 1 {name=p74 lab=ENB}
C {devices/lab_pin.sym} 1780 0 0 0 {name=p75 lab=EN}
C {devices/lab_pin.sym} 1820 30 0 1 {name=p76 lab=VSS}
C {devices/lab_pin.sym} 1820 0 0 1 {name=p77 lab=VSS}
T {EN inverter} 1760 45 0 0 0.2 0.2 {}
T {Reference soft-start} 2130 -360 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 2200 -250 0 0 {name=RS1 L=100 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2200 -280 0 1 {name=p78 lab=VREF}
C {devices/lab_pin.sym} 2200 -220 0 1 {name=p79 lab=RS1}
C {devices/lab_pin.sym} 2180 -250 0 0 {name=p80 lab=VSS}
T {R_ss 402k in four} 2160 -205 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 2200 -120 0 0 {name=RS2 L=100 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2200 -150 0 1 {name=p81 lab=RS1}
C {devices/lab_pin.sym} 2200 -90 0 1 {name=p82 lab=RS2}
C {devices/lab_pin.sym} 2180 -120 0 0 {name=p83 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 2200 10 0 0 {name=RS3 L=100 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2200 -20 0 1 {name=p84 lab=RS2}
C {devices/lab_pin.sym} 2200 40 0 1 {name=p85 lab=RS3}
C {devices/lab_pin.sym} 2180 10 0 0 {name=p86 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 2200 140 0 0 {name=RS4 L=100 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2200 110 0 1 {name=p87 lab=RS3}
C {devices/lab_pin.sym} 2200 170 0 1 {name=p88 lab=VREFI}
C {devices/lab_pin.sym} 2180 140 0 0 {name=p89 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2450 200 0 0 {name=CS1 model=cap_mim_m3_1 W=25 L=25 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2450 170 0 1 {name=p90 lab=VREFI}
C {devices/lab_pin.sym} 2450 230 0 1 {name=p91 lab=VSS}
T {C_ss 5.1 pF in four} 2410 245 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2600 200 0 0 {name=CS2 model=cap_mim_m3_1 W=25 L=25 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2600 170 0 1 {name=p92 lab=VREFI}
C {devices/lab_pin.sym} 2600 230 0 1 {name=p93 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2750 200 0 0 {name=CS3 model=cap_mim_m3_1 W=25 L=25 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2750 170 0 1 {name=p94 lab=VREFI}
C {devices/lab_pin.sym} 2750 230 0 1 {name=p95 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2900 200 0 0 {name=CS4 model=cap_mim_m3_1 W=25 L=25 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2900 170 0 1 {name=p96 lab=VREFI}
C {devices/lab_pin.sym} 2900 230 0 1 {name=p97 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2500 -100 0 0 {name=MS3 L=0.5 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2520 -130 0 1 {name=p98 lab=VREFI}
C {devices/lab_pin.sym} 2480 -100 0 0 {name=p99 lab=ENB}
C {devices/lab_pin.sym} 2520 -70 0 1 {name=p100 lab=VSS}
C {devices/lab_pin.sym} 2520 -100 0 1 {name=p101 lab=VSS}
T {VREFI clamp, low leakage} 2460 -55 0 0 0.2 0.2 {}
T {While EN is low, MS3 draws about 2.2 uA from VREF through R_ss.} 2130 350 0 0 0.2 0.2 {}
