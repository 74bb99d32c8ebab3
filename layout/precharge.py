"""Draws jervale_rblpre, the read-bitline precharge and keeper under one column."""

import sys
from pathlib import Path

import klayout.db as db

sys.path.insert(0, str(Path(__file__).resolve().parent))
import jervale_bitcell as bitcell  # noqa: E402
from tech import BOUNDARY, LI, MET1, MET2, NWELL, POLY, PSDM, Drawing, mosfet, snap, tap, write_tile  # noqa: E402


# The tile is one column pitch wide and abuts the dummy row of the cell stack.
WIDTH = 3.6
HEIGHT = 6.3

# vertical met2, where the cell stack has them
RBL_X, VDD_X, VSS_X = (snap(x + bitcell.HALF_WIDTH) for x in (bitcell.RBL_X, bitcell.VDD_X, bitcell.VSS_X))
MET2_HALF = 0.07

# horizontal met1, the precharge enable across the row of columns
PCHB_Y = 5.75

# devices: name, x of the gate's left edge, y of the diffusion's bottom, w, l, flavour
DEVICES = {
    "XMIN": (1.30, 0.60, 0.42, 1.0, "nfet_01v8"),
    "XMIP": (1.30, 2.20, 0.42, 0.5, "pfet_01v8"),
    "XMKP": (0.72, 3.10, 0.42, 2.0, "pfet_01v8"),
    "XMPC": (1.20, 4.40, 1.0, 0.15, "pfet_01v8"),
}


def strap(d, x1, x2, y):
    """met1 between two contacts on one row"""
    d.box(MET1, min(x1, x2) - 0.16, y - 0.16, max(x1, x2) + 0.16, y + 0.16)


def rblpre(layout):
    cell = layout.create_cell("jervale_rblpre")
    d = Drawing(layout, cell)
    pins = {name: mosfet(d, x, y, w, l, flavour) for name, (x, y, w, l, flavour) in DEVICES.items()}

    # supplies and bitline on met2, edge to edge
    for x in (RBL_X, VDD_X, VSS_X):
        d.box(MET2, x - MET2_HALF, 0, x + MET2_HALF, HEIGHT)

    # n-well over the three PMOS rows, with its tap
    d.box(NWELL, 0, 1.70, WIDTH, 5.60)
    d.box(PSDM, 0.175, 2.075, 3.265, 3.645)
    tap(d, 2.90, 4.90, "ntap")
    tap(d, 3.20, 0.81, "ptap")

    # RBL gate of the keeper's inverter, one poly shape for XMIN and XMIP
    d.box(POLY, 1.30, 0.47, 2.30, 1.55)
    d.box(POLY, 1.30, 1.55, 1.80, 2.20)
    d.poly_contact(1.80, 1.32, poly_along="x")
    d.mcon(1.80, 1.32)
    strap(d, RBL_X, 1.80, 1.32)
    d.via(RBL_X, 1.32)

    # KB: both inverter drains and the keeper's gate, on one li strip
    kb_x = pins["XMIN"]["left"][0]
    d.box(LI, kb_x - 0.085, pins["XMIN"]["left"][1] - 0.165, kb_x + 0.085, 3.945)
    d.box(POLY, 0.72, 3.52, 2.72, 4.03)
    d.poly_contact(kb_x, 3.86, poly_along="x", li_along="y")

    # VSS: inverter source and substrate tap
    source = pins["XMIN"]["right"]
    d.box(LI, source[0] - 0.085, source[1] - 0.085, 3.285, source[1] + 0.085)
    d.mcon(*source)
    strap(d, VSS_X, source[0], source[1])
    d.via(VSS_X, source[1])

    # VDD: inverter, keeper and precharge sources, and the well tap
    for x, y in (pins["XMIP"]["right"], pins["XMKP"]["right"], pins["XMPC"]["right"], (2.90, 4.90)):
        d.mcon(x, y)
        strap(d, VDD_X, x, y)
        d.via(VDD_X, y)

    # RBL: keeper and precharge drains
    for x, y in (pins["XMKP"]["left"], pins["XMPC"]["left"]):
        d.mcon(x, y)
        strap(d, RBL_X, x, y)
        d.via(RBL_X, y)

    # PCHB: precharge gate up to a met1 line across the tile
    gate_x = pins["XMPC"]["gate"][0]
    d.box(POLY, gate_x - 0.075, 5.40, gate_x + 0.075, PCHB_Y)
    d.poly_contact(gate_x, PCHB_Y, poly_along="y", li_along="x")
    d.mcon(gate_x, PCHB_Y)
    d.box(MET1, 0, PCHB_Y - 0.115, WIDTH, PCHB_Y + 0.115)

    # ports
    d.label("met1", "PCHB", 0.1, PCHB_Y)
    for name, x in (("RBL", RBL_X), ("VDD", VDD_X), ("VSS", VSS_X)):
        d.label("met2", name, x, HEIGHT - 0.1)
    d.box(BOUNDARY, 0, 0, WIDTH, HEIGHT)
    return cell


def main():
    write_tile(rblpre)


if __name__ == "__main__":
    main()
