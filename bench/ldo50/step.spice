* ldo50 step: load 100 uA to 20 mA and back with 1 us edges, and the well's junctions

.include build/ldo_leaves.spice
.include build/ldo50_leaves.spice
.include spice/ldo50.spice
.include spice/ldo50_wires.spice
.include bench/step.spice

xdut vin 0 vout vout vref ibias en ldo50
.include bench/ldo50/well_junction.spice

* PG2 for the step plots, from the transient that the body's control block ran
.control
setplot tran1
wrdata step_pg2.txt v(xdut.pg2)
.endc
.end
