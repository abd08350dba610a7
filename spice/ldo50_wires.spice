* Wiring of ldo50's top-cell nets until it is drawn. PG, EAO and FB carry
* ldo's extracted figures (spice/ldo_wires.spice), PG scaled to MP1's short
* array. PG2 runs across an array 2.2 times ldo's, and NW covers it.

* PG: across MP1 and up to the driver
cw_pg xdut.pg 0 100f

* PG2: across MP2, 2.2 times ldo's PG
cw_pg2 xdut.pg2 0 480f

* EAO: C_EAO's top plate, as in ldo
cw_eao xdut.eao 0 790f

* NW: the well and C1's top plate, 2.2 times ldo's
cw_nw xdut.nw 0 1500f

* FB: the divider run, as in ldo
cw_fb xdut.fb 0 64f

* NA: from the sense devices at the array to the amplifier
cw_na xdut.na 0 60f
