import dataclasses

import lmfit
import numpy as np
import pandas as pd

from . import kits, paths

COLUMNS = ["kit", "process", "flavour", "polarity", "temp_C", "vt_V", "vt_sweep_V", "lowering_V_per_V", "vt_saturation_V", "window_low_V",
           "alpha", "alpha_sweep", "k_s", "kvt_V_per_K", "beta", "fit_rms_pct", "run"]
EDGES = {"n": "tphl", "p": "tplh"}
STAGES_PER_EDGE = 5
REFERENCE_TEMP = 25.0
CONSTANT_CURRENT_PER_SQUARE = 1e-7
VT_MARGIN = 0.01
WINDOW_ABOVE_VT = 0.2
ALPHA_RANGE = (0.5, 3.0)
# The drain bias of the linear sweep, where VT is extracted.
LINEAR_VDS = 0.05
LOWERING_RANGE = (0.0, 0.5)
# The delay fit minimizes the 16-norm of the relative errors, which lies near their worst, since the held-out gate
# judges the worst point. Each error is taken over 5 % so that the residuals lmfit squares stay near one.
WORST_NORM = 16
NORM_SCALE = 0.05


class FitError(RuntimeError):
    pass


class TableError(ValueError):
    pass


# THRESHOLD VOLTAGE
def saturation_vt(vgs, current, lower, upper):
    """VT and alpha of Idsat = B (VGS - VT)^alpha fitted over lower <= VGS <= upper. Returns (vt, alpha, b)."""
    vgs, current = np.asarray(vgs, float), np.asarray(current, float)
    inside = (vgs >= lower - 1e-9) & (vgs <= upper + 1e-9)
    if inside.sum() < 10 or not np.all(np.isfinite(current[inside])) or np.any(current[inside] <= 0):
        raise FitError(f"the saturation fit needs ten or more positive currents between {lower:g} and {upper:g} V")
    x, y = vgs[inside], current[inside]

    def law(vgs, b, vt, alpha):
        return b * np.clip(vgs - vt, 1e-12, None) ** alpha

    params = lmfit.Parameters()
    params.add("vt", value=0.5 * lower, min=-1.0, max=lower - VT_MARGIN)
    params.add("alpha", value=1.3, min=ALPHA_RANGE[0], max=ALPHA_RANGE[1])
    params.add("b", value=y[-1] / max(x[-1] - 0.5 * lower, 1e-3) ** 1.3, min=0)
    result = lmfit.Model(law).fit(y, params, vgs=x)
    if not result.success:
        raise FitError(f"the saturation fit did not converge: {result.message}")
    vt, alpha = result.params["vt"].value, result.params["alpha"].value
    # A value within 0.1 mV of its bound is where the fit stopped, not what the curve holds.
    if vt > lower - VT_MARGIN - 1e-4:
        raise FitError(f"VT stops at the window's lower edge ({vt:.3f} V), so the device is not above threshold "
                       f"across {lower:g} to {upper:g} V")
    if not ALPHA_RANGE[0] + 1e-3 < alpha < ALPHA_RANGE[1] - 1e-3:
        raise FitError(f"alpha stops at its bound ({alpha:.3f}) over {lower:g} to {upper:g} V")
    return vt, alpha, result.params["b"].value


def constant_current_vt(vgs, current, width, length, per_square=CONSTANT_CURRENT_PER_SQUARE):
    """VGS where the current reaches per_square * W/L, interpolated in log current."""
    vgs, current = np.asarray(vgs, float), np.asarray(current, float)
    target = per_square * width / length
    above = np.nonzero(current >= target)[0]
    if not len(above) or above[0] == 0 or current[above[0] - 1] <= 0:
        raise FitError(f"the current never crosses {target:.3g} A from below")
    k = above[0]
    low, high = np.log(current[k - 1]), np.log(current[k])
    return vgs[k - 1] + (np.log(target) - low) * (vgs[k] - vgs[k - 1]) / (high - low)


def linear_extrapolation_vt(vgs, current, vds=LINEAR_VDS):
    """VT by linear extrapolation at the greatest transconductance of a linear-region sweep, less VDS/2."""
    vgs, current = np.asarray(vgs, float), np.asarray(current, float)
    if len(vgs) < 5 or not np.all(np.isfinite(current)) or np.any(np.diff(vgs) <= 0):
        raise FitError("the linear sweep is not a rising VGS grid of five or more finite currents")
    # A spike would move the peak anywhere. The kits' linear sweeps never fall as VGS rises.
    if np.any(np.diff(current) < 0):
        raise FitError(f"the linear sweep's current falls as VGS rises, first at {vgs[np.argmax(np.diff(current) < 0) + 1]:g} V")
    gm = np.gradient(current, vgs)
    peak = int(np.argmax(gm))
    # A peak at either end means the sweep never passed the device's greatest transconductance.
    if peak in (0, len(vgs) - 1) or gm[peak] <= 0:
        raise FitError(f"the transconductance peaks at the sweep's end ({vgs[peak]:g} V), so VT can't be extrapolated")
    return vgs[peak] - current[peak] / gm[peak] - vds / 2


def drain_lowering(sweeps, width, length):
    """How far the constant-current VT falls per volt of drain bias. sweeps is {vds: (vgs, current)}.

    The slope runs from the linear sweep through the sweeps at the training supplies, so it holds the step from
    the linear to the saturation region at that current as well as DIBL.
    """
    if len(sweeps) < 2 or not all(np.isfinite(vds) for vds in sweeps):
        raise FitError("the lowering needs sweeps at two drain biases or more")
    drains = sorted(sweeps)
    thresholds = [constant_current_vt(*sweeps[vds], width, length) for vds in drains]
    lowering = -np.polyfit(drains, thresholds, 1)[0]
    check_lowering(lowering, "the sweep")
    return float(lowering)


def check_lowering(lowering, where):
    if not LOWERING_RANGE[0] <= lowering <= LOWERING_RANGE[1]:
        raise FitError(f"{where}: VT falls by {lowering:.4f} V per volt of drain bias, outside "
                       f"{LOWERING_RANGE[0]:g} to {LOWERING_RANGE[1]:g}")


def window_lower(vgs, linear_current, width, length, top):
    """The saturation fit's lower edge: half the top supply, or the constant-current VT plus 0.2 V where that is higher."""
    return max(top / 2, constant_current_vt(vgs, linear_current, width, length) + WINDOW_ABOVE_VT)


def vt_line(temperatures, thresholds):
    """VT0 at 25 C and kVT in V/K of a straight line through the per-temperature values."""
    temperatures, thresholds = np.asarray(temperatures, float), np.asarray(thresholds, float)
    if len(temperatures) < 2 or len(set(temperatures)) < 2:
        raise FitError("a VT line needs two temperatures or more")
    kvt, vt0 = np.polyfit(temperatures - REFERENCE_TEMP, thresholds, 1)
    return vt0, kvt


# DELAY LAW
def stage_delay(vdd, vt, alpha, k):
    overdrive = np.asarray(vdd, float) - vt
    if np.any(overdrive <= 0):
        raise FitError(f"VDD - VT is {np.min(overdrive):.3f} V, and the law holds only above threshold")
    return k * vdd / overdrive ** alpha


def slope_coefficient(vdd, vt, alpha, beta):
    """The share of the driving stage's delay that a stage adds through its input ramp (Sakurai and Newton)."""
    return beta * (0.5 - (1 - vt / np.asarray(vdd, float)) / (1 + alpha))


def coupled_delays(step_n, step_p, coefficient_n, coefficient_p):
    """tpHL and tpLH of a chain stage, each the step delay plus its slope term on the other edge."""
    product = np.asarray(coefficient_n, float) * coefficient_p
    if np.any(product >= 1):
        raise FitError(f"the product of the two slope coefficients is {np.max(product):.3f}, and the chain has no "
                       f"solution where it reaches 1")
    tphl = (step_n + coefficient_n * step_p) / (1 - product)
    tplh = (step_p + coefficient_p * step_n) / (1 - product)
    return tphl, tplh


def fit_delays(vdd, temp, tphl, tplh, vt, beta, temperatures, norm=WORST_NORM):
    """alpha and the K table of each edge, fitted to both edges' stage delays with VT and beta held, to the least
    norm-norm of the relative errors, 2 for least squares.

    vt is {"n": ..., "p": ...} on the points. Returns ({polarity: (alpha, k)}, {polarity: rms of relative error}).
    """
    vdd, temp = np.asarray(vdd, float), np.asarray(temp, float)
    measured = {"n": np.asarray(tphl, float), "p": np.asarray(tplh, float)}
    vt = {polarity: np.asarray(values, float) for polarity, values in vt.items()}
    temperatures = list(temperatures)
    try:
        slot = np.array([temperatures.index(value) for value in temp])
    except ValueError:
        raise FitError("a training delay lies at a temperature outside the K table") from None
    if np.any(np.bincount(slot, minlength=len(temperatures)) < 2):
        raise FitError("each training temperature needs two delays or more")
    for values in measured.values():
        if np.any(values <= 0) or not np.all(np.isfinite(values)):
            raise FitError("a training delay is not a positive number")
    if not np.isfinite(beta) or beta <= 0:
        raise FitError(f"beta is {beta}, not a positive number")
    # Fit each K as a factor on a scale of the edge's delays. K in seconds (1e-11) beside alpha (about 1) left
    # leastsq stopping at different points from different starts.
    scale = {polarity: float(np.mean(measured[polarity] * np.clip(vdd - vt[polarity], 1e-3, None) ** 1.3 / vdd))
             for polarity in EDGES}
    params = lmfit.Parameters()
    for polarity in EDGES:
        params.add(f"alpha_{polarity}", value=1.3, min=ALPHA_RANGE[0], max=ALPHA_RANGE[1])
        for index in range(len(temperatures)):
            params.add(f"k_{polarity}{index}", value=0.7, min=0)

    def k_table(params, polarity):
        return scale[polarity] * np.array([params[f"k_{polarity}{index}"].value for index in range(len(temperatures))])

    def predicted(params):
        steps, coefficients = {}, {}
        for polarity in EDGES:
            alpha = params[f"alpha_{polarity}"].value
            k = k_table(params, polarity)[slot]
            steps[polarity] = stage_delay(vdd, vt[polarity], alpha, k)
            coefficients[polarity] = slope_coefficient(vdd, vt[polarity], alpha, beta)
        return steps, coefficients

    def relative(params):
        steps, coefficients = predicted(params)
        # Keep the search out of the region with no solution by a large residual there.
        if np.any(coefficients["n"] * coefficients["p"] >= 1):
            return np.full(2 * len(vdd), 1e3)
        tphl, tplh = coupled_delays(steps["n"], steps["p"], coefficients["n"], coefficients["p"])
        return np.concatenate([tphl / measured["n"] - 1, tplh / measured["p"] - 1])

    def residual(params):
        errors = relative(params)
        return np.sign(errors) * (np.abs(errors) / NORM_SCALE) ** (norm / 2)

    # The high norm starts from the least-squares fit, where every error is already near its final size.
    result = lmfit.minimize(relative, params)
    if result.success and norm != 2:
        result = lmfit.minimize(residual, result.params)
    if not result.success:
        raise FitError(f"the delay fit did not converge: {result.message}")
    errors = relative(result.params).reshape(2, -1)
    fitted, rms = {}, {}
    for row, polarity in enumerate(EDGES):
        fitted[polarity] = (result.params[f"alpha_{polarity}"].value, k_table(result.params, polarity))
        rms[polarity] = float(np.sqrt(np.mean(errors[row] ** 2)))
    return fitted, rms


# BETA
def beta_ratios(stages):
    """Each stage input's full-swing ramp over the delay of the measured stage that drives it.

    The first stage's driver is not measured, so its input is left out. "input" is the sense of the ramp.
    """
    rows = []
    for (vdd, temp), point in stages.groupby(["vdd_V", "temp_C"]):
        point = point.set_index("stage").sort_index()
        for stage in point.index[1:]:
            if stage - 1 not in point.index:
                raise FitError(f"stage {stage - 1} is missing at {vdd:g} V and {temp:g} C")
            rows.append({"vdd_V": vdd, "temp_C": temp, "stage": stage,
                         "input": "rising" if point.edge[stage] == "tphl" else "falling",
                         "ratio": point.input_ramp_s[stage] / point.delay_s[stage - 1]})
    if not rows:
        raise FitError("no stage input has a measured driving stage")
    return pd.DataFrame(rows)


def measured_beta(frames):
    """beta of a kit and process from the training chains {flavour: stage delays} of its base flavours.

    Each flavour and input sense weighs the same, although a chain has five falling measured inputs and four rising.
    Returns (beta, spread per flavour and input sense).
    """
    if not frames:
        raise FitError("beta needs the training chains of the base flavours")
    ratios = pd.concat([beta_ratios(frame).assign(flavour=flavour) for flavour, frame in frames.items()], ignore_index=True)
    if not np.all(np.isfinite(ratios.ratio)) or np.any(ratios.ratio <= 0):
        raise FitError("a ramp ratio is not a positive number")
    spread = ratios.groupby(["flavour", "input"], sort=False).ratio.agg(["mean", "std", "min", "max", "count"]).reset_index()
    return float(spread["mean"].mean()), spread


# FLAVOUR FIT
@dataclasses.dataclass(frozen=True)
class Extracted:
    """One device's thresholds from its sweep: per training temperature a row, the VT line and the lowering."""
    rows: tuple
    vt0: float
    kvt: float
    lowering: float

    def vt(self, temp, vdd):
        """VT on the line at temp, lowered to the drain bias VDD that a switching stage starts from."""
        return self.vt0 + self.kvt * (np.asarray(temp, float) - REFERENCE_TEMP) - self.lowering * (np.asarray(vdd, float) - LINEAR_VDS)


def thresholds(kit, process, flavour, iv, temperatures, supplies):
    """Per device, the Extracted thresholds. Reads only the sweep, which must hold a drain sweep at each supply.

    Each row holds the linear-extrapolation VT, and beside it the saturation fit's VT and alpha over its window.
    """
    top = iv.vgs_V.max()
    found = {}
    for polarity in EDGES:
        device = kits.kit(kit).flavour(flavour).device(polarity)
        rows, lowering = [], []
        for temp in temperatures:
            here = iv[(iv.polarity == polarity) & (iv.temp_C == temp)]
            diode, linear = here[here.bias == "diode"], here[here.bias == "linear"]
            saturation = here[here.bias == "saturation"]
            if diode.empty or linear.empty or saturation.empty:
                raise FitError(f"{kit} {flavour}: no {polarity} sweep at {temp:g} C")
            drain_biases = sorted(saturation.vds_V.unique())
            if len(drain_biases) != len(supplies) or not np.allclose(drain_biases, sorted(supplies), atol=1e-9):
                raise FitError(f"{kit} {flavour}: the {polarity} sweep at {temp:g} C has drain biases "
                               f"{', '.join(f'{vds:g}' for vds in drain_biases)}, not the training supplies")
            try:
                lower = window_lower(linear.vgs_V, linear.id_A, device.width, device.length, top)
                vt_saturation, alpha, _ = saturation_vt(diode.vgs_V, diode.id_A, lower, top)
                drains = {LINEAR_VDS: (linear.vgs_V.to_numpy(), linear.id_A.to_numpy())}
                drains |= {vds: (rows_at.vgs_V.to_numpy(), rows_at.id_A.to_numpy())
                           for vds, rows_at in saturation.groupby("vds_V")}
                lowering.append(drain_lowering(drains, device.width, device.length))
                rows.append({"vt": linear_extrapolation_vt(linear.vgs_V, linear.id_A), "vt_saturation": vt_saturation,
                             "alpha": alpha, "window_low": lower})
            except FitError as error:
                raise FitError(f"{kit} {process} {flavour}, {polarity} device at {temp:g} C: {error}") from None
        vt0, kvt = vt_line(temperatures, [row["vt"] for row in rows])
        found[polarity] = Extracted(tuple(rows), vt0, kvt, float(np.mean(lowering)))
    return found


def training_arrays(extracted, training):
    """The training points in order, and each device's VT at those points."""
    points = training.sort_values(["temp_C", "vdd_V"])
    vt = {polarity: extracted[polarity].vt(points.temp_C.to_numpy(), points.vdd_V.to_numpy()) for polarity in EDGES}
    return points, vt


def fit_flavour(kit, process, flavour, extracted, training, beta, runs):
    """The look-up table of one flavour, from its thresholds, its FO4 training stage delays and the kit's beta."""
    temperatures = sorted(training.temp_C.unique())
    for polarity in EDGES:
        if len(extracted[polarity].rows) != len(temperatures):
            raise FitError(f"{kit} {flavour}: {len(extracted[polarity].rows)} thresholds for {len(temperatures)} "
                           f"training temperatures")
    points, vt = training_arrays(extracted, training)
    fitted, rms = fit_delays(points.vdd_V, points.temp_C, points.tphl_sum_s / STAGES_PER_EDGE,
                             points.tplh_sum_s / STAGES_PER_EDGE, vt, beta, temperatures)
    rows = []
    for polarity in EDGES:
        device = extracted[polarity]
        alpha, k = fitted[polarity]
        for index, temp in enumerate(temperatures):
            row = device.rows[index]
            rows.append({"kit": kit, "process": process, "flavour": flavour, "polarity": polarity, "temp_C": temp,
                         "vt_V": device.vt0 + device.kvt * (temp - REFERENCE_TEMP), "vt_sweep_V": row["vt"],
                         "lowering_V_per_V": device.lowering, "vt_saturation_V": row["vt_saturation"], "window_low_V": row["window_low"],
                         "alpha": alpha, "alpha_sweep": row["alpha"], "k_s": k[index], "kvt_V_per_K": device.kvt,
                         "beta": beta, "fit_rms_pct": 100 * rms[polarity], "run": runs})
    return pd.DataFrame(rows, columns=COLUMNS)


def table_path(kit, process, flavour):
    return paths.kit_folder(kit, process) / "fit" / f"{flavour}.csv"


def write_table(table):
    first = table.iloc[0]
    path = table_path(first.kit, first.process, first.flavour)
    path.parent.mkdir(parents=True, exist_ok=True)
    table.to_csv(path, index=False, float_format="%.10g")
    return path


# PREDICTION
@dataclasses.dataclass(frozen=True)
class Polarity:
    vt0: float
    kvt: float
    lowering: float
    alpha: float
    temperatures: tuple
    k: tuple

    def vt(self, temp, vdd):
        return self.vt0 + self.kvt * (temp - REFERENCE_TEMP) - self.lowering * (vdd - LINEAR_VDS)

    def k_at(self, temp):
        low, high = self.temperatures[0], self.temperatures[-1]
        if not low <= temp <= high:
            raise FitError(f"{temp:g} C lies outside the K table ({low:g} to {high:g} C), which is not extrapolated")
        return float(np.interp(temp, self.temperatures, self.k))

    def stage(self, vdd, temp):
        return float(stage_delay(vdd, self.vt(temp, vdd), self.alpha, self.k_at(temp)))


@dataclasses.dataclass(frozen=True)
class Model:
    kit: str
    process: str
    flavour: str
    n: Polarity
    p: Polarity
    beta: float

    def stages(self, vdd, temp):
        """The tpHL and tpLH of one chain stage."""
        steps = {name: getattr(self, name).stage(vdd, temp) for name in EDGES}
        coefficients = {name: float(slope_coefficient(vdd, getattr(self, name).vt(temp, vdd), getattr(self, name).alpha, self.beta))
                        for name in EDGES}
        try:
            return coupled_delays(steps["n"], steps["p"], coefficients["n"], coefficients["p"])
        except FitError as error:
            raise FitError(f"{self.kit} {self.process} {self.flavour} at {vdd:g} V and {temp:g} C: {error}") from None

    def predict(self, vdd, temp):
        tphl, tplh = self.stages(vdd, temp)
        tphl, tplh = STAGES_PER_EDGE * float(tphl), STAGES_PER_EDGE * float(tplh)
        return {"chain": tphl + tplh, "tphl_sum": tphl, "tplh_sum": tplh}


def _polarity(rows, where):
    rows = rows.sort_values("temp_C")
    temps = rows.temp_C.to_numpy(float)
    if len(temps) < 2 or np.any(np.diff(temps) <= 0):
        raise TableError(f"{where}: needs two or more distinct temperatures")
    for column in ("alpha", "kvt_V_per_K", "lowering_V_per_V"):
        if rows[column].nunique() != 1:
            raise TableError(f"{where}: {column} differs between rows")
    kvt = float(rows.kvt_V_per_K.iloc[0])
    offsets = rows.vt_V.to_numpy(float) - kvt * (temps - REFERENCE_TEMP)
    if np.ptp(offsets) > 1e-6:
        raise TableError(f"{where}: vt_V does not lie on the line of kvt_V_per_K")
    if np.any(rows.k_s.to_numpy(float) <= 0):
        raise TableError(f"{where}: k_s must be positive")
    try:
        check_lowering(float(rows.lowering_V_per_V.iloc[0]), where)
    except FitError as error:
        raise TableError(str(error)) from None
    return Polarity(float(np.mean(offsets)), kvt, float(rows.lowering_V_per_V.iloc[0]), float(rows.alpha.iloc[0]), tuple(temps),
                    tuple(rows.k_s.to_numpy(float)))


def model_from_table(table, kit, process, flavour, where="table"):
    missing = [column for column in COLUMNS if column not in table.columns]
    if missing:
        raise TableError(f"{where}: no column {', '.join(missing)}")
    numeric = ["temp_C", "vt_V", "vt_sweep_V", "lowering_V_per_V", "vt_saturation_V", "window_low_V", "alpha",
               "alpha_sweep", "k_s", "kvt_V_per_K", "beta"]
    if table[numeric].isna().any().any() or not all(pd.api.types.is_numeric_dtype(table[column]) for column in numeric):
        raise TableError(f"{where}: a number is missing or garbled")
    for column, wanted in (("kit", kit), ("process", process), ("flavour", flavour)):
        found = set(table[column].astype(str))
        if found != {wanted}:
            raise TableError(f"{where} is for {column} {', '.join(sorted(found))}, not {wanted}; it is refused")
    if table.beta.nunique() != 1 or not table.beta.iloc[0] > 0:
        raise TableError(f"{where}: beta must be one positive value")
    polarities = {}
    for polarity in EDGES:
        rows = table[table.polarity == polarity]
        if rows.empty:
            raise TableError(f"{where}: no rows for the {polarity} device")
        polarities[polarity] = _polarity(rows, f"{where} ({polarity})")
    return Model(kit, process, flavour, polarities["n"], polarities["p"], float(table.beta.iloc[0]))


def load_model(kit, process, flavour, path=None):
    path = path or table_path(kit, process, flavour)
    try:
        table = pd.read_csv(path)
    except FileNotFoundError:
        raise TableError(f"no look-up table at {path}; run cellvtscale fit --kit {kit} --process {process}") from None
    except (pd.errors.ParserError, pd.errors.EmptyDataError, UnicodeDecodeError) as error:
        raise TableError(f"{path} can't be read as a table: {error}") from None
    return model_from_table(table, kit, process, flavour, str(path))
