* DC testbench body: load swept from 0 to {iload_max} at the corner's VIN

.include bench/ldo_env.spice

ven en_src 0 {vdd}
ren en_src en 1k

vctl ctl 0 0
bload vout 0 i = v(ctl) * min(1, max(v(vout), 0) / 0.3)

* A row's parameters follow the deck and the last .param wins, so this is only
* the default end of the sweep
.param iload_max=20m

* 1 mA steps: the figures of 0.25 mA steps to 4 uV, at the five corners and in
* 30 mismatch samples at each (schematic), because VOUT and the amplifier's
* voltages are monotonic in the load, and each point of the extraction takes
* about half a second
.dc vctl 0 {iload_max} 1m
.meas dc vout_min_v min v(vout)
.meas dc vout_max_v max v(vout)

* smallest drain-source voltage in the amplifier: tail, pair, cascodes, output load.
* The pair's sources sit one degeneration resistor above the tail.
.meas dc vds_tail min v(xdut.xea.tail)
.meas dc vds_pair min par('min(v(xdut.xea_n1) - v(xdut.xea.s1), v(xdut.xea_n2) - v(xdut.xea.s2))')
.meas dc vds_cascode min par('min(v(xdut.xea.n3) - v(xdut.xea_n1), v(xdut.eao) - v(xdut.xea_n2))')
.meas dc vsd_load min par('v(vin) - v(xdut.eao)')
.meas dc ea_vds_min_v param='min(min(vds_tail, vds_pair), min(vds_cascode, vsd_load))'

* EAO's margin over its floor with no load: Md4's drain-source voltage beyond the
* 0.1 V (about 4 kT/q) that weak-inversion saturation needs
.meas dc eao_margin_v find par('v(xdut.eao) - v(xdut.xea_n2) - 0.1') at=0
