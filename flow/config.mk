# certa_ctrl through the kit's stock OpenROAD flow (ORFS, platform ihp-sg13g2): synthesis (Yosys with
# read_slang), floorplan, placement, clock tree, global and detailed routing. Called by flow/run.sh, which
# sets WORK_HOME (build/flow), NUM_CORES = 1 and FLOW_ROOT (the project's root); the derated timing of the
# routed block at each corner is flow/sta.tcl's, not the flow's.

export DESIGN_NAME     = certa_ctrl
export DESIGN_NICKNAME = certa_ctrl
export PLATFORM        = ihp-sg13g2

# SystemVerilog (enum, always_ff): read with the slang front end built into Yosys
export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES = $(FLOW_ROOT)/rtl/certa_ctrl.sv
export SDC_FILE      = $(FLOW_ROOT)/flow/constraint.sdc

# Repair against both of the kit's extreme Liberty corners, not the typical one alone: the stock flow repairs
# one corner otherwise. Slow: ss, 1.08 V, 125 C (the kit's slowest); fast: ff, 1.32 V, -40 C.
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
# Hold repaired to 0.1 ns above zero: the timing of flow/sta.tcl adds a 5 % derate (early 0.95, late 1.05)
# on a clock tree of well under 1 ns, which takes a few tens of ps back from the shortest register-to-register
# paths (one state bit to the next, sync[0] to sync[1]).
export HOLD_SLACK_MARGIN  = 0.1
export SETUP_SLACK_MARGIN = 0

# 12 registers, 25 gates and a tie cell after synthesis (W = 1, rtl/certa_ctrl.sv): a fixed core that holds the
# platform's power ring (TopMetal1/2, within the 17.5 um core margin) and its TopMetal stripes (pitch 75.6 um,
# offset 13.6 um), at low utilisation.
export DIE_AREA  = 0 0 110 110
export CORE_AREA = 17.5 17.5 92.5 92.5
export PLACE_DENSITY = 0.5

# Routing tracks and global-routing adjustment: the platform's own. Tracks on the cells' grid (0.48 um in x,
# 0.42 or 0.48 um in y on Metal1 to Metal5, with a 0.3 adjustment) left Metal3 spacing violations on this
# block that the detailed router cleared only in its stubborn-tiles iterations (30 to 75 CPU-seconds more);
# with the platform's, it routes clean in its second iteration.

# Liberty's fanout limit of 8 binds the clock tree too: at most 8 sinks a leaf buffer.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Deterministic: the detailed router's seed is fixed (global placement has none); one thread (run.sh).
export OR_SEED = 42

# Nothing the figures do not need: no metal fill, no metrics reports (timing is flow/sta.tcl's).
export USE_FILL            = 0
export SKIP_REPORT_METRICS = 1
