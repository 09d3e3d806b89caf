# hyaprim: every build, test and sign-off step. Paths are relative: signoff plants faults
# in a copy of the project and runs the build there.

PDK_ROOT ?= /opt/pdk
MAGICRC  := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
SHELL    := /bin/bash
MAGIC    := magic -dnull -noconsole -rcfile $(MAGICRC)
TCLSH    ?= tclsh
SIGNOFF  ?= signoff

LIB      := $(wildcard hyaprim/*.tcl)
STAMP    := build/cells.stamp

.PHONY: all build test unit check-guardrings signoff gmid sizing schematic clean help

all: build

help:
	@echo "make build    draw every cell of cells/prims.tcl: build/mag/CELL.mag, build/spice/CELL.spice"
	@echo "make unit     the Tcl tests (in Magic's interpreter), closing with 'N passed, N failed'"
	@echo "make check-guardrings  the guard-ring geometry check on every cell built with a ring"
	@echo "make signoff  signoff run signoff/prims.toml, its time, and signoff/pending"
	@echo "make gmid     gm/Id tables of the 3.3 V nfet and pfet at tt, ss and ff: build/gmid/CORNER/TYPE_lL.csv"
	@echo "make sizing   size the OTA: ota/sizes.tcl, build/spice/hp_ota.spice, figures at every corner"
	@echo "make schematic  build/spice/hp_ota.spice from the committed ota/sizes.tcl"
	@echo "make test     build, unit, check-guardrings, sizing, signoff"
	@echo "make clean    remove build/"

build: $(STAMP)

$(STAMP): $(LIB) cells/prims.tcl scripts/build_cells.tcl
	@mkdir -p build
	$(MAGIC) scripts/build_cells.tcl </dev/null > build/build_cells.log 2>&1 || { cat build/build_cells.log; exit 1; }
	@grep '^built ' build/build_cells.log
	@touch $@

unit: build
	$(MAGIC) tests/all.tcl </dev/null

# Every cell drawn with a guard ring (build/ring_cells.txt, written by the build); none is a failure.
check-guardrings: build
	@test -s build/ring_cells.txt || { echo "check-guardrings: build/ring_cells.txt is missing or empty"; exit 1; }
	GUARDRING_CELLS="$$(sed 's|.*|build/mag/&.mag|' build/ring_cells.txt)" $(MAGIC) checks/guardring.tcl </dev/null 2>&1 | grep '^guardring '; \
	exit $${PIPESTATUS[0]}

signoff: build
	@start=$$(date +%s); \
	$(SIGNOFF) run signoff/prims.toml; rc=$$?; \
	echo "signoff run signoff/prims.toml: $$(( $$(date +%s) - start )) s elapsed, exit $$rc"; \
	echo "--- signoff/pending ---"; cat signoff/pending; \
	exit $$rc

# gm/Id tables for sizing, at the corners of the locked OTA limits named here.
gmid:
	PDK_ROOT=$(PDK_ROOT) $(TCLSH) ota/gmid.tcl build/gmid signoff/ota.limits.toml tt ss ff

test: build unit check-guardrings sizing signoff

clean:
	rm -rf build

# The OTA's sizing (ota/sizing.tcl): gm/Id tables, the relations of "Design of Operational
# Transconductance Amplifier Using 0.35 um Technology", section III, ota/sizes.tcl,
# build/spice/hp_ota.spice, and the sized schematic at every corner of the specification.
SIZING_JOBS ?= $(shell nproc)
sizing:
	PDK_ROOT=$(PDK_ROOT) $(TCLSH) ota/sizing.tcl -jobs $(SIZING_JOBS)

# The OTA's schematic from the committed sizes, without re-sizing.
schematic:
	$(TCLSH) ota/schematic.tcl ota/sizes.tcl build/spice/hp_ota.spice
