"""One integer program per predictive equation, solution sets by no-good cuts, and their intersection."""
from dataclasses import dataclass, field

import numpy as np
from scipy.optimize import Bounds, LinearConstraint, milp

from doe.netlist import FACTORS

COUNT = len(FACTORS)


class InfeasibleError(Exception):
    pass


@dataclass
class Limit:
    """sum(weight * equation) compared with a bound, on predicted values."""
    label: str
    weights: dict
    lower: float = -np.inf
    upper: float = np.inf


@dataclass
class Goal:
    equation: str
    sense: str  # "min" or "max"


@dataclass
class Result:
    tolerance: float
    sets: dict
    intersection: list
    choice: tuple
    steps: int = 0
    history: list = field(default_factory=list)


def _linear(equation):
    """(constant, coefficients) of an equation in the 0/1 flavours x, since coded = 2x - 1."""
    return equation.mean - float(equation.effects.sum()), 2 * np.asarray(equation.effects, dtype=float)


def _rows(equations, limits):
    rows, lower, upper = [], [], []
    for limit in limits:
        constant, row = 0.0, np.zeros(COUNT)
        for name, weight in limit.weights.items():
            offset, coefficients = _linear(equations[name])
            constant += weight * offset
            row += weight * coefficients
        rows.append(row)
        lower.append(limit.lower - constant)
        upper.append(limit.upper - constant)
    return rows, lower, upper


def _cut(solution):
    """No-good cut: at least one flavour must differ from this solution."""
    row = np.where(np.array(solution) > 0, -1.0, 1.0)
    return row, 1.0 - sum(solution)


def _solve(objective, rows, lower, upper):
    constraints = [LinearConstraint(np.array(rows), lower, upper)] if rows else []
    found = milp(objective, integrality=np.ones(COUNT), bounds=Bounds(0, 1), constraints=constraints)
    if found.status == 2:
        return None
    if not found.success:
        raise RuntimeError(f"milp: {found.message}")
    return tuple(int(round(value)) for value in found.x)


def feasible(equations, limits):
    """Raise InfeasibleError naming the binding limits when no assignment meets them all."""
    rows, lower, upper = _rows(equations, limits)
    if _solve(np.zeros(COUNT), rows, lower, upper) is not None:
        return
    alone = [limit.label for index, limit in enumerate(limits)
             if _solve(np.zeros(COUNT), [rows[index]], [lower[index]], [upper[index]]) is None]
    binding = alone or [limit.label for index, limit in enumerate(limits)
                        if _solve(np.zeros(COUNT), rows[:index] + rows[index + 1:], lower[:index] + lower[index + 1:],
                                  upper[:index] + upper[index + 1:]) is not None]
    raise InfeasibleError("no assignment meets every limit; binding: " + "; ".join(binding or [limit.label for limit in limits]))


class Ranking:
    """Feasible assignments of one equation, best first, pulled by repeated solves with no-good cuts."""

    def __init__(self, equation, sense, equations, limits):
        self.equation = equation
        self.sign = 1.0 if sense == "min" else -1.0
        self.rows, self.lower, self.upper = _rows(equations, limits)
        self.coefficients = self.sign * _linear(equation)[1]
        self.found = []
        self.done = False

    def _next(self):
        solution = _solve(self.coefficients, self.rows, self.lower, self.upper)
        if solution is None:
            self.done = True
            return
        self.found.append((self.sign * self.equation.predict_flavours(solution), solution))
        row, bound = _cut(solution)
        self.rows, self.lower, self.upper = self.rows + [row], self.lower + [bound], self.upper + [np.inf]

    def within(self, tolerance):
        """Every feasible assignment within tolerance * span of the optimum."""
        margin = tolerance * self.equation.span() + 1e-9 * max(1.0, abs(self.equation.mean))
        if not self.found and not self.done:
            self._next()
        while not self.done and self.found[-1][0] <= self.found[0][0] + margin:
            self._next()
        return [solution for value, solution in self.found if self.found and value <= self.found[0][0] + margin]


def solution_set(equation, sense, equations, limits, tolerance):
    return Ranking(equation, sense, equations, limits).within(tolerance)


def choose(equations, goals, limits, pick, step=0.05):
    """Widen the tolerance by step until the goals' solution sets share an assignment, then pick by one equation."""
    feasible(equations, limits)
    rankings = {goal.equation: Ranking(equations[goal.equation], goal.sense, equations, limits) for goal in goals}
    history = []
    for count in range(int(round(1 / step)) + 1):
        tolerance = round(count * step, 10)
        sets = {name: ranking.within(tolerance) for name, ranking in rankings.items()}
        common = set.intersection(*(set(members) for members in sets.values()))
        history.append((tolerance, len(common)))
        if common:
            ordered = sorted(common, key=lambda flavours: (round(pick_value(equations, pick, flavours), 12), flavours))
            return Result(tolerance, sets, ordered, ordered[0], count, history)
    raise InfeasibleError("solution sets share no assignment even at full tolerance")


def pick_value(equations, pick, flavours):
    name, sense = pick
    value = equations[name].predict_flavours(flavours)
    return value if sense == "min" else -value
