* ldo50 stability: return ratio at the VSNS break and at the EAO break, at {iload}

* The top cell again with both drivers' input on its own port. Its instance
* lines must stay those of spice/ldo50.spice (tests/top_copy.test checks them).
.include build/ldo_leaves.spice
.include build/ldo50_leaves.spice

.subckt ldo50_open VIN VSS VOUT VSNS VREF IBIAS EN EAOT EAOB
vtie EAO EAOT 0
xbias VIN VSS IBIAS EN VREF VREFI NB NC ENB ldo_bias
xea VIN VSS VREFI FB NB NC VOUT EAO xea_n1 xea_n2 ldo_ea
xpair VSS VREFI FB NA NB xea_n1 xea_n2 VOUT EAO ldo50_pair
xdrv VIN VSS EAOB PG EN ENB ldo_drv
xdrv2 VIN VSS EAOB PG2 EN ldo50_drv2
xab VIN VSS PG PG2 NA ENB ldo50_ab
xpass VIN VSS PG PG2 VOUT EN NW ENB ldo50_pass
xfb VSNS FB VSS ldo50_fb
.ends

.include bench/stability.spice

xdut vin 0 vout sense vref ibias en eao eaob ldo50_open
.include spice/ldo50_wires.spice
.end
