import importlib.util
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "measure" / "ctrl_timing.py"
CASES = ROOT / "tests" / "cases"
spec = importlib.util.spec_from_file_location("ctrl_timing", SCRIPT)
ctrl_timing = importlib.util.module_from_spec(spec)
spec.loader.exec_module(ctrl_timing)

VDD = 1.8
EDGE = 0.1e-9
TIME = np.arange(0, 75e-9, 10e-12)


def pulse(up=None, down=None, start_high=False):
    """0 to VDD and back with 100 ps linear edges, times in ns."""
    value = np.full_like(TIME, VDD if start_high else 0.0)
    if up is not None:
        value = np.clip((TIME - up * 1e-9) / EDGE, 0, 1) * VDD
    if down is not None:
        value = value * (1 - np.clip((TIME - down * 1e-9) / EDGE, 0, 1))
    return value


def table(**signals):
    """Three CLK cycles (rising at 10, 30 and 50 ns, the table ends at 75 ns), quiet lines unless given."""
    base = {
        "time": TIME,
        "v(vdd)": np.full_like(TIME, VDD),
        "v(clk)": pulse(10, 20) + pulse(30, 40) + pulse(50, 60),
        "v(sae)": pulse(),
        "v(wwl0)": pulse(), "v(wwl1)": pulse(),
        "v(rwl0)": pulse(), "v(rwl1)": pulse(),
        "v(wbl0)": pulse(start_high=True), "v(wblb0)": pulse(start_high=True),
        "v(al0)": pulse(), "v(dl0)": pulse(),
    }
    base.update({f"v({name})": value for name, value in signals.items()})
    return base


def write_then_read():
    # write: WWL0 from 11.0 to 14.0, WBL0 low from 11.2, restored from 21.0
    # read: RWL0 from 30.7 to 31.6, SAE from 31.5 to 40.5, AL0 moves at 40.3
    return dict(wwl0=pulse(11.0, 14.0), wbl0=pulse(start_high=True) - pulse(11.2, 21.0),
                rwl0=pulse(30.7, 31.6), sae=pulse(31.5, 40.5), al0=pulse(40.3))


def test_crossing_is_interpolated():
    time = np.array([0.0, 1.0, 2.0])
    value = np.array([0.0, 1.0, 0.0])
    assert ctrl_timing.crossings(time, value, 0.25, True) == pytest.approx([0.25])
    assert ctrl_timing.crossings(time, value, 0.25, False) == pytest.approx([1.75])


def test_known_figures():
    figures = ctrl_timing.measure(table(**write_then_read()))
    assert figures["t_wwl_pulse_ns"] == pytest.approx(3.0, abs=1e-3)
    # WBL0 rises 10 % at 21.01 ns; WWL0 under 10 % at 14.09 ns
    assert figures["wl_low_margin_ns"] == pytest.approx(21.01 - 14.09, abs=1e-3)
    assert figures["sae_edges"] == 1
    assert figures["t_clk_rwl_ns"] == pytest.approx(30.75 - 30.05, abs=1e-3)


@pytest.mark.parametrize("first, second", [(3.0, 2.5), (2.5, 3.0)])
def test_shortest_write_pulse_either_order(first, second):
    figures = ctrl_timing.measure(table(wwl0=pulse(11.0, 11.0 + first), wwl1=pulse(31.0, 31.0 + second),
                                        rwl0=pulse(50.7, 51.6), dl0=pulse(21.0)))
    assert figures["t_wwl_pulse_ns"] == pytest.approx(2.5, abs=1e-3)


@pytest.mark.parametrize("first, second", [(2.0, 0.5), (0.5, 2.0)])
def test_worst_margin_either_order(first, second):
    # each wordline is under 10 % 0.09 ns after its fall starts; the latch output moves 10 % in 0.01 ns
    figures = ctrl_timing.measure(table(wwl0=pulse(11.0, 14.0), dl0=pulse(14.08 + first),
                                        rwl0=pulse(30.7, 31.6), al0=pulse(31.68 + second)))
    assert figures["wl_low_margin_ns"] == pytest.approx(0.5, abs=1e-3)


def test_latch_moving_before_wordline_low_is_negative():
    figures = ctrl_timing.measure(table(wwl0=pulse(11.0, 14.0), dl0=pulse(10.4), rwl0=pulse(30.7, 31.6)))
    assert figures["wl_low_margin_ns"] == pytest.approx(10.41 - 14.09, abs=1e-3)


def test_write_column_latch_counts_as_a_latch_output():
    signals = {"wwl0": pulse(11.0, 14.0), "xwd3.dl": pulse(10.4), "rwl0": pulse(30.7, 31.6)}
    figures = ctrl_timing.measure(table(**signals))
    assert figures["wl_low_margin_ns"] == pytest.approx(10.41 - 14.09, abs=1e-3)


def test_bitline_falling_is_not_a_rise():
    # WBL0 falls during the pulse and stays low: no rise, so only the latch event counts
    figures = ctrl_timing.measure(table(wwl0=pulse(11.0, 14.0), wbl0=pulse(start_high=True, down=11.2),
                                        dl0=pulse(22.0), rwl0=pulse(30.7, 31.6)))
    assert figures["wl_low_margin_ns"] == pytest.approx(22.01 - 14.09, abs=1e-3)


@pytest.mark.parametrize("order", [0, 1])
def test_double_sae_edge_is_reported_either_order(order):
    once, twice = pulse(11.5, 20.5), pulse(31.5, 32.5) + pulse(33.5, 40.5)
    sae = once + twice if order == 0 else pulse(11.5, 12.5) + pulse(13.5, 20.5) + pulse(31.5, 40.5)
    figures = ctrl_timing.measure(table(rwl0=pulse(10.7, 11.6), rwl1=pulse(30.7, 31.6), sae=sae,
                                        wwl0=pulse(51.0, 54.0), dl0=pulse(22.0)))
    assert figures["sae_edges"] == 2


@pytest.mark.parametrize("order", [0, 1])
def test_missing_sae_edge_is_reported_either_order(order):
    sae = pulse(31.5, 40.5) if order == 0 else pulse(11.5, 20.5)
    figures = ctrl_timing.measure(table(rwl0=pulse(10.7, 11.6), rwl1=pulse(30.7, 31.6), sae=sae,
                                        wwl0=pulse(51.0, 54.0), dl0=pulse(22.0)))
    assert figures["sae_edges"] == 0


@pytest.mark.parametrize("first, second", [(0.7, 0.9), (0.9, 0.7)])
def test_slowest_clk_to_rwl_either_order(first, second):
    figures = ctrl_timing.measure(table(rwl0=pulse(10.0 + first, 11.6), rwl1=pulse(30.0 + second, 31.6),
                                        sae=pulse(11.5, 20.5) + pulse(31.5, 40.5),
                                        wwl0=pulse(51.0, 54.0), dl0=pulse(22.0)))
    assert figures["t_clk_rwl_ns"] == pytest.approx(0.9, abs=1e-3)


def test_cycle_cut_short_by_the_run_end_is_ignored():
    # a fourth cycle starts at 70 ns and the table ends before CLK falls, with SAE not yet up
    clock = pulse(10, 20) + pulse(30, 40) + pulse(50, 60) + pulse(70)
    figures = ctrl_timing.measure(table(**write_then_read(), clk=clock, rwl1=pulse(70.7)))
    assert figures["sae_edges"] == 1
    assert figures["t_clk_rwl_ns"] == pytest.approx(0.70, abs=1e-3)


def test_no_read_cycle_fails():
    with pytest.raises(ctrl_timing.DataError):
        ctrl_timing.measure(table(wwl0=pulse(11.0, 14.0), dl0=pulse(21.0)))


def test_missing_column_fails():
    signals = table(**write_then_read())
    del signals["v(clk)"]
    with pytest.raises(ctrl_timing.DataError):
        ctrl_timing.measure(signals)


def run_script(path):
    return subprocess.run([sys.executable, str(SCRIPT), str(path)], capture_output=True, text=True)


def test_missing_file_exits_non_zero(tmp_path):
    done = run_script(tmp_path / "absent.dat")
    assert done.returncode != 0 and "=" not in done.stdout


@pytest.mark.parametrize("name", ["ctrl_timing_garbled.dat", "ctrl_timing_short_row.dat"])
def test_garbled_file_exits_non_zero(name):
    done = run_script(CASES / name)
    assert done.returncode != 0 and "=" not in done.stdout


def test_written_table_round_trip(tmp_path):
    signals = table(**write_then_read())
    names = list(signals)
    path = tmp_path / "ctrl_timing.dat"
    np.savetxt(path, np.column_stack([signals[name] for name in names]), header=" ".join(names), comments=" ")
    done = run_script(path)
    assert done.returncode == 0
    assert "sae_edges = 1" in done.stdout
    assert "t_wwl_pulse_ns = 3" in done.stdout
