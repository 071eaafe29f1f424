# jasmine_seq4 through the stock ORFS flow on ihp-sg13g2 (flow/run.sh --config flow/seq4/config.mk)
SEQ4_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))

# Corners, clock tree, tracks, routing and fill as for jasmine_seq
include $(SEQ4_DIR)/../config.mk

export DESIGN_NAME = jasmine_seq4
export DESIGN_NICKNAME = jasmine_seq4

export VERILOG_FILES = $(PROJECT_DIR)/rtl/jasmine_seq.sv $(PROJECT_DIR)/rtl/jasmine_seq4.sv
export SDC_FILE = $(SEQ4_DIR)/jasmine_seq4.sdc

# Floorplan
# Four channels' logic fills about a third of this core.
export DIE_AREA = 0 0 200 200
export CORE_AREA = 20 20 180 180
