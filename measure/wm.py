"""Write margin from the bitline ramps of benches/write_margin.sp."""
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from measure.wrdata import DataError, read_table


def flips(wbl, wblb, q, qb):
    """Bitline voltage at the first flip toward each written state, as {"wbl": volts or None, "wblb": volts or None}.

    Q falling is a write from the WBL side and Q rising one from the WBLB side, and the voltage is that
    side's bitline, interpolated to the crossing of Q and QB. A cell that flips with both bitlines high
    (a write port that is not read-stable) so reports VDD for that side.
    """
    wbl, wblb, q, qb = (np.asarray(a, dtype=float) for a in (wbl, wblb, q, qb))
    if len({len(wbl), len(wblb), len(q), len(qb)}) != 1 or len(q) < 3:
        raise DataError("waveforms are too short or of unequal length")
    swing = max(q.max() - q.min(), qb.max() - qb.min(), 1e-3)

    difference = q - qb
    found = {"wbl": None, "wblb": None}
    for index in np.nonzero(np.sign(difference[:-1]) * np.sign(difference[1:]) < 0)[0]:
        fraction = difference[index] / (difference[index] - difference[index + 1])
        at = {"wbl": wbl[index] + fraction * (wbl[index + 1] - wbl[index]),
              "wblb": wblb[index] + fraction * (wblb[index + 1] - wblb[index])}
        side, other = ("wblb", "wbl") if difference[index + 1] > difference[index] else ("wbl", "wblb")
        if at[other] < at[side] - 0.25 * swing:
            raise DataError(f"flip toward the wrong state with {other.upper()} low")
        if found[side] is None:
            found[side] = at[side]
    return found


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        table = read_table(folder / "write_margin.dat", ["v(wbl)", "v(wblb)", "v(x1.q)", "v(x1.qb)"])
        sides = flips(table["v(wbl)"], table["v(wblb)"], table["v(x1.q)"], table["v(x1.qb)"])
        stuck = [side.upper() for side, volts in sides.items() if volts is None]
        if stuck:
            raise DataError(f"the cell never flipped from the {' or '.join(stuck)} side")
    except DataError as error:
        print(f"wm: {error}", file=sys.stderr)
        return 1
    print(f"wm_wbl_mv = {sides['wbl'] * 1e3:.2f}")
    print(f"wm_wblb_mv = {sides['wblb'] * 1e3:.2f}")
    print(f"wm_mv = {min(sides.values()) * 1e3:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
