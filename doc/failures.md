# Design failures

Each design attempt that failed, with its cause and its fix. Figures name the run that made them.

## certa_power

1. **VMAX sagged to 0.52-0.56 V in ACTIVE with the selector as planned.** At VDD = 0.9 V and VRET = 0.7 V
   the VDD-to-VMAX PMOS has only 0.2 V of gate drive (about 1-2 nA at typical, 0.05 nA at slow), but every
   switch edge takes 10-40 fC from VMAX, so VMAX's loads are not leakage only. The off switch gates then sat
   270-380 mV under their sources and VDDA took 286 ns to settle. A larger capacitor does not help: the same
   weak device must recharge it when VDD returns. Fix: a VDD-up assist PMOS from VDD to VMAX (2u/0.5u) gated
   by `vdead`, a VMAX-domain inverter of VDD (0 while VDD is up, VMAX when it is dead); it adds about 9 pA of
   retention leakage at typical, counted twice. Run: `signoff sim <block config> power --corner typical`
   (benches/power.sp).
2. **1.4-5 nA of decaying current into VDD in retention.** The VDD collapse coupled the header's gate about
   0.26 V below VSS, and it crept back over microseconds. Fix: an NMOS pulls the header gate to VSS and a
   second one clamps VDDP, both while `vdead` is high; I(VDD) fell to 0.12 nA at typical.
3. **Retention leakage at fast from long-channel NMOS.** In this kit a long NMOS leaks more than a short one
   (17 pA/um at L = 0.13 um, 216 pA/um at L = 1 um, typical, 0.7 V: scripts/tables), so the long delay
   devices of the break-before-make drivers that are off in retention leaked. Fix: those NMOS are short or
   stacked; the block's retention current at fast fell from 17.1 nA to 9.25 nA.

## certa_bitcell and its margin benches

1. **Read SNM at fast, 0.9 V, under its 80 mV design target with a pull-down/access width ratio of 2.**
   Pull-down 0.30 um: 60.5 mV mean - 3 sigma (the 50 mV limit met, the target not); 0.40 um gave 78.0 mV.
   Fix: pull-down 0.45 um (ratio 3), 85.8 mV; the cell's leakage at typical rose from 7.9 to 10.5 pA.
   Run: `signoff sim signoff/certa.toml rsnm --corner fast --at vdd=0.9 --samples 50`.
2. **Write margin and leakage with the pull-up at L = 0.3 um.** L = 0.5 um raised the write margin at slow
   from 156.7 to 176.0 mV (at ratio 2) and cut the PMOS's off current; hold SNM fell by about 6 mV.
3. **SNM bench counted a region outside the butterfly as a lobe (high reading).** The first version took the
   largest gap of each sign over the whole sweep; with a read-disturbed low level the curves part again
   beyond the stable points. Read SNM at fast read 93 mV where the true value was 60.5 mV, and a cell with a
   2x-wide access device read 168 mV against 78 mV by brute force. Fix: lobes only between crossings of the
   two curves, and a stretch that reaches a sweep end is discarded. Checked against a brute-force largest
   square on a 2 mV grid: 121.6 vs 120 mV and 78.8 vs 78 mV (read, fast), 277.9 vs 276 mV (hold, fast).
4. **Hold SNM read 0 mV after that fix.** In hold the stable points sit exactly at the sweep's ends. Fix: sweep
   to |q - qb| = 1.06 VDD so that each corner is a real crossing.
5. **Table script:** an FO4 instance shared a name with a table device ("device already exists"); the DC
   sweep's column is `v-sweep`, not `v(sw)`; Cgg came out negative from the gate source's current direction
   (magnitude taken); argparse printed usage and the error on two lines (one line, exit 2, now).

## certa_ctrl

1. **A d_cosim model defined twice.** ngspice takes the first definition, which had a bad path, and gave only
   warnings. Fix: the model is defined once, at the top level of spice/certa.sp, where signoff resolves
   $ROOT; a subcircuit's text is copied unchanged, so the model cannot live in the cell.
2. **Controller outputs after a VDD collapse without POR_N stay 23-259 mV for a microsecond or more**
   (slow worst): the 50 fF on each output can drain only through the output PMOS into the dead rail. Not
   a failure of the macro: the POR_N pin rule brings every output to 0 before the rail dies, and the switch
   drivers fall to retention by themselves (certa_power; row `power_collapse_retains`).
3. **The routed netlist's inserted cells had no supply.** OpenROAD's write_cdl gives the 14 cells the flow
   adds after synthesis (input and output buffers, clock buffers and the clock-tree load, the placement
   buffer on the reset, the hold delay, the cloned clock inverters) `_unconnected_N` on VDD and VSS. Fix:
   scripts/ctrl_netlist.py ties every cell's VDD and VSS pins to the block's vdd and vss by pin name, and
   refuses a net with no driver or two.
4. **'Timestep too small' as POR_N's 0.85 V detector acts** (ctrl bench, the collapse with POR_N, node
   xctrl.x_26_.b): with POR_N taken from a B-source of v(vdd) (tanh, 5 or 20 mV wide, or a switch with
   hysteresis) and VDD on the rectifier's 1 kOhm and 100 pF, gear stopped where the reset began, with
   reltol 1e-4 or 1e-3, gmin, abstol, cshunt, rshunt, itl4 or maxord changed, and at a 1 ns largest step; a
   10 ps largest step or trap ran through. With VDD from an ideal ramp gear ran through, and trap at
   trtol = 7 stopped there.
   Fix: VDD from a source with its ramps, and POR_N's fall at the time the ramp crosses 0.85 V, a PWL corner
   (ngspice then steps onto it), as the first cut's bench did.
5. **trtol = 7 (ngspice's own once d_cosim is gone) moved the power-up figure by 9.5-17 %.** pwrup_out_pct
   read 5.18 against 5.67 % at typical and 2.88 against 3.17 % at slow under gear, and 2.61 against 3.15 %
   at slow under trap; the other figures moved by under 2 % (the edges) apart from sub-uV leftovers. Gear with
   trtol = 1 then stopped at slow ('timestep too small' at 9.624 us, the second wake's third CLK edge, node
   xctrl._10_). Fix: `.option method=trap reltol=1e-4 trtol=1` in benches/ctrl.sp; it ran at typical, slow
   and fast and read within 1.2 % of gear at typical. The whole-macro decks run gear: the same stop may meet
   them.
6. **VDD returning after a collapse without POR_N drives the outputs to 90-100 % of VDD** (ctrl bench,
   `return_out_pct`: 89.9 % typical, 99.8 % slow, 12.6 % fast), with POR_N low. The flip-flops keep the
   collapse's state on their nodes (pwr_on still at 20-137 mV after 0.5 us at 0 V); as VDD comes back they
   drive it out before the reset, two buffers behind the POR_N pin, powers up. Tying RESET_B straight to the
   pin on a scratch copy of the netlist only brought it to 73 % at typical. Not fixed: the pins require POR_N
   low before VDD falls under 0.85 V, and the power-up from a dead controller (row `ctrl_powerup_outputs`)
   stays under 10 %. A fix would need the state cleared while VDD falls, or outputs that cannot rise before
   the reset acts. With no port buffers (POR_N straight to every RESET_B) and the clock-gated netlist, the
   ctrl bench read 36.3 % at typical, 53.6 % at slow and 19.4 % at fast.
7. **Two bench runs simulated the committed d_cosim netlist.** A `signoff sim` started while another run of
   the same clone was going, with benches/ctrl.sp swapped for a variant, read spice/certa_ctrl.sp as it stood
   in the last commit (its run folder's cells.spice held the d_cosim cell), not the working file; the cause
   was not found. Fix: the netlist was committed, and each run's cells.spice was checked for the standard
   cells before its figures were used.

8. **The routed controller on the raw clock cost the standby rows** (design review, D13). The stock flow's
   netlist (50 cells, 564 MOS: 12 flip-flops, port buffers, three sg13g2_buf_4 in the clock tree and a dummy
   load, a hold delay cell) put the wakeup bench at typical at 362.7 fJ an idle cycle against 121.2 with the
   ideal controller (row idle_cycle_energy, at most 151) and the ACTIVE idle current at 17.69 against 12.70 nA
   (row active_idle_current, at most 15.9). Fix: a latch-based clock gate on the registers (kit cell
   sg13g2_lgcp_1), shut in READY with PD = 0 and in OFF with PD = 1; binary states with the switch enable as
   state bit 2 (no register of its own); the wait counter dropped by the flow at W = 1; no port buffers, a
   clock tree of sg13g2_buf_1 with no dummy load, no hold margin (flow/config.mk): 27 cells, 336 MOS.
   `signoff sim signoff/certa.toml wakeup --corner typical`: 127.6 fJ and 15.46 nA, both met; wake-up
   1.505 us, 0 wrong bits. On the way, the gate alone on the 10-register binary controller gave 53 cells
   and 558 MOS (8.4 nA of Liberty leakage at 1.2 V, typical, against 9.3 for the stock netlist), and with
   the counter dropped as well 34 cells (5.8 nA); the ctrl bench at typical read 1.61 nA static in READY
   there against 1.34 nA for the final netlist. The flow's area-oriented mapping (ABC_AREA = 1) gave 5.2
   against 5.1 nA and was not kept.
9. **OFF current over its row with the gated controller** (`signoff sim signoff/certa.toml supply --corner
   typical`, with the supply bench remade by the POR_N detector fix then in progress on the main line): 5.80 nA (VDD 3.48, VRET
   2.32) against at most 4.35; the ideal controller gave 3.48 (VDD 1.16). The controller's share is about
   2.3 nA at 0.9 V (the ctrl bench: 2.72 nA static in OFF with PD = 1, 1.34 in READY), leaving 0.87 nA for it
   under the row. Not fixed: the kit's Liberty (typical, 1.2 V, 25 C) gives sg13g2_dfrbpq_1 510.5 pW (425 pA)
   and the whole netlist 6.14 nW (5.12 nA), which the bench's 2.3-2.7 nA at 0.9 V scales by about 0.5; the
   seven registers alone (three state bits, the two-stage synchroniser, the two falling-edge outputs) are
   about 1.4 nA at 0.9 V, and even a controller of five registers and no gates would be about 1.0 nA. The
   row is out of reach for any controller of this kit's standard cells; it needs the controller's own
   leakage cut by design (its supply switched off in OFF, or cells of longer or stacked devices). The three
   netlists tried against the row: the stock flow's, 8.13 nA (VDD 5.82, VRET 2.32; the same bench at
   typical, POR_N stand-in mended); the gated 27-cell one, 5.80 nA, the best; the area-oriented mapping
   (ABC_AREA = 1), 5.2 against 5.1 nA of Liberty leakage, not kept and not run in the bench. The row stays in
   signoff/pending as unmet, with 5.80 nA. Its fast twin (off_current_fast, at most 220 nA) fails for the same
   cause in the clean-clone CI: 317.8 nA at fast, 1.32 V, 70 C, against 176.2 with the ideal controller; the
   ctrl bench puts the controller's OFF current at 161.7 nA there, against the 44 nA the row leaves it. It
   stays in signoff/pending too.
10. **The ctrl bench's standby energy from the measure's integral moved by 2.4 fJ a cycle** (OFF at
    typical: 11.0 fJ from the full run, 8.6 fJ from the waveform of a run of the same netlist that ended at
    17.1 us). An integrator node (VDD's current into 1 pF through a current-controlled source) read 8.62 and
    8.63 fJ for READY and OFF at typical, but stopped the run at slow with 'timestep too small' at 13.12 us
    (node xctrl.x_15_.net1), and at 12.62 us with 10 pF. Kept: the measure's integral; the printed figures
    carry that spread.
11. **trap stopped the ctrl bench at sf on the clock-gated netlist** (clean-clone CI: 'timestep too small' at
    9.124 us, node xctrl.x_15_.net1, just before a CLK edge of the second wake). Tried at all five corners
    (`signoff sim signoff/certa.toml ctrl --corner C`): trap with reltol 3e-5 stopped at typical and slow,
    gear with reltol 1e-4 at fs; gear with reltol 3e-5 and trtol 1 ran at all five (134-142 CPU-seconds a
    corner), pwrup_out_pct 7.07 against 7.01 % for trap with reltol 1e-4 at typical (0.9 %). Where such a
    stop falls moves with any change (a 30 Ohm join of pwr_on and arr_on ran through at sf, 1 and 300 Ohm
    did not): the fix is the setting that ran everywhere, not a cause found. Fix: gear, reltol 3e-5, trtol 1.

## certa_sa

1. **Slow read of 0 through the first-cut output latch.** The reset reached the output through the 0.15 um
   keeper and an extra inverter: 1.05 ns from sae to Q at slow. Fix: the output is the latch node itself;
   set is a PMOS stack on `sn`, reset is the `dp` inverter and an NMOS stack.
2. **A built-in offset of +-17 mV from that set stack.** The set PMOS loaded `sn` alone, and with the `sn`
   device next to the output, the output's swing at firing coupled back into `sn`; dummies alone flipped it
   to -17 mV. Fix: the `sn`-gated PMOS on the supply side of the stack, a matching dummy stack on `sp` and a
   dummy inverter on `sn`; 0.1-0.4 mV without mismatch.
3. **Offset sigma 16.6-17 mV** (50.6 mV at 3 sigma at slow, just over half a 100 mV split). Fix: latch NMOS
   0.8/0.26 -> 1.2/0.26 um and PMOS 0.3/0.13 -> 0.3/0.26 um; sigma 13.4 mV at slow (`signoff sim
   signoff/certa.toml saoff --corner slow --samples 50`).
4. **Resolution at slow 0.66 ns mean, 0.73 ns worst, against the 0.5 ns design target** with the 4x sae
   driver: sae took 0.51 ns (10-90 %) on its 60-70 fF at slow. With a 0.25 ns sae edge (the block bench
   with a 20 fF load) the same SA gave 0.53 ns (set) and 0.43 ns (reset). Fix: the sae driver in
   certa_timing is now 8x unit, and the saoff bench copies it: 0.60 ns mean, 0.67 ns worst of 50 samples at
   slow (`signoff run signoff/certa.toml`, saoff, slow). Open: still above the 0.5 ns target; access
   (limit 40 ns) is not at risk.

## Whole-macro benches

1. **'Timestep too small' at 8.62495 us, at slow (wakeup) and at typical (pattern), the same instant in
   both.** The clock was a periodic PULSE; the run stopped at the start of its 35th rising ramp, 'cause
   unrecorded', and a larger iteration limit (itl4 = 100) or minbreak = 10 ps did not move it. Fix: the
   benches give CLK as explicit PWL points (scripts/gen_benches.py); the wakeup bench at slow then ran to
   its end (`signoff sim signoff/certa.toml wakeup --corner slow`: 1.754 us, 0 wrong bits).
2. **'Timestep too small' at the header's closing with reltol = 1e-3** (wakeup, slow, node
   xm.xctrl.pwr_on_b). reltol = 1e-3 ran a core deck 1.8 times as fast, but the whole macro needs the kit's
   reltol = 1e-4 (method gear), which every whole-macro bench keeps.

## certa_array layout (scripts/draw_array.py) and its extraction

1. **Replica contacts without Metal1.** `signoff run signoff/array.toml --only drc` reported 16 each of Cnt.h,
   M1.c and M1.c1 at x = 51.2 um. Cause: the mirror helper took `m = s*x` for constants that describe the
   cell's left side, so the replica's NMOS half was drawn on the right while its Metal1 stayed on the left;
   the bitcell, symmetric, had hidden the slip. Fix: `m = -s*x`; DRC 0 errors.
2. **Wrong port count in the array's own deck.** `signoff sim signoff/array.toml bl_split` stopped with
   ngspice's "Too many parameters for subcircuit type certa_sa": eight nodes for its seven ports. Fix: the
   node list of certa_sa.
3. **The layout plot.** KLayout's `save_image_with_options` refused `None` as its target box (fix:
   `db.DBox()`), monochrome drew only black frames, and 2x oversampling gave 389 kB; the plot is now 900 x 745
   at 1x, 113 kB (`make layout-png`).
4. **Storage-node preloads missed the extracted array in the whole-macro benches.** `signoff sim
   signoff/certa.toml readwrite --corner typical` stopped with ngspice's ".ic syntax error" on
   `v(xm.xcore.xarr.xr0c0.q)`: the extracted array is flat, its nets are named `xr0c0_q`, and signoff rewrites
   the schematic's dotted form only for an array instance at the deck's top level (the array's own deck and
   arrleak). Fix: the whole-macro benches name the extracted nets, `xm.xcore.xarr.xr0c0_q`, through the one
   function of scripts/gen_benches.py that writes every storage-node path.
5. **rwl no longer loaded like a WL.** The schematic's 11 fF capacitor had stood for a row's 32 access
   gates; drawn, rwl carries 3 replica gates and 1.76 fF of wire against a WL's 19.1 fF and 32 gates, so
   sae would fire early. Fix: rwl's route from the decoder to the replica column is a dummy WL, loaded in
   certa_core by 29 fF (the drawn WL's wiring and 29 gates).

6. **The replica bitline coupled into blb15.** The replica column sat beside column 15 with rbl 0.38 um
   from blb15; rbl falls on every read, and the extraction gave 5.72 fF between them (0.15 fF between bl15
   and blb15). At slow blb15, the high side of a 0 read, fell 0.28 V before sae (the datasheet's read plot,
   `signoff sim signoff/certa.toml readwrite --corner slow`). No row failed (split 629 mV), but it would
   take most of the 100 mV the SA is sized for once the split is cut (review case C5). Fix: a third tap
   column between column 15 and the replica; its vss and vdda lines shield rbl (0.16 fF), the array is
   52.76 um wide, and `signoff run signoff/array.toml` passes DRC and LVS.

## Planted faults

1. **Fault 1 (main switch driver on VDD) leaves the retention current row met.** On a patched copy,
   `signoff sim signoff/certa.toml retention --corner typical` gave 4.45 nA (row: at most 50): with the main
   switch's gate at the dead VDD, the break-before-make driver opens the retention switch as well, so the
   array sits on the dead rail (VDDA 0.24 V, 433.6 mV under VRET) and draws little. The fault is caught by
   the collapse row of the block bench (`... power --corner typical`: 486.9 mV against at most 10 mV), which
   costs about a quarter of the macro's retention bench's CPU time at each corner (17 s against 66-84 s).
2. **Fault 2 at 0.6 um did not fail the read SNM row.** An access device of 0.6 um (pull-down 0.45 um)
   still read 110.8 mV at typical and 59.2 mV at fast, 0.9 V (mean - 3 sigma of 5 samples, `signoff sim
   signoff/certa.toml rsnm --corner fast --at vdd=0.9 --samples 5` on a patched copy): the weak 0.15/0.5 um
   pull-up and the low trip point leave margin. The planted slip is an access device drawn 0.9 um, twice the
   pull-down: 36.8-46.0 mV at fast in the same five samples.

## certa_timing

1. **WL/precharge non-overlap 0.091 ns at slow on the extracted array, against at least 0.2 ns.** The
   clean-clone `.ci/run` of this change (`signoff run signoff/certa.toml`, row `wl_precharge_gap`) read
   0.299 / 0.091 / 0.364 / 0.161 / 0.457 ns at typical / slow / fast / sf / fs, against 0.666 ns at slow on the
   first cut's schematic. The small gap is the falling edge's (WL low to precharge on): the wire loads on
   the predecoder lines and the extracted WL slow the WL's fall, while the precharge comes back after a
   fixed six-stage delay of the access phase. The gap at the rising edge stayed 1.3-1.8 ns. Fix: the delay
   chain has eight long-channel stages instead of six (certa_timing); the precharge phase keeps over 120 ns.
2. **The read path's second cut (architecture, section 10): a faster sense chain alone fired sae at 490-630 mV.**
   Scratch copies of the model bench's reference deck at slow (one read of 0xA5A5 at row 15 on the extracted
   array, outside the project) with the sense chain cut from five stages to three (the access gating settled in
   sa2 before rbl falls, then detector, NAND2 and driver) and the replica column at 3, 6, 10 and 16 cells: rbl
   crossed half of VDD 0.50-0.57 ns after the data WL and sae fired 1.25-1.60 ns after it, with the least split
   at sae 490-630 mV. The replica row's rwl rises with the data WLs, and a 100 mV split at the far column takes
   about 0.45 ns from the WL, less than the detector chain alone. Fix: rle, the replica row's own enable, taken
   from pre_n two stages after it rises, so rwl leads the data WLs by the four delay stages (0.6-0.8 ns); the
   lead is gate delays, as is the chain it covers. Same scratch deck with rle: sae 0.93 ns after the WL at slow,
   least split 318 mV; 171 mV with 6 replica cells. The array keeps 3 (the larger margin to 100 mV).
3. **The WL fell 1.6 ns after sae when only wle was gated.** With wle = ...!sae the WL falls five stages later
   (wle, predecoder, NOR2, two driver stages) and the far bitline had swung fully by then (scratch deck, slow).
   Fix: each WL driver's last stage is a NOR2 with sae (certa_rowdec); the WL falls 0.46 ns after sae at slow
   and 0.31 ns at typical in the same deck.
4. **The leaner read drew more energy, not less.** Model bench at typical (`signoff sim signoff/certa.toml model
   --corner typical`, before the clock gate): the bitline restore fell from 0.211 to 0.186 pJ and the sense from
   0.211 to 0.183, but a 16x sae driver and the decoder's 17 kill gates on sae raised sae's share from 0.095 to
   0.141 pJ; the reference read 1.040 pJ against the first cut's 1.0105. Fix: the 8x sae driver of the first
   cut (access +0.09 ns at slow). The near columns still swing 0.5 V before the WL falls (the WL reaches them
   first), so the bitlines keep most of their 0.2 pJ; the 0.8 pJ target is not reached (README, results).

## Whole-macro benches on the extracted array, and the CI budget

1. **`set xtrtol` is not safe on every bench.** With the pins driven through 7 kOhm and 1 ns edges, xtrtol = 2
   stopped readwrite at fast ('timestep too small' at 1.875 us, the first access's CLK edge), xtrtol = 3
   stopped it at slow (888 ns, as the periphery powers up) and 5 at fast (2.375 us, a CLK edge); on the
   extracted array xtrtol = 2 stopped brownout at fast (2.28 us, as VDD collapses). A bench takes xtrtol
   only where it ran at every one of its corners on the extracted array (wakeup, energy, retention: 2;
   pattern: 5); readwrite and brownout keep ngspice's trtol = 1 for XSPICE. Each setting taken was run with
   and without it at each corner: no figure moved by more than 1 % (`signoff sim signoff/certa.toml BENCH
   --corner C` on each deck).
2. **'Error: time reversal in Icarus Shim VPI' voided readwrite at fast on the extracted array.** ngspice
   rejected an analog step 3.5 ps after the controller had taken CLK's falling edge (1.500386 us to
   1.500382 us); the Icarus shim reports any step back by more than one tick of the Verilog time
   precision, then 1 ps, and signoff voids a run with an error line. The controller's logic has no delay
   finer than its 30 ps model delay, so its time precision is now 10 ps (`timescale 1ns / 10ps` in both
   RTL files): a step back within one tick leaves the Verilog side where it was.
3. **Maxima through `compose ... $&x` rounded access to 10 ps.** ngspice passes `$&x` as text of six
   digits, about 10 ps at a few microseconds. Fix: maxima taken in double precision with `let`.
4. **saoff took 21 CPU-minutes of 26 for the block benches** (a 5 ps print step caps the step at 5 ps in
   each of its twelve transients a sample). A 20 ps print step took 2.7 times less and moved the offset
   sigmas by under 0.3 % (`signoff sim signoff/certa.toml saoff --corner typical,slow,fast`).
5. **A 20 ns largest step on readwrite and brownout voided both at fast.** Tried to save CPU time (trtol
   kept at 1): ngspice stopped with the controller's "XSPICE time is behind vtime" (1.50038 us against
   1.50039 us, CLK's falling edge), the d_cosim model's own check of the step back that the 10 ps
   precision hides from the shim. Not taken: readwrite and brownout keep the 5 ns largest step with which
   they ran at every corner. xtrtol = 2 on readwrite ran at typical, fast, sf and fs on the extracted
   array but gained only 1.1-1.2x, and was not taken either.
6. **bl_split took 2.3 CPU-minutes a corner** with a 2 ps print step; 5 ps took 2.7 times less and moved
   t_split_ns by under 0.3 % (`signoff sim signoff/array.toml bl_split`).

7. **readwrite measured only reads that follow an accepted cycle.** Its reads came straight after
   writes, so the accept flip-flop was still 1 at the read's edge and act followed CLK; after an idle
   cycle it is 0 and act waits for its clock to output. Found by the model bench: its reference read
   (from .ic, flip-flop at 0) took 7.829 ns at slow and the same deck with the flip-flop preloaded at 1
   7.152 ns (CLK to pre_n 2.20 against 1.53 ns; readwrite's reads gave 1.56-1.60 ns). No row failed, but
   the access row's figure was not the worst case. Fix: readwrite's second read follows an idle cycle, so
   its access is the slower of the two cases (scripts/gen_benches.py).

## Controller logic: model, self-checking bench and reset test (rtl/certa_model.sv, benches/logic.sh)

1. **READY unknown in the reset test for the first rising edge** (`sh benches/logic.sh`: unknown_outputs =
   1, READY = x at 1 ns). Cause: with POR_N low from time 0, the model's continuous assignment of the
   controller's reset (POR_N and VDD up) made its x-to-0 step before the controller's processes waited on
   it, so the asynchronous reset saw no edge and the registers stayed x until the first rising edge at
   125 ns. Fix: the model drives the controller's reset from a variable that starts high and takes its
   value once every process waits (#0), so POR_N low at time 0 resets at once; unknown_outputs = 0.
2. **The bench's Q = 0 monitor fired on zero-width steps** (failures = 1, six messages of READY = 0 with Q
   still at the last read): it judged when READY fell, before Q's assignment had run in the same time
   step. Fix: the monitor judges after the time step's other updates (#0); it still fails when Q is not
   cleared (tried on a scratch copy: Q straight from SA latches that READY's fall does not clear).
3. **The VDD-collapse check read READY first at edge 6.** The bench brought VDD back through 0.6 V, over
   the model's v_dead (0.5 V), one edge before 0.9 V, so the controller's reset was released that edge
   earlier than the bench counted. Fix: VDD returns from 0.3 V, under v_dead, straight to 0.9 V just after
   a rising edge; READY is first seen at edge 7.
4. **Icarus 13 rejects `before` as a variable name** (syntax error in the bench's read task): it is a
   keyword there. Renamed `q_before`.
5. **A read cut by POR_N after sae reached Q unseen.** Taking out the model's second cut test in a read
   gave failures = 0: the bench cut its read at 2 ns only, before sae (4.0 ns). Fix: the bench cuts a
   read before sae and another between sae and Q (4.75 ns), and checks Q = 0 after the wake; the same
   change then gave failures = 1 (por_mid_access).
6. **Model changes that the bench does not see** (each tried on a scratch copy, failures = 0): Q driven
   from the SA latches without READY's clamp (the latches are cleared when READY falls); the
   controller's ready register alone left out of reset (READY is also gated by pwr_on, which is reset); a
   write cut by POR_N completed anyway (the bench checks the other fifteen words, not the cut one, which
   the model makes unknown).
7. **The benches caught 4 of the 11 controller slips of design review D5, the reset test none.** Run: each
   patch of tests/slips/ applied to a scratch copy of the W = 2 controller with the benches of that time,
   `sh benches/logic.sh`: sync and state left out of reset, PD ignored in READY and PD acted on an edge late
   failed the logic bench; the rest gave failures = 0 and unknown_outputs = 0. Causes: the model gated
   READY with pwr_on (the macro's READY pin is the controller's ready net, with no gate), so READY kept
   through POR_N never showed; the model never read pre_en, so pre_en late or stuck high changed nothing;
   the reset test sampled only Q and READY, so pwr_on, arr_on and pre_en left unknown passed; no wake
   offered an access on its first edge. Fix: READY is the controller's ready; pre_en drives the model's
   precharge (an access while it is high raises no WL, one before the first PRE cycle finds the bitlines
   unknown); the reset test samples the controller's four outputs too; every wake offers an access on each
   edge up to edge 6 and checks edge 6 takes it; new checks on the controller's outputs and registers in
   reset and on pre_en with READY. `make slips` then printed 11 of 11 caught (11 by the logic bench, 5 by the
   reset test). The wait counter left out of reset is seen only by the check of the registers: OFF -> WAIT
   loads the counter before WAIT reads it, so no pin shows it.
8. **Planted fault 4 could not stay as it was with W = 1.** Loading the 2-bit counter with W - 1 = 0 makes
   WAIT count down through 3, 2, 1: a four-cycle wait, the wrong way (the old patch on the W = 1 controller,
   `sh benches/logic.sh`: READY first seen at edge 9, failures = 6). The rewritten patch counts the
   OFF -> WAIT edge as a wait cycle and goes from OFF straight to PRE: on a patched copy `sh
   benches/logic.sh` printed failures = 7 (READY first seen at edge 5, the accesses offered on edge 5 taken).
9. **With W = 1 the logic bench of W = 2 failed on the clean controller** (`sh benches/logic.sh`: failures =
   2, wake_edge and vdd_collapse, READY first seen at edge 6, not 7): the bench still held W = 2's edge.
   Fix: the bench expects READY first seen at edge 6 and the first access taken there.

## certa_ctrl through the OpenROAD flow (flow/run.sh)

1. **Routing tracks on the cells' grid cost the detailed router 30-75 CPU-seconds on this block.** Tracks at
   0.48 um in x and 0.42 um in y on Metal1 to Metal5, with a 0.3 global-routing adjustment (a setting that
   cut routing time on larger ihp-sg13g2 blocks), left two Metal3 spacing violations after the third
   iteration; the router cleared them only in its stubborn-tiles iteration (30 CPU-seconds; the same tracks
   with the platform's 0.05 adjustment: 31 s; 0.48 um in both x and y: 75 s, one violation left for five
   iterations). Metal3's line-to-via pitch is 0.415 um, so 0.42 um tracks leave 5 nm. With the platform's
   own tracks (Metal2 at 0.42 um, Metal3 at 0.48 um) the router was clean after its second iteration, and
   the flow's steps took 34.6 CPU-seconds in all against 50.3. Fix: the platform's tracks and adjustment
   (flow/config.mk). Runs: the make command of flow/run.sh (`make -f $FLOW_HOME/Makefile
   DESIGN_CONFIG=... FLOW_ROOT=... WORK_HOME=... NUM_CORES=1 route` in build/flow), with FLOW_VARIANT and
   MAKE_TRACKS or FASTROUTE_TCL set for each try; the final detailed-routing violation count was 0 in every
   try.

## The model bench (scripts/model_bench.py)

1. **The wle fixture of deck array ran the wrong way.** Its ideal ramp fell at T0, so through the two
   inverters wle rose at once from the uic start and fell at T0; the decoder delay was measured from
   that settling start and still looked plausible (t_wl_ns 1.06 ns at slow). Seen in the deck's
   end: the precharge drew 388 uA at typical against a WL left high. Fix: the ramp rises at T0; the
   precharge's current at the deck's end is 83 nA (`signoff sim signoff/certa.toml model --corner
   typical`).
2. **Quiescent currents taken just after the uic start held settling currents** (e_leak_pj 65 pJ and
   e_split_pj -4.1 pJ at slow). Fix: each deck's quiescent current is its mean over its last
   nanosecond, after the cycle's events; typical then gave e_read_pj 1.03-1.08 pJ against the energy
   bench's 0.999 pJ.
3. **The reference from an operating point cost 150 CPU-seconds at slow.** ngspice needed about 340
   Newton iterations (gmin stepping) in each operating point. From .ic with uic the same read took
   31-37 s; the largest step then moved the access 7.600 / 7.608 / 7.650 ns at 10 / 20 / 50 ps (7.910 ns
   from the operating point at 100 ps). Taken: uic, 50 ps (0.7 % over 10 ps), in every deck of the bench.
4. **e_q_pj read 0.66 pJ at slow, six times typical:** certa_io's idle registers were still settling
   from uic inside the Q deck's charge window. Fix: that deck's edges start 6 ns later; slow gave
   0.110 pJ.
5. **The read energy counted the bitline restore as leakage (design review, case D6).** Each stage deck
   ended a few nanoseconds after its last edge and took its last nanosecond's current as quiescent over
   the 250 ns cycle. Deck array's last nanosecond, 4 ns after its precharge, still held the restore (346
   nA at typical), so e_leak_pj read 0.083 pJ. Run on a copy of that deck to 100 ns, the current fell as
   about 1/t (273 nA at 20 ns, 64 at 40, 26 at 100), and the tail from 20 to 100 ns carried only 4.7 fC. Fix: every stage deck runs one
   whole 250 ns cycle and its settled current is its mean over the cycle's last 10 ns. At typical
   e_leak_pj is 0.0042 pJ (18.7 nA) and e_read_pj 0.974 pJ, against 1.096 before.
6. **The reference read 1.111 pJ at typical over its cycle, 10 % over the energy bench's 1.007 pJ.**
   Its data registers and WE register, left to uic, settled to 1, and the read's edge loaded the pins'
   0: 16 registers and the write drivers' inverters after them switched on every reference read, which
   no read of the same data does (a copy of the deck with a 0 V source in each block's supply showed 42
   fC in the write drivers alone). Deck timing had the same registers. Fix: every register and the
   timing block's internal nodes start from .ic at the levels they hold between reads; the reference
   then read 1.0105 pJ and e_accept_pj fell from 0.276 to 0.214 pJ (`signoff sim signoff/certa.toml
   model --corner typical`).
7. **Whole cycles at a 50 ps largest step would have cost about 5,000 time points a deck.** A copy of
   deck array over the cycle at 50 ps took 4.3 CPU-minutes. With ngspice's own step control and at most
   1 ns the reference over its cycle took 78 s, and its access read 5.296 ns against 5.313 at 50 ps
   and 5.278 at 10 ps: the 50 ps step was the less exact one. Taken: a largest step of 5 ns in every
   deck. On the final decks at typical, against 10 ps, the sum of the five stage delays of decks array
   and timing came out 0.3 % longer (0.9 % at 50 ps) and the reference's access 0.5 % (0.9 %).
8. **With a 1 ns largest step, pre_n's load read 35.0 fF instead of 23.15.** `meas integ` integrates
   the current over the time points, and at the corner of an ideal ramp, where the source's current
   jumps, a long next step took a false share. Fix: every charge is read from a charge meter, a
   B-source copying the source's current into a 1 pF capacitor, which ngspice integrates with the
   circuit's own formula: 23.16 fF at 1 ns. The supplies' charges in deck array at 1 ns were within
   0.5 % of a 50 ps run over the cycle.
9. **At slow the model never read (vvp failed).** With the larger step, wle crossed half of VDD at
   0.19 ns, as the timing block's nodes left out of the .ic settled from 0 V, and t_prewle_ns read
   -8.3 ns. Fix: every internal node of certa_timing's accept, precharge, wle, wen and sae paths
   starts from .ic at its idle level.

## Datasheet plots (make plots, scripts/plot_datasheet.py)

1. **One mismatch sample for the butterfly was refused.** `signoff sim signoff/certa.toml rsnm --corner fast
   --at vdd=0.9 --samples 1` stopped with "--samples 0, or 2 or more". `--samples 0` runs the deck once
   without mismatch (both lobes 138.27 mV at fast, 0.9 V). Fix: the plot takes the nominal cell from
   `--samples 0` and the worst of the row's 50 samples from `--samples 50`, and says which.
2. **The first read plot hid its traces.** With six traces on one axis the legend and the access arrow's label
   covered bl15 and sae, and the one-line title was cut at 6 inches. Fix: the legend beside the axis and a
   two-line title.
3. **The temperature sweep of the retention bench exited 1 with every run good.** `signoff sim
   signoff/certa.toml retention --corner typical,fast --at temp=0,10,20,30,40,50,60,70 -j 2` holds every
   corner named to every row of the bench, so the typical-only `retention_current` row (at most 50 nA)
   read as missed at fast from 50 C up (58.2, 87.6 and 130.1 nA), and the exit status could not tell that
   from a failed simulation. Fix: `make plots` runs the two corners as two commands; the typical one must
   exit 0, and the plot script refuses a run whose log lacks a figure or holds an ngspice error line.
   Without `-j`, each of those two sweeps ran its eight temperatures at once (16 simulations on 8 cores,
   630 s of wall time for the whole `make plots`); each now takes `-j 1`, two simulations at once.

## certa_power: a floating main rail (design review, case D1)

1. **A floating VDD parked at 457 mV and drew 458 nA from VRET (first cut).** When the field goes, VDD sits on
   the rectifier's 100 pF and the tag's 1 MOhm. The dead-rail detector `vdead` (a VMAX-domain inverter of VDD)
   read VDD as up above about 0.37 V, so the assist PMOS tied VMAX to VDD; VRET fed VDD through the selector
   and the assist, and the main switch's gate sat 0.28 V under VDDA. Between 0.28 and 0.37 V on a rising rail
   `vdead` also pulled the header's gate low while clamping VDDP: a crowbar. Run: `signoff sim
   signoff/certa.toml powerfloat --corner typical` on the first cut gave vdd_float_mv 457.0,
   i_vret_float_na 457.8, i_into_vdd_na 2221 and i_crowbar_na 1700 (VDD held at 0.3-0.4 V). Fix: no
   detector. The assist's gate is `gr1` of the break-before-make chain, so it acts only in ACTIVE. The header's
   gate pull-down is gone, so `pwr_on = 0` holds the header off at any VDD. The VDDP clamp for a dead VDD is gated
   by `sb`, high outside ACTIVE. After the fix: 2.26 mV, 0.17 nA, 0.12 nA and 0.62 nA at typical; on the whole
   macro, a floating VDD fell to 2.3 mV with 2.5 nA from VRET, the same as the retention bench.
2. **The assist gated by the shifter's `sb` let VMAX sag in OFF with VDD up.** The ACTIVE-to-OFF edge takes
   about 25 fC from VMAX: the main switch's gate rises, and VDDA falls to VRET through the switches' n-well
   junctions. `sb` turned the assist off at the first edge, and VMAX fell to 0.73 V within 20 ns. Then only
   the selector's 0.2 V of gate drive refilled it, in microseconds. The off main switch sat at -140 mV
   gate-source at typical (-164 mV slow), 400 ns later (power bench, vgs_msw_off_mv). Gating the assist from
   `gmd` (0.79 V) slowed the next wake's break-before-make to 9.8 ns typical and 15.9 ns slow. Fix: gate
   `gr1`, which stays 0 until the retention switch has closed. VMAX is 0.853 V and the gate-source voltage
   -47 mV at typical.
3. **The off header's own leakage broke the 1 nA rule at VDD = 0.8 V.** The 40u/0.13u header leaks about 1 nA
   into the clamped VDDP at 0.7-0.8 V, typical. With it the block drew 1.06 nA into VSS at 0.8 V. Fix: header
   56u/0.2u, with the same on-current at slow (41.9 against 59.5 uA/um, scripts/tables). Its leakage is
   0.6 nA, and i_crowbar_na is 0.62 nA. The VDDP dip in the precharge peak is 45.3 mV at typical (was 40.6)
   and 51.5 mV at slow (51.6). VDDP settles in 1.56 ns at typical (was 1.19).
4. **Not fixed: after a collapse without POR_N the header's gate again sits about 0.2 V below VSS** (item 2 of
   the section above). Its old fix, a pull-down from the dead-rail detector, is what D1 forbids. In the power
   bench the block's I(VDD) 300-500 ns after the collapse is 3.1 nA at typical (0.12 nA in the first cut), the
   displacement of the gate's slow return. It decays over microseconds. The POR_N rule takes pwr_on to 0
   before VDD falls, so the macro's retention row is unchanged: 2.99 nA at typical.
5. **VMAX lags VDD in OFF after VDD returns.** Only the selector's 0.2 V of gate drive charges it, so VMAX is
   0.826 V at typical 500 ns after VDD reaches 0.9 V (vmax_off_back; 0.9 V in the first cut). The main switch
   then leaks from VDD into VRET. On the whole macro the VDD ramp drew at most 3.2 nA from VRET. This is not a
   failure of any row.

## The supply bench (scripts/gen_benches.py, bench supply)

1. **The first cut stopped the ramp at fast and fs.** With the first cut's power block, `signoff sim
   signoff/certa.toml supply` stopped with 'timestep too small' at fast (608.7 us, as the source took the rail
   back from the parked 0.53 V) and at fs (641.6 us, VDD ramping down through 0.29 V, the crowbar's range);
   typical, slow and sf ran: VDD parked at 457.0, 385.7 and 456.5 mV and drew 460.3, 385.8 and 457.7 nA
   from VRET, and the ramp drew a peak of 7.22, 1.36 and 8.80 uA from VDD. The fast and fs runs had made their
   float figures before they stopped (529.8 mV, 705.5 nA; 472.7 mV, 514.6 nA), but signoff voids a stopped
   run. Not mended in the bench: the mended power block runs at every corner.
2. **The OFF-current measure found no time point in its window.** With a 1 us largest step and nothing
   switching, ngspice took no point between 2.6 and 3.1 us, and `meas ... avg` said "out of interval". Fix:
   the rectifier's link source has a corner at the window's start, so a time point falls there.
3. **The OFF current was read before VMAX had settled.** The uic start pulls VMAX from its initial 0.9 V to
   0.80 V while the switch gates charge; with the mended block only the selector's 0.2 V of gate drive
   refills it, in about 10 us (0.894 V at 5 us, 0.8972 V from 10 us on). Read 1.5 us after CLK stops, the OFF
   current was 3.93 nA at typical, and `set xtrtol=3` moved it to 4.11. Fix: the window is 10-12 us after
   CLK stops: 3.48 nA with and without xtrtol (3.477 against 3.480).
4. **Its first timeline cost 2.7 CPU-minutes a corner.** 436 of its 1,404 time points fell in the first
   0.9 us (the uic start and six CLK cycles before CLK stopped). Fix: three CLK cycles (the synchroniser's
   two and one), a 5 us largest step, and the ramps as PWL corners every 0.5 us: 1.36-1.41 CPU-minutes at
   typical and fast with the mended block. `set xtrtol=3` saved another 10 % and moved no figure by more
   than 0.6 %; it was not taken, as it was checked at two corners only.
5. **Every whole-macro bench started with VMAX set by .ic, and readwrite stopped at slow.** With the first
   cut's assist VMAX reached VDD within ns of a uic start; with the mended block it charges from 0 V through
   the selector alone, so the generated benches took `.ic v(xm.vmax)={max(vdd,vret)}`. With that line and
   the mended block, readwrite at slow stopped at 0.889 us, 14 ns after the wake's switch edge ('timestep
   too small'; `make plots`, build/plots/readwrite_slow). Fix: the .ic only in the supply bench, whose OFF
   current it serves; without it readwrite ran at all five corners (7.933 ns at slow, as before), and the
   other decks are again the ones the last CI ran.

## Wake-up and brown-out benches, second cut (design review, cases D2, D9, D13)

1. **The wakeup bench's force on the accept flip-flop set it for the whole run, and its window came too
   early.** The force was a B-source of VDDP times a window, through 2 kOhm, on the slave node s of the
   flip-flop, whose output is NOR(s, clear): VDDP on s clears it and 0 V sets it. The window (from 326 ns
   before to 174 ns after POR_N's release) closed 0.58 us before the periphery powered up (pwr_on on the
   third edge after the release), so VDDP, and the force with it, stayed at 0 V in it; outside it the
   source sat at 0 V and held s low through 2 kOhm, so acc stayed at 1 whenever READY was high and every
   idle cycle ran an access of the last registered word. On a scratch copy of the new bench with the old
   force (`signoff sim signoff/certa.toml wakeup --corner typical`): acc at 0.90 V through the idle
   cycles, e_idle_fj 4409 fJ (word 0 written again each cycle) against 120.2 fJ, wake_data still 0. Fix:
   an ngspice switch (2 kOhm closed, open outside its window) from s to 0 V, closed from 50 ns before the
   third rising edge after the release to 50 ns after the falling edge that follows (VDDP rises within it,
   CLK high).
2. **The ACTIVE idle current had not settled 1 us after CLK stopped.** The first cut averaged from 1 to
   2 us after the stop: 13.16 nA at typical, while the current fell from 16.3 nA just after the stop to
   13.0 nA 2 us later (inner nodes of off stacks settling by leakage). Fix: 4 us to settle and a 1 us
   window: 12.54 nA at typical; in a scratch run with more prints, the mean from 3.5 to 4.0 us after the
   stop was 12.63 nA and from 4.5 to 5.0 us 12.55 nA.
3. **The wake-up check does not fail with certa_timing's part of the fix of design review, case R3, taken
   out** (open). On scratch copies at typical (`signoff sim signoff/certa.toml wakeup --corner typical`),
   with the flip-flop forced set as the periphery powers up: the accept flip-flop's clear taken out,
   wake_data 0; the clear and the ready terms of wle and sae taken out, wake_data 0 (acc rose to 0.91 V
   with VDDP, but certa_rowdec's WL clamps, on while READY = 0, held WL3 at 59 mV); and with the WL clamps
   out too, wake_data 0 again, though WL3 rose to 0.89 V for the whole high phase as VDDP came up: that
   access changed no kept bit (the WE register's state was not saved in that run). Each rising
   edge with READY = 0 also loads the flip-flop with en = 0, and CLK is low when READY rises, so a
   flip-flop set at power-up is harmless while any one of these holds. The PD-edge check does fail
   without its fix (accept without !pd: wake_data 8 bits). Taken: the bench also forces the WE register
   set through a second switch in the same window, so an unguarded power-up access is a write; with all
   three guards out (clear, ready terms, WL clamps) wake_data then read 8 bits (word 3 overwritten at its
   storage nodes), and 0 with them in. Runs with the WE register forced and only some guards out were not
   made, so the row is shown to catch the three together, not each one.
4. **The new wakeup bench costs about a fifth more CPU, and `set xtrtol=3` was not enough to take.** Its two
   idle cycles, the 5 us CLK stop and the read after it took each run from 7.2-7.8 to 8.5-9.6 CPU-minutes.
   With xtrtol = 3 instead of 2 the five corners took 39.8 CPU-minutes against about 44.5, and the idle-cycle
   energy at sf moved 0.9 % (118.18 to 119.23 fJ), close to the 1 % within which a bench takes a looser
   xtrtol (scripts/gen_benches.py). Not taken; the controller's own gates (architecture, section 11) are the
   lever the second cut plans.

## The CI budget, second cut

1. **The first clean-clone run of commit 5ccfbe3 took 185.5 CPU-minutes and 25.9 minutes of wall time.** Every
   bench ran 25-35 % slower than in the landing before it, decks that had not changed too (readwrite 41.0
   against 30.8 CPU-minutes, pattern 19.2 against 14.1), with every figure the same. A second clean-clone run
   of the same commit straight after it took 146.7 CPU-minutes and 20.8 minutes (README, Run time). Not
   mended: the work is the same; the budget holds by 3.3 CPU-minutes in the second run and the machine's
   speed under eight runs decides which side of 150 a run lands. The lever is the controller's own gates,
   which let every whole-macro bench take `set xtrtol` (design review, case E2).

## The CI budget, third cut (the controller's gates)

1. **The budget is not held.** The clean-clone `.ci/run` of ca2081f took 263.8 CPU-minutes (150), its
   longest run 22.5 CPU-minutes (20) and 39.9 minutes of wall time on 8 cores (25); a first clean-clone run
   of the same work with wakeup at reltol 3e-5 and the ctrl bench on trap took 192.9 and 30.0 and failed
   (wakeup stopped at fs, ctrl at sf). The controller's gates were to pay for themselves by trtol 7 (design
   review, case E2); instead trtol 7 with the kit's reltol stopped three whole-macro benches, and the reltol
   that runs through costs more than the d_cosim runs did. Not fixed in this landing: the lever left is to
   start the corner runs in READY from a full .ic (design review of the third cut, case G5), which takes the
   power-up, where the stops fall, out of all but one run. Listed in signoff/pending (`ci-budget`).

## The CI budget, fourth cut (READY start, design review of the third cut, case G5)

Each run `signoff sim signoff/certa.toml readwrite --corner C` on the read path's second cut, CPU time from
/usr/bin/time; the same bench from the wake took 13.8 CPU-minutes at typical at reltol 3e-5 (13 cycles).

1. **An operating point with each register's output held came up in the wrong state.** With .ic (no uic) on
   the controller's Q nets, the power block's shifter, the accept and WE registers and the SA outputs, ngspice
   held the outputs against their own cells: the op drew 94 uA from VDD, and after the release the first two
   writes and the first read were not accepted (16 wrong bits at typical). A Q is an inverter's output; the
   slave latch behind it kept its own state. Fix: both nodes of each loop (the kit's flip-flop's net5 and net2,
   and net6 and net4 of its master, as the falling-edge registers' slaves are open onto their masters at CLK
   low); the op then drew 10 nA and every access was right.
2. **The operating point took 3.3 CPU-minutes of gmin stepping** (typical; an op-only copy at typical failed
   dynamic gmin stepping and, with gminsteps=0, source stepping too). The whole run took 14.5 CPU-minutes at
   reltol 3e-5 and 10.8 at 1e-4, against 13.8 from the wake. Fix: uic from the same loops with the rails, the
   power block's switch gates and delay chain, the timing block's idle gate outputs (the model bench's list),
   the predecoder lines and the bitlines at their idle levels (scripts/gen_benches.py, ready_state()).
3. **With uic, a synchroniser's master started at 0.33 V at slow** (the start check, `ic_midrail` = 1, a
   wrong-bit count of 1): POR_N at the pin started at 0 V and charged through its 7 kOhm, resetting the
   controller, and the registers' input stages and local clocks started at 0 V. Fix: POR_N, each register's
   Db, net1, clkneg and clkpos, and the tie cell held too.
4. **The kit's reltol from READY stopped at slow**: 1e-4 held every readwrite figure within 1 % of 3e-5 at
   typical (access 4.259 against 4.256 ns, split at sae 177.0 against 178.2 mV, WL/precharge gap 1.204 against
   1.198 ns), but at slow ngspice stopped at 1.38 us ('timestep too small', node clk) on a rising CLK edge,
   with no power-up in the run. Kept: reltol 3e-5 (RELTOL_EDGES); from READY the run took 10.5 CPU-minutes at
   typical against the wake's 13.8, with four cycles more than before (reads of 0x0000 and 0xFFFF).
5. **Pattern stopped at the kit's reltol in the clean-clone CI of 9998eea**: at 1e-4 from READY it ran
   through on the drawn decoder's extraction (22.3 CPU-minutes, 0 wrong bits, `signoff sim signoff/certa.toml
   pattern --corner typical`), but with the drawn SA's extraction too the CI's run stopped at 4.63 us
   ('timestep too small', node clk, on a rising CLK edge); its own 2e-4 had stopped at 0.50 us. Fix: reltol
   3e-5 (RELTOL_EDGES), as readwrite and brownout.

## Time points without d_cosim (scripts/gen_benches.py)

The controller is its own gate netlist, so no XSPICE device is left: ngspice no longer forces trtol to 1,
`set xtrtol` does nothing, and every deck runs at ngspice's own trtol = 7 unless it sets another. Each
whole-macro bench was run at each corner where it runs in two ways, on the controller's first routed netlist
(50 cells; the netlist of this landing differs, see the controller's notes): as generated, and as written by
`python3 scripts/gen_benches.py --trtol 1` (trtol 1, reltol 1e-4, a 5 ns largest step: the first cut's tight
run, the check). CPU seconds are one run each, with eight or more runs going on the machine
(`signoff sim signoff/certa.toml BENCH --corner C`).

1. **trtol 7 stopped readwrite at slow and brownout at typical.** readwrite at slow stopped at 0.889 us,
   brownout at typical at 1.887 us, each 'timestep too small' with trouble at node clk: at slow, as arr_on
   rises, the power block's shifter and the VMAX assist switch together (gr1 0.31 to 0.12 V and VMAX 0.72 to
   0.84 V within 1 ns); in brownout, as VDD collapses. trtol 5, 3 and 2, trtol 7 with a 5 ns largest step,
   gmin 1e-11, trap, abstol 1e-13 and chgtol 5e-15 all stopped at the same point (a copy of the slow deck run
   to 0.95 us); reltol 3e-5, reltol 1e-5, chgtol 1e-15 and 1e-16, and maxord 1 ran through it. Fix: reltol
   3e-5 with trtol 7 for readwrite, wakeup and brownout (`RELTOL_EDGES`).
2. **trtol 7 with reltol 1e-4 moved readwrite's WL/precharge gap by more than 1 %.** Against the check runs:
   sf 0.600 against 0.589 ns (1.9 %), fast 0.482 against 0.476 ns (1.3 %); access moved 0.1-0.6 %, the split
   under 0.1 %. With reltol 3e-5 the figures lie within 0.1 % of the check at typical and slow (access 5.425
   against 5.420 ns and 7.962 against 7.954 ns; gap 0.744 against 0.743 ns and 0.623 against 0.623 ns). CPU:
   575 s at typical and 625 s at slow, against 880 and 857 s for the check decks and 447 s for trtol 7 with
   reltol 1e-4 (which stops at slow).
3. **trtol 7 stopped the supply bench at every corner** ('timestep too small' at the rectifier's switch,
   node vlinked, 0.28 us and 43.6 us); trtol 1 stopped it there too. The cause was the bench's POR_N stand-in
   (item 5), not trtol. With the stand-in mended, trtol 7 ran through at typical but moved the ramp's peak
   current from VDD by 1.4 % (85.00 against 86.21 nA; the OFF current 8.123 against 8.134 nA, the floating
   figures within 0.04 %), 141 against 195 CPU-seconds. Fix: the supply bench keeps trtol 1 (`b.trtol`), as it
   ran with d_cosim.
4. **retention takes trtol 7**: every figure within 0.3 % of the check at all five corners (81-90 s a run
   against 127-150 s).
5. **The POR_N stand-in on v(vdd) stopped the supply and brownout benches.** POR_N at the pins was
   `v(vdd)*level*0.5*(1+tanh((v(vdd)-0.85)/0.005))`, a detector with no hysteresis. In the supply bench the
   rail charges from 0 V through the rectifier's 1 kOhm; as it passed 0.85 V the detector put POR_N at
   mid-rail, the controller's gates on it drew current, the rail sagged onto the threshold, and ngspice
   stopped ('timestep too small', node vlinked, 0.29-0.31 us at typical, trtol 1 and 7 alike). In brownout
   it stopped as the collapse crossed 0.85 V (node clk, 1.887 us at typical). With d_cosim the controller
   drew nothing from VDD and the loop was open. Tried: a Schmitt trigger stand-in, first as a
   voltage-controlled switch with hysteresis (stopped where it switched, 'trouble with porsw-instance'), then
   as a B-source feeding back into its own threshold through 0.5 ns of RC (ran through the start with a 20 ns
   largest step, but with the bench's 5 us step it stopped at 0.31 us, and again at 16.7 us as the floating
   rail decayed through the threshold; chgtol 1e-15 or a 20 ns largest step moved the stop, not removed it).
   Fix, as in the ctrl bench: no detector on v(vdd) in a deck. POR_N changes at the time that the ramp gives
   for the corner's supply (`Bench.pin_at`, an expression of vdd): in brownout as the linear collapse crosses
   0.85 V; in supply as the floating rail would reach 0.86 V on 100 pF and 1 MOhm (10 mV early, for the
   macro's own current on the rail). The supply bench starts with VDD on the rectifier's capacitor at the
   supply (`.ic`, as VMAX already did), so that POR_N's release at 126 ns finds the rail up: VDD there is
   0.8976 V at typical (`vdd_por_release_v`). supply at typical then ran in 195 CPU-seconds.
6. **On the clock-gated controller (27 cells) every bench ran through with these settings** (one run each,
   six to eight runs going at once, `signoff sim signoff/certa.toml BENCH --corner C`): readwrite at slow,
   fast and sf in 548, 511 and 506 CPU-seconds (WL/precharge gap 0.621, 0.478 and 0.590 ns; the check decks
   on the first netlist gave 0.623, 0.476 and 0.589), wakeup at typical, slow and fast in 828, 912 and 864,
   brownout at typical in 592, pattern at typical in 1005 (its one figure, wrong bits, is 0 either way),
   energy at typical in 335 (1.0095 pJ), supply in 208, retention at typical and fast in 66 and 73. The
   checks of items 1-4 ran on the first netlist and were not repeated on this one.
7. **energy takes trtol 7**: on the clock-gated netlist at typical it read 1.0095 pJ against 1.0170 pJ for
   the check deck (0.74 %), in 335 against 652 CPU-seconds.
8. **reltol 3e-5 stopped wakeup at fs on the clock-gated netlist** (clean-clone CI: 'timestep too small' at
   10.78 us, node clk, as VDD returns from 0 V with POR_N low after the 2 us off). On a copy of that deck run
   to 11.2 us: as generated and with a 30 Ohm join of pwr_on and arr_on it stopped at the same point;
   reltol 1e-5 ran through, in about the same CPU time to that point (13.5 against 12 minutes to 10.78 us);
   chgtol 1e-15 had not reached 11.2 us after 14.7 CPU-minutes and was stopped. Fix: reltol 1e-5 for wakeup
   (`RELTOL_WAKE`); the other corners of wakeup had run through at 3e-5 in the same CI. The second
   clean-clone CI ran wakeup through at all five corners at 1e-5, but in 19.7-22.5 CPU-minutes a run against
   8.9-15.0 at 3e-5 (README, run time). Cheaper settings tried after it, each at all five corners: reltol
   2e-5, and 3e-5 with cshunt = 1e-18 (1 aF on every node); both stopped at slow at 0.890 us, the first
   cut's stop as arr_on rises (item 1), and were abandoned there. 1e-5 moved the idle-cycle energy against
   3e-5 by 1.3 % at typical (129.25 against 127.56 fJ) and 2.1 % at slow (124.04 against 121.48); the wake-up
   time, the edge and the ACTIVE idle current by under 0.1 %. No check deck was run for wakeup on the
   clock-gated netlist.

## ACTIVE idle current after the read path's second cut (design review, case D13)

1. **ACTIVE idle rose over its regression guards**: 16.37 nA at typical against at most 15.9, 1043.9 nA at
   fast against 1010 (`signoff sim signoff/certa.toml wakeup --corner typical` and `--corner fast`, on the
   drawn decoder's schematic, the first drawn SA and the first cut's array; the clean-clone CI figures are
   in the README). The first cut read 15.46 and 981.1. Cause, from the sizes (not a run): in READY with
   CLK stopped every WL driver holds its WL low with wlb high and sae low, so its NOR2's PMOS stack has one
   device off, not two: 17 x 2.4 um of off PMOS, about 70 pA each at typical (the kit's 29 pA/um at L = 0.13,
   scripts/tables), against 17 x 0.45 um in the first cut's inverter, about 1.0 nA more; the 34 dummy cells
   add about 0.35 nA. The 2.4 um comes from the drawn WL's 1.5 ns rise (certa_rowdec drawn, item 1) and the
   stack of two. Not yet worked: a longer L for those PMOS, wider for the same drive (the kit's PMOS leaks
   4.4 pA/um at L = 0.5). Listed in signoff/pending.

## certa_rowdec drawn (scripts/draw_rowdec.py, signoff/rowdec.toml)

1. **WL rise 2.21 ns at slow against the 1.5 ns target with the first cut's sizes.** The WL driver's PMOS
   (0.45 um) had been sized for 11 fF; a data WL of the drawn array is its 32 access gates and about 19 fF of
   wire, and the first stage's 90 % point is slow on a weak PMOS. Stages on the extracted decoder at slow
   (`signoff sim signoff/rowdec.toml rowdec_wl --corner slow`, row 15): wle to pa3_n 565 ps, NOR2 350, first
   stage 120, driver to half rail 574, half rail to 90 % 601. Fix: driver PMOS 1.2 um and the clamp 2.2 um
   (still 1.8x the driver PMOS's width); 1.518 ns.
2. **The predecoder lines loaded each other.** Side by side on the Metal2 bus, pa2_n took 11.9 fF of the
   23.9 fF on pa3_n; with the lines interleaved pb3_n took 9.4 fF of 21.6. Fix: the bus keeps no two pa lines
   side by side and jogs pa0_n and pb0_n onto the tracks the rwl row frees, so each pa line has a free track or
   a pb line that ends lower beside it; row 15 took 1.427 ns.
3. **Row 15 was not the worst address.** With that bus, rows 12 to 14 took 1.62 ns at slow: their lines
   carried 19 to 23 fF against 17.6 on pa3_n, from longer output tracks in the predecoder block, 0.24 um
   apart. Fix: the predecoder NAND3s at wn 1.8 um (the pa lines' only driver), their output tracks 0.38 um
   apart, pa3_n's NAND3 lowest, and the bench selects rows 12 to 15 in turn and reports the slowest: 1.271 ns
   at slow (row 14), 0.921 typical, 0.329 fast (`signoff run signoff/rowdec.toml`). With the predecoder
   block compacted afterwards (ties in every fourth band, two address inverters a band; the decoder 91.94 um
   tall, then 81.94): 1.242 ns at slow (row 14), 0.900 typical, 0.323 fast.
4. **The WL's fall slowed.** The larger driver PMOS and NAND3 drains slowed the fall from wle's fall to the
   WL at 10 % of VDDP to 2.41 ns at slow with the driver NMOS at 0.3 um (the first cut's schematic with its
   wire capacitors, the same load: 1.89 ns). Fix: driver NMOS 0.6 um; 1.89 ns at slow, and in the compacted
   decoder 1.82 ns at slow, 1.28 typical, 0.49 fast (first cut 0.52 at fast), row 12 on the extracted decoder
   with the bench's load (copies of the rowdec_wl runs with one more measure, outside the configuration).
5. **DRC on the way** (`signoff run signoff/rowdec.toml --only drc,lvs`): a Metal1 notch under the first
   stage's gate pad (M1.b), short input stubs under 0.09 um2 (M1.d) and a via past a stub's end (V1.c1), and
   the top row's driver PMOS 0.105 um from the n-well edge (NW.c): that row's n-well now reaches 0.21 um past
   the decoder's top edge.
6. **The NOR2 WL driver (read path, second cut: sae ends the WL) did not fit the inverter's strips.** With its
   three gates straight across both strips, the driver NMOS must read [vss] sae [wl] wlb [vss] sel [wlb]: its
   lowest contact is vss, on the level where the wl strap ran to the right edge, and the PMOS stack of two at
   2.4 um is twice the inverter's width. Fix: the driver's and the clamp's contacts start 0.61 um above the WL
   edge so the strap runs under them; the clamp reads [vss] nrdy [wl] nrdy [vss], and wl rises past it to the
   strap; the first stage's gate sits 0.07 um above the driver strips (their vddp and vss contacts span
   them); sae and wlb have their pads in the gap between the strips, under the sae line (Metal2). The decoder
   is 1.20 um wider (14.25 um) and 0.46 um taller (82.40 um: a jog for rle, whose replica NAND3 needs an
   input track left of its pads). The row's n-well no longer reaches past the decoder's top edge. WL rise at
   slow 1.242 -> 1.337 ns (row 14; the first stage now drives 3.0 um of gate against 1.8), 0.960 typical,
   0.343 fast (`signoff run signoff/rowdec.toml`).
7. **DRC on the way** (`signoff run signoff/rowdec.toml --only drc,lvs`): pSD.a where the rwl row's driver pSD,
   which reaches its vddp edge to join the mirrored row's, met the top dummy load's over 0.02 um (a 0.31 um
   pSD joint there now); M2.d on the sae pin's line, 0.445 um long (0.089 um2; its jog moved up, 1.0 um long).
8. **The WL falls later after sae than the schematic's comment says** ("within about 0.3 ns of sae at slow").
   rowdec_wl's t_wl_kill_ns (v(sae) at half VDDP to wl15 at 10 % of VDDP; sae through 7 kOhm, its own
   10-90 % edge 0.92 ns at the pin) is 1.120 ns at slow, 0.889 typical, 0.404 fast (`signoff run
   signoff/rowdec.toml`). With sae from the timing block's sae inverter (wn 2.4 um, wp 4.8 um) and the 16 SAs'
   sae gates and 14.4 fF of line as its load (a copy of the bench outside the configuration, `signoff sim`),
   it is 0.827 ns at slow (wl15 at 90 % after 0.31 ns, at 50 % after 0.57), 0.599 typical, 0.224 fast, and
   0.828 at slow on the schematic: the driver NMOS (0.6 um) into a data WL, not the drawing. Open: the sizes
   are the schematic's.
9. **The rows no longer met the array's word lines.** The array's second cut pairs its rows on the WL edge
   and puts a 1.15 um twist strip after rows 3, 7 and 11, with its dummy rwl row below row 0; the decoder's
   rows, at a uniform 2.54 um from y = 0, left every wl pin off its strap. Fix: the rows placed as the
   array's (pairs on a shared WL edge, the even row mirrored; the rwl row upright at y = 0.55, sharing its
   vddp edge with row 0), the n-well carried across the gaps and 0.10 um past the top row's vddp edge (its
   first stage's PMOS 0.22 um from that edge, NW.c); the pa0_n and pb0_n jogs moved to the free band about
   the rwl row's and row 0's vddp edge, above the rwl row's inputs; the dummy loads now face the rwl row's
   WL edge, 0.05 um below it, so that their pSD keeps 0.33 um from its driver's (pSD.b). No device changed.
   The decoder is 85.90 um tall (82.40 before), the predecoder lines 0.5 to 0.6 fF heavier (pa3_n 16.5 ->
   17.0 fF): WL rise 1.343 ns at slow (row 14; 1.337 before), 0.964 typical, 0.345 fast, and t_wl_kill_ns
   1.132 / 0.898 / 0.409 ns (`signoff run signoff/rowdec.toml`). The decoder beside the drawn array, abutted
   (a scratch GDS outside the project, the kit's run_drc.py --no_density on one thread): no violation.

## certa_sa drawn (scripts/draw_sa.py, signoff/sa.toml)

1. **The resolution row is missed at slow: 0.739 ns against 0.5** (`signoff run signoff/sa.toml`, sa_resolve:
   0.465 / 0.739 / 0.135 ns at typical / slow / fast, sae at VDD/2 to q at VDD/2, the worse of a read of 1
   and a read of 0, 100 mV at the SA's pins; the latch nodes reach 90 % of VDD apart in 0.596 / 0.766 /
   0.281 ns). Cause: the SA's own speed at slow, 0.9 V, not the drawing. Recorded attempts on the same
   bench at slow: (a) the first bench, with the offset bench's 60 fF of sae load: 0.665 ns extracted,
   0.594 ns on the schematic (`signoff sim signoff/sa.toml sa_resolve --corner slow [--schematic]`);
   (b) a sharp sae edge (the 8x driver into 5 fF, a scratch copy of the deck): 0.605 ns extracted, so no
   sae driver brings this SA under 0.5 ns; (c) the drawn load on sae, the committed bench: each drawn SA
   takes 7.9 fF from sae at slow (a scratch deck: the charge from a 0 to VDD ramp), twice what the offset
   bench's 60 fF assumes for 15, so 120 fF: 0.739 ns. The drawing adds 1.42 / 1.41 fF of wiring to sp /
   sn and 3.2 fF to q. Open: the row needs a change of the SA's circuit or of the sae driver, which are the
   lead's; the timing block's sae driver and the offset bench's 60 fF were sized for a lighter SA.
   Fixed in the second cut (items 6 to 8): 0.483 ns at slow.
2. **NW.c at the latch PMOS row's ends** (`signoff run signoff/sa.toml --only drc`: 0.18 of 0.31 at
   x = +-1.40). The row [bl] isolation [sp] latch [vddp] latch [sn] isolation [blb] needs 2.62 um of P+
   Activ (the latch gates' 0.26 um, contacts 0.11 from every gate); the slice's n-well ends at +-1.49.
   Fix: the n-well over that row only runs out to +-1.62 and merges with the neighbours'; a tap-gap filler
   must carry n-well over it (y 5.04 to 5.96 um in the slice).
3. **Gat.a at the load NMOS's gate jog** (0.114 um between the corners of a 0.055 um step). The gate lines
   move 0.03 um out so that the vss contact's 0.30 um pad keeps Gat.d; the jog now is 0.12 um tall and
   0.15 um above the saeb pads (Gat.b at the corners).
4. **Two vddp straps, three vss straps.** The output latch's PMOS sit in a well of their own, and no Metal2
   track is free along the slice to join its vddp strap to the latch wells' (d on Metal2 at x = 0, bl and
   blb, the q, dp and saeb risers); LVS reported 'the port vddp is open'. Kept: both straps run the whole
   slice on Metal3 and the row's assembly joins them (`joined = ["vddp"]`); the vss straps meet through
   the substrate ties as well as along the row.
5. **A built-in offset from the cross-coupling.** The offset bench's deck run on the extracted SA without
   mismatch (a scratch copy with the gates included, `signoff sim` on this configuration) read -4.5 / -5.1 mV
   at slow / typical in the first cut, against 0.15 / 0.15 mV on the schematic (-2.8 mV at fast on the
   schematic too). Cause: the two cross-coupling wires lie at two heights, sn's near the tail (which falls
   at firing and pulls sn down) and sp's near the latch PMOS row's vddp (sp 0.03 fF heavier on the rails);
   making both equal in a copy of the extracted netlist took the offset to -0.4 mV at slow. Fix, partial:
   the gap between the latch rows 0.40 um taller and no top tail contact (sn-tail 0.071 against sp-tail
   0.059 fF); now -2.5 / -2.8 / -4.5 mV at slow / typical / fast. Open: the rest, about 2.6 mV at slow and
   typical and 1.8 at fast over the schematic, is in the topology of one Metal1 layer for both wires (d
   takes Metal2 at the axis); it adds to the mismatch the offset row measures as a sigma.
6. **Second cut, attempt 1: where the 0.66 ns went, and what did not help** (the schematic with the drawn
   SA's 120 fF on sae, scratch copies of the sa_resolve deck at slow, read of 1 the worse). sae reaches
   half VDD while the foot (L 0.13 um, threshold near 0.6 V at slow, 0 C) is still off, and the tail,
   which rests near VDD, takes another 0.1-0.15 ns to fall below the latch NMOS's threshold; both latch
   nodes then sag to about 0.6 V together, and the loser's fall from 0.45 to 0.1 V is slow because its
   NMOS is gated by the sagging winner; the set stack waited for saeb, and its PMOS fought the ungated
   keeper NMOS (without the keeper: 0.51 against 0.66 ns). Tried and dropped: the latch NMOS at L 0.13 um
   and the same area (0.90 ns, its threshold is higher at slow); wider latch NMOS (1.8 and 2.4 um: slower,
   and at 2.4 um the read of 0 came out wrong, as the latch, its tail heavier, had not recovered from the
   read of 1 through the isolation devices); stronger latch PMOS (0.6 to 1.2 um: the latch nodes 90 %
   apart sooner, q not sooner, since q waits for the loser); a local two-inverter sae buffer per SA, so
   that sae carries one small gate (0.12 to 0.2 ns slower: two stages at slow cost more than the sharper
   edge gains). With a 5 fF load on sae the first cut still took 0.54 ns: the SA's own circuit, as item 1
   says.
7. **Second cut, attempt 2: the reset through a NOR, one shared enable, a foot at L 0.2 um** (spice/certa_sa.sp,
   scripts/draw_sa.py). dp = NOR(sp, saeb) is a PMOS pair on sp like the set's on sn, so the reset NMOS
   xr1 stands alone (no sae-gated stack, no dummy inverter); both pairs draw from one node x1 that two
   saeb-gated PMOS fingers (2 x 1.5 um) tie to VDDP; the foot is 1.5 / 0.2 um and the local sae
   complement's NMOS 0.6 / 0.19 um, whose thresholds are lower at slow (kit tables); xr1 1.2 um. The
   latch (1.2 / 0.26 um NMOS, 0.3 / 0.26 um PMOS) and the isolation pair are unchanged. Gating the keeper
   with saeb gained only 10 ps once the NOR took the reset, so the keeper stays as drawn. Each drawn SA now
   takes 8.8 / 9.1 / 9.8 fF from sae at slow / typical / fast (2.3 fF of it wiring; the right sae poly line
   now ends at its isolation gate), so the bench's sae load is 15 x 8.8 fF and the strap, 134 fF.
   `signoff run signoff/sa.toml`: SIGNOFF PASS, sa_resolve 0.314 / 0.483 / 0.090 ns at typical / slow /
   fast (the latch nodes 90 % apart in 0.555 / 0.690 / 0.274 ns). Offset, `signoff sim signoff/certa.toml
   saoff --corner slow` (and typical, fast; 50 samples, on the schematic, as certa.toml has no layout for
   the SA): sigma 13.30 / 13.48 / 13.26 mV at slow / typical / fast (the first cut's 13.29 / 13.93 /
   14.37). Scratch check on the extracted SA at slow and fast: a write pulling bl, then blb, to 0 while
   sae = 0 leaves q within 4 / 7 mV of its level; ready = 0 clears q.
8. **What moved in the drawing** (scripts/draw_sa.py): the output section above the first vddp strap is
   redrawn; the slice is 16.15 um tall (15.65 before); the second vss strap is at y 9.90 (10.05), the
   second vddp strap at 13.23 (12.73), the third vss strap at 15.85 (15.35), and the top edge, with q's
   pin, moved up by 0.50 um. sae, the first vss and vddp straps, ready (y 11.25-11.55), bl, blb, d and q's
   x are where they were.
9. **Open: a built-in offset at fast.** The offset bench's deck without mismatch (scratch copies at each
   corner) reads 1.6 / -1.9 / -11.0 mV at slow / typical / fast on the schematic and 1.6 / -1.3 / -7.8 mV
   on the extracted SA (item 5's first cut: 0.1-0.4 mV on the schematic, -2.5 / -2.8 / -4.5 mV extracted).
   The offset row takes the sigma about the mean, so it holds (13.26 mV at fast, whose 50 samples span
   -41 to +12 mV), but 3 sigma plus the built-in offset is about 48 mV at fast against half the 100 mV
   split. Likely cause, not yet confirmed: the set and reset PMOS on sn and sp are alike, their drains are
   not (q carries the keeper, xr1's drain, xcl and 2 fF; dp only the NOR's drains and xr1's gate), and at
   1.32 V the output moves while the latch is still deciding. Next: a dummy load on dp, or a dp-like
   buffer node between the set PMOS and q, measured on this deck.

## certa_wdrv drawn (scripts/draw_wdrv.py, signoff/wdrv.toml)

1. **The cell was not written at slow or typical** in the first bench (q 0.16 V after the write of 1).
   Cause: the word line rose 0.5 ns before wen's input edge, and the floating bitline on the cell's 0 side
   fell to 0.23 V through the access device before the driver pulled the other one, so both bitlines were
   low. In the timing block wle starts both (wen = wle.we_r, the WL a decoder later). Fix: the word line
   rises with wen's input edge.
2. **The written check read the cell too early**: with the word line still high, the floating bitline on
   the cell's new high side droops and holds that node down (q 0.78 V, q - qb -0.37 V after the write of 0
   at slow). Fix: the check 0.5 ns after the word line falls (q - qb 0.898 / -0.884 V at slow); the row
   reads 0.408 / 0.547 / 0.150 ns at typical / slow / fast (`signoff run signoff/wdrv.toml`).

## certa_array, second cut (architecture, section 10; design review, cases D4, D10, D15, E3)

1. **A twist's Metal1 jog beside a vdda rail unbalanced the odd columns.** In the twist strip's first
   drawing the second line of a pair ran 2.1 um on Metal1, 0.185 um from the vdda rail of the row below, to
   pass under the vss line. A Magic extraction of the strip alone (outside the project) gave 0.46 fF from
   that run to the rail, 0.22 fF/um; the odd columns, which twist once, carried bl 12.71 against blb 12.06 fF
   of wiring, 5.4 % (`signoff run signoff/array.toml --only drc,lvs,pex`, the extraction's wiring
   capacitance). First fix: that line runs across the strip on Metal2 and drops to Metal1 only under the
   vss line, 1.2 um long and 0.375 um from both rails: 12.54 against 12.15 fF (3.2 %), the odd columns'
   lines still 0.3 to 0.7 fF under the even columns', whose lines each take both parts of a twist. Second
   fix: in the first strip, where the odd columns do not twist, each of their lines carries the part it
   lacks as an open stub. Wiring: every line 12.62 to 12.95 fF, at most 1.5 % between a column's bl and blb;
   with the devices, 15.71 to 16.03 fF, at most 1.2 % (an AC deck on the extracted netlist at typical,
   bitlines at 0.9 V and WLs at 0 V; outside the project).
