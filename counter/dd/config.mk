# Counter, dd build

export OVELA_ROOT ?= $(abspath $(dir $(DESIGN_CONFIG))/../..)

export DESIGN_NAME = counter_dd
export DESIGN_NICKNAME = counter_dd
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(OVELA_ROOT)/counter/counter.v
export SDC_FILE = $(OVELA_ROOT)/counter/dd/constraint.sdc

include $(OVELA_ROOT)/counter/ovela.mk

# timing at the slow and the fast corner
export CORNERS = slow fast

export CORE_UTILIZATION = 30
export PLACE_DENSITY = 0.60
