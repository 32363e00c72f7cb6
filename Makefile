# Ovela build

SHELL := /bin/bash
.SECONDEXPANSION:

CELLS := ovela_saff_1
PDK_ROOT ?= /opt/pdk
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
MAGIC := magic -dnull -noconsole -rcfile $(MAGICRC)
BUILD := build

GDS := $(CELLS:%=$(BUILD)/gds/%.gds)
STAGE := scripts/stage

.PHONY: all views layouts lef test tests signoff clean
.DELETE_ON_ERROR:

all: views

# Layouts, GDS and LEF from the cell scripts
views: $(GDS)

layouts:
	@$(STAGE) layouts $(MAKE) --no-print-directory views

$(BUILD)/gds/%.gds: cells/$$*/$$*.tcl layout/ovela.tcl layout/draw.tcl
	@test -r $(MAGICRC) || { echo "ovela: no Magic set-up for ihp-sg13g2 at $(MAGICRC)"; exit 1; }
	OVELA_CELL=$* OVELA_BUILD=$(abspath $(BUILD)) $(MAGIC) layout/draw.tcl > $(BUILD)/$*.magic.log 2>&1 || { grep '^ovela: ' $(BUILD)/$*.magic.log; exit 1; }
	@grep '^ovela: ' $(BUILD)/$*.magic.log

$(GDS): | $(BUILD)
$(BUILD):
	mkdir -p $@

# Copy the abstracts just written over the committed ones
lef: views
	cp $(CELLS:%=$(BUILD)/lef/%.lef) lef/

# Own tests, then sign-off of every check
test: layouts
	@$(STAGE) tests $(MAKE) --no-print-directory tests
	@$(STAGE) signoff $(MAKE) --no-print-directory signoff

tests:
	tclsh tests/drawing.tcl

signoff:
	@signoff run signoff/ovela.toml 2>&1 | tee $(BUILD)/signoff.log; status=$${PIPESTATUS[0]}; \
	last=$$(tail -n 1 $(BUILD)/signoff.log); \
	case "$$last" in "SIGNOFF PASS"*|"SIGNOFF OPEN"*) exit $$status ;; \
	*) echo "ovela: sign-off did not end in PASS or OPEN: $$last"; exit 1 ;; esac

clean:
	rm -rf $(BUILD)
