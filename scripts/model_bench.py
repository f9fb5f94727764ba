#!/usr/bin/env python3
"""The model bench (command bench `model` of signoff/certa.toml): characterises the real-number model
rtl/certa_model.sv at one corner from block simulations, runs it in Icarus, and compares its access
time and its read energy with one read through the transistor read path on the extracted array.

signoff runs it once for each corner from the project's root, with $SIGNOFF_HEADER (models, corner,
temperature, {vdd} and {vret}), $SIGNOFF_NETLIST (the cells the bench lists, the array extracted) and
$SIGNOFF_DIR (its run folder; every deck, log and the model's parameters are written there, never into
the tree). Each stage of the read (architecture, section 5) is its own short ngspice deck, started from
.ic (uic), with its block's real neighbours or their measured capacitance as its load and an ideal ramp
at its input whose edge is the one measured at that node by the stage before it:

    deck   blocks                                    stages (50 % to 50 % of VDD)
    array  rowdec, array, SAs, write drivers         decoder and replica WL (rle -> rwl), bitline split (rwl -> rbl)
    timing timing, io, rowdec, SAs                   edge to accept and registers (CLK at the pin -> pre_n),
                                                     pre_n -> rle, rbl -> sae (design review R9)
    sense  two SAs, one per polarity                 sae -> SA output
    qdrv   io                                        SA output -> Q into 10 fF, both polarities
    arrret array on VRET, WLs and bitlines at 0 V    the array's retention current
    pwrret power block, VDD at 0, VDDA at VRET       the power block's retention current
    ref    certa_core (spice/certa.sp)               one read, CLK at the pin -> Q, the reference

The read's path runs through the replica row (architecture, section 10): rle, the timing block's early copy
of wle, raises rwl ahead of the data WLs, rbl fires sae, and sae ends the WLs. Deck array runs twice: a first
pass gives the pre_n load and rbl's edge to deck timing, which measures how far wle lags rle and how long rbl
takes to fire sae; the second pass raises the data WLs that much after rwl and fires sae at its time, so that
the bitlines' swing, their restore and the split at sae are the read's.

The model's access time is the sum of the stage delays; its retention current the sum of the two
retention decks (the architecture's definition: |I| of every rail). The reference is simulated last; no
model figure is taken from it.

Energy (design review, case D6). Each stage deck runs one whole 250 ns cycle, from 2 ns before its first edge
(as the macro's energy bench starts its window) to the same point of the next cycle: its high phase is
shorter than the macro's 125 ns, its rest is the precharge and the quiet part of the cycle, so each
stage's charge from its supplies over the cycle counts the bitline restore and every node's settling
once. The current over the cycle's last 10 ns is the deck's settled static current; a stage's energy is
its cycle charge less that current over the cycle, times VDD, and the model's leakage term e_leak is the
settled current of the blocks, counted once (deck timing: certa_timing and certa_io; deck array:
certa_rowdec, certa_array, the SAs and write drivers) over one cycle, times VDD. The SAs' supply in deck
array is counted in that current only: deck sense counts the SAs' read (in the first pass, with sae held
at 0, the SA latch nodes follow the falling bitline and their inverters conduct for the WL's whole high
phase, which no read does). Each deck starts from .ic (uic): a node left out of it
settles in its first nanoseconds, before the window.

The reference's energy: the charge from each of its supplies (VDD, VDDP, VDDA, all at VDD) over one
whole cycle of its read, from 2 ns before the rising CLK edge to the same point 250 ns later, falling
edge and precharge included, times VDD, as the macro's energy bench counts it (architecture, section 7:
charge from VDD and VRET over whole cycles, times the supply). What the reference leaves out: it holds no
controller and no power block (header, array switches, VMAX selector), so it has no VRET and none of
their currents. It reads address 15 after an idle cycle, its registers holding what their pins hold and Q
at the complement of the word, where the energy bench reads two complementary words back to back at two
addresses, so that one address register and the predecoder switch there too and the accept flip-flop
stays set. At typical the energy bench read 1.007 pJ a read in the last clean-clone CI (row read_energy)
and the reference 1.0105 pJ, 0.3 % more (`signoff sim signoff/certa.toml model --corner typical`).

Time points: every deck takes ngspice's own step control with a largest step of 5 ns (TMAX), so a quiet
stretch costs few points. At typical the five stage delays' sum and the reference's access came out
within 0.5 % of a 10 ps largest step (closer than the 50 ps of the decks before whole cycles), and every
energy moved under 0.1 % from a 1 ns largest step. Charges are read from charge meters (meter()), not
from the mean of a current over the time points.

The bench prints (name = number):
  access_err_pct  |t_access_ns - t_ref_ns| / t_ref_ns, in %      (row model_access)
  energy_err_pct  |e_read_pj - e_ref_pj| / e_ref_pj, in %        (row model_energy)
  t_access_ns     the model's access time, measured in its Icarus run
  e_read_pj       the model's read energy, from its Icarus run
  i_ret_na        the model's retention current                   (row model_retention)
  t_ref_ns        the reference's access time
  e_ref_pj        the reference's energy over its read's cycle
  i_leak_na       the settled static current of the stage decks behind e_leak_pj
and each stage's delay and energy. It exits non-zero when a simulation fails or a figure is missing.

    python3 scripts/model_bench.py        (from the project's root, under signoff)
"""
import os
import re
import subprocess
import sys

import gen_benches   # the whole-macro benches' pin edge and the array's storage-node names

ROOT = os.getcwd()
DIR = os.environ["SIGNOFF_DIR"]
HEADER = os.environ["SIGNOFF_HEADER"]
NETLIST = os.environ["SIGNOFF_NETLIST"]
VDD = float(os.environ["SIGNOFF_VDD"])
VRET = float(os.environ["SIGNOFF_VRET"])
VH = VDD / 2              # every delay runs from 50 % to 50 % of VDD
T_CYCLE = 250e-9          # 4 MHz: every energy window is one whole cycle
LEAD = 2e-9               # each energy window starts this long before its deck's first edge, as the
                          # energy bench's do
T_SETTLED = 10e-9         # a deck's settled static current: its mean over the last 10 ns of its cycle
T0 = 6e-9                 # first event of every deck: the periphery settles from its .ic until then
HIGH_A = 8e-9             # the enables' high phase in deck array: in the second pass sae has ended the WLs well
                          # within it, so the precharge restores the read's own swing (in the first pass, with
                          # sae held low, the read cell pulls its bitline to 0 within it, about 2.5 ns at typical)
HIGH_T = 12e-9            # CLK's high phase in deck timing: sae has fired (rbl falls at T0 + 8 ns) within it
STEP = "50p"              # print step of every tran
TMAX = "5n"               # largest time step; ngspice's own step control sets the steps at the edges. At
                          # typical, against a 10 ps largest step, the five stage delays of decks array and
                          # timing came out 0.3 % longer in their sum (0.9 % with 50 ps, the step before
                          # whole cycles), the reference's access 0.5 % (0.9 %); one stage 1.9 % (pre_n -> wle)
EDGE_PIN = gen_benches.EDGE  # CLK at the pin: 1 ns 10-90 % through 7 kOhm, as the whole-macro benches
RPIN = gen_benches.RPIN
WORD = 0xA5A5             # the word read: both polarities in neighbouring columns
ROW = 15                  # the farthest word: row 15; column 15 lies farthest from the decoder
COL1, COL0 = 15, 14       # the far column reads a 1 (bl stays high), its neighbour a 0


def fail(msg):
    print(f"model bench: {msg}", file=sys.stderr)
    sys.exit(1)


def core_text():
    """certa_core as spice/certa.sp writes it (the reference, and the wire loads of its long nets)."""
    text = open(os.path.join(ROOT, "spice/certa.sp")).read()
    m = re.search(r"^\.subckt certa_core .*?^\.ends certa_core\s*$", text, re.M | re.S)
    if not m:
        fail("no certa_core in spice/certa.sp")
    return m.group(0)


def wire_loads():
    """The wire-load capacitors of certa_core: net -> line (name net vss value)."""
    loads = {}
    for line in core_text().splitlines():
        f = line.split()
        if f and f[0].lower().startswith("c") and len(f) >= 4 and f[2] == "vss":
            loads[f[1]] = f"{f[0]} {f[1]} 0 {f[3]}"
    return loads


def run(name, lines, need):
    """Write DIR/name.sp, run ngspice, and return the `name = value` figures the log printed."""
    deck = os.path.join(DIR, f"{name}.sp")
    log = os.path.join(DIR, f"{name}.log")
    head = [f"certa model bench, deck {name}", f".include {HEADER}", f".include {NETLIST}",
            ".option reltol=1e-4"]
    with open(deck, "w") as fh:
        fh.write("\n".join(head + lines + [".end"]) + "\n")
    r = subprocess.run(["ngspice", "-b", deck, "-o", log], cwd=DIR)
    out = open(log, errors="replace").read() if os.path.exists(log) else ""
    if r.returncode != 0 or re.search(r"^\s*error", out, re.M | re.I) or "failed" in out.lower():
        fail(f"deck {name} failed (see {log})")
    vals = {}
    for m in re.finditer(r"^\s*([a-z_][a-z0-9_]*)\s*=\s*([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)\s*$", out, re.M | re.I):
        vals[m.group(1).lower()] = float(m.group(2))
    missing = [k for k in need if k not in vals]
    if missing:
        fail(f"deck {name} printed no {', '.join(missing)} (see {log})")
    return vals


def ramp(t, rising, t_full, lo=0.0, hi=None):
    """PWL points of one linear edge centred on t, full swing in t_full."""
    hi = VDD if hi is None else hi
    a, b = (lo, hi) if rising else (hi, lo)
    return [(t - t_full / 2, a), (t + t_full / 2, b)]


def pwl(start, edges):
    pts = [(0.0, start)] + [p for e in edges for p in e]
    return "pwl(" + " ".join(f"{t:.6e} {v:.6g}" for t, v in pts) + ")"


def full_edge(t2080):
    """A linear ramp with the same 20-80 % time as a measured edge."""
    return max(t2080 / 0.6, 1e-12)


def ics(pairs):
    items = [f"v({n})={v:.6g}" for n, v in pairs]
    return [".ic " + " ".join(items[i:i + 6]) for i in range(0, len(items), 6)]


def cell_pairs(prefix):
    """Every storage node of the extracted array instance `prefix` (gen_benches.cell_node names them)."""
    out = []
    for r in range(16):
        w = WORD if r == ROW else (0x1111 * r ^ 0x5A5A) & 0xFFFF
        for c in range(16):
            b = (w >> c) & 1
            out += [(gen_benches.cell_node(r, c, "q", prefix), b * VDD),
                    (gen_benches.cell_node(r, c, "qb", prefix), (1 - b) * VDD)]
    return out


def register_pairs(reg, pin, held):
    """The idle state of one register on the gated clock (certa_dffg, spice/certa_gates.sp) with gclk low: the
    slave holds `held`, the master follows the pin (gclk has no edge outside an accepted cycle, so the master is
    open). Left to uic, a register settles to 1 and then loads its pin on the edge, an energy no read of the
    same data has (the reference's 16 data registers and the write drivers' inverters after them: 112 fC at
    typical, 1.111 against 1.009 pJ, with the first cut's registers)."""
    master = 1 - pin
    return [(f"{reg}.s", held * VDD), (f"{reg}.qb", (1 - held) * VDD),
            (f"{reg}.m", master * VDD), (f"{reg}.mb", (1 - master) * VDD)]


def io_pairs(io, outs, address, data):
    """certa_io's registers idle, holding the levels of their pins (address `address`, data `data`); `outs`
    names the nets of their outputs ar0..ar3, dr0..dr15 as the deck sees them."""
    pairs = []
    for i in range(4):
        b = (address >> i) & 1
        pairs += register_pairs(f"{io}.xra{i}", b, b) + [(f"{outs}ar{i}", b * VDD)]
    for i in range(16):
        b = (data >> i) & 1
        pairs += register_pairs(f"{io}.xrd{i}", b, b) + [(f"{outs}dr{i}", b * VDD)]
    return pairs


def timing_pairs(tim):
    """certa_timing idle between accesses (CLK low, READY = 1, PD = 0, CS = 1, WE = 0, pre_en = 0, rbl
    high): every internal node of its accept, clock gate, precharge, wle, rle, wen and sae paths, so that none
    starts at 0 V (at slow with a 1 ns largest step, wle rose through half of VDD at 0.19 ns from such a start).
    The whole-macro benches' READY start takes the same list (gen_benches.TIMING_IDLE, with CS = 0); here CS = 1,
    so en and the clock gate's latch are high."""
    cs1 = {"en": 1, "enb": 0, "xacc.m": 1, "xacc.mb": 0, "xcg.l": 1, "xcg.lb": 0, "xcg.lf": 1}
    pairs = [(n, cs1.get(n, v) * VDD) for n, v in gen_benches.TIMING_IDLE]
    return [(f"{tim}.{n}", v) for n, v in pairs] + register_pairs(f"{tim}.xwe", 0, 0)


def meter(src):
    """A charge meter on a source: v(q_<src>) in V is the charge it has delivered since t = 0, in pC,
    integrated by ngspice's own formula with the circuit's charges. The mean current over the time points
    (meas integ) took a false share at a ramp's corner, where a source's current jumps: with a 1 ns largest
    step it read pre_n's load as 35.0 fF at typical against 23.15 fF with 10 ps; the meter read 23.16 fF."""
    return [f"bq_{src} q_{src} 0 i=i({src})   ; charge meter of {src}", f"cq_{src} q_{src} 0 1p"]


def charge(src, name, at1, at2):
    """Measures of the charge `src` delivers between two points, each `at=TIME` or `when ...`: <name>, in C."""
    return [f"meas tran {name}_1 find v(q_{src}) {at1}", f"meas tran {name}_2 find v(q_{src}) {at2}",
            f"let {name} = ({name}_2 - {name}_1)*1e-12"]


def cycle_charge(src, t_start, name):
    """Measures of one metered source over the cycle from t_start: q<name>, the charge it delivers over the
    whole cycle, and i<name>, its settled current, the mean over the cycle's last T_SETTLED (both positive out
    of its + terminal)."""
    t_end = t_start + T_CYCLE
    return charge(src, f"q{name}", f"at={t_start:.6e}", f"at={t_end:.6e}") + [
        f"meas tran i{name} avg i({src}) from={t_end - T_SETTLED:.6e} to={t_end:.6e}",
        f"let i{name} = -i{name}"]


def tran(t_end):
    return f"tran {STEP} {t_end:.6e} 0 {TMAX} uic"


BUS = {k: " ".join(f"{k}{i}" for i in range(n)) for k, n in (("a", 4), ("d", 16), ("bl", 16), ("blb", 16),
                                                                ("wl", 16), ("s", 16), ("q", 16), ("ar", 4),
                                                                ("dr", 16))}


# ---------------------------------------------------------------------------------------------------
# array: decoder and WL, bitline split; the load pre_n puts on the timing block
def deck_array(lag=0.0, t_kill=None, sae_edge=0.2e-9, name="array"):
    """lag: wle after rle (deck timing's wle_lag_ns); t_kill: sae's 50 % point after T0, or None to hold sae at 0
    (the first pass, which gives only the pre_n load and rbl's edge)."""
    t_pre = T0 - 1e-9           # the precharge turns off before the replica row rises, as pre_n leads rle
    t_start = T0 - LEAD         # the cycle: the precharge falls 2 ns after the WL and restores the bitlines in
    t_end = t_start + T_CYCLE   # about 2 ns; the rest of the cycle is the nodes' settling and leakage
    if t_kill is None:
        sae_src = "vsae sae 0 0"
    else:
        # sae falls 1 ns after the enables, as act's fall reaches wleb and rleb one stage after it and sae four
        sae_src = f"vsae sae 0 {pwl(0.0, [ramp(T0 + t_kill, True, full_edge(sae_edge)), ramp(T0 + HIGH_A + 1e-9, False, full_edge(sae_edge))])}"
    l = ["* rowdec, array (extracted), SAs and write drivers on the bitlines; rle and wle each through a copy of the",
         "* timing block's driver (a unit inverter, then a NOR2 as xrl2 and xwl2 with its sae input tied low) from an",
         "* ideal ramp, wle later by deck timing's lag; in the second pass sae rises at deck timing's time",
         f"xdec {BUS['a']} wle rle sae ready {BUS['wl']} rwl vddpd vdd 0 certa_rowdec",
         f"xarr {BUS['bl']} {BUS['blb']} {BUS['wl']} rwl rbl pre_n vdda vddpa 0 certa_array"]
    l += [f"xsa{c} bl{c} blb{c} sae ready s{c} vddps 0 certa_sa" for c in range(16)]
    l += [f"xwd{c} bl{c} blb{c} 0 wen vddps 0 certa_wdrv" for c in range(16)]
    loads = wire_loads()
    l += [loads[n] for n in ("rwl", "rbl") if n in loads]     # rwl has none since the dummy row is drawn
    l += ["xrbd rbl rbf vddps 0 certa_inv wn=0.3u wp=1.2u     ; the timing block's rbl detector (xrb) on rbl",
          "xf1 win wf vddf 0 certa_inv                        ; fixture: unit inverter",
          "xf2 wf 0 wle vddf 0 certa_nor2 wn=0.6u wp=2.4u     ; fixture: copy of xwl2, the wle driver",
          "xf3 rin rf vddf 0 certa_inv                        ; fixture: unit inverter",
          "xf4 rf 0 rle vddf 0 certa_nor2 wn=0.3u wp=1.2u     ; fixture: copy of xrl2, the rle driver",
          f"vwin win 0 {pwl(0.0, [ramp(T0 + lag, True, 0.1e-9), ramp(T0 + HIGH_A, False, 0.1e-9)])}",
          f"vrin rin 0 {pwl(0.0, [ramp(T0, True, 0.1e-9), ramp(T0 + HIGH_A, False, 0.1e-9)])}",
          f"vpre pre_n 0 {pwl(0.0, [ramp(t_pre, True, 0.2e-9), ramp(T0 + HIGH_A + 2e-9, False, 0.2e-9)])}",
          "vvdd vdd 0 {vdd}", "vvddpd vddpd 0 {vdd}", "vvddpa vddpa 0 {vdd}", "vvdda vdda 0 {vdd}",
          "vvddps vddps 0 {vdd}", "vvddf vddf 0 {vdd}", "vrdy ready 0 {vdd}", sae_src, "vwen wen 0 0"]
    l += [f"va{i} a{i} 0 {{vdd}}" for i in range(4)]
    for src in ("vpre", "vvddpd", "vvddpa", "vvdda", "vvddps"):
        l += meter(src)
    pairs = cell_pairs("xarr") + [(f"bl{c}", VDD) for c in range(16)] + [(f"blb{c}", VDD) for c in range(16)]
    pairs += [(f"wl{r}", 0.0) for r in range(16)] + [("rwl", 0.0), ("rbl", VDD), ("wle", 0.0), ("wf", VDD),
                                                     ("rle", 0.0), ("rf", VDD)]
    l += ics(pairs)
    l += [".control", "set num_threads=1", tran(t_end),
          f"meas tran trle when v(rle)={VH} rise=1",
          f"meas tran trwl when v(rwl)={VH} rise=1",
          f"meas tran trbl when v(rbl)={VH} fall=1",
          f"meas tran trbl80 when v(rbl)={0.8 * VDD} fall=1",
          f"meas tran trbl20 when v(rbl)={0.2 * VDD} fall=1",
          "let t_wl_ns = (trwl - trle)*1e9",
          "let t_split_ns = (trbl - trwl)*1e9", "let rbl_edge_ns = (trbl20 - trbl80)*1e9",
          "print t_wl_ns t_split_ns rbl_edge_ns trle trbl"]
    # the load of pre_n: the charge its edge takes, over VDD
    l += charge("vpre", "qpre", f"at={t_pre - 0.3e-9:.6e}", f"at={t_pre + 1.5e-9:.6e}")
    l += [f"let c_pre_ff = qpre/{VDD}*1e15", "print c_pre_ff"]
    # each supply over the cycle; vddps (SAs, write drivers, rbl detector) counts in the settled current only
    for src, nm in (("vvddpd", "dec"), ("vvddpa", "pch"), ("vvdda", "cel"), ("vvddps", "per")):
        l += cycle_charge(src, t_start, nm)
    l += [f"let e_wl_pj = (qdec - idec*{T_CYCLE:.6e})*{VDD}*1e12",
          f"let e_split_pj = (qpch + qcel - (ipch + icel)*{T_CYCLE:.6e})*{VDD}*1e12",
          "let i_q_array_na = (idec + ipch + icel + iper)*1e9",
          "print e_wl_pj e_split_pj i_q_array_na",
          f"wrdata {DIR}/{name}_bl.txt " + " ".join(f"v(bl{c}) v(blb{c})" for c in range(16)),
          ".endc"]
    return run(name, l, ["t_wl_ns", "t_split_ns", "rbl_edge_ns", "trbl", "c_pre_ff", "e_wl_pj",
                         "e_split_pj", "i_q_array_na"])


# ---------------------------------------------------------------------------------------------------
# timing: edge to accept and registers, pre_n -> rle, rbl -> sae
def deck_timing(c_pre_ff, rbl_edge):
    t_rbl = T0 + 8e-9           # after wle at every corner; sae waits for act, which holds the high phase
    t_start = T0 - LEAD         # the cycle: after CLK falls, the eight-stage delay chain lets pre_n fall within
    t_end = t_start + T_CYCLE   # 5 ns at slow
    loads = wire_loads()
    l = ["* timing and io (CLK, en and the registers) on vddpt, the supply counted here; the rowdec (wle's load)",
         "* and the 16 SAs (sae's load, a static 0.1 V split on their bitlines) on supplies not counted",
         f"xtim clk cs we pd ready pre_en rbl gclk pre_n wle rle wen sae vddpt 0 certa_timing",
         f"xio gclk {BUS['a']} {BUS['d']} {BUS['ar']} {BUS['dr']} {BUS['s']} {BUS['q']} pwr_on vddpt vdd 0 certa_io",
         f"xdec {BUS['ar']} wle rle sae ready {BUS['wl']} rwl vddpd vdd 0 certa_rowdec"]
    l += [f"xsa{c} vbh vbl sae ready sa{c} vddps 0 certa_sa" for c in range(16)]
    l += [loads[n] for n in ("clk", "gclk", "pre_n", "sae", "wen")]
    l += [f"cpre_arr pre_n 0 {c_pre_ff:.4g}f   ; the array's precharge row, measured by deck array",
          f"vclkl clk_l 0 {pwl(0.0, [ramp(T0, True, EDGE_PIN), ramp(T0 + HIGH_T, False, EDGE_PIN)])}",
          f"rclk clk_l clk {RPIN:g}",
          f"vrbl rbl 0 {pwl(VDD, [ramp(t_rbl, False, full_edge(rbl_edge))])}",
          "vvdd vdd 0 {vdd}", "vvddpt vddpt 0 {vdd}", "vvddpd vddpd 0 {vdd}", "vvddps vddps 0 {vdd}",
          "vbh vbh 0 {vdd}", "vbl vbl 0 {vdd-0.1}", "vrdy ready 0 {vdd}", "vpen pre_en 0 0", "vpwr pwr_on 0 {vdd}",
          "vcs cs 0 {vdd}", "vwe we 0 0", "vpd pd 0 0"]
    l += [f"va{i} a{i} 0 {{vdd}}" for i in range(4)] + [f"vd{i} d{i} 0 0" for i in range(16)]
    l += [f"vs{i} s{i} 0 0" for i in range(16)] + [f"cq{i} q{i} 0 10f" for i in range(16)] + meter("vvddpt")
    pairs = [("pre_n", 0.0), ("gclk", 0.0), ("wle", 0.0), ("rle", 0.0), ("sae", 0.0), ("wen", 0.0)] + timing_pairs("xtim")
    pairs += [(f"wl{r}", 0.0) for r in range(16)] + [("rwl", 0.0)]
    # the registers (address 15, data 0) hold what their pins hold, as after a read of the same word
    pairs += io_pairs("xio", "", 0xF, 0x0000)
    l += ics(pairs)
    l += [".control", "set num_threads=1", tran(t_end),
          f"meas tran tclk when v(clk)={VH} rise=1",
          f"meas tran tpre when v(pre_n)={VH} rise=1",
          f"meas tran twle when v(wle)={VH} rise=1",
          f"meas tran trle when v(rle)={VH} rise=1",
          f"meas tran trbl when v(rbl)={VH} fall=1",
          f"meas tran tsae when v(sae)={VH} rise=1",
          f"meas tran tsae20 when v(sae)={0.2 * VDD} rise=1",
          f"meas tran tsae80 when v(sae)={0.8 * VDD} rise=1",
          "let t_accept_ns = (tpre - tclk)*1e9", "let t_prewle_ns = (trle - tpre)*1e9",
          "let wle_lag_ns = (twle - trle)*1e9",
          "let t_sae_ns = (tsae - trbl)*1e9", "let sae_edge_ns = (tsae80 - tsae20)*1e9",
          "print t_accept_ns t_prewle_ns t_sae_ns sae_edge_ns wle_lag_ns"]
    # the cycle's charge on vddpt; pre_n -> wle and rbl -> sae take theirs from their own windows, the edge to
    # accept and registers the rest of the cycle (CLK's falling edge and the precharge's return included)
    l += cycle_charge("vvddpt", t_start, "all")
    l += charge("vvddpt", "qpw", f"when v(pre_n)={VH} rise=1", f"when v(wle)={VH} rise=1")
    l += charge("vvddpt", "qsae", f"at={t_rbl - 0.5 * full_edge(rbl_edge):.6e}", f"at={t_rbl + 3e-9:.6e}")
    l += ["let iq = iall"]
    l += [f"let e_prewle_pj = (qpw - iq*(twle - tpre))*{VDD}*1e12",
          f"let e_sae_pj = (qsae - iq*{3e-9 + 0.5 * full_edge(rbl_edge):.6e})*{VDD}*1e12",
          f"let e_accept_pj = (qall - iq*{T_CYCLE:.6e})*{VDD}*1e12 - e_prewle_pj - e_sae_pj",
          "let i_q_timing_na = iq*1e9",
          "print e_accept_pj e_prewle_pj e_sae_pj i_q_timing_na", ".endc"]
    return run("timing", l, ["t_accept_ns", "t_prewle_ns", "t_sae_ns", "sae_edge_ns", "wle_lag_ns", "e_accept_pj",
                             "e_prewle_pj", "e_sae_pj", "i_q_timing_na"])


def split_at(t, name="array2"):
    """The least split of each polarity at time t in deck array's second pass (from its bitline waveforms):
    over the columns reading a 1 (blb falls) and over those reading a 0 (bl falls)."""
    rows = []
    for line in open(os.path.join(DIR, f"{name}_bl.txt")):
        f = line.split()
        try:
            rows.append([float(x) for x in f])
        except ValueError:
            continue
    if not rows:
        fail(f"deck {name} wrote no bitline data")
    # wrdata: time v1 time v2 ... (one time column per vector); linear between the two time points around t
    k = next((i for i, r in enumerate(rows) if r[0] >= t), None)
    if k is None or k == 0:
        fail(f"deck {name}'s bitline data do not hold t = {t:.4e} s")
    a, b = rows[k - 1], rows[k]
    x = (t - a[0]) / (b[0] - a[0]) if b[0] > a[0] else 0.0
    v = [a[j] + x * (b[j] - a[j]) for j in range(1, len(a), 2)]       # bl0 blb0 bl1 blb1 ...
    ones = [v[2 * c] - v[2 * c + 1] for c in range(16) if (WORD >> c) & 1]
    zeros = [v[2 * c + 1] - v[2 * c] for c in range(16) if not (WORD >> c) & 1]
    return min(ones), min(zeros)


# ---------------------------------------------------------------------------------------------------
# sense: sae -> SA output, both polarities
def deck_sense(split1, split0, sae_edge):
    t_start = T0 - LEAD         # the cycle: sae fires at T0 and falls 4 ns later
    t_end = t_start + T_CYCLE
    l = ["* two SAs: xsa1 reads a 1 (blb low by the split at sae), xsa0 a 0; each drives the unit inverter",
         "* of the Q path (certa_io's pre-driver); bitlines held at their levels at sae (the SA isolates them)",
         "xsa1 b1h b1l sae ready s1 vddps 0 certa_sa", "xsa0 b0l b0h sae ready s0 vddps 0 certa_sa",
         "xl1 s1 sl1 vddl 0 certa_inv", "xl0 s0 sl0 vddl 0 certa_inv",
         f"vsae sae 0 {pwl(0.0, [ramp(T0, True, full_edge(sae_edge)), ramp(T0 + 4e-9, False, full_edge(sae_edge))])}",
         "vb1h b1h 0 {vdd}", f"vb1l b1l 0 {VDD - split1:.6g}", "vb0h b0h 0 {vdd}", f"vb0l b0l 0 {VDD - split0:.6g}",
         "vvddps vddps 0 {vdd}", "vvddl vddl 0 {vdd}", "vrdy ready 0 {vdd}"] + meter("vvddps")
    # each SA's output latch and its set/reset enable as between reads (saeb high, x1 and dp low), the latch nodes on
    # their bitlines: with uic at 0 V the enable node x1 charged while sp = sn = 0 and both set and reset fired
    l += ics([("s1", 0.0), ("xsa1.lb", VDD), ("s0", VDD), ("xsa0.lb", 0.0), ("sae", 0.0)] +
             [(f"xsa{k}.{n}", v) for k in (0, 1) for n, v in (("saeb", VDD), ("x1", 0.0), ("dp", 0.0), ("nrdy", 0.0))] +
             [("xsa1.sp", VDD), ("xsa1.sn", VDD - split1), ("xsa0.sp", VDD - split0), ("xsa0.sn", VDD)])
    l += [".control", "set num_threads=1", tran(t_end),
          f"meas tran tsae when v(sae)={VH} rise=1",
          f"meas tran ts1 when v(s1)={VH} rise=1", f"meas tran ts0 when v(s0)={VH} fall=1",
          f"meas tran ts1a when v(s1)={0.2 * VDD} rise=1", f"meas tran ts1b when v(s1)={0.8 * VDD} rise=1",
          f"meas tran ts0a when v(s0)={0.8 * VDD} fall=1", f"meas tran ts0b when v(s0)={0.2 * VDD} fall=1",
          "let t_sense1_ns = (ts1 - tsae)*1e9", "let t_sense0_ns = (ts0 - tsae)*1e9",
          "let s_rise_ns = (ts1b - ts1a)*1e9", "let s_fall_ns = (ts0b - ts0a)*1e9",
          "print t_sense1_ns t_sense0_ns s_rise_ns s_fall_ns"]
    l += cycle_charge("vvddps", t_start, "sa")
    l += [f"let e_sense_pj = 8*(qsa - isa*{T_CYCLE:.6e})*{VDD}*1e12", "print e_sense_pj", ".endc"]
    return run("sense", l, ["t_sense1_ns", "t_sense0_ns", "s_rise_ns", "s_fall_ns", "e_sense_pj"])


# ---------------------------------------------------------------------------------------------------
# qdrv: SA output -> Q into 10 fF, both polarities
def deck_q(s_rise, s_fall):
    t0 = T0 + 6e-9              # the idle registers of certa_io settle from uic for longer at slow
    t_start = t0 - LEAD         # the cycle
    t_end = t_start + T_CYCLE
    l = ["* certa_io with the registers idle; s0 rises and s1 falls, every Q into 10 fF",
         f"xio 0 {BUS['a']} {BUS['d']} {BUS['ar']} {BUS['dr']} {BUS['s']} {BUS['q']} pwr_on vddpq vdd 0 certa_io",
         f"vs0 s0 0 {pwl(0.0, [ramp(t0, True, full_edge(s_rise))])}",
         f"vs1 s1 0 {pwl(VDD, [ramp(t0, False, full_edge(s_fall))])}",
         "vvdd vdd 0 {vdd}", "vvddpq vddpq 0 {vdd}", "vpwr pwr_on 0 {vdd}"]
    l += [f"vs{i} s{i} 0 0" for i in range(2, 16)]
    l += [f"va{i} a{i} 0 0" for i in range(4)] + [f"vd{i} d{i} 0 0" for i in range(16)]
    l += [f"cq{i} q{i} 0 10f" for i in range(16)] + meter("vvddpq")
    l += ics([("q0", 0.0), ("xio.qb0", VDD), ("q1", VDD), ("xio.qb1", 0.0)] + io_pairs("xio", "", 0, 0))
    l += [".control", "set num_threads=1", tran(t_end),
          f"meas tran ts0 when v(s0)={VH} rise=1", f"meas tran ts1 when v(s1)={VH} fall=1",
          f"meas tran tq0 when v(q0)={VH} rise=1", f"meas tran tq1 when v(q1)={VH} fall=1",
          "let t_q_rise_ns = (tq0 - ts0)*1e9", "let t_q_fall_ns = (tq1 - ts1)*1e9",
          "print t_q_rise_ns t_q_fall_ns"]
    l += cycle_charge("vvddpq", t_start, "q")
    l += [f"let e_q_pj = 8*(qq - iq*{T_CYCLE:.6e})*{VDD}*1e12", "print e_q_pj", ".endc"]
    return run("qdrv", l, ["t_q_rise_ns", "t_q_fall_ns", "e_q_pj"])


# ---------------------------------------------------------------------------------------------------
# retention: the array on VRET, and the power block with VDD at 0 V
def deck_arrret():
    l = ["* the array alone as in retention: cells on VRET, WLs, rwl, pre_n and VDDP at 0, bitlines and rbl at 0 V",
         f"xarr {BUS['bl']} {BUS['blb']} {BUS['wl']} rwl rbl pre_n vdda vddp 0 certa_array",
         "vvdda vdda 0 {vret}", "vvddp vddp 0 0", "vpre pre_n 0 0", "vrwl rwl 0 0", "vrbl rbl 0 0"]
    l += [f"vwl{r} wl{r} 0 0" for r in range(16)] + [f"vbl{c} bl{c} 0 0" for c in range(16)]
    l += [f"vblb{c} blb{c} 0 0" for c in range(16)]
    l += ics([(n, v / VDD * VRET) for n, v in cell_pairs("xarr")])
    l += [".control", "set num_threads=1", "save i(vvdda)", "tran 10n 4u 0 50n uic",
          "meas tran iarr avg i(vvdda) from=2u to=4u", "let i_array_na = abs(iarr)*1e9", "print i_array_na", ".endc"]
    return run("arrret", l, ["i_array_na"])


def deck_pwrret():
    l = ["* the power block in retention (architecture, section 3, RETAIN): VDD at 0, pwr_on and arr_on at 0,",
         "* VDDA held at VRET as the state has it (the array's node; the array is deck arrret's). Every rail's",
         "* |I| counts: VRET (selector, drivers), VDDA (switch leakage into VDD) and VDD (counted again, as the",
         "* architecture's definition of the retention current does)",
         "xpwr vdd vret vdda vddp vmax pwr_on arr_on 0 certa_power",
         "vvdd vdd 0 0", "vvret vret 0 {vret}", "vvdda vdda 0 {vret}", "vpwr pwr_on 0 0", "varr arr_on 0 0"]
    l += ics([("vmax", VRET), ("vddp", 0.0)])
    l += [".control", "set num_threads=1", "tran 10n 4u 0 50n uic",
          "meas tran iret avg i(vvret) from=2u to=4u", "meas tran idda avg i(vvdda) from=2u to=4u",
          "meas tran idd avg i(vvdd) from=2u to=4u",
          "let i_power_na = (abs(iret) + abs(idda) + abs(idd))*1e9", "print i_power_na", ".endc"]
    return run("pwrret", l, ["i_power_na"])


# ---------------------------------------------------------------------------------------------------
# the reference: one read through certa_core (extracted array, periphery on transistors) from .ic
def deck_ref():
    t_start = T0 - LEAD         # the read's cycle: CLK rises at T0 and falls at T0 + 125 ns; the window ends
    t_end = t_start + T_CYCLE   # 2 ns before the next rising edge, as the energy bench's windows do
    core = core_text()
    with open(os.path.join(DIR, "certa_core.sp"), "w") as fh:
        fh.write("* certa_core, copied from spice/certa.sp by scripts/model_bench.py\n" + core + "\n")
    l = [f".include {DIR}/certa_core.sp",
         "* the macro's read path with its controller's outputs and the supplies as sources: READY = 1,",
         "* pre_en = 0, pwr_on = 1, VDDP = VDDA = VDD; the word at address 15 is read, Q starting at its complement",
         f"xcore clk cs we pd ready pre_en pwr_on {BUS['a']} {BUS['d']} {BUS['q']} vddp vdda vdd 0 certa_core",
         "vvdd vdd 0 {vdd}", "vvddp vddp 0 {vdd}", "vvdda vdda 0 {vdd}", "vrdy ready 0 {vdd}", "vpen pre_en 0 0",
         "vpwr pwr_on 0 {vdd}", "vcs cs 0 {vdd}", "vwe we 0 0", "vpd pd 0 0",
         f"vclkl clk_l 0 {pwl(0.0, [ramp(T0, True, EDGE_PIN), ramp(T0 + T_CYCLE / 2, False, EDGE_PIN)])}",
         f"rclk clk_l clk {RPIN:g}"]
    l += [f"va{i} a{i} 0 {{vdd}}" for i in range(4)] + [f"vd{i} d{i} 0 0" for i in range(16)]
    l += [f"cq{i} q{i} 0 10f" for i in range(16)] + meter("vvdd") + meter("vvddp") + meter("vvdda")
    pairs = cell_pairs("xcore.xarr")
    for c in range(16):
        b = (WORD >> c) & 1
        pairs += [(f"xcore.xsa{c}.{n}", v) for n, v in (("saeb", VDD), ("x1", 0.0), ("dp", 0.0), ("nrdy", 0.0),
                                                         ("sp", VDD), ("sn", VDD))]
        pairs += [(f"xcore.s{c}", (1 - b) * VDD), (f"xcore.xsa{c}.lb", b * VDD), (f"xcore.bl{c}", VDD),
                  (f"xcore.blb{c}", VDD), (f"xcore.xio.qb{c}", b * VDD), (f"q{c}", (1 - b) * VDD),
                  (f"xcore.xwd{c}.db", VDD)]
    # the registers (address 15, data 0, WE 0) hold what their pins hold, as after a read of the same address
    pairs += io_pairs("xcore.xio", "xcore.", 0xF, 0x0000) + timing_pairs("xcore.xtim")
    pairs += [("xcore.rbl", VDD), ("xcore.pre_n", 0.0), ("xcore.gclk", 0.0), ("xcore.wle", 0.0), ("xcore.rle", 0.0), ("xcore.sae", 0.0),
              ("xcore.wen", 0.0)]
    l += ics(pairs)
    l += [".control", "set num_threads=1", tran(t_end),
          f"meas tran tclk when v(clk)={VH} rise=1"]
    l += [f"meas tran tq{c} when v(q{c})={VH} cross=1" for c in range(16)]
    l += ["let tmax = tq0"] + [f"let tmax = tmax + (tq{c} - tmax)*(tq{c} gt tmax)" for c in range(1, 16)]
    l += ["let t_ref_ns = (tmax - tclk)*1e9", "print t_ref_ns"]
    # its energy: every supply's charge over the cycle, times the supply (all three at VDD)
    for src, nm in (("vvdd", "dd"), ("vvddp", "ddp"), ("vvdda", "dda")):
        l += cycle_charge(src, t_start, nm)
    l += [f"let e_ref_pj = abs(qdd + qddp + qdda)*{VDD}*1e12",
          f"let e_ref_vddp_pj = qddp*{VDD}*1e12", f"let e_ref_vdda_pj = qdda*{VDD}*1e12",
          "let i_ref_end_na = abs(idd + iddp + idda)*1e9",
          "print e_ref_pj e_ref_vddp_pj e_ref_vdda_pj i_ref_end_na", ".endc"]
    return run("ref", l, ["t_ref_ns", "e_ref_pj", "i_ref_end_na"])


# ---------------------------------------------------------------------------------------------------
def run_model(params):
    """The model in Icarus: its testbench reads a word and prints the model's figures."""
    with open(os.path.join(DIR, "model_params.txt"), "w") as fh:
        fh.write("".join(f"+{k}={v:.6g}\n" for k, v in params.items()))
    vvp = os.path.join(DIR, "model.vvp")
    src = ["benches/certa_model_tb.sv", "rtl/certa_model.sv", "rtl/certa_ctrl.sv"]
    r = subprocess.run(["iverilog", "-g2012", "-Wall", "-s", "certa_model_tb", "-o", vvp] + src,
                       capture_output=True, text=True)
    if r.returncode != 0:
        fail("iverilog: " + r.stderr)
    args = [f"+{k}={v:.6g}" for k, v in params.items()] + [f"+vdd={VDD}", f"+vret={VRET}"]
    r = subprocess.run(["vvp", "-n", vvp] + args, capture_output=True, text=True, cwd=DIR)
    with open(os.path.join(DIR, "model.log"), "w") as fh:
        fh.write(r.stdout + r.stderr)
    if r.returncode != 0:
        fail("vvp failed (see model.log)")
    vals = {m.group(1): float(m.group(2)) for m in
            re.finditer(r"^([a-z_]+) = ([-+0-9.eE]+)\s*$", r.stdout, re.M)}
    for k in ("t_access_ns", "e_read_pj", "i_ret_na", "model_errors"):
        if k not in vals:
            fail(f"the model's testbench printed no {k} (see model.log)")
    if vals["model_errors"] != 0:
        fail("the model's testbench read a wrong word (see model.log)")
    return vals


def main():
    a1 = deck_array()
    t = deck_timing(a1["c_pre_ff"], a1["rbl_edge_ns"] * 1e-9)
    t_sae_abs = a1["trbl"] + t["t_sae_ns"] * 1e-9        # sae's 50 % point: rbl's fall (the replica row's path does
    a = deck_array(lag=t["wle_lag_ns"] * 1e-9, t_kill=t_sae_abs - T0,        # not wait for wle) plus rbl -> sae
                   sae_edge=t["sae_edge_ns"] * 1e-9, name="array2")
    split1, split0 = split_at(t_sae_abs)
    s = deck_sense(split1, split0, t["sae_edge_ns"] * 1e-9)
    q = deck_q(s["s_rise_ns"] * 1e-9, s["s_fall_ns"] * 1e-9)
    ra, rp = deck_arrret(), deck_pwrret()
    leak_na = t["i_q_timing_na"] + a["i_q_array_na"]   # each block's settled current, counted once
    params = {
        "t_accept_ns": t["t_accept_ns"], "t_prewle_ns": t["t_prewle_ns"], "t_wl_ns": a["t_wl_ns"],
        "t_split_ns": a["t_split_ns"], "t_sae_ns": t["t_sae_ns"],
        "t_sense_ns": max(s["t_sense1_ns"], s["t_sense0_ns"]),
        "t_q_ns": max(q["t_q_rise_ns"], q["t_q_fall_ns"]),
        "e_accept_pj": t["e_accept_pj"], "e_prewle_pj": t["e_prewle_pj"], "e_wl_pj": a["e_wl_pj"],
        "e_split_pj": a["e_split_pj"], "e_sae_pj": t["e_sae_pj"], "e_sense_pj": s["e_sense_pj"],
        "e_q_pj": q["e_q_pj"], "e_leak_pj": leak_na * 1e-9 * VDD * T_CYCLE * 1e12,
        "i_array_na": ra["i_array_na"], "i_power_na": rp["i_power_na"],
    }
    m = run_model(params)
    ref = deck_ref()
    for k, v in params.items():
        print(f"{k} = {v:.6g}")
    print(f"c_pre_ff = {a['c_pre_ff']:.4g}")
    print(f"split_at_sae_mv = {min(split1, split0) * 1e3:.4g}")
    print(f"i_leak_na = {leak_na:.6g}")
    print(f"t_ref_ns = {ref['t_ref_ns']:.6g}")
    print(f"e_ref_pj = {ref['e_ref_pj']:.6g}")
    print(f"i_ref_end_na = {ref['i_ref_end_na']:.6g}")
    print(f"t_access_ns = {m['t_access_ns']:.6g}")
    print(f"e_read_pj = {m['e_read_pj']:.6g}")
    print(f"i_ret_na = {m['i_ret_na']:.6g}")
    print(f"access_err_pct = {abs(m['t_access_ns'] - ref['t_ref_ns']) / ref['t_ref_ns'] * 100:.4g}")
    print(f"energy_err_pct = {abs(m['e_read_pj'] - ref['e_ref_pj']) / ref['e_ref_pj'] * 100:.4g}")


if __name__ == "__main__":
    main()
