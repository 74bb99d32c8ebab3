"""Trial decks at each binding condition, run in ngspice, and their responses."""
import os
import re
import subprocess
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from doe.netlist import CELL
from measure.snm import lobes
from measure.wm import flips
from measure.wrdata import DataError, read_table

COPIES = 20
LOAD_CELLS = 16
RBL_WIRE_FF = 8.5


class SimulationError(Exception):
    pass


@dataclass(frozen=True)
class Condition:
    name: str
    section: str
    temp: float
    vdd: float
    offset: int
    about: str


# Each response where its limit binds. In the kit's combined library sf_mm is
# fast NMOS with slow PMOS and fs_mm the reverse.
CONDITIONS = [
    Condition("leakage", "ff_mm", 105, 1.98, 1, "fast NMOS fast PMOS, 105 C, 1.98 V"),
    Condition("snm_sf", "sf_mm", 105, 1.62, 2, "fast NMOS slow PMOS, 105 C, 1.62 V"),
    Condition("snm_fs", "fs_mm", -40, 1.62, 3, "slow NMOS fast PMOS, -40 C, 1.62 V"),
    Condition("write", "fs_mm", -40, 1.62, 4, "slow NMOS fast PMOS, -40 C, 1.62 V"),
    Condition("read", "ss_mm", -40, 1.62, 5, "slow NMOS slow PMOS, -40 C, 1.62 V"),
]
BY_NAME = {condition.name: condition for condition in CONDITIONS}

_LIBRARY = Path(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/combined/sky130.lib.spice")
_ERRORS = re.compile(r"^\s*(error|fatal)\b|simulation\(s\) aborted|timestep too small|"
                     r"could not find a valid modelname|unable to open|no such command", re.I | re.M)
_SPICEINIT = "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset ngbehavior=hsa\n"


def model_lines(section, library=_LIBRARY):
    """Cards of one section of the kit's combined library, with its includes given whole paths."""
    text = Path(library).read_text()
    match = re.search(rf"^\.lib {re.escape(section)}[ \t]*$(.*?)^\.endl", text, re.S | re.M)
    if not match:
        raise SimulationError(f"{library}: no section {section}")
    lines = []
    for line in match[1].splitlines():
        words = line.split()
        if not words or not line.startswith("."):
            continue
        if words[0].lower() == ".include":
            lines.append(f".include {Path(library).parent / words[1].strip(chr(34) + chr(39))}")
        elif words[0].lower() == ".lib":
            lines.extend(model_lines(words[2], Path(library).parent / words[1]))
        else:
            lines.append(line)
    return lines


def header(title, section, temp, vdd, seed, cell_text=""):
    return "\n".join([f"* {title}", *model_lines(section), f".option seed={seed}", f".temp {temp}",
                      f".param vdd={vdd}", cell_text.rstrip(), ""])


def run(deck_text, folder, name, minutes=10):
    """Write a deck into folder and run it in batch mode. Returns the log text."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(_SPICEINIT)
    deck = folder / f"{name}.sp"
    deck.write_text(deck_text if deck_text.endswith(".end\n") else deck_text + ".end\n")
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(folder))
    try:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, env=environment, capture_output=True,
                              text=True, timeout=60 * minutes)
    except subprocess.TimeoutExpired:
        raise SimulationError(f"{deck}: ngspice ran over {minutes} minutes") from None
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    found = _ERRORS.search(log)
    if done.returncode != 0 or found:
        reason = found[0].strip() if found else f"exit code {done.returncode}"
        raise SimulationError(f"{deck}: ngspice failed ({reason}); see {name}.log")
    return log


def _control(analysis, columns, output):
    return "\n".join([".control", "set wr_singlescale", "set wr_vecnames", f"save {' '.join(columns)}",
                      *analysis, f"wrdata {output} {' '.join(columns)}", ".endc", ""])


def _state_nodes(copies):
    return [f"v(x{k}.q)" for k in range(1, copies + 1)] + [f"v(x{k}.qb)" for k in range(1, copies + 1)]


# Deck bodies, one per condition

def leakage_deck(copies=COPIES):
    """Standby current into each copy's VSS, written to Q=1 and then to Q=0 through the write port.

    Q=1 comes first because MRD is off then and its drain node X would take microseconds to settle
    from anything but the operating point, which already has it at equilibrium.
    """
    lines = ["Vdd VDD 0 {vdd}",
             "Vwwl WWL 0 PWL(0 {vdd} 1n {vdd} 1.1n 0 12n 0 12.1n {vdd} 14n {vdd} 14.1n 0)",
             "Vwbl WBL 0 PWL(0 {vdd} 11n {vdd} 11.1n 0 15n 0 15.1n {vdd})",
             "Vwblb WBLB 0 PWL(0 0 2n 0 2.1n {vdd})",
             "Vrwl RWL 0 0", "Vrbl RBL 0 {vdd}"]
    for k in range(1, copies + 1):
        lines += [f"X{k} WWL RWL WBL WBLB RBL VDD S{k} {CELL}", f"Vs{k} S{k} 0 0"]
    columns = [f"i(vs{k})" for k in range(1, copies + 1)] + _state_nodes(copies)
    return "\n".join(lines) + "\n" + _control(["tran 20p 30n 0 20p"], columns, "leakage.dat")


LEAK_WINDOWS = ((7e-9, 10e-9, 1), (25e-9, 30e-9, 0))


def leakage_samples(folder, vdd, copies=COPIES):
    """Worse of the two stored values, per copy, in nA."""
    table = read_table(Path(folder) / "leakage.dat")
    time = table["time"]
    worst = np.full(copies, -np.inf)
    for start, stop, stored in LEAK_WINDOWS:
        window = (time >= start) & (time <= stop)
        if window.sum() < 5:
            raise DataError(f"{folder}: too few points between {start} and {stop} s")
        for k in range(1, copies + 1):
            q, qb = table[f"v(x{k}.q)"][window].mean(), table[f"v(x{k}.qb)"][window].mean()
            if (q > qb) != bool(stored) or abs(q - qb) < 0.8 * vdd:
                raise DataError(f"{folder}: copy {k} does not hold Q={stored} (Q {q:.3f} V, QB {qb:.3f} V)")
            worst[k - 1] = max(worst[k - 1], table[f"i(vs{k})"][window].mean() * 1e9)
    return worst


def snm_deck(copies=COPIES):
    lines = ["Vdd VDD 0 {vdd}", "Vwwl WWL 0 0", "Vrwl RWL 0 0", "Vbl BL 0 {vdd}",
             "Vsweep SW 0 0", "Eq NQ 0 SW 0 {vdd}", "Eqb NQB 0 SW 0 {vdd}"]
    for k in range(1, copies + 1):
        lines += [f"X{k} WWL RWL BL BL BL VDD 0 {CELL}", f"Rq{k} x{k}.q NQ 1m", f"Rqb{k} x{k}.qb NQB 1T"]
    swap = [f"alter rq{k} = 1e12" for k in range(1, copies + 1)] + [f"alter rqb{k} = 1e-3" for k in range(1, copies + 1)]
    columns = _state_nodes(copies)
    analysis = ["dc Vsweep 0 1 0.0025", f"wrdata snm_q.dat {' '.join(columns)}", *swap, "dc Vsweep 0 1 0.0025"]
    return "\n".join(lines) + "\n" + _control(analysis, columns, "snm_qb.dat")


def snm_samples(folder, copies=COPIES):
    """Smaller lobe of each copy, in mV."""
    right = read_table(Path(folder) / "snm_q.dat")
    left = read_table(Path(folder) / "snm_qb.dat")
    return np.array([1e3 * min(lobes(right[f"v(x{k}.q)"], right[f"v(x{k}.qb)"], left[f"v(x{k}.qb)"], left[f"v(x{k}.q)"]))
                     for k in range(1, copies + 1)])


def write_deck(copies=COPIES):
    lines = ["Vdd VDD 0 {vdd}", "Vwwl WWL 0 {vdd}", "Vrwl RWL 0 0", "Vrbl RBL 0 {vdd}",
             "Vwbl WBL 0 PWL(0 {vdd} 5n {vdd} 105n 0 106n {vdd})",
             "Vwblb WBLB 0 PWL(0 0 2n 0 2.1n {vdd} 115n {vdd} 215n 0 216n {vdd})"]
    lines += [f"X{k} WWL RWL WBL WBLB RBL VDD 0 {CELL}" for k in range(1, copies + 1)]
    columns = ["v(wbl)", "v(wblb)"] + _state_nodes(copies)
    return "\n".join(lines) + "\n" + _control(["tran 50p 220n 0 50p"], columns, "write.dat")


def write_samples(folder, copies=COPIES):
    """Worse side of each copy, in mV. A side that never flips counts as 0 mV."""
    table = read_table(Path(folder) / "write.dat")
    margins, stuck = [], 0
    for k in range(1, copies + 1):
        sides = flips(table["v(wbl)"], table["v(wblb)"], table[f"v(x{k}.q)"], table[f"v(x{k}.qb)"])
        stuck += any(volts is None for volts in sides.values())
        margins.append(1e3 * min(0.0 if volts is None else volts for volts in sides.values()))
    return np.array(margins), stuck


def read_deck(vdd, copies=COPIES):
    """Each reading copy stores Q=0 and discharges its own RBL past 16 copies that store Q=1.

    Every state is forced by the write port (WWL high), so no latch depends on the operating point.
    """
    lines = ["Vdd VDD 0 {vdd}", "Vrwl RWL 0 PWL(0 0 1n 0 1.1n {vdd})"]
    for k in range(1, copies + 1):
        lines.append(f"X{k} VDD RWL 0 VDD RBL{k} VDD 0 {CELL}")
        lines += [f"XL{k}_{j} VDD 0 VDD 0 RBL{k} VDD 0 {CELL}" for j in range(1, LOAD_CELLS + 1)]
        lines.append(f"Crbl{k} RBL{k} 0 {RBL_WIRE_FF}f  $ wire estimate: 17 cells at 2.5 um, 0.2 fF/um")
    lines.append(".ic " + " ".join(f"v(rbl{k})={vdd}" for k in range(1, copies + 1)))
    columns = ["v(rwl)"] + [f"v(rbl{k})" for k in range(1, copies + 1)]
    # KLU is about twice as fast as the default solver on these 2,700 devices
    return "\n".join(lines) + "\n" + _control(["option klu", "tran 10p 11n 0 10p"], columns, "read.dat")


def _crossing(time, wave, level, falling):
    above = wave > level
    edges = np.nonzero(above[:-1] & ~above[1:])[0] if falling else np.nonzero(~above[:-1] & above[1:])[0]
    if not len(edges):
        return None
    index = edges[0]
    return time[index] + (level - wave[index]) * (time[index + 1] - time[index]) / (wave[index + 1] - wave[index])


def read_samples(folder, vdd, copies=COPIES):
    """RWL at half swing to RBL fallen by half of VDD, per copy, in ns."""
    table = read_table(Path(folder) / "read.dat")
    time = table["time"]
    start = _crossing(time, table["v(rwl)"], vdd / 2, falling=False)
    if start is None:
        raise DataError(f"{folder}: RWL never rose")
    delays = []
    for k in range(1, copies + 1):
        stop = _crossing(time, table[f"v(rbl{k})"], vdd / 2, falling=True)
        if stop is None:
            raise DataError(f"{folder}: RBL{k} did not fall by half of VDD within {time[-1] * 1e9:.0f} ns")
        delays.append((stop - start) * 1e9)
    return np.array(delays)


DECKS = {"leakage": lambda condition: leakage_deck(), "snm_sf": lambda condition: snm_deck(),
         "snm_fs": lambda condition: snm_deck(), "write": lambda condition: write_deck(),
         "read": lambda condition: read_deck(condition.vdd)}


def summary(name, samples):
    """(mean, sigma) over the copies. Copies with no spread mean the mismatch was never drawn."""
    samples = np.asarray(samples, dtype=float)
    if samples.size < 2 or not np.all(np.isfinite(samples)):
        raise SimulationError(f"{name}: {samples.size} samples, or one not finite")
    sigma = float(samples.std(ddof=1))
    if sigma <= 1e-9 * max(1.0, abs(float(samples.mean()))):
        raise SimulationError(f"{name}: the {samples.size} copies show no spread, so no mismatch was drawn")
    return float(samples.mean()), sigma


def simulate_cell(cell_text, folder, seed, workers=2):
    """Run every condition on one cell netlist. Returns the samples by condition and the count of stuck writes."""
    folder = Path(folder)

    def one(condition):
        deck = header(f"doe {condition.name} at {condition.about}", condition.section, condition.temp,
                      condition.vdd, seed + condition.offset, cell_text) + DECKS[condition.name](condition)
        where = folder / condition.name
        run(deck, where, condition.name)
        return condition.name, where

    with ThreadPoolExecutor(max_workers=workers) as pool:
        places = dict(pool.map(one, CONDITIONS))

    samples = {"leakage": leakage_samples(places["leakage"], BY_NAME["leakage"].vdd),
               "snm_sf": snm_samples(places["snm_sf"]), "snm_fs": snm_samples(places["snm_fs"]),
               "read": read_samples(places["read"], BY_NAME["read"].vdd)}
    samples["write"], stuck = write_samples(places["write"])
    return samples, stuck


def responses(samples):
    """The eight responses of one cell. Hold SNM is the skewed corner with the lower mean minus three sigma."""
    found = {}
    for key, name in (("leakage", "leak"), ("write", "wm"), ("read", "delay")):
        found[f"{name}_mean"], found[f"{name}_sigma"] = summary(name, samples[key])
    corners = {key: summary(key, samples[key]) for key in ("snm_sf", "snm_fs")}
    worse = min(corners, key=lambda key: corners[key][0] - 3 * corners[key][1])
    found["snm_mean"], found["snm_sigma"] = corners[worse]
    found["snm_corner"] = worse
    return found
