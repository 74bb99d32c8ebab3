"""All 64 flavour assignments at typical, set against the L8 equations fitted from the eight L8 trials among them."""
import datetime
import itertools
import json
import math
import subprocess
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from doe import design, flow, netlist, report, sim

ASSIGNMENTS = list(itertools.product((0, 1), repeat=len(netlist.FACTORS)))
RESULTS = Path("doe/factorial.json")
BEGIN = "<!-- factorial begin -->"
END = "<!-- factorial end -->"

# Every response at typical. The seed offsets are the L8 flow's, so each
# condition draws the same 20 copies for every assignment.
TYPICAL = [
    sim.Condition("leakage", "tt_mm", 27, 1.8, 1, "typical NMOS and PMOS, 27 C, 1.8 V"),
    sim.Condition("snm", "tt_mm", 27, 1.8, 2, "typical NMOS and PMOS, 27 C, 1.8 V"),
    sim.Condition("write", "tt_mm", 27, 1.8, 4, "typical NMOS and PMOS, 27 C, 1.8 V"),
    sim.Condition("read", "tt_mm", 27, 1.8, 5, "typical NMOS and PMOS, 27 C, 1.8 V"),
]
DECKS = {"leakage": lambda condition: sim.leakage_deck(), "snm": lambda condition: sim.snm_deck(),
         "write": lambda condition: sim.write_deck(), "read": lambda condition: sim.read_deck(condition.vdd)}


def code(flavours):
    return "".join(str(level) for level in flavours)


def l8_assignments():
    return [design.flavours(levels) for levels in design.trials()]


# Simulation

def simulate_condition(cell_text, folder, seed, condition):
    deck = sim.header(f"doe factorial {condition.name} at {condition.about}", condition.section, condition.temp,
                      condition.vdd, seed + condition.offset, cell_text) + DECKS[condition.name](condition)
    sim.run(deck, folder / condition.name, condition.name)
    return folder / condition.name


def responses(places):
    """The eight responses of one cell from its four typical decks."""
    vdd = TYPICAL[0].vdd
    samples = {"leakage": sim.leakage_samples(places["leakage"], vdd), "snm": sim.snm_samples(places["snm"]),
               "read": sim.read_samples(places["read"], vdd)}
    samples["write"], stuck = sim.write_samples(places["write"])
    found = {}
    for key, name in (("leakage", "leak"), ("snm", "snm"), ("write", "wm"), ("read", "delay")):
        found[f"{name}_mean"], found[f"{name}_sigma"] = sim.summary(name, samples[key])
    found["stuck_writes"] = stuck
    return found


def simulate(cell, folder, seed, workers, log=print):
    """{code: responses or {'error': text}} for all 64 assignments."""
    text, devices = netlist.read(cell)
    folder = Path(folder)
    jobs = [(flavours, condition) for flavours in ASSIGNMENTS for condition in TYPICAL]

    def one(job):
        flavours, condition = job
        cell_text = netlist.with_flavours(text, devices, flavours)
        try:
            return job, simulate_condition(cell_text, folder / code(flavours), seed, condition), None
        except sim.SimulationError as error:
            return job, None, str(error)

    places = {code(flavours): {} for flavours in ASSIGNMENTS}
    errors = {}
    with ThreadPoolExecutor(max_workers=workers) as pool:
        for (flavours, condition), place, error in pool.map(one, jobs):
            if error:
                errors.setdefault(code(flavours), []).append(error)
            else:
                places[code(flavours)][condition.name] = place
            if condition is TYPICAL[-1]:
                log(f"factorial: {code(flavours)} simulated")

    found = {}
    for name, where in places.items():
        if name in errors:
            found[name] = {"error": "; ".join(errors[name])}
            continue
        try:
            found[name] = responses(where)
        except (sim.DataError, sim.SimulationError) as error:
            found[name] = {"error": str(error)}
    return found


# Analysis

def _table(results):
    """Check the results and return {flavours: responses} of the assignments that have all eight."""
    if not isinstance(results, dict):
        raise design.DesignError("factorial results are not a table of assignments")
    table = {}
    for key, values in results.items():
        if len(key) != len(netlist.FACTORS) or set(key) - {"0", "1"}:
            raise design.DesignError(f"'{key}' is not an assignment of {len(netlist.FACTORS)} flavours")
        if "error" in values:
            continue
        missing = [name for name in flow.RESPONSES if name not in values]
        if missing:
            raise design.DesignError(f"{key}: no response {', '.join(missing)}")
        numbers = [values[name] for name in flow.RESPONSES]
        if not all(isinstance(number, (int, float)) and math.isfinite(number) for number in numbers):
            raise design.DesignError(f"{key}: a response is not a finite number")
        table[tuple(int(level) for level in key)] = values
    absent = [code(flavours) for flavours in l8_assignments() if flavours not in table]
    if absent:
        raise design.DesignError(f"no result for the L8 trials {', '.join(absent)}, so no equation can be fitted")
    return table


def errors(table):
    """Each response's L8 equation, and its errors on the assignments outside the L8."""
    trials = l8_assignments()
    others = [flavours for flavours in table if flavours not in trials]
    found = {}
    for name in flow.RESPONSES:
        equation = design.fit(name, [table[flavours][name] for flavours in trials])
        simulated = np.array([table[flavours][name] for flavours in others])
        predicted = np.array([equation.predict_flavours(flavours) for flavours in others])
        miss = predicted - simulated
        every = np.array([values[name] for values in table.values()])
        worst = int(np.argmax(np.abs(miss))) if len(miss) else None
        relative = np.abs(miss) / np.maximum(np.abs(simulated), 1e-30)
        found[name] = {
            "equation": equation,
            "count": len(others),
            "rms": float(np.sqrt(np.mean(miss ** 2))) if len(miss) else math.nan,
            "worst": float(miss[worst]) if worst is not None else math.nan,
            "worst_at": code(others[worst]) if worst is not None else "",
            "worst_relative": float(relative.max()) if len(miss) else math.nan,
            "rms_relative": float(np.sqrt(np.mean(relative ** 2))) if len(miss) else math.nan,
            "spread": float(every.max() - every.min()),
        }
    return found


def meets(values):
    return all(holds for _, _, holds in flow.limit_values(values))


def ranking(table, chosen):
    """Assignments ordered by the flow's pick (mean read delay) among those that meet the limits."""
    name, sense = flow.PICK
    sign = 1 if sense == "min" else -1
    feasible = sorted((flavours for flavours, values in table.items() if meets(values)),
                      key=lambda flavours: (sign * table[flavours][name], flavours))
    chosen = tuple(chosen)
    return {
        "feasible": feasible,
        "rank": feasible.index(chosen) + 1 if chosen in feasible else None,
        "best": feasible[0] if feasible else None,
    }


def l8_choice(table):
    """What the flow would choose from the eight typical trials alone."""
    trials = l8_assignments()
    responses_ = {name: [table[flavours][name] for flavours in trials] for name in flow.RESPONSES}
    _, result = flow.analyse(responses_)
    return tuple(result.choice)


# Report section

def _number(value):
    return "" if value is None or (isinstance(value, float) and math.isnan(value)) else f"{value:.4g}"


def section(record, chosen):
    """Markdown of the factorial section, from the stored results."""
    results = record["results"]
    table = _table(results)
    missing = sorted(key for key, values in results.items() if "error" in values)
    found = errors(table)
    order = ranking(table, chosen)
    by_l8 = l8_choice(table)
    pick, _ = flow.PICK
    units = {name: flow.unit(name) for name in flow.RESPONSES}

    lines = [
        BEGIN,
        "## Full factorial at typical",
        "",
        "To see how far the L8 equations can be trusted, every one of the 64 assignments was simulated at typical "
        f"({TYPICAL[0].about}, kit section {TYPICAL[0].section}) with the flow's own decks and "
        f"{sim.COPIES} mismatch copies a deck, each condition drawing the same copies for every assignment "
        f"(seed {record['seed']} plus the flow's offsets). Hold SNM is the butterfly at typical. The L8 equations "
        "were then fitted again from the eight L8 trials among the 64 and used to predict the other "
        f"{64 - 8}. These equations are not the ones above, which were fitted at the binding corners, so this is a "
        "check of the method rather than of the chosen cell's margins.",
        "",
    ]
    if missing:
        lines += [f"No result for {len(missing)} assignments: "
                  + "; ".join(f"{key} ({results[key]['error'][:120]})" for key in missing) + ".", ""]
    lines += [
        "| Response | Spread over the 64 | RMS error | Worst error | Worst at | RMS relative | Worst relative | Column 3 |",
        "|---|---|---|---|---|---|---|---|",
    ]
    poor = []
    for name in flow.RESPONSES:
        entry = found[name]
        lines.append(f"| {name} ({units[name]}) | {_number(entry['spread'])} | {_number(entry['rms'])} | "
                     f"{_number(entry['worst'])} | {entry['worst_at']} | {entry['rms_relative']:.1%} | "
                     f"{entry['worst_relative']:.1%} | {_number(entry['equation'].spare)} |")
        if entry["spread"] > 0 and abs(entry["worst"]) > 0.25 * entry["spread"]:
            poor.append(name)
    lines += ["", "An error is the prediction minus the simulation. Relative errors are against the simulated value."]
    if poor:
        lines += [f"The L8 could not predict {', '.join(poor)}: the worst error is more than a quarter of the "
                  "spread over the 64 assignments, so the equation misorders assignments there."]
    else:
        lines += ["Every worst error is within a quarter of its response's spread over the 64 assignments."]

    chosen = tuple(chosen)
    lines += ["", f"Ranked by simulated {pick} at typical among the {len(order['feasible'])} assignments that meet "
              "the three limits of the flow:", ""]
    if len(order["feasible"]) == len(table):
        largest = max(values["leak_mean"] for values in table.values())
        lines[-2] = (f"Every assignment meets the flow's three limits at typical, where the largest mean cell leakage is "
                     f"{largest:.3g} nA against {flow.LEAK_BUDGET_NA:g} nA, so the ranking below is by simulated {pick} "
                     "alone. The flow chose at the binding conditions, so the rank says how much read delay the choice "
                     "gives up at typical, not whether it was right.")
    columns = [("chosen cell", chosen), ("best of the 64", order["best"]), ("L8 at typical would choose", by_l8)]
    lines += ["| Response | " + " | ".join(f"{label} {code(flavours) if flavours else ''}" for label, flavours in columns)
              + " |", "|---" * (1 + len(columns)) + "|"]
    for name in flow.RESPONSES:
        cells = [_number(table[flavours][name]) if flavours in table else "" for _, flavours in columns]
        lines.append(f"| {name} ({units[name]}) | " + " | ".join(cells) + " |")
    ranks = []
    for _, flavours in columns:
        if flavours in order["feasible"]:
            ranks.append(str(order["feasible"].index(flavours) + 1))
        else:
            ranks.append("misses a limit" if flavours in table else "no result")
    lines += ["| rank | " + " | ".join(ranks) + " |", ""]
    lines += [f"Run: `{record['command']}`, {record['date']}, {record['tree']}, {record['minutes']:.0f} minutes, "
              f"schematic cell, results in `{RESULTS.as_posix()}`. The section is written by `python3 -m doe factorial` "
              "and checked by `python3 -m doe check`.", END]
    return "\n".join(lines) + "\n"


def splice(text, block):
    """The report with its factorial section replaced by block, or block added at the end."""
    if BEGIN in text and END in text:
        head, rest = text.split(BEGIN, 1)
        _, tail = rest.split(END, 1)
        return head + block.rstrip("\n") + tail
    return text.rstrip("\n") + "\n\n" + block


def current(text):
    if BEGIN not in text or END not in text:
        return None
    return BEGIN + text.split(BEGIN, 1)[1].split(END, 1)[0] + END + "\n"


def load(path=RESULTS):
    path = Path(path)
    if not path.is_file():
        raise design.DesignError(f"{path}: no factorial results")
    try:
        return json.loads(path.read_text())
    except ValueError as error:
        raise design.DesignError(f"{path}: {error}") from None


def rewrite(report_path, results_path=RESULTS):
    """Write the section again from the stored results, without simulating."""
    record = load(results_path)
    text = Path(report_path).read_text()
    chosen = report.parse_chosen(text)
    if chosen is None:
        raise design.DesignError(f"{report_path}: no 'Chosen assignment' line")
    Path(report_path).write_text(splice(text, section(record, chosen)))
    return record


def run(cell, report_path, folder, seed, workers, results_path=RESULTS, log=print):
    started = time.time()
    results = simulate(cell, folder, seed, workers, log)
    record = {
        "generated_by": "python3 -m doe factorial",
        "command": f"python3 -m doe factorial --seed {seed} --workers {workers}",
        "date": f"{datetime.date.today():%Y-%m-%d}",
        "tree": _tree(),
        "seed": seed,
        "minutes": (time.time() - started) / 60,
        "results": results,
    }
    Path(results_path).write_text(json.dumps(record, indent=1, default=float) + "\n")
    text = Path(report_path).read_text()
    chosen = report.parse_chosen(text)
    if chosen is None:
        raise design.DesignError(f"{report_path}: no 'Chosen assignment' line")
    Path(report_path).write_text(splice(text, section(record, chosen)))
    return record


def _tree():
    def git(*words):
        done = subprocess.run(["git", *words], capture_output=True, text=True)
        return done.stdout.strip() if done.returncode == 0 else ""

    commit = git("rev-parse", "--short", "HEAD") or "unknown commit"
    changed = git("status", "--porcelain", "--untracked-files=no")
    return f"commit {commit}" if not changed else f"the work tree on commit {commit}, with uncommitted changes"
