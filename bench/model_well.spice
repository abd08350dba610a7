* ldo model block runs: the well's response to steps on VOUT and on VIN at {iload}

* VOUT is held through 1 F, which is open at DC, so a source in series with it
* steps VOUT by 10 mV at 2 us while the loop stays closed at DC. VIN then steps
* by 10 mV at 14 us. PG is held to VIN through 1 uF, because the loop's
* pull on PG reaches NW through MP's gate and would slow the well's recovery.
* The run ends at {well_stop}. The bulk bench needs only AW and stops at 2.1 us,
* which leaves every time step up to the VOUT step as it is in the whole run.
.csparam well_stop={well_stop}
vsup sup 0 pwl(0 {vdd} 14u {vdd} 14.01u {vdd + 0.01})
rsup sup vin 0.5
vref_src ref 0 0.9
rref ref vref 10k
ibias sup ibias 1u
xcout vout 0 sky130_fd_pr__cap_mim_m3_1 W=141.4 L=141.4 MF=1 m=1

ven en_src 0 {vdd}
ren en_src en 1k
xdut vin 0 vout vout vref ibias en ldo
bload vout 0 i = {iload} * min(1, max(v(vout), 0) / 0.3)

cpg xdut.pg vin 1u
cvout vout hold 1
vstep hold 0 pwl(0 0 2u 0 2.01u -0.01)

.control
set num_threads=1
tran 2n $&well_stop
let vbs = v(xdut.nw) - v(vin)
meas tran nw_before find v(xdut.nw) at=1.9u
meas tran nw_after find v(xdut.nw) at=2.02u
meas tran vout_before find v(vout) at=1.9u
meas tran vout_after find v(vout) at=2.02u
let a_w = (nw_after - nw_before) / (vout_after - vout_before)
print a_w

* the recovery and the VIN step
if well_stop >= 20e-6
  let vbs_edge = nw_after - nw_before
  let vbs_tau = vbs_edge / exp(1)
  meas tran vbs_start find vbs at=1.9u
  let vbs_level = vbs_start + vbs_tau
  meas tran t_tau when vbs=vbs_level rise=1 from=2.02u
  let tau_w = t_tau - 2.01e-6
  meas tran nw_in_before find v(xdut.nw) at=13.9u
  meas tran nw_in_after find v(xdut.nw) at=14.02u
  meas tran vin_before find v(vin) at=13.9u
  meas tran vin_after find v(vin) at=14.02u
  let a_i = (nw_in_after - nw_in_before) / (vin_after - vin_before)
  print tau_w a_i
end
.endc
.end
