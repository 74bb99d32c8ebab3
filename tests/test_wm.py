import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from measure.wm import flips
from measure.wrdata import DataError

ROOT = Path(__file__).resolve().parents[1]
VDD = 1.8


def ramps(first_flip, second_flip, first="wbl", points=4000):
    """One side ramped down then the other, the cell flipping at the given bitline voltages."""
    time = np.linspace(0.0, 2.0, points)
    down_first = np.where(time < 1.0, VDD * (1 - time), VDD)
    down_second = np.where(time >= 1.0, VDD * (2 - time), VDD)
    wbl, wblb = (down_first, down_second) if first == "wbl" else (down_second, down_first)

    # Q starts high when WBL goes first, so that side can pull it down
    start_high = first == "wbl"
    flipped = np.where(time < 1.0, down_first < first_flip, down_second >= second_flip)
    high = np.where(flipped, not start_high, start_high)
    q = np.where(high, VDD, 0.0)
    return wbl, wblb, q, VDD - q


def test_known_flip_voltages():
    found = flips(*ramps(0.6, 0.9))
    assert found["wbl"] == pytest.approx(0.6, abs=0.01)
    assert found["wblb"] == pytest.approx(0.9, abs=0.01)


@pytest.mark.parametrize("first", ["wbl", "wblb"])
def test_each_side_found_in_either_order(first):
    flip_wbl, flip_wblb = 0.7, 0.35
    ordered = (flip_wbl, flip_wblb) if first == "wbl" else (flip_wblb, flip_wbl)

    found = flips(*ramps(*ordered, first=first))

    assert found["wbl"] == pytest.approx(flip_wbl, abs=0.01)
    assert found["wblb"] == pytest.approx(flip_wblb, abs=0.01)
    assert min(found.values()) == pytest.approx(0.35, abs=0.01)


def test_cell_that_flips_with_both_bitlines_high_reports_vdd():
    # the cell falls to Q=0 at once, before the WBL ramp has got anywhere
    wbl, wblb, q, qb = ramps(0.6, 0.9)
    q = q.copy()
    q[1:len(q) // 2] = 0.0

    found = flips(wbl, wblb, q, VDD - q)

    assert found["wbl"] == pytest.approx(VDD, abs=0.01)
    assert found["wblb"] == pytest.approx(0.9, abs=0.01)


def test_side_that_never_flips_is_reported():
    wbl, wblb, q, qb = ramps(0.6, 0.9)
    q = np.where(np.arange(len(q)) < len(q) // 2, q, 0.0)
    found = flips(wbl, wblb, q, VDD - q)
    assert found["wblb"] is None


def test_flip_toward_the_wrong_state_is_rejected():
    wbl, wblb, q, qb = ramps(0.6, 0.9)
    with pytest.raises(DataError, match="wrong state"):
        flips(wbl, wblb, qb, q)


def test_unequal_lengths_are_rejected():
    wbl, wblb, q, qb = ramps(0.6, 0.9)
    with pytest.raises(DataError):
        flips(wbl[:-1], wblb, q, qb)


def write_table(path, wbl, wblb, q, qb):
    time = np.arange(len(q)) * 1e-10
    rows = "\n".join(" ".join(f"{value:.6e}" for value in row) for row in zip(time, wbl, wblb, q, qb))
    path.write_text(f"time v(wbl) v(wblb) v(x1.q) v(x1.qb)\n{rows}\n")


def run_post(folder):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    return subprocess.run([sys.executable, "measure/wm.py"], cwd=ROOT, env=environment, capture_output=True,
                          text=True, timeout=60)


def figures(text):
    return {name: float(value) for name, value in (line.split(" = ") for line in text.splitlines())}


def test_post_script_prints_the_worse_side(tmp_path):
    write_table(tmp_path / "write_margin.dat", *ramps(0.6, 0.9))

    done = run_post(tmp_path)

    assert done.returncode == 0, done.stderr
    assert figures(done.stdout)["wm_mv"] == pytest.approx(600, abs=10)


def test_missing_input_fails(tmp_path):
    done = run_post(tmp_path)
    assert done.returncode != 0 and "wm_mv" not in done.stdout


def test_garbled_input_fails(tmp_path):
    (tmp_path / "write_margin.dat").write_text("time v(wbl) v(wblb) v(x1.q) v(x1.qb)\n0 1.8 1.8 1.8\n1e-10 1.7 x 1.8 0\n")
    done = run_post(tmp_path)
    assert done.returncode != 0 and "wm_mv" not in done.stdout


def test_cell_that_never_flips_fails(tmp_path):
    wbl, wblb, q, qb = ramps(0.6, 0.9)
    write_table(tmp_path / "write_margin.dat", wbl, wblb, np.full(len(q), VDD), np.zeros(len(q)))
    done = run_post(tmp_path)
    assert done.returncode != 0 and "never flipped" in done.stderr


# The bench itself on a cell whose MAL is low threshold and MAR high: the WBLB
# side is the weaker one, whichever side the deck ramps first.

def bench_deck(first):
    text = (ROOT / "benches/write_margin.sp").read_text()
    if first == "wblb":
        text = text.replace("Rfirst NFIRST WBL 1k", "Rfirst NFIRST WBLB 1k").replace("Rsecond NSECOND WBLB 1k",
                                                                                     "Rsecond NSECOND WBL 1k")
        assert "Rfirst NFIRST WBLB 1k" in text and "Rsecond NSECOND WBL 1k" in text
    return text.split("\n", 1)[1]


@pytest.mark.ngspice
@pytest.mark.parametrize("first", ["wbl", "wblb"])
def test_bench_reports_the_weaker_access_side(tmp_path, first):
    from doe import sim

    cell = (ROOT / "tests/cases/bitcell_mal_lvt.spice").read_text()
    deck = sim.header("write_margin, MAL low threshold", "tt", 27, 1.8, 1, cell) + bench_deck(first)
    sim.run(deck, tmp_path, "write_margin")

    done = run_post(tmp_path)

    assert done.returncode == 0, done.stderr
    found = figures(done.stdout)
    assert found["wm_mv"] == found["wm_wblb_mv"]
    assert found["wm_wblb_mv"] < found["wm_wbl_mv"] - 30
