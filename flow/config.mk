# Sequencer and CLK buffer on sky130hd
FLOW_DIR := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
PDK_ROOT ?= /opt/pdk
KIT_LIB := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = seq_top
export DESIGN_NICKNAME = eldtick_seq
export PLATFORM = sky130hd

export VERILOG_FILES = $(FLOW_DIR)/../rtl/seq.sv $(FLOW_DIR)/seq_top.sv
export SDC_FILE = $(FLOW_DIR)/constraint.sdc

# corners
export CORNERS = slow fast
export SLOW_LIB_FILES = $(KIT_LIB)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(KIT_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# The platform's met4 and met5 straps need a core of 29 um or more on a side, in whole rows.
export DIE_AREA = 0 0 45 45
export CORE_AREA = 5 5 40 40

# The outputs drive the core's switches and the CLK pin as they are on the chip,
# so the flow adds no port buffers and keeps the hand-placed CLK buffer.
export DONT_BUFFER_PORTS = 1
export PRE_FLOORPLAN_TCL = $(FLOW_DIR)/keep.tcl

# Global connection skips a dont_touch instance, so the steps that connect
# supplies lift the mark first and the power grid puts it back.
export PRE_PDN_TCL = $(FLOW_DIR)/release.tcl
export POST_PDN_TCL = $(FLOW_DIR)/keep.tcl
export PRE_FINAL_REPORT_TCL = $(FLOW_DIR)/release.tcl
