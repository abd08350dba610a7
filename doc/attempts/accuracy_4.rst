Accuracy attempt 4: attempt 3 with wider cascodes
=================================================

Rows: both mismatch rows and line.

What changes and why
--------------------

Attempt 3 lost its margin where the cascode's input pole gm3/(Cc + C_n1) fell
to 9 MHz. The cascodes Md3 and Md4 go from W 30 um to W 90 um (L 1 um, twelve
fingers), which raises gm3 at the same 15 uA by moving them deeper into weak
inversion, and the rest of attempt 3 stays.

Hand calculation
----------------

In weak inversion gm/I approaches 1/(n kT/q), about 28 /V for n = 1.4 at 27 C,
and Md3 works at 20 /V today (304 uS at 15.2 uA). Three times the width takes it
to about 25 /V, so gm3 rises by a quarter and the input pole from 9 MHz to about
11 MHz, which buys back some 3 deg at a 4 MHz crossover. The wider devices add
drain capacitance at n1 and n3 (about 0.3 pF at n3, against 0.87 pF of load
gates there), which lowers the mirror pole by a quarter. The mismatch and line
figures should stay those of attempt 3, and the margin should improve by a few
degrees at most, which would not be enough if attempt 3's loss were all from the
cascode pole.

Figures at the five corners
---------------------------

The figures come from ``signoff sim signoff/ldo.toml dc line iq stability step
startup --corner tt,ss_cold,ss_hot,ff_hot,ff_cold --schematic --samples 0`` and
``signoff sim signoff/ldo.toml dc --corner tt --schematic --samples 30 --at
vdd=1.65``, on the leaves' schematics (the schematic netlist the Makefile
writes). The margin is the lowest of 0, 100 uA, 1 mA, 5 mA and 20 mA and of both
breaks, the line figure the larger of 0 and 20 mA, the headroom the ea_headroom
row's figure (the pair's drain-source voltage measured from its sources), and
the step columns are at the corner's own temperature.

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
     - 1.3967
     - 4.3
     - 43 (0.001)
     - 256.98
     - 349.04
     - 1.9817
     - 2.0743
     - 197
     - 18.6
   * - ss_cold
     - 1.3951
     - 4.1
     - 26 (0.0001)
     - 201.01
     - 228.47
     - 1.6262
     - 1.511
     - 110
     - 18.0
   * - ss_hot
     - 1.3957
     - 5.7
     - 47 (0)
     - 360.4
     - 250.9
     - 2.8116
     - 2.6657
     - 127
     - 17.7
   * - ff_hot
     - 1.3993
     - 4.9
     - 48 (0.001)
     - 355.41
     - 503.67
     - 2.8533
     - 3.1497
     - 130
     - 18.9
   * - ff_cold
     - 1.3974
     - 3.5
     - 28 (0.0001)
     - 194.94
     - 246.42
     - 1.5378
     - 1.8314
     - 180
     - 18.3

Ground current at tt: 59.226 uA. Mismatch at tt and 1.65 V: one sigma
4.79 mV at VOUT, mean 1.3967 V, lowest sample 1.3848 V, highest 1.4094 V.

Why it was not kept
-------------------

The margin at 1 mA and ff_cold improved from 22 deg to 34 deg, but the margin at
100 uA and ss_cold fell to 26 deg, where the lower mirror pole lands, the
settling after the falling step at ff_hot is still 3.15 us, the source-well
current at 105 C rises to 4.2 uA (1 uA), and EAO's floor margin at ff_hot falls
to 30 mV. The spread (4.8 mV) and line span (5.7 mV at ss_hot) are attempt 3's.
