* ldo dc: load swept 0 to 20 mA at the corner's VIN

* Mismatch is drawn in netlist order. The body, which holds the output capacitor,
* goes ahead of xdut so that the samples keep their draws.
.include spice/ldo.spice
.include bench/dc.spice

xdut vin 0 vout vout vref ibias en ldo
.end
