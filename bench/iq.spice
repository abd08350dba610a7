* Ground current testbench body: no load, averaged after enable has settled

.include bench/ldo_env.spice

ven en_src 0 pwl(0 0 1u 0 1.1u {vdd})
ren en_src en 1k
vgnd gnd_ldo 0 0

.tran 10n 50u
.meas tran ignd avg i(vgnd) from=40u to=50u
.meas tran ignd_ua param='ignd * 1e6'
