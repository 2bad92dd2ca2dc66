export DESIGN_NAME = glert_ctrl
export DESIGN_NICKNAME = glert_ctrl
export PLATFORM = sky130hd

FLOW_DIR := $(abspath $(dir $(DESIGN_CONFIG)))

export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES = $(FLOW_DIR)/../rtl/glert_ctrl.sv
export SDC_FILE = $(FLOW_DIR)/constraint.sdc

# corners
# Besides the kit's slow (hot) and fast (cold) views, repair and timing see the slow view cold and the fast
# view hot. At 1.60 V the slow view is slower cold on this design, and the macro runs from -40 to 85 C.
SC_LIB_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast slow_cold fast_hot
export SLOW_LIB_FILES = $(SC_LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(SC_LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export SLOW_COLD_LIB_FILES = $(SC_LIB_DIR)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_HOT_LIB_FILES = $(SC_LIB_DIR)/sky130_fd_sc_hd__ff_100C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# power is reported at the typical corner
TYPICAL_LIB_FILE = $(SC_LIB_DIR)/sky130_fd_sc_hd__tt_025C_1v80.lib

# floorplan
# The core is kept at about 58 um a side, so that it holds two of the grid's met4 and met5 straps, which
# lie 27 um apart.
export CORE_UTILIZATION = 25
export PLACE_DENSITY = 0.55

# ports and clock tree
# The resizer's own pick for port buffers is a delay cell, 0.7 ns at ss on rep. The tree has 18 sinks,
# which a small clock buffer drives, and the clock is most of the controller's power.
export BUFFER_PORTS_ARGS = -buffer_cell sky130_fd_sc_hd__buf_2
export CTS_BUF_LIST = sky130_fd_sc_hd__clkbuf_2 sky130_fd_sc_hd__clkbuf_4

export NUM_CORES = 2
