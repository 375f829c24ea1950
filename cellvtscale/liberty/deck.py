import dataclasses
from pathlib import Path

from .. import kits, spice
from .plan import CharacteriseError, edge_of

START_NS = 0.2


@dataclasses.dataclass(frozen=True)
class Transient:
    """One input edge of one event at one slew and load column, run from its own operating point. Times in ns."""
    event: int
    slew: float
    column: tuple
    direction: int
    settle: float
    max_step: float

    @property
    def point(self):
        return (self.event, self.slew, self.column)


def pair(event, slew, column, settle, max_steps):
    """The rising and the falling input's transients of one point, in that order."""
    return [Transient(event, slew, tuple(column), direction, settle, max_steps[direction]) for direction in (0, 1)]


class CellDeck:
    """One ngspice process on one copy of the cell: one transient an input edge, then leakage per state. The side
    inputs are pulse sources held at their levels and the loads are capacitors, both set with `alter` before each run."""

    def __init__(self, views, cell, corner, netlist, order, inputs, outputs, events, transients, leakage=(),
                 title="transients", thresholds=None):
        self.views, self.cell, self.corner, self.netlist = views, cell, corner, Path(netlist).resolve()
        self.order, self.inputs, self.outputs = list(order), list(inputs), list(outputs)
        self.events, self.transients, self.leakage = list(events), list(transients), list(leakage)
        self.title = title
        if thresholds is None or len(thresholds) != 3 or not 0 < thresholds[0] < thresholds[1] < 1:
            raise CharacteriseError(f"the slew thresholds of {cell} are {thresholds}, not two shares of the swing in order "
                                    "and a derate")
        if not 0 < thresholds[2] <= 1:
            raise CharacteriseError(f"the slew derate of {cell} is {thresholds[2]}, outside 0 to 1")
        self.thresholds = tuple(thresholds[:2])
        self.derate = thresholds[2]
        for event in self.events:
            levels = dict(event.side)
            missing = [pin for pin in self.inputs if pin != event.pin and pin not in levels]
            if missing:
                raise CharacteriseError(f"the event {event.pin} {levels} of {cell} sets no level on {', '.join(missing)}")

    @property
    def span(self):
        """The share of the swing that a table slew spans: between the slew thresholds, over the derate."""
        return (self.thresholds[1] - self.thresholds[0]) / self.derate

    # TIMES
    def ramp(self, slew):
        """A straight ramp whose time between the slew thresholds is the slew times the derate."""
        return slew / self.span

    def stop(self, transient):
        return START_NS + self.ramp(transient.slew) + transient.settle

    def quiet(self, transient):
        """Where the settled level is read, a tenth of the settle time before the end of a run."""
        return self.stop(transient) - transient.settle / 10

    # NAMES
    @staticmethod
    def name(number, kind, output=""):
        return f"m{number}{kind}{output}"

    def describe(self, number):
        transient = self.transients[number]
        event = self.events[transient.event]
        loads = ", ".join(f"{output} {load:g} pF" for output, load in zip(self.outputs, transient.column))
        return (f"transient {number + 1} of {len(self.transients)} ({'rising' if transient.direction == 0 else 'falling'} "
                f"{event.pin} at {dict(event.side)}, slew {transient.slew:g} ns, {loads})")

    # TEXT
    def _levels(self, values):
        return [(pin, self.corner.vdd if values.get(pin) else 0.0) for pin in self.inputs]

    def _measures(self, number, transient):
        supply = self.corner.vdd
        middle, low, high = supply * 0.5, supply * self.thresholds[0], supply * self.thresholds[1]
        event = self.events[transient.event]
        edge = "rise" if transient.direction == 0 else "fall"
        begin, end = START_NS, self.stop(transient)
        measures, printed = [], []
        for output in self.outputs:
            node = f"v(out_{output})"
            sense = event.sense(output)
            if sense:
                out_edge = edge_of(sense, transient.direction)
                delay, slew = self.name(number, "d", output), self.name(number, "t", output)
                measures.append(f"meas tran {delay} trig v(pin_{event.pin}) val={middle:g} {edge}=1 "
                                f"targ {node} val={middle:g} {out_edge}=1")
                first, second = (low, high) if out_edge == "rise" else (high, low)
                measures.append(f"meas tran {slew} trig {node} val={first:g} {out_edge}=1 targ {node} val={second:g} {out_edge}=1")
                printed += [delay, slew]
            charge, level = self.name(number, "q", output), self.name(number, "v", output)
            measures.append(f"meas tran {charge} integ i(vload_{output}) from={begin:.6g}n to={end:.6g}n")
            measures.append(f"meas tran {level} find {node} at={self.quiet(transient):.6g}n")
            printed += [charge, level]
        supplied, driven, resting = self.name(number, "s"), self.name(number, "i"), self.name(number, "c")
        whole = self.name(number, "w")
        measures.append(f"meas tran {supplied} integ i(vsupply) from={begin:.6g}n to={end:.6g}n")
        measures.append(f"meas tran {driven} integ i(vdrive_{event.pin}) from={begin:.6g}n to={end:.6g}n")
        measures.append(f"meas tran {resting} find i(vsupply) at={begin * 0.99:.6g}n")
        # The whole run's supply charge, for the second method of the energy
        measures.append(f"meas tran {whole} integ i(vsupply) from=0n to={end:.6g}n")
        printed += [supplied, driven, resting, whole]
        return measures, printed

    def text(self, study, name):
        supply = self.corner.vdd
        ports = []
        for port in self.order:
            if port in self.inputs:
                ports.append(f"pin_{port}")
            elif port in self.outputs:
                ports.append(f"out_{port}")
            elif port in self.views.power_ports:
                ports.append("supply")
            elif port in self.views.ground_ports:
                ports.append("0")
            else:
                raise CharacteriseError(f"{self.netlist} has a port {port} of {self.cell} that is neither pin nor rail")
        leakage = [[(pin, f"{level:g}") for pin, level in self._levels(state)] for state in self.leakage]
        runs = []
        for number, transient in enumerate(self.transients):
            event = self.events[transient.event]
            ramp = self.ramp(transient.slew)
            sources = []
            for pin, level in self._levels(dict(event.side)):
                if pin == event.pin:
                    low, high = (0.0, supply) if transient.direction == 0 else (supply, 0.0)
                    sources.append((pin, f"{low:g} {high:g} {START_NS:g}n {ramp:.6g}n {ramp:.6g}n 1 2"))
                else:
                    sources.append((pin, f"{level:g} {level:g} {START_NS:g}n 1n 1n 1 2"))
            measures, printed = self._measures(number, transient)
            runs.append({"description": self.describe(number),
                         "loads": [(output, f"{load * 1e-12:.6e}") for output, load in zip(self.outputs, transient.column)],
                         "sources": sources, "stop": f"{self.stop(transient):.6g}", "max_step": f"{transient.max_step:.6g}",
                         "measures": measures, "printed": printed})
        entry = kits.kit(self.views.kit)
        deck_text = spice.render("liberty_cell.sp.j2", cell=self.cell, corner=self.corner.name, title=self.title,
                                 models="\n".join(entry.model_lines(self.corner.process)), netlist=self.netlist,
                                 temperature=f"{self.corner.temperature:g}", supply=f"{supply:g}", start=f"{START_NS:g}",
                                 inputs=self.inputs, outputs=self.outputs, ports=ports, leakage=leakage, runs=runs)
        # Each leakage state runs two operating points.
        analyses = 2 * len(self.leakage) + len(self.transients)
        outputs = {"measures": spice.MEASURES} if analyses else {}
        return spice.Deck(study=study, name=name, text=deck_text, outputs=outputs,
                          temperatures=(self.corner.temperature,) * analyses, spiceinit=entry.spiceinit_lines())
