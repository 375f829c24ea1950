import dataclasses
import re
from pathlib import Path

from . import functions


class CharacteriseError(RuntimeError):
    pass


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

    def when(self):
        return "&".join(name if level else f"!{name}" for name, level in self.side)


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


def split(arc):
    """A unate arc as one arc per side state, each with its state's `when`, as a non-unate pin is written."""
    if arc.state is not None:
        raise CharacteriseError(f"the arc {arc.pin} to {arc.output} is already one side state's")
    return [Arc(arc.output, arc.pin, arc.sense, (event,), functions.SideState(event.side, arc.sense)) for event in arc.events]


def edge_of(sense, direction):
    """The output edge in the run of one input edge, direction 0 for the rising input and 1 for the falling one."""
    rising = (sense == "positive_unate") == (direction == 0)
    return "rise" if rising else "fall"


# NETLIST
def port_order(netlist, cell):
    """The subcircuit's ports, in the order of its netlist."""
    path = Path(netlist)
    if not path.is_file():
        raise CharacteriseError(f"no netlist for {cell} at {path}")
    found = re.search(rf"(?im)^\.subckt\s+{re.escape(cell)}\s+(.*)$", path.read_text())
    if not found:
        raise CharacteriseError(f"{path} holds no subcircuit {cell}")
    return found[1].split()


def check_ports(view, order, netlist, rails):
    """Every pin of the view is a port of the netlist, and every other port is a rail."""
    missing = [pin for pin in (*view.inputs, *view.outputs) if pin not in order]
    if missing:
        raise CharacteriseError(f"{netlist} has no port {', '.join(missing)} of {view.name}")
    unknown = [port for port in order if port not in (*view.inputs, *view.outputs, *rails)]
    if unknown:
        raise CharacteriseError(f"{netlist} has ports {', '.join(unknown)} of {view.name} that are neither pins nor rails")
