import dataclasses
import re

from .deck import START_NS
from .plan import CharacteriseError, edge_of

# An output within 1 % of its rail at the end of its run has settled.
SETTLED_SHARE = 0.01


@dataclasses.dataclass(frozen=True)
class Point:
    """The measured values of one event at one slew and load column, delays and slews in ns, energy in pJ, and
    the input charge in C of the rising and the falling input. For the second method of the energy, each run's
    whole supply charge from time zero and the charge into the loads that it raises, in C, and its length in s."""
    delay: dict
    transition: dict
    energy: tuple
    input_charge: tuple
    whole_charge: tuple = ()
    raised_charge: tuple = ()
    run_seconds: tuple = ()
    supply: float = 0.0

    def get(self, kind, output, edge):
        """kind delay or transition, edge of the output, rise or fall."""
        return getattr(self, kind)[(output, edge)]

    def second_energy(self, direction, static_power):
        """The whole supply energy of one run less the raised loads' C VDD^2, each C from the load's own charge,
        less static_power in W over the run, in pJ."""
        if not self.whole_charge:
            raise CharacteriseError("the point holds no whole-run charges for the second method of the energy")
        return ((self.whole_charge[direction] - self.raised_charge[direction]) * self.supply
                - static_power * self.run_seconds[direction]) * 1e12


def read(deck, vectors, deck_path):
    """{(event index, slew, column): Point} of the deck's pairs of transients, and per state the leakage current in
    A from the operating points at gmin 1e-18 and at 1e-19."""
    table = vectors["measures"]
    values = dict(zip(table.columns, table.data[0]))

    def value(name):
        key = name.lower()
        if key not in values:
            raise CharacteriseError(f"the run printed no {name}; see {deck_path}")
        return float(values[key])

    supply = deck.corner.vdd
    runs = {}
    for number, transient in enumerate(deck.transients):
        if (transient.point, transient.direction) in runs:
            raise CharacteriseError(f"{deck.describe(number)} repeats an edge of its point; see {deck_path}")
        runs[(transient.point, transient.direction)] = number
    points = {}
    for (place, direction), number in runs.items():
        if direction == 0 and (place, 1) not in runs:
            raise CharacteriseError(f"{deck.describe(number)} has no falling twin; see {deck_path}")
        if direction == 1 and (place, 0) not in runs:
            raise CharacteriseError(f"{deck.describe(number)} has no rising twin; see {deck_path}")
    for place in dict.fromkeys(place for place, _ in runs):
        numbers = (runs[(place, 0)], runs[(place, 1)])
        event = deck.events[place[0]]
        # Each run starts from the operating point of one state and the other run ends in it, so the two currents
        # before the ramps are the static currents of both states. Late in a run the supply still carries a slow
        # tail, up to hundreds of times the static current.
        static = sum(-value(deck.name(number, "c")) for number in numbers) / 2
        delay, transition, energy, charge = {}, {}, [], []
        whole, raised, seconds = [], [], []
        for direction, number in enumerate(numbers):
            transient = deck.transients[number]
            loads = 0.0
            rising = 0.0
            for output in deck.outputs:
                level = value(deck.name(number, "v", output))
                sense = event.sense(output)
                if sense:
                    out_edge = edge_of(sense, direction)
                    expected = supply if out_edge == "rise" else 0.0
                    delay[(output, out_edge)] = value(deck.name(number, "d", output)) * 1e9
                    # A table slew is the time between the thresholds over the derate.
                    transition[(output, out_edge)] = value(deck.name(number, "t", output)) * 1e9 / deck.derate
                    if abs(level - expected) > SETTLED_SHARE * supply:
                        raise CharacteriseError(f"{output} stood at {level:.4g} V at the end of {deck.describe(number)}, "
                                                f"not settled at {expected:g} V; see {deck_path}")
                    if out_edge == "rise":
                        rising += abs(value(deck.name(number, "q", output)))
                loads += max(value(deck.name(number, "q", output)), 0.0)
            delivered = -value(deck.name(number, "s"))
            window = (deck.stop(transient) - START_NS) * 1e-9
            energy.append((delivered - loads - static * window) * supply * 1e12)
            charge.append(value(deck.name(number, "i")))
            whole.append(-value(deck.name(number, "w")))
            raised.append(rising)
            seconds.append(deck.stop(transient) * 1e-9)
        points[place] = Point(delay, transition, tuple(energy), tuple(charge), tuple(whole), tuple(raised), tuple(seconds),
                              supply)
    leakage = []
    for index, state in enumerate(deck.leakage):
        found = (value(f"leak{index}"), value(f"second{index}"))
        # Under about 0.2 fA ngspice's supply current is noise, and it may read below zero.
        if min(found) <= 0:
            raise CharacteriseError(f"the leakage with {state} reads {found[0]:.3g} A at gmin 1e-18 and {found[1]:.3g} A "
                                    f"at gmin 1e-19, not above zero; see {deck_path}")
        leakage.append(found)
    return points, leakage


def failed_transient(deck, message):
    """The description of the transient whose measurement a failed run's message names, or None."""
    said = message.split("; see ")[0]
    found = re.search(r"\bm(\d+)[dtqvsicw][a-z0-9_]*\b", said, re.IGNORECASE)
    if not found or int(found[1]) >= len(deck.transients):
        return None
    return deck.describe(int(found[1]))
