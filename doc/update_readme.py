#!/usr/bin/env python3
"""Type the results and CI budget of a whole signoff run into README.md.

    python3 doc/update_readme.py RUN_NAME [BUILD_FOLDER]

BUILD_FOLDER is the run's build/signoff/jervale (default: the project's own).
"""

import collections
import json
import pathlib
import re
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent


def replace_between(text, tag, body):
    pattern = re.compile(rf"(<!-- {tag} begin -->\n).*?(\n<!-- {tag} end -->)", re.S)
    if not pattern.search(text):
        raise SystemExit(f"update_readme: no {tag} markers in README.md")
    return pattern.sub(lambda m: m.group(1) + body + m.group(2), text)


def budget(folder, report):
    """Runs and run minutes of each bench, from the start and end of each run's log.

    A deck's run is one single-threaded ngspice process, and a command bench
    runs its own simulations one at a time, so these are minutes of one core
    while no more runs than cores are active (the flow script takes two).
    """
    runs = collections.defaultdict(lambda: [0, 0.0])
    # decks leave run.log, command benches command.log
    commands = sorted(folder.glob("spec/*/*/run.log.cmd")) + sorted(folder.glob("spec/*/*/command.log.cmd"))
    for command in commands:
        log = command.with_suffix("")
        if not log.is_file():
            raise SystemExit(f"update_readme: {command.parent} has no {log.name}")
        bench = command.parent.parent.name
        runs[bench][0] += 1
        runs[bench][1] += (log.stat().st_mtime - command.stat().st_mtime) / 60
    if not runs:
        raise SystemExit(f"update_readme: no runs under {folder}/spec")
    lines = ["| Bench | Runs | Run minutes |", "|---|---|---|"]
    for bench in sorted(runs, key=lambda name: -runs[name][1]):
        count, minutes = runs[bench]
        lines.append(f"| {bench} | {count} | {minutes:.1f} |")
    total = sum(minutes for _count, minutes in runs.values())
    lines.append(f"| all benches | {sum(c for c, _m in runs.values())} | {total:.1f} |")
    checks = report.get("checks", {})
    for name in ("spec", "faults"):
        seconds = checks.get(name, {}).get("seconds")
        if not isinstance(seconds, (int, float)):
            raise SystemExit(f"update_readme: report.json has no time for check {name}")
        lines.append(f"| check {name}, wall clock | | {seconds / 60:.1f} |")
    return "\n".join(lines)


def main(argv):
    if len(argv) < 2:
        raise SystemExit(__doc__.strip())
    name = argv[1]
    folder = pathlib.Path(argv[2]) if len(argv) > 2 else ROOT / "build/signoff/jervale"
    table = (folder / "spec/table.md").read_text().strip()
    report = json.loads((folder / "report.json").read_text())
    readme = (ROOT / "README.md").read_text()
    readme = replace_between(readme, "results", f"{table}\n\nRun: {name}.")
    readme = replace_between(readme, "budget", f"{budget(folder, report)}\n\nRun: {name}.")
    (ROOT / "README.md").write_text(readme)


if __name__ == "__main__":
    main(sys.argv)
