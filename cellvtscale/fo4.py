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
AGREEMENT = 1e-3


# CHAIN
def stages():
    """Two drivers, the ten measured stages from n0 to n10, and two loaded end stages.

    high is the logic level of each stage's output before the input ramp, when the input is low.
    """
    names = ["driver1", "driver2", *(f"stage{index}" for index in range(1, STAGES + 1)), "end1", "end2"]
    nodes = ["in", "d1", *(f"n{index}" for index in range(STAGES + 1)), "e1", "e2"]
    return [{"name": name, "input": nodes[index], "output": nodes[index + 1], "high": index % 2 == 0}
            for index, name in enumerate(names)]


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
        return self.factor * (self.end + 2 * (len(stages()) + 2) * self.stage)

    @property
    def step(self):
        return self.stage / STEPS_PER_STAGE


def significant(value, digits=2):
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
    """The window of one point, from the flavour's stage capacitance and the swept drive currents."""
    currents = [drive_current(iv, polarity, point.vdd, point.temp) for polarity in ("n", "p")]
    if min(currents) <= 0:
        raise spice.RunError(f"no drive current at {point}")
    mean = 2 / (1 / currents[0] + 1 / currents[1])
    flavours = set(iv.flavour)
    if len(flavours) != 1:
        raise spice.RunError(f"the sweep for a window holds the flavours {', '.join(sorted(flavours))}, not one")
    return Window(significant(kits.kit(kit).stage_capacitance(flavours.pop()) * point.vdd / mean))


LEVELS = {"30": 0.3, "50": 0.5, "70": 0.7}
# Each node's first crossing of every level, and its last crossing of 50 %, which must be the same one.
QUANTITIES = ({"name": "t30", "level": "30", "cross": "1"}, {"name": "t50", "level": "50", "cross": "1"},
              {"name": "t70", "level": "70", "cross": "1"}, {"name": "last50", "level": "50", "cross": "LAST"})
NODES = tuple(tap[2:-1] for tap in TAPS)
MEASURES = "chain.meas"


def _file(index):
    return f"chain_p{index}.txt"


def chain_deck(kit, process, flavour, study, chosen, windows, waveforms=False):
    """One deck for all chosen points. With waveforms it also writes the saved taps of each point."""
    entry = kits.kit(kit)
    device = entry.flavour(flavour)
    rows = []
    for index, point in enumerate(chosen):
        row = {"vdd": f"{point.vdd:g}", "temp": f"{point.temp:g}", "start": f"{windows[index].start:.4g}",
               "end": f"{windows[index].end:.4g}", "stop": f"{windows[index].stop:.4g}",
               "step": f"{windows[index].step:.4g}", "file": _file(index)}
        row |= {name: f"{share * point.vdd:.6g}" for name, share in LEVELS.items()}
        rows.append(row)
    text = spice.render("fo4_chain.sp.j2", kit=kit, process=process, flavour=flavour, models=entry.model_lines(process, flavour),
                        n=device.n, p=device.p, stages=stages(), fanout=FANOUT, taps=TAPS, points=rows, nodes=NODES,
                        quantities=QUANTITIES, measures=MEASURES, waveforms=waveforms)
    outputs = {MEASURES: spice.MEASURES}
    if waveforms:
        outputs |= {_file(index): ("time", *TAPS) for index in range(len(chosen))}
    return spice.Deck(study, f"{kit}-{process}-{flavour}", text, outputs, tuple(point.temp for point in chosen),
                      entry.spiceinit_lines(), entry.environment)


# MEASUREMENT
def _name(index, quantity, node):
    return f"p{index}_{quantity}_{node}"


def point_times(measured, index):
    """{node: {quantity: time}} of one point, or the first measurement that ngspice could not make."""
    names = set(measured.columns)
    times = {}
    for node in NODES:
        times[node] = {}
        for quantity in QUANTITIES:
            name = _name(index, quantity["name"], node)
            if name not in names:
                return None, name
            times[node][quantity["name"]] = float(measured.column(name)[0])
    return times, None


def stage_rows(point, times, where):
    """Stage delays and input ramps of one point from its node crossing times, with the checks on each node."""
    arrivals, ramps = [], []
    for number, node in enumerate(NODES):
        found = times[node]
        if abs(found["last50"] - found["t50"]) > 1e-6 * abs(found["t50"]):
            raise spice.MeasurementError(f"v({node}) crosses VDD/2 more than once at {point}; see {where}")
        rising = number % 2 == 0
        order = (found["t30"], found["t50"], found["t70"])
        if not (order[0] < order[1] < order[2] if rising else order[0] > order[1] > order[2]):
            raise spice.MeasurementError(f"v({node}) moves the wrong way at {point}; see {where}")
        arrivals.append(found["t50"])
        # The 30 to 70 % time stretched to a full swing.
        ramps.append(abs(found["t70"] - found["t30"]) / (LEVELS["70"] - LEVELS["30"]))
    delays = np.diff(arrivals)
    if np.any(delays <= 0):
        raise spice.MeasurementError(f"a stage output crosses before its input at {point}; see {where}")
    return [{"vdd_V": point.vdd, "temp_C": point.temp, "stage": stage, "edge": "tphl" if stage % 2 else "tplh",
             "delay_s": delay, "input_ramp_s": ramps[stage - 1]} for stage, delay in enumerate(delays, 1)]


def measure_chain(chosen):
    """Stage delays from the deck's own measurements. A point with a measurement missing has ended too early."""
    def measured(vectors, deck_path):
        table = vectors[MEASURES]
        rows, late, first = [], [], None
        for index, point in enumerate(chosen):
            times, missing = point_times(table, index)
            if missing:
                late.append(index)
                first = first or f"{missing} at {point}"
                continue
            rows.extend(stage_rows(point, times, deck_path))
        if late:
            raise spice.EdgeNotArrived(f"{len(late)} points ended before a measurement could be made, first {first}; "
                                       f"see {deck_path}", late)
        return pd.DataFrame(rows)

    return measured


# SECOND METHOD
def crossings(time, values, level):
    """Times where values cross level, linear between samples, and the sense of each (+1 rising)."""
    above = values > level
    index = np.nonzero(above[1:] != above[:-1])[0]
    share = (level - values[index]) / (values[index + 1] - values[index])
    return time[index] + share * (time[index + 1] - time[index]), np.where(above[index + 1], 1, -1)


def tap_times(table, point, where):
    """The crossing times of every node from the saved taps, as the deck's measurements give them."""
    time = table.column("time")
    times = {}
    for node, tap in zip(NODES, TAPS):
        found = {}
        for name, share in LEVELS.items():
            at, _ = crossings(time, table.column(tap), share * point.vdd)
            if not len(at):
                raise spice.MeasurementError(f"{tap} never crosses {share:.0%} of VDD at {point}; see {where}")
            found[f"t{name}"] = at[0]
        found["last50"] = crossings(time, table.column(tap), LEVELS["50"] * point.vdd)[0][-1]
        times[node] = found
    return times


def measure_both(chosen):
    """The deck's measurements, checked against the crossings of its saved taps."""
    by_deck = measure_chain(chosen)

    def measured(vectors, deck_path):
        stages = by_deck(vectors, deck_path)
        second = pd.DataFrame([row for index, point in enumerate(chosen)
                               for row in stage_rows(point, tap_times(vectors[_file(index)], point, deck_path), deck_path)])
        difference = agreement(stages, second)
        if difference > AGREEMENT:
            raise spice.MeasurementError(f"the deck's measurements and the crossings of its saved taps differ by "
                                         f"{difference:.3%}; see {deck_path}")
        return stages

    return measured


def agreement(stages, second):
    """The largest relative difference of the stage delays and input ramps of two methods."""
    if len(stages) != len(second):
        raise spice.MeasurementError(f"the two methods give {len(stages)} and {len(second)} stages")
    worst = 0.0
    for column in ("delay_s", "input_ramp_s"):
        worst = max(worst, float(np.max(np.abs(second[column].to_numpy() / stages[column].to_numpy() - 1))))
    return worst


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
def _direct(kit, process, flavour, study, chosen, iv, waveforms=False, sizes=None):
    windows = [sizes(point) if sizes else window(kit, iv, point) for point in chosen]
    measure = measure_both if waveforms else measure_chain
    for attempt in range(DOUBLINGS + 1):
        deck = chain_deck(kit, process, flavour, study, chosen, windows, waveforms)
        try:
            return spice.run(deck, measure(chosen)).assign(run=paths.shown(deck.folder))
        except spice.EdgeNotArrived as error:
            if attempt == DOUBLINGS:
                raise spice.MeasurementError(f"{error} (after {DOUBLINGS} doublings of the window)") from None
            for index in error.points:
                windows[index] = dataclasses.replace(windows[index], factor=2 * windows[index].factor)


def direct(kit, process, studies, sweeps, waveforms=False, sizes=None):
    """Stage delays of each (study, flavour, points), one deck each, all on one pool. Keyed by (study, flavour).

    With waveforms each deck also writes its saved taps, and the deck's measurements are checked against them.
    sizes, where given, is {flavour: function of a point giving its Window} in place of the drive-current estimate.
    """
    # Longest decks first, so the pool ends together.
    studies = sorted(studies, key=lambda study: -len(study[2]))
    sizes = sizes or {}
    tasks = [lambda study=study, flavour=flavour, chosen=chosen: _direct(kit, process, flavour, study, chosen,
                                                                         sweeps[flavour], waveforms, sizes.get(flavour))
             for study, flavour, chosen in studies]
    frames = dict(zip([(study, flavour) for study, flavour, _ in studies], spice.run_all(tasks, f"FO4 chains {kit}/{process}")))
    for (study, flavour), frame in frames.items():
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


# LEAVE ONE TEMPERATURE OUT
def _k_line(temperatures, k, temp):
    """K at temp, linear between the two nearest temperatures of the table, and extended along them past its ends."""
    temperatures, k = np.asarray(temperatures, float), np.asarray(k, float)
    upper = int(np.clip(np.searchsorted(temperatures, temp), 1, len(temperatures) - 1))
    share = (temp - temperatures[upper - 1]) / (temperatures[upper] - temperatures[upper - 1])
    return float(k[upper - 1] + share * (k[upper] - k[upper - 1]))


def leave_one_out(kit, process, flavour, extracted, training, beta):
    """A diagnostic that chooses nothing: the error at each training temperature of a fit made without it.

    The VT line keeps every swept temperature, since only the delay fit is trained on the chains.
    """
    chosen, vt = fit.training_arrays(extracted, training)
    temperatures = sorted(chosen.temp_C.unique())
    rows = []
    for left in temperatures:
        kept = [temp for temp in temperatures if temp != left]
        inside = (chosen.temp_C != left).to_numpy()
        row = {"flavour": flavour, "temp_C": left, "extrapolated": not kept[0] < left < kept[-1], "worst_ratio": np.nan,
               "figure": "", "vdd_V": np.nan, "error_pct": np.nan, "failure": ""}
        # A refit that fails is written as the row's failure, since the diagnostic must not stop the bench.
        try:
            fitted, _ = fit.fit_delays(chosen.vdd_V[inside], chosen.temp_C[inside],
                                       chosen.tphl_sum_s[inside] / fit.STAGES_PER_EDGE,
                                       chosen.tplh_sum_s[inside] / fit.STAGES_PER_EDGE,
                                       {polarity: values[inside] for polarity, values in vt.items()}, beta, kept)
            polarities = {polarity: fit.Polarity(extracted[polarity].vt0, extracted[polarity].kvt, extracted[polarity].lowering,
                                                 alpha, (left,), (_k_line(kept, k, left),))
                          for polarity, (alpha, k) in fitted.items()}
            model = fit.Model(kit, process, flavour, polarities["n"], polarities["p"], beta)
            report = playback(model, chosen[~inside].assign(run=""))
        except fit.FitError as error:
            rows.append(row | {"failure": str(error)})
            continue
        worst_row = report.loc[report.ratio.idxmax()]
        rows.append(row | {"worst_ratio": float(worst_row.ratio), "figure": worst_row.figure,
                           "vdd_V": float(worst_row.vdd_V), "error_pct": float(worst_row.error_pct)})
    return pd.DataFrame(rows)


# FLOW
@dataclasses.dataclass
class Fits:
    kit: str
    process: str
    extracted: dict
    training: dict
    tables: dict
    failures: dict
    beta: float
    spread: pd.DataFrame
    held_out: dict
    sweeps: dict
    # The training chains' stage rows, with each stage's input ramp
    training_stages: dict
    # The chains at the supplies between the specification's, where asked
    between: dict = dataclasses.field(default_factory=dict)


@dataclasses.dataclass
class Devices:
    fits: Fits
    report: pd.DataFrame
    ratios: dict
    published: list
    left_out: pd.DataFrame
    between_report: pd.DataFrame = None
    between_ratios: dict = dataclasses.field(default_factory=dict)

    @property
    def worst(self):
        return worst(self.ratios, self.published)

    @property
    def between_worst(self):
        return worst(self.between_ratios, self.published)


def fits(kit, process, flavours, held_out=False, between=False):
    """Sweeps, training chains, beta and look-up tables, and the held-out chains and those between the specification's
    supplies where asked.

    A flavour held back by the pending list may fail its fit. beta needs the training chains of every base flavour,
    so those run whichever flavours are asked for.
    """
    from . import sweep

    entry = kits.kit(kit)
    specs = {flavour: points.load(kit, flavour=flavour) for flavour in dict.fromkeys([*flavours, *entry.base_flavours])}
    held = pending.unpublished(kit, process)
    failures = {}

    def refused(flavour, error):
        if flavour not in held:
            raise error
        failures[flavour] = str(error)
        fit.table_path(kit, process, flavour).unlink(missing_ok=True)

    # Thresholds come from the sweep alone, so a flavour that has none runs no chain beyond beta's.
    needed = list(dict.fromkeys([*flavours, *entry.base_flavours]))
    sweeps = sweep.sweep(kit, process, needed)
    extracted = {}
    for flavour in flavours:
        try:
            extracted[flavour] = fit.thresholds(kit, process, flavour, sweeps[flavour],
                                                sorted(specs[flavour].training_temperatures), specs[flavour].training_supplies)
        except fit.FitError as error:
            refused(flavour, error)
    studies = [("fo4_training", flavour, specs[flavour].training) for flavour in needed
               if flavour in extracted or flavour in entry.base_flavours]
    if held_out:
        studies += [("fo4_held_out", flavour, specs[flavour].held_out) for flavour in extracted]
    if between:
        studies += [("fo4_between", flavour, specs[flavour].between) for flavour in extracted]
    frames = direct(kit, process, studies, sweeps)
    beta, spread = fit.measured_beta({flavour: frames["fo4_training", flavour] for flavour in entry.base_flavours})
    folder = paths.kit_folder(kit, process) / "fit"
    folder.mkdir(parents=True, exist_ok=True)
    spread.assign(kit=kit, process=process, beta=beta).to_csv(folder / "beta.csv", index=False, float_format="%.6g")
    training, tables = {}, {}
    for flavour in extracted:
        training[flavour] = direct_summary(frames["fo4_training", flavour])
        runs = f"{sweeps[flavour].run.iloc[0]}; {training[flavour].run.iloc[0]}"
        try:
            tables[flavour] = fit.fit_flavour(kit, process, flavour, extracted[flavour], training[flavour], beta, runs)
        except fit.FitError as error:
            refused(flavour, error)
            continue
        fit.write_table(tables[flavour])
    chains = {flavour: frames["fo4_held_out", flavour] for flavour in tables if held_out}
    stages = {flavour: frame for (study, flavour), frame in frames.items() if study == "fo4_training"}
    inside = {flavour: frames["fo4_between", flavour] for flavour in tables if between}
    return Fits(kit, process, extracted, training, tables, failures, beta, spread, chains, sweeps, stages, inside)


def _ratios(report):
    return {flavour: float(rows.ratio.max()) for flavour, rows in report.groupby("flavour", sort=False)}


def devices(kit, process, flavours, between=False):
    """Sweeps, fits and FO4 playback of a kit's flavours at one process, and where asked at the supplies between the
    specification's."""
    found = fits(kit, process, flavours, held_out=True, between=between)
    reports, left_out, inside = [], [], []
    for flavour, table in found.tables.items():
        model = fit.model_from_table(table, kit, process, flavour)
        reports.append(playback(model, direct_summary(found.held_out[flavour])))
        if between:
            inside.append(playback(model, direct_summary(found.between[flavour])))
        left_out.append(leave_one_out(kit, process, flavour, found.extracted[flavour], found.training[flavour], found.beta))
    report = pd.concat(reports, ignore_index=True) if reports else pd.DataFrame(columns=["flavour", "ratio"])
    left_out = pd.concat(left_out, ignore_index=True) if left_out else pd.DataFrame(columns=["flavour", "worst_ratio"])
    folder = paths.kit_folder(kit, process)
    (folder / "fo4").mkdir(parents=True, exist_ok=True)
    report.to_csv(folder / "fo4" / "report.csv", index=False, float_format="%.6g")
    left_out.to_csv(folder / "fit" / "leave_one_out.csv", index=False, float_format="%.6g")
    between_report = None
    if between:
        between_report = pd.concat(inside, ignore_index=True) if inside else pd.DataFrame(columns=["flavour", "ratio"])
        between_report.to_csv(folder / "fo4" / "between.csv", index=False, float_format="%.6g")
    unpublished = pending.unpublished(kit, process)
    published = [flavour for flavour in flavours if flavour not in unpublished]
    return Devices(found, report, _ratios(report), published, left_out, between_report,
                   _ratios(between_report) if between else {})
