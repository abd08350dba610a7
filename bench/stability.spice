* Stability testbench body: return ratio at the VSNS break and at the EAO break, at {iload}

.include bench/ldo_env.spice
.param vs_v=1 vs_i=0 ea_v=0 ea_i=0

ven en_src 0 {vdd}
ren en_src en 1k

vctl ctl 0 {iload}
bload vout 0 i = v(ctl) * min(1, max(v(vout), 0) / 0.3)

* Tian's double injection at each break
vp_vs vout sense dc 0 ac {vs_v}
ii_vs 0 sense dc 0 ac {vs_i}
vp_ea eao eaob dc 0 ac {ea_v}
ii_ea 0 eaob dc 0 ac {ea_i}

.control
ac dec 40 100 1g
let vs_va = v(vout)
let vs_vb = v(sense)
alterparam vs_v=0
alterparam vs_i=1
reset
ac dec 40 100 1g
let vs_ib = i(vp_vs)
alterparam vs_i=0
alterparam ea_v=1
reset
ac dec 40 100 1g
let ea_va = v(eao)
let ea_vb = v(eaob)
alterparam ea_v=0
alterparam ea_i=1
reset
ac dec 40 100 1g
let ea_ib = i(vp_ea)

* T = (Tv Ti - 1) / (Tv + Ti + 2)
let tv = -ac1.vs_va / ac1.vs_vb
let ti = -ac2.vs_ib / (ac2.vs_ib + 1)
let t_vs = (tv * ti - 1) / (tv + ti + 2)
let tv = -ac3.ea_va / ac3.ea_vb
let ti = -ea_ib / (ea_ib + 1)
let t_ea = (tv * ti - 1) / (tv + ti + 2)
let db_vs = db(t_vs)
let ph_vs = 180 / pi * cph(t_vs)
let db_ea = db(t_ea)
let ph_ea = 180 / pi * cph(t_ea)

meas ac fc_vs_hz when db_vs=0 fall=1
meas ac ph_vs_c find ph_vs when db_vs=0 fall=1
meas ac fc_ea_hz when db_ea=0 fall=1
meas ac ph_ea_c find ph_ea when db_ea=0 fall=1
meas ac gain_db find db_vs at=100

* both return ratios must start near 0 deg: a loop that closed with the wrong
* sign would start near 180 deg and could still read as a large margin
meas ac ph_vs_low find ph_vs at=100
meas ac ph_ea_low find ph_ea at=100
let low_phase_deg = max(abs(ph_vs_low), abs(ph_ea_low))
let pm_vs_deg = 180 + ph_vs_c
let pm_ea_deg = 180 + ph_ea_c
let pm_deg = min(pm_vs_deg, pm_ea_deg)
print fc_vs_hz pm_vs_deg fc_ea_hz pm_ea_deg pm_deg gain_db low_phase_deg

* G2, EAO to pass current, from a small load change around {iload}
alterparam ea_i=0
reset
let i_lo = @vctl[dc]
let i_hi = i_lo + max(0.05 * i_lo, 5e-6)
set lo = "$&i_lo"
let i_step = i_hi - i_lo
set hi = "$&i_hi"
set step = "$&i_step"
dc vctl $lo $hi $step
let g2_ms = 1e3 * ($hi - $lo) / (v(eao)[1] - v(eao)[0])
print g2_ms
.endc
