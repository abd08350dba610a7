* ldo stability: return ratio at the VSNS break and at the EAO break, at {iload}

* The top cell again, with the driver's input on its own port so the loop can be
* broken at EAO, which both the divider path and the Cc path cross. It is built
* from the leaves' schematics, not the extraction, with the extracted wiring of
* the top cell's nets added from spice/ldo_wires.spice. Its instance lines must
* stay those of spice/ldo.spice (tests/top_copy.test checks them). The 0 V source
* keeps the EA side of the break named EAO for the wire-load file.
.include build/ldo_leaves.spice

.subckt ldo_open VIN VSS VOUT VSNS VREF IBIAS EN EAOT EAOB
vtie EAO EAOT 0
xbias VIN VSS IBIAS EN VREF VREFI NB NC ENB ldo_bias
xea VIN VSS VREFI FB NB NC VOUT EAO xea_n1 xea_n2 ldo_ea
xdrv VIN VSS EAOB PG EN ENB ldo_drv
xpass VIN VSS PG VOUT EN NW ldo_pass
xfb VSNS FB VSS ldo_fb
.ends

.include bench/stability.spice

xdut vin 0 vout sense vref ibias en eao eaob ldo_open
.include spice/ldo_wires.spice
.end
