import sys
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "layout"))
import jervale_bitcell as bitcell  # noqa: E402
import precharge  # noqa: E402
import replica  # noqa: E402
import wcol  # noqa: E402
from tech import BOUNDARY, LABEL, MET1, MET2  # noqa: E402

DBU = 0.001
EDGE = 0.005


@pytest.fixture(scope="module")
def column():
    layout = db.Layout()
    layout.dbu = DBU
    return layout, replica.replica(layout)


def region(column, layer):
    layout, cell = column
    return db.Region(cell.begin_shapes_rec(layout.layer(*layer))).merged()


def strip(x1, y1, x2, y2):
    return db.Region(db.DBox(x1, y1, x2, y2).to_itype(DBU))


def labels(column):
    layout, cell = column
    found = {}
    for metal, layer in LABEL.items():
        for shape in cell.shapes(layout.layer(*layer)).each():
            found[shape.text_string] = (metal, shape.dtext.x, shape.dtext.y)
    return found


def at_left_edge(column, y):
    return not (region(column, MET1) & strip(0, y - 0.01, EDGE, y + 0.01)).is_empty()


def test_outline_is_one_pitch_and_the_core_height(column):
    outline = region(column, BOUNDARY).bbox().to_dtype(DBU)
    assert outline.width() == pytest.approx(bitcell.WIDTH)
    expected = replica.SENSE_ROWS * replica.SENSE_HEIGHT + precharge.HEIGHT + 17 * bitcell.HEIGHT + wcol.HEIGHT
    assert outline.height() == pytest.approx(expected)


def test_read_wordlines_reach_the_left_edge_and_write_wordlines_do_not(column):
    found = labels(column)
    for word in range(bitcell.ROWS):
        metal, x, y = found[f"RWL{word}"]
        assert metal == "met1" and at_left_edge(column, y)
        wwl = replica.STACK_Y + bitcell.local_y(word + 1, bitcell.WWL_Y)
        assert not at_left_edge(column, wwl)
    # the dummy row's wordlines belong to the firing cell, not to the row
    for local in (bitcell.RWL_Y, bitcell.WWL_Y):
        assert not at_left_edge(column, replica.STACK_Y + bitcell.local_y(0, local))


def test_precharge_enable_meets_the_row(column):
    metal, x, y = labels(column)["PCHB"]
    assert y == pytest.approx(replica.PRECHARGE_Y + precharge.PCHB_Y)
    assert at_left_edge(column, y)


@pytest.mark.parametrize("name", ["RWLD", "SAE_RAW"])
def test_pins_on_met2_at_the_bottom_edge(column, name):
    metal, x, y = labels(column)[name]
    assert metal == "met2"
    assert not (region(column, MET2) & strip(x - 0.01, 0, x + 0.01, EDGE)).is_empty()


def test_margin_beside_the_sense_rows_is_empty(column):
    layout, cell = column
    margin = strip(0, 0, replica.FREE_LEFT, replica.PRECHARGE_Y)
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        if (info.layer, info.datatype) == BOUNDARY:
            continue
        assert (db.Region(cell.begin_shapes_rec(index)) & margin).is_empty(), info
