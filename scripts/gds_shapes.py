# The drawing scripts' shared layer numbers and primitives (scripts/draw_*.py): one rectangle, one contact or
# via, one port, and the column slices' device row, via stack and strap. Names of rules are those of the kit's
# layout rules (SG13G2 Layout Rules, cited as in the layout primer). Units: um, on the 5 nm grid.
"""Imported by scripts/draw_array.py, draw_rowdec.py, draw_sa.py and draw_wdrv.py (with gdstk in .venv)."""
import gdstk

# GDS layers (layer, datatype), LR section 2
ACTIV, GATPOLY, CONT, PSD, NWELL = (1, 0), (5, 0), (6, 0), (14, 0), (31, 0)
METAL1, METAL1_PIN, METAL1_TEXT = (8, 0), (8, 2), (8, 25)
VIA1, METAL2, METAL2_PIN, METAL2_TEXT = (19, 0), (10, 0), (10, 2), (10, 25)
VIA2, METAL3, METAL3_PIN, METAL3_TEXT = (29, 0), (30, 0), (30, 2), (30, 25)


def snap(v):
    # 5 nm grid (LR section 3.1)
    return round(v / 0.005) * 0.005


def box(cell, layer, x0, y0, x1, y1):
    # One rectangle in um, snapped to the grid, its corners in either order
    cell.add(gdstk.rectangle((snap(min(x0, x1)), snap(min(y0, y1))), (snap(max(x0, x1)), snap(max(y0, y1))),
                             layer=layer[0], datatype=layer[1]))


def cont(cell, xc, yc):
    # One 0.16 um contact (Cnt.a) centred at (xc, yc)
    box(cell, CONT, xc - 0.08, yc - 0.08, xc + 0.08, yc + 0.08)


def via1(cell, xc, yc):
    # One 0.19 um Via1 (V1.a) centred at (xc, yc)
    box(cell, VIA1, xc - 0.095, yc - 0.095, xc + 0.095, yc + 0.095)


def via2(cell, xc, yc):
    # One 0.19 um Via2 (Vn.a) centred at (xc, yc)
    box(cell, VIA2, xc - 0.095, yc - 0.095, xc + 0.095, yc + 0.095)


def pin(cell, name, x0, y0, x1, y1, pin_layer=METAL1_PIN, text_layer=METAL1_TEXT):
    # A port: pin shape inside its metal, text on the metal's text purpose (never TEXT 63/0)
    box(cell, pin_layer, x0, y0, x1, y1)
    cell.add(gdstk.Label(name, (snap((x0 + x1) / 2), snap((y0 + y1) / 2)), layer=text_layer[0], texttype=text_layer[1]))


# ---- the column slices (draw_sa.py, draw_wdrv.py): 2.98 um wide, x from -1.49 to +1.49 about the column's axis ----
XE = 2.98 / 2    # the slice's edge: half the array's column pitch


def stack(c, xc, yc, m1=True):
    # Metal1 -> Via1 -> Metal2 pad -> Via2 (to a Metal3 strap), stacked at (xc, yc); m1=False where a Metal1
    # run already covers the Via1. Metal1 0.29 x 0.21 (V1.c 0.01, V1.c1 0.05); Metal2 0.50 x 0.29, area 0.145
    # (Mn.d 0.144).
    if m1:
        box(c, METAL1, xc - 0.145, yc - 0.105, xc + 0.145, yc + 0.105)
    via1(c, xc, yc)
    box(c, METAL2, xc - 0.25, yc - 0.145, xc + 0.25, yc + 0.145)
    via2(c, xc, yc)


def strap(c, name, yc, h=0.30):
    # Metal3 strap along the row, across the whole slice; its pin at the slice's left edge
    box(c, METAL3, -XE, yc - h / 2, XE, yc + h / 2)
    pin(c, name, -XE, yc - h / 2, -XE + 0.30, yc + h / 2, METAL3_PIN, METAL3_TEXT)


def row(c, x0, x1, y0, w, xcs):
    # A horizontal Activ strip [x0, x1] x [y0, y0 + w] with S/D contacts at xcs, each with its Metal1
    # strip (0.05 end caps, M1.c1). Contacts are 0.34 apart (Cnt.a + Cnt.b) across w. Returns their y.
    box(c, ACTIV, x0, y0, x1, y0 + w)
    n = 1 + int((w - 0.30 + 1e-9) // 0.34)
    ym = y0 + w / 2
    ycs = [ym + (i - (n - 1) / 2) * 0.34 for i in range(n)]
    for xc in xcs:
        for yc in ycs:
            cont(c, xc, yc)
        box(c, METAL1, xc - 0.08, ycs[0] - 0.13, xc + 0.08, ycs[-1] + 0.13)
    return ycs
