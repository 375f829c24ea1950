import dataclasses

from .allowance import allowance
from .grid import interpolate
from .plan import CharacteriseError
from .states import KINDS, arc_value

# Where each grid cell is judged, as shares of its slew and load intervals. Cells whose indices add up to an odd
# number take the shares the other way round.
NEAR, FAR = 0.3, 0.7


@dataclasses.dataclass(frozen=True)
class Place:
    """One off-grid point: the grid cell's indices, its slew in ns and its column of loads in pF."""
    slew_index: int
    load_index: int
    slew: float
    column: tuple


@dataclasses.dataclass(frozen=True)
class Record:
    """One table at one off-grid point."""
    pin: str
    output: str
    when: str
    table: str
    slew: float
    load: float
    interpolated: float
    direct: float

    @property
    def ratio(self):
        return abs(self.interpolated - self.direct) / allowance(self.direct)

    def describe(self):
        state = f" when {self.when}" if self.when else ""
        return (f"{self.table} of {self.pin} to {self.output}{state} at {self.slew:.4g} ns and {self.load:.4g} pF: "
                f"table {self.interpolated:.5g} ns, direct {self.direct:.5g} ns")


def places(slews, columns):
    """One point in each grid cell, alternating like a checkerboard, so that every interval of both axes is seen
    at 30 % and at 70 % wherever the other axis has two intervals or more."""
    found = []
    for i in range(len(slews) - 1):
        for j in range(len(columns) - 1):
            slew_share, load_share = (NEAR, FAR) if (i + j) % 2 == 0 else (FAR, NEAR)
            slew = slews[i] + slew_share * (slews[i + 1] - slews[i])
            column = tuple(low + load_share * (high - low) for low, high in zip(columns[j], columns[j + 1]))
            found.append(Place(i, j, slew, column))
    return found


def compare(arcs, store, offgrid, events, slews, columns, outputs):
    """Each delay and slew table of every arc, bilinear between its grid points as OpenSTA reads it, against the
    direct runs at the off-grid places. store holds the grid's points and offgrid the places' points."""
    records = []
    chosen = places(slews, columns)
    for arc in arcs:
        position = outputs.index(arc.output)
        loads = [column[position] for column in columns]
        when = arc.state.when() if arc.state is not None and arc.state.values else ""
        for name, kind, edge in KINDS:
            table = [[arc_value(arc, store, events, slew, column, kind, edge) for column in columns] for slew in slews]
            for place in chosen:
                direct = arc_value(arc, offgrid, events, place.slew, place.column, kind, edge)
                load = place.column[position]
                records.append(Record(arc.pin, arc.output, when, name, place.slew, load,
                                      interpolate(slews, loads, table, place.slew, load), direct))
    return records


def worst(records):
    """The record of the largest ratio of error to allowance. The first of equal ratios is kept."""
    if not records:
        raise CharacteriseError("no off-grid point was compared")
    return max(records, key=lambda record: record.ratio)


def judge(cell, corner, records):
    """The worst record, after failing the cell where it misses the allowance."""
    miss = worst(records)
    if miss.ratio > 1.0:
        raise CharacteriseError(f"{cell} at {corner}: an off-grid point misses the allowance, {miss.describe()} "
                                f"({miss.ratio:.2f} of it)")
    return miss
