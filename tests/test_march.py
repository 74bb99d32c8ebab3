import pathlib
import re
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "measure"))

import march  # noqa: E402

VDD = 1.8


def ideal_outputs(cycles, settle_ns=3.0, step_ns=0.25, corrupt=None):
    """Q of every bit, updated settle_ns after the CLK edge of each read."""
    stop = march.stop_ns(cycles)
    times = [k * step_ns for k in range(int(stop / step_ns) + 1)]
    updates = [(march.edge_ns(n) + settle_ns, value)
               for n, (op, _w, value) in enumerate(cycles) if op == "read"]
    columns = {"time": [t * 1e-9 for t in times]}
    for bit in range(march.BITS):
        wave = []
        for t in times:
            level = 0.0
            for n, (when, value) in enumerate(updates):
                if t >= when:
                    level = VDD * ((value >> bit) & 1)
                    if corrupt and (n, bit) in corrupt:
                        level = corrupt[(n, bit)]
            wave.append(level)
        columns[f"v(q{bit})"] = wave
    return columns


def test_march_has_512_bit_reads_and_64_cycles():
    cycles = march.march()
    assert len(cycles) == 64
    assert sum(op == "read" for op, _w, _v in cycles) * march.BITS == 512


def test_march_reads_follow_writes():
    cycles = march.march()
    stored = {}
    for op, word, value in cycles:
        if op == "write":
            stored[word] = value
        else:
            assert stored[word] == value


def test_checkerboard_alternates_by_word_and_bit():
    assert march.checkerboard(0) == 0xAAAA
    assert march.checkerboard(1) == 0x5555
    assert march.checkerboard(0, inverse=True) == 0x5555


def test_lfsr_is_maximal():
    state, seen = 0xACE1, set()
    while state not in seen:
        seen.add(state)
        state = march.lfsr_step(state)
    assert state == 0xACE1 and len(seen) == 65535 and 0 not in seen


def test_power_schedule_alternates_and_toggles_data():
    cycles = march.alternating()
    assert [op for op, _w, _v in cycles] == ["write", "read"] * 8
    writes = [value for op, _w, value in cycles if op == "write"]
    toggles = [bin(a ^ b).count("1") for a, b in zip(writes, writes[1:])]
    assert 4 <= min(toggles) and max(toggles) <= 12
    assert len({word for _op, word, _v in cycles}) == 8


def test_ideal_run_counts_every_bit():
    cycles = march.march()
    assert march.count_good_bits(ideal_outputs(cycles), cycles, VDD) == 512


def test_one_wrong_bit_and_one_middle_level():
    cycles = march.march()
    reads = [n for n, (op, _w, _v) in enumerate(cycles) if op == "read"]
    first, second = reads[0], reads[5]
    expected = cycles[first][2] & 1
    corrupt = {(0, 0): VDD * (1 - expected), (5, 3): 0.5 * VDD}
    columns = ideal_outputs(cycles, corrupt=corrupt)
    assert march.count_good_bits(columns, cycles, VDD) == 510
    assert first != second


def test_half_supply_levels_fail():
    cycles = march.march()
    columns = ideal_outputs(cycles)
    for bit in range(march.BITS):
        columns[f"v(q{bit})"] = [level / 2 for level in columns[f"v(q{bit})"]]
    good = march.count_good_bits(columns, cycles, VDD)
    assert good == 256


def test_late_output_is_missed_and_early_sample_would_be_wrong():
    cycles = march.march()
    late = ideal_outputs(cycles, settle_ns=march.PERIOD_NS - 0.2)
    assert march.count_good_bits(late, cycles, VDD) < 512
    on_time = ideal_outputs(cycles, settle_ns=march.PERIOD_NS - 1.0)
    assert march.count_good_bits(on_time, cycles, VDD) == 512


def test_missing_column_and_short_run_fail():
    cycles = march.march()
    columns = ideal_outputs(cycles)
    del columns["v(q7)"]
    with pytest.raises(march.DataError):
        march.count_good_bits(columns, cycles, VDD)
    columns = ideal_outputs(cycles)
    keep = len(columns["time"]) // 2
    columns = {name: values[:keep] for name, values in columns.items()}
    with pytest.raises(march.DataError):
        march.count_good_bits(columns, cycles, VDD)


def write_columns(path, columns):
    names = list(columns)
    rows = [" ".join(names)]
    for k in range(len(columns["time"])):
        rows.append(" ".join(f"{columns[name][k]:.6e}" for name in names))
    path.write_text("\n".join(rows) + "\n")


def test_file_round_trip_and_garbled_files(tmp_path):
    cycles = march.march()
    good = tmp_path / "good.dat"
    write_columns(good, ideal_outputs(cycles))
    assert march.count_good_bits(march.read_table(good), cycles, VDD) == 512

    garbled = tmp_path / "garbled.dat"
    text = good.read_text().splitlines()
    text[40] = text[40].replace("e", "x", 1)
    garbled.write_text("\n".join(text))
    with pytest.raises(march.DataError):
        march.read_table(garbled)

    ragged = tmp_path / "ragged.dat"
    text = good.read_text().splitlines()
    text[41] = " ".join(text[41].split()[:-1])
    ragged.write_text("\n".join(text))
    with pytest.raises(march.DataError):
        march.read_table(ragged)

    with pytest.raises(march.DataError):
        march.read_table(tmp_path / "absent.dat")


def test_command_line_fails_without_input(tmp_path):
    result = subprocess.run(
        [sys.executable, str(ROOT / "measure" / "march.py"), "check", "macro_rw"],
        cwd=tmp_path, env={"SIGNOFF_DIR": str(tmp_path), "SIGNOFF_VDD": "1.8"},
        capture_output=True, text=True)
    assert result.returncode != 0
    assert "bits_ok" not in result.stdout


def pwl_level(text, source, t_ns):
    body = re.search(rf"^V{source} \S+ 0 PWL\((.*?)\+ \)", text, re.S | re.M).group(1)
    tokens = body.replace("+", " ").split()
    points = [(float(tokens[k][:-1]), tokens[k + 1] == "{vdd}")
              for k in range(0, len(tokens), 2)]
    level = points[0][1]
    for when, value in points:
        if when <= t_ns:
            level = value
    return level


@pytest.mark.parametrize("name", ["macro_rw", "macro_power"])
def test_stimulus_holds_each_cycle_at_its_edge(name):
    text = march.stimulus(name)
    cycles = march.schedule(name)
    for n, (op, word, _value) in enumerate(cycles):
        edge = march.edge_ns(n)
        assert pwl_level(text, "we", edge) == (op == "write")
        assert pwl_level(text, "a3", edge) == bool(word & 8)
        assert pwl_level(text, "a0", edge) == bool(word & 1)


@pytest.mark.parametrize("name", ["macro_rw", "macro_power"])
def test_committed_stimulus_is_current(name):
    committed = (ROOT / "benches" / f"{name}_stimulus.inc").read_text()
    assert committed == march.stimulus(name)
