ldo50 deviation attempt 3: MP1 of 100 um, the first cut
========================================================

Rows: undershoot and overshoot of ldo50, with every margin row held.

What was tried and why
----------------------

MP1 went to 100 um (about 0.1 pF of gate, 0.3 pF with the wire and the
drivers), so the PG pole at 100 uA rises to about 10 MHz, and C_EAO to ten
units (18 pF, Kp = 0.12), so that the cold corners cross well under it.

Hand calculation
----------------

PG pole 1/(2 pi 51k 0.3p), about 10 MHz. Crossover at 100 uA 0.4 MHz (ff_hot)
to 4.5 MHz (ss_cold), so the cold margin should come back near 50 deg. The
price is the proportional gain: Kp DRV falls to about 0.7 at tt, a third of
attempt 1's, so the deviation was expected near ldo's (300 mV to 450 mV at
ff_hot on the schematic).

Figures
-------

Sign-off run of signoff/ldo50.toml at b4c5de3, on the schematic with the wire
estimates:

=========== ============= ============= ============= =============
Corner      Step 20 mA    Step 20 mA    Step 50 mA    Step 50 mA
            dip (mV)      peak (mV)     dip (mV)      peak (mV)
=========== ============= ============= ============= =============
tt          307           357           414           399
ss_cold     296           242           395           260
ss_hot      398           254           548           295
ff_hot      394           478           534           543
ff_cold     222           247           307           350
=========== ============= ============= ============= =============

Every margin at 0, 100 uA, 1, 2, 5, 20 and 50 mA held 46 deg in the
prototype, and the sign-off run of the schematic with the wire estimates gives
44.6 deg at ff_hot with no load. The
deviation rows stay missed. What limits them is the handover: MP2 conducts
at 100 uA at every corner but ss_cold, so the loop at 100 uA is held back by
MP2's gate through R_PG2, as ldo's was by its PG node. Holding MP2 off with a
larger offset made the steps worse (855 mV at ss_hot in the prototype), because
MP2 then has to turn on from off within the edge. This cut was replaced by
attempt 4.
