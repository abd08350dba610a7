* ldo step: load 100 uA to 20 mA and back with 1 us edges, and the pass device's source-well junction

.include spice/ldo.spice
.include bench/ldo_env.spice

ven en_src 0 {vdd}
ren en_src en 1k
xdut vin 0 vout vout vref ibias en ldo

.include bench/step_load.spice

.include bench/well_junction.spice

.tran 2n 50u

.control
set wr_singlescale
set wr_vecnames
option numdgt=10
run
wrdata step.txt v(vout) v(xdut.eao) v(xdut.pg) v(xdut.nw)

* junction at the largest forward voltage of both steps
let well_forward = v(vin) - v(xdut.nw)
meas tran well_fwd_v max well_forward from=10u to=50u
let forward = max(well_fwd_v, 0)
alter vrep_b dc = $&forward
op
let well_diode_ua = -1e6 * i(vjunction)
print well_diode_ua
.endc
.end
