import numpy as np
import pytest

from characterise import macro_energy, macro_fmax
from measure.wrdata import DataError

VDD = 1.62


def clock(time, period, count):
    wave = np.zeros_like(time)
    for k in range(count):
        rise = 10.0 + k * period
        wave = np.maximum(wave, np.interp(time, [rise, rise + 0.1, rise + period / 2, rise + period / 2 + 0.1],
                                          [0, VDD, VDD, 0], left=0, right=0))
    return wave


def fmax_table(period, wrong_cycle=None):
    time = np.arange(0, 10.2 + 8 * period, 0.01)
    table = {"time": time * 1e-9, "v(vdd)": np.full_like(time, VDD), "v(clk)": clock(time, period, 9)}
    for bit in range(16):
        wave = np.zeros_like(time)
        for cycle, word in macro_fmax.READS.items():
            if cycle == wrong_cycle:
                word ^= 0xFFFF
            # Q settles 60 % into the read cycle and holds until the next read
            start = 10.0 + cycle * period + 0.6 * period
            wave[time >= start] = VDD if (word >> bit) & 1 else 0.0
        table[f"v(q{bit})"] = wave
    return table


@pytest.mark.parametrize("period", [5.0, 12.5])
def test_every_bit_read_right_and_period_found(period):
    good, found, clk_to_q = macro_fmax.judge(fmax_table(period))

    assert good == 64
    assert found == pytest.approx(period, abs=0.01)
    # CLK crosses half swing 0.05 ns into its edge
    assert clk_to_q == pytest.approx(0.6 * period - 0.05, abs=0.02)


def test_one_wrong_read_loses_its_sixteen_bits():
    assert macro_fmax.judge(fmax_table(8.0, wrong_cycle=6))[0] == 48


def test_output_settling_after_the_sample_is_wrong():
    table = fmax_table(8.0)
    time = table["time"] * 1e9
    # the last read's Q arrives only at the next edge, after the sample 0.5 ns before it
    late = 10.0 + 8 * 8.0
    for bit in range(16):
        table[f"v(q{bit})"] = np.where((time > 10.0 + 7 * 8.0) & (time < late),
                                       table[f"v(q{bit})"][np.searchsorted(time, 10.0 + 6.9 * 8.0)],
                                       table[f"v(q{bit})"])
    assert macro_fmax.judge(table)[0] == 48


def test_missing_clock_edge_fails():
    table = fmax_table(8.0)
    table["v(clk)"] = np.where(table["time"] > 70e-9, 0.0, table["v(clk)"])
    with pytest.raises(DataError):
        macro_fmax.judge(table)


OPERATIONS = ["write", "read"] * 8


def energy_table(read_pc, write_pc):
    """Current pulses of known charge in each cycle, 20 ns apart."""
    time = np.arange(0, 331, 0.01)
    current = np.full_like(time, -1e-6)
    for k, operation in enumerate(OPERATIONS):
        start = 10.05 + 20 * k + 1.0
        charge = (read_pc if operation == "read" else write_pc) * 1e-12
        current[(time >= start) & (time < start + 2.0)] -= charge / 2e-9
    return {"time": time * 1e-9, "i(vdd)": current, "v(vdd)": np.full_like(time, VDD),
            "v(clk)": clock(time + 0.0, 20.0, 17)}


@pytest.mark.parametrize("read_pc, write_pc", [(1.0, 3.0), (3.0, 1.0)])
def test_energy_per_cycle_in_both_orders(read_pc, write_pc):
    read, write, power = macro_energy.energies(energy_table(read_pc, write_pc), OPERATIONS)

    # each cycle adds 1 uA of standing current for 20 ns
    standing = 1e-6 * 20e-9 * VDD * 1e12
    assert read == pytest.approx(read_pc * VDD + standing, rel=1e-3)
    assert write == pytest.approx(write_pc * VDD + standing, rel=1e-3)
    assert power == pytest.approx((read + write) / 2 * 1e-12 / 20e-9 * 1e6, rel=1e-3)


def test_energy_needs_its_clock_edges():
    table = energy_table(1.0, 2.0)
    table["v(clk)"] = np.where(table["time"] > 200e-9, 0.0, table["v(clk)"])
    with pytest.raises(DataError):
        macro_energy.energies(table, OPERATIONS)


def test_no_supply_current_fails():
    table = energy_table(1.0, 2.0)
    table["i(vdd)"] = np.zeros_like(table["i(vdd)"])
    with pytest.raises(DataError):
        macro_energy.energies(table, OPERATIONS)
