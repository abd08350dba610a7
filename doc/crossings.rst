Crossings
=========

The five sign-off corners pair slow transistors with high resistance, low
capacitance and the low supply, and fast ones with the opposite. The crossings
below are the pairings that those corners leave out. Each was run once on the
extraction of the drawn regulator with every testbench that exercises a block
on its own path: function (all blocks), dc (the amplifier's headroom and the
accuracy), stability at 0, 100 uA, 1 mA and 20 mA (the loop, on the leaves'
schematics with the extracted wiring), step (the loop and the bulk modulation)
and startup at 0 and 20 mA (the bias, the soft start and the enable switches).

The command is ``make crossings``, which runs the configuration
signoff/crossings/ldo_crossings.toml through ``signoff sim`` and writes
build/crossings.txt. It is not part of CI.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Process, VIN, temperature, res, cap
     - Result
   * - ss_res_low_cap_high
     - ss, 1.65 V, -40 C, low, high
     - Every row met but the overshoot (245 mV), which signoff/pending lists
       at every corner. Undershoot 184 mV, error 0.96 %, margin 53 deg at no
       load, settling 2.04 us and 1.90 us, start-up 16.3 us at 20 mA.
   * - ff_res_high_cap_low
     - ff, 1.95 V, 105 C, high, low
     - Three project rows missed, besides both deviations (330 mV and
       459 mV). With no load, EAO sits 9 mV below the point where Md4 leaves
       saturation (row eao_floor asks for at least 0), so the amplifier's
       smallest drain-source voltage is 91 mV, on Md4 (row ea_headroom asks
       for 0.1 V), and VOUT 25 us after EN falls is 50.2 mV (row vout_disabled
       asks for at most 50 mV). VOUT stays within 1.412 V to 1.417 V, settling
       takes 2.23 us and 2.27 us, the smallest margin is 52 deg, and the well's
       junctions carry 0.20 uA at the falling step (NW 0.33 V above VIN).
   * - ff_hot_low_supply
     - ff, 1.65 V, 105 C, low, high
     - Settling after the falling step takes 3.06 us against 3 us, besides
       both deviations (333 mV and 248 mV). The rest is met (margin 59 deg at
       no load, rising settling 2.92 us).
   * - ss_cold_high_supply
     - ss, 1.95 V, -40 C, high, low
     - Every row met but the overshoot (261 mV). The no-load margin is
       45.7 deg, the smallest of the four.

The high resistance at ff raises R_PG, so Mb1 conducts less at a given EAO and
EAO sits lower with no load, while the divider's current falls and MP's leakage
holds VOUT up after EN falls. All three misses at ff_res_high_cap_low therefore come
from the same resistor, and a smaller R_PG would mend them at the cost of
ground current, which has 1.3 uA left at tt. At ff_hot_low_supply the falling step
drives VOUT up to the 1.65 V supply, where it rests for 0.8 us, and VOUT
re-enters the band only when EAO has slewed PG back up, so the settling there
is the overshoot's recovery, which signoff/pending already lists. The hvt well
clamp, which mended the falling-step settling at ff_hot (doc/failures.rst),
does not help here (3.03 us before it, 3.06 us after). These misses stand
in signoff/pending as two crossing rows.

Three attempts were recorded for each of the two crossings, each with its hand
calculation and its figures at the five sign-off corners on the schematic:
doc/attempts/crossing_res_1.rst to crossing_res_3.rst for ff_res_high_cap_low
(a longer Mb1 lifts EAO's floor but costs settling, line and accuracy at the
sign-off corners, and an active discharge of VOUT mends vout_disabled), and
doc/attempts/crossing_supply_1.rst to crossing_supply_3.rst for
ff_hot_low_supply (a smaller C_EAO mends the settling but takes the margin under
the design's 46 deg, and a faster PG node made it longer). None was kept.

Figures are from `make crossings` at commit 27688a3, build/crossings.txt, which
gives the same figures as the run on the design of commit 22f3c4b. Since then
the pair's drain-source voltage is measured from its sources and the step
testbench reads the well clamp's junction too, and the design has not changed.
