# Gomtra: sizes, netlists, layouts, benches and sign-off

PDK_ROOT ?= /opt/pdk
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
CONFIG := signoff/sdm.toml

GENERATED := cells/ota.spice benches/ota_bias.inc
LAYOUTS := build/gds/ota.gds

.PHONY: all netlists layouts typical test check-generated check clean

all: netlists layouts typical

# netlists from the sizes
netlists: $(GENERATED)

cells/ota.spice benches/ota_bias.inc: design/ota.tcl cells/ota_netlist.tcl
	tclsh cells/ota_netlist.tcl design/ota.tcl cells/ota.spice benches/ota_bias.inc

# layouts
layouts: $(LAYOUTS)

build/gds/ota.gds: layout/ota.tcl design/ota.tcl
	mkdir -p build/gds
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/ota.tcl </dev/null

# benches at the typical corner, on the schematic
typical: netlists
	signoff sim $(CONFIG) ota_ac --schematic --corner tt
	signoff sim $(CONFIG) ota_step --schematic --corner tt

# committed generated files must equal a fresh build
check-generated:
	mkdir -p build/generated
	tclsh cells/ota_netlist.tcl design/ota.tcl build/generated/ota.spice build/generated/ota_bias.inc
	cmp cells/ota.spice build/generated/ota.spice
	cmp benches/ota_bias.inc build/generated/ota_bias.inc

test: check-generated
	tclsh tests/all.tcl

check: test layouts
	signoff run $(CONFIG)

clean:
	rm -rf build
