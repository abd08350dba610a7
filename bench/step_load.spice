* Load of the step testbenches: 100 uA to istep and back with 1 us edges, its
* current falling to zero as VOUT approaches 0 V

* A row's parameters follow the deck and the last .param wins, so this is only
* the default step
.param istep=20m
vctl ctl 0 pwl(0 100u 10u 100u 11u {istep} 30u {istep} 31u 100u)
bload vout 0 i = v(ctl) * min(1, max(v(vout), 0) / 0.3)
