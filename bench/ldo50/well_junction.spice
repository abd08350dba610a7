* Replicas of ldo50's well junctions, read as in ldo's bench/ldo/well_junction.spice:
* the source junctions of MP1 and MP2 together, and MC's drain

vrep_s rep_s 0 {vdd}
vrep_b rep_s rep_bx 0
vjunction rep_bx rep_b 0
xrep rep_s rep_s rep_s rep_b sky130_fd_pr__pfet_01v8 L=0.18 W=4500 nf=900 ad=0 as=675 pd=0 ps=4770 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1

vclamp_b clamp_b 0 {vdd}
vclamp_d clamp_dx clamp_b 0
vclamp_junction clamp_dx clamp_d 0
xclamp clamp_d clamp_d clamp_d clamp_b sky130_fd_pr__pfet_01v8_hvt L=0.15 W=400 nf=80 ad=68.9 as=0 pd=447.56 ps=0 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1
