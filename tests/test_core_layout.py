import re
import sys
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "layout"))
import jervale_bitcell as bitcell  # noqa: E402
import jervale_core  # noqa: E402
import rowtile  # noqa: E402
import wcol  # noqa: E402
from tech import BOUNDARY, LABEL, MET1, MET2, VIA  # noqa: E402

DBU = 0.001
SCHEMATIC = ROOT / "cells" / "jervale_core.spice"


@pytest.fixture(scope="module")
def core():
    layout = db.Layout()
    layout.dbu = DBU
    return layout, jervale_core.core(layout)


def region(core, layer, recursive=False):
    layout, cell = core
    index = layout.layer(*layer)
    shapes = db.Region(cell.begin_shapes_rec(index)) if recursive else db.Region(cell.shapes(index))
    return shapes.merged()


def labels(core):
    layout, cell = core
    found = {}
    for metal, layer in LABEL.items():
        for shape in cell.shapes(layout.layer(*layer)).each():
            if shape.is_text():
                found.setdefault(shape.text_string, []).append((metal, shape.dtext.x, shape.dtext.y))
    return found


def schematic_ports():
    text = SCHEMATIC.read_text()
    header = re.search(r"^\.subckt jervale_core(.*?)^(?!\+)", text, re.S | re.M).group(1)
    return header.replace("+", " ").split()


def stack_bottom(cell):
    layout = cell.layout()
    return min(instance.dbbox().bottom for instance in cell.each_inst()
               if layout.cell(instance.cell_index).name == "jervale_cellstack")


def test_outline_holds_every_tile_on_the_grid(core):
    layout, cell = core
    outline = region(core, BOUNDARY).bbox().to_dtype(DBU)
    assert (outline.left, outline.bottom) == (0, 0)
    assert outline.width() == pytest.approx(rowtile.WIDTH + 17 * bitcell.WIDTH)
    for instance in cell.each_inst():
        box = instance.dbbox()
        for value in (box.left, box.bottom, box.right, box.top):
            assert round(value / 0.005) * 0.005 == pytest.approx(value), instance.cell.name


def test_every_tile_lies_inside_the_outline(core):
    layout, cell = core
    outline = region(core, BOUNDARY).bbox().to_dtype(DBU)
    for instance in cell.each_inst():
        box = instance.dbbox()
        assert outline.contains(box.p1) and outline.contains(box.p2), (layout.cell(instance.cell_index).name, box)


def test_every_port_is_labelled_in_the_top_cell(core):
    found = labels(core)
    ports = schematic_ports()
    assert len(ports) == 53
    assert set(ports) <= set(found)
    assert set(found) <= set(ports)


def test_data_pins_sit_on_the_edges(core):
    found = labels(core)
    top = region(core, BOUNDARY).bbox().to_dtype(DBU).top
    for column in range(16):
        (_, _, y), = found[f"D{column}"]
        assert y == pytest.approx(top - 0.1)
        (_, _, y), = found[f"Q{column}"]
        assert y == pytest.approx(0.1)


def test_each_word_takes_its_own_predecode_lines(core):
    vias = region(core, VIA)
    for word in range(16):
        for name, y in ((f"PL{word % 4}", rowtile.PL_Y), (f"PH{word // 4}", rowtile.PH_Y)):
            row_y = jervale_core.snap(stack_bottom(core[1]) + bitcell.local_y(word + 1, y))
            x = rowtile.PREDECODE_X[name]
            probe = db.Region(db.DBox(x - 0.01, row_y - 0.01, x + 0.01, row_y + 0.01).to_itype(DBU))
            assert not (vias & probe).is_empty(), (word, name)
        row_bottom = stack_bottom(core[1]) + (word + 1) * bitcell.HEIGHT
        band = db.Region(db.DBox(0, row_bottom, rowtile.STRIP, row_bottom + bitcell.HEIGHT).to_itype(DBU))
        assert (vias & band).count() == 2, word


def test_write_pulse_bytes_stay_apart(core):
    layout, cell = core
    metal = region(core, MET1, recursive=True)
    y = jervale_core.snap(stack_bottom(cell) + (bitcell.ROWS + 1) * bitcell.HEIGHT + wcol.WDEN_Y)
    for column in range(1, 16):
        seam = rowtile.WIDTH + column * bitcell.WIDTH
        probe = db.Region(db.DBox(seam - 0.01, y - 0.01, seam + 0.01, y + 0.01).to_itype(DBU))
        assert (metal & probe).is_empty() == (column == 8), column


def test_nothing_above_met3(core):
    layout, cell = core
    above = {(70, 44), (71, 20), (71, 44), (72, 20)}  # via3, met4, via4, met5
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        if (info.layer, info.datatype) in above:
            assert cell.dbbox_per_layer(index).empty(), info


def test_predecode_lines_stay_clear_of_the_tiles_other_met2(core):
    lines = region(core, MET2)
    strip = db.Region(db.DBox(0, 0, rowtile.STRIP, 200).to_itype(DBU))
    assert (lines & strip).count() == 8
