PYTHON ?= python3.11
VENV := .venv
BIN := $(VENV)/bin
CASE ?= cases/hrlb.toml
export PDK := ihp-sg13g2
export PDK_ROOT

KIT := $(PDK_ROOT)/ihp-sg13g2/libs.tech
XSCHEMRC := $(KIT)/xschem/xschemrc
MAGICRC := $(KIT)/magic/ihp-sg13g2.magicrc
BLOCK := build/integrator1
DESIGN := design/integrator1
SCHEMATICS := $(wildcard $(DESIGN)/*.sch $(DESIGN)/*.sym)
LAYOUT_SCRIPTS := $(wildcard $(DESIGN)/layout*.tcl)

.DELETE_ON_ERROR:

.PHONY: install system kit optimise test test-sndr tables size emit netlists layout build char signoff signoff-long crossings clean

install: system $(BIN)/hodac

# pydsm compiles a C extension against cblas
system:
	@dpkg -s libopenblas-dev >/dev/null 2>&1 || { \
		apt-get update -qq && DEBIAN_FRONTEND=noninteractive apt-get install -y -qq libopenblas-dev; }

$(BIN)/hodac: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(BIN)/pip install -q --upgrade pip
	$(BIN)/pip install -q -e '.[test]'
	touch $@

optimise: install
	$(BIN)/hodac optimise $(CASE)

test: install tables netlists
	$(BIN)/python -m pytest -rxX -m "not sndr"

# The short form of the sndr bench on the schematic, about 20 minutes on one core
test-sndr: install netlists
	$(BIN)/python -m pytest -rxX -m sndr

kit:
	@test -n "$(PDK_ROOT)" -a -d "$(KIT)" || { echo "PDK_ROOT must name the folder that holds ihp-sg13g2"; exit 1; }

# PARAMETERS
# hodac.backend.params needs only the standard library, so the layout builds without the venv
$(BLOCK)/params.tcl: $(DESIGN)/params.toml hodac/backend/params.py
	PYTHONPATH=. $(PYTHON) -m hodac.backend.params $< $@

# SIZING
# design/integrator1/params.toml, sizing.md and sizing.csv are written by the
# tool from the column case and committed; tests/test_size_gate.py fails when
# they differ from a fresh sizing.
size: install tables
	$(BIN)/hodac size cases/column.toml --out $(DESIGN)

# VIEWS
# The schematics, symbols and bench decks in design/integrator1 are written from
# design/integrator1/templates and committed. The netlist never rewrites them, and
# tests/test_emit.py fails when they differ from a fresh emission.
emit: install
	$(BIN)/hodac emit $(DESIGN)/params.toml

# NETLISTS
netlists: $(BLOCK)/integrator1.spice $(BLOCK)/integrator1_wired.spice

$(BLOCK)/integrator1.spice: $(SCHEMATICS) | kit
	mkdir -p $(HOME)/.xschem $(BLOCK)
	cd $(DESIGN) && xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1' \
		-o $(abspath $(BLOCK)) -N integrator1.spice integrator1.sch
	@grep -q '^.subckt integrator1 ' $@ || { echo "netlist has no integrator1 subcircuit"; exit 1; }
	@! grep -n 'IS MISSING' $@

# The schematic with the wiring that the extraction puts on the outputs and the
# summing nodes, for schematic runs of the benches
$(BLOCK)/integrator1_wired.spice: $(BLOCK)/integrator1.spice $(DESIGN)/params.toml hodac/backend/wiring.py
	PYTHONPATH=. $(PYTHON) -m hodac.backend.wiring $< $(DESIGN)/params.toml $@

# LAYOUT
layout: $(BLOCK)/integrator1.gds

# Magic exits 0 after a script error, so the old GDS goes first and test -s
# catches a layout that stopped
$(BLOCK)/integrator1.gds: $(BLOCK)/params.tcl $(LAYOUT_SCRIPTS) | kit
	rm -rf $(BLOCK)/layout $@ && mkdir -p $(BLOCK)/layout
	cd $(BLOCK)/layout && magic -dnull -noconsole -rcfile $(MAGICRC) \
		$(abspath $(DESIGN)/layout.tcl) </dev/null
	test -s $@

# DEVICE TABLES
# gm/ID tables of sg13_lv_nmos and sg13_lv_pmos, three corners in parallel
TABLES := $(foreach corner,tt ss ff,build/devices/$(corner).pkl)

tables: $(TABLES)

$(TABLES) &: hodac/backend/characterise.py | install kit
	$(BIN)/hodac characterise --out build/devices

build: netlists layout tables

signoff: build
	signoff run signoff/integrator1.toml
	$(BIN)/python -m hodac.backend.stretch signoff/integrator1.toml

# The CI configuration with the 4096-point sndr bench, hours per corner
signoff-long: build
	signoff run signoff/integrator1-long.toml

# CROSSINGS
# A row that misses outside signoff/pending stops the run; the misses on the list
# are reported in the table.
crossings: build
	signoff run signoff/integrator1-crossings.toml
	$(BIN)/python docs/crossings_table.py

clean:
	rm -rf build

# CHARACTERISATION
# The OTA's open-loop gain and operating point behind docs/integrator1.md.
CHAR_POINTS := tt:27:1.2 ss:85:1.2 ss:85:1.08 ss:-20:1.08 ff:-20:1.32

char: netlists
	mkdir -p $(BLOCK)/char
	cp $(KIT)/ngspice/.spiceinit $(BLOCK)/char/
	for point in $(CHAR_POINTS); do \
		set -- $$(echo $$point | tr ':' ' '); \
		sed -e "s/CORNER/$$1/; s/^.temp TEMP/.temp $$2/; s/^.param vdd=VDD/.param vdd=$$3/" \
			$(DESIGN)/char/ota_openloop.sp > $(BLOCK)/char/ota_openloop_$$1_$$2_$$3.sp; \
		(cd $(BLOCK)/char && ngspice -b ota_openloop_$$1_$$2_$$3.sp > ota_openloop_$$1_$$2_$$3.out 2>&1) || exit 1; \
		printf '%s ' $$point; grep -E '^(a0|gm1|id1|gmid1|vds1|vsb1) ' $(BLOCK)/char/ota_openloop_$$1_$$2_$$3.out | tr -s ' ' | tr '\n' ' '; echo; \
	done
