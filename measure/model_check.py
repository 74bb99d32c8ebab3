"""Model parameters from the model_check block runs, and the model's own figures."""
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from measure.read_access import first_crossing, settle_time  # noqa: E402
from measure.wrdata import DataError  # noqa: E402

CELL_READ_COLUMNS = ["v(rbl)", "i(vcell)", "i(vkeep)", "v(trip)"]
CHARGE_COLUMNS = ["time", "v(ramp)", "i(vcolumn)", "i(vreplica)"]
READ_PATH_COLUMNS = ["time", "v(vdd)", "v(clk)", "v(rwl15)", "v(xrep.rblr)", "v(sae)", "v(q1)", "v(q0)"]
LEAKAGE_SOURCES = {
    "leak_cell_na": ["i(vcell0)", "i(vcell1)"],
    "leak_cell_tied_na": ["i(vtied)"],
    "leak_cell_replica_na": ["i(vreplica)"],
    "leak_rblpre_na": ["i(vrblpre)"],
    "leak_sense_na": ["i(vsense0)", "i(vsense1)"],
    "leak_repinv_na": ["i(vrepinv)"],
    "leak_periphery_na": ["i(vperiphery)"],
}
LEAKAGE_COLUMNS = ["time"] + [name for names in LEAKAGE_SOURCES.values() for name in names]

# window of the charge integrals, from the start of each 0.5 ns ramp
RAMP_DOWN = (1.0e-9, 1.6e-9)
RAMP_UP = (3.0e-9, 3.6e-9)
LEAKAGE_WINDOW = 10e-9

MODEL_FIGURES = ["model_access_1_ns", "model_access_0_ns", "model_clk_to_q_ns", "model_q_hold_ns",
                 "model_leak_na_per_bit"]


def cell_read(table, vdd):
    """Cell read current (harmonic mean over the replica swing), keeper current and replica trip."""
    rbl = table["v(rbl)"]
    if np.any(np.diff(rbl) <= 0) or rbl[0] > 0.05 * vdd or rbl[-1] < 0.99 * vdd:
        raise DataError("the RBL sweep does not rise from ground to VDD")

    trip = first_crossing(rbl, table["v(trip)"], vdd / 2, rising=False)
    if trip is None:
        raise DataError("the replica inverter never trips in the sweep")

    swing = rbl >= trip
    cell = table["i(vcell)"][swing]
    if np.any(cell <= 0):
        raise DataError("the cell draws no read current above the trip point")
    keeper = -table["i(vkeep)"][swing]
    span = rbl[swing][-1] - rbl[swing][0]
    harmonic = span / np.trapezoid(1.0 / cell, rbl[swing])
    return {
        "i_cell_read_ua": harmonic * 1e6,
        "i_keeper_ua": np.trapezoid(keeper, rbl[swing]) / span * 1e6,
        "v_rep_trip_v": trip,
    }


def bitline_charge(table, vdd, low):
    """RBL capacitances, from the charge of a ramp down and back, where keeper current cancels."""
    time = table["time"]
    ramp = table["v(ramp)"]
    if abs(ramp[0] - vdd) > 0.01 or abs(float(np.interp(RAMP_DOWN[1], time, ramp)) - low) > 0.01:
        raise DataError("the ramp does not run from VDD to the replica trip point")
    if time[-1] < RAMP_UP[1]:
        raise DataError("the charge run ends before the ramp returns")

    figures = {}
    for name, column in (("c_rbl_ff", "i(vcolumn)"), ("c_rblr_ff", "i(vreplica)")):
        charges = []
        for start, stop in (RAMP_DOWN, RAMP_UP):
            inside = (time >= start) & (time <= stop)
            charges.append(np.trapezoid(table[column][inside], time[inside]))
        capacitance = (charges[1] - charges[0]) / 2 / (vdd - low)
        if capacitance <= 0:
            raise DataError(f"{name}: the ramp draws no charge")
        figures[name] = capacitance * 1e15
    return figures


def read_path(table, trip):
    """Wordline delay, replica-to-SAE delay, sense delay and the earliest Q change of one read."""
    time = table["time"]
    vdd = float(np.median(table["v(vdd)"]))
    if vdd <= 0:
        raise DataError("supply is not positive")

    clk = first_crossing(time, table["v(clk)"], vdd / 2, rising=True)
    if clk is None:
        raise DataError("CLK never rises")
    rwl = first_crossing(time, table["v(rwl15)"], vdd / 2, rising=True, after=clk)
    if rwl is None:
        raise DataError("RWL15 never reaches half swing")
    replica = first_crossing(time, table["v(xrep.rblr)"], trip, rising=False, after=rwl)
    if replica is None:
        raise DataError("the replica bitline never reaches the inverter's trip point")
    sae = first_crossing(time, table["v(sae)"], vdd / 2, rising=True, after=replica)
    if sae is None:
        raise DataError("SAE never fires after the replica trips")

    valid = []
    moved = []
    for column, high in (("v(q1)", True), ("v(q0)", False)):
        settled = settle_time(time, table[column], vdd, high, sae)
        if settled is None:
            raise DataError(f"{column} does not end within 10 % of its rail")
        valid.append(settled)
        # the old value is the opposite rail
        level = 0.1 * vdd if high else 0.9 * vdd
        leave = first_crossing(time, table[column], level, rising=high, after=clk)
        if leave is None:
            raise DataError(f"{column} never leaves its old value")
        moved.append(leave)

    return {
        "t_clk_to_rwl_ns": (rwl - clk) * 1e9,
        "t_rep_to_sae_ns": (sae - replica) * 1e9,
        "t_sae_to_q_ns": (max(valid) - sae) * 1e9,
        "t_q_hold_ns": (min(moved) - clk) * 1e9,
        "block_rwl_to_sae_ns": (sae - rwl) * 1e9,
    }


def leakage(table):
    """Standby current of each block in nA, the worse state where two are run, over the last 10 ns."""
    time = table["time"]
    if time[-1] < 2 * LEAKAGE_WINDOW:
        raise DataError("the leakage run is too short to settle")
    window = time >= time[-1] - LEAKAGE_WINDOW
    figures = {}
    for name, columns in LEAKAGE_SOURCES.items():
        currents = []
        for column in columns:
            # a supply that sources current reads negative
            current = -np.trapezoid(table[column][window], time[window]) / LEAKAGE_WINDOW
            if current <= 0:
                raise DataError(f"{column} sources no current")
            currents.append(current)
        figures[name] = max(currents) * 1e9
    return figures


def model_figures(text):
    """Figures that the model's testbench printed, as 'name = number' lines."""
    figures = {}
    for line in text.splitlines():
        match = re.fullmatch(r"\s*(\w+)\s*=\s*(\S+)\s*", line)
        if match and match.group(1) in MODEL_FIGURES:
            try:
                figures[match.group(1)] = float(match.group(2))
            except ValueError:
                raise DataError(f"the model printed {match.group(1)} as {match.group(2)}") from None
    missing = [name for name in MODEL_FIGURES if name not in figures]
    if missing:
        raise DataError(f"the model printed no {', '.join(missing)}")
    return figures


def access_error_pct(model_ns, transistor_ns):
    if transistor_ns <= 0 or model_ns <= 0:
        raise DataError("an access time is not positive")
    return abs(model_ns - transistor_ns) / transistor_ns * 100


def write_params(path, params):
    lines = [f"{name} = {value:.6g}" for name, value in params.items()]
    Path(path).write_text("# written by benches/model_check/run.py\n" + "\n".join(lines) + "\n")
