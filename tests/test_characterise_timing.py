import numpy as np
import pytest

from characterise import input_timing, setup_hold
from measure.wrdata import DataError

VDD = 1.8
STEP = 0.01
RISES = [10.05 + 20 * k for k in range(5)]


def ramp(time, points):
    """Piecewise-linear wave through (time in ns, level) points, held at both ends."""
    times, levels = zip(*points)
    return np.interp(time, times, levels)


def edges(start, changes):
    """Logic wave from a start level and (time, level) changes, 100 ps edges centred on each time."""
    points, level = [(0.0, start)], start
    for when, new in changes:
        points += [(when - 0.05, level), (when + 0.05, new)]
        level = new
    return points


def model(su_a=2.0, su_d=2.0, su_we=2.0, ho_a=1.0, ho_d=1.0, ho_we=1.0, setup=0.3, hold=0.1):
    """Waves of the deck around an ideal latch that needs setup before and hold after CLK rising.

    An input that moves inside that window reaches the latch output only 1.5 ns after CLK,
    after the wordline enable, which the judgement must see as a wrong capture.
    """
    time = np.arange(0, 100.5 + STEP / 2, STEP)
    clock = []
    for rise in RISES:
        clock += [(rise - 0.05, 0), (rise + 0.05, VDD), (rise + 10.0, VDD), (rise + 10.1, 0)]
    pins = {
        "a0": edges(VDD, [(10.05 - su_a, 0), (15.05, VDD), (30.05 + ho_a, 0)]),
        "d0": edges(VDD, [(10.05 - su_d, 0), (15.05, VDD), (30.05 + ho_d, 0)]),
        "we": edges(VDD, [(30.05 + ho_we, 0), (50.05 - su_we, VDD), (70.05 - su_we, 0), (90.05 + ho_we, VDD)]),
    }
    pins["a1"] = [(t, VDD - v) for t, v in pins["a0"]]
    pins["d1"] = [(t, VDD - v) for t, v in pins["d0"]]

    def latch(points):
        wave = ramp(time, points)
        out = np.interp(time - 0.2, time, wave)
        for rise in RISES:
            before = float(np.interp(rise - setup, time, wave))
            after = float(np.interp(rise + hold + 0.06, time, wave))
            closed = (time >= rise - 0.2) & (time < rise + 10.3)
            out[closed] = before
            if (before > VDD / 2) != (after > VDD / 2):
                out[closed & (time >= rise + 1.5)] = after
        return out

    table = {"time": time * 1e-9, "v(vdd)": np.full_like(time, VDD), "v(clk)": ramp(time, clock)}
    for name, points in pins.items():
        table[f"v({name})"] = ramp(time, points)
    table["v(al0)"] = table["v(al2)"] = latch(pins["a0"])
    table["v(al1)"] = table["v(al3)"] = latch(pins["a1"])
    for bit in range(16):
        table[f"v(xwd{bit}.dl)"] = latch(pins["d0"] if bit % 2 == 0 else pins["d1"])

    # Enables follow the latched WE all through the cycle, as the gates in
    # the control block do, so a late change cuts or starts a pulse.
    writing = latch(pins["we"]) > VDD / 2
    table["v(wwlen)"], table["v(rwlen)"], table["v(xctrl.we_p)"] = (np.zeros_like(time) for _ in range(3))
    for rise in RISES:
        table["v(wwlen)"][(time > rise + 0.5) & (time < rise + 3.5) & writing] = VDD
        table["v(rwlen)"][(time > rise + 0.5) & (time < rise + 2.0) & ~writing] = VDD
        table["v(xctrl.we_p)"][(time > rise + 0.4) & (time < rise + 10.5) & writing] = VDD
    for name in input_timing.COLUMNS[1:]:
        assert name in table, name
    return table


def test_margins_on_both_sides_of_the_window():
    found = input_timing.judge(model(su_a=0.5, su_d=0.2, ho_a=0.2, ho_d=0.0, su_we=0.5, ho_we=0.2))

    assert found["a_setup"] == (True, pytest.approx(0.5, abs=0.02))
    assert found["d_setup"] == (False, pytest.approx(0.2, abs=0.02))
    assert found["a_hold"] == (True, pytest.approx(0.2, abs=0.02))
    assert found["d_hold"] == (False, pytest.approx(0.0, abs=0.02))
    for name in ("we_setup_write", "we_setup_read", "we_hold_write", "we_hold_read"):
        assert found[name][0], name


def test_late_write_enable_is_a_failed_setup():
    found = input_timing.judge(model(su_we=0.1, ho_we=0.05))

    assert not found["we_setup_write"][0]
    assert not found["we_setup_read"][0]
    assert not found["we_hold_write"][0]
    assert not found["we_hold_read"][0]


def test_change_after_clk_counts_as_negative_setup():
    found = input_timing.judge(model(su_a=-0.6))

    assert found["a_setup"] == (False, pytest.approx(-0.6, abs=0.02))


def test_missing_column_fails(tmp_path):
    table = model()
    del table["v(xwd7.dl)"]
    names = list(table)
    path = tmp_path / input_timing.DATA
    path.write_text(" ".join(names) + "\n" + "\n".join(
        " ".join(f"{table[n][i]:.6g}" for n in names) for i in range(0, len(table["time"]), 50)) + "\n")
    from measure.wrdata import read_table
    with pytest.raises(DataError):
        read_table(path, input_timing.COLUMNS)


def test_run_cut_before_the_last_clk_fall_fails():
    table = model()
    keep = table["time"] < 95e-9
    with pytest.raises(DataError):
        input_timing.judge({name: wave[keep] for name, wave in table.items()})


def test_missing_clock_edge_fails():
    table = model()
    table["v(clk)"] = np.where(table["time"] > 85e-9, 0.0, table["v(clk)"])
    with pytest.raises(DataError):
        input_timing.judge(table)


def fake_run(truth, offsets=None):
    tests = {test: name for name, (_, names, _) in setup_hold.SEARCHES.items() for test in names}

    def run(values):
        return {test: (values[name] >= truth[name], values[name] + (offsets or {}).get(test, 0.0))
                for test, name in tests.items()}
    return run


def test_bisection_lands_within_its_resolution():
    truth = {"a_setup": 0.31, "d_setup": -0.4, "we_setup": 1.7, "a_hold": 0.12, "d_hold": -0.2, "we_hold": 0.05}
    state, history = setup_hold.bisect(fake_run(truth), setup_hold.SEARCHES, 8)

    assert len(history) == 9
    for name, search in state.items():
        low, high = setup_hold.SEARCHES[name][2]
        assert truth[name] <= search.passing <= truth[name] + abs(high - low) / 2 ** 8
        assert search.seen_fail


@pytest.mark.parametrize("first, second", [(0.0, 0.05), (0.05, 0.0)])
def test_write_enable_takes_the_smaller_offset_of_its_two_cycles(first, second):
    truth = {name: 0.0 for name in setup_hold.SEARCHES}
    offsets = {"we_setup_write": first, "we_setup_read": second}
    state, _ = setup_hold.bisect(fake_run(truth, offsets), setup_hold.SEARCHES, 8)

    assert state["we_setup"].offset == pytest.approx(state["we_setup"].passing)


def test_bracket_that_never_fails_is_reported():
    truth = {name: -10.0 for name in setup_hold.SEARCHES}
    state, _ = setup_hold.bisect(fake_run(truth), setup_hold.SEARCHES, 8)

    assert not any(search.seen_fail for search in state.values())


def test_pass_end_that_fails_gives_no_result():
    truth = {name: 10.0 for name in setup_hold.SEARCHES}
    state, _ = setup_hold.bisect(fake_run(truth), setup_hold.SEARCHES, 3)

    assert all(search.passing is None for search in state.values())
