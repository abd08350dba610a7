* Load of the step testbenches: 100 uA to 20 mA and back with 1 us edges, its
* current falling to zero as VOUT approaches 0 V
vctl ctl 0 pwl(0 100u 10u 100u 11u 20m 30u 20m 31u 100u)
bload vout 0 i = v(ctl) * min(1, max(v(vout), 0) / 0.3)
