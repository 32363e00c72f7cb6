# Counter, bank build

export OVELA_ROOT ?= $(abspath $(dir $(DESIGN_CONFIG))/../..)

export DESIGN_NAME = counter_bank
export DESIGN_NICKNAME = counter_bank
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(OVELA_ROOT)/counter/counter.v
export SDC_FILE = $(OVELA_ROOT)/counter/bank/constraint.sdc

include $(OVELA_ROOT)/counter/ovela.mk

# timing at the slow and the fast corner
export CORNERS = slow fast

export CORE_UTILIZATION = 30
export PLACE_DENSITY = 0.60
