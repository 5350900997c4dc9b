export DESIGN_NAME     = sequencer
export DESIGN_NICKNAME = areta_sequencer
export PLATFORM        = sky130hd

PROJECT_DIR := $(abspath $(dir $(DESIGN_CONFIG))..)
LIBERTY_DIR := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

# SOURCES
export VERILOG_FILES      = $(PROJECT_DIR)/rtl/sequencer.sv
export SDC_FILE           = $(PROJECT_DIR)/flow/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# The state code carries the outputs, so FSM re-encoding would put a decode between
# the flip-flops and the analog blocks. It is turned off, as in scripts/synth_sequencer.ys.
export SYNTH_ARGS = -nofsm

# CORNERS
# Yosys maps with the platform's typical Liberty. Every OpenROAD step repairs at these
# two, and run.sh times the routed design at each of them.
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# FLOORPLAN
export CORE_UTILIZATION = 30
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN = 4
export PLACE_DENSITY = 0.55

# PORT BUFFERS
# buffer_ports takes the kit's delay buffer (clkdlybuf4s15_1) by default, which put
# 0.9 ns and 0.7 ns edges on every analog output at the slow corner.
export BUFFER_PORTS_ARGS = -buffer_cell sky130_fd_sc_hd__buf_4

# REPAIR
export HOLD_SLACK_MARGIN  = 0.1
export SETUP_SLACK_MARGIN = 0.1
