# certa — datasheet

16-word x 16-bit single-port SRAM hard macro with retention power gating, IHP SG13G2, sg13_lv MOS only.
For the designer who places certa on a passive UHF RFID pressure tag. Status: the final clean-clone CI
run (README, Results) gave `SIGNOFF PASS array` for the drawn array and `SIGNOFF PASS certa` for the macro,
with signoff/pending empty.

## 1. Function

certa stores 16 words of 16 bits. It runs straight from the tag's unregulated rectifier rail VDD (0.9 to
1.32 V), with no regulator, and keeps its data on the 0.7 V retention rail VRET while VDD is gone:

- an access starts on CLK's rising edge (4 MHz) when CS = 1, READY = 1 and PD = 0; WE selects a write;
  a read's data appear on Q during the high phase and stay until the next read or until READY falls;
- PD = 1 sends the macro into retention: the periphery is cut off by a PMOS header and the array moves
  from VDD to VRET through a PMOS switch pair; VDD may then drop to 0 V and the data stay;
- after POR_N is released (VDD up, PD = 0), the controller closes the switches, waits, precharges the
  bitlines and raises READY; the first access is accepted on the seventh rising edge.

Blocks (architecture, sections 1 and 4): a 6T bitcell array with a replica column and a PMOS
precharge/equalise row, drawn with gdstk; a static NAND-NOR row decoder with inverter WL drivers; NMOS write
drivers; a latch-type sense amplifier per column, fired by the replica column; input registers and Q drivers;
the power block (header, VDDP clamp, array switch pair, VMAX selector and their drivers); a SystemVerilog
controller.

## 2. Pins

Subcircuit `certa` in spice/certa.sp, pin order `vdd vss vret clk por_n pd cs we a0..a3 d0..d15 q0..q15
ready` (architecture, section 2).

| Pin | Dir | Meaning |
|---|---|---|
| VDD, VSS | supply | main rail from the rectifier, 0.9-1.32 V; ground |
| VRET | supply | retention rail, 0.7 V, from the tag's storage capacitor |
| CLK | in | 4 MHz; an access starts on the rising edge |
| POR_N | in | low = reset, asynchronous; must be low whenever VDD is below 0.85 V, falling or rising |
| PD | in | power-down request, 1 = go to retention |
| CS, WE | in | an access is accepted on a rising edge when CS = 1, READY = 1 and PD = 0; a write if WE = 1 |
| A[3:0], D[15:0] | in | address and write data |
| Q[15:0] | out | data of the last read, held until READY falls; 0 while READY = 0 |
| READY | out | 1 = accesses are accepted; changes only on CLK's falling edge |

Protocol: the tag's logic changes CS, WE, PD, A and D on CLK's falling edge, so each has half a cycle of
setup and hold at the rising edge. Inputs drive gates only. Q and READY are clamped low from the always-on
side while pwr_on = 0 (the periphery off). Every characteristic below was simulated with each pin and CLK driven
through 7 kOhm with 1 ns edges (10-90 %), the output of a small gate of the tag (design review, case C1),
and 10 fF on each Q.

## 3. Operating conditions

| Quantity | Min | Typ | Max | Unit | Note |
|---|---|---|---|---|---|
| VDD, active | 0.9 | 0.9 | 1.32 | V | unregulated rectifier rail; the corners run 0.9 V (typical, slow, sf, fs) and 1.32 V (fast) |
| VDD, retention | 0 | 0 | | V | VDD may be removed in OFF, with POR_N low (section 4) |
| VRET | | 0.7 | | V | every corner runs 0.7 V |
| Temperature | 0 | 27 | 70 | C | slow and sf at 0 C, fs and fast at 70 C |
| CLK | | 4 | | MHz | 125 ns high (access), 125 ns low (precharge) |
| Load on each Q | | 10 | | fF | |
| POR_N | | | | | low whenever VDD < 0.85 V (the tag's power-on reset) |

The five corners of the sign-off (specification, "How the limits file reads them"): typical (tt, 0.9 V,
27 C), slow (ss, 0.9 V, 0 C), fast (ff, 1.32 V, 70 C), sf (0.9 V, 0 C) and fs (0.9 V, 70 C); VRET = 0.7 V
at each. Two crossings of the ranges are run outside CI (`make crossings`, doc/crossings.md): ss at
1.32 V, 0 C and ff at 0.9 V, 70 C.

## 4. Power domains and states

Architecture, section 3.

| Domain | Net | Fed by | Holds |
|---|---|---|---|
| main | VDD | rectifier | controller, clamps, inputs of the switch drivers |
| periphery | VDDP | PMOS header from VDD | decoder, WL drivers, precharge, SAs, write drivers, timing, registers, Q drivers |
| array | VDDA | main switch from VDD, or retention switch from VRET | bitcells (sources and n-well) |
| always-on | VMAX | selector: the higher of VDD and VRET | gates and n-wells of both array switches, their drivers |

| State | VDD | VDDP | VDDA | READY | Accesses |
|---|---|---|---|---|---|
| OFF (reset; PD with VDD up) | 0.9-1.32 V | clamped to 0 | VRET | 0 | none |
| RETAIN | 0 | 0 | VRET | 0 | none |
| ACTIVE | 0.9-1.32 V | VDD | VDD | 1 once precharged | on each accepted rising edge |

- Going to retention: hold PD = 1 for a rising edge while READY = 1. An access on that same edge is not
  accepted and Q keeps the last read (design review, R4). READY falls at the next falling edge and the
  switches open on the following rising edge (OFF). Then lower POR_N and remove VDD.
- Waking: bring VDD up with POR_N low and PD = 0, then release POR_N (section 5).
- A collapse of VDD without PD: the tag's POR_N must go low as VDD passes 0.85 V (design review, R5); the
  switch drivers also fall to the retention state by themselves once VDD is dead (row
  `power_collapse_retains`). The brownout bench collapses VDD in the middle of a read with PD = 0 and
  reads every kept bit back after the wake (row `brownout_data`, 0 wrong bits at typical and fast).

## 5. Timing

### Access cycle (architecture, section 5)

CLK high is the access phase, CLK low the precharge phase. On an accepted rising edge the registers take A,
D and WE; the precharge (pre_n) is released, then wle rises and one WL and the replica WL rise. A read:
the cells split BL/BLB while the replica cells pull rbl; rbl's inverter fires sae; the SAs latch and Q
follows. A write: the write drivers pull BL or BLB of every column low for the rest of the high phase. On
CLK's falling edge, wle and sae fall; once the WL is low, pre_n falls and the bitlines precharge for the
low phase. The WL and the precharge are never on together (row `wl_precharge_gap`, measured at the WL).
Access runs from CLK crossing half of VDD at the pin to the slowest Q bit crossing half of VDD into 10 fF.
A read after an idle cycle (CS = 0 on the edge before) is the slower case: the accept flip-flop is then at
0 and the access phase waits for its clock to output, about 0.5 ns more at slow than a read straight
after another access (7.933 against 7.413 ns in readwrite at slow; design review, case C9). Figure 1 shows
a read after an idle cycle at slow.

### Wake-up sequence (architecture, section 6)

The controller's state register moves on rising edges; pre_en and READY are retimed on the falling edge.
POR_N low resets at once; its release passes a two-flip-flop synchroniser. Counting rising edges after a
POR_N release just after an edge (the worst case):

| Rising edge after POR_N release | Time | Event |
|---|---|---|
| 1, 2 | 0.25, 0.50 us | synchroniser |
| 3 | 0.75 us | OFF → WAIT: the header and the main array switch close (pwr_on = arr_on = 1), counter = W = 2 |
| 5 | 1.25 us | WAIT → PRE: pre_en rises at the next falling edge |
| 6 | 1.50 us | PRE → READY: pre_en falls, READY rises at the next falling edge |
| 7 | 1.75 us | first access accepted; Q valid by 1.79 us at the 40 ns access limit |

An access offered before READY is high is not accepted (the wakeup bench offers its first read on edge 7,
with CS held low before it). Figure 3 shows the whole sequence at slow, from a power-down through 2 us in
retention to the first read.

## 6. Characteristics

Sources: **extracted**, the bench simulated the drawn array's capacitance-only extraction with every other
block as its transistor schematic; **schematic**, the bench holds no array (a bitcell or a block on
transistors); **model**, the real-number SystemVerilog model. Runs: **CI** is the clean-clone `.ci/run` (commit e76dea1) of
2026-12-23 that the README's results come from, in which `make test` ran `signoff run
signoff/certa.toml` (rows of the macro) and `signoff run signoff/array.toml` (rows of the drawn array); the
row named is that run's row, at the corners given. Min, Typ and Max give the least figure over the corners
run, the typical corner's and the greatest, with the corner of each extreme. A figure at one corner only
stands in the column its limit reads against.

| Characteristic | Conditions | Min | Typ | Max | Unit | Limit | Source | Run |
|---|---|---|---|---|---|---|---|---|
| Read access | CLK at the pin to Q into 10 fF, farthest word (row 15, column 15), slower of two reads | 1.837 (fast) | 5.391 | 7.933 (slow) | ns | <= 40 at slow | extracted | CI, `read_access` at slow; typical, fast, sf (5.590), fs (5.274) from the same runs of readwrite |
| Read access, crossings | ss 1.32 V 0 C; ff 0.9 V 70 C | 2.625 (ss 1.32 V) | | 3.786 (ff 0.9 V) | ns | <= 40 | extracted | `make crossings` (doc/crossings.md): `signoff sim signoff/certa.toml readwrite --corner slow --at vdd=1.32` and `--corner fast --at vdd=0.9` |
| Farthest word written and read, both polarities | 0xA5A5 then 0x5A5A | | 0 | 0 | wrong bits | 0 | extracted | CI, `function_far`, all five corners |
| 16-word pattern | every word written and read back | | 0 | | wrong bits | 0 | extracted | CI, `function_pattern`, typical |
| Read static noise margin | 0.9 V, WL and both BLs at VDD, smaller lobe, mean - 3 sigma of 50 | 85.8 (fast) | 128.4 | 162.1 (slow) | mV | >= 50, worst of typical, slow, fast | schematic (bitcell) | CI, `read_snm`, typical, slow, fast at 0.9 V |
| Write margin | 0.9 V, lower of both directions, mean - 3 sigma of 50 | 167.6 (slow) | | | mV | >= 50 at slow | schematic (bitcell) | CI, `write_margin`, slow |
| Hold static noise margin | 0.7 V on VRET, WL at 0, BLs at 0 V, mean - 3 sigma of 50 | 247.8 (fast) | | | mV | >= 60 at fast | schematic (bitcell) | CI, `hold_margin`, fast |
| Retention current, both rails | VDD 0 V, VRET 0.7 V, mean over 4-6 us | | 2.91 (VRET 2.60, VDD 0.31) | 130.1 (fast, 70 C; VRET 126.3, VDD 3.8) | nA | <= 50 at typical; stretch <= 250 at fast | extracted | CI, `retention_current` at typical, `retention_current_fast` at fast |
| Retention current of the array alone | array on VRET, WLs and bitlines at 0 V | | 2.66 | | nA | project row <= 6 | extracted | CI, `array_retention`, typical |
| Wake-up | POR_N release to the first correct read of a word kept through retention | | | 1.757 (slow) | us | <= 2 at slow | extracted | CI, `wake_up`, slow |
| Rising edge at which READY is first seen high | POR_N released 1 ns after a rising edge | | 7 | 7 | edge | project row <= 7 | extracted; schematic (controller) | CI, `wake_first_edge` (slow); `ctrl_ready_edge` (all five) |
| Kept data after power-down, retention and wake | one read through the ports and all 256 storage nodes; accept flip-flop forced set at power-up | | 0 | 0 | wrong bits | project row 0 | extracted | CI, `wake_data`, all five corners |
| Kept data after a VDD collapse mid-read | PD = 0, POR_N asserting at 0.85 V | | 0 | 0 | wrong bits | project row 0 | extracted | CI, `brownout_data`, typical and fast |
| Read energy | 0.9 V, alternating reads of two complementary words, both rails | | 1.008 | | pJ per read | <= 2 at typical | extracted | CI, `read_energy`, typical |
| WL/precharge non-overlap | at the farthest WL, both edges of an access | 0.476 (fast) | 0.744 | 0.934 (fs) | ns | project row >= 0.2 | extracted | CI, `wl_precharge_gap`, all five corners |
| Bitline split at sae | farthest column, second read (readwrite's `split_mv`) | 876 (fs) | 878 | 1240 (fast) | mV | (the SA is sized for 100 mV) | extracted | CI, readwrite at all five corners (slow 882, as in the run of figure 1) |
| VDDA following a 50 mV step of VRET in retention | VDD 0 V | | | 0.55 (fast) | mV | project row <= 10 | extracted | CI, `vdda_follows_vret`, all five corners |
| VRET minus VDDA after VDD collapses with the enables at 1 | power block alone, no POR_N | | | 0.040 (fast) | mV | project row <= 10 | schematic (power block) | CI, `power_collapse_retains`, all five corners |
| VDDA dip during a write of 16 columns | power block alone | | | 21.1 (fs) | mV | project row <= 30 | schematic (power block) | CI, `vdda_write_dip`, all five corners |
| Array switches, break-before-make | retention switch open before the main switch closes / main open before retention closes | 1.61 / 1.80 (fast) | | | ns | project rows >= 1 | schematic (power block) | CI, `switch_break_before_make_on` / `_off`, all five corners |
| SA input offset, sigma of 50 | | 13.29 (slow) | 13.93 | 14.37 (fast) | mV | project row <= 16.7 | schematic (SA) | CI, `sa_offset`, typical, slow, fast |
| Array bitline split time | far WL at half VDD to 100 mV at the farthest column | 0.043 (fast) | 0.285 | 0.487 (slow) | ns | array row <= 1 | extracted (array alone) | CI, `signoff run signoff/array.toml`, `bl_split`, typical, slow, fast |
| Array area | 52.76 x 42.94 um: 16 x 16 cells, replica column, precharge row, three tap columns | | 2325.0 | | um2 | architecture target 2,500 | layout | CI, `signoff run signoff/array.toml`, `certa_array.area_um2` |
| Retention current against temperature, typical | VDD 0 V, VRET 0.7 V, 0-70 C in steps of 10 C | 1.08 (0 C) | | 19.5 (70 C) | nA | (the limit is set at 27 C) | extracted | `make plots`: `signoff sim signoff/certa.toml retention --corner typical --at temp=0,10,20,30,40,50,60,70 -j 1 --out build/plots/retention_typical` (figure 4) |
| Retention current against temperature, fast | the same at ff | 6.25 (0 C) | | 130 (70 C) | nA | (the stretch limit is set at 70 C) | extracted | `make plots`: `signoff sim signoff/certa.toml retention --corner fast --at temp=0,10,20,30,40,50,60,70 -j 1 --out build/plots/retention_fast` (figure 4) |
| Read static noise margin, one cell | fast, 0.9 V, no mismatch | | 138.3 | | mV | | schematic (bitcell) | `make plots`: `signoff sim signoff/certa.toml rsnm --corner fast --at vdd=0.9 --samples 0 --out build/plots/rsnm_fast_nominal` (figure 2) |
| Model: access time against the transistors | absolute error against one read through certa_core on the extracted array, at each corner | 0.38 (fast) | 2.05 | 4.32 (slow) | % | <= 15 at every corner | model against extracted | CI, `model_access` (`model.access_err_pct`), all five corners |
| Model: access time | the sum of the seven stage delays, in the model's Icarus run (reference: 1.813 fast, 5.313 typical, 7.829 slow) | 1.806 (fast) | 5.204 | 7.491 (slow) | ns | | model | CI, the model bench's `t_access_ns` and `t_ref_ns`, all five corners |
| Model: read energy | the sum of each stage's charge at its supply over a cycle, and one cycle's leakage | 1.057 (sf) | 1.096 | 3.159 (fast, 1.32 V) | pJ | | model | CI, the model bench's `e_read_pj`, all five corners |
| Model: retention current | the array's and the power block's, each in retention | 0.093 (slow) | 2.96 | 157.9 (fast) | nA | project row <= 50 at typical | model | CI, `model_retention` at typical; the model bench's `i_ret_na` at the others |
| Controller: self-checking bench around the model | failed checks, one run | | 0 | | | 0 | logic (Icarus) | CI, `logic_bench` (`logic.failures`), 10 checks |
| Controller: reset test | unknown output bits after reset, one run | | 0 | | | 0 | logic (Icarus) | CI, `logic_reset` (`logic.unknown_outputs`) |
| Controller: routing violations | the kit's stock OpenROAD flow, one run | | 0 | | | 0 | flow | CI, `flow_route` (`flow.drc_violations`) |
| Controller: worst slack, slow Liberty corner | the kit's slow Liberty (1.08 V, 125 C), 5 % derate; hold (setup 9.12) | 0.2735 | | | ns | >= 0 | flow | CI, `flow_slack_slow` (`flow.slack_slow_ns`) |
| Controller: worst slack, fast Liberty corner | the kit's fast Liberty (1.32 V, -40 C), 5 % derate; hold (setup 9.63) | 0.0865 | | | ns | >= 0 | flow | CI, `flow_slack_fast` (`flow.slack_fast_ns`) |

The controller runs on VDD down to 0.9 V, while the kit's slowest standard-cell Liberty is at 1.08 V: the
project's FO4 tables (scripts/tables/fo4.csv, slow process) put the cells 1.4-1.6 times slower at 0.9 V, and
flow/sta.tcl at the slow corner with every cell delay scaled by 1.4 and by 1.6 gave setup 8.89 and 8.78 ns
and hold 0.388 and 0.445 ns (runs of flow/run.sh's note, outside CI): a 250 ns cycle leaves the logic far
from its limits at 0.9 V.

Not characterised on transistors: read energy away from typical (the energy bench runs at typical only; the model gives it at every corner, above), and the write
time (no bench measures it; each write is checked by the read that follows).

## 7. Plots

Each plot is drawn by scripts/plot_datasheet.py from the run folders that `make plots` fills (outside CI:
it runs the commands named in each caption, at most two simulations at once, then the script). The runs
are of the committed decks, whose `wrdata` lines write the waveforms into each run's folder.

![Figure 1: a read at slow](datasheet_read_slow.png)

**Figure 1.** The second read of readwrite at slow (ss, 0.9 V, 0 C) on the extracted array, after an idle
cycle: word 15 reads 0x5A5A after 0xA5A5, so q15 falls. CLK at the pin, the farthest WL (wl15), the
farthest column's bitlines (bl15, blb15), sae and q15. Run: `signoff sim signoff/certa.toml readwrite
--corner slow --out build/plots/readwrite_slow` (access 7.933 ns, this read's slowest bit, q7; q15 at
7.66 ns; the first read, straight after a write, 7.413 ns; split at sae 882 mV; WL/precharge gap 0.622
ns; 0 wrong bits). The bitlines swing far past the 100 mV the SA is sized for: the split reaches 100 mV
5.10 ns after the CLK edge and sae crosses half of VDD at 6.73 ns, 1.63 ns later, while the WL stays high
for the whole phase (design review, case C5). blb15, the high side here, falls by 22 mV before sae fires.
Before the third tap column shielded the replica's bitline rbl from blb15 (design review, case C7), a
read straight after a write showed a 0.28 V fall there, from 5.72 fF of coupling.

![Figure 2: the read butterfly at fast, 0.9 V](datasheet_butterfly_fast.png)

**Figure 2.** Read butterfly at fast (ff, 70 C) and 0.9 V, WL and both BLs at VDD: the nominal cell (no
mismatch) and the sample of 50 with the smallest read SNM, each with the largest square of its smaller lobe
(dashed). Runs: `signoff sim signoff/certa.toml rsnm --corner fast --at vdd=0.9 --samples 0 --out
build/plots/rsnm_fast_nominal` (the nominal) and `signoff sim signoff/certa.toml rsnm --corner fast --at
vdd=0.9 --samples 50 -j 2 --out build/plots/rsnm_fast_50` (the row's 50 fixed-seed samples). The script
redoes the bench's lobe search on the plotted curves and stops if its figure differs from the printed one
by more than 0.5 mV. The nominal cell: 138.3 mV, both lobes alike. The 50 samples: mean 124.2 mV, sigma
12.8 mV, mean - 3 sigma 85.8 mV (the figure of row `read_snm` at fast in CI); the worst, sample 48,
92.8 mV.

![Figure 3: wake-up at slow](datasheet_wakeup_slow.png)

**Figure 3.** The wakeup bench at slow (ss, 0.9 V, 0 C) on the extracted array: writes, PD with an access
on the PD edge, POR_N low and VDD off for 2 us, VDD back, POR_N released 1 ns after a rising edge, and
the read of word 15, written before the power-down. Top: the rails; bottom: POR_N, READY and q15; shaded:
POR_N release to the first correct read. Run: `signoff sim signoff/certa.toml wakeup --corner slow --out
build/plots/wakeup_slow` (wake-up 1.757 us, READY first high on edge 7, 0 wrong bits in the read and in all
256 storage nodes). As VDD ramps down over 100 ns (3.26-3.36 us), VMAX follows it below VRET, to 0.356 V
at 3.327 us, and is back at VRET by 3.36 us, as VDD reaches 0 (design review, case C8); VDDA stays within
4.7 mV of VRET (0.6953 V least) and no kept bit is lost.

![Figure 4: retention current against temperature](datasheet_retention_temp.png)

**Figure 4.** Retention current, both rails (|I(VRET)| + |I(VDD)|, mean over 4-6 us), VDD at 0 V, VRET
0.7 V, at typical (tt) and fast (ff) from 0 to 70 C on the extracted array; the crosses are VDD's share.
Runs: `signoff sim signoff/certa.toml retention --corner typical --at temp=0,10,20,30,40,50,60,70 -j 1
--out build/plots/retention_typical` and the same with `--corner fast --out build/plots/retention_fast`. Typical:
1.08 nA at 0 C, 2.18 nA at 20 C, 3.30 nA at 30 C (CI's figure at 27 C lies between), 19.5 nA at 70 C.
Fast: 6.25 nA at 0 C to 130 nA at 70 C, the figure of the stretch row in CI. VDD's share stays under
4 nA. The 50 nA limit is set at typical, 27 C, and the 250 nA stretch limit at fast, 70 C; at fast the
current passes 50 nA between 40 C (38.0 nA) and 50 C (58.2 nA), where no row of the specification
applies.

![Figure 5: the drawn array](certa_array_layout.png)

**Figure 5.** The drawn array (scripts/draw_array.py): 16 x 16 bitcells of 2.98 x 2.54 um, the replica
column (the farthest from the decoder), the precharge and equalise row, and three tap columns, the third
between column 15 and the replica column; 52.76 x 42.94 um.
Made by `make layout-png` (KLayout, scripts/plot_layout.py) from build/gds/certa_array.gds. DRC 0 errors
and LVS matched in CI (`signoff run signoff/array.toml`).

## 8. Planted faults and what catches them

Each planted fault is a patch that signoff applies to a copy of the project (architecture, section 9);
the faults check of `signoff run` requires the named check to fail on that copy.

| Fault | Patch | Caught by |
|---|---|---|
| 1: main switch driver on VDD instead of VMAX | tests/faults/switch_driver_on_vdd.patch | row `power_collapse_retains` (486.9 mV at typical, at most 10), and, in a second entry, the model's row `model_retention`: the model bench holds the power block in its retention state and its main switch then conducts from VDDA into the dead VDD (186.8 uA at typical, at most 50 nA). The macro's retention current row holds (4.45 nA), because the array then sits on the dead rail (Design failures, planted faults) |
| 2: bitcell access 0.9 um, twice the pull-down | tests/faults/access_wider_than_pulldown.patch | row `read_snm` |
| 3: equalise PMOS gate left off pre_n (scripts/draw_array.py) | tests/faults/equalise_gate.patch | LVS of signoff/array.toml (pre_n lacks 16 gates) |
| 4: wait counter one cycle short | tests/faults/wait_counter_short.patch | row `logic_bench`: READY is first seen at edge 6 (failures = 2 on a patched copy, `sh benches/logic.sh`); the ngspice controller bench's row `ctrl_ready_edge` (at most 7) does not see it |

## 9. Open items

signoff/pending is empty. Known limits that no row judges: the bitlines swing far past the split the SA
needs on every read (design review, case C5), VMAX follows VDD down while VDD ramps through VRET in a
power-down (case C8: VDDA stays within 4.7 mV of VRET), and the sense amplifier resolves in 0.60 ns mean
at slow against a 0.5 ns design target (Design failures, certa_sa); access is not at risk.

## 10. The behavioural model, for the tag's simulation

rtl/certa_model.sv (module `certa_model`) has the macro's pins, with VDD and VRET as real voltages, and
holds the controller's own RTL (rtl/certa_ctrl.sv). It accepts accesses as the macro does, gives Q the
model's access time after the edge, holds Q until READY falls and keeps it at 0 while READY = 0, and turns
every stored word unknown if the array's supply falls under 0.3 V (VDD cut while VRET is gone). Its
figures (stage delays, read energy per stage, retention currents) are plusargs (`+t_wl_ns=0.85` and so on);
without them it takes the architecture's slow budget. The model bench (scripts/model_bench.py) writes one
set for each corner, from block simulations, into its run folder as model_params.txt: pass that file's
lines to `vvp` to simulate the tag at that corner. It compiles with `iverilog -g2012 rtl/certa_model.sv
rtl/certa_ctrl.sv` and the tag's own bench.

