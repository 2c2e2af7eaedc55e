# Lamtic control logic on asap7
export PLATFORM        = asap7
export DESIGN_NAME     = mdll_ctrl
export DESIGN_NICKNAME = mdll_ctrl

export VERILOG_FILES = $(LAMTIC_ROOT)/rtl/mdll_ctrl.sv
export SDC_FILE      = $(LAMTIC_ROOT)/flow/mdll_ctrl.sdc

# synthesise on the slow cells, repair at the slow and the fast corner
export CORNER         = WC
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(WC_NLDM_LIB_FILES)
export FAST_LIB_FILES = $(BC_NLDM_LIB_FILES)

# floorplan
export CORE_UTILIZATION  = 40
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN       = 2

# Repair hold to 20 ps past zero, so that the timing step's 5 % derate leaves it met.
export HOLD_SLACK_MARGIN = 20
