import itertools
import json
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from doe import flow, ilp, sim
from doe.tests import synthetic

ROOT = Path(__file__).resolve().parents[2]
EVERY = list(itertools.product((0, 1), repeat=6))


def equations(table):
    return flow.analyse(table)[0]


def test_solution_set_matches_brute_force():
    table = synthetic.cell_table()
    found = equations(table)
    delay = found["delay_mean"]

    members = ilp.solution_set(delay, "min", found, flow.LIMITS, tolerance=0.3)

    allowed = [flavours for flavours in EVERY if all(holds for _, _, holds in flow.limit_values(
        {name: found[name].predict_flavours(flavours) for name in flow.RESPONSES}))]
    best = min(delay.predict_flavours(flavours) for flavours in allowed)
    expected = {flavours for flavours in allowed if delay.predict_flavours(flavours) <= best + 0.3 * delay.span() + 1e-9}
    assert set(members) == expected
    assert len(members) == len(set(members))


def test_choice_is_in_every_set_and_meets_every_limit():
    found, result = flow.analyse(synthetic.cell_table())

    assert all(result.choice in members for members in result.sets.values())
    predicted = {name: found[name].predict_flavours(result.choice) for name in flow.RESPONSES}
    assert all(holds for _, _, holds in flow.limit_values(predicted))


def test_two_seeds_choose_the_same_cell():
    first = flow.analyse(synthetic.cell_table(noise=0.01, seed=1))[1].choice
    second = flow.analyse(synthetic.cell_table(noise=0.01, seed=2))[1].choice
    assert first == second


def test_leakage_limit_binds_only_at_ff():
    at_ff = synthetic.equation("leak_mean", *synthetic.CELL["leak_mean"])

    typical = flow.analyse(synthetic.cell_table(scale_leakage=0.01))[1].choice
    fast = flow.analyse(synthetic.cell_table(scale_leakage=1.0))[1].choice

    assert at_ff.predict_flavours(typical) > flow.LEAK_BUDGET_NA
    assert at_ff.predict_flavours(fast) <= flow.LEAK_BUDGET_NA
    assert typical != fast


def test_infeasible_program_names_the_binding_limit():
    table = synthetic.cell_table()
    table["snm_mean"] = table["snm_mean"] - 400.0

    with pytest.raises(ilp.InfeasibleError, match="hold SNM"):
        flow.analyse(table)


def test_infeasible_program_exits_non_zero(tmp_path):
    table = {name: list(values) for name, values in synthetic.cell_table().items()}
    table["wm_mean"] = [value - 500.0 for value in table["wm_mean"]]
    path = tmp_path / "responses.json"
    path.write_text(json.dumps(table))

    done = subprocess.run([sys.executable, "-m", "doe", "analyse", str(path)], cwd=ROOT, capture_output=True,
                          text=True, timeout=60)

    assert done.returncode == 3
    assert "write margin" in done.stderr


def test_feasible_analysis_exits_zero(tmp_path):
    path = tmp_path / "responses.json"
    path.write_text(json.dumps({name: list(values) for name, values in synthetic.cell_table().items()}))

    done = subprocess.run([sys.executable, "-m", "doe", "analyse", str(path)], cwd=ROOT, capture_output=True,
                          text=True, timeout=60)

    assert done.returncode == 0, done.stderr
    assert "chosen MNL=" in done.stdout


def test_garbled_responses_exit_non_zero(tmp_path):
    path = tmp_path / "responses.json"
    path.write_text('{"leak_mean": [1, 2')

    done = subprocess.run([sys.executable, "-m", "doe", "analyse", str(path)], cwd=ROOT, capture_output=True,
                          text=True, timeout=60)

    assert done.returncode == 4


def test_response_with_zero_spread_is_rejected():
    with pytest.raises(sim.SimulationError, match="no spread"):
        sim.summary("leak", np.full(20, 0.42))


def test_response_with_spread_is_summarised():
    mean, sigma = sim.summary("leak", [1.0, 2.0, 3.0])
    assert (mean, sigma) == (pytest.approx(2.0), pytest.approx(1.0))
