import os
import re
from pathlib import Path

import numpy as np
import pytest

from doe import sim

pytestmark = pytest.mark.ngspice

DEVICE = "sky130_fd_pr__nfet_01v8_lvt"
WIDTH, LENGTH = 0.42, 0.15
COPIES = 30
GLOBALS = Path(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/combined/continuous/models_global.spice")


def expected_sigma():
    """The kit's threshold mismatch: delvto gets sw_mm_vth0 * AGAUSS(0, 1, 1) / sqrt(l * w), l and w in um."""
    match = re.search(rf"sw_mm_vth0_{DEVICE}\s*=\s*(\S+)", GLOBALS.read_text())
    assert match, f"no mismatch parameter for {DEVICE} in {GLOBALS}"
    return float(match[1]) / np.sqrt(WIDTH * LENGTH)


def gate_voltages(folder, section):
    """Gate voltage of each diode-connected copy at 1 uA. A pure threshold shift moves it one for one."""
    lines = [f"X{k} G{k} G{k} 0 0 {DEVICE} w={WIDTH} l={LENGTH} ad=0.12 as=0.12 pd=1.42 ps=1.42\nI{k} 0 G{k} 1u"
             for k in range(1, COPIES + 1)]
    columns = " ".join(f"v(g{k})" for k in range(1, COPIES + 1))
    deck = sim.header("threshold mismatch", section, 27, 1.8, 11) + "\n".join(lines) + (
        f"\n.control\nop\nprint {columns}\n.endc\n")
    log = sim.run(deck, folder, "mismatch")
    values = dict(re.findall(r"^v\(g(\d+)\) = (\S+)", log, re.M))
    assert len(values) == COPIES, "ngspice printed too few gate voltages"
    return np.array([float(values[str(k)]) for k in range(1, COPIES + 1)])


def test_copies_draw_the_kits_threshold_sigma(tmp_path):
    mean, sigma = sim.summary("vth", gate_voltages(tmp_path, "tt_mm"))

    assert 0.7 * expected_sigma() < sigma < 1.3 * expected_sigma()
    assert 0.3 < mean < 1.0


def test_trial_without_mismatch_fails(tmp_path):
    with pytest.raises(sim.SimulationError, match="no spread"):
        sim.summary("vth", gate_voltages(tmp_path, "tt"))
