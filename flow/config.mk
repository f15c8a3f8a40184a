# OpenROAD-flow-scripts design configuration of the bit sequencer
SEQ_ROOT := $(abspath $(dir $(DESIGN_CONFIG))..)

export DESIGN_NAME = qdac_seq
export DESIGN_NICKNAME = qdac_seq
export PLATFORM = sky130hd

export VERILOG_FILES = $(SEQ_ROOT)/rtl/qdac_seq.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(SEQ_ROOT)/flow/qdac_seq.sdc

# slow and fast corners, both repaired by the flow
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# floorplan
export CORE_UTILIZATION = 30
export PLACE_DENSITY = 0.6
