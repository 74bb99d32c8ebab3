"""Supply energy of each read and each write from the current that characterise/macro_energy.sp writes."""
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from measure.ctrl_timing import crossings  # noqa: E402
from measure.march import schedule  # noqa: E402
from measure.wrdata import DataError, read_table  # noqa: E402

DATA = "macro_energy.dat"
COLUMNS = ["time", "i(vdd)", "v(vdd)", "v(clk)"]
SETTLE_CYCLES = 2


def integral(time, power, start, end):
    """Trapezoidal integral of power from start to end, both ends interpolated."""
    inside = (time > start) & (time < end)
    t = np.concatenate([[start], time[inside], [end]])
    p = np.concatenate([[np.interp(start, time, power)], power[inside], [np.interp(end, time, power)]])
    return float(np.sum((p[1:] + p[:-1]) / 2 * np.diff(t)))


def cycle_energies(table, operations):
    """Energy drawn from VDD in each cycle, CLK rising to CLK rising, in pJ, with its operation."""
    time = table["time"]
    power = -table["i(vdd)"] * table["v(vdd)"]
    vdd = float(np.median(table["v(vdd)"]))
    rises = crossings(time, table["v(clk)"], vdd / 2, True)
    if len(rises) != len(operations) + 1:
        raise DataError(f"CLK rises {len(rises)} times, the schedule has {len(operations)} cycles and the next edge")
    return [(operations[k], integral(time, power, rises[k], rises[k + 1]) * 1e12) for k in range(len(operations))]


def energies(table, operations):
    """Mean read and write energy in pJ after the settling cycles, and the mean power in uW."""
    found = cycle_energies(table, operations)[SETTLE_CYCLES:]
    reads = [energy for operation, energy in found if operation == "read"]
    writes = [energy for operation, energy in found if operation == "write"]
    if not reads or not writes:
        raise DataError("the schedule needs reads and writes after its settling cycles")
    if min(reads + writes) <= 0:
        raise DataError("a cycle drew no energy from VDD")
    vdd = float(np.median(table["v(vdd)"]))
    rises = crossings(table["time"], table["v(clk)"], vdd / 2, True)
    span = rises[-1] - rises[SETTLE_CYCLES]
    power = sum(reads + writes) * 1e-12 / span * 1e6
    return float(np.mean(reads)), float(np.mean(writes)), power


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        operations = [operation for operation, _, _ in schedule("macro_power")]
        read, write, power = energies(read_table(folder / DATA, COLUMNS), operations)
    except DataError as error:
        print(f"macro_energy: {error}", file=sys.stderr)
        return 1
    print(f"read_energy_pj = {read:.4f}")
    print(f"write_energy_pj = {write:.4f}")
    print(f"power_uw = {power:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
