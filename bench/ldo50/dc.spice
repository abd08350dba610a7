* ldo50 dc: load swept 0 to {iload_max} at the corner's VIN

.include build/ldo_leaves.spice
.include build/ldo50_leaves.spice
.include spice/ldo50.spice
.include spice/ldo50_wires.spice
.include bench/dc.spice

xdut vin 0 vout vout vref ibias en ldo50

* second pair and its tail at the largest load, where the copy is largest
.meas dc vds_pair2 find par('min(v(xdut.xea.n1), v(xdut.xea.n2)) - v(xdut.xea.tail2)') at={iload_max}
.meas dc vds_tail2 find par('v(xdut.xea.tail2) - v(xdut.xea.lim)') at={iload_max}
.meas dc adaptive_vds_min_v param='min(vds_pair2, vds_tail2)'
.end
