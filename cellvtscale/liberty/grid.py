import dataclasses
import math

import numpy as np

from .states import KINDS, arc_value

# The arcs allowance of 5 % or 2 ps, whichever is larger, and the refinement bound of a quarter of it
ALLOWANCE_SHARE = 0.05
ALLOWANCE_NS = 0.002
QUARTER_SHARE = ALLOWANCE_SHARE / 4
QUARTER_NS = ALLOWANCE_NS / 4
REFINEMENT_PASSES = 5
# Points a refinement may add to one axis of a cell's grid, in all its passes.
REFINEMENT_POINTS = 16


@dataclasses.dataclass
class Grid:
    """Slews in ns, and columns of loads in pF, one load per output of the cell."""
    slews: list
    columns: list

    def centres(self):
        slews = [(low + high) / 2 for low, high in zip(self.slews, self.slews[1:])]
        columns = [tuple((a + b) / 2 for a, b in zip(low, high)) for low, high in zip(self.columns, self.columns[1:])]
        return slews, columns


def interpolate(x_axis, y_axis, table, x, y):
    """Bilinear in the indices, as OpenSTA reads a table inside its range."""
    i = min(max(np.searchsorted(x_axis, x) - 1, 0), len(x_axis) - 2)
    j = min(max(np.searchsorted(y_axis, y) - 1, 0), len(y_axis) - 2)
    u = (x - x_axis[i]) / (x_axis[i + 1] - x_axis[i])
    v = (y - y_axis[j]) / (y_axis[j + 1] - y_axis[j])
    return ((1 - u) * (1 - v) * table[i][j] + u * (1 - v) * table[i + 1][j]
            + (1 - u) * v * table[i][j + 1] + u * v * table[i + 1][j + 1])


def within_quarter(interpolated, direct):
    return abs(interpolated - direct) <= max(QUARTER_SHARE * abs(direct), QUARTER_NS)


def second_difference(axis, values, index):
    """Estimated interpolation error at the middle of interval index, from the curvature of three neighbouring
    points. Of the two stencils that hold the interval, the flatter one is taken, so a bend beside the interval
    is not charged to it."""
    if len(axis) < 3:
        return math.inf
    width = axis[index + 1] - axis[index]
    estimates = []
    for first in {max(index - 1, 0), min(index, len(axis) - 3)}:
        x0, x1, x2 = axis[first:first + 3]
        f0, f1, f2 = values[first:first + 3]
        curvature = 2 * ((f2 - f1) / (x2 - x1) - (f1 - f0) / (x1 - x0)) / (x2 - x0)
        estimates.append(abs(curvature) * width ** 2 / 8)
    return min(estimates)


def refinement(arcs, events, store, slews, columns, outputs):
    """The slews and columns to insert so that every centre comes within a quarter of the allowance, and the worst centre."""
    centre_slews, centre_columns = Grid(slews, columns).centres()
    insert_slews, insert_columns = set(), set()
    worst = (0.0, "")
    for arc in arcs:
        position = outputs.index(arc.output)
        loads = [column[position] for column in columns]
        for name, kind, edge in KINDS:
            table = [[arc_value(arc, store, events, slew, column, kind, edge) for column in columns] for slew in slews]
            for i, slew in enumerate(centre_slews):
                for j, column in enumerate(centre_columns):
                    direct = arc_value(arc, store, events, slew, column, kind, edge)
                    interpolated = interpolate(slews, loads, table, slew, column[position])
                    share = abs(interpolated - direct) / max(QUARTER_SHARE * abs(direct), QUARTER_NS)
                    if share > worst[0]:
                        worst = (share, f"{name} of {arc.pin} to {arc.output} at {slew:.4g} ns and {column[position]:.4g} pF")
                    if within_quarter(interpolated, direct):
                        continue
                    along_slew = (second_difference(slews, [row[j] for row in table], i)
                                  + second_difference(slews, [row[j + 1] for row in table], i))
                    along_load = (second_difference(loads, table[i], j) + second_difference(loads, table[i + 1], j))
                    if along_slew >= along_load:
                        insert_slews.add(slew)
                    else:
                        insert_columns.add(column)
    return insert_slews, insert_columns, worst
