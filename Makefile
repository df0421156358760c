# ----------------------------------------------------------------------------
# Makefile  build, sign-off and tests of the monocycle generator
# ----------------------------------------------------------------------------

KIT      ?= sky130
TABLE    ?= sizer/$(KIT).devices
BUILD    ?= build
MAGICRC  := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
CELLS    := $(shell tclsh sizer/devtable.tcl cells $(TABLE))
CHARKITS := sky130 ihp-sg13g2

.PHONY: all char char-check schematics netlists views layout signoff check test clean

all: signoff

# ----------------------------------------------------------------------------
# Characterisation
# ----------------------------------------------------------------------------

# committed tables, renewed only on request
char:
	tclsh char/char.tcl -out char $(CHARKITS)

char-check:
	tclsh char/char.tcl -out $(BUILD)/char -runs $(BUILD)/char/runs $(CHARKITS)
	tclsh char/compare.tcl char $(BUILD)/char $(CHARKITS)

# ----------------------------------------------------------------------------
# Schematics and netlists
# ----------------------------------------------------------------------------

schematics:
	tclsh sizer/xschem_writer.tcl $(TABLE) $(BUILD)/xschem/$(KIT)

netlists: schematics
	tclsh sizer/netlist.tcl $(BUILD)/xschem/$(KIT) $(BUILD)/netlist $(CELLS)

# committed copies, which sign-off compares with the rebuilt ones
views: schematics
	mkdir -p xschem/$(KIT)
	cp $(BUILD)/xschem/$(KIT)/*.sch $(BUILD)/xschem/$(KIT)/*.sym xschem/$(KIT)/

# ----------------------------------------------------------------------------
# Layout
# ----------------------------------------------------------------------------

layout:
	rm -rf $(BUILD)/mag
	mkdir -p $(BUILD)/gds $(BUILD)/mag
	cd $(BUILD)/mag && TABLE=$(CURDIR)/$(TABLE) GDS=$(CURDIR)/$(BUILD)/gds \
	    magic -dnull -noconsole -rcfile $(MAGICRC) $(CURDIR)/layout/build.tcl \
	    < /dev/null > $(CURDIR)/$(BUILD)/layout.log 2>&1 \
	    || { tail -30 $(CURDIR)/$(BUILD)/layout.log; exit 1; }

# ----------------------------------------------------------------------------
# Sign-off and tests
# ----------------------------------------------------------------------------

signoff: netlists layout
	signoff run signoff/pulsegen.toml

# the bench test simulates the extracted output stage, so the build comes first
check: netlists layout
	tclsh tests/all.tcl

test: check char-check
	signoff run signoff/pulsegen.toml

clean:
	rm -rf $(BUILD)
