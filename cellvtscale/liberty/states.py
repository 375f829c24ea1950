import dataclasses
import itertools

from .allowance import allowance
from .plan import CharacteriseError, edge_of

KINDS = (("cell_rise", "delay", "rise"), ("cell_fall", "delay", "fall"),
         ("rise_transition", "transition", "rise"), ("fall_transition", "transition", "fall"))


def _candidates(arc, store, events, slew, column):
    found = [(store[(events.index(event), slew, column)], event) for event in arc.events if event in events]
    if not found:
        raise CharacteriseError(f"no simulated event for the arc {arc.pin} to {arc.output}")
    return found


def slowest(arc, store, events, slew, column, edge):
    """The point and event of the arc's simulated event with the largest delay on one output edge. The first of
    equal delays is kept."""
    return max(_candidates(arc, store, events, slew, column), key=lambda found: found[0].get("delay", arc.output, edge))


def arc_value(arc, store, events, slew, column, kind, edge):
    """A delay or slew of the arc at one point, both of the simulated event with the largest delay on that output
    edge, as a timer that reruns the arc sees them. Where two events' delays cross, the slew jumps."""
    point, _ = slowest(arc, store, events, slew, column, edge)
    return point.get(kind, arc.output, edge)


def arc_energy(arc, store, events, slew, column, edge):
    """The internal energy of the event with the largest delay on the output's edge, shared evenly over the
    outputs that the event switches."""
    point, event = slowest(arc, store, events, slew, column, edge)
    direction = 0 if edge_of(event.sense(arc.output), 0) == edge else 1
    return point.energy[direction] / len(event.outputs)


def arc_second_energy(arc, store, events, slew, column, edge, static_power):
    """arc_energy by the second method, for the same event: the whole run's supply energy less the raised loads'
    C VDD^2 and less static_power(event) in W over the run, shared as arc_energy shares it."""
    point, event = slowest(arc, store, events, slew, column, edge)
    direction = 0 if edge_of(event.sense(arc.output), 0) == edge else 1
    return point.second_energy(direction, static_power(event)) / len(event.outputs)


def slowest_events(arcs, probe, events, places):
    """The events of each unate arc with the largest delay on one edge at one of the probe places, or all of them."""
    chosen = set()
    for arc in arcs:
        if len(arc.events) == 1:
            chosen.add(arc.events[0])
            continue
        for place, edge in itertools.product(places, ("rise", "fall")):
            _, event = slowest(arc, probe, events, *place, edge)
            chosen.add(event)
    return [event for event in events if event in chosen]


# SHADOWED STATES
@dataclasses.dataclass(frozen=True)
class Shadowed:
    """A side state of a unate arc at a probe place where another state has the larger delay, with its slew and the
    slew of the slowest state, which the table holds."""
    arc: object
    event: object
    edge: str
    slew: float
    column: tuple
    written: float
    own: float

    @property
    def ratio(self):
        return (self.own - self.written) / allowance(self.written)

    def describe(self):
        return (f"{self.edge}_transition of {self.arc.pin} to {self.arc.output} when {self.event.when()} at {self.slew:.4g} ns and "
                f"{self.column[0]:.4g} pF: {self.own:.5g} ns against {self.written:.5g} ns written")


def shadowed(arcs, probe, events, places):
    """The slew of every side state of each unate arc over several states at each probe place and edge where it is
    not the slowest, against the slowest state's slew. A path that holds such a state sees its own slew, which may
    be longer than the table's."""
    found = []
    for arc in arcs:
        if len(arc.events) == 1:
            continue
        for place, edge in itertools.product(places, ("rise", "fall")):
            point, slow = slowest(arc, probe, events, *place, edge)
            written = point.get("transition", arc.output, edge)
            for event in arc.events:
                if event != slow:
                    own = probe[(events.index(event), *place)].get("transition", arc.output, edge)
                    found.append(Shadowed(arc, event, edge, place[0], place[1], written, own))
    return found
