import dataclasses

import lmfit
import numpy as np
import pandas as pd

from . import paths

COLUMNS = ["kit", "process", "flavour", "polarity", "temp_C", "vt_V", "vt_sweep_V", "alpha", "alpha_sweep", "k_s",
           "kvt_V_per_K", "fit_rms_pct", "run"]
EDGES = {"n": "tphl", "p": "tplh"}
STAGES_PER_EDGE = 5
REFERENCE_TEMP = 25.0
CONSTANT_CURRENT_PER_SQUARE = 1e-7
VT_MARGIN = 0.01
ALPHA_RANGE = (0.5, 3.0)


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
    # A value at its bound is where the fit stopped, not what the curve holds.
    if vt > lower - VT_MARGIN - 1e-3:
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


def fit_delays(vdd, temp, delay, vt, temperatures):
    """One alpha and K at each training temperature, with VT fixed. Returns (alpha, k, rms of relative error)."""
    vdd, temp, delay, vt = (np.asarray(values, float) for values in (vdd, temp, delay, vt))
    temperatures = list(temperatures)
    try:
        slot = np.array([temperatures.index(value) for value in temp])
    except ValueError:
        raise FitError("a training delay lies at a temperature outside the K table") from None
    if np.any(np.bincount(slot, minlength=len(temperatures)) < 2):
        raise FitError("each training temperature needs two delays or more")
    if np.any(delay <= 0) or not np.all(np.isfinite(delay)):
        raise FitError("a training delay is not a positive number")
    params = lmfit.Parameters()
    params.add("alpha", value=1.3, min=ALPHA_RANGE[0], max=ALPHA_RANGE[1])
    for index in range(len(temperatures)):
        mine = slot == index
        guess = np.mean(delay[mine] * np.clip(vdd[mine] - vt[mine], 1e-3, None) ** 1.3 / vdd[mine])
        params.add(f"k{index}", value=guess, min=0)

    def residual(params):
        k = np.array([params[f"k{index}"].value for index in range(len(temperatures))])[slot]
        return stage_delay(vdd, vt, params["alpha"].value, k) / delay - 1

    result = lmfit.minimize(residual, params)
    if not result.success:
        raise FitError(f"the delay fit did not converge: {result.message}")
    alpha = result.params["alpha"].value
    k = np.array([result.params[f"k{index}"].value for index in range(len(temperatures))])
    rms = float(np.sqrt(np.mean(residual(result.params) ** 2)))
    return alpha, k, rms


# FLAVOUR FIT
def thresholds(kit, process, flavour, iv, temperatures):
    """Per device: the (VT, alpha, B) extracted at each temperature, VT0 and kVT. Reads only the sweep."""
    top = iv.vgs_V.max()
    found = {}
    for polarity in EDGES:
        diode = iv[(iv.polarity == polarity) & (iv.bias == "diode")]
        extracted = []
        for temp in temperatures:
            curve = diode[diode.temp_C == temp]
            if curve.empty:
                raise FitError(f"{kit} {flavour}: no {polarity} sweep at {temp:g} C")
            try:
                extracted.append(saturation_vt(curve.vgs_V, curve.id_A, top / 2, top))
            except FitError as error:
                raise FitError(f"{kit} {process} {flavour}, {polarity} device at {temp:g} C: {error}") from None
        vt0, kvt = vt_line(temperatures, [vt for vt, _, _ in extracted])
        found[polarity] = (extracted, vt0, kvt)
    return found


def fit_flavour(kit, process, flavour, extracted, training, runs):
    """The look-up table of one flavour, from its thresholds and its FO4 training stage delays."""
    temperatures = sorted(training.temp_C.unique())
    rows = []
    for polarity, edge in EDGES.items():
        values, vt0, kvt = extracted[polarity]
        if len(values) != len(temperatures):
            raise FitError(f"{kit} {flavour}: {len(values)} thresholds for {len(temperatures)} training temperatures")
        vt = vt0 + kvt * (np.array(temperatures) - REFERENCE_TEMP)
        points = training.sort_values(["temp_C", "vdd_V"])
        stage = points[f"{edge}_sum_s"].to_numpy() / STAGES_PER_EDGE
        line = vt0 + kvt * (points.temp_C.to_numpy() - REFERENCE_TEMP)
        alpha, k, rms = fit_delays(points.vdd_V, points.temp_C, stage, line, temperatures)
        for index, temp in enumerate(temperatures):
            rows.append({"kit": kit, "process": process, "flavour": flavour, "polarity": polarity, "temp_C": temp,
                         "vt_V": vt[index], "vt_sweep_V": values[index][0], "alpha": alpha,
                         "alpha_sweep": values[index][1], "k_s": k[index], "kvt_V_per_K": kvt,
                         "fit_rms_pct": 100 * rms, "run": runs})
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
    alpha: float
    temperatures: tuple
    k: tuple

    def vt(self, temp):
        return self.vt0 + self.kvt * (temp - REFERENCE_TEMP)

    def k_at(self, temp):
        low, high = self.temperatures[0], self.temperatures[-1]
        if not low <= temp <= high:
            raise FitError(f"{temp:g} C lies outside the K table ({low:g} to {high:g} C), which is not extrapolated")
        return float(np.interp(temp, self.temperatures, self.k))

    def stage(self, vdd, temp):
        return float(stage_delay(vdd, self.vt(temp), self.alpha, self.k_at(temp)))


@dataclasses.dataclass(frozen=True)
class Model:
    kit: str
    process: str
    flavour: str
    n: Polarity
    p: Polarity

    def predict(self, vdd, temp):
        tphl = STAGES_PER_EDGE * self.n.stage(vdd, temp)
        tplh = STAGES_PER_EDGE * self.p.stage(vdd, temp)
        return {"chain": tphl + tplh, "tphl_sum": tphl, "tplh_sum": tplh}


def _polarity(rows, where):
    rows = rows.sort_values("temp_C")
    temps = rows.temp_C.to_numpy(float)
    if len(temps) < 2 or np.any(np.diff(temps) <= 0):
        raise TableError(f"{where}: needs two or more distinct temperatures")
    for column in ("alpha", "kvt_V_per_K"):
        if rows[column].nunique() != 1:
            raise TableError(f"{where}: {column} differs between rows")
    kvt = float(rows.kvt_V_per_K.iloc[0])
    offsets = rows.vt_V.to_numpy(float) - kvt * (temps - REFERENCE_TEMP)
    if np.ptp(offsets) > 1e-6:
        raise TableError(f"{where}: vt_V does not lie on the line of kvt_V_per_K")
    if np.any(rows.k_s.to_numpy(float) <= 0):
        raise TableError(f"{where}: k_s must be positive")
    return Polarity(float(np.mean(offsets)), kvt, float(rows.alpha.iloc[0]), tuple(temps), tuple(rows.k_s.to_numpy(float)))


def model_from_table(table, kit, process, flavour, where="table"):
    missing = [column for column in COLUMNS if column not in table.columns]
    if missing:
        raise TableError(f"{where}: no column {', '.join(missing)}")
    numeric = ["temp_C", "vt_V", "alpha", "k_s", "kvt_V_per_K"]
    if table[numeric].isna().any().any() or not all(pd.api.types.is_numeric_dtype(table[column]) for column in numeric):
        raise TableError(f"{where}: a number is missing or garbled")
    for column, wanted in (("kit", kit), ("process", process), ("flavour", flavour)):
        found = set(table[column].astype(str))
        if found != {wanted}:
            raise TableError(f"{where} is for {column} {', '.join(sorted(found))}, not {wanted}; it is refused")
    polarities = {}
    for polarity in EDGES:
        rows = table[table.polarity == polarity]
        if rows.empty:
            raise TableError(f"{where}: no rows for the {polarity} device")
        polarities[polarity] = _polarity(rows, f"{where} ({polarity})")
    return Model(kit, process, flavour, polarities["n"], polarities["p"])


def load_model(kit, process, flavour, path=None):
    path = path or table_path(kit, process, flavour)
    try:
        table = pd.read_csv(path)
    except FileNotFoundError:
        raise TableError(f"no look-up table at {path}; run cellvtscale fit --kit {kit} --process {process}") from None
    except (pd.errors.ParserError, pd.errors.EmptyDataError, UnicodeDecodeError) as error:
        raise TableError(f"{path} can't be read as a table: {error}") from None
    return model_from_table(table, kit, process, flavour, str(path))
