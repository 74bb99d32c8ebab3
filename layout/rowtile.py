"""Draws jervale_rowtile: one row's select gate and its write and read wordline drivers."""

import sys
from pathlib import Path

import klayout.db as db

sys.path.insert(0, str(Path(__file__).resolve().parent))
import jervale_bitcell as bitcell  # noqa: E402
from tech import (BOUNDARY, CONTACT, DIFF, HVTP, IMPLANT_ENCLOSURE, LI, LICON, MCON, MET1, MET2, NPC, NSDM, NWELL,  # noqa: E402
                  POLY, PSDM, TAP, VIA, Drawing, snap, write_tile)


# The tile stands at the cell row's pitch, in the row's own orientation, left of column 0.
WIDTH = 12.5
HEIGHT = bitcell.HEIGHT

# Predecode strip at the left edge: the assembly draws these eight met2 lines and drops a via1 on
# PL or PH where a row takes that line. The tile has no met2 here and no met1 but PL and PH.
PITCH = 0.34
PREDECODE_X = {name: snap(0.2 + PITCH * index)
               for index, name in enumerate(("PL0", "PL1", "PL2", "PL3", "PH0", "PH1", "PH2", "PH3"))}
STRIP = snap(max(PREDECODE_X.values()) + PITCH / 2)

# rows of diffusion and the poly contact row between them
N_BOTTOM = 0.30
P_BOTTOM = 1.645
GATE_Y = 1.325
N_CONTACT_Y = 0.60
P_CONTACT_Y = 1.855

# met1 centre lines. The rails are half rails, shared with the mirrored neighbour, and their
# mcons stand 0.095 um in from the edge, half the mcon spacing.
RAIL = 0.295
VSS_Y, VDD_Y = 0.18, snap(HEIGHT - 0.18)
PL_Y, PH_Y = GATE_Y, 0.60
SEL_Y = 0.575
GATE_OUT_Y = 1.93  # WWLB and RWLB
WWL_OVER_Y = 2.30  # WWL over the read half of the tile
WWL_Y, RWL_Y = bitcell.WWL_Y, bitcell.RWL_Y
LINE_HALF = 0.115
INPUT_HALF = 0.13  # PL and PH take the assembly's via1

# met2 lines, edge to edge
MET2_HALF = 0.07

# Stage origins: select gate under the strip, write NAND, write driver, read NAND, read driver.
# Neighbouring stages keep 0.27 um between their diffusions.
NAND_CONTACTS = (0.0, 0.475, 0.905, 1.335)
DRIVER_PITCH = 0.53
STAGE_GAP = 0.56
SELECT_X = 0.59
WRITE_NAND_X = 3.35
WRITE_DRIVER_X = snap(WRITE_NAND_X + NAND_CONTACTS[-1] + STAGE_GAP)
READ_NAND_X = snap(WRITE_DRIVER_X + 3 * DRIVER_PITCH + STAGE_GAP)
READ_DRIVER_X = snap(READ_NAND_X + NAND_CONTACTS[-1] + STAGE_GAP)
MET2_X = {"WWLEN": WRITE_NAND_X, "VSS": snap(WRITE_DRIVER_X + DRIVER_PITCH), "VDD": snap(WRITE_DRIVER_X + 3 * DRIVER_PITCH),
          "RWLEN": READ_NAND_X}

HALF = CONTACT / 2
IMPLANTS = {"n": [], "p": []}
END = 0.145  # diffusion beyond an end contact's centre


def vline(d, layer, x, y1, y2, half):
    d.box(layer, x - half, min(y1, y2), x + half, max(y1, y2))


def hline(d, layer, x1, x2, y, half):
    d.box(layer, min(x1, x2), y - half, max(x1, x2), y + half)


def diff_contact(d, x, y):
    """licon on diffusion with a vertical li pad"""
    d.square(LICON, x, y, CONTACT)
    vline(d, LI, x, y - HALF - 0.08, y + HALF + 0.08, HALF)


def poly_contact(d, x, y, along="x", li_along="x"):
    """licon on a poly pad with npc; the pad runs along x to join a gate beside it"""
    d.square(LICON, x, y, CONTACT)
    if along == "x":
        d.box(POLY, x - HALF - 0.08, y - HALF - 0.05, x + HALF + 0.08, y + HALF + 0.05)
    else:
        d.box(POLY, x - HALF - 0.05, y - HALF - 0.08, x + HALF + 0.05, y + HALF + 0.08)
    d.square(NPC, x, y, CONTACT + 0.2)
    if li_along == "x":
        hline(d, LI, x - HALF - 0.08, x + HALF + 0.08, y, HALF)
    else:
        vline(d, LI, x, y - HALF - 0.08, y + HALF + 0.08, HALF)


def mcon(d, x, y, pad=True):
    d.square(MCON, x, y, CONTACT)
    if pad:
        d.square(MET1, x, y, CONTACT + 0.12)


def via(d, x, y):
    """via1 onto a met2 line, with a 0.26 x 0.32 met2 pad and a 0.32 met1 pad"""
    d.square(VIA, x, y, 0.15)
    d.box(MET2, x - 0.13, y - 0.16, x + 0.13, y + 0.16)
    d.square(MET1, x, y, 0.32)


def chain(d, contacts, gates, bottom, kind, centres=None):
    """One diffusion strip: contact centres left to right, and a (width, length) for each gate
    between two of them. Draws diffusion and implant; returns the gate centres."""
    if centres is None:
        centres = [snap((left + right) / 2) for left, right in zip(contacts, contacts[1:])]
    # Where two gates differ in width, the wider diffusion reaches 0.25 um past its gate (poly.7)
    # and the step stays 0.075 um from the narrower gate (poly.4).
    bounds = [contacts[0] - END]
    for index in range(1, len(gates)):
        (left_width, left_length), (right_width, right_length) = gates[index - 1], gates[index]
        if right_width > left_width:
            bounds.append(centres[index] - right_length / 2 - 0.25)
        elif left_width > right_width:
            bounds.append(centres[index - 1] + left_length / 2 + 0.25)
        else:
            bounds.append(contacts[index])
    bounds.append(contacts[-1] + END)
    for index, (width, _) in enumerate(gates):
        d.box(DIFF, bounds[index], bottom, bounds[index + 1], bottom + width)
    top = bottom + max(width for width, _ in gates)
    IMPLANTS[kind].append(db.DBox(contacts[0] - END - IMPLANT_ENCLOSURE, bottom - IMPLANT_ENCLOSURE,
                                  contacts[-1] + END + IMPLANT_ENCLOSURE, top + IMPLANT_ENCLOSURE))
    return centres


def gate(d, x, length, y1, y2):
    d.box(POLY, x - length / 2, y1, x + length / 2, y2)


def column(d, x, n_width, p_width, n_length=0.15, p_length=0.15):
    """Poly of one gate column from below the NMOS row to above the PMOS row, through the contact row."""
    if n_width:
        gate(d, x, n_length, N_BOTTOM - 0.13, GATE_Y)
    gate(d, x, p_length, GATE_Y - 0.075, P_BOTTOM + p_width + 0.13)


def bar(d, x1, x2):
    """poly along the contact row, joining gates of one net"""
    hline(d, POLY, x1, x2, GATE_Y, 0.075)


def strap(d, x, y1, y2):
    """li from a contact to where it is taken up"""
    vline(d, LI, x, y1, y2, HALF)


def to_vss(d, x):
    strap(d, x, 0.0, N_CONTACT_Y)


def to_vdd(d, x):
    strap(d, x, P_CONTACT_Y, HEIGHT)


def nand(d, x, output_y):
    """NAND2 of SEL and an enable: SEL as two fingers sharing WWLB (or RWLB), the enable beside them.

    NMOS: VSS | EN | N | SEL | OUT | SEL | N      PMOS: OUT | EN | VDD | SEL | OUT | SEL | VDD
    """
    contacts = [snap(x + offset) for offset in NAND_CONTACTS]
    gates = [snap(contacts[0] + 0.215), snap(contacts[1] + 0.215), snap(contacts[2] + 0.215)]
    chain(d, contacts, [(0.7, 0.15), (0.75, 0.15), (0.75, 0.15)], N_BOTTOM, "n", gates)
    chain(d, contacts, [(0.42, 0.15), (0.42, 0.15), (0.42, 0.15)], P_BOTTOM, "p", gates)
    for centre in gates:
        column(d, centre, 0.75, 0.42)
    for c in contacts:
        diff_contact(d, c, N_CONTACT_Y)
        diff_contact(d, c, P_CONTACT_Y)
    vss, series_left, out, series_right = contacts

    # enable input, taken from its met2 line
    poly_contact(d, vss, GATE_Y, li_along="y")
    mcon(d, vss, GATE_Y, pad=False)
    via(d, vss, GATE_Y)

    # SEL input, up from the SEL line
    bar(d, gates[1], gates[2])
    poly_contact(d, series_right, GATE_Y)
    mcon(d, series_right, GATE_Y)
    vline(d, MET1, series_right, SEL_Y - LINE_HALF, GATE_Y, LINE_HALF)

    # supplies and the series node, joined under the NMOS row
    to_vss(d, vss)
    mcon(d, vss, VSS_Y, pad=False)
    for c in (series_left, series_right):
        to_vdd(d, c)
        mcon(d, c, VDD_Y, pad=False)
        strap(d, c, 0.085, N_CONTACT_Y)
    hline(d, LI, series_left - HALF, series_right + HALF, 0.17, HALF)

    # output: both PMOS drains and the NMOS drain
    strap(d, out, N_CONTACT_Y, output_y + HALF)
    strap(d, vss, P_CONTACT_Y, output_y + HALF)
    for c in (vss, out):
        mcon(d, c, output_y, pad=False)
    return contacts


def driver(d, x, n_width, p_width, output_y):
    """Inverter with three PMOS fingers (L = 0.25) and two NMOS fingers under the first two.

    Columns a | g1 | b | g2 | c | g3 | d: a and c are the output, b and d the supplies.
    The input is taken at d on the contact row.
    """
    contacts = [snap(x + DRIVER_PITCH * index) for index in range(4)]
    a, b, c, d_ = contacts
    gates = chain(d, contacts, [(p_width, 0.25)] * 3, P_BOTTOM, "p")
    chain(d, contacts[:3], [(n_width, 0.15)] * 2, N_BOTTOM, "n")
    for index, centre in enumerate(gates):
        column(d, centre, n_width if index < 2 else 0, p_width, 0.15, 0.25)
    bar(d, gates[0], gates[2])
    for c_ in contacts:
        diff_contact(d, c_, P_CONTACT_Y)
    for c_ in contacts[:3]:
        diff_contact(d, c_, N_CONTACT_Y)

    to_vss(d, b)
    mcon(d, b, VSS_Y, pad=False)
    for c_ in (b, d_):
        to_vdd(d, c_)
        mcon(d, c_, VDD_Y, pad=False)
    for c_ in (a, c):
        strap(d, c_, N_CONTACT_Y, max(output_y, P_CONTACT_Y) + HALF)

    # input
    poly_contact(d, d_, GATE_Y)
    mcon(d, d_, GATE_Y)
    vline(d, MET1, d_, GATE_Y, GATE_OUT_Y, LINE_HALF)
    return contacts


def select(d):
    """Row select under the predecode strip, on li alone: NAND2 of PL and PH, then the inverter to SEL.

    NMOS: VSS | PL | X | PH | SB  (gap)  VSS | SB | SEL
    PMOS: SB | PL | VDD | PH | SB  (gap)  VDD | SB | SEL
    """
    t0 = SELECT_X
    t = [snap(t0 + 0.43 * index) for index in range(3)]
    pl_contact, ph_contact = snap(t0 - 0.40), snap(t[2] + 0.42)
    u = [snap(ph_contact + 0.45), snap(ph_contact + 0.88)]

    # diffusion: the NAND's series node X has no contact
    gates = chain(d, t, [(0.75, 0.15), (0.75, 0.15)], N_BOTTOM, "n")
    chain(d, t, [(0.6, 0.15), (0.6, 0.15)], P_BOTTOM, "p")
    inverter = chain(d, u, [(0.6, 0.15)], N_BOTTOM, "n")
    chain(d, u, [(1.0, 0.15)], P_BOTTOM, "p")
    gate_pl, gate_ph = gates
    gate_sb = inverter[0]
    column(d, gate_pl, 0.75, 0.6)
    column(d, gate_ph, 0.75, 0.6)
    column(d, gate_sb, 0.6, 1.0)
    for c in (t[0], t[2], u[0], u[1]):
        diff_contact(d, c, N_CONTACT_Y)
    for c in (t[0], t[1], t[2], u[0], u[1]):
        diff_contact(d, c, P_CONTACT_Y)

    # PL: poly from its gate along the contact row to a contact under the PL line
    bar(d, pl_contact, gate_pl)
    poly_contact(d, pl_contact, PL_Y, li_along="y")
    mcon(d, pl_contact, PL_Y, pad=False)

    # PH: poly along the contact row past the NAND, then down to a contact under the PH line
    bar(d, gate_ph, ph_contact + 0.075)
    vline(d, POLY, ph_contact, PH_Y, GATE_Y, 0.075)
    poly_contact(d, ph_contact, PH_Y, along="y", li_along="y")
    mcon(d, ph_contact, PH_Y, pad=False)

    # SB: both PMOS drains down to the contact row, along it to the NMOS drain and the inverter's gate
    strap(d, t[0], GATE_Y - HALF, P_CONTACT_Y)
    strap(d, t[2], N_CONTACT_Y, P_CONTACT_Y)
    hline(d, LI, t[0] - HALF, u[0], GATE_Y, HALF)
    poly_contact(d, u[0], GATE_Y)

    # supplies on li rails, shared with the mirrored neighbour and taken up right of the strip
    to_vss(d, t[0])
    to_vss(d, u[0])
    to_vdd(d, t[1])
    to_vdd(d, u[0])
    hline(d, LI, t[0] - HALF, WRITE_NAND_X + HALF, 0.1275, 0.1275)
    hline(d, LI, t[1] - HALF, WRITE_NAND_X + 0.43 + HALF, HEIGHT - 0.1275, 0.1275)

    # SEL: out on li to the SEL line right of the strip
    sel_x = 3.01
    strap(d, u[1], N_CONTACT_Y, P_CONTACT_Y)
    hline(d, LI, u[1], sel_x + HALF, SEL_Y, HALF)
    d.square(MCON, sel_x, SEL_Y, CONTACT)
    d.box(MET1, sel_x - HALF - 0.03, SEL_Y - HALF - 0.06, sel_x + HALF + 0.03, SEL_Y + HALF + 0.06)
    return sel_x


def draw_tap(d, x, y1, y2, kind):
    """a tap from y1 to y2, 0.41 wide, with its contact"""
    d.box(TAP, x - 0.205, y1, x + 0.205, y2)
    IMPLANTS["p" if kind == "ptap" else "n"].append(db.DBox(
        x - 0.205 - IMPLANT_ENCLOSURE, y1 - IMPLANT_ENCLOSURE, x + 0.205 + IMPLANT_ENCLOSURE, y2 + IMPLANT_ENCLOSURE))
    d.square(LICON, x, (y1 + y2) / 2, CONTACT)


def implants(d):
    """Implants merged where closer than their 0.38 um spacing, and carried to a shared edge where
    they come near it, so that they meet the mirrored neighbour's."""
    reach = 0.19
    for kind, layer in (("n", NSDM), ("p", PSDM)):
        region = db.Region()
        for box in IMPLANTS[kind]:
            box = box.dup()
            if box.bottom < reach:
                box.bottom = 0
            if box.top > HEIGHT - reach:
                box.top = HEIGHT
            region.insert(box.to_itype(0.001))
        region = region.sized(int(reach * 1000)).sized(-int(reach * 1000))
        region &= db.Region(db.DBox(0, 0, WIDTH, HEIGHT).to_itype(0.001))
        d.cell.shapes(d.layout.layer(*layer)).insert(region)


def rowtile(layout):
    cell = layout.create_cell("jervale_rowtile")
    for boxes in IMPLANTS.values():
        boxes.clear()
    d = Drawing(layout, cell)

    sel_x = select(d)
    write_nand = nand(d, WRITE_NAND_X, GATE_OUT_Y)
    write_driver = driver(d, WRITE_DRIVER_X, 0.75, 1.0, WWL_OVER_Y)
    read_nand = nand(d, READ_NAND_X, GATE_OUT_Y)
    read_driver = driver(d, READ_DRIVER_X, 0.6, 0.835, RWL_Y)
    p_end = read_driver[3] + END

    # the write driver's input contact and the read NAND's enable contact share one npc
    d.box(NPC, write_driver[3], GATE_Y - 0.185, read_nand[0], GATE_Y + 0.185)

    # n-well and high-threshold implant over the PMOS row. The well stops more than the 1.27 um
    # well spacing short of the right edge, so that it never meets the cell's well, which is on
    # the stack's own supply.
    well_left = SELECT_X - END - 0.18
    d.box(NWELL, well_left, P_BOTTOM - 0.18, p_end + 0.18, HEIGHT)
    d.box(HVTP, well_left, P_BOTTOM - 0.18, p_end + 0.18, HEIGHT)

    # taps: the well's above the write NAND's small PMOS, the substrate's in the well-free corner
    tap_x = write_nand[1]
    draw_tap(d, tap_x, P_BOTTOM + 0.42 + 0.27, HEIGHT - 0.18, "ntap")
    ptap_x = snap(WIDTH - 0.4 - 0.205 - IMPLANT_ENCLOSURE - 0.1)
    draw_tap(d, ptap_x, N_BOTTOM, N_BOTTOM + 0.41, "ptap")
    strap(d, ptap_x, 0.0, N_BOTTOM + 0.205 + HALF + 0.08)
    mcon(d, ptap_x, VSS_Y, pad=False)

    # rails
    d.box(MET1, WRITE_NAND_X - 0.145, 0, ptap_x + 0.145, RAIL)
    d.box(MET1, write_nand[1] - 0.145, HEIGHT - RAIL, p_end, HEIGHT)

    # met1 lines: PL and PH across the strip, SEL, WWLB, RWLB, WWL and RWL
    hline(d, MET1, 0, STRIP, PL_Y, INPUT_HALF)
    hline(d, MET1, 0, STRIP, PH_Y, INPUT_HALF)
    hline(d, MET1, sel_x, read_nand[3] + LINE_HALF, SEL_Y, LINE_HALF)
    hline(d, MET1, write_nand[0] - 0.145, write_driver[3] + LINE_HALF, GATE_OUT_Y, LINE_HALF)
    hline(d, MET1, read_nand[0] - 0.145, read_driver[3] + LINE_HALF, GATE_OUT_Y, LINE_HALF)

    jog = snap(read_driver[3] + 0.37)
    for x in (write_driver[0], write_driver[2]):
        mcon(d, x, WWL_OVER_Y, pad=False)
    hline(d, MET1, write_driver[0] - 0.145, jog + LINE_HALF, WWL_OVER_Y, LINE_HALF)
    vline(d, MET1, jog, WWL_Y - LINE_HALF, WWL_OVER_Y + LINE_HALF, LINE_HALF)
    hline(d, MET1, jog, WIDTH, WWL_Y, LINE_HALF)

    # RWL strap onto the driver's two drains
    for x in (read_driver[0], read_driver[2]):
        mcon(d, x, RWL_Y, pad=False)
    hline(d, MET1, read_driver[0] - 0.145, WIDTH, RWL_Y, LINE_HALF)

    # met2 lines and their vias to the rails
    for x in MET2_X.values():
        vline(d, MET2, x, 0, HEIGHT, MET2_HALF)
    # the pads run to the edge, where they meet the mirrored neighbour's
    for name, y1 in (("VSS", 0), ("VDD", HEIGHT - 0.32)):
        x = MET2_X[name]
        d.square(VIA, x, y1 + 0.16, 0.15)
        d.box(MET2, x - 0.13, y1, x + 0.13, y1 + 0.32)
        d.box(MET1, x - 0.16, y1, x + 0.16, y1 + 0.32)

    implants(d)

    # ports
    d.label("met1", "PL", 0.1, PL_Y)
    d.label("met1", "PH", 0.1, PH_Y)
    d.label("met1", "WWL", WIDTH - 0.1, WWL_Y)
    d.label("met1", "RWL", WIDTH - 0.1, RWL_Y)
    for name, x in MET2_X.items():
        d.label("met2", name, x, HEIGHT / 2)
    d.box(BOUNDARY, 0, 0, WIDTH, HEIGHT)
    return cell


def main():
    write_tile(rowtile, 900)


if __name__ == "__main__":
    main()
