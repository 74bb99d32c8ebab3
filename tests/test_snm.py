import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from measure.snm import lobes, snm
from measure.wrdata import DataError

ROOT = Path(__file__).resolve().parents[1]
VDD = 1.0


def inverter(vin, trip, gain):
    """Ideal inverter: rails outside a linear region of slope -gain centred on the trip point."""
    return np.clip(VDD / 2 - gain * (np.asarray(vin) - trip), 0.0, VDD)


def butterfly(trip_right, trip_left, gain, points=2001):
    """Q forced with QB from the right inverter, then QB forced with Q from the left inverter."""
    sweep = np.linspace(0.0, VDD, points)
    return sweep, inverter(sweep, trip_right, gain), sweep, inverter(sweep, trip_left, gain)


def rectangle(trip_right, trip_left):
    """Lobe sides of two step inverters, (Q low lobe, Q high lobe): each lobe is a rectangle."""
    return min(trip_right, VDD - trip_left), min(VDD - trip_right, trip_left)


@pytest.mark.parametrize("gain, side", [(4.0, 0.375), (2.0, 0.25), (10.0, 0.45)])
def test_symmetric_cell_of_known_gain(gain, side):
    # corner of the square at the knee of each curve, VDD/2 - VDD/(2 gain)
    assert lobes(*butterfly(0.5, 0.5, gain)) == pytest.approx((side, side), abs=1e-3)


@pytest.mark.parametrize("right, left", [(0.4, 0.5), (0.5, 0.4), (0.35, 0.6), (0.6, 0.35)])
def test_unequal_lobes_in_both_orders(right, left):
    found = lobes(*butterfly(right, left, 1e4))

    assert found == pytest.approx(rectangle(right, left), abs=1e-3)
    assert snm(*butterfly(right, left, 1e4)) == pytest.approx(min(rectangle(right, left)), abs=1e-3)


def test_factor_of_two_is_caught():
    assert snm(*butterfly(0.25, 0.75, 1e4)) == pytest.approx(0.25, abs=1e-3)
    assert snm(*butterfly(0.5, 0.5, 1e4)) == pytest.approx(0.5, abs=1e-3)


def test_monostable_cell_has_no_margin():
    # a low-gain right inverter tripping at 0.2 V against a left one at 0.8 V leaves one crossing
    assert snm(*butterfly(0.2, 0.8, 2.0)) <= 0.0


def write_table(path, first, second, third):
    rows = "\n".join(f" {a:.6e} {b:.6e} {c:.6e}" for a, b, c in zip(first, second, third))
    path.write_text(f" v-sweep v(x1.q) v(x1.qb)\n{rows}\n")


def run_post(folder):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    return subprocess.run([sys.executable, "measure/snm.py"], cwd=ROOT, env=environment, capture_output=True,
                          text=True, timeout=60)


def test_post_script_prints_the_smaller_lobe(tmp_path):
    q, qb_of_q, qb, q_of_qb = butterfly(0.4, 0.5, 1e4)
    write_table(tmp_path / "snm_q.dat", q, q, qb_of_q)
    write_table(tmp_path / "snm_qb.dat", qb, q_of_qb, qb)

    done = run_post(tmp_path)

    assert done.returncode == 0, done.stderr
    figures = dict(line.split(" = ") for line in done.stdout.splitlines())
    assert float(figures["snm_mv"]) == pytest.approx(400.0, abs=1.0)
    assert float(figures["snm_high_lobe_mv"]) == pytest.approx(500.0, abs=1.0)


def test_missing_input_fails(tmp_path):
    done = run_post(tmp_path)
    assert done.returncode != 0
    assert "snm_mv" not in done.stdout


def test_garbled_input_fails(tmp_path):
    q, qb_of_q, qb, q_of_qb = butterfly(0.5, 0.5, 4.0)
    write_table(tmp_path / "snm_q.dat", q, q, qb_of_q)
    (tmp_path / "snm_qb.dat").write_text(" v-sweep v(x1.q) v(x1.qb)\n 0.0 1.0\n 0.1 nan 0.2\n")

    done = run_post(tmp_path)

    assert done.returncode != 0
    assert "snm_mv" not in done.stdout


def test_curves_that_do_not_overlap_are_rejected():
    sweep = np.linspace(0, 1, 11)
    with pytest.raises(DataError):
        lobes(sweep, sweep + 5, sweep, sweep)
