import dataclasses

from . import characterise, checks, plan, processes, views
from .allowance import allowance
from .build import header_of, library, netlist, output_folder, shipped, slew_thresholds
from .deck import pair
from .timing import SETTLE_NS, STEP_NS


@dataclasses.dataclass(frozen=True)
class Comparison:
    """One table of a written arc at one point against a direct run of one event, in ns."""
    table: str
    when: str
    written: float
    direct: float

    @property
    def ratio(self):
        return abs(self.written - self.direct) / allowance(self.direct)


def event_of(view, pin, when):
    """The event of pin in the side state that when names, every other input given."""
    events, _ = plan.plan(view)
    try:
        levels = checks._levels(when) if when else {}
    except checks.CheckError as error:
        raise plan.CharacteriseError(str(error)) from None
    found = [event for event in events if event.pin == pin and dict(event.side) == levels]
    if not found:
        states = ", ".join(event.when() or "no side state" for event in events if event.pin == pin)
        raise plan.CharacteriseError(f"{view.name} has no event of {pin} when {when!r}; its states of {pin} are "
                                     f"{states or 'none'}")
    return found[0]


def timing_group(cell_group, output, pin, when, path):
    """The timing group of pin on output for the state: its own where the arc is written per side state, else the
    one group of the unate arc."""
    groups = checks._pin(cell_group, output, path).get_groups("timing")
    for wanted in (when, ""):
        found = checks._related(groups, pin, wanted)
        if found:
            return checks._only(found, f"timing of {pin} to {output} when {wanted!r}", path)
    raise checks.CheckError(f"{path}: no timing group of {pin} to {output} when {when} or without a state")


def arc_point(name, corner_name, cell, pin, when, slew, load, direction):
    """The written delay and slew of each output that the event switches against a direct run of the event at slew
    in ns and load in pF on every output, for the rising input (direction 0) or the falling one (1). The run holds
    the timed paths' settle time and step limit."""
    entry = library(name)
    corner = plan.Corner.from_name(corner_name)
    path = shipped(entry, cell, corner)
    header = header_of(path)
    units = views.units(header, entry.views)
    view = views.read_cell(path, cell)
    event = event_of(view, pin, when)
    written = output_folder(entry.name, corner.name) / f"{cell}.lib"
    cell_group = checks._cell(written, cell)
    setting = characterise.deck_setting(view, corner, netlist(entry, cell), entry.views, slew_thresholds(header))
    column = tuple(load for _ in view.outputs)
    step = STEP_NS[entry.kit]
    transients = pair(0, slew, column, SETTLE_NS[entry.kit], (step, step))
    points, _, _ = processes.run("point", setting, [event], transients, "point")
    found = points[(0, slew, column)]
    rows = []
    for output, sense in event.outputs:
        edge = plan.edge_of(sense, direction)
        group = timing_group(cell_group, output, pin, event.when(), written)
        state = checks._when(group)
        for table, kind in ((f"cell_{edge}", "delay"), (f"{edge}_transition", "transition")):
            value = checks.table_value(group, table, slew * units.time, load * units.capacitance, written) / units.time
            rows.append(Comparison(f"{table} of {pin} to {output}", state, value, found.get(kind, output, edge)))
    return rows
