import re

import numpy as np
import pandas as pd
import pytest

from cellvtscale import fo4, points, spice

PS = 1e-12


# PASS RULE
def test_allowance_is_five_percent_above_forty_picoseconds():
    assert fo4.allowance(100 * PS) == pytest.approx(5 * PS)
    assert fo4.allowance(41 * PS) == pytest.approx(2.05 * PS)


def test_allowance_is_the_floor_below_forty_picoseconds():
    assert fo4.allowance(39 * PS) == pytest.approx(2 * PS)
    assert fo4.allowance(20 * PS) == pytest.approx(2 * PS)


@pytest.mark.parametrize("predicted, direct, passes", [
    (105.01, 100.0, False),
    (104.99, 100.0, True),
    (94.99, 100.0, False),
    (95.01, 100.0, True),
    (43.06, 41.0, False),
    (43.04, 41.0, True),
    (41.01, 39.0, False),
    (40.99, 39.0, True),
    (36.99, 39.0, False),
    (37.01, 39.0, True),
    (22.01, 20.0, False),
    (21.99, 20.0, True),
    (17.99, 20.0, False),
    (18.01, 20.0, True),
])
def test_error_ratio_on_both_sides_of_the_allowance(predicted, direct, passes):
    assert (fo4.error_ratio(predicted * PS, direct * PS) <= 1) == passes


def test_error_ratio_takes_the_allowance_on_the_direct_value():
    # 5.2 ps is 4.9 % of 105.2 ps but 5.2 % of 100 ps
    assert fo4.error_ratio(100 * PS, 105.2 * PS) < 1
    assert fo4.error_ratio(105.2 * PS, 100 * PS) > 1


# WORST RATIO
@pytest.mark.parametrize("ratios", [{"svt": 0.48, "lvt": 0.91}, {"lvt": 0.91, "svt": 0.48}])
def test_worst_keeps_the_greatest_ratio(ratios):
    assert fo4.worst(ratios, ["svt", "lvt"]) == ("lvt", 0.91)


@pytest.mark.parametrize("ratios", [
    {"svt": 0.48, "hvt": 1.32, "lvt": 0.91},
    {"hvt": 1.32, "lvt": 0.91, "svt": 0.48},
    {"lvt": 0.91, "svt": 0.48, "hvt": 1.32},
])
def test_worst_leaves_out_an_unpublished_flavour(ratios):
    assert fo4.worst(ratios, ["svt", "lvt"]) == ("lvt", 0.91)


def test_worst_of_nothing_published_fails():
    with pytest.raises(ValueError, match="no flavour is published"):
        fo4.worst({"hvt": 1.32}, [])


# CHAIN MEASUREMENT
CHOSEN = [points.Point(25.0, 1.8), points.Point(-40.0, 1.4), points.Point(125.0, 1.6)]


def stage_delays(index):
    """Ten unequal stage delays, different at each point."""
    return (10 + 1.5 * np.arange(1, 11)) * (1 + 0.3 * index) * PS


def chain_table(vdd, delays, wrong_node=None, late=False):
    """Clean 10 ps ramps through VDD/2 at each arrival, rising on even nodes."""
    arrivals = 50.3 * PS + np.concatenate([[0], np.cumsum(delays)])
    # A late point's window ends just before n10 starts to move.
    time = np.arange(0, arrivals[-1] - 5 * PS if late else arrivals[-1] + 50 * PS, PS)
    columns = [time]
    for node, arrival in enumerate(arrivals):
        share = np.clip((time - arrival) / (10 * PS) + 0.5, 0, 1)
        rising = (node % 2 == 0) != (node == wrong_node)
        columns.append(vdd * share if rising else vdd * (1 - share))
    return spice.Table(("time", *fo4.TAPS), np.column_stack(columns))


def vectors(late=(), wrong=None):
    found = {}
    for index, point in enumerate(CHOSEN):
        found[f"chain_p{index}.txt"] = chain_table(point.vdd, stage_delays(index), wrong if index == 1 else None,
                                                   index in late)
    return found


def test_measure_chain_gives_each_stage_delay():
    stages = fo4.measure_chain(CHOSEN)(vectors(), "deck.sp")
    assert len(stages) == 30
    for index, point in enumerate(CHOSEN):
        rows = stages[(stages.vdd_V == point.vdd) & (stages.temp_C == point.temp)].sort_values("stage")
        assert rows.stage.tolist() == list(range(1, 11))
        assert rows.delay_s.to_numpy() == pytest.approx(stage_delays(index), rel=1e-6)
        assert rows.edge.tolist() == ["tphl", "tplh"] * 5


@pytest.mark.parametrize("late", [(1,), (0, 2)])
def test_measure_chain_names_the_late_points(late):
    with pytest.raises(spice.EdgeNotArrived) as caught:
        fo4.measure_chain(CHOSEN)(vectors(late=late), "deck.sp")
    assert caught.value.points == late


def test_measure_chain_refuses_a_node_moving_the_wrong_way():
    with pytest.raises(spice.MeasurementError, match="wrong way") as caught:
        fo4.measure_chain(CHOSEN)(vectors(wrong=3), "deck.sp")
    assert not isinstance(caught.value, spice.EdgeNotArrived)
    assert "v(n3)" in str(caught.value)


def test_summarize_sums_the_edges():
    summary = fo4.summarize(fo4.measure_chain(CHOSEN)(vectors(), "deck.sp"))
    for index, point in enumerate(CHOSEN):
        row = summary[(summary.vdd_V == point.vdd) & (summary.temp_C == point.temp)].iloc[0]
        delays = stage_delays(index)
        assert row.tphl_sum_s == pytest.approx(delays[0::2].sum(), rel=1e-6)
        assert row.tplh_sum_s == pytest.approx(delays[1::2].sum(), rel=1e-6)
        assert row.chain_s == pytest.approx(row.tphl_sum_s + row.tplh_sum_s, rel=1e-12)


def test_summarize_refuses_a_point_short_of_stages():
    stages = fo4.measure_chain(CHOSEN)(vectors(), "deck.sp")
    with pytest.raises(spice.MeasurementError, match="lacks"):
        fo4.summarize(stages[stages.stage != 10])


# WINDOW DOUBLING
def test_direct_doubles_a_late_window_twice_then_fails(tmp_path, monkeypatch):
    header = tmp_path / "corner.spice"
    header.write_text("* corner header\n")
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_PROCESS", "tt")
    monkeypatch.setattr(fo4, "window", lambda kit, iv, point: fo4.Window(1e-11))
    decks = []

    def late(deck, measure):
        decks.append(deck)
        raise spice.EdgeNotArrived("1 points ended before the last edge; see deck.sp", [1])

    monkeypatch.setattr(spice, "run", late)
    chosen = CHOSEN[:2]
    with pytest.raises(spice.MeasurementError, match="after 2 doublings") as caught:
        fo4._direct("sky130", "tt", "svt", "fo4_unit", chosen, None)
    assert not isinstance(caught.value, spice.EdgeNotArrived)
    assert len(decks) == 3
    stops = np.array([[float(stop) for stop in re.findall(r"^tran \S+ (\S+)$", deck.text, re.M)] for deck in decks])
    assert stops.shape == (3, 2)
    assert (stops[:, 0] / stops[0, 0]).tolist() == [1, 1, 1]
    assert (stops[:, 1] / stops[0, 1]).tolist() == [1, 2, 4]


# DRIVE CURRENT
def current(vgs, temp, polarity):
    """Bilinear in VGS and temperature, so linear interpolation is exact and every corner differs."""
    scale = 1.0 if polarity == "n" else 0.6
    return scale * 1e-4 * (1 + 0.3 * vgs + 0.002 * temp + 0.001 * vgs * temp)


@pytest.fixture
def iv():
    rows = []
    for polarity in ("n", "p"):
        for bias in ("linear", "diode"):
            for temp in (0.0, 25.0, 125.0):
                for vgs in (0.0, 0.5, 1.0, 1.5, 2.0):
                    # The linear rows carry other currents, which must be left out.
                    value = current(vgs, temp, polarity) * (1 if bias == "diode" else 0.1)
                    rows.append({"polarity": polarity, "temp_C": temp, "bias": bias, "vgs_V": vgs, "id_A": value})
    return pd.DataFrame(rows)


@pytest.mark.parametrize("vdd, temp", [(1.2, 10.0), (1.8, 100.0), (0.7, 110.0), (1.85, 5.0)])
@pytest.mark.parametrize("polarity", ["n", "p"])
def test_drive_current_interpolates_in_supply_and_temperature(iv, polarity, vdd, temp):
    assert fo4.drive_current(iv, polarity, vdd, temp) == pytest.approx(current(vdd, temp, polarity), rel=1e-12)


def test_drive_current_refuses_a_temperature_outside_the_sweep(iv):
    with pytest.raises(spice.RunError, match="outside the swept temperatures"):
        fo4.drive_current(iv, "n", 1.8, 125.5)


# PUBLICATION
@pytest.fixture
def failing_hvt(tmp_path, monkeypatch):
    from cellvtscale import fit, pending, sweep

    def extracted(kit, process, flavour, iv, temperatures):
        if flavour == "hvt":
            raise fit.FitError("VT stops at the window's lower edge")
        return {}

    trained = []

    def direct(kit, process, flavours, study, chosen, sweeps):
        trained.extend(flavours)
        return {name: None for name in flavours}

    summary = pd.DataFrame({"vdd_V": [1.4], "temp_C": [25.0], "chain_s": [2e-10], "tphl_sum_s": [1e-10],
                            "tplh_sum_s": [1e-10], "run": ["runs/unit"]})
    monkeypatch.setattr(sweep, "sweep", lambda kit, process, flavours: {name: pd.DataFrame({"run": ["runs/unit"]}) for name in flavours})
    monkeypatch.setattr(fo4, "direct", direct)
    monkeypatch.setattr(fo4, "direct_summary", lambda frame: summary)
    monkeypatch.setattr(fit, "thresholds", extracted)
    monkeypatch.setattr(fit, "fit_flavour", lambda kit, process, flavour, *rest: pd.DataFrame([{"flavour": flavour}]))
    monkeypatch.setattr(fit, "write_table", lambda table: None)
    listing = tmp_path / "pending"
    monkeypatch.setattr(pending, "PENDING", listing)
    return listing, trained


def test_held_back_flavour_may_fail_its_fit(failing_hvt):
    listing, trained = failing_hvt
    listing.write_text("fit:sky130:hvt  no fit, the window holds VT at -40 C\n")
    _, tables, failures = fo4.sweeps_and_fits("sky130", "tt", ["svt", "hvt"])
    assert list(tables) == ["svt"]
    assert "lower edge" in failures["hvt"]
    assert trained == ["svt"]


def test_published_flavour_that_fails_its_fit_stops_the_flow(failing_hvt):
    from cellvtscale import fit

    failing_hvt[0].write_text("fit:sky130:lvt  held back for another reason\n")
    with pytest.raises(fit.FitError, match="lower edge"):
        fo4.sweeps_and_fits("sky130", "tt", ["svt", "hvt"])
