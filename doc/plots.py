#!/usr/bin/env python3
"""Datasheet plots: characterisation results, hold butterfly, sense-offset samples and the column layout."""
import argparse
import csv
import json
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

RESULTS = ROOT / "characterise" / "results"
DOC = ROOT / "doc"
BUTTERFLY_RUN = ROOT / "build" / "characterise" / "hold_snm" / "sf_-40_1.62"
OFFSETS = ROOT / "build" / "characterise" / "sense_offset" / "spec" / "values.csv"
GDS = ROOT / "build" / "gds" / "jervale_column.gds"
CORNER_WORDS = {"tt": "tt", "ss": "ss", "ff": "ff", "sf": "sf (fast N, slow P)", "fs": "fs (slow N, fast P)"}


class PlotError(Exception):
    pass


def load(name):
    path = RESULTS / f"{name}.json"
    if not path.is_file():
        raise PlotError(f"{path}: no results; run characterise/run.py --only {name}")
    return json.loads(path.read_text())


def figure(width=4.6, height=3.2):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    fig, axes = plt.subplots(figsize=(width, height), dpi=110)
    return plt, fig, axes


def finish(plt, fig, path):
    fig.tight_layout()
    fig.savefig(path, metadata={"Software": None})
    plt.close(fig)
    print(f"plots: {path.relative_to(ROOT)}")


def access(path):
    runs = load("access")["runs"]
    plt, fig, axes = figure()
    for corner in CORNER_WORDS:
        points = sorted((run["temp"], run["figures"]["t_access_ns"]) for run in runs
                        if run["corner"] == corner and "t_access_ns" in run["figures"])
        if not points:
            raise PlotError(f"access: no run at {corner}")
        axes.plot(*zip(*points), marker="o", label=CORNER_WORDS[corner])
    axes.axhline(5.0, color="grey", linestyle="--", linewidth=1)
    axes.text(-38, 4.85, "limit 5 ns", fontsize=7, va="top", color="grey")
    axes.set_xlabel("temperature (C)")
    axes.set_ylabel("read access time (ns)")
    axes.legend(fontsize=7)
    axes.grid(alpha=0.3)
    finish(plt, fig, path)


def standby(path):
    runs = load("standby")["runs"]
    plt, fig, axes = figure()
    for corner in ("tt", "ff"):
        for vdd in sorted({run["vdd"] for run in runs}):
            points = sorted((run["temp"], run["figures"]["standby_total_na"]) for run in runs
                            if run["corner"] == corner and run["vdd"] == vdd)
            if not points:
                raise PlotError(f"standby: no run at {corner} {vdd} V")
            axes.plot(*zip(*points), marker="o", label=f"{corner}, {vdd:g} V")
    axes.axhline(3.0 * 256, color="grey", linestyle="--", linewidth=1)
    axes.text(-38, 3.0 * 256 * 0.8, "limit 3 nA a bit", fontsize=7, color="grey", va="top")
    axes.set_yscale("log")
    axes.set_ylim(top=3.0 * 256 * 2)
    axes.set_xlabel("temperature (C)")
    axes.set_ylabel("standby current of the macro (nA)")
    axes.legend(fontsize=7)
    axes.grid(alpha=0.3, which="both")
    finish(plt, fig, path)


def square(u_a, v_a, u_b, v_b, largest):
    """Corners (x, y) and side of the largest square between the curves in one lobe."""
    import numpy as np
    low, high = max(u_a[0], u_b[0]), min(u_a[-1], u_b[-1])
    u = np.linspace(low, high, 4001)
    gap = (np.interp(u, u_a, v_a) - np.interp(u, u_b, v_b)) / 2
    index = int(np.argmax(gap) if largest else np.argmin(gap))
    first = (u[index] + np.interp(u[index], u_a, v_a)) / 2
    second = (u[index] + np.interp(u[index], u_b, v_b)) / 2
    return (first, first - u[index]), (second, second - u[index]), abs(float(gap[index]))


def butterfly(path, run):
    """Every sample's butterfly in grey, and the worst sample with its two squares."""
    import numpy as np
    from matplotlib.patches import Rectangle

    from measure.snm import _rotated, lobes
    from measure.wrdata import read_table
    folders = sorted(Path(run).glob("spec/hold_snm/*/"))
    if not folders:
        raise PlotError(f"{run}: no hold_snm run")
    curves = []
    for folder in folders:
        right = read_table(folder / "snm_q.dat", ["v(x1.q)", "v(x1.qb)"])
        left = read_table(folder / "snm_qb.dat", ["v(x1.q)", "v(x1.qb)"])
        q_forced, qb_of_q = right["v(x1.q)"], right["v(x1.qb)"]
        qb_forced, q_of_qb = left["v(x1.qb)"], left["v(x1.q)"]
        curves.append((min(lobes(q_forced, qb_of_q, qb_forced, q_of_qb)), q_forced, qb_of_q, qb_forced, q_of_qb))
    worst = min(curves, key=lambda curve: curve[0])

    plt, fig, axes = figure(3.6, 3.6)
    for _, q_forced, qb_of_q, qb_forced, q_of_qb in curves:
        axes.plot(q_forced, qb_of_q, color="0.8", linewidth=0.6)
        axes.plot(q_of_qb, qb_forced, color="0.8", linewidth=0.6)
    _, q_forced, qb_of_q, qb_forced, q_of_qb = worst
    axes.plot(q_forced, qb_of_q, color="tab:blue", label="QB against Q, worst sample")
    axes.plot(q_of_qb, qb_forced, color="tab:orange", label="Q against QB, worst sample")
    u_a, v_a = _rotated(q_forced, qb_of_q)
    u_b, v_b = _rotated(q_of_qb, qb_forced)
    expected = lobes(q_forced, qb_of_q, qb_forced, q_of_qb)
    for largest, side_expected in ((True, expected[0]), (False, expected[1])):
        one, other, side = square(u_a, v_a, u_b, v_b, largest)
        if not np.isclose(side, side_expected, rtol=1e-3, atol=1e-4):
            raise PlotError(f"square of {side:.4f} V against measure/snm.py's {side_expected:.4f} V")
        corner = (min(one[0], other[0]), min(one[1], other[1]))
        axes.add_patch(Rectangle(corner, side, side, fill=False, color="black", linewidth=1))
        axes.text(corner[0] + side / 2, corner[1] + side / 2, f"{side * 1e3:.0f} mV", fontsize=7,
                  ha="center", va="center")
    axes.set_title(f"{len(curves)} samples, sf, -40 C, 1.62 V", fontsize=8)
    axes.set_xlabel("Q (V)")
    axes.set_ylabel("QB (V)")
    axes.set_aspect("equal")
    axes.legend(fontsize=6, loc="upper right")
    axes.grid(alpha=0.3)
    finish(plt, fig, path)


def offset_samples(values_csv, corner):
    """offset_mv of each sample of sense_offset at corner, from the run folders beside values.csv."""
    import numpy as np
    values_csv = Path(values_csv)
    if not values_csv.is_file():
        raise PlotError(f"{values_csv}: no such file")
    folder = values_csv.parent / "sense_offset"
    samples = []
    for run in sorted(folder.glob(f"{corner}_sample_*")):
        found = re.findall(r"^offset_mv = (-?[0-9.eE+-]+)\s*$", (run / "run.log").read_text(), re.M)
        if len(found) != 1:
            raise PlotError(f"{run}: {len(found)} offset_mv lines")
        samples.append(float(found[0]))
    if len(samples) < 2:
        raise PlotError(f"{folder}: {len(samples)} samples at {corner}")
    samples = np.array(samples)

    # The run's own sigma must agree with the samples read here.
    with open(values_csv, newline="") as handle:
        sigmas = [float(row["value"]) for row in csv.DictReader(handle)
                  if row["row"] == "sense_offset" and row["where"].startswith(f"{corner}, sigma")]
    if len(sigmas) != 1:
        raise PlotError(f"{values_csv}: {len(sigmas)} sigma rows of sense_offset at {corner}")
    if not np.isclose(samples.std(ddof=1), sigmas[0], rtol=1e-3):
        raise PlotError(f"sigma {samples.std(ddof=1):.4f} mV of the samples against {sigmas[0]:.4f} mV in {values_csv}")
    return samples


def offsets(path, values_csv, corner):
    samples = offset_samples(values_csv, corner)
    plt, fig, axes = figure()
    axes.hist(samples, bins=10, color="tab:blue", edgecolor="white")
    axes.axvline(samples.mean(), color="black", linewidth=1)
    axes.set_xlabel("sense-amplifier input offset (mV)")
    axes.set_ylabel("samples")
    axes.set_title(f"{corner}, {len(samples)} samples: mean {samples.mean():.1f} mV, sigma {samples.std(ddof=1):.2f} mV",
                   fontsize=8)
    finish(plt, fig, path)


def layout(path):
    sys.path.insert(0, str(ROOT / "layout"))
    import tech
    if not GDS.is_file():
        raise PlotError(f"{GDS}: no layout; run make layout")
    import klayout.db as db
    drawn = db.Layout()
    drawn.read(str(GDS))
    box = drawn.top_cell().dbbox()
    tech.picture(GDS, path, box.width(), box.height(), 90)
    print(f"plots: {path.relative_to(ROOT)}")


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("what", choices=["charts", "layout"])
    parser.add_argument("--offsets", default=str(OFFSETS), help="values.csv of a run with sense_offset samples")
    parser.add_argument("--corner", default="ff", help="corner of the offset histogram")
    parser.add_argument("--butterfly", default=str(BUTTERFLY_RUN), help="signoff sim folder of a hold_snm run")
    args = parser.parse_args()
    try:
        if args.what == "layout":
            layout(DOC / "layout_column.png")
            return 0
        access(DOC / "access_time.png")
        standby(DOC / "standby_current.png")
        butterfly(DOC / "hold_butterfly.png", args.butterfly)
        offsets(DOC / "sense_offset_histogram.png", args.offsets, args.corner)
    except PlotError as error:
        print(f"plots: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
