ldo50 deviation attempt 4: MP1 as ldo's MP, MP2 beside it
==========================================================

Rows: undershoot and overshoot of ldo50 for the steps to 20 mA and 50 mA, with
every margin row, the ground current and the 50 mA band held.

What was tried and why
----------------------

Attempts 1 to 3 made MP1 small to raise the PG pole. With ldo's amplifier, the
cold corners then cross at 5 MHz to 7 MHz at 100 uA, where the cascode and
mirror poles of ldo_ea take the margin to 30 deg or less, while the hot corners
cross under 1 MHz because MP2 already conducts there. This attempt keeps the
light-load loop that ldo has shown to hold its margins: MP1 is ldo's MP
(1800 um, driven by ldo_drv unchanged), and MP2 (2700 um at L 0.25) carries the
load above about 20 mA. The amplifier is ldo_ea itself, which now brings its
cascode sources out as ports, and a new leaf ldo50_pair adds the undegenerated
pair, 1 pF beside Cc and 10.8 pF beside C_EAO.

Hand calculation
----------------

At 100 uA the loop is ldo's: G2 = gm_b1 Z_PG gm_MP1 with the same devices, so
the crossover and margin of doc/stability.rst apply (2.3 MHz and 56 deg at
ss_cold on ldo's schematic). Kp falls from 2.3/17 = 0.135 to 3.3/27.8 = 0.12,
which lowers the crossover by 10 % and the zero beta Gm1/(2 pi Cc) by 1.43, so
the no-load margin gains about 10 deg while the 100 uA margin moves little.
During the step the proportional gain Kp DRV is then about 0.12 x 5.6 = 0.67
at tt, a third of the 2 that 200 mV needs (doc/stability.rst, section "The
bound on the deviation"), so the deviation was expected near ldo's schematic
figures, 300 mV to 450 mV at ff_hot. The second pair adds integral gain above
a few milliamperes only (its tail is 1/8 of a copy of 1/1000 of the pass
current), so it shortens the recovery, not the first dip.

Figures
-------

Sign-off run of signoff/ldo50.toml on the schematic with the wire estimates
(doc/ldo50.rst names the run):

=========== ============= ============= ============= =============
Corner      Step 20 mA    Step 20 mA    Step 50 mA    Step 50 mA
            dip (mV)      peak (mV)     dip (mV)      peak (mV)
=========== ============= ============= ============= =============
tt          284           355           378           397
ss_cold     219           237           301           256
ss_hot      382           251           516           264
ff_hot      381           485           512           539
ff_cold     214           249           288           375
=========== ============= ============= ============= =============

Every margin row holds (50.9 deg at ff_cold and 5 mA is the smallest), the
ground current is 58.3 uA, and VOUT stays at 1.387 V or more at 50 mA. The
deviation rows stay missed, as the hand calculation expected. Raising Kp to
0.19 with 1 pF of Cc2 and no added C_EAO took the margin at ss_cold and 100 uA to 27 deg in the
prototype, so with ldo's PG node the loop has no more speed to give.
