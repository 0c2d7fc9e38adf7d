export DESIGN_NAME = skew_shift
export DESIGN_NICKNAME = skew_shift
export PLATFORM = ihp-sg13g2

SKEW_SHIFT_HOME := $(dir $(abspath $(lastword $(MAKEFILE_LIST))))
export VERILOG_FILES = $(SKEW_SHIFT_HOME)skew_shift.v
export SDC_FILE = $(SKEW_SHIFT_HOME)constraint.sdc

export CORE_UTILIZATION = 25
export PLACE_DENSITY = 0.60
export OR_SEED = 7
export NUM_CORES ?= 1

# The planted clock buffers and the instantiated ratrim cells
export RATRIM_KEEP = planted* keep_*
export RATRIM_HOLD_CELLS ?= ratrim_hold_1

include $(SKEW_SHIFT_HOME)../ratrim.mk
