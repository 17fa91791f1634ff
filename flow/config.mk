export DESIGN_NAME = tusk_token
export DESIGN_NICKNAME = tusk_token
export PLATFORM = sky130hd

export VERILOG_FILES = $(TUSK_ROOT)/rtl/tusk_token.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(TUSK_ROOT)/flow/tusk_token.sdc

# the die holds two met4 and two met5 straps of the stock grid
export DIE_AREA = 0 0 70 70
export CORE_AREA = 5.52 5.44 64.4 64.6
export PLACE_DENSITY = 0.3

# slowest and fastest Liberty of the kit inside the core supply range
export LIB_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.1

# port delays are set again once the clock tree is built
export SKIP_CTS_REPAIR_TIMING = 1
export TUSK_SDC = $(SDC_FILE)
export POST_CTS_TCL = $(TUSK_ROOT)/flow/post_cts.tcl
