export DESIGN_NAME = iwf_seq
export DESIGN_NICKNAME = iwf_seq
export PLATFORM = sky130hd
export WORK_HOME = build/flow
export NUM_CORES = 2

export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES = rtl/iwf_seq.sv
export SDC_FILE = flow/iwf_seq.sdc

# the flow repairs only the corners listed; slow is the kit's ss library nearest below 1.62 V,
# fast its fastest ff library, and the typical library serves the leakage report alone
LIB_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export TYPICAL_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__tt_025C_1v80.lib

export HOLD_SLACK_MARGIN = 0.2

# a small core that the met4 and met5 straps of the platform (27 um pitch) still cross
export DIE_AREA = 0 0 60 60
export CORE_AREA = 5.52 5.44 54.28 54.4
export PLACE_DENSITY = 0.5
