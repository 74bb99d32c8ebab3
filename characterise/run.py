#!/usr/bin/env python3
"""Datasheet measurements outside CI: each through signoff sim on characterise/jervale_characterise.toml."""
import argparse
import datetime
import json
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from characterise.record import OWN, describe_tree  # noqa: E402

CONFIG = "characterise/jervale_characterise.toml"
RESULTS = ROOT / "characterise" / "results"
CORNERS = ["tt", "ss", "ff", "sf", "fs"]
FIGURE = re.compile(r"^([A-Za-z_]\w*) = (-?[0-9.]+(?:[eE][-+]?[0-9]+)?)\s*$", re.M)

STANDBY_TEMPS = [-40, 0, 27, 55, 85, 105]
STANDBY_SUPPLIES = [1.8, 1.98]
ACCESS_TEMPS = [-40, 27, 105]
VREF_RATIOS = [0.75, 0.85]
FMAX_CORNER = ("ss", -40, 1.62)
FMAX_BRACKET_NS = (4.0, 20.0)
FMAX_STEPS = 6
FMAX_BITS = 64


class RunError(Exception):
    pass


# A row with its own temperatures or samples makes signoff run several
# times for one call, one folder each, named after what it set.
SETTINGS = {"temp": re.compile(r"_temp_(-?[0-9.]+)"), "sample": re.compile(r"_sample_([0-9]+)")}


def figures(folder):
    """[(settings, figures)] of every run under folder, from the 'name = number' lines of its logs."""
    runs = sorted(path for path in (folder / "spec").glob("*/*") if path.is_dir())
    if not runs:
        raise RunError(f"{folder}: no run folder")
    found = []
    for run in runs:
        settings = {key: float(match[1]) for key, pattern in SETTINGS.items() if (match := pattern.search(run.name))}
        numbers = {}
        for log in ("run.log", "post.log"):
            path = run / log
            if path.is_file():
                numbers.update({name: float(value) for name, value in FIGURE.findall(path.read_text())})
        found.append((settings, numbers))
    return found


def simulate(args, bench, corner, at, name):
    """One run of bench at corner with the --at settings; returns its figures and signoff's netlist line."""
    folder = Path(args.out) / bench / name
    line = [args.signoff, "sim", CONFIG, bench, "--corner", corner, "-j", "1", "--out", str(folder)]
    for key, value in at.items():
        line += ["--at", f"{key}={value:g}"]
    done = subprocess.run(line, cwd=ROOT, capture_output=True, text=True)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "command.log").write_text(" ".join(line) + "\n" + done.stdout + done.stderr)
    netlists = next((text for text in done.stdout.splitlines() if text.startswith("Not a sign-off")), "")
    results = []
    for settings, found in figures(folder):
        if not found:
            raise RunError(f"{bench} {name}: no figure printed, see {folder}/command.log")
        results.append({"corner": corner, **at, **settings, "figures": found,
                        "netlists": netlists.replace("Not a sign-off. ", "")})
    return results


def conditions(corner, **at):
    """Temperature and supply of a run: the corner's own unless overridden."""
    own = OWN[corner]
    return {"temp": at.get("temp", own[0]), "vdd": at.get("vdd", own[1])}


def energy_runs():
    return [("macro_energy", corner, {}, corner) for corner in CORNERS]


def standby_runs():
    return [("macro_standby", corner, {"temp": temp, "vdd": vdd}, f"{corner}_{temp}_{vdd:g}")
            for corner in ("tt", "ff") for vdd in STANDBY_SUPPLIES for temp in STANDBY_TEMPS]


def access_runs():
    return [("read_access", corner, {"temp": temp}, f"{corner}_{temp}") for corner in CORNERS for temp in ACCESS_TEMPS]


def vref_runs():
    return [("read_access", corner, {"vref_ratio": ratio}, f"{corner}_{ratio:g}")
            for corner in CORNERS for ratio in VREF_RATIOS]


def butterfly_runs():
    # hold_snm's row draws 30 mismatch samples, so this is 30 runs
    return [("hold_snm", "sf", {"temp": -40, "vdd": 1.62}, "sf_-40_1.62")]


SWEEPS = {"energy": energy_runs, "standby": standby_runs, "access": access_runs, "vref": vref_runs,
          "butterfly": butterfly_runs}


def run_sweep(args, pool, name):
    jobs = SWEEPS[name]()
    futures = [pool.submit(simulate, args, bench, corner, at, label) for bench, corner, at, label in jobs]
    runs, failed = [], []
    for (bench, corner, at, label), future in zip(jobs, futures):
        try:
            result = future.result()
        except RunError as error:
            failed.append(str(error))
            continue
        for run in result:
            run.update(conditions(corner, **{key: run[key] for key in ("temp", "vdd") if key in run}))
            runs.append(run)
        print(f"datasheet: {name} {label} done", flush=True)
    return runs, failed


def search_fmax(args):
    """Shortest clock period, by bisection on count, at which all 64 bits read back right."""
    corner, temp, vdd = FMAX_CORNER
    failing, passing = FMAX_BRACKET_NS
    runs = []
    seen_fail = False

    def one(period, step):
        [result] = simulate(args, "macro_fmax", corner, {"temp": temp, "vdd": vdd, "per": period}, f"step{step}")
        if "bits_ok" not in result["figures"]:
            raise RunError(f"macro_fmax step {step}: no bits_ok")
        runs.append(result)
        ok = result["figures"]["bits_ok"] >= FMAX_BITS
        print(f"datasheet: fmax step {step} period {period:.3f} ns {'pass' if ok else 'fail'}", flush=True)
        return ok

    if not one(passing, 0):
        raise RunError(f"macro_fmax fails at the bracket's long period of {passing} ns")
    for step in range(1, FMAX_STEPS + 1):
        period = (failing + passing) / 2
        if one(period, step):
            passing = period
        else:
            failing, seen_fail = period, True
    return {"corner": corner, "temp": temp, "vdd": vdd, "period_ns": passing, "resolution_ns": passing - failing,
            "bracketed": seen_fail, "fmax_mhz": 1e3 / passing, "runs": runs}


def save(name, args, started, payload):
    record = {
        "generated_by": "python3 characterise/run.py " + " ".join(sys.argv[1:]),
        "date": f"{started:%Y-%m-%d}",
        "tree": describe_tree(),
        "minutes": round((datetime.datetime.now(datetime.timezone.utc) - started).total_seconds() / 60, 1),
        **payload,
    }
    RESULTS.mkdir(parents=True, exist_ok=True)
    (RESULTS / f"{name}.json").write_text(json.dumps(record, indent=1) + "\n")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--only", default="energy,standby,access,vref,butterfly,fmax",
                        help="measurements, with commas between them")
    parser.add_argument("-j", type=int, default=3, help="ngspice processes at once")
    parser.add_argument("--out", default="build/characterise")
    parser.add_argument("--signoff", default="signoff")
    args = parser.parse_args()
    chosen = args.only.split(",")
    unknown = [name for name in chosen if name not in SWEEPS and name != "fmax"]
    if unknown or args.j < 1:
        parser.error(f"unknown measurement {', '.join(unknown)}" if unknown else "-j must be at least 1")

    failed = []
    with ThreadPoolExecutor(max_workers=args.j) as pool:
        fmax = None
        if "fmax" in chosen:
            started_fmax = datetime.datetime.now(datetime.timezone.utc)
            fmax = pool.submit(search_fmax, args)
        for name in chosen:
            if name == "fmax":
                continue
            started = datetime.datetime.now(datetime.timezone.utc)
            runs, errors = run_sweep(args, pool, name)
            failed += errors
            save(name, args, started, {"runs": runs, "failed": errors})
        if fmax is not None:
            try:
                save("fmax", args, started_fmax, fmax.result())
            except RunError as error:
                failed.append(str(error))
    for line in failed:
        print(f"datasheet: {line}", file=sys.stderr)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
