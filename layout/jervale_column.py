"""Draws jervale_column: the sense amplifier, the precharge and keeper, and the 17-cell stack above them."""

import sys
from pathlib import Path

import klayout.db as db

sys.path.insert(0, str(Path(__file__).resolve().parent))
import jervale_bitcell as bitcell  # noqa: E402
import precharge  # noqa: E402
import sense  # noqa: E402
from tech import BOUNDARY, LABEL, Drawing, write_tile  # noqa: E402



def column(layout):
    amplifier = sense.sense(layout)
    keeper = precharge.rblpre(layout)
    stack = bitcell.cellstack(layout, bitcell.bitcell(layout))

    # Tiles abut on the three met2 lines (RBL, VDD, VSS), which sit at the same x in every tile.
    sense_height = amplifier.dbbox().top
    stack_bottom = sense_height + precharge.HEIGHT
    top = layout.create_cell("jervale_column")
    for cell, y in ((amplifier, 0), (keeper, sense_height), (stack, stack_bottom)):
        top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(0, y)))

    # ports: every tile's labels again in the top cell, where signoff reads them
    for instance in top.each_inst():
        child = layout.cell(instance.cell_index)
        for layer in LABEL.values():
            index = layout.layer(*layer)
            for shape in child.shapes(index).each():
                if shape.is_text():
                    top.shapes(index).insert(shape.text.transformed(instance.trans))
    height = stack_bottom + (bitcell.ROWS + 1) * bitcell.HEIGHT
    d = Drawing(layout, top)
    d.box(BOUNDARY, 0, 0, sense.WIDTH, height)
    return top


def main():
    write_tile(column, 90)


if __name__ == "__main__":
    main()
