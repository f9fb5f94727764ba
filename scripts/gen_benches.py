#!/usr/bin/env python3
"""Writes the whole-macro benches benches/<name>.sp from one description of each bench's cycles.

Each bench is a plain ngspice deck: the macro (spice/certa.sp), supplies from {vdd} and {vret}, each
pin and CLK driven as a 0/1 waveform scaled by the VDD rail (the tag's logic runs on VDD, so its
outputs follow the rail down) through the output resistance of a small gate of the tag (RPIN), cells
preloaded by .ic, and a .control section that samples Q and prints the figures as `name = number`.
Timing is architecture section 5: CLK 4 MHz, an access on the rising edge, inputs moved on the
falling edge (design review R2). A bench that crosses a power event checks the kept data at every
storage node once READY is back, and reads one kept word through the ports. Readwrite, pattern, energy,
brownout and wakeup start in READY from the .ic of ready_state() (design review of the third cut, case G5)
and fail if a state node starts between 30 % and 70 % of its rail; the wake they skip is the wakeup
bench's, which wakes from POR_N after its power-down at every corner.

    python3 scripts/gen_benches.py [--out benches] [--trtol 1] [NAME ...]
"""
import argparse
import math
import os
import sys

T = 250e-9            # CLK period, 4 MHz
TR0 = 125e-9          # first rising edge; rising edge k at TR0 + k*T, falling edge at TR0 + k*T + T/2
EDGE = 1.25e-9        # pin and clock source ramp, 0 to 100 %: 1 ns from 10 to 90 %, as a small gate's output edge
SKEW = 0.1e-9         # inputs cross half the rail this long after CLK does, on its falling edge (design review R2 case)
# Source resistance of every pin and CLK: the tag's logic drives each through a small gate. The kit's
# sg13g2_inv_1 (NMOS 0.74 um, PMOS 1.12 um, L 0.13 um) at 0.9 V, typical, 27 C, has a 50 % delay that
# grows 0.221 ns falling and 0.262 ns rising from 10 fF to 60 fF of load, an effective drive
# resistance of 6.4 and 7.6 kOhm (delay slope / 0.69 / 50 fF); 7 kOhm stands for both edges.
RPIN = 7e3
# Time points (the kit notes, section ngspice): the controller is its own gate netlist (no XSPICE device),
# so ngspice keeps its default trtol = 7 and `.option trtol` acts (with d_cosim it forced 1 and only
# `set xtrtol` overrode it). Every bench takes the default with a 20 ns largest step unless it sets its own
# `trtol`; `--trtol 1` writes the check decks: trtol = 1 with a 5 ns largest step, the first cut's tight run.
# Each bench was run both ways at every corner where it runs (Design failures, "Time points without
# d_cosim"): a bench keeps the default only where no figure moved by more than 1 %.
MAXSTEP = 20e-9
CHECK_TRTOL = None    # set by --trtol: every deck written with that trtol and a 5 ns largest step (the check runs)
CHECK_RELTOL = 1e-4   # and the kit's reltol: the check decks are the first cut's tight run
# reltol = 3e-5 where the default 1e-4 with trtol 7 stops: as the periphery powers up at slow (readwrite; wakeup too,
# which now takes RELTOL_WAKE below: the power block's level shifter and VMAX assist switching as arr_on rises) and
# as VDD collapses (brownout), each with 'timestep too small' at node clk, the controller's clock input; the
# tighter reltol also keeps the figures within 1 % of the check decks where trtol 7 with reltol 1e-4 did not
# (Design failures, "Time points without d_cosim")
RELTOL_EDGES = 3e-5
# reltol = 1e-5 for wakeup: with 3e-5 it stopped at fs as VDD returns with POR_N low ('timestep too small' at
# 10.78 us, node clk), on the clock-gated controller (Design failures, "Time points without d_cosim")
RELTOL_WAKE = 1e-5
SAMPLE = 100e-9       # Q is sampled this long after the rising edge (before the falling edge)
N, WORDS = 16, 16
PINS = ["por_n", "pd", "cs", "we"] + [f"a{i}" for i in range(4)] + [f"d{i}" for i in range(N)]
FAR = 15              # farthest word: row 15; column 15 lies farthest from the decoder


def tr(k):
    return TR0 + k * T


def tf(k):
    return TR0 + k * T + T / 2


def ns(t):
    return f"{t * 1e9:.4f}n"


def vec_max(name, items):
    """ngspice lines setting scalar `name` to the largest of the named scalars, in double precision
    (compose with $&x goes through text of six digits: 10 ps steps at a few microseconds)."""
    return [f"let {name} = {items[0]}"] + [f"let {name} = {name} + ({x} - {name})*({x} gt {name})" for x in items[1:]]


def cell_node(row, col, side, array="xm.xcore.xarr"):
    """The one place that names an array storage node (side "q" or "qb") as the benches see it: the
    .ic preloads and the storage-node checks of every generated deck come from here (`array` is the
    array instance's path). The benches simulate the extracted array (signoff/certa.toml gives its
    layout), whose netlist is flat: the schematic's xr15c15.q is the net xr15c15_q of the array
    instance (signoff help drawn)."""
    return f"{array}.xr{row}c{col}_{side}"


class Bench:
    """Cycle-level description: pin levels set for rising edges, reads checked against a word model."""

    def __init__(self, name, title):
        self.name, self.title = name, title
        self.events = {p: [(0.0, 0)] for p in PINS}   # (time, level)
        self.vdd = [(0.0, 1.0)]                         # VDD as a share of {vdd}
        self.vret = None                                # VRET steps: [(time, volts offset)]
        self.reads = []                                 # (edge, expected word, Q before)
        self.addr_of = []                               # address of each read, for the printout
        self.mem = {}                                   # word model: address -> data
        self.q = 0                                      # Q pins' model
        self.ic = {}                                    # preload: address -> data
        self.extra = []                                 # more deck lines
        self.stop = 0.0
        self.save = []
        self.check_cells = False                        # count wrong bits at every storage node at the stop time
        self.trtol = None                               # ngspice's truncation-error factor where the default 7 does not fit (above)
        self.reltol = 1e-4                              # the kit's setting for SG13G2 MOS runs (the kit notes, ngspice)
        self.wrdata = []                                # vectors written to <name>.txt in the run folder (the datasheet's plots)
        self.clk_off = []                               # (start, end): no CLK cycle starts in these windows (CLK held low)
        self.maxstep = None                             # largest time step, where the bench's own default does not fit
        self.vmax_ic = None                             # VMAX's start (.ic), where the bench sets one
        self.vdd_ic = False                             # VDD starts at the supply (.ic), with the rectifier's capacitor charged
        self.ready_start = False                        # starts in READY from the operating point of ready_state() (below)
        # VDD from the tag's rectifier: [(time, 1 driven / 0 floating)]. While driven, the source reaches the rail
        # through the rectifier's 1 kOhm; while floating, nothing drives the rail and it sits on the rectifier's
        # 100 pF and the tag's 1 MOhm load (architecture section 3). The macro's own VDD current flows in vmvdd.
        self.rectifier = None

    def pin(self, name, t, level):
        self.events[name].append((t, level))

    def pin_at(self, name, t, expr, level):
        """A change at a time that depends on the corner's supply: expr in seconds, of the deck's parameter vdd
        (a ramp's crossing of a level); t, its value at 0.9 V, orders it among the pin's other events."""
        self.events[name].append((t, level, expr))

    def bus(self, prefix, width, t, value):
        for i in range(width):
            self.pin(f"{prefix}{i}", t, (value >> i) & 1)

    def setup(self, k, **pins):
        """Levels that hold at rising edge k, moved on the falling edge before it."""
        t = tf(k - 1) + SKEW
        for p, v in pins.items():
            if p == "a":
                self.bus("a", 4, t, v)
            elif p == "d":
                self.bus("d", N, t, v)
            else:
                self.pin(p, t, v)

    def write(self, k, addr, data):
        self.setup(k, cs=1, we=1, pd=0, a=addr, d=data)
        self.mem[addr] = data

    def read(self, k, addr):
        self.setup(k, cs=1, we=0, pd=0, a=addr)
        exp = self.mem.get(addr, self.ic.get(addr))
        self.reads.append((k, exp, self.q))
        self.addr_of.append(addr)
        self.q = exp

    def idle(self, k):
        self.setup(k, cs=0, we=0)

    def preload(self, words):
        self.ic.update(words)

    # ---- deck text ----
    def pwl(self, ev):
        ev = sorted(ev, key=lambda e: e[0])
        pts, last = [], None
        for t, v, *expr in ev:
            if last is None:
                pts.append((0.0, v))
            elif v != last:                              # each change crosses half the rail at its event time
                if expr:
                    pts.append((f"{{{expr[0]}-{EDGE / 2:g}}}", last))
                    pts.append((f"{{{expr[0]}+{EDGE / 2:g}}}", v))
                else:
                    pts.append((t - EDGE / 2, last))
                    pts.append((t + EDGE / 2, v))
            last = v
        return " ".join(f"{t if isinstance(t, str) else ns(t)} {v}" for t, v in pts)

    def text(self):
        o = [f"{self.name}: {self.title} (generated by scripts/gen_benches.py; remake with `make benches`)"]
        o.append(f"* Pins and CLK: 0/1 waveforms scaled by the VDD rail, {EDGE * 0.8e9:.0f} ns edges (10-90 %), each through "
                 f"{RPIN / 1e3:.0f} kOhm (a small gate of the tag);")
        o.append("* Q is sampled 100 ns after each read's rising edge; access runs from CLK at the pin to Q, at half of VDD.")
        o.append(".include $ROOT/spice/certa.sp")
        o.append(f".option method=gear reltol={CHECK_RELTOL if CHECK_TRTOL else self.reltol:g}")
        vdd_pts = " ".join(f"{ns(t)} {{{v}*vdd}}" for t, v in self.vdd)
        vdd_pin = "vdd"
        if self.rectifier is None:
            o.append(f"vvdd vdd 0 pwl({vdd_pts})")
        else:
            link = []
            for t, v in self.rectifier:
                link += [(t, link[-1][1]), (t + 1e-9, v)] if link else [(0.0, v)]
            o.append(f"vvdd vrect 0 pwl({vdd_pts})")
            o.append("vlink link 0 pwl(" + " ".join(f"{ns(t)} {v}" for t, v in link) + ")")
            o.append("srect vrect vlinked link 0 rectsw")
            o.append(".model rectsw sw vt=0.5 vh=0.1 ron=1 roff=1e13")
            o.append("rrect_out vlinked vdd 1k")
            o.append("crect vdd 0 100p")
            o.append("rrect_load vdd 0 1meg")
            o.append("vmvdd vdd vdd_m 0")
            vdd_pin = "vdd_m"
        if self.vret:
            pts = " ".join(f"{ns(t)} {{vret+{dv}}}" for t, dv in self.vret)
            o.append(f"vvret vret 0 pwl({pts})")
        else:
            o.append("vvret vret 0 {vret}")
        # CLK as explicit points: a periodic PULSE's breakpoints drift by rounding over microseconds and
        # stopped a transient at slow with 'timestep too small' (Design failures, whole-macro benches)
        clk, k = [(0.0, 0)], 0
        while tr(k) - EDGE / 2 < self.stop:
            if not any(start <= tr(k) < end for start, end in self.clk_off):
                clk += [(tr(k) - EDGE / 2, 0), (tr(k) + EDGE / 2, 1), (tf(k) - EDGE / 2, 1), (tf(k) + EDGE / 2, 0)]
            k += 1
        o.append("vclkl clk_l 0 pwl(" + " ".join(f"{ns(t)} {v}" for t, v in clk) + ")")
        o.append("bclk clk_s 0 v=v(vdd)*v(clk_l)")
        o.append(f"rclk clk_s clk {RPIN:g}")
        for p in PINS:
            o.append(f"v{p}l {p}_l 0 pwl({self.pwl(self.events[p])})")
            o.append(f"b{p} {p}_s 0 v=v(vdd)*v({p}_l)")
            o.append(f"r{p} {p}_s {p} {RPIN:g}")
        A = " ".join(f"a{i}" for i in range(4))
        D = " ".join(f"d{i}" for i in range(N))
        Q = " ".join(f"q{i}" for i in range(N))
        o.append(f"xm {vdd_pin} 0 vret clk por_n pd cs we {A} {D} {Q} ready certa")
        for i in range(N):
            o.append(f"cq{i} q{i} 0 10f")
        o += self.extra
        ics = [f"v(xm.vmax)={{{self.vmax_ic}}}"] if self.vmax_ic else []
        ics += ["v(vdd)={vdd}"] if self.vdd_ic else []
        held, state = ready_state() if self.ready_start else ([], [])
        ics += [f"v({n})={{{lvl}*vdd}}" for n, lvl in held]
        for addr, data in sorted(self.ic.items()):
            for c in range(N):
                b = (data >> c) & 1
                cv = "vdd" if self.ready_start else "vret"       # VDDA: on VDD in READY, on VRET in retention and at a uic start
                ics.append(f"v({cell_node(addr, c, 'q')})={{{b}*{cv}}} v({cell_node(addr, c, 'qb')})={{{1 - b}*{cv}}}")
        for i in range(0, len(ics), 4):
            o.append(".ic " + " ".join(ics[i:i + 4]))
        o.append(".control")
        o.append("set num_threads=1")
        sv = ["v(vdd)", "v(vret)", "v(clk)", "v(ready)", "i(vvdd)", "i(vvret)"] + [f"v(q{i})" for i in range(N)] + self.save
        sv += [f"v({n})" for n, _lvl in state if n != "ready"]
        if self.rectifier is not None:
            sv.append("i(vmvdd)")
        if self.check_cells:
            sv += [f"v({cell_node(a, c, s)})" for a in range(WORDS) for c in range(N) for s in ("q", "qb")]
        o.append("save " + " ".join(sv))
        trtol = CHECK_TRTOL or self.trtol
        if trtol:
            o.insert(o.index(".control"), f".option trtol={trtol:g}")
        maxstep = ns(self.maxstep) if self.maxstep else "5n" if CHECK_TRTOL else ns(MAXSTEP)
        o.append(f"tran 1n {ns(self.stop)} 0 {maxstep} uic")
        if self.wrdata:
            o += ["set wr_singlescale", "set wr_vecnames", f"wrdata {self.name}.txt " + " ".join(self.wrdata)]
        o.append("let errors = 0")
        if self.ready_start:
            # design review of the third cut, case G5: a run that starts from a stored state fails if any state node
            # starts between 30 % and 70 % of its rail; each is read 1 ns after the start, against the corner's VDD
            o.append("let ic_midrail = 0")
            for j, (n, _lvl) in enumerate(state):
                o.append(f"meas tran icv{j} find v({n}) at=1n")
                o.append(f"let ic_midrail = ic_midrail + (icv{j} gt 0.3*vdd_start)*(icv{j} lt 0.7*vdd_start)")
            o.insert(o.index("let ic_midrail = 0"), "meas tran vdd_start find v(vdd) at=1n")
            o.append("print ic_midrail")
            o.append("let errors = errors + ic_midrail")
        tacc = []
        for j, (k, exp, qprev) in enumerate(self.reads):
            ts = tr(k) + SAMPLE
            o.append(f"meas tran vs{j} find v(vdd) at={ns(ts)}")
            o.append(f"let err{j} = 0")
            for c in range(N):
                b = (exp >> c) & 1
                o.append(f"meas tran r{j}b{c} find v(q{c}) at={ns(ts)}")
                cmp_ = "lt" if b else "gt"
                o.append(f"let err{j} = err{j} + (r{j}b{c} {cmp_} vs{j}/2)")
            o.append(f"let errors = errors + err{j}")
            word = " + ".join(f"(r{j}b{c} gt vs{j}/2)*{1 << c}" for c in range(N))
            o.append(f"let read{j}_a{self.addr_of[j]} = {word}")
            o.append(f"print read{j}_a{self.addr_of[j]}")
            changed = [c for c in range(N) if ((exp ^ qprev) >> c) & 1]
            if changed:
                o.append(f"let half = vs{j}/2")
                for c in changed:
                    o.append(f"meas tran t{j}c{c} when v(q{c})=$&half cross=1 td={ns(tr(k))}")
                o.append(f"meas tran tclk{j} when v(clk)=$&half rise=1 td={ns(tr(k) - EDGE)}")
                o += vec_max(f"tqmax{j}", [f"t{j}c{c}" for c in changed])
                o.append(f"let tacc{j} = (tqmax{j} - tclk{j})*1e9")
                tacc.append(f"tacc{j}")
        if self.check_cells:
            # the kept data, once, at every storage node after READY is back: q above qb for a 1
            o.append("let cell_errors = 0")
            o.append("let last = length(time) - 1")
            for a in range(WORDS):
                word = self.mem.get(a, self.ic.get(a))
                for c in range(N):
                    q, qb = f"v({cell_node(a, c, 'q')})[last]", f"v({cell_node(a, c, 'qb')})[last]"
                    o.append(f"let cell_errors = cell_errors + ({q} {'le' if (word >> c) & 1 else 'ge'} {qb})")
            o.append("print cell_errors")
            o.append("let errors = errors + cell_errors")
        o.append("let errors = abs(errors)")
        o.append("print errors")
        o.append(".endc")
        o.append(".end")
        return "\n".join(o) + "\n", tacc


# The wake (architecture section 6, W = 1): POR_N released just after rising edge 0 of the count; the
# synchroniser passes on edges 1 and 2, pwr_on and arr_on rise on edge 3, READY rises at the falling edge
# after edge 5, and the first access is accepted on edge 6.
PWR_ON_EDGE = 3
FIRST_EDGE = 6


# The controller's registers in READY (rtl/certa_ctrl.sv: READY = 3'b111, state[2] on the pwr_on net; ready up, pre_en
# down; the POR_N synchroniser passed), by the net of each register's Q in spice/certa_ctrl.sp
CTRL_READY = {"state_0": 1, "state_1": 1, "pwr_on": 1, "ready": 1, "pre_en": 0, "sync_0": 1, "sync_1": 1}
CTRL_PORT_NETS = {"pwr_on": "xm.pwr_on", "ready": "ready", "pre_en": "xm.pre_en"}   # the controller's ports: nets of certa


def ctrl_registers(path=os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "spice", "certa_ctrl.sp")):
    """(instance, Q net) of each flip-flop of the controller's routed netlist (the kit's sg13g2_dfrbpq_1: Q CLK D
    RESET_B VDD VSS); its slave latch is net5 (Q = net5 through net1) with net2 the other side of the loop, its
    master net6 with net4."""
    regs = []
    for line in open(path):
        f = line.split()
        if len(f) >= 8 and f[0].lower().startswith("x") and f[7] == "sg13g2_dfrbpq_1":
            regs.append((f[0], f[1]))
    if len(regs) != len(CTRL_READY) or {q for _i, q in regs} != set(CTRL_READY):
        raise SystemExit(f"gen_benches: the controller's registers {regs} are not the READY state's {sorted(CTRL_READY)}")
    return regs


def ready_state():
    """The .ic of a bench that starts in READY (uic), idle between accesses with CLK low, PD = 0, CS = 0 and POR_N
    high, each level a share of VDD (design review of the third cut, case G5; the model bench's reference starts
    its core the same way, design review R7). An operating point with these nodes held took 3.3 CPU-minutes of
    gmin stepping at typical (Design failures, "The CI budget, fourth cut"), so the bench starts from them. Both
    nodes of each bistable loop: the controller's seven
    registers (CTRL_READY), the power block's level shifter (arr_on = 1: sb low, s at VMAX), the accept flip-flop
    and the WE register (0 after an idle cycle), the address and data registers (0, as their pins) and the 16 SA
    output latches (0, as after the wake: cleared while READY was 0). The array's cells come from the bench's
    preload. Returns (held, checked): the second is the state nodes and the registers' outputs that the start
    check reads."""
    held, out = [], []
    for inst, q in ctrl_registers():
        v = CTRL_READY[q]
        # slave net5 (Q) and net2; master net6 and net4 (the slave takes net4): ready and pre_en are retimed on the
        # falling edge, so with CLK low their slaves are open onto their masters, and a posedge register's master
        # holds its D, the same level in READY's idle cycle
        # and, for a uic start, the input stage Db = !D (D = Q in READY's idle cycle), the local clocks (the
        # controller's gated clock is low in READY; ready and pre_en take it inverted, "_nn" in the flow's names)
        # and Q's driver net1: a synchroniser's master read 0.33 V at 1 ns at slow with these at 0 V
        neg = "_nn" in inst
        held += [(f"xm.xctrl.{inst}.net5", v), (f"xm.xctrl.{inst}.net2", 1 - v),
                 (f"xm.xctrl.{inst}.net4", v), (f"xm.xctrl.{inst}.net6", 1 - v),
                 (f"xm.xctrl.{inst}.Db", 1 - v), (f"xm.xctrl.{inst}.net1", 1 - v),
                 (f"xm.xctrl.{inst}.clkneg", 0 if neg else 1), (f"xm.xctrl.{inst}.clkpos", 1 if neg else 0)]
        out.append((CTRL_PORT_NETS.get(q, f"xm.xctrl.{q}"), v))
    for line in open(os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "spice", "certa_ctrl.sp")):
        f = line.split()
        if len(f) >= 4 and f[0].lower().startswith("x") and f[-1] == "sg13g2_tiehi":   # a tie cell: L_HI and its keeper
            held += [(f"xm.xctrl.{f[1]}", 1), (f"xm.xctrl.{f[0]}.net2", 1), (f"xm.xctrl.{f[0]}.net3", 0)]
    held += [("xm.xpwr.sb", 0), ("xm.xpwr.s", 1)]
    held += [("xm.xcore.xtim.xacc.s", 1), ("xm.xcore.xtim.xacc.sf", 1), ("xm.xcore.xtim.xwe.s", 0),
             ("xm.xcore.xtim.xwe.qb", 1)]
    out += [("xm.xcore.xtim.acc", 0), ("xm.xcore.xtim.we_r", 0), ("xm.arr_on", 1), ("xm.vddp", 1), ("xm.vdda", 1),
            ("xm.vmax", 1)]
    for r in [f"xra{i}" for i in range(4)] + [f"xrd{i}" for i in range(N)]:
        held += [(f"xm.xcore.xio.{r}.s", 0), (f"xm.xcore.xio.{r}.qb", 1)]
    out += [(f"xm.xcore.ar{i}", 0) for i in range(4)] + [(f"xm.xcore.dr{i}", 0) for i in range(N)]
    for c in range(N):
        held += [(f"xm.xcore.s{c}", 0), (f"xm.xcore.xsa{c}.lb", 1)]
    # with uic every node left out starts at 0 V: the rails, the power block's switch gates and delay chains, the
    # timing block's gate outputs, the decoder's predecoder lines and the bitlines start at their idle levels
    # too, so that no node with a start at 0 V drives a state node or a WL (the model bench's reference takes the
    # timing block's list for the same reason)
    # POR_N at the pin (with uic it started at 0 V and reset the controller through its 7 kOhm: a synchroniser's
    # master read 0.33 V at 1 ns at slow, Design failures, "The CI budget, fourth cut")
    rails = [("por_n", 1), ("por_n_s", 1), ("xm.vddp", 1), ("xm.vdda", 1), ("xm.vmax", 1), ("xm.arr_on", 1)]
    rails += [(f"xm.xpwr.{n}", v) for n, v in (("hg", 0), ("ab", 0), ("gm", 0), ("gr", 1), ("gr1", 0), ("grd", 1),
                                                 ("gm1", 1), ("gmd", 0), ("mx", 0))]
    rails += [(f"xm.xcore.xtim.{n}", v) for n, v in TIMING_IDLE] + [("xm.xcore.gclk", 0), ("xm.xcore.pre_n", 0),
                                                                    ("xm.xcore.wle", 0), ("xm.xcore.rle", 0),
                                                                    ("xm.xcore.sae", 0), ("xm.xcore.wen", 0),
                                                                    ("xm.xcore.rbl", 1)]
    rails += [(f"xm.xcore.xdec.{n}", 1) for n in [f"pa{i}_n" for i in range(4)] + ["par_n", "ab0", "ab1", "ab2", "ab3"]]
    rails += [(f"xm.xcore.xdec.pb{i}_n", 0 if i == 0 else 1) for i in range(4)] + [("xm.xcore.xdec.nrdy", 0)]
    rails += [(f"xm.xcore.bl{c}", 1) for c in range(N)] + [(f"xm.xcore.blb{c}", 1) for c in range(N)]
    rails += [(f"xm.xcore.xsa{c}.{n}", v) for c in range(N) for n, v in (("sp", 1), ("sn", 1), ("saeb", 1), ("x1", 0),
                                                                         ("dp", 0), ("nrdy", 0))]
    return held + rails, held + out


# certa_timing idle between accesses with CLK low, READY = 1, PD = 0, CS = 0, WE = 0, pre_en = 0 and rbl high: every
# internal node of its accept, clock gate, precharge, wle, rle, wen and sae paths (a share of VDD); the model bench
# starts its timing deck and its reference from the same list, with CS = 1 (en and the latch high)
TIMING_IDLE = [("acc", 0), ("xacc.s", 1), ("xacc.m", 0), ("xacc.mb", 1), ("pdb", 1), ("enb", 1), ("en", 0),
               ("nrdy", 0), ("act", 0), ("actb", 1), ("actd", 0), ("prx", 1), ("pre_n0", 0), ("pre_nb", 1), ("w1", 1),
               ("w2", 0), ("w3", 1), ("pred", 0), ("wleb", 1), ("wenb", 1), ("rbf", 0), ("rdb", 1), ("sa1", 1),
               ("sa2", 0), ("saeb", 1), ("we_r", 0), ("rleb", 1), ("xcg.ckb", 1), ("xcg.l", 0), ("xcg.lb", 1),
               ("xcg.lf", 0), ("xcg.gb", 1)] + [(f"d{k}", k % 2) for k in range(1, 8)]


def ready_start(b):
    """The bench starts in READY (ready_state): POR_N high from the start, the first access on edge 1, after one
    idle cycle from the operating point. The wake itself is the wakeup bench's, at every corner."""
    b.ready_start = True
    b.events["por_n"] = [(0.0, 1)]
    return 1


def wake(b, k_por=0):
    """POR_N released 1 ns after rising edge k_por; returns the first edge with an access, k_por + FIRST_EDGE."""
    b.pin("por_n", tr(k_por) + 1e-9, 1)
    return k_por + FIRST_EDGE


def pattern_word(a):
    """The pattern bench's own data: every word different, both levels in every column."""
    return ((a * 0x1111) ^ (0xA5A5 if a % 2 else 0x5A5A)) & 0xFFFF


def readwrite():
    b = Bench("readwrite", "from READY, write the farthest word 0xA5A5, read it at once, write 0x5A5A, read it after an "
                           "idle cycle, then write and read 0x0000 and 0xFFFF")
    b.preload({a: 0x0F0F if a % 2 else 0xF0F0 for a in range(WORDS)})
    k = ready_start(b)
    b.write(k, FAR, 0xA5A5)
    b.read(k + 1, FAR)
    b.write(k + 2, FAR, 0x5A5A)
    # An access after an idle cycle starts with the accept flip-flop at 0, so act waits for its clock to
    # output; after an accepted cycle it is still 1 and act follows CLK. The idle case was 0.68 ns slower
    # at slow in the model bench's reference (7.829 against 7.152 ns with the flip-flop preloaded at 1):
    # the second read comes after an idle cycle, so the access figure holds both cases.
    b.idle(k + 3)
    b.read(k + 4, FAR)
    # 0x0000 and 0xFFFF: every column reads the same value, so both neighbours of a pair fall on the same side
    # and a pair's coupling to them takes from its split (design review, cases D4 and E3)
    b.write(k + 5, FAR, 0x0000)
    b.read(k + 6, FAR)
    b.write(k + 7, FAR, 0xFFFF)
    b.read(k + 8, FAR)
    b.idle(k + 9)
    # the last figure is the WL/precharge gap at the last read's falling edge: pre_n falls within 3 ns
    # of it at every corner, so the run ends 10 ns after that edge (no idle rising edge after it)
    kr = k + 8
    b.stop = tf(kr) + 10e-9
    b.reltol = RELTOL_EDGES
    b.save += ["v(xm.xcore.pre_n)", f"v(xm.xcore.wl{FAR})", "v(xm.xcore.sae)"]
    b.save += [f"v(xm.xcore.bl{c})" for c in range(N)] + [f"v(xm.xcore.blb{c})" for c in range(N)]
    b.wrdata = ["v(clk)", f"v(xm.xcore.wl{FAR})", f"v(xm.xcore.bl{N - 1})", f"v(xm.xcore.blb{N - 1})", "v(xm.xcore.sae)",
                "v(xm.xcore.pre_n)", f"v(q{N - 1})", "v(vdd)"]
    text, tacc = b.text()
    # access: the slower of the reads; non-overlap of WL and precharge at the WL (design review R10). The WL of a
    # read now falls once sae has fired, inside the high phase (architecture, section 10), and the precharge
    # returns after CLK's fall: the gap on that side runs from the WL's fall after the read's edge
    ctl = vec_max("t_access_ns", tacc) + ["print t_access_ns"]
    ctl += [f"meas tran twl_off when v(xm.xcore.wl{FAR})=$&h10 fall=1 td={ns(tr(kr))}",
            f"meas tran tpre_on when v(xm.xcore.pre_n)=$&h90 fall=1 td={ns(tf(kr))}",
            f"meas tran tpre_off when v(xm.xcore.pre_n)=$&h90 rise=1 td={ns(tr(kr))}",
            f"meas tran twl_on when v(xm.xcore.wl{FAR})=$&h10 rise=1 td={ns(tr(kr))}",
            "let g1 = (tpre_on - twl_off)*1e9", "let g2 = (twl_on - tpre_off)*1e9",
            "let nonoverlap_ns = g1 + (g2 - g1)*(g2 lt g1)",
            "print nonoverlap_ns"]
    # the split at sae (architecture, section 10; row split_at_sae): on every read, every column's bitline pair
    # when sae crosses half of VDD, signed so that the side the cell pulls down is the lower one; the least of
    # them all (the SA offset is held against half of a 100 mV split)
    splits = []
    for j, (kk, exp, _q) in enumerate(b.reads):
        for c in range(N):
            ctl += [f"meas tran sb{j}c{c} find v(xm.xcore.bl{c}) when v(xm.xcore.sae)=$&h50 rise=1 td={ns(tr(kk))}",
                    f"meas tran sbb{j}c{c} find v(xm.xcore.blb{c}) when v(xm.xcore.sae)=$&h50 rise=1 td={ns(tr(kk))}"]
            sign = "" if (exp >> c) & 1 else "-"
            ctl.append(f"let sp{j}c{c} = {sign}(sb{j}c{c} - sbb{j}c{c})*1e3")
            splits.append(f"sp{j}c{c}")
        ctl += vec_max(f"spmax{j}", [f"-sp{j}c{c}" for c in range(N)]) + [f"let split{j}_mv = -spmax{j}"]
    ctl += vec_max("spmaxall", [f"-{x}" for x in splits]) + ["let split_at_sae_mv = -spmaxall",
                                                              "print split_at_sae_mv " + " ".join(f"split{j}_mv" for j in range(len(b.reads)))]
    ctl = ["let h10 = 0.1*vs1", "let h50 = 0.5*vs1", "let h90 = 0.9*vs1"] + ctl
    text = text.replace("let errors = abs(errors)", "\n".join(ctl) + "\nlet errors = abs(errors)")
    return text


def pattern():
    b = Bench("pattern", "from READY, write all 16 words with the pattern, read them all back")
    b.preload({a: ~pattern_word(a) & 0xFFFF for a in range(WORDS)})   # the complement: every bit must be written
    k = ready_start(b)
    for a in range(WORDS):
        b.write(k + a, a, pattern_word(a))
    for a in range(WORDS):
        b.read(k + WORDS + a, a)
    b.idle(k + 2 * WORDS)
    b.stop = tr(k + 2 * WORDS - 1) + SAMPLE + 5e-9
    # the longest run, at typical only: 2e-4, which took the first cut from 19.5 to 14.7 CPU-minutes from the
    # wake, stopped the READY start at 0.50 us, and the kit's 1e-4 at 4.63 us in a clean-clone CI ('timestep
    # too small', node clk, each on a rising CLK edge; Design failures, "The CI budget, fourth cut")
    b.reltol = RELTOL_EDGES
    text, _ = b.text()
    return text


def power_cycle(b, k, off_us=2.0):
    """From READY at edge k: PD with a read on the PD edge, VDD off for off_us, back on, POR_N released
    just after a rising edge. Returns the first edge at which an access is accepted again."""
    # access on the PD edge: not accepted (design review R4), so Q keeps the last read until READY falls;
    # it names another word than that read, holding other data, so a taken access would show at Q
    last = b.addr_of[-1]
    assert last != FAR and b.mem.get(FAR, b.ic.get(FAR)) != b.q, "the PD-edge access must show at Q if taken"
    b.setup(k, cs=1, we=0, pd=1, a=FAR)
    b.reads.append((k, b.q, b.q))
    b.addr_of.append(last)
    b.idle(k + 1)
    b.setup(k + 1, pd=1)
    # READY falls at tf(k), OFF on edge k+1; POR_N falls, then VDD ramps down over 100 ns
    t_down = tf(k + 2)
    b.pin("por_n", t_down, 0)
    b.vdd += [(t_down + 10e-9, 1.0), (t_down + 110e-9, 0.0)]
    n_off = int(round(off_us * 1e-6 / T))
    k_up = k + 3 + n_off
    t_up = tf(k_up - 1)
    b.vdd += [(t_up, 0.0), (t_up + 100e-9, 1.0)]
    b.setup(k_up, pd=0)
    b.q = 0                                        # Q is 0 while READY = 0
    first = wake(b, k_up + 1)                      # POR_N released 1 ns after a rising edge
    return first, tr(k_up + 1) + 1e-9


def wakeup():
    b = Bench("wakeup", "from READY, write, idle cycles and CLK stopped (ACTIVE idle), power down with an access on the PD edge, "
                        "VDD off 2 us, wake, read a kept word, check all 256 storage nodes")
    b.preload({a: pattern_word(a) for a in range(WORDS)})
    k = ready_start(b)                             # the wake this bench checks is the one after power-down
    b.write(k, FAR, 0xA5A5)
    b.write(k + 1, 0, 0x5A5A)
    # ACTIVE idle (design review D13): two cycles with CS = 0 and CLK running, the second one's energy;
    # then CLK held low, the static current of each rail averaged once the nodes have settled
    b.idle(k + 2)
    b.idle(k + 3)
    k_idle = k + 3
    t_stop = tf(k_idle) + EDGE / 2                 # CLK's last falling edge before the stop has ended
    # with CLK stopped, the supply current still fell 3 % a microsecond 1.5 us after the stop at typical
    # (16.3 nA just after it, 13.0 nA 2 us later: inner nodes of off stacks settling by leakage)
    settle, window = 4.0e-6, 1.0e-6
    n_stop = 21                                    # rising edges left out: the stop ends after settle + window
    k_run = k_idle + 1 + n_stop                    # CLK resumes with this rising edge
    assert tf(k_run - 1) + SKEW - EDGE / 2 > t_stop + settle + window   # no pin moves in the window either
    b.clk_off.append((tr(k_idle + 1) - EDGE, tr(k_run) - EDGE))
    b.read(k_run, 3)                               # an access on the first edge after the stop
    first, t_por = power_cycle(b, k_run + 1)
    b.read(first, FAR)                             # the wake-up read: the farthest word, written before power-down
    b.idle(first + 1)
    b.stop = tr(first) + SAMPLE + 5e-9
    b.check_cells = True                           # every kept bit, at the storage nodes after READY rises
    b.reltol = RELTOL_WAKE
    # design review R3 (D2): the accept flip-flop comes up set (slave node s at 0 V, so acc = 1) and the WE
    # register set (its slave node at VDDP) while the periphery powers up, with CLK high: pwr_on rises on the
    # third edge after POR_N's release (architecture, section 6), so an unguarded periphery would write the
    # data register into the registered word. Each 2 kOhm goes through a switch that is open outside that
    # window, so it cannot pin a flip-flop while READY is high.
    k_pwr = first - FIRST_EDGE + PWR_ON_EDGE
    t_pwr = tr(k_pwr)
    t_on, t_off = t_pwr - 50e-9, tf(k_pwr) + 50e-9
    b.extra += [f"vforce force_c 0 pwl(0 0 {ns(t_on)} 0 {ns(t_on + 0.1e-9)} 1 {ns(t_off)} 1 {ns(t_off + 0.1e-9)} 0)",
                "sforce xm.xcore.xtim.xacc.s 0 force_c 0 swforce",
                "sforcewe xm.xcore.xtim.xwe.s xm.vddp force_c 0 swforce",
                ".model swforce sw vt=0.5 vh=0.1 ron=2k roff=1e14"]
    b.save += ["v(xm.vdda)", "v(xm.vddp)", "v(xm.vmax)", "v(por_n)", "v(xm.xcore.xtim.acc)"]
    b.wrdata = ["v(vdd)", "v(vret)", "v(xm.vddp)", "v(xm.vdda)", "v(xm.vmax)", "v(por_n)", "v(ready)", f"v(q{N - 1})", "v(q0)"]
    text, tacc = b.text()
    j = len(b.reads) - 1                           # index of the read after wake
    # wake-up runs from POR_N crossing half of VDD at the pin to the first CORRECT read of kept data
    # (the slower of its changing bits at half of VDD); no figure (the row fails) if that read is wrong
    ctl = [f"meas tran vrd find v(vdd) at={ns(tr(first))}", "let half = vrd/2",
           f"meas tran t_por when v(por_n)=$&half rise=1 td={ns(t_por - EDGE)}",
           f"if err{j} eq 0",
           f"  let t_wake_us = (tqmax{j} - t_por)*1e6",
           "  print t_wake_us",
           "end",
           f"meas tran t_rdy when v(ready)=$&half rise=1 td={ns(t_por)}",
           f"let first_edge = floor((t_rdy - {tr(first - FIRST_EDGE):.6e})/{T:.6e}) + 1",
           "print first_edge"]
    # ACTIVE idle: the energy of one whole idle cycle (charge from each supply times its voltage), and the
    # static current with CLK stopped low as the sum of each rail's magnitude, as the OFF and retention figures
    # count it (architecture section 7; design review, case F3: VRET's small share flows into VRET here)
    t0, t1 = tr(k_idle) - 2e-9, tr(k_idle + 1) - 2e-9
    w0, w1 = t_stop + settle, t_stop + settle + window
    ctl += [f"meas tran qidd integ i(vvdd) from={ns(t0)} to={ns(t1)}",
            f"meas tran qiret integ i(vvret) from={ns(t0)} to={ns(t1)}",
            f"meas tran vsup find v(vdd) at={ns(t0)}",
            f"meas tran vrsup find v(vret) at={ns(t0)}",
            "let e_idle_fj = -(qidd*vsup + qiret*vrsup)*1e15",
            f"meas tran iidd avg i(vvdd) from={ns(w0)} to={ns(w1)}",
            f"meas tran iiret avg i(vvret) from={ns(w0)} to={ns(w1)}",
            "let i_active_idle_vdd_na = abs(iidd)*1e9",
            "let i_active_idle_vret_na = abs(iiret)*1e9",
            "let i_active_idle_na = i_active_idle_vdd_na + i_active_idle_vret_na",
            "print e_idle_fj i_active_idle_na i_active_idle_vdd_na i_active_idle_vret_na"]
    return text.replace("let errors = abs(errors)", "\n".join(ctl) + "\nlet errors = abs(errors)")


def brownout():
    b = Bench("brownout", "VDD collapses mid-read with PD = 0, POR_N asserting at 0.85 V; wake, read the word in flight, "
                          "check all 256 storage nodes")
    b.preload({a: pattern_word(a) for a in range(WORDS)})
    k = ready_start(b)
    b.read(k, 3)
    b.setup(k + 1, cs=1, we=0, pd=0, a=FAR)        # the read in flight when VDD collapses: not checked
    t0 = tr(k + 1) + 3e-9                           # WL high, bitlines splitting
    b.vdd += [(t0, 1.0), (t0 + 200e-9, 0.0)]
    n_off = 4
    k_up = k + 2 + n_off
    t_up = tf(k_up - 1)
    b.vdd += [(t_up, 0.0), (t_up + 100e-9, 1.0)]
    # the tag's power-on reset asserts POR_N as the collapse crosses 0.85 V (design review D9): at the time the
    # linear fall gives for the corner's supply. A detector on v(vdd) in a B-source stopped ngspice there with
    # the controller's gates on the pin (Design failures, "Time points without d_cosim"), as in the ctrl bench.
    # The pin is released after the wake
    b.pin_at("por_n", t0 + 200e-9 * (1 - 0.85 / 0.9), f"{t0:.6e}+{200e-9:g}*(1-0.85/vdd)", 0)
    b.idle(k + 2)
    b.q = 0
    first = wake(b, k_up + 1)
    b.read(first, FAR)                              # the word whose read the collapse cut, through the ports
    b.idle(first + 1)
    b.stop = tr(first) + SAMPLE + 5e-9
    b.check_cells = True                            # every kept bit, at the storage nodes after READY rises
    b.reltol = RELTOL_EDGES
    b.save += ["v(xm.vdda)", "v(xm.vddp)", "v(por_n)"]
    text, _ = b.text()
    # VDD when POR_N at the macro's pin falls through 0.425 V (half the 0.85 V level) in the collapse
    ctl = [f"meas tran vdd_por_fall_v find v(vdd) when v(por_n)=0.425 fall=1 td={ns(t0)}"]
    return text.replace("let errors = abs(errors)", "\n".join(ctl) + "\nlet errors = abs(errors)")


def energy():
    b = Bench("energy", "alternating reads of two complementary words; charge from VDD and VRET per read")
    b.preload({0: 0xA5A5, 1: 0x5A5A})
    b.preload({a: pattern_word(a) for a in range(2, WORDS)})
    k = ready_start(b)
    for i in range(5):
        b.read(k + i, i % 2)
    b.idle(k + 5)
    b.stop = tr(k + 5)
    text, _ = b.text()
    t0, t1 = tr(k + 1) - 2e-9, tr(k + 5) - 2e-9     # four whole cycles of reads 2 to 5: every Q toggles
    ctl = [f"meas tran qdd integ i(vvdd) from={ns(t0)} to={ns(t1)}",
           f"meas tran qret integ i(vvret) from={ns(t0)} to={ns(t1)}",
           f"meas tran vsup find v(vdd) at={ns(t0)}",
           f"meas tran vrsup find v(vret) at={ns(t0)}",
           "let e_read_pj = abs(qdd*vsup + qret*vrsup)/4*1e12",
           "print e_read_pj"]
    return text.replace("let errors = abs(errors)", "\n".join(ctl) + "\nlet errors = abs(errors)")


def retention():
    b = Bench("retention", "from OFF with cells preloaded, VDD to 0, VRET stepped 50 mV and back, retention current")
    b.preload({a: pattern_word(a) for a in range(WORDS)})
    b.vdd = [(0.0, 1.0), (50e-9, 1.0), (150e-9, 0.0)]
    b.vret = [(0.0, 0), (1.0e-6, 0), (1.001e-6, 0.05), (1.5e-6, 0.05), (1.501e-6, 0), (6e-6, 0)]
    b.stop = 6e-6
    b.save += ["v(xm.vdda)", "v(xm.vmax)"]
    text, _ = b.text()
    ctl = ["meas tran ivret avg i(vvret) from=4u to=6u",
           "meas tran ivdd avg i(vvdd) from=4u to=6u",
           "meas tran vmax find v(xm.vmax) at=6u",
           "meas tran vdda find v(xm.vdda) at=6u",
           "meas tran vr1 find v(vret) at=1.5u", "meas tran va1 find v(xm.vdda) at=1.5u",
           "meas tran vr2 find v(vret) at=4u", "meas tran va2 find v(xm.vdda) at=4u",
           "let dup = vr1 - va1", "let ddown = vr2 - va2",
           "let i_vret_na = abs(ivret)*1e9", "let i_vdd_na = abs(ivdd)*1e9",
           "let i_ret_na = i_vret_na + i_vdd_na",
           "let dd1 = abs(dup)", "let dd2 = abs(ddown)"] + vec_max("vdda_track", ["dd1", "dd2"]) + [
           "let vdda_track_mv = vdda_track*1e3",
           "print i_ret_na i_vret_na i_vdd_na vmax vdda vdda_track_mv"]
    text = text.replace("let errors = abs(errors)", "\n".join(ctl) + "\nlet errors = abs(errors)")
    return text.replace("print errors\n", "")


def supply():
    b = Bench("supply", "the tag's VDD: OFF with VDD up and CLK stopped, VDD released floating, a slow ramp with POR_N low; "
                        "all 256 storage nodes")
    b.preload({a: pattern_word(a) for a in range(WORDS)})
    t_off = tr(3)                                  # CLK stops: the field is there, the tag's logic idle
    t_off_avg = t_off + 10e-6                      # OFF current averaged from here to the release: VMAX, pulled to
    t_release = t_off + 12e-6                      # 0.80 V by the start, is back within 1 mV of its level by then
    t_ramp = t_release + 600e-6                    # six time constants of 100 pF and 1 MOhm later
    t_up = t_ramp + 1e-6                           # VDD 0 -> supply in 20 us, held 4 us, back to 0 in 20 us
    ramp, steps = 20e-6, 40                        # a corner every 0.5 us: each is a time point of the ramp
    t_down = t_up + ramp + 4e-6
    b.stop = t_down + ramp + 5e-6
    b.events["pd"] = [(0.0, 1)]                    # PD = 1 throughout: leaving reset, the controller stays OFF
    b.pin("por_n", tr(0) + 1e-9, 1)                # reset released just after edge 0; the synchroniser passes on edges 1, 2
    # the tag's POR asserts as the floating VDD decays through its level, and holds reset through the ramp: at the
    # time 100 pF and 1 MOhm (100 us) take from the supply to 0.86 V, 10 mV early for the macro's own few nA on the
    # rail (4 us at 0.9 V, 43 us at 1.32 V). A detector on v(vdd) in a B-source stopped ngspice at its edges, with
    # or without hysteresis (Design failures, "Time points without d_cosim")
    b.pin_at("por_n", t_release + 100e-6 * math.log(0.9 / 0.86), f"{t_release:.6e}+{100e-6:g}*ln(vdd/0.86)", 0)
    b.clk_off = [(t_off, b.stop + T)]
    b.rectifier = [(0.0, 1), (t_off_avg, 1), (t_release, 0), (t_ramp, 1)]   # the second entry only marks a time point
    b.vdd = [(0.0, 1.0), (t_release, 1.0), (t_release + 100e-9, 0.0), (t_up, 0.0)]
    b.vdd += [(t_up + ramp * i / steps, i / steps) for i in range(1, steps + 1)]
    b.vdd += [(t_down + ramp * i / steps, 1 - i / steps) for i in range(steps + 1)]
    # VMAX starts at its OFF-state level, the higher rail, as in a tag whose VDD has been up a while: from a uic
    # start at 0 V it would charge through the selector's source-well diodes and its 0.2 V of gate drive only
    b.vmax_ic = "max(vdd,vret)"
    b.vdd_ic = True                                # and VDD on the rectifier's 100 pF at the supply, for the same reason:
                                                   # POR_N rises at 126 ns, when a rail charged from 0 V through the 1 kOhm
                                                   # would be at 72 % of it
    b.maxstep = 5e-6                               # nothing switches but the ramps, whose corners are time points
    b.trtol = 1                                    # trtol 7 moved the ramp's peak VDD current by 1.4 % at typical (its
                                                   # stops at node vlinked were the old POR_N detector's; Design failures)
    b.check_cells = True                           # every kept bit at the end, VDD at 0 again
    b.save += ["v(xm.vdda)", "v(xm.vmax)", "v(xm.vddp)", "v(por_n)"]
    text, _ = b.text()
    t_float_avg = t_ramp - 50e-6
    control = [f"meas tran ivdd_off avg i(vmvdd) from={ns(t_off_avg)} to={ns(t_release)}",
               f"meas tran ivret_off avg i(vvret) from={ns(t_off_avg)} to={ns(t_release)}",
               "let i_off_vdd_na = abs(ivdd_off)*1e9", "let i_off_vret_na = abs(ivret_off)*1e9",
               "let i_off_na = i_off_vdd_na + i_off_vret_na",
               f"meas tran ivret_float avg i(vvret) from={ns(t_float_avg)} to={ns(t_ramp)}",
               f"meas tran ivdd_float avg i(vmvdd) from={ns(t_float_avg)} to={ns(t_ramp)}",
               f"meas tran vdd_float find v(vdd) at={ns(t_ramp)}",
               f"meas tran vdd_por_release_v find v(vdd) at={ns(tr(0) + 1e-9)}",   # VDD as POR_N rises at the start
               f"meas tran vdd_float_100us find v(vdd) at={ns(t_release + 100e-6)}",
               "let i_float_vret_na = abs(ivret_float)*1e9",
               "let i_float_vdd_na = abs(ivdd_float)*1e9",
               "let v_float_final_mv = vdd_float*1e3",
               "let v_float_100us_mv = vdd_float_100us*1e3",
               # the ramp: from 1 us after the source takes the rail again (its 1 kOhm into 100 pF settles in 0.5 us)
               f"meas tran ivdd_max max i(vmvdd) from={ns(t_up)} to={ns(b.stop)}",
               f"meas tran ivdd_min min i(vmvdd) from={ns(t_up)} to={ns(b.stop)}",
               f"meas tran ivret_max max i(vvret) from={ns(t_up)} to={ns(b.stop)}",
               f"meas tran ivret_min min i(vvret) from={ns(t_up)} to={ns(b.stop)}",
               "let a1 = abs(ivdd_max)", "let a2 = abs(ivdd_min)", "let a3 = abs(ivret_max)", "let a4 = abs(ivret_min)"]
    control += vec_max("ivdd_peak", ["a1", "a2"]) + vec_max("ivret_peak", ["a3", "a4"])
    control += ["let i_ramp_vdd_peak_na = ivdd_peak*1e9", "let i_ramp_vret_peak_na = ivret_peak*1e9",
                "print i_off_na i_off_vdd_na i_off_vret_na vdd_por_release_v",
                "print i_float_vret_na i_float_vdd_na v_float_final_mv v_float_100us_mv",
                "print i_ramp_vdd_peak_na i_ramp_vret_peak_na"]
    return text.replace("let errors = abs(errors)", "\n".join(control) + "\nlet errors = abs(errors)")


BENCHES = {"readwrite": readwrite, "pattern": pattern, "wakeup": wakeup, "brownout": brownout, "energy": energy,
           "retention": retention, "supply": supply}


def main(benches=BENCHES, doc=__doc__, trtol_option=False):
    """Command line of a deck generator: writes the named decks (default all) of `benches`, a dict of
    name -> function returning the deck's text, into --out."""
    ap = argparse.ArgumentParser(description=doc.splitlines()[0])
    ap.add_argument("--out", default="benches")
    ap.add_argument("names", nargs="*", help=f"decks to write (default all: {' '.join(benches)})")
    if trtol_option:
        ap.add_argument("--trtol", type=float, help="write every deck with this trtol and a 5 ns largest step "
                        "(the time-point check runs; Design failures, \"Time points without d_cosim\")")
    a = ap.parse_args()
    global CHECK_TRTOL
    CHECK_TRTOL = getattr(a, "trtol", None)
    bad = [n for n in a.names if n not in benches]
    if bad:
        ap.error(f"unknown deck {' '.join(bad)}; known: {' '.join(benches)}")
    os.makedirs(a.out, exist_ok=True)
    program = os.path.basename(sys.argv[0])
    for name in a.names or benches:
        path = os.path.join(a.out, f"{name}.sp")
        print(f"{program}: writing {path}", flush=True)
        with open(path, "w") as deck:
            deck.write(benches[name]())
    return 0


if __name__ == "__main__":
    sys.exit(main(trtol_option=True))
