* ldo50 iq: ground current with no load, averaged after enable has settled

.include build/ldo_leaves.spice
.include build/ldo50_leaves.spice
.include spice/ldo50.spice
.include spice/ldo50_wires.spice
.include bench/iq.spice

xdut vin gnd_ldo vout vout vref ibias en ldo50
.end
