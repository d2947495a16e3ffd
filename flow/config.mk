# CLAMON logic on the asap7 stock flow
FLOW_DIR := $(patsubst %/,%,$(dir $(abspath $(DESIGN_CONFIG))))
export CLAMON_SDC := $(FLOW_DIR)/constraint.sdc

export PLATFORM = asap7
export DESIGN_NAME = clamon_logic
export DESIGN_NICKNAME = clamon_logic

export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES = $(sort $(wildcard $(FLOW_DIR)/../rtl/*.sv))
export SDC_FILE = $(CLAMON_SDC)
export ABC_AREA = 1

# Map adders with a ripple carry in place of the stock Kogge-Stone tree, which a 4 ns clock does not need,
# and let the flow buffer the nets in place of ABC
export SYNTH_OPERATIONS_ARGS = -extra-map $(FLOW_DIR)/lcu_ripple.v
export REMOVE_ABC_BUFFERS = 1

# Synthesise on the slow corner, and time and repair both extremes. OpenROAD reads copies of the two
# corners' Liberty that flow/run.sh writes without the cells the platform does not use, which take most
# of the time each stage spends parsing it.
export CORNER = WC
export CORNERS = slow fast
export SLOW_LIB_FILES = $(addprefix $(WORK_HOME)/lib/,$(notdir $(WC_NLDM_LIB_FILES:.gz=)))
export FAST_LIB_FILES = $(addprefix $(WORK_HOME)/lib/,$(notdir $(BC_NLDM_LIB_FILES:.gz=)))

export CORE_UTILIZATION = 40
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN = 2
export PLACE_DENSITY = 0.50

# One free site beside every cell, which cuts the routers' pin access about fivefold on asap7
export CELL_PAD_IN_SITES_DETAIL_PLACEMENT = 1

# Place without timing, which the 4 ns reference does not need
export GPL_TIMING_DRIVEN = 0

# Route with the pin access that global routing has computed and stored, in place of a second identical pass
export DETAILED_ROUTE_ARGS = -droute_end_iter 64 -verbose 1 -drc_report_iter_step 5 -no_pin_access

# Margins in ps
export HOLD_SLACK_MARGIN = 20
export SETUP_SLACK_MARGIN = 0

# Bound the repair where a clock is far too fast, and leave out the metrics reports of every stage
export TNS_END_PERCENT = 5
export SKIP_LAST_GASP = 1
export SKIP_REPORT_METRICS = 1

# Repair after the tree in a hook that reads the SDC again, so that port budgets follow the tree
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(FLOW_DIR)/post_cts.tcl

export POST_FINAL_REPORT_TCL = $(FLOW_DIR)/slack_report.tcl
