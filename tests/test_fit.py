from pathlib import Path

import numpy as np
import pandas as pd
import pytest

from cellvtscale import fit, kits

CASE = Path(__file__).parent / "cases" / "sky130_tt_svt_iv_25C.csv"
LVT_TRAINING = Path(__file__).parent / "cases" / "sky130_tt_lvt_fo4_training.csv"
ASAP7_CASE = Path(__file__).parent / "cases" / "asap7_tt_R_iv_25C.csv"
LEAKY_CASE = Path(__file__).parent / "cases" / "sky130_ff_lvt_p_iv_85C.csv"
VGS = np.round(np.arange(0, 1.95 + 0.005, 0.01), 6)


def law_current(vt, alpha, b=3e-4):
    return b * np.clip(VGS - vt, 0, None) ** alpha + 1e-12


# THRESHOLD VOLTAGE
@pytest.mark.parametrize("vt, alpha", [(0.62, 1.27), (0.30, 1.60), (0.90, 1.15)])
def test_saturation_vt_recovers_a_synthetic_law(vt, alpha):
    found_vt, found_alpha, found_b = fit.saturation_vt(VGS, law_current(vt, alpha), 0.975, 1.95)
    assert found_vt == pytest.approx(vt, abs=1e-3)
    assert found_alpha == pytest.approx(alpha, abs=0.01)
    assert found_b == pytest.approx(3e-4, rel=0.01)


def test_saturation_vt_does_not_report_a_threshold_pinned_at_its_bound():
    # The fit bounds VT to 10 mV below the window. A device whose VT lies above that must come back
    # right or be refused, not be reported at the bound as the sky130 hvt p device is at -40 C (0.965 V).
    try:
        found_vt, _, _ = fit.saturation_vt(VGS, law_current(0.97, 1.4), 0.975, 1.95)
    except fit.FitError:
        return
    assert found_vt == pytest.approx(0.97, abs=1e-3)


@pytest.mark.parametrize("below, accepted", [(0.0105, True), (0.0095, False)])
def test_saturation_vt_holds_vt_ten_millivolts_under_the_window(below, accepted):
    vt = 0.975 - below
    if accepted:
        assert fit.saturation_vt(VGS, law_current(vt, 1.3), 0.975, 1.95)[0] == pytest.approx(vt, abs=1e-5)
    else:
        with pytest.raises(fit.FitError, match="lower edge"):
            fit.saturation_vt(VGS, law_current(vt, 1.3), 0.975, 1.95)


def test_saturation_vt_refuses_currents_of_the_wrong_sign():
    with pytest.raises(fit.FitError, match="positive"):
        fit.saturation_vt(VGS, -law_current(0.62, 1.27), 0.975, 1.95)


def test_constant_current_vt_interpolates_in_log_current():
    # An exponential curve is a straight line in log current, so the crossing is exact off the VGS grid.
    target = fit.CONSTANT_CURRENT_PER_SQUARE * 1.0 / 0.15
    current = target * np.exp((VGS - 0.4234) / 0.08)
    assert fit.constant_current_vt(VGS, current, 1.0, 0.15) == pytest.approx(0.4234, abs=1e-9)


def test_constant_current_vt_refuses_a_curve_that_never_crosses():
    with pytest.raises(fit.FitError, match="never crosses"):
        fit.constant_current_vt(VGS, np.full(len(VGS), 1e-12), 1.0, 0.15)


@pytest.mark.parametrize("polarity", ["n", "p"])
def test_two_vt_methods_agree_on_the_sky130_sweep(polarity):
    sweep = pd.read_csv(CASE, comment="#")
    device = kits.kit("sky130").flavour("svt").device(polarity)
    linear = sweep[(sweep.polarity == polarity) & (sweep.bias == "linear")]
    diode = sweep[(sweep.polarity == polarity) & (sweep.bias == "diode")]
    constant = fit.constant_current_vt(linear.vgs_V, linear.id_A, device.width, device.length)
    saturation, _, _ = fit.saturation_vt(diode.vgs_V, diode.id_A, 0.975, 1.95)
    # The methods read 0.694 and 0.825 V on the n device and 0.766 and 0.775 V on the p device.
    # A ratio within 0.8 to 1.25 still fails a VT off by a factor of two or of the wrong sign.
    assert 0.8 < constant / saturation < 1.25


# VT WINDOW
def linear_current(cc_vt, width=1.0, length=0.15):
    """A subthreshold exponential that reaches 100 nA times W/L exactly at cc_vt."""
    return fit.CONSTANT_CURRENT_PER_SQUARE * width / length * np.exp((VGS - cc_vt) / 0.08)


@pytest.mark.parametrize("cc_vt, lower", [
    (0.7740, 0.975),
    (0.7760, 0.9760),
    (1.03, 1.23),
])
def test_window_starts_above_the_constant_current_vt_where_that_is_higher(cc_vt, lower):
    # Half the top supply is 0.975 V, so a constant-current VT of 0.775 V is where the two limits cross.
    found = fit.window_lower(VGS, linear_current(cc_vt), 1.0, 0.15, 1.95)
    assert found == pytest.approx(lower, abs=1e-6)


# LINEAR EXTRAPOLATION AND LOWERING
ELR = {"w": 0.04, "theta": 0.2, "conductance": 1e-4}


def linear_sweep(start, shift=0.0):
    """An exponential below start and a line that bends down above it, moved down the VGS axis by shift.

    Transconductance peaks at start, where the tangent meets zero current at start - w.
    """
    u = VGS + shift - start
    w, theta, g = ELR["w"], ELR["theta"], ELR["conductance"]
    return np.where(u <= 0, g * w * np.exp(np.minimum(u, 0) / w), g * (w + u - theta * u ** 2))


@pytest.mark.parametrize("start", [0.40, 0.73])
def test_linear_extrapolation_vt_by_hand(start):
    # The tangent at start falls to zero at start - 0.04 V, and VT lies VDS/2 = 25 mV lower.
    assert fit.linear_extrapolation_vt(VGS, linear_sweep(start)) == pytest.approx(start - 0.04 - 0.025, abs=5e-4)


def test_linear_extrapolation_vt_refuses_a_sweep_that_stops_before_its_peak():
    with pytest.raises(fit.FitError, match="sweep's end"):
        fit.linear_extrapolation_vt(VGS, linear_sweep(2.5))


def test_linear_extrapolation_vt_refuses_a_sweep_whose_peak_is_its_first_point():
    with pytest.raises(fit.FitError, match="sweep's end"):
        fit.linear_extrapolation_vt(VGS, linear_sweep(-0.5))


@pytest.mark.parametrize("garble", ["nan", "reversed", "four points"])
def test_linear_extrapolation_vt_refuses_a_garbled_sweep(garble):
    current, vgs = linear_sweep(0.5), VGS
    if garble == "nan":
        current[40] = np.nan
    if garble == "reversed":
        vgs = VGS[::-1]
    if garble == "four points":
        vgs, current = VGS[50:54], current[50:54]
    with pytest.raises(fit.FitError, match="rising VGS grid of five or more"):
        fit.linear_extrapolation_vt(vgs, current)


def test_linear_extrapolation_vt_refuses_a_spike():
    current = linear_sweep(0.5)
    current[30] *= 50
    with pytest.raises(fit.FitError, match="falls as VGS rises, first at 0.31 V"):
        fit.linear_extrapolation_vt(VGS, current)


def drains(lowering, start=1.5):
    return {vds: (VGS, linear_sweep(start, lowering * (vds - fit.LINEAR_VDS))) for vds in (0.05, 1.40, 1.70, 1.95)}


@pytest.mark.parametrize("lowering, accepted", [(0.0, True), (0.12, True), (0.4999, True), (0.5001, False),
                                                (-0.0005, False)])
def test_lowering_is_recovered_inside_its_range_and_refused_past_it(lowering, accepted):
    if accepted:
        assert fit.drain_lowering(drains(lowering), 1.0, 0.15) == pytest.approx(lowering, abs=1e-9)
    else:
        with pytest.raises(fit.FitError, match="per volt of drain bias, outside 0 to 0.5"):
            fit.drain_lowering(drains(lowering), 1.0, 0.15)


def test_lowering_needs_two_drain_biases():
    with pytest.raises(fit.FitError, match="two drain biases"):
        fit.drain_lowering({0.05: (VGS, linear_sweep(0.5))}, 1.0, 0.15)
    with pytest.raises(fit.FitError, match="two drain biases"):
        fit.drain_lowering({0.05: (VGS, linear_sweep(0.5)), np.nan: (VGS, linear_sweep(0.5))}, 1.0, 0.15)


SUPPLIES = (1.40, 1.55, 1.70, 1.85, 1.95)
# Lowering per device and temperature. Their means are 0.06 V/V on n and 0.13 V/V on p.
LOWERING = {"n": {-40.0: 0.04, 25.0: 0.05, 125.0: 0.09}, "p": {-40.0: 0.10, 25.0: 0.12, 125.0: 0.17}}


def sweep_frame(thresholds, supplies=SUPPLIES):
    """Per temperature, a linear sweep whose transconductance peaks at start, the same curve moved by the lowering at
    each training supply, and a diode sweep that follows the saturation law at vt_saturation."""
    rows = []
    for temp, pairs in thresholds.items():
        for polarity, (start, vt_saturation) in zip(("n", "p"), pairs):
            lowering = LOWERING[polarity][temp]
            frames = {("linear", fit.LINEAR_VDS): linear_sweep(start), ("diode", np.nan): law_current(vt_saturation, 1.3)}
            frames |= {("saturation", vds): linear_sweep(start, lowering * (vds - fit.LINEAR_VDS)) for vds in supplies}
            for (bias, vds), current in frames.items():
                rows.append(pd.DataFrame({"polarity": polarity, "temp_C": temp, "bias": bias, "vds_V": vds,
                                          "vgs_V": VGS, "id_A": current}))
    return pd.concat(rows, ignore_index=True)


def test_thresholds_read_each_method_from_its_own_sweep():
    # The p device at -40 C has its saturation VT (1.03 V) above half the top supply, as the sky130 hvt p device.
    thresholds = {-40.0: ((0.78, 0.86), (0.95, 1.03)), 25.0: ((0.75, 0.83), (0.87, 0.95)),
                  125.0: ((0.70, 0.78), (0.74, 0.82))}
    found = fit.thresholds("sky130", "tt", "hvt", sweep_frame(thresholds), sorted(thresholds), SUPPLIES)
    for polarity, index, lowering in (("n", 0, 0.06), ("p", 1, 0.13)):
        device = kits.kit("sky130").flavour("hvt").device(polarity)
        assert found[polarity].lowering == pytest.approx(lowering, abs=1e-9)
        for row, pairs in zip(found[polarity].rows, (thresholds[temp] for temp in sorted(thresholds))):
            start, vt_saturation = pairs[index]
            assert row["vt"] == pytest.approx(start - 0.065, abs=5e-4)
            assert row["vt_saturation"] == pytest.approx(vt_saturation, abs=2e-3)
            assert row["alpha"] == pytest.approx(1.3, abs=0.01)
            # The constant-current level lies on the exponential, w ln(I / (g w)) from start.
            constant = start + ELR["w"] * np.log(fit.CONSTANT_CURRENT_PER_SQUARE * device.width / device.length
                                                 / (ELR["conductance"] * ELR["w"]))
            assert row["window_low"] == pytest.approx(max(0.975, constant + 0.2), abs=1e-6)
        vt0, kvt = fit.vt_line(sorted(thresholds), [row["vt"] for row in found[polarity].rows])
        assert (found[polarity].vt0, found[polarity].kvt) == (vt0, kvt)


@pytest.mark.parametrize("supplies", [SUPPLIES[:4], SUPPLIES[:4] + (2.0,)])
def test_thresholds_need_a_drain_sweep_at_each_training_supply(supplies):
    thresholds = {-40.0: ((0.78, 0.86), (0.95, 1.03)), 25.0: ((0.75, 0.83), (0.87, 0.95))}
    with pytest.raises(fit.FitError, match="not the training supplies"):
        fit.thresholds("sky130", "tt", "hvt", sweep_frame(thresholds, supplies), sorted(thresholds), SUPPLIES)


def test_extracted_vt_is_lowered_from_the_linear_drain_bias():
    device = fit.Extracted((), 0.40, -0.001, 0.03)
    # At 85 C and 0.75 V: 0.40 - 0.001 x 60 - 0.03 x (0.75 - 0.05)
    assert device.vt(85.0, 0.75) == pytest.approx(0.319, abs=1e-12)


@pytest.mark.parametrize("polarity", ["n", "p"])
def test_linear_extrapolation_and_constant_current_agree_on_the_sky130_sweep(polarity):
    sweep = pd.read_csv(CASE, comment="#")
    device = kits.kit("sky130").flavour("svt").device(polarity)
    linear = sweep[(sweep.polarity == polarity) & (sweep.bias == "linear")]
    extrapolated = fit.linear_extrapolation_vt(linear.vgs_V, linear.id_A)
    constant = fit.constant_current_vt(linear.vgs_V, linear.id_A, device.width, device.length)
    # The methods read 0.739 and 0.694 V on the n device and 0.743 and 0.766 V on the p device.
    assert 0.85 < extrapolated / constant < 1.15


@pytest.mark.parametrize("polarity", ["n", "p"])
def test_lowering_agrees_with_the_gate_shift_at_a_tenth_of_the_current_on_the_asap7_sweep(polarity):
    sweep = pd.read_csv(ASAP7_CASE, comment="#")
    device = kits.kit("asap7").flavour("R").device(polarity)
    rows = sweep[sweep.polarity == polarity]
    linear = rows[rows.bias == "linear"]
    by_drain = {fit.LINEAR_VDS: (linear.vgs_V.to_numpy(), linear.id_A.to_numpy())}
    by_drain |= {vds: (group.vgs_V.to_numpy(), group.id_A.to_numpy())
                 for vds, group in rows[rows.bias == "saturation"].groupby("vds_V")}
    lowering = fit.drain_lowering(by_drain, device.width, device.length)
    # Second method: the gate shift between the lowest and highest drain bias alone, at a tenth of the current.
    low, high = by_drain[fit.LINEAR_VDS], by_drain[max(by_drain)]
    shift = (fit.constant_current_vt(*low, device.width / 10, device.length)
             - fit.constant_current_vt(*high, device.width / 10, device.length))
    second = shift / (max(by_drain) - fit.LINEAR_VDS)
    # The methods read 0.0244 and 0.0242 V/V on the n device and 0.0368 and 0.0361 V/V on the p device.
    assert 0.9 < lowering / second < 1.1


def leaky_drains():
    rows = pd.read_csv(LEAKY_CASE, comment="#")
    linear = rows[rows.bias == "linear"]
    by_drain = {fit.LINEAR_VDS: (linear.vgs_V.to_numpy(), linear.id_A.to_numpy())}
    return by_drain | {vds: (group.vgs_V.to_numpy(), group.id_A.to_numpy())
                       for vds, group in rows[rows.bias == "saturation"].groupby("vds_V")}


def test_the_leaky_lvt_p_device_at_ff_passes_the_constant_current_at_vgs_zero():
    device = kits.kit("sky130").flavour("lvt").p
    target = fit.CONSTANT_CURRENT_PER_SQUARE * device.width / device.length
    drains = leaky_drains()
    assert drains[fit.LINEAR_VDS][1][0] < target
    assert all(current[0] > target for vds, (_, current) in drains.items() if vds != fit.LINEAR_VDS)
    with pytest.raises(fit.FitError, match="never crosses"):
        fit.drain_lowering(drains, device.width, device.length)


@pytest.mark.xfail(strict=True, reason="listed miss fit:sky130:lvt:ff: the sweep starts at VGS = 0, where the lvt p device "
                                       "at ff and 85 C already conducts past the constant current at every training supply")
def test_the_leaky_lvt_p_device_at_ff_has_a_drain_lowering():
    device = kits.kit("sky130").flavour("lvt").p
    lowering = fit.drain_lowering(leaky_drains(), device.width, device.length)
    assert fit.LOWERING_RANGE[0] < lowering < fit.LOWERING_RANGE[1]


# DELAY LAW
HAND = {"vdd": 1.47, "temp": 105.0}


def test_predict_matches_the_coupled_law_by_hand(table):
    model = fit.model_from_table(table, "sky130", "tt", "svt")
    figures = model.predict(HAND["vdd"], HAND["temp"])
    # At 105 C and 1.47 V the n VT is 0.80 - 0.0005 x 80 - 0.05 x (1.47 - 0.05) = 0.689 V,
    # and K lies halfway from 3.9e-11 to 4.4e-11
    step_n = 4.15e-11 * 1.47 / (1.47 - 0.689) ** 1.5
    # The p VT is 0.70 - 0.0015 x 80 - 0.10 x 1.42 = 0.438 V, and K lies halfway from 4.6e-11 to 5.2e-11
    step_p = 4.9e-11 * 1.47 / (1.47 - 0.438) ** 1.3
    # Slope coefficients with beta 1.6: the n device's for the rising input of tpHL, the p device's for tpLH
    slope_n = 1.6 * (0.5 - (1 - 0.689 / 1.47) / 2.5)
    slope_p = 1.6 * (0.5 - (1 - 0.438 / 1.47) / 2.3)
    tphl = (step_n + slope_n * step_p) / (1 - slope_n * slope_p)
    tplh = (step_p + slope_p * step_n) / (1 - slope_n * slope_p)
    assert tphl == pytest.approx(1.403000e-10, rel=1e-6)
    assert tplh == pytest.approx(1.128609e-10, rel=1e-6)
    assert figures["tphl_sum"] == pytest.approx(5 * tphl, rel=1e-9)
    assert figures["tplh_sum"] == pytest.approx(5 * tplh, rel=1e-9)
    assert figures["chain"] == pytest.approx(5 * (tphl + tplh), rel=1e-9)
    # Swapped slope terms would move tpHL by 8.5 %, and leaving out the lowering would slow the n step by 15 %.
    assert abs((step_n + slope_p * step_p) / (1 - slope_n * slope_p) / tphl - 1) > 0.05


@pytest.mark.parametrize("product, solvable", [(0.9999, True), (1.0001, False), (1.0, False)])
def test_coupled_delays_are_refused_where_the_slope_product_reaches_one(product, solvable):
    if solvable:
        tphl, tplh = fit.coupled_delays(1e-11, 2e-11, product / 0.8, 0.8)
        assert tphl == pytest.approx((1e-11 + product / 0.8 * 2e-11) / (1 - product), rel=1e-12)
    else:
        with pytest.raises(fit.FitError, match="no solution"):
            fit.coupled_delays(1e-11, 2e-11, product / 0.8, 0.8)


def test_predict_refuses_a_point_without_solution(table):
    model = fit.model_from_table(table.assign(beta=6.0), "sky130", "tt", "svt")
    with pytest.raises(fit.FitError, match="1.47 V and 105 C.*no solution"):
        model.predict(1.47, 105.0)


def synthetic_training(beta, known):
    temperatures = [-40.0, 25.0, 125.0]
    temp = np.repeat(temperatures, 5)
    vdd = np.tile([1.40, 1.55, 1.70, 1.85, 1.95], 3)
    vt = {"n": 0.80 - 0.0005 * (temp - 25), "p": 0.70 - 0.0015 * (temp - 25)}
    steps = {polarity: fit.stage_delay(vdd, vt[polarity], known[polarity][0], np.repeat(known[polarity][1], 5))
             for polarity in ("n", "p")}
    slopes = {polarity: fit.slope_coefficient(vdd, vt[polarity], known[polarity][0], beta) for polarity in ("n", "p")}
    tphl, tplh = fit.coupled_delays(steps["n"], steps["p"], slopes["n"], slopes["p"])
    return vdd, temp, tphl, tplh, vt, temperatures


def test_fit_delays_recovers_both_alphas_and_k_tables():
    known = {"n": (1.45, np.array([3.0e-11, 3.6e-11, 4.5e-11])), "p": (1.25, np.array([4.1e-11, 4.4e-11, 5.3e-11]))}
    vdd, temp, tphl, tplh, vt, temperatures = synthetic_training(1.6, known)
    fitted, rms = fit.fit_delays(vdd, temp, tphl, tplh, vt, 1.6, temperatures)
    for polarity, (alpha, k) in known.items():
        assert fitted[polarity][0] == pytest.approx(alpha, abs=1e-4)
        assert fitted[polarity][1] == pytest.approx(k, rel=1e-4)
        assert rms[polarity] < 1e-4


def test_fit_delays_refuses_a_delay_off_the_k_table():
    vt = {"n": [0.8, 0.8, 0.8], "p": [0.7, 0.7, 0.7]}
    with pytest.raises(fit.FitError, match="outside the K table"):
        fit.fit_delays([1.4, 1.8, 1.4], [25.0, 25.0, 55.0], [1e-11, 2e-11, 1e-11], [1e-11, 2e-11, 1e-11], vt, 1.6, [25.0])


@pytest.mark.parametrize("beta", [0.0, -1.0, float("nan")])
def test_fit_delays_refuses_a_beta_that_is_not_positive(beta):
    known = {"n": (1.45, np.array([3.0e-11, 3.6e-11, 4.5e-11])), "p": (1.25, np.array([4.1e-11, 4.4e-11, 5.3e-11]))}
    vdd, temp, tphl, tplh, vt, temperatures = synthetic_training(1.6, known)
    with pytest.raises(fit.FitError, match="beta"):
        fit.fit_delays(vdd, temp, tphl, tplh, vt, beta, temperatures)


LVT_BETA = 1.585683049


def lvt_fit(norm):
    """The fit of the sky130 lvt training sums, and the relative errors of its stage delays, tpHL then tpLH."""
    training = pd.read_csv(LVT_TRAINING, comment="#")
    vt = {"n": (0.7406731232 - 0.0003694183126 * (training.temp_C - 25)).to_numpy(),
          "p": (0.6653403883 - 0.001328758365 * (training.temp_C - 25)).to_numpy()}
    temperatures = sorted(training.temp_C.unique())
    fitted, rms = fit.fit_delays(training.vdd_V, training.temp_C, training.tphl_sum_s / 5, training.tplh_sum_s / 5,
                                 vt, LVT_BETA, temperatures, norm=norm)
    slot = np.array([temperatures.index(temp) for temp in training.temp_C])
    vdd = training.vdd_V.to_numpy()
    steps = {polarity: fit.stage_delay(vdd, vt[polarity], alpha, k[slot]) for polarity, (alpha, k) in fitted.items()}
    coefficients = {polarity: fit.slope_coefficient(vdd, vt[polarity], alpha, LVT_BETA)
                    for polarity, (alpha, _) in fitted.items()}
    tphl, tplh = fit.coupled_delays(steps["n"], steps["p"], coefficients["n"], coefficients["p"])
    errors = np.concatenate([tphl / (training.tphl_sum_s / 5) - 1, tplh / (training.tplh_sum_s / 5) - 1])
    return fitted, rms, errors


def test_fit_delays_reaches_the_least_squares_minimum_on_the_sky130_lvt_chains():
    # From every start of alpha between 0.8 and 2.5 on both edges, a fit of K as a factor on its scale ended at
    # alpha_n 2.03 and alpha_p 0.93. A copy of the fit with K in seconds stops at alpha_n 1.61 on these sums.
    fitted, rms, errors = lvt_fit(2)
    assert fitted["n"][0] == pytest.approx(2.03, abs=0.01)
    assert fitted["p"][0] == pytest.approx(0.93, abs=0.01)
    assert rms["n"] < 0.0210
    assert np.max(np.abs(errors)) == pytest.approx(0.0459, abs=0.0005)


def test_the_high_norm_lowers_the_worst_training_error_of_the_sky130_lvt_chains():
    fitted, rms, errors = lvt_fit(fit.WORST_NORM)
    assert np.max(np.abs(errors)) == pytest.approx(0.0317, abs=0.0005)
    assert fitted["n"][0] == pytest.approx(2.22, abs=0.01)
    # The squares grow where the worst point shrinks.
    assert rms["n"] > 0.0210


# BETA
def ramp_stages(ramps, delays):
    """Stage rows of one point whose nodes are linear ramps of the given full-swing times."""
    from cellvtscale import fo4, points

    point = points.Point(25.0, 1.8)
    arrivals = 1e-10 + np.concatenate([[0], np.cumsum(delays)])
    times = {}
    for number, (node, arrival, ramp) in enumerate(zip(fo4.NODES, arrivals, ramps)):
        # A rising ramp passes 30 % a fifth of its length before 50 %, a falling one 70 %.
        sense = 1 if number % 2 == 0 else -1
        times[node] = {"t30": arrival - sense * 0.2 * ramp, "t50": arrival, "t70": arrival + sense * 0.2 * ramp,
                       "last50": arrival}
    return pd.DataFrame(fo4.stage_rows(point, times, "deck.sp"))


def test_beta_of_linear_ramps_is_the_same_for_rising_and_falling_inputs():
    stages = ramp_stages(np.full(11, 30e-12), np.full(10, 20e-12))
    ratios = fit.beta_ratios(stages)
    assert len(ratios) == 9
    assert sorted(ratios.input.unique()) == ["falling", "rising"]
    assert ratios.ratio.to_numpy() == pytest.approx(np.full(9, 1.5), rel=1e-9)


def test_beta_halves_when_the_driving_delay_doubles():
    delays = np.full(10, 20e-12)
    delays[4] = 40e-12
    ratios = fit.beta_ratios(ramp_stages(np.full(11, 30e-12), delays)).set_index("stage")
    # Stage 6 is driven by stage 5, which is twice as slow as the others.
    assert ratios.ratio[6] == pytest.approx(0.75, rel=1e-9)
    assert ratios.ratio.drop(6).to_numpy() == pytest.approx(np.full(8, 1.5), rel=1e-9)


def test_measured_beta_weighs_each_flavour_and_input_sense_the_same():
    # Rising inputs give 2.0 and falling ones 1.0 on one flavour, 3.0 and 1.0 on the other.
    first = ramp_stages([40e-12 if index % 2 == 0 else 20e-12 for index in range(11)], np.full(10, 20e-12))
    second = ramp_stages([60e-12 if index % 2 == 0 else 20e-12 for index in range(11)], np.full(10, 20e-12))
    beta, spread = fit.measured_beta({"svt": first, "lvt": second})
    assert beta == pytest.approx((2.0 + 1.0 + 3.0 + 1.0) / 4, rel=1e-9)
    assert len(spread) == 4


def test_beta_pairs_each_input_ramp_with_the_stage_it_drives():
    # Every node's ramp and every stage's delay differ, so a ramp taken from the wrong node or a delay from the
    # wrong stage shows.
    ramps = (20 + 3 * np.arange(11)) * 1e-12
    delays = (15 + 2 * np.arange(10)) * 1e-12
    stages = ramp_stages(ramps, delays)
    assert stages.input_ramp_s.to_numpy() == pytest.approx(ramps[:10], rel=1e-9)
    ratios = fit.beta_ratios(stages).set_index("stage")
    for stage in range(2, 11):
        # Stage k's input is node k-1, driven by stage k-1. Odd stages switch tpHL on a rising input.
        assert ratios.ratio[stage] == pytest.approx(ramps[stage - 1] / delays[stage - 2], rel=1e-9)
        assert ratios.input[stage] == ("rising" if stage % 2 else "falling")


def test_measured_beta_refuses_a_ratio_that_is_not_positive():
    stages = ramp_stages(np.full(11, 30e-12), np.full(10, 20e-12))
    stages.loc[4, "input_ramp_s"] = -30e-12
    with pytest.raises(fit.FitError, match="not a positive number"):
        fit.measured_beta({"svt": stages})


def test_measured_beta_needs_chains():
    with pytest.raises(fit.FitError, match="base flavours"):
        fit.measured_beta({})


# TEMPERATURE
def test_vt_line_recovers_vt0_and_kvt():
    temperatures = np.array([-40.0, 0.0, 25.0, 85.0, 125.0])
    vt0, kvt = fit.vt_line(temperatures, 0.83 - 0.0012 * (temperatures - 25))
    assert vt0 == pytest.approx(0.83, abs=1e-9)
    assert kvt == pytest.approx(-0.0012, abs=1e-12)


def test_vt_line_needs_two_temperatures():
    with pytest.raises(fit.FitError, match="two temperatures"):
        fit.vt_line([25.0, 25.0], [0.8, 0.81])


def test_polarity_vt_lies_on_the_line_at_the_linear_drain_bias(table):
    model = fit.model_from_table(table, "sky130", "tt", "svt")
    assert model.n.vt(25.0, fit.LINEAR_VDS) == pytest.approx(0.80, abs=1e-12)
    assert model.n.vt(-20.0, fit.LINEAR_VDS) == pytest.approx(0.8225, abs=1e-12)
    assert model.p.vt(105.0, fit.LINEAR_VDS) == pytest.approx(0.58, abs=1e-12)


@pytest.mark.parametrize("vdd, n, p", [(1.05, 0.75, 0.60), (1.95, 0.705, 0.51)])
def test_polarity_vt_falls_with_the_supply_by_its_lowering(table, vdd, n, p):
    # 0.05 and 0.10 V per volt of drain bias above 50 mV, at 25 C
    model = fit.model_from_table(table, "sky130", "tt", "svt")
    assert model.n.vt(25.0, vdd) == pytest.approx(n, abs=1e-12)
    assert model.p.vt(25.0, vdd) == pytest.approx(p, abs=1e-12)


@pytest.mark.parametrize("temp, k", [
    (0.0, 3.9e-11),
    (10.0, 3.98e-11),
    (-20.0, 3.75e-11),
    (95.0, 4.75e-11),
    (105.0, 4.9e-11),
    (125.0, 5.2e-11),
])
def test_k_interpolates_between_training_temperatures(table, temp, k):
    model = fit.model_from_table(table, "sky130", "tt", "svt")
    assert model.p.k_at(temp) == pytest.approx(k, rel=1e-12)


@pytest.mark.parametrize("temp", [-40.5, 125.5])
def test_k_outside_the_table_is_refused(table, temp):
    model = fit.model_from_table(table, "sky130", "tt", "svt")
    with pytest.raises(fit.FitError, match="not extrapolated"):
        model.n.k_at(temp)
    with pytest.raises(fit.FitError, match="outside the K table"):
        model.predict(1.8, temp)


# TABLES
@pytest.mark.parametrize("column, value", [("kit", "nokit"), ("process", "ss"), ("flavour", "lvt")])
def test_table_of_another_configuration_is_refused(table, column, value):
    with pytest.raises(fit.TableError, match="refused"):
        fit.model_from_table(table.assign(**{column: value}), "sky130", "tt", "svt")


def test_table_mixing_two_processes_is_refused(table):
    table.loc[0, "process"] = "ss"
    with pytest.raises(fit.TableError, match="refused"):
        fit.model_from_table(table, "sky130", "tt", "svt")


@pytest.mark.parametrize("values", [[1.6, 1.5], [-1.6, -1.6]])
def test_table_with_a_beta_that_is_not_one_positive_value_is_refused(table, values):
    table["beta"] = np.where(table.polarity == "n", values[0], values[1])
    with pytest.raises(fit.TableError, match="beta must be one positive value"):
        fit.model_from_table(table, "sky130", "tt", "svt")


def test_table_with_vt_off_its_line_is_refused(table):
    table.loc[2, "vt_V"] += 0.01
    with pytest.raises(fit.TableError, match="line"):
        fit.model_from_table(table, "sky130", "tt", "svt")


@pytest.mark.parametrize("values", [(-0.001, -0.001), (0.501, 0.501), (0.05, 0.06), (np.nan, np.nan), ("low", "low")])
def test_table_with_a_garbled_lowering_is_refused(table, values):
    rows = table.polarity == "n"
    changed = table.astype({"lowering_V_per_V": object})
    changed.loc[rows, "lowering_V_per_V"] = [values[index % 2] for index in range(rows.sum())]
    with pytest.raises(fit.TableError):
        fit.model_from_table(changed, "sky130", "tt", "svt")


@pytest.mark.parametrize("column", ["vt_saturation_V", "alpha_sweep", "window_low_V"])
def test_table_with_a_garbled_comparison_column_is_refused(table, column):
    with pytest.raises(fit.TableError, match="garbled"):
        fit.model_from_table(table.assign(**{column: "n/a"}), "sky130", "tt", "svt")


def test_missing_table_file_fails(tmp_path):
    with pytest.raises(fit.TableError, match="no look-up table"):
        fit.load_model("sky130", "tt", "svt", tmp_path / "svt.csv")


@pytest.mark.parametrize("content", [
    pytest.param(b"", id="empty"),
    pytest.param(b'kit,process,flavour\n"sky130,tt,svt\n', id="open-quote"),
    pytest.param(b"kit,process,flavour,polarity,temp_C\nsky130,tt,svt,n,25\n", id="truncated"),
    pytest.param(b"\x89PNG\r\n\x1a\n\xff\xfe\x00\x01garbled", id="binary"),
])
def test_garbled_table_file_fails(tmp_path, content):
    path = tmp_path / "svt.csv"
    path.write_bytes(content)
    with pytest.raises(fit.TableError, match="svt.csv"):
        fit.load_model("sky130", "tt", "svt", path)


def test_table_with_a_garbled_number_fails(tmp_path, table):
    path = tmp_path / "svt.csv"
    table.to_csv(path, index=False)
    path.write_text(path.read_text().replace("3.5e-11", "3.5e-1l"))
    with pytest.raises(fit.TableError, match="garbled"):
        fit.load_model("sky130", "tt", "svt", path)
