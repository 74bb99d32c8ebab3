"""Draws jervale_replica, the replica column right of column 15, the core's full height."""

import sys
from pathlib import Path

import klayout.db as db

sys.path.insert(0, str(Path(__file__).resolve().parent))
import jervale_bitcell as bitcell  # noqa: E402
import precharge  # noqa: E402
import wcol  # noqa: E402
from tech import (BOUNDARY, CONTACT, DIFF, LI, LICON, MCON, MET1, MET2, NPC, NSDM, NWELL, POLY, PSDM, VIA,  # noqa: E402
                  Drawing, snap, tap, write_tile)


WIDTH = bitcell.WIDTH

# heights of the core's rows, bottom up; the sense rows take the sense tile's height (layout/sense.py)
SENSE_HEIGHT = 21.37
SENSE_ROWS = 2
PRECHARGE_Y = SENSE_ROWS * SENSE_HEIGHT
STACK_Y = snap(PRECHARGE_Y + precharge.HEIGHT)
STACK_ROWS = bitcell.ROWS + 1
WRITE_Y = snap(STACK_Y + STACK_ROWS * bitcell.HEIGHT)
HEIGHT = snap(WRITE_Y + wcol.HEIGHT)

# Beside the sense rows the left of the replica stays empty for the sense tiles' own use.
FREE_LEFT = 0.5

# met2: the stack's lines, and RWLD where the cells' WBLB line was
RBL_X, VDD_X, VSS_X = precharge.RBL_X, precharge.VDD_X, precharge.VSS_X
WBL_X, RWLD_X = wcol.WBL_X, wcol.WBLB_X
SAE_RAW_X = 2.90

# cell rows, from layout/jervale_bitcell.py
MIDDLE = bitcell.NMOS_ROW[1]
RWL_Y, WWL_Y, VDD_Y = bitcell.RWL_Y, bitcell.WWL_Y, bitcell.VDD_Y
EDGE_CLEAR = 0.14


def region(box):
    return db.Region(db.DBox(*box).to_itype(0.001))


def edit(cell, layer, remove=(), add=()):
    """Takes boxes out of one layer of a cell and adds others, all in um"""
    index = cell.layout().layer(*layer)
    shapes = db.Region(cell.shapes(index))
    for box in remove:
        shapes -= region(box)
    for box in add:
        shapes += region(box)
    cell.shapes(index).clear()
    cell.shapes(index).insert(shapes.merged())


def replica_cell(layout, name, firing, top=False):
    """A bit cell whose write port is tied.

    Load cells hold QB low (WWL and WBL to VDD, WBLB to VSS) and keep their RWL on the row's line.
    Firing cells hold QB high (WBL to VSS, WBLB to VDD), and their RWL comes from RWLD.
    Neither has write bitlines on met2; the WBLB line's place carries RWLD.
    """
    cell = layout.create_cell(name)
    d = Drawing(layout, cell)
    bitcell.draw_cell(d)
    cell.transform(db.DTrans(bitcell.HALF_WIDTH, 0))
    height = bitcell.HEIGHT
    pad = (MIDDLE - 0.16, MIDDLE + 0.16)

    # no write bitlines: their met2 and vias go
    bitlines = [(WBL_X - 0.18, 0, WBL_X + 0.18, height), (RWLD_X - 0.18, 0, RWLD_X + 0.18, height)]
    edit(cell, MET2, remove=bitlines)
    edit(cell, VIA, remove=[(WBL_X - 0.1, pad[0], WBL_X + 0.1, pad[1]), (RWLD_X - 0.1, pad[0], RWLD_X + 0.1, pad[1])])

    # WWL stops short of the left edge, so that it never meets the row's WWL
    clipped = [(0, WWL_Y - 0.115, EDGE_CLEAR, WWL_Y + 0.115), (0, pad[0], EDGE_CLEAR, pad[1])]
    vss_strap_end = bitcell.HALF_WIDTH + 0.78
    vss_strap_start = bitcell.HALF_WIDTH - 0.16
    if not firing:
        # WBL up through WWL to the VDD rail; WBLB across to the NMOS row's VSS strap
        ties = [(EDGE_CLEAR, pad[0], WBL_X + 0.16, VDD_Y + 0.16), (vss_strap_end, pad[0], RWLD_X + 0.16, pad[1])]
        edit(cell, MET1, remove=clipped, add=ties)
        return cell

    # firing cell: RWL and the VDD rail stop short of the left edge too
    clipped += [(0, RWL_Y - 0.115, EDGE_CLEAR, RWL_Y + 0.115), (0, VDD_Y - 0.16, EDGE_CLEAR, VDD_Y + 0.16)]
    ties = [(EDGE_CLEAR, pad[0], vss_strap_start, pad[1]), (RWLD_X - 0.16, pad[0], RWLD_X + 0.16, VDD_Y + 0.16),
            (RWLD_X - 0.13, RWL_Y - 0.16, RWLD_X + 0.13, RWL_Y + 0.16)]
    edit(cell, MET1, remove=clipped, add=ties)
    d.square(VIA, RWLD_X, RWL_Y, 0.15)
    edit(cell, MET2, add=[(RWLD_X - 0.13, RWL_Y - 0.16, RWLD_X + 0.13, RWL_Y + 0.16)])
    if top:
        # Above the stack the write tile's pull-down diffusion comes within 0.18 um of this edge.
        edit(cell, NWELL, remove=[(0, 0, 0.16, height)])
    return cell


def stack(layout, top_cell, stack_y):
    load = replica_cell(layout, "jervale_repcell_load", firing=False)
    fire = replica_cell(layout, "jervale_repcell_fire", firing=True)
    fire_top = replica_cell(layout, "jervale_repcell_fire_top", firing=True, top=True)
    # row 0 is the dummy row, rows 1 to 16 hold words 0 to 15, row 17 sits above the stack
    for row in range(STACK_ROWS + 1):
        trans, _ = bitcell.row_origin(row)
        cell = load if 0 < row < STACK_ROWS else (fire if row == 0 else fire_top)
        top_cell.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(0, stack_y) * trans))


def contacts(d, x, y1, y2):
    """a column of diffusion contacts from y1 to y2 with its li"""
    count = max(1, int((y2 - y1 - 0.12 - CONTACT) / 0.34 + 1e-9) + 1)
    middle = (y1 + y2) / 2
    for k in range(count):
        d.square(LICON, x, middle + 0.34 * (k - (count - 1) / 2), CONTACT)
    span = 0.34 * (count - 1) / 2 + 0.165
    d.box(LI, x - 0.085, middle - span, x + 0.085, middle + span)


def via_on(d, x, y):
    """via1 on a met2 line with a met1 pad across it"""
    d.square(VIA, x, y, 0.15)
    d.box(MET1, x - 0.16, y - 0.13, x + 0.16, y + 0.13)
    d.box(MET2, x - 0.13, y - 0.16, x + 0.13, y + 0.16)


def strap(d, x1, x2, y):
    d.box(MET1, min(x1, x2) - 0.145, y - 0.145, max(x1, x2) + 0.145, y + 0.145)


def detector(d, top):
    """SAE_RAW inverter and the sense amplifier's input gate as RBLR's load, under the precharge row at top"""
    # devices: x of the gate's left edge, y of the diffusion's bottom, w, l
    load = (1.30, top - 9.10, 2.5, 1.0)
    nmos = (1.30, top - 5.80, 0.42, 1.0)
    pmos = (1.55, top - 4.40, 3.0, 0.25)
    for (x, y, w, l), implant in ((load, NSDM), (nmos, NSDM), (pmos, PSDM)):
        d.box(DIFF, x - 0.42, y, x + l + 0.42, y + w)
        d.box(implant, x - 0.42 - 0.125, y - 0.125, x + l + 0.42 + 0.125, y + w + 0.125)
        contacts(d, x - 0.21, y, y + w)
        contacts(d, x + l + 0.21, y, y + w)

    # one gate poly for all three, contacted between the NMOS and the PMOS
    d.box(POLY, 1.30, load[1] - 0.13, 2.30, pmos[1] - 0.13)
    d.box(POLY, 1.55, pmos[1] - 0.13, 1.80, pmos[1] + 3.0 + 0.13)
    gate_y = top - 4.90
    d.box(POLY, 1.30, gate_y - 0.165, 2.30, gate_y + 0.165)
    d.square(LICON, 1.80, gate_y, CONTACT)
    d.square(NPC, 1.80, gate_y, 0.37)
    d.box(LI, 1.635, gate_y - 0.085, 1.965, gate_y + 0.085)
    d.square(MCON, 1.80, gate_y, CONTACT)
    strap(d, RBL_X, 1.80, gate_y)
    via_on(d, RBL_X, gate_y)

    # n-well and its tap for the PMOS
    d.box(NWELL, 0.95, pmos[1] - 0.18, 3.135, pmos[1] + 3.0 + 0.18)
    tap(d, 2.75, top - 2.90, "ntap")

    # SAE_RAW: both drains on the left, joined on li, out on met2
    d.box(LI, 1.005, top - 4.70 - 0.085, 1.425, top - 4.70 + 0.085)
    d.box(LI, 1.255, top - 4.70 - 0.085, 1.425, top - 4.15)
    d.box(LI, 1.005, top - 6.135, 1.175, top - 4.615)
    d.square(MCON, 1.09, top - 6.05, CONTACT)
    strap(d, 1.09, SAE_RAW_X, top - 6.05)
    via_on(d, SAE_RAW_X, top - 6.05)

    # VDD: PMOS source and n-tap; both sides of the load device
    for x in (2.01, 2.75):
        d.square(MCON, x, top - 2.90, CONTACT)
    strap(d, VDD_X, 2.75, top - 2.90)
    via_on(d, VDD_X, top - 2.90)
    for x in (1.09, 2.51):
        d.square(MCON, x, top - 7.85, CONTACT)
    strap(d, 1.09, 2.51, top - 7.85)
    via_on(d, VDD_X, top - 7.85)

    # VSS: NMOS source and the substrate tap
    d.square(MCON, 2.51, top - 5.59, CONTACT)
    strap(d, VSS_X, 2.51, top - 5.59)
    via_on(d, VSS_X, top - 5.59)
    tap(d, 3.195, top - 7.10, "ptap")
    d.square(MCON, 3.195, top - 7.10, CONTACT)
    strap(d, VSS_X, 3.195, top - 7.10)
    via_on(d, VSS_X, top - 7.10)


def replica(layout, sense_height=SENSE_HEIGHT):
    """The replica for sense rows of sense_height each, bottom edge at the sense rows' bottom"""
    precharge_y = snap(SENSE_ROWS * sense_height)
    stack_y = snap(precharge_y + precharge.HEIGHT)
    write_y = snap(stack_y + STACK_ROWS * bitcell.HEIGHT)
    height = snap(write_y + wcol.HEIGHT)
    top = layout.create_cell("jervale_replica")
    d = Drawing(layout, top)

    keeper = precharge.rblpre(layout)
    top.insert(db.DCellInstArray(keeper.cell_index(), db.DTrans(0, precharge_y)))
    stack(layout, top, stack_y)
    detector(d, precharge_y)

    # met2 lines through the sense rows' height: RBLR to the detector, supplies and pins to the bottom edge
    d.box(MET2, RBL_X - 0.07, precharge_y - 4.90, RBL_X + 0.07, precharge_y)
    for x in (VDD_X, VSS_X):
        d.box(MET2, x - 0.07, 0, x + 0.07, precharge_y)
    d.box(MET2, SAE_RAW_X - 0.07, 0, SAE_RAW_X + 0.07, precharge_y - 6.05)
    # RWLD from the bottom edge to the firing cell above the stack
    top_rwl = stack_y + bitcell.local_y(STACK_ROWS, RWL_Y)
    d.box(MET2, RWLD_X - 0.07, 0, RWLD_X + 0.07, top_rwl)

    # the write row's upper VSS rail comes in from the left edge and meets the VSS line
    rail_y = write_y + wcol.VSS_HIGH_Y
    d.box(MET1, 0, rail_y - wcol.RAIL_HALF, VSS_X + 0.16, rail_y + wcol.RAIL_HALF)
    d.box(MET2, VSS_X - 0.07, write_y + bitcell.HEIGHT, VSS_X + 0.07, rail_y)
    via_on(d, VSS_X, rail_y)

    # ports
    for word in range(bitcell.ROWS):
        d.label("met1", f"RWL{word}", 0.1, stack_y + bitcell.local_y(word + 1, RWL_Y))
    d.label("met1", "PCHB", 0.1, precharge_y + precharge.PCHB_Y)
    for name, x in (("RWLD", RWLD_X), ("SAE_RAW", SAE_RAW_X), ("VDD", VDD_X), ("VSS", VSS_X)):
        d.label("met2", name, x, 0.1)
    d.box(BOUNDARY, 0, 0, WIDTH, height)

    # nothing of ours beside the sense rows' own margin
    margin = db.Box(0, 0, int(FREE_LEFT * 1000), int(precharge_y * 1000))
    for index in layout.layer_indexes():
        if layout.get_info(index).layer == BOUNDARY[0]:
            continue
        shapes = db.Region(top.begin_shapes_rec(index)) & db.Region(margin)
        if not shapes.is_empty():
            raise SystemExit(f"shapes within {FREE_LEFT} um of the left edge beside the sense rows")
    return top


def main():
    write_tile(replica, 45)


if __name__ == "__main__":
    main()
