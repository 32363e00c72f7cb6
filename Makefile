# Ovela build

SHELL := /bin/bash
.SECONDEXPANSION:

CELLS := ovela_saff_1 ovela_ddsaff_1 ovela_pgen_1 ovela_pgddff_1
# cells with Liberty and Verilog so far; the pulse-clocked pair is drawn and proved by benches
CHAR_CELLS := ovela_saff_1 ovela_ddsaff_1
CORNERS := tt_1p20V_25C ss_1p08V_125C ff_1p32V_m40C tt_0p80V_25C
REFERENCE := sg13g2_dfrbp_1
# make test characterises the reference at the typical corner only; make reference at all four
REFERENCE_CI := tt_1p20V_25C
# ngspice workers of the characteriser, one a core: CI's limit is wall time
CHAR_JOBS ?= $(shell nproc)
PDK_ROOT ?= /opt/pdk
export PDK_ROOT
KIT_LIB := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell
FLOW_HOME ?= /opt/orfs/flow
export FLOW_HOME
FLOWS := saff kit dd bank

# one thread a flow: the flows are small, and more threads cost CPU time without saving much
FLOW_CORES := 1
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
MAGIC := magic -dnull -noconsole -rcfile $(MAGICRC)
BUILD := build

GDS := $(CELLS:%=$(BUILD)/gds/%.gds)
EXTRACTED := $(CELLS:%=$(BUILD)/extracted/%.spice)
LIBERTY := $(CORNERS:%=$(BUILD)/lib/ovela_%.lib)
VERILOG := $(CHAR_CELLS:%=$(BUILD)/verilog/%.v)
CHAR := char/char.tcl char/pool.tcl char/decks.tcl char/cells.tcl char/liberty.tcl char/constraint.tcl
STAGE := scripts/stage
CAPTURE_LIMITS := benches/capture_limits.tcl char/liberty_read.tcl

.PHONY: all views layouts lef liberty lib verilog characterisation reference constraint-report activity-report flows counter-report test tests signoff clean
.DELETE_ON_ERROR:

all: views flows

# Layouts, GDS and LEF from the cell scripts; Liberty and Verilog from the extracted netlists
views: $(GDS) $(LIBERTY) $(VERILOG) $(BUILD)/benches/capture.sp

layouts:
	@$(STAGE) layouts $(MAKE) --no-print-directory $(GDS) $(EXTRACTED) $(BUILD)/benches/capture.sp

$(BUILD)/gds/%.gds: cells/$$*/$$*.tcl layout/ovela.tcl layout/draw.tcl
	@test -r $(MAGICRC) || { echo "ovela: no Magic set-up for ihp-sg13g2 at $(MAGICRC)"; exit 1; }
	OVELA_CELL=$* OVELA_BUILD=$(abspath $(BUILD)) $(MAGIC) layout/draw.tcl > $(BUILD)/$*.magic.log 2>&1 || { grep '^ovela: ' $(BUILD)/$*.magic.log; exit 1; }
	@grep '^ovela: ' $(BUILD)/$*.magic.log

$(GDS): | $(BUILD)
$(BUILD):
	mkdir -p $@

# Copy the abstracts just written over the committed ones
lef: $(GDS)
	cp $(CELLS:%=$(BUILD)/lef/%.lef) lef/

# Netlists with parasitics, as signoff simulates them
$(BUILD)/extracted/%.spice: $(BUILD)/gds/%.gds cdl/%.cdl
	signoff extract signoff/ovela.toml $* > $(BUILD)/$*.extract.log 2>&1 || { cat $(BUILD)/$*.extract.log; exit 1; }

$(BUILD)/extracted/$(REFERENCE).spice: | $(BUILD)
	signoff extract signoff/ovela.toml $(REFERENCE) > $(BUILD)/$(REFERENCE).extract.log 2>&1 || { cat $(BUILD)/$(REFERENCE).extract.log; exit 1; }

# Liberty at every corner from one pool of ngspice workers
$(LIBERTY) &: $(CHAR_CELLS:%=$(BUILD)/extracted/%.spice) $(CHAR) signoff/ovela.limits.toml
	@$(STAGE) liberty tclsh char/char.tcl -corners "$(CORNERS)" -out $(BUILD)/lib -work $(BUILD)/char -jobs $(CHAR_JOBS) $(CHAR_CELLS)

liberty: $(LIBERTY)

# Copy the Liberty just written over the committed files, and give the capture
# bench their setup and hold
lib: $(LIBERTY)
	cp $(LIBERTY) lib/
	tclsh benches/capture_limits.tcl benches/capture.sp benches/capture.sp $(CORNERS:%=lib/ovela_%.lib)

# Capture bench with the committed Liberty's setup and hold, for sign-off to compare
$(BUILD)/benches/capture.sp: benches/capture.sp $(CORNERS:%=lib/ovela_%.lib) $(CAPTURE_LIMITS)
	tclsh benches/capture_limits.tcl benches/capture.sp $@ $(CORNERS:%=lib/ovela_%.lib)

# Specify blocks from the typical Liberty, into the committed models
$(BUILD)/verilog/%.v: verilog/%.v $(BUILD)/lib/ovela_tt_1p20V_25C.lib char/specify.tcl char/liberty_read.tcl
	@mkdir -p $(@D)
	tclsh char/specify.tcl $(BUILD)/lib/ovela_tt_1p20V_25C.lib $< $@

verilog: $(VERILOG)
	cp $(VERILOG) verilog/

# The kit flip-flop by the same characteriser, against the kit's own Liberty
reference_corners = $(if $(filter reference,$(MAKECMDGOALS)),$(CORNERS),$(REFERENCE_CI))
characterisation: $(LIBERTY) $(BUILD)/extracted/$(REFERENCE).spice
	@$(STAGE) reference tclsh char/char.tcl -corners "$(reference_corners)" -prefix reference -out $(BUILD)/reference \
		-work $(BUILD)/char -netlists $(BUILD)/extracted -jobs $(CHAR_JOBS) $(REFERENCE)
	@for corner in $(reference_corners); do \
		case $$corner in tt_1p20V_25C) kit=typ_1p20V_25C ;; ss_1p08V_125C) kit=slow_1p08V_125C ;; \
			ff_1p32V_m40C) kit=fast_1p32V_m40C ;; *) continue ;; esac; \
		echo "reference: $(REFERENCE) at $$corner against the kit's $$kit"; \
		tclsh char/compare.tcl $(BUILD)/reference/reference_$$corner.lib $(KIT_LIB)_$$kit.lib $(REFERENCE) \
			| tee $(BUILD)/reference/compare_$$corner.md || exit 1; \
	done

reference: characterisation
	tclsh char/report.tcl doc/reference.md $(BUILD)/reference tt_1p20V_25C ss_1p08V_125C ff_1p32V_m40C

# Setup and hold of this characterisation against the Liberty of an earlier commit,
# at the typical corners, into doc/constraint_search.md:
#   make constraint-report BEFORE=COMMIT BEFORE_RUN="..." AFTER_RUN="..."
# AFTER_RUN names the run that left $(BUILD)/lib and $(BUILD)/char
AGREEMENT_CORNERS := tt_1p20V_25C tt_0p80V_25C
constraint-report:
	@test -n "$(BEFORE)" -a -n "$(BEFORE_RUN)" -a -n "$(AFTER_RUN)" || { echo "ovela: give BEFORE, BEFORE_RUN and AFTER_RUN"; exit 1; }
	@mkdir -p $(BUILD)/agreement
	@{ echo "# Setup and hold: the search against seven-step bisection"; echo; \
	  echo "Written by \`make constraint-report\` with \`char/agreement.tcl\`; do not edit."; echo; \
	  echo "Before: $(BEFORE_RUN); its Liberty is lib/ at commit $(BEFORE)."; echo; \
	  echo "After: $(AFTER_RUN)."; echo; \
	  echo "A point agrees when the two values lie within 3 ps of each other, or within the resolution of the search where that is coarser. The resolution is the bracket width over 2^7, the same for both runs. Runs counts the runs of one search, its two bracket ends included; the bisection took 9 at every point."; \
	  for corner in $(AGREEMENT_CORNERS); do \
	    git show $(BEFORE):lib/ovela_$$corner.lib > $(BUILD)/agreement/before_$$corner.lib || exit 1; \
	    echo; echo "## ovela_saff_1 at $$corner"; echo; \
	    tclsh char/agreement.tcl ovela_saff_1 $(BUILD)/agreement/before_$$corner.lib $(BUILD)/lib/ovela_$$corner.lib \
	      $(BUILD)/char/$$corner/ovela_saff_1/constraint/searches.txt || exit 1; \
	  done; } > $(BUILD)/agreement/constraint_search.md
	cp $(BUILD)/agreement/constraint_search.md doc/constraint_search.md

# Counter builds, each placed and routed by OpenROAD-flow-scripts in its own folder
FLOW_DONE := $(FLOWS:%=$(BUILD)/flow/%/done)
$(BUILD)/flow/%/done: counter/%/config.mk counter/%/constraint.sdc counter/counter.v counter/ovela.mk lef/ovela_saff_1.lef lef/ovela_ddsaff_1.lef \
		$(CORNERS:%=lib/ovela_%.lib) $(GDS)
	rm -rf $(BUILD)/flow/$*
	mkdir -p $(BUILD)/flow/$*
	@echo "flow: $* in $(BUILD)/flow/$*"
	@$(MAKE) --no-print-directory -j1 -C $(FLOW_HOME) DESIGN_CONFIG=$(abspath counter/$*/config.mk) \
		WORK_HOME=$(abspath $(BUILD)/flow/$*) NUM_CORES=$(FLOW_CORES) finish > $(BUILD)/flow/$*.log 2>&1 || \
		{ tail -n 30 $(BUILD)/flow/$*.log; echo "flow: $* failed, see $(BUILD)/flow/$*.log"; exit 1; }
	@grep -h -E '^Total +[0-9]+ +[0-9]+ *$$' $(BUILD)/flow/$*.log | sed 's/^Total/flow: $* seconds and peak MB:/'
	touch $@

flows: $(FLOW_DONE)

# Timing of every build at both corners, into the report under doc/
counter-report: $(FLOW_DONE)
	tclsh counter/report.tcl doc/counter_timing.md $(FLOWS)

# Energy against activity from a sign-off run, into doc/activity.md and doc/activity.svg:
#   make activity-report RUN="the CI run of a clean clone of commit ..."
ACTIVITY_OUT ?= $(BUILD)/signoff/ovela
activity-report:
	@test -n "$(RUN)" || { echo "ovela: give RUN, the run that left $(ACTIVITY_OUT)"; exit 1; }
	tclsh benches/activity_report.tcl $(ACTIVITY_OUT) "$(RUN)"

# Own tests, then sign-off of every check. The flows read the committed lib/,
# not build/lib, so they run beside the characterisation.
test: layouts
	@$(STAGE) characterisation $(MAKE) --no-print-directory characterisation $(VERILOG) & characterisation=$$!; \
	$(STAGE) flows $(MAKE) --no-print-directory -j3 flows & flows=$$!; \
	status=0; wait $$characterisation || status=1; wait $$flows || status=1; exit $$status
	@$(STAGE) tests $(MAKE) --no-print-directory tests
	@$(STAGE) signoff $(MAKE) --no-print-directory signoff

tests:
	tclsh tests/drawing.tcl
	tclsh tests/specify.tcl
	tclsh tests/compare.tcl
	tclsh tests/char.tcl
	tclsh tests/counter.tcl
	tclsh tests/proving.tcl
	tclsh tests/pulse.tcl
	tclsh tests/capture.tcl
	tclsh tests/activity.tcl
	tclsh tests/sizing.tcl
	tclsh tests/bench_times.tcl

signoff:
	@signoff run signoff/ovela.toml 2>&1 | tee $(BUILD)/signoff.log; status=$${PIPESTATUS[0]}; \
	last=$$(tail -n 1 $(BUILD)/signoff.log); \
	echo "ngspice time of each bench in this run"; tclsh scripts/bench_times.tcl $(BUILD)/signoff/ovela || status=1; \
	case "$$last" in "SIGNOFF PASS"*|"SIGNOFF OPEN"*) exit $$status ;; \
	*) echo "ovela: sign-off did not end in PASS or OPEN: $$last"; exit 1 ;; esac

clean:
	rm -rf $(BUILD)
