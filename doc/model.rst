Real-number model
=================

model/ldo.sv is the regulator for the chip's own simulations. It is a
real-number SystemVerilog module with the top cell's ports, real values on the
analog ones, and one more input, ILOAD, the current that the load domain draws
from VOUT (a real variable carries a value one way only, so the load cannot
pull it). IVIN gives the current drawn from VIN. It runs in Icarus
(`iverilog -g2012`) with a fixed time step DT of 0.2 ns. Every parameter comes
from block runs of the transistors at one corner, written by model/params.tcl.
The defaults are the tt values in model/ldo_defaults.svh, which ldo.sv includes
by its path from the project's root, so a chip simulation compiles it with that
root on the include path (`iverilog -I obeldo`, or `+incdir+obeldo` elsewhere).

The loop in equations
---------------------

The model follows the signal around the loop, and each line of its step is one
of these equations (h is the time step).

=====================  =====================================================================
Stage                  Equation
=====================  =====================================================================
Soft start             dVREFI/dt = (VREF - VREFI) / TAUSS
Amplifier (PI)         dEAO/dt = -KI (VSNS - VOUT1 VREFI/VREF0) - KP dVC/dt
                       - KI/A0 (EAO - EAO1 - A0 CIN (VIN - VIN0))
Cc path                VC follows VOUT through one pole at FCC
Driver                 VSG relaxes towards D(EAO) + k (VIN - VIN0) with the PG pole FPG,
                       and PG follows a fast VOUT change by KGD (MP's gate capacitance)
Pass device            Ip = P(VSG) exp(-eta (VNW - VIN)) (1 + lambda (VDS - VDS1))
Well                   dVNW/dt = AW dVOUT/dt + AI dVIN/dt + (VIN - VNW) / TAUW
Output node            CNODE dVOUT/dt = Ip - ILOAD - VSNS/RDIV
Ground current         IVIN = Ip + IQ (IOFF while EN is low)
=====================  =====================================================================

D(EAO) and P(VSG) are the driver's and the pass device's DC curves. Each passes
through the three operating points at 100 uA, 1 mA and 20 mA with the slopes
measured there (a cubic Hermite segment between points; P is cubic in ln I).
Below the light-load point P falls exponentially with the light-load gm/I, as
MP does in weak inversion, and above the full-load point it follows a square
law. eta is gmb/I and lambda is gds/I, both taken between the loads in log
load. The bulk term is what sets this design apart: during an undershoot NW
falls with VOUT through C1, and the current rises by exp(eta x AW x the
undershoot) before the amplifier has moved. The model's own bulk-assist gain,
AW x gmb at 20 mA, is the figure of the project row bulk_assist.

A chip-level bench must tie VSNS to VOUT, because the divider's current is taken
from VOUT. When EN is low the pass current is zero, EAO and the internal
reference are held at zero and NW is clamped to VIN, and when EN is high at time
zero the model starts at its light-load operating point instead of running the
start-up. Below 0.5 uA of IBIAS the model is off.

An unknown EN, a NaN on IBIAS, or a NaN on any other real input makes VOUT and
IVIN NaN while it lasts (VSNS counts only while the model is on, because it is
tied to VOUT). Once EN is low and IBIAS is known, the model is in its off state
with a NaN on VOUT cleared to 0 V, and EN high then runs the soft start as
usual. A chip's reset, which takes EN from X to 0 to 1, therefore gives an
unknown VOUT, then the off state, then a normal start. An EN that goes straight
from X to 1 during a run leaves VOUT NaN until EN is next low, because the model
cannot know where the loop stood.

The VOUT node is integrated semi-implicitly. The conductance through which the
pass current answers VOUT within one step (lambda, the well and PG's coupling)
is added to CNODE/h in the node's update, so the step stays stable where an
explicit one would need 0.1 ns or less at 20 mA. At tt the load step's peaks
move by 1 % between DT of 0.2 ns and 1 ns. The step is not unconditionally
stable: at 20 mA the tt model diverges at a DT of 6 ns and above (VOUT runs
away within 25 us, without a warning), and holds at 5 ns. At no load it holds
up to at least 200 ns. The sweeps use those steps for slow stimuli only.

Block runs
----------

model/params.tcl writes three kinds of deck from templates in bench/, each with
the corner's header and netlist ($SIGNOFF_HEADER and $SIGNOFF_NETLIST, the
extraction of the whole top cell), runs ngspice on each and reads the printed
values. Nothing is typed in.

bench/model_ac.spice, at 100 uA, 1 mA and 20 mA
    The operating point gives EAO, VSG, VOUT, VIN, the divider's current (so the
    pass current is the load plus the divider) and the ground current. Three AC
    runs drive the loop open at VSNS (in series), VOUT (a current) and VIN. At
    each frequency the three sets of node voltages give the partials EAO = A
    VSNS + B VOUT + Cv VIN and PG = D EAO + E VOUT, and by KCL at VOUT the pass
    current's partials G, Go and Gi. A0 is A at 10 Hz, KI is A times 2 pi f at
    100 kHz, KP is B at 100 kHz, FCC is where B's phase has fallen 45 degrees,
    CIN is Cv / A0 at 10 Hz, DRV is D at 10 Hz, KGD is E at 40 MHz, GM is G/D,
    FPG is where G's phase reaches -45 degrees, GDS is -Go and GIN is Gi at
    10 Hz. CNODE is the output impedance's capacitance at 1 GHz at 100 uA. A
    last AC run holds VOUT through 1 F and drives NW with a current, and the
    current into VOUT per volt on NW is GMB.
bench/model_well.spice, at 1 mA
    VOUT, held through 1 F, steps by -10 mV, and then VIN by 10 mV, with PG held
    to VIN. NW's step over VOUT's gives AW, over VIN's AI, and NW's recovery to
    1/e gives TAUW.
bench/model_start.spice, no load
    The operating point with EN low gives IOFF, and VREFI's rise to 63 % after
    EN gives TAUSS.

A run takes about two minutes of ngspice at each corner on one core. The model
bench (model/bench.tcl, bench `model` of signoff/ldo.toml) then runs the model's
load step in Icarus (model/ldo_step_tb.sv, the step testbench's ramps and
surroundings) and the transistors' load step on the same extraction
(bench/model_step.spice), and prints peak_error_pct, the larger of the two
edges' relative differences in peak deviation, with the model's undershoot_mv,
overshoot_mv and bulk_gain_ms.

The row bulk_assist and its planted fault need only AW and the full-load GMB3,
so they have a short bench of their own, `bulk` (model/bulk.tcl). It runs
bench/model_well.spice at 1 mA and bench/model_ac.spice at 20 mA through the same
procedures of model/params.tcl, and prints bulk_gain_ms = 1e3 x AW x GMB3 from
the procedure that the model bench uses too. The well's run stops at 2.1 us,
just after the VOUT step, and its time steps up to there are those of the whole
run, so AW is the same. GMB3 does not depend on the node capacitance, so the AC
run takes its own at 20 mA and the light-load run is left out. At tt the bench
took 2 min 11 s on one core, against 7 min 27 s for the model bench run beside
it, and 22 s on the design with the planted fault below.

Agreement
---------

From the sign-off run `signoff run signoff/ldo.toml` at commit 22f3c4b, on the
extraction. The specification asks for 15 % at most, and every corner meets it.

========  ===========  ===========  ===========  ===========  ==========  ==========
Corner    Model under  Transistors  Model over   Transistors  Peak error  Bulk gain
========  ===========  ===========  ===========  ===========  ==========  ==========
tt        255 mV       244 mV       359 mV       347 mV       4.6 %       20.4 mS
ss_cold   190 mV       184 mV       265 mV       244 mV       8.9 %       19.0 mS
ss_hot    329 mV       323 mV       270 mV       257 mV       5.1 %       16.9 mS
ff_hot    357 mV       337 mV       470 mV       477 mV       6.1 %       20.7 mS
ff_cold   192 mV       184 mV       249 mV       244 mV       4.7 %       20.1 mS
========  ===========  ===========  ===========  ===========  ==========  ==========

With C1's well plates returned to VSS (the planted fault
tests/faults/pass_c1_on_vss.patch, run once at tt with `signoff sim`), the bulk
gain falls from 20.4 mS to 5.6 mS and the transistors' undershoot grows from 244
mV to 437 mV (the model gives 459 mV, 8.3 % apart). The row bulk_assist (at
least 10 mS) catches it in the sign-off run's fault check, where the bulk bench
gives 5.60 mS at tt (AW 0.219 and GMB3 25.5 mS).

The model's undershoot is a little deeper than the transistors' at every corner,
and its overshoot is smaller only at ff_hot. model/ldo_tb.sv (`make model-test`,
part of `make test`) checks the model with its defaults against answers that
follow from its own equations: the DC output at two loads and two supplies, a
small load step's peak and recovery with and without the bulk term against the
two-pole answer, the soft start and the disabled current. It also runs EN from X
to 0 to 1, from time zero and during a run, and checks that VOUT is unknown,
then off, then regulating, and that an unknown IBIAS gives an unknown VOUT.

Parameters at tt
----------------

These are the model's defaults. `make model-defaults` runs the model bench at tt
(as `make model-params` does), and model/params.tcl turns that run's
ldo_params.svh into model/ldo_defaults.svh and into the tables below, between
the two comment lines that mark them. Both files are committed, and the target is rerun
whenever the design changes. IP holds the divider's current and IQ leaves it out.
Each corner's run of the model bench writes its own ldo_params.svh, which a chip
simulation at that corner passes to the model as its parameter list.

.. parameter tables begin

.. Written by make model-defaults (model/params.tcl) from the block runs at tt

====================  ========  ========  ========
Parameter             100 uA    1 mA      20 mA
====================  ========  ========  ========
Pass current IP       116.2 uA  1.016 mA  20.02 mA
EAO                   0.791 V   0.815 V   0.881 V
VSG                   0.674 V   0.813 V   1.082 V
Driver gain DRV       5.55      5.83      2.68
PG pole FPG           1.81 MHz  1.57 MHz  3.63 MHz
PG share of VOUT KGD  0.46      0.35      0.28
gm of MP              1.76 mS   15.5 mS   126 mS
gds of MP             101 uS    845 uS    11.4 mS
Supply term GIN       157 uS    1.44 mS   15 mS
gmb of MP             477 uS    3.81 mS   25.5 mS
Amplifier DC gain A0  37.4      34.8      27.3
VIN term CIN          0.0266    0.0275    0.0312
Ground current IQ     43.9 uA   46.6 uA   54.8 uA
====================  ========  ========  ========

==========================  ===========
Parameter                   Value
==========================  ===========
Reference point VOUT1       1.4013 V
Supply at that point VIN0   1.7999 V
Reference input VREF0       0.9000 V
Integral gain KI            4.35e+05 /s
Cc path gain KP             0.142
Cc path pole FCC            4.33 MHz
Output node CNODE           42.2 pF
Divider RDIV                86.6 kOhm
Well's share of VOUT AW     0.800
Well's share of VIN AI      0.179
Well time constant TAUW     2.63 us
Soft start TAUSS            2.23 us
VIN current while off IOFF  1.09 nA
==========================  ===========

.. parameter tables end

What the model leaves out
-------------------------

The amplifier's leak takes the whole move of EAO from its light-load point
with the gain at the present load, so at 20 mA and tt the model's VOUT sits
0.75 mV below the transistors' (1.3976 V against 1.3984 V). The supply terms
are the ones measured at the corner's VIN, so the model's line response is
straight where the transistors' bends (doc/model_sweeps.rst).

Noise, the start-up's dead time before the bias settles (the model starts the
amplifier at once), the source-well junction's current, and the temperature
(each corner has its own parameter file). PSRR above the loop's crossover
follows only the paths that the parameters hold (the driver's supply term, MP's
output conductance and the well), not PG's coupling to VIN through MP's gate.
