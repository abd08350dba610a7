Model sweeps
============

The real-number model (model/ldo.sv) runs the long sweeps that the transistor
benches cannot afford: line and load regulation point by point, and PSRR from
10 Hz to 10 MHz. Every run uses the typical-corner parameters that
``make model-params`` writes to build/model/ldo_params_tt.svh, and the model
sits in the same surroundings as in the benches. VIN comes from a source
through 0.5 Ohm, the load is a current source whose current falls to zero
below 0.3 V at VOUT, VSNS is tied to VOUT, VREF is 0.9 V and IBIAS is 1 uA.
The bias current is drawn ahead of the 0.5 Ohm, so only IVIN drops across it.

The testbench is model/ldo_sweep_tb.sv. It takes the sweep from plusargs and
the model's time step from ``-Pldo_sweep_tb.DT=...`` at compile time.
scripts/model_sweeps.tcl writes the points, runs at most two simulations at a
time, measures, and plots with gnuplot. Its measurements (settling, span,
slope, lock-in) are covered by tests/model_sweeps.test. None of this runs in
CI.

=================  ==========================================  ==========
Command            Writes                                      Run time
=================  ==========================================  ==========
make model-line    build/model/model_line*.txt,                27 s
                   doc/model_line.png
make model-load    build/model/model_load*.txt,                21 s
                   doc/model_load.png
make model-psrr    build/model/model_psrr*.txt,                7 min 52 s
                   doc/model_psrr.png
make model-sweeps  all three, one after the other              8 min 40 s
=================  ==========================================  ==========

Run times are wall-clock on two cores. The raw runs are kept in
build/model/sweeps/.

Every table and plot here comes from one run, `make model-params` and then
`make model-sweeps`, on the model and the extraction at commit 4ca9b03. The
well clamp MC became an hvt device after that run (doc/failures.rst). MC is
off at every point of these sweeps. `make model-params` run again after the
change wrote the same typical-corner parameters to within 0.1 % (TAUW moved
most, from 2.628 us to 2.631 us), so the sweeps were not run again.

Settling
--------

Each DC point is held for 40 us at a 2 ns step, and VOUT is read at 20, 30
and 40 us. We take the last two changes as a geometric series, and the point
counts as settled when the distance still to go after the last reading is
below 1 uV. A curve with an unsettled point is run again with twice the hold
time, at most three times in all. Every point settled on the first run. The
loop's slowest mode decays with a time constant of about 2.5 us, so a point
is usually settled to a few nanovolts.

Line regulation
---------------

The source is stepped from 1.65 V to 1.95 V in 10 mV steps at 0, 100 uA and
20 mA.

========  ==============  ==============  ==============  ========
Load      VOUT at 1.65 V  VOUT at 1.80 V  VOUT at 1.95 V  Span
========  ==============  ==============  ==============  ========
0 A       1.397828 V      1.401877 V      1.405920 V      8.09 mV
100 uA    1.397191 V      1.401251 V      1.405295 V      8.10 mV
20 mA     1.392703 V      1.397631 V      1.402535 V      9.83 mV
========  ==============  ==============  ==============  ========

.. image:: model_line.png

The model's line response is straight at 20 mA and bends only a little with
no load, because it holds the amplifier's and the driver's supply terms at
the values measured at 1.80 V.
The slope at 1.80 V is 27.0 mV/V with no load and 32.8 mV/V at 20 mA.

Load regulation
---------------

The load goes from 0 to 1 mA in 1-2-5 steps, then to 20 mA in 2 mA steps with
an extra point at 19 mA. The slope at full load is the difference between
19 mA and 20 mA. The plot's log axis leaves out the point at 0 A.

=======  ============  =============  =======  ===============
VIN      VOUT at 0 A   VOUT at 20 mA  Span     Slope at 20 mA
=======  ============  =============  =======  ===============
1.65 V   1.397828 V    1.392703 V     5.13 mV  -0.132 mV/mA
1.80 V   1.401877 V    1.397631 V     4.25 mV  -0.138 mV/mA
1.95 V   1.405920 V    1.402535 V     3.39 mV  -0.115 mV/mA
=======  ============  =============  =======  ===============

.. image:: model_load.png

The slope at full load varies by about 15 % between supplies. The transistor dc
bench prints no slope, so it is not compared.

PSRR
----

A 10 mV sine rides on the 1.80 V source. After 30 us at DC the sine starts,
and after another 30 us VIN at the pin and VOUT are sampled 50 times a period
over whole periods (one period below 50 kHz, up to 20 above). A lock-in
integrates each against a sine and a cosine, and PSRR is the ratio of the
two amplitudes in dB. It is negative when the ripple is rejected, the same
sign as psrr_100k_db in the model bench.

The loop at full load runs stable only up to a 5 ns step (at 6 ns VOUT
diverges within 25 us), and with no load up to at least 200 ns. At 10 Hz a
whole period at 0.2 ns would take hours, so the step is picked per frequency.
Up to 10 kHz the runs use 5 ns at 20 mA and 50 ns with no load, and from
10 kHz up they use 0.2 ns. At 10 kHz both steps are run, and the script fails
if they differ by more than 0.05 dB.

=======  ==========  ===========  ==========
Load     Frequency   Step         PSRR
=======  ==========  ===========  ==========
0 A      10 kHz      50 ns        -31.62 dB
0 A      10 kHz      0.2 ns       -31.63 dB
20 mA    10 kHz      5 ns         -29.84 dB
20 mA    10 kHz      0.2 ns       -29.84 dB
=======  ==========  ===========  ==========

The frequencies are two a decade below 10 kHz, where the response is flat,
and three a decade above.

===========  ==========  ==========
Frequency    0 A         20 mA
===========  ==========  ==========
10 Hz        -31.38 dB   -29.69 dB
31.6 Hz      -31.38 dB   -29.69 dB
100 Hz       -31.38 dB   -29.69 dB
316 Hz       -31.38 dB   -29.69 dB
1 kHz        -31.38 dB   -29.69 dB
3.16 kHz     -31.41 dB   -29.70 dB
10 kHz       -31.63 dB   -29.84 dB
21.5 kHz     -32.34 dB   -29.95 dB
46.4 kHz     -31.91 dB   -26.28 dB
100 kHz      -23.66 dB   -17.79 dB
215 kHz      -15.80 dB   -11.40 dB
464 kHz      -10.01 dB   -8.02 dB
1 MHz        -9.96 dB    -6.51 dB
2.15 MHz     -17.33 dB   -4.77 dB
4.64 MHz     -24.99 dB   -3.15 dB
10 MHz       -31.78 dB   -5.04 dB
===========  ==========  ==========

.. image:: model_psrr.png

Up to a few kilohertz the PSRR equals the DC line slope (-31.38 dB is
27.0 mV/V, and -29.69 dB is 32.8 mV/V), which checks the lock-in against the
line sweep. Above 10 kHz the rejection falls with the loop gain, to -10.0 dB
with no load and -6.5 dB at 20 mA at 1 MHz. With no load it first improves by
about 1 dB near 20 kHz. Our reading, not checked by a separate run, is that NW
starts to lag VIN there (TAUW near 2.6 us), so that a rise of VIN also raises
MP's threshold and offsets part of the supply's direct path.
Beyond the loop, VIN reaches the 42 pF at VOUT through the pass device's
output conductance and its well. Both scale with the pass current, to about
0.15 mS with no load and over 30 mS at 20 mA, so the no-load curve falls
again above 1 MHz and the full-load one does not.

Comparison with the transistors
-------------------------------

The transistor figures are from the extraction at tt under the same
conditions, from these commands, run after the well clamp change (the line
and PSRR figures are the same as before it to the digits shown)::

   signoff sim signoff/ldo.toml line --corner tt
   signoff sim signoff/ldo.toml dc --corner tt -j 2 --samples 0
   signoff sim signoff/ldo.toml model --corner tt

The dc bench was run without its mismatch samples, because only the nominal
VOUT is compared. The PSRR figures are from the model bench's block runs
(ac1.log at 100 uA, ac3.log at 20 mA), so the model was also run at 100 uA
for this table. Those are small-signal AC analyses, while the model's figures
come from the 10 mV sine.

===============  ==========  =========  ===========  ==========
Figure           Conditions  Model      Transistors  Difference
===============  ==========  =========  ===========  ==========
Line span        20 mA       9.83 mV    10.60 mV     -0.77 mV
Line span        0 A         8.09 mV    8.07 mV      +0.02 mV
Load span        1.80 V      4.25 mV    3.52 mV      +0.73 mV
Load span        1.65 V      5.13 mV    5.39 mV      -0.26 mV
Load span        1.95 V      3.39 mV    2.86 mV      +0.53 mV
PSRR at 100 kHz  100 uA      -23.84 dB  -22.97 dB    -0.87 dB
PSRR at 100 kHz  20 mA       -17.79 dB  -16.64 dB    -1.15 dB
PSRR at 1 MHz    100 uA      -8.79 dB   -3.92 dB     -4.87 dB
PSRR at 1 MHz    20 mA       -6.51 dB   -4.60 dB     -1.91 dB
===============  ==========  =========  ===========  ==========

The line span at 20 mA is within 8 % and the PSRR at 100 kHz within about
1 dB. The shapes differ more than the spans. The transistors' line response
bends: at 20 mA their VOUT rises 6.30 mV from 1.65 V to 1.80 V and 4.30 mV
from 1.80 V to 1.95 V, against 4.91 mV and 4.91 mV in the model. At 1.65 V
and full load the pin sits only 0.25 V above VOUT, which is likely where the
transistors lose loop gain.

The load span at 1.80 V is 21 % high. With no load the model's VOUT agrees
with the transistors' within 0.02 mV (1.401876 V against 1.401897 V), but at
20 mA it is 0.75 mV low (1.397631 V against 1.398380 V). The model places
EAO's whole move from the light-load point with the amplifier's gain at the
present load (27.3 at 20 mA), while the transistors' EAO moves 90 mV for about
2.6 mV at VSNS, an average gain near 35. At the other supplies the line
response's bend adds to this. At 1.65 V the transistors' span is the larger
one, and at 1.95 V the model's is larger by 0.53 mV.

At 1 MHz and 100 uA the model rejects 4.9 dB more ripple than the
transistors. The model's supply terms are fitted at 10 Hz (the amplifier's
and the driver's) or from a step (the well's), so near the loop's crossover
it should not be trusted to better than a few decibels.

Not run
-------

Only tt was swept. The transistors' PSRR is available only at 100 kHz and
1 MHz, so the model's curve is not checked against them elsewhere, and no
transistor PSRR exists at 0 A. The first dc run started all 30 mismatch
samples on eight cores and was stopped. The run in the table is the one
above, with two cores and no samples.
