"""SKY130 layers, the design rules our layouts use, and small drawing helpers for klayout.db."""

import os
import sys
from pathlib import Path

import klayout.db as db

# layers (GDS number, datatype), from the kit's KLayout DRC deck and Magic's GDS map
NWELL = (64, 20)
DIFF = (65, 20)
TAP = (65, 44)
POLY = (66, 20)
LICON = (66, 44)
LI = (67, 20)
MCON = (67, 44)
MET1 = (68, 20)
VIA = (68, 44)
MET2 = (69, 20)
VIA2 = (69, 44)
MET3 = (70, 20)
NSDM = (93, 44)
PSDM = (94, 20)
NPC = (95, 20)
LVTN = (125, 44)
HVTP = (78, 44)
BOUNDARY = (235, 4)

# text layers that signoff and Magic read as port labels
LABEL = {"li": (67, 5), "met1": (68, 5), "met2": (69, 5), "met3": (70, 5)}

# rules in um, logic (periphery) values
GRID = 0.005
DIFF_SPACE = 0.27
POLY_SPACE = 0.21
POLY_ENDCAP = 0.13
POLY_DIFF_SPACE = 0.075
CONTACT = 0.17
CONTACT_GATE = 0.055
DIFF_ENCLOSURE = 0.06
TAP_ENCLOSURE = 0.12
POLY_CONTACT_DIFF = 0.19
POLY_CONTACT_PDIFF = 0.235
POLY_ENCLOSURE = (0.05, 0.08)
NPC_ENCLOSURE = 0.1
LI_WIDTH = 0.17
LI_SPACE = 0.17
LI_ENCLOSURE = 0.08
MCON_M1_ENCLOSURE = (0.03, 0.06)
VIA_SIZE = 0.15
VIA_ENCLOSURE = (0.055, 0.085)
M1_WIDTH = 0.14
M1_SPACE = 0.14
VIA2_SIZE = 0.2
VIA2_ENCLOSURE = (0.04, 0.085)  # by met2, all sides and one pair of opposite sides
VIA2_M3_ENCLOSURE = 0.065
M3_WIDTH = 0.3
M3_SPACE = 0.3
M3_AREA = 0.24
IMPLANT_ENCLOSURE = 0.125
NWELL_PDIFF = 0.18
NWELL_NDIFF = 0.34
LVTN_ENCLOSURE = 0.18
LVT_FET_SPACE = 0.415

FLAVOURS = {
    "nfet_01v8": (NSDM, None),
    "nfet_01v8_lvt": (NSDM, LVTN),
    "pfet_01v8": (PSDM, None),
    "pfet_01v8_hvt": (PSDM, HVTP),
}


def snap(value):
    return round(round(value / GRID) * GRID, 3)


class Drawing:
    """Boxes and contacts in um on one cell."""

    def __init__(self, layout, cell):
        self.layout, self.cell = layout, cell

    def box(self, layer, x1, y1, x2, y2):
        index = self.layout.layer(*layer)
        self.cell.shapes(index).insert(db.DBox(snap(min(x1, x2)), snap(min(y1, y2)), snap(max(x1, x2)), snap(max(y1, y2))))

    def polygon(self, layer, points):
        index = self.layout.layer(*layer)
        self.cell.shapes(index).insert(db.DPolygon([db.DPoint(snap(x), snap(y)) for x, y in points]))

    def label(self, metal, text, x, y):
        self.cell.shapes(self.layout.layer(*LABEL[metal])).insert(db.DText(text, snap(x), snap(y)))

    def square(self, layer, x, y, size):
        self.box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def diff_contact(self, x, y, li_along="x"):
        """licon on diffusion or tap with its li pad, 0.08 beyond the cut on two opposite sides"""
        self.square(LICON, x, y, CONTACT)
        half, wide = CONTACT / 2, CONTACT / 2 + LI_ENCLOSURE
        if li_along == "x":
            self.box(LI, x - wide, y - half, x + wide, y + half)
        else:
            self.box(LI, x - half, y - wide, x + half, y + wide)

    def poly_contact(self, x, y, poly_along="y", li_along="x"):
        """licon on a poly pad, with npc; the pad gets 0.08 beyond the cut along poly_along"""
        self.square(LICON, x, y, CONTACT)
        half = CONTACT / 2
        narrow, wide = half + POLY_ENCLOSURE[0], half + POLY_ENCLOSURE[1]
        if poly_along == "y":
            self.box(POLY, x - narrow, y - wide, x + narrow, y + wide)
        else:
            self.box(POLY, x - wide, y - narrow, x + wide, y + narrow)
        self.square(NPC, x, y, CONTACT + 2 * NPC_ENCLOSURE)
        wide = half + LI_ENCLOSURE
        if li_along == "x":
            self.box(LI, x - wide, y - half, x + wide, y + half)
        else:
            self.box(LI, x - half, y - wide, x + half, y + wide)

    def mcon(self, x, y):
        """mcon with a 0.29 um square met1 pad, which alone meets met1's 0.083 um2 minimum area"""
        self.square(MCON, x, y, CONTACT)
        self.square(MET1, x, y, CONTACT + 2 * MCON_M1_ENCLOSURE[1])

    def via(self, x, y, m1=True, m2=True):
        """via1 with 0.32 um square met1 and met2 pads (0.085 on every side)"""
        self.square(VIA, x, y, VIA_SIZE)
        pad = VIA_SIZE + 2 * VIA_ENCLOSURE[1]
        if m1:
            self.square(MET1, x, y, pad)
        if m2:
            self.square(MET2, x, y, pad)


def mosfet(drawing, x, y, w, l, flavour, contacts=(True, True)):
    """One transistor with a horizontal channel: diffusion from y to y + w, gate from x to x + l.

    Source and drain regions are 0.42 um long, with a centred contact where asked.
    Draws diffusion, poly (0.13 endcaps), the implant, and the threshold layer if the flavour has one,
    but no n-well and no tap.
    Returns the centres of the left and right contacts and of the gate.
    """
    implant, threshold = FLAVOURS[flavour]
    region = 0.42
    x1, x2 = x - region, x + l + region
    drawing.box(DIFF, x1, y, x2, y + w)
    drawing.box(POLY, x, y - POLY_ENDCAP, x + l, y + w + POLY_ENDCAP)
    drawing.box(implant, x1 - IMPLANT_ENCLOSURE, y - IMPLANT_ENCLOSURE, x2 + IMPLANT_ENCLOSURE, y + w + IMPLANT_ENCLOSURE)
    if threshold:
        drawing.box(threshold, x - LVTN_ENCLOSURE, y - LVTN_ENCLOSURE, x + l + LVTN_ENCLOSURE, y + w + LVTN_ENCLOSURE)
    left, right = (x - region / 2, y + w / 2), (x + l + region / 2, y + w / 2)
    for centre, wanted in zip((left, right), contacts):
        if wanted:
            drawing.diff_contact(*centre, li_along="y")
    return {"left": left, "right": right, "gate": (x + l / 2, y + w / 2)}


def tap(drawing, x, y, kind):
    """A well or substrate tap centred on (x, y): 0.41 um square, with its contact, li pad and implant.

    kind is "ntap" (in an n-well, tied to VDD) or "ptap" (in the substrate, tied to VSS); the n-well is not drawn.
    """
    side = CONTACT + 2 * TAP_ENCLOSURE
    drawing.square(TAP, x, y, side)
    drawing.square(NSDM if kind == "ntap" else PSDM, x, y, side + 2 * IMPLANT_ENCLOSURE)
    drawing.diff_contact(x, y, li_along="y")


def picture(gds, png, width, height, size):
    """A small view of a tile with the kit's layer colours, size pixels wide."""
    import klayout.lay as lay

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.load_layout(str(gds))
    view.load_layer_props(os.path.expandvars("$PDK_ROOT/sky130A/libs.tech/klayout/tech/sky130A.lyp"))
    shown = {NWELL, DIFF, TAP, POLY, LICON, LI, MCON, MET1, VIA, MET2, LVTN}
    layers = view.begin_layers()
    while not layers.at_end():
        properties = layers.current().dup()
        properties.visible = (properties.source_layer, properties.source_datatype) in shown
        view.set_layer_properties(layers, properties)
        layers.next()
    view.max_hier()
    view.zoom_fit()
    view.save_image(str(png), size, int(size * height / width))


def write_tile(draw, picture_size=None):
    """Draw one top cell with draw(layout) and write it to build/gds/NAME.gds, printing its outline.

    With --picture on the command line, doc/layout_NAME.png is made too (NAME less its jervale_
    prefix), picture_size pixels wide.
    """
    root = Path(__file__).resolve().parent.parent
    gds = root / "build" / "gds"
    gds.mkdir(parents=True, exist_ok=True)
    layout = db.Layout()
    layout.dbu = 0.001
    top = draw(layout)
    options = db.SaveLayoutOptions()
    options.add_cell(top.cell_index())
    path = gds / f"{top.name}.gds"
    layout.write(str(path), options)
    box = db.Region(top.shapes(layout.layer(*BOUNDARY))).bbox().to_dtype(layout.dbu)
    print(f"{top.name}: {box.width():g} x {box.height():g} um")
    if picture_size and "--picture" in sys.argv:
        png = root / "doc" / f"layout_{top.name.removeprefix('jervale_')}.png"
        picture(path, png, box.width(), box.height(), picture_size)
