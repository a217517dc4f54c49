# ORFS configuration of the wake-up sequencer, sky130hd, timed at the slow and fast Liberty corners.
# GOAVA_ROOT is set by flow/run.py.
export DESIGN_NAME     = wake_seq
export DESIGN_NICKNAME = wake_seq
export PLATFORM        = sky130hd

export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES      = $(GOAVA_ROOT)/rtl/wake_seq.sv
export SDC_FILE           = $(GOAVA_ROOT)/flow/constraint.sdc

# Corners as signed off: low supply cold, high supply cold
SKY130_LIB    = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(SKY130_LIB)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(SKY130_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# One met4 and one met5 strap cross a 40 um core
export DIE_AREA  = 0 0 50 50
export CORE_AREA = 5.52 5.44 44.62 43.52
export PLACE_DENSITY = 0.30

# Hold repaired after the tree, as sign-off times it
export HOLD_SLACK_MARGIN      = 0.1
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(GOAVA_ROOT)/flow/post_cts.tcl
export GOAVA_SDC              = $(GOAVA_ROOT)/flow/constraint.sdc

export OR_SEED = 1
