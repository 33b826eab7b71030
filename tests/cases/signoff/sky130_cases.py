"""Hand-drawn SKY130 sign-off test cases: writes <out>/<case>.gds and <out>/<case>.spice.

Usage: $PYTHON_EXE sky130_cases.py <outdir>
Cases (cell name = case name):
  nfet_ok        nfet W=1 L=0.5 + p-tap, matching schematic   -> DRC pass, LVS pass
  nfet_wbad      same GDS, schematic W one 5 nm grid step wider -> LVS fail (property)
  nfet_space     drain met1 0.13 um from source met1 (m1.2 0.14) -> DRC fail
  nfet_short     met1 strap shorting S and D                    -> LVS fail
  nfet_open      drain mcon removed (D pin floats)              -> LVS fail
"""
import os
import sys

import klayout.db as db

# GDS layer/datatype of the SKY130 layers used here (kit layer map)
L = {
    "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44),
    "li": (67, 20), "mcon": (67, 44), "met1": (68, 20), "met1_pin": (68, 16),
    "nsdm": (93, 44), "psdm": (94, 20), "npc": (95, 20),
}


def box(cell, ly, layer, x1, y1, x2, y2):
    """Rectangle in um, stored in integer nm."""
    li = ly.layer(*L[layer])
    cell.shapes(li).insert(db.Box(round(x1 * 1000), round(y1 * 1000), round(x2 * 1000), round(y2 * 1000)))


def pin(cell, ly, name, x1, y1, x2, y2):
    """met1 pin shape plus text on the pin purpose 68/16 (port for Magic)."""
    box(cell, ly, "met1_pin", x1, y1, x2, y2)
    li = ly.layer(*L["met1_pin"])
    cell.shapes(li).insert(db.Text(name, db.Trans(round((x1 + x2) * 500), round((y1 + y2) * 500))))


def contact_stack(cell, ly, x, y, mcon=True):
    """licon+li+mcon+met1 centred at (x, y) um on diff/tap."""
    box(cell, ly, "licon", x - 0.085, y - 0.085, x + 0.085, y + 0.085)
    box(cell, ly, "li", x - 0.085, y - 0.2, x + 0.085, y + 0.2)
    if mcon:
        box(cell, ly, "mcon", x - 0.085, y - 0.085, x + 0.085, y + 0.085)
    box(cell, ly, "met1", x - 0.145, y - 0.2, x + 0.145, y + 0.2)


def nfet(name, variant):
    ly = db.Layout()
    ly.dbu = 0.001
    c = ly.create_cell(name)
    w, lg = 1.0, 0.5
    # device: diff 1.5 x W, gate in the middle
    box(c, ly, "diff", 0, 0, 1.5, w)
    box(c, ly, "nsdm", -0.125, -0.125, 1.625, w + 0.125)
    box(c, ly, "poly", 0.5, -0.13, 0.5 + lg, 1.63)
    # gate contact on a poly pad above the diff (licon.14: 0.19 to diff)
    box(c, ly, "licon", 0.665, 1.38, 0.835, 1.55)
    box(c, ly, "npc", 0.565, 1.28, 0.935, 1.65)
    box(c, ly, "li", 0.665, 1.3, 0.835, 1.63)
    box(c, ly, "mcon", 0.665, 1.38, 0.835, 1.55)
    box(c, ly, "met1", 0.605, 1.3, 0.895, 1.63)
    contact_stack(c, ly, 0.25, 0.5)
    contact_stack(c, ly, 1.25, 0.5, mcon=(variant != "open"))
    # p-tap to the left
    box(c, ly, "tap", -1.0, 0, -0.5, w)
    box(c, ly, "psdm", -1.125, -0.125, -0.375, w + 0.125)
    contact_stack(c, ly, -0.75, 0.5)
    if variant == "space":
        box(c, ly, "met1", 0.525, 0.3, 1.395, 0.7)  # 0.13 um from source met1 (rule m1.2 = 0.14)
    if variant == "short":
        box(c, ly, "met1", 0.105, 0.3, 1.395, 0.7)  # S-D strap
    pin(c, ly, "S", 0.105, 0.3, 0.395, 0.7)
    pin(c, ly, "D", 1.105, 0.3, 1.395, 0.7)
    pin(c, ly, "G", 0.605, 1.3, 0.895, 1.63)
    pin(c, ly, "B", -0.895, 0.3, -0.605, 0.7)
    return ly


def schematic(name, w):
    return (f"* {name}: hand-written reference for the sign-off tests\n"
            f".subckt {name} D G S B\n"
            f"XM1 D G S B sky130_fd_pr__nfet_01v8 W={w:g} L=0.5 nf=1 m=1\n"
            f".ends\n")


CASES = {  # case -> (layout variant, schematic W)
    "nfet_ok": ("ok", 1.0),
    "nfet_wbad": ("ok", 1.005),
    "nfet_space": ("space", 1.0),
    "nfet_short": ("short", 1.0),
    "nfet_open": ("open", 1.0),
}


def main():
    out = sys.argv[1]
    os.makedirs(out, exist_ok=True)
    for name, (variant, w) in CASES.items():
        nfet(name, variant).write(os.path.join(out, name + ".gds"))
        with open(os.path.join(out, name + ".spice"), "w") as f:
            f.write(schematic(name, w))


if __name__ == "__main__":
    main()
