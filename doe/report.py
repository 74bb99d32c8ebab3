"""doc/threshold_assignment.md from a finished run."""
import re

from doe import flow, sim
from doe.netlist import FACTORS

NAMES = [device[1:] for device in FACTORS]
CHOSEN = re.compile(r"^Chosen assignment: `([^`]*)`", re.M)


def flavour_text(flavours):
    return " ".join(f"{name}={'hvt' if level else 'lvt'}" for name, level in zip(NAMES, flavours))


def parse_chosen(text):
    """Flavours from the report's 'Chosen assignment' line."""
    match = CHOSEN.search(text)
    if not match:
        return None
    pairs = dict(word.split("=") for word in match[1].split())
    return tuple(int(pairs[name] == "hvt") for name in NAMES)


def _code(flavours):
    return "".join(str(level) for level in flavours)


def _number(value):
    return f"{value:.4g}"


def write(outcome, path, command):
    equations = outcome["equations"]
    chosen = tuple(outcome["choice"])
    lines = [
        "# Threshold assignment of the bit cell",
        "",
        "The six NMOS devices of `jervale_bitcell` (MNL, MNR, MAL, MAR, MRD and MRA) are each either "
        "`sky130_fd_pr__nfet_01v8` (high threshold, flavour 1, coded +1) or `sky130_fd_pr__nfet_01v8_lvt` "
        "(nominal threshold, flavour 0, coded -1). Sizes are fixed before this flow runs, so it chooses flavours only. "
        "The method follows \"Statistical DOE-ILP Based Power-Performance-Process (P3) Optimization of Nano-CMOS SRAM\" "
        "(sections 3 and 5): a two-level Taguchi L8 array, half-effects, one linear predictive equation per response, "
        "one integer program per equation, and the intersection of their solution sets.",
        "",
        f"Chosen assignment: `{flavour_text(chosen)}`",
        "",
        "`python3 -m doe apply` writes exactly this assignment into `cells/jervale_bitcell.spice`, and "
        "`python3 -m doe check` confirms the cell and this page agree.",
        "",
        "## Conditions",
        "",
        f"Every trial deck holds {outcome['copies']} copies of the cell. The kit draws mismatch for each instance when the "
        "netlist is read, so each copy is one sample. Each response is taken where its limit binds.",
        "",
        "| Response | Kit section | Devices, temperature, supply | Measured as |",
        "|---|---|---|---|",
    ]
    about = {
        "leakage": "current into VSS at hold, bitlines at VDD, worse of Q=1 and Q=0",
        "snm_sf": "smaller butterfly lobe, Q and QB forced in turn",
        "snm_fs": "smaller butterfly lobe, Q and QB forced in turn",
        "write": "bitline voltage that flips the cell, worse of the two sides, 100 ns ramps",
        "read": f"RWL at half swing to RBL down by VDD/2, RBL loaded by {sim.LOAD_CELLS} cells and {sim.RBL_WIRE_FF} fF of wire",
    }
    for condition in sim.CONDITIONS:
        lines.append(f"| {condition.name} | {condition.section} | {condition.about} | {about[condition.name]} |")
    lines += [
        "",
        "Hold SNM takes, for each trial, whichever skewed corner has the lower mean minus three sigma. "
        f"The decks of one condition share a seed across the trials (seed {outcome['seed']} plus 1 to 5), so every trial "
        "sees the same mismatch draws and the half-effects are not buried in sampling noise. "
        "The chosen cell is re-simulated with fresh draws (seed plus 1000).",
        "",
        "## Limits",
        "",
        "Every integer program carries all three limits on the predicted responses:",
        "",
        f"- hold SNM mean minus three sigma at least {flow.SNM_LIMIT_MV:g} mV,",
        f"- write margin mean minus three sigma at least {flow.WM_LIMIT_MV:g} mV,",
        f"- mean cell leakage at most {flow.LEAK_BUDGET_NA:g} nA.",
        "",
        "The leakage figure is the cell's share of the 2.6 nA standby budget per bit (pull-ups 0.9 nA, pull-down and write "
        "access 0.7 nA, read port 0.4 nA). The array sums 289 cells, so the mean rather than the tail of one cell sets it.",
        "",
        "## Trials",
        "",
        "| Trial | " + " | ".join(NAMES) + " | " + " | ".join(f"{name} ({flow.unit(name)})" for name in flow.RESPONSES) + " | SNM corner |",
        "|---" * (2 + len(NAMES) + len(flow.RESPONSES)) + "|",
    ]
    for index, trial in enumerate(outcome["trials"], start=1):
        lines.append(f"| {index} | " + " | ".join(str(level) for level in trial["flavours"]) + " | "
                     + " | ".join(_number(trial[name]) for name in flow.RESPONSES) + f" | {trial['snm_corner']} |")
    stuck = sum(outcome["stuck_writes"])
    lines += ["", f"Write copies that never flipped and were counted as 0 mV: {stuck}." if stuck
              else "Every write copy flipped from both sides.", ""]

    lines += ["## Predictive equations", "",
              "Each term is a half-effect, (average at +1 minus average at -1) / 2, times the coded level x "
              "(+1 for high threshold). The factors sit on L8 columns 1, 2, 4, 7, 5 and 6 in the order of the table. "
              "Column 3 carries no factor. It collects the interaction within each pair (MNL with MNR, MAL with MAR, "
              "MRD with MRA), so a large value in the last column means the weaker side of the pair sets that response "
              "and the linear equation cannot follow it. The re-simulation below is the check on that.", "",
              "| Response | Mean | " + " | ".join(NAMES) + " | Column 3 |", "|---" * (3 + len(NAMES)) + "|"]
    for name in flow.RESPONSES:
        equation = equations[name]
        lines.append(f"| {name} ({flow.unit(name)}) | {_number(equation['mean'])} | "
                     + " | ".join(_number(effect) for effect in equation["effects"]) + f" | {_number(equation['spare'])} |")

    strong = [name for name in flow.RESPONSES
              if abs(equations[name]["spare"]) > 0.5 * max(abs(effect) for effect in equations[name]["effects"])]
    if strong:
        lines += ["", f"In this run column 3 is large against the main effects for {', '.join(strong)}."]

    lines += ["", "## Solution sets", "",
              f"Each set holds every feasible assignment whose prediction lies within a tolerance of its optimum, the "
              f"tolerance being a fraction of that equation's span over all 64 assignments. The tolerance grows in steps "
              f"of {flow.STEP:g} until the eight sets share an assignment. Assignments are written as flavours in the order "
              f"{', '.join(NAMES)}.", "",
              "| Tolerance | Common assignments |", "|---|---|"]
    lines += [f"| {tolerance:g} | {count} |" for tolerance, count in outcome["history"]]
    lines += ["", f"At tolerance {outcome['tolerance']:g}:", "", "| Equation | Sense | Solution set |", "|---|---|---|"]
    senses = {goal.equation: goal.sense for goal in flow.GOALS}
    for name, members in outcome["sets"].items():
        lines.append(f"| {name} | {senses[name]} | {' '.join(_code(member) for member in members)} |")
    lines += ["", f"The intersection, best first by predicted mean read delay: "
              f"{' '.join(_code(member) for member in outcome['intersection'])}. The first, {_code(chosen)}, is chosen.", ""]

    lines += ["## Chosen cell re-simulated", "",
              "| Response | Predicted | Re-simulated |", "|---|---|---|"]
    for name in flow.RESPONSES:
        lines.append(f"| {name} ({flow.unit(name)}) | {_number(outcome['predicted'][name])} | {_number(outcome['measured'][name])} |")
    lines += ["", f"The re-simulated hold SNM is from {outcome['measured']['snm_corner']}.", "",
              "| Limit | Predicted | Re-simulated | Met |", "|---|---|---|---|"]
    for (label, predicted, _), (_, measured, holds) in zip(outcome["limits_predicted"], outcome["limits_measured"]):
        lines.append(f"| {label} | {_number(predicted)} | {_number(measured)} | {'yes' if holds else 'no'} |")
    lines += ["", "These figures are schematic, from this flow's own decks. The signed-off figures come from the "
              "benches hold_snm, write_margin, array_leakage and read_access.", "",
              "## Reproducing", "",
              "```", command, "```", "",
              f"The run took {outcome['seconds'] / 60:.1f} minutes on two cores and leaves its decks, logs and "
              "`choice.json` in `build/doe/`.", ""]
    path.write_text("\n".join(lines))
