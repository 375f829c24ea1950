import concurrent.futures
import math

import pandas

from .. import spice
from . import measure
from .deck import CellDeck
from .plan import CharacteriseError

# Transients in one ngspice process at most. sky130's models take about 7 s to load and a transient of one cell
# copy 0.03 to 0.2 s, so a full process keeps the load under a tenth of its run. A pass with fewer transients
# runs as one process and pays its load in full.
PROCESS_TRANSIENTS = 1400

def model_load_seconds(setting, study, priority=0):
    """The CPU seconds of an ngspice process that loads the corner's models and the cell and runs nothing. ngspice's
    own load time is wall-clock, which counts the wait for a core on a busy machine, so the load is timed alone."""
    deck = CellDeck(setting["views"], setting["cell"], setting["corner"], setting["netlist"], setting["order"],
                    setting["inputs"], setting["outputs"], [], [], title="model load", thresholds=setting["thresholds"])
    return spice.cost(deck.text(study, f"{setting['corner'].name}-{setting['cell']}-model-load"), priority)


def split(transients, limit=PROCESS_TRANSIENTS):
    """Processes of at most limit transients and of even size, each pair of a point's edges kept together."""
    pairs = [transients[first:first + 2] for first in range(0, len(transients), 2)]
    if any(len(pair) != 2 or pair[0].point != pair[1].point for pair in pairs):
        raise CharacteriseError("the transients do not come in pairs of one point's rising and falling edges")
    if not pairs:
        return []
    count = math.ceil(len(transients) / limit)
    size = math.ceil(len(pairs) / count)
    return [[transient for pair in pairs[first:first + size] for transient in pair] for first in range(0, len(pairs), size)]


def run(name, setting, events, transients, study, leakage=(), priority=0):
    """Points and leakage currents of the transients, split over processes that share the pool, and the pass's
    record. setting holds the deck's cell library views, cell, corner, netlist, port order, inputs, outputs and slew
    thresholds."""
    groups = split(transients)
    if leakage and not groups:
        groups = [[]]
    if not groups:
        return {}, [], {"pass": name, "points": 0, "transients": 0, "processes": 0, "core_seconds": 0.0, "simulated": True}

    def one(number, group):
        states = leakage if number == 0 else ()
        label = name if len(groups) == 1 else f"{name}-{number}"
        deck = CellDeck(setting["views"], setting["cell"], setting["corner"], setting["netlist"], setting["order"],
                        setting["inputs"], setting["outputs"], events, group, states, title=label,
                        thresholds=setting["thresholds"])
        text = deck.text(study, f"{setting['corner'].name}-{setting['cell']}-{label}")
        parsed = {}

        def measured(vectors, deck_path):
            parsed["points"], parsed["leakage"] = measure.read(deck, vectors, deck_path)
            table = vectors["measures"]
            return pandas.DataFrame({"name": table.columns, "value": table.data[0]})

        try:
            spice.run(text, measured, priority=priority)
        except spice.SimulationError as error:
            failed = measure.failed_transient(deck, str(error))
            if failed:
                raise CharacteriseError(f"{failed} failed its measurement: {error}") from None
            raise
        return parsed, spice.cpu_seconds(text)

    with concurrent.futures.ThreadPoolExecutor(max_workers=len(groups)) as pool:
        done = list(pool.map(one, range(len(groups)), groups))
    points, found_leakage = {}, []
    for parsed, _ in done:
        points.update(parsed["points"])
        found_leakage += parsed["leakage"]
    simulated = all(seconds is not None for _, seconds in done)
    record = {"pass": name, "points": len(transients) // 2, "transients": len(transients), "processes": len(groups),
              "core_seconds": round(sum(seconds for _, seconds in done), 2) if simulated else None, "simulated": simulated}
    return points, found_leakage, record
