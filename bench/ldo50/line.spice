* ldo50 line: VIN swept from 1.65 V to 1.95 V at {iload}, VOUT span

.include build/ldo_leaves.spice
.include build/ldo50_leaves.spice
.include spice/ldo50.spice
.include spice/ldo50_wires.spice
.include bench/line.spice

xdut vin 0 vout vout vref ibias en ldo50
.end
