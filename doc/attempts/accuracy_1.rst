Accuracy attempt 1: a cascode on Md6, gated from the diode node
===============================================================

Rows: line (5 mV at every corner) and, through the centring it gives, both
mismatch rows.

What changes and why
--------------------

VOUT moves with VIN because Md6's source-drain voltage follows VIN while Md5's
is held by its diode, and because the amplifier's gain from FB to EAO is only
27 to 37, so the move of EAO with load shows at VOUT. We add an lvt PMOS
cascode Mc6 between Md6's drain (new node n4) and EAO, with its gate on the
diode node n3. Its source then sits one VSG above n3, so Md6 works at
VSD6 = VSG5 - VSG_c6 whatever VIN is, and Md6's drain no longer moves with
VIN. It carries Md6's current, so it costs no ground current, and it leaves
n3, and with it Md3's headroom, exactly where it was.

Hand calculation
----------------

Operating point of the schematic at 1.65 V and 20 mA (ngspice, devices read
directly):

======================  ==========  ==========
Quantity                tt, 27 C    ss, -40 C
======================  ==========  ==========
load current Md5, Md6   15.2 uA     16.6 uA
VSG5 (Vt)               0.963 V     1.102 V
Vt of Md5               0.439 V     0.661 V
n3                      0.676 V     0.538 V
EAO                     0.895 V     0.929 V
gm5                     66.9 uS     83.6 uS
gds6                    0.39 uS     0.40 uS
======================  ==========  ==========

Line term today: the pair's degenerated Gm1 is
32.3 uS / (1 + 32.3 uS x 39 kOhm) = 14.3 uS, so 300 mV on Md6 moves the
output current by 0.39 uS x 0.3 V = 117 nA, which needs 8.2 mV at FB and
12.7 mV at VOUT (gain 14/9). The extraction measured 6.8 mV to 13.9 mV.

With Mc6 at W 20 um, L 1 um (lvt, bulk on VIN), VSG_c6 is about Vt plus the
body effect of 0.5 V of source-bulk voltage, 0.55 V at tt and 0.75 V at ss_cold,
so VSD6 is 0.41 V at tt and 0.35 V at ss_cold, just over Md6's saturation
voltage (0.40 V and 0.33 V from the model). Md6's output conductance is then
divided by Mc6's intrinsic gain (gm/gds near 50 at L = 1 um), so the line term
falls to a fraction of a millivolt and the rest of the line row comes from the
bias and the cascode Md4.

Headroom: Mc6 saturates while EAO < n3 + Vt_c6, that is below 1.2 V at ss_cold,
and VSD_c6 = n3 + VSG_c6 - EAO is about 0.36 V at both corners, well over the
0.1 V of the ea_headroom row.

Mismatch: Mc6 only changes Md6's drain voltage, so its own mismatch
(10.89 mV um / sqrt(20 um2) = 2.4 mV) reaches the output current as
gds6 x 2.4 mV = 1 nA, negligible against the loads' 116 nA. The spread stays
at 12 to 13 mV one sigma at VOUT, but the nominal VOUT at 1.65 V and 20 mA
should rise towards 1.40 V as the gain rises, which widens the room to the low
edge of the band.

Loop: Mc6 adds its gate capacitance (about 0.13 pF) to n3, whose 0.87 pF sets
the mirror pole near 12 MHz, and a node n4 whose pole gm_c6 / C_n4 lies above
200 MHz. The crossover and the zero do not move.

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
     - 1.0489
     - 18.7
     - 63 (0)
     - 336.44
     - 390
     - 4.6503
     - 2.6
     - 136
     - 34.3
   * - ss_cold
     - 0.0000
     - 285.9
     - nan ()
     - 5.1904e-05
     - 5.1904e-05
     - 0.99491
     - 1.592
     - 80
     - 36.0
   * - ss_hot
     - 0.9442
     - 27.4
     - 63 (0)
     - 543.69
     - 564.21
     - 9.048
     - 3.3154
     - 146
     - 35.9
   * - ff_hot
     - 1.0814
     - 14.1
     - 59 (0)
     - 490.63
     - 520.03
     - 4.6504
     - 2.8466
     - 164
     - 27.4
   * - ff_cold
     - 1.1173
     - 14.7
     - 62 (0)
     - 197.31
     - 269.01
     - 2.8994
     - 2.1673
     - 128
     - 33.1

Ground current at tt: 54.467 uA. VOUT regulates nowhere: it sits near
1.05 V at tt and at 0 V at ss_cold.

Why it was not kept
-------------------

The hand calculation took VSG_c6 as Vt plus the body effect. In the operating
point at tt and 20 mA, Mc6's source sits 0.68 V above n3, not 0.55 V, so Md6 is
left 0.30 V of source-drain voltage against its 0.41 V of saturation voltage.
Md6 then carries about 1.3 uA less than Md5 at the same gate voltage, and with a
pair whose Gm1 is 14.3 uS that is an input offset of some 90 mV, far more than
the loop can hold. A wider, shorter Mc6 with its body on its source (W 60 um,
L 0.5 um, operating point only) still left Md6 0.52 V against a 0.41 V
saturation voltage and VOUT at 1.367 V. The deeper reason is that Md6's drain
must sit within about 0.1 V of Md5's to keep the systematic offset under 5 mV at
VOUT (0.39 uS x 0.1 V / 14.3 uS x 14/9), and a gate on n3 puts it at least a
threshold above. Biasing the gate one VSG below n3 needs a level shift, which
costs current from a ground current with 1.3 uA left, and at ss_cold and 1.65 V
that gate would have to sit below ground.
