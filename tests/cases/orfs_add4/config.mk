# OpenROAD-flow-scripts design config: the 4-bit ripple adder tests/cases/orfs_add4.v on the
# ovtac_hv platform of this repository (tests/orfs.sh). Paths from this file's own location:
#   make -C $FLOW_HOME DESIGN_CONFIG=<abs path>/tests/cases/orfs_add4/config.mk WORK_HOME=<out dir>
OVTAC_CASE_DIR := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
export PLATFORM      = ovtac_hv
export PLATFORM_DIR ?= $(abspath $(OVTAC_CASE_DIR)/../../../platform/ovtac_hv)
export DESIGN_NAME   = orfs_add4
export VERILOG_FILES = $(OVTAC_CASE_DIR)/../orfs_add4.v
export SDC_FILE      = $(OVTAC_CASE_DIR)/constraint.sdc
export CORE_UTILIZATION = 40
export PLACE_DENSITY = 0.65
