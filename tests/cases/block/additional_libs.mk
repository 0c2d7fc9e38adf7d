# The block with our Liberty given as ADDITIONAL_LIBS alone, which the platform's
# Liberty lists never take in
export DESIGN_NAME = skew_shift
export DESIGN_NICKNAME = skew_shift
export PLATFORM = ihp-sg13g2

ROOT_HOME := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/../../..)
export VERILOG_FILES = $(ROOT_HOME)/block/skew_shift/skew_shift.v
export SDC_FILE = $(ROOT_HOME)/block/skew_shift/constraint.sdc
export ADDITIONAL_LIBS = $(wildcard $(ROOT_HOME)/views/lib/ratrim_*.lib)
export CORNERS = slow fast
