# certa — datasheet

- **Name:** certa
- **Size:** 16 x 16 bits (16 words of 16 bits)
- **Ports:** one read/write port, one-cycle access
- **Supplies:** VDD 0.9-1.32 V, the tag's unregulated rectifier rail. VRET 0.7 V, the retention rail from
  the tag's storage capacitor. VSS.
- **Process:** IHP SG13G2, sg13_lv MOS only
- **Area:** not yet one macro. The drawn blocks: the array 2796.6 um2 (53.76 x 52.02 um, with its dummy
  rows and twist strips), the row decoder 1212.2 um2 (14.25 x 85.90 um), one SA slice 52.3 um2 and one write
  driver slice 18.8 um2 (2.98 um wide each), run [2] of section 7. The timing block, the registers and Q
  drivers, the power block and the controller's layout are not drawn yet.

This 1-port macro has a one-cycle data access at 4 MHz and keeps its data on VRET while VDD is gone.

Status: the clean-clone CI run of commit 61ed9e1 (README, Results) gave `SIGNOFF PASS` for the drawn array, row decoder, SA and write driver and `SIGNOFF OPEN certa` for the macro: the macro is not signed off. Its two OFF-current rows and its two ACTIVE idle rows are unmet and stand in signoff/pending with their cause (section 10). Every limit of the specification is met.

## 1. Function

certa stores 16 words of 16 bits for the tag's logic. You power it straight from the tag's rectifier rail
VDD, with no regulator. It keeps its data on the retention rail VRET while VDD is gone.

You start an access on a rising CLK edge with CS = 1 and PD = 0 while READY = 1. WE = 1 makes it a write.
A read's data appear on Q during the high phase. They stay there until the next read or until READY falls.

To keep the data without VDD, you raise PD. The macro then cuts its periphery off with a PMOS header and
moves the array from VDD to VRET through a PMOS switch pair. You may then take VDD to 0 V or leave it
floating, and the data stay.

To wake the macro, you release POR_N with VDD up and PD = 0. The controller closes the switches, waits,
precharges the bitlines and raises READY. It accepts your first access on the sixth rising edge
(section 6).

The macro is built from these blocks (architecture, sections 1 and 4). The bitcell array is a 6T array
with a replica column and a PMOS precharge and equalise row, drawn with gdstk. A static NAND-NOR row
decoder drives the WLs through inverters. Each column has an NMOS write driver and a latch-type sense
amplifier, and the replica column fires the sense amplifiers. Input registers and Q drivers sit at the
pins. The power block holds the header, the VDDP clamps, the array switch pair, the VMAX selector and their
drivers (section 4). A SystemVerilog controller sequences them.

## 2. Pins

You place the subcircuit `certa` of spice/certa.sp. Its pin order is `vdd vss vret clk por_n pd cs we
a0..a3 d0..d15 q0..q15 ready` (architecture, section 2).

| Pin | Dir | Meaning |
|---|---|---|
| VDD, VSS | supply | main rail from the rectifier, and ground |
| VRET | supply | retention rail, from the tag's storage capacitor |
| CLK | in | an access starts on the rising edge |
| POR_N | in | low = reset, asynchronous. It must be low whenever VDD is below 0.85 V, falling or rising |
| PD | in | power-down request, 1 = go to retention |
| CS, WE | in | an access is accepted on a rising edge when CS = 1, READY = 1 and PD = 0. WE = 1 makes it a write |
| A[3:0], D[15:0] | in | address and write data |
| Q[15:0] | out | data of the last read, held until READY falls. 0 while READY = 0 |
| READY | out | 1 = accesses are accepted. It changes only on CLK's falling edge |

Change CS, WE, PD, A and D on CLK's falling edge. Each then has half a cycle of setup and hold at the
rising edge. The inputs drive gates only. While the periphery is off (pwr_on = 0), Q and READY are clamped
low from the always-on side. Every whole-macro bench drives each pin and CLK through 7 kOhm with 1 ns edges
(10-90 %), as the output of a small gate of the tag does (design review, case C1). Each Q carries 10 fF.

## 3. Operating conditions

| Quantity | Min | Typ | Max | Unit | Note |
|---|---|---|---|---|---|
| VDD, active | 0.9 | 0.9 | 1.32 | V | unregulated rectifier rail |
| VDD, retention | 0 | 0 | | V | removed or left floating in OFF, with POR_N low (sections 4 and 5) |
| VRET | | 0.7 | | V | every corner runs 0.7 V |
| Temperature | 0 | 27 | 70 | C | |
| CLK | | 4 | | MHz | 125 ns high (access), 125 ns low (precharge) |
| Load on each Q | | 10 | | fF | |
| POR_N | | | | | low whenever VDD < 0.85 V (the tag's power-on reset) |

The sign-off runs five corners (specification, "How the limits file reads them"). They are typical (tt,
0.9 V, 27 C), slow (ss, 0.9 V, 0 C), fast (ff, 1.32 V, 70 C), sf (0.9 V, 0 C) and fs (0.9 V, 70 C). VRET is
0.7 V at each. Two crossings of the ranges run outside CI, ss at 1.32 V and 0 C, and ff at 0.9 V and 70 C
(section 7, run [3]).

## 4. Power domains and states

Architecture, section 3.

| Domain | Net | Fed by | Holds |
|---|---|---|---|
| main | VDD | rectifier | controller, clamps, inputs of the switch drivers |
| periphery | VDDP | PMOS header from VDD | decoder, WL drivers, precharge, SAs, write drivers, timing, registers, Q drivers |
| array | VDDA | main switch from VDD, or retention switch from VRET | bitcells (sources and n-well) |
| always-on | VMAX | selector, the higher of VDD and VRET | gates and n-wells of both array switches, their drivers |

| State | VDD | VDDP | VDDA | READY | Accesses |
|---|---|---|---|---|---|
| OFF (reset, or PD with VDD up) | 0.9-1.32 V | clamped to 0 | VRET | 0 | none |
| RETAIN | 0, or floating and decaying | 0 | VRET | 0 | none |
| ACTIVE | 0.9-1.32 V | VDD | VDD | 1 once precharged | on each accepted rising edge |

- To go to retention, hold PD = 1 for a rising edge while READY = 1. An access on that same edge is not
  accepted, and Q keeps the last read (design review, R4). READY falls at the next falling edge, and the
  switches open on the following rising edge (OFF). Then lower POR_N and remove VDD, or leave it floating
  (section 5).
- To wake the macro, bring VDD up with POR_N low and PD = 0, then release POR_N (section 6).
- If VDD collapses without PD, your tag's POR_N must go low as VDD passes 0.85 V (design review, R5). The
  switch drivers also fall to the retention state by themselves once VDD is dead (row `power_collapse_retains`,
  section 7). The brownout bench collapses VDD in the middle of a read with PD = 0 and reads every kept bit
  back after the wake (row `brownout_data`, section 7).

### The power block

certa_power gates the macro's supplies. A PMOS header (56 um / 0.2 um) connects the periphery rail VDDP to
VDD while pwr_on = 1. Its gate is the inverse of pwr_on, driven from VDD. So pwr_on = 0 holds the header
off at any VDD, and an NMOS then clamps VDDP to VSS. A second clamp, driven from VMAX, holds VDDP at 0 V
outside ACTIVE. It acts when VDD is dead and the first clamp's gate is at 0 V.

The array rail VDDA comes from VDD through the main switch (a 14 um / 0.3 um PMOS) in ACTIVE. Otherwise it
comes from VRET through the retention switch (2 um / 0.3 um). Both switches have their n-wells on VMAX, and
each takes VMAX on its gate when off. VMAX is the higher of VDD and VRET. Two cross-coupled PMOS select it,
with about 110 fF to VRET. At VDD = 0.9 V and VRET = 0.7 V both are only weakly on. Each switch edge takes
10-30 fC from VMAX, so in ACTIVE an assist PMOS ties VMAX to VDD. The assist acts only from the moment the
retention switch opens until it has closed again. Outside ACTIVE, VMAX follows the selector alone. In OFF
it can therefore lag VDD by tens of mV for microseconds.

A level shifter carries arr_on from the VDD domain to VMAX. When VDD dies, a PMOS from VMAX gated by VDD
forces the shifter into the retention state, whatever its last state. The switch drivers therefore fall to
retention by themselves, even without POR_N. Two NAND drivers make the switching break-before-make, with
1.8-6.7 ns of non-overlap over the corners (rows `switch_break_before_make_on` and `_off`, section 7).

With the enables at 0, nothing in the block holds a floating VDD up. From any VDD between 0 and 0.8 V the
block drives at most 0.12 nA into VDD and draws at most 0.62 nA from it into VSS at typical (rows
`power_float_into_vdd` and `power_float_crowbar`, run [1] of section 7). A floating VDD therefore decays
with its own RC (section 5).

## 5. Power states

The currents are the sum of both rails unless the table names one. Each cell gives its corner's figure,
and the runs are listed in section 7.

| State | Measured | typical | slow | fast | sf | fs | Limit | Unit | Run |
|---|---|---|---|---|---|---|---|---|---|
| ACTIVE idle: VDD up, READY = 1, CLK stopped | static current, mean 4-5 us after CLK stops | 17.26 | 1.393 | 1107 | 10.35 | 162.5 | project rows <= 15.9 at typical, <= 1010 at fast: **both unmet** (signoff/pending; the drawn decoder's WL drivers, section 10) | nA | [1] `active_idle_current`, `active_idle_current_fast` |
| Idle cycle: CS = 0, CLK running | energy per cycle | 18.74 | 14.65 | 448.8 | 16.88 | 51.47 | project rows <= 24 at typical, <= 544 at fast | fJ | [1] `idle_cycle_energy`, `idle_cycle_energy_fast` |
| OFF: PD = 1, VDD up, CLK stopped | current, mean over 10-12 us after CLK stops | 6.07 (VDD 3.59, VRET 2.47) | 0.324 (VDD 0.283, VRET 0.041) | 337 (VDD 207, VRET 130) | 3.02 (VDD 2.52, VRET 0.494) | 61.1 (VDD 18.9, VRET 42.2) | project rows <= 4.35 at typical, <= 220 at fast: **both unmet** (signoff/pending; the controller's own leakage, section 10) | nA | [1] `off_current`, `off_current_fast` |
| RETAIN: VDD at 0 V | current, mean over 4-6 us | 3.84 (VRET 2.67, VDD 1.17) | 1.29 (VRET 0.082, VDD 1.21) | 142 (VRET 139, VDD 3.78) | 1.61 (VRET 0.665, VDD 0.946) | 44.6 (VRET 43.5, VDD 1.10) | <= 50 at typical, stretch <= 250 at fast | nA | [1] `retention_current`, `retention_current_fast` |
| RETAIN: VDD floating on 100 pF and 1 MOhm | current from VRET once VDD has decayed (mean over 550-600 us after the release) | 2.79 | 0.0865 | 139 | 0.612 | 43.5 | <= 50 at typical, stretch <= 250 at fast | nA | [1] `float_retention_current`, `float_retention_current_fast` |
| RETAIN: VDD floating on 100 pF and 1 MOhm | VDD 600 us after the release | 2.18 | 2.27 | 2.11 | 2.26 | 1.77 |  | mV | [1] |
| VDD ramp 0 to the supply and back, 20 us each way, POR_N low, CLK stopped | peak current of the macro's VDD pin | 54.9 | 90.5 | 220 | 56.8 | 52.9 | <= 1000 at every corner | nA | [1] `ramp_peak_vdd` |
| VDD ramp 0 to the supply and back, 20 us each way, POR_N low, CLK stopped | peak current from VRET | 3.84 | 1.14 | 142 | 3.42 | 44.5 | <= 1000 at every corner | nA | [1] `ramp_peak_vret` |

With CLK running while POR_N is low, the controller's clock gate is open and its registers are clocked on
every edge, so VDD draws many times the two ramp rows' figures during a ramp or a held reset.

The tag's clock runs whenever the field is there, so the idle cycle is the macro's standby cost to you
(architecture, section 10). The controller's registers take a latch-based clock gate, shut in READY with
PD = 0 and in OFF with PD = 1, so an idle cycle costs the controller about 8.5 fJ at typical (its own
bench), against about 240 fJ on the raw clock; the macro's address, data and WE registers take a second
latch-based gate, open only in an accepted cycle, which took the idle cycle from 129.3 to 18.74 fJ at typical. With CLK stopped the controller's 27 standard cells leak
1.2 nA in READY and 2.7 nA in OFF at typical, 184 and 162 nA at fast; that leakage is why the OFF rows are
unmet (section 10). Figure 4 gives the retention current, VDD at 0 V, from 0 to 70 C.

When the field goes, VDD may float on the rectifier's capacitance. The supply bench stands in for it with
100 pF and the tag's 1 MOhm. The macro holds VDD up by nothing, so it decays with your tag's own RC, and the
current from VRET stays as with VDD at 0 V (the two RETAIN rows above). You need not drive VDD to 0 V for
retention. The first cut parked a floating VDD at 0.457 V and drew 463.6 nA from VRET at typical (design
review, case D1).

## 6. Timing

### Access cycle (architecture, section 5)

CLK high is the access phase, and CLK low the precharge phase. On an accepted rising edge the address, data
and WE registers take A, D and WE on a gated clock (gclk), which has an edge only in an accepted cycle, so
an idle cycle clocks none of them. The precharge (pre_n) is released. Two stages later rle raises the
replica WL; four delay stages after that wle raises one data WL, so the replica leads the data WLs by
about 0.6-0.8 ns (architecture, section 10). In a read the cells split BL and BLB while the replica cells
pull rbl; rbl's detector fires sae three stages later, at a split of a few hundred mV (row `split_at_sae`,
at least 100 mV on every column of every read, section 7), the sense amplifiers latch and Q follows. sae
ends the WLs at once (each WL driver is a NOR2 with sae) and ends wle and rle, so the bitlines stop swinging.
In a write sae never fires: the write drivers pull BL or BLB of every column low, and the WL stays up, for
the rest of the high phase. On CLK's falling edge the enables fall. Once the delayed access phase has
ended, pre_n falls and the bitlines precharge for the low phase. The WL and the precharge are never on
together (row `wl_precharge_gap`, measured at the WL, section 7).

Access runs from CLK crossing half of VDD at the pin to the slowest Q bit crossing half of VDD into 10 fF.
Plan for a read after an idle cycle (CS = 0 on the edge before), the slower case. The accept flip-flop is
then at 0, and the access phase waits for its clock-to-output. At slow this costs about 0.5 ns over a read
straight after another access (design review, case C9). Figure 1 shows both reads at slow, and section 7
gives the access at each corner (row `read_access`).

### Wake-up sequence (architecture, section 6)

The controller's state register moves on rising edges. pre_en and READY are retimed on the falling edge.
POR_N low resets the controller at once, and its release passes a two-flip-flop synchroniser. The table
counts rising edges after a POR_N release just after an edge, the worst case.

| Rising edge after POR_N release | Time | Event |
|---|---|---|
| 1, 2 | 0.25, 0.50 us | synchroniser |
| 3 | 0.75 us | OFF → WAIT: the header and the main array switch close (pwr_on = arr_on = 1), counter = W = 1 |
| 4 | 1.00 us | WAIT → PRE: pre_en rises at the next falling edge |
| 5 | 1.25 us | PRE → READY: pre_en falls, READY rises at the next falling edge |
| 6 | 1.50 us | first access accepted. Q is valid by 1.54 us at the 40 ns access limit |

The architecture's second cut takes one WAIT cycle (W = 1), where VDDA and VDDP settle within a cycle at
slow; the 2 us wake-up limit then holds with a clock up to 25 % slow (architecture, section 6). PD's fall
in OFF with POR_N high wakes along the same path without the synchroniser: READY is first seen, and the
first access accepted, on the fourth rising edge after it.

Wait for READY before you offer an access, or offer it on edge 6. An access offered before READY is high
is not accepted. The logic bench (`sh benches/logic.sh`, Icarus, the controller inside the behavioural
model) offers an access on every edge of each wake up to edge 6, at eleven POR_N release offsets across
the clock period and after retention, PD, POR_N cuts and a VDD collapse, and checks that edge 6 takes it
and no edge before it does; for the wake by PD, edge 4. The wakeup bench offers its first read on edge 6,
with CS held low before it. Figure 3 shows the whole sequence
at slow, from a power-down through 2 us in retention to the first read.

## 7. Characteristics

Sources: **extracted** means the bench simulated the capacitance-only extraction of the drawn blocks it holds
(the array, the row decoder, the SAs and the write drivers), with every other block as its transistor
schematic. **schematic** means the bench holds none of them (a bitcell or a block on transistors). **model** means the real-number SystemVerilog model. A cell is empty where the
row was not run or does not read that corner. A figure at one corner only stands in the column its limit
reads against. The number in the Source column names the run, listed below the tables, and the row named
is that run's row.

| Characteristic | typical | slow | fast | sf | fs | Limit | Unit | Source |
|---|---|---|---|---|---|---|---|---|
| Read access, CLK at the pin to Q into 10 fF, farthest word (row 15, column 15), slowest of four reads | 4.372 | 6.306 | 1.444 | 4.457 | 4.283 | <= 40 at slow | ns | extracted, [1] `read_access` (slow) and readwrite |
| Farthest word written and read, both polarities (0xA5A5, then 0x5A5A), then 0x0000 and 0xFFFF | 0 | 0 | 0 | 0 | 0 | 0 | wrong bits | extracted, [1] `function_far` |
| 16-word pattern, every word written and read back | 0 | | | | | 0 | wrong bits | extracted, [1] `function_pattern` |
| Read static noise margin at 0.9 V, WL and both BLs at VDD, smaller lobe, mean - 3 sigma of 50 | 128.4 | 162.1 | 85.8 | | | >= 50, worst of typical, slow, fast | mV | schematic (bitcell), [1] `read_snm` |
| Write margin at 0.9 V, lower of both directions, mean - 3 sigma of 50 | | 167.6 | | | | >= 50 at slow | mV | schematic (bitcell), [1] `write_margin` |
| Hold static noise margin, 0.7 V on VRET, WL at 0, BLs at 0 V, mean - 3 sigma of 50 | | | 247.8 | | | >= 60 at fast | mV | schematic (bitcell), [1] `hold_margin` |
| Retention current of the array alone, array on VRET, WLs and bitlines at 0 V, its 34 dummy cells included | 2.92 | | | | | project row <= 6 | nA | extracted, [1] `array_retention` |
| Wake-up, POR_N release to the first correct read of a word kept through retention | 1.503 | 1.505 | 1.501 | 1.504 | 1.503 | <= 2 at slow | us | extracted, [1] `wake_up` (slow) and wakeup |
| Rising edge at which READY is first seen high, POR_N released 1 ns after a rising edge | | 6 | | | | project row exactly 6 | edge | extracted, [1] `wake_first_edge` |
| The same, the controller's own bench on its routed gates | 6 | 6 | 6 | 6 | 6 | project row exactly 6 | edge | schematic (controller), [1] `ctrl_ready_edge` |
| Kept data after power-down, retention and wake, one read through the ports and all 256 storage nodes, accept flip-flop forced set at power-up | 0 | 0 | 0 | 0 | 0 | project row 0 | wrong bits | extracted, [1] `wake_data` |
| Kept data after a VDD collapse mid-read, PD = 0, POR_N asserting at 0.85 V | 0 | | 0 | | | project row 0 | wrong bits | extracted, [1] `brownout_data` |
| Kept data after OFF, the floating VDD and the ramp of section 5, all 256 storage nodes | 0 | 0 | 0 | 0 | 0 | project row 0 | wrong bits | extracted, [1] `supply_data` |
| Read energy at 0.9 V, alternating reads of two complementary words | 1.337 | | | | | <= 2 at typical (architecture target 0.8: not reached, section 10) | pJ per read | extracted, [1] `read_energy` |
| WL/precharge non-overlap at the farthest WL, both edges of an access | 1.338 | 1.849 | 0.482 | 1.365 | 1.323 | project row >= 0.2 | ns | extracted, [1] `wl_precharge_gap` |
| Bitline split when sae fires, the least over every column of readwrite's four reads (0xA5A5, 0x5A5A, 0x0000, 0xFFFF) | 320.6 | 374.0 | 160.3 | 280.0 | 357.2 | project row >= 100 | mV | extracted, [1] `split_at_sae` |
| VDDA following a 50 mV step of VRET in retention, VDD at 0 V | 0.014 | 0.0009 | 0.60 | 0.0031 | 0.25 | project row <= 10 | mV | extracted, [1] `vdda_follows_vret` |
| VRET minus VDDA after VDD collapses with the enables at 1, no POR_N | 0.031 | 0.036 | 0.040 | 0.027 | 0.036 | project row <= 10 | mV | schematic (power block), [1] `power_collapse_retains` |
| VDDA dip during a write of 16 columns | 18.8 | 20.1 | 11.4 | 16.7 | 21.1 | project row <= 30 | mV | schematic (power block), [1] `vdda_write_dip` |
| Array switches break-before-make, retention switch open before the main switch closes / main open before retention closes | 4.73 / 3.90 | 6.73 / 4.81 | 1.88 / 1.80 | 5.04 / 3.74 | 4.74 / 4.07 | project rows >= 1 | ns | schematic (power block), [1] `switch_break_before_make_on` / `_off` |
| VDD floating and decayed, enables at 0, the power block's current from VRET | 0.17 | | | | | project row <= 1 at typical | nA | schematic (power block), [1] `power_float_vret` |
| VDD released from the supply onto 100 pF and 1 MOhm, enables at 0, its level 600 us later | 2.26 | 2.25 | 3.32 | 2.26 | 2.30 | project row <= 10 | mV | schematic (power block), [1] `power_float_decays` |
| SA input offset, sigma of 50, the drawn SA's extraction | 11.95 | 12.22 | 10.20 | | | project row <= 16.7 | mV | extracted (SA), [1] `sa_offset` |
| Array bitline split time, far WL at half VDD to 100 mV, worst of every column in both polarities, every column reading the same value | 0.328 | 0.557 | 0.052 | | | array row <= 1 | ns | extracted (array alone), [2] `bl_split` |
| Model access error against one read through certa_core, the drawn blocks extracted | 1.54 | 1.92 | 0.72 | 1.39 | 1.51 | <= 15 at every corner | % | model against extracted, [9] `model_access` |
| Model access time, the sum of the seven stage delays in the model's Icarus run | 4.047 | 5.827 | 1.363 | 4.160 | 3.939 | | ns | model, [9] model bench `t_access_ns` |
| Reference read through certa_core, the drawn blocks extracted | 4.110 | 5.941 | 1.373 | 4.219 | 3.999 | | ns | extracted, [9] model bench `t_ref_ns` |
| Model read energy: each stage's charge from its supplies over one whole cycle, and the read path's settled static current over the cycle | 1.259 | 1.272 | 3.103 | 1.246 | 1.283 | | pJ | model, [9] model bench `e_read_pj` |
| Reference read's energy: every supply's charge over the whole cycle of that read through certa_core, the drawn blocks extracted, with no controller or power block | 1.341 | 1.328 | 3.244 | 1.316 | 1.384 | | pJ | extracted, [9] model bench `e_ref_pj` |
| Model read energy error against the reference | 6.14 | 4.27 | 4.36 | 5.29 | 7.28 | project row <= 15 at every corner | % | model against extracted, [9] `model_energy` |
| Model retention current, the array's and the power block's, each in retention | 3.216 (power block 0.293) | 0.100 | 169.6 | 0.695 | 55.7 | project row <= 50 at typical | nA | model, [1] `model_retention` at typical, [1] model bench `i_ret_na` at the others |

The currents of each power state are in section 5.

Characteristics that are not per corner:

| Characteristic | Figure | Limit | Unit | Source |
|---|---|---|---|---|
| Read access at the crossings, ss 1.32 V 0 C / ff 0.9 V 70 C | 2.625 / 3.786 | <= 40 | ns | extracted, [3] |
| Retention current against temperature at typical, VDD 0 V, VRET 0.7 V, 0-70 C in steps of 10 C | 1.15 at 0 C to 19.6 at 70 C | (the limit is set at 27 C) | nA | extracted, [4], Figure 4 |
| The same at fast | 6.31 at 0 C to 130 at 70 C | (the stretch limit is set at 70 C) | nA | extracted, [4], Figure 4 |
| Controller: failed checks of the self-checking bench around the model (14 checks) | 0 | 0 | | logic (Icarus), [1] `logic_bench` |
| Controller: unknown output bits after reset | 0 | 0 | | logic (Icarus), [1] `logic_reset` |
| Controller: routing violations in the kit's stock OpenROAD flow | 0 | 0 | | flow, [1] `flow_route` |
| Controller: worst slack at the kit's slow Liberty corner (1.08 V, 125 C), 5 % derate | 0.2548 (hold, setup 9.72) | >= 0 | ns | flow, [1] `flow_slack_slow` |
| Controller: worst slack at the kit's fast Liberty corner (1.32 V, -40 C), 5 % derate | 0.0786 (hold, setup 9.89) | >= 0 | ns | flow, [1] `flow_slack_fast` |

Runs behind the tables, the front block and the plots:

1. The clean-clone CI run, `.ci/run` of commit 61ed9e1 on 2026-12-24 (README, Results). Its `make test` ran
   `signoff run signoff/certa.toml`, which gave the macro's rows.
2. The same run's `signoff run` of signoff/array.toml, signoff/rowdec.toml, signoff/sa.toml and
   signoff/wdrv.toml, which gave the drawn blocks' rows (DRC, LVS, each block's `area_um2`, `bl_split`,
   `wl_rise`, `sa_resolve`, `wdrv_pull`).
3. `make crossings`, outside CI and not rerun for the read path's second cut (its figures are the first cut's) (Crossings of the specification's ranges on the extracted array):
   `signoff sim signoff/certa.toml readwrite --corner slow --at vdd=1.32` and `signoff sim
   signoff/certa.toml readwrite --corner fast --at vdd=0.9`.
4. `make plots`, outside CI: `signoff sim signoff/certa.toml retention --corner typical --at
   temp=0,10,20,30,40,50,60,70 -j 1 --out build/plots/retention_typical`, and the same with `--corner fast
   --out build/plots/retention_fast`.
5. `make plots`: `signoff sim signoff/certa.toml rsnm --corner fast --at vdd=0.9 --samples 0 --out
   build/plots/rsnm_fast_nominal` (the nominal cell) and `signoff sim signoff/certa.toml rsnm --corner fast
   --at vdd=0.9 --samples 50 -j 2 --out build/plots/rsnm_fast_50` (the row's 50 fixed-seed samples).
6. `make plots`: `signoff sim signoff/certa.toml readwrite --corner slow --out build/plots/readwrite_slow`.
7. `make plots`: `signoff sim signoff/certa.toml wakeup --corner slow --out build/plots/wakeup_slow`.
8. Planted fault 1 on a patched copy (section 9): `signoff sim signoff/certa.toml power` at the five
    corners, `signoff sim signoff/certa.toml model --corner typical` and `signoff sim signoff/certa.toml
    retention --corner typical`.
9. The model bench with whole-cycle stage decks (design review, case D6), in run [1] at each corner (the
    same figures as `signoff sim signoff/certa.toml model --corner typical` and the other four corners).

The controller runs on VDD down to 0.9 V, while the kit's slowest standard-cell Liberty is at 1.08 V and
125 C. The flow's slow figure (`flow_slack_slow`) covers the routed controller at that Liberty corner only.
At 0.9 V the controller is timed on transistors alone: its routed netlist (spice/certa_ctrl.sp) runs in the
controller's own bench and in every whole-macro bench. At slow, 0.9 V, 0 C the controller's bench
(`signoff sim signoff/certa.toml ctrl --corner slow`) gives READY on edge 6, READY 1.93 ns and pwr_on
2.39 ns after the CLK edge that moves each, with 10-90 % edges of 0.76-0.80 ns rising and 0.61-0.64 ns
falling for pre_en and READY into 50 fF, and 1.62 and 1.30 ns for pwr_on and arr_on, one register's
output on both pins (100 fF), against half a cycle of 125 ns. The project's FO4 tables (scripts/tables/fo4.csv, slow process) put the
cells 1.4-1.6 times slower at 0.9 V than at 1.08 V. flow/sta.tcl at the slow corner on the routed W = 1
controller, with every cell delay scaled by 1.4 and by 1.6, gave setup 9.72 ns at both (the 10 ns bound
on por_n, which reaches the reset pins through no cell; clocked paths keep 98.2 ns or more) and hold 0.367
and 0.422 ns (the runs of flow/run.sh's note, outside CI).

Not characterised on transistors: the macro's read energy away from typical, and the write time. The
energy bench runs at typical only. At every corner the model gives the read energy, and so does the read
through certa_core that the model is held against (above). That reference holds no controller or power
block, and at typical it read 1.011 pJ against the energy bench's 1.010 pJ. No bench measures the write
time, and each write is checked by the read that follows.

## 8. Plots

scripts/plot_datasheet.py draws each plot from the run folders that `make plots` fills, outside CI. `make
plots` runs the commands of runs [4] to [7] of section 7, at most two simulations at once, then the script.
The runs are of the committed decks, whose `wrdata` lines write the waveforms into each run's folder.
`make plots` was not rerun for the controller's routed gates and W = 1, nor for the read path's second cut:
Figures 1 to 4 are from the decks of an earlier landing, with the controller through d_cosim and W = 2
(Figure 3's first access is on edge 7, not 6), and Figure 1 shows the first cut's read, whose WL stays up for
the whole phase; today's read fires sae at a few hundred mV and ends the WL there (section 6).

![Figure 1: a read at slow](datasheet_read_slow.png)

**Figure 1.** The second read of readwrite at slow (ss, 0.9 V, 0 C) on the extracted array, after an idle
cycle. Word 15 reads 0x5A5A after 0xA5A5, so q15 falls. The traces are CLK at the pin, the farthest WL
(wl15), the farthest column's bitlines (bl15, blb15), sae and q15. Run [6]. This read's slowest bit, q7,
gives the access of row `read_access` at slow (section 7), and q15 crosses at 7.66 ns. The first read,
straight after a write, took 7.413 ns. The split at sae is the slow figure of section 7. The WL/precharge
gap is 0.622 ns, and no bit is wrong. The bitlines swing far past the 100 mV the SA is sized for. The split
reaches 100 mV 5.10 ns after the CLK edge, and sae crosses half of VDD at 6.73 ns, 1.63 ns later, while the
WL stays high for the whole phase (design review, case C5). blb15, the high side here, falls by 22 mV
before sae fires. Before the third tap column shielded the replica's bitline rbl from blb15 (design review,
case C7), a read straight after a write showed a 0.28 V fall there, from 5.72 fF of coupling.

![Figure 2: the read butterfly at fast, 0.9 V](datasheet_butterfly_fast.png)

**Figure 2.** Read butterfly at fast (ff, 70 C) and 0.9 V, WL and both BLs at VDD. It shows the nominal
cell (no mismatch) and the sample of 50 with the smallest read SNM, each with the largest square of its
smaller lobe (dashed). Runs [5]. The script redoes the bench's lobe search on the plotted curves and stops
if its figure differs from the printed one by more than 0.5 mV. The nominal cell reads 138.3 mV, both
lobes alike. The 50 samples give a mean of 124.2 mV and a sigma of 12.8 mV. Their mean - 3 sigma is the
figure of row `read_snm` at fast (section 7). The worst, sample 48, reads 92.8 mV.

![Figure 3: wake-up at slow](datasheet_wakeup_slow.png)

**Figure 3.** The wakeup bench at slow (ss, 0.9 V, 0 C) on the extracted array. It writes, then asserts
PD with an access on the PD edge, takes POR_N low and VDD off for 2 us, brings VDD back, releases POR_N
1 ns after a rising edge and reads word 15, written before the power-down. Top: the rails. Bottom: POR_N,
READY and q15. Shaded: POR_N release to the first correct read. Run [7]. Its wake-up time, the edge on
which READY is first high and the kept bits (in the read and in all 256 storage nodes) are the slow
figures of rows `wake_up`, `wake_first_edge` and `wake_data` in section 7. In OFF, before the power-down, VMAX sits at 0.84 V,
under VDD: outside ACTIVE only the selector's two PMOS hold it (section 4). As VDD ramps down over 100 ns
(9.01-9.11 us), VMAX falls to VRET and no lower than 0.696 V, 4 mV under it. The first cut's VMAX followed
VDD down to 0.356 V there (design review, case C8). VDDA stays within 0.5 mV of VRET, and no kept bit is
lost. Before the first wake VMAX starts from 0 V, as every whole-macro bench starts, and charges slowly
through the selector.

![Figure 4: retention current against temperature](datasheet_retention_temp.png)

**Figure 4.** Retention current, both rails (|I(VRET)| + |I(VDD)|, mean over 4-6 us), VDD at 0 V, VRET
0.7 V, at typical (tt) and fast (ff) from 0 to 70 C on the extracted array. The crosses are VDD's share.
Runs [4]. Section 7 gives the figures at 0 C and 70 C. Typical passes 2.27 nA at 20 C and 3.39 nA at
30 C, and CI's figure at 27 C (section 5) lies between. At fast, 70 C gives the figure of the stretch row
in CI. VDD's share stays under 4 nA (3.78 nA at fast, 70 C). The 50 nA limit is set at typical, 27 C, and the 250 nA stretch limit
at fast, 70 C. At fast the current passes 50 nA between 40 C (38.0 nA) and 50 C (58.2 nA), where no row of
the specification applies.

![Figure 5: the drawn array](certa_array_layout.png)

**Figure 5.** The drawn array (scripts/draw_array.py). It holds 16 x 16 bitcells of 2.98 x 2.54 um, the
replica column (the farthest from the decoder), the dummy rwl row below row 0 and a dummy row on vss above
row 15, three twist strips (odd pairs swap in the middle one, even pairs in the first and third), the
precharge and equalise row, and three tap gaps with one vss line each. Its size is in the front block. Made by
`make layout-png` (KLayout, scripts/plot_layout.py) from build/gds/certa_array.gds. DRC gave 0 errors and
LVS matched in run [2].

## 9. Planted faults and what catches them

Each planted fault is a patch that signoff applies to a copy of the project (architecture, section 9).
The faults check of `signoff run` requires the named check to fail on that copy.

| Fault | Patch | Caught by |
|---|---|---|
| 1: main switch driver on VDD instead of VMAX | tests/faults/switch_driver_on_vdd.patch | Row `power_collapse_retains`, 430.2-572.0 mV at the five corners (at most 10). A second entry is the model's row `model_retention`, 236759 nA at typical (at most 50). The model bench holds the power block in its retention state, and its main switch then conducts from VDDA into the dead VDD. The macro's retention row fails on it too, 20924 nA at typical (at most 50), with VDDA at 0.22 V. The driver on VDD opens the retention switch as well, so the array sits on the dead rail. Since design review case D1 the VMAX assist acts while the retention switch is open, so it also ties VMAX to the dead VDD. The first cut's 4.45 nA held that row (Design failures, planted faults). Runs [8] |
| 2: bitcell access 0.9 um, twice the pull-down | tests/faults/access_wider_than_pulldown.patch | row `read_snm` |
| 3: equalise PMOS gate left off pre_n (scripts/draw_array.py) | tests/faults/equalise_gate.patch | LVS of signoff/array.toml (pre_n lacks 16 gates) |
| 4: wait one cycle short (OFF straight to PRE, W = 1) | tests/faults/wait_counter_short.patch | Row `logic_bench`. READY is first seen at edge 5 and the first access is taken there (failures = 7 on a patched copy, `sh benches/logic.sh`). The controller's ngspice bench simulates the committed netlist, which the patch of the RTL does not reach in signoff's copy, so row `ctrl_ready_edge` is not this fault's catch |

## 10. Open items

signoff/pending holds the project row `off_current`, unmet: with VDD up and PD = 1 the macro draws 6.07 nA
at typical against the row's 4.35, which was set with an ideal controller. The controller's own standard
cells leak about 2.3 nA of it, and no controller of the kit's cells brings that under the row (Design
failures, certa_ctrl). It holds `active_idle_current` too, unmet: in READY with CLK stopped the macro draws
17.26 nA at typical against 15.9 (1107 against 1010 nA at fast), about 1 nA of it the drawn decoder's 17 WL
drivers, whose NOR2 holds only one of its two 2.4 um PMOS off (Design failures, "ACTIVE idle current after
the read path's second cut"). It also lists design review case D8 as open: if VDD comes back after a collapse
without POR_N (the pins forbid it), the controller's outputs rise to 19-54 % of VDD on the way up before its
reset takes hold. Keep POR_N low whenever VDD is under 0.85 V.

No row judges these known limits, and none puts access at risk.

- The read energy is 1.337 pJ at typical against the architecture's 0.8 pJ target: the near columns still
  swing about 0.5 V before their WL falls, and the drawn SAs, sae's load and the clock gate cost more than
  the bitlines saved (README, Results; Design failures, certa_timing).
- The drawn blocks are not yet placed together in one macro; the decoder leaves the array's pre_n pin and
  vddp rail above its top edge to the assembly (Design failures, certa_rowdec drawn).
- VMAX lags VDD in OFF by tens of mV for microseconds after VDD returns, and the off main switch then leaks a
  few nA from VDD into VRET (Figure 3; Design failures, certa_power: a floating main rail). The OFF current
  of section 5 is read once it has settled.
- The wake-up bench's check of design review case R3 fails only with all three of its guards taken out
  (design review, case D2).
- The drawn SA resolves a 100 mV split in 0.483 ns at slow (row `sa_resolve` of signoff/sa.toml, at most
  0.5), 17 ps of margin; with no mismatch it has a built-in offset of about -8 mV at fast (its set and
  reset PMOS), which the offset row's sigma does not count; the least split at sae in the macro is 160 mV
  (Design failures, certa_sa drawn).

## 11. The behavioural model, for the tag's simulation

To simulate your tag with certa, use rtl/certa_model.sv (module `certa_model`). It has the macro's pins,
with VDD and VRET as real voltages, and holds the controller's own RTL (rtl/certa_ctrl.sv). It accepts
accesses as the macro does and gives Q the model's access time after the edge. It holds Q until READY
falls and keeps it at 0 while READY = 0. It turns every stored word unknown if the array's supply falls
under 0.3 V (VDD cut while VRET is gone). Its figures (stage delays, read energy per stage, retention
currents) are plusargs (`+t_wl_ns=0.85` and so on). Without them it takes the architecture's slow budget.
The model bench (scripts/model_bench.py) writes one set for each corner, from block simulations, into its
run folder as model_params.txt. Pass that file's lines to `vvp` to simulate your tag at that corner. The
model compiles with `iverilog -g2012 rtl/certa_model.sv rtl/certa_ctrl.sv` and your tag's own bench.

Each read the model accepts adds its read energy to `e_total_pj`. The read energy is the sum of the stages'
energies and a leakage term. A stage's energy is the charge its block draws from its supplies over one whole
250 ns cycle (the edge, the falling edge, the precharge and the settling), less the block's settled static
current over that cycle, times VDD. The leakage term `e_leak_pj` is the read path's settled static current
over one cycle, times VDD. The model counts the read path only, and reads 3-6 % under the read through
certa_core that it is held against (section 7). For the macro's standby cost between reads, take the power
states of section 5.
