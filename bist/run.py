#!/usr/bin/env python3
"""Runs the self-test controller's testbench, reset test or flow and prints their figures."""

import argparse
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
BIST = ROOT / "bist"
RTL = ROOT / "rtl" / "jervale_bist.sv"
MODEL = ROOT / "model" / "jervale_macro.sv"
FAULTS = BIST / "faults.txt"
FLOW_CONFIG = BIST / "flow" / "config.mk"
FLOW_FIGURES = BIST / "flow" / "figures.tcl"

# Model parameters at the ends of the CLK-to-Q window and in between
PARAMETER_SETS = [
    ("typical", ROOT / "tests" / "cases" / "model_typical.params", 1.80),
    ("fastest", ROOT / "tests" / "cases" / "bist_model_fastest.params", 1.98),
    ("slowest", ROOT / "tests" / "cases" / "bist_model_slowest.params", 1.62),
]

KNOWN_ESCAPES = {
    "drdf": "deceptive read-destructive fault: the read returns the stored value and the cell flips "
            "afterwards, and March C- writes the word or stops before reading it again",
}


class RunError(Exception):
    pass


def work_dir(name):
    base = os.environ.get("SIGNOFF_DIR")
    folder = Path(base) / name if base else ROOT / "build" / "bist" / name
    folder.mkdir(parents=True, exist_ok=True)
    return folder


def run(command, log, **options):
    with open(log, "w") as stream:
        result = subprocess.run(command, stdout=stream, stderr=subprocess.STDOUT, text=True, **options)
    text = Path(log).read_text()
    if result.returncode != 0:
        tail = "\n".join(text.splitlines()[-20:])
        raise RunError(f"{command[0]} exited with {result.returncode} (log {log}):\n{tail}")
    return text


# testbench

RUN_LINE = re.compile(
    r"^bist_run fault=(?P<fault>\S+) kind=(?P<kind>\S+) victim=(?P<victim>\d+) bit=(?P<bit>\d+) "
    r"aggressor=(?P<aggressor>\d+) intent=(?P<intent>pass|detect|escape) "
    r"reference=(?P<reference>\S+) controller=(?P<controller>\S+) cycles=(?P<cycles>\d+)$")
VERDICT = re.compile(r"^(pass|fail,\d+,\d+,(solid|checkerboard))$")
MODEL_LINE = re.compile(r"^bist_model vdd=(?P<vdd>[\d.]+) t_q_hold_ns=(?P<hold>[-\d.]+) t_clk_to_q_ns=(?P<valid>[-\d.]+)$")
END_LINE = re.compile(r"^bist_end runs=(?P<runs>\d+)$")


def parse_bench_output(text):
    model = None
    runs = []
    ended = None
    for line in text.splitlines():
        line = line.strip()
        if line.startswith("bist_timeout"):
            raise RunError(f"controller timed out: {line}")
        if line.startswith("bist_model"):
            match = MODEL_LINE.match(line)
            if not match:
                raise RunError(f"unreadable model line: {line}")
            model = {"vdd": float(match["vdd"]), "t_q_hold_ns": float(match["hold"]),
                     "t_clk_to_q_ns": float(match["valid"])}
        elif line.startswith("bist_run"):
            match = RUN_LINE.match(line)
            if not match or not VERDICT.match(match["reference"]) or not VERDICT.match(match["controller"]):
                raise RunError(f"unreadable run line: {line}")
            runs.append(match.groupdict())
        elif line.startswith("bist_end"):
            match = END_LINE.match(line)
            if not match:
                raise RunError(f"unreadable end line: {line}")
            ended = int(match["runs"])
    if model is None:
        raise RunError("the testbench printed no model timing")
    if ended is None:
        raise RunError("the testbench did not reach its end")
    if ended != len(runs) or not runs:
        raise RunError(f"the testbench reported {ended} runs and printed {len(runs)}")
    return model, runs


def judge(run_line):
    """Problems of one run: the controller against the reference, the reference against the fault list."""
    problems = []
    reference = run_line["reference"]
    if run_line["controller"] != reference:
        problems.append(f"controller {run_line['controller']}, reference {reference}")
    intent = run_line["intent"]
    if intent in ("pass", "escape") and reference != "pass":
        problems.append(f"reference {reference}, but the fault list expects it to pass")
    if intent == "detect":
        fields = reference.split(",")
        if fields[0] != "fail" or fields[1] != run_line["victim"] or fields[2] != run_line["bit"]:
            problems.append(f"reference {reference}, but the fault list expects word {run_line['victim']} "
                            f"bit {run_line['bit']}")
    return problems


def fault_count(path):
    lines = [line for line in Path(path).read_text().splitlines() if line.strip() and not line.startswith("#")]
    return len(lines)


def bench(arguments):
    work = work_dir("bist_bench")
    simulation = work / "tb_bench.vvp"
    run(["iverilog", "-g2012", "-o", str(simulation), str(arguments.rtl), str(MODEL), str(BIST / "tb_bench.sv")],
        work / "compile.log")

    expected_runs = fault_count(arguments.faults)
    failures = []
    escapes = {}
    for label, parameters, vdd in PARAMETER_SETS:
        if not parameters.is_file():
            raise RunError(f"missing model parameters {parameters}")
        output = run(["vvp", "-n", str(simulation), f"+jervale_params={parameters}", f"+vdd={vdd}",
                      f"+faults={arguments.faults}"], work / f"sim_{label}.log")
        model, runs = parse_bench_output(output)
        if len(runs) != expected_runs:
            raise RunError(f"{label}: {len(runs)} runs for {expected_runs} faults")
        detected = sum(1 for line in runs if line["controller"] != "pass")
        print(f"set {label}: {parameters.relative_to(ROOT)} at {model['vdd']:.2f} V, Q changes "
              f"{model['t_q_hold_ns']:.3f} ns and is valid {model['t_clk_to_q_ns']:.3f} ns after CLK, "
              f"{len(runs)} runs, {detected} flagged by the controller")
        for line in runs:
            problems = judge(line)
            if problems:
                failures.append(f"{label} {line['fault']}: {'; '.join(problems)}")
            if line["intent"] == "escape":
                escapes.setdefault(line["kind"], set()).add(line["fault"])

    for kind, faults in sorted(escapes.items()):
        print(f"known escape {kind} ({', '.join(sorted(faults))}), expected to pass: "
              f"{KNOWN_ESCAPES.get(kind, 'not described')}")

    for failure in failures:
        print(f"FAILED {failure}")
    print(f"failures = {len(failures)}")


# reset test

RESET_LINE = re.compile(r"^bist_reset point=(?P<point>\S+) unknown=(?P<unknown>\S+)$")


def parse_reset_output(text):
    points = {}
    for line in text.splitlines():
        line = line.strip()
        if not line.startswith("bist_reset"):
            continue
        match = RESET_LINE.match(line)
        if not match:
            raise RunError(f"unreadable reset line: {line}")
        unknown = [] if match["unknown"] == "none" else match["unknown"].split(",")
        points[match["point"]] = unknown
    for point in ("asserted", "released", "again"):
        if point not in points:
            raise RunError(f"the reset test printed no check '{point}'")
    return points


def reset(arguments):
    work = work_dir("bist_reset")
    simulation = work / "tb_reset.vvp"
    run(["iverilog", "-g2012", "-o", str(simulation), str(arguments.rtl), str(BIST / "tb_reset.sv")],
        work / "compile.log")
    output = run(["vvp", "-n", str(simulation)], work / "sim.log")
    points = parse_reset_output(output)
    unknown = set()
    for point, names in points.items():
        print(f"{point}: {', '.join(names) if names else 'every output known'}")
        unknown.update(names)
    print(f"unknown_outputs = {len(unknown)}")


# flow

DRC_LOG_LINE = re.compile(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.")
DRC_REPORT_LINE = re.compile(r"^(violation type:|\s*srcs:|\s*bbox|\s*congestion information:|\s*$)")
SLACK_SECTION = re.compile(r"^bist_report (setup|hold) (slow|fast)$")
SLACK_ROW = re.compile(r"^(\S+)\s+(-?\d+\.\d+)$")


def parse_drc(report_text, log_text):
    """Violations after detailed routing: the report's entries, which must equal the router's last count."""
    count = 0
    for line in report_text.splitlines():
        if not DRC_REPORT_LINE.match(line):
            raise RunError(f"unreadable line in the routing DRC report: {line}")
        if line.startswith("violation type:"):
            count += 1
    counts = DRC_LOG_LINE.findall(log_text)
    if not counts:
        raise RunError("the detailed-route log gives no violation count")
    if int(counts[-1]) != count:
        raise RunError(f"the DRC report lists {count} violations and the router's last count is {counts[-1]}")
    return count


def parse_slack(text):
    """Worst setup and hold slack over both corners, from the bist_report sections of figures.tcl."""
    sections = {}
    current = None
    ended = False
    for line in text.splitlines():
        line = line.strip()
        match = SLACK_SECTION.match(line)
        if match:
            current = (match[1], match[2])
            sections[current] = []
            continue
        if line == "bist_report end":
            ended = True
            current = None
            continue
        if current is None or not line or line.startswith("Group") or set(line) == {"-"}:
            continue
        row = SLACK_ROW.match(line)
        if not row:
            raise RunError(f"unreadable slack line: {line}")
        sections[current].append(float(row[2]))
    if not ended:
        raise RunError("the timing report did not reach its end")
    worst = {}
    for check in ("setup", "hold"):
        for corner in ("slow", "fast"):
            if not sections.get((check, corner)):
                raise RunError(f"no {check} slack at the {corner} corner")
            worst[(check, corner)] = min(sections[(check, corner)])
    return worst


def flow(arguments):
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home:
        raise RunError("FLOW_HOME is not set")
    work = work_dir("bist_flow")
    orfs_work = work / "orfs"
    if orfs_work.exists():
        shutil.rmtree(orfs_work)
    orfs_work.mkdir()
    make = ["make", "-C", flow_home, f"DESIGN_CONFIG={FLOW_CONFIG}", f"WORK_HOME={orfs_work}",
            f"NUM_CORES={arguments.cores}"]

    began = time.monotonic()
    run(make + ["finish"], work / "flow.log")
    minutes = (time.monotonic() - began) / 60
    run(make + ["run", f"RUN_SCRIPT={FLOW_FIGURES}", "RUN_LOG_NAME_STEM=7_figures"], work / "figures.log")

    stage = Path("sky130hd") / "jervale_bist" / "base"
    drc_report = orfs_work / "reports" / stage / "5_route_drc.rpt"
    route_log = orfs_work / "logs" / stage / "5_2_route.log"
    for path in (drc_report, route_log):
        if not path.is_file():
            raise RunError(f"missing {path}")
    violations = parse_drc(drc_report.read_text(), route_log.read_text())
    worst = parse_slack((work / "figures.log").read_text())

    print(f"flow: ORFS sky130hd, {arguments.cores} cores, {minutes:.1f} minutes, work folder {orfs_work}")
    print(f"violations from {drc_report.name} and the last DRT-0199 count in {route_log.name}")
    print("slack from figures.tcl on 6_final.odb and 6_final.spef, both corners, 5 % derate:")
    for (check, corner), slack in sorted(worst.items()):
        print(f"  {check} {corner}: {slack:.4f} ns")
    print(f"route_violations = {violations}")
    print(f"setup_slack_ns = {min(worst[('setup', 'slow')], worst[('setup', 'fast')]):.4f}")
    print(f"hold_slack_ns = {min(worst[('hold', 'slow')], worst[('hold', 'fast')]):.4f}")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    commands = parser.add_subparsers(dest="command", required=True)
    bench_parser = commands.add_parser("bench")
    bench_parser.add_argument("--faults", type=Path, default=FAULTS)
    bench_parser.add_argument("--rtl", type=Path, default=RTL)
    reset_parser = commands.add_parser("reset")
    reset_parser.add_argument("--rtl", type=Path, default=RTL)
    flow_parser = commands.add_parser("flow")
    flow_parser.add_argument("--cores", type=int, default=2)
    arguments = parser.parse_args(argv)

    try:
        {"bench": bench, "reset": reset, "flow": flow}[arguments.command](arguments)
    except (RunError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
