Supply crossing attempt 2: a smaller C_EAO (12.5 pF)
====================================================

Rows: settle_fall at the crossing ff_hot_low_supply (ff, 1.65 V, 105 C, res low, cap high), at most 3 us.

What changes and why
--------------------

C_EAO goes from nine to seven 30 um x 30 um units (16 pF to 12.5 pF), so EAO slews and integrates 1.28 times faster.

Hand calculation
----------------

After the falling step at 1.65 V, VOUT overshoots into the supply and rests
there while MP still conducts: the loop has saturated, EAO has been driven below
its final value, and VOUT re-enters the 1 % band only once EAO has come back and
PG has risen to MP's light-load VSG. The settling is then set by how fast EAO
moves (the boost current into C_EAO, 15 uA / 16 pF, about 0.9 V/us) and by the
PG node (R_PG with MP's gate, 51 kOhm and about 2 pF, 0.1 us).

EAO's slew rises from 0.94 V/us to 1.2 V/us, and the integral gain and Kp
(Cc/C_EAO, 0.14 to 0.18) both rise by 1.28. The recovery, mostly EAO's return,
should shorten by about a fifth, to 2.4 us. The proportional crossover rises with
Kp, so the margin falls, most where it is smallest (46 deg at ss_cold, no load).

Figures
-------

The crossing figure comes from ``signoff sim signoff/crossings/ldo_crossings.toml
step --corner ff_hot_low_supply --schematic``. The corner table comes from the
same commands as the accuracy records (doc/attempts/accuracy_1.rst), ``dc line
iq stability step startup`` at the five sign-off corners on the schematic. On
the schematic the design as it stands settles in 2.99 us after the falling step
at this crossing (3.06 us on the extraction), and its margin is 46.1 deg at
ss_cold with no load and 55.0 deg at 1 mA at ff_cold.

With the change the settling at the crossing is 2.60 us, met. At the five sign-off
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
     - 224.22
     - 293.38
     - 1.7967
     - 1.8851
     - 172
     - 9.9
   * - ss_cold
     - 1.3860
     - 11.7
     - 44 (0)
     - 171.11
     - 216.53
     - 1.6624
     - 1.5856
     - 141
     - 10.3
   * - ss_hot
     - 1.3898
     - 13.8
     - 51 (0)
     - 293.04
     - 254.06
     - 2.3669
     - 2.2143
     - 177
     - 9.8
   * - ff_hot
     - 1.3986
     - 10.5
     - 58 (0)
     - 301.96
     - 407.89
     - 2.1248
     - 2.4186
     - 159
     - 9.9
   * - ff_cold
     - 1.3936
     - 8.7
     - 41 (0.001)
     - 170.48
     - 204.17
     - 1.4582
     - 1.6255
     - 144
     - 10.3

Why it was not kept
-------------------

The crossing is mended and every deviation and settling figure improves
(302 mV and 408 mV at ff_hot), but the margin falls to 43.8 deg at ss_cold with
no load and 40.5 deg at 1 mA at ff_cold, below the 45 deg row.
