ifeq ($(RATRIM_HOME),)
RATRIM_HOME := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/..)
endif
RATRIM_CELLS ?= ratrim_dly_s4_1 ratrim_hold_1 ratrim_pdly2_1
RATRIM_LEF_DIR ?= $(RATRIM_HOME)/views/lef
RATRIM_LIB_DIR ?= $(RATRIM_HOME)/views/lib
RATRIM_GDS_DIR ?= $(RATRIM_HOME)/build/gds

export RATRIM_HOME
export RATRIM_KEEP ?=
export RATRIM_HOLD_CELLS ?= ratrim_hold_1
# Hold margin of the one repair, in ns
export RATRIM_HOLD_MARGIN ?= 0.05

# VIEWS
# ADDITIONAL_LIBS never reaches the flow's Liberty list on this platform, which is built
# from the typical list and, with CORNERS, from the slow and fast ones.
export ADDITIONAL_LEFS += $(foreach cell,$(RATRIM_CELLS),$(RATRIM_LEF_DIR)/$(cell).lef)
export ADDITIONAL_GDS += $(foreach cell,$(RATRIM_CELLS),$(RATRIM_GDS_DIR)/$(cell).gds)
export ADDITIONAL_TYP_LIBS += $(RATRIM_LIB_DIR)/ratrim_typ_1p20V_25C.lib
export ADDITIONAL_SLOW_LIBS += $(RATRIM_LIB_DIR)/ratrim_slow_1p08V_125C.lib
export ADDITIONAL_FAST_LIBS += $(RATRIM_LIB_DIR)/ratrim_fast_1p32V_m40C.lib
export CORNERS ?= slow fast

# Every ratrim cell is dont_use but in the one hold repair.
export DONT_USE_CELLS += ratrim_*

# TIMING REPAIR
# The flow's own repair calls after CTS and after global routing fix setup only: a hold
# margin this negative leaves every hold path out of them. The one hold repair runs
# after CTS with the allowed set alone.
export HOLD_SLACK_MARGIN = -100
export SKIP_CTS_REPAIR_TIMING = 1

# CLOCK TREE
# Without -no_insertion_delay the tree adds delay buffers ahead of the early sinks and
# balances the planted skew away. CTS_ARGS replaces the flow's whole argument list.
export CTS_ARGS ?= -sink_clustering_enable -repair_clock_nets -no_insertion_delay \
	$(if $(CTS_BUF_DISTANCE),-distance_between_buffers $(CTS_BUF_DISTANCE)) \
	$(if $(CTS_CLUSTER_SIZE),-sink_clustering_size $(CTS_CLUSTER_SIZE)) \
	$(if $(CTS_CLUSTER_DIAMETER),-sink_clustering_max_diameter $(CTS_CLUSTER_DIAMETER)) \
	$(if $(CTS_BUF_LIST),-buf_list {$(CTS_BUF_LIST)}) \
	$(if $(CTS_LIB_NAME),-library $(CTS_LIB_NAME))

# HOOKS
export PRE_FLOORPLAN_TCL = $(RATRIM_HOME)/block/ratrim_floorplan.tcl
export PRE_CTS_TCL = $(RATRIM_HOME)/block/ratrim_pre_cts.tcl
export POST_CTS_TCL = $(RATRIM_HOME)/block/ratrim_post_cts.tcl
export PRE_FINAL_REPORT_TCL = $(RATRIM_HOME)/block/ratrim_final.tcl
