* Line testbench body: VIN swept from 1.65 V to 1.95 V at {iload}, VOUT span

.include bench/ldo_env.spice

* EN rides on the swept supply
ren sup en 1k

vctl ctl 0 {iload}
bload vout 0 i = v(ctl) * min(1, max(v(vout), 0) / 0.3)

.dc vsup 1.65 1.95 0.01
.meas dc vout_lo min v(vout)
.meas dc vout_hi max v(vout)
.meas dc line_span_mv param='1e3 * (vout_hi - vout_lo)'
