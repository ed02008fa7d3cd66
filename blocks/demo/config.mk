# Demo block for OpenROAD-flow-scripts on ihp-sg13g2

export DESIGN_NAME = demo
export DESIGN_NICKNAME = demo
export PLATFORM = ihp-sg13g2

ANQUO_ROOT := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/../..)
ANQUO_CELLS = ANQ_GDFF_1 ANQ_TGFF_1

export VERILOG_FILES = $(ANQUO_ROOT)/blocks/demo/demo.v
export SDC_FILE = $(ANQUO_ROOT)/blocks/demo/constraint.sdc

# library views
export ADDITIONAL_LEFS = $(foreach cell,$(ANQUO_CELLS),$(ANQUO_ROOT)/cells/$(cell)/$(cell).lef)
export ADDITIONAL_GDS = $(foreach cell,$(ANQUO_CELLS),$(ANQUO_ROOT)/build/gds/$(cell).gds)
export ADDITIONAL_TYP_LIBS = $(ANQUO_ROOT)/lib/anquo_tt_1p20V_25C.lib
export ADDITIONAL_SLOW_LIBS = $(ANQUO_ROOT)/lib/anquo_ss_1p08V_125C.lib

# Give the typical Liberty at the fast corner, since the library has no fast one. Its SLEEP and
# D limits failed at 1.32 V, so hold and SLEEP timing there are not signed off with it.
export ADDITIONAL_FAST_LIBS = $(ANQUO_ROOT)/lib/anquo_tt_1p20V_25C.lib

# floorplan and placement
export CORE_UTILIZATION = 40
export PLACE_DENSITY = 0.60
