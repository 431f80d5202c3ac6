export PLATFORM         = asap7
export DESIGN_NAME      = rx_logic
export DESIGN_NICKNAME  = rx_logic

export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES    = $(sort $(wildcard $(GRIPS_ROOT)/rtl/*.sv))
export SDC_FILE         = $(GRIPS_ROOT)/flow/constraint.sdc

# synthesis at the slow corner, repair at both
export CORNER           = WC

# the kit's full-adder cells turn every adder into a ripple chain that ABC can't restructure, and the error
# counters then missed the word clock by 0.49 ns at the slow corner
export ADDER_MAP_FILE   =
export CORNERS          = slow fast
export SLOW_LIB_FILES   = $(WC_NLDM_LIB_FILES)
export FAST_LIB_FILES   = $(BC_NLDM_LIB_FILES)

# at 40% and a density of 0.50 detailed routing took 48 CPU minutes of the flow's 66 and left 2499 violations
# after its first pass; at 30% and 0.40 it took 35 of 52. With the centring logic, 30% and 0.40 took 69 CPU minutes
# in detailed routing and 12 in placement and global routing, and 24% and 0.34 took 65 and 8. On four cores with
# nothing else running, 24% and 0.34 take 30 and 6, with or without reset on the datapath registers
export CORE_UTILIZATION = 24
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN      = 2
export PLACE_DENSITY    = 0.34

export HOLD_SLACK_MARGIN  = 15
export SETUP_SLACK_MARGIN = 10
export POST_CTS_TCL       = $(GRIPS_ROOT)/flow/clock_names.tcl

# the stages' metrics reports are read by nothing here, and took a third of the time before routing
export SKIP_REPORT_METRICS = 1
