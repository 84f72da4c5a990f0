# majclk_ctrl on sg13g2_stdcell through OpenROAD-flow-scripts (platform ihp-sg13g2).
# Run by flow/Makefile (`make -C flow WORK=...`), never from inside $(FLOW_HOME).
# FLOW_DIR is this folder, set by flow/Makefile.

export DESIGN_NAME     = majclk_ctrl
export DESIGN_NICKNAME = majclk_ctrl
export PLATFORM        = ihp-sg13g2

# The RTL in rtl/files.f's order (the package first), read by Yosys's built-in slang frontend.
RTL_DIR := $(abspath $(FLOW_DIR)/../rtl)
export VERILOG_FILES      = $(addprefix $(RTL_DIR)/,$(shell cat $(RTL_DIR)/files.f))
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(FLOW_DIR)/constraint.sdc
# registers keep the RTL's encoding (no FSM extraction and recoding): the gate-level bench
# (benches/logic_gl.py) reads the routed netlist's registers by their RTL names and values
export SYNTH_ARGS         = -nofsm
# the SDC sets its periods through Tcl variables, which the platform's period sniffing can't read:
# ABC maps for the fastest clock (clk4, 2.5 ns)
export ABC_CLOCK_PERIOD_IN_PS = 2500

# ---- corners: the stock flow repairs one corner unless told of both ----
# slow: 1.08 V 125 C (setup); fast: 1.32 V -40 C (hold)
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
# some hold margin, so that the repaired hold survives the routed parasitics
export HOLD_SLACK_MARGIN  = 0.05
export SETUP_SLACK_MARGIN = 0.05

# ---- floorplan: a small die ----
# about 3,800 cells (57,100 um2 after the flow); 45% leaves room for the repair buffers and
# the routing of the three trees (49% placed in the end, a 378 um square die)
export CORE_UTILIZATION  = 45
export CORE_ASPECT_RATIO = 1
# the platform's 17.5 um margin holds the power rings
export PLACE_DENSITY     = 0.60
# the platform's tracks miss the cells' grid: 0.48 in x and 0.42 in y on Metal1 to Metal5
export MAKE_TRACKS    = $(FLOW_DIR)/make_tracks.tcl
# and a layer adjustment of 0.3 for global routing
export FASTROUTE_TCL  = $(FLOW_DIR)/fastroute.tcl

# ---- clock tree: Liberty's fanout limit of 8 binds the tree too ----
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# ---- fill: no decap cells (placed before detailed routing, plain fills are clean) ----
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# two threads: the machine is shared
export NUM_CORES = 2
