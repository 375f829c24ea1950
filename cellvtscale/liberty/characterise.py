import concurrent.futures
import contextlib
import dataclasses
import heapq
import itertools
import threading
import math
import re
import time
from pathlib import Path

import numpy as np

from .. import kits, spice, workers
from . import functions


class CharacteriseError(RuntimeError):
    pass


# The refinement bound is a quarter of the arcs allowance of 5 % or 2 ps.
QUARTER_SHARE = 0.05 / 4
QUARTER_NS = 0.002 / 4
REFINEMENT_PASSES = 5
# Points a refinement may add to one axis of a cell's grid, in all its passes.
REFINEMENT_POINTS = 16
# The probe runs are long enough for every hd cell at 1.5 V, and a row that has not settled fails.
PROBE_SETTLE_NS = 40.0
SETTLE_FACTOR = 8.0
SETTLE_FLOOR_NS = 1.0
START_NS = 0.2
# An output within 1 % of its rail at the end of its run has settled.
SETTLED_SHARE = 0.01


# Copies of the cell in one ngspice process. A transient's cost per copy grows with the copies beside it,
# whose edges all set its steps, so a pass's events are split over processes of this many copies at most.
CHUNK_COPIES = 24

RAILS = ("VPWR", "VPB", "VGND", "VNB")

# Rows in one ngspice process. Each row's transients start from their own operating points, so rows split over
# processes give the same figures, and a long pass no longer waits on a few full processes at its end.
ROWS_PER_PROCESS = 12


# PROCESS SLOTS
class Slots:
    """The pool's ngspice processes, handed out by priority, lowest first, then in the order asked. Cells and their
    chunks run in threads that share these, and the largest cells go first so that they do not end the build alone."""

    def __init__(self, count):
        self.free = count
        self.condition = threading.Condition()
        self.waiting = []
        self.tickets = itertools.count()

    @contextlib.contextmanager
    def held(self, priority):
        with self.condition:
            ticket = (priority, next(self.tickets))
            heapq.heappush(self.waiting, ticket)
            while self.free == 0 or self.waiting[0] != ticket:
                self.condition.wait()
            heapq.heappop(self.waiting)
            self.free -= 1
            self.condition.notify_all()
        try:
            yield
        finally:
            with self.condition:
                self.free += 1
                self.condition.notify_all()


_slots = None
_slots_lock = threading.Lock()


def slots(priority=0):
    global _slots
    with _slots_lock:
        if _slots is None:
            _slots = Slots(workers.count())
    return _slots.held(priority)


# CORNER
@dataclasses.dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temperature: float

    @classmethod
    def from_name(cls, name):
        """tt_025C_1v50 or ss_n40C_1v60, as the kit names its Liberty corners."""
        found = re.fullmatch(r"([a-z]{2})_(n?)(\d+)C_(\d+)v(\d+)", name)
        if not found:
            raise CharacteriseError(f"corner {name!r} is not named PROCESS_TEMPC_VvMM, such as tt_025C_1v50")
        process, negative, degrees, volts, hundredths = found.groups()
        temperature = -float(degrees) if negative else float(degrees)
        return cls(name, process, float(f"{volts}.{hundredths}"), temperature)


# EVENTS AND ARCS
@dataclasses.dataclass(frozen=True)
class Event:
    """One input edge at one side state, with the outputs that it switches and their senses."""
    pin: str
    side: tuple
    outputs: tuple

    def sense(self, output):
        return dict(self.outputs).get(output)

    def ports(self, order, copy, supply):
        values = dict(self.side)
        nodes = []
        for port in order:
            if port == self.pin:
                nodes.append(f"drive_{copy}")
            elif port in values:
                nodes.append("high" if values[port] else "0")
            elif port in ("VPWR", "VPB"):
                nodes.append(supply)
            elif port in ("VGND", "VNB"):
                nodes.append("0")
            else:
                nodes.append(f"out_{copy}_{port}")
        return nodes


@dataclasses.dataclass(frozen=True)
class Arc:
    """A timing arc as written: one per side state for a non-unate pin, one over its states for a unate one."""
    output: str
    pin: str
    sense: str
    events: tuple
    state: object = None


def plan(view):
    """The events of a cell and the arcs written from them."""
    events, arcs = {}, []
    for output in view.outputs:
        function = view.function(output)
        for pin in view.inputs:
            if pin not in function.inputs:
                continue
            states = functions.side_states(function, pin, view.inputs)
            keys = []
            for state in states:
                key = (pin, state.values)
                found = events.setdefault(key, {})
                found[output] = state.sense
                keys.append(key)
            if functions.sense(function, pin) == "non_unate":
                arcs += [Arc(output, pin, state.sense, (key,), state) for key, state in zip(keys, states)]
            else:
                arcs.append(Arc(output, pin, states[0].sense, tuple(keys)))
    ordered = {key: Event(key[0], key[1], tuple((output, found[output]) for output in view.outputs if output in found))
               for key, found in events.items()}
    arcs = [dataclasses.replace(arc, events=tuple(ordered[key] for key in arc.events)) for arc in arcs]
    return list(ordered.values()), arcs


# GRID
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


# MEASUREMENTS
@dataclasses.dataclass(frozen=True)
class Point:
    """The measured values of one event at one slew and load column, delays and slews in ns, energy in pJ."""
    delay: dict
    transition: dict
    energy: tuple
    input_charge: tuple

    def get(self, kind, output, edge):
        """kind delay or transition, edge of the output, rise or fall."""
        return getattr(self, kind)[(output, edge)]


def edge_of(sense, direction):
    """The output edge in the run of one input edge, direction 0 for the rising input and 1 for the falling one."""
    rising = (sense == "positive_unate") == (direction == 0)
    return "rise" if rising else "fall"


# DECKS
@dataclasses.dataclass(frozen=True)
class Row:
    name: str
    slew: float
    columns: tuple


class CellDeck:
    """One ngspice process: leakage copies, then rows of one slew each with one copy of the cell per load column."""

    def __init__(self, cell, corner, netlist, order, outputs, events, rows, settle_ns, leakage=(), title="arc rows", span=0.6):
        self.cell, self.corner, self.netlist = cell, corner, Path(netlist).resolve()
        self.order, self.outputs, self.events = order, outputs, events
        self.rows, self.settle_ns, self.leakage = rows, settle_ns, leakage
        self.title, self.span = title, span
        self.width = max((len(row.columns) for row in rows), default=0)

    def copy_name(self, event, copy):
        return f"e{event}k{copy}"

    def ramp(self, slew):
        """A straight ramp whose time between the slew thresholds is the slew."""
        return slew / self.span

    def quiet(self, end):
        """Where the settled level is read, a tenth of the settle time before the end of a run."""
        return end - self.settle_ns / 10

    def window(self, row):
        """Start and end of the transient of one edge. Each edge starts from the operating point of its side of the
        ramp, as a characteriser's single-edge run does, so no charge is left on stacked nodes by the other edge."""
        return START_NS, START_NS + self.ramp(row.slew) + self.settle_ns

    def text(self, study, name):
        supply = self.corner.vdd
        middle, low, high = supply * 0.5, supply * 0.2, supply * 0.8
        copies = []
        for index, event in enumerate(self.events):
            for copy in range(self.width):
                label = self.copy_name(index, copy)
                copies.append({"name": label, "ports": event.ports(self.order, label, f"supply_{label}"),
                               "outputs": self.outputs})
        leakage = []
        for index, values in enumerate(self.leakage):
            nodes = []
            for port in self.order:
                if port in values:
                    nodes.append("high" if values[port] else "0")
                elif port in ("VPWR", "VPB"):
                    nodes.append(f"leak{index}")
                elif port in ("VGND", "VNB"):
                    nodes.append("0")
                else:
                    nodes.append(f"leakout{index}_{port}")
            leakage.append({"name": f"s{index}", "ports": nodes})
        rows = []
        for number, row in enumerate(self.rows):
            begin, end = self.window(row)
            ramp = self.ramp(row.slew)
            loads = []
            runs = [{"levels": (0, supply), "measures": [], "printed": []}, {"levels": (supply, 0), "measures": [], "printed": []}]
            for index, event in enumerate(self.events):
                for copy in range(self.width):
                    label = self.copy_name(index, copy)
                    column = row.columns[min(copy, len(row.columns) - 1)]
                    loads.append((label, [(output, f"{load * 1e-12:.6e}") for output, load in zip(self.outputs, column)]))
                    if copy >= len(row.columns):
                        continue
                    prefix = f"r{number}{label}"
                    for direction, edge in enumerate(("rise", "fall")):
                        measures, printed = runs[direction]["measures"], runs[direction]["printed"]
                        for output in self.outputs:
                            node = f"v(out_{label}_{output})"
                            sense = event.sense(output)
                            if sense:
                                out_edge = edge_of(sense, direction)
                                measures.append(f"meas tran {prefix}d{output}{direction} trig v(input) val={middle:g} {edge}=1 "
                                                f"targ {node} val={middle:g} {out_edge}=1")
                                first, second = (low, high) if out_edge == "rise" else (high, low)
                                measures.append(f"meas tran {prefix}t{output}{direction} trig {node} val={first:g} {out_edge}=1 "
                                                f"targ {node} val={second:g} {out_edge}=1")
                                printed += [f"{prefix}d{output}{direction}", f"{prefix}t{output}{direction}"]
                            measures.append(f"meas tran {prefix}q{output}{direction} integ i(vload_{label}_{output}) "
                                            f"from={begin:.6g}n to={end:.6g}n")
                            measures.append(f"meas tran {prefix}v{output}{direction} find {node} at={self.quiet(end):.6g}n")
                            printed += [f"{prefix}q{output}{direction}", f"{prefix}v{output}{direction}"]
                        measures.append(f"meas tran {prefix}s{direction} integ i(vsupply_{label}) from={begin:.6g}n to={end:.6g}n")
                        measures.append(f"meas tran {prefix}i{direction} integ i(vdrive_{label}) from={begin:.6g}n to={end:.6g}n")
                        printed += [f"{prefix}s{direction}", f"{prefix}i{direction}"]
                        measures.append(f"meas tran {prefix}c{direction}0 find i(vsupply_{label}) at={begin * 0.99:.6g}n")
                        printed.append(f"{prefix}c{direction}0")
            rows.append({"name": row.name, "slew": f"{row.slew:g}", "ramp": f"{ramp:.6g}", "step": f"{end / 50:.6g}",
                         "stop": f"{end:.6g}", "loads": loads,
                         "runs": [dict(run, low=f"{run['levels'][0]:g}", high=f"{run['levels'][1]:g}") for run in runs]})
        deck_text = spice.render("liberty_cell.sp.j2", cell=self.cell, corner=self.corner.name, title=self.title,
                                 models="\n".join(kits.kit("sky130").model_lines(self.corner.process)),
                                 netlist=self.netlist, temperature=f"{self.corner.temperature:g}", supply=f"{supply:g}",
                                 start=f"{START_NS:g}", leakage=leakage, copies=copies if self.rows else [], rows=rows)
        analyses = (1 if self.leakage else 0) + 2 * len(self.rows)
        return spice.Deck(study=study, name=name, text=deck_text, outputs={"measures": spice.MEASURES},
                          temperatures=(self.corner.temperature,) * analyses,
                          spiceinit=kits.kit("sky130").spiceinit_lines())

    def read(self, vectors, deck_path):
        """{(event index, row index, copy): Point} and the leakage currents in A, per state."""
        table = vectors["measures"]
        values = dict(zip(table.columns, table.data[0]))

        def value(name):
            key = name.lower()
            if key not in values:
                raise CharacteriseError(f"the run printed no {name}; see {deck_path}")
            return float(values[key])

        supply = self.corner.vdd
        points = {}
        for number, row in enumerate(self.rows):
            begin, end = self.window(row)
            for index, event in enumerate(self.events):
                for copy in range(len(row.columns)):
                    prefix = f"r{number}{self.copy_name(index, copy)}"
                    delay, transition, energy, charge = {}, {}, [], []
                    # Each run starts from the operating point of one state and the other run ends in it, so the two
                    # currents before the ramps are the static currents of both states. Late in a run the supply
                    # still carries a slow tail, up to hundreds of times the static current.
                    resting = [-value(f"{prefix}c{direction}0") for direction in (0, 1)]
                    for direction in (0, 1):
                        loads = 0.0
                        for output in self.outputs:
                            level = value(f"{prefix}v{output}{direction}")
                            sense = event.sense(output)
                            if sense:
                                out_edge = edge_of(sense, direction)
                                expected = supply if out_edge == "rise" else 0.0
                                delay[(output, out_edge)] = value(f"{prefix}d{output}{direction}") * 1e9
                                transition[(output, out_edge)] = value(f"{prefix}t{output}{direction}") * 1e9
                                if abs(level - expected) > SETTLED_SHARE * supply:
                                    raise CharacteriseError(
                                        f"{output} of event {event.pin} {dict(event.side)} stood at {level:.4g} V at the end of "
                                        f"the {'rising' if direction == 0 else 'falling'} input's run of row {row.name}, not settled "
                                        f"at {expected:g} V; see {deck_path}")
                            loads += max(value(f"{prefix}q{output}{direction}"), 0.0)
                        delivered = -value(f"{prefix}s{direction}")
                        static = sum(resting) / 2 * (end - begin) * 1e-9
                        energy.append((delivered - loads - static) * supply * 1e12)
                        charge.append(value(f"{prefix}i{direction}"))
                    points[(index, number, copy)] = Point(delay, transition, tuple(energy), tuple(charge))
        leakage = [value(f"s{index}_leak") for index in range(len(self.leakage))]
        return points, leakage


# NETLIST
def port_order(netlist, cell):
    """The extracted subcircuit's ports, in the order that signoff writes them."""
    path = Path(netlist)
    if not path.is_file():
        raise CharacteriseError(f"no netlist for {cell} at {path}; run `signoff extract signoff/sky130hd_cells.toml {cell}` first")
    found = re.search(rf"(?im)^\.subckt\s+{re.escape(cell)}\s+(.*)$", path.read_text())
    if not found:
        raise CharacteriseError(f"{path} holds no subcircuit {cell}")
    return found[1].split()


# RESULT
@dataclasses.dataclass
class CellTables:
    cell: str
    corner: Corner
    grid: Grid
    # [(arc, {kind: 2-D list over slews and columns})], kinds cell_rise, cell_fall, rise_transition,
    # fall_transition, rise_power, fall_power
    arcs: list
    # {pin: (rise, fall)} in pF
    capacitance: dict
    # [(state as {pin: 0 or 1}, power in nW)]
    leakage: list
    passes: list
    selected: list
    worst_centre: tuple


KINDS = (("cell_rise", "delay", "rise"), ("cell_fall", "delay", "fall"),
         ("rise_transition", "transition", "rise"), ("fall_transition", "transition", "fall"))


def slowest(arc, store, events, slew, column, edge):
    """The point and event of the arc's slowest simulated event for one output edge."""
    candidates = [(store[(events.index(event), slew, column)], event) for event in arc.events if event in events]
    if not candidates:
        raise CharacteriseError(f"no simulated event for the arc {arc.pin} to {arc.output}")
    return max(candidates, key=lambda found: found[0].get("delay", arc.output, edge))


def arc_value(arc, store, events, slew, column, kind, edge):
    """A delay or slew of the arc at one point, from the slowest of its simulated events for that edge."""
    point, _ = slowest(arc, store, events, slew, column, edge)
    return point.get(kind, arc.output, edge)


def arc_energy(arc, store, events, slew, column, edge):
    """The event's internal energy on the output's edge, shared evenly over the outputs that the event switches."""
    point, event = slowest(arc, store, events, slew, column, edge)
    direction = 0 if edge_of(event.sense(arc.output), 0) == edge else 1
    return point.energy[direction] / len(event.outputs)


def slowest_events(arcs, probe, events, corners):
    """The events of each unate arc that are slowest at one of the probe points for one edge, or all of them."""
    chosen = set()
    for arc in arcs:
        if len(arc.events) == 1:
            chosen.add(arc.events[0])
            continue
        for place, edge in itertools.product(corners, ("rise", "fall")):
            delays = [(probe[(events.index(event),) + place].get("delay", arc.output, edge), events.index(event))
                      for event in arc.events]
            chosen.add(events[max(delays)[1]])
    return [event for event in events if event in chosen]


def characterise(view, corner, grid, netlist, study, span=0.6, log=print, priority=0):
    cell = view.name
    order = port_order(netlist, cell)
    missing = [pin for pin in (*view.inputs, *view.outputs) if pin not in order]
    if missing:
        raise CharacteriseError(f"{netlist} has no port {', '.join(missing)} of {cell}")
    unknown = [port for port in order if port not in (*view.inputs, *view.outputs, *RAILS)]
    if unknown:
        raise CharacteriseError(f"{netlist} has ports {', '.join(unknown)} of {cell} that are neither pins nor rails")
    events, arcs = plan(view)
    outputs = list(view.outputs)
    states = [dict(zip(view.inputs, values)) for values in itertools.product((0, 1), repeat=len(view.inputs))]
    slews, columns = grid.slews, grid.columns
    passes = []

    def run(name, chosen, rows, settle, leakage=()):
        width = max((len(row.columns) for row in rows), default=1)
        size = max(1, CHUNK_COPIES // width)
        chunks = [chosen[first:first + size] for first in range(0, len(chosen), size)] or [[]]
        groups = [list(range(first, min(first + ROWS_PER_PROCESS, len(rows)))) for first in range(0, len(rows), ROWS_PER_PROCESS)]
        groups = groups or [[]]
        # Leakage copies go with the first process only.
        jobs = [(number, chunk, part, group, leakage if number == 0 and part == 0 else ())
                for number, chunk in enumerate(chunks) for part, group in enumerate(groups)]

        def one(job):
            number, chunk, part, group, states = job
            label = name if len(jobs) == 1 else f"{name}-{number}" if len(groups) == 1 else f"{name}-{number}-{part}"
            arguments = (cell, corner, netlist, order, outputs, chunk, [rows[row] for row in group], settle, states)
            deck = CellDeck(*arguments, title=label, span=span).text(study, f"{corner.name}-{cell}-{label}")
            parsed = {}

            def measure(vectors, deck_path):
                import pandas

                parsed["points"], parsed["leakage"] = CellDeck(*arguments, span=span).read(vectors, deck_path)
                table = vectors["measures"]
                return pandas.DataFrame({"name": table.columns, "value": table.data[0]})

            with slots(priority):
                began = time.monotonic()
                spice.run(deck, measure)
                seconds = time.monotonic() - began
            simulated = not (deck.folder / "cache.txt").exists()
            return parsed, seconds, simulated

        with concurrent.futures.ThreadPoolExecutor(max_workers=len(jobs)) as pool:
            done = list(pool.map(one, jobs))
        points, found_leakage = {}, []
        offsets = [sum(len(chunk) for chunk in chunks[:number]) for number in range(len(chunks))]
        for (number, _, _, group, _), (parsed, _, _) in zip(jobs, done):
            for (index, row, copy), point in parsed["points"].items():
                points[(offsets[number] + index, group[row], copy)] = point
            found_leakage += parsed["leakage"]
        passes.append({"pass": name, "rows": len(rows), "events": len(chosen), "copies": width, "processes": len(jobs),
                       "core_seconds": round(sum(seconds for _, seconds, simulated in done if simulated), 1),
                       "simulated": all(simulated for _, _, simulated in done)})
        return points, found_leakage

    # PROBE AND LEAKAGE
    middle = len(slews) // 2
    probe_rows = [Row("probe_low", slews[0], (columns[0], columns[-1])),
                  Row("probe_high", slews[-1], (columns[0], columns[-1])),
                  Row("probe_centre", slews[middle], (columns[len(columns) // 2],))]
    probe, leakage = run("probe", events, probe_rows, PROBE_SETTLE_NS, states)
    corners = [(0, 0), (0, 1), (1, 0), (1, 1), (2, 0)]
    chosen = slowest_events(arcs, probe, events, corners)
    spans = [delay + probe[key].transition[edge] for key in probe for edge, delay in probe[key].delay.items()]
    settle = max(SETTLE_FLOOR_NS, math.ceil(SETTLE_FACTOR * max(spans)))
    log(f"{cell} {corner.name}: {len(chosen)} of {len(events)} events on the full grid, runs {settle:g} ns past the ramp")

    # GRID AND REFINEMENT
    store = {}
    worst = (0.0, "")
    for number in range(1 + REFINEMENT_PASSES):
        centre_slews, centre_columns = Grid(slews, columns).centres()
        wanted = sorted({(slew, column) for slew in slews for column in columns}
                        | {(slew, column) for slew in centre_slews for column in centre_columns})
        wanted = [point for point in wanted if (0, *point) not in store]
        rows = []
        for slew, group in itertools.groupby(wanted, key=lambda point: point[0]):
            rows.append(Row(f"{len(rows)}", slew, tuple(column for _, column in group)))
        points, _ = run(f"pass{number}", chosen, rows, settle)
        for (index, row_number, copy), point in points.items():
            row = rows[row_number]
            store[(index, row.slew, row.columns[copy])] = point
        insert_slews, insert_columns, worst = refinement(arcs, chosen, store, slews, columns, outputs)
        if not insert_slews and not insert_columns:
            break
        if number == REFINEMENT_PASSES:
            raise CharacteriseError(f"{cell} at {corner.name}: after {REFINEMENT_PASSES} refinement passes a centre still misses "
                                    f"a quarter of the allowance, worst {worst[1]} ({worst[0]:.2f} of the quarter)")
        slews = sorted(set(slews) | insert_slews)
        columns = sorted(set(columns) | insert_columns)
        if len(slews) - len(grid.slews) > REFINEMENT_POINTS or len(columns) - len(grid.columns) > REFINEMENT_POINTS:
            raise CharacteriseError(f"{cell} at {corner.name}: refinement would add more than {REFINEMENT_POINTS} points to "
                                    f"an axis, worst centre {worst[1]}")
        log(f"{cell} {corner.name}: pass {number} grid {len(slews)} slews by {len(columns)} loads")

    # TABLES
    tables = []
    for arc in arcs:
        found = {}
        for name, kind, edge in KINDS:
            found[name] = [[arc_value(arc, store, chosen, slew, column, kind, edge) for column in columns] for slew in slews]
        # Power per side state wherever every state of the arc ran the full grid, so a power tool that adds the
        # outputs of fa_2 counts each event once. Otherwise the slowest state's, as for the timing.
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
    leakage_power = [(state, current * corner.vdd * 1e9) for state, current in zip(states, leakage)]
    return CellTables(cell, corner, Grid(slews, columns), tables, capacitance, leakage_power, passes,
                      [(event.pin, dict(event.side)) for event in chosen], worst)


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
