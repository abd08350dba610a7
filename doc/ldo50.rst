ldo50: segmented pass device with adaptive bias
================================================

ldo50 is ldo's later work for loads up to 50 mA. It has the same ports and
surroundings as ldo and reuses its bias, pass-gate driver and divider. What is
new is a pass device split into a small segment MP1 and a large one MP2 in one
n-well, a second driver for MP2's gate, an adaptive bias that copies the pass
current, and an error amplifier with a second, undegenerated input pair on that
copy. It exists to meet the load-step rows that ldo cannot. This first cut does
not meet them yet, and the sections below say where it stands and why.

Why segmentation and adaptive bias
----------------------------------

ldo's deviation is bounded by its PG node (doc/stability.rst). 1.8 mm of pass
device puts about 1.7 pF on PG, so with R_PG at 51 kOhm the PG pole sits near
1.5 MHz to 2 MHz. The proportional path cannot cross much above it, and the
crossover at 100 uA is what sets how far PG has moved by the end of a 1 us load
edge. If only a small segment conducts at light load, PG carries a fraction of
that capacitance and its pole moves up, so the loop can cross higher at 100 uA.

The large segment is then needed only at heavy load. It gets its own gate PG2,
driven from EAO by a second branch with an offset, so that MP2 stays off at
light load and takes over as the load grows. An adaptive bias senses the current
of both segments and feeds a scaled copy to a second input pair, so that Gm1,
the integral gain and EAO's slew rate grow with the load while the pair carries
nothing at no load. Bulk modulation stays: both segments sit in one n-well NW,
with C1 from VOUT to NW scaled to the larger well.

Blocks
------

.. list-table::
   :header-rows: 1

   * - Cell
     - Contents
     - Ports
   * - ldo50_pass (xschem)
     - MP1 100 um and MP2 4000 um, both L 0.18 um in 5 um fingers, C1 of ten
       30 um MIM units, R1 and the EN clamp MC
     - VIN VSS PG PG2 VOUT EN NW
   * - ldo50_drv2 (xschem)
     - Mb3 from EAO (half of Mb1), R_PG2 of about 100 kOhm (twice R_PG), a
       2.5 uA pull-up Mu1 mirrored from NB, the diode Mb4 that MP2 mirrors, and
       the PG2 hold while EN is low
     - VIN VSS EAO NB PG2 EN
   * - ldo50_ab (xschem)
     - sense devices Ms1 on PG (1/200 of MP1) and Ms2 on PG2 (1/1000 of MP2)
       into the diode Mna, and NA held low while EN is low
     - VIN VSS PG PG2 NA ENB
   * - ldo50_ea (xschem)
     - ldo's amplifier with C_EAO of 18 pF, plus the pair Md7/Md8 whose tail Mt2
       mirrors Mna at 1/13, limited to about 8 uA by Mlim on NB
     - VIN VSS VREFI FB NB NC NA VOUT EAO
   * - ldo_bias, ldo_drv, ldo_fb
     - ldo's leaves, unchanged
     - as in ldo

spice/ldo50.spice connects them. Until ldo50 is drawn, spice/ldo50_wires.spice
adds wire-load estimates for PG, PG2, EAO, NW, FB and NA, scaled from ldo's
extraction. The testbenches are ldo's bodies in bench/ under thin decks in
bench/ldo50/, and signoff/ldo50.toml judges them with the locked rows of
signoff/ldo.limits.toml and ldo50's own rows up to 50 mA.

The handover
------------

Below the handover, Mb3 carries half of Mb1's current into twice R_PG, less
the pull-up's 2.5 uA. With MP2's diode off, PG2 therefore follows PG less a
fixed offset of 2.5 uA times R_PG2, about 0.25 V, and the offset tracks R_PG's
corner because both are the same resistor type. MP2 takes over once PG has
moved far enough that PG2 reaches MP2's threshold.

Hand calculation
----------------

Operating points come from the kit's models. The figures beside them are from
`signoff sim` runs of the schematic with the wire estimates.

Pass width. With VIN at 1.625 V (1.65 V less 25 mV in the package) and VOUT at
1.40 V, a 4.5 mm device at ss, -40 C carries 44.5 mA with its gate at 0.4 V and
79 mA at 0.3 V (transistor sweep). The drawn 4.1 mm therefore needs its gates a
little under 0.4 V at 50 mA. The operating point at ss_cold and 50 mA has PG at
0.18 V and PG2 at 0.38 V, with VOUT at 1.396 V. At ss_hot the same load needs
more than the drivers give, and VOUT falls to 1.355 V (below).

PG pole at 100 uA. Z_PG is R_PG (51 kOhm) because Mb2 carries under 0.1 uA, and
C_PG is MP1's gate (about 0.1 pF), Mb1, Mb2 and 0.1 pF of wire, about 0.3 pF.
The pole is at 1/(2 pi 51k 0.3p), about 10 MHz, five times ldo's.

PG2 pole. C_PG2 is MP2's gate (about 3.8 pF) and 0.5 pF of wire. Z_PG2 is R_PG2
(102 kOhm) in parallel with 1/gm of Mb4, which carries MP2's current divided by
K2 = 1111:

.. list-table::
   :header-rows: 1

   * - Load (tt)
     - MP2's share
     - gm of Mb4
     - PG2 pole
   * - 1 mA
     - 0.68 mA
     - 16 uS
     - 0.96 MHz
   * - 2 mA
     - 1.5 mA
     - 37 uS
     - 1.7 MHz
   * - 5 mA
     - 4.2 mA
     - 100 uS
     - 4.1 MHz

Gm1 and the integral gain. The degenerated pair gives about 14 uS at tt. The
second pair runs in weak inversion, so its gm is its side current over
n UT (1.3 times 26 mV). KI = beta Gm1 / C_EAO with beta = 0.643 and C_EAO =
18.8 pF with the wire.

.. list-table::
   :header-rows: 1

   * - Load (tt)
     - Tail of the second pair
     - Gm1
     - KI
   * - 0
     - 0.02 uA
     - 14 uS
     - 4.8e5 /s
   * - 100 uA
     - 0.09 uA
     - 15 uS
     - 5.1e5 /s
   * - 20 mA
     - 1.7 uA
     - 39 uS
     - 1.3e6 /s
   * - 50 mA
     - 3.1 uA
     - 60 uS
     - 2.0e6 /s

Gm1 at 20 mA is 2.8 times ldo's 14 uS, under the four times that the budget
asks, because the copy into the second tail was cut to 1/13 of Mna to hold the
margin at 20 mA (the integral zero beta Gm1/(2 pi Cc) would otherwise rise to
the crossover).

The copy's limit. Mlim on NB (4/1 against the bias diode's 2/4) passes about
8 uA, 2.6 times the tail at 50 mA, so an output short or the inrush at start-up
cannot run the second pair's tail away. Off while EN is low, NB is at VSS.

Crossover and margin. The proportional crossover is Kp G2/(2 pi C_out) with
Kp = Cc/C_EAO = 2.3/18.8 = 0.12. At 100 uA, G2 = gm_b1 R_PG gm_MP1 is ldo's
(MP1 runs in weak inversion, so its gm is the load over n UT), 7 mS to 18 mS
from hot to cold, which puts the one-pole crossover at 3.5 MHz to 9 MHz, under
the 10 MHz PG pole only at the hot corners. The stability testbench gives:

.. list-table::
   :header-rows: 1

   * - Corner
     - 0 A
     - 100 uA
     - 20 mA
     - 50 mA
   * - tt
     - 0.43 MHz, 48 deg
     - 0.80 MHz, 68 deg
     - 0.95 MHz, 64 deg
     - 0.70 MHz, 78 deg
   * - ss_cold
     - 0.92 MHz, 64 deg
     - 4.8 MHz, 48 deg
     - 0.98 MHz, 68 deg
     - 0.38 MHz, 85 deg
   * - ff_hot
     - 0.27 MHz, 46 deg
     - 0.42 MHz, 60 deg
     - 0.82 MHz, 59 deg
     - 0.71 MHz, 75 deg

(crossover at the EAO break and the lower margin of the two breaks, from the
prototype netlist of the same sizes; the sign-off run's margins are in the
results table). Only ss_cold crosses near the budget's 4 MHz at 100 uA. At the
other corners MP2 already carries part of the 100 uA (below), so G2 at 100 uA
follows MP2's slow PG2 path and the crossover stays under 1 MHz.

Handover current, from operating points of the schematic (the load at which
MP2 carries as much as MP1):

.. list-table::
   :header-rows: 1

   * - Corner
     - MP1 : MP2 at 100 uA
     - Handover
   * - ss_cold
     - 97 uA : 17 uA
     - about 1 mA
   * - tt
     - 49 uA : 68 uA
     - under 100 uA
   * - ss_hot
     - 46 uA : 68 uA
     - under 100 uA
   * - ff_cold
     - 56 uA : 63 uA
     - about 80 uA
   * - ff_hot
     - 19 uA : 99 uA
     - none (MP2 carries more at no load)

The plan asks for 1 mA to 2 mA. A 0.25 V offset cannot hold off a segment 40
times wider: in weak inversion MP2 carries 40 exp(-0.25 / n UT) of MP1's
current, 0.5 times at 27 C and 1.9 times at 105 C. doc/failures.rst has this
failure and its fix.

Ground current at tt with no load, by branch (operating point of the
schematic, 69.3 uA in all, against ldo's 58.7 uA):

.. list-table::
   :header-rows: 1

   * - Branch
     - Current
   * - cascode boost sinks Mx1, Mx2
     - 27.5 uA
   * - divider through MP1 and MP2
     - 16.2 uA
   * - Mb1 (R_PG and Mb2)
     - 13.2 uA
   * - Mb3 (R_PG2 and Mu1), new
     - 6.3 uA
   * - amplifier tail
     - 2.9 uA
   * - bias (IBIAS diode, reference mirror, cascode bias)
     - 2.7 uA
   * - Mu1's reference Mr, new
     - 1.0 uA
   * - adaptive copy at no load, new
     - 0.24 uA

The 60 uA row is missed by 9.3 uA. The budget wants ldo50's own 7.5 uA paid by
a branch of ldo's, and the boost sinks are the candidate, but trimming them to
9 uA cost the ss_cold margin at 100 uA in the prototype (41 deg), so they stay.

Results
-------

Figures from `signoff run signoff/ldo50.toml` at b4c5de3 on the schematic with
the wire estimates (five corners, 30 mismatch samples at each supply). They are
schematic figures, not sign-off figures.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Worst
     - Where
     - Status
   * - function (20 mA)
     - 2 %
     - 0.83 %
     - ff_hot
     - met
   * - vout_min / vout_max, 0 to 20 mA
     - 1.372 / 1.428 V
     - 1.3899 / 1.4125 V
     - ss_cold / ff_hot
     - met
   * - vout_min_mismatch / vout_max_mismatch
     - 1.372 / 1.428 V
     - 1.377 / 1.4469 V
     - tt
     - met / missed
   * - ground_current
     - 60 uA
     - 69.4 uA
     - tt
     - missed
   * - phase_margin (0, 100 uA, 20 mA)
     - 45 deg
     - 44.6 deg
     - ff_hot 0 A
     - missed
   * - phase_margin_handover (1, 2, 5, 50 mA)
     - 45 deg
     - 54.8 deg
     - ff_cold 5 mA
     - met
   * - undershoot / overshoot, 20 mA
     - 200 mV (aim 150 mV)
     - 398 / 478 mV
     - ss_hot / ff_hot
     - missed
   * - undershoot / overshoot, 50 mA
     - 200 mV (aim 150 mV)
     - 548 / 543 mV
     - ss_hot / ff_hot
     - missed
   * - settle_rise / settle_fall, 20 mA
     - 3 us
     - 1.73 / 3.39 us
     - ss_hot
     - met / missed
   * - settle_rise / settle_fall, 50 mA
     - 3 us
     - 3.28 / 4.49 us
     - ss_hot
     - missed
   * - vout_min_50ma / vout_max_50ma
     - 1.372 / 1.428 V
     - 1.3546 / 1.4125 V
     - ss_hot / ff_hot
     - missed / met
   * - well_junction (20 mA) / well_junction_50ma
     - 1 uA
     - 0.98 / 4.1 uA
     - ff_hot
     - met / missed
   * - startup_time / startup_peak
     - 20 us / 1.5 V
     - 12.7 us / 1.522 V
     - ff_hot 0 A
     - met / missed
   * - vout_disabled / supply_disabled
     - 50 mV / 2 uA
     - 81 mV / 2.03 uA
     - ff_hot
     - missed
   * - well_disable
     - 1 uA
     - 0.0004 uA
     - ff_hot
     - met
   * - one sigma of the lowest VOUT from 0 A to 0, 20 and 50 mA, 1.80 V
     - 6 mV budget
     - 12.1 / 6.7 / 5.5 mV
     - tt
     - falls with the load
   * - ea_headroom / adaptive_headroom, 0 to 50 mA
     - 0.1 V
     - 0.120 / 0.144 V
     - ss_cold / ff_cold
     - met

Every missed row is in signoff/pending with its figure. The deviation rows have
three recorded attempts, doc/attempts/ldo50_deviation_1.rst to
ldo50_deviation_3.rst. The model bench and the area row need the real-number
model and the layout of ldo50, which are not built.

What the first cut shows
------------------------

Segmentation works only where the offset holds MP2 off, which is the cold
corners. At 100 uA and ss_cold the loop crosses at 4.8 MHz, three times ldo's,
as planned. Everywhere else MP2 conducts at 100 uA, its 4 pF gate is in the loop
through R_PG2, and the loop is as slow as ldo's, so the deviation rows stay
where ldo's are. The next cut needs an offset that grows with temperature (a
PTAT pull-up current into R_PG2), or a smaller width ratio between the segments,
and the ground current paid from the boost sinks with the cascodes' speed kept
by a smaller Cc.
