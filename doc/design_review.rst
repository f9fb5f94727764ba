certa: design review table
==========================

Each failing case that a review of certa found, with its severity, the fix in the design (or the reason
for none) and the test or run that covers it. The cases come from five rounds: the design review of the
plan (R1-R10), the second review of the plan (two cases), the review of the first cut on transistors
(C1-C6, whose repairs came with the drawn array; C7-C9 were found later, by the datasheet's plots and the
model bench), the review of the built macro (D1-D16) and the review of the plan's second cut (E1-E5).
Each run is built to fail if its fix is taken out; that has been tried for second-review case 1 (the
retention switch held open), for planted faults 1-4 (the faults check of ``signoff run``), for D1 (the
first cut's power block on the new benches) and for D2 (each check with its fix taken out on a scratch
copy). Unless a ``signoff sim`` command is named, a run is a row of ``signoff run signoff/certa.toml`` or
``signoff run signoff/array.toml`` on the extracted array, and its figures are those of the README's
results table.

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
     - the edge leaving OFF closes the switches and starts WAIT; with W = 1 (architecture, section 6, second
       cut) the first access is on edge 6, 1.50 us after a POR_N release just after an edge
       (rtl/certa_ctrl.sv)
     - wakeup bench, POR_N released 1 ns after a rising edge: rows ``wake_first_edge`` (exactly 6, min = max)
       and ``wake_up`` (at most 2 us, slow); ctrl bench on the controller's routed gates, row
       ``ctrl_ready_edge`` (exactly 6) at all five corners; logic bench (benches/certa_logic_tb.sv around
       rtl/certa_model.sv), READY first seen at edge 6 and not earlier for POR_N released at 11 offsets from
       0.1 to 249.9 ns after a rising edge (row ``logic_bench``): planted fault 4 (OFF straight to PRE, the
       wait one cycle short) is caught by the faults check (logic bench failures = 7)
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
       rows ``wake_data`` and ``brownout_data``. Gone with the D1 fix, which lets the assist act only in
       ACTIVE: in the same run of the present design (``make plots``) VMAX's least in the power-down was
       0.696 V, 4 mV under VRET, and VDDA stayed within 0.5 mV of VRET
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

Review of the built macro
-------------------------

Found by reading the built macro's netlists, decks and RTL, by runs at crossings that no bench runs, and
by trying it as a new user would (design review, "Review of the built macro"). A case whose part comes
with later work of the second cut names that work by the architecture's section; until then it stands
here as open.

.. list-table::
   :header-rows: 1
   :widths: 18 8 37 37

   * - Failing case
     - Severity
     - Fix
     - Test or run
   * - D1: a floating VDD parks at 0.46 V and draws 460 nA from VRET
     - high
     - no dead-rail detector: the VMAX assist's gate is ``gr1`` of the break-before-make chain, so it acts
       only in ACTIVE; the header's gate pull-down is gone, so pwr_on = 0 holds the header off at any VDD;
       the VDDP clamp for a dead VDD is gated by the shifter's ``sb``; header 56u/0.2u, whose off leakage
       into the clamped VDDP is 0.6 nA at 0.8 V (certa_power; Design failures, certa_power: a floating main
       rail)
     - powerfloat bench, the block alone with the enables at 0: VDD held at 0 to 0.8 V, then released
       onto 100 pF and 1 MOhm (rows ``power_float_into_vdd``, ``power_float_crowbar``, ``power_float_vret``,
       at most 1 nA at typical, and ``power_float_decays``, at most 10 mV, all five corners). supply bench,
       the whole macro: OFF with VDD up, VDD released floating, then a 20 us ramp to the supply and back
       with POR_N low and CLK stopped (rows ``float_retention_current``, at most 50 nA at typical,
       ``float_retention_current_fast``, stretch, 250 nA at fast, ``ramp_peak_vdd`` and ``ramp_peak_vret``,
       at most 1 uA at all five corners, ``supply_data``). The first cut fails them: powerfloat at typical
       read VDD 457.0 mV, 457.8 nA from VRET, 2221 nA into VDD and a 1700 nA crowbar; supply at typical
       read VDD 457.0 mV, 460.3 nA from VRET and a 7.22 uA peak from VDD in the ramp (Design failures, the
       supply bench, for every corner)
   * - D2: wakeup's forced accept flip-flop and its PD-edge access prove nothing
     - medium
     - the force on the accept flip-flop's slave node goes through an ngspice switch (2 kOhm closed) that
       is open outside the periphery's power-up, from 50 ns before the third rising edge after POR_N's
       release to 50 ns after the falling edge that follows; before, its 2 kOhm to an ideal 0 V held the
       flip-flop set whenever READY was high, so every idle cycle ran an access (4409 fJ an idle cycle
       against 120 fJ). A second switch in the same window forces the WE register set, so an unguarded
       power-up access is a write. The PD-edge access names word 15 while the read before it is word 3,
       holding other data; the generator asserts both (scripts/gen_benches.py)
     - wakeup bench at all five corners (row ``wake_data``). Each fix taken out on a scratch copy
       (``signoff sim signoff/certa.toml wakeup --corner typical``): the accept without !pd (R4) gave
       8 bits. R3's three guards (the accept flip-flop's clear and the ready terms of wle and sae in
       certa_timing, and certa_rowdec's WL clamps) taken out together, with the WE register forced: 8 bits
       (word 3 overwritten). The clear alone taken out: 0 bits, and the clear with the ready terms: 0 bits
       (the WL clamps held the WL at 59 mV), both before the WE force was added; copies with the WE force
       and only some guards out were not run. So the check fails only with every guard out: each guard
       alone is not shown to be needed (Design failures, wake-up and brown-out benches, second cut, item 3)
   * - D3: sae fires at a 0.63-1.28 V split and the WL stays high for the phase: every read swings fully
     - medium
     - the read path's second cut (architecture, section 10): rle, the replica row's own enable two stages
       after pre_n, raises rwl 0.6-0.8 ns ahead of the data WLs, so the detector chain's gate delays are
       covered by gate delays; three stages from rbl to sae (the access gating settles before rbl falls);
       sae ends every WL one stage later (the decoder's WL drivers are NOR2 with sae) and ends wle and rle.
       A write never fires sae and keeps its WL (certa_timing, certa_rowdec; Design failures, certa_timing,
       items 2-4)
     - readwrite at all five corners, from READY, reading 0xA5A5, 0x5A5A, 0x0000 and 0xFFFF at word 15: row
       ``split_at_sae`` (at least 100 mV), the least split of every column of every read, signed: 160.3 mV
       at fast, 320.6 typical, 374.0 slow, 280.0 sf, 357.2 fs (clean-clone CI of 61ed9e1; the first cut read
       876-1237 mV at the farthest column of one read). Access at slow 6.306 ns against the first cut's
       7.971; read energy 1.337 against 1.010 pJ at typical (the 0.8 pJ target is not reached: README,
       results)
   * - D4: a falling neighbour takes up to a quarter of a 100 mV split
     - medium
     - twisted pairs (scripts/draw_array.py): odd columns swap bl and blb in the middle twist strip, even
       columns in the first and third (after rows 3, 7 and 11), so each line sees both lines of its neighbour
       pair for equal lengths; the net coupling of the falling neighbours into a pair is at most 0.31 fF,
       against the first cut's 5.72 fF one-sided (signoff's extraction of the array with an AC deck on it
       at typical, outside the project; Design failures, certa_array, second cut)
     - ``bl_split`` (signoff/array.toml) reads row 15 with every column reading 0 and with every column
       reading 1, worst of 32 column and polarity cases: 0.328 / 0.557 / 0.052 ns at typical / slow / fast
       (the first cut read the same way: 0.394 / 0.638 / 0.086); readwrite's reads of 0x0000 and 0xFFFF
       count in ``split_at_sae``
   * - D5: the logic benches catch 4 of 11 controller slips, the reset test none
     - medium
     - the model's READY is the controller's ready, pre_en drives its precharge state, the reset test samples
       every controller output (pwr_on, arr_on, pre_en, ready, Q and READY), every wake in the logic bench
       offers an access on its first edge, and the bench checks the controller's registers in reset
       (architecture, sections 6 and 11)
     - ``make slips`` (tests/slips/, eleven deliberate test-bug patches, outside CI): 11 of 11 caught on the
       clock-gated W = 1 controller, 11 by the logic bench and 5 by the reset test (the slips table of
       tests/slips/README.md); slip 5 (count left out of reset) is seen only by the check of the
       controller's registers, since no pin shows it
   * - D6: the model's read energy counts the bitline restore as leakage (0.07 pJ at typical)
     - medium
     - each stage deck of the model bench runs one whole 250 ns cycle, so the bitline restore counts once as
       charge and the model's leakage is the settled static current; the reference read measures its energy
       over the same cycle
     - row ``model_energy`` (the model's read energy within 15 % of the reference's, every corner):
       3.65, 4.38, 5.63, 5.47, 3.10 % at typical, slow, fast, sf, fs (``signoff sim signoff/certa.toml model
       --corner X``, before the controller's clock gate; the clean-clone run's figures are in the README)
   * - D7: the d_cosim bridge delay (30 ps) is under the controller's own clock-to-output
     - medium
     - the controller is its routed netlist, spice/certa_ctrl.sp (flow/run.sh writes the routed block's
       CDL with OpenROAD's write_cdl; scripts/ctrl_netlist.py ties the inserted cells' power pins and takes
       the kit's standard cells), in spice/certa.sp and so in every macro bench; no d_cosim model, bridge or
       compiled RTL is left, and ``set xtrtol`` (which acts on XSPICE devices only) is gone from every deck.
       Each whole-macro bench's time-point settings were remade without the bridge and checked against the
       tight run (trtol 1, reltol 1e-4, 5 ns largest step; ``python3 scripts/gen_benches.py --trtol 1``):
       ngspice's own trtol 7 with reltol 3e-5 for readwrite and brownout and 1e-5 for wakeup, trtol 7 for retention,
       energy and pattern, trtol 1 for supply (Design failures, "Time points without d_cosim")
     - ctrl bench at all five corners; every whole-macro bench of the clean-clone run on the netlist;
       readwrite at typical and slow with reltol 3e-5 within 0.1 % of the tight run (access 5.425 against
       5.420 ns and 7.962 against 7.954 ns; WL/precharge gap 0.744 against 0.743 ns and 0.623 against 0.623
       ns), retention within 0.3 % at all five corners and supply's trtol 7 1.4 % off on the ramp's peak
       current (so it keeps trtol 1), these on the controller's first routed netlist (50 cells); energy
       within 0.74 % at typical on the clock-gated one (27 cells)
   * - D8: the controller's gate netlist glitches its outputs at power-up
     - medium
     - every cell's power pins tied (the flow's inserted cells came out of write_cdl unconnected). VDD ramped
       from 0 with CLK following it and POR_N low keeps every output under 10 % of VDD. Open: VDD returning
       after a collapse without POR_N, with POR_N low, drives the largest output to 36.3 % of VDD at typical
       (53.6 slow, 19.4 fast; 90 % on the ungated netlist) on the way up, because the flip-flops keep the
       collapse's state on their nodes until the reset reaches them (ctrl bench ``return_out_pct``, no row;
       the pins require POR_N low before VDD falls under 0.85 V); listed in signoff/pending
     - row ``ctrl_powerup_outputs`` (``ctrl.pwrup_out_pct``, at most 10 %, every corner): 7.07, 5.07, 6.50,
       7.33, 8.02 % at typical, slow, fast, sf, fs on the clock-gated netlist (the clean-clone CI of ca2081f)
   * - D9: the brownout bench drops POR_N when the collapse starts, so the 0.85 V detector never acts
     - low
     - POR_N at the macro's pin falls as the collapse crosses 0.85 V, at the time the linear fall gives for
       the corner's supply (a detector on v(vdd) in the deck stopped ngspice once the controller was its
       gates: Design failures, "Time points without d_cosim"); it is released after the wake as before
     - brownout bench at typical and fast (row ``brownout_data``); it prints ``vdd_por_fall_v``, VDD
       when POR_N at the pin falls through half of 0.85 V
   * - D10: rwl is an ideal 29 fF, and the edge rows allow up to edge 7
     - low
     - the edge rows hold the edge exactly with W = 1 (architecture, section 6). The dummy row is drawn below
       row 0 with 16 dummy cells, so rwl drives 35 access gates (32 and the replica's 3) on a data WL's strap,
       26.5 fF extracted; the 29 fF capacitor has left certa_core
     - rows ``ctrl_ready_edge`` (controller's routed gates, all five corners) and ``wake_first_edge`` (whole
       macro, slow) hold edge 6 exactly (min = max = 6), so an edge early fails them on transistors too
   * - D11: time-outs at twice a run's time failed CI on a busy machine
     - medium
     - every whole-macro bench's ``minutes`` about four times its longest run in the last clean-clone
       CI (signoff/certa.toml): readwrite 43, pattern 77, wakeup 90, brownout 47, energy 27,
       retention 6, supply 14, ctrl 9, model 9, flow 4 (from the clean-clone CI of ca2081f)
     - the README's run-time table, from the timed clean-clone ``.ci/run`` of this change, gives each
       bench's longest run beside its ``minutes``
   * - D12: ``make demo`` failed on a fresh clone, printed nothing for 16 minutes and gave no verdict
     - medium
     - the Makefile makes the project's .venv (gdstk from PyPI) when it is missing, so ``make demo`` and
       ``make test`` need no other set-up (``.ci/run`` keeps only the apt part); scripts/demo.py says what it
       runs and how long it has run, prints each word read beside the word written, and ends with one
       verdict line
     - ``make demo`` on a fresh clone with an empty HOME (``env HOME=$(mktemp -d) make demo``):
       every word right and ``demo: PASS`` after 16.1 minutes of simulation (16.2 in all, the
       environment and the build included, on a machine running other simulations)
   * - D13: no current figure for ACTIVE idle or OFF with VDD up
     - medium
     - measured: the wakeup bench, in its first ACTIVE period, runs two idle cycles (CS = 0, CLK running) and
       prints the second one's energy (``e_idle_fj``), then stops CLK for 5 us and prints the static current
       of each rail averaged over the last 1 us (``i_active_idle_na``); the supply bench prints the OFF
       current with CLK stopped (``i_off_na``). Project rows hold each at its figure with the ideal
       controller plus a quarter at typical and fast. The controller's routed gates on the raw clock put
       the idle cycle at 362.7 fJ at typical; the controller now takes a latch-based clock gate, shut in
       READY with PD = 0 and in OFF with PD = 1, and a lean netlist of 27 cells (architecture, section 10).
       Open: the OFF current, 5.80 nA against at most 4.35 at typical and 317.8 against at most 220 nA at
       fast, is the controller's own leakage (about 2.3 and 140 nA in OFF), which no controller of the kit's
       standard cells brings under the 0.87 and 44 nA the rows leave it (Design failures, certa_ctrl); both
       listed in signoff/pending with their best figures. The macro's address, data and WE registers take
       a latch-based clock gate too (architecture, section 10: the idle cycle was over 30 fJ), and the idle
       rows were tightened to its figures plus a quarter (24 fJ at typical, 544 at fast). Open: ACTIVE idle
       rose over its guards with the drawn decoder's WL drivers (Design failures, "ACTIVE idle current after
       the read path's second cut"), listed in signoff/pending
     - rows ``active_idle_current``, ``active_idle_current_fast``, ``idle_cycle_energy``,
       ``idle_cycle_energy_fast``, ``off_current``, ``off_current_fast``; at typical 17.26 nA (unmet),
       18.74 fJ and 6.07 nA (unmet) in the clean-clone CI of 61ed9e1 (15.46 nA, 129.3 fJ and 5.80 nA in
       that of ca2081f); the datasheet's power-state table gives every corner
   * - D14: the flow times the controller at 1.08 V, not at the macro's 0.9 V
     - low
     - the controller's routed netlist runs in every macro bench at 0.9 V; the datasheet's characteristics
       say that the flow's slow figure covers the kit's 1.08 V, 125 C Liberty only, and which run times the
       controller at 0.9 V
     - ctrl bench at slow on the clock-gated netlist: READY on edge 6, READY 1.93 ns and pwr_on 2.39 ns after
       the CLK edge that moves each
   * - D15: six columns' BL and BLB differ by 20-37 %; no edge dummies
     - medium
     - the dummy rwl row below row 0 and a dummy row on vss above row 15, rows paired on their WL edge, one
       vss line 0.38 um from the bitlines in each tap gap and beside bl0 (scripts/draw_array.py): every
       column's BL and BLB within 1.2 % of each other, all 32 lines within 2.1 % (15.71-16.03 fF with
       devices), every WL's wiring 19.56-19.67 fF (rows 0 and 15 were 14.3 and 16.2), from signoff's
       extraction with an AC deck at typical, outside the project (Design failures, certa_array, second cut)
     - ``bl_split`` on the worst column and polarity of every column in both polarities (above, D4);
       ``SIGNOFF PASS array``
   * - D16: the drawn array's bitline pins face away from the planned periphery
     - medium
     - the write driver and the SA are drawn at the 2.98 um column pitch with bl and blb on Metal2 at the
       array's x (-1.20 / +1.20 about the column's axis) to abut its top edge, where the bitlines, rbl and
       the precharge row come out; the row decoder abuts its left edge with each WL pin on the array's WL
       strap, the twist strips' gaps included; certa_core's wire loads follow that floorplan (pre_n 10 um,
       rbl 55 um back along the column periphery, rwl none: the dummy row is drawn)
     - the configurations signoff/wdrv.toml, signoff/sa.toml and signoff/rowdec.toml (DRC, LVS, extraction
       and one row each); signoff/certa.toml simulates the three blocks' extraction in every bench that holds
       them. The decoder and the array side by side in a scratch GDS passed the kit's DRC (outside the
       project). Not yet done: the blocks placed in one macro (architecture, section 11, the next issue)

Review of the plan's second cut
-------------------------------

.. list-table::
   :header-rows: 1
   :widths: 18 8 37 37

   * - Failing case
     - Severity
     - Fix
     - Test or run
   * - E1: certa64 with KEEP = 0001 and PD set, then the field goes: KEEP comes from logic on the dead VDD
     - critical
     - open, with certa64 (architecture, section 12): a KEEP latch on VMAX, open while POR_N is high; each
       bank's self-fall follows its bit, with break-before-make between its retention switch and its clamp
     - comes with certa64: its benches drive KEEP from a source that falls with VDD
   * - E2: the whole-macro benches are most of CI's time; certa64 would add about 260 CPU-minutes
     - high
     - every configuration has its line in the README's run-time table before it lands; certa64 runs as a
       recorded make target until a timed clean-clone run holds the budget with it. d_cosim is gone (D7),
       and ngspice's own trtol 7 is taken wherever it held every figure within 1 % of the tight run; the
       controller's gates still made the whole-macro benches dearer, not cheaper (F1)
     - the README's run-time table from the timed clean-clone ``.ci/run`` of 61ed9e1, with a line for each
       configuration this landing adds (signoff/rowdec.toml, signoff/sa.toml, signoff/wdrv.toml)
   * - E3: every pair twisted at mid-array cancels nothing when both neighbours fall
     - medium
     - odd pairs twisted at the middle, even pairs at one and three quarters (D4)
     - ``split_at_sae`` measured on readwrite's reads of 0x0000 and 0xFFFF, all five corners (D3), and
       ``bl_split`` with every column reading the same value
   * - E4: certa64 keeps four arrays at fast: 4 x 130 nA against 250 nA
     - medium
     - open, with certa64 (architecture, section 12): a stretch row at fast printed as unmet until deep
       retention (architecture, section 14)
     - comes with certa64
   * - E5: the controller's stand-alone flow die (110 x 110 um) is twice the macro's area target
     - medium
     - open: a second flow run for the macro, die fitted to the cells, no ring, pins on the abutting edge
       (architecture, section 11)
     - comes with the drawn macro: an area row at 8,000 um2 (target 6,000)

Review of the floating-rail landing
-----------------------------------

.. list-table::
   :header-rows: 1
   :widths: 18 8 37 37

   * - Failing case
     - Severity
     - Fix
     - Test or run
   * - F1: CI cost: 146.7 to 185.5 CPU-minutes in three clean-clone runs against a budget of 150, with the
       drawn blocks still to add DRC, LVS and extraction
     - high
     - open, a listed miss (``ci-budget`` in signoff/pending) with its cause: the controller's gate netlist
       (D7) replaced d_cosim, but ngspice stopped on its gates at the settings that ran with d_cosim, and the
       settings that run through at every corner (reltol 3e-5 for readwrite and brownout, 1e-5 for wakeup,
       gear with reltol 3e-5 for ctrl; Design failures, "Time points without d_cosim") cost more. The
       controller itself was made lean and clock-gated (architecture, section 10), 564 to 336 transistors.
       The corner runs of readwrite, pattern, energy, brownout and wakeup now start in READY from a full
       ``.ic`` with a start check (design review of the third cut, case G5; Design failures, "The CI
       budget, fourth cut"): it cut wakeup, brownout and energy, but pattern from READY runs only at reltol
       3e-5 and readwrite gained four reads, so the budget is still missed
     - the timed clean-clone ``.ci/run`` of 61ed9e1 (README, run time): 273.9 CPU-minutes, longest run 34.3
       (pattern at typical), 41.4 minutes of wall time on 8 cores; about 137 minutes on 2 cores (estimated).
       The run of ca2081f took 263.8, 22.5 and 39.9
   * - F2: VMAX dead band with VDD held at VRET (47 mV under both rails at fast, 0.70 V)
     - low
     - none needed now: no row fails at this size; certa64's DROP register and DEEP bit on VMAX come with
       their own bench (architecture, section 12)
     - comes with certa64: VDD held at VRET for 20 us at fast
   * - F3: two definitions of "both rails" (wakeup's ACTIVE idle current summed signed currents)
     - low
     - one definition in every bench: the sum of each rail's magnitude (scripts/gen_benches.py)
     - wakeup bench, ``i_active_idle_na`` (rows ``active_idle_current`` and ``active_idle_current_fast``)
   * - F4: the wake-up check (D2) fails with the three power-up guards of R3 out together, but no run shows
       that each alone is needed
     - low
     - open: no scratch run per guard has been made
     - comes with the fix: one scratch run per guard with the WE register forced, recorded here
   * - F5: after a collapse without POR_N the header's gate sits about 0.2 V under VSS (3.1 nA at typical);
       the off header leaks 12-22 nA from a VDD held at 0.1-0.8 V at fast
     - low
     - none needed for retention (the current is drawn from the abandoned rail)
     - power bench and powerfloat bench figures; open: the datasheet's power table does not list them yet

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
     - the same, plus an assist PMOS from VDD gated by ``gr1`` of the break-before-make chain, so it acts
       only in ACTIVE, and an NMOS from VMAX's domain that holds VDDP at 0 outside ACTIVE
     - VMAX sagged to 0.52-0.56 V in ACTIVE without an assist (Design failures, certa_power); the first
       cut's assist, gated by a dead-rail detector, held a floating VDD up (D1)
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
   * - the replica row
     - copies a data row's path from wle (architecture, section 4)
     - copies a data row's gates from rle, an enable two stages after pre_n, four delay stages ahead of wle
     - with rwl beside the data WLs, sae fired 1.25-1.60 ns after the WL at slow, at 490-630 mV; the lead
       is gate delays, as is the sense chain it covers (Design failures, certa_timing, item 2)
   * - row pitch at the decoder
     - 16 rows of 2.54 um (architecture, section 11)
     - the array's rows pair on their WL edge, with a 1.15 um twist strip after rows 3, 7 and 11 and the
       dummy rwl row below row 0; the decoder is drawn on those rows
     - staggered twists need strips across the array (design review, cases D4 and E3)
   * - wire loads
     - in certa_core
     - in certa_core for the nets between blocks; the drawn blocks' own nets (the predecoder lines, the
       bitlines, the WLs and rwl) take their loads from the blocks' extraction
     - a drawn leaf loses its wire-load capacitors (architecture, section 11)
   * - planted fault 1
     - fails the retention current row
     - fails ``power_collapse_retains`` and ``model_retention`` (its two entries); since the D1 fix the
       macro's ``retention_current`` fails too
     - with the main switch's gate at the dead VDD the break-before-make driver opens the retention switch
       too; before the D1 fix the array sat on the dead rail at 4.45 nA, under the 50 nA row (Design
       failures, planted faults). With the assist gated by ``gr1`` it then ties VMAX to the dead VDD: a
       patched copy read 20924 nA at typical, VDDA 0.22 V (``signoff sim signoff/certa.toml retention
       --corner typical``)
