# certa

certa is a 16-word x 16-bit SRAM hard macro in IHP SG13G2 (sg13_lv MOS only) for a passive UHF RFID
pressure-sensor tag. It runs straight from the tag's unregulated rectifier rail (VDD, 0.9-1.32 V, 0-70 C)
and keeps its data on a 0.7 V retention rail (VRET, from the tag's storage capacitor) while VDD is gone:
retention power gating. A PMOS header cuts the periphery, and a PMOS switch pair moves the array supply
from VDD to VRET. A SystemVerilog controller wakes it from the tag's power-on reset in seven 4 MHz
cycles. Every block is on transistors; the bitcell array, its replica column and its precharge row are
drawn with gdstk, and every bench that holds the array simulates its extraction.

```
 VDD ──┬───────────────────┬─────────────────────────────────────────┐
       │          [certa_power] header ──► VDDP (periphery), clamp     │
 VRET ─┼─────────► switch pair + VMAX selector ──► VDDA (array)        │
       │                 ▲ pwr_on, arr_on                             │
 CLK ──┼──► [certa_ctrl (SV)] ── pre_en, ready ──► READY               │
 POR_N ┤          ▲ PD                                                 │
       │  A[3:0] ─► [certa_io regs] ─► [certa_rowdec] ─► WL[15:0], rwl  │
 CS,WE ┴──────────► [certa_timing] ─ pre_n, wle, wen, sae              │
 D[15:0] ─► [certa_io regs] ─► [certa_wdrv x16] ─► BL/BLB ◄─ [certa_array 16x16 + replica column
                                [certa_sa x16] ◄─── BL/BLB      + precharge/equalise] (drawn)
 Q[15:0] ◄─ [certa_io Q drivers, clamps] ◄── SA latches     rbl ─► certa_timing (sae)
```

## Results

All figures are from one clean-clone `.ci/run` (8 cores, 2026-12-23, `env HOME=$(mktemp -d) CI=true bash .ci/run`), which runs `signoff run` on
signoff/array.toml and signoff/certa.toml. "Extracted" means the bench simulated the drawn array's
capacitance-only extraction with the other blocks as schematics; "schematic" means the bench holds no
array (a bitcell, a block). The verdicts were `SIGNOFF PASS array` and `SIGNOFF OPEN certa`: every item
that failed in certa is a row of the model, the logic bench or the flow, which are not built yet and stand
in signoff/pending, so the macro is not signed off.

| # | Row (locked) | Limit | Figure | Corner | Source |
|---|---|---|---|---|---|
| - | function_far: farthest word, both polarities | 0 wrong bits | 0 at every corner | all five | extracted |
| - | function_pattern: 16-word pattern | 0 wrong bits | 0 | typical | extracted |
| 1 | read_access | <= 40 ns | 7.228 ns (typical 4.880, fast 1.592, sf 5.057, fs 4.766) | slow | extracted |
| 2 | read_snm, mean - 3 sigma of 50 | >= 50 mV | 85.8 mV, worst of three (typical 128.4, slow 162.1) | fast at 0.9 V | schematic (bitcell) |
| 3 | write_margin, mean - 3 sigma of 50 | >= 50 mV | 167.6 mV | slow | schematic (bitcell) |
| 4 | hold_margin, mean - 3 sigma of 50 | >= 60 mV | 247.8 mV | fast, 0.7 V | schematic (bitcell) |
| 5 | retention_current | <= 50 nA | 2.85 nA (VRET 2.54, VDD 0.31) | typical | extracted |
| 6 | wake_up | <= 2 us | 1.757 us (READY first high on edge 7) | slow | extracted |
| 7 | read_energy | <= 2 pJ | 0.999 pJ | typical | extracted |
| 8 | retention_current_fast (stretch) | <= 250 nA | 130.1 nA (VRET 126.3, VDD 3.8) | fast | extracted |
| - | model_access | <= 15 % | no model yet | all | pending |
| - | logic_bench, logic_reset | 0 | no logic bench yet | one run | pending |
| - | flow_route, flow_slack_slow, flow_slack_fast | 0, >= 0 ns | no flow script yet | one run | pending |

Project rows (signoff/certa.toml), same run:

| Row | Limit | Figure | Corners | Source |
|---|---|---|---|---|
| wl_precharge_gap (R10) | >= 0.2 ns | 0.474 ns at fast (0.593-0.938 elsewhere) | all five | extracted |
| wake_first_edge (R1) | <= 7 | 7 | slow | extracted |
| wake_data (R3, R4, second review 2) | 0 bits | 0 (one port read and all 256 storage nodes) | all five | extracted |
| brownout_data (R5) | 0 bits | 0 (one port read and all 256 storage nodes) | typical, fast | extracted |
| vdda_follows_vret (second review 1) | <= 10 mV | 0.55 mV at fast | all five | extracted |
| array_retention (R8) | <= 6 nA | 2.66 nA, the array alone | typical | extracted |
| ctrl_ready_edge (R1) | <= 7 | 7 | all five | schematic (controller) |
| power_collapse_retains (R5) | <= 10 mV | 0.040 mV at fast | all five | schematic (power block) |
| vdda_write_dip | <= 30 mV | 21.1 mV at fs | all five | schematic (power block) |
| switch_break_before_make_on / _off | >= 1 ns | 1.61 / 1.80 ns at fast | all five | schematic (power block) |
| sa_offset, sigma of 50 | <= 16.7 mV | 14.37 mV at fast (13.93 typical, 13.29 slow) | typical, slow, fast | schematic (SA) |

The drawn array (signoff/array.toml, `SIGNOFF PASS array`): DRC 0 errors, LVS matched (1617 devices, 54
ports), capacitance-only extraction. Area `certa_array.area_um2` = 2294.5 um2 (52.06 x 42.94 um; cell
2.98 x 2.54 um; architecture target 2,500 um2), wiring `certa_array.wiring_fF` = 818.2 fF (a bitline about
10.4 fF, a WL 19.1 fF). Its row bl_split, far WL at half VDD to a 100 mV split at the farthest column, at
most 1 ns: 0.275 ns typical, 0.471 ns slow, 0.038 ns fast.

![The drawn array](doc/certa_array_layout.png)

Access at slow through the repairs of the first cut's review (readwrite, `signoff sim signoff/certa.toml
readwrite --corner slow`): 5.42 ns on the first cut's schematic; 5.89 ns with the pins through 7 kOhm and
1 ns edges; 5.97 ns with the first wire-load estimate (0.15 fF/um) instead; 7.23 ns with both, the wire loads
at the extracted bitlines' 0.24 fF/um and the extracted array. The bitline split at sae is 624-919 mV
(readwrite prints `split_mv`), far above the 100 mV the SA is sized for (design review C5).

Planted faults ([[fault]], each a patch applied by signoff to a copy; the faults check of the run above):

| Fault | Patch | Caught by |
|---|---|---|
| 1: main switch driver on VDD instead of VMAX | tests/faults/switch_driver_on_vdd.patch | row power_collapse_retains (486.9 mV at typical, at most 10); the retention current row holds (4.45 nA): see Design failures, planted faults |
| 2: bitcell access 0.9 um, twice the pull-down | tests/faults/access_wider_than_pulldown.patch | row read_snm |
| 3: equalise PMOS gate left off pre_n (scripts/draw_array.py) | tests/faults/equalise_gate.patch | LVS (pre_n lacks 16 gates) |
| 4: wait counter one cycle short | not built (the logic bench) | pending |

## Run time

CPU time of each whole-macro bench in that clean-clone run (the single-thread ngspice run's time from its
deck to its log, eight runs going at once; `minutes` is signoff's time-out for one run), and the whole CI:

| Bench | Corners | CPU minutes per run | Sum | `minutes` |
|---|---|---|---|---|
| readwrite | five | 7.3-8.1 | 38.0 | 16 |
| pattern | typical | 17.3 | 17.3 | 40 |
| wakeup | five | 8.0-9.3 | 42.2 | 18 |
| brownout | typical, fast | 7.5-8.0 | 15.4 | 18 |
| energy | typical | 6.8 | 6.8 | 14 |
| retention | five | 1.1-1.4 | 6.2 | 5 |
| whole-macro benches | | | 126.0 | |
| `.ci/run` in all (user + system, /usr/bin/time) | | | 145.0 | |

The budget is 150 CPU-minutes for the whole `.ci/run`, 20 for any one ngspice run and 25 minutes of wall
time on 8 cores; the run took 20.7 minutes of wall time (`make test` 20.1). The first cut's run took 247
CPU-minutes. The margin is small and the CPU time of one run is noisy: an earlier clean-clone run of this
change, two inverters and two step settings apart, read 151.7 CPU-minutes.
A later clean-clone run (commit 6b5cce9, which only shares the storage-node naming between the two deck
generators) gave the same figures in every row and took 135.6 CPU-minutes and 19.5 minutes of wall time.
The other benches of that run, summed over their corners and samples: saoff 7.4, rsnm 1.2, wm 0.5, hsnm
0.4, ctrl 1.4, power 1.4 and arrleak 0.1 CPU-minutes; signoff/array.toml (DRC, LVS, extraction, bl_split
at three corners, its fault) about 3.

## Set-up and the commands

The project needs the sign-off command `signoff` (on this kind of machine in /usr/local/bin), ngspice 45
with XSPICE d_cosim, Icarus Verilog 13 first on PATH, Python 3 with venv, make, and the IHP SG13G2 kit under
$PDK_ROOT; gdstk 1.0.2 comes from PyPI into the project's .venv (`.ci/run` installs it), and the layout
plot needs KLayout's Python module ($PYTHON_EXE). `signoff`'s last line is its verdict, and only
`SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that everything that failed stands in signoff/pending.

    make demo       # the main job: builds everything, then the whole macro wakes, writes its 16-word
                    # pattern and reads it back at typical (prints each word read and the wrong bits)
    make test       # CI's command: builds everything, runs `signoff run` whole on every configuration
                    # in signoff/, then prints signoff/pending
    make crossings  # readwrite at ss 1.32 V 0 C and ff 0.9 V 70 C, outside CI (doc/crossings.md)
    make layout-png # doc/certa_array_layout.png from the drawn array

`.ci/run` installs what is missing and calls `make -B build` and `make test`, timed. `make bench-NAME`
(CORNER=slow) runs one bench while working.

## Layout of the project

| Path | What |
|---|---|
| spice/certa_*.sp | one block a file, hand-written SPICE with the reason for each size beside the device; spice/certa.sp holds the two levels above (certa_core with the wire loads of the long nets, certa) |
| spice/certa_array.sp | generated by scripts/gen_array.py from the bitcell (replica devices copy its sizes) |
| scripts/draw_array.py | draws certa_array (one bitcell placed by reference, replica column, precharge row, tap columns) into build/gds/ |
| rtl/certa_ctrl.sv | the controller; rtl/certa_ctrl_cosim.sv wraps it for ngspice's d_cosim (one input, one output vector) |
| benches/ | ngspice decks; the whole-macro ones are generated by scripts/gen_benches.py, rsnm, hsnm and arrleak by scripts/gen_block_benches.py |
| scripts/mos_tables.py, scripts/tables/ | gm/ID, ID/W, Ioff/W, Cgg/W and FO4 tables from the kit, against VDD and corner (generated CSVs) |
| signoff/certa.toml | the macro's sign-off configuration (kind models); signoff/certa.limits.toml is the locked copy of the limits |
| signoff/array.toml | the drawn array's configuration (kind analog: DRC, LVS, extraction, its own row) |
| signoff/pending | every figure not yet met and every part not yet built |
| tests/faults/ | the planted faults, each a patch |
| doc/design_review.rst | every review case with its severity, fix and run |
| doc/failures.md, doc/crossings.md | the design failures met, with cause and fix; the crossings of the ranges |
