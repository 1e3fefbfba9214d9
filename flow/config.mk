export DESIGN_NAME     = sar_logic
export DESIGN_NICKNAME = sar_logic
export PLATFORM        = sky130hd

MAHSAR_ROOT := $(abspath $(dir $(DESIGN_CONFIG))..)

export VERILOG_FILES      = $(MAHSAR_ROOT)/rtl/sar_logic.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(MAHSAR_ROOT)/flow/constraint.sdc

# CORNERS
# The slow and fast views nearest the converter's ss_cold and ff_hot corners.
LIB_DIR := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ff_100C_1v95.lib

# FLOORPLAN
export DIE_AREA       = 0 0 90 90
export CORE_AREA      = 10 10 80 80
export PLACE_DENSITY  = 0.45

# PORT BUFFERS
# The stock choice is a delay cell. The DAC and switch controls want a real driver.
export BUFFER_PORTS_ARGS = -buffer_cell sky130_fd_sc_hd__buf_2

# CLOCK TREE
# About 50 sinks need no clkbuf_16. The stock tree used it throughout, and it drew half of the
# logic's power. Dummy loads are left out because they only add power.
export CTS_ARGS = -sink_clustering_enable -repair_clock_nets -buf_list {sky130_fd_sc_hd__clkbuf_2 sky130_fd_sc_hd__clkbuf_4} -root_buf sky130_fd_sc_hd__clkbuf_4 -dont_use_dummy_load

# TIMING REPAIR
# The tree is built first, then the SDC is read again and timing repaired, so port delays count from the built tree.
export HOLD_SLACK_MARGIN      = 0.2
export SETUP_SLACK_MARGIN     = 0.2
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(MAHSAR_ROOT)/flow/post_cts.tcl
export MAHSAR_SDC             = $(SDC_FILE)

export NUM_CORES = 2
