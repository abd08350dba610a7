* Function testbench body: enable at 100 uA, step to 20 mA and back

.include bench/ldo_env.spice

ven en_src 0 pwl(0 0 1u 0 1.1u {vdd})
ren en_src en 1k

* load with compliance: full current above 0.3 V, none at 0 V
vctl ctl 0 pwl(0 100u 30u 100u 31u 20m 50u 20m 51u 100u)
bload vout 0 i = v(ctl) * min(1, max(v(vout), 0) / 0.3)

.tran 10n 70u
.meas tran v_idle avg v(vout) from=24u to=29u
.meas tran v_full avg v(vout) from=45u to=49u
.meas tran v_back avg v(vout) from=65u to=69u
.meas tran vout_error_pct param='100 * max(abs(v_idle - 1.4), max(abs(v_full - 1.4), abs(v_back - 1.4))) / 1.4'
