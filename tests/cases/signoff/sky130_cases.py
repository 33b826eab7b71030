"""Hand-drawn SKY130 sign-off test cases: writes <out>/<case>.gds and <out>/<case>.spice.

Usage: $PYTHON_EXE sky130_cases.py <outdir>
Cases (cell name = case name):
  nfet_ok        nfet W=1 L=0.5 + p-tap, matching schematic   -> DRC pass, LVS pass
  nfet_wbad      same GDS, schematic W one 5 nm grid step wider -> LVS fail (property)
  nfet_space     drain met1 0.13 um from source met1 (m1.2 0.14) -> DRC fail
  nfet_short     met1 strap shorting S and D                    -> LVS fail
  nfet_open      drain mcon removed (D pin floats)              -> LVS fail
  nfet_offgrid   extra 0.501 um met1 square, 1 nm off the 5 nm grid -> DRC fail (KLayout offgrid; Magic
                 snaps on GDS read and reports nothing)
  nfet_nopins    texts on the label purpose 68/5, no 68/16 pin shapes -> LVS fail (no ports extracted)
  rxhi_ok        res_xhigh_po_0p35 L=20 + p-tap                 -> DRC pass, LVS pass
  rxhi_lbad      same GDS, schematic L one grid step longer     -> LVS fail (property)
  mim_ok         cap_mim_m3_1 W=L=10                            -> DRC pass, LVS pass
  mim_wbad       same GDS, schematic W one grid step wider      -> LVS fail (property)
  ant_bad        nfet_ok with a 400 um x 1 um met1 wire on its 1 x 0.5 um gate (Magic's met1 sidewall ratio ~580 > 400),
                 no diode -> DRC fail (antenna step, Magic antennacheck: "Antenna error at plane metal1")
  ant_ok         the same wire with a 1 x 1 um diode_pw2nd_05v5 (diff + nsdm under areaid.diode) contacted to it
                 -> DRC pass (antenna step included), LVS pass against the schematic's diode (area/perim as Magic
                 writes them: um^2 x 1e12, um x 1e6)
  ant_abad       ant_ok's GDS, schematic diode area 1 % larger               -> LVS fail (property)
  arr            top cell with two nfet_ok instances, mim_ok and rxhi_ok (one GDS, many cells, as the
                 generator's sweep writes it)                   -> DRC of arr pass, LVS of its subcells pass
  hier           top cell whose only content is an nfet_space instance -> DRC fail (errors inside subcells count)
  pair           top cell with two nfet_ok instances and top-level pins; schematics:
                 pair_flat (flat devices) and pair_hok (subckt nfet_ok used twice) -> LVS pass;
                 pair_hwbad (W one grid step off inside the subckt) -> LVS fail (netgen then prints no
                 "Property errors were found" line, only "had property errors")
"""
import os
import sys

import klayout.db as db

# GDS layer/datatype of the SKY130 layers used here (kit layer map)
L = {
    "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44),
    "li": (67, 20), "mcon": (67, 44), "met1": (68, 20), "met1_pin": (68, 16),
    "nsdm": (93, 44), "psdm": (94, 20), "npc": (95, 20),
    "poly_res": (66, 13), "urpm": (79, 20), "met3": (70, 20), "met3_pin": (70, 16), "via3": (70, 44),
    "met4": (71, 20), "met4_pin": (71, 16), "capm": (89, 44), "diode": (81, 23),
}


def box(cell, ly, layer, x1, y1, x2, y2):
    """Rectangle in um, stored in integer nm."""
    li = ly.layer(*L[layer])
    cell.shapes(li).insert(db.Box(round(x1 * 1000), round(y1 * 1000), round(x2 * 1000), round(y2 * 1000)))


def pin(cell, ly, name, x1, y1, x2, y2, layer="met1_pin", text_layer=None):
    """Pin shape plus text on the pin purpose xx/16 (port for Magic); with text_layer: that text only, no pin shape."""
    if text_layer is None:
        box(cell, ly, layer, x1, y1, x2, y2)
    li = ly.layer(*(text_layer or L[layer]))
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
    if variant == "offgrid":
        c.shapes(ly.layer(*L["met1"])).insert(db.Box(-2000, -2000, -1499, -1499))  # nm; 1499 is off the 5 nm grid
    if variant == "short":
        box(c, ly, "met1", 0.105, 0.3, 1.395, 0.7)  # S-D strap
    tl = (68, 5) if variant == "nopins" else None  # met1 label purpose: names a net, makes no port
    pin(c, ly, "S", 0.105, 0.3, 0.395, 0.7, text_layer=tl)
    pin(c, ly, "D", 1.105, 0.3, 1.395, 0.7, text_layer=tl)
    pin(c, ly, "G", 0.605, 1.3, 0.895, 1.63, text_layer=tl)
    pin(c, ly, "B", -0.895, 0.3, -0.605, 0.7, text_layer=tl)
    return ly


def ant(name, diode):
    """nfet_ok with a 400 um met1 wire from its gate pad; with `diode`, a 1 x 1 um n+ diode contacted to the wire."""
    ly = nfet(name, "ok")
    c = ly.cell(name)
    box(c, ly, "met1", 0.605, 1.3, 1.605, 401.3)
    if diode:
        x, y = 1.105, 5.0
        box(c, ly, "diff", x - 0.5, y - 0.5, x + 0.5, y + 0.5)
        box(c, ly, "nsdm", x - 0.625, y - 0.625, x + 0.625, y + 0.625)
        box(c, ly, "diode", x - 0.5, y - 0.5, x + 0.5, y + 0.5)
        contact_stack(c, ly, x, y)
    return ly


def xhigh_po(name):
    """res_xhigh_po W=0.35 L=20 (body = poly.res marker), 0.19x2.0 head contacts, p-tap beside it."""
    ly = db.Layout()
    ly.dbu = 0.001
    c = ly.create_cell(name)
    box(c, ly, "poly", -0.175, -12.08, 0.175, 12.08)
    box(c, ly, "poly_res", -0.175, -10.0, 0.175, 10.0)
    box(c, ly, "urpm", -0.635, -12.28, 0.635, 12.28)
    box(c, ly, "npc", -0.27, -12.175, 0.27, 12.175)
    box(c, ly, "psdm", -0.95, -12.855, 1.18, 12.855)
    for sgn in (1, -1):
        lo, hi = sorted((sgn * 10.0, sgn * 12.0))
        box(c, ly, "licon", -0.095, lo, 0.095, hi)
        lo, hi = sorted((sgn * 9.92, sgn * 12.08))
        box(c, ly, "li", -0.175, lo, 0.175, hi)
        for k in range(6):
            y = sgn * (10.01 + 0.36 * k)
            lo, hi = sorted((y, y + sgn * 0.17))
            box(c, ly, "mcon", -0.085, lo, 0.085, hi)
        lo, hi = sorted((sgn * 9.945, sgn * 12.05))
        box(c, ly, "met1", -0.125, lo, 0.125, hi)
        pin(c, ly, "P" if sgn > 0 else "M", -0.125, lo, 0.125, hi)
    box(c, ly, "tap", 0.655, -1.0, 1.055, 1.0)
    contact_stack(c, ly, 0.855, 0.0)
    pin(c, ly, "B", 0.71, -0.2, 1.0, 0.2)
    return ly


def mim(name):
    """cap_mim_m3_1 10x10: capm on met3, via3 array to the met4 top plate; bottom plate pin on met3."""
    ly = db.Layout()
    ly.dbu = 0.001
    c = ly.create_cell(name)
    box(c, ly, "capm", 0, 0, 10.0, 10.0)
    box(c, ly, "met3", -0.2, -0.2, 11.2, 10.2)
    box(c, ly, "met4", 0.195, 0.195, 9.805, 9.805)
    for i in range(11):
        for j in range(11):
            x, y = 1.0 + 0.8 * i, 1.0 + 0.8 * j
            box(c, ly, "via3", x, y, x + 0.2, y + 0.2)
    pin(c, ly, "T", 4.0, 4.0, 6.0, 6.0, "met4_pin")
    pin(c, ly, "BOT", 10.5, 4.0, 11.0, 6.0, "met3_pin")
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
    "nfet_nopins": ("nopins", 1.0),
    "nfet_offgrid": ("offgrid", 1.0),
}


def main():
    out = sys.argv[1]
    os.makedirs(out, exist_ok=True)
    for name, (variant, w) in CASES.items():
        nfet(name, variant).write(os.path.join(out, name + ".gds"))
        with open(os.path.join(out, name + ".spice"), "w") as f:
            f.write(schematic(name, w))
    for name, l in (("rxhi_ok", 20), ("rxhi_lbad", 20.005)):
        xhigh_po(name).write(os.path.join(out, name + ".gds"))
        with open(os.path.join(out, name + ".spice"), "w") as f:
            f.write(f"* {name}\n.subckt {name} P M B\nXR1 P M B sky130_fd_pr__res_xhigh_po_0p35 L={l:g}\n.ends\n")
    for name, w in (("mim_ok", 10), ("mim_wbad", 10.005)):
        mim(name).write(os.path.join(out, name + ".gds"))
        with open(os.path.join(out, name + ".spice"), "w") as f:
            f.write(f"* {name}\n.subckt {name} T BOT\nXC1 T BOT sky130_fd_pr__cap_mim_m3_1 W={w:g} L=10 m=1\n.ends\n")
    for name, diode in (("ant_bad", False), ("ant_ok", True)):
        ant(name, diode).write(os.path.join(out, name + ".gds"))
    for name, a in (("ant_ok", 1.0), ("ant_abad", 1.01)):
        with open(os.path.join(out, name + ".spice"), "w") as f:
            f.write(f"* {name} (of cell ant_ok)\n.subckt ant_ok D G S B\nXM1 D G S B sky130_fd_pr__nfet_01v8 W=1 L=0.5 nf=1 m=1\n"
                    f"XD1 B G sky130_fd_pr__diode_pw2nd_05v5 area={a * 1e12:g} perim=4e+06\n.ends\n")
    # several variant cells side by side in one GDS
    ly = nfet("nfet_ok", "ok")
    top = ly.create_cell("arr")
    top.insert(db.CellInstArray(ly.cell("nfet_ok").cell_index(), db.Trans(0, 0)))
    top.insert(db.CellInstArray(ly.cell("nfet_ok").cell_index(), db.Trans(5000, 0)))
    m = mim("mim_ok")
    mc = ly.create_cell("mim_ok")
    mc.copy_tree(m.cell("mim_ok"))
    top.insert(db.CellInstArray(mc.cell_index(), db.Trans(12000, 0)))
    rc = ly.create_cell("rxhi_ok")
    rx = xhigh_po("rxhi_ok")  # keep the source layout alive while copying
    rc.copy_tree(rx.cell("rxhi_ok"))
    top.insert(db.CellInstArray(rc.cell_index(), db.Trans(-4000, 0)))
    ly.write(os.path.join(out, "arr.gds"))
    ly = db.Layout()
    ly.dbu = 0.001
    top = ly.create_cell("hier")
    sub = ly.create_cell("nfet_space")
    src = nfet("nfet_space", "space")  # keep the source layout alive while copying
    sub.copy_tree(src.cell("nfet_space"))
    top.insert(db.CellInstArray(sub.cell_index(), db.Trans(0, 0)))
    ly.write(os.path.join(out, "hier.gds"))
    ly = db.Layout()
    ly.dbu = 0.001
    top = ly.create_cell("pair")
    sub = ly.create_cell("nfet_ok")
    src = nfet("nfet_ok", "ok")  # keep the source layout alive while copying
    sub.copy_tree(src.cell("nfet_ok"))
    for x in (0, 5000):
        top.insert(db.CellInstArray(sub.cell_index(), db.Trans(x, 0)))
    li = ly.layer(*L["met1_pin"])
    # top-level pins over the instances' met1 pins (nm)
    for name, (x, y) in {"S1": (250, 500), "D1": (1250, 500), "G1": (750, 1465), "B": (-750, 500),
                         "S2": (5250, 500), "D2": (6250, 500), "G2": (5750, 1465)}.items():
        top.shapes(li).insert(db.Box(x - 100, y - 100, x + 100, y + 100))
        top.shapes(li).insert(db.Text(name, db.Trans(x, y)))
    ly.write(os.path.join(out, "pair.gds"))
    dev = "sky130_fd_pr__nfet_01v8 L=0.5 nf=1 m=1"
    with open(os.path.join(out, "pair_flat.spice"), "w") as f:
        f.write(f".subckt pair D1 G1 S1 D2 G2 S2 B\nXM1 D1 G1 S1 B {dev} W=1\nXM2 D2 G2 S2 B {dev} W=1\n.ends\n")
    for name, w in (("pair_hok", 1), ("pair_hwbad", 1.005)):
        with open(os.path.join(out, name + ".spice"), "w") as f:
            f.write(f".subckt nfet_ok D G S B\nXM1 D G S B {dev} W={w:g}\n.ends\n"
                    ".subckt pair D1 G1 S1 D2 G2 S2 B\nX1 D1 G1 S1 B nfet_ok\nX2 D2 G2 S2 B nfet_ok\n.ends\n")


if __name__ == "__main__":
    main()
