# BLOCK_DIR is the build's folder under build/block, which python -m exsyl.block fills with
# counter.v and cells.mk before it calls the flow
export DESIGN_NAME = counter
export PLATFORM = ihp-sg13g2

COUNTER_DIR := $(dir $(lastword $(MAKEFILE_LIST)))
include $(BLOCK_DIR)/cells.mk

export VERILOG_FILES = $(BLOCK_DIR)/counter.v
export SDC_FILE = $(COUNTER_DIR)constraint.sdc

# exsyl views
export ADDITIONAL_LEFS = $(EXSYL_LEFS)
export ADDITIONAL_GDS = $(EXSYL_GDS)
export ADDITIONAL_TYP_LIBS = $(EXSYL_TYP_LIBS)
export ADDITIONAL_SLOW_LIBS = $(EXSYL_SLOW_LIBS)

# floorplan
export DIE_AREA = 0 0 150 150
export CORE_AREA = 20 20 130 130
export MAKE_TRACKS = $(COUNTER_DIR)make_tracks.tcl

# explicit instances kept through buffer removal and repair
export PRE_FLOORPLAN_TCL = $(COUNTER_DIR)dont_touch.tcl
export PRE_GLOBAL_PLACE_TCL = $(COUNTER_DIR)dont_touch.tcl

# clock tree
export CTS_BUF_LIST = $(CLOCK_BUFFERS)

# fill cells only, without the platform's decap cells
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

export OR_SEED = 42
