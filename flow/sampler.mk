# the flow settings of every sampler block; each block's config.mk sets DESIGN_NAME and includes this

export PLATFORM = ihp-sg13g2
export DESIGN_NICKNAME = $(DESIGN_NAME)

SAMPLER_FLOW := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
PROJECT_HOME := $(abspath $(SAMPLER_FLOW)/..)
SAMPLER_BUILD := $(PROJECT_HOME)/build/blocks/$(DESIGN_NAME)

# cells, LEFs and GDS of the block's configuration, from ncl.blocks.sampler
include $(SAMPLER_BUILD)/$(DESIGN_NAME).mk

# results and logs
# the flow assigns these folders after reading this file, so they are
# overridden to keep every output out of the ORFS installation
export WORK_HOME = $(SAMPLER_BUILD)
override export RESULTS_DIR = $(SAMPLER_BUILD)
override export LOG_DIR = $(SAMPLER_BUILD)/logs
override export REPORTS_DIR = $(SAMPLER_BUILD)/reports
override export OBJECTS_DIR = $(SAMPLER_BUILD)/objects

# simply expanded, because a deferred $(shell) in an exported variable runs
# again for every shell the flow starts (about 2 s per make pass)
export NUM_CORES := $(shell nproc)

# netlist
# the structural netlist stands in for synthesis, so Yosys never sees it
# and every instance keeps its cell and name
export SYNTH_NETLIST_FILES = $(SAMPLER_BUILD)/$(DESIGN_NAME).v
export VERILOG_FILES = $(SYNTH_NETLIST_FILES)
export SDC_FILE = $(SAMPLER_FLOW)/sampler.sdc

# library views
# the platform builds LIB_FILES from its corner lists and ignores
# ADDITIONAL_LIBS, so the Liberty goes on the typical list as well
export ADDITIONAL_LEFS = $(SAMPLER_LEFS)
export ADDITIONAL_LIBS = $(PROJECT_HOME)/lib/ncl_sg13g2_typ_1p20V_25C.lib
export ADDITIONAL_TYP_LIBS = $(ADDITIONAL_LIBS)
export ADDITIONAL_GDS = $(SAMPLER_GDS)

# floorplan
# the low utilisation gives the core the width that the platform's
# TopMetal1 straps need (PDN-0185 at 20 %)
export CORE_UTILIZATION = 4
export CORE_ASPECT_RATIO = 1
export POST_FLOORPLAN_TCL = $(SAMPLER_BUILD)/$(DESIGN_NAME).place.tcl
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2 sg13g2_fill_4 sg13g2_fill_8

# pin access once per flow: global route runs it and keeps the access points in
# its database, and detailed route takes them from there (-no_pin_access) unless
# an instance without any has been added since (detail_route_access.tcl); the
# other arguments are those the flow's detail_route.tcl builds by default
export DETAILED_ROUTE_ARGS = -droute_end_iter 64 -verbose 1 -drc_report_iter_step 5 -no_pin_access
export PRE_DETAIL_ROUTE_TCL = $(SAMPLER_FLOW)/detail_route_access.tcl

# no logic between a cell and its block pins
export DONT_BUFFER_PORTS = 1
export GPL_TIMING_DRIVEN = 0
export SKIP_CTS_REPAIR_TIMING = 1
export SKIP_INCREMENTAL_REPAIR = 1
