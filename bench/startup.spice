* Startup testbench body: EN rises at {iload}, then falls

.include bench/ldo_env.spice

ven en_src 0 pwl(0 0 2u 0 2.1u {vdd} 40u {vdd} 40.1u 0)
ren en_src en 1k

vctl ctl 0 {iload}
bload vout 0 i = v(ctl) * min(1, max(v(vout), 0) / 0.3)

.tran 5n 70u
.meas tran vout_off_v avg v(vout) from=65u to=70u
.meas tran iin_off_ua avg par('-1e6 * i(vsup)') from=65u to=70u

.control
set wr_singlescale
set wr_vecnames
option numdgt=10
run
wrdata startup.txt v(vout)

* junction at the largest forward voltage after EN falls
let well_forward = v(vin) - v(xdut.nw)
meas tran well_off_fwd_v max well_forward from=40u to=70u
let forward = max(well_off_fwd_v, 0)
alter vrep_b dc = $&forward
op
let well_off_ua = -1e6 * i(vjunction)
print well_off_ua
.endc
