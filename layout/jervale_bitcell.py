"""Draws jervale_bitcell and jervale_cellstack (the dummy cell and cells 0 to 15 of one column)."""

import sys
from pathlib import Path

import klayout.db as db

sys.path.insert(0, str(Path(__file__).resolve().parent))
from tech import (BOUNDARY, picture, DIFF, LI, LICON, LVTN, MCON, MET1, MET2, NPC, NSDM, NWELL, POLY, PSDM, TAP,
                  VIA, Drawing, snap)

ROOT = Path(__file__).resolve().parent.parent
GDS = ROOT / "build" / "gds"

# The cell is drawn about x = 0 and moved right by HALF_WIDTH at the end.
HALF_WIDTH = 1.8
WIDTH = 2 * HALF_WIDTH
HEIGHT = 2.89
ROWS = 16

# diffusion rows: read port, latch and access NMOS, latch PMOS (bottom, centre, top)
READ_ROW = (0.235, 0.445, 0.655)
NMOS_ROW = (1.22, 1.43, 1.64)
PMOS_ROW = (2.235, 2.445, 2.655)

# horizontal met1, centre lines
RWL_Y = 0.915
WWL_Y = NMOS_ROW[2] + 0.275
VDD_Y = PMOS_ROW[1]

# vertical met2, centre lines
WBL_X, RBL_X, VDD_X, VSS_X, WBLB_X = -1.52, -0.85, 0.0, 0.62, 1.52
RBL_CONTACT_X = -1.0
MET2_HALF = 0.07


def hbox(d, layer, x1, x2, y, half):
    d.box(layer, x1, y - half, x2, y + half)


def via_pad(d, x, y):
    """via1 on a met2 line, whose pad is 0.26 wide and 0.32 long"""
    d.square(VIA, x, y, 0.15)
    d.box(MET2, x - 0.13, y - 0.16, x + 0.13, y + 0.16)


def draw_cell(d, dummy=False):
    bottom, middle, top = NMOS_ROW
    read_bottom, read_middle, read_top = READ_ROW
    pmos_bottom, pmos_middle, pmos_top = PMOS_ROW
    gap_contact = 0.935  # QB poly contact between the read row and the NMOS row

    # diffusion and taps
    d.box(DIFF, -1.665, bottom, 1.665, top)
    d.box(DIFF, -1.145, read_bottom, 0.145, read_top)
    d.box(DIFF, -1.065, pmos_bottom, 1.065, pmos_top)
    d.box(TAP, 0.415, read_bottom, 0.825, read_top)
    d.box(TAP, 1.335, pmos_middle - 0.205, 1.585, pmos_middle + 0.205)

    # wells and implants
    d.box(NWELL, -HALF_WIDTH, top + 0.375, HALF_WIDTH, HEIGHT)
    ptap_implant = db.DBox(0.29, 0, 0.95, 0.78)
    d.box(PSDM, ptap_implant.left, ptap_implant.bottom, ptap_implant.right, ptap_implant.top)
    d.box(PSDM, -1.19, pmos_bottom - 0.125, 1.19, HEIGHT)
    nsdm = db.Region(db.DBox(-HALF_WIDTH, 0, HALF_WIDTH, top + 0.125).to_itype(0.001))
    nsdm += db.Region(db.DBox(1.21, 0, HALF_WIDTH, HEIGHT).to_itype(0.001))
    nsdm -= db.Region(ptap_implant.to_itype(0.001))
    nsdm.merge()
    d.cell.shapes(d.layout.layer(*NSDM)).insert(nsdm)

    # Low threshold for MRA, MNL and MAR. MRA's box reaches up to MNL's, since the two would
    # otherwise stand closer than the 0.38 um lvtn spacing, and the joint is 0.42 um wide.
    lvtn = db.Region()
    for box in ((-1.04, 0, -0.53, bottom - 0.18), (-0.95, bottom - 0.18, -0.03, top + 0.18),
                (0.95, bottom - 0.18, 1.56, top + 0.18)):
        lvtn.insert(db.DBox(*box).to_itype(0.001))
    lvtn.merge()
    d.cell.shapes(d.layout.layer(*LVTN)).insert(lvtn)

    # gates: QB (MRD narrow, MNL and MPL wide), Q (MNR, MPR), WWL (MAL, MAR), RWL (MRA)
    gate_top = pmos_top + 0.13
    endcap = bottom - 0.13
    # MRD sits 0.07 um right of MNL, so a filler joins the two under the NMOS row.
    d.box(POLY, -0.71, endcap, -0.21, gate_top)
    d.box(POLY, -0.29, read_bottom - 0.13, -0.14, bottom - 0.075)
    d.box(POLY, -0.50, 0.95, -0.14, bottom - 0.075)
    d.box(POLY, -0.29, gap_contact - 0.165, -0.02, gap_contact + 0.165)
    d.box(POLY, 0.21, endcap, 0.71, gate_top)
    for side in (-1, 1):
        d.box(POLY, side * 1.13, endcap, side * 1.38, WWL_Y + 0.165)
        d.box(POLY, side * 1.165, WWL_Y - 0.165, side * 1.435, WWL_Y + 0.165)

    # RWL leaves MRA upwards and runs left, 0.21 um under the NMOS row's endcaps, to a contact
    # beside the read row's RBL end.
    rwl_contact = (-1.42, 0.745)
    d.box(POLY, -0.86, read_bottom - 0.13, -0.71, endcap - 0.21)
    d.box(POLY, -1.255, endcap - 0.36, -0.71, endcap - 0.21)
    d.box(POLY, rwl_contact[0] - 0.165, rwl_contact[1] - 0.135, rwl_contact[0] + 0.165, endcap - 0.21)

    # poly contacts and their npc
    for x, y in (rwl_contact, (-0.155, gap_contact), (0.46, WWL_Y), (-1.30, WWL_Y), (1.30, WWL_Y)):
        d.square(LICON, x, y, 0.17)
    d.square(NPC, *rwl_contact, 0.37)
    d.box(NPC, -0.34, gap_contact - 0.185, 0.03, gap_contact + 0.185)
    d.box(NPC, -1.485, WWL_Y - 0.185, 1.485, WWL_Y + 0.185)

    # diffusion and tap contacts
    for x in (-1.52, -0.92, 0.0, 0.92, 1.52):
        d.square(LICON, x, middle, 0.17)
    for x in (RBL_CONTACT_X, 0.0, 0.62):
        d.square(LICON, x, read_middle, 0.17)
    for x in (-0.92, 0.0, 0.92, 1.46):
        d.square(LICON, x, pmos_middle, 0.17)

    # li: contact pads, Q and QB straps, cross-coupling tracks
    hbox(d, LI, -1.685, -1.355, middle, 0.085)
    hbox(d, LI, 1.355, 1.685, middle, 0.085)
    hbox(d, LI, -0.165, 0.165, middle, 0.085)
    hbox(d, LI, -1.165, -0.835, read_middle, 0.085)
    hbox(d, LI, -0.165, 0.785, read_middle, 0.085)
    hbox(d, LI, -0.165, 0.165, pmos_middle, 0.085)
    d.box(LI, 1.375, pmos_middle - 0.165, 1.545, pmos_middle + 0.165)
    d.box(LI, -1.005, middle - 0.165, -0.835, pmos_middle + 0.165)
    d.box(LI, 0.835, gap_contact - 0.085, 1.005, pmos_middle + 0.165)
    hbox(d, LI, -1.005, 0.625, WWL_Y, 0.085)
    hbox(d, LI, -0.32, 1.005, gap_contact, 0.085)
    d.box(LI, rwl_contact[0] - 0.085, rwl_contact[1] - 0.165, rwl_contact[0] + 0.085, RWL_Y + 0.085)
    for side in (-1, 1):
        d.box(LI, side * 1.215, WWL_Y - 0.175, side * 1.385, WWL_Y + 0.175)

    # mcon
    for x, y in ((WBL_X, middle), (WBLB_X, middle), (0.0, middle), (RBL_CONTACT_X, read_middle), (VSS_X, read_middle),
                 (rwl_contact[0], RWL_Y), (-1.30, WWL_Y), (1.30, WWL_Y), (0.0, pmos_middle), (1.46, pmos_middle)):
        d.square(MCON, x, y, 0.17)

    # met1: wordlines, VDD rail, via pads, VSS strap of the NMOS row
    hbox(d, MET1, -HALF_WIDTH, HALF_WIDTH, RWL_Y, 0.115)
    hbox(d, MET1, -HALF_WIDTH, HALF_WIDTH, WWL_Y, 0.115)
    hbox(d, MET1, -HALF_WIDTH, HALF_WIDTH, VDD_Y, 0.16)
    hbox(d, MET1, -0.16, 0.78, middle, 0.16)
    for x, y in ((WBL_X, middle), (WBLB_X, middle), (RBL_CONTACT_X, read_middle), (VSS_X, read_middle)):
        d.square(MET1, x, y, 0.32)

    # via1 and met2 bitlines and supplies
    hbox(d, MET2, RBL_CONTACT_X - 0.13, RBL_X, read_middle, 0.16)
    for x, y in ((WBL_X, middle), (WBLB_X, middle), (RBL_CONTACT_X, read_middle), (VSS_X, read_middle), (VSS_X, middle),
                 (VDD_X, pmos_middle)):
        via_pad(d, x, y)
    for x in (RBL_X, VDD_X, VSS_X):
        d.box(MET2, x - MET2_HALF, 0, x + MET2_HALF, HEIGHT)
    if not dummy:
        for x in (WBL_X, WBLB_X):
            d.box(MET2, x - MET2_HALF, 0, x + MET2_HALF, HEIGHT)
        return

    # Dummy cell: its write bitlines are cut off the column's and tied, WBL to VDD and WBLB to VSS,
    # and its wordlines are tied, WWL to VDD and RWL to VSS.
    d.box(MET2, WBL_X - MET2_HALF, middle - 0.3, WBL_X + MET2_HALF, HEIGHT - 0.17)
    d.box(MET2, WBLB_X - MET2_HALF, RWL_Y - 0.3, WBLB_X + MET2_HALF, middle + 0.3)
    for x, y in ((WBL_X, VDD_Y), (WBLB_X, RWL_Y), (VSS_X, RWL_Y), (VDD_X, WWL_Y)):
        via_pad(d, x, y)
        d.square(MET1, x, y, 0.32)


def new_cell(layout, name, dummy=False):
    cell = layout.create_cell(name)
    d = Drawing(layout, cell)
    draw_cell(d, dummy)
    cell.transform(db.DTrans(HALF_WIDTH, 0))
    d.box(BOUNDARY, 0, 0, WIDTH, HEIGHT)
    return cell, d


def bitcell(layout):
    cell, d = new_cell(layout, "jervale_bitcell")
    x = lambda local: local + HALF_WIDTH
    d.label("met1", "WWL", 0.1, WWL_Y)
    d.label("met1", "RWL", 0.1, RWL_Y)
    for name, local in (("WBL", WBL_X), ("WBLB", WBLB_X), ("RBL", RBL_X), ("VDD", VDD_X), ("VSS", VSS_X)):
        d.label("met2", name, x(local), HEIGHT - 0.1)
    return cell


def row_origin(row):
    """Rows alternate in orientation so that neighbours share an edge: odd rows are mirrored about x."""
    if row % 2:
        return db.DTrans(db.DTrans.M0, db.DVector(0, (row + 1) * HEIGHT)), -1
    return db.DTrans(db.DVector(0, row * HEIGHT)), 1


def local_y(row, y):
    trans, sign = row_origin(row)
    return snap(trans.disp.y + sign * y)


def cellstack(layout, cell):
    dummy, _ = new_cell(layout, "jervale_bitcell_dummy", dummy=True)
    stack = layout.create_cell("jervale_cellstack")
    d = Drawing(layout, stack)
    for row in range(ROWS + 1):
        trans, _ = row_origin(row)
        stack.insert(db.DCellInstArray((dummy if row == 0 else cell).cell_index(), trans))

    # ports: wordlines at the left edge, write bitlines at the top, RBL and supplies at the bottom
    for word in range(ROWS):
        d.label("met1", f"WWL{word}", 0.1, local_y(word + 1, WWL_Y))
        d.label("met1", f"RWL{word}", 0.1, local_y(word + 1, RWL_Y))
    top = (ROWS + 1) * HEIGHT
    d.label("met2", "WBL", WBL_X + HALF_WIDTH, top - 0.1)
    d.label("met2", "WBLB", WBLB_X + HALF_WIDTH, top - 0.1)
    for name, local in (("RBL", RBL_X), ("VDD", VDD_X), ("VSS", VSS_X)):
        d.label("met2", name, local + HALF_WIDTH, 0.1)
    d.box(BOUNDARY, 0, 0, WIDTH, top)
    return stack



def main():
    GDS.mkdir(parents=True, exist_ok=True)
    alone = db.Layout()
    alone.dbu = 0.001
    bitcell(alone)
    alone.write(str(GDS / "jervale_bitcell.gds"))

    layout = db.Layout()
    layout.dbu = 0.001
    stack = cellstack(layout, bitcell(layout))
    options = db.SaveLayoutOptions()
    options.add_cell(stack.cell_index())
    layout.write(str(GDS / "jervale_cellstack.gds"), options)

    if "--picture" in sys.argv:
        picture(GDS / "jervale_bitcell.gds", ROOT / "doc" / "layout_bitcell.png", WIDTH, HEIGHT, 640)


if __name__ == "__main__":
    main()
