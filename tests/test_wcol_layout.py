import sys
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "layout"))
import jervale_bitcell as bitcell  # noqa: E402
import wcol  # noqa: E402
from tech import BOUNDARY, LABEL, MET1, MET2  # noqa: E402

DBU = 0.001
EDGE = 0.005


@pytest.fixture(scope="module")
def tile():
    layout = db.Layout()
    layout.dbu = DBU
    return layout, wcol.wcol(layout)


def region(tile, layer):
    layout, cell = tile
    return db.Region(cell.begin_shapes_rec(layout.layer(*layer))).merged()


def strip(x1, y1, x2, y2):
    return db.Region(db.DBox(x1, y1, x2, y2).to_itype(DBU))


def labels(tile):
    layout, cell = tile
    found = {}
    for metal, layer in LABEL.items():
        for shape in cell.shapes(layout.layer(*layer)).each():
            found.setdefault(shape.text_string, []).append((metal, shape.dtext.x, shape.dtext.y))
    return found


def test_outline_is_one_pitch_and_at_most_8_um(tile):
    outline = region(tile, BOUNDARY).bbox().to_dtype(DBU)
    assert (outline.left, outline.bottom) == (0, 0)
    assert outline.width() == pytest.approx(bitcell.WIDTH)
    assert outline.height() <= 8.0
    assert round(outline.height() / 0.005) * 0.005 == pytest.approx(outline.height())


def test_bottom_edge_meets_only_the_write_bitlines_and_vss(tile):
    met2 = region(tile, MET2) & strip(0, 0, wcol.WIDTH, EDGE)
    centres = sorted(round(polygon.bbox().to_dtype(DBU).center().x, 3) for polygon in met2.each())
    assert centres == [wcol.WBL_X, wcol.VSS_X, wcol.WBLB_X]
    # the stack's RBL and VDD lines end at the seam against nothing
    for x in (bitcell.RBL_X + bitcell.HALF_WIDTH, bitcell.VDD_X + bitcell.HALF_WIDTH):
        assert (region(tile, MET2) & strip(x - 0.21, 0, x + 0.21, 0.14)).is_empty()


@pytest.mark.parametrize("name", ["PRED", "PREDB", "VDD", "VSS"])
def test_lines_run_edge_to_edge(tile, name):
    (metal, x, y), = [place for place in labels(tile)[name] if place[0] == "met1"]
    met1 = region(tile, MET1)
    for left in (0, wcol.WIDTH - EDGE):
        assert not (met1 & strip(left, y - 0.01, left + EDGE, y + 0.01)).is_empty()


def test_write_pulse_stops_short_of_both_edges(tile):
    (metal, x, y), = labels(tile)["WDEN"]
    line = [polygon.bbox().to_dtype(DBU) for polygon in (region(tile, MET1) & strip(0, y - 0.01, wcol.WIDTH, y + 0.01)).each()]
    assert min(box.left for box in line) == pytest.approx(wcol.WDEN_INSET)
    assert max(box.right for box in line) == pytest.approx(wcol.WIDTH - wcol.WDEN_INSET)


def test_data_pin_on_met2_at_the_top_edge(tile):
    (metal, x, y), = labels(tile)["D"]
    assert metal == "met2"
    assert not (region(tile, MET2) & strip(x - 0.01, wcol.HEIGHT - EDGE, x + 0.01, wcol.HEIGHT)).is_empty()


def test_nothing_above_met2(tile):
    layout, cell = tile
    drawn = {(layout.get_info(index).layer, layout.get_info(index).datatype) for index in layout.layer_indexes()
             if not cell.bbox_per_layer(index).empty()}
    assert not {layer for layer in drawn if layer[0] in (69, 70, 71, 72) and layer not in (MET2, LABEL["met2"])}
