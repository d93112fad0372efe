export DESIGN_NAME = hopin_fsm
export DESIGN_NICKNAME = hopin_fsm
export PLATFORM = sky130hd

FSM_FLOW_DIR := $(patsubst %/,%,$(dir $(abspath $(DESIGN_CONFIG))))
FSM_ROOT := $(abspath $(FSM_FLOW_DIR)/../..)

export VERILOG_FILES = $(FSM_ROOT)/rtl/hopin_fsm.sv
export SDC_FILE = $(FSM_FLOW_DIR)/constraint.sdc

# The RTL is read by slang, which Yosys carries built in and which covers the
# whole language. Yosys' own reader takes this file as well, but only a subset.
export SYNTH_HDL_FRONTEND = slang

export CORE_UTILIZATION = 40
export PLACE_DENSITY = 0.65

# timing corners
# The slow corner is the analog sign-off's ss_cold (ss, 1.62 V, -40 C) and the
# fast one its ff_hot (ff, 1.98 V, 85 C), each taken at the nearest Liberty.
SC_LIB_DIR := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(SC_LIB_DIR)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(SC_LIB_DIR)/sky130_fd_sc_hd__ff_100C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# run cost
# The flow runs on one thread, and global placement without its routability and
# timing modes. With eight threads and both modes a run took 9.5 CPU-minutes
# against 3.4, mostly in global placement, and a 25 ns clock leaves
# timing-driven placement nothing to gain.
export NUM_CORES = 1
export GPL_ROUTABILITY_DRIVEN = 0
export GPL_TIMING_DRIVEN = 0
