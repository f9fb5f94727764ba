#!/usr/bin/env python3
"""The model bench (command bench `model` of signoff/certa.toml): characterises the real-number model
rtl/certa_model.sv at one corner from block simulations, runs it in Icarus, and compares its access
time with one read through the transistor read path on the extracted array.

signoff runs it once for each corner from the project's root, with $SIGNOFF_HEADER (models, corner,
temperature, {vdd} and {vret}), $SIGNOFF_NETLIST (the cells the bench lists, the array extracted) and
$SIGNOFF_DIR (its run folder; every deck, log and the model's parameters are written there, never into
the tree). Each stage of the read (architecture, section 5) is its own short ngspice deck, started from
.ic (uic), with its block's real neighbours or their measured capacitance as its load and an ideal ramp
at its input whose edge is the one measured at that node by the stage before it:

    deck   blocks                                    stages (50 % to 50 % of VDD)
    array  rowdec, array, SAs, write drivers         decoder and WL (wle -> rwl), bitline split (rwl -> rbl)
    timing timing, io, rowdec, SAs                   edge to accept and registers (CLK at the pin -> pre_n),
                                                     pre_n -> wle, rbl -> sae (design review R9)
    sense  two SAs, one per polarity                 sae -> SA output
    qdrv   io                                        SA output -> Q into 10 fF, both polarities
    arrret array on VRET, WLs and bitlines at 0 V    the array's retention current
    pwrret power block, VDD at 0, VDDA at VRET       the power block's retention current
    ref    certa_core (spice/certa.sp)               one read, CLK at the pin -> Q, the reference

The model's access time is the sum of the stage delays; its read energy the sum of each stage's charge
from its supply over one cycle, times VDD, with the leakage of one 250 ns cycle; its retention current
the sum of the two retention decks (the architecture's definition: |I| of every rail). The reference is
simulated last; no model figure is taken from it. The bench prints (name = number):
  access_err_pct  |t_access_ns - t_ref_ns| / t_ref_ns, in %      (row model_access)
  t_access_ns     the model's access time, measured in its Icarus run
  e_read_pj       the model's read energy
  i_ret_na        the model's retention current                   (row model_retention)
  t_ref_ns        the reference's access time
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
T_CYCLE = 250e-9          # 4 MHz: the leakage of one cycle is part of a read's energy
T0 = 6e-9                 # first event of every deck: the periphery settles from its .ic until then
HIGH_A = 8e-9             # the WL's high phase in deck array: the read cell pulls its bitline to 0 within it
                          # (about 2.5 ns at typical), so the precharge restores a whole swing, as in the
                          # macro's 125 ns (whose rest only adds leakage, counted once in e_leak)
HIGH_T = 12e-9            # CLK's high phase in deck timing: sae has fired (rbl falls at T0 + 8 ns) within it
STEP = "50p"              # largest time step: the reference's access moved 0.7 % from 10 ps to 50 ps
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


def charge(src, t1, t2, name):
    """Measures of the charge a source delivers over [t1, t2] (positive out of its + terminal)."""
    return [f"meas tran {name} integ i({src}) from={t1:.6e} to={t2:.6e}",
            f"let {name} = -{name}"]


def quiescent(src, name, t_end):
    """Its quiescent current over the deck's last nanosecond, once the cycle's events are over (the
    start, after uic, still settles)."""
    return [f"meas tran {name} avg i({src}) from={t_end - 1e-9:.6e} to={t_end:.6e}",
            f"let {name} = -{name}"]


BUS = {k: " ".join(f"{k}{i}" for i in range(n)) for k, n in (("a", 4), ("d", 16), ("bl", 16), ("blb", 16),
                                                                ("wl", 16), ("s", 16), ("q", 16), ("ar", 4),
                                                                ("dr", 16))}


# ---------------------------------------------------------------------------------------------------
# array: decoder and WL, bitline split; the load pre_n puts on the timing block
def deck_array():
    t_pre = T0 - 1e-9           # the precharge turns off before the WL rises, as pre_n leads wle
    t_end = T0 + HIGH_A + 6e-9  # the precharge falls 2 ns after the WL and restores the bitlines in about 2 ns
    l = ["* rowdec, array (extracted), SAs and write drivers on the bitlines; wle through a copy of the timing",
         "* block's wle driver (a unit inverter, then the 2x xwl2) from an ideal ramp",
         f"xdec {BUS['a']} wle ready {BUS['wl']} rwl vddpd vdd 0 certa_rowdec",
         f"xarr {BUS['bl']} {BUS['blb']} {BUS['wl']} rwl rbl pre_n vdda vddpa 0 certa_array"]
    l += [f"xsa{c} bl{c} blb{c} sae ready s{c} vddps 0 certa_sa" for c in range(16)]
    l += [f"xwd{c} bl{c} blb{c} 0 wen vddps 0 certa_wdrv" for c in range(16)]
    loads = wire_loads()
    l += [loads["rwl"], loads["rbl"],
          "xrbd rbl rbf vddps 0 certa_inv wn=0.3u wp=0.3u     ; the timing block's rbl detector (xrb) on rbl",
          "xf1 win wf vddf 0 certa_inv                        ; fixture: unit inverter",
          "xf2 wf wle vddf 0 certa_inv wn=0.6u wp=1.2u        ; fixture: copy of xwl2, the wle driver",
          f"vwin win 0 {pwl(0.0, [ramp(T0, True, 0.1e-9), ramp(T0 + HIGH_A, False, 0.1e-9)])}",
          f"vpre pre_n 0 {pwl(0.0, [ramp(t_pre, True, 0.2e-9), ramp(T0 + HIGH_A + 2e-9, False, 0.2e-9)])}",
          "vvdd vdd 0 {vdd}", "vvddpd vddpd 0 {vdd}", "vvddpa vddpa 0 {vdd}", "vvdda vdda 0 {vdd}",
          "vvddps vddps 0 {vdd}", "vvddf vddf 0 {vdd}", "vrdy ready 0 {vdd}", "vsae sae 0 0", "vwen wen 0 0"]
    l += [f"va{i} a{i} 0 {{vdd}}" for i in range(4)]
    pairs = cell_pairs("xarr") + [(f"bl{c}", VDD) for c in range(16)] + [(f"blb{c}", VDD) for c in range(16)]
    pairs += [(f"wl{r}", 0.0) for r in range(16)] + [("rwl", 0.0), ("rbl", VDD), ("wle", 0.0), ("wf", VDD)]
    l += ics(pairs)
    l += [".control", "set num_threads=1", f"tran {STEP} {t_end:.6e} uic",
          f"meas tran twle when v(wle)={VH} rise=1",
          f"meas tran trwl when v(rwl)={VH} rise=1",
          f"meas tran twl15 when v(wl15)={VH} rise=1",
          f"meas tran trbl when v(rbl)={VH} fall=1",
          f"meas tran trbl80 when v(rbl)={0.8 * VDD} fall=1",
          f"meas tran trbl20 when v(rbl)={0.2 * VDD} fall=1",
          "let t_wl_ns = (trwl - twle)*1e9", "let t_wl15_ns = (twl15 - twle)*1e9",
          "let t_split_ns = (trbl - trwl)*1e9", "let rbl_edge_ns = (trbl20 - trbl80)*1e9",
          "print t_wl_ns t_wl15_ns t_split_ns rbl_edge_ns twle trbl"]
    # the load of pre_n: the charge its edge takes, over VDD
    l += charge("vpre", t_pre - 0.3e-9, t_pre + 1.5e-9, "qpre") + [f"let c_pre_ff = qpre/{VDD}*1e15", "print c_pre_ff"]
    w = (T0 - 1e-9, t_end)
    for src, nm in (("vvddpd", "dec"), ("vvddpa", "pch"), ("vvdda", "cel"), ("vvddps", "per")):
        l += charge(src, w[0], w[1], f"q{nm}") + quiescent(src, f"i{nm}", t_end)
    l += [f"let e_wl_pj = (qdec - idec*{w[1] - w[0]:.6e})*{VDD}*1e12",
          f"let e_split_pj = (qpch + qcel - (ipch + icel)*{w[1] - w[0]:.6e})*{VDD}*1e12",
          "let i_q_array_na = (idec + ipch + icel + iper)*1e9",
          "print e_wl_pj e_split_pj i_q_array_na",
          f"wrdata {DIR}/array_bl.txt v(bl{COL1}) v(blb{COL1}) v(bl{COL0}) v(blb{COL0})",
          ".endc"]
    return run("array", l, ["t_wl_ns", "t_split_ns", "rbl_edge_ns", "trbl", "c_pre_ff", "e_wl_pj",
                            "e_split_pj", "i_q_array_na"])


# ---------------------------------------------------------------------------------------------------
# timing: edge to accept and registers, pre_n -> wle, rbl -> sae
def deck_timing(c_pre_ff, rbl_edge):
    t_rbl = T0 + 8e-9           # after wle at every corner; sae waits for act, which holds the high phase
    t_end = T0 + HIGH_T + 8e-9  # after CLK falls, the eight-stage delay chain lets pre_n fall within 5 ns at slow
    loads = wire_loads()
    l = ["* timing and io (CLK, en and the registers) on vddpt, the supply counted here; the rowdec (wle's load)",
         "* and the 16 SAs (sae's load, a static 0.1 V split on their bitlines) on supplies not counted",
         f"xtim clk cs we pd ready pre_en rbl en pre_n wle wen sae vddpt 0 certa_timing",
         f"xio clk en {BUS['a']} {BUS['d']} {BUS['ar']} {BUS['dr']} {BUS['s']} {BUS['q']} pwr_on vddpt vdd 0 certa_io",
         f"xdec {BUS['ar']} wle ready {BUS['wl']} rwl vddpd vdd 0 certa_rowdec"]
    l += [f"xsa{c} vbh vbl sae ready sa{c} vddps 0 certa_sa" for c in range(16)]
    l += [loads[n] for n in ("clk", "en", "pre_n", "sae", "wen")]
    l += [f"cpre_arr pre_n 0 {c_pre_ff:.4g}f   ; the array's precharge row, measured by deck array",
          f"vclkl clk_l 0 {pwl(0.0, [ramp(T0, True, EDGE_PIN), ramp(T0 + HIGH_T, False, EDGE_PIN)])}",
          f"rclk clk_l clk {RPIN:g}",
          f"vrbl rbl 0 {pwl(VDD, [ramp(t_rbl, False, full_edge(rbl_edge))])}",
          "vvdd vdd 0 {vdd}", "vvddpt vddpt 0 {vdd}", "vvddpd vddpd 0 {vdd}", "vvddps vddps 0 {vdd}",
          "vbh vbh 0 {vdd}", "vbl vbl 0 {vdd-0.1}", "vrdy ready 0 {vdd}", "vpen pre_en 0 0", "vpwr pwr_on 0 {vdd}",
          "vcs cs 0 {vdd}", "vwe we 0 0", "vpd pd 0 0"]
    l += [f"va{i} a{i} 0 {{vdd}}" for i in range(4)] + [f"vd{i} d{i} 0 0" for i in range(16)]
    l += [f"vs{i} s{i} 0 0" for i in range(16)] + [f"cq{i} q{i} 0 10f" for i in range(16)]
    pairs = [("xtim.acc", 0.0), ("xtim.xacc.s", VDD), ("pre_n", 0.0), ("en", VDD), ("wle", 0.0), ("sae", 0.0)]
    pairs += [(f"xtim.d{k}", VDD if k % 2 else 0.0) for k in range(1, 8)] + [("xtim.actd", 0.0)]
    pairs += [(f"ar{i}", VDD) for i in range(4)] + [(f"wl{r}", 0.0) for r in range(16)] + [("rwl", 0.0)]
    l += ics(pairs)
    l += [".control", "set num_threads=1", f"tran {STEP} {t_end:.6e} uic",
          f"meas tran tclk when v(clk)={VH} rise=1",
          f"meas tran tpre when v(pre_n)={VH} rise=1",
          f"meas tran twle when v(wle)={VH} rise=1",
          f"meas tran trbl when v(rbl)={VH} fall=1",
          f"meas tran tsae when v(sae)={VH} rise=1",
          f"meas tran tsae20 when v(sae)={0.2 * VDD} rise=1",
          f"meas tran tsae80 when v(sae)={0.8 * VDD} rise=1",
          "let t_accept_ns = (tpre - tclk)*1e9", "let t_prewle_ns = (twle - tpre)*1e9",
          "let t_sae_ns = (tsae - trbl)*1e9", "let sae_edge_ns = (tsae80 - tsae20)*1e9",
          "print t_accept_ns t_prewle_ns t_sae_ns sae_edge_ns"]
    t1, t2 = T0 - 1e-9, t_end
    l += [f"meas tran qall integ i(vvddpt) from={t1:.6e} to={t2:.6e}", "let qall = -qall",
          "meas tran qpw integ i(vvddpt) from=tpre to=twle", "let qpw = -qpw",
          f"meas tran qsae integ i(vvddpt) from={t_rbl - 0.5 * full_edge(rbl_edge):.6e} to={t_rbl + 3e-9:.6e}",
          "let qsae = -qsae"]
    l += quiescent("vvddpt", "iq", t_end)
    l += [f"let e_prewle_pj = (qpw - iq*(twle - tpre))*{VDD}*1e12",
          f"let e_sae_pj = (qsae - iq*{3e-9 + 0.5 * full_edge(rbl_edge):.6e})*{VDD}*1e12",
          f"let e_accept_pj = (qall - iq*{t2 - t1:.6e})*{VDD}*1e12 - e_prewle_pj - e_sae_pj",
          "let i_q_timing_na = iq*1e9",
          "print e_accept_pj e_prewle_pj e_sae_pj i_q_timing_na", ".endc"]
    return run("timing", l, ["t_accept_ns", "t_prewle_ns", "t_sae_ns", "sae_edge_ns", "e_accept_pj",
                             "e_prewle_pj", "e_sae_pj", "i_q_timing_na"])


def split_at(t):
    """The split of each polarity's column at time t in deck array (from its bitline waveforms)."""
    rows = []
    for line in open(os.path.join(DIR, "array_bl.txt")):
        f = line.split()
        try:
            rows.append([float(x) for x in f])
        except ValueError:
            continue
    if not rows:
        fail("deck array wrote no bitline data")
    # wrdata: time v1 time v2 ... (one time column per vector)
    best = min(rows, key=lambda r: abs(r[0] - t))
    bl1, blb1, bl0, blb0 = best[1], best[3], best[5], best[7]
    return bl1 - blb1, blb0 - bl0


# ---------------------------------------------------------------------------------------------------
# sense: sae -> SA output, both polarities
def deck_sense(split1, split0, sae_edge):
    t_end = T0 + 8e-9
    l = ["* two SAs: xsa1 reads a 1 (blb low by the split at sae), xsa0 a 0; each drives the unit inverter",
         "* of the Q path (certa_io's pre-driver); bitlines held at their levels at sae (the SA isolates them)",
         "xsa1 b1h b1l sae ready s1 vddps 0 certa_sa", "xsa0 b0l b0h sae ready s0 vddps 0 certa_sa",
         "xl1 s1 sl1 vddl 0 certa_inv", "xl0 s0 sl0 vddl 0 certa_inv",
         f"vsae sae 0 {pwl(0.0, [ramp(T0, True, full_edge(sae_edge)), ramp(T0 + 4e-9, False, full_edge(sae_edge))])}",
         "vb1h b1h 0 {vdd}", f"vb1l b1l 0 {VDD - split1:.6g}", "vb0h b0h 0 {vdd}", f"vb0l b0l 0 {VDD - split0:.6g}",
         "vvddps vddps 0 {vdd}", "vvddl vddl 0 {vdd}", "vrdy ready 0 {vdd}"]
    l += ics([("s1", 0.0), ("xsa1.lb", VDD), ("s0", VDD), ("xsa0.lb", 0.0), ("sae", 0.0)])
    l += [".control", "set num_threads=1", f"tran {STEP} {t_end:.6e} uic",
          f"meas tran tsae when v(sae)={VH} rise=1",
          f"meas tran ts1 when v(s1)={VH} rise=1", f"meas tran ts0 when v(s0)={VH} fall=1",
          f"meas tran ts1a when v(s1)={0.2 * VDD} rise=1", f"meas tran ts1b when v(s1)={0.8 * VDD} rise=1",
          f"meas tran ts0a when v(s0)={0.8 * VDD} fall=1", f"meas tran ts0b when v(s0)={0.2 * VDD} fall=1",
          "let t_sense1_ns = (ts1 - tsae)*1e9", "let t_sense0_ns = (ts0 - tsae)*1e9",
          "let s_rise_ns = (ts1b - ts1a)*1e9", "let s_fall_ns = (ts0b - ts0a)*1e9",
          "print t_sense1_ns t_sense0_ns s_rise_ns s_fall_ns"]
    l += charge("vvddps", T0 - 1e-9, t_end, "qsa") + quiescent("vvddps", "iq", t_end)
    l += [f"let e_sense_pj = 8*(qsa - iq*{t_end - T0 + 1e-9:.6e})*{VDD}*1e12", "print e_sense_pj", ".endc"]
    return run("sense", l, ["t_sense1_ns", "t_sense0_ns", "s_rise_ns", "s_fall_ns", "e_sense_pj"])


# ---------------------------------------------------------------------------------------------------
# qdrv: SA output -> Q into 10 fF, both polarities
def deck_q(s_rise, s_fall):
    t0 = T0 + 6e-9              # the idle registers of certa_io settle from uic for longer at slow
    t_end = t0 + 6e-9
    l = ["* certa_io with the registers idle; s0 rises and s1 falls, every Q into 10 fF",
         f"xio 0 0 {BUS['a']} {BUS['d']} {BUS['ar']} {BUS['dr']} {BUS['s']} {BUS['q']} pwr_on vddpq vdd 0 certa_io",
         f"vs0 s0 0 {pwl(0.0, [ramp(t0, True, full_edge(s_rise))])}",
         f"vs1 s1 0 {pwl(VDD, [ramp(t0, False, full_edge(s_fall))])}",
         "vvdd vdd 0 {vdd}", "vvddpq vddpq 0 {vdd}", "vpwr pwr_on 0 {vdd}"]
    l += [f"vs{i} s{i} 0 0" for i in range(2, 16)]
    l += [f"va{i} a{i} 0 0" for i in range(4)] + [f"vd{i} d{i} 0 0" for i in range(16)]
    l += [f"cq{i} q{i} 0 10f" for i in range(16)]
    l += ics([("q0", 0.0), ("xio.qb0", VDD), ("q1", VDD), ("xio.qb1", 0.0)])
    l += [".control", "set num_threads=1", f"tran {STEP} {t_end:.6e} uic",
          f"meas tran ts0 when v(s0)={VH} rise=1", f"meas tran ts1 when v(s1)={VH} fall=1",
          f"meas tran tq0 when v(q0)={VH} rise=1", f"meas tran tq1 when v(q1)={VH} fall=1",
          "let t_q_rise_ns = (tq0 - ts0)*1e9", "let t_q_fall_ns = (tq1 - ts1)*1e9",
          "print t_q_rise_ns t_q_fall_ns"]
    l += charge("vvddpq", t0 - 1e-9, t_end, "qq") + quiescent("vvddpq", "iq", t_end)
    l += [f"let e_q_pj = 8*(qq - iq*{t_end - t0 + 1e-9:.6e})*{VDD}*1e12", "print e_q_pj", ".endc"]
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
def deck_ref(t_model_ns):
    t_end = T0 + (1.3 * t_model_ns + 1.0) * 1e-9   # past the last Q edge: stop time only, no figure
    core = core_text()
    with open(os.path.join(DIR, "certa_core.sp"), "w") as fh:
        fh.write("* certa_core, copied from spice/certa.sp by scripts/model_bench.py\n" + core + "\n")
    l = [f".include {DIR}/certa_core.sp",
         "* the macro's read path with its controller's outputs and the supplies as sources: READY = 1,",
         "* pre_en = 0, pwr_on = 1, VDDP = VDDA = VDD; the word at address 15 is read, Q starting at its complement",
         f"xcore clk cs we pd ready pre_en pwr_on {BUS['a']} {BUS['d']} {BUS['q']} vddp vdda vdd 0 certa_core",
         "vvdd vdd 0 {vdd}", "vvddp vddp 0 {vdd}", "vvdda vdda 0 {vdd}", "vrdy ready 0 {vdd}", "vpen pre_en 0 0",
         "vpwr pwr_on 0 {vdd}", "vcs cs 0 {vdd}", "vwe we 0 0", "vpd pd 0 0",
         f"vclkl clk_l 0 {pwl(0.0, [ramp(T0, True, EDGE_PIN)])}", f"rclk clk_l clk {RPIN:g}"]
    l += [f"va{i} a{i} 0 {{vdd}}" for i in range(4)] + [f"vd{i} d{i} 0 0" for i in range(16)]
    l += [f"cq{i} q{i} 0 10f" for i in range(16)]
    pairs = cell_pairs("xcore.xarr")
    for c in range(16):
        b = (WORD >> c) & 1
        pairs += [(f"xcore.s{c}", (1 - b) * VDD), (f"xcore.xsa{c}.lb", b * VDD), (f"xcore.bl{c}", VDD),
                  (f"xcore.blb{c}", VDD), (f"xcore.xio.qb{c}", b * VDD), (f"q{c}", (1 - b) * VDD)]
    pairs += [(f"xcore.ar{i}", VDD) for i in range(4)]
    pairs += [("xcore.xtim.acc", 0.0), ("xcore.xtim.xacc.s", VDD), ("xcore.rbl", VDD), ("xcore.pre_n", 0.0),
              ("xcore.en", VDD)]
    pairs += [(f"xcore.xtim.d{k}", VDD if k % 2 else 0.0) for k in range(1, 8)] + [("xcore.xtim.actd", 0.0)]
    l += ics(pairs)
    l += [".control", "set num_threads=1", f"tran {STEP} {t_end:.6e} uic",
          f"meas tran tclk when v(clk)={VH} rise=1"]
    l += [f"meas tran tq{c} when v(q{c})={VH} cross=1" for c in range(16)]
    l += ["let tmax = tq0"] + [f"let tmax = tmax + (tq{c} - tmax)*(tq{c} gt tmax)" for c in range(1, 16)]
    l += ["let t_ref_ns = (tmax - tclk)*1e9", "print t_ref_ns", ".endc"]
    return run("ref", l, ["t_ref_ns"])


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
    a = deck_array()
    t = deck_timing(a["c_pre_ff"], a["rbl_edge_ns"] * 1e-9)
    split1, split0 = split_at(a["trbl"] + t["t_sae_ns"] * 1e-9)
    s = deck_sense(split1, split0, t["sae_edge_ns"] * 1e-9)
    q = deck_q(s["s_rise_ns"] * 1e-9, s["s_fall_ns"] * 1e-9)
    ra, rp = deck_arrret(), deck_pwrret()
    leak_na = t["i_q_timing_na"] + a["i_q_array_na"]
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
    ref = deck_ref(m["t_access_ns"])
    for k, v in params.items():
        print(f"{k} = {v:.6g}")
    print(f"c_pre_ff = {a['c_pre_ff']:.4g}")
    print(f"split_at_sae_mv = {min(split1, split0) * 1e3:.4g}")
    print(f"t_ref_ns = {ref['t_ref_ns']:.6g}")
    print(f"t_access_ns = {m['t_access_ns']:.6g}")
    print(f"e_read_pj = {m['e_read_pj']:.6g}")
    print(f"i_ret_na = {m['i_ret_na']:.6g}")
    print(f"access_err_pct = {abs(m['t_access_ns'] - ref['t_ref_ns']) / ref['t_ref_ns'] * 100:.4g}")


if __name__ == "__main__":
    main()
