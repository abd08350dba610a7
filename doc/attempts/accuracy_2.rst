Accuracy attempt 2: loads of 112 um2
====================================

Rows: both mismatch rows and line.

What changes and why
--------------------

The loads Md5 and Md6 go from W 14 um, L 5.6 um (78 um2) to W 14 um, L 8 um
(112 um2). The larger area lowers their threshold mismatch, and the longer
channel raises Md6's output resistance. The same loads were refused once for
3.9 us of settling after the falling step at ff_hot, before the hvt well clamp
took 1.1 us off that figure, so they are run again on the present design.

Hand calculation
----------------

Threshold mismatch of the lvt PMOS is 10.89 mV um / sqrt(WL) per device (the
kit's mismatch constant), so the pair of loads differs by
sqrt(2) x 10.89 / sqrt(112) = 1.46 mV (1.74 mV at 78 um2). At 15.2 uA, gm5 is
66.9 uS today (strong inversion, VSG 0.96 V at tt), and the longer channel at
the same width lowers it by about sqrt(5.6/8), to 56 uS. The load error is then
56 uS x 1.46 mV = 82 nA, against 116 nA today, and through Gm1 = 14.3 uS it is
5.7 mV at FB. With the sinks (30 nA, 2.1 mV) and the pair (1.06 mV), the
input-referred sigma is 6.2 mV, so 9.7 mV at VOUT (14/9), from 13.1 mV by the
same count today.

The cost is VSG5: W/L falls from 2.5 to 1.75, so the overdrive rises by
sqrt(2.5/1.75) from 0.44 V to 0.53 V at ss_cold, which takes about 90 mV from
Md3, whose drain-source voltage at ss_cold and 1.65 V is 149 mV today. The
ea_headroom row (0.1 V) will be close. Line: gds6 falls roughly with L, so the
line term goes from 8.2 mV to about 5.7 mV at FB at the worst corner.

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
     - 1.3905
     - 9.6
     - 50 (0)
     - 257.71
     - 343.24
     - 1.9834
     - 2.015
     - 151
     - 11.0
   * - ss_cold
     - 1.3864
     - 10.3
     - 43 (0.0001)
     - 202.08
     - 239.81
     - 1.8353
     - 1.7273
     - 71
     - 13.7
   * - ss_hot
     - 1.3855
     - 14.7
     - 50 (0)
     - 355.88
     - 260.77
     - 2.6532
     - 2.4905
     - 82
     - 10.7
   * - ff_hot
     - 1.3940
     - 10.6
     - 57 (0)
     - 350.39
     - 479.92
     - 2.3573
     - 2.6391
     - 161
     - 10.8
   * - ff_cold
     - 1.3931
     - 7.3
     - 47 (0.005)
     - 194.97
     - 243.05
     - 1.5867
     - 1.7709
     - 143
     - 11.6

Ground current at tt: 59.133 uA. Mismatch at tt and 1.65 V: one sigma
8.57 mV at VOUT, mean 1.3907 V, lowest sample 1.3675 V, highest 1.4139 V.

Why it was not kept
-------------------

One sigma at VOUT fell from 11.3 mV to 8.6 mV on the schematic, as the hand
calculation said, and the settling after the falling step at ff_hot is now met
(2.64 us). But Md3 is left 71 mV at ss_cold and 1.65 V (the ea_headroom row asks
0.1 V), the margin at 100 uA at ss_cold falls to 42.5 deg, and the line span
grows to 14.7 mV at ss_hot instead of falling. We read the last as Md3's output
resistance taking over as it nears triode, but we did not separate the terms.
