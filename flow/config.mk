# HAYROT sequencer, stock ORFS flow on sky130hd

FLOW_DIR := $(abspath $(dir $(DESIGN_CONFIG)))
PDK_ROOT ?= /opt/pdk
HD_LIB := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = sequencer
export DESIGN_NICKNAME = sequencer
export PLATFORM = sky130hd

export VERILOG_FILES = $(FLOW_DIR)/../rtl/sequencer.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(FLOW_DIR)/sequencer.sdc

# Liberty corners
export CORNERS = slow fast
export SLOW_LIB_FILES = $(HD_LIB)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(HD_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# Floorplan
# The die is set by hand because the power grid needs a met4 and a met5
# stripe inside the core, which a utilisation target gives no room for.
export DIE_AREA = 0 0 60 60
export CORE_AREA = 8 8 52 52
export PLACE_DENSITY = 0.6

# Repair and routing
export HOLD_SLACK_MARGIN = 0.1
export OR_SEED = 17

# Port buffers
# buffer_ports otherwise picks the delay cell clkdlybuf4s15_1, which adds
# 0.65 ns to every phase at the slow corner.
export BUFFER_PORTS_ARGS = -buffer_cell sky130_fd_sc_hd__buf_2
