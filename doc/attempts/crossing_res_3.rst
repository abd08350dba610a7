Crossing attempt 3: attempt 2 with an active discharge of VOUT
==============================================================

Rows: at the crossing ff_res_high_cap_low (ff, 1.95 V, 105 C, res high, cap low): eao_floor, ea_headroom and vout_disabled.

What changes and why
--------------------

Attempt 2 left VOUT while disabled at 48.4 mV, which MP's leakage at ff and 105 C
makes across the divider (86.6 kOhm, more at res high). An NMOS (W 1 um,
L 0.5 um) from VOUT to VSS, gated by ENB, sinks that leakage while EN is low and
is off while EN is high. For the attempt it was placed in the top cell's netlist
(spice/ldo.spice), not drawn.

Hand calculation
----------------

With no load the loop sets EAO where Mb1 sinks the current that, through R_PG,
gives MP the VSG for the divider's 17 uA. At res high R_PG is larger, so Mb1
needs less current and EAO sits lower, below the point where Md4 leaves
saturation. Mb1 works in weak inversion there, so EAO = Vt + n kT/q
ln(I L / (I0 W)), and a longer Mb1 raises EAO by n kT/q ln(L2/L1) at the same
current: 1.3 x 32.5 mV x ln 2 = 29 mV for L from 1.5 um to 3 um at 105 C, and
12 mV for 2 um. At 20 mA Mb1 works in moderate inversion, where its VGS grows
faster with L, so EAO at full load rises more (about sqrt(2) of the overdrive
for L 3 um) and takes headroom from Md6 and gain from the amplifier at ss_hot,
where EAO is highest.

MP's leakage at this corner is about 48 mV / 86.6 kOhm = 0.56 uA. The NMOS with
its gate at VIN (1.95 V) is in triode with about 1 mS of channel conductance
(k' W/L (VGS - Vt), 300 uA/V2 x 2 x 1.5 V), so VOUT while disabled falls to
about 0.6 mV.

Figures
-------

The crossing figures come from ``signoff sim
signoff/crossings/ldo_crossings.toml dc`` and ``startup --at iload=0,0.02`` at
ff_res_high_cap_low, on the schematic (``--schematic``). The corner table comes
from the same commands as the accuracy records (doc/attempts/accuracy_1.rst),
``dc line iq stability step startup`` at the five sign-off corners on the
schematic, with the mismatch run at tt and 1.65 V.

On the schematic the design as it stands gives, at this crossing, an EAO margin
of -4.6 mV, 95 mV on Md4 (the ea_headroom figure) and 48.4 mV of VOUT while
disabled at no load (the extraction: -9 mV, 91 mV and 50.2 mV).

With the change: EAO margin +11 mV, 111 mV on Md4, 1.1 mV of VOUT while disabled, so every row of the crossing is met.

At the five sign-off corners:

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
     - 1.3891
     - 12.2
     - 53 (0)
     - 254.38
     - 362.03
     - 2.1315
     - 2.1097
     - 172
     - 13.5
   * - ss_cold
     - 1.3836
     - 13.0
     - 47 (0)
     - 191.66
     - 248.66
     - 1.9636
     - 1.7384
     - 141
     - 14.6
   * - ss_hot
     - 1.3854
     - 16.7
     - 53 (0)
     - 337.38
     - 261.65
     - 2.9136
     - 2.7154
     - 177
     - 10.9
   * - ff_hot
     - 1.3952
     - 12.8
     - 58 (0)
     - 353.89
     - 501.51
     - 2.5475
     - 2.838
     - 159
     - 11.0
   * - ff_cold
     - 1.3917
     - 9.6
     - 54 (0)
     - 191.74
     - 261.61
     - 1.6813
     - 1.861
     - 144
     - 11.8

Mismatch at tt and 1.65 V: one sigma 11.26 mV at VOUT, mean 1.3899 V, lowest
sample 1.3607 V (the design as it stands: 11.3 mV, mean 1.3927 V).

Why it was not kept
-------------------

The discharge device is off while enabled, so the five corners are those of
attempt 2 (the table above) and it is rejected for the same settling, line and
mismatch costs. The discharge device alone would mend vout_disabled at the
crossing and could be kept on its own, but it would need a new port on a leaf
(ENB reaches only the bias cell and the driver, VOUT only the amplifier and the
pass cell) for a figure that misses by 0.2 mV at a crossing, so it is left for
a later revision.
