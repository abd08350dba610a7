* Step testbench body: load 100 uA to {istep} and back with 1 us edges, and the well's junctions

.include bench/ldo_env.spice

ven en_src 0 {vdd}
ren en_src en 1k

.include bench/step_load.spice

.tran 2n 50u

.control
set wr_singlescale
set wr_vecnames
option numdgt=10
run
wrdata step.txt v(vout) v(xdut.eao) v(xdut.pg) v(xdut.nw) v(ctl)

* both junctions at their largest forward voltage through both steps: MP's
* source junction (NW below VIN) and MC's drain junction (NW above VIN)
let well_forward = v(vin) - v(xdut.nw)
meas tran well_fwd_v max well_forward from=10u to=50u
let forward = max(well_fwd_v, 0)
alter vrep_b dc = $&forward
let well_reverse = v(xdut.nw) - v(vin)
meas tran nw_over_vin_v max well_reverse from=10u to=50u
let reverse = max(nw_over_vin_v, 0)
alter vclamp_d dc = $&reverse
op
let pass_diode_ua = -1e6 * i(vjunction)
let clamp_diode_ua = 1e6 * i(vclamp_junction)
let well_diode_ua = pass_diode_ua + clamp_diode_ua
print pass_diode_ua clamp_diode_ua well_diode_ua
.endc
