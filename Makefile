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
        mismatch-study draws ramp-share derating clean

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
	tclsh benches/mismatch_study.tcl signoff/pulsegen.toml $(STUDY)/tt $(STUDY)/ss $(STUDY)/ff > doc/mismatch_study.rst

# ----------------------------------------------------------------------------
# Size draws
# ----------------------------------------------------------------------------

# Made by hand, not in CI. Each case is the committed table with one size
# changed, built in a folder of its own. The decks read their includes from
# the default build, so the kits come first, and the default build runs the
# same benches for comparison. A draw may miss a row, which makes signoff sim
# exit 1, so a run is taken when it reaches its closing line.
DRAWS        := $(basename $(notdir $(wildcard tests/cases/draws/*.devices)))
DRAW_BENCHES := monocycle settling

draws: kits
	for draw in $(DRAWS); do \
	    $(MAKE) --no-print-directory netlists layout KIT=sky130 \
	        TABLE=tests/cases/draws/$$draw.devices BUILD=$(BUILD)/draws/$$draw || exit 1; \
	done
	for draw in default $(DRAWS); do \
	    folder=$(BUILD)/draws/$$draw; build=$$folder; \
	    [ $$draw = default ] && build=$(BUILD); \
	    mkdir -p $$folder; \
	    signoff sim signoff/pulsegen.toml $(DRAW_BENCHES) --corner tt,ss,ff --schematic \
	        -D build=$$build --out $$folder/signoff -j 2 > $$folder/sim.log 2>&1; \
	    grep -q '^Not a sign-off' $$folder/sim.log || { tail -5 $$folder/sim.log; exit 1; }; \
	    grep '^row ' $$folder/sim.log | sed "s/^/$$draw: /"; \
	done

# ----------------------------------------------------------------------------
# Kit-file figures
# ----------------------------------------------------------------------------

# Made by hand, not in CI. Each prints its figures beside the kit file's and
# writes no kit file.

# Ramp gate share. The committed table is drawn unsized with the ramp
# capacitor of both delay cells at each side, cell 1's ramp is measured at
# tt, and the line is fitted. The bench reads its span and loads from
# $(BUILD)/sizer, so the kits come first.
RAMPSHARE  := $(BUILD)/rampshare
RAMP_SIDES := 3 4.3 6 8
CONFIG_sky130     := signoff/pulsegen.toml
CONFIG_ihp-sg13g2 := signoff/pulsegen_sg13g2.toml

ramp-share: kits
	rm -rf $(RAMPSHARE)
	for run in $(foreach kit,$(KITS),$(kit):$(CONFIG_$(kit))); do \
	    kit=$${run%%:*}; config=$${run#*:}; logs=; \
	    for side in $(RAMP_SIDES); do \
	        folder=$(RAMPSHARE)/$$kit/$$side; \
	        tclsh benches/ramp_share.tcl table sizer/$$kit.devices $$side $$folder/$$kit.devices || exit 1; \
	        $(MAKE) --no-print-directory netlists KIT=$$kit TABLE=$$folder/$$kit.devices BUILD=$$folder \
	            > $$folder/netlists.log 2>&1 || { tail -5 $$folder/netlists.log; exit 1; }; \
	        signoff sim $$config rampshare --corner tt --schematic -D build=$$folder \
	            --out $$folder/signoff -j 2 > $$folder/sim.log 2>&1 || { tail -5 $$folder/sim.log; exit 1; }; \
	        logs="$$logs $$side $$folder/signoff/spec/rampshare/tt/run.log"; \
	    done; \
	    tclsh benches/ramp_share.tcl fit sizer/$$kit.devices $$logs || exit 1; \
	    tclsh benches/ramp_share.tcl fit -figure crossing_ps_per_v sizer/$$kit.devices $$logs || exit 1; \
	done

# Lobe derating at ss, of the SKY130 stage extracted with wire resistance
# and the SG13G2 stage on its schematic, each as built from its sized table.
# The SKY130 run leaves out the mismatch samples of the stage's own rows.
DERATING := $(BUILD)/derating

derating: kits layout
	rm -rf $(DERATING)
	mkdir -p $(DERATING)
	signoff sim signoff/pulsegen.toml outstage divider --corner ss --samples 0 \
	    --out $(DERATING)/sky130 -j 2 \
	    > $(DERATING)/sky130.log 2>&1 || { tail -5 $(DERATING)/sky130.log; exit 1; }
	tclsh benches/derating.tcl $(BUILD)/sizer/sky130/sky130.devices $(DERATING)/sky130/spec
	signoff sim signoff/pulsegen_sg13g2.toml outstage divider --corner ss --schematic \
	    --out $(DERATING)/ihp-sg13g2 -j 2 \
	    > $(DERATING)/ihp-sg13g2.log 2>&1 || { tail -5 $(DERATING)/ihp-sg13g2.log; exit 1; }
	tclsh benches/derating.tcl $(BUILD)/sizer/ihp-sg13g2/ihp-sg13g2.devices $(DERATING)/ihp-sg13g2/spec

clean:
	rm -rf $(BUILD)
