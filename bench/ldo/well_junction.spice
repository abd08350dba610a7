* Replica of MP's source-well junction: MP's source area and perimeter and no drain
* junction. During the transient it sits at zero bias. Afterwards the control block
* sets its forward voltage to the largest V(VIN) - V(NW) of the run and reads the
* kit's junction current in an operating point, so the junction's displacement
* current is not counted. The forward current leaves the body: -i(vjunction).

vrep_s rep_s 0 {vdd}
vrep_b rep_s rep_bx 0
vjunction rep_bx rep_b 0
xrep rep_s rep_s rep_s rep_b sky130_fd_pr__pfet_01v8 L=0.18 W=1800 nf=360 ad=0 as=270 pd=0 ps=1908 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1

* Replica of the well clamp MC's drain junction, the p+ drain on NW in VIN's
* n-well, which conducts when NW rises above VIN (after a falling step). Same
* scheme: the control block sets its forward voltage to the largest
* V(NW) - V(VIN) and reads the current into the drain, +i(vclamp_junction).
* Gate and source sit on the drain, so the replica's channel, which in the
* circuit carries NW back to VIN, does not add to the junction's current.

vclamp_b clamp_b 0 {vdd}
vclamp_d clamp_dx clamp_b 0
vclamp_junction clamp_dx clamp_d 0
xclamp clamp_d clamp_d clamp_d clamp_b sky130_fd_pr__pfet_01v8_hvt L=0.15 W=200 nf=40 ad=34.45 as=0 pd=223.78 ps=0 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1
