"""Sizes of the drawn sense amplifier come from its schematic, and the tile keeps its size and ports."""

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "layout"))

import klayout.db as db  # noqa: E402
import sense  # noqa: E402

SCHEMATIC = (ROOT / "cells" / "jervale_sense.spice").read_text()


def write(tmp_path, text):
    path = tmp_path / "jervale_sense.spice"
    path.write_text(text)
    return path


def test_sizes_read_from_schematic():
    sizes = sense.schematic_sizes()
    assert sizes["XMIL"] == (2.5, 1.0, "nfet_01v8")
    assert sizes["XMT"] == (0.42, 0.5, "nfet_01v8")
    assert sizes["XMR5"] == (0.84, 0.15, "pfet_01v8")
    assert sense.gate_size("XMR5") == (0.42, 0.15, "pfet_01v8")
    assert sense.gate_size("XMIL") == (1.25, 1.0, "nfet_01v8")


def test_changed_size_follows(tmp_path):
    text = SCHEMATIC.replace("XMT TAIL SAE VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5",
                             "XMT TAIL SAE VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.25")
    assert text != SCHEMATIC
    assert sense.schematic_sizes(write(tmp_path, text))["XMT"] == (0.84, 0.25, "nfet_01v8")


def test_missing_device_fails(tmp_path):
    text = "\n".join(line for line in SCHEMATIC.splitlines() if not line.startswith("XMT "))
    with pytest.raises(SystemExit, match="XMT"):
        sense.schematic_sizes(write(tmp_path, text))


def test_undrawn_device_fails(tmp_path):
    text = SCHEMATIC.replace(".ends", "XMX Q Q VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1 as=0.1 pd=1 ps=1\n.ends")
    with pytest.raises(SystemExit, match="XMX"):
        sense.schematic_sizes(write(tmp_path, text))


@pytest.mark.parametrize("garbled", ["w=0.42u", "w=", "w=.", "w=0.42 w=0.5", "w=0.42 W=0.5", "w=-0.42"])
def test_garbled_size_fails(tmp_path, garbled):
    text = SCHEMATIC.replace("XMT TAIL SAE VSS VSS sky130_fd_pr__nfet_01v8 w=0.42",
                             f"XMT TAIL SAE VSS VSS sky130_fd_pr__nfet_01v8 {garbled}")
    assert text != SCHEMATIC
    with pytest.raises(SystemExit):
        sense.schematic_sizes(write(tmp_path, text))


def test_upper_case_keys(tmp_path):
    text = SCHEMATIC.replace("XMT TAIL SAE VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5",
                             "XMT TAIL SAE VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5")
    assert sense.schematic_sizes(write(tmp_path, text))["XMT"] == (0.42, 0.5, "nfet_01v8")


def test_missing_length_fails(tmp_path):
    text = SCHEMATIC.replace("XMT TAIL SAE VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5",
                             "XMT TAIL SAE VSS VSS sky130_fd_pr__nfet_01v8 w=0.42")
    with pytest.raises(SystemExit):
        sense.schematic_sizes(write(tmp_path, text))


def test_tile_size_and_edges():
    layout = db.Layout()
    layout.dbu = 0.001
    cell = sense.sense(layout)
    box = cell.dbbox()
    assert box.left == 0 and box.bottom == 0
    assert box.width() == pytest.approx(7.2) and box.height() <= 21.8
    assert round(box.height() / 0.005) * 0.005 == pytest.approx(box.height())

    # met1 lines edge to edge for the nets that a row of tiles shares, none above met2
    met1 = db.Region(cell.begin_shapes_rec(layout.layer(68, 20))).merged()
    for net, y in sense.SHAPE["across"].items():
        line = db.Region(db.DBox(0, y - 0.1, 7.2, y + 0.1).to_itype(layout.dbu))
        assert (line - met1).is_empty(), net
    assert set(sense.SHAPE["across"]) == {"SAE", "VREF", "VDD", "VSS"}
    assert all(index.layer < 69 or (index.layer, index.datatype) in {(69, 20), (69, 44), (69, 5)}
               or index.layer >= 81 for index in layout.layer_infos() if index.layer != 235)

    # RBL in at the top on the column's line, Q out at the bottom
    labels = {(shape.text.string, round(shape.text.x * 0.001, 3), round(shape.text.y * 0.001, 3))
              for shape in cell.shapes(layout.layer(69, 5)).each()}
    assert ("RBL", 0.95, round(box.height() - 0.1, 3)) in labels
    assert any(name == "Q" and y < 0.2 for name, _, y in labels)
