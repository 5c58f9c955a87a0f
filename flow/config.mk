export DESIGN_NAME = trim_sar
export PLATFORM    = sky130hd

export VERILOG_FILES = $(LATTICE_ROOT)/rtl/trim_sar.sv
export SDC_FILE      = $(LATTICE_ROOT)/flow/trim_sar.sdc

# BOTH LIBERTY CORNERS
LIB_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# FLOORPLAN
export CORE_UTILIZATION = 30
export PLACE_DENSITY    = 0.6

# TIMING REPAIR AFTER THE TREE
# The stock step repairs before the clock is propagated. The repair is moved to
# POST_CTS_TCL, which reads the SDC again with the tree built. SDC_FILE is
# cleared by then, so the path travels as SAR_SDC_FILE.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(LATTICE_ROOT)/flow/post_cts.tcl
export SAR_SDC_FILE = $(SDC_FILE)
