import sys
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "layout"))
import jervale_bitcell as bitcell  # noqa: E402
import rowtile  # noqa: E402
from tech import BOUNDARY, LABEL, MET1, MET2, NWELL  # noqa: E402

DBU = 0.001
SEAM = 0.4


@pytest.fixture(scope="module")
def tile():
    layout = db.Layout()
    layout.dbu = DBU
    return layout, rowtile.rowtile(layout)


def region(tile, layer):
    layout, cell = tile
    shapes = db.Region(cell.begin_shapes_rec(layout.layer(*layer)))
    shapes.merge()
    return shapes


def um(box):
    return box.to_dtype(DBU)


def test_outline_is_the_row_pitch(tile):
    outline = um(region(tile, BOUNDARY).bbox())
    assert (outline.left, outline.bottom) == (0, 0)
    assert outline.height() == pytest.approx(bitcell.HEIGHT)
    assert outline.width() <= 13.5
    assert round(outline.width() / 0.005) * 0.005 == pytest.approx(outline.width())
    layout, cell = tile
    assert um(cell.bbox()) == outline


def test_only_the_wordlines_reach_the_cell(tile):
    layout, cell = tile
    seam = db.Region(db.DBox(rowtile.WIDTH - SEAM, 0, rowtile.WIDTH, bitcell.HEIGHT).to_itype(DBU))
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        if (info.layer, info.datatype) in (MET1, BOUNDARY) or (info.layer, info.datatype) in LABEL.values():
            continue
        assert (region(tile, (info.layer, info.datatype)) & seam).is_empty(), info
    wordlines = sorted((um(polygon.bbox()) for polygon in (region(tile, MET1) & seam).each()), key=lambda box: box.bottom)
    assert len(wordlines) == 2
    for box, y in zip(wordlines, (bitcell.RWL_Y, bitcell.WWL_Y)):
        assert box.right == pytest.approx(rowtile.WIDTH)
        assert box.left == pytest.approx(rowtile.WIDTH - SEAM)
        assert (box.bottom, box.top) == (pytest.approx(y - 0.115), pytest.approx(y + 0.115))


def test_well_keeps_clear_of_the_cell_well(tile):
    well = um(region(tile, NWELL).bbox())
    assert rowtile.WIDTH - well.right >= 1.27


def test_met2_lines_run_edge_to_edge(tile):
    lines = region(tile, MET2)
    for x in rowtile.MET2_X.values():
        probe = db.Region(db.DBox(x - 0.07, 0, x + 0.07, bitcell.HEIGHT).to_itype(DBU))
        assert (probe - lines).is_empty(), x


def test_predecode_strip_holds_only_the_two_inputs(tile):
    strip = db.Region(db.DBox(0, 0, rowtile.STRIP, bitcell.HEIGHT).to_itype(DBU))
    assert (region(tile, MET2) & strip).is_empty()
    inputs = sorted((um(polygon.bbox()) for polygon in (region(tile, MET1) & strip).each()), key=lambda box: box.bottom)
    assert [box.center().y for box in inputs] == [pytest.approx(rowtile.PH_Y), pytest.approx(rowtile.PL_Y)]
    for box in inputs:
        # a via1 dropped at any predecode x needs 0.055 um of met1 across the line and 0.085 um along it
        assert box.height() >= 0.15 + 2 * 0.055 - 1e-9
        assert box.left <= min(rowtile.PREDECODE_X.values()) - 0.075 - 0.085 + 1e-9
        assert box.right >= max(rowtile.PREDECODE_X.values()) + 0.075 + 0.085 - 1e-9


def test_predecode_lines_keep_met2_spacing_beside_a_via_pad():
    xs = sorted(rowtile.PREDECODE_X.values())
    assert len(xs) == 8 == len(set(rowtile.PREDECODE_X))
    for left, right in zip(xs, xs[1:]):
        # a 0.26 um via pad beside a 0.14 um line needs 0.14 um between them
        assert right - left >= 0.13 + 0.14 + 0.07 - 1e-9
    assert xs[0] - 0.13 >= 0.07 - 1e-9
    first_own = min(rowtile.MET2_X.values()) - 0.13
    assert first_own - (xs[-1] + 0.13) >= 0.14
