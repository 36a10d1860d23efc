CONTROL_FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))

export DESIGN_NAME = control
export DESIGN_NICKNAME = control
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(CONTROL_FLOW_DIR)/../rtl/control.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(CONTROL_FLOW_DIR)/constraint.sdc
export CONTROL_SDC = $(SDC_FILE)

# corners, from the kit's own Liberty, which is a later release than the platform's copy
KIT_LIB_DIR = $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(KIT_LIB_DIR)/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(KIT_LIB_DIR)/sg13g2_stdcell_fast_1p32V_m40C.lib

# outputs come straight from a flop, so the flop without Q_N is left out (a register that resets
# high then drives its port from Q_N) and no buffer is put on the ports
export DONT_USE_CELLS = sg13g2_lgcp_1 sg13g2_sighold sg13g2_slgcp_1 sg13g2_dfrbp_2 \
                        sg13g2_dfrbpq_1 sg13g2_dfrbpq_2
export DONT_BUFFER_PORTS = 1

# floorplan; the stock grid's TopMetal1 straps need a core about 54 um wide
export DIE_AREA = 0 0 100 100
export CORE_AREA = 17.5 17.5 82.5 82.5
export PLACE_DENSITY = 0.6

# tracks on the cells' grid
export MAKE_TRACKS = $(CONTROL_FLOW_DIR)/make_tracks.tcl
export FASTROUTE_TCL = $(CONTROL_FLOW_DIR)/fastroute.tcl

# clock tree within Liberty's fanout of 8
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# timing repair after the tree, against the SDC read again with propagated clocks
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(CONTROL_FLOW_DIR)/post_cts.tcl
export HOLD_SLACK_MARGIN = 0.05

export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# the bench times the final database itself, so the stages' own timing reports are left out
export SKIP_REPORT_METRICS = 1
