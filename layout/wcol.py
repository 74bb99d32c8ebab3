"""Draws jervale_wcol, the data latch and write driver on top of one column."""

import sys
from pathlib import Path

import klayout.db as db

sys.path.insert(0, str(Path(__file__).resolve().parent))
import jervale_bitcell as bitcell  # noqa: E402
from tech import (BOUNDARY, CONTACT, DIFF, HVTP, LI, LICON, MCON, MET1, MET2, NPC, NSDM, NWELL, POLY, PSDM, TAP,  # noqa: E402
                  VIA, Drawing, snap, write_tile)


WIDTH = bitcell.WIDTH
HEIGHT = 7.88

# met2 lines: the write bitlines and VSS where the cell stack has them, then our own trunks
WBL_X, WBLB_X, VSS_X = (snap(x + bitcell.HALF_WIDTH) for x in (bitcell.WBL_X, bitcell.WBLB_X, bitcell.VSS_X))
D_X, JUMP_X, DL_X, DB_X = 0.675, 1.355, 2.05, 2.95

# met1 lines across the tile
VSS_LOW_Y, WDEN_Y, VDD_Y, PRED_Y, PREDB_Y, VSS_HIGH_Y = 0.27, 1.96, 4.535, 6.495, 6.945, 7.64
RAIL_HALF, LINE_HALF = 0.16, 0.115
WDEN_INSET = 0.07

# substrate tap under the bottom VSS rail, for the driver NMOS between two n-wells; 0.13 above the
# bottom edge, where the cell stack's top row brings its n-well (diff/tap.11)
TAP_BAND = (0.13, 0.415)

# write driver NMOS, one diffusion of 1.0 um fingers: XMFN, XMAN1 and XMBN1 as two fingers each, then XMIN
DRIVER_N = (0.685, 1.685)
NF_Y, BITLINE_Y, DB_LOW_Y = 0.935, 1.385, 0.935

# gap above the driver NMOS: stubs for DB and DL, then the cross-coupled gates
DB_Y, DL_Y, CROSS_Y = 2.365, 2.765, 3.165

# driver PMOS: cross-coupled pair (0.84), then XMIP
DRIVER_P = 3.485
T1_Y, T2_Y = 3.685, 4.095

# latch: PMOS top-aligned under the gap, NMOS above it
LATCH_P_TOP = 5.635
PAD_P_Y, PAD_N_Y = 5.955, PREDB_Y
LATCH_N = (7.22, 7.64)
LATCH_X0 = 0.415


def box(d, layer, x1, y1, x2, y2):
    d.box(layer, x1, y1, x2, y2)


def contact(d, x, y):
    """licon on diffusion with no li of its own"""
    d.square(LICON, x, y, CONTACT)


def li_bar(d, x, y1, y2):
    box(d, LI, x - 0.085, min(y1, y2), x + 0.085, max(y1, y2))


def li_row(d, x1, x2, y):
    box(d, LI, min(x1, x2) - 0.085, y - 0.085, max(x1, x2) + 0.085, y + 0.085)


def mcon(d, x, y):
    d.square(MCON, x, y, CONTACT)


def stub(d, x1, x2, y):
    """met1 between mcon or via centres on one track"""
    box(d, MET1, min(x1, x2) - 0.145, y - 0.115, max(x1, x2) + 0.145, y + 0.115)


def via(d, x, y, trunk=True):
    """via1 with a met1 pad along x and a met2 pad along y"""
    d.square(VIA, x, y, 0.15)
    box(d, MET1, x - 0.16, y - 0.13, x + 0.16, y + 0.13)
    if trunk:
        box(d, MET2, x - 0.13, y - 0.16, x + 0.13, y + 0.16)
    else:
        box(d, MET2, x - 0.16, y - 0.13, x + 0.16, y + 0.13)


def trunk(d, x, y1, y2):
    box(d, MET2, x - 0.07, y1, x + 0.07, y2)


def gate(d, x, y1, y2, l=0.15):
    """vertical poly from y1 to y2, x at its left edge"""
    box(d, POLY, x, y1, x + l, y2)


def poly_pad(d, npc, x, y, li_up=0.0, along="y"):
    """poly contact: 0.27 x 0.33 poly, licon, its li pad, and its npc for later merging

    A pad along x leaves the li below the contact's edge, clear of a diffusion contact's li under it.
    """
    box(d, POLY, x - 0.135, y - 0.165, x + 0.135, y + 0.165)
    d.square(LICON, x, y, CONTACT)
    if along == "y":
        box(d, LI, x - 0.085, y - 0.17, x + 0.085, y + 0.17 + li_up)
    else:
        box(d, LI, x - 0.165, y - 0.085, x + 0.165, y + 0.085)
        if li_up:
            box(d, LI, x - 0.085, y - 0.085, x + 0.085, y + 0.17 + li_up)
    npc.insert(db.DBox(x - 0.185, y - 0.185, x + 0.185, y + 0.185).to_itype(0.001))


def driver_nmos(d, npc):
    """XMFN, XMAN1 and XMBN1 as two 1.0 um fingers each, then XMIN, in one diffusion"""
    bottom, top = DRIVER_N
    # contact centres and gate left edges along the strip
    cx = [snap(0.265 + 0.43 * k) for k in range(8)]
    gx = [snap(0.405 + 0.43 * k) for k in range(7)]
    box(d, DIFF, 0.125, bottom, 3.42, top)  # nsdm starts at the left edge, 0.125 out (nsd.5a)
    for x in gx[:6]:
        gate(d, x, bottom - 0.13, top + 0.11)
    for x in cx:
        for offset in (0.16, 0.50, 0.84):
            contact(d, x, bottom + offset)
        li_bar(d, x, VSS_LOW_Y - 0.085 if x in (cx[0], cx[6]) else bottom - 0.005, top + 0.005)
    box(d, NSDM, 0, bottom - 0.125, WIDTH, top + 0.125)

    # Substrate tap strip under the VSS rail, on one li strip with both VSS ends of the diffusion.
    # Its p implant meets the top cell's own at the bottom edge, over the same span, because the
    # implants may only abut there or stand 0.38 um apart.
    low, high = TAP_BAND
    box(d, TAP, 0.995, low, 2.865, high)
    box(d, PSDM, 0.87, 0, 2.99, high + 0.125)
    for k in range(4):
        contact(d, 1.20 + 0.43 * k, VSS_LOW_Y)
    box(d, LI, 0.18, VSS_LOW_Y - 0.165, 3.32, VSS_LOW_Y + 0.165)

    # gate heads: WDEN on its own pads, DB and DL as U bars over WBL and WBLB
    pad_y = WDEN_Y
    for left, right in ((gx[1], gx[2] + 0.15), (gx[3], gx[4] + 0.15)):
        box(d, POLY, left, pad_y - 0.165, right, pad_y + 0.165)
    for x in (gx[0], gx[5]):
        box(d, POLY, x, top, x + 0.15, pad_y)
    poly_pad(d, npc, gx[0] + 0.075, pad_y, along="x")
    poly_pad(d, npc, gx[5] + 0.065, pad_y, along="x")
    poly_pad(d, npc, cx[2], pad_y, li_up=DB_Y - pad_y - 0.085, along="x")
    poly_pad(d, npc, cx[4], pad_y, li_up=DL_Y - pad_y - 0.085, along="x")
    for x in (gx[0] + 0.075, gx[5] + 0.065):
        mcon(d, x, pad_y)

    # VSS at both ends down to the rail
    for x in (cx[0], cx[6]):
        mcon(d, x, VSS_LOW_Y)

    # NF joins the three middle nodes; WBL and WBLB go out to their met2 lines
    for x in (cx[1], cx[3], cx[5]):
        mcon(d, x, NF_Y)
    stub(d, cx[1], cx[5], NF_Y)
    mcon(d, cx[2], BITLINE_Y)
    stub(d, WBL_X, cx[2], BITLINE_Y)
    via(d, WBL_X, BITLINE_Y)
    mcon(d, cx[4], BITLINE_Y)
    stub(d, cx[4], WBLB_X, BITLINE_Y)
    via(d, WBLB_X, BITLINE_Y)

    # XMIN's drain to the DB trunk
    mcon(d, cx[7], DB_LOW_Y)
    stub(d, DB_X, cx[7], DB_LOW_Y)
    via(d, DB_X, DB_LOW_Y)

    # DB and DL heads to their stubs above the WDEN line
    mcon(d, cx[2], DB_Y)
    stub(d, cx[2], DB_X, DB_Y)
    via(d, DB_X, DB_Y)
    mcon(d, cx[4], DL_Y)
    return cx, gx


def driver_pmos(d, npc, shared_gate):
    """cross-coupled pair and XMIP in the n-well above the driver NMOS"""
    bottom = DRIVER_P
    narrow_top, wide_top = bottom + 0.42, bottom + 0.84
    # cross-coupled pair, WBLB [WBL] VDD [WBLB] WBL
    box(d, DIFF, 1.24, bottom, 2.39, wide_top)
    cross = [1.525, 1.955]
    for x in cross:
        gate(d, x, CROSS_Y, wide_top + 0.13)
    # XMIP shares its gate poly with XMIN below
    xmip = shared_gate - 0.285
    box(d, DIFF, xmip, bottom, shared_gate + 0.435, wide_top)
    gate(d, shared_gate, DL_Y, wide_top + 0.13)
    db_x, vdd_x = shared_gate - 0.14, shared_gate + 0.29

    contact(d, 1.385, bottom + 0.21)
    contact(d, 1.385, bottom + 0.59)
    for x in (1.815, 2.245, db_x, vdd_x):
        contact(d, x, bottom + 0.25)
        contact(d, x, bottom + 0.59)

    # li: WBL, WBLB and DB stay in the row, VDD goes up to the rail
    for x in (1.385, 2.245, db_x):
        li_bar(d, x, bottom + 0.045, bottom + 0.755)
    for x in (1.815, vdd_x):
        li_bar(d, x, bottom + 0.045, VDD_Y + 0.085)
        mcon(d, x, VDD_Y)

    # WBL on T1, WBLB on T2
    mcon(d, 2.245, T1_Y)
    stub(d, WBL_X, 2.245, T1_Y)
    via(d, WBL_X, T1_Y)
    mcon(d, 1.385, T2_Y)
    stub(d, 1.385, WBLB_X, T2_Y)
    via(d, WBLB_X, T2_Y)
    # XMIP's drain to the DB trunk
    mcon(d, db_x, T1_Y)
    stub(d, db_x, DB_X, T1_Y)
    via(d, DB_X, T1_Y)

    # cross-coupled gates: WBL from the left line, WBLB from the right one
    poly_pad(d, npc, 1.57, CROSS_Y)
    poly_pad(d, npc, 2.06, CROSS_Y, along="x")
    for x in (1.57, 2.06):
        mcon(d, x, CROSS_Y)
    stub(d, WBL_X, 1.57, CROSS_Y)
    via(d, WBL_X, CROSS_Y)
    stub(d, 2.06, WBLB_X, CROSS_Y)
    via(d, WBLB_X, CROSS_Y)

    # n-tap at the left end of the strip, on the VDD rail's li
    box(d, TAP, 0.30, bottom + 0.69, 0.90, bottom + 1.04)
    contact(d, 0.60, bottom + 0.865)
    box(d, LI, 0.435, bottom + 0.70, 0.96, VDD_Y + 0.085)
    mcon(d, 0.875, VDD_Y)


def shared_inverter_gate(d, npc, gx):
    """XMIN and XMIP share one poly line; its pad meets DL on its stub"""
    x = gx[6]
    gate(d, x, DRIVER_N[0] - 0.13, DL_Y)
    poly_pad(d, npc, x + 0.075, DL_Y)
    mcon(d, x + 0.075, DL_Y)
    stub(d, 1.985, x + 0.075, DL_Y)
    via(d, DL_X, DL_Y)
    return x


def latch(d, npc):
    """input inverter, transmission gate, keeper and output inverter: PMOS row, gap, NMOS row"""
    x0 = LATCH_X0
    c = [0.58, 1.015, 1.695, None, 2.73, 3.275]
    g = [0.72, 1.28, 1.835, 2.44, 2.87]
    p_top = LATCH_P_TOP
    p_wide, p_narrow = p_top - 0.84, p_top - 0.42
    n_bottom, n_top = LATCH_N
    end = 3.42

    # diffusion: PMOS wide from XMDIP's side to the transmission gate, and from the keeper's DL gate
    # on; NMOS all 0.42
    box(d, DIFF, x0, p_narrow, end, p_top)
    box(d, DIFF, x0, p_wide, g[1] - 0.075, p_top)
    box(d, DIFF, g[2] + 0.15 + 0.075, p_wide, end, p_top)
    box(d, DIFF, x0, n_bottom, end, n_top)

    # butted substrate tap at the left end of the NMOS row, reaching up under the VSS rail
    box(d, TAP, 0.125, n_bottom, x0, n_top)  # psdm starts at the left edge, 0.125 out (psd.5a)
    box(d, PSDM, 0, n_bottom - 0.125, x0, n_top + 0.125)
    box(d, NSDM, x0, n_bottom - 0.125, WIDTH, n_top + 0.125)

    # shared gates run through the gap; the transmission gate and keeper gates are split
    pad_p, pad_n = PAD_P_Y, PAD_N_Y
    for index in (0, 3, 4):
        x = g[index]
        gate(d, x, p_wide - 0.13, n_top + 0.13)
    # PRED: NMOS gate of the transmission gate, jogs right to the keeper's PMOS gate
    gate(d, g[1], PRED_Y, n_top + 0.13)
    box(d, POLY, g[1], PRED_Y - 0.075, g[2] + 0.15, PRED_Y + 0.075)
    gate(d, g[2], p_narrow - 0.13, PRED_Y)
    poly_pad(d, npc, 1.355, PRED_Y)
    mcon(d, 1.355, PRED_Y)
    # PREDB: PMOS gate of the transmission gate up to its pad, keeper's NMOS gate down to its pad,
    # joined over the PRED line by a met2 jumper
    gate(d, g[1], p_narrow - 0.13, pad_p)
    poly_pad(d, npc, 1.355, pad_p)
    gate(d, g[2], pad_n, n_top + 0.13)
    poly_pad(d, npc, 2.035, pad_n)
    mcon(d, 2.035, pad_n)
    mcon(d, 1.355, pad_p)
    via(d, JUMP_X, pad_p)
    trunk(d, JUMP_X, pad_p, pad_n)
    via(d, JUMP_X, pad_n)

    # D, DL and DX pads
    poly_pad(d, npc, D_X, pad_p)
    mcon(d, D_X, pad_p)
    via(d, D_X, pad_p)
    trunk(d, D_X, pad_p, HEIGHT)
    poly_pad(d, npc, 2.515, pad_n, along="x")
    poly_pad(d, npc, 2.935, pad_p)

    # contacts: PMOS (wide ones twice), NMOS, tap
    for x in (c[0], c[1], c[4], c[5]):
        contact(d, x, p_wide + 0.25)
    for x in (c[0], c[1], c[2], c[4], c[5]):
        contact(d, x, p_top - 0.21)
        contact(d, x, n_bottom + 0.21)
    contact(d, 0.24, n_bottom + 0.21)

    # li: rails at the outer sides, DN, DX and DL through the gap
    for x in (c[0], c[4]):
        li_bar(d, x, VDD_Y - 0.085, p_top - 0.045)
        li_bar(d, x, n_bottom + 0.045, VSS_HIGH_Y + 0.085)
    box(d, LI, 0.155, n_bottom + 0.045, c[0] + 0.085, VSS_HIGH_Y + 0.085)
    mcon(d, 0.41, VSS_HIGH_Y)
    mcon(d, c[4], VSS_HIGH_Y)
    mcon(d, c[4], VDD_Y)
    for x in (c[1], c[2], c[5]):
        li_bar(d, x, (p_wide if x != c[2] else p_narrow) + 0.045, n_top - 0.045)
    # DX: keeper gate pad across to the DX node; DL: output gate pad across to DL
    li_row(d, c[2], 2.935, pad_p)
    li_row(d, 2.515, c[5], pad_n)

    # DL down to the driver on its trunk
    dl_y = p_narrow + 0.21
    mcon(d, c[5], dl_y)
    stub(d, DL_X, c[5], dl_y)
    via(d, DL_X, dl_y)
    return dl_y


def rails_and_wells(d):
    for y in (VSS_LOW_Y, VDD_Y, VSS_HIGH_Y):
        box(d, MET1, 0, y - RAIL_HALF, WIDTH, y + RAIL_HALF)
    for y in (PRED_Y, PREDB_Y):
        box(d, MET1, 0, y - LINE_HALF, WIDTH, y + LINE_HALF)
    box(d, MET1, WDEN_INSET, WDEN_Y - LINE_HALF, WIDTH - WDEN_INSET, WDEN_Y + LINE_HALF)

    # one n-well and one hvtp over both PMOS rows; psdm everywhere in it but the n-tap
    well_bottom, well_top = DRIVER_P - 0.18, LATCH_P_TOP + 0.18
    box(d, NWELL, 0, well_bottom, WIDTH, well_top)
    box(d, HVTP, 0, well_bottom, WIDTH, well_top)
    ntap = db.DBox(0, DRIVER_P + 0.565, 1.025, DRIVER_P + 1.165)
    box(d, NSDM, ntap.left, ntap.bottom, ntap.right, ntap.top)
    psdm = db.Region(db.DBox(0, DRIVER_P - 0.125, WIDTH, LATCH_P_TOP + 0.125).to_itype(0.001))
    psdm -= db.Region(ntap.to_itype(0.001))
    d.cell.shapes(d.layout.layer(*PSDM)).insert(psdm)

    # VSS: the stack's met2 line, carried up to join both rails
    trunk(d, VSS_X, 0, VSS_HIGH_Y + 0.16)
    via(d, VSS_X, VSS_LOW_Y)
    via(d, VSS_X, VSS_HIGH_Y)

    # write bitlines from the bottom edge up to the driver PMOS
    trunk(d, WBL_X, 0, T1_Y)
    trunk(d, WBLB_X, 0, T2_Y)
    # DB and DL trunks
    trunk(d, DB_X, DB_LOW_Y, T1_Y)


def wcol(layout):
    cell = layout.create_cell("jervale_wcol")
    d = Drawing(layout, cell)
    npc = db.Region()

    _, gx = driver_nmos(d, npc)
    shared = shared_inverter_gate(d, npc, gx)
    driver_pmos(d, npc, shared)
    dl_y = latch(d, npc)
    trunk(d, DL_X, DL_Y, dl_y)
    rails_and_wells(d)

    # npc: pads closer than its spacing share one shape
    npc = npc.sized(140).merged().sized(-140)
    cell.shapes(layout.layer(*NPC)).insert(npc)

    # ports
    d.label("met2", "WBL", WBL_X, 0.1)
    d.label("met2", "WBLB", WBLB_X, 0.1)
    d.label("met2", "D", D_X, HEIGHT - 0.1)
    for name, y in (("VSS", VSS_LOW_Y), ("VDD", VDD_Y), ("PRED", PRED_Y), ("PREDB", PREDB_Y)):
        d.label("met1", name, 0.1, y)
    d.label("met1", "WDEN", WDEN_INSET + 0.1, WDEN_Y)
    d.box(BOUNDARY, 0, 0, WIDTH, HEIGHT)
    return cell


def main():
    write_tile(wcol, 300)


if __name__ == "__main__":
    main()
