* ldo model bench: the transistors' load step, 100 uA to 20 mA and back with 1 us edges

* The same surroundings and load as the step testbench, with VOUT written out
* for the comparison with the model.
vsup sup 0 {vdd}
rsup sup vin 0.5
vref_src ref 0 0.9
rref ref vref 10k
ibias sup ibias 1u
xcout vout 0 sky130_fd_pr__cap_mim_m3_1 W=141.4 L=141.4 MF=1 m=1

ven en_src 0 {vdd}
ren en_src en 1k
xdut vin 0 vout vout vref ibias en ldo

vctl ctl 0 pwl(0 100u 10u 100u 11u 20m 30u 20m 31u 100u)
bload vout 0 i = v(ctl) * min(1, max(v(vout), 0) / 0.3)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=10
tran 2n 50u
wrdata transistor_step.txt v(vout)
.endc
.end
