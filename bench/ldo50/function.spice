* ldo50 function: enable at 100 uA, step to 20 mA and back

.include build/ldo_leaves.spice
.include build/ldo50_leaves.spice
.include spice/ldo50.spice
.include spice/ldo50_wires.spice
.include bench/function.spice

xdut vin 0 vout vout vref ibias en ldo50
.end
