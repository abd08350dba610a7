* ldo model block runs: operating point and small-signal partials at {iload}

* The model bench writes the kit's header and the regulator's netlist above this
* deck, and the loads as .param lines. The sense input is fed through vinj, so
* the loop can be opened at VSNS for AC while it stays closed at DC.
.param vinj_ac=0 iinj_ac=0 nw_ac=0 cbig=1e-18
.csparam cnode={cnode}

.include bench/ldo_env.spice

ven en_src 0 {vdd}
ren en_src en 1k
xdut vin 0 vout sense vref ibias en ldo
bload vout 0 i = {iload} * min(1, max(v(vout), 0) / 0.3)

* injections: in series at VSNS, into VOUT, on VIN and into the well
vinj vout sense dc 0 ac {vinj_ac}
iinj 0 vout dc 0 ac {iinj_ac}
inw 0 xdut.nw dc 0 ac {nw_ac}

* AC ground on VOUT for the well's own run only; open at DC
cvout vout hold {cbig}
vhold hold 0 0

.control
set num_threads=1
op
let vin_v = v(vin)
let vout_v = v(vout)
let eao_v = v(xdut.eao)
let vsg_v = v(vin) - v(xdut.pg)
let nw_v = v(xdut.nw)
let vref_v = v(vref)
let idiv_a = i(vinj)
let ivin_a = -i(vsup) - 1e-6
print vref_v vin_v vout_v eao_v vsg_v nw_v idiv_a ivin_a

* three runs: VSNS, VOUT, VIN
alterparam vinj_ac=1
reset
ac dec 10 10 1g
alterparam vinj_ac=0
alterparam iinj_ac=1
reset
ac dec 10 10 1g
alterparam iinj_ac=0
reset
alter @vsup[acmag] = 1
ac dec 10 10 1g

* EAO = A VSNS + B VOUT + Cv VIN
let det = ac1.v(sense) * ac2.v(vout) - ac2.v(sense) * ac1.v(vout)
let a = (ac1.v(xdut.eao) * ac2.v(vout) - ac2.v(xdut.eao) * ac1.v(vout)) / det
let b = (ac1.v(sense) * ac2.v(xdut.eao) - ac2.v(sense) * ac1.v(xdut.eao)) / det
let cv = (ac3.v(xdut.eao) - a * ac3.v(sense) - b * ac3.v(vout)) / ac3.v(vin)

* PG = D EAO + E VOUT
let det2 = ac1.v(xdut.eao) * ac2.v(vout) - ac2.v(xdut.eao) * ac1.v(vout)
let dpg = (ac1.v(xdut.pg) * ac2.v(vout) - ac2.v(xdut.pg) * ac1.v(vout)) / det2
let epg = (ac1.v(xdut.eao) * ac2.v(xdut.pg) - ac2.v(xdut.eao) * ac1.v(xdut.pg)) / det2

* output impedance, and the node capacitance from its top decade
let zout = ac2.v(vout)
let sw = 2 * pi * j(frequency)
let cself = -1 / (2 * pi * frequency * imag(zout))
let cnode_f = cnode
if cnode_f <= 0
  let cnode_f = cself[length(cself) - 1]
end

* pass current by KCL at VOUT: Ip = G EAO + Go VOUT + Gi VIN
let ip1 = sw * cnode_f * ac1.v(vout)
let ip2 = sw * cnode_f * ac2.v(vout) - 1
let ip3 = sw * cnode_f * ac3.v(vout)
let g = (ip1 * ac2.v(vout) - ip2 * ac1.v(vout)) / det2
let go = (ac1.v(xdut.eao) * ip2 - ac2.v(xdut.eao) * ip1) / det2
let gi = (ip3 - g * ac3.v(xdut.eao) - go * ac3.v(vout)) / ac3.v(vin)
let psrr_db = db(ac3.v(vout) / ac3.v(vin))

* low-frequency values at 10 Hz, integrator and Cc path at 100 kHz, PG's
* share of VOUT through MP's gate capacitance at 40 MHz
let a0 = mag(a[0])
let c_in = real(cv[0]) / a0
let d0 = mag(dpg[0])
let g2_s = real(g[0])
let gm_s = g2_s / d0
let gds_s = -real(go[0])
let gin_s = real(gi[0])
let zout_dc = mag(zout[0])
let magb = mag(b)
let phb = 180 / pi * cph(b)
let phg = 180 / pi * cph(g)
let maga = mag(a)
meas ac a_100k find maga at=1e5
meas ac kp find magb at=1e5
meas ac phb_100k find phb at=1e5
let phb_rel = phb - phb_100k
meas ac f_cc when phb_rel=-45 fall=1
meas ac f_pg when phg=-45 fall=1
let mage = mag(epg)
meas ac kgd find mage at=4e7
meas ac psrr_100k_db find psrr_db at=1e5
meas ac psrr_1m_db find psrr_db at=1e6
let ki = a_100k * 2 * pi * 1e5
let cnode_pf = 1e12 * real(cnode_f)
print a0 c_in ki kp f_cc d0 kgd gm_s g2_s f_pg gds_s gin_s zout_dc cnode_pf psrr_100k_db psrr_1m_db

* bulk transconductance: current into the held VOUT per volt on the well
alterparam nw_ac=1
alterparam cbig=1
reset
alter @vsup[acmag] = 0
ac lin 1 1k 1k
let gmb_s = mag(i(vhold) / v(xdut.nw))
print gmb_s
.endc
.end
