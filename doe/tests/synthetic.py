"""Known truths for the flow tests."""
import numpy as np

from doe import design

# The paper's 8T equations 11 to 14, normalised, as half-effects on our six
# factors. Its M2 and M4 are the pull-downs, M5 and M6 the write access
# devices and M7 and M8 the read port; its pull-ups M1 and M3 are not factors
# here and are dropped. Equations 13 and 14 (SNM) carry no read-port term,
# as a decoupled read port should, and 11 and 12 (power) carry no M6 term.
#                    MNL    MNR    MAL    MAR    MRD    MRA
PAPER = {
    "mu_pwr":    (0.30, [0.06,  1.00,  0.43,  0.00,  0.01,  0.02]),
    "sigma_pwr": (0.10, [0.03,  1.00,  0.44,  0.00,  0.01,  0.01]),
    "mu_snm":    (0.40, [0.03,  0.58, -0.04,  0.40,  0.00,  0.00]),
    "sigma_snm": (0.37, [0.35, -0.33,  1.00,  1.00,  0.00,  0.00]),
}


def equation(name, mean, effects):
    return design.Equation(name, mean, np.array(effects, dtype=float))


def responses(truth, noise=0.0, seed=0):
    """The eight L8 responses of a known equation, with optional Gaussian noise."""
    values = truth.predict(design.trials())
    if noise:
        values = values + np.random.default_rng(seed).normal(0.0, noise, size=values.shape)
    return values


# A cell in the flow's own units, loosely like the sized 8T cell: high
# threshold cuts leakage and read speed, and strong pull-downs help hold SNM.
#                         mean    MNL    MNR    MAL    MAR    MRD    MRA
CELL = {
    "leak_mean":   (2.40,  [-0.30, -0.30, -0.20, -0.20, -0.25, -0.25]),
    "leak_sigma":  (0.60,  [-0.10, -0.10, -0.05, -0.05, -0.08, -0.08]),
    "snm_mean":    (560.0, [12.0,  12.0,  -3.0,  -3.0,   0.0,   0.0]),
    "snm_sigma":   (9.0,   [-0.5,  -0.5,   0.3,   0.3,   0.0,   0.0]),
    "wm_mean":     (600.0, [4.0,    4.0, -40.0, -40.0,   0.0,   0.0]),
    "wm_sigma":    (20.0,  [0.5,    0.5,   2.0,   2.0,   0.0,   0.0]),
    "delay_mean":  (0.40,  [0.00,  0.00,  0.00,  0.00,  0.10,  0.08]),
    "delay_sigma": (0.03,  [0.00,  0.00,  0.00,  0.00,  0.008, 0.006]),
}


def cell_table(scale_leakage=1.0, noise=0.0, seed=0):
    """Trial responses of the synthetic cell, leakage scaled (about 0.01 at typical against ff)."""
    table = {}
    for number, (name, (mean, effects)) in enumerate(CELL.items()):
        factor = scale_leakage if name.startswith("leak") else 1.0
        truth = equation(name, mean * factor, np.array(effects) * factor)
        table[name] = responses(truth, noise * abs(mean) * factor, seed * 100 + number)
    return table
