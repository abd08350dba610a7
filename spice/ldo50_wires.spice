* Wiring of ldo50's top-cell nets until it is drawn. PG, EAO and FB carry
* ldo's extracted figures (spice/ldo_wires.spice), since MP1 is ldo's MP. PG2
* runs across an array 1.5 times as long, and NW covers both.

* PG: across MP1 and up to the driver
cw_pg xdut.pg 0 220f

* PG2: across MP2, 1.5 times ldo's PG
cw_pg2 xdut.pg2 0 330f

* EAO: C_EAO's top plate, as in ldo
cw_eao xdut.eao 0 790f

* NW: the well and C1's top plate, 2.5 times ldo's
cw_nw xdut.nw 0 1700f

* FB: the divider run, as in ldo
cw_fb xdut.fb 0 64f

* NA: from the sense devices at the array to the amplifier
cw_na xdut.na 0 60f
