# sikar_seq through the stock ORFS flow on IHP SG13G2:
#   make -f $FLOW_HOME/Makefile DESIGN_CONFIG=flow/config.mk finish   (from the project root)
# flow/flow.py runs it and reads its reports.

# Sources are named from the project root, found from this file's folder.
SIKAR_ROOT ?= $(abspath $(dir $(DESIGN_CONFIG))..)

export DESIGN_NAME     = sikar_seq
export DESIGN_NICKNAME = sikar_seq
export PLATFORM        = ihp-sg13g2

export VERILOG_FILES = $(SIKAR_ROOT)/rtl/sikar_seq.sv
export SDC_FILE      = $(SIKAR_ROOT)/flow/sikar_seq.sdc
# The RTL is SystemVerilog (enums, casts): Yosys' built-in slang frontend reads it.
export SYNTH_HDL_FRONTEND = slang

# Both extremes loaded together, so that timing repair sees the slow corner's setup and
# the fast corner's hold at once (the stock flow repairs one corner otherwise).
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
# Hold repaired 50 ps past zero: the flow's two-corner timing and a run with one
# corner loaded (flow/flow.py's timing) differ by some tens of ps.
export HOLD_SLACK_MARGIN = 0.05

# About 260 cells (3,600 um2) after repair: 30 % utilisation leaves room for hold buffers
# and easy routing (a 104 um square core); the platform's 17.5 um margin holds the power ring.
export CORE_UTILIZATION = 30
export PLACE_DENSITY    = 0.60

# Liberty's fanout limit of 8 binds the clock tree too: leaf clusters of 8 sinks at most,
# and a buffer every 100 um on the trunk.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Tracks: the platform's own (make_tracks.tcl). They miss the cells' grid, but this block
# routes clean on them (some 80 s of global and detailed routing); tracks on the grid only
# halve that time.
# No FASTROUTE_TCL: the stock global-route set-up, with 30 % of each layer's capacity held back.
export FASTROUTE_TCL =
export ROUTING_LAYER_ADJUSTMENT = 0.3

# Fill without decap cells: placed after detailed routing, the decaps' shapes meet the
# routes; the plain fillers are clean.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
