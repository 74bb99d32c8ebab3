import importlib.util
from pathlib import Path

import numpy as np
import pytest

from measure.snm import _rotated, lobes

spec = importlib.util.spec_from_file_location("plots", Path(__file__).resolve().parent.parent / "doc" / "plots.py")
plots = importlib.util.module_from_spec(spec)
spec.loader.exec_module(plots)


def write_run(folder, offsets, sigma, corner="ff"):
    spec_folder = folder / "spec"
    for number, offset in enumerate(offsets, start=1):
        run = spec_folder / "sense_offset" / f"{corner}_sample_{number}"
        run.mkdir(parents=True)
        (run / "run.log").write_text(f"some ngspice output\noffset_mv = {offset}\n")
    values = spec_folder / "values.csv"
    values.write_text("row,where,value,unit,netlist\n"
                      f'sense_offset,"{corner}, sigma of {len(offsets)} samples",{sigma},mV,configured\n')
    return values


def test_offsets_read_from_the_runs_beside_values(tmp_path):
    offsets = [-30.0, -20.0, -25.0, -22.0]
    values = write_run(tmp_path, offsets, np.std(offsets, ddof=1))

    assert sorted(plots.offset_samples(values, "ff")) == sorted(offsets)


def test_offsets_that_disagree_with_the_run_sigma_fail(tmp_path):
    offsets = [-30.0, -20.0, -25.0, -22.0]
    values = write_run(tmp_path, offsets, 2 * np.std(offsets, ddof=1))

    with pytest.raises(plots.PlotError):
        plots.offset_samples(values, "ff")


def test_offsets_at_a_corner_with_no_samples_fail(tmp_path):
    values = write_run(tmp_path, [-1.0, 1.0], np.std([-1.0, 1.0], ddof=1))

    with pytest.raises(plots.PlotError):
        plots.offset_samples(values, "ss")


def test_missing_values_file_fails(tmp_path):
    with pytest.raises(plots.PlotError):
        plots.offset_samples(tmp_path / "values.csv", "ff")


@pytest.mark.parametrize("trip_a, trip_b", [(0.8, 1.0), (1.0, 0.8)])
def test_squares_match_the_snm_measure_in_both_lobes(trip_a, trip_b):
    vdd = 1.8
    sweep = np.linspace(0, vdd, 721)
    qb_of_q = vdd / (1 + np.exp((sweep - trip_a) / 0.02))
    q_of_qb = vdd / (1 + np.exp((sweep - trip_b) / 0.02))
    u_a, v_a = _rotated(sweep, qb_of_q)
    u_b, v_b = _rotated(q_of_qb, sweep)
    expected = lobes(sweep, qb_of_q, sweep, q_of_qb)

    sides = [plots.square(u_a, v_a, u_b, v_b, largest)[2] for largest in (True, False)]

    assert sides == pytest.approx(list(expected), abs=2e-3)
    assert abs(sides[0] - sides[1]) > 0.1
