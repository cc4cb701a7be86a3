export DESIGN_NAME = juxel_block
export PLATFORM    = ihp-sg13g2

BLOCK_DIR := $(dir $(abspath $(lastword $(MAKEFILE_LIST))))
JUXEL_ROOT := $(abspath $(BLOCK_DIR)/..)
JUXEL_CELLS := jx_setfilt_1 jx_dicelat_1 jx_dfdiceff_1

export VERILOG_FILES = $(BLOCK_DIR)juxel_block.v
export SDC_FILE      = $(BLOCK_DIR)constraint.sdc

# OUR CELLS
export ADDITIONAL_LEFS = $(foreach cell,$(JUXEL_CELLS),$(JUXEL_ROOT)/lef/$(cell).lef)
export ADDITIONAL_GDS  = $(foreach cell,$(JUXEL_CELLS),$(JUXEL_ROOT)/build/gds/$(cell).gds)
export ADDITIONAL_TYP_LIBS = $(JUXEL_ROOT)/lib/juxel_tt.lib
export ADDITIONAL_SLOW_LIBS = $(JUXEL_ROOT)/lib/juxel_ss.lib
export ADDITIONAL_FAST_LIBS = $(JUXEL_ROOT)/lib/juxel_ff.lib
# instantiated by hand only, never by synthesis or repair
export DONT_USE_CELLS += $(JUXEL_CELLS)
export PRE_FLOORPLAN_TCL = $(BLOCK_DIR)dont_touch.tcl

# FLOORPLAN
# A jx_dfdiceff_1 is 115.2 um wide. The kit's power ring wants 20 um between core and die.
export DIE_AREA  = 0 0 180 150
export CORE_AREA = 20 20 160 130

# Fill cells only: the kit's decap cells break M1.b
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# ROUTING
export OR_SEED = 1
# Stop detailed routing after iteration 6: the block routes clean at iteration 2, and a marker
# left that late is a cell abstract to mend, not one to route round for minutes an iteration
export DETAILED_ROUTE_END_ITERATION ?= 6
