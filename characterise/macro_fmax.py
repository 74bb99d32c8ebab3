"""Bits read back right by characterise/macro_fmax.sp, and the clock period it ran at."""
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from measure.ctrl_timing import crossings  # noqa: E402
from measure.wrdata import DataError, read_table  # noqa: E402

DATA = "macro_fmax.dat"
PATTERN = 0xA5C3
CYCLES = 8
# read cycles and the word each must return
READS = {2: PATTERN, 3: PATTERN ^ 0xFFFF, 6: PATTERN ^ 0xFFFF, 7: PATTERN}
# reads whose outputs all change from the read before, for CLK to Q
TOGGLES = (3, 7)
SAMPLE_LEAD_NS = 0.5
COLUMNS = ["time", "v(vdd)", "v(clk)"] + [f"v(q{bit})" for bit in range(16)]


def judge(table):
    """(bits read right out of 64, clock period in ns, latest CLK to Q half swing in ns)."""
    time = table["time"]
    vdd = float(np.median(table["v(vdd)"]))
    rises = crossings(time, table["v(clk)"], vdd / 2, True)
    if len(rises) != CYCLES + 1:
        raise DataError(f"CLK rises {len(rises)} times, the deck has {CYCLES} cycles and the next edge")
    period = float(np.diff(rises).mean()) * 1e9
    good = 0
    for cycle, word in READS.items():
        when = rises[cycle + 1] - SAMPLE_LEAD_NS * 1e-9
        for bit in range(16):
            level = np.interp(when, time, table[f"v(q{bit})"])
            if (word >> bit) & 1:
                good += level > 0.9 * vdd
            else:
                good += level < 0.1 * vdd

    latest = None
    for cycle in TOGGLES:
        for bit in range(16):
            wave = table[f"v(q{bit})"]
            moves = np.concatenate([crossings(time, wave, vdd / 2, True), crossings(time, wave, vdd / 2, False)])
            moves = moves[(moves > rises[cycle]) & (moves < rises[cycle + 1])]
            if len(moves):
                delay = (moves.max() - rises[cycle]) * 1e9
                latest = delay if latest is None else max(latest, delay)
    return int(good), period, latest


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        good, period, clk_to_q = judge(read_table(folder / DATA, COLUMNS))
    except DataError as error:
        print(f"macro_fmax: {error}", file=sys.stderr)
        return 1
    print(f"bits_ok = {good}")
    print(f"period_ns = {period:.4f}")
    if clk_to_q is not None:
        print(f"clk_to_q_ns = {clk_to_q:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
