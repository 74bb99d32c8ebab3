"""Taguchi L8 screening array, half-effects and linear predictive equations."""
from dataclasses import dataclass

import numpy as np

from doe.netlist import FACTORS

# Two-level L8(2^7), levels coded -1 and +1
L8 = np.array([
    [-1, -1, -1, -1, -1, -1, -1],
    [-1, -1, -1, +1, +1, +1, +1],
    [-1, +1, +1, -1, -1, +1, +1],
    [-1, +1, +1, +1, +1, -1, -1],
    [+1, -1, +1, -1, +1, -1, +1],
    [+1, -1, +1, +1, -1, +1, -1],
    [+1, +1, -1, -1, +1, +1, -1],
    [+1, +1, -1, +1, -1, -1, +1],
])

# MNL, MNR, MAL, MAR, MRD, MRA on columns 1, 2, 4, 7, 5, 6. Column 3 stays
# empty: it carries the interactions within each pair (MNL with MNR, MAL with
# MAR, MRD with MRA), which are strong because a cell's margin is set by its
# weaker side. On column 3 they cannot bias a main effect.
COLUMNS = [0, 1, 3, 6, 4, 5]
SPARE = 2


class DesignError(Exception):
    pass


def trials():
    """Coded levels of the six factors for each of the eight trials."""
    return L8[:, COLUMNS].copy()


def flavours(coded):
    """Coded -1/+1 levels as flavours 0 (nominal) and 1 (high threshold)."""
    return tuple(int(level > 0) for level in coded)


def coded(flavours):
    return np.array([1 if level else -1 for level in flavours])


@dataclass
class Equation:
    """Predicted response: mean plus the sum of half-effect times coded level."""
    name: str
    mean: float
    effects: np.ndarray
    spare: float = 0.0

    def predict(self, levels):
        """Prediction for coded levels (one row or many)."""
        return self.mean + np.asarray(levels) @ self.effects

    def predict_flavours(self, flavours_):
        return float(self.predict(coded(flavours_)))

    def span(self):
        """Spread of the prediction over every assignment."""
        return 2 * float(np.abs(self.effects).sum())

    def text(self, unit=""):
        terms = " ".join(f"{'-' if effect < 0 else '+'} {abs(effect):.4g} x_{device[1:]}"
                         for device, effect in zip(FACTORS, self.effects))
        return f"{self.name} = {self.mean:.4g} {terms}" + (f" ({unit})" if unit else "")


def fit(name, responses, design=None):
    """Half-effects, (average at +1 minus average at -1) / 2, of each factor on eight responses."""
    design = L8 if design is None else design
    responses = np.asarray(responses, dtype=float)
    if responses.shape != (len(design),):
        raise DesignError(f"{name}: {responses.size} responses for {len(design)} trials")
    if not np.all(np.isfinite(responses)):
        raise DesignError(f"{name}: a response is not finite")

    half = np.array([(responses[design[:, column] > 0].mean() - responses[design[:, column] < 0].mean()) / 2
                     for column in range(design.shape[1])])
    spare = float(half[SPARE]) if design.shape[1] > SPARE else 0.0
    return Equation(name, float(responses.mean()), half[COLUMNS], spare)
