import argparse
import json
import sys
from pathlib import Path

from doe import design, factorial, flow, ilp, netlist, report, sim

CELL = Path("cells/jervale_bitcell.spice")
REPORT = Path("doc/threshold_assignment.md")
BUILD = Path("build/doe")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m doe")
    commands = parser.add_subparsers(dest="command", required=True)
    run = commands.add_parser("run", help="simulate the L8, choose, re-simulate and write the report")
    run.add_argument("--cell", type=Path, default=CELL)
    run.add_argument("--out", type=Path, default=BUILD)
    run.add_argument("--report", type=Path, default=REPORT)
    run.add_argument("--seed", type=int, default=7000)
    run.add_argument("--workers", type=int, default=2)
    analyse = commands.add_parser("analyse", help="choose from a JSON file of the eight trials' responses")
    analyse.add_argument("responses", type=Path)
    full = commands.add_parser("factorial", help="all 64 assignments at typical against the L8 prediction")
    full.add_argument("--cell", type=Path, default=CELL)
    full.add_argument("--out", type=Path, default=BUILD / "factorial")
    full.add_argument("--report", type=Path, default=REPORT)
    full.add_argument("--results", type=Path, default=factorial.RESULTS)
    full.add_argument("--seed", type=int, default=7000)
    full.add_argument("--workers", type=int, default=3)
    full.add_argument("--report-only", action="store_true", help="write the section again from the stored results")
    apply = commands.add_parser("apply", help="write the report's assignment into the cell")
    check = commands.add_parser("check", help="confirm the cell carries the report's assignment")
    for command in (apply, check):
        command.add_argument("--cell", type=Path, default=CELL)
        command.add_argument("--report", type=Path, default=REPORT)
    argv = sys.argv[1:] if argv is None else argv
    arguments = parser.parse_args(argv or ["run"])

    try:
        if arguments.command == "run":
            return _run(arguments)
        if arguments.command == "analyse":
            return _analyse(arguments.responses)
        if arguments.command == "factorial":
            return _factorial(arguments)
        status = _apply(arguments.cell, arguments.report, write=arguments.command == "apply")
        if arguments.command == "check" and status == 0:
            status = _check_factorial(arguments.report)
        return status
    except netlist.NetlistError as error:
        print(f"doe: netlist: {error}", file=sys.stderr)
        return 2
    except ilp.InfeasibleError as error:
        print(f"doe: infeasible: {error}", file=sys.stderr)
        return 3
    except (sim.SimulationError, sim.DataError, design.DesignError) as error:
        print(f"doe: {error}", file=sys.stderr)
        return 4


def _run(arguments):
    outcome = flow.run(arguments.cell, arguments.out, arguments.seed, arguments.workers,
                       log=lambda text: print(text, flush=True))
    command = f"taskset -c 6,7 python3 -m doe run --seed {arguments.seed}"
    arguments.report.parent.mkdir(parents=True, exist_ok=True)
    kept = factorial.current(arguments.report.read_text()) if arguments.report.is_file() else None
    report.write(outcome, arguments.report, command)
    if kept:
        arguments.report.write_text(factorial.splice(arguments.report.read_text(), kept))
    print(f"chosen {report.flavour_text(outcome['choice'])}; limits met on re-simulation: {outcome['meets']}")
    print(f"report in {arguments.report}; {outcome['seconds'] / 60:.1f} minutes")
    return 0 if outcome["meets"] else 1


def _analyse(path):
    try:
        table = json.loads(path.read_text())
    except (OSError, ValueError) as error:
        raise design.DesignError(f"{path}: {error}") from None
    equations, result = flow.analyse(table)
    for name in flow.RESPONSES:
        print(equations[name].text(flow.unit(name)))
    print(f"tolerance {result.tolerance:g}, intersection {len(result.intersection)}")
    print(f"chosen {report.flavour_text(result.choice)}")
    return 0


def _factorial(arguments):
    if arguments.report_only:
        factorial.rewrite(arguments.report, arguments.results)
        print(f"factorial: section written into {arguments.report} from {arguments.results}")
        return 0
    record = factorial.run(arguments.cell, arguments.report, arguments.out, arguments.seed, arguments.workers,
                           arguments.results, log=lambda text: print(text, flush=True))
    failed = [key for key, values in record["results"].items() if "error" in values]
    print(f"factorial: {64 - len(failed)} of 64 assignments simulated in {record['minutes']:.1f} minutes; "
          f"section written into {arguments.report}")
    return 1 if failed else 0


def _check_factorial(report_path):
    """The factorial section, where the report has one, must be what its stored results give."""
    text = report_path.read_text()
    present = factorial.current(text)
    if present is None:
        return 0
    chosen = report.parse_chosen(text)
    expected = factorial.section(factorial.load(), chosen)
    if present != expected:
        print(f"doe: {report_path}: the factorial section differs from what {factorial.RESULTS} gives; "
              "run python3 -m doe factorial", file=sys.stderr)
        return 1
    print(f"{report_path}: factorial section agrees with {factorial.RESULTS}")
    return 0


def _apply(cell, report_path, write):
    if not report_path.is_file():
        raise netlist.NetlistError(f"{report_path}: no report")
    wanted = report.parse_chosen(report_path.read_text())
    if wanted is None:
        raise netlist.NetlistError(f"{report_path}: no 'Chosen assignment' line")
    text, devices = netlist.read(cell)
    present = netlist.assignment(devices)
    if write:
        if present != wanted:
            cell.write_text(netlist.with_flavours(text, devices, wanted))
        print(f"{cell}: {report.flavour_text(wanted)}")
        return 0
    if present != wanted:
        print(f"doe: {cell} has {report.flavour_text(present)}, the report chose {report.flavour_text(wanted)}",
              file=sys.stderr)
        return 1
    print(f"{cell} carries the report's assignment")
    return 0


if __name__ == "__main__":
    sys.exit(main())
