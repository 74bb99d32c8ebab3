from pathlib import Path

import numpy as np
import pytest

from measure import model_check
from measure.wrdata import DataError, read_table

CASES = Path(__file__).resolve().parent / "cases"
VDD = 1.8


# cell read current
def sweep(cell=lambda v: 100e-6 + 0 * v, keeper=lambda v: 4e-6 * (v > 0.9), trip=0.9):
    rbl = np.linspace(0, VDD, 901)
    return {
        "v(rbl)": rbl,
        "i(vcell)": cell(rbl),
        "i(vkeep)": -keeper(rbl),
        "v(trip)": np.where(rbl < trip, VDD, 0.0) + 0 * rbl,
    }


def test_cell_read_known_answer():
    figures = model_check.cell_read(sweep(), VDD)
    assert figures["v_rep_trip_v"] == pytest.approx(0.9, abs=0.003)
    assert figures["i_cell_read_ua"] == pytest.approx(100, rel=1e-3)
    assert figures["i_keeper_ua"] == pytest.approx(4, rel=0.01)


def test_cell_read_takes_the_harmonic_mean():
    # 1/I rises linearly from 1/200 uA at VDD to 1/100 uA at the trip, so the
    # discharge time is the mean of 1/I, and the current is 1 / (0.0075 / uA)
    figures = model_check.cell_read(sweep(cell=lambda v: 1 / (1 / 100e-6 - (v - 0.9) / 0.9 * (1 / 100e-6 - 1 / 200e-6))), VDD)
    assert figures["i_cell_read_ua"] == pytest.approx(1 / 0.0075, rel=2e-3)


def test_cell_read_trip_moves_with_the_inverter():
    assert model_check.cell_read(sweep(trip=1.2), VDD)["v_rep_trip_v"] == pytest.approx(1.2, abs=0.003)


def test_cell_read_without_current_fails():
    with pytest.raises(DataError):
        model_check.cell_read(sweep(cell=lambda v: 0 * v), VDD)


def test_cell_read_without_trip_fails():
    table = sweep()
    table["v(trip)"] = np.full_like(table["v(rbl)"], VDD)
    with pytest.raises(DataError):
        model_check.cell_read(table, VDD)


def test_cell_read_reversed_sweep_fails():
    table = {name: values[::-1] for name, values in sweep().items()}
    with pytest.raises(DataError):
        model_check.cell_read(table, VDD)


# bitline capacitance
def charge_run(column_ff=30.0, replica_ff=40.0, keeper=3e-6, low=0.9):
    time = np.linspace(0, 5e-9, 5001)
    ramp = np.interp(time, [0, 1e-9, 1.5e-9, 3e-9, 3.5e-9, 5e-9], [VDD, VDD, low, low, VDD, VDD])
    slope = np.gradient(ramp, time)
    # the keeper sources current into RBL while it is above the trip point
    keeper_current = keeper * (ramp > low + 0.01)
    return {
        "time": time,
        "v(ramp)": ramp,
        "i(vcolumn)": column_ff * 1e-15 * slope - keeper_current,
        "i(vreplica)": replica_ff * 1e-15 * slope - keeper_current,
    }


def test_bitline_charge_known_answer():
    figures = model_check.bitline_charge(charge_run(), VDD, 0.9)
    assert figures["c_rbl_ff"] == pytest.approx(30, rel=0.01)
    assert figures["c_rblr_ff"] == pytest.approx(40, rel=0.01)


def test_bitline_charge_keeps_columns_apart():
    figures = model_check.bitline_charge(charge_run(column_ff=50, replica_ff=20), VDD, 0.9)
    assert figures["c_rbl_ff"] == pytest.approx(50, rel=0.01)
    assert figures["c_rblr_ff"] == pytest.approx(20, rel=0.01)


def test_bitline_charge_reversed_current_fails():
    table = charge_run()
    table["i(vcolumn)"] = -table["i(vcolumn)"]
    with pytest.raises(DataError):
        model_check.bitline_charge(table, VDD, 0.9)


def test_bitline_charge_wrong_ramp_fails():
    with pytest.raises(DataError):
        model_check.bitline_charge(charge_run(low=0.5), VDD, 0.9)


# wordline, replica and sense path
def edge(time, start, low, high, length=0.1e-9):
    return np.interp(time, [start, start + length], [low, high])


def path_run(q1_rise=12.4e-9, q0_fall=12.2e-9):
    """CLK at half swing at 10.05 ns, RWL15 at 10.55 ns, RBLR at 0.9 V at 10.75 ns, SAE at 11.05 ns."""
    time = np.linspace(0, 20e-9, 20001)
    return {
        "time": time,
        "v(vdd)": np.full_like(time, VDD),
        "v(clk)": edge(time, 10.0e-9, 0, VDD),
        "v(rwl15)": edge(time, 10.5e-9, 0, VDD),
        "v(xrep.rblr)": np.interp(time, [10.55e-9, 10.95e-9], [VDD, 0]),
        "v(sae)": edge(time, 11.0e-9, 0, VDD),
        "v(q1)": edge(time, q1_rise, 0, VDD, 0.2e-9),
        "v(q0)": edge(time, q0_fall, VDD, 0, 0.2e-9),
    }


def test_read_path_known_answer():
    figures = model_check.read_path(path_run(), 0.9)
    assert figures["t_clk_to_rwl_ns"] == pytest.approx(0.5, abs=0.002)
    assert figures["t_rep_to_sae_ns"] == pytest.approx(0.3, abs=0.002)
    # Q1 reaches 90 % 180 ps into its edge
    assert figures["t_sae_to_q_ns"] == pytest.approx(12.58 - 11.05, abs=0.002)
    # Q0 leaves 90 % of VDD 20 ps into its edge
    assert figures["t_q_hold_ns"] == pytest.approx(12.22 - 10.05, abs=0.002)
    assert figures["block_rwl_to_sae_ns"] == pytest.approx(0.5, abs=0.002)


def test_read_path_takes_later_valid_and_earlier_change():
    figures = model_check.read_path(path_run(q1_rise=12.2e-9, q0_fall=12.4e-9), 0.9)
    assert figures["t_sae_to_q_ns"] == pytest.approx(12.58 - 11.05, abs=0.002)
    assert figures["t_q_hold_ns"] == pytest.approx(12.22 - 10.05, abs=0.002)


def test_read_path_output_stuck_fails():
    table = path_run()
    table["v(q0)"] = np.full_like(table["time"], VDD)
    with pytest.raises(DataError):
        model_check.read_path(table, 0.9)


def test_read_path_replica_never_trips_fails():
    with pytest.raises(DataError):
        model_check.read_path(path_run(), -0.1)


# leakage
def leakage_run(**currents):
    time = np.linspace(0, 60e-9, 601)
    table = {"time": time}
    for column in model_check.LEAKAGE_COLUMNS[1:]:
        table[column] = np.full_like(time, -currents.get(column, 1e-12))
    return table


def test_leakage_known_answer():
    figures = model_check.leakage(leakage_run(**{"i(vperiphery)": 27e-9, "i(vrepinv)": 2e-12}))
    assert figures["leak_periphery_na"] == pytest.approx(27, rel=1e-6)
    assert figures["leak_repinv_na"] == pytest.approx(0.002, rel=1e-6)
    assert figures["leak_cell_na"] == pytest.approx(0.001, rel=1e-6)


@pytest.mark.parametrize("zero, one", [(5e-12, 3e-12), (3e-12, 5e-12)])
def test_leakage_takes_the_worse_state(zero, one):
    figures = model_check.leakage(leakage_run(**{"i(vcell0)": zero, "i(vcell1)": one,
                                                  "i(vsense0)": one, "i(vsense1)": zero}))
    assert figures["leak_cell_na"] == pytest.approx(0.005, rel=1e-6)
    assert figures["leak_sense_na"] == pytest.approx(0.005, rel=1e-6)


def test_leakage_supply_sinking_current_fails():
    with pytest.raises(DataError):
        model_check.leakage(leakage_run(**{"i(vtied)": -1e-12}))


def test_leakage_short_run_fails():
    table = leakage_run()
    short = {name: values[:100] for name, values in table.items()}
    with pytest.raises(DataError):
        model_check.leakage(short)


# the model's printout and the comparison
def test_model_figures_parsed():
    text = "model_access_1_ns = 1.5\nmodel_access_0_ns = 1.4\nmodel_clk_to_q_ns = 2.0\n" \
           "model_q_hold_ns = 1.2\nmodel_leak_na_per_bit = 0.5\n$finish called\n"
    assert model_check.model_figures(text)["model_access_0_ns"] == 1.4


def test_model_figures_missing_fails():
    with pytest.raises(DataError):
        model_check.model_figures("model_access_1_ns = 1.5\n")


def test_model_figures_garbled_fails():
    text = "model_access_1_ns = 1.5\nmodel_access_0_ns = x\nmodel_clk_to_q_ns = 2.0\n" \
           "model_q_hold_ns = 1.2\nmodel_leak_na_per_bit = 0.5\n"
    with pytest.raises(DataError):
        model_check.model_figures(text)


@pytest.mark.parametrize("model, transistors, error", [(2.2, 2.0, 10.0), (1.8, 2.0, 10.0), (2.0, 2.5, 20.0)])
def test_access_error_both_ways(model, transistors, error):
    assert model_check.access_error_pct(model, transistors) == pytest.approx(error)


def test_access_error_needs_positive_times():
    with pytest.raises(DataError):
        model_check.access_error_pct(2.0, 0.0)


def test_params_file_round_trip(tmp_path):
    model_check.write_params(tmp_path / "p.params", {"t_sae_to_q_ns": 1.25, "c_rbl_ff": 30.5})
    text = (tmp_path / "p.params").read_text()
    assert "t_sae_to_q_ns = 1.25\n" in text and "c_rbl_ff = 30.5\n" in text


# files
def test_garbled_file_fails():
    with pytest.raises(DataError):
        read_table(CASES / "model_cell_read_garbled.dat", model_check.CELL_READ_COLUMNS)


def test_missing_file_fails(tmp_path):
    with pytest.raises(DataError):
        read_table(tmp_path / "cell_read.dat", model_check.CELL_READ_COLUMNS)



# deck writing in the bench
def bench_module():
    import importlib.util
    path = Path(__file__).resolve().parents[1] / "benches" / "model_check" / "run.py"
    spec = importlib.util.spec_from_file_location("model_check_run", path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def test_extracted_column_nets_are_renamed():
    run = bench_module()
    text = ".ic v(xcol0.xcell15.q)={vdd} v(xcolA.xsense.qi)=0 v(xsa_load0.qi)=0"
    assert run.map_column_nets(text, flat=True) == ".ic v(xcol0.xcell15_q)={vdd} v(xcolA.xsense_qi)=0 v(xsa_load0.qi)=0"
    assert run.map_column_nets(text, flat=False) == text


def test_column_netlist_kind(tmp_path):
    run = bench_module()
    schematic = tmp_path / "schematic.spice"
    schematic.write_text(".subckt jervale_column RBL VDD VSS\nXcell0 a b c jervale_bitcell\n.ends\n")
    flat = tmp_path / "flat.spice"
    flat.write_text(".subckt jervale_column RBL VDD VSS\nX0 a b c d sky130_fd_pr__nfet_01v8 w=1 l=1\n.ends\n")
    assert not run.column_is_flat(schematic)
    assert run.column_is_flat(flat)
    empty = tmp_path / "empty.spice"
    empty.write_text(".subckt jervale_sense A B\n.ends\n")
    with pytest.raises(run.RunError):
        run.column_is_flat(empty)
