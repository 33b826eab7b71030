"""Hand-drawn IHP SG13G2 sign-off test cases: writes <out>/<case>.gds and <out>/<case>.spice.

Usage: $PYTHON_EXE sg13g2_cases.py <outdir>
Cases (cell name = case name):
  nmos_ok        sg13_lv_nmos W=1 L=0.5 + plain p-tap, matching schematic -> DRC pass, LVS pass
  nmos_wbad      same GDS, schematic w one 5 nm grid step wider          -> LVS fail (property)
  nmos_space     drain Metal1 0.17 um from source Metal1 (M1.b 0.18)     -> DRC fail
  nmos_short     Metal1 strap shorting S and D                           -> LVS fail
  nmos_open      drain Cont removed (D pin floats)                        -> LVS fail
  nmos_nopins    texts on 8/25 only, no 8/2 pin shapes or texts           -> LVS fail (no ports extracted)
  rppd_ok        rppd w=1 l=10 + plain p-tap                              -> DRC pass, LVS pass
  rppd_lbad      same GDS, schematic l one grid step longer               -> LVS fail (property)
  cmim_ok        cap_cmim 10x10 (MIM on Metal5, Vmim to TopMetal1)        -> DRC pass, LVS pass
  cmim_wbad      same GDS, schematic w one grid step wider                -> LVS fail (property)
  ant_bad        nmos_ok with a 20 x 20 um Metal1 plate on its 1 x 0.5 um gate (ratio 800 > Ant.b 200), no diode
                 -> DRC fail (antenna step: Ant.b_Metal1 ... Ant.b_TopMetal2, the cumulative ratio at each level)
  ant_ok         the same plate with a 0.78 x 0.78 um dantenna (n+ Activ under Recog.diode, contacted to the plate)
                 -> DRC pass (antenna step included), LVS pass against the schematic's dantenna
  ant_wbad       ant_ok's GDS, schematic dantenna w one grid step wider     -> LVS fail (property)
  arr            top cell with nmos_ok, rppd_ok and cmim_ok instances (one GDS, many cells, as the
                 generator's sweep writes it; one DRC run covers the three) -> DRC pass, LVS of subcells pass
"""
import os
import sys

import klayout.db as db

# GDS layer/datatype of the SG13G2 layers used here (kit layer map)
L = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "pSD": (14, 0),
    "Metal1": (8, 0), "Metal1_pin": (8, 2), "Metal1_text": (8, 25),
    "SalBlock": (28, 0), "EXTBlock": (111, 0), "PolyRes": (128, 0),
    "Metal5": (67, 0), "Metal5_pin": (67, 2), "Metal5_text": (67, 25), "MIM": (36, 0), "Vmim": (129, 0),
    "TopMetal1": (126, 0), "TopMetal1_pin": (126, 2), "TopMetal1_text": (126, 25),
    "Recog_diode": (99, 31),
}


def box(cell, ly, layer, x1, y1, x2, y2):
    """Rectangle in um, stored in integer nm."""
    cell.shapes(ly.layer(*L[layer])).insert(
        db.Box(round(x1 * 1000), round(y1 * 1000), round(x2 * 1000), round(y2 * 1000)))


def pin(cell, ly, name, x1, y1, x2, y2, metal="Metal1", port=True):
    """Pin shape + text on the pin purpose xx/2 (Magic port) and on xx/25 (KLayout net name); port=False: 8/25 text only."""
    if port:
        box(cell, ly, metal + "_pin", x1, y1, x2, y2)
    t = db.Trans(round((x1 + x2) * 500), round((y1 + y2) * 500))
    if port:
        cell.shapes(ly.layer(*L[metal + "_pin"])).insert(db.Text(name, t))
    cell.shapes(ly.layer(*L[metal + "_text"])).insert(db.Text(name, t))


def ptap(cell, ly, x, y):
    """Plain substrate tie (Activ + pSD + Cont + Metal1) centred at (x, y) with pin B."""
    box(cell, ly, "Activ", x - 0.25, y - 0.5, x + 0.25, y + 0.5)
    box(cell, ly, "pSD", x - 0.35, y - 0.6, x + 0.35, y + 0.6)
    contact(cell, ly, x, y)
    pin(cell, ly, "B", x - 0.13, y - 0.2, x + 0.13, y + 0.2)


def rppd(name):
    """rppd w=1 l=10: body = PolyRes/SalBlock span, contact heads outside it, all in pSD + EXTBlock."""
    ly = db.Layout()
    ly.dbu = 0.001
    c = ly.create_cell(name)
    box(c, ly, "GatPoly", 0, -1.0, 1.0, 11.0)
    box(c, ly, "PolyRes", 0, 0, 1.0, 10.0)
    box(c, ly, "SalBlock", -0.2, 0, 1.2, 10.0)
    box(c, ly, "pSD", -0.3, -1.3, 1.3, 11.3)
    box(c, ly, "EXTBlock", -0.4, -1.4, 1.4, 11.4)
    for y0, nm in ((-0.28, "M"), (10.28, "P")):  # Rppd.c: Cont exactly 0.20 from SalBlock
        for x0 in (0.28, 0.72):
            box(c, ly, "Cont", x0 - 0.08, y0 - 0.08, x0 + 0.08, y0 + 0.08)
        box(c, ly, "Metal1", 0.07, y0 - 0.18, 0.93, y0 + 0.18)
        pin(c, ly, nm, 0.07, y0 - 0.18, 0.93, y0 + 0.18)
    ptap(c, ly, 3.0, 5.0)
    return ly


def cmim(name):
    """cap_cmim 10x10: MIM on Metal5 (0.6 enclosure), Vmim array to the TopMetal1 top plate."""
    ly = db.Layout()
    ly.dbu = 0.001
    c = ly.create_cell(name)
    box(c, ly, "MIM", 0, 0, 10.0, 10.0)
    box(c, ly, "Metal5", -0.6, -0.6, 12.6, 10.6)
    box(c, ly, "TopMetal1", 0.2, 0.2, 9.8, 9.8)
    for i in range(8):
        for j in range(8):
            x, y = 0.38 + 1.26 * i, 0.38 + 1.26 * j
            box(c, ly, "Vmim", x, y, x + 0.42, y + 0.42)
    pin(c, ly, "T", 4.0, 4.0, 6.0, 6.0, "TopMetal1")
    pin(c, ly, "BOT", 11.2, 4.0, 12.4, 6.0, "Metal5")
    return ly


def contact(cell, ly, x, y, cont=True):
    """Cont + Metal1 centred at (x, y) um."""
    if cont:
        box(cell, ly, "Cont", x - 0.08, y - 0.08, x + 0.08, y + 0.08)
    box(cell, ly, "Metal1", x - 0.13, y - 0.2, x + 0.13, y + 0.2)


def nmos(name, variant):
    ly = db.Layout()
    ly.dbu = 0.001
    c = ly.create_cell(name)
    w, lg = 1.0, 0.5
    box(c, ly, "Activ", 0, 0, 1.5, w)
    box(c, ly, "GatPoly", 0.5, -0.18, 0.5 + lg, 1.43)
    # gate contact on the poly pad above the Activ (Cnt_e/f)
    box(c, ly, "Cont", 0.67, 1.2, 0.83, 1.36)
    box(c, ly, "Metal1", 0.55, 1.15, 0.95, 1.41)
    contact(c, ly, 0.25, 0.5)
    contact(c, ly, 1.25, 0.5, cont=(variant != "open"))
    # plain substrate tie (Activ + pSD + Cont + Metal1), no Substrate marker
    box(c, ly, "Activ", -1.0, 0, -0.5, w)
    box(c, ly, "pSD", -1.1, -0.1, -0.4, w + 0.1)
    contact(c, ly, -0.75, 0.5)
    if variant == "space":
        box(c, ly, "Metal1", 0.55, 0.3, 1.38, 0.7)  # 0.17 um from source Metal1 (rule M1.b = 0.18)
    if variant == "short":
        box(c, ly, "Metal1", 0.12, 0.3, 1.38, 0.7)  # S-D strap
    pt = variant != "nopins"
    pin(c, ly, "S", 0.12, 0.3, 0.38, 0.7, port=pt)
    pin(c, ly, "D", 1.12, 0.3, 1.38, 0.7, port=pt)
    pin(c, ly, "G", 0.55, 1.15, 0.95, 1.41, port=pt)
    pin(c, ly, "B", -0.88, 0.3, -0.62, 0.7, port=pt)
    return ly


def ant(name, diode):
    """nmos_ok with a big Metal1 plate on its gate net; with `diode`, a dantenna under the plate, contacted to it."""
    ly = nmos(name, "ok")
    c = ly.cell(name)
    box(c, ly, "Metal1", -9.25, 1.15, 10.75, 21.15)  # 400 um^2 on a 0.5 um^2 gate
    if diode:
        box(c, ly, "Activ", 4.61, 4.61, 5.39, 5.39)
        box(c, ly, "Recog_diode", 4.61, 4.61, 5.39, 5.39)
        box(c, ly, "Cont", 4.92, 4.92, 5.08, 5.08)
    return ly


def schematic(name, w):
    return (f"* {name}: hand-written reference for the sign-off tests\n"
            f".subckt {name} D G S B\n"
            f"XM1 D G S B sg13_lv_nmos w={w:g}u l=0.5u ng=1 m=1\n"
            f".ends\n")


CASES = {  # case -> (layout variant, schematic w in um)
    "nmos_ok": ("ok", 1.0),
    "nmos_wbad": ("ok", 1.005),
    "nmos_space": ("space", 1.0),
    "nmos_short": ("short", 1.0),
    "nmos_open": ("open", 1.0),
    "nmos_nopins": ("nopins", 1.0),
}


def main():
    out = sys.argv[1]
    os.makedirs(out, exist_ok=True)
    for name, (variant, w) in CASES.items():
        nmos(name, variant).write(os.path.join(out, name + ".gds"))
        with open(os.path.join(out, name + ".spice"), "w") as f:
            f.write(schematic(name, w))
    for name, l in (("rppd_ok", 10), ("rppd_lbad", 10.005)):
        rppd(name).write(os.path.join(out, name + ".gds"))
        with open(os.path.join(out, name + ".spice"), "w") as f:
            f.write(f"* {name}\n.subckt {name} P M B\nXR1 P M B rppd w=1u l={l:g}u m=1\n.ends\n")
    for name, diode in (("ant_bad", False), ("ant_ok", True)):
        ant(name, diode).write(os.path.join(out, name + ".gds"))
    for name, dw in (("ant_ok", 0.78), ("ant_wbad", 0.785)):
        with open(os.path.join(out, name + ".spice"), "w") as f:
            f.write(f"* {name} (of cell ant_ok)\n.subckt ant_ok D G S B\nXM1 D G S B sg13_lv_nmos w=1u l=0.5u ng=1 m=1\n"
                    f"XD1 B G dantenna w={dw:g}u l=0.78u\n.ends\n")
    arr = db.Layout()
    arr.dbu = 0.001
    top = arr.create_cell("arr")
    for x, (name, fn) in ((0, ("nmos_ok", lambda n: nmos(n, "ok"))), (8, ("rppd_ok", rppd)), (16, ("cmim_ok", cmim))):
        sub = arr.create_cell(name)
        src = fn(name)  # keep the source layout alive while copying
        sub.copy_tree(src.cell(name))
        top.insert(db.CellInstArray(sub.cell_index(), db.Trans(x * 1000, 0)))
    arr.write(os.path.join(out, "arr.gds"))
    for name, w in (("cmim_ok", 10), ("cmim_wbad", 10.005)):
        cmim(name).write(os.path.join(out, name + ".gds"))
        with open(os.path.join(out, name + ".spice"), "w") as f:
            f.write(f"* {name}\n.subckt {name} T BOT\nXC1 T BOT cap_cmim w={w:g}u l=10u m=1\n.ends\n")


if __name__ == "__main__":
    main()
