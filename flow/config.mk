# laoris_cal, the calibration SAR, through the stock OpenROAD flow (ORFS) on IHP SG13G2.
# Read by $(FLOW_HOME)/Makefile through DESIGN_CONFIG; flow/run.sh passes LAORIS_ROOT (the project's
# root) and puts every output under build/flow/.

export DESIGN_NAME     = laoris_cal
export DESIGN_NICKNAME = laoris_cal
export PLATFORM        = ihp-sg13g2

# The RTL as it stands, read where it lies: no copy.
export VERILOG_FILES = $(LAORIS_ROOT)/rtl/laoris_cal.sv
export SDC_FILE      = $(LAORIS_ROOT)/flow/constraint.sdc
# The SDC again, after the clock tree (flow/post_cts.tcl): ORFS unsets SDC_FILE by then.
export LAORIS_SDC    = $(LAORIS_ROOT)/flow/constraint.sdc

# SystemVerilog through slang (built into this yosys). The RTL is SystemVerilog (typedef enum,
# always_ff, logic), of which yosys's own read_verilog -sv supports a subset; slang is a
# full IEEE 1800 front end, the one `make synth-check` already uses, so the flow synthesises what the
# project checks, with no hand conversion to Verilog that could drift from the RTL.
export SYNTH_HDL_FRONTEND = slang

# About 30 flip-flops and 130 gates: at 40 % utilisation the core is some 80 um a side, inside the
# platform's 17.5 um margin for the TopMetal ring (die 118 um a side).
export CORE_UTILIZATION = 40
export PLACE_DENSITY    = 0.60

# Slack at both Liberty corners, so that repair sees the fast corner's hold and the slow corner's
# setup (the stock flow repairs one corner otherwise).
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
# Hold repaired 0.1 ns past zero, so the derated hold at the fast corner stays positive after
# detailed routing changes the wires.
export HOLD_SLACK_MARGIN = 0.1

# The port budgets count from the clock tree's mean arrival (constraint.sdc), known only once the tree
# is built: the stock repair after CTS is skipped, and post_cts.tcl reads the SDC again and repairs.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(LAORIS_ROOT)/flow/post_cts.tcl

# IHP Liberty limits fanout to 8, clock nets too: leaf clusters of at most 8 sinks, and buffers on
# the root's wire every 100 um.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Routing tracks on the cells' own grid (site 0.48 um wide, rows 9 x 0.42 um high), and more of each
# layer held back in global routing than the platform holds (fastroute.tcl gives the times).
export MAKE_TRACKS   = $(LAORIS_ROOT)/flow/make_tracks.tcl
export FASTROUTE_TCL = $(LAORIS_ROOT)/flow/fastroute.tcl

# Filler cells only. The platform's list adds decap cells, which carry Metal1 inside the cell beyond
# the rails; the fill step places them after detailed routing, with no check against the router's
# Metal1 at the pins beside them. The plain fillers carry the rails alone.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
