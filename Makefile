# hyaprim build, test and sign-off

# Paths stay relative: signoff plants faults in a copy of the project and runs the build there.

PDK_ROOT ?= /opt/pdk
MAGICRC  := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
SHELL    := /bin/bash
MAGIC    := magic -dnull -noconsole -rcfile $(MAGICRC)
TCLSH    ?= tclsh
SIGNOFF  ?= signoff

LIB      := $(wildcard hyaprim/*.tcl)
STAMP    := build/cells.stamp
OTA_NET  := build/spice/hp_ota.spice
OTA_MAG  := build/mag/hp_ota.mag
NEURON_MAG := build/mag/hp_neuron.mag
NEURON_NET := build/spice/hp_neuron.spice
SYNAPSE_NET := build/spice/hp_synapse.spice
SYNAPSE_MAG := build/mag/hp_synapse.mag
UNIT_NET := build/spice/hp_unit.spice
UNIT_MAG := build/mag/hp_unit.mag
BLOCK_LIB := common/block.tcl common/devices.tcl hyaprim/rules.tcl scripts/build_block.tcl
CONTROLLER := build/controller/controller.so build/controller/controller_nopor.so
CONFIGS  := prims ota neuron synapse unit
BENCHES  := $(basename $(notdir $(wildcard benches/ota_*.sp)))
VIEWS    := build/views/hp_ota.lef build/views/hp_ota.sym build/views/hp_ota.osdi build/views/hp_ota_models.spice
PYTHON   ?= python3
JOBS     ?= $(shell nproc)

# Each step of make test appends its wall time to TIMES (scripts/timed.sh), and make test prints
# the table at its end.
TIMES    ?= $(CURDIR)/build/times.txt
export TIMES
TIMED    := scripts/timed.sh

# The Tcl tests run in two Magic processes at once, since most of them simulate on one core. Files
# that share procedures stay in one process, in order: bench.test's with the OTA's, which all
# use ota_benches.test's.
TESTS_A := $(notdir $(wildcard tests/bench*.test)) ota_benches.test ota_offset.test ota_rejection.test \
           ota_slew.test ota_swing.test ota_thd.test
TESTS_B  = $(filter-out $(TESTS_A),$(notdir $(wildcard tests/*.test)))

.PHONY: all build layout neuron-layout synapse-layout unit-layout row-timing views model-fit controller crossings schematic-figures datasheet datasheet-check test test-steps unit pytest check-guardrings signoff signoff-rc picture bench-times mc pm-split gmid sizing sizes-check schematic clean help FORCE

all: build

help:
	@echo "make build    draw every cell of cells/prims.tcl (build/mag/CELL.mag, build/spice/CELL.spice), and the schematics and layouts of the OTA, the neuron, the synapse and the row's unit"
	@echo "make layout   the OTA's layout alone: build/mag/hp_ota.mag and its subcells"
	@echo "make neuron-layout  the neuron's layout alone: build/mag/hp_neuron.mag and its subcells, placing the built hp_ota"
	@echo "make synapse-layout  the synapse's layout alone: build/mag/hp_synapse.mag and its subcells"
	@echo "make unit-layout  the row's unit alone: build/mag/hp_unit.mag, placing the built neuron and synapse"
	@echo "make controller  the neuron's reset controller for d_cosim: build/controller/controller.so and controller_nopor.so (no power-up pulse)"
	@echo "make unit     the Tcl tests in two Magic processes, after make signoff, whose results some read; closing with every listed miss held to a test"
	@echo "make pytest   the Python tests of the model's fit"
	@echo "make views    the OTA's LEF, xschem symbol and compiled Verilog-A model in build/views/, and the committed model parameters once their stamp is checked"
	@echo "make model-fit  fit the model's parameters to the extracted OTA: views/hp_ota_models.spice, stamped with signoff's version and the digests"
	@echo "make crossings  the OTA's ac, loop, supply, slew and swing benches at the crossings of its ranges: docs/results/crossings.csv and a table"
	@echo "make check-guardrings  the guard-ring geometry check on every cell built with a ring, and on the flattened OTA, neuron and synapse"
	@echo "make signoff  signoff run on signoff/prims.toml, ota.toml, neuron.toml, synapse.toml and unit.toml, each with its time, then signoff/pending"
	@echo "make signoff-rc  signoff run on signoff/ota.toml with wire resistance extracted too (about 20 minutes on 8 cores)"
	@echo "make picture  build/hp_ota.png from the GDS of the last OTA sign-off (KLayout's Python)"
	@echo "make bench-times  each OTA bench once at ss_cold on one core, timed (the table in docs/benches.md)"
	@echo "make mc N=300  every mismatch row of the OTA and the primitives over N samples at tt; the OTA's samples in docs/results/mc.csv"
	@echo "make row-timing  sixteen extracted units from VREF to the first FIRE at 50 nA, timed on one core and on four"
	@echo "make pm-split  the phase margin's spread at ss_hot_rclow split by device group, SPLIT_N samples (100) on the schematic"
	@echo "make gmid     gm/Id tables of the 3.3 V nfet and pfet at tt, ss and ff: build/gmid/CORNER/TYPE_lL.csv"
	@echo "make sizing   size the OTA: ota/sizes.tcl, build/spice/hp_ota.spice, the OTA benches through signoff at every corner"
	@echo "make sizes-check  ota/sizes.tcl against the relations at tt, without benches"
	@echo "make schematic  build/spice/hp_ota.spice from the committed ota/sizes.tcl"
	@echo "make schematic-figures  the OTA's binding rows on the schematic at every corner: docs/results/schematic.csv"
	@echo "make datasheet  build/datasheet/hp_ota_datasheet.md and its plots from the last OTA sign-off and docs/results"
	@echo "make datasheet-check  the datasheet written again and its figures compared with docs/hp_ota_datasheet.md"
	@echo "make test     build, views, controller, pytest, check-guardrings, sizes-check, signoff, unit, datasheet-check, then the time table"
	@echo "make clean    remove build/"

build: $(STAMP) $(OTA_NET) $(OTA_MAG) $(NEURON_NET) $(NEURON_MAG) $(SYNAPSE_NET) $(SYNAPSE_MAG) $(UNIT_NET) $(UNIT_MAG)

layout: $(OTA_MAG)

$(OTA_MAG): $(LIB) ota/layout.tcl ota/sizes.tcl $(BLOCK_LIB)
	@mkdir -p build
	BLOCK=ota $(MAGIC) scripts/build_block.tcl </dev/null > build/build_layout.log 2>&1 || { cat build/build_layout.log; exit 1; }
	@grep '^built ' build/build_layout.log

neuron-layout: $(NEURON_MAG)

$(NEURON_MAG): $(LIB) neuron/layout.tcl neuron/sizes.tcl $(BLOCK_LIB) $(OTA_MAG)
	@mkdir -p build
	BLOCK=neuron $(MAGIC) scripts/build_block.tcl </dev/null > build/build_neuron_layout.log 2>&1 || { cat build/build_neuron_layout.log; exit 1; }
	@grep '^built ' build/build_neuron_layout.log

synapse-layout: $(SYNAPSE_MAG)

$(SYNAPSE_MAG): $(LIB) synapse/layout.tcl synapse/sizes.tcl $(BLOCK_LIB)
	@mkdir -p build
	BLOCK=synapse $(MAGIC) scripts/build_block.tcl </dev/null > build/build_synapse_layout.log 2>&1 || { cat build/build_synapse_layout.log; exit 1; }
	@grep '^built ' build/build_synapse_layout.log

unit-layout: $(UNIT_MAG)

$(UNIT_MAG): unit/layout.tcl $(BLOCK_LIB) $(NEURON_MAG) $(SYNAPSE_MAG)
	@mkdir -p build
	BLOCK=unit $(MAGIC) scripts/build_block.tcl </dev/null > build/build_unit_layout.log 2>&1 || { cat build/build_unit_layout.log; exit 1; }
	@grep '^built ' build/build_unit_layout.log

views: $(VIEWS)

build/views/hp_ota.lef: $(OTA_MAG) views/lef.tcl
	@mkdir -p build/views
	$(MAGIC) views/lef.tcl </dev/null > build/views/lef.log 2>&1 || { cat build/views/lef.log; exit 1; }
	@grep '^wrote ' build/views/lef.log

build/views/hp_ota.sym: $(OTA_NET) views/symbol.tcl
	@mkdir -p build/views
	$(TCLSH) views/symbol.tcl $(OTA_NET) $@

build/views/hp_ota.osdi: views/hp_ota.va
	@mkdir -p build/views
	openvaf views/hp_ota.va -o $@

# The committed parameters, once their stamp names this signoff and the digests of the design and
# the model as they are now; a missing, garbled or stale file fails with the command that renews it.
build/views/hp_ota_models.spice: views/hp_ota_models.spice views/cards.py FORCE
	$(PYTHON) views/cards.py views/hp_ota_models.spice $@

# The fit runs the extracted OTA's benches through signoff sim, then the model's own. A design
# command, not run by make test.
MODEL_STAMP = make model-fit, $$($(SIGNOFF) --version), design $$(scripts/design_digest.sh), model $$(scripts/design_digest.sh model)
model-fit: build build/views/hp_ota.osdi
	@stamp="$(MODEL_STAMP)"; \
	$(PYTHON) views/fit.py views/hp_ota_models.spice --jobs $(JOBS) --stamp "$$stamp"

FORCE:

# Design commands, not run by make test, that write result files into docs/results. Each file's
# first line names the command, signoff's version and the digest of the design's inputs.
RESULT_STAMP = $$($(SIGNOFF) --version), design $$(scripts/design_digest.sh)

crossings: build
	@stamp="make crossings, $(RESULT_STAMP)"; \
	$(TCLSH) ota/crossings.tcl build/crossings docs/results/crossings.csv "$$stamp" $(JOBS)

schematic-figures: build
	@stamp="make schematic-figures, $(RESULT_STAMP)"; \
	$(PYTHON) views/results.py schematic docs/results/schematic.csv "$$stamp" --jobs $(JOBS)

# The datasheet from the last whole OTA sign-off and the result files; the check compares its
# figures with the committed copy.
datasheet:
	$(PYTHON) views/datasheet.py --out build/datasheet

datasheet-check:
	$(PYTHON) views/datasheet.py --out build/datasheet --check docs/hp_ota_datasheet.md

$(NEURON_NET): neuron/sizes.tcl neuron/schematic.tcl common/devices.tcl hyaprim/rules.tcl $(OTA_NET)
	$(TCLSH) neuron/schematic.tcl neuron/sizes.tcl $(OTA_NET) $@

$(SYNAPSE_NET): synapse/sizes.tcl synapse/schematic.tcl common/devices.tcl hyaprim/rules.tcl
	$(TCLSH) synapse/schematic.tcl synapse/sizes.tcl $@

$(UNIT_NET): unit/schematic.tcl common/devices.tcl hyaprim/rules.tcl $(NEURON_NET) $(SYNAPSE_NET)
	$(TCLSH) unit/schematic.tcl $(NEURON_NET) $(SYNAPSE_NET) $@

# The neuron's reset controller for d_cosim, and a copy with no power-up pulse. vlnggen writes
# NAME.so and NAME_obj_dir into the folder it runs in and exits 0 on a failed build, so each
# recipe checks for the library itself.
controller: $(CONTROLLER)

build/controller/controller.so: neuron/controller.v
	@mkdir -p build/controller
	@rm -f $@
	@start=$$(date +%s); \
	(cd build/controller && ngspice -- vlnggen --timing -j $(JOBS) ../../neuron/controller.v) </dev/null > build/controller/build.log 2>&1; \
	test -f $@ || { cat build/controller/build.log; exit 1; }; \
	echo "built $@ in $$(( $$(date +%s) - start )) s"

build/controller/controller_nopor.so: neuron/controller.v
	@mkdir -p build/controller/nopor
	@rm -f $@ build/controller/nopor/controller.so
	@start=$$(date +%s); \
	(cd build/controller/nopor && ngspice -- vlnggen --timing -j $(JOBS) -GT_POR=0 ../../../neuron/controller.v) </dev/null > build/controller/nopor/build.log 2>&1; \
	test -f build/controller/nopor/controller.so || { cat build/controller/nopor/build.log; exit 1; }; \
	mv build/controller/nopor/controller.so $@; \
	echo "built $@ in $$(( $$(date +%s) - start )) s"

$(OTA_NET): ota/sizes.tcl ota/schematic.tcl common/devices.tcl hyaprim/rules.tcl
	$(TCLSH) ota/schematic.tcl ota/sizes.tcl $@

$(STAMP): $(LIB) cells/prims.tcl scripts/build_cells.tcl
	@mkdir -p build
	$(MAGIC) scripts/build_cells.tcl </dev/null > build/build_cells.log 2>&1 || { cat build/build_cells.log; exit 1; }
	@grep '^built ' build/build_cells.log
	@touch $@

# The Tcl tests, after the sign-off whose results some of them read (model.test, neuron.test,
# ota_pm_mismatch.test). Each process's output is printed when both are done, then every
# listed miss is held to a test that ran.
unit: build views controller
	@rm -rf build/tests/results; mkdir -p build/tests
	@echo "unit: tests/*.test in two processes, logs in build/tests/unit-a.log and unit-b.log"
	@HP_TESTS="$(TESTS_A)" HP_TIMES=$(TIMES) $(MAGIC) tests/all.tcl </dev/null > build/tests/unit-a.log 2>&1 & a=$$!; \
	HP_TESTS="$(TESTS_B)" HP_TIMES=$(TIMES) $(MAGIC) tests/all.tcl </dev/null > build/tests/unit-b.log 2>&1; b=$$?; \
	wait $$a; a=$$?; \
	cat build/tests/unit-a.log build/tests/unit-b.log; \
	echo "unit: the first process exited $$a, the second $$b"; \
	$(TCLSH) tests/misses.tcl && [ $$a -eq 0 ] && [ $$b -eq 0 ]

pytest:
	$(PYTHON) -m pytest -q tests

# Every cell drawn with a guard ring, the flattened OTA, neuron and synapse (build/ring_cells.txt,
# build/ring_ota.txt, build/ring_neuron.txt and build/ring_synapse.txt, written by the builds); a
# missing or empty list is a failure.
check-guardrings: build
	@for list in build/ring_cells.txt build/ring_ota.txt build/ring_neuron.txt build/ring_synapse.txt; do \
	    test -s $$list || { echo "check-guardrings: $$list is missing or empty"; exit 1; }; \
	done
	GUARDRING_CELLS="$$(sed 's|.*|build/mag/&.mag|' build/ring_cells.txt build/ring_ota.txt build/ring_neuron.txt build/ring_synapse.txt)" $(MAGIC) checks/guardring.tcl </dev/null 2>&1 | grep '^guardring '; \
	exit $${PIPESTATUS[0]}

# Every configuration whole, each timed with its checks; OPEN (all failures pending) exits 0, FAIL
# and ERROR do not.
signoff: build views controller
	@rc=0; \
	for config in $(CONFIGS); do \
	    $(TIMED) --report build/signoff/$$config/report.json "signoff $$config" \
	        $(SIGNOFF) run signoff/$$config.toml || rc=1; \
	done; \
	echo "--- signoff/pending ---"; cat signoff/pending; \
	exit $$rc

# The OTA's sign-off with wire resistance extracted too: a design command, too long for CI.
signoff-rc: build
	@start=$$(date +%s); \
	$(SIGNOFF) run signoff/ota.toml -D parasitics=rc; status=$$?; \
	echo "signoff run signoff/ota.toml -D parasitics=rc: $$(( $$(date +%s) - start )) s elapsed, exit $$status"; \
	exit $$status

PYTHON_EXE ?= python3
picture:
	@test -f build/signoff/ota/cells/hp_ota/layout.gds || { echo "picture: no build/signoff/ota/cells/hp_ota/layout.gds (run make signoff)"; exit 1; }
	$(PYTHON_EXE) scripts/layout_picture.py build/signoff/ota/cells/hp_ota/layout.gds hp_ota build/hp_ota.png

# One run of each OTA bench at the slowest corner, pinned to one core, for the budget of a run.
bench-times: build
	@printf '| bench | seconds at ss_cold, one core |\n|---|---|\n'
	@for bench in $(BENCHES:ota_%=%); do \
	    start=$$(date +%s.%N); \
	    taskset -c 0 $(SIGNOFF) sim signoff/ota.toml $$bench --corner ss_cold --samples 0 \
	        --out build/bench-times/$$bench > build/bench-times.$$bench.out 2>&1 || { cat build/bench-times.$$bench.out; exit 1; }; \
	    awk -v b=$$bench -v s=$$start -v e=$$(date +%s.%N) 'BEGIN { printf "| %s | %.2f |\n", b, e - s }'; \
	done

# Every bench with a mismatch row, over N samples at tt on the extracted layouts. The OTA's
# samples go to the result file that the datasheet's offset histogram reads.
MC_PRIMS := prim_mirror prim_diffpair
mc:
	@case "$(N)" in \
	    ''|*[!0-9]*|0|1) echo "make mc: N must be a whole number of samples, 2 or more, such as N=300 (got '$(N)')"; exit 2 ;; \
	esac
	@$(MAKE) --no-print-directory build
	@echo "make mc: $(N) samples at tt"
	@stamp="make mc N=$(N), $(RESULT_STAMP)"; \
	$(PYTHON) views/results.py mc docs/results/mc.csv "$$stamp" --samples $(N) --jobs $(JOBS) --dir build/mc
	@$(SIGNOFF) sim signoff/prims.toml $(MC_PRIMS) --corner tt --samples $(N) --out build/mc/prims | grep -E '^(row |.* mismatch: )'; \
	test $${PIPESTATUS[0]} -le 1
	@echo "make mc: the OTA's phase margin at ss_hot_rclow over $(N) samples (tests/ota_pm_mismatch.test runs 300 in make test)"
	@$(SIGNOFF) sim signoff/ota.toml loop --corner ss_hot_rclow --samples $(N) --out build/mc/pm_rclow | grep -E '^loop .* mismatch: '; \
	test $${PIPESTATUS[0]} -le 1

# The phase margin's spread at ss_hot_rclow split by device group, on the schematic.
SPLIT_N ?= 100
pm-split: $(OTA_NET)
	$(TCLSH) ota/pm_split.tcl $(OTA_NET) ss_hot_rclow $(SPLIT_N) build/pm_split $(JOBS)

# The row's cost: one transient of sixteen extracted units from the last unit sign-off, from VREF
# to the first FIRE at 50 nA, on one core and on four. A design command, not run by make test.
row-timing:
	$(TCLSH) unit/row_timing.tcl build/signoff/unit/netlists/hp_unit.spice build/row-timing

# gm/Id tables for sizing, at the corners of the locked OTA limits named here.
gmid:
	PDK_ROOT=$(PDK_ROOT) $(TCLSH) ota/gmid.tcl build/gmid signoff/ota.limits.toml tt ss ff

# The steps of make test in order, each timed. The time table is printed after a failed step too.
test:
	@mkdir -p build; rm -f $(TIMES)
	@$(MAKE) --no-print-directory test-steps; status=$$?; \
	$(PYTHON) scripts/time_table.py table $(TIMES) || status=1; \
	exit $$status

test-steps:
	@$(TIMED) build $(MAKE) --no-print-directory build
	@$(TIMED) views $(MAKE) --no-print-directory views
	@$(TIMED) controller $(MAKE) --no-print-directory controller
	@$(TIMED) pytest $(MAKE) --no-print-directory pytest
	@$(TIMED) check-guardrings $(MAKE) --no-print-directory check-guardrings
	@$(TIMED) sizes-check $(MAKE) --no-print-directory sizes-check
	@$(MAKE) --no-print-directory signoff
	@$(TIMED) "Tcl tests" $(MAKE) --no-print-directory unit
	@$(TIMED) datasheet-check $(MAKE) --no-print-directory datasheet-check

clean:
	rm -rf build

# The OTA's sizing (ota/sizing.tcl): gm/Id tables, the relations of "Design of Operational
# Transconductance Amplifier Using 0.35 um Technology", section III, ota/sizes.tcl,
# build/spice/hp_ota.spice, and the OTA's benches on it through signoff at every corner.
SIZING_JOBS ?= $(shell nproc)
sizing:
	PDK_ROOT=$(PDK_ROOT) $(TCLSH) ota/sizing.tcl -jobs $(SIZING_JOBS) -signoff $(SIGNOFF)

# The committed sizes against the relations alone. SIZES names another file for a test.
SIZES ?= ota/sizes.tcl
sizes-check:
	PDK_ROOT=$(PDK_ROOT) $(TCLSH) ota/sizing.tcl -check $(SIZES) -dir build/sizes-check

# The OTA's schematic from the committed sizes, without re-sizing.
schematic:
	$(TCLSH) ota/schematic.tcl ota/sizes.tcl $(OTA_NET)
