import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
MODEL = ROOT / "model" / "jervale_macro.sv"
TIMING_BENCH = ROOT / "benches" / "model_check" / "model_tb.sv"
FAULT_BENCH = ROOT / "tests" / "cases" / "model_fault_tb.sv"

pytestmark = pytest.mark.skipif(shutil.which("iverilog") is None, reason="Icarus Verilog is not installed")

# Access by hand: the replica swing is 1.8 - 0.8 = 1.0 V, discharged by two cells
# of 50 uA, so 40 fF x 1.0 V / 100 uA = 0.4 ns, then 0.3 ns to SAE and 0.5 ns to Q.
# The column reading 0 needs 40 fF x (1.8 - 1.44 + 0.075) V / 50 uA = 0.348 ns,
# inside the 0.7 ns from RWL to SAE.
BASE = {
    "t_clk_to_rwl_ns": 1.0,
    "c_rblr_ff": 40.0,
    "c_rbl_ff": 40.0,
    "i_cell_read_ua": 50.0,
    "i_keeper_ua": 0.0,
    "v_rep_trip_v": 0.8,
    "t_rep_to_sae_ns": 0.3,
    "t_sae_to_q_ns": 0.5,
    "t_q_hold_ns": 1.5,
    "v_sense_margin_v": 0.075,
    "leak_cell_na": 1.0,
    "leak_cell_tied_na": 0.0,
    "leak_cell_replica_na": 0.0,
    "leak_rblpre_na": 0.0,
    "leak_sense_na": 0.0,
    "leak_repinv_na": 0.0,
    "leak_periphery_na": 0.0,
}
ACCESS_NS = 1.2


def compile_bench(tmp_path, bench):
    binary = tmp_path / "bench.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(binary), str(bench), str(MODEL)], check=True)
    return binary


def write_params(path, params, extra=""):
    path.write_text("".join(f"{name} = {value}\n" for name, value in params.items()) + extra)
    return path


def run(binary, *args):
    return subprocess.run(["vvp", "-n", str(binary), *args], capture_output=True, text=True)


def timing(tmp_path, vdd=1.8, vref=1.44, **changes):
    params = write_params(tmp_path / "model.params", {**BASE, **changes})
    result = run(compile_bench(tmp_path, TIMING_BENCH), f"+jervale_params={params}", f"+vdd={vdd}", f"+vref={vref}")
    assert result.returncode == 0, result.stdout + result.stderr
    figures = {}
    for line in result.stdout.splitlines():
        if " = " in line:
            name, value = line.split(" = ")
            figures[name] = float(value)
    return figures


def test_known_access_time(tmp_path):
    figures = timing(tmp_path)
    assert figures["model_access_1_ns"] == pytest.approx(ACCESS_NS, abs=0.002)
    assert figures["model_access_0_ns"] == pytest.approx(ACCESS_NS, abs=0.002)
    assert figures["model_clk_to_q_ns"] == pytest.approx(1.0 + ACCESS_NS, abs=0.002)
    assert figures["model_q_hold_ns"] == pytest.approx(1.5, abs=0.002)
    assert figures["model_leak_na_per_bit"] == pytest.approx(1.0, rel=1e-4)


@pytest.mark.parametrize("name, value, access_shift, clk_to_q_shift", [
    ("t_clk_to_rwl_ns", 1.5, 0.0, 0.5),
    ("c_rblr_ff", 80.0, 0.4, 0.4),
    ("i_cell_read_ua", 100.0, -0.2, -0.2),
    ("i_keeper_ua", 20.0, 0.1, 0.1),           # 40 fF x 1 V / 80 uA = 0.5 ns
    ("v_rep_trip_v", 0.6, 0.08, 0.08),         # 40 fF x 1.2 V / 100 uA = 0.48 ns
    ("t_rep_to_sae_ns", 0.5, 0.2, 0.2),
    ("t_sae_to_q_ns", 0.8, 0.3, 0.3),
    ("c_rbl_ff", 70.0, 0.0, 0.0),              # 0.609 ns, still before SAE
])
def test_each_timing_parameter_moves_access(tmp_path, name, value, access_shift, clk_to_q_shift):
    figures = timing(tmp_path, **{name: value})
    assert figures["model_access_1_ns"] == pytest.approx(ACCESS_NS + access_shift, abs=0.002)
    assert figures["model_access_0_ns"] == pytest.approx(ACCESS_NS + access_shift, abs=0.002)
    assert figures["model_clk_to_q_ns"] == pytest.approx(1.0 + ACCESS_NS + clk_to_q_shift, abs=0.002)


def test_q_hold_parameter(tmp_path):
    assert timing(tmp_path, t_q_hold_ns=0.9)["model_q_hold_ns"] == pytest.approx(0.9, abs=0.002)


@pytest.mark.parametrize("name, count", [
    ("leak_cell_na", 256), ("leak_cell_tied_na", 32), ("leak_cell_replica_na", 2),
    ("leak_rblpre_na", 17), ("leak_sense_na", 17), ("leak_repinv_na", 1), ("leak_periphery_na", 1),
])
def test_each_leakage_parameter_counts_its_instances(tmp_path, name, count):
    figures = timing(tmp_path, **{**{key: 0.0 for key in BASE if key.startswith("leak_")}, name: 2.56})
    assert figures["model_leak_na_per_bit"] == pytest.approx(2.56 * count / 256, rel=1e-4)


def failed_timing(tmp_path, vdd=1.8, vref=1.44, **changes):
    params = write_params(tmp_path / "model.params", {**BASE, **changes})
    return run(compile_bench(tmp_path, TIMING_BENCH), f"+jervale_params={params}", f"+vdd={vdd}", f"+vref={vref}")


def test_slow_column_fails_the_read_of_zero(tmp_path):
    # 100 fF x 0.435 V / 50 uA = 0.87 ns, after SAE at 0.7 ns
    result = failed_timing(tmp_path, c_rbl_ff=100.0)
    assert result.returncode != 0
    assert "word 0 read back as xxff" in result.stdout + result.stderr


def test_vref_above_its_window_fails_the_read_of_one(tmp_path):
    result = failed_timing(tmp_path, vref=1.75)
    assert result.returncode != 0
    assert "read back as" in result.stdout


def test_supply_below_range_gives_unknown_reads(tmp_path):
    result = failed_timing(tmp_path, vdd=1.5, vref=1.2)
    assert result.returncode != 0
    assert "read back as xxxx" in result.stdout


# parameter file errors
def file_error(tmp_path, text):
    params = tmp_path / "model.params"
    params.write_text(text)
    result = run(compile_bench(tmp_path, TIMING_BENCH), f"+jervale_params={params}", "+vdd=1.8", "+vref=1.44")
    assert result.returncode != 0
    return result.stdout + result.stderr


def full_text(skip=None, extra=""):
    return "".join(f"{name} = {value}\n" for name, value in BASE.items() if name != skip) + extra


def test_comments_and_blank_lines_are_read(tmp_path):
    params = tmp_path / "model.params"
    params.write_text("# corner tt\n\n" + full_text().replace("\n", "  # figure\n", 1) + "\n")
    result = run(compile_bench(tmp_path, TIMING_BENCH), f"+jervale_params={params}", "+vdd=1.8", "+vref=1.44")
    assert result.returncode == 0, result.stdout


def test_missing_plusarg_fails(tmp_path):
    result = run(compile_bench(tmp_path, TIMING_BENCH), "+vdd=1.8", "+vref=1.44")
    assert result.returncode != 0
    assert "no parameter file" in result.stdout + result.stderr


def test_missing_file_fails(tmp_path):
    result = run(compile_bench(tmp_path, TIMING_BENCH), f"+jervale_params={tmp_path / 'none.params'}",
                 "+vdd=1.8", "+vref=1.44")
    assert result.returncode != 0
    assert "cannot open" in result.stdout + result.stderr


def test_missing_name_fails(tmp_path):
    assert "lacks t_sae_to_q_ns" in file_error(tmp_path, full_text(skip="t_sae_to_q_ns"))


def test_unknown_name_fails(tmp_path):
    assert "unknown parameter: t_bogus_ns" in file_error(tmp_path, full_text(extra="t_bogus_ns = 1\n"))


def test_garbled_number_fails(tmp_path):
    text = full_text().replace("c_rbl_ff = 40.0", "c_rbl_ff = 40.0ff")
    assert "bad number" in file_error(tmp_path, text)


def test_line_without_equals_fails(tmp_path):
    assert "not 'name = value'" in file_error(tmp_path, full_text(extra="t_sae_to_q_ns 0.5\n"))


def test_repeated_name_fails(tmp_path):
    assert "second time" in file_error(tmp_path, full_text(extra="c_rbl_ff = 41\n"))


def test_cells_weaker_than_keeper_fail(tmp_path):
    assert "cannot discharge" in file_error(tmp_path, full_text().replace("i_keeper_ua = 0.0", "i_keeper_ua = 60"))


# faults
def reads(tmp_path, steps):
    params = write_params(tmp_path / "model.params", BASE)
    step_file = tmp_path / "steps.txt"
    step_file.write_text("\n".join(steps) + "\n")
    result = run(compile_bench(tmp_path, FAULT_BENCH), f"+jervale_params={params}", f"+steps={step_file}")
    assert result.returncode == 0, result.stdout + result.stderr
    return [line.split(" = ")[1] for line in result.stdout.splitlines() if line.startswith("read ")]


def test_fault_free_write_and_read(tmp_path):
    assert reads(tmp_path, ["w 3 a5a5", "w 4 5a5a", "r 3", "r 4", "r 3"]) == ["a5a5", "5a5a", "a5a5"]


@pytest.mark.parametrize("kind, steps, expected", [
    ("sa0", ["w 3 ffff", "r 3"], ["ffef"]),
    ("sa1", ["w 3 0000", "r 3"], ["0010"]),
    ("tf_up", ["w 3 0000", "w 3 ffff", "r 3", "w 3 0000", "r 3"], ["ffef", "0000"]),
    ("tf_down", ["w 3 ffff", "w 3 0000", "r 3", "w 3 ffff", "r 3"], ["0010", "ffff"]),
    ("rdf", ["w 3 0000", "r 3", "r 3"], ["0010", "0000"]),   # every read flips the cell
    ("drdf", ["w 3 0000", "r 3", "r 3"], ["0000", "0010"]),
    ("cfin", ["w 3 0000", "w 7 0000", "w 7 0010", "r 3", "w 7 0000", "r 3", "w 7 0001", "r 3"],
     ["0010", "0000", "0000"]),
    ("cfid_up0", ["w 3 ffff", "w 7 0000", "w 7 0010", "r 3"], ["ffef"]),
    ("cfid_up1", ["w 3 0000", "w 7 0000", "w 7 0010", "r 3", "w 7 0000", "r 3"], ["0010", "0010"]),
    ("cfid_down0", ["w 3 ffff", "w 7 0010", "w 7 0000", "r 3"], ["ffef"]),
    ("cfid_down1", ["w 3 0000", "w 7 0010", "w 7 0000", "r 3", "w 7 0010", "r 3"], ["0010", "0010"]),
])
def test_fault_kinds(tmp_path, kind, steps, expected):
    # victim word 3, bit 4, aggressor word 7
    assert reads(tmp_path, [f"fault {kind} 3 4 7"] + steps) == expected


def test_clear_faults_restores_writes(tmp_path):
    assert reads(tmp_path, ["fault sa0 3 4 7", "w 3 ffff", "r 3", "clear", "w 3 ffff", "r 3"]) == ["ffef", "ffff"]


def test_coupling_needs_the_aggressor_to_change(tmp_path):
    assert reads(tmp_path, ["fault cfid_up1 3 4 7", "w 3 0000", "w 7 0010", "w 7 0010", "w 3 0000", "r 3"]) == ["0000"]


def test_unknown_fault_kind_fails(tmp_path):
    params = write_params(tmp_path / "model.params", BASE)
    step_file = tmp_path / "steps.txt"
    step_file.write_text("fault sa2 3 4 7\n")
    result = run(compile_bench(tmp_path, FAULT_BENCH), f"+jervale_params={params}", f"+steps={step_file}")
    assert result.returncode != 0
    assert "unknown fault kind sa2" in result.stdout + result.stderr


def test_write_under_low_supply_corrupts_the_word(tmp_path):
    assert reads(tmp_path, ["w 3 a5a5", "w 4 5a5a", "vdd 1.5", "w 3 ffff", "vdd 1.8", "r 3", "r 4"]) == ["xxxx", "5a5a"]
