"""Setup and hold judgement of one input_timing run, from the table its deck writes with wrdata."""
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from measure.ctrl_timing import crossings  # noqa: E402
from measure.wrdata import DataError, read_table  # noqa: E402

DATA = "input_timing.dat"
CYCLES = 5

# Each test: the cycle it is judged in, the pin whose edge is timed, and
# whether the edge comes before CLK (setup) or after it (hold).
TESTS = {
    "a_setup": (0, "v(a0)", "setup"),
    "d_setup": (0, "v(d0)", "setup"),
    "a_hold": (1, "v(a0)", "hold"),
    "d_hold": (1, "v(d0)", "hold"),
    "we_hold_write": (1, "v(we)", "hold"),
    "we_setup_write": (2, "v(we)", "setup"),
    "we_setup_read": (3, "v(we)", "setup"),
    "we_hold_read": (4, "v(we)", "hold"),
}

COLUMNS = ["time", "v(vdd)", "v(clk)", "v(we)", "v(a0)", "v(a1)", "v(d0)", "v(d1)",
           "v(al0)", "v(al1)", "v(al2)", "v(al3)", "v(xctrl.we_p)", "v(wwlen)", "v(rwlen)"] + \
          [f"v(xwd{bit}.dl)" for bit in range(16)]


class Waves:
    def __init__(self, table):
        self.table = table
        self.time = table["time"]
        self.half = float(np.median(table["v(vdd)"])) / 2
        if self.half < 0.5:
            raise DataError(f"supply of {2 * self.half:.3f} V is not a supply")
        rises = crossings(self.time, table["v(clk)"], self.half, True)
        falls = crossings(self.time, table["v(clk)"], self.half, False)
        if len(rises) != CYCLES:
            raise DataError(f"CLK rises {len(rises)} times, the deck has {CYCLES} cycles")
        falls = [next((t for t in falls if t > rise), None) for rise in rises]
        if falls[-1] is None:
            raise DataError("the table ends before CLK falls in the last cycle")
        self.windows = list(zip(rises, falls))

    def value(self, name, when):
        return float(np.interp(when, self.time, self.table[name]))

    def span(self, name, start, end):
        """Values of name from start to end, both ends interpolated."""
        inside = (self.time > start) & (self.time < end)
        return np.concatenate([[self.value(name, start)], self.table[name][inside], [self.value(name, end)]])

    def edge(self, name, cycle):
        """The pin's crossing nearest this cycle's CLK rising, from 6 ns before to 4.5 ns after."""
        rise = self.windows[cycle][0]
        both = np.concatenate([crossings(self.time, self.table[name], self.half, True),
                               crossings(self.time, self.table[name], self.half, False)])
        near = both[(both > rise - 6e-9) & (both < rise + 4.5e-9)]
        if len(near) != 1:
            raise DataError(f"{name} crosses half supply {len(near)} times near CLK rising in cycle {cycle + 1}")
        return float(near[0])

    def pulse(self, name, cycle):
        """Start and width of the first pulse of name above half supply in the cycle's high phase."""
        rise, fall = self.windows[cycle]
        up = crossings(self.time, self.table[name], self.half, True)
        down = crossings(self.time, self.table[name], self.half, False)
        up = up[(up > rise) & (up < fall)]
        if len(up) == 0:
            return None, 0.0
        later = down[down > up[0]]
        end = later[0] if len(later) else self.time[-1]
        return float(up[0]), float(end - up[0])

    def stays(self, name, high, start, end):
        values = self.span(name, start, end)
        return bool(np.all(values > self.half)) if high else bool(np.all(values < self.half))


def latched_right(waves, cycle, pins, outputs, expect_at):
    """Every output holds its pin's level at expect_at from the wordline enable to CLK falling."""
    start, _ = waves.pulse("v(wwlen)", cycle)
    if start is None:
        start, _ = waves.pulse("v(rwlen)", cycle)
    if start is None:
        return False
    end = waves.windows[cycle][1]
    for pin, names in zip(pins, outputs):
        high = waves.value(pin, expect_at) > waves.half
        if not all(waves.stays(name, high, start, end) for name in names):
            return False
    return True


def writes(waves, cycle, reference_width):
    rise, fall = waves.windows[cycle]
    start, width = waves.pulse("v(wwlen)", cycle)
    return (start is not None and width >= 0.9 * reference_width
            and waves.stays("v(rwlen)", False, rise, fall))


def reads(waves, cycle):
    rise, fall = waves.windows[cycle]
    start, _ = waves.pulse("v(rwlen)", cycle)
    return (start is not None and waves.stays("v(wwlen)", False, rise, fall)
            and waves.stays("v(xctrl.we_p)", False, rise, fall))


def judge(table):
    """{test: (captured right, pin-to-CLK offset in ns)} for one run."""
    waves = Waves(table)
    address = (["v(a0)", "v(a1)"], [["v(al0)", "v(al2)"], ["v(al1)", "v(al3)"]])
    data = (["v(d0)", "v(d1)"], [[f"v(xwd{bit}.dl)" for bit in range(0, 16, 2)],
                                 [f"v(xwd{bit}.dl)" for bit in range(1, 16, 2)]])

    # cycle 1 must catch the new value, cycle 2 the old one
    first_after = waves.windows[0][0] + 4.5e-9
    second_before = waves.windows[1][0] - 6e-9
    ok = {
        "a_setup": latched_right(waves, 0, *address, first_after),
        "d_setup": latched_right(waves, 0, *data, first_after),
        "a_hold": latched_right(waves, 1, *address, second_before),
        "d_hold": latched_right(waves, 1, *data, second_before),
    }

    # Cycle 1 writes with WE steady, so its pulse is the reference. A write after
    # a read also needs the data latches, which open only while WE is high.
    _, reference = waves.pulse("v(wwlen)", 0)
    if reference <= 0:
        raise DataError("no write pulse in cycle 1, where WE is steady high")
    ok["we_hold_write"] = writes(waves, 1, reference)
    ok["we_setup_write"] = writes(waves, 2, reference) and latched_right(
        waves, 2, *data, waves.windows[2][0])
    ok["we_setup_read"] = reads(waves, 3)
    ok["we_hold_read"] = reads(waves, 4)

    result = {}
    for name, (cycle, pin, kind) in TESTS.items():
        rise = waves.windows[cycle][0]
        edge = waves.edge(pin, cycle)
        offset = rise - edge if kind == "setup" else edge - rise
        result[name] = (ok[name], offset * 1e9)
    return result


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        result = judge(read_table(folder / DATA, COLUMNS))
    except DataError as error:
        print(f"input_timing: {error}", file=sys.stderr)
        return 1
    for name, (ok, offset) in result.items():
        print(f"{name}_ok = {int(ok)}")
        print(f"{name}_ns = {offset:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
