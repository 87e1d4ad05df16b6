export DESIGN_NAME     = yucca_logic
export DESIGN_NICKNAME = yucca_logic
export PLATFORM        = sky130hd

export VERILOG_FILES      = $(PROJECT_ROOT)/rtl/yucca_divider.sv $(PROJECT_ROOT)/rtl/yucca_logic.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(PROJECT_ROOT)/flow/constraint.sdc

# CORNERS
# repair at both ends: setup at the slow corner, hold at the fast one
SC_LIB_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export CORNERS        = slow fast
export SLOW_LIB_FILES = $(SC_LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(SC_LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# the check derates by 5%: 0.1 ns of hold margin covers it on the short paths
export HOLD_SLACK_MARGIN = 0.1
export TNS_END_PERCENT   = 100

# FLOORPLAN AND PLACEMENT
# a site of padding each side eases pin access, which halved the detailed router's time
export CORE_UTILIZATION                   = 35
export PLACE_DENSITY                      = 0.55
export CELL_PAD_IN_SITES_GLOBAL_PLACEMENT = 2
export CELL_PAD_IN_SITES_DETAIL_PLACEMENT = 1

# CLOCK TREE
# at 1 MHz the tree needs no strength: with the stock clkbuf_16 the logic drew 25.1 uA at typical
# while calibrating, with these 18.4 uA (bench active)
export CTS_BUF_LIST     = sky130_fd_sc_hd__clkbuf_2 sky130_fd_sc_hd__clkbuf_4
export CTS_CLUSTER_SIZE = 20

# RUN
export NUM_CORES = 2
export OR_SEED   = 1
