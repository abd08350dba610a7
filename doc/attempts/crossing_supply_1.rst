Supply crossing attempt 1: a faster PG node (R_PG 40 kOhm)
==========================================================

Rows: settle_fall at the crossing ff_hot_low_supply (ff, 1.65 V, 105 C, res low, cap high), at most 3 us.

What changes and why
--------------------

R_PG goes from 51 kOhm (L 220 um) to 40 kOhm (L 172 um), so that PG rises faster once Mb1 lets go.

Hand calculation
----------------

After the falling step at 1.65 V, VOUT overshoots into the supply and rests
there while MP still conducts: the loop has saturated, EAO has been driven below
its final value, and VOUT re-enters the 1 % band only once EAO has come back and
PG has risen to MP's light-load VSG. The settling is then set by how fast EAO
moves (the boost current into C_EAO, 15 uA / 16 pF, about 0.9 V/us) and by the
PG node (R_PG with MP's gate, 51 kOhm and about 2 pF, 0.1 us).

The PG time constant falls from about 0.10 us to 0.08 us, which would take some
20 ns off the recovery, and R_PG's current rises from 13 uA to 17 uA, against a
ground current with 1.3 uA left. The margin should rise with the PG pole.

Figures
-------

The crossing figure comes from ``signoff sim signoff/crossings/ldo_crossings.toml
step --corner ff_hot_low_supply --schematic``. The corner table comes from the
same commands as the accuracy records (doc/attempts/accuracy_1.rst), ``dc line
iq stability step startup`` at the five sign-off corners on the schematic. On
the schematic the design as it stands settles in 2.99 us after the falling step
at this crossing (3.06 us on the extraction), and its margin is 46.1 deg at
ss_cold with no load and 55.0 deg at 1 mA at ff_cold.

With the change the settling at the crossing is 3.20 us, longer than before. At the five sign-off
corners (ground current at tt 62.108 uA):

.. list-table::
   :header-rows: 1

   * - Corner
     - Lowest VOUT (V)
     - Line (mV)
     - Margin deg (load)
     - Under (mV)
     - Over (mV)
     - Rise (us)
     - Fall (us)
     - Headroom (mV)
     - Start-up (us)
   * - tt
     - 1.3898
     - 11.8
     - 56 (0)
     - 246.73
     - 346.67
     - 2.0274
     - 2.1204
     - 172
     - 11.1
   * - ss_cold
     - 1.3842
     - 12.6
     - 51 (0)
     - 185.03
     - 240.62
     - 1.8501
     - 1.7509
     - 141
     - 13.9
   * - ss_hot
     - 1.3865
     - 15.8
     - 55 (0)
     - 327.08
     - 259.73
     - 2.7187
     - 2.653
     - 177
     - 10.8
   * - ff_hot
     - 1.3959
     - 12.3
     - 59 (0)
     - 342.62
     - 488.17
     - 2.4493
     - 2.8279
     - 159
     - 11.0
   * - ff_cold
     - 1.3920
     - 9.4
     - 51 (0.001)
     - 186.19
     - 247.44
     - 1.6301
     - 1.8682
     - 144
     - 11.7

Why it was not kept
-------------------

The settling at the crossing got longer (3.20 us), so the PG node is not what
holds VOUT at the supply. We did not trace why it grew. The ground current rises to 62.1 uA at tt (60 uA).
