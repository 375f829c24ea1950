import csv
import sys

import pandas

from cellvtscale import spice
from cellvtscale.liberty import characterise
from cellvtscale.liberty.characterise import Corner, Event, Row, CellDeck

CASES = [
    ("sky130_fd_sc_hd__a221oi_1", Event("A1", (("A2", 1), ("B1", 0), ("B2", 0), ("C1", 0)), (("Y", "negative_unate"),)),
     0.122474, ((0.00524126,), (0.0549416,), (0.0005,)), 8.0),
    ("sky130_fd_sc_hd__fa_2", Event("CIN", (("A", 1), ("B", 0)), (("COUT", "positive_unate"), ("SUM", "negative_unate"))),
     0.122474, ((0.0121033, 0.0120084), (0.292979, 0.288401), (0.0005, 0.0005)), 12.0),
]
corner = Corner.from_name("tt_025C_1v80")
rows = []
for cell, event, slew, columns, settle in CASES:
    netlist = f"build/extracted/{cell}.spice"
    order = characterise.port_order(netlist, cell)
    outputs = sorted(output for output, _ in event.outputs)
    deck = CellDeck(cell, corner, netlist, order, outputs, [event], [Row("0", slew, columns)], settle, title="old build")
    spiced = deck.text("old_build", f"{cell}")
    found = {}

    def measure(vectors, path):
        found["points"], _ = deck.read(vectors, path)
        table = vectors["measures"]
        return pandas.DataFrame({"name": table.columns, "value": table.data[0]})

    spice.run(spiced, measure)
    _, end = deck.window(Row("0", slew, columns))
    for copy, column in enumerate(columns):
        point = found["points"][(0, 0, copy)]
        base = {"cell": cell, "pin": event.pin, "side": " ".join(f"{pin}={level}" for pin, level in event.side), "slew_ns": slew,
                "loads_pF": " ".join(f"{load:g}" for load in column), "settle_ns": settle, "stop_ns": f"{end:.6g}",
                "step_ns": f"{end / 50:.6g}"}
        for (output, edge), value in point.delay.items():
            rows.append(base | {"figure": f"delay {output} {edge}", "value": f"{value:.9g}"})
        for (output, edge), value in point.transition.items():
            rows.append(base | {"figure": f"transition {output} {edge}", "value": f"{value:.9g}"})
        for direction, value in zip(("rising", "falling"), point.energy):
            rows.append(base | {"figure": f"energy {direction} input", "value": f"{value:.9g}"})
        for direction, value in zip(("rising", "falling"), point.input_charge):
            rows.append(base | {"figure": f"input charge {direction} input", "value": f"{value:.9g}"})
writer = csv.DictWriter(sys.stdout, fieldnames=list(rows[0]))
writer.writeheader()
writer.writerows(rows)
