* ldo50 dc: load swept 0 to {iload_max} at the corner's VIN

.include build/ldo_leaves.spice
.include build/ldo50_leaves.spice
.include spice/ldo50.spice
.include spice/ldo50_wires.spice
.include bench/dc.spice

xdut vin 0 vout vout vref ibias en ldo50

* second pair and its tail over the upper half of the sweep, where the copy
* is largest
.meas dc vds_pair2 min par('min(v(xdut.xea_n1), v(xdut.xea_n2)) - v(xdut.xpair.tail2)') from={iload_max / 2}
.meas dc vds_tail2 min par('v(xdut.xpair.tail2) - v(xdut.xpair.lim)') from={iload_max / 2}
.meas dc adaptive_vds_min_v param='min(vds_pair2, vds_tail2)'
.end
