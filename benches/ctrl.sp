ctrl: certa_ctrl on its routed gates: power-up with POR_N low, wake, PD down and up, VDD collapse without and with POR_N
* The controller is spice/certa_ctrl.sp, the flow's routed standard cells on transistors. The tag drives it:
* VDD from a source with microsecond and 100 ns ramps; CLK, POR_N and PD as 0/1 waveforms scaled by that VDD
* (the tag's logic runs on it), 1 ns edges, each through 7 kOhm (a small gate of the tag, as the whole-macro
* benches). CLK rises at 125 ns + k*250 ns and falls at k*250 ns.
*   0-3376 ns      power-up (design review, D8): VDD ramps 0 -> {vdd} from 0.5 to 2.5 us, CLK following
*                  it, POR_N low; POR_N released 1 ns after the rising edge at 3375 ns (edge 0 of the wake,
*                  the worst case of architecture section 6): READY first high on edge 6 (W = 1).
*   5000, 6000 ns  PD rises, then falls, 0.1 ns after those falling edges; the wake after PD counts its
*                  edges from the rising edge at 5875 ns.
*   7250 ns        VDD collapses without POR_N (to 0 in 100 ns; POR_N is high, so it falls with the rail):
*                  the outputs can only follow the rail. POR_N is taken low at 8250 ns, VDD returns at
*                  8350-8450 ns with POR_N low, and POR_N is released 1 ns after the rising edge at 8875 ns.
*   10500 ns       VDD collapses as the pins require: POR_N falls as VDD crosses 0.85 V (at the time the
*                  ramp gives; a detector on v(vdd) in a B-source stopped ngspice there, Design failures).
*   11000-18500 ns the standby cost (design review, D13): VDD returns at 11000-11100 ns with POR_N low,
*                  POR_N is released 1 ns after the rising edge at 11625 ns, READY from 13000 ns. READY with
*                  CLK running: VDD's charge over the four whole cycles 13310-14310 ns, each boundary in CLK's
*                  low phase; CLK stopped low at 14330 ns, the static current averaged over 14500-15500 ns.
*                  PD rises 0.1 ns after the falling edge at 15500 ns and CLK restarts at 15550 ns, low:
*                  READY falls, OFF from the edge at 15875 ns. OFF with PD = 1 and CLK running: the four
*                  cycles 16060-17060 ns; CLK stopped low at 17080 ns, the static current over 17500-18500 ns.
*                  The energy of a cycle is VDD times the charge from VDD over whole cycles, over 4; the
*                  static current is VDD's. The charge is the measure's integral of i(vvdd) over the run's
*                  time points: two runs of one netlist that ended at different times differed by 2.4 fJ a
*                  cycle in OFF; an integrator node on VDD's current stopped the run at slow (Design failures).
*                  CLK, POR_N and PD come from the bench's own sources, not VDD.
* Each output carries 50 fF, the flow's set_load and above each output's load in the macro (gates at
* 1.7 fF/um, scripts/tables/mos_dc.csv, and wire at 0.24 fF/um): pwr_on 3.9 um of gate in the power
* block's header driver and certa_io's clamp inverter (7 fF) and about 100 um of wire, 31 fF; arr_on 1.05 um
* in the power block's shifter (2 fF) and 100 um, 26 fF; pre_en 1.5 um in certa_timing (3 fF) and 20 um,
* 8 fF; ready 14.1 um in certa_timing, certa_rowdec and 16 SAs (24 fF) and certa_core's 14.4 fF, 43 fF.
* The flow's output cells (sg13g2_buf_1) give, into 50 fF at slow (`signoff sim signoff/certa.toml ctrl
* --corner slow`): 10-90 % rise 759-763 ps and fall 608-609 ps on every output, 1.93 ns from CLK's rising
* edge to pwr_on and 1.85 ns from its falling edge to ready, against a half cycle of 125 ns.
* pwrup_out_pct (design review, D8): the largest of the four outputs over the power-up, from 0 until POR_N's
* release, as a percentage of VDD, with VDD taken as at least 0.3 V: below 0.3 V, under a threshold of the
* kit's MOS, no gate downstream can act on an output, so an output under 30 mV counts as under 10 %; the
* ratio to a rail of a few mV would mean nothing. return_out_pct: the same as VDD returns after the collapse
* without POR_N, with POR_N low; the flip-flops keep the state that collapse left on their nodes and drive
* it out before the reset, two buffers behind the pin, can act (90 % at typical; no row: the pins require
* POR_N low before VDD falls under 0.85 V, Design failures).

xctrl clk por_n pd pwr_on arr_on pre_en ready vdd 0 certa_ctrl
cpwr pwr_on 0 50f
carr arr_on 0 50f
cpre pre_en 0 50f
crdy ready 0 50f

* VDD: its ramps as in the schedule above (with the rectifier's 1 kOhm and 100 pF in series, ngspice stopped
* at the 0.85 V detector's edge; Design failures, the controller)
vvdd vdd 0 pwl(0 0 500n 0 2500n {vdd} 7250n {vdd} 7350n 0 8350n 0 8450n {vdd} 10500n {vdd} 10600n 0
+ 11000n 0 11100n {vdd})
* the tag's pins: logic levels scaled by its VDD, through 7 kOhm; clkon stops CLK in its low phase
vclkl clk_l 0 pulse(0 1 124.375n 1.25n 1.25n 123.75n 250n)
vclkon clkon 0 pwl(0 1 14330n 1 14340n 0 15550n 0 15560n 1 17080n 1 17090n 0)
vporl por_l 0 pwl(0 0 3375.375n 0 3376.625n 1 8249.375n 1 8250.625n 0 8875.375n 0 8876.625n 1
+ {10499.375n+100n*(vdd-0.85)/vdd} 1 {10500.625n+100n*(vdd-0.85)/vdd} 0 11625.375n 0 11626.625n 1)
vpdl pd_l 0 pwl(0 0 4999.475n 0 5000.725n 1 5999.475n 1 6000.725n 0 15499.475n 0 15500.725n 1)
bclk clk_s 0 v=v(vdd)*v(clk_l)*v(clkon)
bpor por_s 0 v=v(vdd)*v(por_l)
bpd pd_s 0 v=v(vdd)*v(pd_l)
rclk clk_s clk 7k
rpor por_s por_n 7k
rpd pd_s pd 7k

* Time points: with no XSPICE device ngspice keeps its own trtol (7). trtol = 1 stays: at 7 pwrup_out_pct
* moved 9.5 % at typical and 10.3 % at slow under gear, 17 % at slow under trap. On the clock-gated netlist
* trap with reltol 1e-4 stopped at sf ('timestep too small', node xctrl.x_15_.net1), trap with reltol 3e-5 at
* typical and slow, gear with reltol 1e-4 at fs; gear with reltol 3e-5 ran at all five corners, within 0.9 %
* of trap's pwrup_out_pct at typical (Design failures, the controller).
.option method=gear reltol=3e-5 trtol=1

.control
set num_threads=1
save v(vdd) v(clk) v(por_n) v(pd) v(pwr_on) v(arr_on) v(pre_en) v(ready) i(vvdd)
tran 1n 18500n 0 20n uic
meas tran vrail find v(vdd) at=3000n
let vh = vrail/2
let vlo = 0.1*vrail
let vhi = 0.9*vrail
let period = 250e-9
* rising edge 0 of the wake after power-up, and its POR_N release
meas tran t_e0 when v(clk)=$&vh rise=1 td=3350n
let t_release = t_e0 + 1e-9
* power-up: every output against VDD (at least 0.3 V), from 0 to POR_N's release; the same as VDD returns
* after the collapse without POR_N
let omax = v(pwr_on)
let omax = omax + (v(arr_on) - omax)*(v(arr_on) gt omax)
let omax = omax + (v(pre_en) - omax)*(v(pre_en) gt omax)
let omax = omax + (v(ready) - omax)*(v(ready) gt omax)
let vfloor = v(vdd) + (0.3 - v(vdd))*(v(vdd) lt 0.3)
let out_pct = 100*omax/vfloor
meas tran pwrup1_pct max out_pct from=0 to=3376n
meas tran return_pct max out_pct from=8250n to=8876n
meas tran pwrup1_pwr_on max v(pwr_on) from=0 to=3376n
meas tran pwrup1_arr_on max v(arr_on) from=0 to=3376n
meas tran pwrup1_pre_en max v(pre_en) from=0 to=3376n
meas tran pwrup1_ready max v(ready) from=0 to=3376n
* wake from POR_N
meas tran t_pwr_on when v(pwr_on)=$&vh rise=1 td=3376n
meas tran t_pre_rise when v(pre_en)=$&vh rise=1 td=3376n
meas tran t_pre_fall when v(pre_en)=$&vh fall=1 td=3376n
meas tran t_rdy_rise when v(ready)=$&vh rise=1 td=3376n
* ready as the periphery samples it at rising edges 5 and 6
let t_e5 = t_e0 + 5*period
let t_e6 = t_e0 + 6*period
meas tran ready_e5 find v(ready) at=$&t_e5
meas tran ready_e6 find v(ready) at=$&t_e6
* output edges into 50 fF, 10-90 %: rises in the wake, falls in the power-down by PD
meas tran t_pwr_10r when v(pwr_on)=$&vlo rise=1 td=3376n
meas tran t_pwr_90r when v(pwr_on)=$&vhi rise=1 td=3376n
meas tran t_arr_10r when v(arr_on)=$&vlo rise=1 td=3376n
meas tran t_arr_90r when v(arr_on)=$&vhi rise=1 td=3376n
meas tran t_pre_10r when v(pre_en)=$&vlo rise=1 td=3376n
meas tran t_pre_90r when v(pre_en)=$&vhi rise=1 td=3376n
meas tran t_pre_90f when v(pre_en)=$&vhi fall=1 td=3376n
meas tran t_pre_10f when v(pre_en)=$&vlo fall=1 td=3376n
meas tran t_rdy_10r when v(ready)=$&vlo rise=1 td=3376n
meas tran t_rdy_90r when v(ready)=$&vhi rise=1 td=3376n
meas tran t_rdy_90f when v(ready)=$&vhi fall=1 td=5000n
meas tran t_rdy_10f when v(ready)=$&vlo fall=1 td=5000n
meas tran t_pwr_90f when v(pwr_on)=$&vhi fall=1 td=5000n
meas tran t_pwr_10f when v(pwr_on)=$&vlo fall=1 td=5000n
meas tran t_arr_90f when v(arr_on)=$&vhi fall=1 td=5000n
meas tran t_arr_10f when v(arr_on)=$&vlo fall=1 td=5000n
* CLK at the pin to the output at half VDD: edge 3 to pwr_on, the falling edge after edge 5 to ready
let t_e3m = t_e0 + 3*period - 2e-9
let t_f5 = t_e0 + 5.5*period - 2e-9
meas tran t_clk3 when v(clk)=$&vh rise=1 td=$&t_e3m
meas tran t_clkf5 when v(clk)=$&vh fall=1 td=$&t_f5
* power-down by PD and the wake after it
meas tran t_rdy_fall when v(ready)=$&vh fall=1 td=5000n
meas tran t_pwr_off when v(pwr_on)=$&vh fall=1 td=5000n
meas tran t_pwr_on2 when v(pwr_on)=$&vh rise=1 td=6000n
meas tran t_rdy_rise2 when v(ready)=$&vh rise=1 td=6000n
* VDD at 0 with the logic still in READY (no POR_N), then reset with VDD back up
meas tran vdd_dead max v(vdd) from=7750n to=8250n
meas tran max_pwr_on_dead max v(pwr_on) from=7750n to=8250n
meas tran max_arr_on_dead max v(arr_on) from=7750n to=8250n
meas tran max_pre_en_dead max v(pre_en) from=7750n to=8250n
meas tran max_ready_dead max v(ready) from=7750n to=8250n
meas tran end_pwr_on_dead find v(pwr_on) at=8250n
meas tran end_ready_dead find v(ready) at=8250n
let over_rail = v(pwr_on) - v(vdd)
meas tran max_over_rail max over_rail from=7250n to=8250n
meas tran max_pwr_on_reset max v(pwr_on) from=8550n to=8850n
meas tran max_arr_on_reset max v(arr_on) from=8550n to=8850n
meas tran max_pre_en_reset max v(pre_en) from=8550n to=8850n
meas tran max_ready_reset max v(ready) from=8550n to=8850n
* second wake from POR_N, then VDD collapsing with POR_N
meas tran t_e0b when v(clk)=$&vh rise=1 td=8850n
meas tran t_rdy_rise3 when v(ready)=$&vh rise=1 td=8876n
meas tran max_pwr_on_por max v(pwr_on) from=10700n to=11000n
meas tran max_arr_on_por max v(arr_on) from=10700n to=11000n
meas tran max_pre_en_por max v(pre_en) from=10700n to=11000n
meas tran max_ready_por max v(ready) from=10700n to=11000n
* the standby cost: READY and OFF, CLK running and stopped
meas tran q_ready_cyc integ i(vvdd) from=13310n to=14310n
meas tran i_ready_stop avg i(vvdd) from=14500n to=15500n
meas tran q_off_cyc integ i(vvdd) from=16060n to=17060n
meas tran i_off_stop avg i(vvdd) from=17500n to=18500n
meas tran sb_ready_lo min v(ready) from=13250n to=15500n
meas tran sb_pwr_on_lo min v(pwr_on) from=13250n to=15500n
meas tran sb_ready_hi max v(ready) from=16000n to=18500n
meas tran sb_pwr_on_hi max v(pwr_on) from=16000n to=18500n

* edge numbers after POR_N release: pwr_on changes on a rising edge (the edge that moved it);
* ready changes on a falling edge (the first rising edge that sees it)
let pwrup_out_pct = pwrup1_pct
let return_out_pct = return_pct
let pwrup_pwr_on_mv = pwrup1_pwr_on*1e3
let pwrup_arr_on_mv = pwrup1_arr_on*1e3
let pwrup_pre_en_mv = pwrup1_pre_en*1e3
let pwrup_ready_mv = pwrup1_ready*1e3
let edge_pwr_on = floor((t_pwr_on - t_e0)/period)
let edge_ready_first = ceil((t_rdy_rise - t_e0)/period)
let wake_pwr_on_us = (t_pwr_on - t_release)*1e6
let wake_pre_en_us = (t_pre_rise - t_release)*1e6
let wake_pre_en_fall_us = (t_pre_fall - t_release)*1e6
let wake_ready_us = (t_rdy_rise - t_release)*1e6
let wake_first_access_us = (t_e0 + edge_ready_first*period - t_release)*1e6
* PD: rises at 5000 ns; edges after PD falls (6000 ns) are numbered from the rising edge at 5875 ns
let pd_ready_fall_ns = (t_rdy_fall - 5000e-9)*1e9
let pd_pwr_off_ns = (t_pwr_off - 5000e-9)*1e9
let pdwake_edge_pwr_on = floor((t_pwr_on2 - 5875e-9)/period)
let pdwake_edge_ready_first = ceil((t_rdy_rise2 - 5875e-9)/period)
let pdwake_ready_us = (t_rdy_rise2 - 6000e-9)*1e6
let pwr_on_rise_ps = (t_pwr_90r - t_pwr_10r)*1e12
let pwr_on_fall_ps = (t_pwr_10f - t_pwr_90f)*1e12
let arr_on_rise_ps = (t_arr_90r - t_arr_10r)*1e12
let arr_on_fall_ps = (t_arr_10f - t_arr_90f)*1e12
let pre_en_rise_ps = (t_pre_90r - t_pre_10r)*1e12
let pre_en_fall_ps = (t_pre_10f - t_pre_90f)*1e12
let ready_rise_ps = (t_rdy_90r - t_rdy_10r)*1e12
let ready_fall_ps = (t_rdy_10f - t_rdy_90f)*1e12
let clk_to_pwr_on_ps = (t_pwr_on - t_clk3)*1e12
let clk_to_ready_ps = (t_rdy_rise - t_clkf5)*1e12
let ready_e5_v = ready_e5
let ready_e6_v = ready_e6
let dead_vdd_mv = vdd_dead*1e3
let dead_pwr_on_mv = max_pwr_on_dead*1e3
let dead_arr_on_mv = max_arr_on_dead*1e3
let dead_pre_en_mv = max_pre_en_dead*1e3
let dead_ready_mv = max_ready_dead*1e3
let dead_end_pwr_on_mv = end_pwr_on_dead*1e3
let dead_end_ready_mv = end_ready_dead*1e3
let collapse_pwr_on_over_rail_mv = max_over_rail*1e3
let reset_pwr_on_mv = max_pwr_on_reset*1e3
let reset_arr_on_mv = max_arr_on_reset*1e3
let reset_pre_en_mv = max_pre_en_reset*1e3
let reset_ready_mv = max_ready_reset*1e3
let wake2_edge_ready_first = ceil((t_rdy_rise3 - t_e0b)/period)
let porcollapse_pwr_on_mv = max_pwr_on_por*1e3
let porcollapse_arr_on_mv = max_arr_on_por*1e3
let porcollapse_pre_en_mv = max_pre_en_por*1e3
let porcollapse_ready_mv = max_ready_por*1e3
print pwrup_out_pct return_out_pct pwrup_pwr_on_mv pwrup_arr_on_mv pwrup_pre_en_mv pwrup_ready_mv
print edge_pwr_on edge_ready_first wake_pwr_on_us wake_pre_en_us wake_pre_en_fall_us wake_ready_us wake_first_access_us
print pd_ready_fall_ns pd_pwr_off_ns pdwake_edge_pwr_on pdwake_edge_ready_first pdwake_ready_us
print pwr_on_rise_ps pwr_on_fall_ps arr_on_rise_ps arr_on_fall_ps pre_en_rise_ps pre_en_fall_ps ready_rise_ps ready_fall_ps
print clk_to_pwr_on_ps clk_to_ready_ps ready_e5_v ready_e6_v
print dead_vdd_mv dead_pwr_on_mv dead_arr_on_mv dead_pre_en_mv dead_ready_mv
print dead_end_pwr_on_mv dead_end_ready_mv collapse_pwr_on_over_rail_mv
print reset_pwr_on_mv reset_arr_on_mv reset_pre_en_mv reset_ready_mv
print wake2_edge_ready_first porcollapse_pwr_on_mv porcollapse_arr_on_mv porcollapse_pre_en_mv porcollapse_ready_mv
* the standby cost; standby_state_ok = 1 when READY and pwr_on stayed above 90 % of VDD through the READY
* windows and under 10 % through the OFF ones
let e_ready_cycle_fj = abs(q_ready_cyc)*vrail/4*1e15
let i_ready_stop_na = abs(i_ready_stop)*1e9
let e_off_cycle_fj = abs(q_off_cyc)*vrail/4*1e15
let i_off_stop_na = abs(i_off_stop)*1e9
let standby_state_ok = (sb_ready_lo gt vhi)*(sb_pwr_on_lo gt vhi)*(sb_ready_hi lt vlo)*(sb_pwr_on_hi lt vlo)
print e_ready_cycle_fj i_ready_stop_na e_off_cycle_fj i_off_stop_na standby_state_ok
.endc
.end
