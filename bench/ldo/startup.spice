* ldo startup: EN rises at {iload}, then falls

.include spice/ldo.spice
.include bench/startup.spice

xdut vin 0 vout vout vref ibias en ldo
.include bench/ldo/well_junction.spice
.end
