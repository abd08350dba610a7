ldo50: segmented pass device with adaptive bias
================================================

ldo50 is ldo's later work for loads up to 50 mA. It has the same ports and
surroundings as ldo and reuses its bias, error amplifier and pass-gate driver.
What is new is a second pass segment MP2 beside ldo's pass device in one n-well,
a second driver for MP2's gate, an adaptive bias that copies the pass current,
and a second, undegenerated input pair on that copy. It was meant to meet the
load-step rows that ldo cannot. It does not meet them yet, and the sections
below say where it stands and why.

Why segmentation and adaptive bias
----------------------------------

ldo's deviation is bounded by its PG node (doc/stability.rst). 1.8 mm of pass
device puts about 1.7 pF on PG, so with R_PG at 51 kOhm the PG pole sits near
1.5 MHz to 2 MHz. The proportional path cannot cross much above it, and the
crossover at 100 uA sets how far PG has moved by the end of a 1 us load edge.
The plan was to let a small segment MP1 carry the light loads, so that PG
carries a fraction of that capacitance, and to hand the heavy loads to a large
segment MP2 on its own gate PG2.

The adaptive bias senses the current of both segments and feeds a scaled copy
to a second input pair, so that Gm1, the integral gain and EAO's slew rate grow
with the load while the pair carries nothing at no load. Bulk modulation stays:
both segments sit in one n-well NW, with C1 from VOUT to NW scaled to the
larger well.

What the attempts found
-----------------------

A small MP1 does raise the PG pole, and the loop then crosses higher at 100 uA,
but with ldo's amplifier it crosses too high at the cold corners. With MP1 of
100 um to 300 um the loop at ss_cold and 100 uA crosses at 5 MHz to 7 MHz,
where ldo_ea's cascode pole gm3/Cc and its mirror pole leave 10 deg to 35 deg
of margin, while at the hot corners it crosses under 1 MHz. No single Kp serves
both, and a fixed offset on PG2 cannot keep a segment 40 times wider off in
weak inversion at 105 C (doc/failures.rst). The three records
doc/attempts/ldo50_deviation_1.rst to _3.rst have the figures.

The cut described here (attempt 4) therefore keeps ldo's light-load loop: MP1
is ldo's MP, driven by ldo_drv unchanged, and MP2 adds width for the heavy
loads. The margins, the ground current, the 50 mA band and the disabled rows
now hold. The deviation rows stay where ldo's are.

Blocks
------

.. list-table::
   :header-rows: 1

   * - Cell
     - Contents
     - Ports
   * - ldo50_pass (xschem)
     - MP1 1800 um at L 0.18 um (ldo's MP) and MP2 2700 um at L 0.25 um, both
       in 5 um fingers in one NW, C1 of ten 30 um MIM units, R1, the EN clamp
       MC and a VOUT discharge MD while EN is low
     - VIN VSS PG PG2 VOUT EN NW ENB
   * - ldo50_drv2 (xschem)
     - Mb3 from EAO (a tenth of Mb1), R_PG2 of about 230 kOhm, the diode Mb4
       that MP2 mirrors (1/2700 of MP2) and the PG2 hold while EN is low
     - VIN VSS EAO PG2 EN
   * - ldo50_ab (xschem)
     - sense devices Ms1 on PG and Ms2 on PG2, each 1/1000 of its segment,
       into the diode Mna, and NA held low while EN is low
     - VIN VSS PG PG2 NA ENB
   * - ldo50_pair (xschem)
     - the undegenerated pair Md7/Md8 with drains at ldo_ea's cascode sources,
       its tail Mt2 at 1/8 of Mna, limited to about 8 uA by Mlim on NB, and
       Cc2 (1 pF) and Ce2 (10.8 pF) beside ldo_ea's Cc and C_EAO
     - VSS VREFI FB NA NB N1 N2 VOUT EAO
   * - ldo50_fb (xschem, generated)
     - ldo's divider with 60 um units, about 14 uA, written by
       xschem/ldo_fb.tcl
     - VSNS FB VSS
   * - ldo_bias, ldo_ea, ldo_drv
     - ldo's leaves. ldo_ea brings its cascode sources out as ports n1 and n2,
       which ldo leaves unconnected.
     - as in ldo

spice/ldo50.spice connects them. Until ldo50 is drawn, spice/ldo50_wires.spice
adds wire-load estimates for PG, PG2, EAO, NW, FB and NA, scaled from ldo's
extraction. The testbenches are ldo's bodies in bench/ under thin decks in
bench/ldo50/, and signoff/ldo50.toml judges them with the locked rows of
signoff/ldo.limits.toml and ldo50's own rows up to 50 mA.

The second gate
---------------

Mb3 carries a tenth of Mb1's current into R_PG2, which is 4.5 times R_PG. While
Mb4 is off, MP2's source-gate voltage is therefore 0.47 of MP1's. MP2 stays
near off at light load, where its 4 pF gate would otherwise enter the loop, and
conducts once PG has moved far enough that PG2 reaches MP2's threshold. That is
above 30 mA at every corner, so MP2 adds width for the 50 mA band and takes
1.5 % (tt) to 9 % (ss_hot) of the load at 50 mA. R_PG2 is the pull-up on PG2,
and it does not depend on the load.

Hand calculation
----------------

Operating points come from the kit's models. The figures beside them are from
`signoff sim` runs of the schematic with the wire estimates.

Pass width. With VIN at 1.625 V (1.65 V less 25 mV in the package) and VOUT at
1.40 V, a 4.5 mm device at L 0.18 um, ss, -40 C carries 44.5 mA with its gate
at 0.4 V and 79 mA at 0.3 V (transistor sweep), so MP1 alone carries about
18 mA at 0.4 V and 46 mA at 0.2 V. At ss_cold and 50 mA the operating point has
PG at 0.20 V and PG2 at 0.51 V, with MP1 carrying 47 mA and VOUT at 1.393 V. At
ss_hot and 50 mA PG is at 0.35 V and PG2 at 0.76 V, and VOUT is 1.385 V.

PG pole at 100 uA. Z_PG is R_PG in parallel with 1/gm of Mb2, and C_PG is MP1's
1.7 pF with 0.22 pF of wire, so the pole is ldo's, 1.5 MHz to 2 MHz.

PG2 pole at 1, 2 and 5 mA. MP2 is off at these loads (1 nA to 0.3 uA at tt), so
Mb4 is off and Z_PG2 is R_PG2. C_PG2 is MP2's gate, about 3.5 pF, with 0.33 pF
of wire, so the pole is 1/(2 pi 230k 3.8p), about 180 kHz. MP2's gm there is
under 10 uS, so its path carries no loop gain, and the margin rows at these
loads see the PG path alone (50.9 deg to 80 deg below).

Gm1 and the integral gain. The degenerated pair gives about 14 uS at tt. The
second pair runs in weak inversion, so its gm is its side current over n UT
(1.3 times 26 mV). KI = beta Gm1 / C_EAO with beta = 0.643 and C_EAO =
16.2 + 10.8 + 0.8 pF (ldo_ea, Ce2 and wire):

.. list-table::
   :header-rows: 1

   * - Load (tt)
     - Tail of the second pair
     - Gm1
     - KI
   * - 0
     - 0.007 uA
     - 14 uS
     - 3.2e5 /s
   * - 100 uA
     - 0.045 uA
     - 15 uS
     - 3.4e5 /s
   * - 20 mA
     - 2.1 uA
     - 46 uS
     - 1.1e6 /s
   * - 50 mA
     - 3.7 uA
     - 69 uS
     - 1.6e6 /s

Gm1 at 20 mA is 3.3 times the degenerated pair's, under the four times that the
budget asks. A larger copy raises the integral zero beta Gm1/(2 pi Cc) towards
the crossover and took the margin at 20 mA under 45 deg in the prototype.

The copy's limit. Mlim on NB (4/1 against the bias diode's 2/4) passes about
8 uA, twice the tail at 50 mA, so an output short or the inrush at start-up
cannot run the second pair's tail away. While EN is low, NB is at VSS.

Crossover and margin. Kp = (Cc + Cc2)/C_EAO = 3.3/27.8 = 0.12, and the zero
falls to beta Gm1/(2 pi 3.3 pF), about 0.43 MHz at no load. The stability
testbench gives (crossover at the EAO break and the lower margin of the two
breaks):

.. list-table::
   :header-rows: 1

   * - Corner
     - 0 A
     - 100 uA
     - 5 mA
     - 20 mA
     - 50 mA
   * - tt
     - 0.41 MHz, 60 deg
     - 1.2 MHz, 73 deg
     - 2.3 MHz, 76 deg
     - 2.0 MHz, 80 deg
     - 0.83 MHz, 80 deg
   * - ss_cold
     - 0.64 MHz, 55 deg
     - 1.9 MHz, 64 deg
     - 3.2 MHz, 69 deg
     - 1.4 MHz, 80 deg
     - 0.18 MHz, 84 deg
   * - ff_hot
     - 0.24 MHz, 63 deg
     - 0.71 MHz, 78 deg
     - 1.7 MHz, 79 deg
     - 1.7 MHz, 79 deg
     - 0.88 MHz, 78 deg
   * - ff_cold
     - 0.61 MHz, 61 deg
     - 1.8 MHz, 64 deg
     - 3.7 MHz, 51 deg
     - 3.9 MHz, 56 deg
     - 3.4 MHz, 80 deg

Handover current. MP2 carries less than MP1 at every load up to 50 mA, where it
carries 0.08 mA (ff_cold) to 4.4 mA (ss_hot).

Ground current at tt with no load, by branch (operating point of the
schematic, 58.3 uA in all):

.. list-table::
   :header-rows: 1

   * - Branch
     - Current
   * - cascode boost sinks Mx1, Mx2 (ldo_ea)
     - 27.5 uA
   * - divider through MP1 (ldo50_fb)
     - 14.2 uA
   * - Mb1 (R_PG and Mb2)
     - 10.5 uA
   * - amplifier tail (ldo_ea)
     - 2.9 uA
   * - bias (IBIAS diode, reference mirror, cascode bias)
     - 2.7 uA
   * - Mb3 (R_PG2), new
     - 1.2 uA
   * - adaptive copy and second tail at no load, new
     - 0.06 uA

ldo50's own 1.3 uA is paid by the divider, which draws 14 uA instead of ldo's
17 uA. The divider's 3 uA cost no-load margin, which Cc2 and Ce2 buy back by
lowering the zero.

Results
-------

Figures from `signoff run signoff/ldo50.toml` at 48cca42 on the schematic with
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
     - 0.92 %
     - ff_hot
     - met
   * - vout_min / vout_max, 0 to 20 mA
     - 1.372 / 1.428 V
     - 1.3905 / 1.4132 V
     - ss_cold / ff_hot
     - met
   * - vout_min_mismatch / vout_max_mismatch
     - 1.372 / 1.428 V
     - 1.3693 / 1.4377 V
     - tt
     - missed
   * - ground_current
     - 60 uA
     - 58.3 uA
     - tt
     - met
   * - phase_margin (0, 100 uA, 20 mA)
     - 45 deg
     - 55.2 deg
     - ss_cold 0 A
     - met
   * - phase_margin_handover (1, 2, 5, 50 mA)
     - 45 deg
     - 50.9 deg
     - ff_cold 5 mA
     - met
   * - undershoot / overshoot, 20 mA
     - 200 mV (aim 150 mV)
     - 382 / 485 mV
     - ss_hot / ff_hot
     - missed
   * - undershoot / overshoot, 50 mA
     - 200 mV (aim 150 mV)
     - 516 / 539 mV
     - ss_hot / ff_hot
     - missed
   * - settle_rise / settle_fall, 20 mA
     - 3 us
     - 2.08 / 3.41 us
     - ss_hot / ff_hot
     - met / missed
   * - settle_rise / settle_fall, 50 mA
     - 3 us
     - 3.39 / 4.33 us
     - ss_hot
     - missed
   * - vout_min_50ma / vout_max_50ma
     - 1.372 / 1.428 V
     - 1.3850 / 1.4132 V
     - ss_hot / ff_hot
     - met
   * - well_junction (20 mA) / well_junction_50ma
     - 1 uA
     - 0.98 / 3.6 uA
     - ff_hot
     - met / missed
   * - startup_time / startup_peak
     - 20 us / 1.5 V
     - 14.8 us / 1.459 V
     - ff_hot 0 A
     - met
   * - vout_disabled / supply_disabled
     - 50 mV / 2 uA
     - 0.5 mV / 1.47 uA
     - ff_hot
     - met
   * - well_disable
     - 1 uA
     - 0.0009 uA
     - ff_hot
     - met
   * - ea_headroom / adaptive_headroom, 0 to 50 mA
     - 0.1 V
     - 0.116 / 0.139 V
     - ss_cold / ff_cold
     - met
   * - one sigma of the lowest VOUT from 0 A to 0, 20 and 50 mA, 1.80 V
     - 6 mV budget
     - 11.3 / 7.0 / 6.3 mV
     - tt
     - falls with the load

Every missed row is in signoff/pending with its figure. The deviation rows have
four recorded attempts, doc/attempts/ldo50_deviation_1.rst to
ldo50_deviation_4.rst. The model bench and the area row need the real-number
model and the layout of ldo50, which are not built.

The steps
---------

The figures below show the steps to 20 mA and 50 mA at tt and ff_hot (`make
plots-ldo50`). At ff_hot, within the rising edge to 20 mA, PG moves by 0.5 V while
PG2 moves by about 0.15 V, most of it coupled from the VOUT dip. MP1 answers the edge alone,
as ldo's MP does, so the first dip is ldo's. The second pair shortens the
recovery at 50 mA, where EAO must rise another 90 mV.

.. image:: ldo50_step_tt.png

.. image:: ldo50_step_ff_hot.png
