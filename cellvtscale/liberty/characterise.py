import dataclasses
import itertools

from . import offgrid, processes
from .deck import START_NS, pair
from .grid import REFINEMENT_PASSES, REFINEMENT_POINTS, Grid, refinement, steepest
from .plan import CharacteriseError, Corner, check_ports, edge_of, plan, port_order, split
from .states import KINDS, arc_energy, arc_second_energy, arc_value, shadowed, slowest_events

# The probe runs are long enough for every hd cell at 1.5 V, and a run that has not settled fails.
PROBE_SETTLE_NS = 40.0
PROBE_STEPS = 50
# Each point runs this many times its predicted delay plus slew past the ramp, and no less than the floor.
SETTLE_FACTOR = 8.0
SETTLE_FLOOR_NS = 1.0
# The largest time step of a transient is its ramp plus the predicted delay and slew, over this count.
STEPS_PER_EDGE = 10


# RESULT
@dataclasses.dataclass
class CellTables:
    cell: str
    corner: Corner
    grid: Grid
    # [(arc, {kind: 2-D list over slews and columns})], kinds cell_rise, cell_fall, rise_transition,
    # fall_transition, and power as [(event or None, {rise_power, fall_power})]
    arcs: list
    # {pin: (rise, fall)} in pF
    capacitance: dict
    # [(state as {pin: 0 or 1}, power in nW)]
    leakage: list
    passes: list
    selected: list
    worst_centre: tuple
    # The own checks: off-grid records, the worst of them, and per state the leakage in nW at gmin 1e-19,
    # and per power table [(arc, event or None, {edge: second-method energies over the slews at the smallest load})]
    offgrid: list = dataclasses.field(default_factory=list)
    offgrid_worst: object = None
    second_leakage: list = dataclasses.field(default_factory=list)
    second_energy: list = dataclasses.field(default_factory=list)
    # [(event, the mean of its rising and falling input's whole energy by the second method in pJ)] at the first slew
    # and load column, for a power tool's reading of the tables
    event_energy: list = dataclasses.field(default_factory=list)
    # The slew tables' jumps where two events' delays cross, of the arcs written over several states, the jumps that
    # split an arc into one per side state, and the transients that the split states added
    jumps: list = dataclasses.field(default_factory=list)
    splits: list = dataclasses.field(default_factory=list)
    split_transients: int = 0
    # Side states of unate arcs at the probe places where another state is slower, with their own slews
    shadowed: list = dataclasses.field(default_factory=list)


# PREDICTED EDGES
def edge_span(point, event, direction):
    """The latest output's delay, counted from zero where negative, plus its slew, in the run of one input edge."""
    spans = [max(point.delay[(output, edge_of(sense, direction))], 0.0) + point.transition[(output, edge_of(sense, direction))]
             for output, sense in event.outputs]
    return max(spans)


class Predictor:
    """Delay plus slew of each event and input edge at any slew and load of the grid, bilinear between the four
    probe corners, corners holding the first and last slews and the first and last load columns."""

    def __init__(self, probe, events, corners):
        self.probe, self.events, self.corners = probe, events, corners

    def span(self, event, direction, slew, column):
        index = self.events.index(event)
        slews, columns = self.corners
        values = [[edge_span(self.probe[(index, corner_slew, corner_column)], event, direction) for corner_column in columns]
                  for corner_slew in slews]
        u = min(max((slew - slews[0]) / (slews[1] - slews[0]), 0.0), 1.0)
        v = min(max((column[0] - columns[0][0]) / (columns[1][0] - columns[0][0]), 0.0), 1.0)
        return ((1 - u) * (1 - v) * values[0][0] + u * (1 - v) * values[1][0]
                + (1 - u) * v * values[0][1] + u * v * values[1][1])


def grid_pair(number, event, slew, column, predictor, span):
    """The two transients of a grid point, each with its window and largest step from the predicted edge."""
    spans = [predictor.span(event, direction, slew, column) for direction in (0, 1)]
    settle = max(SETTLE_FLOOR_NS, SETTLE_FACTOR * max(spans))
    ramp = slew / span
    return pair(number, slew, column, settle, [(ramp + edge) / STEPS_PER_EDGE for edge in spans])


# CHARACTERISATION
def deck_setting(view, corner, netlist, views, thresholds):
    """What every deck of the cell at the corner shares. views is the kit entry of the cell library, and thresholds
    the low and high slew thresholds as shares of the swing and the slew derate."""
    order = port_order(netlist, view.name)
    check_ports(view, order, netlist, views.rails)
    return {"views": views, "cell": view.name, "corner": corner, "netlist": netlist, "order": order,
            "inputs": list(view.inputs), "outputs": list(view.outputs), "thresholds": tuple(thresholds)}


def characterise(view, corner, grid, netlist, study, views, thresholds, log=print, priority=0):
    cell = view.name
    setting = deck_setting(view, corner, netlist, views, thresholds)
    span = (thresholds[1] - thresholds[0]) / thresholds[2]
    events, arcs = plan(view)
    outputs = setting["outputs"]
    states = [dict(zip(view.inputs, values)) for values in itertools.product((0, 1), repeat=len(view.inputs))]
    slews, columns = grid.slews, grid.columns
    passes = []

    # PROBE AND LEAKAGE
    # The probe's transients are as long as the slowest cell needs, with ngspice's default largest step.
    corners = ((slews[0], slews[-1]), (columns[0], columns[-1]))
    middle = (slews[len(slews) // 2], columns[len(columns) // 2])
    places = [*itertools.product(*corners), middle]
    probe_transients = []
    for (number, _), (slew, column) in itertools.product(enumerate(events), places):
        stop = START_NS + slew / span + PROBE_SETTLE_NS
        probe_transients += pair(number, slew, column, PROBE_SETTLE_NS, (stop / PROBE_STEPS,) * 2)
    probe, leakage, record = processes.run("probe", setting, events, probe_transients, study, states, priority)
    passes.append(record)
    chosen = slowest_events(arcs, probe, events, places)
    predictor = Predictor(probe, events, corners)
    log(f"{cell} {corner.name}: {len(chosen)} of {len(events)} events on the full grid")

    # GRID AND REFINEMENT
    # An arc whose slew table jumps by more than the allowance where two states' delays cross is written per side
    # state, each state on the whole grid, since one table can't hold both the slowest event's slew and a smooth one.
    store = {}
    worst = (0.0, "")
    splits, added, split_transients = [], set(), 0
    for number in range(1 + REFINEMENT_PASSES):
        centre_slews, centre_columns = Grid(slews, columns).centres()
        wanted = sorted({(slew, column) for slew in slews for column in columns}
                        | {(slew, column) for slew in centre_slews for column in centre_columns})
        runs = [(index, event, place) for (index, event), place in itertools.product(enumerate(chosen), wanted)
                if (index, *place) not in store]
        transients = [transient for index, event, (slew, column) in runs
                      for transient in grid_pair(index, event, slew, column, predictor, span)]
        split_transients += 2 * sum(index in added for index, _, _ in runs)
        points, _, record = processes.run(f"pass{number}", setting, chosen, transients, study, priority=priority)
        passes.append(record)
        store.update(points)
        insert_slews, insert_columns, worst, jumps = refinement(arcs, chosen, store, slews, columns, outputs)
        steep = {arc: jump for arc, jump in steepest(jumps).items() if jump.ratio > 1.0}
        for arc, jump in steep.items():
            splits.append(jump)
            position = arcs.index(arc)
            arcs[position:position + 1] = split(arc)
            for event in arc.events:
                if event not in chosen:
                    added.add(len(chosen))
                    chosen.append(event)
            log(f"{cell} {corner.name}: {arc.pin} to {arc.output} written per side state, its slew jumps "
                f"{jump.ratio:.2f} of the allowance, {jump.describe()}")
        if not insert_slews and not insert_columns and not steep:
            break
        if number == REFINEMENT_PASSES:
            raise CharacteriseError(f"{cell} at {corner.name}: after {REFINEMENT_PASSES} refinement passes a centre still misses "
                                    f"a quarter of the allowance or an arc was split, worst {worst[1]} "
                                    f"({worst[0]:.2f} of the quarter)")
        slews = sorted(set(slews) | insert_slews)
        columns = sorted(set(columns) | insert_columns)
        if len(slews) - len(grid.slews) > REFINEMENT_POINTS or len(columns) - len(grid.columns) > REFINEMENT_POINTS:
            raise CharacteriseError(f"{cell} at {corner.name}: refinement would add more than {REFINEMENT_POINTS} points to "
                                    f"an axis, worst centre {worst[1]}")
        log(f"{cell} {corner.name}: pass {number} grid {len(slews)} slews by {len(columns)} loads, {len(chosen)} events")

    # OFF-GRID WAVE
    # The grid is final only once the last pass has been read, so its unseen points run as one more wave.
    targets = offgrid.places(slews, columns)
    transients = [transient for (index, event), place in itertools.product(enumerate(chosen), targets)
                  for transient in grid_pair(index, event, place.slew, place.column, predictor, span)]
    split_transients += 2 * len(targets) * len(added)
    unseen, _, record = processes.run("offgrid", setting, chosen, transients, study, priority=priority)
    passes.append(record)
    records = offgrid.compare(arcs, store, unseen, chosen, slews, columns, outputs)
    miss = offgrid.worst(records)
    log(f"{cell} {corner.name}: off-grid worst {miss.ratio:.3f} of the allowance, {miss.describe()}")
    offgrid.judge(cell, corner.name, records)

    # TABLES
    tables = []
    for arc in arcs:
        found = {}
        for name, kind, edge in KINDS:
            found[name] = [[arc_value(arc, store, chosen, slew, column, kind, edge) for column in columns] for slew in slews]
        # Power per side state wherever every state of the arc ran the full grid, so a power tool that adds the
        # outputs of fa_2 counts each event once. Otherwise the slowest state's, as for the delay.
        if arc.state is None and len(arc.events) > 1 and all(event in chosen for event in arc.events):
            groups = [(event, dataclasses.replace(arc, events=(event,))) for event in arc.events]
        else:
            groups = [(None, arc)]
        found["power"] = []
        for event, part in groups:
            energies = {f"{edge}_power": [[arc_energy(part, store, chosen, slew, column, edge) for column in columns]
                                          for slew in slews] for edge in ("rise", "fall")}
            found["power"].append((event, energies))
        tables.append((arc, found))
    capacitance = {}
    for pin in view.inputs:
        charges = [store[(chosen.index(event), slews[0], columns[0])].input_charge for event in chosen if event.pin == pin]
        if not charges:
            raise CharacteriseError(f"{cell}: no simulated event switches {pin}")
        capacitance[pin] = (max(charge[0] for charge in charges) / corner.vdd * 1e12,
                            max(-charge[1] for charge in charges) / corner.vdd * 1e12)
    leakage_power = [(state, current * corner.vdd * 1e9) for state, (current, _) in zip(states, leakage)]
    second_leakage = [(state, current * corner.vdd * 1e9) for state, (_, current) in zip(states, leakage)]

    # SECOND METHOD OF THE ENERGY
    # Each power table at its smallest load, with the static power of the event's two states from their operating
    # points.
    currents = {tuple(state[pin] for pin in view.inputs): current for state, (current, _) in zip(states, leakage)}

    def static_power(event):
        side = dict(event.side)
        levels = [tuple({**side, event.pin: level}[pin] for pin in view.inputs) for level in (0, 1)]
        return sum(currents[key] for key in levels) / 2 * corner.vdd

    second = []
    for arc, found in tables:
        for event, _ in found["power"]:
            part = arc if event is None else dataclasses.replace(arc, events=(event,))
            energies = {edge: [arc_second_energy(part, store, chosen, slew, columns[0], edge, static_power) for slew in slews]
                        for edge in ("rise", "fall")}
            second.append((arc, event, energies))
    events_at_corner = []
    for index, event in enumerate(chosen):
        point = store[(index, slews[0], columns[0])]
        events_at_corner.append((event, sum(point.second_energy(direction, static_power(event)) for direction in (0, 1)) / 2))
    return CellTables(cell, corner, Grid(slews, columns), tables, capacitance, leakage_power, passes,
                      [(event.pin, dict(event.side)) for event in chosen], worst, records, miss, second_leakage, second,
                      events_at_corner, jumps, splits, split_transients, shadowed(arcs, probe, events, places))
