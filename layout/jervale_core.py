"""Draws jervale_core: the row tiles, write row, cell stacks, precharge row, two sense rows and the replica column."""

import sys
from pathlib import Path

import klayout.db as db

sys.path.insert(0, str(Path(__file__).resolve().parent))
import jervale_bitcell as bitcell  # noqa: E402
import precharge  # noqa: E402
import replica  # noqa: E402
import rowtile  # noqa: E402
import sense  # noqa: E402
import wcol  # noqa: E402
from tech import (BOUNDARY, LABEL, M3_WIDTH, MET1, MET2, MET3, VIA, VIA2, VIA2_ENCLOSURE, VIA2_M3_ENCLOSURE,  # noqa: E402
                  VIA2_SIZE, VIA_ENCLOSURE, VIA_SIZE, Drawing, snap, write_tile)


COLUMNS = 16
WORDS = bitcell.ROWS
PITCH = bitcell.WIDTH
LEFT = rowtile.WIDTH  # x of column 0
M2_HALF = rowtile.MET2_HALF
M3_HALF = M3_WIDTH / 2

# met2 verticals left of column 0, below the row tiles, that join SAE and VREF of the two sense
# rows. The row tiles' VDD and VSS lines come down beside them to join the sense rows' supplies.
SAE_X = snap(LEFT - 1.0)
VREF_X = snap(LEFT - 0.5)

# Even columns' Q leaves the upper sense row on met3 this far from the pair's left edge, left of
# every RBL via of the pair, and this far above the row seam. The via's met2 pad is wider than the
# tile's Q line, so it must stay below the point where the tile's neighbouring lines begin.
Q_PASS_X = 0.3
Q_VIA_RISE = 0.5
# Odd columns' RBL drops onto its amplifier this far below the row seam.
RBL_VIA_DROP = 0.3


def port(cell, name, metal):
    """a tile's label position, so that no tile coordinate is typed twice"""
    layer = cell.layout().layer(*LABEL[metal])
    for shape in cell.shapes(layer).each():
        if shape.is_text() and shape.text_string == name:
            return shape.dtext.x, shape.dtext.y
    raise LookupError(f"{cell.name} has no {metal} label {name}")


def height(cell):
    return cell.dbbox_per_layer(cell.layout().layer(*BOUNDARY)).height()


def via1(d, x, y):
    """via1 on a vertical met2 line, with the pads long along the line"""
    half = VIA_SIZE / 2
    d.square(VIA, x, y, VIA_SIZE)
    d.box(MET2, x - half - VIA_ENCLOSURE[0], y - half - VIA_ENCLOSURE[1], x + half + VIA_ENCLOSURE[0], y + half + VIA_ENCLOSURE[1])
    d.box(MET1, x - half - VIA_ENCLOSURE[1], y - half - VIA_ENCLOSURE[0], x + half + VIA_ENCLOSURE[1], y + half + VIA_ENCLOSURE[0])


def via2(d, x, y):
    """via2 on a vertical met2 line, with a met3 pad"""
    half = VIA2_SIZE / 2
    d.square(VIA2, x, y, VIA2_SIZE)
    d.box(MET2, x - half - VIA2_ENCLOSURE[0], y - half - VIA2_ENCLOSURE[1], x + half + VIA2_ENCLOSURE[0], y + half + VIA2_ENCLOSURE[1])
    d.square(MET3, x, y, VIA2_SIZE + 2 * VIA2_M3_ENCLOSURE)


def vline(d, layer, x, y1, y2, half):
    d.box(layer, x - half, min(y1, y2), x + half, max(y1, y2))


def hline(d, layer, x1, x2, y, half):
    d.box(layer, min(x1, x2), y - half, max(x1, x2), y + half)


def wire(d, points):
    """a met3 path through the points, its segments square-ended so that the corners are whole"""
    for (x1, y1), (x2, y2) in zip(points, points[1:]):
        d.box(MET3, min(x1, x2) - M3_HALF, min(y1, y2) - M3_HALF, max(x1, x2) + M3_HALF, max(y1, y2) + M3_HALF)


def core(layout):
    # The replica builds its own precharge tile, which the precharge row then shares.
    repcol = replica.replica(layout)
    keeper = layout.cell("jervale_rblpre") or precharge.rblpre(layout)
    amplifier = sense.sense(layout)
    stack = bitcell.cellstack(layout, bitcell.bitcell(layout))
    write = wcol.wcol(layout)
    row = rowtile.rowtile(layout)

    # rows of the floorplan, bottom up
    sense_height = height(amplifier)
    upper = sense_height
    precharge_y = 2 * sense_height
    stack_y = snap(precharge_y + precharge.HEIGHT)
    write_y = snap(stack_y + (bitcell.ROWS + 1) * bitcell.HEIGHT)
    top_y = snap(write_y + wcol.HEIGHT)
    right = snap(LEFT + (COLUMNS + 1) * PITCH)

    top = layout.create_cell("jervale_core")
    d = Drawing(layout, top)

    def place(cell, x, y, mirror=False):
        trans = db.DTrans(db.DTrans.M0 if mirror else db.DTrans.R0, db.DVector(x, y))
        top.insert(db.DCellInstArray(cell.cell_index(), trans))

    for column in range(COLUMNS):
        x = snap(LEFT + column * PITCH)
        place(write, x, write_y)
        place(stack, x, stack_y)
        place(keeper, x, precharge_y)
    # a sense tile spans its column pair: even columns' amplifiers in the upper row, odd in the lower
    for pair in range(COLUMNS // 2):
        x = snap(LEFT + 2 * pair * PITCH)
        place(amplifier, x, upper)
        place(amplifier, x, 0)
    for word in range(WORDS):
        trans, _ = bitcell.row_origin(word + 1)
        top.insert(db.DCellInstArray(row.cell_index(), db.DTrans(0, stack_y) * trans))
    # the replica's stack rows line up with the columns'
    replica_y = snap(stack_y - replica.STACK_Y)
    place(repcol, snap(LEFT + COLUMNS * PITCH), replica_y)

    # predecode lines over the row tiles' strip, one via1 a row onto PL and PH
    first_row = snap(stack_y + bitcell.HEIGHT)
    for name, x in rowtile.PREDECODE_X.items():
        vline(d, MET2, x, 0, write_y, M2_HALF)
        d.label("met2", name, x, 0.1)
    for word in range(WORDS):
        for name, y in ((f"PL{word % 4}", rowtile.PL_Y), (f"PH{word // 4}", rowtile.PH_Y)):
            via1(d, rowtile.PREDECODE_X[name], stack_y + bitcell.local_y(word + 1, y))

    # row tiles' enables down to pins at the bottom edge
    for name in ("WWLEN", "RWLEN"):
        x = rowtile.MET2_X[name]
        vline(d, MET2, x, 0, first_row, M2_HALF)
        d.label("met2", name, x, 0.1)

    # Row tiles' supplies: down to the sense rows and up to the write row's VDD rail. The write
    # row's VDD reaches no other VDD of the core.
    vdd_x, vss_x = rowtile.MET2_X["VDD"], rowtile.MET2_X["VSS"]
    write_vdd = snap(write_y + wcol.VDD_Y)
    vline(d, MET2, vss_x, 0, first_row, M2_HALF)
    vline(d, MET2, vdd_x, 0, first_row, M2_HALF)
    vline(d, MET2, vdd_x, write_y, write_vdd, M2_HALF)
    hline(d, MET1, vdd_x, LEFT, write_vdd, wcol.RAIL_HALF)
    via1(d, vdd_x, write_vdd)
    d.label("met2", "VDD", vdd_x, 0.1)
    d.label("met2", "VSS", vss_x, 0.1)

    # The replica's VSS line meets no other VSS of the core, so a met3 strap across the precharge
    # row, where no met3 runs, takes it to the row tiles' VSS line.
    vss_strap = snap(precharge_y + precharge.HEIGHT / 2)
    replica_vss = snap(LEFT + COLUMNS * PITCH + port(repcol, "VSS", "met2")[0])
    for x in (vss_x, replica_vss):
        via2(d, x, vss_strap)
    wire(d, [(vss_x, vss_strap), (replica_vss, vss_strap)])

    # sense rows: their met1 lines out to the verticals left of column 0
    joins = {"VDD": vdd_x, "VSS": vss_x, "SAE": SAE_X, "VREF": VREF_X}
    for name in ("SAE", "VREF"):
        vline(d, MET2, joins[name], 0, upper + port(amplifier, name, "met1")[1], M2_HALF)
        d.label("met2", name, joins[name], 0.1)
    for name, x in joins.items():
        level = port(amplifier, name, "met1")[1]
        for y in (level, snap(upper + level)):
            hline(d, MET1, x, LEFT, y, rowtile.INPUT_HALF)
            via1(d, x, y)

    # write driver enable: WDEN joined across the seams within each byte, never between the bytes
    inset = wcol.WDEN_INSET
    for column in range(1, COLUMNS):
        if column % 8:
            seam = snap(LEFT + column * PITCH)
            hline(d, MET1, seam - inset, seam + inset, write_y + wcol.WDEN_Y, wcol.LINE_HALF)
    d.label("met1", "WDEN0", LEFT + inset + 0.1, write_y + wcol.WDEN_Y)
    d.label("met1", "WDEN1", LEFT + 8 * PITCH + inset + 0.1, write_y + wcol.WDEN_Y)
    for name in ("PRED", "PREDB"):
        d.label("met1", name, LEFT + 0.1, write_y + port(write, name, "met1")[1])
    d_x = port(write, "D", "met2")[0]
    for column in range(COLUMNS):
        d.label("met2", f"D{column}", LEFT + column * PITCH + d_x, top_y - 0.1)

    # RBL of odd columns and Q of even columns past the other sense row, on met3
    rbl_x = port(keeper, "RBL", "met2")[0]
    q_x = port(amplifier, "Q", "met2")[0]
    shield_x = sense.SHIELD[1]
    for pair in range(COLUMNS // 2):
        x = snap(LEFT + 2 * pair * PITCH)
        odd = snap(x + PITCH + rbl_x)
        start = snap(precharge_y + RBL_VIA_DROP)
        landing = snap(upper - RBL_VIA_DROP)
        # over the amplifier's VSS shield, away from its latch lines
        via2(d, odd, start)
        wire(d, [(odd, start), (x + shield_x, start), (x + shield_x, landing), (x + rbl_x, landing)])
        via2(d, x + rbl_x, landing)

        rise = snap(upper + Q_VIA_RISE)
        via2(d, x + q_x, rise)
        wire(d, [(x + q_x, rise), (x + Q_PASS_X, rise), (x + Q_PASS_X, M3_HALF)])
        d.label("met3", f"Q{2 * pair}", x + Q_PASS_X, 0.1)
        d.label("met2", f"Q{2 * pair + 1}", x + q_x, 0.1)

    # the rest of the pins
    d.label("met1", "PCHB", LEFT + 0.1, precharge_y + port(keeper, "PCHB", "met1")[1])
    for name in ("RWLD", "SAE_RAW"):
        x, y = port(repcol, name, "met2")
        d.label("met2", name, LEFT + COLUMNS * PITCH + x, replica_y + y)

    d.box(BOUNDARY, 0, 0, right, top_y)
    return top


def main():
    write_tile(core, 900)


if __name__ == "__main__":
    main()
