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
# Hold repaired to zero, no margin: no hold delay cell more than hold needs. flow/sta.tcl's 5 % derate (early
# 0.95, late 1.05) takes back a few ps from the shortest register-to-register paths (sync[0] to sync[1]) on this
# small clock tree, and its hold slack stays positive at both corners (flow bench). With a 0.1 ns margin the
# flow inserted a delay cell (sg13g2_dlygate4sd3_1, 8 MOS) on sync[0] to sync[1].
export HOLD_SLACK_MARGIN  = 0
export SETUP_SLACK_MARGIN = 0

# 7 registers, a clock gate, 15 gates and a tie cell after synthesis (W = 1, rtl/certa_ctrl.sv): a fixed core
# that holds the platform's power ring (TopMetal1/2, within the 17.5 um core margin) and its TopMetal stripes (pitch 75.6 um,
# offset 13.6 um), at low utilisation.
export DIE_AREA  = 0 0 110 110
export CORE_AREA = 17.5 17.5 92.5 92.5
export PLACE_DENSITY = 0.5

# Routing tracks and global-routing adjustment: the platform's own. Tracks on the cells' grid (0.48 um in x,
# 0.42 or 0.48 um in y on Metal1 to Metal5, with a 0.3 adjustment) left Metal3 spacing violations on this
# block that the detailed router cleared only in its stubborn-tiles iterations (30 to 75 CPU-seconds more);
# with the platform's, it routes clean in its second iteration.

# No port buffers: the registers drive the outputs and the inputs drive their gates directly. An output changes
# only on a wake or a power-down, so its buffer cost leakage and transistors and saved nothing; state[2] drives
# both pwr_on and arr_on (flow/cdl.tcl and scripts/ctrl_netlist.py join the two pins of that net), 100 fF of
# set_load, with 10-90 % edges of about 1.2 ns at typical in the ctrl bench, against a half cycle of 125 ns.
export DONT_BUFFER_PORTS = 1

# Clock tree: a handful of sinks at 4 MHz needs no strong buffers, so only the kit's smallest, sg13g2_buf_1, and
# no dummy load for balancing. Liberty's fanout limit of 8 binds the clock tree too: at most 8 sinks a buffer.
# The stock tree (three sg13g2_buf_4 and a dummy load) toggled on every CLK edge whatever the state.
# CTS_ARGS replaces the flow's own argument list, so the distance and cluster size are set here. For the 7 sinks
# (5 registers and the two clock inverters of the falling-edge ones) the H-tree still takes a root and two leaf
# buffers; a cluster diameter of 200 um, or no sink clustering, gave the same tree.
export CTS_ARGS = -sink_clustering_enable -repair_clock_nets -distance_between_buffers 100 \
                  -sink_clustering_size 8 -buf_list sg13g2_buf_1 -dont_use_dummy_load

# Deterministic: the detailed router's seed is fixed (global placement has none); one thread (run.sh).
export OR_SEED = 42

# Nothing the figures do not need: no metal fill, no metrics reports (timing is flow/sta.tcl's).
export USE_FILL            = 0
export SKIP_REPORT_METRICS = 1
