Accuracy attempt 3: the undegenerated pair, with Cc and C_EAO scaled
====================================================================

Rows: both mismatch rows and line.

What changes and why
--------------------

The degeneration resistors Rs1 and Rs2 go from 39 kOhm (L 42 um) to about
1 kOhm (L 1 um), so the pair's Gm1 rises from 14.3 uS to 32 uS. To keep the loop
where it is, Cc and C_EAO scale with Gm1: Cc from 2.3 pF to 5.2 pF (L 43.6 um,
two units) and C_EAO from 16 pF to 36 pF (twenty 30 um x 30 um units). The zero
beta Gm1/(2 pi Cc), the proportional gain Kp = Cc/C_EAO and the integral gain
beta Gm1/C_EAO are then unchanged.

Hand calculation
----------------

Every current error at EAO is divided by Gm1, so the loads' 116 nA becomes
3.6 mV at FB instead of 8.1 mV, the sinks' 30 nA 0.9 mV, and the pair's own
1.06 mV stays. The input-referred sigma is sqrt(3.6^2 + 0.9^2 + 1.06^2) = 3.9 mV,
so 6.1 mV at VOUT. The supply term is divided in the same way, 12.7 mV to
5.6 mV at the worst corner.

What moves: the input pole of the cascode, gm3/(Cc + C_n1), falls from 21 MHz
to 9 MHz (gm3 304 uS at tt), against a crossover of 1.6 MHz to 4 MHz from
100 uA up, so about 13 deg of margin is lost at 4 MHz. The EAO slew in the
direction that the boost limits falls from 15 uA/16 pF to 15 uA/36 pF, and the
start-up, where the 3 uA tail charges C_EAO, takes 2.25 times as long for that
part (8 us today), so about 18 us against the row's 20 us.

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
     - 40 (0.005)
     - 255.7
     - 348.43
     - 1.9838
     - 2.0988
     - 172
     - 18.6
   * - ss_cold
     - 1.3951
     - 4.1
     - 29 (0.001)
     - 197.71
     - 228.01
     - 1.6271
     - 1.6543
     - 147
     - 18.0
   * - ss_hot
     - 1.3957
     - 5.7
     - 47 (0)
     - 350.28
     - 250.89
     - 2.8122
     - 2.6832
     - 177
     - 17.7
   * - ff_hot
     - 1.3993
     - 4.9
     - 46 (0.005)
     - 358.76
     - 503.63
     - 2.8567
     - 3.1905
     - 161
     - 18.9
   * - ff_cold
     - 1.3974
     - 3.5
     - 22 (0.001)
     - 194.51
     - 245.72
     - 1.5269
     - 1.8983
     - 144
     - 18.3

Ground current at tt: 59.181 uA. Mismatch at tt and 1.65 V: one sigma
4.80 mV at VOUT, mean 1.3967 V, lowest sample 1.3847 V, highest 1.4094 V.

Why it was not kept
-------------------

The spread is what the plan asks (4.8 mV one sigma at VOUT, mean 1.3967 V), and
the line span falls to 3.0 mV to 5.7 mV. But the margin falls to 22 deg at 1 mA
and 33 deg at 20 mA at ff_cold, and to 29 deg at 1 mA at ss_cold: the phase at
the crossover fell by 33 deg where the crossover itself hardly moved (3.7 MHz to
4.0 MHz at ff_cold and 1 mA), more than the 13 deg of the cascode's input pole
alone. The settling after the falling step at ff_hot is 3.19 us (3 us).
