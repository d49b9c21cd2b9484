# Sequencer on sky130hd

PROJECT_ROOT := $(realpath $(dir $(DESIGN_CONFIG))..)
KIT_LIB_DIR := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = sequencer
export DESIGN_NICKNAME = sequencer
export PLATFORM = sky130hd

export VERILOG_FILES = $(PROJECT_ROOT)/rtl/sequencer.sv
export SDC_FILE = $(PROJECT_ROOT)/flow/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# Repair both ends of the supply range
# The slow corner is ss at 1.60 V, the nearest view below the 1.7 V minimum.
# Of its two temperatures, -40 C is the slower one at this low supply
# (temperature inversion) and it bounds the -20 C of the range. The fast corner
# is ff at 1.95 V and -40 C, where the flops' clock-to-output is shortest,
# which sets the hold margin.
export CORNERS = slow fast
export SLOW_LIB_FILES = $(KIT_LIB_DIR)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(KIT_LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.15
export SETUP_SLACK_MARGIN = 0.5

# Build the clock tree from small buffers
# The 17 flops at 10 MHz need no strong drive, and the clock tree's own
# current counts in the channel's active power.
export CTS_BUF_LIST = sky130_fd_sc_hd__clkbuf_2

# Floorplan
# The die is larger than the logic needs so that the stock power grid's
# met4 and met5 straps, 27 um apart, cross the core.
export DIE_AREA = 0 0 70 70
export CORE_AREA = 10 10 60 60
export PLACE_DENSITY = 0.5
