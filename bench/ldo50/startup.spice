* ldo50 startup: EN rises at {iload}, then falls

.include build/ldo_leaves.spice
.include build/ldo50_leaves.spice
.include spice/ldo50.spice
.include spice/ldo50_wires.spice
.include bench/startup.spice

xdut vin 0 vout vout vref ibias en ldo50
.include bench/ldo50/well_junction.spice
.end
