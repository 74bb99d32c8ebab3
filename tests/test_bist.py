import importlib.util
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
FAULTS = ROOT / "tests" / "faults"
RTL = ROOT / "rtl" / "jervale_bist.sv"
RUNNER = ROOT / "bist" / "run.py"
spec = importlib.util.spec_from_file_location("bist_run", RUNNER)
bist_run = importlib.util.module_from_spec(spec)
spec.loader.exec_module(bist_run)

RESULT = re.compile(r"^result cycles=(\d+) done=(\S) busy=(\S) fail=(\S) addr=(\d+) bit=(\d+) checkerboard=(\S)$")


def march_c_minus():
    """Every operation of both backgrounds, as (W or R, address, data written)."""
    elements = [(False, None, 0), (False, 0, 1), (False, 1, 0), (True, 0, 1), (True, 1, 0), (False, 0, None)]
    operations = []
    for checkerboard in (False, True):
        for down, read_value, write_value in elements:
            for addr in (range(15, -1, -1) if down else range(16)):
                background = (0xAAAA if addr % 2 else 0x5555) if checkerboard else 0x0000
                if read_value is not None:
                    operations.append(("R", addr, 0))
                if write_value is not None:
                    operations.append(("W", addr, background ^ (0xFFFF if write_value else 0)))
    return operations


@pytest.fixture(scope="module")
def ideal_memory(tmp_path_factory):
    simulation = tmp_path_factory.mktemp("bist") / "ideal.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(simulation), str(RTL), str(CASES / "bist_ideal_memory_tb.sv")],
                   check=True, capture_output=True)

    def run(*plusargs):
        output = subprocess.run(["vvp", "-n", str(simulation), *plusargs], check=True, capture_output=True,
                                text=True).stdout
        operations = []
        for line in output.splitlines():
            if line.startswith("op "):
                kind, addr, data = line.split()[1:]
                operations.append((kind, int(addr), int(data, 16)))
        results = [RESULT.match(line) for line in output.splitlines() if line.startswith("result")]
        assert len(results) == 1 and results[0], output
        cycles, done, busy, fail, addr, bit, checkerboard = results[0].groups()
        return operations, {"cycles": int(cycles), "done": done, "busy": busy, "fail": fail,
                            "addr": int(addr), "bit": int(bit), "checkerboard": checkerboard}

    return run


# controller against an ideal memory

def test_fault_free_run_issues_march_c_minus_in_order(ideal_memory):
    operations, result = ideal_memory()
    expected = march_c_minus()
    assert len(expected) == 320
    assert operations == expected
    assert result["cycles"] == 323
    assert (result["done"], result["busy"], result["fail"]) == ("1", "0", "0")


def test_elements_read_before_they_write_and_the_fourth_counts_down(ideal_memory):
    operations, _ = ideal_memory()
    assert operations[16:20] == [("R", 0, 0), ("W", 0, 0xFFFF), ("R", 1, 0), ("W", 1, 0xFFFF)]
    assert operations[80:84] == [("R", 15, 0), ("W", 15, 0xFFFF), ("R", 14, 0), ("W", 14, 0xFFFF)]
    assert operations[160:162] == [("W", 0, 0x5555), ("W", 1, 0xAAAA)]


@pytest.mark.parametrize("word, bit, value", [(9, 4, 1), (0, 15, 0), (15, 0, 1)])
def test_stuck_bit_reports_its_address_and_bit(ideal_memory, word, bit, value):
    _, result = ideal_memory(f"+stuck={word},{bit},{value}")
    assert (result["fail"], result["addr"], result["bit"], result["checkerboard"]) == ("1", word, bit, "0")
    assert result["done"] == "1"


@pytest.mark.parametrize("first, second", [("5,11,1", "5,2,1"), ("5,2,1", "5,11,1")])
def test_lowest_failing_bit_is_reported_in_either_order(ideal_memory, first, second):
    _, result = ideal_memory(f"+stuck={first}", f"+stuck2={second}")
    assert (result["addr"], result["bit"]) == (5, 2)


@pytest.mark.parametrize("first, second", [("3,7,1", "12,7,1"), ("12,7,1", "3,7,1")])
def test_first_failing_address_is_kept(ideal_memory, first, second):
    _, result = ideal_memory(f"+stuck={first}", f"+stuck2={second}")
    assert (result["addr"], result["bit"]) == (3, 7)


def test_bridge_inside_a_word_needs_the_checkerboard(ideal_memory):
    _, result = ideal_memory("+bridge=6,7")
    assert (result["fail"], result["addr"], result["bit"], result["checkerboard"]) == ("1", 6, 8, "1")


def test_unknown_read_data_is_a_failure(ideal_memory):
    _, result = ideal_memory("+floating=4,6")
    assert (result["fail"], result["addr"], result["bit"], result["checkerboard"]) == ("1", 4, 6, "0")


# testbench output

def bench_runs():
    _, runs = bist_run.parse_bench_output((CASES / "bist_bench_output.txt").read_text())
    return {line["fault"]: line for line in runs}


def test_bench_output_is_read():
    model, runs = bist_run.parse_bench_output((CASES / "bist_bench_output.txt").read_text())
    assert model == {"vdd": 1.8, "t_q_hold_ns": 1.2, "t_clk_to_q_ns": 2.3861}
    assert len(runs) == 6


def test_judge_flags_wrong_bit_wrong_background_and_wrong_reference():
    runs = bench_runs()
    assert bist_run.judge(runs["none"]) == []
    assert bist_run.judge(runs["sa1_w9_b4"]) == []
    assert bist_run.judge(runs["drdf_w3_b5"]) == []
    assert bist_run.judge(runs["sa0_w6_b9"]) != []
    assert bist_run.judge(runs["cfin_w8_a7_b3"]) != []
    # the reference itself reports a word other than the victim
    assert bist_run.judge(runs["tf_up_w5_b8"]) != []


def test_judge_flags_a_detected_escape_and_a_missed_fault():
    runs = bench_runs()
    escape = dict(runs["drdf_w3_b5"], reference="fail,3,5,solid", controller="fail,3,5,solid")
    missed = dict(runs["sa1_w9_b4"], controller="pass")
    assert bist_run.judge(escape) != []
    assert bist_run.judge(missed) != []


@pytest.mark.parametrize("damage", ["timeout", "truncated", "garbled", "count"])
def test_broken_bench_output_fails(damage):
    text = (CASES / "bist_bench_output.txt").read_text()
    lines = text.splitlines()
    if damage == "timeout":
        text = "\n".join(lines[:3] + ["bist_timeout fault=sa0_w6_b9 cycles=401"])
    elif damage == "truncated":
        text = "\n".join(lines[:-1])
    elif damage == "garbled":
        text = text.replace("controller=fail,6,10,solid", "controller=fail,6,,solid")
    else:
        text = text.replace("bist_end runs=6", "bist_end runs=7")
    with pytest.raises(bist_run.RunError):
        bist_run.parse_bench_output(text)


def test_empty_bench_output_fails():
    with pytest.raises(bist_run.RunError):
        bist_run.parse_bench_output("")


# reset output

def test_reset_output_is_read():
    points = bist_run.parse_reset_output((CASES / "bist_reset_output.txt").read_text())
    assert points == {"asserted": ["we", "d[3]"], "released": [], "again": ["d[3]", "fail"]}


@pytest.mark.parametrize("damage", ["missing", "garbled"])
def test_broken_reset_output_fails(damage):
    text = (CASES / "bist_reset_output.txt").read_text()
    if damage == "missing":
        text = "\n".join(text.splitlines()[:2])
    else:
        text = text.replace("unknown=none", "unknown=")
    with pytest.raises(bist_run.RunError):
        bist_run.parse_reset_output(text)


# flow reports

def test_drc_report_and_router_count_agree():
    report = (CASES / "bist_route_drc.rpt").read_text()
    log = (CASES / "bist_route.log").read_text()
    assert bist_run.parse_drc(report, log) == 3
    assert bist_run.parse_drc("", log.replace("= 3.", "= 0.")) == 0


@pytest.mark.parametrize("damage", ["count", "garbled", "no_log"])
def test_broken_drc_report_fails(damage):
    report = (CASES / "bist_route_drc.rpt").read_text()
    log = (CASES / "bist_route.log").read_text()
    if damage == "count":
        log = log.replace("= 3.", "= 2.")
    elif damage == "garbled":
        report = report.replace("violation type: Metal Spacing", "violation Metal Spacing")
    else:
        log = ""
    with pytest.raises(bist_run.RunError):
        bist_run.parse_drc(report, log)


def test_slack_is_the_worst_group_at_each_corner():
    worst = bist_run.parse_slack((CASES / "bist_figures.log").read_text())
    assert worst == {("setup", "slow"): 9.3236, ("hold", "slow"): 0.8535,
                     ("setup", "fast"): 13.5635, ("hold", "fast"): -0.1815}


@pytest.mark.parametrize("damage", ["corner", "truncated", "garbled"])
def test_broken_slack_report_fails(damage):
    text = (CASES / "bist_figures.log").read_text()
    if damage == "corner":
        text = text.replace("bist_report hold fast", "bist_report hold slow")
    elif damage == "truncated":
        text = text.replace("bist_report end", "")
    else:
        text = text.replace("clk                                     9.3236", "clk 9.32 ns")
    with pytest.raises(bist_run.RunError):
        bist_run.parse_slack(text)


# the whole bench and reset test, clean and with a planted bug

def patched_rtl(tmp_path, patch):
    shutil.copytree(ROOT / "rtl", tmp_path / "rtl")
    subprocess.run(["patch", "-p1", "-i", str(FAULTS / patch)], cwd=tmp_path, check=True, capture_output=True)
    return tmp_path / "rtl" / "jervale_bist.sv"


def run_command(tmp_path, *arguments):
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path / "work"))
    result = subprocess.run([sys.executable, str(RUNNER), *arguments], cwd=ROOT, env=environment,
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    return result.stdout


def figure(output, name):
    values = re.findall(rf"^{name} = (\d+)$", output, re.MULTILINE)
    assert len(values) == 1, output
    return int(values[0])


def test_bench_passes_the_controller(tmp_path):
    assert figure(run_command(tmp_path, "bench"), "failures") == 0


def test_bench_catches_an_ascending_fifth_element(tmp_path):
    rtl = patched_rtl(tmp_path, "bist_element4_ascending.patch")
    assert figure(run_command(tmp_path, "bench", "--rtl", str(rtl)), "failures") > 0


def test_reset_test_passes_the_controller(tmp_path):
    assert figure(run_command(tmp_path, "reset"), "unknown_outputs") == 0


def test_reset_test_catches_an_unreset_write_enable(tmp_path):
    rtl = patched_rtl(tmp_path, "bist_we_not_reset.patch")
    assert figure(run_command(tmp_path, "reset", "--rtl", str(rtl)), "unknown_outputs") == 1


def test_bench_fails_on_a_malformed_fault_list(tmp_path):
    faults = tmp_path / "faults.txt"
    faults.write_text("sa0_w0_b0 sa0 0 0\n")
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path / "work"))
    result = subprocess.run([sys.executable, str(RUNNER), "bench", "--faults", str(faults)], cwd=ROOT,
                            env=environment, capture_output=True, text=True)
    assert result.returncode != 0
    assert "failures =" not in result.stdout
