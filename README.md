# certa

certa is a 16-word x 16-bit SRAM hard macro in IHP SG13G2 (sg13_lv MOS only) for a passive UHF RFID
pressure-sensor tag. It runs straight from the tag's unregulated rectifier rail (VDD, 0.9-1.32 V, 0-70 C)
and keeps its data on a 0.7 V retention rail (VRET, from the tag's storage capacitor) while VDD is gone:
retention power gating. A PMOS header cuts the periphery, and a PMOS switch pair moves the array supply
from VDD to VRET. When the field goes, VDD may be left floating on the rectifier's capacitance: the
macro holds it up by nothing, and its retention current stays as with VDD at 0 V (design review, case D1).
A SystemVerilog controller, clock-gated and on its routed standard cells in every macro bench, wakes it from the tag's power-on reset in six 4 MHz cycles. Every block is on transistors. The bitcell array (with its replica column, dummy rows, twisted bitline pairs and precharge row), the row decoder, the sense amplifier and the write driver are
drawn with gdstk, each signed off on its own, and every bench that holds them simulates their extraction;
the timing block, the registers and Q drivers, the power block and the controller's layout are not drawn yet. A real-number SystemVerilog
model around the controller's own RTL takes its figures from block simulations of each read stage at every
corner, the controller has a self-checking Icarus bench and a reset test and goes through the kit's stock
OpenROAD flow, and doc/datasheet.md is the user guide.

```
 VDD ──┬───────────────────┬─────────────────────────────────────────┐
       │          [certa_power] header ──► VDDP (periphery), clamp     │
 VRET ─┼─────────► switch pair + VMAX selector ──► VDDA (array)        │
       │                 ▲ pwr_on, arr_on                             │
 CLK ──┼──► [certa_ctrl (gates)] ─ pre_en, ready ──► READY             │
 POR_N ┤          ▲ PD                                                 │
       │  A[3:0] ─► [certa_io regs] ─► [certa_rowdec] (drawn) ─► WL[15:0], rwl
 CS,WE ┴──────────► [certa_timing] ─ gclk, pre_n, rle, wle, wen, sae   │
 D[15:0] ─► [certa_io regs] ─► [certa_wdrv x16] (drawn) ─► BL/BLB ◄─ [certa_array 16x16, replica column,
                                [certa_sa x16] (drawn) ◄─── BL/BLB      dummy rows, precharge] (drawn)
 Q[15:0] ◄─ [certa_io Q drivers, clamps] ◄── SA latches     rbl ─► certa_timing (sae; sae ends the WLs)
```

## Results

All figures are from one clean-clone `.ci/run` of commit 61ed9e1 (8 cores, 2026-12-24; `env HOME=$(mktemp -d)
CI=true bash .ci/run`), which runs `signoff run` on signoff/array.toml, signoff/certa.toml, signoff/rowdec.toml,
signoff/sa.toml and signoff/wdrv.toml. The verdicts were **`SIGNOFF PASS array`**, **`SIGNOFF PASS rowdec`**,
**`SIGNOFF PASS sa`**, **`SIGNOFF PASS wdrv`** and **`SIGNOFF OPEN certa`**: certa is not signed off. The
rows that failed are in signoff/pending, unmet, each with its cause: off_current and off_current_fast (the
controller's own leakage in OFF; design review, case D13) and active_idle_current and active_idle_current_fast
(the drawn decoder's WL drivers; Design failures, "ACTIVE idle current after the read path's second cut").
signoff/pending also lists the CI budget, unmet, and design review case D8's open return case. The run exited
0. A clean-clone run of 9998eea, two commits before, gave the same figures in every row but one and failed:
pattern stopped at 4.63 us at the kit's reltol ('timestep too small'); 61ed9e1 runs it at 3e-5 (Design
failures, "The CI budget, fourth cut", item 5) and moves the drawing scripts' shared shapes into
scripts/gds_shapes.py (the four GDS geometrically identical). Commits after 61ed9e1 change only comments
(a reason beside each dummy device of the generated array netlist, the sae driver's load, the model bench's
docstring) and the docs. Sources: "extracted" means the bench simulated the capacitance-only extraction of the
drawn blocks it holds (the array, the row decoder, the SAs and the write drivers) with the other blocks as
their transistor schematics; "schematic" means the bench holds none of them (a bitcell, a block); "model" means
the real-number model rtl/certa_model.sv, whose figures come from the model bench's block simulations at that
corner; "logic" and "flow" are the Icarus benches and the OpenROAD flow.

| # | Row (locked) | Limit | Figure | Corner | Source |
|---|---|---|---|---|---|
| - | function_far: farthest word, both polarities and 0x0000, 0xFFFF | 0 wrong bits | 0 at every corner | all five | extracted |
| - | function_pattern: 16-word pattern | 0 wrong bits | 0 | typical | extracted |
| 1 | read_access | <= 40 ns | 6.306 ns, a read after an idle cycle (typical 4.372, fast 1.444, sf 4.457, fs 4.283) | slow | extracted |
| 2 | read_snm, mean - 3 sigma of 50 | >= 50 mV | 85.8 mV, worst of three (typical 128.4, slow 162.1) | fast at 0.9 V | schematic (bitcell) |
| 3 | write_margin, mean - 3 sigma of 50 | >= 50 mV | 167.6 mV | slow | schematic (bitcell) |
| 4 | hold_margin, mean - 3 sigma of 50 | >= 60 mV | 247.8 mV | fast, 0.7 V | schematic (bitcell) |
| 5 | retention_current | <= 50 nA | 3.84 nA (VRET 2.67, VDD 1.17: the controller's gates, on the dead VDD) | typical | extracted |
| 6 | wake_up | <= 2 us | 1.505 us (READY first high on edge 6; typical 1.503, fast 1.501) | slow | extracted |
| 7 | read_energy | <= 2 pJ | 1.337 pJ | typical | extracted |
| 8 | retention_current_fast (stretch) | <= 250 nA | 142.4 nA (VRET 138.6, VDD 3.8) | fast | extracted |
| 9 | model_access: the model's access against the read-path reference | <= 15 % | 1.92 % (typical 1.54, fast 0.72, sf 1.39, fs 1.51) | slow | model against extracted |
| 10 | logic_bench: failed checks of the controller's self-checking bench | 0 | 0 (14 checks) | one run | logic |
| 11 | logic_reset: unknown output bits after reset | 0 | 0 | one run | logic |
| 12 | flow_route: routing violations | 0 | 0 | one run | flow |
| 13 | flow_slack_slow, worst setup or hold, 5 % derate | >= 0 ns | 0.2548 ns (hold; setup 9.72 ns) | kit's slow Liberty (1.08 V, 125 C) | flow |
| 14 | flow_slack_fast, worst setup or hold, 5 % derate | >= 0 ns | 0.0786 ns (hold; setup 9.89 ns) | kit's fast Liberty (1.32 V, -40 C) | flow |

Project rows (design review cases, architecture sections 8-11):

| Row | Limit | Figure | Corners | Source |
|---|---|---|---|---|
| split_at_sae (D3, D4, E3): least bitline split when sae fires, every column of readwrite's four reads | >= 100 mV | 160.3 mV at fast (typical 320.6, slow 374.0, sf 280.0, fs 357.2) | all five | extracted |
| model_retention: the model's retention current | <= 50 nA | 3.22 nA (array 2.92, power block 0.29) | typical | model |
| model_energy (D6): the model's read energy against the read-path reference's over one whole cycle | <= 15 % | 7.28 % at fs (typical 6.14, slow 4.27, fast 4.36, sf 5.29) | all five | model against extracted |
| wl_precharge_gap (R10) | >= 0.2 ns | 0.482 ns at fast (1.32-1.85 elsewhere) | all five | extracted |
| wake_first_edge (R1, D10) | exactly 6 | 6 | slow | extracted |
| wake_data (R3, R4, second review 2, D2) | 0 bits | 0 (one port read and all 256 storage nodes; accept flip-flop and WE register forced set at power-up) | all five | extracted |
| brownout_data (R5, D9) | 0 bits | 0 (one port read and all 256 storage nodes) | typical, fast | extracted |
| vdda_follows_vret (second review 1) | <= 10 mV | 0.60 mV at fast | all five | extracted |
| array_retention (R8) | <= 6 nA | 2.92 nA, the array alone with its 34 dummy cells | typical | extracted |
| ctrl_ready_edge (R1, D10) | exactly 6 | 6 at every corner | all five | schematic (controller's routed gates) |
| ctrl_powerup_outputs (D8): VDD ramped from 0 with CLK following it, POR_N low; largest output until POR_N rises | <= 10 % of VDD | 8.02 % at fs (typical 7.07, slow 5.07, fast 6.50, sf 7.33) | all five | schematic (controller's routed gates) |
| power_collapse_retains (R5) | <= 10 mV | 0.040 mV at fast | all five | schematic (power block) |
| vdda_write_dip | <= 30 mV | 21.1 mV at fs | all five | schematic (power block) |
| switch_break_before_make_on / _off | >= 1 ns | 1.88 / 1.80 ns at fast | all five | schematic (power block) |
| sa_offset, sigma of 50 | <= 16.7 mV | 12.22 mV at slow (11.95 typical, 10.20 fast) | typical, slow, fast | extracted (SA) |
| float_retention_current (D1): VDD left floating on 100 pF and 1 MOhm, current from VRET once VDD has decayed | <= 50 nA | 2.79 nA (VDD decays to 2.18 mV) | typical | extracted |
| float_retention_current_fast (stretch) | <= 250 nA | 138.5 nA | fast | extracted |
| ramp_peak_vdd / ramp_peak_vret (D1): VDD 0 to the supply and back over 20 us each way, POR_N low, CLK stopped | <= 1000 nA | 220.0 / 141.6 nA at fast (typical 54.9 / 3.84) | all five | extracted |
| supply_data: the 256 storage nodes after OFF, the floating VDD and the ramp | 0 bits | 0 | all five | extracted |
| off_current / off_current_fast (D13): PD = 1, VDD up, CLK stopped | <= 4.35 / 220 nA | **unmet, in signoff/pending**: 6.07 / 336.9 nA, the controller's own leakage (3.48 / 176.2 with the ideal controller the rows were set from) | typical / fast | extracted |
| active_idle_current / _fast (D13): READY = 1, CLK stopped | <= 15.9 / 1010 nA | **unmet, in signoff/pending**: 17.26 / 1107 nA, the drawn decoder's WL drivers (15.46 / 981.1 in the first cut) | typical / fast | extracted |
| idle_cycle_energy / _fast (D13; architecture, section 10): CS = 0, CLK running | <= 24 / 544 fJ | 18.74 / 448.8 fJ with the registers' clock gate (129.3 / 1098 in the last landing, rows then 151 / 1216) | typical / fast | extracted |
| power_float_into_vdd, power_float_crowbar, power_float_vret (D1): the power block alone, enables at 0, VDD held at 0 to 0.8 V | <= 1 nA each | 0.123, 0.618, 0.173 nA | typical | schematic (power block) |
| power_float_decays (D1): VDD released onto 100 pF and 1 MOhm, its level 600 us later | <= 10 mV | 3.32 mV at fast (2.25-2.30 elsewhere) | all five | schematic (power block) |

The drawn blocks, each in a configuration of its own (kind analog: DRC 0 errors, LVS matched, capacitance-only
extraction, one row on the block alone at typical / slow / fast), in the same run:

| Block, configuration | Area (signoff's figure) | Row | Figure (typical / slow / fast) |
|---|---|---|---|
| certa_array, signoff/array.toml | 2796.6 um2 (53.76 x 52.02 um: dummy rwl and vss rows, three twist strips; 2325.0 in the first cut) | bl_split: far WL at half VDD to a 100 mV split, worst of every column in both polarities with every column reading the same value, <= 1 ns | 0.328 / 0.557 / 0.052 ns |
| certa_rowdec, signoff/rowdec.toml | 1212.2 um2 (14.25 x 85.90 um, on the array's rows) | wl_rise: wle at half VDD to the slowest WL (rows 12-15) at 90 % into a data WL's load, <= 1.5 ns | 0.964 / 1.343 / 0.345 ns |
| certa_sa, signoff/sa.toml | 52.3 um2 (2.98 x 16.15 um) | sa_resolve: a 100 mV split, sae at half VDD to q at half VDD, the drawn sae load, <= 0.5 ns | 0.314 / 0.483 / 0.090 ns |
| certa_wdrv, signoff/wdrv.toml | 18.8 um2 (2.98 x 6.32 um) | wdrv_pull: wen at half VDD to the pulled bitline under 0.1 VDD against a cell, <= 1 ns | 0.408 / 0.547 / 0.150 ns |

The read path, first cut against second cut (architecture, section 10; design review, case D3), from the
clean-clone runs of ca2081f and of this commit: access at slow 7.971 against 6.306 ns (target under 7 ns: met);
the least split at sae 876-1237 mV against 160-374 mV (every column of four reads now, the farthest column of
one read then); read energy at typical 1.010 against 1.337 pJ (target 0.8 pJ: **not reached**). By the model
bench's terms at typical (`signoff sim signoff/certa.toml model --corner typical` on beda363, against this run)
the bitlines gained almost nothing (0.211 against 0.210 pJ: the near columns still swing 0.5 V before their WL
falls), while the drawn SAs with their faster set and reset paths (sense 0.211 to 0.287 pJ), sae's load of 16
drawn SAs and the decoder's 17 WL kill gates (0.095 to 0.201 pJ), the registers' clock gate in an accepted
cycle (accept and registers 0.214 to 0.278 pJ) and the drawn decoder (0.093 to 0.114 pJ) cost more (Design
failures, certa_timing, items 2-4).

The model at each corner: the model's access time in its Icarus run against the reference read through
certa_core (the drawn blocks extracted), its read energy against the reference's over one whole cycle of that
read (design review, case D6), and its retention current, from the model bench at each of the five corners in
the CI run above (rows 9 and model_energy). The model bench holds no controller gates.

| Corner | Model access | Reference | Error | Model read energy | Reference energy | Error | Model retention |
|---|---|---|---|---|---|---|---|
| typical | 4.047 ns | 4.110 ns | 1.54 % | 1.259 pJ | 1.341 pJ | 6.14 % | 3.22 nA |
| slow | 5.827 ns | 5.941 ns | 1.92 % | 1.272 pJ | 1.328 pJ | 4.27 % | 0.100 nA |
| fast | 1.363 ns | 1.373 ns | 0.72 % | 3.103 pJ | 3.244 pJ | 4.36 % | 169.6 nA |
| sf | 4.160 ns | 4.219 ns | 1.39 % | 1.246 pJ | 1.316 pJ | 5.29 % | 0.695 nA |
| fs | 3.939 ns | 3.999 ns | 1.51 % | 1.283 pJ | 1.384 pJ | 7.28 % | 55.7 nA |

The model's read runs through the replica row: its stages at slow (ns) are edge to accept and registers 2.097,
pre_n to rle 0.521, decoder and replica WL (rle to rwl) 0.958, bitline split (rwl to rbl) 0.547, rbl to sae
0.871, sense 0.493, Q into 10 fF 0.339. Its deck array runs twice, the second time with the data WLs raised
after rwl by deck timing's lag and sae fired at its time, so that the bitlines' swing and the split it gives
the sense deck (the least of every column) are the read's (scripts/model_bench.py). The model reads 1-2 % fast
and 4-7 % low in energy at every corner.

![The drawn array](doc/certa_array_layout.png)

The drawn decoder, SA and write driver are doc/certa_rowdec_layout.png, doc/certa_sa_layout.png and
doc/certa_wdrv_layout.png (`make layout-png`). They are drawn to abut the array (its top edge for the column
slices, its left edge for the decoder, each WL pin on the array's strap), but not yet placed together in one
macro (architecture, section 11; the next issue).

Planted faults ([[fault]], each a patch applied by signoff to a copy; the faults check of the run above
caught all four, with five entries):

| Fault | Patch | Caught by |
|---|---|---|
| 1: main switch driver on VDD instead of VMAX | tests/faults/switch_driver_on_vdd.patch | row power_collapse_retains (430.2-572.0 mV at the five corners, at most 10); second entry: the model's row model_retention (236759 nA at typical, at most 50), the model bench's power block in its retention state conducting from VDDA into the dead VDD. Since the fix of D1 the macro's own retention_current row fails too (20924 nA at typical on a patched copy, `signoff sim signoff/certa.toml retention --corner typical`, outside CI): the driver opens the retention switch and the ACTIVE-only assist ties VMAX to the dead VDD |
| 2: bitcell access 0.9 um, twice the pull-down | tests/faults/access_wider_than_pulldown.patch | row read_snm (25.0 mV at fast, at least 50) |
| 3: equalise PMOS gate left off pre_n (scripts/draw_array.py) | tests/faults/equalise_gate.patch | LVS of signoff/array.toml (pre_n lacks 16 gates) |
| 4: wait one cycle short (OFF straight to PRE, W = 1) | tests/faults/wait_counter_short.patch | row logic_bench (7 failed checks: READY first seen at edge 5) |

The datasheet, doc/datasheet.md, is the user guide: pins, timing, power states, the characteristics with
the run behind each, and its plots (`make plots`).

## Run time

CPU time of each bench in the clean-clone run of e7f7bb1 (`env HOME=$(mktemp -d) CI=true /usr/bin/time -v bash
.ci/run`, 8 cores, 2026-12-24; the commits from 61ed9e1 to e7f7bb1 change only comments and documents, and
that run's verdicts and failed rows were those above), summed over its corners and samples (`python3
scripts/run_times.py build/signoff/CONFIG`: each run's time from its deck or command line to its log; every
run is one single-thread process, eight going at once; `minutes` is signoff's time-out for one run; design
review, case D11):

| Configuration, bench | Runs | CPU minutes per run | Sum | `minutes` |
|---|---|---|---|---|
| certa: wakeup (reltol 1e-5, from READY) | 5 | 16.59-17.63 | 85.8 | 90 |
| certa: readwrite (reltol 3e-5, from READY, four reads) | 5 | 8.61-9.11 | 43.8 | 43 |
| certa: pattern (reltol 3e-5, from READY) | 1 | 32.52 | 32.5 | 77 |
| certa: supply (trtol 1) | 5 | 3.57-3.78 | 18.4 | 14 |
| certa: brownout (reltol 3e-5, from READY) | 2 | 8.12-8.39 | 16.5 | 47 |
| certa: model (stage decks, deck array twice, reference, Icarus) | 5 | 2.23-2.42 | 11.6 | 9 |
| certa: ctrl (the controller's routed gates, gear with reltol 3e-5) | 5 | 2.00-2.25 | 10.7 | 9 |
| certa: saoff (the drawn SA's extraction) | 150 | 0.04-0.08 | 8.2 | |
| certa: retention | 5 | 1.06-1.39 | 6.1 | 6 |
| certa: energy (from READY) | 1 | 3.84 | 3.8 | 27 |
| certa: power, powerfloat | 5 each | 0.12-0.25 | 1.8 | |
| certa: flow (ORFS, two timing runs and the CDL, one thread) | 1 | 0.82 | 0.8 | 4 |
| certa: rsnm, wm, hsnm, arrleak | 251 | 0.01-0.12 | 1.7 | |
| certa: logic (Icarus bench and reset test) | 1 | under 0.01 | 0.0 | |
| all benches of signoff/certa.toml | 447 | | 242.0 | |
| array: bl_split (every column, both polarities) | 3 | 1.63-1.93 | 5.4 | 10 |
| rowdec: rowdec_wl | 3 | 0.37-0.42 | 1.2 | |
| sa: sa_resolve, wdrv: wdrv_pull | 3 each | under 0.05 | 0.1 | |
| `.ci/run` in all (user + system, /usr/bin/time) | | | 255.9 | |

**The budget is not held** (signoff/pending, `ci-budget`; design review, case F1). It is 150 CPU-minutes for
the whole `.ci/run`, 20 for any one run and 25 minutes of wall time on 8 cores: this run took 255.9
CPU-minutes (`make test` 254.4), its longest run 32.5 (pattern at typical; no other run over 20), and 39.0
minutes of wall time on an idle 8-core machine. On a 2-core machine the work would need about 128 minutes
of wall time (CPU-minutes over two cores; an estimate: no 2-core run was made), over CI's 120. The
clean-clone run of 61ed9e1, whose decks simulate the same circuits, took 273.9 CPU-minutes (`make test`
272.6), its longest run 34.3 and 41.4 minutes of wall time: between two runs of the same decks the CPU time
moved by 7 %. The figures below compare the 61ed9e1 run with the landing before it, whose run took 263.8.
The READY start (design review of the third cut, case G5; Design failures, "The CI
budget, fourth cut") took wakeup from 102.1 to 90.7, brownout from 20.6 to 17.8 and energy from 6.6 to 4.2;
readwrite stayed at 50.3 with four more cycles (the reads of 0x0000 and 0xFFFF the row split_at_sae needs);
pattern rose from 19.2 to 34.3, since from READY it runs only at reltol 3e-5 (2e-4 and 1e-4 stopped); the
array's bl_split now reads every column (about 6 CPU-minutes against 2.5), and the three new configurations
add about 2. The first clean-clone run of this work, of 9998eea, took 236.1 CPU-minutes and 36.7 minutes of
wall time and failed (pattern stopped at 1e-4). Not yet found: a setting at which the whole-macro benches run
through at every corner at the kit's reltol with the controller's gates; each stop so far fell on a rising
CLK edge at node clk ('timestep too small'), and its cause was not analysed.

`make demo` on a fresh clone with an empty HOME took 16.2 minutes in all (16.1 of simulation, on a machine
running other simulations) and ended `demo: PASS: all 16 words read back as written, 0 wrong bits`, at the
last landing; it runs the pattern bench, which now takes about 34 CPU-minutes, and was not rerun on this one.

## Set-up and the commands

You need the sign-off command `signoff` (on this kind of machine in /usr/local/bin), ngspice 45, Icarus
Verilog 13 (the logic and model benches), Yosys with read_slang, OpenROAD and OpenROAD-flow-scripts with its
ihp-sg13g2 platform ($FLOW_HOME), Python 3 with its venv module, make, and the IHP SG13G2 kit under
$PDK_ROOT. The build makes the project's own Python environment, .venv, when it is missing: gdstk 1.0.2 from
PyPI, and `make plots` adds matplotlib 3.11.2 there. The layout plot needs KLayout's Python module
($PYTHON_EXE). `.ci/run` installs the Debian packages that are missing (make, python3-venv, patch, time),
then calls `make -B build` and `make test`, timed. `signoff`'s last line is its verdict, and only `SIGNOFF
PASS` is signed off; `SIGNOFF OPEN` means that everything that failed stands in signoff/pending.

On a fresh clone, two commands do all the set-up, with an empty HOME too:

    make demo       # the main job: builds everything, then the whole macro wakes, writes its 16-word
                    # pattern and reads it back at typical; it says what it runs, prints each word read
                    # beside the word written and ends with one verdict line (16 minutes on a fresh
                    # clone, the build included: see Results)
    make test       # CI's command: builds everything, runs `signoff run` whole on every configuration
                    # in signoff/, then prints signoff/pending

`make help` lists the rest: `make bench-NAME` (CORNER=slow) runs one bench while you work, `make crossings`
runs readwrite at ss 1.32 V 0 C and ff 0.9 V 70 C (doc/crossings.md), `make flow` takes certa_ctrl through
the kit's stock OpenROAD flow, `make slips` runs the controller's eleven slips (tests/slips/, outside CI), `make plots` remakes the datasheet's plots (outside CI, about 32
CPU-minutes), and `make layout-png` the array's picture.

## Layout of the project

| Path | What |
|---|---|
| spice/certa_*.sp | one block a file, hand-written SPICE with the reason for each size beside the device; spice/certa.sp holds the two levels above (certa_core with the wire loads of the long nets, certa) |
| spice/certa_array.sp | generated by scripts/gen_array.py from the bitcell (replica devices copy its sizes) |
| scripts/draw_array.py | draws certa_array (one bitcell placed by reference, replica column, dummy rwl and vss rows, twisted bitline pairs, precharge row, tap gaps) into build/gds/ |
| scripts/draw_rowdec.py, scripts/draw_sa.py, scripts/draw_wdrv.py | draw the row decoder (on the array's rows, twist gaps included), the sense amplifier and the write driver (one column slice each, 2.98 um) into build/gds/ |
| scripts/plot_layout.py | a drawn block's GDS to its PNG in doc/ (`make layout-png`) |
| rtl/certa_ctrl.sv | the controller; flow/run.sh routes it and writes its CDL, and scripts/ctrl_netlist.py makes spice/certa_ctrl.sp of it, its standard cells on transistors (generated, committed) |
| rtl/certa_model.sv | the real-number model of the macro around certa_ctrl (its figures are plusargs) |
| benches/ | ngspice decks; the whole-macro ones are generated by scripts/gen_benches.py (supply: the tag's VDD left floating and ramped), rsnm, hsnm and arrleak by scripts/gen_block_benches.py; power.sp and powerfloat.sp hold the power block alone; the readwrite, wakeup, rsnm and hsnm decks also write their waveforms into their run folders (wrdata) |
| scripts/demo.py | `make demo`: the pattern bench at typical, each word read beside the word written, one verdict line |
| benches/certa_logic_tb.sv, benches/certa_reset_tb.sv, benches/logic.sh | the controller's self-checking bench around the model and its reset test (command bench logic) |
| scripts/model_bench.py, benches/certa_model_tb.sv | the model bench: a deck of one whole cycle for each read stage, the retention decks, the model in Icarus, the read-path reference (its access and its energy over the cycle) |
| flow/ | run.sh, config.mk, constraint.sdc and sta.tcl: certa_ctrl through ORFS and its derated timing (command bench flow) |
| scripts/mos_tables.py, scripts/tables/ | gm/ID, ID/W, Ioff/W, Cgg/W and FO4 tables from the kit, against VDD and corner (generated CSVs) |
| signoff/certa.toml | the macro's sign-off configuration (kind models); signoff/certa.limits.toml is the locked copy of the limits |
| signoff/array.toml, signoff/rowdec.toml, signoff/sa.toml, signoff/wdrv.toml | the drawn blocks' configurations (kind analog: DRC, LVS, extraction, one row each on the block alone: bl_split, wl_rise, sa_resolve, wdrv_pull) |
| signoff/pending | every figure not yet met and every part not yet built: the OFF and ACTIVE idle current rows, the CI budget, design review D8's return case |
| tests/faults/ | the planted faults, each a patch |
| tests/slips/ | eleven controller slips, deliberate test-bug patches that `make slips` runs on a scratch copy and prints caught or missed (outside CI; design review, case D5) |
| doc/design_review.rst | every review case with its severity, fix and run |
| doc/datasheet.md, scripts/plot_datasheet.py | the user guide and the script that draws its plots from the `make plots` runs |
| scripts/run_times.py | each bench's time in a `signoff run`, for the run-time table |
| doc/failures.md, doc/crossings.md | the design failures met, with cause and fix; the crossings of the ranges |
