* Wiring of the top cell's loop nets, for the stability testbench, which runs on
* the leaves' schematics. Each value is the net's total wiring capacitance in
* the extraction of build/layout/ldo.gds (signoff extract signoff/ldo_layout.toml
* ldo), which holds no device capacitance, so none of it is counted twice.

* EAO: mostly C_EAO's top plate over its VSS bottom plates
cw_eao xdut.eao 0 790f

* PG: across the pass array and up to the driver
cw_pg xdut.pg 0 220f

* NW: the pass device's well, 1,430 um2, and C1's top plate over the array
cw_nw xdut.nw 0 690f

* FB: about 300 um from the divider to the amplifier
cw_fb xdut.fb 0 64f
