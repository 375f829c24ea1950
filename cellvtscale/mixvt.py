import dataclasses
import math

import numpy as np
import pandas as pd

from . import fit, kits, paths, spice

# UNIT DEVICES
KIT = "sky130"
MODELS = {"n": "sky130_fd_pr__nfet_01v8", "p": "sky130_fd_pr__pfet_01v8"}
UNIT_WIDTH_UM = 0.5
LENGTH_UM = 0.15
UNITS = {"n": 20, "p": 30}
# The delvto that raises a device's |VT| by one volt. A positive delvto lowers the pfet's |VT|.
RAISES_VT = {"n": 1.0, "p": -1.0}

# THRESHOLDS AND SETTINGS
SPREAD_V = 0.10
TARGETS_V = (-0.05, 0.0, 0.05)
MATCH_PCT = 5.0
# Each shifted device's VT must move by its shift within this share of it. The pfet's constant-current VT moves
# 12 % short of its delvto at 125 C, so the check tells a shift that took from one that did not, and no more.
VT_MOVED_SHARE = 0.25
FANOUT = 4


@dataclasses.dataclass(frozen=True)
class Setting:
    """Power is activity * frequency * (energy of one rise and one fall) + leakage, where activity is the share of
    clock cycles in which the output rises and falls once, and the input rests half the time low and half high."""
    name: str
    activity: float
    frequency: float
    temperature: float


SETTINGS = (Setting("paper", 0.05, 1e9, 25.0), Setting("leakage", 1e-4, 1e9, 125.0))

# TRANSIENT
SWEEP_STEP_V = 0.01
SWEEP_SHIFT_V = 0.10
RISE_START_NS, RAMP_NS, FALL_START_NS, STOP_NS, STEP_NS = 0.2, 0.1, 2.2, 4.2, 0.002


class MixvtError(RuntimeError):
    pass


def delvto(polarity, shift):
    """The delvto that moves the device's |VT| by shift volts."""
    return RAISES_VT[polarity] * shift


def label(shift):
    return f"{'m' if shift < 0 else 'p'}{round(abs(shift) * 1000):03d}"


# EQUATION 7
@dataclasses.dataclass(frozen=True)
class Fractions:
    """W_VTH/W and W_VTL/W of Equation 7, and its denominator."""
    high: float
    low: float
    denominator: float


def drive(vdd, vt, alpha):
    """(VDD - VT)^alpha, the drive per unit of width of the alpha-power law."""
    return (vdd - vt) ** alpha


def equation7(vdd, alpha, vt_low, vt_high, vt_target, power_low, power_high, power_target):
    """The widths that give the delay and the power of a single device at vt_target (Equations 6 and 7 of
    "Achieving Continuous VT Performance in a Dual VT Process", Section 3.2)."""
    low_end, high_end = sorted((vt_low, vt_high))
    if not low_end <= vt_target <= high_end:
        raise MixvtError(f"the target VT {vt_target:.4f} V lies outside {vt_low:.4f} to {vt_high:.4f} V, so no mix "
                         f"of the two realizes it")
    for vt in (vt_low, vt_high, vt_target):
        if vdd - vt <= 0:
            raise MixvtError(f"VDD - VT is {vdd - vt:.4f} V at VT {vt:.4f} V, and the law holds only above threshold")

    low_drive, high_drive, target_drive = (drive(vdd, vt, alpha) for vt in (vt_low, vt_high, vt_target))
    denominator = high_drive * power_low - low_drive * power_high
    if denominator == 0:
        raise MixvtError("Equation 7's denominator is zero, so the two thresholds give no independent widths")
    high = (target_drive * power_low - low_drive * power_target) / denominator
    low = (high_drive * power_target - target_drive * power_high) / denominator
    return Fractions(high, low, denominator)


def check_window(fractions, where):
    """Both fractions zero or more: Equations 8 and 9, read in the direction that the denominator's sign sets."""
    sense = "positive" if fractions.denominator > 0 else "negative"
    if fractions.high < 0:
        raise MixvtError(f"{where} is not realizable: W_VTH/W is {fractions.high:.4f}, so Equation 8 fails as read with a "
                         f"{sense} denominator")
    if fractions.low < 0:
        raise MixvtError(f"{where} is not realizable: W_VTL/W is {fractions.low:.4f}, so Equation 9 fails as read with a "
                         f"{sense} denominator")


# FINGERS
@dataclasses.dataclass(frozen=True)
class Group:
    """Parallel unit devices of one polarity and shift, one finger of an inverter."""
    name: str
    polarity: str
    units: int
    shift: float

    def __post_init__(self):
        if not isinstance(self.units, int) or self.units < 1:
            raise MixvtError(f"finger {self.name} of {self.units} units ({self.units * UNIT_WIDTH_UM:g} um) is under one "
                             f"unit of {UNIT_WIDTH_UM:g} um, the narrowest device the study builds")

    @property
    def model(self):
        return MODELS[self.polarity]

    @property
    def delvto(self):
        return f"{delvto(self.polarity, self.shift):g}" if self.shift else ""


@dataclasses.dataclass(frozen=True)
class Fingers:
    """Equation 7's fractions of one device in whole units, and the errors of Equation 6 that the rounding leaves, as
    shares of the single device's drive and power."""
    polarity: str
    fractions: Fractions
    high_units: int
    low_units: int
    drive_error: float
    power_error: float

    @property
    def rounding(self):
        """Units added by the rounding, high and low."""
        units = UNITS[self.polarity]
        return self.high_units - self.fractions.high * units, self.low_units - self.fractions.low * units


def fingers(polarity, fractions, drives, powers):
    """Each fraction rounded down or up to whole units, keeping the pair whose worse error of Equation 6 is least,
    the nearest rounding first among equals. drives and powers are (VTH, VTL, target) per unit of width. A fraction
    that rounds to zero units leaves its finger out."""
    units = UNITS[polarity]
    exact = (fractions.high * units, fractions.low * units)
    nearest = tuple(math.floor(value + 0.5) for value in exact)
    candidates = sorted({(high, low) for high in {math.floor(exact[0]), math.ceil(exact[0])}
                         for low in {math.floor(exact[1]), math.ceil(exact[1])} if high + low > 0},
                        key=lambda pair: pair != nearest)
    if not candidates:
        raise MixvtError(f"both fingers of the {polarity} device round to zero units")

    def errors(pair):
        high, low = pair
        return ((high * drives[0] + low * drives[1]) / (units * drives[2]) - 1,
                (high * powers[0] + low * powers[1]) / (units * powers[2]) - 1)

    chosen = min(candidates, key=lambda pair: max(abs(error) for error in errors(pair)))
    return Fingers(polarity, fractions, *chosen, *errors(chosen))


@dataclasses.dataclass(frozen=True)
class Inverter:
    name: str
    groups: tuple


def single(shift):
    name = f"single_{label(shift)}"
    return Inverter(name, tuple(Group(f"{name}_{polarity}", polarity, UNITS[polarity], shift) for polarity in UNITS))


def mixed(target, found):
    """The inverter of a target's fingers, found as {polarity: Fingers}, VTL and VTH units in parallel."""
    name = f"mixed_{label(target)}"
    groups = []
    for polarity in UNITS:
        for vt, units, shift in (("low", found[polarity].low_units, -SPREAD_V), ("high", found[polarity].high_units, SPREAD_V)):
            if units:
                groups.append(Group(f"{name}_{polarity}_{vt}", polarity, units, shift))
    return Inverter(name, tuple(groups))


# SWEEP
def _sweep_file(index):
    return f"sweep_t{index}.txt"


def sweep_deck(process):
    entry = kits.kit(KIT)
    devices = []
    for polarity in UNITS:
        for bias, node in (("diode", f"gate_{polarity}"), ("linear", f"linear_{polarity}")):
            for shift in (0.0, SWEEP_SHIFT_V):
                devices.append({"name": f"{polarity}_{bias}_{label(shift)}", "polarity": polarity, "bias": bias,
                                "node": node, "model": MODELS[polarity], "shift": shift,
                                "delvto": f"{delvto(polarity, shift):g}" if shift else ""})
    currents = [f"i(vmeter_{device['name']})" for device in devices]
    temperatures = sorted({setting.temperature for setting in SETTINGS})
    text = spice.render("mixvt_sweep.sp.j2", kit=KIT, process=process, models=entry.model_lines(process),
                        linear_vds=fit.LINEAR_VDS, devices=devices, currents=currents, width=UNIT_WIDTH_UM,
                        length=LENGTH_UM, temperatures=[f"{temp:g}" for temp in temperatures],
                        top=f"{entry.nominal_vdd:g}", step=SWEEP_STEP_V, file=_sweep_file)
    outputs = {_sweep_file(index): ("v-sweep", *currents) for index in range(len(temperatures))}
    deck = spice.Deck("mixvt", f"{KIT}-{process}-sweep", text, outputs, tuple(temperatures), entry.spiceinit_lines(),
                      entry.environment)
    return deck, devices, temperatures


def measure_sweep(devices, temperatures, top):
    expected = np.round(np.arange(0, top + SWEEP_STEP_V / 2, SWEEP_STEP_V), 6)

    def measured(vectors, deck_path):
        rows = []
        for index, temp in enumerate(temperatures):
            table = vectors[_sweep_file(index)]
            vgs = table.column("v-sweep")
            if len(vgs) != len(expected) or np.max(np.abs(vgs - expected)) > 1e-6:
                raise spice.MeasurementError(f"{_sweep_file(index)} does not sweep VGS from 0 to {top:g} V; see {deck_path}")
            for device in devices:
                # Drain current flows into the n device and out of the p device.
                current = table.column(f"i(vmeter_{device['name']})") * (1 if device["polarity"] == "n" else -1)
                rows.append(pd.DataFrame({"polarity": device["polarity"], "temp_C": temp, "shift_V": device["shift"],
                                          "delvto_V": delvto(device["polarity"], device["shift"]), "bias": device["bias"],
                                          "vgs_V": expected, "id_A": current}))
        return pd.concat(rows, ignore_index=True)

    return measured


@dataclasses.dataclass(frozen=True)
class Law:
    """The alpha-power law of a unit device: the saturation fit's VT (as |VT|) and alpha."""
    vt: float
    alpha: float


def unit_law(frame, polarity, temp, shift=0.0):
    here = frame[(frame.polarity == polarity) & (frame.temp_C == temp) & (np.isclose(frame.shift_V, shift))]
    diode, linear = here[here.bias == "diode"], here[here.bias == "linear"]
    if diode.empty or linear.empty:
        raise MixvtError(f"the unit sweep holds no {polarity} rows at {temp:g} C and a shift of {shift:g} V")
    top = diode.vgs_V.max()
    try:
        lower = fit.window_lower(linear.vgs_V, linear.id_A, UNIT_WIDTH_UM, LENGTH_UM, top)
        vt, alpha, _ = fit.saturation_vt(diode.vgs_V, diode.id_A, lower, top)
    except fit.FitError as error:
        raise MixvtError(f"the {polarity} unit device at {temp:g} C and a shift of {shift:g} V: {error}") from None
    return Law(vt, alpha)


def constant_current_moved(frame, polarity, temp):
    """How far the shifted unit device's constant-current VT lies above the unshifted one's, checked against the
    shift."""
    found = []
    for shift in (0.0, SWEEP_SHIFT_V):
        linear = frame[(frame.polarity == polarity) & (frame.temp_C == temp) & np.isclose(frame.shift_V, shift)
                       & (frame.bias == "linear")]
        if linear.empty:
            raise MixvtError(f"the unit sweep holds no linear {polarity} rows at {temp:g} C and a shift of {shift:g} V")
        try:
            found.append(fit.constant_current_vt(linear.vgs_V, linear.id_A, UNIT_WIDTH_UM, LENGTH_UM))
        except fit.FitError as error:
            raise MixvtError(f"the {polarity} unit device at {temp:g} C and a shift of {shift:g} V: {error}") from None
    moved = found[1] - found[0]
    check_moved(moved, SWEEP_SHIFT_V, f"the {polarity} unit device at {temp:g} C")
    return moved


def check_moved(moved, shift, where):
    """A device's VT moved by its shift, within VT_MOVED_SHARE of it."""
    if abs(moved - shift) > VT_MOVED_SHARE * abs(shift):
        raise MixvtError(f"{where}: VT moved by {moved * 1000:.1f} mV where the shift asks {shift * 1000:.1f} mV, so the "
                         f"delvto alter did not take")


# INVERTER RUNS
def inverter_deck(process, setting, inverters, phase):
    entry = kits.kit(KIT)
    vdd = entry.nominal_vdd
    text = spice.render("mixvt_inverters.sp.j2", name=f"{phase} {setting.name}", models=entry.model_lines(process),
                        temperature=f"{setting.temperature:g}", vdd=f"{vdd:g}", rise_start=f"{RISE_START_NS:g}",
                        rise_end=f"{RISE_START_NS + RAMP_NS:g}", fall_start=f"{FALL_START_NS:g}",
                        fall_end=f"{FALL_START_NS + RAMP_NS:g}", inverters=inverters, width=UNIT_WIDTH_UM, length=LENGTH_UM,
                        fanout=FANOUT, models_of=MODELS, units=UNITS, step=f"{STEP_NS:g}", stop=f"{STOP_NS:g}",
                        middle=f"{vdd / 2:g}")
    return spice.Deck("mixvt", f"{KIT}-{process}-{phase}-{setting.name}", text, {"measures": spice.MEASURES},
                      (setting.temperature,) * 3, entry.spiceinit_lines(), entry.environment)


@dataclasses.dataclass(frozen=True)
class Measured:
    """One inverter under its fanout-of-four load: delays in s, leakage in W, and the energy of one rise and one
    fall in J with the load's share and the leakage taken out."""
    tphl: float
    tplh: float
    leakage: float
    energy: float

    def power(self, setting):
        return setting.activity * setting.frequency * self.energy + self.leakage


def _value(values, name, deck_path):
    if name not in values:
        raise spice.MeasurementError(f"the run printed no {name}; see {deck_path}")
    return values[name]


def measure_inverters(inverters, vdd, where):
    """A frame of each inverter's Measured figures. Every finger's VT must lie its shift away from the unshifted
    single inverter's of the same run, so a run whose alter did not take fails before it is cached."""
    high_time = (FALL_START_NS - RISE_START_NS) * 1e-9
    low_time = STOP_NS * 1e-9 - high_time
    reference = single(0.0).name

    def measured(vectors, deck_path):
        table = vectors["measures"]
        values = dict(zip(table.columns, table.data[0]))
        rows = []
        for inverter in inverters:
            name = inverter.name
            low, high = (_value(values, f"leakage_{state}_{name}", deck_path) for state in ("low", "high"))
            if low <= 0 or high <= 0:
                raise spice.MeasurementError(f"{name} draws a leakage of {low:g} and {high:g} A, not above zero; see {deck_path}")
            supply = -vdd * _value(values, f"charge_{name}", deck_path)
            load = vdd * _value(values, f"load_charge_{name}", deck_path)
            energy = supply - load - vdd * (low * low_time + high * high_time)
            if energy <= 0:
                raise spice.MeasurementError(f"{name} has a switching energy of {energy:g} J, not above zero; see {deck_path}")
            delays = [_value(values, f"{edge}_{name}", deck_path) for edge in ("tphl", "tplh")]
            if min(delays) <= 0:
                raise spice.MeasurementError(f"{name} has delays {delays[0]:g} and {delays[1]:g} s; see {deck_path}")
            for group in inverter.groups:
                moved = (abs(_value(values, f"vth_{group.name}", deck_path))
                         - abs(_value(values, f"vth_{reference}_{group.polarity}", deck_path)))
                check_moved(moved, group.shift, f"{group.name} at {where}")
            rows.append({"inverter": name, **dataclasses.asdict(Measured(*delays, vdd * (low + high) / 2, energy))})
        return pd.DataFrame(rows)

    return measured


def run_inverters(process, setting, inverters, phase):
    """{inverter: Measured} of one run."""
    vdd = kits.kit(KIT).nominal_vdd
    frame = spice.run(inverter_deck(process, setting, inverters, phase), measure_inverters(inverters, vdd, setting.name))
    return {row.inverter: Measured(row.tphl, row.tplh, row.leakage, row.energy) for row in frame.itertuples()}


# THE STUDY
@dataclasses.dataclass(frozen=True)
class Match:
    setting: str
    target: float
    fingers: dict
    mixed: Measured
    single: Measured
    mixed_power: float
    single_power: float

    @property
    def differences(self):
        """{figure: percent} of the mixed inverter against the single one."""
        return {"tphl": abs(self.mixed.tphl - self.single.tphl) / self.single.tphl * 100,
                "tplh": abs(self.mixed.tplh - self.single.tplh) / self.single.tplh * 100,
                "power": abs(self.mixed_power - self.single_power) / self.single_power * 100}

    @property
    def ratio(self):
        return worst_difference(self.differences)[1] / MATCH_PCT

    @property
    def widths_um(self):
        """The total width of the mixed inverter's devices and of the single inverter's."""
        mixed_units = sum(found.high_units + found.low_units for found in self.fingers.values())
        return mixed_units * UNIT_WIDTH_UM, sum(UNITS.values()) * UNIT_WIDTH_UM


def worst_difference(differences):
    """The figure of the largest difference, and the difference. The first of equal ones is kept."""
    if not differences:
        raise MixvtError("no difference to judge")
    return max(differences.items(), key=lambda item: item[1])


def worst(matches):
    if not matches:
        raise MixvtError("no target was matched")
    return max(matches, key=lambda match: match.ratio)


@dataclasses.dataclass(frozen=True)
class Study:
    laws: dict
    sweep_moved: dict
    powers: dict
    matches: tuple


def study(kit, process, targets=None):
    """Widths of Equation 7 from the unit device's law and the measured powers, and the mixed inverters' match
    against the single ones, at every setting."""
    if kit != KIT:
        raise MixvtError(f"the mixed-finger study runs on {KIT}; for kit {kit} see the threshold shift survey")
    targets = tuple(TARGETS_V if targets is None else targets)
    for target in targets:
        if not -SPREAD_V <= target <= SPREAD_V:
            raise MixvtError(f"the target shift {target:g} V lies outside VTL to VTH, {-SPREAD_V:g} to {SPREAD_V:g} V "
                             f"from the unit device's VT")
    entry = kits.kit(KIT)
    vdd = entry.nominal_vdd
    deck, devices, temperatures = sweep_deck(process)
    shifts = sorted({-SPREAD_V, SPREAD_V, 0.0, *targets})
    singles = [single(shift) for shift in shifts]
    tasks = [lambda: spice.run(deck, measure_sweep(devices, temperatures, vdd))]
    tasks += [lambda setting=setting: run_inverters(process, setting, singles, "power") for setting in SETTINGS]
    sweep_frame, *power_runs = spice.run_all(tasks, f"mixvt {kit}/{process}")

    # LAWS
    laws = {(polarity, temp): unit_law(sweep_frame, polarity, temp) for polarity in UNITS for temp in temperatures}
    sweep_moved = {(polarity, temp): constant_current_moved(sweep_frame, polarity, temp)
                   for polarity in UNITS for temp in temperatures}

    # WIDTHS
    powers, plans = {}, []
    for setting, found in zip(SETTINGS, power_runs):
        power = {shift: found[single(shift).name].power(setting) for shift in shifts}
        powers[setting.name] = power
        for target in targets:
            chosen = {}
            for polarity in UNITS:
                law = laws[polarity, setting.temperature]
                fractions = equation7(vdd, law.alpha, law.vt - SPREAD_V, law.vt + SPREAD_V, law.vt + target,
                                      power[-SPREAD_V], power[SPREAD_V], power[target])
                check_window(fractions, f"the {polarity} device at a target of {target:+g} V at {setting.name}")
                drives = tuple(drive(vdd, vt, law.alpha) for vt in (law.vt + SPREAD_V, law.vt - SPREAD_V, law.vt + target))
                chosen[polarity] = fingers(polarity, fractions, drives,
                                           (power[SPREAD_V], power[-SPREAD_V], power[target]))
            plans.append((setting, target, chosen))

    # MATCH
    runs = []
    for setting in SETTINGS:
        here = [(target, chosen) for chosen_setting, target, chosen in plans if chosen_setting is setting]
        inverters = [single(0.0)] + [inverter for target, chosen in here for inverter in
                                     (mixed(target, chosen), single(target)) if inverter.name != single(0.0).name]
        runs.append(lambda setting=setting, inverters=inverters: run_inverters(process, setting, inverters, "match"))
    match_runs = dict(zip((setting.name for setting in SETTINGS), spice.run_all(runs, f"mixvt {kit}/{process} match")))
    matches = []
    for setting, target, chosen in plans:
        found = match_runs[setting.name]
        realized, alone = found[mixed(target, chosen).name], found[single(target).name]
        matches.append(Match(setting.name, target, chosen, realized, alone, realized.power(setting), alone.power(setting)))
    result = Study(laws, sweep_moved, powers, tuple(matches))
    write_report(process, result)
    return result


def report_frame(result):
    rows = []
    for match in result.matches:
        row = {"setting": match.setting, "target_V": match.target}
        for polarity, found in match.fingers.items():
            high_rounding, low_rounding = found.rounding
            row |= {f"{polarity}_high_fraction": found.fractions.high, f"{polarity}_low_fraction": found.fractions.low,
                    f"{polarity}_denominator": found.fractions.denominator, f"{polarity}_high_units": found.high_units,
                    f"{polarity}_low_units": found.low_units, f"{polarity}_high_rounding": high_rounding,
                    f"{polarity}_low_rounding": low_rounding, f"{polarity}_drive_error": found.drive_error,
                    f"{polarity}_power_error": found.power_error}
        row |= {"mixed_width_um": match.widths_um[0], "single_width_um": match.widths_um[1], "mixed_tphl_s": match.mixed.tphl, "single_tphl_s": match.single.tphl, "mixed_tplh_s": match.mixed.tplh,
                "single_tplh_s": match.single.tplh, "mixed_power_W": match.mixed_power, "single_power_W": match.single_power,
                **{f"{figure}_pct": value for figure, value in match.differences.items()}, "ratio": match.ratio}
        rows.append(row)
    return pd.DataFrame(rows)


def write_report(process, result):
    folder = paths.kit_folder(KIT, process) / "mixvt"
    folder.mkdir(parents=True, exist_ok=True)
    report_frame(result).to_csv(folder / "report.csv", index=False)


# THRESHOLD SHIFT SURVEY
@dataclasses.dataclass(frozen=True)
class ShiftParameter:
    """An instance parameter that shifts VT, and its path for a device placed under the name {name}."""
    name: str
    path: str


SHIFT_PARAMETERS = {
    "sky130": ShiftParameter("delvto", "@m.x{name}.m{model}[delvto]"),
    "asap7": ShiftParameter("delvtrand", "@n{name}[delvtrand]"),
    # The kit's subcircuit sets the PSP instance's delvto to 0, and an alter after the load overrides it.
    "ihp-sg13g2": ShiftParameter("delvto", "@n.x{name}.n{model}[delvto]"),
}
SURVEY_SHIFT = 0.1
# A current that moves by less than this share is taken as unmoved.
SURVEY_MOVED_PCT = 1.0


@dataclasses.dataclass(frozen=True)
class Surveyed:
    kit: str
    flavour: str
    polarity: str
    parameter: str
    before: float
    after: float
    current_before: float
    current_after: float

    @property
    def change_pct(self):
        return (self.current_after - self.current_before) / self.current_before * 100

    @property
    def moved(self):
        return abs(self.change_pct) >= SURVEY_MOVED_PCT

    @property
    def sense(self):
        if not self.moved:
            return "no shift"
        return "raises |VT|" if self.change_pct < 0 else "lowers |VT|"


def survey(kit, process):
    """Whether an alter of the kit's shift parameter by +0.1 moves each device's current, at VGS = VDS = VDD."""
    entry = kits.kit(kit)
    if kit not in SHIFT_PARAMETERS:
        raise MixvtError(f"kit {kit} names no threshold shift parameter to survey")
    parameter = SHIFT_PARAMETERS[kit]
    flavour = entry.flavour(entry.base_flavours[0])
    devices = []
    for polarity in UNITS:
        device = flavour.device(polarity)
        name = f"probe_{polarity}"
        devices.append({"polarity": polarity, "parameter": parameter.path.format(name=name, model=device.model),
                        "instance": device.instance(name, f"drain_{polarity}", f"gate_{polarity}", "0", "0")})
    text = spice.render("threshold_shift.sp.j2", kit=kit, process=process, models=entry.model_lines(process),
                        vdd=f"{entry.nominal_vdd:g}", devices=devices, shift=f"{SURVEY_SHIFT:g}")
    deck = spice.Deck("shift_survey", f"{kit}-{process}", text, {"measures": spice.MEASURES}, (27.0, 27.0),
                      entry.spiceinit_lines(), entry.environment)
    found = []

    def measured(vectors, deck_path):
        table = vectors["measures"]
        values = dict(zip(table.columns, table.data[0]))
        for device in devices:
            polarity = device["polarity"]
            read = {f"{key}_{when}": _value(values, f"{key}_{polarity}_{when}", deck_path)
                    for key in ("current", "parameter") for when in ("before", "after")}
            if read["current_before"] == 0:
                raise spice.MeasurementError(f"the {polarity} device of {kit} conducts nothing at VDD; see {deck_path}")
            found.append(Surveyed(kit, flavour.name, polarity, parameter.name, read["parameter_before"],
                                  read["parameter_after"], abs(read["current_before"]), abs(read["current_after"])))
        return pd.DataFrame([dataclasses.asdict(row) for row in found])

    spice.run(deck, measured)
    return found
