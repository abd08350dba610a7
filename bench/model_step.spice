* ldo model bench: the transistors' load step, 100 uA to 20 mA and back with 1 us edges

* The same surroundings and load as the step testbench, with VOUT written out
* for the comparison with the model.
.include bench/ldo_env.spice

ven en_src 0 {vdd}
ren en_src en 1k
xdut vin 0 vout vout vref ibias en ldo

.include bench/step_load.spice

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=10
tran 2n 50u
wrdata transistor_step.txt v(vout)
.endc
.end
