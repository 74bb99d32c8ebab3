"""Hold SNM from the two forced-node sweeps of benches/hold_snm.sp."""
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from measure.wrdata import DataError, read_table


def _rotated(x, y):
    u = x - y
    v = x + y
    order = np.argsort(u, kind="stable")
    return u[order], v[order]


def lobes(q_forced, qb_of_q, qb_forced, q_of_qb):
    """Side of the largest square in each butterfly lobe, in volts: (Q low lobe, Q high lobe).

    Both curves are taken along 45 degree lines (u = Q - QB). A square with sides on the axes has its
    opposite corners on one such line, so its side is half the distance in v = Q + QB between the curves.
    """
    arrays = [np.asarray(a, dtype=float) for a in (q_forced, qb_of_q, qb_forced, q_of_qb)]
    if min(len(a) for a in arrays) < 3 or len({len(a) for a in arrays[:2]}) != 1 or len({len(a) for a in arrays[2:]}) != 1:
        raise DataError("sweeps are too short or of unequal length")
    u_a, v_a = _rotated(arrays[0], arrays[1])
    u_b, v_b = _rotated(arrays[3], arrays[2])

    low, high = max(u_a[0], u_b[0]), min(u_a[-1], u_b[-1])
    if high <= low:
        raise DataError("the two transfer curves do not overlap")
    u = np.linspace(low, high, 4001)
    gap = (np.interp(u, u_a, v_a) - np.interp(u, u_b, v_b)) / 2
    return float(gap.max()), float(-gap.min())


def snm(q_forced, qb_of_q, qb_forced, q_of_qb):
    return min(lobes(q_forced, qb_of_q, qb_forced, q_of_qb))


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        right = read_table(folder / "snm_q.dat", ["v(x1.q)", "v(x1.qb)"])
        left = read_table(folder / "snm_qb.dat", ["v(x1.q)", "v(x1.qb)"])
        low_lobe, high_lobe = lobes(right["v(x1.q)"], right["v(x1.qb)"], left["v(x1.qb)"], left["v(x1.q)"])
    except DataError as error:
        print(f"snm: {error}", file=sys.stderr)
        return 1
    print(f"snm_low_lobe_mv = {low_lobe * 1e3:.2f}")
    print(f"snm_high_lobe_mv = {high_lobe * 1e3:.2f}")
    print(f"snm_mv = {min(low_lobe, high_lobe) * 1e3:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
