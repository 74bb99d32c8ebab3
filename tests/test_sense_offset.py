import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
BENCH = ROOT / "benches" / "sense_offset.sp"
CASE = ROOT / "tests" / "cases" / "sense_offset_planted.sp"
CELLS = ["jervale_bitcell", "jervale_rblpre", "jervale_sense", "jervale_column"]
LIBRARY = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/combined/sky130.lib.spice"

pytestmark = pytest.mark.skipif(
    shutil.which("ngspice") is None or not LIBRARY.is_file(), reason="needs ngspice and the PDK"
)


def run(deck_text, folder):
    """Run a deck at tt with the header signoff would give it, return (exit code, offset or None)."""
    # cells come from the header, as signoff drops a deck's own includes of them
    lines = [line for line in deck_text.splitlines() if not line.startswith(".include ../cells/")]
    header = [
        f".lib {LIBRARY} tt",
        ".temp 27",
        ".param vdd=1.8",
    ]
    header += [f".include {ROOT / 'cells' / name}.spice" for name in CELLS]
    deck = folder / "deck.sp"
    deck.write_text("\n".join(lines[:1] + header + lines[1:]) + "\n")
    (folder / ".spiceinit").write_text("set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\n")
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True)
    found = re.findall(r"^offset_mv = (\S+)", result.stdout, re.M)
    return result.returncode, (float(found[-1]) if found else None)


def planted(millivolts):
    text = CASE.read_text()
    return text.replace(".param planted=0", f".param planted={millivolts}m")


def test_case_deck_follows_bench():
    # the copy differs only in its title, its column's RBL node and the planted source
    bench = set(BENCH.read_text().splitlines()[1:])
    case = set(CASE.read_text().splitlines()[1:])
    assert bench - case == {"+ WBL WBLB RBL PCHB SAE VREF Q VDD 0 jervale_column"}


def test_planted_offset_recovered_both_signs(tmp_path):
    code, base = run(planted(0), tmp_path)
    assert code == 0 and base is not None
    for plant in (8, -8):
        code, offset = run(planted(plant), tmp_path)
        assert code == 0
        assert offset - base == pytest.approx(plant, abs=0.5)


def test_bench_matches_unplanted_copy(tmp_path):
    _, bench = run(BENCH.read_text(), tmp_path)
    _, copy = run(planted(0), tmp_path)
    assert bench == pytest.approx(copy, abs=0.05)


def test_dead_enable_fails(tmp_path):
    text = planted(0).replace("pulse(0 {vdd} 1n 100p 100p 3n 10n)", "0")
    code, offset = run(text, tmp_path)
    assert code != 0 and offset is None


def test_swapped_inputs_fail(tmp_path):
    text = planted(0).replace("+ WBL WBLB RBL_COLUMN PCHB SAE VREF Q", "+ WBL WBLB VREF PCHB SAE RBL_COLUMN Q")
    code, offset = run(text, tmp_path)
    assert code != 0 and offset is None
