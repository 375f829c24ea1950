import dataclasses

import numpy as np
import pandas as pd

from . import fit, fo4, kits, paths, points, spice

KIT = "sky130"
FLAVOURS = ("lvt", "hvt")
TEMPERATURE = 25.0
SLEW_FACTORS = (1, 4)
FANOUT = 4
# Before each edge the inverter rests this long, and the leakage is its mean current there. After the ramp the
# window runs on for the longer of SETTLE_NS and SETTLE_RAMPS ramps, so the output has settled inside it.
HOLD_NS = 0.5
SETTLE_NS = 2.0
SETTLE_RAMPS = 4
STEPS_PER_RAMP = 100


class ShortCircuitError(RuntimeError):
    pass


# ESTIMATE
def veendrick_cube(vdd, vt_n, vt_p):
    """(VDD - VTn - |VTp|)^3, zero where both devices are never on together."""
    overlap = vdd - vt_n - abs(vt_p)
    return overlap ** 3 if overlap > 0 else 0.0


def reduction(low, high):
    """One less the ratio of the high-threshold flavour's figure to the low-threshold one's, None where the low one
    is zero."""
    if low == 0:
        return None
    return 1 - high / low


def estimates(process, tables):
    """{(flavour, vdd): cube} from the published look-up tables {flavour: path}. A table of another kit or process is
    refused."""
    found = {}
    for flavour in FLAVOURS:
        model = fit.load_model(KIT, process, flavour, tables[flavour])
        for vdd in points.load(KIT).training_supplies:
            found[flavour, vdd] = veendrick_cube(vdd, model.n.vt(TEMPERATURE, vdd), model.p.vt(TEMPERATURE, vdd))
    return found


# INPUT RAMPS
def chain_ramps(stages):
    """{vdd: (rising input ramp, falling input ramp)} in s at TEMPERATURE, the mean full-swing input ramp of the
    chain's stages whose input rises, and of those whose input falls."""
    here = stages[np.isclose(stages.temp_C, TEMPERATURE)]
    if here.empty:
        raise ShortCircuitError(f"the chain has no stage at {TEMPERATURE:g} C")
    found = {}
    for vdd, rows in here.groupby("vdd_V"):
        # A stage whose output falls has a rising input.
        rising, falling = rows[rows.edge == "tphl"], rows[rows.edge == "tplh"]
        if rising.empty or falling.empty:
            raise ShortCircuitError(f"the chain at {vdd:g} V lacks the stages of an edge")
        found[float(vdd)] = (float(rising.input_ramp_s.mean()), float(falling.input_ramp_s.mean()))
    return found


# DECK
@dataclasses.dataclass(frozen=True)
class Point:
    vdd: float
    factor: int
    rise: float
    fall: float

    def times(self):
        """The deck's times in ns: each edge's hold, start, ramp end and window end."""
        times, start = {}, HOLD_NS
        for edge, ramp in (("rise", self.rise * 1e9), ("fall", self.fall * 1e9)):
            times |= {f"{edge}_hold": start - HOLD_NS, f"{edge}_start": start, f"{edge}_end": start + ramp,
                      f"{edge}_window_end": start + ramp + max(SETTLE_NS, SETTLE_RAMPS * ramp)}
            start = times[f"{edge}_window_end"] + HOLD_NS
        return times

    def windows(self):
        """The length in s of each edge's window."""
        times = self.times()
        return {edge: (times[f"{edge}_window_end"] - times[f"{edge}_start"]) * 1e-9 for edge in ("rise", "fall")}


def deck(process, flavour, chosen):
    entry = kits.kit(KIT)
    device = entry.flavour(flavour)
    rows = []
    for point in chosen:
        times = point.times()
        row = {name: f"{value:.6g}" for name, value in times.items()}
        row |= {"vdd": f"{point.vdd:g}", "rise": f"{point.rise * 1e9:.4g}", "fall": f"{point.fall * 1e9:.4g}",
                "step": f"{min(point.rise, point.fall) * 1e9 / STEPS_PER_RAMP:.4g}", "stop": f"{times['fall_window_end']:.6g}"}
        rows.append(row)
    text = spice.render("shortcircuit.sp.j2", kit=KIT, process=process, flavour=flavour, models=entry.model_lines(process),
                        temperature=f"{TEMPERATURE:g}", n=device.n, p=device.p, fanout=FANOUT, points=rows)
    return spice.Deck("shortcircuit", f"{KIT}-{process}-{flavour}", text, {"measures": spice.MEASURES},
                      (TEMPERATURE,) * len(chosen), entry.spiceinit_lines(), entry.environment)


# SPLIT
@dataclasses.dataclass(frozen=True)
class Split:
    """One point's energies in J: short-circuit on the rising and falling input, switching, and the second
    method's short-circuit."""
    short_rise: float
    short_fall: float
    switching: float
    second: float

    @property
    def short(self):
        return self.short_rise + self.short_fall

    @property
    def share(self):
        return self.short / (self.short + self.switching)

    @property
    def agreement_pct(self):
        return abs(self.second - self.short) / self.short * 100


def split(values, vdd, windows, where):
    """The split of one point from its charges in C and leakage currents in A. The rising input turns the p device
    off and the falling input the n device."""
    for name, value in values.items():
        if not np.isfinite(value):
            raise spice.MeasurementError(f"{where}: {name} is {value}")
    shorts = {edge: vdd * (values[f"off_{edge}"] - values[f"leak_off_{edge}"] * windows[edge]) for edge in ("rise", "fall")}
    supply = vdd * (values["supply_rise"] + values["supply_fall"])
    leakage = vdd * sum(values[f"leak_supply_{edge}"] * windows[edge] for edge in ("rise", "fall"))
    switching = supply - leakage - sum(shorts.values())
    # The second method takes C VDD^2 with C from the charge that the load took as the output rose.
    second = supply - leakage - vdd * values["load"]
    if min(shorts.values()) <= 0 or switching <= 0 or values["load"] <= 0:
        raise spice.MeasurementError(f"{where}: short-circuit energies {shorts['rise']:.4g} and {shorts['fall']:.4g} J, "
                                     f"switching {switching:.4g} J and load charge {values['load']:.4g} C must be above zero")
    return Split(shorts["rise"], shorts["fall"], switching, second)


NAMES = ("supply_rise", "supply_fall", "off_rise", "off_fall", "leak_supply_rise", "leak_supply_fall", "leak_off_rise",
         "leak_off_fall", "load")


def measure(chosen):
    def measured(vectors, deck_path):
        table = vectors["measures"]
        found = dict(zip(table.columns, table.data[0]))
        rows = []
        for index, point in enumerate(chosen):
            values = {}
            for name in NAMES:
                key = f"p{index}_{name}"
                if key not in found:
                    raise spice.MeasurementError(f"the run printed no {key}; see {deck_path}")
                values[name] = float(found[key])
            done = split(values, point.vdd, point.windows(), f"point {index} of {deck_path}")
            rows.append({"vdd_V": point.vdd, "factor": point.factor, "rise_ramp_s": point.rise, "fall_ramp_s": point.fall,
                         "short_rise_J": done.short_rise, "short_fall_J": done.short_fall, "switching_J": done.switching,
                         "second_J": done.second})
        return pd.DataFrame(rows)

    return measured


# THE STUDY
def study(kit, process):
    """The measured short-circuit energy of each flavour's inverter at every training supply and slew, and the
    reduction from lvt to hvt beside the Veendrick cube's."""
    if kit != KIT:
        raise ShortCircuitError(f"the short-circuit study runs on {KIT} lvt and hvt; kit {kit} has none")
    found = fo4.fits(KIT, process, list(FLAVOURS))
    missing = [flavour for flavour in FLAVOURS if flavour not in found.tables]
    if missing:
        raise ShortCircuitError(f"no look-up table of {', '.join(missing)}, so the estimate can't be made")
    tables = {flavour: fit.table_path(KIT, process, flavour) for flavour in FLAVOURS}
    cubes = estimates(process, tables)
    spec = points.load(KIT)
    plans = {}
    for flavour in FLAVOURS:
        ramps = chain_ramps(found.training_stages[flavour])
        plans[flavour] = [Point(vdd, factor, ramps[vdd][0] * factor, ramps[vdd][1] * factor)
                          for vdd in spec.training_supplies for factor in SLEW_FACTORS]
    decks = {flavour: deck(process, flavour, plans[flavour]) for flavour in FLAVOURS}
    tasks = [lambda flavour=flavour: spice.run(decks[flavour], measure(plans[flavour])) for flavour in FLAVOURS]
    measured = dict(zip(FLAVOURS, spice.run_all(tasks, f"short circuit {kit}/{process}")))
    frame = report(measured, cubes)
    folder = paths.kit_folder(KIT, process)
    folder.mkdir(parents=True, exist_ok=True)
    frame.to_csv(folder / "shortcircuit.csv", index=False, float_format="%.6g")
    plot(frame, folder / "shortcircuit.png")
    return frame


def report(measured, cubes):
    """One row per supply and slew factor, both flavours side by side."""
    low, high = FLAVOURS
    rows = []
    for first, second in zip(measured[low].itertuples(), measured[high].itertuples()):
        if (first.vdd_V, first.factor) != (second.vdd_V, second.factor):
            raise ShortCircuitError("the two flavours' points differ")
        row = {"vdd_V": first.vdd_V, "slew_factor": first.factor}
        for flavour, found in ((low, first), (high, second)):
            done = Split(found.short_rise_J, found.short_fall_J, found.switching_J, found.second_J)
            row |= {f"{flavour}_rise_ramp_s": found.rise_ramp_s, f"{flavour}_fall_ramp_s": found.fall_ramp_s,
                    f"{flavour}_short_J": done.short, f"{flavour}_switching_J": done.switching,
                    f"{flavour}_share": done.share, f"{flavour}_second_J": done.second,
                    f"{flavour}_second_agreement_pct": done.agreement_pct, f"{flavour}_cube_V3": cubes[flavour, first.vdd_V]}
        measured_reduction = reduction(row[f"{low}_short_J"], row[f"{high}_short_J"])
        estimated = reduction(row[f"{low}_cube_V3"], row[f"{high}_cube_V3"])
        row |= {"measured_reduction": measured_reduction, "estimated_reduction": estimated,
                "estimate": "the lvt cube is zero" if estimated is None else
                ("the hvt cube is zero" if row[f"{high}_cube_V3"] == 0 else "")}
        rows.append(row)
    return pd.DataFrame(rows)


def plot(frame, path):
    import matplotlib

    matplotlib.use("Agg")
    from matplotlib import pyplot

    figure, (shares, reductions) = pyplot.subplots(1, 2, figsize=(10, 4))
    for factor, rows in frame.groupby("slew_factor"):
        for flavour, marker in zip(FLAVOURS, ("o", "s")):
            shares.plot(rows.vdd_V, rows[f"{flavour}_share"] * 100, marker=marker, label=f"{flavour}, {factor}x chain ramp")
        reductions.plot(rows.vdd_V, rows.measured_reduction * 100, marker="o", label=f"measured, {factor}x chain ramp")
    estimated = frame.drop_duplicates("vdd_V")
    reductions.plot(estimated.vdd_V, estimated.estimated_reduction.astype(float) * 100, "k--", label="Veendrick cube")
    shares.set(xlabel="supply (V)", ylabel="short-circuit share (%)", title=f"{KIT} inverters at {TEMPERATURE:g} C")
    reductions.set(xlabel="supply (V)", ylabel="reduction from lvt to hvt (%)")
    for axes in (shares, reductions):
        axes.grid(True)
        axes.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(path, dpi=100)
    pyplot.close(figure)
