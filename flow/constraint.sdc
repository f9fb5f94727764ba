# certa_ctrl timing constraints: the controller of the certa macro (architecture, sections 2 and 6).
# Units are the kit's Liberty units: ns and pF. Read by the flow (flow/config.mk) and by flow/sta.tcl.
current_design certa_ctrl

# CLK: the tag's 4 MHz clock (specification; architecture, section 2). The state register moves on its
# rising edge; pre_en and ready are retimed on its falling edge (architecture, section 6).
set clk_period 250.0
create_clock -name clk -period $clk_period [get_ports clk]
# Jitter of the tag's clock and its skew to the periphery's registers, which lie outside this block's tree:
# 0.2 ns on setup, 0.05 ns on hold.
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# Drives: the tag's logic drives CLK, POR_N and PD from standard cells; a 4x buffer stands for each.
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [get_ports {clk por_n pd}]

# Loads: 50 fF on each output, the gates and wire that it drives in the macro (the controller's schematic:
# pwr_on and arr_on into the power block's switch drivers, pre_en into the timing block, ready into the
# timing block, the decoder's clamp, 16 SA clears and the READY pin through 14.4 fF of wire).
set_load 0.05 [get_ports {pwr_on arr_on pre_en ready}]

# pd: the tag's logic changes PD on CLK's falling edge (architecture, section 2), half a cycle before the
# rising edge that samples it. -max 25 ns: a tenth of the period for the tag's falling-edge register and
# its wire to the macro; -min 0: PD may change right at the falling edge.
set_input_delay -clock clk -clock_fall -max 25.0 [get_ports pd]
set_input_delay -clock clk -clock_fall -min 0.0 [get_ports pd]

# por_n: the power-on reset, asynchronous (architecture, section 2): low resets every register at once,
# with no relation to CLK. Its release passes the design's own two-flip-flop synchroniser (sync); until
# sync[1] rises every other register loads its own reset value (OFF stays OFF, pre_q and ready_q stay 0),
# so a release close to a clock edge costs at most one cycle, and no removal (hold) check applies.
# Assertion and release keep a bound to every register's reset pin (recovery checked against it): 10 ns, a
# twenty-fifth of the period, counted from the pin whatever the clock tree's latency. The timer does not
# follow the registers' reset-to-output arcs, so the outputs' fall on assertion is not timed here.
set_input_delay -clock clk 0.0 [get_ports por_n]
set_max_delay 10.0 -ignore_clock_latency -from [get_ports por_n]
set_false_path -hold -from [get_ports por_n]

# pre_en, ready: retimed on CLK's falling edge; the periphery (timing block, decoder, SAs) samples them on
# the next rising edge, and READY leaves the macro to the tag. -max 25 ns: a tenth of the period for the
# periphery's gates ahead of its rising-edge registers; -min 0: they need only change after the edge that
# launches them (they are half a cycle from the rising edge).
set_output_delay -clock clk -max 25.0 [get_ports {pre_en ready}]
set_output_delay -clock clk -min 0.0 [get_ports {pre_en ready}]

# pwr_on, arr_on: change on CLK's rising edge (OFF -> WAIT, DOWN -> OFF) and drive the power block's switch
# drivers, which hold no register; VDDP and VDDA then have W = 1 cycle to settle before precharge.
# -max 25 ns: a tenth of the period for the drivers and their break-before-make of a few ns; -min 0: no
# register downstream, they need only change after the edge that launches them.
set_output_delay -clock clk -max 25.0 [get_ports {pwr_on arr_on}]
set_output_delay -clock clk -min 0.0 [get_ports {pwr_on arr_on}]

# The kit's Liberty limits fanout to 8 (default_max_fanout), clock nets too.
set_max_fanout 8 [current_design]
