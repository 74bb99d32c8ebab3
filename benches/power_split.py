#!/usr/bin/env python3
"""Supply power of the whole macro at tt, split by block group.

    python3 benches/power_split.py OUTDIR [NETLIST ...]

Builds a deck from cells/ and the macro_power stimulus, gives each block group
of jervale_macro its own supply, runs ngspice on one thread and prints each
group's average power over the window that macro_power uses. This is a design
aid outside sign-off, so it loads the PDK's combined library itself. Each
NETLIST (an extraction from `signoff extract`, or a variant of a block) takes the
place of the file of the same name in cells/.
"""

import os
import pathlib
import re
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "measure"))
import march  # noqa: E402

MACRO_GROUPS = {"Xctrl": "ctrl", "Xdec": "decoder", "Xdwl": "dummywl"}
CORE_GROUPS = {"Xrow": "rowtiles", "Xwcol": "wcol", "Xcol": "columns", "Xrep": "replica"}
GROUPS = {**MACRO_GROUPS, **CORE_GROUPS}

# the window of macro_power: from the third CLK rising to the last
START_NS = march.edge_ns(2)
STOP_NS = march.edge_ns(len(march.alternating()))


def supplies(groups):
    return " ".join(f"VDD_{name.upper()}" for name in groups.values())


def split_level(text, groups, below=None):
    """A typed level with one supply port for each block group after VSS.

    Its instances of the groups move to their group's supply. below names the
    instance of the level beneath and that level's groups, whose supplies it hands on.
    """
    below_prefix, below_groups = below or (None, {})
    if "+ VREF VDD VSS\n" not in text:
        raise ValueError("the level's port list does not end in VREF VDD VSS")
    text = text.replace("+ VREF VDD VSS\n", f"+ VREF VDD VSS {supplies({**groups, **below_groups})}\n", 1)
    blocks = re.split(r"\n(?=X)", text)
    for index, block in enumerate(blocks):
        if below_prefix and re.match(rf"{below_prefix}\s", block):
            blocks[index] = re.sub(r" VDD VSS (jervale_\w+)", rf" VDD VSS {supplies(below_groups)} \1", block)
            continue
        for prefix, name in groups.items():
            if re.match(rf"{prefix}\d*\s", block):
                blocks[index] = re.sub(r" VDD VSS (jervale_\w+)", rf" VDD_{name.upper()} VSS \1", block)
                break
    left = [block.split()[0] for block in blocks if block.startswith("X") and " VDD VSS jervale_" in block]
    if left:
        raise ValueError(f"instances left on the shared supply: {', '.join(left)}")
    return "\n".join(blocks)


def split_macro(text):
    """The macro with one supply port for each block group after VSS, the core's groups handed on."""
    return split_level(text, MACRO_GROUPS, ("Xcore", CORE_GROUPS))


def split_core(text):
    return split_level(text, CORE_GROUPS)


def netlists(replacements=()):
    """The files of cells/, each replaced by the netlist of the same name where one is given."""
    chosen = {path.name: path for path in sorted((ROOT / "cells").glob("jervale_*.spice"))}
    for path in map(pathlib.Path, replacements):
        if path.name not in chosen:
            raise ValueError(f"{path} replaces no file of cells/")
        if not path.is_file():
            raise ValueError(f"{path} is not a file")
        chosen[path.name] = path
    return chosen


def deck(replacements=()):
    library = pathlib.Path(os.environ["PDK_ROOT"]) / "sky130A/libs.tech/combined/sky130.lib.spice"
    lines = ["* whole macro, supply split by block group", f".lib {library} tt", ".temp 27", ".param vdd=1.8"]
    chosen = netlists(replacements)
    for name, path in chosen.items():
        if name not in ("jervale_macro.spice", "jervale_core.spice"):
            lines.append(path.read_text())
    lines.append(split_core(chosen["jervale_core.spice"].read_text()))
    lines.append(split_macro(chosen["jervale_macro.spice"].read_text()))
    lines.append((ROOT / "benches/macro_power_stimulus.inc").read_text())
    lines.append("Vdd VDD 0 {vdd}")
    lines += [f"V{name} VDD_{name.upper()} 0 {{vdd}}" for name in GROUPS.values()]
    lines += ["Vref vref_src 0 {0.8*vdd}", "Rvref vref_src VREF 5k",
              "Xmacro CLK WE A0 A1 A2 A3", "+ " + " ".join(f"D{i}" for i in range(16)),
              "+ " + " ".join(f"Q{i}" for i in range(16)),
              "+ VREF VDD 0 " + " ".join(f"VDD_{name.upper()}" for name in GROUPS.values()) + " jervale_macro"]
    lines += [f"C{i} Q{i} 0 10f" for i in range(16)]
    lines += [".options klu", f".tran 0.5n {march.stop_ns(march.alternating()):g}n", ".control",
              "save " + " ".join(f"i(v{name})" for name in GROUPS.values()), "run"]
    for name in GROUPS.values():
        lines.append(f"meas tran i_{name} avg i(v{name}) from={START_NS:g}n to={STOP_NS:g}n")
        lines.append(f"let p_{name} = -i_{name} * 1.8e6")
        lines.append(f'echo "{name}_uw = $&p_{name}"')
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def main(argv):
    if len(argv) < 2:
        raise SystemExit(__doc__.strip())
    folder = pathlib.Path(argv[1])
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "split.sp").write_text(deck(argv[2:]))
    (folder / ".spiceinit").write_text("set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\n")
    result = subprocess.run(["ngspice", "-b", "split.sp"], cwd=folder, capture_output=True, text=True,
                            env=dict(os.environ, SPICE_USERINIT_DIR=str(folder)))
    (folder / "split.log").write_text(result.stdout + result.stderr)
    figures = re.findall(r"^(\w+_uw) = ([-+.\deE]+)$", result.stdout, re.M)
    if result.returncode or len(figures) != len(GROUPS):
        raise SystemExit(f"power_split: the run failed, see {folder / 'split.log'}")
    total = 0.0
    for name, value in figures:
        print(f"{name} = {float(value):.1f}")
        total += float(value)
    print(f"total_uw = {total:.1f}")


if __name__ == "__main__":
    main(sys.argv)
