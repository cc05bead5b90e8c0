# ORFS design configuration for the controller. PUDIX_ROOT is the project's root, set by the flow bench.
export DESIGN_NAME = pudix_ctrl
export PLATFORM    = asap7

export VERILOG_FILES      = $(sort $(wildcard $(PUDIX_ROOT)/rtl/*.sv))
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(PUDIX_ROOT)/flow/pudix_ctrl.sdc

# The kit's half-adder map turns the FB4 counter's carry into a ripple of HA cells, too slow for
# 2 GHz at the slow corner, so ABC maps the adders with the rest of the logic. ABC is given the
# FB4 period, which the flow would otherwise read from the SDC's first clock.
export ADDER_MAP_FILE =
export ABC_CLOCK_PERIOD_IN_PS = 500

# Synthesis maps to the slow library, and repair sees both ends of the kit
export CORNER         = WC
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(WC_NLDM_LIB_FILES)
export FAST_LIB_FILES = $(BC_NLDM_LIB_FILES)

export CORE_UTILIZATION = 40
export PLACE_DENSITY    = 0.60

# Timing repair after the tree runs in post_cts.tcl, once the port budgets have been measured on the
# built tree. ORFS drops SDC_FILE before that stage, so the SDC is passed under its own name.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(PUDIX_ROOT)/flow/post_cts.tcl
export PUDIX_SDC              = $(SDC_FILE)

export SETUP_SLACK_MARGIN = 20
export HOLD_SLACK_MARGIN  = 20

# A fixed thread count, so the flow takes the same path and CPU on any machine. Four threads give the
# same routed slacks as one, and the flow took 13 minutes of wall time in a scratch run against about 45
# with one thread in the CI run at a5f770f, most of it in detailed routing. CI's fault run otherwise waits
# for the flow fault alone. Detailed routing is bounded by its passes rather than by time.
export NUM_CORES = 4
export DETAILED_ROUTE_END_ITERATION = 20
