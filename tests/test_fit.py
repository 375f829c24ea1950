from pathlib import Path

import numpy as np
import pandas as pd
import pytest

from cellvtscale import fit, kits

CASE = Path(__file__).parent / "cases" / "sky130_tt_svt_iv_25C.csv"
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


# DELAY LAW
def test_fit_delays_recovers_alpha_and_k():
    temperatures = [-40.0, 25.0, 125.0]
    known_k = np.array([3.0e-11, 3.6e-11, 4.5e-11])
    temp = np.repeat(temperatures, 5)
    vdd = np.tile([1.40, 1.55, 1.70, 1.85, 1.95], 3)
    vt = 0.80 - 0.001 * (temp - 25)
    delay = fit.stage_delay(vdd, vt, 1.45, known_k[np.repeat([0, 1, 2], 5)])
    alpha, k, rms = fit.fit_delays(vdd, temp, delay, vt, temperatures)
    assert alpha == pytest.approx(1.45, abs=1e-4)
    assert k == pytest.approx(known_k, rel=1e-4)
    assert rms < 1e-4


def test_fit_delays_refuses_a_delay_off_the_k_table():
    with pytest.raises(fit.FitError, match="outside the K table"):
        fit.fit_delays([1.4, 1.8, 1.4], [25.0, 25.0, 55.0], [1e-11, 2e-11, 1e-11], [0.8, 0.8, 0.8], [25.0])


def test_predict_matches_the_law_by_hand(table):
    model = fit.model_from_table(table, "sky130", "tt", "svt")
    figures = model.predict(1.47, 105.0)
    # At 105 C the n VT is 0.80 - 0.0005 x 80 and K lies halfway from 3.9e-11 to 4.4e-11
    tphl = 5 * 4.15e-11 * 1.47 / 0.71 ** 1.5
    # At 105 C the p VT is 0.70 - 0.0015 x 80 and K lies halfway from 4.6e-11 to 5.2e-11
    tplh = 5 * 4.9e-11 * 1.47 / 0.89 ** 1.3
    assert figures["tphl_sum"] == pytest.approx(tphl, rel=1e-9)
    assert figures["tplh_sum"] == pytest.approx(tplh, rel=1e-9)
    assert figures["chain"] == pytest.approx(tphl + tplh, rel=1e-9)


# TEMPERATURE
def test_vt_line_recovers_vt0_and_kvt():
    temperatures = np.array([-40.0, 0.0, 25.0, 85.0, 125.0])
    vt0, kvt = fit.vt_line(temperatures, 0.83 - 0.0012 * (temperatures - 25))
    assert vt0 == pytest.approx(0.83, abs=1e-9)
    assert kvt == pytest.approx(-0.0012, abs=1e-12)


def test_vt_line_needs_two_temperatures():
    with pytest.raises(fit.FitError, match="two temperatures"):
        fit.vt_line([25.0, 25.0], [0.8, 0.81])


def test_polarity_vt_lies_on_the_line(table):
    model = fit.model_from_table(table, "sky130", "tt", "svt")
    assert model.n.vt(25.0) == pytest.approx(0.80, abs=1e-12)
    assert model.n.vt(-20.0) == pytest.approx(0.8225, abs=1e-12)
    assert model.p.vt(105.0) == pytest.approx(0.58, abs=1e-12)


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


def test_table_with_vt_off_its_line_is_refused(table):
    table.loc[2, "vt_V"] += 0.01
    with pytest.raises(fit.TableError, match="line"):
        fit.model_from_table(table, "sky130", "tt", "svt")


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
