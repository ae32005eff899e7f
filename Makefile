# fosrail: sizes, draws and signs off the power-rail ESD clamp on IHP SG13G2.
# `make` builds every view from source and runs sign-off; `make check` adds the tests.

# The package runs in a venv of its own, made from Python 3.11 where the machine has it.
BASE_PYTHON ?= $(firstword $(shell command -v python3.11) $(wildcard $(PYENV_ROOT)/versions/3.11*/bin/python3.11) python3)
VENV := build/venv
PYTHON := $(VENV)/bin/python
# run as a module from the checkout, so that a fault planted in a copy of the project runs the copy's code
FOSRAIL := $(PYTHON) -m fosrail.cli
export PDK_ROOT ?= /opt/pdk
export PDK := ihp-sg13g2
export KLAYOUT_PATH := $(PDK_ROOT)/$(PDK)/libs.tech/klayout
KIT_LVS := $(KLAYOUT_PATH)/tech/lvs/run_lvs.py
KIT_DRC := $(KLAYOUT_PATH)/tech/drc/run_drc.py
export KIT_PYTHON ?= $(or $(PYTHON_EXE),/opt/eda/bin/python3)

CELLS := esd_detector stnmos_clamp rail_clamp
LAID_OUT := $(CELLS)
SYMBOLS := $(foreach c,$(CELLS),xschem/$(c).sym)
BENCHES := standby esd_ramp hold_time power_on bounce power_on_high_first
SHEETS := $(foreach c,$(CELLS) $(BENCHES),build/xschem/$(c).sch)
DESIGN := design/rail_clamp.toml
TIMED := scripts/timed

# xschem reads only its last --tcl, so every setting goes into one.
# xschem takes a symbol's subcircuit from the sheet beside the symbol. The cell symbols are therefore copied
# into build/xschem, which the kit's xschemrc reads from XSCHEM_USER_LIBRARY_PATH ahead of our xschem/, so
# that the block and the benches nest the rendered cells and not the committed ones.
XSCHEM := XSCHEM_USER_LIBRARY_PATH=$(CURDIR)/build/xschem xschem -n -s -q -x --rcfile xschem/xschemrc

.PHONY: por por-firstcut por-size por-schematic por-netlist por-benches por-signoff por-start-up-check
.PHONY: all check setup lut size schematic netlist benches gds layout-check lef lef-update antenna klvs signoff osdi model model-update model-check datasheet datasheet-update extracted wiring pending test substrate-split layout-survivors clean

all:
	@$(TIMED) setup $(MAKE) --no-print-directory setup
	@$(TIMED) tables $(MAKE) --no-print-directory lut
	@$(TIMED) sizing $(MAKE) --no-print-directory size
	@$(TIMED) schematic $(MAKE) --no-print-directory schematic
	@$(TIMED) netlist $(MAKE) --no-print-directory netlist
	@$(TIMED) benches $(MAKE) --no-print-directory benches
	@$(TIMED) layout $(MAKE) --no-print-directory gds
	@$(TIMED) layout-check $(MAKE) --no-print-directory layout-check
	@$(TIMED) lef $(MAKE) --no-print-directory lef
	@$(TIMED) antenna $(MAKE) --no-print-directory antenna
	@$(TIMED) klayout-lvs $(MAKE) --no-print-directory klvs
	@$(TIMED) signoff $(MAKE) --no-print-directory signoff
	@$(TIMED) wiring $(MAKE) --no-print-directory wiring
	@$(TIMED) model $(MAKE) --no-print-directory osdi model
	@$(TIMED) model-check $(MAKE) --no-print-directory model-check
	@$(TIMED) datasheet $(MAKE) --no-print-directory datasheet
	@$(TIMED) por $(MAKE) --no-print-directory por
	@$(MAKE) --no-print-directory pending

check: all
	@$(TIMED) pytest $(MAKE) --no-print-directory test

setup: build/.installed

build/.installed: pyproject.toml
	@mkdir -p build $(HOME)/.xschem
	test -x $(PYTHON) || $(BASE_PYTHON) -m venv $(VENV)
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -e .
	@touch $@

# Current-density tables of the 3.3 V MOS devices and the passives at every corner of the specification
LIMITS := signoff/rail_clamp.limits.toml
lut: build/lut/tables.done

build/lut/tables.done: fosrail/lut.py fosrail/corners.py $(LIMITS) build/.installed
	$(FOSRAIL) lut --limits $(LIMITS) --out build/lut
	@touch $@

# Least-area sizing from the tables into the design file, which is committed; it ends with every bench at
# schematic level at every corner (make schematic netlist benches, then the runs) and fails on any miss
size: lut
	$(FOSRAIL) size rail_clamp --inputs design/rail_clamp.inputs.toml --design $(DESIGN)

# Rendered into build/xschem, never over the committed xschem/*.sch, which a test holds equal to these
schematic: setup
	$(FOSRAIL) schematic rail_clamp --design $(DESIGN) --out build/xschem
	cp $(SYMBOLS) build/xschem/

$(SHEETS) &:
	$(MAKE) --no-print-directory schematic

netlist: $(foreach c,$(CELLS),build/netlist/$(c).spice build/netlist/$(c).cdl)

# SPICE for sign-off and simulation, CDL (the symbols' lvs_format) for the kit's KLayout LVS
LVS_FORMAT.spice := 0
LVS_FORMAT.cdl := 1

.SECONDEXPANSION:
build/netlist/%: build/xschem/$$(basename %).sch $(SHEETS)
	@mkdir -p build/netlist $(HOME)/.xschem
	$(XSCHEM) --tcl 'set top_is_subckt 1; set undo_type memory; set lvs_netlist $(LVS_FORMAT$(suffix $*))' \
	  -o build/netlist -N $* $<
	@grep -q '^\.subckt $(basename $*) ' $@ || { echo "$@ has no .subckt $(basename $*)" >&2; exit 1; }

# testbenches drawn in xschem, rendered like the cells and netlisted into the decks that sign-off runs
benches: $(foreach b,$(BENCHES),build/benches/$(b).spice)

build/benches/%.spice: build/xschem/%.sch $(SYMBOLS) $(SHEETS)
	@mkdir -p build/benches $(HOME)/.xschem
	$(XSCHEM) --tcl 'set top_is_subckt 0; set undo_type memory; set lvs_netlist 0' -o build/benches -N $*.spice $<
	@grep -q '^\.control$$' $@ || { echo "$@ has no .control block" >&2; exit 1; }

gds: $(foreach c,$(LAID_OUT),build/gds/$(c).gds)

# The kit's PCell library writes its preprocessed modules under fixed names in the temporary folder, so runs
# in parallel (signoff's fault builds, each in its own copy) would remove each other's files; each gets its own.
build/gds/%.gds: layout/%.py $(wildcard layout/*.py) fosrail/design.py $(DESIGN)
	@mkdir -p build/gds build/tmp/$*
	TMPDIR=$(CURDIR)/build/tmp/$* klayout -zz -r layout/build.py -rd cell=$* -rd design=$(DESIGN) -rd out=$@

# Rings, drain ballast, trigger taps, nBuLay, MIM vias and the kit's PCells as drawn, which neither DRC nor LVS sees
layout-check: $(foreach c,$(LAID_OUT),layout-check-$(c))

layout-check-%: build/gds/%.gds setup
	$(FOSRAIL) layout-check $* build/gds/$*.gds

# The block's LEF abstract, written from its GDS and symbol; lef/ holds the committed copy, which signoff judges
# and compares with this one, so a layout change needs `make lef-update` and a commit of lef/
lef: build/lef/rail_clamp.lef

build/lef/%.lef: build/gds/%.gds xschem/%.sym fosrail/lef.py fosrail/views.py build/.installed
	@mkdir -p build/lef
	$(FOSRAIL) lef $* --gds build/gds/$*.gds --symbol xschem/$*.sym --out $@

lef-update: lef
	cp build/lef/rail_clamp.lef lef/rail_clamp.lef

# signoff runs no antenna rules, so the kit's antenna deck runs here; its report is judged, not its exit code
antenna: $(foreach c,$(LAID_OUT),antenna-$(c))

antenna-%: build/gds/%.gds setup
	@rm -rf build/antenna/$*
	@mkdir -p build/antenna
	$(KIT_PYTHON) $(KIT_DRC) --path=build/gds/$*.gds --topcell=$* --run_dir=build/antenna/$* --antenna_only \
	  > build/antenna/$*.out 2>&1 || true
	$(FOSRAIL) antenna-check build/antenna/$* $*

# The kit's run_lvs.py exits 0 on a mismatch, so the log is judged instead.
klvs: $(foreach c,$(LAID_OUT),klvs-$(c))

klvs-%: build/gds/%.gds build/netlist/%.cdl setup
	@rm -rf build/klvs/$*
	@mkdir -p build/klvs
	$(KIT_PYTHON) $(KIT_LVS) --layout=build/gds/$*.gds --netlist=build/netlist/$*.cdl \
	  --run_dir=build/klvs/$* --topcell=$* --run_mode=deep > build/klvs/$*.out 2>&1 || true
	$(FOSRAIL) klvs-check build/klvs/$* $*

# The commit of the run goes beside its folder, which signoff empties, for the datasheet to name
signoff: benches
	signoff run signoff/rail_clamp.toml
	git describe --always --dirty > build/signoff/rail_clamp.commit

# The detector and the clamp as signoff extracts them, for the tests and the studies that run benches on them
EXTRACTED := build/extracted
extracted: gds netlist
	signoff extract signoff/rail_clamp.toml esd_detector stnmos_clamp

# Port-to-finger resistance of each cell, read from the netlists that sign-off extracted with "rc"
NETLISTS := build/signoff/rail_clamp/netlists
wiring: setup
	$(FOSRAIL) wiring $(NETLISTS)/stnmos_clamp.spice \
	  --net VDDH:ds --net VSS:ds --net TRIG:b --net gtop:g --out build/wiring/stnmos_clamp.md
	$(FOSRAIL) wiring $(NETLISTS)/esd_detector.spice \
	  --net VDDH:ds --net TRIG:ds --net VSS:ds --net gl:g --net rc:g \
	  --couple TRIG:mid_p,gl,VDDH,VSS --out build/wiring/esd_detector.md
	$(FOSRAIL) wiring $(NETLISTS)/rail_clamp.spice --net VDDH:ds --net VSS:ds \
	  --couple TRIG:xdet_mid_p,xdet_gl,VDDH,VSS --out build/wiring/rail_clamp.md

# The detector's Verilog-A model (models/esd_detector.va), compiled by OpenVAF. Its cards are fitted per corner after
# sign-off, whose extraction of the detector gives the wiring; models/esd_detector.lib is the committed copy, which
# a test compares by value with the one built here, and `make model-update` refreshes it.
OSDI := build/osdi/esd_detector.osdi
MODEL_LIB := build/model/esd_detector.lib
osdi: $(OSDI)

$(OSDI): models/esd_detector.va build/.installed
	$(FOSRAIL) model-compile $< --out $@

model: setup
	$(FOSRAIL) model rail_clamp --design $(DESIGN) --limits $(LIMITS) --out $(MODEL_LIB)

model-update: model
	cp $(MODEL_LIB) models/esd_detector.lib

# The model in place of the extracted detector on the ESD ramp, bounce and power-on benches, against sign-off's
# figures of the same run; a miss fails unless signoff/pending lists it
model-check: $(OSDI) setup
	$(FOSRAIL) model-check --lib $(MODEL_LIB) --osdi $(OSDI) --limits $(LIMITS)

# The datasheet, rendered from this build's sign-off run with plots and supply ramps of its own runs on the
# extracted netlists; doc/datasheet.md and doc/datasheet/ are the committed copy, which a test holds to the render
datasheet: setup
	$(FOSRAIL) datasheet rail_clamp --limits $(LIMITS) --design $(DESIGN) --out build/datasheet

datasheet-update: datasheet
	cp build/datasheet/rail_clamp.md doc/datasheet.md
	mkdir -p doc/datasheet
	cp build/datasheet/datasheet/*.png doc/datasheet/

# The power-on reset at schematic level: its sheets rendered from design/por.toml beside the clamp's in
# build/xschem, netlisted, and signed off on the five corners
POR_DESIGN := design/por.toml
POR_SHEETS := $(foreach c,por por_ramp por_iq por_fast por_dip por_slow por_deep por_mid,build/xschem/$(c).sch)
por: por-signoff

# The first cut from the hand equations and the pnpMPA sweeps, into the run folder; the sizing reuses its
# equations and writes the design file, which is committed, only once every POR bench at every corner passes
por-firstcut: setup
	$(FOSRAIL) firstcut por --inputs design/por.inputs.toml --design build/firstcut/por.toml

por-size: setup
	$(FOSRAIL) size por --inputs design/por.inputs.toml --design $(POR_DESIGN) --out-dir build/size/por

por-schematic: setup
	$(FOSRAIL) schematic por --design $(POR_DESIGN) --out build/xschem
	cp xschem/por.sym build/xschem/

$(POR_SHEETS) &: $(POR_DESIGN) $(wildcard fosrail/templates/por*.sch.j2) fosrail/templates/_por_reads.sch.j2 fosrail/schematic.py xschem/por.sym
	$(MAKE) --no-print-directory por-schematic

por-netlist: build/netlist/por.spice build/netlist/por.cdl

por-benches: $(foreach b,ramp iq fast dip slow deep mid,build/benches/por_$(b).spice)

build/benches/por_%.spice: build/xschem/por_%.sch build/netlist/por.spice
	@mkdir -p build/benches $(HOME)/.xschem
	$(XSCHEM) --tcl 'set top_is_subckt 0; set undo_type memory; set lvs_netlist 0' -o build/benches -N por_$*.spice $<
	@grep -q '^\.control$$' $@ || { echo "$@ has no .control block" >&2; exit 1; }

# signoff only notes stretch rows, and every row of the block is stretch in this release, so stretch-check
# fails on a row that is unmet or unmeasured unless signoff/pending lists it
por-signoff: por-size
	$(MAKE) --no-print-directory por-netlist por-benches
	signoff run signoff/por.toml
	git describe --always --dirty > build/signoff/por.commit
	$(FOSRAIL) stretch-check por --limits signoff/por.toml --values build/signoff/por/spec/values.csv

# The fast-ramp and dip benches at every corner and their rows, which the start-up fault runs in its copy; a whole
# sign-off there would plant the faults again
POR_START_UP_RUN := build/signoff/por.sim.por_fast+por_dip/spec/values.csv
por-start-up-check: por-netlist por-benches
	signoff sim signoff/por.toml por_fast por_dip
	$(FOSRAIL) stretch-check por --limits signoff/por.toml --values "$(POR_START_UP_RUN)" \
	  --rows fast_ramp_pulse brownout_dip

pending:
	@echo "signoff/pending (what is not met yet):"
	@grep -v -E '^\s*(#|$$)' signoff/pending

test: setup
	$(PYTHON) -m pytest -q

# Reproduces the substrate-split study of the design notes: the clamp with and without nBuLay
substrate-split: build/gds/stnmos_clamp.gds build/netlist/stnmos_clamp.spice build/netlist/stnmos_clamp.cdl
	bash scripts/substrate_split

# Draws each layout probe's surviving change from its patch (tests/faults) and runs every check on it
layout-survivors: setup $(foreach c,stnmos_clamp esd_detector,build/netlist/$(c).spice build/netlist/$(c).cdl)
	bash scripts/layout_survivors

clean:
	rm -rf build
