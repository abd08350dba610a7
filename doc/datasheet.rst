obeldo datasheet
================

obeldo is a capacitor-less low-dropout regulator hard block for SKY130 SoCs. It
holds a 1.40 V digital rail from a 1.65 V to 1.95 V input at 0 to 20 mA, with the
load domain's 40 pF of MIM as the only output capacitance, from -40 C to 105 C.
The pass PMOS MP sits in its own n-well NW. A 7.2 pF MIM capacitor C1 couples NW
to VOUT and a res_high_po resistor R1 ties it back to VIN, so an undershoot pulls
NW down with VOUT and lowers MP's threshold for the length of the transient, at
no quiescent cost (passive bulk modulation). At tt this assist alone keeps the
undershoot at 244 mV, where the same circuit with C1 returned to VSS falls by
437 mV.

Block diagram
-------------

::

             VIN (1.65 V to 1.95 V)
    +-----------+--------------+----------------+
    |           |              |                |
 ldo_bias    ldo_ea          ldo_drv         ldo_pass
 IBIAS->NB   VREFI, FB       EAO->Mb1 3/1.5  MP 1.8 mm, gate PG, well NW
 NC replica  ->EAO, 3 uA     Mb2 diode,      C1 7.2 pF VOUT->NW
 soft start  tail, 2x12 uA   R_PG 51 kOhm    R1 NW->VIN
 VREF->VREFI boost, Cc 2.3 p EN holds PG     EN clamps NW
             into Md3,       and EAO             |
    |        C_EAO 16 pF                          +---> VOUT (40 pF, load)
    |           ^      ldo_fb: VSNS -> FB (5:9)   |
    +-----------+------------<--------------------+ VSNS (tied to VOUT)

The error amplifier is a pseudo-telescopic stage with an NMOS input pair. Its
compensation capacitor Cc returns from VOUT through the cascode Md3, so the
amplifier is an integrator (C_EAO) with a proportional path Cc/C_EAO from VOUT.
An NMOS common-source stage Mb1 drives the diode Mb2 and R_PG, which set the
pass gate PG anywhere from near VIN to near ground.

Ports
-----

=====  ==========  =========================  ====================================================
Port   Direction   Range                      Function
=====  ==========  =========================  ====================================================
VIN    supply      1.65 V to 1.95 V           input rail, through the package's 0.5 Ohm
VSS    ground      0 V                        ground and the only substrate tie
VOUT   output      1.40 V, 0 to 20 mA         regulated output, MP's drain
VSNS   input       equal to VOUT              top of the feedback divider, tie it to VOUT at the load
VREF   input       0.90 V through 10 kOhm     reference (see below for its current while EN is low)
IBIAS  input       1 uA into the pin          bias current
EN     input       0 V or VIN                 enable, active high, static
=====  ==========  =========================  ====================================================

Left open, VSNS lets VOUT rise towards VIN. While EN is low the block holds PG and
NW at VIN and EAO at VSS, and draws only leakage and the bias current from VIN.
VREF reaches only gates and the soft-start capacitor while EN is high. While EN
is low, the switch MS3 holds the soft-start node VREFI at VSS, so VREF sources
about 2.2 uA through the 402 kOhm soft-start resistor and MS3, and the reference
must be able to supply it.

Operating conditions
--------------------

=============================  =========================================
Condition                      Value
=============================  =========================================
Input                          1.65 V to 1.95 V at the package, 0.5 Ohm
Load                           0 to 20 mA, steps with 1 us edges
Output capacitance             40 pF of cap_mim_m3_1 in the load domain
Temperature                    -40 C to 105 C
Corners simulated              tt (1.80 V, 27 C), ss_cold and ss_hot (1.65 V, -40 C and 105 C, res high, cap low), ff_hot and ff_cold (1.95 V, 105 C and -40 C, res low, cap high)
=============================  =========================================

Figures
-------

Every figure comes from the sign-off run `signoff run signoff/ldo.toml` at
commit d9ef4a4 (build/signoff/ldo/spec/table.md), except where the table says
otherwise. That run ends in SIGNOFF OPEN: the rows marked missed stand in
signoff/pending, so the corners are simulated but not signed off. Settling time
runs from the start of a load edge or of EN to the last time VOUT leaves a band
of 1 % of its final value (about 14 mV) around it. The mismatch rows count 30
samples at tt at each of 1.65 V, 1.80 V and 1.95 V, 90 in all, with the load
swept from 0 to 20 mA in each. "Extraction" means the Magic extraction of the whole drawn top cell,
with its wiring. The stability testbench needs the loop broken at EAO, so it runs
the leaves' schematics with the top cell's extracted wiring on the loop nets.

=================================================  ==============  =============  ===================  =========  ===============================  ========
Figure                                             Limit           Worst          Where                Margin     Source                           Status
=================================================  ==============  =============  ===================  =========  ===============================  ========
Regulates after enable, typical corner             at most 2 %     0.12 %         tt                   1.88 %     extraction                       met
Regulates after enable, every corner               at most 2 %     1.00 %         ss_cold              1.00 %     extraction                       met
Lowest VOUT, 0 to 20 mA                            at least 1.372  1.386 V        ss_cold, 1.65 V      14 mV      extraction                       met
Highest VOUT, 0 to 20 mA                           at most 1.428   1.413 V        ff_hot, 1.95 V       15 mV      extraction                       met
Lowest VOUT, mismatch (90 samples)                 at least 1.372  1.364 V        tt, 1.65 V           -8 mV      extraction                       missed
Highest VOUT, mismatch (90 samples)                at most 1.428   1.4277 V       tt, 1.95 V           0.3 mV     extraction                       missed: meets 1.428 V in this run only
Ground current, no load                            at most 60 uA   58.7 uA        tt                   1.3 uA     extraction                       met
Phase margin at 0, 100 uA and 20 mA                at least 45     46.1 deg       ss_cold, 0 A         1.1 deg    leaf schematics, wiring          met
Peak deviation, rising step                        at most 200 mV  337 mV         ff_hot               -137 mV    extraction                       missed
Peak deviation, falling step                       at most 200 mV  477 mV         ff_hot               -277 mV    extraction                       missed
Settling to 1 %, rising step                       at most 3 us    2.88 us        ss_hot               0.12 us    extraction                       met
Settling to 1 %, falling step                      at most 3 us    2.69 us        ff_hot               0.31 us    extraction                       missed at ff, 1.65 V, 105 C (Unmet rows)
Well junctions' forward current, steps, 105 C      at most 1 uA    0.29 uA        ff_hot               0.71 uA    extraction (replica junctions)   met
EN to VOUT within 1 %, 0 and 20 mA                 at most 20 us   14.7 us        ss_cold, 20 mA       5.3 us     extraction                       met
Highest VOUT during start-up                       at most 1.50 V  1.434 V        ff_hot, 0 A          66 mV      extraction                       met
Model against transistors, peak deviation          at most 15 %    8.9 %          ss_cold              6.1 %      model and extraction             met
Peak deviation (stretch)                           at most 120 mV  477 mV         ff_hot               -357 mV    extraction                       missed
Ground current (stretch)                           at most 20 uA   58.7 uA        tt                   -38.7 uA   extraction                       missed
Area                                               reported        31,823 um2     228.6 x 139.2 um                layout                           reported
=================================================  ==============  =============  ===================  =========  ===============================  ========

The project adds rows of its own, judged in the same run.

=================================================  ==============  =============  ===================  =========  ===============================  ========
Figure                                             Limit           Worst          Where                Margin     Source                           Status
=================================================  ==============  =============  ===================  =========  ===============================  ========
Bulk-assist gain at 20 mA (AW x gmb)               at least 10 mS  16.9 mS        ss_hot               6.9 mS     model from extraction            met
Amplifier's smallest drain-source voltage          at least 0.1 V  0.142 V        ss_cold, 1.65 V      42 mV      extraction                       met
EAO over Md4's saturation, no load                 at least 0 V    73 mV          ff_hot               73 mV      extraction                       met
Phase margin at 1 mA                               at least 45     55.0 deg       ff_cold              10 deg     leaf schematics, wiring          met
VOUT span, VIN 1.65 V to 1.95 V, 0 and 20 mA       at most 5 mV    13.9 mV        ss_hot, 20 mA        -8.9 mV    extraction                       missed
Phase of both return ratios at 100 Hz              at most 90      45 deg         ff_cold, 100 uA      45 deg     leaf schematics, wiring          met
VOUT 25 us after EN falls                          at most 50 mV   38 mV          ff_hot, 0 A          12 mV      extraction                       met
VIN current while EN is low, bias included         at most 2 uA    1.47 uA        ff_hot               0.53 uA    extraction                       met
Source-well current as EN falls, 105 C             at most 1 uA    0.00027 uA     ff_hot, 20 mA        1 uA       extraction (replica junction)    met
=================================================  ==============  =============  ===================  =========  ===============================  ========

Main curves
-----------

The load step at tt and at ff_hot on the extraction, with VOUT, EAO, PG, NW and
the load current in a window of 5 us round each edge (`make plots`). At tt NW
follows VOUT down by about 0.2 V at the rising edge, which is the bulk assist at
work, and after the falling edge it rises above VIN (0.35 V at ff_hot), where
the well clamp's drain junction conducts 0.21 uA at 105 C. That junction and
MP's source junction are both read by the step testbench's replica, 0.29 uA
together at ff_hot and 105 C.

.. image:: step_tt.png

.. image:: step_ff_hot.png

The start-up at tt on the extraction, EN rising at 2 us and falling at 40 us.

.. image:: startup_tt.png

Line regulation, load regulation and PSRR come from the real-number model at tt
(`make model-sweeps`, doc/model_sweeps.rst has the tables, the commands and the
comparison of one point each with the transistors).

.. image:: model_line.png

.. image:: model_load.png

.. image:: model_psrr.png

The layout, drawn by layout/ldo.tcl (`make layout`, `make plots` for the
picture).

.. image:: ldo_layout.png

Unmet rows
----------

The peak deviations are missed at every corner, worst at ff_hot (337 mV and
477 mV against 200 mV). Moving PG by the 0.41 V that MP's gate needs across the
step within the 1 us edge needs about twice the loop's proportional gain, which
doubles the crossover at 100 uA, and the PG pole can follow only with twice
R_PG's current, which the 60 uA budget does not hold (doc/stability.rst, "The
bound on the deviation"). Three recorded attempts, doc/attempts/deviation_1.rst
to deviation_3.rst, each lost the margin at 100 uA.

The lowest VOUT of the mismatch run is missed: 4 of the 90 samples lie under
1.372 V (1.364 V at worst, tt, 1.65 V, 20 mA), because the amplifier's loads
leave 12.6 mV (one sigma) at VOUT, twice the 6 mV that the accuracy budget
allows. The highest sample of this run, 1.4277 V, meets 1.428 V by 0.3 mV, but
with 12.6 mV of one sigma larger runs and the other corners put samples above
it, so the row is missed on both sides. The line row (a project row of 5 mV)
is missed by the same amplifier, because Md6's source-drain voltage follows
VIN. Four recorded attempts
(doc/attempts/accuracy_1.rst to accuracy_4.rst) reached 4.8 mV of spread and
5.7 mV of line span on the schematic, but only by giving up the phase margin
at 1 mA and 20 mA or the settling after the falling step.

After the falling step at ff, 1.65 V and 105 C, VOUT settles in 3.06 us,
missing the 3 us row; signoff/pending lists it. That corner is one of the
crossings of the corners (ss with low res and high cap, ff with the reverse,
ff and hot at 1.65 V, ss and cold at 1.95 V), run with `make crossings` at
commit 27688a3, outside CI. doc/crossings.rst records their misses, this one
and three project rows at ff with high res and low cap, each with three
recorded attempts under doc/attempts. Every unmet row stands in
signoff/pending with its figure.

What was not run
----------------

Noise was not simulated. The mismatch run has 30 samples at tt
and each of three supplies, so the share of parts outside the band (about 6 %
at the bottom from this run's spread) is an estimate. Layout parasitics are
capacitance only (no wire resistance).

Integration
-----------

xschem/ldo.sym is the top cell's symbol, with the pins in the subcircuit's order.
Its netlist line names the cell ldo, whose definition is in build/ldo_full.spice
(`make netlist`). `make lef` writes build/lef/ldo.lef from the layout script
(CLASS BLOCK, 228.58 um x 139.22 um, pins on the cell's left and right edges,
VIN and VSS on metal2 at the right edge, VOUT as a power pin). model/ldo.sv is
the model for chip-level simulations, described in doc/model.rst. Its
parameters at a corner come from the model bench's block runs
(`signoff sim signoff/ldo.toml model --corner tt` writes ldo_params.svh, and
`make model-params` copies the tt file to build/model/ldo_params_tt.svh).
