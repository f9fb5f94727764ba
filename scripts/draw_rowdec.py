# Draws certa_rowdec (16 word-line rows, the rwl row, the predecoders) in IHP SG13G2 logic rules.
"""Writes build/gds/certa_rowdec.gds, the layout that signoff/rowdec.toml checks against spice/certa_rowdec.sp.

The decoder runs up the array's left side with its rows where the array has its: the rwl row upright at
the bottom of the array's dummy rwl row (WL edge at y = 0.55), then pairs of rows on a shared WL edge (the
even row mirrored in y, its WL edge at its top; the odd row upright above it), pairs repeating at 5.08 with
a 1.15 gap at each of the array's twist strips (after rows 3, 7 and 11), where the n-well runs on across
and the Metal2 lines run through. Its right edge abuts the array's x = 0, and each row's wl leaves it on
Metal1 0.16-0.32 from the row's WL edge, centred on the array's WL strap for that row. Devices lie on their
side: Activ strips run along y and gates along x, so a device's width is along x and a row's 2.54 um holds
its stacks. Names of rules are those of the kit's layout rules (SG13G2 Layout Rules, cited as in the layout primer).

    .venv/bin/python scripts/draw_rowdec.py [--out build/gds/certa_rowdec.gds]

Columns, left to right: the Metal2 bus (predecoder lines, and below row 0 the predecoders' inputs), the
NOR2 (NMOS strip on vss, PMOS strip on vddp), the WL driver's PMOS strip (the NOR2 of wlb and sae, a stack of two
at 2.40, with the first stage's 0.60 at its right end), the gap with the sae and wlb gate pads under the sae line,
the driver's NMOS strip (0.60 twice and the first stage's 0.30), the vss line, the WL clamp and the nrdy line. The
sae line (Metal2) runs up the gap column through every row and the rwl row; below them it jogs right of the
predecoder outputs (12.60) and, under the not-ready inverter, left to its pin beside vddp's. Below row 0: the rwl
row (a copy of a row, pa = par_n, pb = vss), the three dummy NOR2 loads on par_n, a jog channel, the predecoder
NAND3s and NAND2s (the replica path's NAND3 on rle, which comes up track 10 and jogs onto track 2), a jog channel,
the address inverters, and the not-ready inverter on vdd; the inputs and supplies leave at the bottom edge on
Metal2. The predecoder gates sit in bands with ties under every fourth one. The pa0_n and pb0_n jogs onto tracks
0 and 1 lie in the free Metal1 band about the rwl row's and row 0's shared vddp edge, above the rwl row's inputs.

Floorplan (the script prints it): x in the decoder's own frame, 0 to 14.25, placed with x = 14.25 on the array's
  x = 0; y in the array's frame (the array's lower left corner at 0, 0). The vddp n-well ends at x = 10.96, 3.29
  from the right edge (NW.b1 1.80 to the array's vdda n-wells, 1.00 inside its edge). y -38.72 (bottom edge) to
  47.18 (row 15's vddp edge; the n-well 0.10 beyond, to 47.28): rows from 0.55 up, the dummy loads from 0.50
  down, the predecoders and address inverters below them. Block 14.25 x 85.90; its shapes' bounding box, from
  x = 0.155 (the first Metal2 track) and up to the n-well's top, 14.095 x 86.00 = 1212 um2.
Pins. Right edge, Metal1, x 13.95 to 14.25, 0.16 tall, each centred on the array's WL strap:
  | pin  | y             | pin  | y             | pin  | y             |
  | rwl  | 0.71 - 0.87   | wl5  | 17.10 - 17.26 | wl11 | 33.49 - 33.65 |
  | wl0  | 5.31 - 5.47   | wl6  | 21.70 - 21.86 | wl12 | 39.24 - 39.40 |
  | wl1  | 5.79 - 5.95   | wl7  | 22.18 - 22.34 | wl13 | 39.72 - 39.88 |
  | wl2  | 10.39 - 10.55 | wl8  | 27.93 - 28.09 | wl14 | 44.32 - 44.48 |
  | wl3  | 10.87 - 11.03 | wl9  | 28.41 - 28.57 | wl15 | 44.80 - 44.96 |
  | wl4  | 16.62 - 16.78 | wl10 | 33.01 - 33.17 |      |               |
Bottom edge, Metal2, 0.20 x 0.30, y -38.72 to -38.42, x from the left:
  ready 0.20-0.40, wle 0.66-0.86, a0 1.12-1.32, a1 2.04-2.24, a2 2.96-3.16, vdd 3.42-3.62, a3 3.88-4.08,
  rle 4.80-5.00, vss 5.25-5.45, vddp 6.52-6.72, sae 7.00-7.20.
"""
import argparse
import pathlib
import gdstk

from gds_shapes import (ACTIV, GATPOLY, PSD, NWELL, METAL1, VIA1, METAL2, METAL2_PIN, METAL2_TEXT, snap, box,
                        cont, pin)

ROWS = 16
CH = 2.54          # row height, the array's cell height
YRWL = 0.55        # the rwl row's WL edge: the bottom of the array's dummy rwl row (its vss bus below)
HT = 1.15          # the array's twist strips, after rows 3, 7 and 11
TWIST_AFTER = (3, 7, 11)
WLM = (0.16, 0.32)  # WL Metal1 strap from the row's WL edge, as the array draws it
# the array's WL strap centres (its floorplan, y levels): each wl and rwl pin is centred on its row's
ARRAY_WL = {"rwl": 0.79, "wl0": 5.39, "wl1": 5.87, "wl2": 10.47, "wl3": 10.95, "wl4": 16.70, "wl5": 17.18,
            "wl6": 21.78, "wl7": 22.26, "wl8": 28.01, "wl9": 28.49, "wl10": 33.09, "wl11": 33.57,
            "wl12": 39.32, "wl13": 39.80, "wl14": 44.40, "wl15": 44.88}


def wl_edge(r):
    """y of row r's WL edge, as the array's rows: the rwl row upright at YRWL, then pairs of rows on a shared WL edge
    (the even row mirrored, WL edge at its top; the odd row upright above it), a 1.15 twist strip after rows 3, 7
    and 11. Pairs share their vddp edge with the next pair where no strip lies between them, and the rwl row
    shares its vddp edge with row 0."""
    if r == "rwl":
        return YRWL
    p = r // 2
    return YRWL + CH * (2 * p + 2) + HT * sum(1 for t in TWIST_AFTER if 2 * p > t)
P = 0.255          # half gate pitch: contact 0.16 / 2 + 0.11 (Cnt.f) + gate 0.13 / 2

# ---- x positions (decoder frame: x = 0 left edge, x = W the array's x = 0) ----
BP = 0.46                              # Metal2 bus pitch: 0.20 lines, 0.26 apart (Mn.b 0.21)
XB = [0.30 + BP * i for i in range(11)]  # bus tracks
N1 = (5.20, 5.50)                      # NOR2 NMOS strip (row); predecoder NMOS strips end at N1[1]
XVSS1 = 5.35                           # vss line over the NMOS strips
P1X = 6.32                             # PMOS strips start 0.82 from N1 (pSD 0.31 from the tie's pSD, pSD.b)
XVDP1 = P1X + 0.30                     # vddp line over the PMOS strips
NWL = P1X - 0.31                       # n-well left edge (NW.c), 0.435 from the substrate tie (NW.f)
P2 = (8.25, 10.65)                     # WL driver PMOS strip: the stack of two at 2.40, the first stage's 0.60 at its right end
XVDP2 = P2[0] + 0.30                   # the driver's vddp line, over the leftmost of its vddp contacts
NWR = P2[1] + 0.31                     # n-well right edge (NW.c)
XG2 = NWR                              # the gap's gate pads (sae, wlb) and the sae line, midway between the strips
N2 = (11.27, 11.87)                    # WL driver NMOS strip, 0.31 from the n-well (NW.d): 0.60 for the NOR2's two, 0.30 at the first stage
XVSS2 = N2[1] + 0.27                   # vss line between the driver NMOS and the clamp
N3 = (N2[1] + 0.54, N2[1] + 1.64)      # clamp NMOS strip: two fingers of 1.10 (W = 2.20) on a shared wl contact; gates 0.18 from the driver's (Gat.b)
XNRDY = N3[1] + 0.22                   # nrdy line, over the clamp's gate contact (Cnt.e 0.14)
W = NWR + 3.29                         # decoder width, 14.25 (1.20 more than the inverter driver's): the n-well ends 3.29 from this edge (NW.b1 1.80 to the array's vdda n-well)
XSAE = (XG2, 12.60, 7.10)              # the sae line: up the rows, beside the predecoder outputs (from the first jog channel down), to its pin
XOUT = [7.10 + 0.58 * k for k in range(9)]  # predecoder output tracks (below row 0 only), 0.38 apart to cut their coupling


def via1(cell, xc, yc, pad="h"):
    """One 0.19 um Via1 (V1.a) centred at (xc, yc) with Metal2 over it (0.05 end caps along y, Mn.c1) and a Metal1
    pad under it: "h" 0.40 x 0.23, "v" 0.23 x 0.40 (area 0.092, M1.d; V1.c1 end caps), None where a 0.21 run covers it."""
    box(cell, VIA1, xc - 0.095, yc - 0.095, xc + 0.095, yc + 0.095)
    if pad == "h":
        box(cell, METAL1, xc - 0.20, yc - 0.115, xc + 0.20, yc + 0.115)
    elif pad == "v":
        box(cell, METAL1, xc - 0.115, yc - 0.20, xc + 0.115, yc + 0.20)
    box(cell, METAL2, xc - 0.10, yc - 0.145, xc + 0.10, yc + 0.145)


def hbar(cell, x0, x1, yc, h=0.16):
    # Metal1 run along x, flush with contacts at yc (M1.c1: end caps along x)
    box(cell, METAL1, x0, yc - h / 2, x1, yc + h / 2)


def stack(cell, x0, x1, yb, n, contacts, pmos=False, xcs=None):
    """One MOS strip on its side: Activ x0..x1 (the width), levels yb + k * P for k = 0 .. 2n (contacts at even
    k, gates at odd k, drawn by the caller). contacts: the even levels that get contacts (others are left as
    bare diffusion between two gates of a series stack). Returns the contact x positions."""
    box(cell, ACTIV, x0, yb - 0.15, x1, yb + 2 * n * P + 0.15)       # 0.07 past the end contacts (Cnt.c)
    if xcs is None:
        m = max(1, int((x1 - x0 - 0.14 + 0.20) // 0.36))
        span = (m - 1) * 0.36
        xcs = [snap((x0 + x1) / 2 - span / 2 + 0.36 * i) for i in range(m)]
    for k in contacts:
        for xc in xcs:
            cont(cell, xc, yb + k * P)
        hbar(cell, xcs[0] - 0.13, xcs[-1] + 0.13, yb + k * P)
    if pmos:
        # pSD 0.30 past the gates along x (pSD.i), 0.18 past the strip along y (pSD.c)
        box(cell, PSD, x0 - 0.30, yb - 0.33, x1 + 0.30, yb + 2 * n * P + 0.33)
    return xcs


def gate(cell, x0, x1, yc):
    # Gate poly along x, L = 0.13, from x0 to x1 (the callers give the 0.18 end caps, Gat.c)
    box(cell, GATPOLY, x0, yc - 0.065, x1, yc + 0.065)


def gate_pad(cell, xc, yc):
    # 0.30 x 0.30 poly pad with its contact (Cnt.d 0.07) and Metal1 end caps along x
    box(cell, GATPOLY, xc - 0.15, yc - 0.15, xc + 0.15, yc + 0.15)
    cont(cell, xc, yc)
    hbar(cell, xc - 0.13, xc + 0.13, yc)


def sub_tie(cell, xn, yb):
    # Substrate tie at yb + 0.105 .. 0.405 (Activ 0.45 x 0.30, Act.d) with its Via1 on the vss line
    box(cell, ACTIV, xn - 0.225, yb + 0.105, xn + 0.225, yb + 0.405)
    box(cell, PSD, xn - 0.40, yb, xn + 0.35, yb + 0.435)            # 0.18 from the strip above (pSD.d), area 0.33 (pSD.k)
    cont(cell, xn, yb + 0.255)
    via1(cell, xn, yb + 0.255)


def well_tie(cell, xp, yc):
    # N-well tie centred at yc: N+ Activ (no pSD) 0.45 x 0.30, 0.03 from the PMOS strip's pSD (pSD.d1), Via1 on vddp
    box(cell, ACTIV, xp - 0.225, yc - 0.15, xp + 0.225, yc + 0.15)
    cont(cell, xp, yc)
    via1(cell, xp, yc)


class Lines:
    # Metal2 lines along y: each is drawn from its lowest to its highest tap (Via1), with the end caps of via1
    def __init__(self):
        self.taps = {}

    def tap(self, name, x, y):
        self.taps.setdefault(name, [x, []])[1].append(y)

    def draw(self, cell):
        for name, (x, ys) in self.taps.items():
            box(cell, METAL2, x - 0.10, min(ys) - 0.145, x + 0.10, max(ys) + 0.145)


# ---- a word-line row: y from the WL edge (0) to the vddp edge (CH) ----
L0 = 0.255          # the substrate tie's contact: its Activ 0.105 from the row edge (Act.b 0.21 to the mirrored row)
K0 = L0 + 2 * P     # first contact level of the NOR2 stack (0.765); inputs at K0 + P (b) and K0 + 3P (a)
XPAD = 4.85         # NOR2 input pads, 0.20 left of N1: their Metal1 0.24 from the strip's
XG1 = 8.03          # first stage's gate contact, between the NOR2's and the driver's PMOS strips
LD = 0.61           # the driver's and the clamp's first contact level: their vss and wl runs 0.185 above the wl strap (M1.b)
YS = LD + 4 * P + 0.285   # first stage's gate: 0.07 above the driver strips' top (Gat.d), so their vddp and vss contacts span them
YW = YS + P         # first stage's wlb contacts
YNRDY = 2.05        # the clamp's gate contact: its Via1 pad 0.20 above the upper vss run (M1.b)


def make_wlrow():
    """certa_wlrow: NOR2 (row select), first stage, WL driver (NOR2 of wlb and sae), WL clamp. The n-well tie is
    placed by the top cell (not in the top row). The driver strips carry, bottom to top, the gates sae, wlb and
    sel along x: PMOS [wl] sae [m] wlb [vddp] sel [wlb] (the spice stack: sae next to wl, wlb next to vddp), NMOS
    [vss] sae [wl] wlb [vss] sel [wlb]; the clamp [vss] nrdy [wl] nrdy [vss]. The wl strap runs under the driver
    NMOS and the clamp, from the PMOS's wl contacts to the right edge, and rises past the clamp to the wl run."""
    c = gdstk.Cell("certa_wlrow")
    sub_tie(c, XVSS1, 0.0)
    # NOR2: NMOS [vss] b [sel] a [vss]; PMOS [sel] b [m] a [vddp] (spice: a next to vddp, b next to sel)
    xn = stack(c, *N1, K0, 2, (0, 2, 4))
    stack(c, P1X, P1X + 1.20, K0, 2, (0, 4), pmos=True, xcs=[XVDP1, XVDP1 + 0.36, XVDP1 + 0.72])
    for k in (0, 4):
        via1(c, XVSS1, K0 + k * P, "v")
    via1(c, XVDP1, K0 + 4 * P)
    for k in (1, 3):
        gate_pad(c, XPAD, K0 + k * P)
        gate(c, XPAD, P1X + 1.20 + 0.18, K0 + k * P)
    # sel: NMOS middle contact, down the N-P gap to the PMOS's sel contacts, on and up to the first stage's gate
    hbar(c, xn[0] - 0.13, 5.86, K0 + 2 * P)
    box(c, METAL1, 5.70, K0 - 0.08, 5.86, K0 + 2 * P + 0.08)
    hbar(c, 5.70, XG1 + 0.08, K0)
    box(c, METAL1, XG1 - 0.13, K0 - 0.08, XG1 + 0.13, YS + 0.08)      # as wide as the pad's Metal1: no notch (M1.b)
    gate_pad(c, XG1, YS)
    gate(c, XG1, N2[0] + 0.30 + 0.18, YS)                            # first stage gate across both narrow parts
    # driver PMOS, W = 2.40 each of the stack of two; the first stage's 0.60 at the right end runs on past sel
    box(c, ACTIV, P2[0], LD - 0.15, P2[1], LD + 4 * P + 0.15)
    box(c, ACTIV, P2[1] - 0.60, LD - 0.15, P2[1], YW + 0.15)
    xp = [snap(P2[0] + 0.30 + 0.36 * i) for i in range(6)]
    for k in (0, 4):                                                  # wl and vddp across the strip; m (k = 2) bare
        for x in xp:
            cont(c, x, LD + k * P)
        hbar(c, xp[0] - 0.13, xp[-1] + 0.13, LD + k * P)
    via1(c, XVDP2, LD + 4 * P, "v")
    cont(c, P2[1] - 0.30, YW)
    box(c, PSD, 7.80, LD - 0.33, P2[1] + 0.30, CH)                   # joins the NOR2's pSD, and the mirrored row's at CH (pSD.b)
    # driver NMOS, 0.60 each for sae and wlb on a shared wl contact; the first stage's 0.30 at the left end
    box(c, ACTIV, N2[0], LD - 0.15, N2[1], LD + 4 * P + 0.15)
    box(c, ACTIV, N2[0], LD - 0.15, N2[0] + 0.30, YW + 0.15)
    xm = snap((N2[0] + N2[1]) / 2)
    for k in (0, 2, 4):
        cont(c, xm, LD + k * P)
    cont(c, N2[0] + 0.15, YW)
    # the driver's gates along x across both strips: sae (LD + P) and wlb (LD + 3P), pads in the gap between them
    for k in (1, 3):
        gate(c, P2[0] - 0.18, N2[1] + 0.18, LD + k * P)
    box(c, GATPOLY, XG2 - 0.15, LD + P - 0.15, XG2 + 0.15, LD + P + 0.15)
    cont(c, XG2, LD + P)
    via1(c, XG2, LD + P, "v")                                         # on the sae line
    gate_pad(c, XG2, LD + 3 * P)
    box(c, METAL1, XG2 - 0.13, LD + 3 * P - 0.08, XG2 + 0.13, YW + 0.08)   # wlb up to the first stage's wlb contacts
    hbar(c, P2[1] - 0.30 - 0.13, N2[0] + 0.15 + 0.13, YW)
    # clamp: [vss] nrdy [wl] nrdy [vss], two fingers of 1.10; its gates join in a poly bar past the strip, up to a
    # contact under nrdy above the upper vss run
    xc = stack(c, *N3, LD, 2, (0, 2, 4))
    for k in (1, 3):
        gate(c, N3[0] - 0.18, XNRDY + 0.15, LD + k * P)
    box(c, GATPOLY, XNRDY - 0.15, LD + P - 0.065, XNRDY + 0.15, YNRDY + 0.15)
    cont(c, XNRDY, YNRDY)
    via1(c, XNRDY, YNRDY)
    # vss: the driver NMOS's and the clamp's outer contacts, on the vss line between them
    for k in (0, 4):
        box(c, METAL1, xm - 0.13, LD + k * P - 0.105, xc[-1] + 0.13, LD + k * P + 0.105)
        via1(c, XVSS2, LD + k * P, None)
    # wl: the driver NMOS's and the clamp's middle contacts, down past the clamp to the strap; the strap from the
    # PMOS's wl contacts to the right edge at the array's WL strap
    hbar(c, xm - 0.13, N3[1] + 0.34, LD + 2 * P)
    box(c, METAL1, N3[1] + 0.18, WLM[0], N3[1] + 0.34, LD + 2 * P + 0.08)   # 0.23 from the vss runs' ends (M1.b)
    box(c, METAL1, xp[0] - 0.13, WLM[0], xp[0] + 0.13, LD + 0.08)
    box(c, METAL1, xp[0] - 0.13, WLM[0], W, WLM[1])
    # n-well over both PMOS strips, the full row height (joins the rows above and below)
    box(c, NWELL, NWL, 0.0, NWR, CH)
    return c


# ---- predecoder gates in bands: NMOS strip ending at N1[1], PMOS strip from P1X, inputs on pads at the left ----
NLEV = {"inv": 1, "inv2": 2, "nand2": 2, "nand3": 3, "nor2": 2}
BG = 0.36           # Activ gap between bands: their PMOS pSD meet (0.18 each, pSD.b), facing Via1 pads 0.26 apart (M1.b)
Y0T = K0            # first contact level above a band's edge with ties under the stack (as in a row)
Y0 = BG / 2 + 0.15  # without ties


def band_height(kind, tie):
    # the stack, with the ties under it or not, and half the gap to the next band on both sides
    return (Y0T if tie else Y0) + 2 * NLEV[kind] * P + 0.15 + BG / 2


def band_gate(top, lines, kind, yb, wn, wp, ins, outs, tie):
    """One gate in a band starting at yb; tie: a substrate and an n-well tie under the stack (every few bands:
    LU.a, LU.b 20 um). kind: inv, inv2 (two inverters on a shared supply contact), nand2, nand3, nor2.
    ins: (line name, x) of each input in the spice order (a, b, c; inv2: the lower, then the upper inverter).
    outs: the (line name, x) output tracks (inv2: two; nor2: none)."""
    if tie:
        sub_tie(top, XVSS1, yb)
        well_tie(top, XVDP1, yb + 0.255)
        lines.tap("vss", XVSS1, yb + 0.255)
        lines.tap("vddp", XVDP1, yb + 0.255)
    y0 = yb + (Y0T if tie else Y0)
    n = NLEV[kind]
    nx = (N1[1] - wn, N1[1])
    px = (P1X, P1X + wp)
    if kind == "inv":
        nc, pc, glev = (0, 2), (0, 2), {1: ins[0]}
    elif kind == "inv2":
        nc, pc, glev = (0, 2, 4), (0, 2, 4), {1: ins[0], 3: ins[1]}   # outputs at 0 and 4, the supplies shared at 2
    elif kind == "nor2":
        nc, pc, glev = (0, 2, 4), (0, 4), {1: ins[1], 3: ins[0]}      # b next to the output in the PMOS stack
    else:
        nc = (0, 2 * n)                                               # series NMOS: output at 0, vss at the top
        pc = tuple(range(0, 2 * n + 1, 2))                            # parallel PMOS: output and vddp alternate
        glev = {2 * i + 1: ins[i] for i in range(n)}                  # a next to the output (spice order)
    xn = stack(top, *nx, y0, n, nc)
    xp = stack(top, *px, y0, n, pc, pmos=True, xcs=[XVDP1] if wp < 1.0 else [XVDP1, XVDP1 + 0.36, XVDP1 + 0.72])
    xpad = nx[0] - 0.35
    for k, (name, xin) in glev.items():
        gate_pad(top, xpad, y0 + k * P)
        gate(top, xpad, px[1] + 0.18, y0 + k * P)
        x1 = max(xpad + 0.13, xin + 0.145)
        box(top, METAL1, min(xin - 0.145, x1 - 0.45), y0 + k * P - 0.105, x1, y0 + k * P + 0.105)   # area 0.094 or more (M1.d)
        via1(top, xin, y0 + k * P, None)
        lines.tap(name, xin, y0 + k * P)

    def supply(x, k, name):
        via1(top, x, y0 + k * P, "v")
        lines.tap(name, x, y0 + k * P)

    xr = px[1] + 0.05                                                 # output riser right of the PMOS strip
    ylev = []
    if kind == "inv":
        supply(XVSS1, 0, "vss")
        supply(XVDP1, 0, "vddp")
        ylev = [y0 + 2 * P]
    elif kind == "inv2":
        supply(XVSS1, 2, "vss")
        supply(XVDP1, 2, "vddp")
        ylev = [y0, y0 + 4 * P]
    elif kind == "nor2":
        for k in (0, 4):
            supply(XVSS1, k, "vss")
        supply(XVDP1, 4, "vddp")
        hbar(top, xn[0] - 0.13, 5.86, y0 + 2 * P)
        box(top, METAL1, 5.70, y0 - 0.08, 5.86, y0 + 2 * P + 0.08)
        hbar(top, 5.70, xp[0], y0)
    else:
        supply(XVSS1, 2 * n, "vss")
        for k in range(2, 2 * n + 1, 4):
            supply(XVDP1, k, "vddp")
        hbar(top, xn[0] - 0.13, xr + 0.16, y0)
        for k in range(4, 2 * n + 1, 4):
            hbar(top, xp[0] - 0.13, xr + 0.16, y0 + k * P)
            box(top, METAL1, xr, y0 - 0.08, xr + 0.16, y0 + k * P + 0.08)
        ylev = [y0]
    for yo, (name, xo) in zip(ylev, outs):
        box(top, METAL1, xn[0] - 0.13, yo - 0.105, xo + 0.145, yo + 0.105)
        via1(top, xo, yo, None)
        lines.tap(name, xo, yo)
    # n-well 0.31 past the PMOS strip (NW.c), 0.405 past a tie (NW.e); the bands' wells overlap
    box(top, NWELL, NWL, yb - 0.30, px[1] + 0.31, yb + band_height(kind, tie) + 0.30)


def jog(top, lines, name, x_from, x_to, y, from_name=None):
    # Metal1 jog along x between two Metal2 lines at y (a 0.21 run, Via1 at both ends)
    box(top, METAL1, min(x_from, x_to) - 0.145, y - 0.105, max(x_from, x_to) + 0.145, y + 0.105)
    via1(top, x_from, y, None)
    via1(top, x_to, y, None)
    lines.tap(from_name or name, x_from, y)
    lines.tap(name, x_to, y)


def main():
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--out", default="build/gds/certa_rowdec.gds")
    a = ap.parse_args()

    row = make_wlrow()
    make_wlrow.cell = row
    top = gdstk.Cell("certa_rowdec")
    lines = Lines()
    # Bus lines to the rows. Below row 0 (from the jog channel up through the dummy loads and the rwl row) they
    # sit side by side on tracks 2-9, with vss (the rwl row's pb input) on 0 and par_n on 1. Tracks 0 and 1 are
    # free above the rwl row's inputs, so pa0_n and pb0_n jog onto them there, and each pa line (they carry
    # wle's edge) has a free track or a pb line that ends lower beside it up the rows: pa2_n beside pa3_n took
    # 11.9 fF of the 23.9 fF on pa3_n, and pb3_n beside it 9.4 fF of 21.6.
    lo = {"vss_r": XB[0], "par_n": XB[1], "pb3_n": XB[2], "pb1_n": XB[3], "pa1_n": XB[4], "pa0_lo": XB[5],
          "pa2_n": XB[6], "pb2_n": XB[7], "pb0_lo": XB[8], "pa3_n": XB[9]}
    bus = dict(lo, pa0_n=XB[0], pb0_n=XB[1])
    # jogs between the rwl row's inputs and row 0's, in the free Metal1 band about their shared vddp edge
    YJOG = {"pa0": wl_edge("rwl") + 2.10, "pb0": wl_edge("rwl") + 2.90}
    def place_row(y_edge, mirrored, a_name, b_name):
        # a row with its WL edge at y_edge; mirrored rows grow downwards. Input stubs: b at K0 + P, a at K0 + 3P
        cell = row
        if mirrored:
            top.add(gdstk.Reference(cell, (0, snap(y_edge)), x_reflection=True))
        else:
            top.add(gdstk.Reference(cell, (0, snap(y_edge))))
        s = -1 if mirrored else 1
        for lev, name in ((K0 + P, b_name), (K0 + 3 * P, a_name)):
            yc = y_edge + s * lev
            xin = bus[name]
            box(top, METAL1, xin - 0.145, yc - 0.105, XPAD + 0.13, yc + 0.105)
            via1(top, xin, yc, None)
            lines.tap(name, xin, yc)
        well_tie(top, XVDP1, y_edge + s * 0.255)
        lines.tap("sae", XSAE[0], y_edge + s * (LD + P))                # the row's sae pad (Via1 in the row)
        y0, y1 = sorted((y_edge + s * WLM[0], y_edge + s * WLM[1]))
        return y0, y1

    # word-line rows in pairs on a shared WL edge, the even row mirrored, as the array's rows
    wl_pins = {}
    for r in range(ROWS):
        wl_pins[f"wl{r}"] = place_row(wl_edge(r), r % 2 == 0, f"pa{r % 4}_n", f"pb{r // 4}_n")
    ytop = wl_edge(ROWS - 1) + CH
    for name, x in (("vss", XVSS1), ("vddp", XVDP1), ("vddp2", XVDP2), ("vss2", XVSS2), ("nrdy", XNRDY), ("sae", XSAE[0])):
        lines.tap(name, x, ytop - 0.30)
    # the first stage's PMOS is 0.22 from a row's vddp edge: the n-well runs on across the twist strips' gaps
    # and 0.10 past the top row's vddp edge (NW.c 0.31); the Metal2 lines run on across the gaps
    for t in TWIST_AFTER:
        box(top, NWELL, NWL, wl_edge(t) + CH, NWR, wl_edge(t + 1) - CH)
    box(top, NWELL, NWL, ytop, NWR, ytop + 0.10)
    # the rwl row: the same row, pa = par_n and pb = vss, upright at YRWL (its vddp edge is row 0's)
    wl_pins["rwl"] = place_row(wl_edge("rwl"), False, "par_n", "vss_r")
    for name, (y0_, y1_) in wl_pins.items():
        assert abs((y0_ + y1_) / 2 - ARRAY_WL[name]) < 1e-6, (name, y0_, y1_)
    for n in ("pa0", "pb0"):
        jog(top, lines, f"{n}_n", lo[f"{n}_lo"], bus[f"{n}_n"], YJOG[n], from_name=f"{n}_lo")
    # the dummy loads start 0.05 below the rwl row's WL edge: their pSD 0.33 from its driver's (pSD.b 0.31)
    y = wl_edge("rwl") - 0.05

    # dummy NOR2 loads on par_n (b = vddp), under the rwl row
    for i in range(3):
        y -= band_height("nor2", i == 0)
        band_gate(top, lines, "nor2", y, 0.30, 1.20, (("par_n", bus["par_n"]), ("vddp_t2", XB[10])), (), i == 0)
    # jog channel: predecoder output tracks to the bus; the driver column's vddp and vss lines to the main ones
    jogs = [("par_n", XOUT[8], XB[1], "par_o")]
    lo_name = lambda n: n.replace("0_n", "0_lo")
    jogs += [(lo_name(f"pa{i}_n"), XOUT[4 + i], lo[lo_name(f"pa{i}_n")], f"pa{i}_o") for i in (3, 2, 1, 0)]
    jogs += [(lo_name(f"pb{i}_n"), XOUT[i], lo[lo_name(f"pb{i}_n")], f"pb{i}_o") for i in (3, 2, 1, 0)]
    y -= 0.40
    # vddp: the driver column's line and the dummy loads' tie line (track 10) on the main one; vss likewise, with
    # the rwl row's pb input (track 0)
    for names, xs in ((("vddp2", "vddp", "vddp_t2"), (XVDP2, XVDP1, XB[10])),
                      (("vss2", "vss", "vss_r"), (XVSS2, XVSS1, XB[0]))):
        box(top, METAL1, min(xs) - 0.145, y - 0.105, max(xs) + 0.145, y + 0.105)
        for name, x in zip(names, xs):
            via1(top, x, y, None)
            lines.tap(name, x, y)
        if "vddp2" in names:
            # sae: from the rows' gap column to its track right of the predecoder outputs, beside the vddp jog
            jog(top, lines, "sae_lo", XSAE[0], XSAE[1], y, from_name="sae")
        y -= 0.46
    for name, x_from, x_to, other in jogs:
        jog(top, lines, name, x_from, x_to, y, from_name=other)
        y -= 0.46
    # rle: up track 10 from the bottom edge (free below the dummy loads' tie line), onto track 2 (free above pa1's
    # band) down to the replica NAND3's input: an input track must lie left of a NAND3's pads
    jog(top, lines, "rle", XB[10], XB[2], y, from_name="rle_lo")
    y -= 0.46
    y -= 0.10

    # predecoder NAND3s (wle in each) and NAND2s, and the replica path's NAND3 (rle, inputs b, c tied to vddp)
    inx = {"vddp_t": XB[0], "wle": XB[1], "rle": XB[2]}
    for k in range(4):
        inx[f"a{k}"] = XB[2 + 2 * k]
        inx[f"ab{k}"] = XB[3 + 2 * k]
    nands = [("par_o", "nand3", ("rle", "vddp_t", "vddp_t"), XOUT[8])]
    # pa3's NAND3 lowest: the farthest row's line is then also the longest one (row 15 the worst address)
    nands += [(f"pa{i}_o", "nand3", ("wle", "a1" if i & 2 else "ab1", "a0" if i & 1 else "ab0"), XOUT[4 + i]) for i in (0, 1, 2, 3)]
    nands += [(f"pb{i}_o", "nand2", ("a3" if i & 2 else "ab3", "a2" if i & 1 else "ab2"), XOUT[i]) for i in (3, 2, 1, 0)]
    for i, (name, kind, ins, xo) in enumerate(nands):
        tie = i % 4 == 0                                              # ties in every fourth band (LU.a, LU.b)
        y -= band_height(kind, tie)
        band_gate(top, lines, kind, y, 1.80 if kind == "nand3" else 0.60, 0.60, [(s, inx[s]) for s in ins],
                  [(name, xo)], tie)
    # jog channel: the address complements to their input tracks; vddp for the replica NAND3's tied inputs
    y -= 0.40
    jog(top, lines, "vddp_t", XVDP1, inx["vddp_t"], y, from_name="vddp")
    y -= 0.46
    for k in range(4):
        jog(top, lines, f"ab{k}", XOUT[k], inx[f"ab{k}"], y, from_name=f"ab{k}_o")
        y -= 0.46
    y -= 0.10
    # address inverters, two a band on a shared supply contact
    for k in (2, 0):
        tie = k == 2
        y -= band_height("inv2", tie)
        band_gate(top, lines, "inv2", y, 0.30, 0.60, [(f"a{k}", inx[f"a{k}"]), (f"a{k + 1}", inx[f"a{k + 1}"])],
                  [(f"ab{k}_o", XOUT[k]), (f"ab{k + 1}_o", XOUT[k + 1])], tie)

    # not-ready inverter on vdd: its PMOS strip in its own n-well at the left, 1.80 from the vddp wells (NW.b1)
    y -= band_height("inv", True)
    yb = y
    sub_tie(top, XVSS1, yb)
    lines.tap("vss", XVSS1, yb + 0.255)
    y0 = yb + K0
    XRP = (2.70, 3.90)
    XVDD = 3.52
    stack(top, *XRP, y0, 1, (0, 2), pmos=True, xcs=[2.85, 3.21, 3.57])
    stack(top, N1[1] - 0.60, N1[1], y0, 1, (0, 2))
    via1(top, XVSS1, y0, "v")
    lines.tap("vss", XVSS1, y0)
    via1(top, XVDD, y0, "v")
    lines.tap("vdd", XVDD, y0)
    gate_pad(top, 2.35, y0 + P)
    gate(top, 2.35, N1[1] + 0.18, y0 + P)
    box(top, METAL1, XB[0] - 0.145, y0 + P - 0.105, 2.35 + 0.13, y0 + P + 0.105)
    via1(top, XB[0], y0 + P, None)
    lines.tap("ready", XB[0], y0 + P)
    box(top, METAL1, 2.72, y0 + 2 * P - 0.105, XNRDY + 0.145, y0 + 2 * P + 0.105)
    via1(top, XNRDY, y0 + 2 * P, None)
    lines.tap("nrdy", XNRDY, y0 + 2 * P)
    well_tie(top, XVDD, yb + 0.255)                                   # on vdd
    lines.tap("vdd", XVDD, yb + 0.255)
    box(top, NWELL, XRP[0] - 0.31, yb - 0.30, NWL - 1.80, yb + band_height("inv", True) + 0.13)   # 0.31 past P+ (NW.c)
    ybot = yb - 0.55

    # sae: under the not-ready inverter, from its track to its pin beside vddp's
    jog(top, lines, "sae_pin", XSAE[1], XSAE[2], yb + 0.30, from_name="sae_lo")   # its pin's line 1.0 long (Mn.d)

    # the inputs and supplies leave at the bottom edge (pin name, x, the line it ends)
    bottom = [("ready", XB[0], "ready"), ("wle", inx["wle"], "wle"), ("a0", inx["a0"], "a0"), ("a1", inx["a1"], "a1"),
              ("a2", inx["a2"], "a2"), ("a3", inx["a3"], "a3"), ("vdd", XVDD, "vdd"), ("rle", XB[10], "rle_lo"),
              ("vss", XVSS1, "vss"), ("vddp", XVDP1, "vddp"), ("sae", XSAE[2], "sae_pin")]
    for name, x, line in bottom:
        lines.tap(line, x, ybot + 0.145)
    lines.draw(top)

    # ports: wl and rwl on the right edge (Metal1, at the array's straps), the rest on Metal2 at the bottom edge
    for name, (y0_, y1_) in wl_pins.items():
        box(top, METAL1, W - 0.30, y0_, W, y1_)
        pin(top, name, W - 0.30, y0_, W, y1_)
    for name, x, _ in bottom:
        pin(top, name, x - 0.10, ybot, x + 0.10, ybot + 0.30, METAL2_PIN, METAL2_TEXT)

    out = pathlib.Path(a.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    lib = gdstk.Library(unit=1e-6, precision=1e-9)
    lib.add(top, *top.dependencies(True))
    lib.write_gds(str(out))
    print(f"{out}: {W:.2f} x {ytop - ybot:.2f} um: x 0 to {W:.2f}, y {ybot:.3f} to {ytop:.2f} (the array's frame; rows to {ytop:.2f}, n-well to {ytop + 0.10:.2f})")
    for name, (y0_, y1_) in wl_pins.items():
        print(f"  {name:5s} Metal1 x {W - 0.30:.2f} to {W:.2f}, y {y0_:.3f} to {y1_:.3f}")
    for name, x, _ in bottom:
        print(f"  {name:5s} Metal2 x {x - 0.10:.2f} to {x + 0.10:.2f}, y {ybot:.3f} to {ybot + 0.30:.3f}")


if __name__ == "__main__":
    main()
