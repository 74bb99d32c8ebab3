"""VREF error at the second of two reads 20 ns apart, from the table that the vref_recovery deck writes."""
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from measure.wrdata import DataError, read_table  # noqa: E402

BITS = 16
DATA = "vref_recovery.dat"
PERIOD_NS = 20.0
LAUNCH_NS = 0.3
EDGE_NS = 0.1
SAMPLE_LEAD_NS = 0.5
SETTLED_WINDOW_NS = 2.0

# stored words, by row
ZERO_ROW = 0
ONE_ROW = 1
FAR_ROW = 15
FAR_WORD = 0x5555
STORED = {ZERO_ROW: 0x0000, ONE_ROW: 0xFFFF, FAR_ROW: FAR_WORD}
BACKGROUND = FAR_WORD ^ 0xFFFF

# Each order is two reads one cycle apart, the second of the far row. The
# orders lie far enough apart for VREF to settle again in between.
ORDERS = (("zero", ZERO_ROW, 30.0), ("one", ONE_ROW, 150.0))
STOP_NS = ORDERS[-1][2] + 2 * PERIOD_NS

COLUMNS = ["time", "v(vdd)", "v(vref)", "v(sae)"] + [f"v(q{bit})" for bit in range(BITS)]


def stored_word(row):
    return STORED.get(row, BACKGROUND)


def reads():
    """(clock edge in ns, row) of every read, in time order."""
    result = []
    for _name, first_row, edge in ORDERS:
        result += [(edge, first_row), (edge + PERIOD_NS, FAR_ROW)]
    return result


def rising_crossings(time, value, level):
    above = value >= level
    index = np.nonzero(~above[:-1] & above[1:])[0]
    return time[index] + (level - value[index]) / (value[index + 1] - value[index]) * (time[index + 1] - time[index])


def read_bits(time, columns, at, vdd):
    """The word on Q at a time, with None for a bit between 10 % and 90 % of vdd."""
    bits = []
    for bit in range(BITS):
        level = float(np.interp(at, time, columns[f"v(q{bit})"]))
        bits.append(1 if level > 0.9 * vdd else 0 if level < 0.1 * vdd else None)
    return bits


def measure(table):
    time = table["time"]
    if np.any(np.diff(time) <= 0):
        raise DataError("time does not increase")
    if time[-1] < (STOP_NS - SAMPLE_LEAD_NS) * 1e-9:
        raise DataError(f"the run ends at {time[-1] * 1e9:.1f} ns, before the last sample")
    vdd = float(np.median(table["v(vdd)"]))
    if vdd <= 0:
        raise DataError("supply is not positive")

    starts = rising_crossings(time, table["v(sae)"], 0.1 * vdd)
    figures = {}
    errors = []
    for name, _row, edge in ORDERS:
        window = (time >= (edge - SETTLED_WINDOW_NS) * 1e-9) & (time <= edge * 1e-9)
        if not np.any(window):
            raise DataError(f"no samples before the {name} order")
        settled = float(np.mean(table["v(vref)"][window]))
        second = edge + PERIOD_NS
        inside = starts[(starts > second * 1e-9) & (starts < (second + PERIOD_NS / 2) * 1e-9)]
        if len(inside) != 1:
            raise DataError(f"SAE starts {len(inside)} times in the second read of the {name} order")
        error = (float(np.interp(inside[0], time, table["v(vref)"])) - settled) * 1000
        figures[f"vref_error_{name}_mv"] = error
        # what is left of the first read at the second clock edge, before the second read moves VREF
        figures[f"vref_at_edge_{name}_mv"] = (float(np.interp(second * 1e-9, time, table["v(vref)"])) - settled) * 1000
        errors.append(abs(error))
        figures[f"vref_settled_{name}_v"] = settled
    if len(starts) != 2 * len(ORDERS):
        raise DataError(f"SAE starts {len(starts)} times in {2 * len(ORDERS)} reads")
    figures["vref_error_mv"] = max(errors)

    good = 0
    wrong = []
    for edge, row in reads():
        expected = stored_word(row)
        got = read_bits(time, table, (edge + PERIOD_NS - SAMPLE_LEAD_NS) * 1e-9, vdd)
        for bit, level in enumerate(got):
            if level == (expected >> bit) & 1:
                good += 1
            else:
                wrong.append(f"row {row} bit {bit} at {edge:g} ns")
    figures["bits_ok"] = good
    return figures, wrong


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        figures, wrong = measure(read_table(folder / DATA, COLUMNS))
    except DataError as error:
        print(f"vref_recovery: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.4g}")
    if wrong:
        print(f"vref_recovery: {len(wrong)} bits read wrong, first {wrong[0]}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
