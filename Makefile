# Gomtra: device tables, sizes, netlists, layouts, benches and sign-off

PDK_ROOT ?= /opt/pdk
export PDK_ROOT
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
CONFIG := signoff/sdm.toml
JOBS ?= $(shell nproc)
empty :=
space := $(empty) $(empty)

GENERATED := cells/ota.spice benches/ota_bias.inc cells/integrator.spice cells/cmfb.spice \
	benches/int_monitors.inc
LAYOUTS := build/gds/ota.gds
CORNERS := tt ss ff sf fs
TABLE_DIR := build/tables
TABLES := $(CORNERS:%=$(TABLE_DIR)/%.done) $(CORNERS:%=$(TABLE_DIR)/switch_%.done)

.PHONY: all tables table-runs sizes netlists layouts typical accuracy study proof proof-sets \
	integrator integrator-faults cost test unit-tests check-generated check clean

all: tables sizes netlists layouts typical

# device tables, one ngspice worker per corner
tables:
	$(MAKE) -j$(JOBS) table-runs
	tclsh tables/resistors.tcl $(TABLE_DIR)/resistor_tc.md $(TABLE_DIR)

table-runs: $(TABLES)

$(TABLE_DIR)/%.done: tables/sweep.sp tables/build.tcl tables/common.tcl
	tclsh tables/build.tcl $* $(TABLE_DIR)
	touch $@

# switch tables, one worker per corner
$(TABLE_DIR)/switch_%.done: tables/switch.sp tables/switch.tcl tables/build.tcl tables/common.tcl
	tclsh tables/switch.tcl $* $(TABLE_DIR)
	touch $@

# the reader against direct operating points, 100 random biases per case,
# and the second width against the unit width; the second width's tables
# feed nothing else, so only this target builds them
accuracy: tables $(TABLE_DIR)/widths.done
	tclsh tables/accuracy.tcl $(TABLE_DIR) build/accuracy 100
	tclsh tables/width_error.tcl $(TABLE_DIR)

# the ideal loop behind doc/thesis_numbers.md
study:
	python3 benches/ideal_loop_study.py

# sizes, bias targets and predictions from the sizing input. The netlists
# depend on the committed sizes file alone, so a fault's build can remake
# them from a patched copy without sizing again.
sizes: tables
	tclsh gomtra/gomtra.tcl size design/ota.tcl
	tclsh gomtra/gomtra.tcl switches design/integrator.tcl

# netlists from the sizes
netlists: $(GENERATED)

cells/ota.spice benches/ota_bias.inc: cells/ota_sizes.tcl cells/ota_netlist.tcl
	tclsh cells/ota_netlist.tcl cells/ota_sizes.tcl cells/ota.spice benches/ota_bias.inc

cells/integrator.spice cells/cmfb.spice: cells/integrator_sizes.tcl cells/integrator_netlist.tcl
	tclsh cells/integrator_netlist.tcl cells/integrator_sizes.tcl cells/integrator.spice cells/cmfb.spice

# int_edges' copies of the switches
benches/int_monitors.inc: cells/integrator_sizes.tcl benches/int_monitors.tcl cells/integrator_netlist.tcl
	tclsh benches/int_monitors.tcl cells/integrator_sizes.tcl benches/int_monitors.inc

# layouts
layouts: $(LAYOUTS)

build/gds/ota.gds: layout/ota.tcl cells/ota_sizes.tcl
	mkdir -p build/gds
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/ota.tcl </dev/null

# benches at the typical corner, on the schematic
typical: netlists
	signoff sim $(CONFIG) ota_ac --schematic --corner tt
	signoff sim $(CONFIG) ota_step --schematic --corner tt

# the sizer's predictions against ngspice on the schematic at every grid
# point, then on the long-cascode requirement set, and the switches' worst
# on-resistance against an operating point. The committed predictions hold
# the layout's wiring, so the proof predicts the schematic view again.
PROOF_BENCHES := ota_ac ota_op ota_step ota_swing
proof: tables netlists
	tclsh gomtra/switch_proof.tcl
	mkdir -p build/proof
	tclsh gomtra/gomtra.tcl predict design/ota.tcl cells/ota_sizes.tcl build/proof/ota_schematic.csv -view schematic
	signoff sim $(CONFIG) $(PROOF_BENCHES) --schematic --at temp=-40,27,125 --at vdd=3.0,5.5 -j $(JOBS) \
		> build/proof_sim.log 2>&1 || { tail -20 build/proof_sim.log; exit 1; }
	tclsh gomtra/proof.tcl build/proof/ota_schematic.csv \
		build/signoff/sdm.sim.$(subst $(space),+,$(PROOF_BENCHES))/spec
	tclsh gomtra/proof_set.tcl --cores $(JOBS) tests/cases/ota_long_cascode.tcl build/proof/long_cascode

# the proof on the other requirement sets, outside CI; each leaves its table
# in build/proof/NAME/proof.txt
PROOF_SETS := heavy_load slow_settle
proof-sets: tables
	status=0; for set in $(PROOF_SETS); do \
		tclsh gomtra/proof_set.tcl --cores $(JOBS) tests/cases/ota_$$set.tcl build/proof/$$set || status=1; \
	done; exit $$status

# the integrator's rows on the schematic over the grid, until its layout
# lets signoff judge them
INTEGRATOR_BENCHES := int_edges int_settle int_vsum cmfb_loop
integrator: netlists
	signoff sim signoff/integrator.toml $(INTEGRATOR_BENCHES) --schematic \
		--at temp=-40,27,125 --at vdd=3.0,5.5 -j $(JOBS) > build/integrator_sim.log 2>&1 \
		|| { tail -20 build/integrator_sim.log; exit 1; }
	tclsh benches/schematic_rows.tcl --pending signoff/pending signoff/integrator.toml \
		build/signoff/integrator.sim.$(subst $(space),+,$(strip $(INTEGRATOR_BENCHES)))/spec/values.csv

# the integrator's planted faults from signoff/integrator.toml, each on a
# patched copy over its row's grid on the schematic; a miss fails unless
# signoff/pending lists it as integrator:fault:NAME
integrator-faults:
	tclsh benches/integrator_faults.tcl -j $(JOBS) signoff/integrator.toml

# the integrator's transient cost in an ideal loop under each option set,
# one run at a time; outside CI
cost: netlists
	tclsh benches/int_cost.tcl build/cost

# committed generated files must equal a fresh build
check-generated: tables
	mkdir -p build/generated
	tclsh gomtra/gomtra.tcl size design/ota.tcl -out build/generated
	cmp cells/ota_sizes.tcl build/generated/ota_sizes.tcl
	cmp cells/ota_predictions.csv build/generated/ota_predictions.csv
	tclsh gomtra/gomtra.tcl switches design/integrator.tcl -out build/generated
	cmp cells/integrator_sizes.tcl build/generated/integrator_sizes.tcl
	cmp cells/integrator_predictions.csv build/generated/integrator_predictions.csv
	tclsh cells/ota_netlist.tcl cells/ota_sizes.tcl build/generated/ota.spice build/generated/ota_bias.inc
	cmp cells/ota.spice build/generated/ota.spice
	cmp benches/ota_bias.inc build/generated/ota_bias.inc
	tclsh cells/integrator_netlist.tcl cells/integrator_sizes.tcl build/generated/integrator.spice build/generated/cmfb.spice
	cmp cells/integrator.spice build/generated/integrator.spice
	cmp cells/cmfb.spice build/generated/cmfb.spice
	tclsh benches/int_monitors.tcl cells/integrator_sizes.tcl build/generated/int_monitors.inc
	cmp benches/int_monitors.inc build/generated/int_monitors.inc
	tclsh tables/resistors.tcl build/generated/resistor_tc.md build/generated
	cmp doc/resistor_tc.md build/generated/resistor_tc.md
	tclsh tables/build.tcl sample $(TABLE_DIR) build/generated
	cmp tests/cases/nfet_g5v0d10v5_ss_t125_l1000.tbl build/generated/nfet_g5v0d10v5_ss_t125_l1000.tbl
	cmp tests/cases/pfet_g5v0d10v5_ss_t125_l1000.tbl build/generated/pfet_g5v0d10v5_ss_t125_l1000.tbl

unit-tests: tables
	tclsh tests/all.tcl
	python3 -m unittest discover -s tests -p 'test_*.py'

test: check-generated unit-tests

check: test layouts proof integrator integrator-faults
	signoff run $(CONFIG)

clean:
	rm -rf build
