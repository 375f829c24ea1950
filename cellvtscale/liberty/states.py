import itertools

from .plan import CharacteriseError, edge_of

KINDS = (("cell_rise", "delay", "rise"), ("cell_fall", "delay", "fall"),
         ("rise_transition", "transition", "rise"), ("fall_transition", "transition", "fall"))


def _candidates(arc, store, events, slew, column):
    found = [(store[(events.index(event), slew, column)], event) for event in arc.events if event in events]
    if not found:
        raise CharacteriseError(f"no simulated event for the arc {arc.pin} to {arc.output}")
    return found


def slowest(arc, store, events, slew, column, edge, kind="delay"):
    """The point and event of the arc's simulated event with the largest delay, or the longest transition, of one
    output edge."""
    return max(_candidates(arc, store, events, slew, column), key=lambda found: found[0].get(kind, arc.output, edge))


def arc_value(arc, store, events, slew, column, kind, edge):
    """A delay or slew of the arc at one point, the largest over its simulated events. Each table takes its own
    slowest event: a slew taken from the event of the largest delay jumps where two events' delays cross."""
    point, _ = slowest(arc, store, events, slew, column, edge, kind)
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
    """The events of each unate arc with the largest delay or the longest transition of one edge at one of the
    probe places, or all of them."""
    chosen = set()
    for arc in arcs:
        if len(arc.events) == 1:
            chosen.add(arc.events[0])
            continue
        for place, edge, kind in itertools.product(places, ("rise", "fall"), ("delay", "transition")):
            values = [(probe[(events.index(event),) + place].get(kind, arc.output, edge), events.index(event))
                      for event in arc.events]
            chosen.add(events[max(values)[1]])
    return [event for event in events if event in chosen]

