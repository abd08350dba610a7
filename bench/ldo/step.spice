* ldo step: load 100 uA to 20 mA and back with 1 us edges, and the well's junctions

.include spice/ldo.spice
.include bench/step.spice

xdut vin 0 vout vout vref ibias en ldo
.include bench/ldo/well_junction.spice
.end
