# Draws certa_wdrv, one column's write driver, at the array's column pitch in IHP SG13G2 logic rules.
"""Writes build/gds/certa_wdrv.gds, the layout that signoff/wdrv.toml checks against spice/certa_wdrv.sp.

One column slice, 2.98 um wide (x from -1.49 to +1.49 about the column's axis), abutting the array's top
edge; the sense amplifier abuts its top edge; slices abut side by side into the row of 16. Names of rules
are those of the kit's layout rules (SG13G2 Layout Rules, cited as in the layout primer). Units: um.

    .venv/bin/python scripts/draw_wdrv.py [--out build/gds/certa_wdrv.gds]

Layers: bl and blb pass through on Metal2 at x = -1.20 and +1.20, bottom edge to top edge, as the array
brings them out and the sense amplifier takes them in. d comes in at the top edge on Metal2 at x = 0 (it
passes through the sense amplifier on that track). The lines along the row (wen, vss, vddp) are Metal3
straps across the whole slice width at fixed y.

Rows from the bottom: wen, vss, the two pull-down stacks ([bl] wen [xa] db [vss] on the left, mirrored on
the right for blb with d), the stacks' data gates, a second vss, then the data inverter xdi and vddp.
"""
import argparse
import pathlib
import gdstk

from gds_shapes import (ACTIV, GATPOLY, PSD, NWELL, METAL1, METAL2, METAL2_PIN, METAL2_TEXT, XE, box, cont,
                        via1, pin, stack, strap, row)

CW = 2 * XE   # column pitch of the array


def tie(c, xc, yc, psd):
    # A 0.42 x 0.30 tie (area 0.126, Act.d): substrate tie with pSD 0.10 around it, or n-well tie without
    box(c, ACTIV, xc - 0.21, yc - 0.15, xc + 0.21, yc + 0.15)
    if psd:
        box(c, PSD, xc - 0.31, yc - 0.25, xc + 0.31, yc + 0.25)
    cont(c, xc, yc)


def main():
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--out", default="build/gds/certa_wdrv.gds")
    a = ap.parse_args()
    c = gdstk.Cell("certa_wdrv")

    # ---- wen and vss straps; the stacks' wen gates are contacted on the wen strap ----
    Y_WEN, Y_VSS = 0.40, 1.00
    strap(c, "wen", Y_WEN)
    strap(c, "vss", Y_VSS)
    XW = 0.82                                                       # wen gates, L 0.13
    for s in (-1, 1):
        box(c, GATPOLY, s * XW - 0.15, Y_WEN - 0.15, s * XW + 0.15, Y_WEN + 0.15)
        cont(c, s * XW, Y_WEN)
        stack(c, s * 0.60, Y_WEN)
    box(c, METAL1, -XW - 0.13, Y_WEN - 0.105, XW + 0.13, Y_WEN + 0.105)
    tie(c, 0.0, Y_VSS, True)
    box(c, METAL1, -0.745, Y_VSS - 0.105, 0.745, Y_VSS + 0.105)
    for s in (-1, 1):
        stack(c, s * 0.60, Y_VSS)

    # ---- pull-down stacks, W 1.0, L 0.13: [bl] wen [xa] db [vss] | [vss] d [xb] wen [blb] ----
    SB = Y_VSS + 0.25 + 0.30                                        # 0.30 from the tie's pSD (pSD.j)
    ST = SB + 1.00
    ycs = row(c, -1.225, -0.105, SB, 1.00, [-1.075, -0.255])
    row(c, 0.105, 1.225, SB, 1.00, [0.255, 1.075])
    for s in (-1, 1):
        box(c, GATPOLY, s * XW - 0.065, Y_WEN - 0.15, s * XW + 0.065, ST + 0.18)   # wen
        box(c, GATPOLY, s * 0.445, SB - 0.18, s * 0.575, ST + 0.45)               # db (left), d (right)
        box(c, METAL1, s * 0.175, Y_VSS, s * 0.335, ycs[0] + 0.13)              # vss strips down to the bar
        # bl, blb: drain contacts, Via1 onto the Metal2 line that passes bottom edge to top edge
        box(c, METAL1, s * 1.305, ycs[1] - 0.145, s * 0.995, ycs[1] + 0.145)
        via1(c, s * 1.20, ycs[1])
    # data gates' contacts above the stacks, 0.18 from the wen gates (Gat.b)
    YG = ST + 0.30                                                  # Metal1 0.18 above the vss strips (M1.b)
    for s in (-1, 1):
        box(c, GATPOLY, s * 0.275, YG - 0.15, s * 0.575, YG + 0.15)
        cont(c, s * 0.425, YG)

    # ---- second vss: bar over a substrate tie, Via stack to its strap ----
    Y_V2 = YG + 0.43                                                # bar 0.18 above the data gates' Metal1 (M1.b)
    tie(c, 0.60, Y_V2, True)
    box(c, METAL1, 0.175, Y_V2 - 0.105, 0.745, Y_V2 + 0.105)
    stack(c, 0.60, Y_V2)
    strap(c, "vss", Y_V2)

    # ---- data inverter xdi (certa_inv, wn 0.3, wp 0.6): [db] d [vss] NMOS, [db] d [vddp] PMOS ----
    NB = Y_V2 + 0.25 + 0.30
    ycn = row(c, -0.405, 0.405, NB, 0.30, [-0.255, 0.255])
    PB = NB + 0.30 + 0.62                                           # n-well 0.31 from the NMOS (NW.d), 0.31 past the PMOS (NW.c)
    ycp = row(c, -0.405, 0.405, PB, 0.60, [-0.255, 0.255])
    box(c, GATPOLY, -0.065, NB - 0.18, 0.065, PB + 0.60 + 0.18)
    box(c, METAL1, 0.175, Y_V2, 0.335, ycn[0] + 0.13)                 # xdi's vss down to the bar
    box(c, METAL1, -0.335, ycn[0] - 0.13, -0.175, ycp[0] + 0.13)      # db: both drains
    # d: the gate's contact between the rows, Via1 to d's Metal2 line
    YDG = NB + 0.30 + 0.305
    box(c, GATPOLY, -0.04, YDG - 0.15, 0.26, YDG + 0.15)
    cont(c, 0.11, YDG)
    box(c, METAL1, 0.005, YDG - 0.145, 0.40, YDG + 0.145)            # area 0.115 (M1.d)
    via1(c, 0.11, YDG)
    box(c, METAL2, -0.10, YDG - 0.145, 0.255, YDG + 0.145)
    # d on down to the right stack's d gate; db over the vss bar on Metal2 at -0.60 to the left stack's db gate
    box(c, METAL2, -0.10, YG - 0.145, 0.10, YDG)
    via1(c, 0.0, YG)
    box(c, METAL1, -0.105, YG - 0.145, 0.505, YG + 0.145)
    box(c, METAL1, -0.745, ycn[0] - 0.145, -0.175, ycn[0] + 0.145)
    via1(c, -0.60, ycn[0])
    box(c, METAL2, -0.70, YG - 0.145, -0.50, ycn[0] + 0.145)
    via1(c, -0.60, YG)
    box(c, METAL1, -0.745, YG - 0.145, -0.345, YG + 0.145)

    # ---- vddp: bar over an n-well tie, Via stack to its strap ----
    PT = PB + 0.60
    Y_VDD = PT + 0.48                                               # tie 0.03 past the PMOS's pSD (pSD.d1)
    tie(c, 0.60, Y_VDD, False)
    box(c, METAL1, 0.175, Y_VDD - 0.105, 0.745, Y_VDD + 0.105)
    stack(c, 0.60, Y_VDD)
    strap(c, "vddp", Y_VDD)
    box(c, METAL1, 0.175, ycp[0], 0.335, Y_VDD)
    box(c, NWELL, -XE, PB - 0.31, XE, Y_VDD + 0.15 + 0.24)
    box(c, PSD, -XE, PB - 0.30, XE, PT + 0.30)
    TOP = Y_VDD + 0.15 + 0.24 + 0.10

    # ---- Metal2 lines: bl, blb through, bottom edge to top edge; d from the top edge ----
    for s in (-1, 1):
        box(c, METAL2, s * 1.10, 0.0, s * 1.30, TOP)
    box(c, METAL2, -0.10, YDG, 0.10, TOP)
    pin(c, "bl", -1.30, 0.0, -1.10, 0.30, METAL2_PIN, METAL2_TEXT)
    pin(c, "blb", 1.10, 0.0, 1.30, 0.30, METAL2_PIN, METAL2_TEXT)
    pin(c, "d", -0.10, TOP - 0.30, 0.10, TOP, METAL2_PIN, METAL2_TEXT)

    out = pathlib.Path(a.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    lib = gdstk.Library(unit=1e-6, precision=1e-9)
    lib.add(c)
    lib.write_gds(str(out))
    print(f"{out}: {CW:.2f} x {TOP:.2f} um")


if __name__ == "__main__":
    main()
