import numpy as np
import pandas

from .. import paths
from .checks import CheckError

COLUMNS = ("cell", "table", "own_ps", "kit_ps")
KINDS = {"delay": ("cell_rise", "cell_fall"), "slew": ("rise_transition", "fall_transition")}
BINS = 40


def read_reference(path):
    """The sign-off run's comparison of the written tables with the kit's, with the relative error of each entry."""
    try:
        frame = pandas.read_csv(path)
    except FileNotFoundError:
        raise CheckError(f"{path}: no such file; run the cell configuration's sign-off first") from None
    except (pandas.errors.ParserError, pandas.errors.EmptyDataError) as error:
        raise CheckError(f"{path} can't be read: {error}") from None
    missing = [column for column in COLUMNS if column not in frame.columns]
    if missing:
        raise CheckError(f"{path} has no column {', '.join(missing)}")
    frame = frame[frame.table.isin(KINDS["delay"] + KINDS["slew"])]
    values = frame[["own_ps", "kit_ps"]].apply(pandas.to_numeric, errors="coerce")
    if frame.empty or values.isna().any().any() or (values.kit_ps == 0).any():
        raise CheckError(f"{path} holds no delay or slew entries, or entries that are no numbers or zero")
    frame = frame.assign(error_pct=(values.own_ps - values.kit_ps) / values.kit_ps.abs() * 100)
    frame["kind"] = np.where(frame.table.isin(KINDS["delay"]), "delay", "slew")
    return frame


def summary(frame):
    """Per cell and kind, the count, median and 90th percentile of the absolute relative error in percent."""
    rows = []
    for (cell, kind), group in frame.groupby(["cell", "kind"]):
        error = group.error_pct.abs()
        rows.append({"cell": cell, "kind": kind, "entries": len(group), "median_pct": float(np.median(error)),
                     "p90_pct": float(np.percentile(error, 90))})
    return pandas.DataFrame(rows)


def draw(frame, folder, corner):
    """One PNG a cell: histograms of the signed relative error of its delays and slews."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    folder.mkdir(parents=True, exist_ok=True)
    written = []
    for cell, group in frame.groupby("cell"):
        figure, axes = plt.subplots(1, 2, figsize=(9, 3.5))
        for axis, kind in zip(axes, ("delay", "slew")):
            errors = group[group.kind == kind].error_pct
            axis.hist(errors, bins=BINS, color="tab:blue" if kind == "delay" else "tab:orange")
            axis.set_xlabel(f"{kind} error against the kit's table, %")
            axis.set_ylabel("entries")
            axis.set_title(f"{kind}, {len(errors)} entries")
        figure.suptitle(f"{cell} at {corner}")
        figure.tight_layout()
        path = folder / f"{cell}.png"
        figure.savefig(path, dpi=100)
        plt.close(figure)
        written.append(path)
    return written


def histograms(configuration):
    """The histograms and the summary of every corner that the configuration's sign-off run compared."""
    folder = paths.ROOT / "build" / "signoff" / configuration / "models"
    files = sorted(folder.glob("reference.*.csv"))
    if not files:
        raise CheckError(f"no reference comparison under {folder}; run `signoff run signoff/{configuration}.toml` first")
    found = {}
    for path in files:
        corner = path.name.removeprefix("reference.").removesuffix(".csv")
        frame = read_reference(path)
        draw(frame, paths.ROOT / "build" / "histograms" / configuration / corner, corner)
        found[corner] = summary(frame)
    return found
