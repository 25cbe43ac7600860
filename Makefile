# Godwit build
PDK_ROOT ?= /opt/pdk
PDK ?= sky130A
KIT_XSCHEMRC := $(PDK_ROOT)/$(PDK)/libs.tech/xschem/xschemrc
KIT_MAGICRC := $(PDK_ROOT)/$(PDK)/libs.tech/magic/$(PDK).magicrc
KIT_FOLDER_sky130 := sky130A
KIT_FOLDER_sg13g2 := ihp-sg13g2
XSCHEMRC_sky130 := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
XSCHEMRC_sg13g2 := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
PYTHON ?= python3

SKY130_SCH := $(wildcard design/sky130/*.sch) $(wildcard design/sky130/*.sym)

.PHONY: kit kits all install netlist agreement-netlist agreement agreement-check soa headroom layout layoutcheck layout-picture tables tables-check passives size size-check startup crossings plots test signoff clean

all: netlist layout

# Install the package with its test and plot tools
install:
	$(PYTHON) -m pip install -q --disable-pip-version-check -e ".[test,plot]"

# Name a missing kit folder before xschem or Magic runs without it
kit:
	@test -d $(PDK_ROOT)/$(PDK) || { echo "make: no kit folder $(PDK_ROOT)/$(PDK) under PDK_ROOT (PDK=$(PDK))" >&2; exit 1; }

kits:
	@for folder in $(KIT_FOLDER_sky130) $(KIT_FOLDER_sg13g2); do \
	  test -d $(PDK_ROOT)/$$folder || { echo "make: no kit folder $(PDK_ROOT)/$$folder under PDK_ROOT" >&2; exit 1; }; \
	done

# Netlist the schematic hierarchy with xschem
netlist: kit design/sky130/ldo.spice

design/sky130/ldo.spice: $(SKY130_SCH) | kit
	mkdir -p $(HOME)/.xschem build/xschem
	xschem -n -s -q -x --rcfile $(KIT_XSCHEMRC) \
	  --tcl "set top_is_subckt 1; set undo_type memory; append XSCHEM_LIBRARY_PATH :$(CURDIR)/design/sky130" \
	  -o $(CURDIR)/build/xschem -N ldo.spice design/sky130/ldo.sch
	$(PYTHON) -m godwit.netlist build/xschem/ldo.spice
	cp build/xschem/ldo.spice $@

# Netlist the open-loop agreement amplifier of both kits
agreement-netlist: kits design/sky130/agreement.spice design/sg13g2/agreement.spice

# Agreement amplifier of one kit, with that kit's xschemrc
design/%/agreement.spice: design/%/agreement.sch | kits
	mkdir -p $(HOME)/.xschem build/xschem/$*
	PDK_ROOT=$(PDK_ROOT) PDK=$(KIT_FOLDER_$*) xschem -n -s -q -x --rcfile $(XSCHEMRC_$*) \
	  --tcl "set top_is_subckt 1; set undo_type memory" \
	  -o $(CURDIR)/build/xschem/$* -N agreement.spice $<
	$(PYTHON) -m godwit.netlist build/xschem/$*/agreement.spice
	cp build/xschem/$*/agreement.spice $@

# Draw the layout with Magic from the netlist's sizes
layout: kit build/sky130/ldo.gds

build/sky130/ldo.gds: design/sky130/ldo.spice $(wildcard layout/sky130/*.tcl) | kit
	mkdir -p build/sky130
	LDO_NETLIST=design/sky130/ldo.spice LDO_GDS=$@ \
	  magic -dnull -noconsole -rcfile $(KIT_MAGICRC) layout/sky130/ldo.tcl < /dev/null

# Check the matched groups of the layout for common centroid, dummies and rings
layoutcheck: layout
	$(PYTHON) -m godwit.cli layoutcheck build/sky130/ldo.gds

# Draw the built block and its amplifier rows into doc/sky130/
layout-picture: layout
	$(PYTHON) layout/sky130/picture.py build/sky130/ldo.gds doc/sky130

# Sweep every device of both kits into tables/
tables: kits
	$(PYTHON) -m godwit.cli tables

# Sweep one slice of each kit again and compare it with tables/
tables-check: kits
	$(PYTHON) -m godwit.cli tables --check

# Measure the resistor strips and MIM unit at every corner and crossing into tables/sky130/passives.json
passives: kit
	$(PYTHON) -m godwit.passives

# Size the regulator into its schematics, write the report into doc/sky130/sizing.md, then netlist and draw it
size: kit
	$(PYTHON) -m godwit.cli size --write --report doc/sky130/sizing.md
	$(MAKE) netlist layout

# Size the regulator again and fail unless its schematics hold those sizes
size-check: kit
	$(PYTHON) -m godwit.cli size --check

# Hold the loop equations against ngspice on both kits and write the table into doc/agreement.md
agreement: agreement-netlist
	$(PYTHON) -m godwit.agreement --write doc/agreement.md

# Hold the loop equations against ngspice on both kits
agreement-check: agreement-netlist
	$(PYTHON) -m godwit.agreement

# Hold every thin-oxide device against its rating and every junction against forward bias, settled and in transients
soa: netlist
	$(PYTHON) -m godwit.cli soa

# Report every device of the regulator's signal path that leaves saturation
headroom: netlist
	$(PYTHON) -m godwit.cli headroom

# Ramp VIN in 100 ns, 10 us and 1 ms at both loads and corners, into doc/sky130/startup.md
startup: netlist
	$(PYTHON) -m godwit.startup --jobs 5 --write

# Run every bench but the mismatch samples once at each crossing on the extracted block, into doc/sky130/crossings.md
CROSSINGS_WHY = the start-up bench voids its run at ss_cold (godwit:crossings:startup in signoff/pending) and the \
  10 ns step of the bench of the step after a release does not resolve its dip (godwit:crossings:restep in signoff/pending)
crossings: layout
	$(PYTHON) -m godwit.crossings --write --without startup --without restep --why "$(CROSSINGS_WHY)"

# Draw the table plots into doc/tables/
plots: kit
	$(PYTHON) -m godwit.plots

# Run the tests on the netlists and the layout they read
test: netlist agreement-netlist layout
	$(PYTHON) -m pytest -q tests

signoff: kit netlist layout
	signoff run signoff/ldo_sky130.toml

clean:
	rm -rf build design/sky130/ldo.spice design/*/agreement.spice
