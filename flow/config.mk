# ORFS configuration of the scan logic on sky130hd
PROJECT_HOME := $(abspath $(dir $(DESIGN_CONFIG))/..)

export DESIGN_NAME     = scan_logic
export DESIGN_NICKNAME = scan_logic
export PLATFORM        = sky130hd

export VERILOG_FILES      = $(PROJECT_HOME)/rtl/scan_logic.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(PROJECT_HOME)/flow/constraint.sdc

# floorplan
export CORE_UTILIZATION = 40
export CORE_MARGIN      = 2
export PLACE_DENSITY    = 0.60

# corners
# The kit has no Liberty at 1.62 V or 1.98 V, so the nearest views stand in: slow and cold at
# 1.60 V (the hd cells are slower at -40 C than at 100 C at this supply) and fast and hot at
# 1.95 V, like the analog corners ss_cold and ff_hot.
SC_LIB := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(SC_LIB)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(SC_LIB)/sky130_fd_sc_hd__ff_100C_1v95.lib

# cells
# Drive strengths 0 and 1 only, as in the netlist that the analog benches simulate, to keep the
# leakage near what the power-down budget counts. Port buffers would add a cell to every port, and
# the analog loads are light enough for the decoder gates themselves.
export DONT_USE_CELLS = sky130_fd_sc_hd__*_2 sky130_fd_sc_hd__*_4 sky130_fd_sc_hd__*_6 \
    sky130_fd_sc_hd__*_8 sky130_fd_sc_hd__*_12 sky130_fd_sc_hd__*_16
export DONT_BUFFER_PORTS = 1

# clock tree
# The tree builder would delay the free-running branch of the start synchroniser to match the
# clock gate's insertion delay, with 17 buffers that toggle through every sleep. No path between
# the two branches needs it, because the synchroniser hands over on the falling edge.
export CTS_ARGS = -sink_clustering_enable -repair_clock_nets -buf_list sky130_fd_sc_hd__clkbuf_1 \
    -no_insertion_delay

# conb_1 beside some cells breaks npc.2, so it is padded before every legalisation
export PRE_DETAIL_PLACE_TCL = $(PROJECT_HOME)/flow/pad_tie.tcl
export PRE_CTS_TCL          = $(PROJECT_HOME)/flow/pad_tie.tcl
export PRE_GLOBAL_ROUTE_TCL = $(PROJECT_HOME)/flow/pad_tie.tcl

# timing repair
export HOLD_SLACK_MARGIN = 0.1
