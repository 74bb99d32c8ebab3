"""Read access time of the read_access bench, from the table its deck writes with wrdata."""
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from measure.wrdata import DataError, read_table  # noqa: E402

DATA = "read_access.dat"
# Read margin the sense amplifier may take: six sigmas at the specification's
# 10 mV limit, plus the 15 mV that the sense_offset_mean row allows its mean.
SENSE_MARGIN_MV = 6 * 10.0 + 15.0
COLUMNS = ["time", "v(vdd)", "v(rwl15)", "v(qa)", "v(qb)", "v(rbla)", "v(rblb)", "v(sae)", "v(vref)"]


def first_crossing(time, value, level, rising, after=None):
    """First time value passes level in one direction (after a time, if given), interpolated."""
    above = value >= level
    if rising:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    if after is not None:
        index = index[time[index + 1] > after]
    if len(index) == 0:
        return None
    i = index[0]
    return time[i] + (level - value[i]) / (value[i + 1] - value[i]) * (time[i + 1] - time[i])


def settle_time(time, value, vdd, high, start):
    """Time after start from which value stays within 10 % of its rail, or None."""
    window = time >= start
    inside = value >= 0.9 * vdd if high else value <= 0.1 * vdd
    if not inside[-1]:
        return None
    outside = np.nonzero(window & ~inside)[0]
    if len(outside) == 0:
        return start
    i = outside[-1]
    level = 0.9 * vdd if high else 0.1 * vdd
    return time[i] + (level - value[i]) / (value[i + 1] - value[i]) * (time[i + 1] - time[i])


def measure(table):
    time = table["time"]
    vdd = float(np.median(table["v(vdd)"]))
    if vdd <= 0:
        raise DataError("supply is not positive")

    rwl = first_crossing(time, table["v(rwl15)"], vdd / 2, rising=True)
    if rwl is None:
        raise DataError("RWL15 never reaches half swing")

    valid = {}
    for name, column, high in (("1", "v(qa)", True), ("0", "v(qb)", False)):
        valid[name] = settle_time(time, table[column], vdd, high, rwl)
        if valid[name] is None:
            raise DataError(f"the read of {name} does not end within 10 % of its rail")
    results = {name: (at - rwl) * 1e9 for name, at in valid.items()}

    figures = {
        "t_access_1_ns": results["1"],
        "t_access_0_ns": results["0"],
        "t_access_ns": max(results.values()),
    }

    # bitline margins against VREF when SAE reaches half swing
    sae = first_crossing(time, table["v(sae)"], vdd / 2, rising=True, after=rwl)
    if sae is None:
        raise DataError("SAE never fires after RWL15")
    at = {name: float(np.interp(sae, time, table[name])) for name in ("v(rbla)", "v(rblb)", "v(vref)")}
    figures["read1_margin_mv"] = (at["v(rbla)"] - at["v(vref)"]) * 1000
    figures["read0_margin_mv"] = (at["v(vref)"] - at["v(rblb)"]) * 1000
    figures["t_rwl_to_sae_ns"] = (sae - rwl) * 1e9

    # sense path alone, from SAE at half swing to the later valid output
    last = max(valid.values())
    if last <= sae:
        raise DataError("the outputs are valid before SAE fires")
    figures["t_sae_to_q_ns"] = (last - sae) * 1e9

    # How many times weaker than the replica cell a data cell may be and still
    # reach VREF less the sense margin by SAE, taking the discharge as linear.
    below = table["v(vref)"] - table["v(rblb)"]
    cross = first_crossing(time, below, SENSE_MARGIN_MV / 1000, rising=True, after=rwl)
    if cross is None or cross > sae:
        raise DataError("RBL of the 0 column is not below VREF by the sense margin at SAE")
    figures["read0_weak_factor"] = (sae - rwl) / (cross - rwl)
    return figures


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        figures = measure(read_table(folder / DATA, COLUMNS))
    except DataError as error:
        print(f"read_access: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
