import shutil
from pathlib import Path

import pytest

from benches import crossings

CASES = Path(__file__).resolve().parent / "cases" / "crossings"


def test_rows_come_from_config_and_include():
    rows = crossings.load_rows("tests/cases/crossings/config.toml")
    assert set(rows) == {"floor", "ceiling", "window", "ratio"}
    assert rows["floor"]["min"] == 200
    assert rows["ceiling"]["max"] == 10


@pytest.mark.parametrize("values", [[240.5, 180.25], [180.25, 240.5]])
def test_min_row_takes_least(values):
    assert crossings.judge({"name": "floor", "min": 200}, values) == (180.25, False)


@pytest.mark.parametrize("values", [[4.1, 12.0], [12.0, 4.1]])
def test_max_row_takes_greatest(values):
    assert crossings.judge({"name": "ceiling", "max": 10}, values) == (12.0, False)


def test_window_row_takes_the_side_that_misses():
    row = {"name": "window", "min": 1, "max": 1}
    assert crossings.judge(row, [1, 2]) == (2, False)
    assert crossings.judge(row, [0, 1]) == (0, False)
    assert crossings.judge(row, [1, 1]) == (1, True)


def test_row_without_limit_fails():
    with pytest.raises(crossings.RunError):
        crossings.judge({"name": "loose"}, [1.0])


def test_values_read_and_judged(tmp_path):
    (tmp_path / "spec").mkdir()
    shutil.copy(CASES / "values.csv", tmp_path / "spec" / "values.csv")
    rows = crossings.load_rows("tests/cases/crossings/config.toml")
    values = crossings.read_values(tmp_path)
    assert values["floor"] == [(240.5, "schematic"), (180.25, "schematic")]
    entries, broken = crossings.results_for(rows, "alpha", "ss_cold_high", values, "")
    assert not broken
    by_row = {entry[2]: entry for entry in entries}
    assert by_row["floor"][3] == "180.2"
    assert by_row["floor"][6].startswith("fail")
    assert by_row["window"][6].startswith("pass")


def test_missing_values_is_a_broken_run(tmp_path):
    rows = crossings.load_rows("tests/cases/crossings/config.toml")
    assert crossings.read_values(tmp_path) is None
    entries, broken = crossings.results_for(rows, "alpha", "ff_hot_low", None, "ngspice error: no such file")
    assert broken
    assert all(entry[6].startswith("fail: no figure") for entry in entries)


def test_refused_post_is_a_recorded_failure():
    rows = crossings.load_rows("tests/cases/crossings/config.toml")
    log = ("row floor, not measured: 1 of 1 runs gave no value: at ss, the post of bench alpha exited with 1: "
           "no output; see build/x/post.log\n")
    entries, broken = crossings.results_for(rows, "alpha", "ss_cold_high", None, log)
    assert not broken
    assert "the post of bench alpha exited" in entries[0][6]


def test_row_missing_from_values_is_a_failure(tmp_path):
    rows = crossings.load_rows("tests/cases/crossings/config.toml")
    entries, broken = crossings.results_for(rows, "beta", "fs_hot", {"floor": [(240.0, "schematic")]}, "")
    assert not broken
    assert entries[0][6].startswith("fail: no figure")


def test_command_sets_corner_temperature_supply_and_samples():
    class Args:
        signoff = "signoff"
        config = "signoff/jervale.toml"
        samples = 30

    crossing = crossings.CROSSINGS[0]
    line = crossings.command(Args, "hold_snm", crossing, True, 3, Path("out"))
    assert line[:4] == ["signoff", "sim", "signoff/jervale.toml", "hold_snm"]
    assert line[line.index("--corner") + 1] == "ss"
    assert "temp=-40" in line and "vdd=1.98" in line
    assert line[line.index("--samples") + 1] == "30"
    assert "--samples" not in crossings.command(Args, "read_access", crossing, False, 1, Path("out"))
