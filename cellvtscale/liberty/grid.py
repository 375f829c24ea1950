import dataclasses
import math

import numpy as np

from .allowance import QUARTER_NS, QUARTER_SHARE, allowance
from .plan import CharacteriseError
from .states import KINDS, arc_value, slowest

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


# CROSSINGS
@dataclasses.dataclass(frozen=True)
class Jump:
    """The step of a unate arc's slew table where the event of the largest delay changes, on one edge of a grid cell:
    the cell's indices, the crossing's slew and load, the events before and after it, and their slews there."""
    arc: object
    table: str
    slew_index: int
    load_index: int
    slew: float
    load: float
    events: tuple
    slews: tuple

    @property
    def step(self):
        return self.slews[1] - self.slews[0]

    @property
    def ratio(self):
        """The step against the allowance of the shorter slew, since a point on either side may be judged by it."""
        return abs(self.step) / allowance(min(self.slews))

    def describe(self):
        states = [event.when() or "no side" for event in self.events]
        return (f"{self.table} of {self.arc.pin} to {self.arc.output} at {self.slew:.4g} ns and {self.load:.4g} pF, "
                f"{states[0]} {self.slews[0]:.5g} ns to {states[1]} {self.slews[1]:.5g} ns")


def crossing(margins, first, second):
    """The share along a grid edge at which two events' delays cross, and their slews there, all linear between the
    edge's ends. margins are the first event's delay less the second's at both ends, first and second the events'
    slews there."""
    start, end = margins
    if start < 0 or end > 0:
        raise CharacteriseError(f"the delay margins {start:g} and {end:g} do not cross from the first event to the second")
    share = 0.5 if start == end else start / (start - end)
    return share, tuple(low + share * (high - low) for low, high in (first, second))


def cell_jumps(arc, name, edge, events, store, slews, columns, loads, i, j):
    """The jumps of one slew table along the edges of grid cell (i, j) whose ends have different slowest events.
    None where all four corners share their slowest event."""
    corners = {(a, b): slowest(arc, store, events, slews[a], columns[b], edge)[1] for a in (i, i + 1) for b in (j, j + 1)}
    if len(set(corners.values())) == 1:
        return None
    found = []
    for start, end in (((i, j), (i + 1, j)), ((i, j + 1), (i + 1, j + 1)), ((i, j), (i, j + 1)), ((i + 1, j), (i + 1, j + 1))):
        before, after = corners[start], corners[end]
        if before == after:
            continue
        ends = [[store[(events.index(event), slews[a], columns[b])] for event in (before, after)] for a, b in (start, end)]
        margins = [pair[0].get("delay", arc.output, edge) - pair[1].get("delay", arc.output, edge) for pair in ends]
        share, values = crossing(margins, *[[pair[number].get("transition", arc.output, edge) for pair in ends]
                                            for number in (0, 1)])
        slew = slews[start[0]] + share * (slews[end[0]] - slews[start[0]])
        load = loads[start[1]] + share * (loads[end[1]] - loads[start[1]])
        found.append(Jump(arc, name, i, j, slew, load, (before, after), values))
    return found


# REFINEMENT
def refinement(arcs, events, store, slews, columns, outputs):
    """The slews and columns to insert so that every centre comes within a quarter of the allowance, the worst
    centre, and the jumps of the slew tables. A slew table is judged only in grid cells whose four corners share
    their slowest event, since elsewhere it steps where two events' delays cross, and the steps are returned."""
    centre_slews, centre_columns = Grid(slews, columns).centres()
    insert_slews, insert_columns = set(), set()
    worst = (0.0, "")
    jumps = []
    for arc in arcs:
        position = outputs.index(arc.output)
        loads = [column[position] for column in columns]
        for name, kind, edge in KINDS:
            table = [[arc_value(arc, store, events, slew, column, kind, edge) for column in columns] for slew in slews]
            for i, slew in enumerate(centre_slews):
                for j, column in enumerate(centre_columns):
                    if kind == "transition" and len(arc.events) > 1:
                        found = cell_jumps(arc, name, edge, events, store, slews, columns, loads, i, j)
                        if found is not None:
                            jumps += found
                            continue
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
    return insert_slews, insert_columns, worst, jumps


def steepest(jumps):
    """{arc: its jump of the largest ratio}. The first of equal ratios is kept."""
    found = {}
    for jump in jumps:
        if jump.arc not in found or jump.ratio > found[jump.arc].ratio:
            found[jump.arc] = jump
    return found
