# Godwit build
PDK_ROOT ?= /opt/pdk
PDK ?= sky130A
KIT_XSCHEMRC := $(PDK_ROOT)/$(PDK)/libs.tech/xschem/xschemrc
KIT_MAGICRC := $(PDK_ROOT)/$(PDK)/libs.tech/magic/$(PDK).magicrc
PYTHON ?= python3

SKY130_SCH := $(wildcard design/sky130/*.sch) $(wildcard design/sky130/*.sym)

.PHONY: all netlist layout tables tables-check plots test signoff clean

all: netlist layout

# Netlist the schematic hierarchy with xschem
netlist: design/sky130/ldo.spice

design/sky130/ldo.spice: $(SKY130_SCH)
	mkdir -p $(HOME)/.xschem build/xschem
	xschem -n -s -q -x --rcfile $(KIT_XSCHEMRC) \
	  --tcl "set top_is_subckt 1; set undo_type memory; append XSCHEM_LIBRARY_PATH :$(CURDIR)/design/sky130" \
	  -o $(CURDIR)/build/xschem -N ldo.spice design/sky130/ldo.sch
	$(PYTHON) -m godwit.netlist build/xschem/ldo.spice
	cp build/xschem/ldo.spice $@

# Draw the layout with Magic from the netlist's sizes
layout: build/sky130/ldo.gds

build/sky130/ldo.gds: design/sky130/ldo.spice $(wildcard layout/sky130/*.tcl)
	mkdir -p build/sky130
	LDO_NETLIST=design/sky130/ldo.spice LDO_GDS=$@ \
	  magic -dnull -noconsole -rcfile $(KIT_MAGICRC) layout/sky130/ldo.tcl < /dev/null

# Sweep every device of both kits into tables/
tables:
	$(PYTHON) -m godwit.cli tables

# Sweep one slice of each kit again and compare it with tables/
tables-check:
	$(PYTHON) -m godwit.cli tables --check

# Draw the table plots into doc/tables/
plots:
	$(PYTHON) -m godwit.plots

test:
	$(PYTHON) -m pytest -q tests

signoff: netlist layout
	signoff run signoff/ldo_sky130.toml

clean:
	rm -rf build design/sky130/ldo.spice
