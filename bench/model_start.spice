* ldo model block runs: soft start and the disabled supply current, no load

* EN rises at 1 us. The operating point before it gives the current drawn from
* VIN while the regulator is off.
.include bench/ldo_env.spice

ven en_src 0 pwl(0 0 1u 0 1.1u {vdd})
ren en_src en 1k
xdut vin 0 vout vout vref ibias en ldo
bload vout 0 i = 0

.control
set num_threads=1
op
let ioff_a = -i(vsup) - 1e-6
print ioff_a
tran 2n 25u
meas tran vrefi_end find v(xdut.vrefi) at=25u
let vrefi_63 = 0.632 * vrefi_end
meas tran t_63 when v(xdut.vrefi)=vrefi_63 rise=1
let tau_ss = t_63 - 1.05e-6
meas tran vout_end find v(vout) at=25u
print tau_ss vrefi_end vout_end
.endc
.end
