Crossing attempt 1: a longer Mb1 (L 3 um)
=========================================

Rows: at the crossing ff_res_high_cap_low (ff, 1.95 V, 105 C, res high, cap low): eao_floor, ea_headroom and vout_disabled.

What changes and why
--------------------

Mb1 goes from W 3 um, L 1.5 um to W 3 um, L 3 um, so that it sinks less current
at the same EAO and EAO sits higher with no load.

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

With the change: EAO margin +43 mV, 143 mV on Md4, 48.3 mV of VOUT while disabled.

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
     - 1.3820
     - 17.1
     - 53 (0)
     - 277.92
     - 383.51
     - 2.3558
     - 2.2688
     - 172
     - 14.9
   * - ss_cold
     - 1.3786
     - 15.9
     - 48 (0)
     - 204.29
     - 261.1
     - 2.167
     - 1.8335
     - 140
     - 16.0
   * - ss_hot
     - 1.3717
     - 27.4
     - 53 (0)
     - 375.83
     - 275.9
     - 3.2786
     - 3.1082
     - 176
     - 14.4
   * - ff_hot
     - 1.3842
     - 21.3
     - 57 (0)
     - 426.15
     - 524.17
     - 2.8677
     - 3.205
     - 160
     - 14.4
   * - ff_cold
     - 1.3878
     - 11.9
     - 55 (0)
     - 205.15
     - 295.36
     - 1.8096
     - 1.9595
     - 144
     - 14.4

Mismatch at tt and 1.65 V: one sigma 11.18 mV at VOUT, mean 1.3828 V, lowest
sample 1.3537 V (the design as it stands: 11.3 mV, mean 1.3927 V).

Why it was not kept
-------------------

It lifts EAO's floor as calculated, but at the sign-off corners the lowest VOUT
falls to 1.3717 V at ss_hot (1.372 V), the line span grows to 27 mV, the settling
after both steps exceeds 3 us (3.28 us rising at ss_hot, 3.21 us falling at
ff_hot), and the mismatch mean falls by 10 mV. VOUT while disabled does not
move, because Mb1 plays no part there.
