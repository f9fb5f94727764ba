# Draws certa_sa, one column's sense amplifier, at the array's column pitch in IHP SG13G2 logic rules.
"""Writes build/gds/certa_sa.gds, the layout that signoff/sa.toml checks against spice/certa_sa.sp.

One column slice, 2.98 um wide (x from -1.49 to +1.49 about the column's axis), abutting the write
driver's top edge; slices abut side by side into the row of 16. Names of rules are those of the kit's
layout rules (SG13G2 Layout Rules, cited as in the layout primer). Units: um.

    .venv/bin/python scripts/draw_sa.py [--out build/gds/certa_sa.gds]

Layers: bl and blb enter at the bottom edge on Metal2 at x = -1.20 and +1.20, as the array and the write
driver carry them. d, the write driver's input from the data register above, passes through on Metal2 at
x = 0, bottom edge to top edge, touching nothing. q leaves at the top edge on Metal2 at x = +1.23 (a Metal3
jumper over d brings it from the set PMOS's drain at the left). The lines along the row are Metal3 straps
across the whole slice width at fixed y: sae, vss, vddp, vss, ready, vddp, vss from the bottom; the row's
assembly joins the two vddp straps (the output latch's well is its own), the vss straps meet through the
substrate ties as well.

Matching (architecture, section 11): the latch is mirrored about x = 0. Its two gate lines run as
straight poly from the latch NMOS row through the latch PMOS row; past the vddp ties they jog out to
x = -+0.765 and run on through the set and reset PMOS row (xs2 on sn, xd2 on sp, each beside its saeb
enable) and the NOR's NMOS row (xdm3 on sn, xd3 on sp), so each latch node carries the same gates at the
same places; the isolation pair sits at both ends of the latch PMOS row. Rows from the bottom: foot (two
0.75 um fingers, L 0.2), latch NMOS, cross-coupling, latch PMOS with the isolation devices, vddp, set and
reset PMOS ([q] sn [x1] saeb [vddp] saeb [x1] sp [dp]; x1 joined by a Metal3 jumper over d), the NOR's
NMOS, vss, then the output latch (xsbn, xnr and the reset NMOS xr1; their PMOS; vddp; the keeper's PMOS;
the keeper and xcl; vss). sae reaches the output latch on one poly line at the left edge only (the first
cut ran two, the right one to a reset stack that the NOR has made redundant). No separate poly dummies
are drawn: the rules leave no room for one beside the latch NMOS row (the sae lines pass it 0.075 um
away, the same on both sides), and the latch PMOS gates have the isolation gates outside them.
"""
import argparse
import pathlib
import gdstk

from gds_shapes import (ACTIV, GATPOLY, PSD, NWELL, METAL1, METAL2, METAL2_PIN, METAL2_TEXT, METAL3, XE, box,
                        cont, via1, via2, pin, stack, strap, row)

CW = 2 * XE   # column pitch of the array


def dogbone(c, x0, x1, y0, w, xcs):
    # A narrow device strip (W < 0.30) with 0.30 x 0.30 contact pads at xcs (primer: contacts 0.14
    # from the gate, Gat.d 0.07 from the pads); Metal1 0.16 x 0.26 on each contact.
    box(c, ACTIV, x0, y0, x1, y0 + w)
    yc = y0 + w / 2
    for xc in xcs:
        box(c, ACTIV, xc - 0.15, yc - 0.15, xc + 0.15, yc + 0.15)
        cont(c, xc, yc)
        box(c, METAL1, xc - 0.08, yc - 0.13, xc + 0.08, yc + 0.13)
    return yc


def gate(c, xc, L, y0, y1):
    box(c, GATPOLY, xc - L / 2, y0, xc + L / 2, y1)


def main():
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--out", default="build/gds/certa_sa.gds")
    a = ap.parse_args()
    c = gdstk.Cell("certa_sa")

    # ---- bottom: sae and vss straps (Metal3) ----
    Y_SAE, Y_VSS = 0.35, 0.95
    strap(c, "sae", Y_SAE)
    strap(c, "vss", Y_VSS)

    # ---- foot xft: [vss] sae [tail] sae [vss], two fingers of 0.75 (W 1.5 in all), L 0.2 ----
    FB = 1.60                                                       # 0.40 above the tie's pSD (pSD.j 0.30 to the gates)
    ycf = row(c, -0.73, 0.73, FB, 0.75, [-0.58, 0.0, 0.58])
    for s in (-1, 1):
        gate(c, s * 0.29, 0.20, 1.27, FB + 0.75 + 0.18)            # down into the sae bar, 0.18 end cap above (Gat.c)
    # sae poly: a bar under the foot joins its gates to the two sae lines that run up both sides
    XS = 0.94                                                       # sae lines beside the latch NMOS, 0.075 from its Activ (Gat.d)
    box(c, GATPOLY, -XS - 0.065, 1.27, XS + 0.065, FB - 0.07)
    # vss: the foot's outer strips down to a bar over a substrate tie, Via stacks to the vss strap
    for x in (-0.58, 0.58):
        box(c, METAL1, x - 0.08, Y_VSS, x + 0.08, ycf[0] + 0.13)
    box(c, METAL1, -0.745, Y_VSS - 0.105, 0.745, Y_VSS + 0.105)
    box(c, ACTIV, -0.225, Y_VSS - 0.15, 0.225, Y_VSS + 0.15)        # tie 0.45 x 0.30 (Act.d)
    box(c, PSD, -0.325, Y_VSS - 0.25, 0.325, Y_VSS + 0.25)          # area 0.325 (pSD.k), 0.10 past the tie
    cont(c, 0.0, Y_VSS)
    for x in (-0.60, 0.60):
        stack(c, x, Y_VSS)
    # sae: the lines' contacts on the sae strap, Metal1 to Via stacks
    for s in (-1, 1):
        box(c, GATPOLY, s * XS - 0.15, Y_SAE - 0.15, s * XS + 0.15, Y_SAE + 0.15)   # contact pad 0.30 (Cnt.d)
        cont(c, s * XS, Y_SAE)
        box(c, METAL1, s * 0.455, Y_SAE - 0.105, s * (XS + 0.13), Y_SAE + 0.105)
        stack(c, s * 0.60, Y_SAE)

    # ---- latch NMOS xln1, xln2: [sp] sn [tail] sp [sn], W 1.2, L 0.26 ----
    NB = 2.90                                                       # gate end caps 0.19 from the foot's (Gat.b)
    NT = NB + 1.20
    XSP = 0.65                                                      # sp, sn contacts: 0.18 of Metal1 from the gate contacts
    XL = 0.32                                                       # latch gate centres, L 0.26
    ycn = row(c, -0.80, 0.80, NB, 1.20, [-XSP, XSP])
    for yc in ycn[:-1]:
        cont(c, 0.0, yc)                                            # tail: no top contact, its Metal1 0.34 further from sn's cross wire
    box(c, METAL1, -0.08, ycf[0] - 0.13, 0.08, ycn[-2] + 0.13)      # tail: foot's middle strip to the latch's

    # ---- cross-coupling between the latch rows (Metal1 at two levels, mirrored in x) ----
    # sn -> gate L (lower), sp -> gate R (upper). The lower wire passes near the tail, the upper near the
    # latch PMOS row's vddp: 0.47 and 0.38 um away (0.27 and 0.18 in the first cut, whose nominal offset was
    # -4.5 mV at slow against -2.5 now; Design failures, certa_sa drawn)
    YB, YA = NT + 0.42, NT + 0.81
    XGC = 0.31                                                      # gate contacts, 0.18 of Metal1 from the sp/sn strips
    box(c, GATPOLY, -XGC - 0.15, YB - 0.15, -XGC + 0.15, YB + 0.15)
    box(c, GATPOLY, XGC - 0.15, YA - 0.15, XGC + 0.15, YA + 0.15)
    cont(c, -XGC, YB)
    cont(c, XGC, YA)
    box(c, METAL1, -XGC - 0.08, YB - 0.13, -XGC + 0.08, YB + 0.13)
    box(c, METAL1, -XGC - 0.08, YB - 0.08, XSP + 0.08, YB + 0.08)    # sn to gate L
    box(c, METAL1, XGC - 0.08, YA - 0.13, XGC + 0.08, YA + 0.13)
    box(c, METAL1, -XSP - 0.08, YA - 0.08, XGC + 0.08, YA + 0.08)    # sp to gate R

    # ---- latch PMOS row with the isolation pair: [bl] sae [sp] sn [vddp] sp [sn] sae [blb], W 0.3 ----
    PB = NT + 1.25
    PT = PB + 0.30
    XI = 0.905                                                      # isolation gates, L 0.13
    ycp = row(c, -1.31, 1.31, PB, 0.30, [])
    PC = ycp[0]
    for x in (-1.16, 0.0):
        cont(c, x, PC)
        cont(c, -x, PC)
    for s in (-1, 1):
        cont(c, s * XSP, PC)
        # sp, sn: one strip from the latch NMOS drain to the PMOS drain
        box(c, METAL1, s * XSP - 0.08, ycn[0] - 0.13, s * XSP + 0.08, PC + 0.13)
        # bl, blb: contact and Via1 on the Metal2 line from the bottom edge (the line ends here)
        box(c, METAL1, s * 1.03, PC - 0.22, s * 1.305, PC + 0.22)
        via1(c, s * 1.20, PC)
        box(c, METAL2, s * 1.10, 0.0, s * 1.30, PC + 0.145)
    pin(c, "bl", -1.30, 0.0, -1.10, 0.30, METAL2_PIN, METAL2_TEXT)
    pin(c, "blb", 1.10, 0.0, 1.30, 0.30, METAL2_PIN, METAL2_TEXT)

    # ---- vddp: bar over two n-well ties, Via stacks to the vddp strap ----
    Y_VDD = PT + 0.48
    for s in (-1, 1):
        box(c, ACTIV, s * 0.395, Y_VDD - 0.15, s * 0.815, Y_VDD + 0.15)   # tie 0.42 x 0.30, area 0.126 (Act.d), no pSD
        cont(c, s * 0.605, Y_VDD)
        stack(c, s * 0.60, Y_VDD)
    box(c, METAL1, -0.745, Y_VDD - 0.105, 0.745, Y_VDD + 0.105)
    strap(c, "vddp", Y_VDD)

    # ---- gate lines: L 0.26 through the latch rows, L 0.13 above; past the ties they jog out to +-0.765,
    #      the set and reset PMOS and the NOR's NMOS (sn at -, sp at +) ----
    JY = Y_VDD + 0.22                                               # jog 0.07 above the ties (Gat.d)
    XG = 0.765                                                      # sn, sp gates above the jog
    for s in (-1, 1):
        box(c, GATPOLY, s * XL - 0.13, NB - 0.18, s * XL + 0.13, PT + 0.18)
        box(c, GATPOLY, s * 0.19, PT + 0.18, s * 0.32, JY + 0.13)
        box(c, GATPOLY, s * 0.19, JY, s * (XG + 0.065), JY + 0.13)
    # ---- sae lines: beside the latch NMOS, isolation gates in the PMOS row; the left one runs on up to
    #      the local complement xsbn, outside the output rows (the right one ends at its isolation gate) ----
    XSU = 1.335                                                     # the left line above the PMOS row, 0.10 from the output rows' Activ
    for s in (-1, 1):
        box(c, GATPOLY, s * (XS - 0.065), Y_SAE - 0.15, s * (XS + 0.065), NT + 0.30)
        box(c, GATPOLY, s * (XI - 0.065), NT + 0.20, s * (XS + 0.065), NT + 0.50)     # jog, 0.10 above the NMOS
        box(c, GATPOLY, s * (XI - 0.065), NT + 0.20, s * (XI + 0.065), PT + 0.25)
    box(c, GATPOLY, -(XSU + 0.065), PT + 0.07, -(XI - 0.065), PT + 0.25)          # jog out, 0.07 above the PMOS

    # ---- set and reset PMOS, one row: [q] sn [x1] saeb [vddp] saeb [x1] sp [dp], W 1.5 (xs2, xs1 | xd1, xd2) ----
    AB = JY + 0.49                                                  # the saeb gates' end caps 0.18 above the jog (Gat.b)
    AT = AB + 1.50
    XR = (-1.02, -0.51, 0.0, 0.51, 1.02)
    ycA = row(c, -1.17, 1.17, AB, 1.50, XR)
    for s in (-1, 1):
        box(c, GATPOLY, s * (XG - 0.065), JY, s * (XG + 0.065), AB + 2.12 + 0.30 + 0.18)   # sn, sp on through the NOR row
    # vddp spine: latch PMOS, bar, the enables' source
    box(c, METAL1, -0.08, PC - 0.13, 0.08, ycA[0])
    # x1: both enables' drains, joined over d by a Metal3 jumper
    YX1 = AB + 0.45
    for s in (-1, 1):
        box(c, METAL1, s * 0.51 - 0.105, YX1 - 0.145, s * 0.51 + 0.105, YX1 + 0.145)
        via1(c, s * 0.51, YX1)
        box(c, METAL2, s * 0.51 - 0.145, YX1 - 0.25, s * 0.51 + 0.145, YX1 + 0.25)
        via2(c, s * 0.51, YX1)
    box(c, METAL3, -0.655, YX1 - 0.145, 0.655, YX1 + 0.145)
    # q: the set PMOS's drain; a Metal3 jumper over d carries it to its Metal2 riser at +1.23
    YQJ = AB + 1.05
    box(c, METAL1, -1.125, YQJ - 0.145, -0.915, YQJ + 0.145)
    via1(c, -1.02, YQJ)
    box(c, METAL2, -1.165, YQJ - 0.25, -0.875, YQJ + 0.25)
    via2(c, -1.02, YQJ)
    box(c, METAL3, -1.165, YQJ - 0.15, 1.375, YQJ + 0.15)
    box(c, METAL2, 1.085, YQJ - 0.25, 1.375, YQJ + 0.25)
    via2(c, 1.23, YQJ)
    # dp: the reset PMOS's drain, over to the NOR's NMOS drain and up on Metal2 at +0.54
    YDH = AT + 0.30
    box(c, METAL1, 0.94, ycA[-1], 1.10, YDH + 0.105)
    box(c, METAL1, 0.39, YDH - 0.105, 1.10, YDH + 0.105)
    via1(c, 0.54, YDH)
    # saeb: both gates joined by a bar under the NOR row, contact on the left one, Metal1 to its riser at -1.17
    YSC = AB + 1.77
    box(c, GATPOLY, -0.32, AT + 0.07, 0.32, AT + 0.20)
    box(c, GATPOLY, -0.405, YSC - 0.15, -0.105, YSC + 0.15)
    cont(c, -0.255, YSC)
    box(c, METAL1, -1.315, YSC - 0.105, -0.125, YSC + 0.105)       # 0.05 end cap past the contact (M1.c1)
    via1(c, -1.17, YSC)

    # ---- NOR's NMOS and its dummies: [vss] sn [dmn] saeb [vss] saeb [dp] sp [vss], W 0.3 (xdm3, xdm4 | xd4, xd3) ----
    CB = AB + 2.12                                                  # 0.31 outside the n-well (NW.d), which is 0.31 past the PMOS (NW.c)
    CT = CB + 0.30
    ycC = row(c, -1.17, 1.17, CB, 0.30, [])
    for x in XR:
        cont(c, x, ycC[0])
    for s in (-1, 1):
        box(c, GATPOLY, s * 0.19, AB - 0.18, s * 0.32, CT + 0.18)   # saeb gates, through both rows
    box(c, METAL1, -0.66, CB, -0.36, CT)                            # dmn: open drain, a 0.09 um2 pad (M1.d)
    box(c, METAL1, 0.43, YDH, 0.59, ycC[0] + 0.13)                  # dp
    Y_V2 = CB + 0.94                                                # vss (second strap): tie's pSD 0.39 from the NOR's gates (pSD.j); ready's strap where it was
    for x in (-1.02, 0.0, 1.02):
        box(c, METAL1, x - 0.08, ycC[0] - 0.13, x + 0.08, Y_V2)
    box(c, ACTIV, -0.225, Y_V2 - 0.15, 0.225, Y_V2 + 0.15)
    box(c, PSD, -0.325, Y_V2 - 0.25, 0.325, Y_V2 + 0.25)
    cont(c, 0.0, Y_V2)
    box(c, METAL1, -1.10, Y_V2 - 0.105, 1.10, Y_V2 + 0.105)
    stack(c, -0.60, Y_V2)
    strap(c, "vss", Y_V2)

    # ---- output latch, lower row (NMOS): [saeb] sae [vss] ready [nrdy] (xsbn W 0.6 L 0.19; xnr W 0.15) | [q] dp [vss] (xr1, W 1.2) ----
    NAB = Y_V2 + 0.65                                               # 0.40 from the tie's pSD (pSD.j); room for dp's contact under the row
    yA = NAB + 0.30
    box(c, ACTIV, -1.385, NAB, -0.515, NAB + 0.60)                  # xsbn, W 0.6
    dogbone(c, -1.385, -0.055, yA - 0.075, 0.15, [-1.235, -0.665, -0.095])
    ycA2 = row(c, 0.265, 1.075, NAB, 1.20, [0.415, 0.925])
    GS_N, GR_N = (-1.045, -0.855), (-0.445, -0.315)                 # xsbn's sae gate (L 0.19), xnr's ready gate
    GD = (0.605, 0.735)                                             # xr1's dp gate
    YJ = NAB - 0.35                                                 # sae jog, 0.35 under the row
    box(c, GATPOLY, -(XSU + 0.065), PT + 0.07, -(XSU - 0.065), YJ + 0.17)   # the left sae line up to here
    box(c, GATPOLY, -(XSU + 0.065), YJ, GS_N[1], YJ + 0.17)         # to xsbn's gate
    box(c, GATPOLY, GD[0], NAB - 0.37, GD[1], NAB + 1.20 + 0.18)
    # dp: the riser ends on xr1's gate contact under the row
    YDP = NAB - 0.26
    box(c, GATPOLY, 0.35, YDP - 0.15, 0.65, YDP + 0.15)
    cont(c, 0.50, YDP)
    box(c, METAL1, 0.33, YDP - 0.08, 0.665, YDP + 0.21)            # 0.21 above the vss bar, 0.18 from xr1's strips, area 0.10 (M1.d)
    via1(c, 0.54, YDP + 0.065)
    box(c, METAL2, 0.44, YDH - 0.145, 0.64, YDP + 0.21)
    # vss strips of the row down to the bar
    box(c, METAL1, -0.745, Y_V2, -0.585, yA + 0.13)
    box(c, METAL1, 0.845, Y_V2, 1.005, ycA2[0] + 0.13)

    # ---- output latch, upper inverters' PMOS: [saeb] sae [vddp] ready [nrdy], W 0.3 ----
    PYB = NAB + 1.90                                                # n-well 0.39 above xr1 (NW.d)
    ycY = row(c, -1.18, 0.14, PYB, 0.30, [-1.03, -0.52, -0.01])
    GS_P, GR_P = (-0.84, -0.71), (-0.33, -0.20)
    YRC = NAB + 0.85                                                # ready's contact, 0.10 above xsbn's Activ
    box(c, GATPOLY, GS_N[0], NAB - 0.35, GS_N[1], YRC + 0.46)
    box(c, GATPOLY, GS_N[0], YRC + 0.33, GS_P[1], YRC + 0.46)       # sae jog, 0.18 above ready's pad
    box(c, GATPOLY, GS_P[0], YRC + 0.33, GS_P[1], PYB + 0.48)
    box(c, GATPOLY, GR_N[0], yA - 0.075 - 0.18, GR_N[1], YRC + 0.15)
    box(c, GATPOLY, -0.60, YRC - 0.15, -0.30, YRC + 0.15)          # ready's pad, left of its gate
    box(c, GATPOLY, GR_N[0], YRC + 0.05, GR_P[1], YRC + 0.20)
    box(c, GATPOLY, GR_P[0], YRC + 0.05, GR_P[1], PYB + 0.48)
    cont(c, -0.45, YRC)
    box(c, METAL1, -0.745, YRC - 0.13, -0.37, YRC + 0.13)
    stack(c, -0.60, YRC)
    strap(c, "ready", YRC)
    # saeb: xsb's drains and the riser from the NOR's gates
    box(c, METAL1, -1.315, yA - 0.13, -0.95, ycY[0] + 0.13)
    via1(c, -1.17, YRC)
    box(c, METAL2, -1.27, YSC - 0.145, -1.07, YRC + 0.145)
    # nrdy: xnr's drains, then right and up on Metal2 at +0.74 to xcl's gate
    box(c, METAL1, -0.175, yA - 0.13, 0.07, ycY[0] + 0.13)
    box(c, METAL1, -0.09, ycY[0] - 0.08, 0.845, ycY[0] + 0.08)
    box(c, METAL1, 0.635, ycY[0] - 0.145, 0.845, ycY[0] + 0.145)
    via1(c, 0.74, ycY[0])
    # q: the riser's jog onto xr1's drain
    YQ1 = NAB + 0.70
    box(c, METAL1, 0.31, YQ1 - 0.145, 0.52, YQ1 + 0.145)
    via1(c, 0.415, YQ1)
    box(c, METAL2, 0.315, YQ1 - 0.145, 1.33, YQ1 + 0.145)

    # ---- vddp (second strap) over an n-well tie; keeper PMOS [lb] q [vddp] lb [q], W 0.15, L 0.26 ----
    Y_D2 = PYB + 0.78
    box(c, ACTIV, -0.73, Y_D2 - 0.15, -0.31, Y_D2 + 0.15)
    cont(c, -0.52, Y_D2)
    box(c, METAL1, -0.745, Y_D2 - 0.105, -0.25, Y_D2 + 0.105)
    stack(c, -0.60, Y_D2)
    strap(c, "vddp", Y_D2)
    box(c, METAL1, -0.60, ycY[0], -0.44, Y_D2)
    PXB = Y_D2 + 0.48
    yX = dogbone(c, -1.18, 0.52, PXB + 0.075, 0.15, [-1.03, -0.33, 0.37])
    box(c, METAL1, -0.41, Y_D2, -0.25, yX)
    # ---- keeper NMOS and clear: [lb] q [vss] lb [q] nrdy [vss] (xk1, xk2 W 0.15, L 0.26; xcl W 0.3) ----
    YLO, YHI = PXB + 0.59, PXB + 0.98                               # lb -> gate lb (lower), q -> gate q (upper)
    NBB = YHI + 0.31
    yB = dogbone(c, -1.18, 0.52, NBB + 0.075, 0.15, [-1.03, -0.33, 0.37])
    row(c, 0.22, 1.03, NBB, 0.30, [0.88])
    GQ, GL, GN = (-0.81, -0.55), (-0.11, 0.15), (0.56, 0.69)
    for g in (GQ, GL):
        box(c, GATPOLY, g[0], PXB - 0.18 + 0.075, g[1], NBB + 0.225 + 0.18)
    box(c, GATPOLY, GN[0], YHI - 0.15, GN[1], NBB + 0.30 + 0.18)
    box(c, GATPOLY, -0.13, YLO - 0.15, 0.17, YLO + 0.15)
    cont(c, 0.02, YLO)
    box(c, METAL1, -0.06, YLO - 0.13, 0.10, YLO + 0.13)
    box(c, METAL1, -1.11, YLO - 0.08, 0.10, YLO + 0.08)               # lb to gate lb
    box(c, GATPOLY, -0.83, YHI - 0.15, -0.53, YHI + 0.15)
    cont(c, -0.68, YHI)
    box(c, METAL1, -0.76, YHI - 0.13, -0.60, YHI + 0.13)
    box(c, METAL1, -0.76, YHI - 0.08, 0.45, YHI + 0.08)               # q to gate q
    box(c, METAL1, -1.11, yX - 0.13, -0.95, yB + 0.13)                 # lb
    box(c, METAL1, 0.29, yX - 0.13, 0.45, yB + 0.13)                   # q
    box(c, GATPOLY, 0.59, YHI - 0.15, 0.89, YHI + 0.15)               # nrdy: xcl's gate contact
    cont(c, 0.74, YHI)
    box(c, METAL1, 0.635, YHI - 0.145, 1.0, YHI + 0.145)
    via1(c, 0.74, YHI)
    box(c, METAL2, 0.64, ycY[0] - 0.145, 0.84, YHI + 0.145)
    # q: the keeper's drain over to the riser
    box(c, METAL1, 0.29, yX - 0.08, 1.335, yX + 0.08)
    box(c, METAL1, 1.125, yX - 0.145, 1.335, yX + 0.145)
    via1(c, 1.23, yX)
    # ---- vss (third strap) ----
    Y_V3 = NBB + 0.85
    box(c, ACTIV, -0.225, Y_V3 - 0.15, 0.225, Y_V3 + 0.15)
    box(c, PSD, -0.325, Y_V3 - 0.25, 0.325, Y_V3 + 0.25)
    cont(c, 0.0, Y_V3)
    box(c, METAL1, -0.745, Y_V3 - 0.105, 0.96, Y_V3 + 0.105)
    stack(c, -0.60, Y_V3)
    strap(c, "vss", Y_V3)
    box(c, METAL1, -0.41, yB, -0.25, Y_V3)
    box(c, METAL1, 0.80, yB, 0.96, Y_V3)
    TOP = Y_V3 + 0.30
    box(c, METAL2, 1.13, YQJ - 0.25, 1.33, TOP)                       # q riser to the top edge
    pin(c, "q", 1.13, TOP - 0.30, 1.33, TOP, METAL2_PIN, METAL2_TEXT)
    box(c, NWELL, -XE, PYB - 0.31, XE, PXB + 0.30 + 0.31)
    box(c, PSD, -XE, PYB - 0.30, XE, PYB + 0.60)
    box(c, PSD, -XE, PXB - 0.30, XE, PXB + 0.60)

    # ---- wells and implants ----
    box(c, NWELL, -1.62, PB - 0.31, 1.62, PT + 0.31)                # past the slice edge: P+ at 1.31 (NW.c); merges with the neighbours'
    box(c, NWELL, -XE, PB - 0.31, XE, AT + 0.31)
    box(c, PSD, -XE, PB - 0.30, XE, PT + 0.30)
    box(c, PSD, -XE, AB - 0.30, XE, AT + 0.30)

    # d feed-through
    box(c, METAL2, -0.10, 0.0, 0.10, TOP)
    height = TOP
    print(f"straps: sae {Y_SAE:.2f}, vss {Y_VSS:.2f}, vddp {Y_VDD:.2f}, vss {Y_V2:.2f}, ready {YRC:.2f}, vddp {Y_D2:.2f}, vss {Y_V3:.2f}")

    out = pathlib.Path(a.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    lib = gdstk.Library(unit=1e-6, precision=1e-9)
    lib.add(c)
    lib.write_gds(str(out))
    print(f"{out}: {CW:.2f} x {height:.2f} um")


if __name__ == "__main__":
    main()
