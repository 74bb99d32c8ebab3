"""Implant and tap rules of the kit that signoff's KLayout and Magic decks leave out, on drawn GDS.

    implant_check.py GDS [GDS ...]

Three rules of the SKY130 periphery rules, judged on each file's one top cell, flattened:

- nsd.5a, psd.5a: an n+ (p+) implant reaches at least 0.125 um beyond every outer edge of the
  diffusion or tap it covers. Diffusion and tap are merged first, so the seam where a butted tap meets
  its diffusion, each under its own implant, is no outer edge. Each edge is measured square to
  itself, over its own length; the shapes here are all Manhattan.
- diff/tap.11: a p+ tap (tap under psdm, outside every n-well) stands at least 0.13 um from n-well,
  corner to corner too; a p+ tap that touches n-well counts. Each such tap is one violation.

Prints one line for each rule with its count and up to three places in um, and exits 1 on any
violation and 2 on a file that can't be read, has no single top cell or holds no diffusion or tap.
"""

import sys
from pathlib import Path

import klayout.db as db

sys.path.insert(0, str(Path(__file__).resolve().parent))
from tech import DIFF, NSDM, NWELL, PSDM, TAP  # noqa: E402

# the kit's figures, kept apart from tech.py's drawing values so that a change to a drawing can't move the bar
IMPLANT_ENCLOSURE = 0.125  # nsd.5a, psd.5a
PTAP_NWELL_SPACE = 0.13    # diff/tap.11
RULES = ("nsd.5a", "psd.5a", "diff/tap.11")


class InputError(Exception):
    pass


def _flat(layout, cell, layer):
    return db.Region(cell.begin_shapes_rec(layout.layer(*layer))).merged()


def _unenclosed(difftap, implant, enclosure):
    """Pieces of the band outside the implant's diffusion edges that the implant leaves bare, each one
    violation"""
    covered = difftap & implant
    outer = covered.edges() & difftap.edges()
    band = outer.extended(0, 0, enclosure, enclosure, False) - difftap
    return (band - implant).merged()


def _centres(region, dbu):
    return [polygon.bbox().center().to_dtype(dbu) for polygon in region.each()]


def violations(layout, cell):
    """{rule: [DPoint, ...]} for the three rules on cell, flattened"""
    dbu = layout.dbu
    tap = _flat(layout, cell, TAP)
    difftap = (_flat(layout, cell, DIFF) + tap).merged()
    if difftap.is_empty():
        raise InputError(f"{cell.name} holds no diffusion or tap")
    nsdm, psdm, nwell = _flat(layout, cell, NSDM), _flat(layout, cell, PSDM), _flat(layout, cell, NWELL)

    enclosure = round(IMPLANT_ENCLOSURE / dbu)
    found = {
        "nsd.5a": _centres(_unenclosed(difftap, nsdm, enclosure), dbu),
        "psd.5a": _centres(_unenclosed(difftap, psdm, enclosure), dbu),
    }

    # one violation for each p+ tap too near, placed at the middle of its offending edges
    space = round(PTAP_NWELL_SPACE / dbu)
    found["diff/tap.11"] = []
    for polygon in ((tap & psdm) - nwell).each():
        ptap = db.Region(polygon)
        pairs = ptap.separation_check(nwell, space)
        if not pairs.is_empty():
            found["diff/tap.11"].append(pairs.bbox().center().to_dtype(dbu))
        elif not ptap.interacting(nwell).is_empty():
            found["diff/tap.11"].append((ptap.sized(1) & nwell).bbox().center().to_dtype(dbu))
    return found


def read_top(path):
    path = Path(path)
    if not path.is_file():
        raise InputError(f"{path}: no such file")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise InputError(f"{path}: not readable as a layout ({error})") from None
    tops = layout.top_cells()
    if len(tops) != 1:
        raise InputError(f"{path}: {len(tops)} top cells, want one")
    return layout, tops[0]


def report(name, found):
    lines = []
    for rule in RULES:
        places = found[rule]
        where = ", ".join(f"({p.x:.3f}, {p.y:.3f})" for p in places[:3])
        more = f" and {len(places) - 3} more" if len(places) > 3 else ""
        lines.append(f"{name}: {rule}: {len(places)}" + (f" at {where}{more}" if places else ""))
    return lines


def main(argv):
    if not argv:
        print(__doc__.strip().splitlines()[2].strip(), file=sys.stderr)
        return 2
    failed = False
    for path in argv:
        try:
            layout, top = read_top(path)
            found = violations(layout, top)
        except InputError as error:
            print(f"implant_check: {error}", file=sys.stderr)
            return 2
        for line in report(top.name, found):
            print(line)
        failed |= any(found[rule] for rule in RULES)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
