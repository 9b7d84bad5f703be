# Sequencer on sky130hd

export DESIGN_NAME = sequencer
export DESIGN_NICKNAME = sequencer
export PLATFORM = sky130hd

export VERILOG_FILES = $(WHARFRECT_ROOT)/rtl/sequencer.sv
export SDC_FILE = $(WHARFRECT_ROOT)/flow/sequencer.sdc
export SYNTH_HDL_FRONTEND = slang

# time and repair at both corners; the lowest supplies at -40 C bound the 0 to 70 C range
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

export CORE_UTILIZATION = 30
export PLACE_DENSITY = 0.6
