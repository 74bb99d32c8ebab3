#!/usr/bin/env python3
"""doc/characterisation.md from the stored results under characterise/results/."""
import json
import re
import subprocess
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RESULTS = ROOT / "characterise" / "results"
RECORD = ROOT / "doc" / "characterisation.md"
LIMITS = ROOT / "signoff" / "jervale.limits.toml"

CORNERS = {
    "tt": "typical NMOS and PMOS (tt)",
    "ss": "slow NMOS and PMOS (ss)",
    "ff": "fast NMOS and PMOS (ff)",
    "sf": "fast NMOS, slow PMOS (kit sf)",
    "fs": "slow NMOS, fast PMOS (kit fs)",
}


def corner_conditions():
    """Temperature and supply of each corner, as the specification's limits give them."""
    with open(LIMITS, "rb") as handle:
        corners = tomllib.load(handle).get("corner", [])
    if {corner["name"] for corner in corners} != set(CORNERS):
        raise SystemExit(f"{LIMITS} does not hold the corners {', '.join(CORNERS)}")
    return {corner["name"]: (corner["temp"], corner["vdd"]) for corner in corners}


OWN = corner_conditions()
MACRO = "extracted column with the other blocks as schematics"
NETLISTS = {
    "setup_hold": "schematic control block, decoder, wordline and write drivers, with four cells and a replica stand-in",
    "energy": MACRO, "fmax": MACRO, "standby": MACRO, "access": MACRO, "vref": MACRO,
    "butterfly": "schematic bit cell",
}
TIMING = [("we_setup", "WE setup"), ("we_hold", "WE hold"), ("a_setup", "A setup"), ("a_hold", "A hold"),
          ("d_setup", "D setup"), ("d_hold", "D hold")]


class RecordError(Exception):
    pass


def describe_tree():
    def git(*words):
        result = subprocess.run(["git", *words], cwd=ROOT, capture_output=True, text=True)
        return result.stdout.strip() if result.returncode == 0 else ""

    commit = git("rev-parse", "--short", "HEAD") or "unknown commit"
    changed = git("status", "--porcelain", "--untracked-files=no")
    return f"commit {commit}" if not changed else f"the work tree on commit {commit}, with uncommitted changes"


def load(name):
    path = RESULTS / f"{name}.json"
    if not path.is_file():
        return None
    return json.loads(path.read_text())


def run_line(record, name):
    return (f"Run: `{record['generated_by']}`, {record['date']}, {record['tree']}, {record['minutes']:.0f} minutes, "
            f"{NETLISTS[name]}.")


def number(value, digits=3):
    return "" if value is None else f"{value:.{digits}g}"


def figure_of(runs, corner, name, **at):
    for run in runs:
        if run["corner"] == corner and all(run.get(key) == value for key, value in at.items()):
            return run["figures"].get(name)
    return None


def setup_hold_section(record):
    corners = record["corners"]
    lines = [
        "## Setup and hold",
        "",
        "Times are in ns, from the input pin crossing half the supply to CLK crossing it, positive before CLK for setup "
        "and after CLK for hold. A negative setup lets the input change after CLK, and a negative hold lets it change "
        "before CLK. An input is captured right when its latch output (AL, DL) sits at the new value for setup, or the "
        "old value for hold, from the rise of the cycle's wordline enable until CLK falls. WE is captured right when "
        "the cycle does what WE asked: a write pulses WWLEN at least 90 % as long as a write with WE steady and never "
        "raises RWLEN, and a read raises RWLEN and never WWLEN or WE_P. A write that follows a read must also pass the "
        "new data into DL, because the data latches open only while WE is high. Each time is the last passing offset "
        "of an 8-step bisection, measured at the pins.",
        "",
        "| Corner | Temperature, supply | " + " | ".join(label for _, label in TIMING) + " | Resolution |",
        "|---|---|" + "---|" * len(TIMING) + "---|",
    ]
    for corner, found in corners.items():
        temp, vdd = OWN[corner]
        cells = []
        for key, _ in TIMING:
            entry = found[key]
            text = number(entry["ns"])
            if entry["ns"] is None:
                text = "fails at the bracket's end"
            elif not entry["bracketed"]:
                text = f"below {text}"
            cells.append(text)
        resolution = max(entry["resolution_ns"] or 0 for key, entry in found.items() if key in dict(TIMING))
        lines.append(f"| {CORNERS[corner]} | {temp} C, {vdd} V | " + " | ".join(cells) + f" | {resolution:.3f} |")
    worst = {}
    for key, _ in TIMING:
        values = [found[key]["ns"] for found in corners.values() if found[key]["ns"] is not None]
        worst[key] = max(values) if values else None
    lines += ["| worst | | " + " | ".join(number(worst[key]) for key, _ in TIMING) + " | |", ""]
    retries = [f"{corner} {text}" for corner, found in corners.items() for text in found.get("retries", [])]
    if retries:
        lines += ["Runs that aborted and were made once more with every offset 4 ps later: "
                  + "; ".join(retries) + ".", ""]
    lines += [run_line(record, "setup_hold"), ""]
    return lines


def fmax_section(record):
    lines = ["## Highest clock frequency", ""]
    lines.append(
        f"The whole macro wrote 0xA5C3 to word 0 and its inverse to word 15, read both, wrote the inverses and read both "
        f"again, eight cycles at a 50 % duty cycle, at {CORNERS[record['corner']]}, {record['temp']} C, "
        f"{record['vdd']} V. A period passes when all 64 bits read are within 10 % of their rail 0.5 ns before the next "
        f"CLK rising. The shortest passing period of a {len(record['runs']) - 1}-step bisection was "
        f"{record['period_ns']:.2f} ns ({record['fmax_mhz']:.0f} MHz), to {record['resolution_ns']:.2f} ns.")
    if not record["bracketed"]:
        lines.append("Every period tried passed, so the limit lies below the bracket.")
    lines += ["", "| Period (ns) | Bits read right |", "|---|---|"]
    lines += [f"| {run['per']:.3f} | {run['figures']['bits_ok']:.0f} |" for run in record["runs"]]
    lines += ["", run_line(record, "fmax"), ""]
    return lines


def energy_section(record):
    lines = ["## Energy per access", "",
             "Supply energy of each cycle, CLK rising to CLK rising, over the alternating writes and reads of "
             "macro_power at 50 MHz (seven of each after two settling cycles). A cycle's energy includes the "
             "precharge that follows it and the standby current of the whole macro for 20 ns.", "",
             "| Corner | Temperature, supply | Read (pJ) | Write (pJ) | Mean power (uW) |", "|---|---|---|---|---|"]
    for run in record["runs"]:
        found = run["figures"]
        lines.append(f"| {CORNERS[run['corner']]} | {run['temp']} C, {run['vdd']} V | {number(found['read_energy_pj'])} | "
                     f"{number(found['write_energy_pj'])} | {number(found['power_uw'])} |")
    lines += failures(record) + ["", run_line(record, "energy"), ""]
    return lines


def standby_section(record):
    runs = record["runs"]
    temps = sorted({run["temp"] for run in runs})
    keys = sorted({(run["corner"], run["vdd"]) for run in runs})
    lines = ["## Standby current", "",
             "Supply current of the whole macro with the clock stopped and a checkerboard stored (macro_standby), in nA "
             "for all 256 bits. VREF's own current is left out.", "",
             "| Corner, supply | " + " | ".join(f"{temp} C" for temp in temps) + " |", "|---" * (1 + len(temps)) + "|"]
    for corner, vdd in keys:
        lines.append(f"| {corner}, {vdd} V | " + " | ".join(
            number(figure_of(runs, corner, "standby_total_na", temp=temp, vdd=vdd)) for temp in temps) + " |")
    lines += failures(record) + ["", run_line(record, "standby"), ""]
    return lines


def access_section(record):
    runs = record["runs"]
    temps = sorted({run["temp"] for run in runs})
    lines = ["## Read access time", "",
             "Read wordline at half swing to valid sense output, the later of a read of 1 and a read of 0 "
             "(read_access), in ns, at each corner's own supply.", "",
             "| Corner | " + " | ".join(f"{temp} C" for temp in temps) + " |", "|---" * (1 + len(temps)) + "|"]
    for corner in CORNERS:
        lines.append(f"| {CORNERS[corner]}, {OWN[corner][1]} V | " + " | ".join(
            number(figure_of(runs, corner, "t_access_ns", temp=temp)) for temp in temps) + " |")
    lines += failures(record) + ["", run_line(record, "access"), ""]
    return lines


def vref_section(record):
    runs = record["runs"]
    ratios = sorted({run["vref_ratio"] for run in runs})
    places = sorted({(run["corner"], run["temp"]) for run in runs}, key=lambda key: (list(CORNERS).index(key[0]), key[1]))
    lines = ["## VREF window", "",
             "read_access with VREF at other fractions of VDD, at each corner's own supply and at the temperatures of "
             "the access row. Each cell gives the read of 1 margin (RBL above VREF) and the read of 0 margin (VREF above "
             "RBL) when SAE reaches half swing, in mV, then the access time in ns. The read budget is 75 mV on each side "
             "(six offset sigmas at the specification's 10 mV limit and 15 mV of mean offset).",
             "", "| Corner | Temperature | " + " | ".join(f"VREF {ratio:g} VDD" for ratio in ratios) + " |",
             "|---|---" + "|---" * len(ratios) + "|"]
    for corner, temp in places:
        cells = []
        for ratio in ratios:
            found = next((run["figures"] for run in runs if run["corner"] == corner and run["temp"] == temp
                          and run["vref_ratio"] == ratio), None)
            cells.append("" if found is None else
                         f"{found['read1_margin_mv']:.0f} / {found['read0_margin_mv']:.0f} / {found['t_access_ns']:.2f}")
        lines.append(f"| {CORNERS[corner]} | {temp:g} C | " + " | ".join(cells) + " |")
    lines += failures(record) + ["", run_line(record, "vref"), ""]
    return lines


def butterfly_section(record):
    runs = record["runs"]
    margins = [run["figures"]["snm_mv"] for run in runs]
    mean = sum(margins) / len(margins)
    sigma = (sum((value - mean) ** 2 for value in margins) / (len(margins) - 1)) ** 0.5
    worst = min(runs, key=lambda run: run["figures"]["snm_mv"])
    return ["## Hold butterfly", "",
            f"hold_snm with {len(runs)} mismatch samples of the cell at {CORNERS[worst['corner']]}, {worst['temp']:g} C, "
            f"{worst['vdd']:g} V, the worst corner of the hold SNM row. The smaller lobe has a mean of {mean:.1f} mV and a "
            f"sigma of {sigma:.2f} mV, so mean minus three sigma is {mean - 3 * sigma:.1f} mV. The worst sample "
            f"(sample {worst.get('sample', 0):.0f}) has {worst['figures']['snm_mv']:.1f} mV.",
            "", run_line(record, "butterfly"), ""]


def last_log_line(message):
    """The last line of the ngspice log behind a failed run, where its folder is still there."""
    match = re.search(r"see (\S+)/command\.log", message)
    if not match:
        return ""
    logs = sorted((ROOT / match[1]).glob("spec/*/*/run.log"))
    if len(logs) != 1:
        return ""
    lines = [line.strip() for line in logs[0].read_text().splitlines() if line.strip()]
    return f" (its ngspice log ends: {lines[-1]})" if lines else ""


def failures(record):
    if not record.get("failed"):
        return []
    return ["", "Runs that gave no figure: " + "; ".join(
        message.split(", see ")[0] + last_log_line(message) for message in record["failed"]) + "."]


SECTIONS = [("setup_hold", setup_hold_section), ("fmax", fmax_section), ("energy", energy_section),
            ("standby", standby_section), ("access", access_section),
            ("vref", vref_section), ("butterfly", butterfly_section)]


def write(path=RECORD):
    lines = ["<!-- Generated by python3 characterise/record.py from characterise/results/*.json; edit those, not this file. -->",
             "", "# Jervale characterisation record", "",
             "Figures for the datasheet that no sign-off row needs, each from `signoff sim` on "
             "`characterise/jervale_characterise.toml` outside CI. Every section names its run.", ""]
    missing = []
    for name, build in SECTIONS:
        record = load(name)
        if record is None:
            missing.append(name)
            continue
        if "runs" in record and not record["runs"]:
            lines += [f"## {name}", "", "No run gave a figure."] + failures(record) + [""]
            continue
        try:
            lines += build(record)
        except (KeyError, TypeError, IndexError) as error:
            raise RecordError(f"{name}: results lack {error}") from None
    if missing:
        lines += ["## Not yet measured", "", ", ".join(missing) + ".", ""]
    path.write_text("\n".join(lines))
    return missing


def main():
    try:
        missing = write()
    except RecordError as error:
        print(f"record: {error}", file=sys.stderr)
        return 1
    print(f"record: {RECORD.relative_to(ROOT)}" + (f", not yet measured: {', '.join(missing)}" if missing else ""))
    return 0


if __name__ == "__main__":
    sys.exit(main())
