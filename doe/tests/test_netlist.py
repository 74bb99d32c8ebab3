import subprocess
import sys
from pathlib import Path

import pytest

from doe import netlist
from doe.tests.test_design import CELL

ROOT = Path(__file__).resolve().parents[2]


def write(tmp_path, text):
    path = tmp_path / "cell.spice"
    path.write_text(text)
    return path


def test_devices_found_with_their_flavours(tmp_path):
    _, devices = netlist.read(write(tmp_path, CELL))
    assert netlist.assignment(devices) == (0, 1, 1, 1, 0, 0)


def test_rewrite_changes_only_the_six_model_names(tmp_path):
    text, devices = netlist.read(write(tmp_path, CELL))

    written = netlist.with_flavours(text, devices, (1, 0, 0, 1, 1, 0))

    assert written.replace("nfet_01v8_lvt", "nfet_01v8") == text.replace("nfet_01v8_lvt", "nfet_01v8")
    assert "pfet_01v8 w=0.42 l=0.5" in written
    _, found = netlist.read(write(tmp_path, written))
    assert netlist.assignment(found) == (1, 0, 0, 1, 1, 0)


GARBLED = {
    "missing device": (CELL.replace("XMRA RBL RWL X VSS sky130_fd_pr__nfet_01v8_lvt", "* removed"), "XMRA not found"),
    "duplicate device": (CELL.replace("XMRD X QB", "XMNL X QB"), "XMNL appears twice"),
    "pfet as factor": (CELL.replace("XMNR QB Q VSS VSS sky130_fd_pr__nfet_01v8 ", "XMNR QB Q VSS VSS sky130_fd_pr__pfet_01v8 "),
                       "XMNR is not an instance"),
    "no ends": (CELL.replace(".ends", ""), "no .ends"),
    "wrong ports": (CELL.replace("WBL WBLB RBL VDD VSS\n", "WBLB WBL RBL VDD VSS\n", 1), "expected 'jervale_bitcell"),
    "truncated": (CELL[:300], "no .ends"),
    "empty": ("", "0 .subckt cards"),
}


@pytest.mark.parametrize("case", list(GARBLED))
def test_garbled_netlist_is_rejected(tmp_path, case):
    text, message = GARBLED[case]
    with pytest.raises(netlist.NetlistError, match=message):
        netlist.read(write(tmp_path, text))


def test_garbled_netlist_exits_non_zero_before_simulating(tmp_path):
    path = write(tmp_path, GARBLED["missing device"][0])

    done = subprocess.run([sys.executable, "-m", "doe", "run", "--cell", str(path), "--out", str(tmp_path / "out"),
                           "--report", str(tmp_path / "report.md")], cwd=ROOT, capture_output=True, text=True, timeout=60)

    assert done.returncode == 2
    assert "XMRA not found" in done.stderr
    assert not (tmp_path / "out").exists()


def test_missing_netlist_is_rejected(tmp_path):
    with pytest.raises(netlist.NetlistError, match="no such file"):
        netlist.read(tmp_path / "absent.spice")
