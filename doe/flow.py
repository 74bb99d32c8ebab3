"""The threshold flow: L8 trials, equations, integer programs, the chosen cell re-simulated."""
import json
import time
from pathlib import Path

import numpy as np

from doe import design, ilp, netlist, sim

RESPONSES = ["leak_mean", "leak_sigma", "snm_mean", "snm_sigma", "wm_mean", "wm_sigma", "delay_mean", "delay_sigma"]
UNITS = {"leak": "nA", "snm": "mV", "wm": "mV", "delay": "ns"}

# Cell share of the standby budget per bit: pull-ups 0.9, pull-down and write
# access 0.7, read port 0.4 nA. The array figure sums 289 cells, so the mean
# per cell is what must fit.
LEAK_BUDGET_NA = 2.0
SNM_LIMIT_MV = 200.0
WM_LIMIT_MV = 150.0

LIMITS = [
    ilp.Limit(f"hold SNM mean - 3 sigma >= {SNM_LIMIT_MV:g} mV", {"snm_mean": 1, "snm_sigma": -3}, lower=SNM_LIMIT_MV),
    ilp.Limit(f"write margin mean - 3 sigma >= {WM_LIMIT_MV:g} mV", {"wm_mean": 1, "wm_sigma": -3}, lower=WM_LIMIT_MV),
    ilp.Limit(f"cell leakage mean <= {LEAK_BUDGET_NA:g} nA", {"leak_mean": 1}, upper=LEAK_BUDGET_NA),
]
GOALS = [ilp.Goal("leak_mean", "min"), ilp.Goal("leak_sigma", "min"), ilp.Goal("snm_mean", "max"),
         ilp.Goal("snm_sigma", "min"), ilp.Goal("wm_mean", "max"), ilp.Goal("wm_sigma", "min"),
         ilp.Goal("delay_mean", "min"), ilp.Goal("delay_sigma", "min")]
PICK = ("delay_mean", "min")
STEP = 0.05


def unit(name):
    return UNITS[name.split("_")[0]]


def analyse(table, limits=None, step=STEP):
    """Equations from the eight trials' responses, and the chosen assignment."""
    missing = [name for name in RESPONSES if name not in table]
    if missing:
        raise design.DesignError(f"no response {', '.join(missing)}")
    equations = {name: design.fit(name, table[name]) for name in RESPONSES}
    return equations, ilp.choose(equations, GOALS, LIMITS if limits is None else limits, PICK, step)


def limit_values(values):
    """Left-hand side of each limit on a set of responses, with whether it holds."""
    found = []
    for limit in LIMITS:
        value = sum(weight * values[name] for name, weight in limit.weights.items())
        found.append((limit.label, value, limit.lower <= value <= limit.upper))
    return found


def run(cell, folder, seed, workers=2, log=print):
    started = time.time()
    text, devices = netlist.read(cell)
    folder = Path(folder)
    table = {name: [] for name in RESPONSES}
    trials, stuck = [], []

    for index, levels in enumerate(design.trials(), start=1):
        flavours = design.flavours(levels)
        cell_text = netlist.with_flavours(text, devices, flavours)
        samples, count = sim.simulate_cell(cell_text, folder / f"trial{index}", seed, workers)
        found = sim.responses(samples)
        for name in RESPONSES:
            table[name].append(found[name])
        trials.append({"flavours": flavours, **found})
        stuck.append(count)
        log(f"trial {index} {netlist.describe(flavours)}: " + ", ".join(f"{name} {found[name]:.4g}" for name in RESPONSES))

    equations, result = analyse(table)
    chosen = result.choice
    log(f"chosen {netlist.describe(chosen)} at tolerance {result.tolerance:g}")

    check_text = netlist.with_flavours(text, devices, chosen)
    samples, check_stuck = sim.simulate_cell(check_text, folder / "chosen", seed + 1000, workers)
    measured = sim.responses(samples)
    predicted = {name: equations[name].predict_flavours(chosen) for name in RESPONSES}

    outcome = {
        "cell": str(cell), "seed": seed, "copies": sim.COPIES, "trials": trials, "stuck_writes": stuck,
        "equations": {name: {"mean": equation.mean, "effects": list(equation.effects), "spare": equation.spare}
                      for name, equation in equations.items()},
        "tolerance": result.tolerance, "history": result.history,
        "sets": {name: [list(member) for member in members] for name, members in result.sets.items()},
        "intersection": [list(member) for member in result.intersection],
        "choice": list(chosen), "predicted": predicted, "measured": measured, "chosen_stuck_writes": check_stuck,
        "limits_predicted": limit_values(predicted), "limits_measured": limit_values(measured),
        "seconds": time.time() - started,
    }
    outcome["meets"] = all(holds for _, _, holds in outcome["limits_measured"])
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "choice.json").write_text(json.dumps(outcome, indent=1, default=_plain))
    return outcome


def _plain(value):
    if isinstance(value, np.generic):
        return value.item()
    if isinstance(value, np.ndarray):
        return value.tolist()
    raise TypeError(type(value))
