* ldo iq: ground current with no load, averaged after enable has settled

.include spice/ldo.spice
.include bench/iq.spice

xdut vin gnd_ldo vout vout vref ibias en ldo
.end
