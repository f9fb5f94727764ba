# Draws certa_array (16 x 16 6T cells, a replica column, precharge and equalise row) in IHP SG13G2 logic rules.
"""Writes build/gds/certa_array.gds, the layout that signoff/array.toml checks against spice/certa_array.sp.

One bitcell is drawn and placed by reference; odd rows are mirrored in y, so that two rows share the
vdda rail, the n-well strip and the pSD strip. Columns repeat at the cell's width. Names of rules are
those of the kit's layout rules (SG13G2 Layout Rules, cited as in the layout primer). Units: um.

    .venv/bin/python scripts/draw_array.py [--out build/gds/certa_array.gds]

Cell frame: x from -CW/2 to CW/2, y from 0 (word-line edge) to CH (vdda edge).
Bitcell, left half (the right half is its mirror in x, qb for q, blb for bl, gate R for gate L):
  NMOS Activ row: [bl] access (wl) [q] pull-down (gate L = qb) [vss] ... ; WL poly bar along the bottom
  PMOS Activ row: [q] pull-up (gate L) [vdda] ... ; n-well on vdda along the top, shared with the row above
  q bar (Metal1) joins q of both rows to gate R's contact; the qb bar, higher up, joins qb to gate L.
"""
import argparse
import pathlib
import gdstk

# GDS layers (layer, datatype), LR section 2
ACTIV, GATPOLY, CONT, PSD, NWELL = (1, 0), (5, 0), (6, 0), (14, 0), (31, 0)
METAL1, METAL1_PIN, METAL1_TEXT = (8, 0), (8, 2), (8, 25)
VIA1, METAL2, METAL2_PIN, METAL2_TEXT = (19, 0), (10, 0), (10, 2), (10, 25)

ROWS, COLS = 16, 16
CW = 2.98     # cell width: NWell 0.31 past the outer PMOS pads at +-1.18 (NW.c), so each cell holds its own enclosure
CH = 2.54     # cell height: WL edge to vdda edge, see the y levels below
TW = 0.70     # tap column: substrate tie with pSD 0.24 from the neighbours' N+ Activ (pSD.d), two Metal2 lines
PH = 2.30     # precharge row height: vddp n-well 1.90 above the cells' n-well (NW.b1 1.80) and 0.31 around P+ (NW.c)
# Tap columns sit after columns 3, 11 and 15: every device lies within 15 um of a tie (LU.a, LU.b 20 um).
# The third also shields the replica's rbl from blb15 with its vss and vdda lines: beside blb15, rbl fell
# on every read and coupled 5.72 fF into it (0.28 V off blb15's high side at slow); shielded, 0.16 fF.
TAPS_AFTER = (3, 11, 15)


def snap(v):
    # 5 nm grid (LR section 3.1)
    return round(v / 0.005) * 0.005


def box(cell, layer, x0, y0, x1, y1):
    # One rectangle in um, snapped to the grid
    cell.add(gdstk.rectangle((snap(x0), snap(y0)), (snap(x1), snap(y1)), layer=layer[0], datatype=layer[1]))


def cont(cell, xc, yc):
    # One 0.16 um contact (Cnt.a) centred at (xc, yc)
    box(cell, CONT, xc - 0.08, yc - 0.08, xc + 0.08, yc + 0.08)


def via1(cell, xc, yc):
    # One 0.19 um Via1 (V1.a) centred at (xc, yc)
    box(cell, VIA1, xc - 0.095, yc - 0.095, xc + 0.095, yc + 0.095)


def pin(cell, name, x0, y0, x1, y1, pin_layer=METAL1_PIN, text_layer=METAL1_TEXT):
    # A port: pin shape inside its metal, text on the metal's text purpose (never TEXT 63/0)
    box(cell, pin_layer, x0, y0, x1, y1)
    cell.add(gdstk.Label(name, (snap((x0 + x1) / 2), snap((y0 + y1) / 2)), layer=text_layer[0], texttype=text_layer[1]))


# ---- y levels of the bitcell (from the WL edge at y = 0) ----
WLP = (0.09, 0.39)     # WL poly bar: 0.18 from the mirrored row's bar (Gat.b); 0.30 tall holds a contact (Cnt.d 0.07)
WLM = (0.16, 0.32)     # WL Metal1 strap, flush with its contacts on two opposite sides (M1.c1)
NA = (0.75, 1.20)      # NMOS Activ, pull-down W = 0.45; gate L/R ends 0.18 below it (Gat.c) and 0.18 above the bar (Gat.b)
ACC = (0.75, 0.90)     # access channel W = 0.15 on the lower edge of the NMOS row
NC = 0.975             # contacts on the pull-down part, centred in W = 0.45
BLC = 0.825            # bl contact, centred in its 0.30 x 0.30 dog-bone pad
QBAR = (1.34, 1.50)    # q bar: its contact on gate R 0.14 above the NMOS Activ (Cnt.e)
QBBAR = (1.68, 1.84)   # qb bar: 0.18 above the q bar (M1.b)
NWY = 1.60             # n-well edge: 0.40 from the NMOS Activ (NW.d 0.31) and from the PMOS pads (NW.c 0.31)
PSDY = 1.775           # pSD edge: 0.30 below the PFET gate (pSD.i), 0.575 above the NFET gates (pSD.j 0.30)
PA = (2.075, 2.225)    # PMOS channel W = 0.15
PPAD = (2.00, 2.30)    # PMOS contact pads 0.30 x 0.30; 0.07 above the gate L pad (Gat.d), contacts 0.16 above the qb bar's contact (Cnt.e)
PC = 2.15              # PMOS contacts
VR = (2.46, 2.62)      # vdda Metal1 rail across the vdda edge, shared with the mirrored row; 0.18 above the q/qb stubs' end caps

# ---- x positions of the bitcell's left half (the right half mirrors them) ----
XGL = (-0.44, -0.31)   # gate L over the pull-down, L = 0.13; 0.62 between gates L and R for the two gap contacts
XGLP = (-0.81, -0.31)  # gate L over the pull-up, L = 0.50, inner edge aligned; 0.23 to the vdda contact
XQ = -0.63             # q contact on the NMOS row: 0.11 from gate L (Cnt.f), 0.14 from the access gate (dog-bone)
XACC = (-0.98, -0.85)  # access gate (word line), L = 0.13
XBL = -1.20            # bl contact and Metal2 bl line centre
XQP = -1.03            # q contact on the PMOS row: 0.14 from gate L (narrow device, primer)
XGC = -0.24            # gate L contact in the gap (qb bar); gate R's is at +0.24 (q bar); pads 0.18 apart (Gat.b)


def draw_nmos_half(c, s, replica=False):
    # NMOS half-row on side s (-1 left, +1 right, the constants being the left side's): bl pad, access gate, q, pull-down gate, up to the vss contact
    m = lambda x: -s * x
    lo = lambda a, b: (min(m(a), m(b)), max(m(a), m(b)))
    x0, x1 = lo(XBL - 0.15, XBL + 0.15)
    box(c, ACTIV, x0, BLC - 0.15, x1, BLC + 0.15)                  # bl dog-bone pad 0.30 x 0.30 (Cnt.c on a W = 0.15 device)
    x0, x1 = lo(XBL, XQ)
    box(c, ACTIV, x0, ACC[0], x1, ACC[1])                          # access channel strip
    x0, x1 = lo(XACC[1] + 0.07, 0.0 if not replica else 0.15)
    box(c, ACTIV, x0, NA[0], x1, NA[1])                            # pull-down part: starts 0.07 past the access gate (Gat.d)
    x0, x1 = lo(*XACC)
    box(c, GATPOLY, x0, WLP[0] if not replica else 0.09, x1, ACC[1] + 0.18)  # access gate: down into the WL bar, 0.18 end cap above (Gat.c)
    cont(c, m(XBL), BLC)
    cont(c, m(XQ), NC)
    x0, x1 = lo(*XGL)
    box(c, GATPOLY, x0, NA[0] - 0.18, x1, PSDY)                    # pull-down gate, 0.18 end cap below (Gat.c)
    # bl: Metal1 pad around Cont and Via1 (V1.c 0.01, end caps 0.05 above and below; area 0.095 > M1.d 0.09)
    x0, x1 = lo(XBL - 0.11, XBL + 0.11)
    box(c, METAL1, x0, BLC - 0.215, x1, BLC + 0.215)
    via1(c, m(XBL), BLC)
    x0, x1 = lo(XBL - 0.10, XBL + 0.10)
    if not replica or s < 0:
        box(c, METAL2, x0, 0.0, x1, CH)                            # bl line, 0.20 wide (Mn.a), Via1 enclosed by 0.005 (Mn.c)


def draw_vss(c):
    # vss contact between the pull-downs, Via1 on it to the column's vertical Metal2 vss line
    cont(c, 0.0, NC)
    box(c, METAL1, -0.12, 0.76, 0.12, 1.16)                        # area 0.096 (M1.d); 0.18 below the q bar (M1.b)
    via1(c, 0.0, NC)
    box(c, METAL2, -0.10, 0.0, 0.10, CH)                           # vss line


def draw_wells(c, psd=True):
    box(c, NWELL, -CW / 2, NWY, CW / 2, CH)                        # n-well strip, merged with the mirrored row's
    if psd:
        box(c, PSD, -CW / 2, PSDY, CW / 2, CH)                     # pSD strip over the PMOS row, to the cell edges (pSD.b)


def make_bitcell():
    c = gdstk.Cell("certa_bitcell")
    for s in (-1, 1):
        draw_nmos_half(c, s)
    draw_vss(c)
    box(c, GATPOLY, -CW / 2, WLP[0], CW / 2, WLP[1])               # WL poly bar, continuous along the row
    cont(c, 0.0, (WLM[0] + WLM[1]) / 2)                            # one WL strap contact a cell
    box(c, METAL1, -CW / 2, WLM[0], CW / 2, WLM[1])                # WL Metal1 strap
    # PMOS row: W = 0.15 channel, 0.30 x 0.30 pads at q, vdda, qb (dog bone, primer)
    box(c, ACTIV, XQP - 0.15, PA[0], -XQP + 0.15, PA[1])
    for x in (XQP, 0.0, -XQP):
        box(c, ACTIV, x - 0.15, PPAD[0], x + 0.15, PPAD[1])        # pads 0.07 from the L = 0.50 gates (Gat.d)
        cont(c, x, PC)
    # gates over the pull-ups: L = 0.50, 0.18 end caps past the channel (Gat.c)
    box(c, GATPOLY, XGLP[0], PA[0] - 0.18, XGLP[1], PA[1] + 0.18)
    box(c, GATPOLY, -XGLP[1], PA[0] - 0.18, -XGLP[0], PA[1] + 0.18)
    # gap contacts: gate L (qb) higher, gate R (q) lower; 0.30 x 0.30 poly pads (Cnt.d 0.07)
    gl_y = (QBBAR[0] + QBBAR[1]) / 2
    gr_y = (QBAR[0] + QBAR[1]) / 2
    box(c, GATPOLY, XGC - 0.15, gl_y - 0.15, XGC + 0.15, gl_y + 0.15)
    box(c, GATPOLY, XGL[0], gl_y - 0.15, XGL[1], PA[0] - 0.18)     # gate L line up to its pull-up part
    box(c, GATPOLY, -XGC - 0.15, gr_y - 0.15, -XGC + 0.15, gr_y + 0.15)
    box(c, GATPOLY, -XGL[1], gr_y - 0.15, -XGL[0], PA[0] - 0.18)   # gate R line up to its pull-up part
    cont(c, XGC, gl_y)
    cont(c, -XGC, gr_y)
    # q: NMOS stub up to the q bar, q bar to gate R's contact (0.05 end cap, M1.c1), PMOS stub down to the bar
    box(c, METAL1, XQ - 0.08, NC - 0.13, XQ + 0.08, QBAR[1])
    box(c, METAL1, XQP - 0.08, QBAR[0], -XGC + 0.13, QBAR[1])
    box(c, METAL1, XQP - 0.08, QBAR[0], XQP + 0.08, PC + 0.13)
    # qb: the same, mirrored, on the higher bar (0.18 from the q NMOS stub's edge, M1.b)
    box(c, METAL1, -XQ - 0.08, NC - 0.13, -XQ + 0.08, QBBAR[1])
    box(c, METAL1, XGC - 0.13, QBBAR[0], -XQP + 0.08, QBBAR[1])
    box(c, METAL1, -XQP - 0.08, QBBAR[0], -XQP + 0.08, PC + 0.13)
    # vdda: stub from the middle PMOS contact to the rail
    box(c, METAL1, -0.08, PC - 0.13, 0.08, VR[1])
    box(c, METAL1, -CW / 2, VR[0], CW / 2, VR[1])
    draw_wells(c)
    return c


def make_replica(on_rwl):
    # Replica cell: access (gate rwl or vss) and pull-down (gate vdda) of the bitcell's left half only
    c = gdstk.Cell("certa_replica_rwl" if on_rwl else "certa_replica_off")
    draw_nmos_half(c, -1, replica=True)
    draw_vss(c)
    gy = (WLM[0] + WLM[1]) / 2
    xg = (XACC[0] + XACC[1]) / 2
    box(c, GATPOLY, xg - 0.15, WLP[0], xg + 0.15, WLP[1])          # access gate pad where the bitcell has its WL bar
    cont(c, xg, gy)
    xend = 1.20 if on_rwl else 0.0
    box(c, METAL1, xg - 0.13, gy - 0.105, xend + 0.145, gy + 0.105)  # to the Via1 (V1.c 0.01 above and below, 0.05 end caps)
    via1(c, xend, gy)                                              # on rwl's Metal2 line (drawn in the top cell) or on vss's
    # pull-down gate up to a contact under the vdda rail; the pad meets its mirrored twin across the edge
    xp = (XGL[0] + XGL[1]) / 2
    box(c, GATPOLY, XGL[0], PSDY, XGL[1], CH)
    box(c, GATPOLY, xp - 0.15, VR[0] - 0.07, xp + 0.15, VR[1] + 0.07)
    cont(c, xp, (VR[0] + VR[1]) / 2)
    box(c, METAL1, XQ - 0.08, NC - 0.13, XQ + 0.08, 1.45)          # rq: Metal1 on its contact, area 0.097 (M1.d)
    box(c, METAL1, -CW / 2, VR[0], CW / 2, VR[1])                  # vdda rail passes
    draw_wells(c, psd=False)
    return c


def make_tap():
    # Tap column cell: substrate tie to vss, n-well tie to vdda; carries the WL bar and strap, the vdda rail
    c = gdstk.Cell("certa_tap")
    w = TW / 2
    box(c, GATPOLY, -w, WLP[0], w, WLP[1])
    box(c, METAL1, -w, WLM[0], w, WLM[1])
    # substrate tie: Activ 0.30 x 0.45 (Act.d), 0.21 above the WL bar; pSD 0.10 around it (pSD.c1, Cnt.g2), area 0.325 (pSD.k)
    box(c, ACTIV, -0.15, 0.60, 0.15, 1.05)
    box(c, PSD, -0.25, 0.50, 0.25, 1.15)
    cont(c, 0.0, 0.825)
    box(c, METAL1, -0.32, 0.675, 0.13, 0.975)                      # to the Via1 on vss (V1.c1 0.055 above and below)
    via1(c, -0.215, 0.825)
    box(c, METAL2, -0.315, 0.0, -0.115, CH)                        # vss line
    # n-well tie: N+ Activ (no pSD) across the vdda edge, shared with the mirrored row; 0.60 inside the well (NW.e)
    box(c, ACTIV, -0.15, VR[0] + 0.08 - 0.34, 0.15, VR[0] + 0.08 + 0.34)
    cont(c, 0.0, (VR[0] + VR[1]) / 2)
    box(c, METAL1, -w, VR[0], w, VR[1])
    box(c, METAL1, 0.05, VR[0] - 0.065, w, VR[1] + 0.065)          # rail widened under the Via1 (V1.c1 0.05)
    via1(c, 0.205, (VR[0] + VR[1]) / 2)
    box(c, METAL2, 0.105, 0.0, 0.305, CH)                          # vdda line, joins the rails of all row pairs
    box(c, NWELL, -w, NWY, w, CH)
    return c


# ---- precharge row (y from the array's top edge) ----
PRA = (0.61, 0.91)     # PMOS Activ W = 0.30: 0.31 inside the vddp n-well (NW.c)
PRC = 0.76             # contacts
PRG = 0.51             # gate pitch: 0.13 gate + 2 x 0.11 (Cnt.f) + 0.16 contact
PRBAR = (1.09, 1.39)   # pre_n poly bar, 0.18 above the Activ
PRJ = (0.20, 0.41)     # bl/blb jumper Metal1 to the Metal2 lines; 0.36 above the WL15 strap, 0.22 below the vddp stubs
PRR = (1.50, 1.80)     # vddp Metal1 rail (0.30 wide, not a wide line for M1.e)
PNW = (0.30, 2.15)     # vddp n-well: 1.90 from the cells' n-well (NW.b1 1.80), 0.24 past the tie (NW.e)


def make_precharge(replica=False):
    # Precharge and equalise: one Activ strip [vddp] xpa [bl] xpe [blb] xpb [vddp], gates on the pre_n bar
    c = gdstk.Cell("certa_prech_rep" if replica else "certa_prech")
    cx = [-1.5 * PRG, -0.5 * PRG, 0.5 * PRG, 1.5 * PRG]            # vddp, bl, blb, vddp
    gx = [-PRG, 0.0, PRG]                                          # xpa, xpe, xpb
    if replica:
        cx, gx = cx[:2], gx[:1]                                    # xpr: [vddp] gate [rbl]
    box(c, ACTIV, cx[0] - 0.15, PRA[0], cx[-1] + 0.15, PRA[1])     # 0.34 past the outer gates (Act.c)
    for x in cx:
        cont(c, x, PRC)
    for x in gx:
        box(c, GATPOLY, x - 0.065, PRA[0] - 0.18, x + 0.065, PRBAR[0])   # L = 0.13, 0.18 end cap below (Gat.c), up into the bar
    box(c, GATPOLY, -CW / 2, PRBAR[0], CW / 2, PRBAR[1])
    for x in (cx[0], cx[-1]) if not replica else (cx[0],):
        box(c, METAL1, x - 0.08, PRC - 0.13, x + 0.08, PRR[1])     # vddp stubs up to the rail, over the bar
    box(c, METAL1, -CW / 2, PRR[0], CW / 2, PRR[1])
    sides = ((-1, cx[1]),) if replica else ((-1, cx[1]), (1, cx[2]))
    for s, x in sides:
        box(c, METAL1, x - 0.08, PRJ[0], x + 0.08, PRC + 0.13)     # bl/blb stub down to the jumper
        x0, x1 = sorted((x + s * -0.08, s * 1.35))
        box(c, METAL1, x0, PRJ[0], x1, PRJ[1])                     # jumper, 0.055 past the Via1 (V1.c1)
        via1(c, s * 1.20, (PRJ[0] + PRJ[1]) / 2)
        box(c, METAL2, s * 1.20 - 0.10, 0.0, s * 1.20 + 0.10, PH)  # bl/blb line continues to the row's top edge
    box(c, NWELL, -CW / 2, PNW[0], CW / 2, PNW[1])
    box(c, PSD, -CW / 2, PRA[0] - 0.30, CW / 2, PRA[1] + 0.30)    # 0.30 past the gates (pSD.i)
    return c


def make_prech_tap():
    # vddp n-well tie under the vddp rail; the pre_n bar and the rail pass
    c = gdstk.Cell("certa_prech_tap")
    w = TW / 2
    box(c, GATPOLY, -w, PRBAR[0], w, PRBAR[1])
    box(c, ACTIV, -0.15, 1.46, 0.15, 1.91)                         # 0.07 above the bar (Gat.d), 0.30 x 0.45 (Act.d)
    cont(c, 0.0, 1.685)
    box(c, METAL1, -w, PRR[0], w, PRR[1])
    box(c, NWELL, -w, PNW[0], w, PNW[1])
    return c


def main():
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--out", default="build/gds/certa_array.gds")
    a = ap.parse_args()

    bit, tap = make_bitcell(), make_tap()
    rep_on, rep_off = make_replica(True), make_replica(False)
    pre, pre_rep, pre_tap = make_precharge(), make_precharge(True), make_prech_tap()
    top = gdstk.Cell("certa_array")

    # column slots from the row decoder's side (x = 0) outwards; the replica column is the farthest
    slots, x = [], 0.0
    for col in range(COLS):
        slots.append(("bit", col, x + CW / 2))
        x += CW
        if col in TAPS_AFTER:
            slots.append(("tap", None, x + TW / 2))
            x += TW
    slots.append(("rep", None, x + CW / 2))
    x += CW
    width = x
    xrep = slots[-1][2]

    def place(cell, xc, row):
        # even rows upright (WL edge at the bottom), odd rows mirrored in y (vdda edge shared with the row below)
        if row % 2 == 0:
            top.add(gdstk.Reference(cell, (snap(xc), snap(row * CH))))
        else:
            top.add(gdstk.Reference(cell, (snap(xc), snap((row + 1) * CH)), x_reflection=True))

    for row in range(ROWS):
        for kind, col, xc in slots:
            cell = {"bit": bit, "tap": tap, "rep": rep_on if row < 3 else rep_off}[kind]
            place(cell, xc, row)
    ytop = ROWS * CH
    for kind, col, xc in slots:
        cell = {"bit": pre, "tap": pre_tap, "rep": pre_rep}[kind]
        top.add(gdstk.Reference(cell, (snap(xc), snap(ytop))))

    # vss bus below row 0 (Metal2, 0.25 below the bl lines' ends, Mn.b), fed by every vss line
    bus = (-0.55, -0.25)
    box(top, METAL2, 0.0, bus[0], xrep + 0.10, bus[1])
    for kind, col, xc in slots:
        xv = xc - 0.215 if kind == "tap" else xc
        box(top, METAL2, xv - 0.10, bus[0], xv + 0.10, 0.0)
    # rwl: Metal2 line over the replica's blb position, rows 0 to 2, to the array's bottom edge
    box(top, METAL2, xrep + 1.10, bus[0], xrep + 1.30, 3 * CH)
    # pre_n: the poly bar's contact at the decoder's side, left of column 0
    box(top, GATPOLY, -0.70, ytop + PRBAR[0], 0.0, ytop + PRBAR[1])
    cont(top, -0.50, ytop + 1.24)
    box(top, METAL1, -0.70, ytop + 1.16, -0.10, ytop + 1.32)       # area 0.096 (M1.d), 0.18 below the vddp rail's level

    # ports, on metal in the top cell
    for row in range(ROWS):
        y0, y1 = (row * CH + WLM[0], row * CH + WLM[1]) if row % 2 == 0 else ((row + 1) * CH - WLM[1], (row + 1) * CH - WLM[0])
        pin(top, f"wl{row}", 0.0, y0, 0.30, y1)
    for kind, col, xc in slots:
        if kind == "bit":
            pin(top, f"bl{col}", xc - 1.30, ytop + PH - 0.30, xc - 1.10, ytop + PH, METAL2_PIN, METAL2_TEXT)
            pin(top, f"blb{col}", xc + 1.10, ytop + PH - 0.30, xc + 1.30, ytop + PH, METAL2_PIN, METAL2_TEXT)
    pin(top, "rbl", xrep - 1.30, ytop + PH - 0.30, xrep - 1.10, ytop + PH, METAL2_PIN, METAL2_TEXT)
    pin(top, "rwl", xrep + 1.10, bus[0], xrep + 1.30, bus[0] + 0.30, METAL2_PIN, METAL2_TEXT)
    pin(top, "pre_n", -0.70, ytop + 1.16, -0.40, ytop + 1.32)
    pin(top, "vddp", 0.0, ytop + PRR[0], 0.30, ytop + PRR[1])
    pin(top, "vss", 0.0, bus[0], 0.30, bus[1], METAL2_PIN, METAL2_TEXT)
    xt = slots[[k for k, _, _ in slots].index("tap")][2]
    pin(top, "vdda", xt + 0.105, 0.0, xt + 0.305, 0.30, METAL2_PIN, METAL2_TEXT)

    out = pathlib.Path(a.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    lib = gdstk.Library(unit=1e-6, precision=1e-9)
    lib.add(top, *top.dependencies(True))
    lib.write_gds(str(out))
    print(f"{out}: {width:.2f} x {ytop + PH:.2f} um (cell {CW} x {CH} um)")


if __name__ == "__main__":
    main()
