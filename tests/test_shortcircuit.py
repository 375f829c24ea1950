from pathlib import Path

import numpy as np
import pandas as pd
import pytest

from cellvtscale import fit, shortcircuit, spice

CASES = Path(__file__).parent / "cases"
SAMPLES = Path(__file__).parent.parent / "samples" / "sky130" / "tt"
REAL = shortcircuit.Point(1.4, 1, 3.14208e-10, 1.47753e-10)


# ESTIMATE
def test_the_cube_against_a_hand_calculation():
    # 1.8 - 0.45 - 0.55 = 0.8, cubed 0.512
    assert shortcircuit.veendrick_cube(1.8, 0.45, -0.55) == pytest.approx(0.512)
    # equal thresholds: (1 - 2 * 0.5 / 1.8)^3 * 1.8^3 = 0.8^3
    assert shortcircuit.veendrick_cube(1.8, 0.5, 0.5) == pytest.approx((1 - 2 * 0.5 / 1.8) ** 3 * 1.8 ** 3)
    # 1.4 - 0.75 - 0.70 = -0.05: never both on, so no short-circuit
    assert shortcircuit.veendrick_cube(1.4, 0.75, 0.70) == 0.0
    assert shortcircuit.reduction(0.512, 0.216) == pytest.approx(1 - 0.216 / 0.512)
    assert shortcircuit.reduction(0.512, 0.0) == 1.0
    assert shortcircuit.reduction(0.0, 0.0) is None


def test_a_table_of_another_process_or_kit_is_refused(tmp_path):
    with pytest.raises(fit.TableError, match="is for process tt, not ss; it is refused"):
        shortcircuit.estimates("ss", {flavour: SAMPLES / f"{flavour}.csv" for flavour in shortcircuit.FLAVOURS})
    table = pd.read_csv(SAMPLES / "hvt.csv").assign(kit="nokit")
    table.to_csv(tmp_path / "hvt.csv", index=False)
    with pytest.raises(fit.TableError, match="is for kit nokit, not sky130; it is refused"):
        shortcircuit.estimates("tt", {"lvt": SAMPLES / "lvt.csv", "hvt": tmp_path / "hvt.csv"})


def test_the_estimate_reads_both_thresholds_of_the_published_tables():
    cubes = shortcircuit.estimates("tt", {flavour: SAMPLES / f"{flavour}.csv" for flavour in shortcircuit.FLAVOURS})
    model = fit.load_model("sky130", "tt", "hvt", SAMPLES / "hvt.csv")
    overlap = 1.95 - model.n.vt(25.0, 1.95) - model.p.vt(25.0, 1.95)
    assert cubes["hvt", 1.95] == pytest.approx(overlap ** 3)
    assert cubes["lvt", 1.95] > cubes["hvt", 1.95] > 0


# SPLIT
def _synthetic(short_rise, short_fall, load, vdd=1.8, leakage=1e-9):
    """Charges and leakages of current waveforms built from triangles: the p device carries short_rise on the rising
    input, the n device short_fall on the falling one, and the supply those and the load's charge on the falling
    input, each over a leakage of its own."""
    time = np.linspace(0, 2e-9, 2001)

    def triangle(charge, start, width):
        height = 2 * charge / width
        return np.interp(time, [start, start + width / 2, start + width], [0, height, 0], left=0, right=0)

    p_rise = leakage + triangle(short_rise, 0.2e-9, 0.4e-9)
    n_fall = leakage + triangle(short_fall, 0.3e-9, 0.2e-9)
    supply_rise = p_rise
    supply_fall = leakage + triangle(short_fall, 0.3e-9, 0.2e-9) + triangle(load, 0.25e-9, 0.5e-9)
    load_fall = triangle(load, 0.25e-9, 0.5e-9)
    values = {"supply_rise": np.trapezoid(supply_rise, time), "supply_fall": np.trapezoid(supply_fall, time),
              "off_rise": np.trapezoid(p_rise, time), "off_fall": np.trapezoid(n_fall, time), "leak_supply_rise": leakage,
              "leak_supply_fall": leakage, "leak_off_rise": leakage, "leak_off_fall": leakage,
              "load": np.trapezoid(load_fall, time)}
    return values, {"rise": 2e-9, "fall": 2e-9}


def test_the_split_of_synthetic_waveforms_with_known_short_circuit_charge():
    values, windows = _synthetic(short_rise=3e-15, short_fall=1e-15, load=20e-15)
    found = shortcircuit.split(values, 1.8, windows, "synthetic")
    assert found.short_rise == pytest.approx(1.8 * 3e-15, rel=1e-3)
    assert found.short_fall == pytest.approx(1.8 * 1e-15, rel=1e-3)
    assert found.switching == pytest.approx(1.8 * 20e-15, rel=1e-3)
    assert found.share == pytest.approx(4 / 24, rel=1e-3)
    assert found.second == pytest.approx(found.short, rel=1e-3)


def test_a_missing_or_garbled_measurement_fails(tmp_path):
    lines = (CASES / "sky130_tt_lvt_shortcircuit_1v40.measures").read_text().splitlines()
    (tmp_path / "measures").write_text("\n".join(line for line in lines if not line.startswith("p0_load")) + "\n")
    table = spice.read_measures(tmp_path / "measures", "deck.sp")
    with pytest.raises(spice.MeasurementError, match="printed no p0_load"):
        shortcircuit.measure([REAL])({"measures": table}, "deck.sp")
    (tmp_path / "measures").write_text("\n".join(lines).replace("p0_load = 1.718820e-14", "p0_load = nan") + "\n")
    with pytest.raises(spice.MeasurementError, match="is not a measurement"):
        spice.read_measures(tmp_path / "measures", "deck.sp")
    values, windows = _synthetic(short_rise=3e-15, short_fall=1e-15, load=20e-15)
    values["off_fall"] = values["leak_off_fall"] * windows["fall"] * 0.5
    with pytest.raises(spice.MeasurementError, match="must be above zero"):
        shortcircuit.split(values, 1.8, windows, "synthetic")


def test_the_second_method_within_five_percent_at_one_point_of_a_real_run():
    table = spice.read_measures(CASES / "sky130_tt_lvt_shortcircuit_1v40.measures", "deck.sp")
    row = shortcircuit.measure([REAL])({"measures": table}, "deck.sp").iloc[0]
    short = row.short_rise_J + row.short_fall_J
    assert abs(row.second_J - short) / short < 0.05
    # The p device turns off on the rising input, where its 0.31 ns ramp is twice the falling one.
    assert row.short_rise_J > row.short_fall_J


# INPUT RAMPS
def test_the_chain_ramps_by_edge_at_25_c():
    stages = pd.DataFrame({"vdd_V": 1.8, "temp_C": [25.0, 25.0, 25.0, 25.0, 85.0],
                           "edge": ["tphl", "tplh", "tphl", "tplh", "tphl"],
                           "input_ramp_s": [1e-10, 2e-10, 3e-10, 4e-10, 9e-10]})
    assert shortcircuit.chain_ramps(stages) == {1.8: (pytest.approx(2e-10), pytest.approx(3e-10))}
    with pytest.raises(shortcircuit.ShortCircuitError, match="lacks the stages of an edge"):
        shortcircuit.chain_ramps(stages[stages.edge == "tphl"])


def test_each_window_holds_its_ramp_and_the_settling_time():
    point = shortcircuit.Point(1.8, 4, 1e-9, 0.2e-9)
    times = point.times()
    assert times["rise_start"] == pytest.approx(0.5) and times["rise_end"] == pytest.approx(1.5)
    assert point.windows() == {"rise": pytest.approx(5e-9), "fall": pytest.approx(2.2e-9)}
    assert times["fall_start"] == pytest.approx(times["rise_window_end"] + 0.5)
