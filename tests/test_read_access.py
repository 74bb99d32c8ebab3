import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from measure.read_access import COLUMNS, measure
from measure.wrdata import DataError

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
VDD = 1.8


def ramp(time, start, stop, low, high):
    return np.interp(time, [start, stop], [low, high])


def table(rise_one=11.5e-9, fall_zero=11.0e-9, end_one=VDD, end_zero=0.0):
    """RWL15 at half swing at 10.1 ns, SAE at 10.9 ns, Q edges 200 ps long."""
    time = np.linspace(0, 20e-9, 2001)
    return {
        "time": time,
        "v(vdd)": np.full_like(time, VDD),
        "v(rwl15)": ramp(time, 10.0e-9, 10.2e-9, 0, VDD),
        "v(qa)": ramp(time, rise_one, rise_one + 0.2e-9, 0, end_one),
        "v(qb)": ramp(time, fall_zero, fall_zero + 0.2e-9, VDD, end_zero),
        "v(rbla)": np.full_like(time, 1.70),
        "v(rblb)": ramp(time, 10.2e-9, 11.2e-9, VDD, 0.5),
        "v(sae)": ramp(time, 10.8e-9, 11.0e-9, 0, VDD),
        "v(vref)": np.full_like(time, 1.44),
    }


def test_known_answer_read_one_slower():
    figures = measure(table())
    # Q at 90 % of its swing is 180 ps into a 200 ps edge
    assert figures["t_access_1_ns"] == pytest.approx(11.68 - 10.1, abs=0.01)
    assert figures["t_access_0_ns"] == pytest.approx(11.18 - 10.1, abs=0.01)
    assert figures["t_access_ns"] == pytest.approx(figures["t_access_1_ns"])


def test_worst_taken_when_read_zero_slower():
    figures = measure(table(rise_one=11.0e-9, fall_zero=11.5e-9))
    assert figures["t_access_0_ns"] == pytest.approx(11.68 - 10.1, abs=0.01)
    assert figures["t_access_ns"] == pytest.approx(figures["t_access_0_ns"])


def test_margins_at_sae():
    figures = measure(table())
    assert figures["read1_margin_mv"] == pytest.approx(260, abs=1)
    # RBLB at 10.9 ns is 70 % of the way from VDD to 0.5 V
    assert figures["read0_margin_mv"] == pytest.approx((1.44 - (VDD - 0.7 * 1.3)) * 1000, abs=2)
    assert figures["t_rwl_to_sae_ns"] == pytest.approx(0.8, abs=0.01)


def test_sae_to_q_takes_later_output():
    # SAE at half swing at 10.9 ns, QA valid at 11.68 ns, QB at 11.18 ns
    assert measure(table())["t_sae_to_q_ns"] == pytest.approx(11.68 - 10.9, abs=0.01)
    assert measure(table(rise_one=11.0e-9, fall_zero=11.5e-9))["t_sae_to_q_ns"] == pytest.approx(11.68 - 10.9, abs=0.01)


def test_sae_to_q_follows_slower_edge():
    # outputs twice as far behind SAE
    figures = measure(table(rise_one=12.3e-9, fall_zero=11.2e-9))
    assert figures["t_sae_to_q_ns"] == pytest.approx(12.48 - 10.9, abs=0.01)


def test_sae_falling_edge_is_not_taken():
    data = table()
    time = data["time"]
    # SAE high from the start and falling at 10.9 ns has no rising edge after RWL15
    data["v(sae)"] = ramp(time, 10.8e-9, 11.0e-9, VDD, 0)
    with pytest.raises(DataError):
        measure(data)


def test_outputs_before_sae_fail():
    data = table()
    data["v(sae)"] = ramp(data["time"], 12.8e-9, 13.0e-9, 0, VDD)
    with pytest.raises(DataError):
        measure(data)


def test_weak_factor():
    # RBLB falls 1.3 V/ns from 10.2 ns and passes VREF - 75 mV at 10.4346 ns
    cross = 10.2 + (VDD - 1.44 + 0.075) / 1.3
    expected = (10.9 - 10.1) / (cross - 10.1)
    assert measure(table())["read0_weak_factor"] == pytest.approx(expected, rel=0.01)


def test_zero_column_too_slow_fails():
    data = table()
    data["v(rblb)"] = np.full_like(data["time"], 1.42)
    with pytest.raises(DataError):
        measure(data)


def test_glitch_counts_from_last_entry():
    data = table()
    time = data["time"]
    dip = (time > 13e-9) & (time < 13.1e-9)
    data["v(qa)"] = np.where(dip, 1.0, data["v(qa)"])
    assert measure(data)["t_access_1_ns"] > 13.0 - 10.1


@pytest.mark.parametrize("wrong", ["one", "zero"])
def test_wrong_value_read_fails(wrong):
    data = table(end_one=0.0) if wrong == "one" else table(end_zero=VDD)
    with pytest.raises(DataError):
        measure(data)


def test_no_wordline_fails():
    data = table()
    data["v(rwl15)"] = np.zeros_like(data["time"])
    with pytest.raises(DataError):
        measure(data)


def write(folder, data, garble=False):
    rows = [" ".join(COLUMNS)]
    for index in range(len(data["time"])):
        rows.append(" ".join(f"{data[name][index]:.6e}" for name in COLUMNS))
    if garble:
        rows[50] = rows[50].replace("e", "x", 1)
    (folder / "read_access.dat").write_text("\n".join(rows) + "\n")


def post(folder):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    return subprocess.run([sys.executable, str(ROOT / "measure" / "read_access.py")],
                          cwd=ROOT, env=environment, capture_output=True, text=True)


def test_post_prints_figures(tmp_path):
    write(tmp_path, table())
    result = post(tmp_path)
    assert result.returncode == 0
    assert "t_access_ns = 1.58" in result.stdout
    assert "t_sae_to_q_ns = 0.78" in result.stdout


def test_post_fails_without_data(tmp_path):
    result = post(tmp_path)
    assert result.returncode != 0 and "t_access_ns" not in result.stdout


def test_post_fails_on_garbled_data(tmp_path):
    write(tmp_path, table(), garble=True)
    result = post(tmp_path)
    assert result.returncode != 0 and "t_access_ns" not in result.stdout


def test_post_fails_on_truncated_case(tmp_path):
    lines = (CASES / "read_access_truncated.dat").read_text()
    (tmp_path / "read_access.dat").write_text(lines)
    result = post(tmp_path)
    assert result.returncode != 0 and "t_sae_to_q_ns" not in result.stdout
