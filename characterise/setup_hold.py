#!/usr/bin/env python3
"""Setup and hold times of WE, A and D against CLK rising, by bisection on input_timing."""
import argparse
import datetime
import json
import subprocess
import sys
import threading
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from characterise.input_timing import DATA, COLUMNS, judge  # noqa: E402
from characterise.record import describe_tree  # noqa: E402
from measure.wrdata import DataError, read_table  # noqa: E402

CONFIG = "characterise/jervale_characterise.toml"

# search: deck parameter, tests that must all pass, bracket in ns (fail end, pass end)
SEARCHES = {
    "a_setup": ("su_a", ["a_setup"], (-2.5, 5.0)),
    "d_setup": ("su_d", ["d_setup"], (-2.5, 5.0)),
    "we_setup": ("su_we", ["we_setup_write", "we_setup_read"], (-2.5, 5.0)),
    "a_hold": ("ho_a", ["a_hold"], (-2.5, 2.5)),
    "d_hold": ("ho_d", ["d_hold"], (-2.5, 2.5)),
    "we_hold": ("ho_we", ["we_hold_write", "we_hold_read"], (-2.5, 2.5)),
}


class Search:
    """Bisection between an offset that fails and one that passes, by count."""

    def __init__(self, fail_end, pass_end):
        self.fail, self.passing = fail_end, pass_end
        self.seen_fail = self.seen_pass = False
        self.offset = None

    def next(self):
        return (self.fail + self.passing) / 2

    def update(self, tried, ok, offset):
        if ok:
            self.passing, self.seen_pass, self.offset = tried, True, offset
        else:
            self.fail, self.seen_fail = tried, True


def bisect(run, searches, steps):
    """Drive every search in lockstep: run(values) gives {test: (ok, offset)} for one deck."""
    state = {name: Search(*bracket) for name, (_, _, bracket) in searches.items()}
    history = []

    # the pass ends first, so the bracket is known to hold
    plan = [{name: s.passing for name, s in state.items()}]
    for step in range(steps + 1):
        values = plan[0] if step == 0 else {
            name: s.next() if s.passing is not None else searches[name][2][1] for name, s in state.items()}
        found = run(values)
        history.append({"values": values, "found": found})
        for name, (_, tests, _) in searches.items():
            ok = all(found[test][0] for test in tests)
            offset = min(found[test][1] for test in tests)
            if step == 0 and not ok:
                state[name].seen_pass = False
                state[name].passing = None
                continue
            if state[name].passing is not None:
                state[name].update(values[name], ok, offset)
    return state, history


def run_deck(args, corner, step, values, gate):
    folder = Path(args.out) / corner / f"step{step}"
    line = [args.signoff, "sim", CONFIG, "input_timing", "--corner", corner, "-j", "1", "--out", str(folder)]
    for name, (parameter, _, _) in SEARCHES.items():
        line += ["--at", f"{parameter}={values[name]:.4f}"]
    with gate:
        result = subprocess.run(line, cwd=ROOT, capture_output=True, text=True)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "command.log").write_text(" ".join(line) + "\n" + result.stdout + result.stderr)
    tables = sorted((folder / "spec" / "input_timing").glob(f"*/{DATA}"))
    if len(tables) != 1:
        raise DataError(f"{corner} step {step}: {len(tables)} tables written, see {folder}/command.log")
    return judge(read_table(tables[0], COLUMNS))


# A run that aborts is made once more with every offset moved by this much,
# and the retry is recorded.
NUDGE_NS = 0.004


def search_corner(args, corner, gate):
    steps = {"n": 0}
    retries = []

    def run(values):
        try:
            found = run_deck(args, corner, steps["n"], values, gate)
        except DataError as error:
            retries.append(f"step {steps['n']}: {error}")
            nudged = {name: value + NUDGE_NS for name, value in values.items()}
            found = run_deck(args, corner, f"{steps['n']}_retry", nudged, gate)
        steps["n"] += 1
        print(f"setup_hold: {corner} step {steps['n'] - 1} "
              + " ".join(f"{name}={'pass' if all(found[t][0] for t in SEARCHES[name][1]) else 'fail'}"
                         for name in SEARCHES), flush=True)
        return found

    state, history = bisect(run, SEARCHES, args.steps)
    result = {}
    for name, search in state.items():
        bracketed = search.passing is not None and search.seen_fail
        result[name] = {
            "ns": search.offset if search.passing is not None else None,
            "resolution_ns": abs(search.passing - search.fail) if search.passing is not None else None,
            "bracketed": bracketed,
        }
    result["retries"] = retries
    return result, len(history)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corners", default="ss,tt,ff,sf,fs")
    parser.add_argument("--steps", type=int, default=8)
    parser.add_argument("-j", type=int, default=3, help="ngspice processes at once")
    parser.add_argument("--out", default="build/characterise/setup_hold")
    parser.add_argument("--result", default="characterise/results/setup_hold.json")
    parser.add_argument("--signoff", default="signoff")
    args = parser.parse_args()
    if args.steps < 1 or args.j < 1:
        parser.error("--steps and -j must be at least 1")

    started = datetime.datetime.now(datetime.timezone.utc)
    tree = describe_tree()
    gate = threading.Semaphore(args.j)
    corners = args.corners.split(",")
    with ThreadPoolExecutor(max_workers=len(corners)) as pool:
        futures = {corner: pool.submit(search_corner, args, corner, gate) for corner in corners}
        results = {}
        failed = []
        for corner, future in futures.items():
            try:
                results[corner], runs = future.result()
            except DataError as error:
                failed.append(f"{corner}: {error}")
                continue
            results[corner]["runs"] = runs

    minutes = (datetime.datetime.now(datetime.timezone.utc) - started).total_seconds() / 60
    record = {
        "generated_by": f"python3 characterise/setup_hold.py --corners {args.corners} --steps {args.steps} -j {args.j}",
        "date": f"{started:%Y-%m-%d}",
        "tree": tree,
        "netlists": "schematic (control, decoder, wordline and write drivers, four cells, replica stand-in)",
        "minutes": round(minutes, 1),
        "corners": results,
    }
    path = ROOT / args.result
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(record, indent=1) + "\n")
    for line in failed:
        print(f"setup_hold: no result at {line}", file=sys.stderr)
    unbracketed = [f"{c} {n}" for c, r in results.items() for n in SEARCHES if not r[n]["bracketed"]]
    if unbracketed:
        print(f"setup_hold: not bracketed: {', '.join(unbracketed)}", file=sys.stderr)
    return 1 if failed or unbracketed else 0


if __name__ == "__main__":
    sys.exit(main())
