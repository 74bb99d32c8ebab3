import math

import numpy as np
import pytest

from doe import design, factorial, flow
from doe.tests import synthetic


def linear_results(extra=None):
    """All 64 assignments of the synthetic cell, exactly linear unless extra adds to a response."""
    results = {}
    for flavours in factorial.ASSIGNMENTS:
        levels = design.coded(flavours)
        values = {}
        for name, (mean, effects) in synthetic.CELL.items():
            values[name] = mean + float(levels @ np.array(effects))
        if extra:
            extra(levels, values)
        results[factorial.code(flavours)] = values
    return results


def record(results):
    return {"results": results, "seed": 7000, "command": "python3 -m doe factorial", "date": "today",
            "tree": "commit 0000000", "minutes": 1.0}


def test_exactly_linear_responses_are_predicted_exactly():
    found = factorial.errors(factorial._table(linear_results()))

    for name in flow.RESPONSES:
        assert found[name]["count"] == 56
        assert found[name]["rms"] == pytest.approx(0.0, abs=1e-9)
        assert found[name]["worst"] == pytest.approx(0.0, abs=1e-9)


def test_interaction_shows_as_error_of_its_size():
    def interaction(levels, values):
        values["snm_mean"] += 7.0 * levels[0] * levels[1]

    found = factorial.errors(factorial._table(linear_results(interaction)))

    # MNL x MNR lands on the empty column 3, so the main effects stay exact
    # and every prediction outside the L8 misses by the interaction itself
    assert found["snm_mean"]["rms"] == pytest.approx(7.0, rel=1e-9)
    assert abs(found["snm_mean"]["worst"]) == pytest.approx(7.0, rel=1e-9)
    assert abs(found["snm_mean"]["equation"].spare) == pytest.approx(7.0, rel=1e-9)
    assert found["wm_mean"]["rms"] == pytest.approx(0.0, abs=1e-9)


def test_interaction_off_column_3_is_not_mistaken_for_zero():
    def interaction(levels, values):
        values["wm_mean"] += 30.0 * levels[2] * levels[4]

    found = factorial.errors(factorial._table(linear_results(interaction)))

    assert found["wm_mean"]["rms"] > 10.0


def test_ranking_picks_the_fastest_assignment_that_meets_the_limits():
    fast, faster, fastest = (0, 0, 0, 0, 0, 1), (0, 0, 0, 0, 1, 0), (0, 0, 0, 0, 1, 1)

    def delays(first, second):
        results = linear_results()
        for values in results.values():
            values["delay_mean"] = 1.0
            values["leak_mean"] = 0.3
        results[factorial.code(fast)]["delay_mean"] = 0.3
        results[factorial.code(faster)]["delay_mean"] = first
        results[factorial.code(fastest)]["delay_mean"] = second
        return factorial._table(results)

    order = factorial.ranking(delays(0.2, 0.1), fast)
    assert order["best"] == fastest
    assert order["rank"] == 3

    order = factorial.ranking(delays(0.1, 0.2), fast)
    assert order["best"] == faster
    assert order["rank"] == 3


def test_ranking_leaves_out_an_assignment_that_misses_a_limit():
    results = linear_results()
    for values in results.values():
        values["delay_mean"] = 1.0
        values["leak_mean"] = 0.3
    quick = "111111"
    results[quick]["delay_mean"] = 0.01
    results[quick]["wm_mean"] = flow.WM_LIMIT_MV - 1.0
    results[quick]["wm_sigma"] = 0.0

    order = factorial.ranking(factorial._table(results), (0, 0, 0, 0, 0, 0))

    assert (1, 1, 1, 1, 1, 1) not in order["feasible"]
    assert order["best"] != (1, 1, 1, 1, 1, 1)


def test_failed_assignment_is_recorded_not_fitted():
    results = linear_results()
    outside = next(factorial.code(f) for f in factorial.ASSIGNMENTS if f not in factorial.l8_assignments())
    results[outside] = {"error": "ngspice failed (timestep too small)"}

    text = factorial.section(record(results), (0, 1, 1, 0, 1, 0))

    assert "No result for 1 assignments" in text and outside in text
    assert factorial.errors(factorial._table(results))["leak_mean"]["count"] == 55


@pytest.mark.parametrize("garble", ["missing_trial", "bad_key", "not_finite", "missing_response"])
def test_garbled_results_fail(garble):
    results = linear_results()
    trial = factorial.code(factorial.l8_assignments()[3])
    if garble == "missing_trial":
        del results[trial]
    elif garble == "bad_key":
        results["01201x"] = results.pop(trial)
    elif garble == "not_finite":
        results[trial]["wm_sigma"] = math.nan
    else:
        del results[trial]["delay_sigma"]

    with pytest.raises(design.DesignError):
        factorial.section(record(results), (0, 1, 1, 0, 1, 0))


def test_section_round_trips_through_the_report():
    block = factorial.section(record(linear_results()), (0, 1, 1, 0, 1, 0))
    text = factorial.splice("# Report\n\nChosen assignment: `x`\n", block)

    assert factorial.current(text) == block
    assert factorial.splice(text, block) == text
    assert "Every worst error is within a quarter" in block


def test_poor_prediction_is_written_down():
    def interaction(levels, values):
        values["delay_mean"] += 0.5 * levels[4] * levels[5]

    block = factorial.section(record(linear_results(interaction)), (0, 1, 1, 0, 1, 0))

    assert "The L8 could not predict delay_mean" in block
