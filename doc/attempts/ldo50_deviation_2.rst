ldo50 deviation attempt 2: smaller MP1 and more C_EAO
======================================================

Rows: undershoot and overshoot of ldo50, with the margin rows held.

What was tried and why
----------------------

Attempt 1 crossed at the PG pole. MP1 went to 300 um (0.3 pF with the wire) to
raise that pole, and C_EAO to six and seven units (Kp 0.21 and 0.18) to lower
the crossover. The second pair's tail went to 1/13 of the copy to hold the
margin at 20 mA, where its gm put the integral zero beta Gm1/(2 pi Cc) near the
crossover.

Hand calculation
----------------

PG pole at 100 uA: 1/(2 pi 51k 0.4p), about 8 MHz. Crossover Kp G2/(2 pi C_out)
with G2 of 7 mS (ff_hot) to 18 mS (ss_cold) at 100 uA: 0.6 MHz to 1.5 MHz
for Kp = 0.21 at hot, 3.4 MHz to 9 MHz at cold. The cold corners would cross
near the PG pole again, so this attempt was expected to trade the cold margin
against the hot deviation.

Figures
-------

Prototype netlist, five corners (crossover at EAO in MHz and the lower margin of
both breaks):

=========== =============== =============== =============== ===============
Corner      0 A             100 uA          1 mA            20 mA
=========== =============== =============== =============== ===============
tt          0.72, 57 deg    3.8, 50 deg     6.4, 45 deg     2.4, 46 deg
ss_cold     1.5, 60 deg     6.6, 10 deg     10, 17 deg      2.8, 46 deg
ss_hot      0.58, 57 deg    2.7, 68 deg     3.8, 73 deg     1.7, 55 deg
ff_hot      0.40, 51 deg    0.77, 67 deg    1.4, 66 deg     1.9, 45 deg
ff_cold     1.1, 60 deg     5.2, 29 deg     8.7, 23 deg     3.0, 43 deg
=========== =============== =============== =============== ===============

(C_EAO of six units, MP1 300 um.) The step to 20 mA at ff_hot gave 281 mV and
306 mV. ss_cold at 100 uA has only 10 deg: the loop's gain there has a shelf
between 1 MHz and 4 MHz and crosses at 6.6 MHz with -137 deg. Seven units gave
16 deg at that point. Not kept.
