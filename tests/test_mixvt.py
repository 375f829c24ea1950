from pathlib import Path

import numpy as np
import pandas as pd
import pytest

from cellvtscale import mixvt, spice

CASES = Path(__file__).parent / "cases"
VDD, ALPHA, VTL, VTH, VTD = 1.8, 1.5, 0.3, 0.5, 0.4
# (VDD - VT)^alpha at VTL, VTH and VTD: 1.5^1.5, 1.3^1.5 and 1.4^1.5
DRIVE_LOW, DRIVE_HIGH, DRIVE_TARGET = 1.837117, 1.482228, 1.656502


def _fractions(power_low, power_high, power_target, target=VTD):
    return mixvt.equation7(VDD, ALPHA, VTL, VTH, target, power_low, power_high, power_target)


# EQUATION 7
def test_equation7_against_a_hand_calculation():
    found = _fractions(10.0, 2.0, 5.0)
    # denominator 1.482228 * 10 - 1.837117 * 2 = 11.14805
    # W_VTH/W = (1.656502 * 10 - 1.837117 * 5) / 11.14805 = 0.661949
    # W_VTL/W = (1.482228 * 5 - 1.656502 * 2) / 11.14805 = 0.367610
    assert found.denominator == pytest.approx(11.14805, abs=1e-4)
    assert found.high == pytest.approx(0.661949, abs=1e-5)
    assert found.low == pytest.approx(0.367610, abs=1e-5)


def test_the_fractions_keep_both_sums_of_equation6():
    found = _fractions(10.0, 2.0, 5.0)
    assert found.high * DRIVE_HIGH + found.low * DRIVE_LOW == pytest.approx(DRIVE_TARGET, rel=1e-5)
    assert found.high * 2.0 + found.low * 10.0 == pytest.approx(5.0, rel=1e-9)


# WINDOW
# With VTL's power 10 and VTH's 2 the denominator is positive, and the target's power must lie between
# 2 * 1.656502 / 1.482228 = 2.23515 (Equation 9) and 10 * 1.656502 / 1.837117 = 9.01686 (Equation 8). With 1.00 and
# 0.99 it is negative, and the window turns round: 0.901686 (Equation 8) to 1.106400 (Equation 9).
@pytest.mark.parametrize("low, high, target, fails", [
    (10.0, 2.0, 9.01686 * 0.999, None), (10.0, 2.0, 9.01686 * 1.001, "Equation 8"),
    (10.0, 2.0, 2.23515 * 1.001, None), (10.0, 2.0, 2.23515 * 0.999, "Equation 9"),
    (1.00, 0.99, 0.901686 * 1.001, None), (1.00, 0.99, 0.901686 * 0.999, "Equation 8"),
    (1.00, 0.99, 1.106400 * 0.999, None), (1.00, 0.99, 1.106400 * 1.001, "Equation 9"),
])
def test_the_window_just_inside_and_past_each_edge(low, high, target, fails):
    found = _fractions(low, high, target)
    assert (found.denominator > 0) == (low > 2)
    if fails is None:
        mixvt.check_window(found, "the target")
    else:
        with pytest.raises(mixvt.MixvtError, match=f"{fails} fails as read with a "
                                                   f"{'positive' if low > 2 else 'negative'} denominator"):
            mixvt.check_window(found, "the target")


@pytest.mark.parametrize("target", [2.23515 * 0.999, 5.0, 9.01686 * 1.001])
def test_vtl_and_vth_given_in_either_order_swap_the_fractions_and_keep_the_verdict(target):
    given = _fractions(10.0, 2.0, target)
    turned = mixvt.equation7(VDD, ALPHA, VTH, VTL, VTD, 2.0, 10.0, target)
    assert turned.high == pytest.approx(given.low) and turned.low == pytest.approx(given.high)
    realizable = []
    for found in (given, turned):
        try:
            mixvt.check_window(found, "the target")
            realizable.append(True)
        except mixvt.MixvtError:
            realizable.append(False)
    assert realizable[0] == realizable[1]


def test_a_target_outside_vtl_to_vth_fails_before_any_run():
    with pytest.raises(mixvt.MixvtError, match="target VT 0.5100 V lies outside 0.3000 to 0.5000 V"):
        _fractions(10.0, 2.0, 5.0, target=0.51)
    with pytest.raises(mixvt.MixvtError, match="target shift 0.12 V lies outside VTL to VTH"):
        mixvt.study("sky130", "tt", [0.12])
    with pytest.raises(mixvt.MixvtError, match="runs on sky130; for kit nokit"):
        mixvt.study("nokit", "tt")


# SHIFT
def test_a_positive_shift_lowers_the_drive_of_both_devices_on_the_committed_sweep():
    sweep = pd.read_csv(CASES / "sky130_unit_sweep_25C.csv")
    for polarity in ("n", "p"):
        on = sweep[(sweep.polarity == polarity) & (sweep.bias == "diode") & np.isclose(sweep.vgs_V, 1.8)]
        shifted = on[on.shift_V > 0]
        assert (shifted.delvto_V == mixvt.delvto(polarity, mixvt.SWEEP_SHIFT_V)).all()
        assert shifted.id_A.iloc[0] < on[on.shift_V == 0].id_A.iloc[0] * 0.95
        moved = mixvt.constant_current_moved(sweep, polarity, 25.0)
        assert 0.08 < moved < 0.11


def test_the_moved_check_just_inside_and_past_its_share_and_the_wrong_way():
    mixvt.check_moved(0.076, 0.1, "the unit")
    mixvt.check_moved(-0.124, -0.1, "the unit")
    with pytest.raises(mixvt.MixvtError, match="moved by 74.0 mV where the shift asks 100.0 mV"):
        mixvt.check_moved(0.074, 0.1, "the unit")
    with pytest.raises(mixvt.MixvtError, match="the delvto alter did not take"):
        mixvt.check_moved(-0.1, 0.1, "the unit")


# FINGERS
def test_a_finger_under_one_unit_fails():
    with pytest.raises(mixvt.MixvtError, match="finger mixed_n_low of 0 units \\(0 um\\) is under one unit of 0.5 um"):
        mixvt.Group("mixed_n_low", "n", 0, -0.1)


def test_the_rounding_keeps_the_pair_of_least_worse_error_and_leaves_a_zero_finger_out():
    # 18.97 and 1.83 units: the nearest pair (19, 2) leaves 4.6 % more power, (18, 2) 3.6 % less drive.
    fractions = mixvt.Fractions(18.97 / 20, 1.83 / 20, 1.0)
    found = mixvt.fingers("n", fractions, (0.94, 1.182, 1.0), (48.4, 491.0, 90.9))
    assert (found.high_units, found.low_units) == (18, 2)
    assert found.drive_error == pytest.approx((18 * 0.94 + 2 * 1.182) / 20 - 1)
    assert found.power_error == pytest.approx((18 * 48.4 + 2 * 491.0) / (20 * 90.9) - 1)
    assert found.rounding == pytest.approx((18 - 18.97, 2 - 1.83))
    lone = mixvt.fingers("p", mixvt.Fractions(0.99, 0.01, 1.0), (1.0, 1.0, 1.0), (1.0, 1.0, 1.0))
    assert (lone.high_units, lone.low_units) == (30, 0)
    inverter = mixvt.mixed(0.05, {"n": found, "p": lone})
    match = mixvt.Match("leakage", 0.05, {"n": found, "p": lone}, None, None, 1.0, 1.0)
    assert match.widths_um == (pytest.approx(25.0), pytest.approx(25.0))
    assert [group.name for group in inverter.groups] == ["mixed_p050_n_low", "mixed_p050_n_high", "mixed_p050_p_high"]
    with pytest.raises(mixvt.MixvtError, match="both fingers of the n device round to zero units"):
        mixvt.fingers("n", mixvt.Fractions(0.0, 0.0, 1.0), (1.0, 1.0, 1.0), (1.0, 1.0, 1.0))


# MEASUREMENT
def _table(values):
    return {"measures": spice.Table(tuple(values), np.array([list(values.values())]))}


def _inverter(name, vth_n=0.78, vth_p=-0.71):
    return {f"leakage_low_{name}": 2e-9, f"leakage_high_{name}": 4e-9, f"charge_{name}": -100e-15,
            f"load_charge_{name}": 40e-15, f"tphl_{name}": 30e-12, f"tplh_{name}": 40e-12, f"vth_{name}_n": vth_n,
            f"vth_{name}_p": vth_p}


def test_the_inverter_power_against_a_hand_calculation():
    frame = mixvt.measure_inverters([mixvt.single(0.0)], 1.8, "paper")(_table(_inverter("single_p000")), "deck.sp")
    row = frame.iloc[0]
    measured = mixvt.Measured(row.tphl, row.tplh, row.leakage, row.energy)
    assert row.inverter == "single_p000"
    # 1.8 * 100 fC - 1.8 * 40 fC - 1.8 * (2 nA * 2.2 ns + 4 nA * 2.0 ns) = 108 fJ - 0.02232 fJ
    assert measured.energy == pytest.approx(108e-15 - 1.8 * (2e-9 * 2.2e-9 + 4e-9 * 2.0e-9), rel=1e-9)
    assert measured.leakage == pytest.approx(1.8 * 3e-9)
    # 0.05 * 1 GHz * 107.978 fJ + 5.4 nW
    assert measured.power(mixvt.SETTINGS[0]) == pytest.approx(0.05 * 1e9 * measured.energy + 5.4e-9)
    assert (measured.tphl, measured.tplh) == (30e-12, 40e-12)


def test_a_missing_or_unphysical_measurement_fails():
    values = _inverter("single_p000")
    del values["leakage_high_single_p000"]
    with pytest.raises(spice.MeasurementError, match="printed no leakage_high_single_p000"):
        mixvt.measure_inverters([mixvt.single(0.0)], 1.8, "paper")(_table(values), "deck.sp")
    values["leakage_high_single_p000"] = -1e-12
    with pytest.raises(spice.MeasurementError, match="not above zero"):
        mixvt.measure_inverters([mixvt.single(0.0)], 1.8, "paper")(_table(values), "deck.sp")


def test_a_run_whose_shift_did_not_take_fails_in_its_measurement():
    inverters = [mixvt.single(0.0), mixvt.single(0.05)]
    moved = _inverter("single_p000") | _inverter("single_p050", vth_n=0.829, vth_p=-0.757)
    frame = mixvt.measure_inverters(inverters, 1.8, "paper")(_table(moved), "deck.sp")
    assert list(frame.inverter) == ["single_p000", "single_p050"]
    still = _inverter("single_p000") | _inverter("single_p050", vth_n=0.829, vth_p=-0.71)
    with pytest.raises(mixvt.MixvtError, match="single_p050_p at paper: VT moved by 0.0 mV where the shift asks 50.0 mV"):
        mixvt.measure_inverters(inverters, 1.8, "paper")(_table(still), "deck.sp")


# MATCH
def _match(tphl=30e-12, tplh=40e-12, power=1e-6):
    single = mixvt.Measured(30e-12, 40e-12, 1e-9, 1e-15)
    return mixvt.Match("paper", 0.05, {}, mixvt.Measured(tphl, tplh, 1e-9, 1e-15), single, power, 1e-6)


def test_a_difference_just_past_and_just_under_five_percent():
    assert _match(tphl=30e-12 * 1.0501).ratio > 1.0
    assert _match(tphl=30e-12 * 1.0499).ratio < 1.0
    assert _match(power=1e-6 * 0.9499).ratio > 1.0
    assert _match(power=1e-6 * 0.9501).ratio < 1.0


@pytest.mark.parametrize("order", [0, 1])
def test_unequal_delay_and_power_differences_in_both_orders(order):
    differences = [("tphl", 3.0), ("power", 4.0)]
    if order:
        differences.reverse()
    assert mixvt.worst_difference(dict(differences)) == ("power", 4.0)
    matches = [_match(tplh=40e-12 * 1.02), _match(power=1e-6 * 1.03)]
    if order:
        matches.reverse()
    assert mixvt.worst(matches).ratio == pytest.approx(3.0 / 5.0)


# SURVEY
@pytest.mark.parametrize("after, sense", [(0.9, "raises |VT|"), (1.1, "lowers |VT|"), (1.0099, "no shift"),
                                          (1.0101, "lowers |VT|")])
def test_the_survey_reads_the_sense_of_a_shift_from_the_current(after, sense):
    row = mixvt.Surveyed("sky130", "svt", "n", "delvto", 0.0, 0.1, 1.0, after)
    assert row.sense == sense
