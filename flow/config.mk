# ---------------------------------------------------------------------------
# config.mk : sequencer through the stock flow on sky130hd
# ---------------------------------------------------------------------------
FLOW_DIR := $(dir $(abspath $(lastword $(MAKEFILE_LIST))))
KIT_LIB  := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

# ---- design ----------------------------------------------------------------
export DESIGN_NAME     = vga_seq
export DESIGN_NICKNAME = vga_seq
export PLATFORM        = sky130hd
export VERILOG_FILES   = $(abspath $(FLOW_DIR)/../rtl/vga_seq.sv)
export SDC_FILE        = $(FLOW_DIR)constraint.sdc

# The flow parses the period out of the SDC as picoseconds, while this SDC is
# in nanoseconds, so ABC is given the period directly.
export ABC_CLOCK_PERIOD_IN_PS = 20000

# ---- corners ---------------------------------------------------------------
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(KIT_LIB)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(KIT_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# ---- floorplan -------------------------------------------------------------
# A utilisation target gives a 33 um die on which the met5 straps do not fit.
export DIE_AREA  = 0 0 60 60
export CORE_AREA = 5 5 55 55

# ---- timing repair ---------------------------------------------------------
# The flow drops SDC_FILE before the clock tree step, so the SDC is passed
# again under a name of its own for the repair after the tree.
export HOLD_SLACK_MARGIN      = 0.1
export SKIP_CTS_REPAIR_TIMING = 1
export SEQ_SDC_FILE           = $(SDC_FILE)
export POST_CTS_TCL           = $(FLOW_DIR)post_cts.tcl
export POST_FINAL_REPORT_TCL  = $(FLOW_DIR)corner_slack.tcl
