Supply crossing attempt 3: C_EAO 14.4 pF
========================================

Rows: settle_fall at the crossing ff_hot_low_supply (ff, 1.65 V, 105 C, res low, cap high), at most 3 us.

What changes and why
--------------------

C_EAO goes from nine to eight units (16 pF to 14.4 pF), the middle point between the design and attempt 2.

Hand calculation
----------------

After the falling step at 1.65 V, VOUT overshoots into the supply and rests
there while MP still conducts: the loop has saturated, EAO has been driven below
its final value, and VOUT re-enters the 1 % band only once EAO has come back and
PG has risen to MP's light-load VSG. The settling is then set by how fast EAO
moves (the boost current into C_EAO, 15 uA / 16 pF, about 0.9 V/us) and by the
PG node (R_PG with MP's gate, 51 kOhm and about 2 pF, 0.1 us).

Everything of attempt 2 scales to a factor of 1.125: EAO's slew to 1.05 V/us,
Kp to 0.16, the recovery to about 2.7 us, and the margin about halfway from
attempt 2 to the design, near 45 deg at ss_cold.

Figures
-------

The crossing figure comes from ``signoff sim signoff/crossings/ldo_crossings.toml
step --corner ff_hot_low_supply --schematic``. The corner table comes from the
same commands as the accuracy records (doc/attempts/accuracy_1.rst), ``dc line
iq stability step startup`` at the five sign-off corners on the schematic. On
the schematic the design as it stands settles in 2.99 us after the falling step
at this crossing (3.06 us on the extraction), and its margin is 46.1 deg at
ss_cold with no load and 55.0 deg at 1 mA at ff_cold.

With the change the settling at the crossing is 2.79 us, met. At the five sign-off
corners (ground current at tt 59.164 uA):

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
     - 1.3920
     - 10.6
     - 51 (0)
     - 232.75
     - 316.81
     - 1.8931
     - 1.9503
     - 172
     - 10.4
   * - ss_cold
     - 1.3860
     - 11.7
     - 45 (0)
     - 177.26
     - 229.06
     - 1.7515
     - 1.6263
     - 141
     - 10.8
   * - ss_hot
     - 1.3898
     - 13.8
     - 51 (0)
     - 305.85
     - 255.61
     - 2.5277
     - 2.3535
     - 177
     - 10.2
   * - ff_hot
     - 1.3986
     - 10.5
     - 58 (0)
     - 316.07
     - 441.26
     - 2.2435
     - 2.5361
     - 159
     - 10.3
   * - ff_cold
     - 1.3936
     - 8.7
     - 47 (0.001)
     - 176.66
     - 221.06
     - 1.5247
     - 1.729
     - 144
     - 10.9

Why it was not kept
-------------------

The crossing is mended on the schematic (2.79 us, so about 2.86 us with the
extraction's wiring), and the settling at the sign-off corners improves (2.53 us
at worst), but the margin at ss_cold with no load falls from 46.1 deg to
45.1 deg, and at 1 mA at ff_cold from 55.0 deg to 47.4 deg. The design keeps its
46 deg, so the attempt is not taken.
