import dataclasses

import numpy as np
import pandas as pd
import scipy.optimize

from . import fit, fo4, kits, paths, pending, points, spice

SCAN_SUPPLIES = 8
BISECTION_STEPS = 10
FLOOR_ABOVE_VT = 0.1
FIT_GRID = 400
MEASURES = "inversion.meas"
EDGES = ("chain", "tphl_sum", "tplh_sum")


class NoSingleRoot(ValueError):
    """The scan shows no sign change, or more than one."""


# CORNERS
def rank_corners(delays):
    """The slowest and the fastest corner of {corner: delay}."""
    if len(delays) < 2:
        raise ValueError("ranking needs two corners or more")
    ordered = sorted(delays, key=delays.get)
    if delays[ordered[0]] == delays[ordered[-1]]:
        raise ValueError("every corner has the same delay, so none is slowest")
    return ordered[-1], ordered[0]


# BRACKET AND BISECTION
def scan_floor(model, cold):
    """VT at the cold end plus 0.1 V, of the polarity with the higher threshold, at the linear drain bias."""
    return max(model.n.vt(cold, fit.LINEAR_VDS), model.p.vt(cold, fit.LINEAR_VDS)) + FLOOR_ABOVE_VT


def scan_supplies(floor, top):
    if floor >= top:
        raise ValueError(f"the scan floor {floor:.3f} V lies at or above the top supply {top:.3f} V")
    return [round(float(value), 4) for value in np.linspace(floor, top, SCAN_SUPPLIES)]


def sign_changes(supplies, differences):
    """Indices i where the difference changes sign between supplies i and i + 1. A zero counts with the side above."""
    signs = np.sign(np.asarray(differences, float))
    if np.any(~np.isfinite(differences)):
        raise ValueError("a difference is not a number")
    signs[signs == 0] = 1
    return [index for index in range(len(supplies) - 1) if signs[index] != signs[index + 1]]


def bracket(supplies, differences):
    """The two supplies around the one sign change of differences. Refuses none and several."""
    changes = sign_changes(supplies, differences)
    if not changes:
        raise NoSingleRoot(f"no sign change from {supplies[0]:.3f} to {supplies[-1]:.3f} V")
    if len(changes) > 1:
        where = ", ".join(f"{supplies[index]:.3f} to {supplies[index + 1]:.3f} V" for index in changes)
        raise NoSingleRoot(f"{len(changes)} sign changes, at {where}")
    index = changes[0]
    return supplies[index], supplies[index + 1]


# A chain delay as ngspice carries it in a control variable, six significant digits.
ROUNDING = 1e-5


def replay(low, high, ends, runs, decisions, steps=BISECTION_STEPS, tolerance=1e-5):
    """Check that the deck's runs follow the rule from (low, high), and return the last bracket.

    ends holds the scan's cold-minus-hot differences at low and high, whose first sign was given to the deck.
    runs is a frame of supply_V, temp_C and chain_s, a cold and a hot run per step, in order. decisions holds the
    deck's own difference at each step, signed so that a positive one keeps the upper half.
    """
    if len(runs) != 2 * steps or len(decisions) != steps:
        raise spice.MeasurementError(f"the bisection ran {len(runs)} chains and {len(decisions)} decisions, "
                                     f"not {2 * steps} and {steps}")
    supplies = runs.supply_V.to_numpy()
    chains = runs.chain_s.to_numpy()
    temps = runs.temp_C.to_numpy()
    if np.any(temps[0::2] >= temps[1::2]):
        raise spice.MeasurementError("the bisection's runs are not a cold and a hot run per step")
    sign_low = np.sign(ends[0]) or 1.0
    # ngspice carries the middle and each chain as strings of six significant digits. Each step is checked to
    # that, the bracket moves to the supply that the deck ran, and the deck's own decision moves it.
    for step in range(steps):
        middle, ran = (low + high) / 2, supplies[2 * step]
        if abs(ran - middle) > tolerance * middle or supplies[2 * step + 1] != ran:
            raise spice.MeasurementError(f"step {step} ran at {ran:.6f} V, not at the middle {middle:.6f} V of its bracket")
        difference = chains[2 * step] - chains[2 * step + 1]
        if abs(difference) > ROUNDING * chains[2 * step] and np.sign(difference) * sign_low != np.sign(decisions[step]):
            raise spice.MeasurementError(f"step {step} at {ran:.6f} V kept the wrong half: cold less hot is "
                                         f"{difference:.4g} s, and the deck decided on {decisions[step]:.4g} s")
        if decisions[step] > 0:
            low = ran
        else:
            high = ran
    return low, high


# FITTED INVERSION
def fitted_difference(model, cold, hot, figure="chain"):
    def difference(vdd):
        return model.predict(vdd, cold)[figure] - model.predict(vdd, hot)[figure]

    return difference


def fitted_root(model, floor, top, cold, hot, figure="chain"):
    """The supply above floor where the fitted figure is the same cold and hot, by brentq. None where there is none."""
    difference = fitted_difference(model, cold, hot, figure)
    grid, values = [], []
    # The law has no solution at some low supplies, which are left out of the search.
    for vdd in np.linspace(floor, top, FIT_GRID):
        try:
            values.append(difference(vdd))
        except fit.FitError:
            continue
        grid.append(vdd)
    if len(grid) < 2:
        return None, 0
    changes = sign_changes(grid, values)
    if len(changes) != 1:
        return None, len(changes)
    index = changes[0]
    return float(scipy.optimize.brentq(difference, grid[index], grid[index + 1], xtol=1e-7)), 1


def crossing(supplies, differences):
    """The supply where differences cross zero, linear between the two nearest points of opposite sign."""
    order = np.argsort(supplies)
    supplies, differences = np.asarray(supplies, float)[order], np.asarray(differences, float)[order]
    changes = sign_changes(supplies, differences)
    if len(changes) != 1:
        return None, len(changes)
    index = changes[0]
    low, high = differences[index], differences[index + 1]
    return float(supplies[index] + (supplies[index + 1] - supplies[index]) * low / (low - high)), 1


# DECKS
def window_from_fit(model, cold, hot):
    """A point's window from the fit's predicted chain delay, the slower of cold and hot at its supply."""
    def sized(point):
        chain = max(model.predict(point.vdd, temp)["chain"] for temp in (cold, hot))
        return fo4.Window(fo4.significant(chain / fo4.STAGES))

    return sized


def bisection_deck(kit, process, flavour, low, high, sign_low, window, cold, hot):
    entry = kits.kit(kit)
    device = entry.flavour(flavour)
    steps = [[{"index": 2 * step, "temp": f"{cold:g}"}, {"index": 2 * step + 1, "temp": f"{hot:g}"}]
             for step in range(BISECTION_STEPS)]
    sizes = {"start": f"{window.start:.4g}", "end": f"{window.end:.4g}", "stop": f"{window.stop:.4g}",
             "step": f"{window.step:.4g}"}
    text = spice.render("inversion.sp.j2", kit=kit, process=process, flavour=flavour, models=entry.model_lines(process, flavour),
                        n=device.n, p=device.p, stages=fo4.stages(), fanout=fo4.FANOUT, taps=fo4.TAPS, nodes=fo4.NODES,
                        quantities=fo4.QUANTITIES, levels=fo4.LEVELS, low=f"{low:.6g}", high=f"{high:.6g}",
                        sign_low=f"{sign_low:g}", window=sizes, steps=steps, measures=MEASURES)
    temperatures = tuple(temp for _ in range(BISECTION_STEPS) for temp in (cold, hot))
    return spice.Deck("inversion", f"{kit}-{process}-{flavour}", text, {MEASURES: spice.MEASURES}, temperatures,
                      entry.spiceinit_lines(), entry.environment)


def measure_bisection(cold, hot):
    """Each run's supply, chain delay and edge sums, in run order. A -1 is a measurement that found no edge."""
    def measured(vectors, deck_path):
        table = vectors[MEASURES]
        kept = [index for index, name in enumerate(table.columns) if table.data[0, index] != -1]
        found = spice.Table(tuple(table.columns[index] for index in kept), table.data[:, kept])
        runs, late, first = [], [], None
        for index in range(2 * BISECTION_STEPS):
            if f"p{index}_supply" not in found.columns:
                raise spice.MeasurementError(f"the bisection printed no supply for run {index}; see {deck_path}")
            point = points.Point(cold if index % 2 == 0 else hot, float(found.column(f"p{index}_supply")[0]))
            times, missing = fo4.point_times(found, index)
            if missing:
                late.append(index)
                first = first or f"{missing} at {point}"
                continue
            stages = pd.DataFrame(fo4.stage_rows(point, times, deck_path))
            sums = fo4.summarize(stages).iloc[0]
            runs.append({"run": index, "supply_V": point.vdd, "temp_C": point.temp, "chain_s": sums.chain_s,
                         "tphl_sum_s": sums.tphl_sum_s, "tplh_sum_s": sums.tplh_sum_s})
        if late:
            raise spice.EdgeNotArrived(f"{len(late)} runs ended before a measurement could be made, first {first}; "
                                       f"see {deck_path}", late)
        names = [f"s{step}_decision" for step in range(BISECTION_STEPS)]
        missing = [name for name in names if name not in found.columns]
        if missing:
            raise spice.MeasurementError(f"the bisection printed no {missing[0]}; see {deck_path}")
        return pd.DataFrame(runs).assign(decision=np.repeat([found.column(name)[0] for name in names], 2))

    return measured


def run_bisection(kit, process, flavour, low, high, sign_low, window, cold, hot):
    """The bisection deck, its window doubled at most twice while an edge is late."""
    for attempt in range(fo4.DOUBLINGS + 1):
        deck = bisection_deck(kit, process, flavour, low, high, sign_low, window, cold, hot)
        try:
            runs = spice.run(deck, measure_bisection(cold, hot))
        except spice.EdgeNotArrived as error:
            if attempt == fo4.DOUBLINGS:
                raise spice.MeasurementError(f"{error} (after {fo4.DOUBLINGS} doublings of the window)") from None
            window = dataclasses.replace(window, factor=2 * window.factor)
            continue
        return runs.assign(deck=paths.shown(deck.folder))


# STUDY
@dataclasses.dataclass
class Found:
    """One flavour's inversion: the scan, the bisection's runs and the report row."""
    scan: pd.DataFrame
    runs: pd.DataFrame
    row: dict


def _differences(frame):
    cold, hot = frame.temp_C.min(), frame.temp_C.max()
    table = frame.pivot_table(index="supply_V", columns="temp_C", values=[f"{figure}_s" for figure in EDGES])
    return {figure: (table.index.to_numpy(), (table[f"{figure}_s"][cold] - table[f"{figure}_s"][hot]).to_numpy())
            for figure in EDGES}


def study(kit, process, flavours):
    """Scan and bisection on direct runs, and the fitted inversion supply, for each flavour. Writes the report."""
    specs = {flavour: points.load(kit, flavour=flavour) for flavour in flavours}
    spec = points.load(kit)
    cold, hot = min(spec.training_temperatures), max(spec.training_temperatures)
    low_supply = {flavour: min(found.training_supplies) for flavour, found in specs.items()}
    top = {flavour: found.top_supply for flavour, found in specs.items()}
    found = fo4.fits(kit, process, flavours)
    models = {flavour: fit.model_from_table(table, kit, process, flavour) for flavour, table in found.tables.items()}
    sweeps = found.sweeps
    floors = {flavour: scan_floor(model, cold) for flavour, model in models.items()}
    scans = {flavour: scan_supplies(floors[flavour], top[flavour]) for flavour in models}
    studies = [("inversion_scan", flavour, [points.Point(temp, vdd) for vdd in scans[flavour] for temp in (cold, hot)])
               for flavour in models]
    sizes = {flavour: window_from_fit(model, cold, hot) for flavour, model in models.items()}
    frames = fo4.direct(kit, process, studies, sweeps, sizes=sizes)
    scanned, brackets, reasons = {}, {}, {}
    for flavour in models:
        frame = fo4.summarize(frames["inversion_scan", flavour]).rename(columns={"vdd_V": "supply_V"})
        scanned[flavour] = frame.assign(run=frames["inversion_scan", flavour].run.iloc[0])
        supplies, differences = _differences(frame)["chain"]
        try:
            low, high = bracket(list(supplies), list(differences))
        except NoSingleRoot as error:
            reasons[flavour] = str(error)
            continue
        ends = (differences[list(supplies).index(low)], differences[list(supplies).index(high)])
        # The window of the bracket's low end, the slowest of its runs, from the fit or the scan, whichever is longer.
        scanned_chain = frame[frame.supply_V == low].chain_s.max()
        window = sizes[flavour](points.Point(cold, low))
        window = fo4.Window(max(window.stage, fo4.significant(scanned_chain / fo4.STAGES)))
        brackets[flavour] = (low, high, ends, window)
    tasks = [lambda flavour=flavour: run_bisection(kit, process, flavour, brackets[flavour][0], brackets[flavour][1],
                                                   np.sign(brackets[flavour][2][0]) or 1.0, brackets[flavour][3], cold, hot)
             for flavour in brackets]
    bisections = dict(zip(brackets, spice.run_all(tasks, f"inversion bisection {kit}/{process}")))
    published = set(models) - pending.unpublished(kit, process)
    results = {}
    for flavour, model in models.items():
        runs = bisections.get(flavour, pd.DataFrame(columns=["supply_V", "temp_C", *[f"{edge}_s" for edge in EDGES]]))
        row = {"kit": kit, "process": process, "flavour": flavour, "published": flavour in published,
               "floor_V": floors[flavour], "status": reasons.get(flavour, "one sign change")}
        if flavour in bisections:
            low, high, ends, _ = brackets[flavour]
            last = replay(low, high, ends, runs, runs.decision.to_numpy()[0::2])
            row |= {"direct_V": (last[0] + last[1]) / 2, "resolution_mV": 1e3 * (last[1] - last[0])}
        evaluated = pd.concat([scanned[flavour], runs], ignore_index=True)
        for edge, (supplies, differences) in _differences(evaluated).items():
            if edge != "chain":
                row[f"{edge}_direct_V"], row[f"{edge}_direct_crossings"] = crossing(supplies, differences)
        for edge in EDGES:
            name = "fit" if edge == "chain" else f"{edge}_fit"
            row[f"{name}_V"], row[f"{name}_crossings"] = fitted_root(model, floors[flavour], top[flavour], cold, hot, edge)
            if row[f"{name}_V"] is not None:
                row["extrapolated" if edge == "chain" else f"{name}_extrapolated"] = not low_supply[flavour] <= row[f"{name}_V"] <= top[flavour]
        if row.get("fit_V") is not None and row.get("direct_V") is not None:
            row["difference_mV"] = 1e3 * (row["fit_V"] - row["direct_V"])
        bottom, upper = scanned[flavour].supply_V.min(), scanned[flavour].supply_V.max()
        for name, supply in (("slowest_at_floor", bottom), ("slowest_at_top", upper)):
            at = scanned[flavour][scanned[flavour].supply_V == supply]
            row[name] = f"{rank_corners(dict(zip(at.temp_C, at.chain_s)))[0]:g} C"
        supplies, differences = _differences(scanned[flavour])["chain"]
        row["scan_cold_minus_hot"] = "; ".join(f"{vdd:.4f} V {1e12 * value:+.1f} ps" for vdd, value in zip(supplies, differences))
        row["scan_run"] = scanned[flavour].run.iloc[0]
        row["bisection_run"] = runs.deck.iloc[0] if flavour in bisections else ""
        results[flavour] = Found(scanned[flavour], runs, row)
    report = pd.DataFrame([found.row for found in results.values()])
    folder = paths.kit_folder(kit, process)
    folder.mkdir(parents=True, exist_ok=True)
    report.to_csv(folder / "inversion.csv", index=False, float_format="%.6g")
    plot(kit, process, models, results, cold, hot, folder / "inversion.png")
    return results


# PLOT
def plot(kit, process, models, results, cold, hot, path):
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(1, len(models), figsize=(5 * len(models), 4), squeeze=False)
    for axis, (flavour, model) in zip(axes[0], models.items()):
        found = results[flavour]
        grid = np.linspace(found.row["floor_V"], found.scan.supply_V.max(), 100)
        for temp, colour in ((cold, "tab:blue"), (25.0, "tab:green"), (hot, "tab:red")):
            axis.plot(grid, [1e12 * model.predict(vdd, temp)["chain"] for vdd in grid], color=colour, label=f"fit, {temp:g} C")
            direct = found.scan[found.scan.temp_C == temp]
            if not direct.empty:
                axis.plot(direct.supply_V, 1e12 * direct.chain_s, "o", color=colour, label=f"direct, {temp:g} C")
        for key, style in (("direct_V", "-"), ("fit_V", "--")):
            if found.row.get(key) is not None:
                axis.axvline(found.row[key], color="black", linestyle=style, label=key.replace("_V", " inversion"))
        axis.set_yscale("log")
        axis.set_xlabel("supply (V)")
        axis.set_ylabel("chain delay (ps)")
        axis.set_title(f"{kit} {process} {flavour}")
        axis.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(path, dpi=100)
    plt.close(figure)
