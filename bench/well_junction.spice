* Replica of MP's source-well junction: MP's source area and perimeter and no drain
* junction. During the transient it sits at zero bias. Afterwards the control block
* sets its forward voltage to the largest V(VIN) - V(NW) of the run and reads the
* kit's junction current in an operating point, so the junction's displacement
* current is not counted. The forward current leaves the body: -i(vjunction).

vrep_s rep_s 0 {vdd}
vrep_b rep_s rep_bx 0
vjunction rep_bx rep_b 0
xrep rep_s rep_s rep_s rep_b sky130_fd_pr__pfet_01v8 L=0.18 W=1800 nf=360 ad=0 as=270 pd=0 ps=1908 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1
