# Draws certa_array (16 x 16 6T cells, a replica column, dummy rows, twisted bitline pairs, precharge and equalise row) in IHP SG13G2 logic rules.
"""Writes build/gds/certa_array.gds, the layout that signoff/array.toml checks against spice/certa_array.sp.

One bitcell is drawn and placed by reference. Rows come in pairs that share their word-line edge (even
rows mirrored in y, WL edge at the top; odd rows upright), so every data WL has the mirrored WL of its pair
beside it, rows 0 and 15 too; pairs share their vdda edge (rail, n-well strip, pSD strip) with the next
pair. Columns repeat at the cell's width, with 0.70 um tap gaps after columns 3, 11 and 15. Names of rules
are those of the kit's layout rules (SG13G2 Layout Rules, cited as in the layout primer). Units: um.

    .venv/bin/python scripts/draw_array.py [--out build/gds/certa_array.gds] [--k 3]

Cell frame: x from -CW/2 to CW/2, y from 0 (word-line edge) to CH (vdda edge).
Bitcell, left half (the right half is its mirror in x, qb for q, blb for bl, gate R for gate L):
  NMOS Activ row: [bl] access (wl) [q] pull-down (gate L = qb) [vss] ... ; WL poly bar along the bottom
  PMOS Activ row: [q] pull-up (gate L) [vdda] ... ; n-well on vdda along the top, shared with the row above
  q bar (Metal1) joins q of both rows to gate R's contact; the qb bar, higher up, joins qb to gate L.

Array, from the bottom (architecture, sections 10 and 11; design review, cases D4, D10, D15, D16):
  vss bus (Metal2), with a vss poly bar and Metal1 strap above it in the place of a mirrored WL, so that
  rwl has the neighbour an inner WL has; the replica's dummy row on rwl (16 dummy cells whose access gates
  are on rwl, the same count and length as a data WL; their bitline contacts open); data rows 0-15 with a
  twist strip after rows 3, 7 and 11; a dummy row with its WL on vss; the precharge and equalise row.
  Dummy cells hold q = 0 by a Metal1 tie of q to vss (no latch left to start half-way).
Twists: odd columns swap bl and blb in the middle strip, even columns in the first and third, so the top
quarter has every column's bl at x = -1.20 from the column's centre and blb at +1.20 (the pins). Along the
bitlines the quarters' coupling to a neighbour's line adds up to the same for bl and blb, with the dummy rows
and the precharge row counted in the end quarters; a cell in a swapped quarter is drawn mirrored in x, so
its q still sits on bl. In a strip one line crosses over on Metal3, the other runs across on Metal2 and
under the vss line on Metal1; an odd column, which twists once, carries in the first strip the other part
of a twist on each line as an open stub, so that every bitline has one of each, as an even column's.
Balance: the tap gaps hold one vss Metal2 line, 0.38 um from the bitlines on both sides, as far as a
neighbouring column's line; the decoder's side has the same vss line beside bl0; vdda joins its rails on a
Metal2 line at the decoder's side, beyond that vss line.

Floorplan (um, from the layout's lower left corner, which is its bounding box's; the script prints them):
  outer size 53.76 wide x 52.02 high (the first cut: 52.76 x 42.94).
  x: decoder-side strip 0 to 1.00 (vdda Metal2 line at 0.30, vss line at 0.71); column c's centre at
     2.49 + 2.98 c, plus 0.70 for each tap gap before it (gaps after columns 3, 11, 15); the replica column
     50.78 to 53.76 (centre 52.27). The array's n-wells (vdda) start at x = 1.00, the cells' left edge, so
     a decoder well on another supply keeps 0.80 from the shared edge (NW.b1 1.80). The precharge row's
     vddp n-well also starts at 1.00.
  y: vss bus 0 to 0.30 (vss pin at its left end); dummy rwl row 0.55 to 3.09; data rows 0-3 from 3.09, a
     twist strip of 1.15 after rows 3, 7 and 11, dummy row on vss 47.18 to 49.72, precharge row 49.72 to
     52.02 (bl, blb and rbl pins in its top 0.30).
  WL Metal1 straps (0.16 high, centre y; pins at x = 0 to 0.30): rwl 0.79 (no pin there: rwl's pin is on
     its Metal2 line at the bottom edge, x = 53.37 to 53.57); wl0 5.39, wl1 5.87, wl2 10.47, wl3 10.95,
     wl4 16.70, wl5 17.18, wl6 21.78, wl7 22.26, wl8 28.01, wl9 28.49, wl10 33.09, wl11 33.57, wl12 39.32,
     wl13 39.80, wl14 44.40, wl15 44.88; the vss dummy row's 49.48. Rows pair at 0.48 about a shared WL
     edge; pairs repeat at 5.08 (two rows of 2.54), with 1.15 more at each twist strip.
  pre_n pin (Metal1) x 0 to 0.30, y 50.88 to 51.04; vddp (Metal1 rail) y 51.22 to 51.52; vdda pin on its
     Metal2 line, x 0.20 to 0.40, y 0.51 to 0.81.
"""
import argparse
import pathlib
import gdstk

from gds_shapes import (ACTIV, GATPOLY, PSD, NWELL, METAL1, METAL2, METAL2_PIN, METAL2_TEXT, METAL3, snap, box,
                        cont, via1, via2, pin)

ROWS, COLS = 16, 16
CW = 2.98     # cell width: NWell 0.31 past the outer PMOS pads at +-1.18 (NW.c), so each cell holds its own enclosure
CH = 2.54     # cell height: WL edge to vdda edge, see the y levels below
TW = 0.70     # tap column: substrate tie with pSD 0.24 from the neighbours' N+ Activ (pSD.d), one vss Metal2 line
PH = 2.30     # precharge row height: vddp n-well 1.90 above the cells' n-well (NW.b1 1.80) and 0.31 around P+ (NW.c)
HT = 1.15     # twist strip height, at a vdda edge: see make_strip
YB = 0.56     # twist strip: line b's run across, 0.375 above the lower vdda rail (M1.b 0.18)
YA = 1.03     # twist strip: line a's Metal3 arrives at +1.20 here
XA = 0.60     # twist strip: line a's Metal3 climbs at this x
XL = 1.00     # decoder-side strip left of column 0: vdda and vss Metal2 lines, WL straps out to the pins
Y0 = 0.55     # bottom of the dummy rwl row: vss bus 0 to 0.30, bitline ends 0.25 above it (Mn.b)
# Tap columns sit after columns 3, 11 and 15: every device lies within 15 um of a tie (LU.a, LU.b 20 um).
# The third also shields the replica's rbl from blb15 with its vss line: beside blb15, rbl fell on every
# read and coupled 5.72 fF into it (0.28 V off blb15's high side at slow).
TAPS_AFTER = (3, 11, 15)
TWIST_AFTER = (3, 7, 11)   # twist strips: even columns twist after rows 3 and 11, odd columns after row 7


def swapped(col, row):
    # True where column col carries bl at +1.20 and blb at -1.20 (rows below its twists)
    if col % 2:
        return row <= 7
    return 4 <= row <= 11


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


def draw_nmos_half(c, s, replica=False, bl_via=True):
    # NMOS half-row on side s (-1 left, +1 right, the constants being the left side's): bl pad, access gate, q, pull-down gate, up to the vss contact
    # bl_via False (dummy rows): the bl pad keeps its contact and Metal1 but no Via1, so the bitline passes over it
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
    if bl_via:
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


def make_bitcell(dummy=False):
    # dummy: a dummy row's cell, bitline contacts open and q tied to vss, so it holds q = 0, qb = 1
    c = gdstk.Cell("certa_dummy" if dummy else "certa_bitcell")
    for s in (-1, 1):
        draw_nmos_half(c, s, bl_via=not dummy)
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
    if dummy:
        box(c, METAL1, XQ + 0.08, NC - 0.08, -0.12, NC + 0.08)     # q stub to the vss pad, over gate L; 0.36 below the q bar (M1.b)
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
    box(c, METAL1, -0.145, 0.675, 0.145, 1.20)                     # up to the Via1 on vss, beside the contact (V1.c1 0.05)
    via1(c, 0.0, 1.045)
    box(c, METAL2, -0.16, 0.0, 0.16, CH)                           # vss line: 0.38 from the bitlines on both sides, as a neighbour's line
    # n-well tie: N+ Activ (no pSD) across the vdda edge, shared with the mirrored row; 0.60 inside the well (NW.e)
    box(c, ACTIV, -0.15, VR[0] + 0.08 - 0.34, 0.15, VR[0] + 0.08 + 0.34)
    cont(c, 0.0, (VR[0] + VR[1]) / 2)
    box(c, METAL1, -w, VR[0], w, VR[1])                            # vdda rail passes; the rails join at the decoder's side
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
XIN = 0.60             # bitlines step in to +-0.60 across the precharge row: 1.58 from the next column's line, so the
                       # untwisted top quarter gains little coupling there; back at +-1.20 for the top 0.50 (the pins)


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
        x0, x1 = sorted((x + s * -0.08, s * (XIN + 0.145)))
        box(c, METAL1, x0, PRJ[0], x1, PRJ[1])                     # jumper, 0.05 past the Via1 (V1.c1)
        via1(c, s * XIN, (PRJ[0] + PRJ[1]) / 2)
        x0, x1 = sorted((s * (XIN - 0.10), s * 1.30))
        box(c, METAL2, x0, 0.0, x1, 0.20)                          # bl/blb line steps in at the row's lower edge
        box(c, METAL2, s * XIN - 0.10, 0.0, s * XIN + 0.10, PH - 0.30)
        box(c, METAL2, x0, PH - 0.50, x1, PH - 0.30)               # and out again below the pins
        box(c, METAL2, s * 1.20 - 0.10, PH - 0.50, s * 1.20 + 0.10, PH)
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
    box(c, METAL2, -0.16, 0.0, 0.16, PH)                           # the tap gap's vss line runs on to the top edge
    return c


def make_rep_dummy(on_rwl):
    # Replica column in a dummy row: rbl and vss lines pass; in the rwl row the WL strap runs on to rwl's Metal2 line
    c = gdstk.Cell("certa_replica_dummy_rwl" if on_rwl else "certa_replica_dummy")
    box(c, METAL2, -1.30, 0.0, -1.10, CH)                          # rbl
    box(c, METAL2, -0.10, 0.0, 0.10, CH)                           # vss line
    if on_rwl:
        gy = (WLM[0] + WLM[1]) / 2
        box(c, METAL1, -CW / 2, WLM[0], 1.345, WLM[1])             # rwl strap, from the tap after column 15
        box(c, METAL1, 1.055, gy - 0.105, 1.345, gy + 0.105)       # widened under the Via1 (V1.c 0.01, V1.c1 0.05)
        via1(c, 1.20, gy)
    box(c, METAL1, -CW / 2, VR[0], CW / 2, VR[1])                  # vdda rail passes
    draw_wells(c, psd=False)
    return c


def make_strip(kind):
    # Twist strip at a vdda edge, HT high (y from the row below's vdda edge); kind: twist, straight, balance, tap, rep
    # The rows' vdda rails reach 0.08 into it from both sides; n-well (and pSD over the cells) runs through.
    c = gdstk.Cell("certa_strip_" + kind)
    w = TW / 2 if kind == "tap" else CW / 2
    box(c, NWELL, -w, 0.0, w, HT)
    if kind in ("twist", "straight"):
        box(c, PSD, -w, 0.0, w, HT)
    if kind == "tap":
        box(c, METAL2, -0.16, 0.0, 0.16, HT)
        return c
    box(c, METAL2, -0.10, 0.0, 0.10, HT)                           # vss line, straight through
    if kind == "rep":
        box(c, METAL2, -1.30, 0.0, -1.10, HT)                      # rbl
        return c
    if kind in ("straight", "balance"):
        for x in (-1.20, 1.20):
            box(c, METAL2, x - 0.10, 0.0, x + 0.10, HT)
    if kind == "straight":
        return c
    if kind == "balance":
        # An odd column twists once, so one line has line a's part of a twist and the other line b's; here, in
        # a strip where it does not twist, each line gets the other part as an open stub. Without them the odd
        # columns' bl and blb differed by 3.2 % of wiring (12.54 against 12.15 fF), and the odd columns' lines
        # were 0.3 to 0.7 fF under the even columns', which twist twice, once in each part.
        box(c, METAL2, -1.30, YB - 0.10, -0.315, YB + 0.10)        # line at -1.20: line b's run, open after its Metal1
        via1(c, -0.46, YB)
        box(c, METAL1, -0.605, YB - 0.105, 0.605, YB + 0.105)
        via1(c, 0.46, YB)
        box(c, METAL2, 0.315, YB - 0.10, 0.70, YB + 0.30)          # open end, 0.40 from the line at +1.20; area 0.154 (Mn.d)
        via2(c, 1.20, 0.10)                                        # line at +1.20: line a's Metal3, mirrored, open
        box(c, METAL3, -XA - 0.10, 0.0, 1.345, 0.20)
        box(c, METAL3, -XA - 0.10, 0.0, -XA + 0.10, YA + 0.10)
        box(c, METAL3, -1.345, YA - 0.10, -XA + 0.10, YA + 0.10)
        return c
    # line a (at -1.20 below) crosses on Metal3 to +1.20; Via2 enclosed 0.005 / 0.05 by Metal2 and Metal3 (Vn.c, Mn.c1)
    box(c, METAL2, -1.30, 0.0, -1.10, 0.245)
    via2(c, -1.20, 0.10)
    box(c, METAL3, -1.345, 0.0, XA + 0.10, 0.20)
    box(c, METAL3, XA - 0.10, 0.0, XA + 0.10, YA + 0.10)
    box(c, METAL3, XA - 0.10, YA - 0.10, 1.345, YA + 0.10)
    via2(c, 1.20, YA)
    box(c, METAL2, 1.10, YA - 0.145, 1.30, HT)                     # 0.225 above line b's corner (Mn.b 0.21)
    # line b (at +1.20 below) runs across at YB on Metal2, dropping to Metal1 only under the vss line: Metal1 beside
    # a vdda rail took 0.22 fF/um (a 2.1 um run 0.185 from the rail coupled 0.46 fF); here it is 1.2 um long, 0.37 from both
    box(c, METAL2, 1.10, 0.0, 1.30, YB + 0.10)
    box(c, METAL2, 0.315, YB - 0.10, 1.30, YB + 0.10)              # 0.215 from the vss line
    via1(c, 0.46, YB)
    box(c, METAL1, -0.605, YB - 0.105, 0.605, YB + 0.105)         # V1.c 0.01 above and below, 0.05 end caps
    via1(c, -0.46, YB)
    box(c, METAL2, -1.30, YB - 0.10, -0.315, YB + 0.10)            # 0.215 above line a's Via2 pad
    box(c, METAL2, -1.30, YB - 0.10, -1.10, HT)
    return c


def twists(col, after):
    # does column col swap its lines in the strip after row `after`?
    return (after == 7) if col % 2 else (after in (3, 11))


def main():
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--out", default="build/gds/certa_array.gds")
    ap.add_argument("--k", type=int, default=3, help="replica cells on rwl (1..16), as scripts/gen_array.py --k")
    a = ap.parse_args()
    if not 1 <= a.k <= ROWS:
        ap.error("--k must be 1..16")

    bit, dummy, tap = make_bitcell(), make_bitcell(dummy=True), make_tap()
    rep_on, rep_off = make_replica(True), make_replica(False)
    rep_drwl, rep_dtop = make_rep_dummy(True), make_rep_dummy(False)
    strip = {k: make_strip(k) for k in ("twist", "straight", "balance", "tap", "rep")}
    pre, pre_rep, pre_tap = make_precharge(), make_precharge(True), make_prech_tap()
    top = gdstk.Cell("certa_array")

    # column slots from the row decoder's side outwards, after the decoder-side strip; the replica column is the farthest
    slots, x = [], XL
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
    xwl_end = xrep - CW / 2                                        # WL bars and straps end at the tap after column 15

    # rows, from the bottom: dummy rwl row, data rows 0-15 with the twist strips, dummy row on vss
    def ybot(row):
        return Y0 + CH * (row + 1) + HT * sum(1 for t in TWIST_AFTER if row > t)
    y_dtop = ybot(ROWS - 1) + CH
    ytop = y_dtop + CH

    def place(cell, xc, yb, flip_y, flip_x=False):
        # flip_y: WL edge at the top (mirrored in y); flip_x: mirrored in x about the column's centre
        if flip_y:
            top.add(gdstk.Reference(cell, (snap(xc), snap(yb + CH)), rotation=3.141592653589793 if flip_x else 0,
                                    x_reflection=not flip_x))
        else:
            top.add(gdstk.Reference(cell, (snap(xc), snap(yb)), rotation=3.141592653589793 if flip_x else 0,
                                    x_reflection=flip_x))

    wl_y = {}                                                      # WL strap centre of each row
    rails = set()                                                  # vdda rail centres
    rows = [("rwl", Y0, False)] + [(r, ybot(r), r % 2 == 0) for r in range(ROWS)] + [("dtop", y_dtop, True)]
    gy = (WLM[0] + WLM[1]) / 2
    for row, yb, fy in rows:
        wl_y[row] = yb + CH - gy if fy else yb + gy
        rails.add(round(yb if fy else yb + CH, 4))
        for kind, col, xc in slots:
            if kind == "tap":
                cell = tap
            elif kind == "rep":
                cell = {"rwl": rep_drwl, "dtop": rep_dtop}.get(row) or (rep_on if row < a.k else rep_off)
            else:
                cell = dummy if row in ("rwl", "dtop") else bit
            place(cell, xc, yb, fy, kind == "bit" and row not in ("rwl", "dtop") and swapped(col, row))
    for t in TWIST_AFTER:
        ys = ybot(t) + CH
        for kind, col, xc in slots:
            if kind != "bit":
                k = kind
            elif twists(col, t):
                k = "twist"
            else:
                k = "balance" if col % 2 and t == TWIST_AFTER[0] else "straight"
            top.add(gdstk.Reference(strip[k], (snap(xc), snap(ys))))
    for kind, col, xc in slots:
        cell = {"bit": pre, "tap": pre_tap, "rep": pre_rep}[kind]
        top.add(gdstk.Reference(cell, (snap(xc), snap(ytop))))

    # vss bus along the bottom edge (Metal2), fed by every vss line; the bitlines end 0.25 above it (Mn.b)
    bus = (0.0, 0.30)
    box(top, METAL2, 0.0, bus[0], xrep + 0.10, bus[1])
    xbal = XL - 0.29                                               # vss line beside bl0, where a neighbour's blb would be
    for kind, col, xc in slots:
        hw = 0.16 if kind == "tap" else 0.10
        box(top, METAL2, xc - hw, bus[1], xc + hw, Y0)
    box(top, METAL2, xbal - 0.10, bus[1], xbal + 0.10, ytop + PH)
    # below the rwl row, a vss poly bar and Metal1 strap where an inner WL has its pair's WL (Gat.b 0.18 between the bars)
    ym = Y0 - gy
    box(top, GATPOLY, XL, Y0 - WLP[1], xwl_end, Y0 - WLP[0])
    box(top, METAL1, xbal - 0.145, Y0 - WLM[1], xwl_end, Y0 - WLM[0])
    for kind, col, xc in slots:
        if kind == "bit":
            cont(top, xc + 0.60, ym)
            box(top, METAL1, xc - 0.145, ym - 0.105, xc + 0.145, ym + 0.105)   # widened under the Via1 on the vss line
            via1(top, xc, ym)
    box(top, METAL1, xbal - 0.145, ym - 0.105, xbal + 0.145, ym + 0.105)
    via1(top, xbal, ym)
    # rwl: Metal2 line over the replica's blb position, from the bottom edge through the dummy row and rows 0 to k-1
    box(top, METAL2, xrep + 1.10, bus[0], xrep + 1.30, ybot(a.k - 1) + CH)
    # decoder-side strip: WL straps out to the pins, the dummy row's WL to the vss line, vdda rails to their Metal2 line
    for row, y in wl_y.items():
        if row == "dtop":
            box(top, METAL1, xbal - 0.145, y - 0.08, XL, y + 0.08)
            box(top, METAL1, xbal - 0.145, y - 0.105, xbal + 0.145, y + 0.105)
            via1(top, xbal, y)
        else:
            box(top, METAL1, 0.0, y - 0.08, XL, y + 0.08)          # rwl's strap as long as a data WL's
    xvd = 0.30
    for y in sorted(rails):
        box(top, METAL1, xvd - 0.145, y - 0.08, XL, y + 0.08)
        box(top, METAL1, xvd - 0.145, y - 0.105, xvd + 0.145, y + 0.105)
        via1(top, xvd, y)
    box(top, METAL2, xvd - 0.10, bus[1] + 0.21, xvd + 0.10, max(rails) + 0.145)   # vdda line, 0.21 above the bus (Mn.b)
    # pre_n: the poly bar runs out to the decoder's edge, contacted there; vddp rail out to the edge
    box(top, GATPOLY, 0.0, ytop + PRBAR[0], XL, ytop + PRBAR[1])
    cont(top, 0.20, ytop + 1.24)
    box(top, METAL1, 0.0, ytop + 1.16, 0.60, ytop + 1.32)          # 0.18 below the vddp rail (M1.b)
    box(top, METAL1, 0.0, ytop + PRR[0], XL, ytop + PRR[1])

    # ports, on metal in the top cell
    for row in range(ROWS):
        y = wl_y[row]
        pin(top, f"wl{row}", 0.0, y - 0.08, 0.30, y + 0.08)
    yt = ytop + PH
    for kind, col, xc in slots:
        if kind == "bit":
            pin(top, f"bl{col}", xc - 1.30, yt - 0.30, xc - 1.10, yt, METAL2_PIN, METAL2_TEXT)
            pin(top, f"blb{col}", xc + 1.10, yt - 0.30, xc + 1.30, yt, METAL2_PIN, METAL2_TEXT)
    pin(top, "rbl", xrep - 1.30, yt - 0.30, xrep - 1.10, yt, METAL2_PIN, METAL2_TEXT)
    pin(top, "rwl", xrep + 1.10, bus[0], xrep + 1.30, bus[0] + 0.30, METAL2_PIN, METAL2_TEXT)
    pin(top, "pre_n", 0.0, ytop + 1.16, 0.30, ytop + 1.32)
    pin(top, "vddp", 0.0, ytop + PRR[0], 0.30, ytop + PRR[1])
    pin(top, "vss", 0.0, bus[0], 0.30, bus[1], METAL2_PIN, METAL2_TEXT)
    pin(top, "vdda", xvd - 0.10, bus[1] + 0.21, xvd + 0.10, bus[1] + 0.51, METAL2_PIN, METAL2_TEXT)

    out = pathlib.Path(a.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    lib = gdstk.Library(unit=1e-6, precision=1e-9)
    lib.add(top, *top.dependencies(True))
    lib.write_gds(str(out))
    (x0, y0), (x1, y1) = top.bounding_box()
    print(f"{out}: {x1 - x0:.2f} x {y1 - y0:.2f} um, lower left at ({x0:.2f}, {y0:.2f}) (cell {CW} x {CH} um)")
    print("WL strap centres (y): " + ", ".join(f"{r}={wl_y[r]:.3f}" for r in ["rwl"] + list(range(ROWS)) + ["dtop"]))
    print(f"column 0 cells from x = {XL:.2f}; array n-well from x = {XL:.2f}; precharge row from y = {ytop:.2f}")


if __name__ == "__main__":
    main()
