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
     - Every row met. Error 0.96 %, margin 53 deg at no load, settling
       2.05 us and 1.90 us, start-up 15.9 us at 20 mA.
   * - ff_res_high_cap_low
     - ff, 1.95 V, 105 C, high, low
     - Three project rows missed. With no load, EAO sits 9 mV below the point
       where Md4 leaves saturation (row eao_floor asks for at least 0), so the
       amplifier's smallest drain-source voltage is 91 mV (row ea_headroom asks
       for 0.1 V), and VOUT 25 us after EN falls is 50.2 mV (row vout_disabled
       asks for at most 50 mV). VOUT stays within 1.412 V to 1.417 V and every
       specification row that applies is met.
   * - ff_hot_low_supply
     - ff, 1.65 V, 105 C, low, high
     - Settling after the falling step takes 3.03 us against 3 us. The rest is
       met (margin 54 deg, rising settling 2.74 us).
   * - ss_cold_high_supply
     - ss, 1.95 V, -40 C, high, low
     - Every row met. The no-load margin is 45.7 deg, the smallest of the four.

The high resistance at ff raises R_PG, so Mb1 conducts less at a given EAO and
EAO sits lower with no load, while the divider's current falls and MP's leakage
holds VOUT up after EN falls. Both misses at ff_res_high_cap_low therefore come
from the same resistor, and a smaller R_PG would mend them at the cost of
ground current, which has 1.3 uA left at tt. The falling-step settling at
ff_hot_low_supply is the overshoot's recovery, which signoff/pending already
lists. The three misses stand there as crossing rows.

Figures are from the run at the revision that added this file.
