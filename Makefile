# obeldo build: xschem netlists of the leaf cells, the drawn layout, testbench runs and sign-off

CELLS := ldo_bias ldo_ea ldo_drv ldo_pass ldo_fb
CELLS50 := ldo50_pass ldo50_drv2 ldo50_ab ldo50_pair ldo50_fb
NETLISTS := $(CELLS:%=build/xschem/%.spice) $(CELLS50:%=build/xschem/%.spice)
XSCHEMRC = $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
MAGICRC = $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
XSCHEM_HOME ?= $(if $(HOME),$(HOME),$(CURDIR)/build/home)

.PHONY: all netlist layout lef function test docs model-test model-params model-defaults model-line model-load model-psrr model-sweeps signoff check-tools plots plots-ldo50 crossings clean

all: netlist layout

check-tools:
	@test -n "$(PDK_ROOT)" || { echo "error: PDK_ROOT is not set (it must name the folder that holds sky130A)"; exit 1; }
	@test -f "$(XSCHEMRC)" || { echo "error: no xschemrc at $(XSCHEMRC): is sky130A installed under PDK_ROOT?"; exit 1; }
	@for tool in xschem ngspice tclsh magic signoff; do \
	  command -v $$tool >/dev/null || { echo "error: $$tool is not on PATH"; exit 1; }; done

netlist: $(NETLISTS) build/ldo_leaves.spice build/ldo_full.spice build/ldo50_leaves.spice

# xschem exits 1 without a netlist when HOME has no .xschem, and runs started in
# the same second can fail, so the leaves are netlisted one after another.
.NOTPARALLEL: $(NETLISTS)
build/xschem/%.spice: xschem/%.sch | check-tools
	@mkdir -p build/xschem "$(XSCHEM_HOME)/.xschem"
	@rm -f $@
	HOME="$(XSCHEM_HOME)" xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory' -o build/xschem $<
	@grep -q '^\*\*\.subckt $* ' $@ || { echo "error: $@ has no subcircuit $*"; rm -f $@; exit 1; }

# Every leaf in one file, and the top cell with every leaf for LVS and
# extraction. xschem comments out a leaf's own .subckt and .ends lines, so they
# are restored here.
build/ldo_leaves.spice: $(NETLISTS)
	@for cell in $(CELLS); do \
	  sed -e 's/^\*\*\.subckt/.subckt/' -e 's/^\*\*\.ends/.ends/' -e '/^\.end$$/d' build/xschem/$$cell.spice; \
	done > $@.new
	@mv $@.new $@

# ldo50's own leaves, which it uses beside ldo_bias, ldo_ea and ldo_drv
build/ldo50_leaves.spice: $(NETLISTS)
	@for cell in $(CELLS50); do \
	  sed -e 's/^\*\*\.subckt/.subckt/' -e 's/^\*\*\.ends/.ends/' -e '/^\.end$$/d' build/xschem/$$cell.spice; \
	done > $@.new
	@mv $@.new $@

build/ldo_full.spice: build/ldo_leaves.spice spice/ldo.spice
	cat build/ldo_leaves.spice spice/ldo.spice > $@

layout: build/layout/ldo.gds

# The layout script writes the LEF right after the GDS
lef: build/layout/ldo.gds
	@test -s build/lef/ldo.lef || { echo "error: build/lef/ldo.lef was not written (see build/layout/magic.log)"; exit 1; }

build/layout/ldo.gds: layout/ldo.tcl | check-tools
	@mkdir -p build/layout
	@rm -f $@ build/lef/ldo.lef
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/ldo.tcl > build/layout/magic.log 2>&1 || { tail -20 build/layout/magic.log; exit 1; }
	@test -s $@ || { tail -20 build/layout/magic.log; echo "error: $@ was not written"; exit 1; }

xschem/ldo_fb.sch: xschem/ldo_fb.tcl
	cd xschem && tclsh ldo_fb.tcl > ldo_fb.sch.new && mv ldo_fb.sch.new ldo_fb.sch

# ldo50's divider: the same strings with 60 um units, about 14 uA
xschem/ldo50_fb.sch: xschem/ldo_fb.tcl
	cd xschem && tclsh ldo_fb.tcl 60 > ldo50_fb.sch.new && mv ldo50_fb.sch.new ldo50_fb.sch

function: netlist layout
	signoff sim signoff/ldo.toml function --corner tt

test: netlist model-test docs
	DOC_PYTHON=$(DOC_PYTHON) tclsh tests/all.tcl

# Every document must build with docutils without a warning. Debian's
# python3-docutils serves the system Python, which may not be the first python3.
DOC_PYTHON ?= $(firstword $(foreach python,python3 /usr/bin/python3,$(if $(shell $(python) -c 'import docutils' 2>/dev/null && echo yes),$(python))))
docs:
	@test -n "$(DOC_PYTHON)" || { echo "error: no python3 with docutils (Debian python3-docutils)"; exit 1; }
	$(DOC_PYTHON) scripts/check_doc.py doc/*.rst doc/attempts/*.rst

# The model's self-checking testbench in Icarus. The model includes its
# defaults by their path from the project's root.
model-test:
	@mkdir -p build/model
	iverilog -g2012 -I . -o build/model/ldo_tb.vvp model/ldo.sv model/ldo_tb.sv
	vvp -n build/model/ldo_tb.vvp

# Model parameters at tt from the model bench's block runs on the extraction
MODEL_TT := build/signoff/ldo.sim.model/spec/model/tt
model-params: netlist layout
	signoff sim signoff/ldo.toml model --corner tt
	@mkdir -p build/model
	cp $(MODEL_TT)/ldo_params.svh build/model/ldo_params_tt.svh

# The model's defaults (model/ldo_defaults.svh) and their table in
# doc/model.rst, both from the tt run of model-params. Rerun it after
# every change to the design and commit both files.
model-defaults: model-params
	tclsh model/params.tcl defaults $(MODEL_TT)/ldo_params.svh

# Line, load and PSRR sweeps of the model at tt, run outside CI on the
# parameters from make model-params. Plots go to doc/ and numbers to build/model/.
# Each sweep runs two simulations at a time, so model-sweeps runs them in
# turn, even under make -j.
model-line model-load model-psrr: model-%:
	tclsh scripts/model_sweeps.tcl $*

model-sweeps:
	@for sweep in line load psrr; do tclsh scripts/model_sweeps.tcl $$sweep || exit 1; done

signoff: netlist layout
	signoff run signoff/ldo.toml

# Crossings of the corners, run once outside CI and recorded in doc/crossings.rst
CROSSINGS := signoff/crossings/ldo_crossings.toml
CROSSING_CORNERS := ss_res_low_cap_high ff_res_high_cap_low ff_hot_low_supply ss_cold_high_supply
crossings: netlist layout
	@mkdir -p build
	@for corner in $(CROSSING_CORNERS); do \
	  signoff sim $(CROSSINGS) function --corner $$corner; \
	  signoff sim $(CROSSINGS) dc --corner $$corner; \
	  signoff sim $(CROSSINGS) stability --corner $$corner --at iload=0,1e-4,1e-3,0.02; \
	  signoff sim $(CROSSINGS) step --corner $$corner; \
	  signoff sim $(CROSSINGS) startup --corner $$corner --at iload=0,0.02; \
	done 2>&1 | grep -E '^(function|dc|stability|step|startup) |rror' | tee build/crossings.txt

# gnuplot (Debian gnuplot-nox) and ImageMagick (Debian imagemagick) draw the plots
plots: netlist layout
	tclsh scripts/plots.tcl
	tclsh scripts/layout_png.tcl

# ldo50's step plots at tt and ff_hot, on the schematic
plots-ldo50: netlist
	tclsh scripts/plots.tcl ldo50

clean:
	rm -rf build spec
