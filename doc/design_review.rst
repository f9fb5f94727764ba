certa: design review table
==========================

Each failing case that a review of certa found, with its severity, the fix in the design (or the reason
for none) and the test or run that covers it. The cases come from three rounds: the design review of the
plan (R1-R10), the second review of the plan (two cases), and the review of the first cut on transistors
(C1-C6, whose repairs came with the drawn array; C7-C9 were found later, by the datasheet's plots and the
model bench). Each run is built to fail if its fix is taken out; that has been tried for second-review
case 1 (the retention switch held open) and for planted faults 1-4 (the faults check of ``signoff
run``). Unless a ``signoff sim`` command is named, a run is a row of
``signoff run signoff/certa.toml`` or ``signoff run signoff/array.toml`` on the extracted array, and its
figures are those of the README's results table.

Design review of the plan
-------------------------

.. list-table::
   :header-rows: 1
   :widths: 18 8 37 37

   * - Failing case
     - Severity
     - Fix
     - Test or run
   * - R1: wake-up one clock edge short (first access on edge 8, over 2 us)
     - high
     - the edge leaving OFF closes the switches and starts WAIT (W = 2); first access on edge 7
       (rtl/certa_ctrl.sv)
     - wakeup bench, POR_N released 1 ns after a rising edge: rows ``wake_first_edge`` (at most 7) and
       ``wake_up`` (at most 2 us, slow); ctrl bench, row ``ctrl_ready_edge`` at all five corners; logic
       bench (benches/certa_logic_tb.sv around rtl/certa_model.sv), READY first seen at edge 7 and not
       earlier for POR_N released at 11 offsets from 0.1 to 249.9 ns after a rising edge (row
       ``logic_bench``): W = 3 and planted fault 4 (W - 1) each gave failures = 2 on a scratch copy
       (``sh benches/logic.sh``)
   * - R2: same-edge races on READY and the input pins
     - high
     - ready and pre_en retimed on CLK's falling edge; registers on the raw CLK with the accept condition as
       enable; every d_cosim bridge delay set
     - every whole-macro bench moves its inputs 0.1 ns after CLK's falling edge, with 1 ns edges through
       the pin resistance; readwrite at all five corners (row ``function_far``)
   * - R3: a periphery powering up in a random state fires a WL
     - high
     - WL clamps held by not-ready from the VDD side (certa_rowdec); wle, wen and sae gated by ready; accept
       flip-flop and SA output latches cleared while ready = 0
     - wakeup bench at all five corners with the accept flip-flop forced set during the power-up; every
       storage node checked once READY is back (row ``wake_data``)
   * - R4: a read on the PD edge returned 0
     - medium
     - accept = cs.ready.!pd; Q holds the last read until READY falls
     - wakeup bench: an access with CS = PD = 1 on one edge, Q checked to hold the previous read (row
       ``wake_data``); logic bench, a read and a write on the PD edge not taken, Q held until READY falls
       (row ``logic_bench``; the model's accept without !pd gave failures = 2 on a scratch copy)
   * - R5: VDD collapsing without PD left the array on the dead rail
     - critical
     - POR_N pin rule; the switch drivers fall to retention by themselves with VDD dead (certa_power)
     - brownout bench, VDD collapsing mid-read, POR_N asserting at 0.85 V (row ``brownout_data``, typical
       and fast); power bench, collapse with the enables still 1 (row ``power_collapse_retains``, all five
       corners), which also catches planted fault 1
   * - R6: margins took the larger lobe and one write direction
     - high
     - each sample's smaller lobe from its own two half-cells; the lower write direction; hold with both
       BLs at 0 V
     - rsnm, hsnm and wm decks print both lobes or both directions beside the figure (rows ``read_snm``,
       ``write_margin``, ``hold_margin``); planted fault 2 fails ``read_snm``
   * - R7: whole-macro transients could not fit CI
     - high
     - cells preloaded by .ic; the model's reference a read-path deck from .ic (with the model); each
       deck's time-out from its measured time; see C4
     - the README's run-time table, from a timed clean-clone ``.ci/run``
   * - R8: the retention split could not meet the stretch row
     - high
     - typical target 8 nA: array 6, switches and selector 1
     - retention bench prints each rail (rows ``retention_current``, ``retention_current_fast``); arrleak
       bench, the array alone on VRET (row ``array_retention``, at most 6 nA at typical)
   * - R9: the access split left out pre_n to wle and rbl to sae
     - medium
     - both are stage lines of the model's sum
     - the model's access sum holds both stages (rtl/certa_model.sv, ``t_access_ns``); the model bench
       (scripts/model_bench.py) simulates each on its own in its timing deck and prints ``t_prewle_ns``
       and ``t_sae_ns`` at every corner: at fast 0.339 and 0.278 ns of a 1.772 ns model access (35 %
       together), and the model's sum lies within 0.4 % of the reference read there (`signoff sim
       signoff/certa.toml model`, all five corners; the README gives every corner)
   * - R10: precharge and WL overlap on the falling edge
     - low
     - the non-overlap is measured at the WL: pre_n falls after an eight-stage delay of the access phase
       (six until the extracted array left 0.091 ns at slow), wle waits four stages of pre_n
     - readwrite prints ``nonoverlap_ns`` at the farthest WL (row ``wl_precharge_gap``, at least 0.2 ns,
       all five corners)

Second review of the plan
-------------------------

.. list-table::
   :header-rows: 1
   :widths: 18 8 37 37

   * - Failing case
     - Severity
     - Fix
     - Test or run
   * - 1: a retention switch that never closes passes every row
     - high
     - a bench that moves VRET in retention and reads VDDA
     - retention bench: VRET stepped by 50 mV and back with VDD at 0 (row ``vdda_follows_vret``, at most
       10 mV, all five corners); the power bench does the same on the block. A typical power-bench run with
       the retention switch's gate tied to VMAX read 430 mV
   * - 2: WLs rise as VDDP powers up; kept data checked only at slow
     - high
     - an NMOS from each WL and rwl to VSS, held on by not-ready from an inverter on VDD (certa_rowdec)
     - wakeup bench at all five corners (row ``wake_data``)

Review of the first cut
-----------------------

.. list-table::
   :header-rows: 1
   :widths: 18 8 37 37

   * - Failing case
     - Severity
     - Fix
     - Test or run
   * - C1: pins and CLK driven by ideal sources with 0.1 ns edges
     - medium
     - every pin and CLK through 7 kOhm, the drive of the kit's smallest inverter at 0.9 V, with 1 ns
       edges (10-90 %); access from CLK at the pin crossing half of VDD (scripts/gen_benches.py)
     - readwrite at slow: access before and after, in the README
   * - C2: a 0 V ammeter inside the product (certa_core)
     - medium
     - removed; the array's own retention current comes from a deck of the array alone
     - arrleak bench (row ``array_retention``)
   * - C3: no wire loads outside the array
     - medium
     - estimated loads on sae, wen, pre_n, CLK, en, ready, rwl and rbl in certa_core and on the predecoder
       lines in certa_rowdec, from the drawn pitch at the extracted bitlines' 0.24 fF/um; rwl loaded as a
       dummy WL
     - readwrite at slow, access before and after (README); every whole-macro bench
   * - C4: CI cannot land on a 2-core machine (247 CPU-minutes)
     - high
     - kept data checked at the storage nodes after a power event, with one read through the ports;
       ``set xtrtol=3`` with a 20 ns largest step, each checked with and without on every whole-macro
       bench at every corner where it runs
     - the README's run-time table from a timed clean-clone ``.ci/run`` (budget: 150 CPU-minutes, 20 for
       any one run, 25 minutes wall on 8 cores)
   * - C5: the bitlines swing fully on every read
     - low
     - none yet: no row fails (read energy is under half its limit); the first step towards a lower read
       energy once the specification is built
     - readwrite prints ``split_mv``, the split at sae
   * - C6: the switch drivers fall to retention late in a collapse without POR_N
     - low
     - none: the POR_N pin rule is the first protection, and the cell holds across the dip (hold SNM at
       0.28 V: 80.7 mV at fast, 74.3 mV at sf, mean - 3 sigma of 50)
     - power bench, row ``power_collapse_retains``
   * - C7: the replica bitline rbl beside blb15 (found in the datasheet's read plot)
     - medium
     - a third tap column between column 15 and the replica column (scripts/draw_array.py): its vss and
       vdda lines shield rbl, which falls on every read; extracted coupling 5.72 fF before, 0.16 fF after.
       Before it, blb15 fell 0.28 V on its high side before sae at slow (`signoff sim signoff/certa.toml
       readwrite --corner slow`, waveforms of the datasheet's plot)
     - ``signoff run signoff/array.toml`` (DRC, LVS, row ``bl_split``); readwrite prints ``split_mv``
   * - C8: VMAX follows VDD down in an ordinary power-down (found in the datasheet's wake-up plot)
     - low
     - none: accepted and measured. While VDD ramps down through VRET the selector's assist PMOS (xsp3,
       on while vdead is low) keeps VMAX on VDD until vdead trips, about a PMOS threshold lower; VMAX fell
       to 0.356 V at 3.327 us in wakeup at slow before xsp2 took it back to VRET. The main switch's gate
       then sits at VMAX and the switch leaks VDDA into VDD for that while: VDDA stayed within 4.7 mV of
       VRET and no bit was lost (rows ``wake_data``, ``brownout_data``, ``power_collapse_retains``). A
       comparator of VDD against VRET would remove the dead band; the architecture's selector (two
       cross-coupled PMOS) has it by construction
     - wakeup bench (`signoff sim signoff/certa.toml wakeup --corner slow`, the datasheet's wake-up plot);
       rows ``wake_data`` and ``brownout_data``
   * - C9: the access row measured only reads that follow an accepted cycle (found by the model bench)
     - medium
     - readwrite's second read follows an idle cycle (scripts/gen_benches.py): with the accept flip-flop
       at 0 at the edge, act waits for its clock to output, 0.68 ns longer at slow in the model bench's
       reference (7.829 ns, against 7.152 ns with the flip-flop preloaded at 1)
     - row ``read_access`` (readwrite, the slower of its two reads)
   * - Twin SNM decks (rsnm and hsnm, one 85-line lobe search written twice)
     - low
     - both decks generated from one source, scripts/gen_block_benches.py; the decks differ from the
       former ones only in their title lines, so every figure stays as it was
     - rows ``read_snm`` and ``hold_margin``

Departures from the architecture
--------------------------------

.. list-table::
   :header-rows: 1
   :widths: 18 25 25 32

   * - Where
     - The plan
     - This design
     - Why
   * - certa_bitcell
     - pull-down/access width ratio about 2
     - ratio 3 (0.45/0.15 um), pull-up 0.15/0.5 um
     - read SNM at fast, 0.9 V: 60.5 mV mean - 3 sigma at ratio 2 against the 80 mV design target
       (Design failures, certa_bitcell)
   * - certa_power, VMAX
     - two cross-coupled PMOS and a small capacitor
     - the same, plus a VDD-up assist PMOS gated by ``vdead``, and NMOS that hold the header gate and VDDP
       at 0 while VDD is dead
     - VMAX sagged to 0.52-0.56 V in ACTIVE (Design failures, certa_power)
   * - certa_rowdec ports
     - a0..a3 wle wl0..15 rwl vddp vss
     - adds ``ready`` and ``vdd``
     - the WL clamps of second-review case 2
   * - certa_timing ports
     - ... rbl pre_n wle wen sae vddp vss
     - adds ``en``, the accept condition
     - the registers in certa_io take it as their enable (R2)
   * - levels
     - certa (top)
     - certa_core (array and periphery) under certa, both in spice/certa.sp
     - the model's read-path reference shares certa_core
   * - wire loads
     - in certa_core
     - in certa_core, except the predecoder lines, which are inner nets of certa_rowdec and carry their
       loads there
     - a subcircuit cannot load another's inner net
   * - planted fault 1
     - fails the retention current row
     - fails ``power_collapse_retains``
     - with the main switch's gate at the dead VDD the break-before-make driver opens the retention switch
       too: the array sits on the dead rail at 4.45 nA, under the 50 nA row (Design failures, planted
       faults)
