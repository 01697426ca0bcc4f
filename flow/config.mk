# munsdm_seq through the kit's stock OpenROAD flow (platform ihp-sg13g2).
# Read by the flow's Makefile as DESIGN_CONFIG; flow/run.py sets MUNSDM_ROOT (the project root)
# and WORK_HOME, and runs it on one thread.
export DESIGN_NAME     = munsdm_seq
export DESIGN_NICKNAME = munsdm_seq
export PLATFORM        = ihp-sg13g2

export VERILOG_FILES      = $(MUNSDM_ROOT)/rtl/munsdm_seq.sv
# the RTL is SystemVerilog (logic, always_ff, an int parameter)
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(MUNSDM_ROOT)/flow/constraint.sdc
# SDC_FILE is unset by the time POST_CTS_TCL runs: the same file under a name of our own
export MUNSDM_SDC         = $(MUNSDM_ROOT)/flow/constraint.sdc

# Two timing corners, repaired together: the kit's slow (1.08 V, 125 C) and fast (1.32 V, -40 C)
# views bracket the product's 1.08-1.32 V and -40-85 C.
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib

# About 20 cells (550 um^2) would fit a 25 um core, but the platform's power grid needs a core
# wider than its TopMetal1 straps' offset and width (PDN-0185 at 46 um): an 80 um core inside
# the platform's margin of 17.5 um, which holds the power rings.
export DIE_AREA  = 0 0 115 115
export CORE_AREA = 17.5 17.5 97.5 97.5
export PLACE_DENSITY    = 0.60

# Clock tree: Liberty's fanout limit of 8 binds the tree too, so leaf clusters of 8 at most and a
# buffer distance for the root.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Timing repair after the tree, with the SDC read again once the tree is built
# (flow/post_cts.tcl), instead of the stock step's repair.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(MUNSDM_ROOT)/flow/post_cts.tcl
export HOLD_SLACK_MARGIN      = 0.1
export SETUP_SLACK_MARGIN     = 0.1

# Routing tracks on the cells' grid (0.48 um in x, 0.42 um in y on Metal1 to Metal5) and a
# global-routing layer adjustment of 0.3.
export MAKE_TRACKS   = $(MUNSDM_ROOT)/flow/make_tracks.tcl
export FASTROUTE_TCL = $(MUNSDM_ROOT)/flow/fastroute.tcl

# Fill without decap cells (the platform's list has them; placed before detailed routing, fill
# cells alone are clean).
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
