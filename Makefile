# ----------------------------------------------------------------------------
# Makefile  build, sign-off and tests of the monocycle generator
# ----------------------------------------------------------------------------

KIT      ?= sky130
TARGET   ?= 0.7
BUILD    ?= build
SIZED    := $(BUILD)/sizer/$(KIT)
TABLE    ?= $(SIZED)/$(KIT).devices
MAGICRC  := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
CHARKITS := sky130 ihp-sg13g2
KITS     := sky130 ihp-sg13g2

# cells that sign-off checks, each netlisted with the cells it holds
CELLS    := pulsegen_inv_osp pulsegen_inv_osn pulsegen_nand2_os pulsegen_nor2_os \
            pulsegen_outstage pulsegen_chains pulsegen_bias pulsegen_delay1 pulsegen_delay2 \
            pulsegen

# a table given on the command line is drawn as it is, unsized
ifeq ($(origin TABLE),command line)
SIZE     :=
else
SIZE     := size
endif

.PHONY: all char char-check size schematics netlists kits views layout signoff check test \
        mismatch-study clean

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

# SKY130 netlists stay at the top of the netlist folder, where sign-off reads them
NETLISTS_sky130 := $(BUILD)/netlist
NETLISTS        := $(or $(NETLISTS_$(KIT)),$(BUILD)/netlist/$(KIT))

# device table, stage predictions, bench includes and the stimulus
size:
	tclsh sizer/sizer.tcl -target $(TARGET) -out $(SIZED) $(KIT)

schematics: $(SIZE)
	rm -rf $(BUILD)/xschem/$(KIT)
	tclsh sizer/xschem_writer.tcl $(TABLE) $(BUILD)/xschem/$(KIT)

netlists: schematics
	tclsh sizer/netlist.tcl -kit $(KIT) $(BUILD)/xschem/$(KIT) $(NETLISTS) $(CELLS)

# every kit, as sign-off compares their views with the committed ones
kits:
	$(foreach kit,$(KITS),$(MAKE) --no-print-directory netlists KIT=$(kit) &&) true

# committed copies of the default-target views of every kit
views: kits
	$(foreach kit,$(KITS),rm -rf xschem/$(kit) && mkdir -p xschem/$(kit) \
	    && cp $(BUILD)/xschem/$(kit)/*.sch $(BUILD)/xschem/$(kit)/*.sym xschem/$(kit)/ \
	    && cp $(BUILD)/sizer/$(kit)/$(kit).devices $(BUILD)/sizer/$(kit)/$(kit).stages \
	       $(BUILD)/sizer/$(kit)/$(kit).stimulus sizer/ &&) true

# ----------------------------------------------------------------------------
# Layout
# ----------------------------------------------------------------------------

layout: $(SIZE)
	rm -rf $(BUILD)/mag
	mkdir -p $(BUILD)/gds $(BUILD)/mag
	cd $(BUILD)/mag && TABLE=$(CURDIR)/$(TABLE) GDS=$(CURDIR)/$(BUILD)/gds \
	    magic -dnull -noconsole -rcfile $(MAGICRC) $(CURDIR)/layout/build.tcl \
	    < /dev/null > $(CURDIR)/$(BUILD)/layout.log 2>&1 \
	    || { tail -30 $(CURDIR)/$(BUILD)/layout.log; exit 1; }

# ----------------------------------------------------------------------------
# Sign-off and tests
# ----------------------------------------------------------------------------

# Both configurations run, and the first failure sets the exit status.
SIGNOFF_RUNS = signoff run signoff/pulsegen.toml; sky130=$$?; \
	       signoff run signoff/pulsegen_sg13g2.toml && exit $$sky130

signoff: kits layout
	$(SIGNOFF_RUNS)

# the bench test simulates the extracted output stage, so the build comes first
check: kits layout
	tclsh tests/all.tcl
	python3 -m pytest -q -p no:cacheprovider tests

test: check char-check
	$(SIGNOFF_RUNS)

# ----------------------------------------------------------------------------
# Mismatch study
# ----------------------------------------------------------------------------

# Made once by hand, not in CI. Each corner's run folders are copied out
# before the next corner empties them. signoff sim exits 1 when a sample
# misses a row, which is a finding of the study, so a run is taken when it
# reaches its closing line, and the study script refuses any sample folder
# without its figures.
STUDY   := $(BUILD)/study
SAMPLES ?= 200

mismatch-study: kits layout
	rm -rf $(STUDY)
	mkdir -p $(STUDY)
	for corner in tt ss ff; do \
	    signoff sim signoff/pulsegen.toml mismatch --corner $$corner --samples $(SAMPLES) \
	        > $(STUDY)/$$corner.log 2>&1; \
	    grep -q '^Not a sign-off' $(STUDY)/$$corner.log || { tail -5 $(STUDY)/$$corner.log; exit 1; }; \
	    cp -r $(BUILD)/signoff/pulsegen.sim.mismatch/spec $(STUDY)/$$corner; \
	done
	tclsh benches/mismatch_study.tcl $(STUDY)/tt $(STUDY)/ss $(STUDY)/ff > doc/mismatch_study.rst

clean:
	rm -rf $(BUILD)
