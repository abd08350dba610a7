Design review
=============

The plan was reviewed before design work by reviewers who had only the
specification and the plan, and a second review of the plan followed. This table
keeps every finding, what was done about it and the run that covers it. Status
is from the sign-off run ``signoff run signoff/ldo.toml`` at commit d9ef4a4,
whose benches run the extraction (the stability bench the leaves' schematics
with the extracted wiring).

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 20 8

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - 1
     - The driver took only ENB, so the PG hold PMOS was on while enabled and EAO
       floated while disabled.
     - high
     - ldo_drv takes EN for the PG hold PMOS, and an NMOS gated by ENB holds EAO
       at VSS while disabled.
     - function_tt and function rows; faults drv_eao_hold_on_en (function_tt)
       and drv_pg_hold_on_enb (ground_current); rows vout_disabled and
       supply_disabled
     - passed
   * - 2
     - EAO's floor at ff, 105 C left Mb1 conducting at no load, so VOUT climbed.
     - high
     - R_PG (about 51 kOhm) from VIN to PG. Mb1 was lengthened to 1.5 um, so
       it needs a few uA before MP conducts.
     - vout_max at ff_hot, 0 A to 20 mA
     - passed
   * - 3
     - The PG pole at no load sat inside the loop, and a load-dependent
       crossover could not exist with Cc through the cascode.
     - high
     - One crossover set at no load. The compensation was redone after the
       second review (its case 1).
     - phase_margin at 0, 100 uA and 20 mA at every corner; doc/stability.rst
     - passed
   * - 4
     - The load-step arithmetic was wrong.
     - high
     - The step budget follows the closed-loop output impedance. G2 and the
       crossover are printed at 100 uA, 1 mA, 5 mA and 20 mA.
     - undershoot, overshoot, settle_rise, settle_fall; loop_g2 and
       loop_crossover at tt
     - settling passed, deviation missed (signoff/pending)
   * - 5
     - Standard PMOS loads left the amplifier no headroom at 1.65 V.
     - high
     - lvt loads and lvt cascodes in the bias.
     - vout_min and vout_max at ss_cold and ss_hot; row ea_headroom (smallest
       drain-source voltage in the amplifier)
     - passed
   * - 6
     - An ideal load source drives VOUT far below ground while disabled.
     - medium
     - Every testbench load falls to zero as VOUT approaches 0 V.
     - row vout_disabled
     - passed
   * - 7
     - Device probes fail in a sign-off run, which would void the step
       testbench.
     - medium
     - NW is a net of the top cell, and a replica of MP's source junction in the
       testbench gives the current.
     - well_junction at tt, ss_hot and ff_hot, 105 C
     - passed
   * - 8
     - A single pass device with ps = 2W counts sidewall that the layout does
       not have.
     - medium
     - MP is 360 fingers with per-finger junction areas.
     - well_junction
     - passed
   * - 9
     - Disabling at 20 mA pulls NW about 1 V below VIN.
     - medium
     - A PMOS clamps NW to VIN while EN is low. It is an hvt device, so that
       it does not clip NW while the overshoot lifts NW above VIN
       (doc/failures.rst).
     - row well_disable (EN falling at 100 uA and 20 mA, 105 C); settle_fall
     - passed
   * - 10
     - Narrow divider units mismatch by three times the budget.
     - low
     - Units 1.41 um wide and 74 um2 each, now in two parallel strings.
     - vout_min_mismatch and vout_max_mismatch
     - vout_max_mismatch passed; vout_min_mismatch missed by the amplifier's
       spread (finding 13)

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 20 8

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - 1
     - With the plan's figures the Cc loop crosses far above the PG pole and
       Md3's input pole gm3/Cc, so it oscillates. Slowing it costs the step.
     - high
     - Confirmed in simulation: the first cut oscillated (doc/failures.rst).
       C_EAO of 16 pF sets Cc/C_EAO near 0.14, 10 uA sinks at the cascode
       sources put gm3/Cc far above the crossover, and the degenerated pair
       keeps beta gm1/Cc low.
     - phase_margin, read at the EAO break as well
     - passed; the step rows stay open
   * - 2
     - The phase margin read at VSNS leaves the Cc loop closed.
     - high
     - The stability testbench also breaks the loop at EAO, which both paths
       cross, and prints the lower margin as pm_deg. It also checks that both
       return ratios start near 0 deg, so a wrong loop sign cannot read as margin.
     - phase_margin; row loop_sign
     - passed
   * - 3
     - Rows that the specification states on the extracted netlist are judged
       on the schematic.
     - medium
     - The regulator is drawn (layout/ldo.tcl), and signoff/ldo.toml lists the
       top cell alone with its layout, so every testbench but the stability
       one runs the whole extraction (third review, finding 22).
     - every extracted row; signoff/ldo_layout.toml for DRC and LVS
     - passed
   * - 4
     - A dip after the falling step is not counted as deviation.
     - medium
     - Deviation is the largest absolute excursion from the settled value before
       each edge, up to the next edge (scripts/step_post.tcl), and its tests
       include a second swing larger than the first.
     - undershoot and overshoot; tests/waveform.test
     - measurement passed its tests; the rows are missed

Review of the first cut
-----------------------

The first cut was reviewed from its netlists, testbenches, sign-off table and
step waveforms. Finding 16 was withdrawn by the reviewers themselves, because
finding 20 shows that the loop needs the wide pass device at 20 mA and ss_hot.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 20 8

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - 11
     - Load step: VOUT falls 300 mV in 80 ns while PG moves 120 mV, and climbs
       through the falling edge. Deviation 182 mV to 327 mV and 244 mV to
       502 mV.
     - high
     - Three attempts on the revised loop (PG pole raised with R_PG's current,
       Kp raised with C_EAO made small, K = 100 and K = 2500, Mb1 wider), each
       with its hand calculation. None kept the margin, so the first cut's loop
       stays (doc/stability.rst, doc/failures.rst).
     - undershoot, overshoot, settle_rise, settle_fall at five corners
     - settling passed; deviation missed (signoff/pending)
   * - 12
     - With K = 2500 the PG pole stays at 1.5 MHz to 2 MHz at every light load,
       which caps Kp at 0.14.
     - high
     - As finding 11. Attempt 1 lowered K to 100 and lost the margin at
       100 uA, because the 100 uA crossover still sat above the PG pole.
     - phase_margin at 0, 100 uA and 20 mA; row phase_margin_1ma
     - passed
   * - 13
     - Mismatch spread of 16 mV (one sigma) at VOUT.
     - high
     - Loads of 78 um2 (W 14, L 5.6) and degeneration of 39 kOhm bring it to
       10 mV to 12.4 mV on the extraction, depending on the draw. Three further
       attempts reached 8.7 mV but each lost margin or settling. The 6 mV
       budget is not reached.
     - vout_min_mismatch, vout_max_mismatch (30 samples at three supplies)
     - missed on both sides: 4 of 90 samples under 1.372 V; the highest,
       1.4277 V, meets 1.428 V in this run only (signoff/pending)
   * - 14
     - VOUT moves 11 mV to 16 mV over the supply range.
     - medium
     - The longer loads raise Md6's output resistance. The span is 6.8 mV to
       13.9 mV on the extraction, against 5 mV in the project row line.
     - row line (line testbench at 0 and 20 mA); vout_min and vout_max at three
       supplies
     - missed (signoff/pending)
   * - 15
     - Start-up waits 8 us while EAO charges 16 pF.
     - low
     - C_EAO stays at 16 pF, because every smaller C_EAO tried lost margin.
       Start-up takes at most 14.0 us (ss_cold, 20 mA) against 20 us.
     - startup_time
     - passed
   * - 16
     - Withdrawn (wide pass device and PG speed).
     - withdrawn
     - MP keeps 1.8 mm.
     - settle_rise at ss_hot
     - passed
   * - 17
     - ldo_bias named its mirror gate PG, the pass gate's name one level up.
     - low
     - Renamed PB.
     - reading of build/xschem/ldo_bias.spice
     - done
   * - 18
     - ldo_bias.sch was typed by a script that is not kept.
     - low
     - The schematic now says that it is edited by hand.
     - reading of xschem/ldo_bias.sch
     - done

Review of the loop revision
---------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 20 8

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - 19
     - A small driver ratio pulls EAO down to its floor at ff_hot with no load.
     - high
     - K stays 2500. The dc testbench prints EAO's margin over Md4's
       saturation at ff_hot and 0 A.
     - row eao_floor; vout_max at ff_hot; ea_headroom
     - passed
   * - 20
     - A 0.9 mm pass device leaves no loop gain at 20 mA, ss_hot, 1.65 V.
     - high
     - MP stays 1.8 mm.
     - settle_rise at ss_hot
     - passed
   * - 21
     - Taking the boost out of the cascodes costs margin and slew.
     - medium
     - Each cascode keeps 11.5 uA. The mismatch work used load area and
       degeneration instead.
     - phase_margin; overshoot; vout_min_mismatch and vout_max_mismatch
     - margin passed; overshoot and mismatch missed
   * - 22
     - Extracted rows would run on leaf extractions, and the area row would get
       no figure.
     - medium
     - signoff/ldo.toml lists ldo alone, with build/layout/ldo.gds and a
       netlist of the top cell with every leaf.
     - every extracted row; area
     - passed
   * - 23
     - The ground-current targets did not add up, and an 8 uA divider costs
       no-load margin.
     - low
     - The divider keeps 17 uA. Attempts 1 and 2 took it to 8 uA and lost the
       no-load margin at ss_cold.
     - ground_current
     - passed

Review of the drawn regulator
-----------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 20 8

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - 24
     - The dc testbench measured the pair's drain-source voltage from the tail,
       one degeneration resistor below the pair's sources.
     - low
     - bench/dc.spice measures n1 - s1 and n2 - s2. The row's figure is still
       the tail's, 0.142 V at ss_cold and 1.65 V, and the pair keeps at least
       0.145 V (ff_cold), so the circuit needed no change.
     - ea_headroom
     - passed: 0.142 V
   * - 25
     - vout_max_mismatch is met by the draw, not by the design (12.4 mV one
       sigma, the limit 1.8 sigma above the nominal output).
     - high
     - Four recorded attempts on the spread, doc/attempts/accuracy_1.rst to
       accuracy_4.rst. The best reached 4.8 mV on the schematic but lost the
       margin at 1 mA and 20 mA. The design is unchanged and both rows stand
       in signoff/pending's reasons with one sigma reported.
     - vout_min_mismatch, vout_max_mismatch
     - missed: 1.364 V, 12.6 mV one sigma
   * - 26
     - After the falling step at ff_hot NW rises 0.35 V above VIN and forward
       biases the well clamp MC's drain junction, which no row read.
     - low
     - The step testbench's replica holds MC's drain junction beside MP's
       source junction, prints the largest V(NW) - V(VIN) (nw_over_vin_v) and
       each junction's current, and judges their sum.
     - well_junction
     - passed: 0.29 uA (0.08 uA MP, 0.21 uA MC, NW 0.35 V above VIN)
   * - 27
     - The model stayed NaN once EN had been unknown, and read a NaN IBIAS as
       enabled.
     - medium
     - The off state clears VOUT, an unknown IBIAS gives an unknown output, and
       model/ldo_tb.sv checks EN going X, 0, 1 (from time zero and during a
       run) and an unknown IBIAS.
     - model/ldo_tb.sv (make test)
     - passed
   * - 28
     - The model's defaults disagreed with doc/model.rst, and the testbench held
       a third copy.
     - low
     - model/ldo_defaults.svh and the parameter tables in doc/model.rst are
       both written by model/params.tcl from one tt run (make
       model-defaults). ldo.sv and ldo_tb.sv take the defaults from the
       first, and tests/model_defaults.test checks that they agree.
     - tests/model_defaults.test
     - passed
   * - 29
     - doc/datasheet.rst and doc/model.rst did not build with docutils.
     - medium
     - Both tables mended. make test builds every document in doc/ and
       doc/attempts/ with docutils and fails on any warning
       (scripts/check_doc.py, with tests/doc_check.test), and .ci/run installs
       python3-docutils.
     - make test
     - passed
   * - 30
     - README.md and the datasheet held two differing copies of the results,
       the settling band was never stated, VREF's current while disabled was
       misstated, and the datasheet called the corners signed off.
     - low
     - The datasheet holds the ports and the full tables, and the README a short
       results table with a link. The datasheet states the 1 % band (about
       14 mV), the 90 mismatch samples, VREF's 2.2 uA through R_ss and MS3
       while EN is low, and that the run ends SIGNOFF OPEN.
     - reading
     - done
   * - 31
     - A clean clone's CI took 35 minutes, 14 of them in the model-moving fault.
     - medium
     - The fault pass_c1_on_vss is judged by a short bulk bench (model/bulk.tcl,
       the well's step and the loop AC at 20 mA through the model bench's own
       procedures), which the bulk_assist row now reads. The extraction is
       solved with KLU.
     - CI time
     - passed: 11.5 minutes (e00a47d)
   * - 32
     - layout/ldo.tcl was 1,707 lines with three families of helpers and the
       top cell's pins typed in as numbers.
     - medium
     - layout/ldo.tcl is 989 lines on one set of shared procedures (via stack,
       straight wire, device placement with the kit's MOS geometry, resistor
       chain, write-out), and each leaf's procedure returns its port rectangles,
       from which the top cell wires. The GDS is identical to the old script's
       in every leaf; the top cell differs only in the NW label's metal2 pad
       (0.3 um2), by a KLayout XOR. The four fault patches that edit the script
       were refreshed against it, and each still plants the same lines.
     - DRC, LVS and every extracted row unchanged
     - passed: DRC, LVS and the faults in signoff/ldo_layout.toml
   * - 33
     - The step plot spanned 5 us to 45 us, so neither edge could be read.
     - low
     - scripts/plots.tcl draws VOUT, EAO, PG, NW and the load current in a
       window of 5 us round each edge, at tt (doc/step_tt.png) and ff_hot
       (doc/step_ff_hot.png).
     - reading
     - done
   * - --
     - ldo_ea's drawn cell had no ports n1 and n2, so the leaf could not be
       compared with its schematic on its own.
     - low
     - Both buses labelled as ports 9 and 10.
     - lvs of signoff/ldo_ea_layout.toml; fault ea_n2_unlabelled
     - passed

Review of the ldo50 plan
------------------------

The findings below changed the plan before ldo50 was built. Each row names the
rows of signoff/ldo50.toml that cover it and their state in the sign-off run of
the schematic at 48cca42 (doc/ldo50.rst).

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 20 8

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - 34
     - A PMOS follower from PG holds PG2 a threshold above PG, so neither gate
       reaches 0.4 V at ss_cold and 1.65 V.
     - high
     - PG2 is driven from EAO by ldo50_drv2 (Mb3 into its own diode Mb4 and
       R_PG2), which pulls PG2 to 0.51 V at ss_cold and 50 mA while PG goes to
       0.20 V.
     - vout_min at ss_cold, vout_min_50ma
     - passed (1.3905 V and 1.385 V at ss_hot)
   * - 35
     - A pull-up on PG2 from the adaptive copy turns MP2 off too slowly after
       the falling step.
     - high
     - PG2 is pulled up by R_PG2, which does not depend on the load. MP2
       carries at most 9 % of the load, so its turn-off is not what limits the
       falling step; EAO's floor is (doc/attempts/ldo50_deviation_4.rst).
     - overshoot, settle_fall, overshoot_50ma, settle_fall_50ma
     - missed, pending (4 attempts)
   * - 36
     - Across the handover the PG2 pole lies at or under the crossover.
     - high
     - doc/ldo50.rst states the PG2 pole at 1, 2 and 5 mA (about 180 kHz with
       MP2 off, so its path carries no loop gain), and the margin rows at
       those loads judge it.
     - phase_margin_handover
     - passed (50.9 deg, ff_cold 5 mA)
   * - 37
     - The degenerated pair's Gm1 cannot pass 1/Rs, and extra tail current
       takes the headroom at ss_cold.
     - high
     - The copy feeds a second, undegenerated pair (ldo50_pair) with its own
       tail, limited to about 8 uA. Headroom is checked to 50 mA.
     - ea_headroom, adaptive_headroom
     - passed (0.116 V and 0.139 V); Gm1 at 20 mA is 3.3 times the degenerated
       pair's, under the budget's 4
   * - 38
     - Current that the copy adds to the loads raises the offset at load.
     - high
     - The added current brings its own gm in the second pair. One sigma at
       VOUT is reported at 0, 20 and 50 mA.
     - vout_sigma (reported), vout_min_mismatch, vout_max_mismatch
     - one sigma falls with the load (11.3, 7.0 and 6.3 mV); the mismatch rows
       miss at no load, as ldo's do, pending
   * - 39
     - 40 uA of ground current cannot be reached.
     - low
     - The target is the 60 uA row with every branch listed in doc/ldo50.rst.
       ldo50's own 1.3 uA is paid by the divider (14 uA instead of 17 uA).
     - ground_current
     - passed (58.3 uA)
