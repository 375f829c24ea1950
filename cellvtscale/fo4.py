import dataclasses

import numpy as np
import pandas as pd

from . import fit, kits, paths, pending, points, spice

STAGES = 10
FANOUT = 4
TAPS = tuple(f"v(n{index})" for index in range(STAGES + 1))
SHARE = 0.05
FLOOR_S = 2e-12
FIGURES = ("chain", "tphl_sum", "tplh_sum")
DOUBLINGS = 2
STEPS_PER_STAGE = 40


# CHAIN
def _stages():
    """Two drivers, the ten measured stages from n0 to n10, and two loaded end stages."""
    names = ["driver1", "driver2", *(f"stage{index}" for index in range(1, STAGES + 1)), "end1", "end2"]
    nodes = ["in", "d1", *(f"n{index}" for index in range(STAGES + 1)), "e1", "e2"]
    return [{"name": name, "input": nodes[index], "output": nodes[index + 1]} for index, name in enumerate(names)]


@dataclasses.dataclass(frozen=True)
class Window:
    stage: float
    factor: int = 1

    @property
    def start(self):
        return self.stage

    @property
    def end(self):
        return 2 * self.stage

    @property
    def stop(self):
        return self.factor * (self.end + 2 * (len(_stages()) + 2) * self.stage)

    @property
    def step(self):
        return self.stage / STEPS_PER_STAGE


def _significant(value, digits=2):
    return float(f"{value:.{digits - 1}e}")


def drive_current(iv, polarity, vdd, temp):
    """The diode-connected current at VGS = VDD, linear in temperature between the swept ones."""
    rows = iv[(iv.polarity == polarity) & (iv.bias == "diode")]
    temps = np.array(sorted(rows.temp_C.unique()))
    if not temps[0] <= temp <= temps[-1]:
        raise spice.RunError(f"{temp:g} C lies outside the swept temperatures {temps[0]:g} to {temps[-1]:g} C")
    if not rows.vgs_V.min() <= vdd <= rows.vgs_V.max():
        raise spice.RunError(f"{vdd:g} V lies outside the swept supplies {rows.vgs_V.min():g} to {rows.vgs_V.max():g} V")
    at = []
    for value in temps:
        curve = rows[rows.temp_C == value].sort_values("vgs_V")
        at.append(np.interp(vdd, curve.vgs_V, curve.id_A))
    return float(np.interp(temp, temps, at))


def window(kit, iv, point):
    """The window of one point, from the kit's stage capacitance and the swept drive currents."""
    currents = [drive_current(iv, polarity, point.vdd, point.temp) for polarity in ("n", "p")]
    if min(currents) <= 0:
        raise spice.RunError(f"no drive current at {point}")
    mean = 2 / (1 / currents[0] + 1 / currents[1])
    return Window(_significant(kits.kit(kit).window_capacitance * point.vdd / mean))


def _file(index):
    return f"chain_p{index}.txt"


def chain_deck(kit, process, flavour, study, chosen, windows):
    entry = kits.kit(kit)
    device = entry.flavour(flavour)
    rows = [{"vdd": f"{point.vdd:g}", "temp": f"{point.temp:g}", "start": f"{windows[index].start:.4g}",
             "end": f"{windows[index].end:.4g}", "stop": f"{windows[index].stop:.4g}", "step": f"{windows[index].step:.4g}",
             "file": _file(index)} for index, point in enumerate(chosen)]
    text = spice.render("fo4_chain.sp.j2", kit=kit, process=process, flavour=flavour, models=entry.model_lines(process),
                        n=device.n, p=device.p, stages=_stages(), fanout=FANOUT, taps=TAPS, points=rows)
    outputs = {_file(index): ("time", *TAPS) for index in range(len(chosen))}
    return spice.Deck(study, f"{kit}-{process}-{flavour}", text, outputs, tuple(point.temp for point in chosen), entry.spiceinit)


# MEASUREMENT
def crossings(time, values, level):
    """Times where values cross level, linear between samples, and the sense of each (+1 rising)."""
    above = values > level
    index = np.nonzero(above[1:] != above[:-1])[0]
    share = (level - values[index]) / (values[index + 1] - values[index])
    return time[index] + share * (time[index + 1] - time[index]), np.where(above[index + 1], 1, -1)


def measure_chain(chosen):
    def measured(vectors, deck_path):
        rows, late = [], []
        for index, point in enumerate(chosen):
            table = vectors[_file(index)]
            time = table.column("time")
            arrivals = []
            for node, tap in enumerate(TAPS):
                times, senses = crossings(time, table.column(tap), point.vdd / 2)
                if len(times) > 1:
                    raise spice.MeasurementError(f"{tap} crosses VDD/2 {len(times)} times at {point}; see {deck_path}")
                if not len(times):
                    break
                expected = 1 if node % 2 == 0 else -1
                if senses[0] != expected:
                    raise spice.MeasurementError(f"{tap} moves the wrong way at {point}; see {deck_path}")
                arrivals.append(times[0])
            if len(arrivals) < len(TAPS):
                late.append(index)
                continue
            delays = np.diff(arrivals)
            if np.any(delays <= 0):
                raise spice.MeasurementError(f"a stage output crosses before its input at {point}; see {deck_path}")
            for stage, delay in enumerate(delays, 1):
                rows.append({"vdd_V": point.vdd, "temp_C": point.temp, "stage": stage,
                             "edge": "tphl" if stage % 2 else "tplh", "delay_s": delay})
        if late:
            raise spice.EdgeNotArrived(f"{len(late)} points ended before the last edge; see {deck_path}", late)
        return pd.DataFrame(rows)

    return measured


def summarize(stages):
    """Per point: the chain delay and the sums of the tpHL and tpLH stages."""
    sums = stages.pivot_table(index=["vdd_V", "temp_C"], columns="edge", values="delay_s", aggfunc="sum").reset_index()
    counts = stages.groupby(["vdd_V", "temp_C", "edge"]).size()
    if (counts != STAGES // 2).any():
        raise spice.MeasurementError("a point lacks some of its ten stage delays")
    sums = sums.rename(columns={"tphl": "tphl_sum_s", "tplh": "tplh_sum_s"})
    sums["chain_s"] = sums.tphl_sum_s + sums.tplh_sum_s
    return sums[["vdd_V", "temp_C", "chain_s", "tphl_sum_s", "tplh_sum_s"]]


def check_temperature_moves(summary, where):
    """A study trusts its delays only once they move with temperature at some supply."""
    for _, rows in summary.groupby("vdd_V"):
        if rows.temp_C.nunique() > 1 and np.ptp(rows.chain_s) > 1e-3 * rows.chain_s.mean():
            return
    raise spice.MeasurementError(f"{where}: the chain delay does not move with temperature at any supply")


# DIRECT RUNS
def _direct(kit, process, flavour, study, chosen, iv):
    windows = [window(kit, iv, point) for point in chosen]
    for attempt in range(DOUBLINGS + 1):
        deck = chain_deck(kit, process, flavour, study, chosen, windows)
        try:
            return spice.run(deck, measure_chain(chosen)).assign(run=paths.shown(deck.folder))
        except spice.EdgeNotArrived as error:
            if attempt == DOUBLINGS:
                raise spice.MeasurementError(f"{error} (after {DOUBLINGS} doublings of the window)") from None
            for index in error.points:
                windows[index] = dataclasses.replace(windows[index], factor=2 * windows[index].factor)


def direct(kit, process, flavours, study, chosen, sweeps):
    """Stage delays of every flavour at the chosen points, one deck per flavour."""
    tasks = [lambda flavour=flavour: _direct(kit, process, flavour, study, chosen, sweeps[flavour]) for flavour in flavours]
    frames = dict(zip(flavours, spice.run_all(tasks, f"{study} {kit}/{process}")))
    for flavour, frame in frames.items():
        check_temperature_moves(summarize(frame), f"{study} {kit} {process} {flavour}")
    return frames


def direct_summary(frame):
    return summarize(frame).assign(run=frame.run.iloc[0])


# PLAYBACK
def allowance(direct_s):
    return np.maximum(SHARE * np.abs(direct_s), FLOOR_S)


def error_ratio(predicted_s, direct_s):
    return np.abs(np.asarray(predicted_s) - np.asarray(direct_s)) / allowance(np.asarray(direct_s))


def playback(model, held_out):
    """Each held-out point's three figures, predicted against direct."""
    rows = []
    for point in held_out.itertuples():
        predicted = model.predict(point.vdd_V, point.temp_C)
        for figure in FIGURES:
            measured = getattr(point, f"{figure}_s")
            rows.append({"flavour": model.flavour, "vdd_V": point.vdd_V, "temp_C": point.temp_C, "figure": figure,
                         "direct_s": measured, "predicted_s": predicted[figure],
                         "error_pct": 100 * (predicted[figure] / measured - 1), "allowance_s": float(allowance(measured)),
                         "ratio": float(error_ratio(predicted[figure], measured)), "run": point.run})
    return pd.DataFrame(rows)


def worst(ratios, published):
    """The worst ratio over the published flavours, and its flavour."""
    chosen = {flavour: ratio for flavour, ratio in ratios.items() if flavour in published}
    if not chosen:
        raise ValueError("no flavour is published, so there is no FO4 figure")
    flavour = max(chosen, key=chosen.get)
    return flavour, chosen[flavour]


# FLOW
@dataclasses.dataclass
class Devices:
    kit: str
    process: str
    tables: dict
    failures: dict
    report: pd.DataFrame
    ratios: dict
    published: list

    @property
    def worst(self):
        return worst(self.ratios, self.published)


def sweeps_and_fits(kit, process, flavours):
    """Sweeps, training runs and look-up tables. A flavour held back by the pending list may fail its fit."""
    from . import sweep

    spec = points.load(kit)
    held = pending.unpublished(kit, process)
    failures = {}

    def refused(flavour, error):
        if flavour not in held:
            raise error
        failures[flavour] = str(error)
        fit.table_path(kit, process, flavour).unlink(missing_ok=True)

    # Thresholds come from the sweep alone, so a flavour that has none runs no training chain.
    sweeps = sweep.sweep(kit, process, flavours)
    extracted = {}
    for flavour in flavours:
        try:
            extracted[flavour] = fit.thresholds(kit, process, flavour, sweeps[flavour], sorted(spec.training_temperatures))
        except fit.FitError as error:
            refused(flavour, error)
    training = direct(kit, process, list(extracted), "fo4_training", spec.training, sweeps)
    tables = {}
    for flavour in extracted:
        summary = direct_summary(training[flavour])
        runs = f"{sweeps[flavour].run.iloc[0]}; {summary.run.iloc[0]}"
        try:
            tables[flavour] = fit.fit_flavour(kit, process, flavour, extracted[flavour], summary, runs)
        except fit.FitError as error:
            refused(flavour, error)
            continue
        fit.write_table(tables[flavour])
    return sweeps, tables, failures


def devices(kit, process, flavours):
    """Sweeps, fits and FO4 playback of a kit's flavours at one process."""
    spec = points.load(kit)
    sweeps, tables, failures = sweeps_and_fits(kit, process, flavours)
    fitted = [flavour for flavour in flavours if flavour in tables]
    held_out = direct(kit, process, fitted, "fo4_held_out", spec.held_out, sweeps)
    reports = []
    for flavour in fitted:
        model = fit.model_from_table(tables[flavour], kit, process, flavour)
        reports.append(playback(model, direct_summary(held_out[flavour])))
    report = pd.concat(reports, ignore_index=True) if reports else pd.DataFrame(columns=["flavour", "ratio"])
    folder = paths.kit_folder(kit, process) / "fo4"
    folder.mkdir(parents=True, exist_ok=True)
    report.to_csv(folder / "report.csv", index=False, float_format="%.6g")
    ratios = {flavour: float(rows.ratio.max()) for flavour, rows in report.groupby("flavour", sort=False)}
    unpublished = pending.unpublished(kit, process)
    published = [flavour for flavour in flavours if flavour not in unpublished]
    return Devices(kit, process, tables, failures, report, ratios, published)
