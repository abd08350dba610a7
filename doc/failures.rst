Design failures
===============

Each entry is a failure met while the first cut was built, with its cause and
the fix that went into the circuit or the testbench.

The first loop oscillated
-------------------------

The first cut followed the plan's budget (Cc of 3.2 pF straight into the cascode,
no added capacitance at EAO, 3 uA in each cascode and R_PG near 7 kOhm). In the
function testbench it went into a relaxation oscillation at every load, and the
loop gain at the EAO break crossed near 7 MHz with the phase 290 degrees down.
The Cc path is a proportional path from VOUT to EAO with gain Cc/C_EAO, and it
rolls off at gm3/Cc, the input pole of the cascode. With only the pair current in
Md3 that pole sat barely above the integrator zero beta gm1/Cc, and Cc/C_EAO of
about 50 made the Cc loop cross far above the PG and mirror poles.

Fix: an explicit C_EAO (16 pF of MIM to VSS) sets Cc/C_EAO near 0.14, two
10 uA sinks at the cascode sources raise the cascodes' current to 11.5 uA so
gm3/Cc lies far above the crossover, the pair is degenerated so beta gm1/Cc stays
low while the tail grows, and R_PG went up to about 58 kOhm so that the PG node
sets G2 at light load on less current. The divider current rose to 17 uA to lift
MP's no-load gm. doc/stability.rst has the numbers.

The amplifier ran out of room at ff, 105 C
------------------------------------------

With no load at ff_hot, Mb1's low threshold let EAO sink to 0.53 V, Md4 fell out
of saturation and VOUT rose by 20 mV. Fix: Mb1 was lengthened to 1.5 um, the
pair was resized to the bias replica's current density, and the NC level shift
was cut from four 83 um resistor segments to three. The amplifier's smallest
drain-source voltage is printed by the dc testbench (ea_vds_min_v).

The start-up took 25 us
-----------------------

After EN rose, VOUT stayed at 0 V for almost 20 us. EAO starts at VSS and can only
rise at the tail current over C_EAO, which was 2 uA into 29 pF. Fix: a 3 uA tail
and a smaller C_EAO, with the degeneration resistors resized to hold gm1.

The junction figure counted displacement current
------------------------------------------------

The first replica of MP's source-well junction was driven with V(VIN) - V(NW)
throughout the step, so the current through it included the junction's
capacitive current on every edge, about 9 uA. The step and start-up testbenches
now find the largest forward voltage of the run and read the replica's current in
an operating point at that voltage.

The stability testbench's wire load sat on a port
-------------------------------------------------

With the loop broken at EAO, EAO became a port of the testbench's open copy of
the top cell, so the wire-load capacitor on xdut.eao landed on a new, floating
node and the operating point was singular. A 0 V source inside the open copy now
keeps the amplifier's side of the break named EAO.

The PG-hold fault was not caught by the function row
----------------------------------------------------

Gating the PG hold PMOS with ENB instead of EN (the slip of the design review's
first finding) leaves the regulator working, because Mb1 overpowers the 1 um
hold device. The slip costs some 40 uA of supply current instead (93 uA against
53 uA at tt), so the planted fault is judged by the ground-current row, and a
second planted fault (the EAO hold NMOS gated by EN) is judged by the function
row.

The load step misses 200 mV
---------------------------

Both deviation rows stay open. The overshoot is set by how fast EAO can fall.
When VOUT rises, the Cc path can only lower Md3's current to zero, so EAO falls
at best at Md4's current (about 11.5 uA) into C_EAO (16 pF), while the
proportional path moves EAO by only Kp = 0.14 of the output's excursion. The
undershoot is the same ratio in the other direction. A larger Kp or boost
current costs phase margin at 100 uA at the cold corners. Four attempts were
made, each judged by the step testbench (``signoff sim``) at the five corners:

.. list-table::
   :header-rows: 1

   * - Attempt
     - Change
     - Undershoot
     - Overshoot
     - Why it was not kept
   * - 1
     - first stable loop (Cc 3.2 pF, C_EAO 29 pF, 2 uA tail, 8 uA boost)
     - 212 mV to 471 mV
     - 252 mV to 525 mV
     - settling 3.5 us to 7.6 us, start-up 28 us
   * - 2
     - Kp raised to 0.18 (C_EAO 12.8 pF, 12 uA boost)
     - 171 mV to 295 mV
     - 218 mV to 468 mV
     - phase margin 44 deg and 43 deg at 100 uA, ss_cold and ff_cold
   * - 3
     - fast path from VOUT to PG (0.8 pF and 1.8 pF of MIM)
     - 171 mV to 374 mV
     - 251 mV to 519 mV
     - phase margin 33 deg to 41 deg at no load, overshoot unchanged
   * - 4
     - the design as it stands (C_EAO 16 pF, 3 uA tail, 10 uA boost, MP 1.8 mm)
     - 182 mV to 327 mV
     - 244 mV to 502 mV
     - kept: every other dynamic row is met

Our reading is that this amplifier, biased at a few microamperes, cannot slew
EAO fast enough for a 20 mA/us edge in either direction without giving up the
margin. The reference design gets there with adaptive bias of the error
amplifier ("Improved transient response capacitor less low dropout regulator
employing adaptive bias and bulk modulation", Section 2.3), which this IP leaves
to later work, so the revision below stays within the first cut's topology.

The accuracy spread with mismatch
---------------------------------

The 30-sample mismatch run puts 16 mV (one sigma) at VOUT, and five of the 90
samples in each row leave the band. The boost current runs through the lvt loads, whose
mismatch is referred to the input through the degenerated pair's 11 uS to 15 uS.
Longer boost sinks (L = 12 um) took the spread from 19 mV to 16 mV at no cost.
Loads of 160 um2 brought it to 9 mV but cost the settling after the falling step
at ff_hot (4.1 us) and left 47 deg of margin at ss_cold, so they were not taken.

The revised loop misses 200 mV too
----------------------------------

Three attempts were made on the loop after the first cut, each with its hand
calculation in doc/stability.rst written first, then the step, stability and
iq testbenches at the five corners (``signoff sim`` on the schematic, the
amplifier's 78 um2 loads in every attempt). A margin under 45 deg at any of
0, 100 uA, 1 mA and 20 mA rejects an attempt, as does a ground current over
60 uA at tt. "none" means VOUT never settled in the window, because the loop
rang.

The attempts are recorded one to a file, each with what changed and why, its
hand calculation, its figures at the five corners and the reason it was not
kept: doc/attempts/deviation_1.rst (R_PG 23 kOhm, K = 100, C_EAO 8.1 pF; no
margin at 100 uA), doc/attempts/deviation_2.rst (the same with K = 2500, the
fastest, 285 mV and 306 mV at ff_hot, but 0 deg to 20 deg of margin from 100 uA
up) and doc/attempts/deviation_3.rst (the first cut with R_PG 23 kOhm and Mb1
6/1.5; 28 deg at 100 uA and 67 uA of ground current). doc/stability.rst states
the bound that they show.

Three more runs, outside the three attempts and without a hand calculation of
their own, are recorded because they closed directions. A first probe doubled Cc
(4.6 pF) with R_PG at 29 kOhm and the divider at 8 uA, and kept 3 deg to 30 deg
of margin from 100 uA to 5 mA for little gain in deviation (310 mV and 491 mV
at ff_hot). A resistor in series with C_EAO (10 kOhm, a zero near 2 MHz) made
the Cc path a derivative path and left no margin from 100 uA to 5 mA. A bounded
sweep of attempt 2's neighbourhood (C_EAO 11.6 pF to 18.5 pF, R_PG 23 kOhm and
35 kOhm, Mb1 3 um and 6 um wide, twelve points at ss_cold, ff_cold, ff_hot and
ss_hot) found no point with 45 deg at every load. Its best deviation with at
least 40 deg was 343 mV and 498 mV at ff_hot.

The design keeps the first cut's loop. Its figures on the schematic, with the
78 um2 loads, before the change of the next section:

=========== ========== ========= ======== ======== ============== =======
Corner      Undershoot Overshoot Settle   Settle   Worst margin   Ground
            (mV)       (mV)      rise     fall     deg (load)     current
                                 (us)     (us)                    (uA)
=========== ========== ========= ======== ======== ============== =======
tt          253        351       2.13     2.10     54 (0)         53.4   
ss_cold     193        242       1.99     1.76     48 (0)         56.1   
ss_hot      329        252       2.92     2.65     54 (0)         46.9   
ff_hot      343        509       2.34     2.59     55 (0)         50.2   
ff_cold     193        250       1.69     1.86     52 (5 mA)      61.6   
=========== ========== ========= ======== ======== ============== =======

The deviation rows stay in signoff/pending with these figures and the three
attempts above.

The accuracy spread after the larger loads
------------------------------------------

Three further attempts at the mismatch rows, each judged by the dc testbench's
30-sample run at tt and 1.80 V and then by the stability and step testbenches:

* loads of 78 um2 (W 14, L 5.6) and Rs 28 kOhm: 8.7 mV (one sigma at VOUT), but
  38 deg of margin at ss_cold with no load, because beta gm1/Cc moved up to the
  crossover,
* the same with Cc 3.2 pF to hold that zero: 28 deg at 100 uA (ss_cold and
  ff_cold), because Kp grew with Cc,
* the same with C_EAO 22.7 pF to hold Kp: 41 deg at 1 mA at ff_cold and 4.2 us
  of settling after the falling step at ff_hot, because EAO slews slower.

A fourth, loads of 112 um2 (W 14, L 8) at the first cut's degeneration, gave
8.7 mV with 3.9 us of settling after the falling step at ff_hot. The loads of
78 um2 alone keep every other row and give 11.7 mV (16 mV in the first cut), so
they stay. A 4x larger input pair gave no change, which confirms that the loads
dominate.

The settling fix on the extraction (next sections) lowered the degeneration to
39 kOhm, which raised gm1 and brought the spread to 10 mV (one sigma, extracted,
30 samples at each of three supplies). Every one of the 90 samples then lies in
the band, so both mismatch rows are met, but with little room: the highest
sample is 1.427 V against 1.428 V. The plan's budget of 6 mV is not reached, and
a longer mismatch run would likely find samples outside the band.

Line regulation
---------------

The line testbench sweeps VIN from 1.65 V to 1.95 V at 0 and 20 mA. The first
cut's VOUT moved 11 mV to 16 mV over that range, the 78 um2 loads give 6 mV to
10 mV on the schematic (the longer channel raises Md6's output resistance), and
loads of 112 um2 gave 4.2 mV to 6.6 mV but failed the settling row as above. On
the extraction, with the drawn sinks' 12 uA, the span is 6.8 mV to 13.9 mV.

A self-biased cascode on the loads (lvt W 14, L 1, with 13 kOhm between the
cascode gates and the loads' gates) removes Md6's source-drain swing and gave
2.4 mV to 5.9 mV, with the bias's NC level shift cut from 250 kOhm to 120 kOhm
to make room. It still leaves Md3 only 40 mV to 60 mV of drain-source voltage at
ss_cold and 1.65 V, against the 0.1 V that the ea_headroom row asks, because the
cascode's own drop comes out of the same 1.65 V stack. The row stays pending at
the 78 um2 loads' figure.

The extraction missed the settling after the rising step
--------------------------------------------------------

The first sign-off run of the drawn regulator took 3.13 us to settle after the
rising step at ss_hot (2.90 us on the schematic). About 0.15 us of that comes
from the extracted devices alone, which we checked by simulating the extraction
with its capacitors removed (3.05 us), and the rest from the wiring. The tail is
the divider loop at 20 mA, where MP sits in triode, so it shortens with beta
gm1/C_EAO. Lowering the degeneration alone costs the no-load margin at ss_cold,
and R_PG buys that back through a higher PG pole.

Fix: Rs from 46 kOhm to 39 kOhm (50 um to 42 um) and R_PG from 58 kOhm to
51 kOhm (250 um to 220 um). On the extraction the settling at ss_hot is 2.91 us,
the no-load margin at ss_cold 46 deg and the ground current at tt 58.7 uA. The
driver's PG pin in the top cell now follows Rpg's length, which had moved it
off its strap.

The drawn boost sinks carry 12 uA
---------------------------------

The sinks were drawn as four 15 um fingers each instead of thirty 2 um fingers,
to fit under C_EAO, and the wider fingers carry 12 uA instead of 10 uA from the
same NB. Narrower or longer fingers shifted the amplifier's rows and broke its
spacing to Cc and the top cell's wiring, so the schematic follows the drawing
and the 4 uA is booked in the ground current.

The step testbench counted the wiring twice
-------------------------------------------

When the settling fix above went in, bench/step.spice got back the include of
spice/ldo_wires.spice, which holds the extracted wiring capacitance of EAO, PG,
NW and FB for the stability testbench on the leaves' schematics. On the
extraction that wiring is already in the netlist, so every step figure of that
sign-off run carried it twice (790 fF more on EAO, 220 fF on PG, 690 fF on NW).
We found it while the model bench's transistor step was written from the same
deck. Without the include the step at tt gives 244 mV and 347 mV where the
sign-off run had read 268 mV and 362 mV.

Fix: the include is gone from bench/step.spice, so the wiring file serves the
stability testbench alone. At tt the step now reads 244 mV, 347 mV, 2.07 us and
2.05 us (`signoff sim signoff/ldo.toml step --corner tt`).

The first model missed the overshoot at ff_hot
----------------------------------------------

The model's first version took the pass device's output conductance as a fixed
gds at each load, added to the current. At ff_hot its overshoot was 394 mV
against the transistors' 506 mV (22 % apart) and its undershoot 381 mV against
339 mV. Reading the transistors' PG, NW and VOUT through the falling ramp gave
MP's current point by point (load plus divider plus C dV/dt). The fixed gds,
taken across the 0.3 V by which the drain-source voltage collapses near the end
of the ramp, cut the model's current to 1.5 mA where MP still gave 2.1 mA, so
the model's MP shut off too early.

Fix: the output conductance scales with the current (gds/I at each load, a
channel-length modulation), which gives 2.1 mA at the same point. The model's
peak error is 7 % at ff_hot and 2 % at tt on the same transistor runs.

The well clamp clipped NW after the falling step
------------------------------------------------

The sign-off run at ccaae33 took 3.83 us to settle after the falling step at
ff_hot (`signoff sim signoff/ldo.toml step --corner ff_hot` gave the same). The
overshoot decays to the band by 2.6 us, but VOUT then sinks to 1.3979 V at
33.6 us, 0.2 mV under the band around its final 1.41225 V, and climbs back
only as NW recovers. NW rose to just 0.20 V above VIN while VOUT rose 0.47 V,
and fell to 0.175 V under VIN when VOUT came back.

Diagnosis, on copies of that run's extracted netlist at ff_hot: with MC's 40
fingers deleted, NW rose 0.36 V above VIN and fell only 52 mV below it, and
VOUT settled in 2.70 us. MC, the clamp that holds NW at VIN while EN is low,
was clipping NW while EN was high. The same copies with MC at L 0.5 um or as
an hvt device gave 2.70 us and 2.69 us.

Hand calculation, written after those netlist runs and before the schematic
and layout were changed. NW follows VOUT through C1 with
AW = 0.81 (the well coupling that the model bench measured at ff_hot), so the
0.47 V overshoot lifts NW about 0.38 V above VIN at some 0.75 V/us, that is
7 uA into the well's 9 pF (C1 / AW). With EN at VIN, MC's gate and body sit on
VIN and its drain on NW, so MC conducts from NW to VIN in weak inversion with
VSG = NW - VIN and its body forward-biased by the same amount. An operating
point of MC alone (200 um, L 0.15, ff, 105 C) gives 8.4 uA at 0.2 V, so MC
holds NW near VIN + 0.2 V and takes the rest of the coupled charge, about
9 pF x 0.17 V = 1.5 pC. When VOUT comes back, NW lands 0.17 V under VIN and
recovers through R1 with a time constant near 2 us. MP, stronger by
gmb/gm x 0.17 V, needs PG 57 mV higher (read from the run), and only the
integrator moves EAO there, so VOUT lags by about the band.

NW stays unclipped up to 0.38 V if MC passes about R1's 1.7 uA or less there.
The same operating point, at 0.4 V for the leakage (ff, 105 C) and with VSG
1.65 V and VSD 0.5 V for the clamp's on-current (ss, 105 C; on disable it must
carry C1 x 500 V/us, about 3.6 mA):

==================  ==============  ===============
MC (200 um)         Leakage, 0.4 V  On-current
==================  ==============  ===============
standard, L 0.15    286 uA          17.7 mA
standard, L 0.25    11.3 uA         10.7 mA
standard, L 0.35    2.2 uA          7.6 mA
standard, L 0.5     0.53 uA         5.3 mA
hvt, L 0.15         6.9 uA          14.1 mA
==================  ==============  ===============

The hvt device keeps the drawn finger pitch and nearly all the on-current. At
0.4 V it still leaks 6.9 uA, but by then the coupled excursion is nearly
spent, so it should cost only the last few tens of millivolts of NW's swing.
Expected: the falling-step settling near the 2.70 us of the run without MC at
ff_hot, the other corners within 0.02 us, the overshoot a little lower because
the higher NW turns MP off harder, and the junction current on disable still
far under 1 uA.

Attempt 1: MC as pfet_01v8_hvt, same 40 fingers of 5 um at L 0.15, in the
schematic and the layout script (LVS and DRC clean). Step testbench on the
extraction at the five corners (`signoff sim signoff/ldo.toml step --corner
CORNER`), before and after:

=========== ================ ================ ================ ================
Corner      Undershoot (mV)  Overshoot (mV)   Settle rise (us) Settle fall (us)
=========== ================ ================ ================ ================
tt          243.7 / 243.7    347.1 / 346.8    2.07 / 2.07      2.05 / 2.05
ss_cold     184.2 / 184.3    243.7 / 243.7    1.95 / 1.95      1.74 / 1.74
ss_hot      323.1 / 323.1    257.0 / 257.0    2.87 / 2.88      2.61 / 2.61
ff_hot      338.9 / 336.5    505.9 / 477.0    2.29 / 2.43      3.83 / 2.69
ff_cold     183.5 / 183.5    243.6 / 243.6    1.63 / 1.63      1.80 / 1.80
=========== ================ ================ ================ ================

The settling after the falling step is met at every sign-off corner (2.69 us
at ff_hot). The rising-step settling at ff_hot grew by 0.14 us, because the
standard device's leakage had also helped NW back up after the undershoot; the
worst rising settling stays at ss_hot (2.88 us). The overshoot at ff_hot fell by
29 mV and stays open. The start-up testbench at tt, ss_hot and ff_hot after
the change (`signoff sim signoff/ldo.toml startup --corner CORNER`) gives the
source-well current on disable at most 0.00027 uA at ff_hot and 20 mA (it was
at most 0.000074 uA in the sign-off run at ccaae33, against 1 uA), VOUT 25 us
after disable 38.0 mV at ff_hot with no load (unchanged), and a start-up peak
of 1.434 V at ff_hot (1.440 V before), because NW no longer gets clipped while
VOUT rises. The attempt is kept.

The mismatch rows held by the draw
----------------------------------

The sign-off run at 22f3c4b, the first after MC became an hvt device, found 4
of the 90 mismatch samples under 1.372 V (the lowest 1.364 V at tt, 1.65 V and
20 mA, sample 18), where the run at ccaae33 had found every sample inside the
band. MC carries no current at DC, with VIN on one side and NW, tied to VIN by
R1, on the other. The hvt device draws its own mismatch parameters, so the same
seeds gave other samples. Sample 18's netlist from this run, with MC set back to
the standard device and nothing else changed, gives 1.386 V, and with the hvt
device 1.364 V.

Cause: the spread itself. This run's samples give 12.4 mV (one sigma) at VOUT
at each supply, around a mean of 1.3917 V at 1.65 V, so about 6 % of samples
lie under 1.372 V and the earlier run's 90 samples inside the band were a
fortunate draw, as the section on the larger loads had warned. The highest
sample of this run is 1.4277 V against 1.428 V.

No fix yet: the attempts on the spread above (larger loads, less degeneration,
a larger pair) each cost margin or settling, and so did the four recorded in the
next section. The row vout_min_mismatch stands in signoff/pending with this
run's figure.

Four attempts on the spread and the supply term
-----------------------------------------------

After the pair's drain-source voltage was measured from its sources (the
ea_headroom row kept its figure, 0.142 V at ss_cold, from the tail), four
attempts were made on both mismatch rows and the line row, each recorded in its
own file with the hand calculation written before the first simulation:

* doc/attempts/accuracy_1.rst, an lvt cascode on Md6 with its gate on the
  diode node n3: Md6 is pushed out of saturation and VOUT no longer regulates,
* doc/attempts/accuracy_2.rst, the 112 um2 loads run again: 8.6 mV one sigma and
  the falling-step settling met at 2.64 us, but Md3 keeps 71 mV at ss_cold and
  the margin at 100 uA falls to 42.5 deg,
* doc/attempts/accuracy_3.rst, the pair without degeneration, with Cc and C_EAO
  scaled to hold the zero and Kp: 4.8 mV one sigma and 3.0 mV to 5.7 mV of line
  span, but 22 deg of margin at 1 mA at ff_cold and 3.19 us of settling,
* doc/attempts/accuracy_4.rst, attempt 3 with cascodes three times wider:
  34 deg at 1 mA, 26 deg at 100 uA, settling still 3.15 us.

For comparison, the same commands on the design as it stands (loads W 14 um,
L 5.6 um, Rs 39 kOhm, Cc 2.3 pF, C_EAO 16 pF) give one sigma of 11.28 mV at VOUT
(mean 1.3927 V, 30 samples at 1.65 V, lowest 1.3635 V), 59.164 uA at tt,
and the table below.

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
     - 1.3920
     - 10.6
     - 52 (0)
     - 241.15
     - 337.37
     - 1.9859
     - 2.0133
     - 172
     - 10.9
   * - ss_cold
     - 1.3860
     - 11.7
     - 46 (0)
     - 183.08
     - 237.92
     - 1.8375
     - 1.672
     - 141
     - 13.6
   * - ss_hot
     - 1.3898
     - 13.8
     - 52 (0)
     - 318.53
     - 256.53
     - 2.6834
     - 2.4986
     - 177
     - 10.6
   * - ff_hot
     - 1.3986
     - 10.5
     - 58 (0)
     - 330.54
     - 470.33
     - 2.3579
     - 2.6543
     - 159
     - 10.7
   * - ff_cold
     - 1.3936
     - 8.7
     - 53 (0)
     - 182.58
     - 237.24
     - 1.5878
     - 1.7903
     - 144
     - 11.5

What the attempts show is that every lever on the spread moves a pole of the
proportional path. The loads' mismatch current can only be divided by a larger
Gm1, and Cc must grow with Gm1 to hold the zero, which lowers the cascode's
input pole gm3/(Cc + C_n1); larger loads lower the mirror pole and take Md3's
headroom. Both need more current in the cascodes, and the ground current has
1.3 uA left. The mismatch rows and the line row stay in signoff/pending with the
sign-off run's figures.


The clamp's junction replica first counted its channel
------------------------------------------------------

When MC's drain junction joined the step testbench's replica, the replica
device had its gate and source on the well side and its drain raised by the
largest V(NW) - V(VIN). With the drain 0.35 V above the other terminals the
PMOS conducts through its channel, drain acting as source, so the first run
read 2.84 uA at ff_hot and 105 C and failed the well_junction row. In the
circuit that channel current is MC carrying NW back to VIN, which is its job
and injects nothing into the substrate.

Fix: the replica's gate and source sit on its drain, so only the drain
junction conducts. A stand-alone operating point at the same bias gives
0.21 uA for the junction and 2.76 uA with the channel, and the sign-off run at
d9ef4a4 reads 0.29 uA for both junctions of the well.


ldo50's handover happens at no load
-----------------------------------

The first cut of ldo50 offsets PG2 from PG by 2.5 uA in R_PG2, about 0.25 V, to
hold MP2 off below 1 mA to 2 mA. The operating points show MP2 carrying more
than MP1 at 100 uA at every corner but ss_cold, and at no load at ff_hot. In
weak inversion MP2, 40 times wider than MP1, carries 40 exp(-0.25 / n UT) of
MP1's current, 0.5 times at 27 C and 1.9 times at 105 C, so a fixed offset of
0.25 V cannot keep it off, and the offset even shrinks at ff_hot with R_PG2's
low corner. MP2's 4 pF gate then stays in the loop at light load, and the loop
crosses as low as ldo's.

Holding MP2 off with a larger offset current did keep it off, but then MP2
had to turn on from off within the load edge, and the dip at ss_hot grew to
855 mV in the prototype. A smaller MP1 was the cause of the trouble in the
first place: it raised the PG pole, but with ldo_ea's Kp the cold corners then
crossed at 5 MHz to 7 MHz at 100 uA, with 10 deg to 35 deg of margin.

Fix: the second cut keeps ldo's MP as MP1 on ldo_drv, so the light-load loop
is ldo's, and drives PG2 at 0.47 of PG's source-gate voltage through a tenth
of Mb1 into R_PG2, so MP2 stays off at light load at every corner and only adds
width above 30 mA. The margins hold, and the deviation stays at ldo's
(doc/attempts/ldo50_deviation_4.rst).
