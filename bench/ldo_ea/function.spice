* ldo function on the drawn amplifier: ldo_ea's extraction in the top cell with
* the other leaves' schematics; enable at 100 uA, step to 20 mA and back

.include build/ldo_leaves.spice
.include spice/ldo.spice
.include bench/function.spice

xdut vin 0 vout vout vref ibias en ldo
.end
