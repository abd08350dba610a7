* ldo function: enable at 100 uA, step to 20 mA and back

.include spice/ldo.spice
.include bench/function.spice

xdut vin 0 vout vout vref ibias en ldo
.end
