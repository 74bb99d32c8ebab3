import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from measure import vref_recovery as vref
from measure.wrdata import DataError

ROOT = Path(__file__).resolve().parents[1]
VDD = 1.8
SETTLED = 1.44
SAE_DELAY_NS = 1.0


def table(drop_zero=0.3, drop_one=0.2, residue_zero=-0.006, residue_one=0.003, wrong=None):
    """Reads as the deck schedules them. VREF drops at each first read's SAE and
    sits at the given residue when the second SAE starts; Q takes each word 2 ns after SAE."""
    time = np.arange(0, vref.STOP_NS + 0.01, 0.01) * 1e-9
    sae = np.zeros_like(time)
    level = np.full_like(time, SETTLED)
    q = np.zeros((vref.BITS, len(time)))
    for (edge, row) in vref.reads():
        start = (edge + SAE_DELAY_NS) * 1e-9
        sae += np.interp(time, [start, start + 0.2e-9, start + 8e-9, start + 8.2e-9], [0, VDD, VDD, 0])
        word = vref.stored_word(row)
        if wrong == (edge, row):
            word ^= 1 << 3
        for bit in range(vref.BITS):
            q[bit][time >= start + 2e-9] = VDD * ((word >> bit) & 1)
    for (name, _row, edge), drop, residue in zip(vref.ORDERS, (drop_zero, drop_one), (residue_zero, residue_one)):
        first = (edge + SAE_DELAY_NS) * 1e-9
        second = first + vref.PERIOD_NS * 1e-9
        # a linear recovery from the drop to the residue at the second SAE, then settled again
        span = (time >= first) & (time < second + 5e-9)
        level[span] = SETTLED + np.interp(time[span], [first, second, second + 5e-9], [-drop, residue, 0])
    columns = {"time": time, "v(vdd)": np.full_like(time, VDD), "v(vref)": level, "v(sae)": sae}
    columns.update({f"v(q{bit})": q[bit] for bit in range(vref.BITS)})
    return columns


def test_known_answer_zero_order_worse():
    figures, wrong = vref.measure(table())
    assert not wrong
    assert figures["vref_error_zero_mv"] == pytest.approx(-6.0, abs=0.1)
    assert figures["vref_error_one_mv"] == pytest.approx(3.0, abs=0.1)
    assert figures["vref_error_mv"] == pytest.approx(6.0, abs=0.1)
    assert figures["bits_ok"] == 64


def test_level_at_second_edge():
    figures, _ = vref.measure(table())
    # the linear recovery passes the second edge 1 ns before the second SAE
    expected = -300 + (-6 + 300) * (vref.PERIOD_NS - 1) / vref.PERIOD_NS
    assert figures["vref_at_edge_zero_mv"] == pytest.approx(expected, abs=0.5)


def test_worst_taken_when_one_order_worse():
    figures, _ = vref.measure(table(residue_zero=-0.002, residue_one=0.009))
    assert figures["vref_error_mv"] == pytest.approx(9.0, abs=0.1)
    assert figures["vref_error_zero_mv"] == pytest.approx(-2.0, abs=0.1)


def test_settled_level_taken_before_each_order():
    data = table()
    data["v(vref)"] = data["v(vref)"] + np.where(data["time"] > 100e-9, 0.05, 0.0)
    figures, _ = vref.measure(data)
    assert figures["vref_settled_one_v"] == pytest.approx(SETTLED + 0.05, abs=1e-6)
    assert figures["vref_error_one_mv"] == pytest.approx(3.0, abs=0.1)


def test_wrong_bit_is_reported():
    edge, row = vref.reads()[3]
    figures, wrong = vref.measure(table(wrong=(edge, row)))
    assert figures["bits_ok"] == 63
    assert wrong == [f"row {row} bit 3 at {edge:g} ns"]


def test_missing_sae_fails():
    data = table()
    data["v(sae)"] = np.where(data["time"] > 160e-9, 0.0, data["v(sae)"])
    with pytest.raises(DataError):
        vref.measure(data)


def test_short_run_fails():
    data = table()
    keep = data["time"] < 100e-9
    with pytest.raises(DataError):
        vref.measure({name: values[keep] for name, values in data.items()})


def write(folder, columns):
    names = list(columns)
    rows = np.column_stack([columns[name] for name in names])
    lines = [" ".join(names)] + [" ".join(f"{v:.9g}" for v in row) for row in rows[::10]]
    (folder / vref.DATA).write_text("\n".join(lines) + "\n")


def run(folder):
    env = dict(os.environ, SIGNOFF_DIR=str(folder))
    return subprocess.run([sys.executable, str(ROOT / "measure" / "vref_recovery.py")],
                          capture_output=True, text=True, env=env, cwd=ROOT)


def test_script_prints_figures(tmp_path):
    write(tmp_path, table())
    result = run(tmp_path)
    assert result.returncode == 0, result.stderr
    printed = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert float(printed["vref_error_mv"]) == pytest.approx(6.0, abs=0.1)
    assert printed["bits_ok"] == "64"


def test_script_fails_on_wrong_data(tmp_path):
    write(tmp_path, table(wrong=vref.reads()[1]))
    result = run(tmp_path)
    assert result.returncode == 1
    assert "bits_ok = 63" in result.stdout


def test_script_fails_on_missing_and_garbled_input(tmp_path):
    assert run(tmp_path).returncode == 1
    (tmp_path / vref.DATA).write_text((ROOT / "tests" / "cases" / "vref_recovery_garbled.dat").read_text())
    assert run(tmp_path).returncode == 1


def test_generated_deck_matches_schedule():
    deck = (ROOT / "benches" / "vref_recovery.sp").read_text()
    assert "Generated by benches/gen_decks.py" in deck.splitlines()[1]
    assert f"tran 0.1n {vref.STOP_NS:g}n" in deck
    assert ".param vref_source_ohms=" in deck
    # the far row's word, bit 0 is 1 and bit 1 is 0
    assert "v(xcol0.xcell15.q)={vdd}" in deck
    assert "v(xcol1.xcell15.q)=0" in deck
