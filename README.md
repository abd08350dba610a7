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

The drawn regulator meets every row of the specification but the two peak
deviations, the mismatch row on both sides and the falling-step settling at ff,
1.65 V, 105 C, and misses the project's own line row. The figures below come
from the sign-off run of the extraction at commit d9ef4a4 (`make signoff`),
but the settling at ff, 1.65 V, 105 C, which comes from the crossing run at
commit 27688a3 (`make crossings`, doc/crossings.rst). The sign-off run ends in
SIGNOFF OPEN, so nothing here is signed off yet, and signoff/pending lists
every open row with its reason.
[doc/datasheet.rst](doc/datasheet.rst) gives every row with its corner, margin
and source, the ports, the operating conditions and the main curves.

| Row | Limit | Worst | Status |
|---|---|---|---|
| VOUT, 0 to 20 mA, every corner | 1.372 V to 1.428 V | 1.386 V to 1.413 V | met |
| VOUT, mismatch | 1.372 V to 1.428 V | 1.364 V to 1.4277 V | missed on both sides |
| Ground current, no load, tt | at most 60 uA | 58.7 uA | met |
| Phase margin | at least 45 deg | 46.1 deg | met |
| Peak deviation, rising and falling step | at most 200 mV | 337 mV and 477 mV | missed |
| Settling after either step | at most 3 us | 2.88 us at the sign-off corners, 3.06 us after the falling step at ff, 1.65 V, 105 C | missed at that crossing |
| Start-up to 1 % | at most 20 us | 14.7 us | met |
| Line, VIN 1.65 V to 1.95 V (project row) | at most 5 mV | 13.9 mV | missed |
| Area | reported | 31,823 um2 | |

The deviation rows are out of reach for this topology after three recorded
attempts (doc/stability.rst states the bound), and the accuracy rows after four
(doc/failures.rst). A segmented pass device with adaptive bias, ldo50, is the
later work that answers both.

## ldo50

ldo50 is the later work for loads up to 50 mA: the same ports, with a second
pass segment MP2 beside ldo's pass device in one n-well, a second driver for
MP2's gate, an adaptive bias and a second input pair on the copied pass
current. It is built on the schematic only and judged by signoff/ldo50.toml,
which holds the locked rows at 20 mA and ldo50's own rows to 50 mA. It
regulates from 0 to 50 mA at every corner and meets the margins, the ground
current and the disabled rows, but its load steps stay at ldo's figures, and
it misses the mismatch rows at no load as ldo does.
[doc/ldo50.rst](doc/ldo50.rst) has the design, the hand calculation and the
figures, and signoff/pending every open row.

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
Magic 8.3, Tcl 8.6, Icarus Verilog, make and Python 3 with docutils (Debian python3-docutils), and the sign-off command `signoff`, which the
project needs for every figure above and does not contain. Only a run whose last
line reads SIGNOFF PASS is signed off.

```
make function    # netlists the leaf cells, draws the layout, then runs the function testbench at tt on the extraction
make test        # netlists the leaf cells, runs the model's testbench in Icarus, builds every document with docutils, then runs the Tcl test suites
```

`make layout` runs layout/ldo.tcl in batch Magic and writes build/layout/ldo.gds.
`make signoff` runs the whole sign-off of signoff/ldo.toml (five corners,
mismatch, the model and bulk benches and the planted faults, on the extraction,
9 minutes on 8 cores at commit e00a47d; the whole of `.ci/run` on a clean clone
took 11.5 minutes there, with the same figures as the run at d9ef4a4). `make crossings` runs the corner crossings once, outside CI. `.ci/run`
installs the Debian packages it uses, then netlists, draws, tests and signs off
every configuration in signoff/.

`make model-sweeps` runs the real-number model's line, load and PSRR sweeps at
tt, also outside CI. It needs one run of `make model-params` first, takes about
9 minutes on two cores, and doc/model_sweeps.rst records the results.

The ports, their ranges and the integration notes are in the datasheet.

## Layout of the repository

| Folder | Contents |
|---|---|
| xschem/ | leaf schematics of ldo and ldo50 (ldo_fb.sch is generated by ldo_fb.tcl beside it) and the top cell's symbol ldo.sym |
| spice/ | top cells ldo.spice and ldo50.spice, the extracted wiring of ldo's loop nets for the stability testbench, and ldo50's wire-load estimates |
| layout/ | ldo.tcl, the Magic script that draws every leaf and the top cell |
| bench/ | testbench bodies shared by every top cell, and the model bench's block runs (model_*.spice) |
| bench/ldo/ | the ldo's decks, one per testbench, which include a body and place the cell, and the ldo's well junction replica |
| bench/ldo50/ | ldo50's decks and its well junction replica, in the same form |
| bench/ldo_ea/ | the deck that runs the regulator on the drawn amplifier's own extraction |
| model/ | ldo.sv, its testbenches, the parameter script params.tcl, the default tt parameters ldo_defaults.svh that it writes, the model bench bench.tcl and the bulk-assist bench bulk.tcl |
| scripts/ | Tcl waveform measurements used by the testbenches, and the plot scripts |
| signoff/ | sign-off configurations (ldo.toml for every row, ldo_layout.toml for DRC and LVS, ldo_ea_layout.toml for the amplifier ldo_ea drawn and compared on its own, ldo50.toml for ldo50 on its schematic), the locked limits, the pending list, and the crossings configuration under crossings/ |
| tests/ | tcltest suites, test cases and planted faults |
| doc/ | datasheet, design review, stability notes, design failures, crossings, the model and its sweeps, and the plots |
