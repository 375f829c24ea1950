import numpy as np
import pandas as pd

from . import fit, kits, paths, points, spice

STEP = 0.01
POLARITIES = ("n", "p")
BIASES = ("linear", "diode", "saturation")


def _file(temp_index, vds_index):
    return f"iv_t{temp_index}_v{vds_index}.txt"


def deck(kit, process, flavour):
    entry, spec = kits.kit(kit), points.load(kit, flavour=flavour)
    devices = {"n": entry.flavour(flavour).n, "p": entry.flavour(flavour).p}
    currents = [f"i(vmeter_{bias}_{polarity})" for polarity in POLARITIES for bias in BIASES]
    temperatures, supplies = spec.training_temperatures, spec.training_supplies
    text = spice.render("iv_sweep.sp.j2", kit=kit, process=process, flavour=flavour, models=entry.model_lines(process, flavour),
                        linear_vds=fit.LINEAR_VDS, supplies=supplies, devices=devices, currents=currents,
                        temperatures=[f"{temp:g}" for temp in temperatures], top=f"{spec.top_supply:g}", step=STEP, file=_file)
    outputs = {_file(t, v): ("v-sweep", *currents) for t in range(len(temperatures)) for v in range(len(supplies))}
    analyses = tuple(temp for temp in temperatures for _ in supplies)
    return spice.Deck("sweep", f"{kit}-{process}-{flavour}", text, outputs, analyses, entry.spiceinit_lines(),
                      entry.environment)


def measure(kit, process, flavour):
    spec = points.load(kit, flavour=flavour)
    expected = np.round(np.arange(0, spec.top_supply + STEP / 2, STEP), 6)

    def measured(vectors, deck_path):
        rows = []
        for t, temp in enumerate(spec.training_temperatures):
            for v, vds in enumerate(spec.training_supplies):
                table = vectors[_file(t, v)]
                vgs = table.column("v-sweep")
                if len(vgs) != len(expected) or np.max(np.abs(vgs - expected)) > 1e-6:
                    raise spice.MeasurementError(f"{_file(t, v)} does not sweep VGS from 0 to {spec.top_supply:g} V "
                                                 f"in {STEP * 1000:g} mV steps; see {deck_path}")
                for polarity in POLARITIES:
                    biases = ("saturation",) if v else BIASES
                    for bias in biases:
                        # Drain current flows into the n device and out of the p device.
                        current = table.column(f"i(vmeter_{bias}_{polarity})") * (1 if polarity == "n" else -1)
                        drain = {"linear": fit.LINEAR_VDS, "saturation": vds}.get(bias, np.nan)
                        rows.append(pd.DataFrame({"polarity": polarity, "temp_C": temp, "bias": bias, "vds_V": drain,
                                                  "vgs_V": expected, "id_A": current}))
        frame = pd.concat(rows, ignore_index=True)
        on = frame[(frame.bias == "diode") & (frame.vgs_V == expected[-1])]
        if (on.id_A <= 0).any():
            raise spice.MeasurementError(f"a device conducts no forward current at VGS = {expected[-1]:g} V; see {deck_path}")
        return frame.assign(kit=kit, process=process, flavour=flavour)[
            ["kit", "process", "flavour", "polarity", "temp_C", "bias", "vds_V", "vgs_V", "id_A"]]

    return measured


def sweep(kit, process, flavours):
    """One sweep deck per flavour. Returns {flavour: frame} and writes build/KIT/PROCESS/iv/FLAVOUR.csv."""
    decks = {flavour: deck(kit, process, flavour) for flavour in flavours}
    tasks = [lambda flavour=flavour: spice.run(decks[flavour], measure(kit, process, flavour)) for flavour in flavours]
    frames = dict(zip(flavours, spice.run_all(tasks, f"sweep {kit}/{process}")))
    folder = paths.kit_folder(kit, process) / "iv"
    folder.mkdir(parents=True, exist_ok=True)
    for flavour, frame in frames.items():
        frame.assign(run=paths.shown(decks[flavour].folder)).to_csv(folder / f"{flavour}.csv", index=False)
    return {flavour: frame.assign(run=paths.shown(decks[flavour].folder)) for flavour, frame in frames.items()}
