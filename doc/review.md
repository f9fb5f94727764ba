# Review runs

Each finding of the design review of the plan, and each case of the second review, with the run that shows
its fix and that run's result, or the later issue it waits for. Each run is built to fail if its fix is
taken out; only second-review case 1 has been tried that way so far (the retention switch held open).
Results are from `signoff run signoff/certa.toml` run by `.ci/run` on a clean clone (the README's
results table gives the figures with their corners), except where a `signoff sim` command is named.

## Design review of the plan

| Finding | Fix in the design | Run that shows it | Result |
|---|---|---|---|
| R1 wake-up one edge short | controller leaves OFF on edge 3 with W = 2 (rtl/certa_ctrl.sv) | wakeup bench: POR_N released 1 ns after a rising edge; prints `first_edge`, the rising edge after release at which READY is first high (row `wake_first_edge`, at most 7) and `t_wake_us` (locked row `wake_up`) | first edge 7 at slow; t_wake 1.754 us at slow; controller alone: edge 7 at all five corners |
| R2 same-edge races | ready, pre_en retimed on CLK's falling edge; registers on the raw CLK with the accept condition as enable; every d_cosim bridge delay set (spice/certa_ctrl.sp) | every whole-macro bench moves its inputs 0.1 ns after CLK's falling edge (scripts/gen_benches.py, SKEW); readwrite at all five corners | readwrite 0 wrong bits at all five corners with inputs 0.1 ns after the falling edge |
| R3 periphery powering up in a random state | WL clamps held by not-ready from the VDD side (certa_rowdec); wle, wen, sae gated by ready; accept flip-flop and SA output latches cleared while ready = 0 | wakeup bench at all five corners: after VDD off and on, all 16 words read; during the power-up the accept flip-flop's slave node is forced set through 2 kOhm (row `wake_data`) | 0 wrong bits over 16 words at all five corners |
| R4 read on the PD edge returned 0 | accept = cs.ready.!pd; Q holds the last read until READY falls | wakeup bench: a read with CS = PD = 1 on the same edge; Q is checked to hold the previous read there, and all words after wake (row `wake_data`) | Q held the previous read at the PD edge; 0 wrong bits after wake at all five corners |
| R5 VDD collapse without PD | POR_N pin rule; switch drivers fall to retention with VDD dead (certa_power: PMOS from VMAX gated by VDD, NMOS on `vdead`) | brownout bench (POR_N asserting at 0.85 V, VDD collapsing mid-read, then all 16 words; row `brownout_data`, typical and fast); power bench, collapse with the enables still logically 1 (row `power_collapse_retains`) | brownout: 0 wrong bits at typical and fast; power bench: VDDA within 0.04 mV of VRET once VDD is dead, at all five corners |
| R6 margin definitions | smaller lobe from the sample's own two half-cells; both write directions; hold with BLs at 0 V | rsnm, hsnm, wm decks print both lobes or both directions beside each figure | read SNM 85.8 mV (fast, 0.9 V), write margin 167.6 mV (slow), hold SNM 247.8 mV (fast); each lobe and direction printed per sample |
| R7 whole-macro decks and CI time | reference read-path deck from .ic (issue 3); cells preloaded by .ic; each deck's `minutes` from its CPU time | README table of CPU time per whole-macro deck | readwrite 6.1-6.5, pattern 31.4, wakeup 23.6-25.5, brownout 20.9-21.3, energy 7.2, retention 1.8-2.2 minutes a run; the whole run 34 minutes on 8 cores, over the 30-minute aim |
| R8 retention split | array target 6 nA, switches 1 nA | retention bench prints `i_vret_na`, `i_vdd_na` and `i_array_na` (the array's own current through an ammeter in certa_core) | typical: 2.97 nA (VRET 2.67, VDD 0.30, array alone 2.49); fast: 130.3 nA (array alone 121.1) |
| R9 access split missing two stages | budget lines pre_n->wle and rbl->sae | waits for the model (issue 3) | pending |
| R10 precharge and WL overlap | non-overlap taken at the WL: pre_n falls only after a six-stage delay of act, and wle waits four stages of pre_n | readwrite prints `nonoverlap_ns`, the smaller of the two gaps between the farthest WL and pre_n, at every corner (row `wl_precharge_gap`, at least 0.2 ns) | 0.438 ns at fast (0.58-0.82 ns elsewhere) |

## Second review of the plan (cases read from the plan; nothing had been simulated)

| Case | Held for the plan? | Fix | Run | Result |
|---|---|---|---|---|
| 1 A retention switch that never closes passes every row | yes: no bench moved VRET or read VDDA in retention, and the retention row has only an upper bound | the retention bench steps VRET by 50 mV at 1 us and back at 1.5 us with VDD at 0 and prints VDDA and `vdda_track_mv`, the larger miss after each step | retention at all five corners (row `vdda_follows_vret`, at most 10 mV); the power bench does the same on the block (`vret_step_err_mv`). A typical power-bench run with the retention switch's gate tied to VMAX read 430 mV | VDDA within 0.55 mV of VRET after each step (fast; 0.0006-0.23 mV elsewhere) |
| 2 WLs can rise as VDDP powers up; retained data checked only at slow | yes: with wle = 0 the last WL inverter's PMOS pulls its WL up with VDDP until the earlier stages settle | an NMOS from each WL (and rwl) to VSS, held on by not-ready from an inverter on VDD (certa_rowdec); wakeup runs at every corner | wakeup at all five corners, all 16 words read after wake (row `wake_data`) | 0 wrong bits at all five corners |

## Departures from the architecture in this first cut

| Where | The plan | This design | Why |
|---|---|---|---|
| certa_bitcell | pull-down/access width ratio about 2 | ratio 3 (0.45/0.15 um), pull-up 0.15/0.5 um | read SNM at fast, 0.9 V: 60.5 mV mean - 3 sigma at ratio 2 against the 80 mV design target; 85.8 mV at ratio 3 (docs/failures.md) |
| certa_power, VMAX | two cross-coupled PMOS and a small capacitor | the same, plus a VDD-up assist PMOS gated by `vdead`, and NMOS that hold the header gate and VDDP at 0 while VDD is dead | VMAX sagged to 0.52-0.56 V in ACTIVE: switch edges draw charge from VMAX, not leakage only (docs/failures.md) |
| certa_rowdec ports | a0..a3 wle wl0..15 rwl vddp vss | adds `ready` and `vdd` | the WL clamps of the second review's case 2, held by not-ready from an inverter on VDD |
| certa_timing ports | ... rbl pre_n wle wen sae vddp vss | adds `en`, the accept condition cs.ready.!pd | the registers in certa_io take it as their enable (design review R2) |
| levels | certa (top) | certa_core (array and periphery) under certa, both in spice/certa.sp, and an ammeter on the array's supply | the read-path reference deck of issue 3 and the retention bench's array current (R8) share it |
