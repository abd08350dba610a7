ldo50 deviation attempt 1: large MP1, fast proportional path
=============================================================

Rows: undershoot and overshoot of ldo50 (at most 200 mV, aimed at 150 mV on the
schematic) for the steps to 20 mA and 50 mA.

What was tried and why
----------------------

The first sizes followed the plan: MP1 500 um (a tenth of the pass width), MP2
4000 um, C_EAO of four 30 um units (7.2 pF, Kp = Cc/C_EAO = 0.32, 2.3 times
ldo's), Mb3 half of Mb1 into R_PG2 = 2 R_PG with a 2.5 uA pull-up, the second
pair's tail at 1/2 of the copy.

Hand calculation
----------------

C_PG is MP1's 0.47 pF with 0.1 pF of wire, so the PG pole at 100 uA is
1/(2 pi 51k 0.6p), about 5 MHz. G2 at 100 uA is ldo's (MP1 in weak inversion),
so the proportional crossover Kp G2/(2 pi C_out) rises with Kp to about 4 MHz
at tt, at the PG pole, which leaves about 45 deg only if nothing else lies
below 20 MHz. The gain from VOUT to VSG during the edge, Kp DRV, is about
0.32 x 5.6 = 1.8 at tt, near the 2 that doc/stability.rst gives for 200 mV.

Figures
-------

Prototype netlist of these sizes in plain ngspice with the kit's corner
sections (the leaves were not drawn yet), the step testbench's load and the
stability testbench's Tian injection:

=========== ======================== ===========================
Corner      Step to 20 mA (mV)       Margin at EAO, 100 uA / 1 mA
=========== ======================== ===========================
tt          204 / 198                19.5 / 13.3 deg
ss_cold     172 / 135                not run
ff_hot      258 / 274                not run
=========== ======================== ===========================

The steps came closest to the aim, but the loop had 13 deg to 24 deg at tt
between 100 uA and 2 mA, crossing at 5 MHz to 8 MHz. The design was not kept.
