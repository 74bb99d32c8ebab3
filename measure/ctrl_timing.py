"""Edge times of the ctrl_timing bench, from the table its deck writes with wrdata."""
import os
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from measure.wrdata import DataError, read_table  # noqa: E402

DATA = "ctrl_timing.dat"


def crossings(time, value, level, rising):
    """Times where value passes level in one direction, linearly interpolated."""
    above = value >= level
    if rising:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    before, after = value[index], value[index + 1]
    return time[index] + (level - before) / (after - before) * (time[index + 1] - time[index])


def first_rise(time, value, step):
    """First time value climbs step above its own running minimum, or None."""
    floor = np.minimum.accumulate(value)
    index = np.nonzero(value - floor >= step)[0]
    if len(index) == 0:
        return None
    i = index[0]
    if i == 0:
        return time[0]
    before, after = value[i - 1] - floor[i], value[i] - floor[i]
    return time[i - 1] + (step - before) / (after - before) * (time[i] - time[i - 1])


def first_move(time, value, step):
    """First time value is step away from where it started, or None."""
    offset = np.abs(value - value[0])
    index = np.nonzero(offset >= step)[0]
    if len(index) == 0:
        return None
    i = index[0]
    if i == 0:
        return time[0]
    return time[i - 1] + (step - offset[i - 1]) / (offset[i] - offset[i - 1]) * (time[i] - time[i - 1])


def group(table, pattern):
    return [table[name] for name in sorted(table) if re.fullmatch(pattern, name)]


def required(table, name):
    if name not in table:
        raise DataError(f"the table has no column {name}")
    return table[name]


def measure(table):
    time = required(table, "time")
    if np.any(np.diff(time) <= 0):
        raise DataError("time does not increase")
    vdd = float(np.median(required(table, "v(vdd)")))
    if not 0.5 < vdd < 5:
        raise DataError(f"supply of {vdd} V is not plausible")
    clock = required(table, "v(clk)")
    sae = required(table, "v(sae)")
    write_lines = group(table, r"v\(wwl\d+\)")
    read_lines = group(table, r"v\(rwl\d+\)")
    bitlines = group(table, r"v\(wblb?\d+\)")
    latches = group(table, r"v\((al\d+|dl\d+|xwd\d+\.dl)\)")
    for kind, found in (("wwl", write_lines), ("rwl", read_lines), ("wbl", bitlines), ("al/dl", latches)):
        if not found:
            raise DataError(f"the table has no {kind} columns")

    half, tenth = vdd / 2, vdd / 10
    edges = list(crossings(time, clock, half, True))
    if len(edges) < 2:
        raise DataError("fewer than two CLK rising edges")
    bounds = edges + [time[-1]]

    pulses, margins, sae_counts, clock_to_read = [], [], [], []
    for start, end in zip(bounds[:-1], bounds[1:]):
        inside = (time >= start) & (time <= end)
        if inside.sum() < 3:
            continue
        t = time[inside]
        # a run that stops in the high phase leaves a cycle with no outcome yet
        if len(crossings(t, clock[inside], half, False)) == 0:
            continue
        lows, fired_read = [], []
        for line, is_read in [(v, False) for v in write_lines] + [(v, True) for v in read_lines]:
            v = line[inside]
            up = crossings(t, v, half, True)
            if len(up) == 0:
                continue
            down = crossings(t, v, tenth, False)
            down = down[down > up[0]]
            lows.append(down[-1] if len(down) else end)
            if is_read:
                fired_read.append(up[0])
            else:
                fall = crossings(t, v, half, False)
                fall = fall[fall > up[0]]
                pulses.append((fall[0] if len(fall) else end) - up[0])
        if not lows:
            continue
        events = [first_rise(t, line[inside], tenth) for line in bitlines]
        events += [first_move(t, line[inside], tenth) for line in latches]
        events = [event for event in events if event is not None]
        if events:
            margins.append(min(events) - max(lows))
        if fired_read:
            sae_counts.append(len(crossings(t, sae[inside], half, True)))
            clock_to_read.append(min(fired_read) - start)

    if not pulses:
        raise DataError("no write wordline pulse")
    if not sae_counts:
        raise DataError("no read cycle")
    if not margins:
        raise DataError("no cycle with both a wordline pulse and a bitline or latch event")
    worst_sae = max(sae_counts, key=lambda count: (abs(count - 1), count))
    return {
        "t_wwl_pulse_ns": min(pulses) * 1e9,
        "wl_low_margin_ns": min(margins) * 1e9,
        "sae_edges": worst_sae,
        "t_clk_rwl_ns": max(clock_to_read) * 1e9,
    }


def main(argv):
    path = argv[1] if len(argv) > 1 else os.path.join(os.environ.get("SIGNOFF_DIR", "."), DATA)
    try:
        figures = measure(read_table(path))
    except DataError as error:
        print(f"ctrl_timing: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.4g}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
