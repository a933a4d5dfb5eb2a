# Run from the project's root. Paths are relative, so that a copy of the
# project (such as signoff's copy for a planted fault) builds in place.

PDK_ROOT ?= /opt/pdk
export PDK_ROOT
# The machine's PDK names another kit, and xschem's rc file reads it
export PDK := ihp-sg13g2

# xschem fails without a writable ~/.xschem, and HOME may be empty in CI
ifeq ($(strip $(HOME)),)
export HOME := $(CURDIR)/build/home
endif

CELLS := senseamp bitcell
# The cells with a LEF abstract
ABSTRACTS := senseamp
# Tiles of a cell, each described by cells/TILE/TILE.tcl, built with the
# committed sizes only
TILES := tile4x4
CONFIG := signoff/senseamp.toml
BENCHES := offset decide standby develop input
JOBS ?= 2
SIM_FLAGS ?=

# -r keeps stdout and stderr open when xschem runs without a terminal
XSCHEM := xschem -r -q -x -s --rcfile $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
PYTHON := build/venv/bin/python

# SIZES
# VARIANT=NAME builds cells/CELL/variants/NAME.sizes of each cell that has it
# into build/variants/NAME, and signoff judges those views with -D variant
# A variant may bring a circuit of its own, cells/CELL/variants/NAME/CELL.sch,
# whose subcircuit keeps the cell's name.
VARIANT ?=
ifeq ($(VARIANT),)
VIEWS ?= build
BUILT := $(CELLS)
sizes = cells/$(1)/$(1).sizes
schematic = cells/$(1)/$(1).sch
RUN_VARIANT :=
SIM_VARIANT :=
else
VIEWS ?= build/variants/$(VARIANT)
BUILT := $(strip $(foreach cell,$(CELLS),$(if $(wildcard cells/$(cell)/variants/$(VARIANT).sizes),$(cell))))
sizes = cells/$(1)/variants/$(VARIANT).sizes
schematic = $(firstword $(wildcard cells/$(1)/variants/$(VARIANT)/$(1).sch) cells/$(1)/$(1).sch)
RUN_VARIANT := -D variant=variants/$(VARIANT) --out $(VIEWS)/signoff
SIM_VARIANT := -D variant=variants/$(VARIANT) --out $(VIEWS)/sim
ifeq ($(BUILT),)
$(error no cell of CELLS has a variant $(VARIANT))
endif
endif

# SIZES and SCHEMATIC name the files of a single cell's build, as the sizing
# loop gives them for each evaluation with its own VIEWS
ifneq ($(SIZES),)
sizes = $(SIZES)
endif
ifneq ($(SCHEMATIC),)
schematic = $(SCHEMATIC)
endif
# make size takes SCHEMATIC as the circuit of its start, and builds nothing
ifneq ($(SIZES)$(SCHEMATIC),)
ifneq ($(MAKECMDGOALS),size)
ifneq ($(words $(BUILT)),1)
$(error SIZES and SCHEMATIC build one cell, and CELLS names $(words $(BUILT)))
endif
endif
endif

NETLISTS := $(BUILT:%=$(VIEWS)/netlist/%.spice)
LAYOUTS := $(BUILT:%=$(VIEWS)/gds/%.gds)
PLACEMENTS := $(BUILT:%=$(VIEWS)/placement/%.gds)
LEFS := $(patsubst %,$(VIEWS)/lef/%.lef,$(filter $(ABSTRACTS),$(BUILT)))

ifeq ($(VARIANT)$(SIZES)$(SCHEMATIC),)
TILED := $(TILES)
endif
TILE_NETLISTS := $(TILED:%=$(VIEWS)/netlist/%.spice)
TILE_LAYOUTS := $(TILED:%=$(VIEWS)/gds/%.gds)

# save also writes the sized schematic back to cells/CELL/CELL.sch
SCHEMATIC_MODE ?= netlist

.PHONY: views netlist schematic layout lef abstract placement test test-step figures datasheet size lock signoff FORCE
.DELETE_ON_ERROR:

views: netlist layout lef

netlist: $(NETLISTS) $(TILE_NETLISTS)

layout: $(LAYOUTS) $(TILE_LAYOUTS)

lef: $(LEFS)

# Placement only, signal nets unrouted, for looking at
placement: $(PLACEMENTS)

schematic:
	$(if $(VARIANT),$(error make schematic writes the committed views, so it takes no VARIANT))
	$(MAKE) netlist SCHEMATIC_MODE=save
	for cell in $(BUILT) $(TILED); do \
		cp $(VIEWS)/netlist/$$cell.spice cells/$$cell/$$cell.spice || exit 1; done

# VIEWS
# Views are always rebuilt: a copy of the project may not keep file times.

# A Tcl error in an xschem script still exits 0, hence the checks after it
$(VIEWS)/netlist/%.spice: FORCE
	@mkdir -p $(@D) "$$HOME/.xschem"
	@rm -f $@
	$(XSCHEM) --tcl 'set undo_type memory; array set taysize {mode $(SCHEMATIC_MODE) schematic $(call schematic,$*) sizes $(call sizes,$*) netlist $@}' \
		--script lib/taysize/schematic.tcl < /dev/null > $(@:.spice=.log) 2>&1 \
		|| { cat $(@:.spice=.log); echo "make: xschem failed on $*"; exit 1; }
	@test -s $@ \
		|| { cat $(@:.spice=.log); echo "make: xschem wrote no $@"; exit 1; }
	@if grep -n 'IS MISSING' $@; then \
		echo "make: symbols are missing in $@"; exit 1; fi

# $(call magic,ENVIRONMENT,SCRIPT,WHAT) runs a Magic script that writes $@,
# with its log beside it. Magic exits 0 after some script errors, hence the
# checks after it.
define magic
	@mkdir -p $(@D)
	@rm -f $@
	$(1) $(MAGIC) $(2) < /dev/null > $(basename $@).log 2>&1 \
		|| { cat $(basename $@).log; echo "make: magic failed on $(3)"; exit 1; }
	@if grep -n 'Error parsing' $(basename $@).log; then \
		echo "make: the script of $(3) stopped on an error"; exit 1; fi
	@test -s $@ \
		|| { cat $(basename $@).log; echo "make: magic wrote no $@"; exit 1; }
endef

# $(call draw,ROUTE) runs the layout script of cell $* on its netlist $<,
# which fails on a Magic DRC error
define draw
	$(call magic,TAYSIZE_SIZES=$(call sizes,$*) TAYSIZE_NETLIST=$< TAYSIZE_GDS=$@ TAYSIZE_ROUTE=$(1),cells/$*/$*_layout.tcl,$*)
endef

# The routed drawing also saves the cell in $(VIEWS)/mag, which the LEF reads
$(VIEWS)/gds/%.gds: $(VIEWS)/netlist/%.spice FORCE
	@rm -f $(VIEWS)/mag/$*.mag
	$(call draw,1)

$(VIEWS)/placement/%.gds: $(VIEWS)/netlist/%.spice FORCE
	$(call draw,0)

# The abstract of the layout that the layout script saved in $(VIEWS)/mag
# beside the GDS
$(VIEWS)/lef/%.lef: $(VIEWS)/gds/%.gds FORCE
	$(call magic,TAYSIZE_CELL=$* TAYSIZE_MAG=$(VIEWS)/mag TAYSIZE_NETLIST=$(VIEWS)/netlist/$*.spice TAYSIZE_LEF=$@,lib/taysize/layout/lef.tcl,the LEF of $*)

# TILES
# The bitcell tile's netlist from the bitcell's, and its layout from the
# bitcell's that the cell's build saved in $(VIEWS)/mag
$(VIEWS)/netlist/tile4x4.spice: $(VIEWS)/netlist/bitcell.spice FORCE
	tclsh lib/taysize/tile.tcl tile4x4 $< $@

$(VIEWS)/gds/tile4x4.gds: $(VIEWS)/netlist/tile4x4.spice $(VIEWS)/gds/bitcell.gds FORCE
	$(call magic,TAYSIZE_NETLIST=$< TAYSIZE_CELL_GDS=$(VIEWS)/gds/bitcell.gds TAYSIZE_GDS=$@,cells/tile4x4/tile4x4_layout.tcl,tile4x4)

FORCE:

# The committed abstracts, which the rebuilt check holds equal to the built ones
abstract: lef
	$(if $(VARIANT),$(error make abstract writes the committed views, so it takes no VARIANT))
	for cell in $(filter $(ABSTRACTS),$(BUILT)); do \
		cp $(VIEWS)/lef/$$cell.lef cells/$$cell/$$cell.lef || exit 1; done

# TESTS
# pytest exits 5 when it collected no test, and make fails on that too
test: $(PYTHON) views
	$(PYTHON) -m pytest -ra tests

# The venv's python is a link, and make reads the time of the file that it
# names, so the copy of the installed requirements stands for the venv
$(PYTHON): build/venv/requirements.txt

build/venv/requirements.txt: requirements.txt
	python3 -m venv build/venv
	build/venv/bin/pip install -q -r requirements.txt
	cp requirements.txt $@

# The step routine's acceptance on known quadratics, also run by a planted fault
test-step:
	@status=0; for case in isotropic anisotropic bound; do \
		tclsh tests/cases/step/$$case.tcl || status=1; done; exit $$status

# FIGURES
# signoff extracts the layout and simulates the extracted netlist
figures: views
	signoff sim -j $(JOBS) $(CONFIG) $(BENCHES) --corner tt $(SIM_VARIANT) $(SIM_FLAGS)

# DATASHEET
# CACE on the sense amplifier's datasheet, with the netlist that signoff
# extracts from the layout, written to docs/senseamp-datasheet.md
datasheet: $(PYTHON) views
	JOBS=$(JOBS) bin/taysize datasheet senseamp

# SIZING
# The sizing loop of the sense amplifier from its committed sizes, or from
# START with the circuit SCHEMATIC, in build/runs/size/$(RUN), with the rows
# of AIM aimed at their start values
RUN ?= latest
START ?=
AIM ?=
size:
	$(if $(VARIANT),$(error make size starts from START and SCHEMATIC, not a VARIANT))
	JOBS=$(JOBS) bin/taysize size senseamp --run $(RUN) $(if $(START),--start $(START)) \
		$(if $(SCHEMATIC),--schematic $(SCHEMATIC)) $(if $(AIM),--aim $(AIM))

# SIGN-OFF
lock:
	rsync -rl --exclude pending ../shared/lock/ .

signoff:
	signoff run -j $(JOBS) $(CONFIG) $(RUN_VARIANT)
