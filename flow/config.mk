# Sequencer on sky130hd

export WASCOL_FLOW := $(abspath $(dir $(DESIGN_CONFIG)))
export WASCOL_ROOT := $(abspath $(WASCOL_FLOW)/..)

export DESIGN_NAME = wascol_seq
export PLATFORM = sky130hd

export VERILOG_FILES = $(WASCOL_ROOT)/rtl/wascol_seq.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(WASCOL_FLOW)/constraint.sdc

# The stage scripts drop SDC_FILE after synthesis, so the post-CTS hook reads this.
export WASCOL_SDC = $(SDC_FILE)

# Timing corners
# The column runs from 1.62 to 1.98 V and -40 to 85 C. At 1.60 V these cells
# are slower cold than hot, so ss_n40C_1v60 is the slow end. ff_n40C_1v95 is
# the fast file nearest 1.98 V, 30 mV short of it, which the hold margin covers.
LIBERTY_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# Floorplan
export CORE_UTILIZATION = 45
export CORE_MARGIN = 4

# Plain buffers at the ports; the default pick is a delay cell
export BUFFER_PORTS_ARGS = -buffer_cell sky130_fd_sc_hd__buf_2

# Repair
export HOLD_SLACK_MARGIN = 0.1
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(WASCOL_FLOW)/post_cts.tcl

# conb_1 padding before each legalisation
export PRE_DETAIL_PLACE_TCL = $(WASCOL_FLOW)/padding.tcl
export PRE_CTS_TCL = $(WASCOL_FLOW)/padding.tcl
export PRE_GLOBAL_ROUTE_TCL = $(WASCOL_FLOW)/padding.tcl
