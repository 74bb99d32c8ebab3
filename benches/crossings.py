#!/usr/bin/env python3
"""Run each block's shortest bench at the corner crossings that CI leaves out, and write doc/crossings.md.

A figure that misses its limit is recorded in the table. The script exits
non-zero only when a run could not be made or left no figure to judge.
"""

import argparse
import csv
import datetime
import hashlib
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SAMPLES = 30


@dataclass(frozen=True)
class Crossing:
    name: str
    corner: str
    temp: float
    vdd: float
    words: str


# Process, temperature and supply allowed by the specification's ranges that
# no CI corner reaches. The kit's section sf is fast NMOS with slow PMOS.
CROSSINGS = [
    Crossing("ss_cold_high", "ss", -40, 1.98, "slow NMOS and PMOS (ss), -40 C, 1.98 V"),
    Crossing("ff_hot_low", "ff", 105, 1.62, "fast NMOS and PMOS (ff), 105 C, 1.62 V"),
    Crossing("sf_cold", "sf", -40, 1.62, "fast NMOS, slow PMOS (kit sf), -40 C, 1.62 V"),
    Crossing("fs_hot", "fs", 105, 1.62, "slow NMOS, fast PMOS (kit fs), 105 C, 1.62 V"),
]

# block, its shortest bench, and whether mismatch samples are drawn
BENCHES = [
    ("bit cell", "hold_snm", True),
    ("bit cell", "write_margin", True),
    ("sense amplifier", "sense_offset", True),
    ("column, replica and read path", "read_access", False),
    ("control, decoder, wordline drivers and write driver", "ctrl_timing", False),
    ("precharge and keeper", "keeper_contention", True),
]


class RunError(Exception):
    pass


def load_rows(config):
    """Every [[spec]] row of a configuration and the files it includes, by name."""
    rows = {}
    seen = set()

    def read(path):
        path = (ROOT / path).resolve()
        if path in seen:
            return
        seen.add(path)
        with open(path, "rb") as handle:
            data = tomllib.load(handle)
        includes = data.get("include", [])
        for name in [includes] if isinstance(includes, str) else includes:
            read(name)
        for row in data.get("spec", []):
            rows[row["name"]] = row

    read(config)
    return rows


def limit_words(row):
    parts = []
    if "min" in row:
        parts.append(f"at least {row['min']:g}")
    if "max" in row:
        parts.append(f"at most {row['max']:g}")
    words = ", ".join(parts)
    if row.get("statistic"):
        words += f" ({row['statistic']})"
    return words


def judge(row, values):
    """The worst value against the row's limits: (worst, met)."""
    if "min" in row and "max" in row:
        low, high = min(values), max(values)
        worst = low if row["min"] - low > high - row["max"] else high
        return worst, row["min"] <= low and high <= row["max"]
    if "min" in row:
        worst = min(values)
        return worst, worst >= row["min"]
    if "max" in row:
        worst = max(values)
        return worst, worst <= row["max"]
    raise RunError(f"row {row['name']} has no limit")


def read_values(folder):
    path = folder / "spec" / "values.csv"
    if not path.is_file():
        return None
    found = {}
    with open(path, newline="") as handle:
        for record in csv.DictReader(handle):
            found.setdefault(record["row"], []).append((float(record["value"]), record["netlist"]))
    return found


def command(args, bench, crossing, samples, cores, folder):
    line = [args.signoff, "sim", args.config, bench, "--corner", crossing.corner,
            "--at", f"temp={crossing.temp:g}", "--at", f"vdd={crossing.vdd:g}",
            "-j", str(cores), "--out", str(folder)]
    if samples:
        line += ["--samples", str(args.samples)]
    return line


def run_one(args, bench, crossing, samples, cores):
    folder = Path(args.out) / bench / crossing.name
    line = command(args, bench, crossing, samples, cores, folder)
    result = subprocess.run(line, cwd=ROOT, capture_output=True, text=True)
    folder.mkdir(parents=True, exist_ok=True)
    (folder.parent / f"{crossing.name}.log").write_text(
        " ".join(line) + "\n" + result.stdout + result.stderr)
    return result.returncode, read_values(folder), result.stdout + result.stderr


def results_for(rows, bench, crossing, values, log):
    """Table entries of one run, and whether the run itself failed."""
    mine = [row for row in rows.values() if row["figure"].split(".")[0] == bench]
    if not mine:
        return [(bench, crossing, "", "", "", "", "no row names this bench")], True
    entries = []
    if not values:
        # A post that refused its waveforms is a design result to record; a
        # simulation or configuration that failed means no run was made.
        lines = log.splitlines()
        reason = next((line.split("gave no value:", 1)[1] for line in lines if "gave no value:" in line),
                      next((line for line in lines if "error" in line.lower()), "no figure was written"))
        status = f"fail: no figure, {reason.strip()[:160]}"
        return ([(bench, crossing, row["name"], "", row.get("unit", ""), limit_words(row), status)
                 for row in mine], "the post of bench" not in reason)
    for row in mine:
        if row["name"] not in values:
            entries.append((bench, crossing, row["name"], "", row.get("unit", ""), limit_words(row),
                            "fail: no figure (see the run's log)"))
            continue
        numbers = [value for value, _ in values[row["name"]]]
        worst, met = judge(row, numbers)
        netlist = values[row["name"]][0][1]
        status = "pass" if met else "fail"
        if row.get("stretch"):
            status += " (stretch)"
        entries.append((bench, crossing, row["name"], f"{worst:.4g}", row.get("unit", ""),
                        limit_words(row), f"{status}, {netlist}"))
    return entries, False


def describe_tree():
    def git(*words):
        result = subprocess.run(["git", *words], cwd=ROOT, capture_output=True, text=True)
        return result.stdout.strip() if result.returncode == 0 else ""

    commit = git("rev-parse", "--short", "HEAD") or "unknown commit"
    changed = git("status", "--porcelain", "--untracked-files=no")
    tree = f"commit {commit}" if not changed else f"the work tree on commit {commit}, with uncommitted changes"
    sense = hashlib.md5((ROOT / "cells" / "jervale_sense.spice").read_bytes()).hexdigest()
    return tree, sense


def write_doc(path, entries, args, started, minutes, tree, sense):
    names = {c.name: c.words for c in CROSSINGS}
    failures = [e for e in entries if not e[6].startswith("pass")]
    lines = [
        "# Crossings outside CI",
        "",
        "CI judges the macro at five corners, each at one temperature and one supply. The specification's",
        "ranges also allow the crossings below, which no CI corner reaches. Each block's shortest bench is run",
        "once at each of them, with mismatch samples where matching matters, and every figure is compared with",
        "the limit of its row in the sign-off configuration. A row's own temperature and supply are replaced",
        "by the crossing's, so hold_snm is judged at the crossing's supply here.",
        "In the result, 'configured' means every block of the bench was the netlist that signoff was",
        "given (the drawn column's extraction), and 'schematic' that at least one block was a schematic.",
        "",
        "| Crossing | Process, temperature and supply |",
        "|---|---|",
    ]
    lines += [f"| {c.name} | {c.words} |" for c in CROSSINGS]
    lines += [
        "",
        "| Bench | Crossing | Row | Figure | Unit | Limit | Result |",
        "|---|---|---|---|---|---|---|",
    ]
    lines += [f"| {bench} | {crossing} | {row} | {figure} | {unit} | {limit} | {status} |"
              for bench, crossing, row, figure, unit, limit, status in entries]
    lines += ["", f"{len(failures)} of {len(entries)} rows missed their limit or gave no figure."
              if failures else f"Every one of the {len(entries)} rows met its limit.", ""]
    lines += [
        f"Run: `python3 benches/crossings.py -j {args.j}` with {Path(args.config).as_posix()}, on {tree},"
        f" {started:%Y-%m-%d}, {minutes:.0f} minutes, the netlists that the configuration names (each row says which),"
        f" {args.samples} samples"
        f" for the benches with mismatch, cells/jervale_sense.spice md5 {sense}.",
        "",
    ]
    path.write_text("\n".join(lines))
    return [(names[e[1]], e) for e in failures]


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("-j", type=int, default=2, help="ngspice processes at once (default 2)")
    parser.add_argument("--out", default="build/crossings", help="folder for the runs, one a bench and crossing")
    parser.add_argument("--config", default="signoff/jervale.toml")
    parser.add_argument("--doc", default="doc/crossings.md")
    parser.add_argument("--samples", type=int, default=SAMPLES)
    parser.add_argument("--signoff", default="signoff")
    parser.add_argument("--only", help="benches to run, with commas between them")
    args = parser.parse_args()
    if args.j < 1:
        parser.error("-j must be at least 1")

    rows = load_rows(args.config)
    chosen = [b for b in BENCHES if not args.only or b[1] in args.only.split(",")]
    if not chosen:
        parser.error(f"no bench among {args.only}")
    started = datetime.datetime.now()
    tree, sense = describe_tree()

    # Benches with samples use every core for their samples, one at a time;
    # single runs go side by side on one core each.
    jobs = {}
    for _block, bench, samples in chosen:
        if samples:
            for crossing in CROSSINGS:
                print(f"crossings: {bench} at {crossing.name}", flush=True)
                jobs[bench, crossing.name] = run_one(args, bench, crossing, True, args.j)
    singles = [(bench, crossing) for _block, bench, samples in chosen if not samples for crossing in CROSSINGS]
    with ThreadPoolExecutor(max_workers=args.j) as pool:
        futures = {(bench, crossing.name): pool.submit(run_one, args, bench, crossing, False, 1)
                   for bench, crossing in singles}
        for key, future in futures.items():
            jobs[key] = future.result()
            print(f"crossings: {key[0]} at {key[1]} done", flush=True)

    entries = []
    broken = []
    for _block, bench, _samples in chosen:
        for crossing in CROSSINGS:
            _returncode, values, log = jobs[bench, crossing.name]
            found, failed = results_for(rows, bench, crossing.name, values, log)
            entries += found
            if failed:
                broken.append(f"{bench} at {crossing.name}")

    minutes = (datetime.datetime.now() - started).total_seconds() / 60
    failures = write_doc(ROOT / args.doc, entries, args, started, minutes, tree, sense)
    for words, (_bench, _crossing, row, figure, unit, limit, status) in failures:
        print(f"crossings: {row} at {words}: {figure} {unit} against {limit}, {status}")
    if broken:
        print(f"crossings: no run made for {', '.join(broken)}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
