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

CELL := senseamp
CONFIG := signoff/senseamp.toml
BENCHES := offset decide standby develop input
JOBS ?= 2
SIM_FLAGS ?=

# -r keeps stdout and stderr open when xschem runs without a terminal
XSCHEM := xschem -r -q -x -s --rcfile $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
PYTHON := build/venv/bin/python

.PHONY: views netlist schematic layout placement test test-step size lock signoff

views: netlist layout

# VIEWS
# Views are always rebuilt: a copy of the project may not keep file times.

# $(call sized_netlist,MODE) applies the sizes file and writes the netlist.
# A Tcl error in an xschem script still exits 0, hence the checks after it.
define sized_netlist
	@mkdir -p build/netlist "$$HOME/.xschem"
	@rm -f build/netlist/$(CELL).spice
	$(XSCHEM) --tcl 'set undo_type memory; array set taysize {mode $(1) schematic cells/$(CELL)/$(CELL).sch sizes cells/$(CELL)/$(CELL).sizes netlist build/netlist/$(CELL).spice}' \
		--script lib/taysize/schematic.tcl < /dev/null > build/netlist/$(CELL).log 2>&1 \
		|| { cat build/netlist/$(CELL).log; echo "make: xschem failed on $(CELL)"; exit 1; }
	@test -s build/netlist/$(CELL).spice \
		|| { cat build/netlist/$(CELL).log; echo "make: xschem wrote no netlist for $(CELL)"; exit 1; }
	@if grep -n 'IS MISSING' build/netlist/$(CELL).spice; then \
		echo "make: symbols are missing in build/netlist/$(CELL).spice"; exit 1; fi
endef

netlist:
	$(call sized_netlist,netlist)

schematic:
	$(call sized_netlist,save)
	cp build/netlist/$(CELL).spice cells/$(CELL)/$(CELL).spice

# Magic exits 0 after a script error too
layout:
	@mkdir -p build/gds
	@rm -f build/gds/$(CELL).gds
	$(MAGIC) cells/$(CELL)/$(CELL)_layout.tcl < /dev/null > build/gds/$(CELL).log 2>&1 \
		|| { cat build/gds/$(CELL).log; echo "make: magic failed on $(CELL)"; exit 1; }
	@if grep -n 'Error parsing' build/gds/$(CELL).log; then \
		echo "make: the layout script of $(CELL) stopped on an error"; exit 1; fi
	@test -s build/gds/$(CELL).gds \
		|| { cat build/gds/$(CELL).log; echo "make: magic wrote no build/gds/$(CELL).gds"; exit 1; }

# Placement only, signal nets unrouted, written to build/layout/placed.gds
placement:
	@mkdir -p build/layout
	@rm -f build/layout/placed.gds
	TAYSIZE_ROUTE=0 $(MAGIC) cells/$(CELL)/$(CELL)_layout.tcl < /dev/null > build/layout/placement.log 2>&1 \
		|| { cat build/layout/placement.log; echo "make: magic failed on the placement of $(CELL)"; exit 1; }
	@test -s build/layout/placed.gds \
		|| { cat build/layout/placement.log; echo "make: magic wrote no build/layout/placed.gds"; exit 1; }

# TESTS
# pytest exits 5 when it collected no test, and make fails on that too
test: views
	@test -x $(PYTHON) || { echo "make: no $(PYTHON), run .ci/run or make the venv with requirements.txt"; exit 1; }
	$(PYTHON) -m pytest -ra tests

# The step routine's acceptance on known quadratics, also run by a planted fault
test-step:
	@status=0; for case in isotropic anisotropic bound; do \
		tclsh tests/cases/step/$$case.tcl || status=1; done; exit $$status

# FIGURES
# signoff extracts the layout and simulates the extracted netlist
size: views
	signoff sim -j $(JOBS) $(CONFIG) $(BENCHES) --corner tt $(SIM_FLAGS)

# SIGN-OFF
lock:
	rsync -rl --exclude pending ../shared/lock/ .

signoff:
	signoff run -j $(JOBS) $(CONFIG)
