import dataclasses

import pandas as pd

from . import fit, inversion, kits, paths, pending, points


@dataclasses.dataclass(frozen=True)
class Tables:
    models: dict
    # {(process, flavour): pending key} of the tables that the list holds back
    held: dict


# TABLES
def tables(kit, folder=None, pending_path=None):
    """The fitted tables of every process under build/KIT/PROCESS/fit/, the unpublished ones set aside."""
    entry = kits.kit(kit)
    folder = folder or paths.build_root() / kit
    # The fit folder also holds beta.csv, so only the kit's flavours are read.
    found = sorted(path for path in folder.glob("*/fit/*.csv") if path.stem in entry.flavours)
    if not found:
        raise fit.TableError(f"no fitted table under {folder}/PROCESS/fit/; run cellvtscale fit --kit {kit} --process PROCESS")
    models, held = {}, {}
    for path in found:
        process, flavour = entry.check_process(path.parent.parent.name), path.stem
        row = pending.held_back(kit, flavour, process, pending_path)
        if row:
            held[process, flavour] = row[0]
            continue
        models[process, flavour] = fit.load_model(kit, process, flavour, path)
    return Tables(models, held)


# RANKING
def corner_name(process, temp):
    return f"{process} {temp:g} C"


def ranking(kit, models, specification=points.SPECIFICATION):
    """Per flavour and supply, the slowest and fastest process and temperature by the fitted FO4 chain delay, over
    every training and held-out temperature and supply of the flavour."""
    rows = []
    for flavour in sorted({flavour for _, flavour in models}):
        spec = points.load(kit, specification, flavour)
        temperatures = sorted(spec.training_temperatures + spec.held_out_temperatures)
        processes = [process for process, name in models if name == flavour]
        for vdd in sorted(spec.training_supplies + spec.held_out_supplies):
            delays = {corner_name(process, temp): models[process, flavour].predict(vdd, temp)["chain"]
                      for process in processes for temp in temperatures}
            slowest, fastest = inversion.rank_corners(delays)
            rows.append({"kit": kit, "flavour": flavour, "vdd_V": vdd, "slowest": slowest, "slowest_s": delays[slowest],
                         "fastest": fastest, "fastest_s": delays[fastest], "processes": " ".join(processes)})
    return pd.DataFrame(rows)


def changes(frame, column="slowest"):
    """(flavour, lower supply, upper supply, corner below, corner above) wherever the ranked corner changes between
    neighbouring supplies."""
    found = []
    for flavour, rows in frame.groupby("flavour", sort=False):
        rows = rows.sort_values("vdd_V")
        for (low, below), (high, above) in zip(zip(rows.vdd_V, rows[column]), zip(rows.vdd_V[1:], rows[column][1:])):
            if below != above:
                found.append((flavour, low, high, below, above))
    return found


def study(kit, folder=None):
    found = tables(kit, folder)
    frame = ranking(kit, found.models)
    out = (folder or paths.build_root() / kit) / "corners.csv"
    frame.to_csv(out, index=False, float_format="%.6g")
    return found, frame, out
