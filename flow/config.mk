# Stock OpenROAD flow on asap7 for the receive logic

export PLATFORM      = asap7
export DESIGN_NAME   = ermin_logic
export ERMIN_ROOT   := $(abspath $(dir $(DESIGN_CONFIG))/..)

export VERILOG_FILES = $(ERMIN_ROOT)/rtl/ermin_pkg.sv $(filter-out $(ERMIN_ROOT)/rtl/ermin_pkg.sv,$(sort $(wildcard $(ERMIN_ROOT)/rtl/*.sv)))
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE      = $(ERMIN_ROOT)/flow/ermin_logic.sdc

# synthesis at the slow corner, both corners in every later step
export CORNER          = WC
export CORNERS         = slow fast
export SLOW_LIB_FILES  = $(WC_NLDM_LIB_FILES)
export FAST_LIB_FILES  = $(BC_NLDM_LIB_FILES)
export ABC_AREA        = 1
# Replace the stock Kogge-Stone adder map with Yosys's own adders and Booth multipliers, since
# with that map Yosys's first abc ran for over 45 minutes on the sequencer.
export SYNTH_OPERATIONS_ARGS = -booth

export CORE_UTILIZATION = 50
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN      = 2
export PLACE_DENSITY    = 0.60

# Placement and the clock tree run without timing repair. The sequencer's paths are about six word
# periods long at the slow corner, which no repair closes, and repair on 44,000 cells costs more CPU
# time than the bench may have.
export GPL_TIMING_DRIVEN      = 0
export GPL_ROUTABILITY_DRIVEN = 0
export REMOVE_ABC_BUFFERS     = 1
export SKIP_CTS_REPAIR_TIMING = 1
export SKIP_INCREMENTAL_REPAIR = 1
# Nothing repairs hold in this configuration, so the hold rows read the clock tree as built.

# The router takes the access points that global routing found, since finding them again cost 24
# CPU minutes. The other arguments are the flow's defaults.
export DETAILED_ROUTE_ARGS = -or_seed 1 -droute_end_iter 64 -verbose 1 -drc_report_iter_step 5 -no_pin_access
export SKIP_LAST_GASP    = 1
export OR_SEED           = 1
