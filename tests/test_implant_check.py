import sys
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "layout"))
import implant_check  # noqa: E402
from tech import DIFF, NSDM, NWELL, PSDM, TAP  # noqa: E402


def cell_with(*boxes):
    """one top cell holding (layer, x1, y1, x2, y2) boxes in um"""
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("case")
    for layer, *corners in boxes:
        cell.shapes(layout.layer(*layer)).insert(db.DBox(*corners))
    return layout, cell


def counts(layout, cell):
    found = implant_check.violations(layout, cell)
    return {rule: len(found[rule]) for rule in implant_check.RULES}


def ndiff(left=0.125, right=0.125, bottom=0.125, top=0.125):
    """a 1.0 x 0.5 um n diffusion at (1, 1) with its nsdm reaching the given distances out"""
    return [(DIFF, 1.0, 1.0, 2.0, 1.5), (NSDM, 1.0 - left, 1.0 - bottom, 2.0 + right, 1.5 + top)]


def test_enclosure_of_exactly_0_125_passes():
    assert counts(*cell_with(*ndiff())) == {"nsd.5a": 0, "psd.5a": 0, "diff/tap.11": 0}


@pytest.mark.parametrize("side", ["left", "right", "bottom", "top"])
def test_enclosure_short_by_5_nm_on_one_side_is_one_violation(side):
    assert counts(*cell_with(*ndiff(**{side: 0.12})))["nsd.5a"] == 1


def test_half_the_enclosure_is_caught_and_placed_on_its_side():
    layout, cell = cell_with(*ndiff(left=0.0625))
    (place,) = implant_check.violations(layout, cell)["nsd.5a"]
    assert place.x < 1.0 - 0.0625 and 1.0 < place.y < 1.5


def test_implant_flush_with_the_diffusion_edge_is_caught():
    assert counts(*cell_with(*ndiff(right=0.0)))["nsd.5a"] == 1


def test_each_implant_is_judged_by_its_own_rule():
    pdiff = [(DIFF, 1.0, 1.0, 2.0, 1.5), (PSDM, 0.9, 0.875, 2.125, 1.625)]
    assert counts(*cell_with(*pdiff)) == {"nsd.5a": 0, "psd.5a": 1, "diff/tap.11": 0}
    assert counts(*cell_with(*ndiff(left=0.1))) == {"nsd.5a": 1, "psd.5a": 0, "diff/tap.11": 0}


def butted(tap_left_enclosure):
    """p+ tap at x 0.5..1.0 butted to an n diffusion at 1.0..2.0, each under its own implant"""
    return [(TAP, 0.5, 1.0, 1.0, 1.42), (PSDM, 0.5 - tap_left_enclosure, 0.875, 1.0, 1.545),
            (DIFF, 1.0, 1.0, 2.0, 1.42), (NSDM, 1.0, 0.875, 2.125, 1.545)]


def test_the_seam_of_a_butted_tap_is_exempt():
    assert counts(*cell_with(*butted(0.125))) == {"nsd.5a": 0, "psd.5a": 0, "diff/tap.11": 0}


def test_the_outer_end_of_a_butted_tap_is_judged():
    assert counts(*cell_with(*butted(0.09))) == {"nsd.5a": 0, "psd.5a": 1, "diff/tap.11": 0}


def ptap_beside_well(gap, below=False, implant=PSDM):
    tap = [(TAP, 1.0, 1.0, 1.5, 1.3), (implant, 0.875, 0.875, 1.625, 1.425)]
    if below:
        return tap + [(NWELL, 0.5, 1.3 + gap, 2.0, 3.0)]
    return tap + [(NWELL, 1.5 + gap, 0.5, 3.0, 2.0)]


@pytest.mark.parametrize("below", [False, True])
def test_ptap_at_0_13_from_nwell_passes_and_at_0_125_fails(below):
    assert counts(*cell_with(*ptap_beside_well(0.13, below)))["diff/tap.11"] == 0
    assert counts(*cell_with(*ptap_beside_well(0.125, below)))["diff/tap.11"] == 1


def test_ptap_at_half_the_space_or_touching_fails():
    assert counts(*cell_with(*ptap_beside_well(0.065)))["diff/tap.11"] == 1
    assert counts(*cell_with(*ptap_beside_well(0.0)))["diff/tap.11"] == 1


def test_an_ntap_near_nwell_is_not_a_ptap():
    assert counts(*cell_with(*ptap_beside_well(0.05, implant=NSDM)))["diff/tap.11"] == 0


@pytest.mark.parametrize("step, expected", [(0.1, 0), (0.09, 1)])
def test_ptap_space_to_a_well_corner_is_euclidean(step, expected):
    # corner to corner: 0.141 um apart passes, 0.127 um fails
    boxes = [(TAP, 1.0, 1.0, 1.5, 1.3), (PSDM, 0.875, 0.875, 1.625, 1.425), (NWELL, 1.5 + step, 1.3 + step, 3.0, 3.0)]
    assert counts(*cell_with(*boxes))["diff/tap.11"] == expected


def test_a_cell_with_no_diffusion_is_refused():
    with pytest.raises(implant_check.InputError):
        implant_check.violations(*cell_with((NSDM, 0, 0, 1, 1)))


def write(tmp_path, layout, name="case.gds"):
    path = tmp_path / name
    layout.write(str(path))
    return path


def test_command_exit_codes(tmp_path, capsys):
    clean = write(tmp_path, cell_with(*ndiff())[0], "clean.gds")
    short = write(tmp_path, cell_with(*ndiff(top=0.1))[0], "short.gds")
    assert implant_check.main([str(clean)]) == 0
    assert implant_check.main([str(clean), str(short)]) == 1
    assert "case: nsd.5a: 1 at" in capsys.readouterr().out


def test_missing_garbled_and_ambiguous_files_fail(tmp_path):
    assert implant_check.main([str(tmp_path / "absent.gds")]) == 2
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(b"\x00\x06\x00\x02\x00\x07this is no layout")
    assert implant_check.main([str(garbled)]) == 2
    layout, _ = cell_with(*ndiff())
    layout.create_cell("second_top")
    assert implant_check.main([str(write(tmp_path, layout, "two.gds"))]) == 2
    assert implant_check.main([]) == 2
