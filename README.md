# obeldo

obeldo is a capacitor-less low-dropout regulator hard block for SKY130 SoCs. It
holds a 1.40 V digital rail from a 1.65 V to 1.95 V input, at 0 to 20 mA, with
40 pF of MIM in the load domain as the only output capacitance, from -40 C to
105 C. The pass PMOS sits in its own n-well, which a MIM capacitor couples to
VOUT and a res_high_po resistor ties back to VIN, so an undershoot lowers the
pass device's threshold for the length of the transient at no quiescent cost
(passive bulk modulation).

```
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
```

The whole regulator is drawn by one Magic script, layout/ldo.tcl, which builds
every leaf from the kit's device generators and wires them in the top cell. It
is 229 um x 139 um (31,823 um2), and it is DRC and LVS clean in Magic, KLayout
and netgen through signoff.

![Layout](doc/ldo_layout.png)

## Results

The datasheet, [doc/datasheet.rst](doc/datasheet.rst), gives every figure with its
margin and source, the main curves and the ports for integration. The figures
here come from the sign-off run of the drawn regulator at commit 22f3c4b (`make
signoff`, which writes build/signoff/ldo/spec/table.md).
Every testbench runs the extraction of the whole top cell, except the stability
testbench, which needs the loop broken at EAO and runs the leaves' schematics
with the extracted wiring of the top cell's nets. Nothing here is signed off:
`signoff run signoff/ldo.toml` ends in SIGNOFF OPEN, and signoff/pending lists
what is missing. signoff/ldo_layout.toml (DRC, LVS and the function row on the
extraction) ends in SIGNOFF PASS.

| Row | Limit | Worst | Where | From | Status |
|---|---|---|---|---|---|
| Regulates after enable, typical corner | at most 2 % | 0.12 % | tt | extraction | met |
| Regulates after enable, every corner | at most 2 % | 1.00 % | ss_cold | extraction | met |
| Lowest VOUT, 0 to 20 mA | at least 1.372 V | 1.386 V | ss_cold, 1.65 V | extraction | met |
| Highest VOUT, 0 to 20 mA | at most 1.428 V | 1.413 V | ff_hot, 1.95 V | extraction | met |
| Lowest VOUT, mismatch (30 samples) | at least 1.372 V | 1.364 V | tt, 1.65 V | extraction | missed |
| Highest VOUT, mismatch (30 samples) | at most 1.428 V | 1.4277 V | tt, 1.95 V | extraction | met |
| Ground current, no load | at most 60 uA | 58.7 uA | tt | extraction | met |
| Phase margin at 0, 100 uA, 20 mA | at least 45 deg | 46.1 deg | ss_cold, 0 A | leaf schematics, extracted wiring | met |
| Peak deviation, rising step | at most 200 mV | 337 mV | ff_hot | extraction | missed |
| Peak deviation, falling step | at most 200 mV | 477 mV | ff_hot | extraction | missed |
| Settling to 1 %, rising step | at most 3 us | 2.88 us | ss_hot | extraction | met |
| Settling to 1 %, falling step | at most 3 us | 2.69 us | ff_hot | extraction | met |
| Source-well forward current, 105 C | at most 1 uA | 0.080 uA | ff_hot | extraction | met |
| EN to VOUT within 1 % | at most 20 us | 14.7 us | ss_cold, 20 mA | extraction | met |
| Highest VOUT during start-up | at most 1.50 V | 1.434 V | ff_hot, 0 A | extraction | met |
| Model against transistors | at most 15 % | 8.9 % | ss_cold | model and extraction | met |
| Area | reported | 31,823 um2 | | layout | |

The project adds rows of its own, all on the same run:

| Row | Limit | Worst | Where | Status |
|---|---|---|---|---|
| Bulk-assist gain at 20 mA, from the model's parameters | at least 10 mS | 16.9 mS | ss_hot | met |
| Amplifier's smallest drain-source voltage | at least 0.1 V | 0.142 V | ss_cold, 1.65 V | met |
| EAO over Md4's saturation, no load | at least 0 V | 73 mV | ff_hot | met |
| Phase margin at 1 mA | at least 45 deg | 55.0 deg | ff_cold | met |
| VOUT span, VIN 1.65 V to 1.95 V | at most 5 mV | 13.9 mV | ss_hot, 20 mA | missed |
| Phase of both return ratios at 100 Hz | at most 90 deg | 45 deg | ff_cold, 100 uA | met |
| VOUT 25 us after EN falls | at most 50 mV | 38 mV | ff_hot, 0 A | met |
| VIN current while EN is low | at most 2 uA | 1.47 uA | ff_hot | met |
| Source-well current as EN falls, 105 C | at most 1 uA | 0.00027 uA | ff_hot, 20 mA | met |

The lowest mismatch sample is missed: 4 of the 90 samples lie under 1.372 V.
The spread is 12.4 mV (one sigma at VOUT) in this run, against the 6 mV that
the accuracy budget allows, and the highest sample meets its row by 0.3 mV.
The run before the well clamp became an hvt device drew samples that all lay
inside (doc/failures.rst). That change mended the settling after the falling
step at ff_hot (3.83 us before, 2.69 us now). The stretch figures (120 mV
deviation, 20 uA ground current) are missed.

![Load step at tt](doc/step_tt.png)
![Start-up at tt](doc/startup_tt.png)

The plots are made by `make plots` (scripts/plots.tcl runs the step and start-up
testbenches at tt on the extraction and needs gnuplot, Debian gnuplot-nox, and
scripts/layout_png.tcl draws the layout with Magic and ImageMagick, Debian
imagemagick).

The phase margin is the lower of the return ratios at two breaks, at VSNS and at
EAO (which both the divider path and the Cc path cross). doc/stability.rst has
the loop's hand calculations, doc/failures.rst the reasons and the recorded
attempts for the rows that are missed, doc/crossings.rst the runs at the corner
crossings, and doc/design_review.rst every review finding with its run.

## Model and views for integration

model/ldo.sv is a real-number SystemVerilog model of the regulator for the
chip's simulations, in Icarus Verilog (`iverilog -g2012`). Its parameters come
from block runs of the extraction at each corner, which the model bench
(`signoff sim signoff/ldo.toml model --corner tt`) runs before it compares the
model's load step with the transistors'. doc/model.rst gives its equations,
its parameters and its agreement, and doc/model_sweeps.rst the line,
load-regulation and PSRR sweeps that run on it. xschem/ldo.sym is the top
cell's symbol, and `make lef` writes build/lef/ldo.lef from the layout script.

## Running it

The machine needs the SKY130 PDK under `$PDK_ROOT` (sky130A), xschem, ngspice 45,
Magic 8.3, Tcl 8.6, Icarus Verilog and make, and the sign-off command `signoff`, which the
project needs for every figure above and does not contain. Only a run whose last
line reads SIGNOFF PASS is signed off.

```
make function    # netlists the leaf cells, draws the layout, then runs the function testbench at tt on the extraction
make test        # netlists the leaf cells, runs the model's testbench in Icarus, then the Tcl test suites
```

`make layout` runs layout/ldo.tcl in batch Magic and writes build/layout/ldo.gds.
`make signoff` runs the whole sign-off of signoff/ldo.toml (five corners,
mismatch, the model bench and the planted faults, on the extraction, 25 minutes
on 8 cores at commit 22f3c4b; the whole of `.ci/run` took 24 minutes at commit
ad606f5). `make crossings` runs the corner crossings once, outside CI. `.ci/run`
installs the Debian packages it uses, then netlists, draws, tests and signs off
every configuration in signoff/.

`make model-sweeps` runs the real-number model's line, load and PSRR sweeps at
tt, also outside CI. It needs one run of `make model-params` first, takes about
9 minutes on two cores, and doc/model_sweeps.rst records the results.

## Ports

| Port | Type | Range | Function |
|---|---|---|---|
| VIN | supply | 1.65 V to 1.95 V | input rail |
| VSS | ground | 0 V | ground and substrate |
| VOUT | output | 1.40 V, 0 to 20 mA | regulated output, pass device drain |
| VSNS | input | equal to VOUT | top of the feedback divider, tie it to VOUT at the load |
| VREF | input | 0.90 V through 10 kOhm | reference, reaches only gates and the soft-start capacitor |
| IBIAS | input | 1 uA into the pin | bias current |
| EN | input | 0 V or VIN | enable, active high |

Left open, VSNS lets VOUT rise towards VIN. While EN is low the regulator holds PG
and NW at VIN and EAO at VSS, and draws only leakage (plus the bias current if it
keeps flowing).

## Layout of the repository

| Folder | Contents |
|---|---|
| xschem/ | leaf schematics (ldo_fb.sch is generated by ldo_fb.tcl beside it) and the top cell's symbol ldo.sym |
| spice/ | top cell ldo.spice, and the extracted wiring of the loop's nets for the stability testbench |
| layout/ | ldo.tcl, the Magic script that draws every leaf and the top cell |
| bench/ | ngspice testbenches, and the model bench's block runs (model_*.spice) |
| model/ | ldo.sv, its testbenches, the parameter script params.tcl and the model bench bench.tcl |
| scripts/ | Tcl waveform measurements used by the testbenches, and the plot scripts |
| signoff/ | sign-off configurations (ldo.toml for every row, ldo_layout.toml for DRC and LVS), the locked limits, the pending list, and the crossings configuration under crossings/ |
| tests/ | tcltest suites, test cases and planted faults |
| doc/ | datasheet, design review, stability notes, design failures, crossings, the model and its sweeps, and the plots |
