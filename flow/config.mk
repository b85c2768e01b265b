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

export CORE_UTILIZATION = 50
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN      = 2
export PLACE_DENSITY    = 0.60

# Repair both checks past the gap of up to 25 ps between the flow's last slack and that of the
# extracted layout, timed one corner a session.
export SETUP_SLACK_MARGIN = 20
export HOLD_SLACK_MARGIN  = 30
# no last-gasp setup repair, to save CPU time
export SKIP_LAST_GASP     = 1

# The router takes the access points that global routing found, since finding them again cost 24
# CPU minutes. The other arguments are the flow's defaults.
export DETAILED_ROUTE_ARGS = -or_seed 1 -droute_end_iter 64 -verbose 1 -drc_report_iter_step 5 -no_pin_access
export OR_SEED           = 1
