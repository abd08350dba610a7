* ldo line: VIN swept from 1.65 V to 1.95 V at {iload}, VOUT span

.include spice/ldo.spice
.include bench/line.spice

xdut vin 0 vout vout vref ibias en ldo
.end
