# Controller slips (design review, case D5)

Eleven single slips in the controller's RTL, each a deliberate test bug kept as a patch on
rtl/certa_ctrl.sv. `make slips` (tests/slips/run.sh) applies each to a fresh scratch copy under
build/slips/, runs the logic bench and the reset test there (benches/logic.sh), and prints one line a
slip, caught (by which check) or missed, then a total. It is outside CI and gates nothing; a slip that is
missed stays here, listed with its reason (a `Missed:` line in its patch, which the target prints).

`make slips` on the clock-gated W = 1 controller (binary states, pwr_on and arr_on its state[2])
printed 11 of 11 caught (11 by the logic bench, 5 by the reset test), the table below; slips 4, 6, 8 and 11
act differently from the ungated controller's, as their patches say. The ungated W = 1 controller had
given 11 of 11 too (11 and 5). With the benches and model of the W = 2 controller, the same patches gave 4 of 11 (sync and state
left out of reset, PD ignored in READY, PD an edge late), the reset test none.

| Slip | Caught by (`make slips`) |
|---|---|
| 01 READY reset synchronously on gclk's fall | logic bench: por_mid_access, vdd_collapse, reset_outputs, reset_registers; reset test: 6 unknown bits |
| 02 READY left out of reset | logic bench: por_mid_access, vdd_collapse, reset_outputs, reset_registers; reset test: 6 unknown bits |
| 03 sync left out of reset | logic bench: wake_edge (READY at edge 4), first_access, readback, not_ready, retention, por_mid_access, vdd_collapse, reset_registers |
| 04 state (and with it pwr_on, arr_on) left out of reset | logic bench: wake_edge, first_access, readback, not_ready, retention, por_mid_access, vdd_collapse, reset_outputs, reset_registers; reset test: 26 unknown bits |
| 05 count left out of reset | logic bench: reset_registers only. OFF -> WAIT loads the counter before WAIT reads it (and with W = 1 WAIT does not read it), so no pin shows this slip; only the check of the controller's registers in reset sees it |
| 06 switch enable state[2] left out of reset | logic bench: wake_edge, first_access, readback, not_ready, retention, por_mid_access, vdd_collapse, reset_outputs, reset_registers; reset test: 20 unknown bits |
| 07 pre_q left out of reset | logic bench: reset_outputs, reset_registers; reset test: 9 unknown bits |
| 08 pre_en released a cycle late (with the gate: held through READY) | logic bench: first_access, readback, not_ready, pd_edge, retention, por_mid_access, vdd_collapse, vret_lost, pre_ready |
| 09 pre_en never released | logic bench: first_access, readback, not_ready, pd_edge, retention, por_mid_access, vdd_collapse, vret_lost, pre_ready |
| 10 PD ignored in READY | logic bench: wake_edge, first_access, not_ready, pd_edge |
| 11 PD acted on an edge late | logic bench: pd_edge |
