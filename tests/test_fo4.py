import dataclasses
import gzip
import re
from pathlib import Path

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


# STARTING GUESS
def test_every_point_starts_from_the_logic_state_at_its_own_supply():
    chosen = [points.Point(-40.0, 0.45), points.Point(-40.0, 0.70), points.Point(25.0, 0.53)]
    text = fo4.chain_deck("asap7", "ff", "R", "unit", chosen, [fo4.Window(1e-11)] * 3).text
    guesses = dict(pair.split("=") for line in text.split("\n") if line.startswith(".nodeset") for pair in line.split()[1:])
    # The input is low, so the first driver's output is high, and every stage flips the one before.
    assert guesses["v(d1)"] == "{supply}" and guesses["v(n0)"] == "0" and guesses["v(n1)"] == "{supply}"
    assert guesses["v(n10)"] == "0" and guesses["v(stage10_load1)"] == "{supply}" and guesses["v(driver1_load3)"] == "0"
    assert len(guesses) == 14 * 4
    # Each point sets the supply and resets before its analysis, so no point starts from the chain before it.
    control = text.split(".control")[1].split("\n")
    for index, point in enumerate(chosen):
        at = control.index(f"alterparam supply={point.vdd:g}")
        assert control[at + 1:at + 3] == ["reset", f"option temp={point.temp:g}"]
        # The ramp is set after the reset, which would put back the deck's first ramp.
        assert control[at + 4] == f"alter vin pwl = [ 0 0 1e-11 0 2e-11 {point.vdd:g} ]"
        assert control[at + 5].startswith("tran ")
    assert control.count("reset") == len(chosen)


# PER-EDGE SUMS
class _Fixed:
    """A model that answers every point with the same three figures."""

    flavour = "R"

    def __init__(self, tphl, tplh):
        self.figures = {"chain": tphl + tplh, "tphl_sum": tphl, "tplh_sum": tplh}

    def predict(self, vdd, temp):
        return self.figures


# An ASAP7-like point, nine picoseconds a stage: each sum is 45 ps, so its allowance is 2.25 ps.
ASAP7_POINT = pd.DataFrame([{"vdd_V": 0.65, "temp_C": 55.0, "chain_s": 90 * PS, "tphl_sum_s": 45 * PS,
                             "tplh_sum_s": 45 * PS, "run": "runs/unit"}])


@pytest.mark.parametrize("tphl, tplh", [(47.5, 42.9), (42.9, 47.5), (42.5, 47.1), (47.1, 42.5)])
def test_an_edge_past_its_allowance_fails_while_the_chain_passes(tphl, tplh):
    report = fo4.playback(_Fixed(tphl * PS, tplh * PS), ASAP7_POINT).set_index("figure")
    assert report.ratio["chain"] <= 1
    past = "tphl_sum" if abs(tphl - 45) > abs(tplh - 45) else "tplh_sum"
    within = {"tphl_sum": "tplh_sum", "tplh_sum": "tphl_sum"}[past]
    assert report.ratio[past] > 1
    assert report.ratio[within] <= 1
    assert report.ratio.max() == report.ratio[past]


@pytest.mark.parametrize("tphl, tplh", [(47.2, 42.8), (42.8, 47.2)])
def test_both_edges_just_inside_pass(tphl, tplh):
    report = fo4.playback(_Fixed(tphl * PS, tplh * PS), ASAP7_POINT)
    assert report.ratio.max() <= 1


# The ASAP7 sums at 0.80 V are near 39 ps, where the 2 ps floor is each sum's allowance.
FLOOR_POINT = ASAP7_POINT.assign(chain_s=78 * PS, tphl_sum_s=39 * PS, tplh_sum_s=39 * PS)


@pytest.mark.parametrize("tphl, tplh, past", [(41.02, 37.1, "tphl_sum"), (37.1, 41.02, "tplh_sum"),
                                              (36.98, 40.9, "tphl_sum"), (40.9, 36.98, "tplh_sum")])
def test_an_edge_just_past_the_floor_fails_while_the_other_edge_and_the_chain_pass(tphl, tplh, past):
    report = fo4.playback(_Fixed(tphl * PS, tplh * PS), FLOOR_POINT).set_index("figure")
    assert report.allowance_s["tphl_sum"] == pytest.approx(2 * PS)
    assert report.ratio[past] == pytest.approx(1.01, abs=1e-9)
    assert report.ratio.drop(past).max() <= 1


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
CASES = Path(__file__).parent / "cases"
RAMP = 10 * PS


def stage_delays(index):
    """Ten unequal stage delays, different at each point."""
    return (10 + 1.5 * np.arange(1, 11)) * (1 + 0.3 * index) * PS


def arrivals(index):
    return 50.3 * PS + np.concatenate([[0], np.cumsum(stage_delays(index))])


def chain_table(vdd, arrival, wrong_node=None):
    """Saved taps of clean 10 ps ramps through VDD/2 at each arrival, rising on even nodes."""
    time = np.arange(0, arrival[-1] + 50 * PS, PS)
    columns = [time]
    for node, at in enumerate(arrival):
        share = np.clip((time - at) / RAMP + 0.5, 0, 1)
        rising = (node % 2 == 0) != (node == wrong_node)
        columns.append(vdd * share if rising else vdd * (1 - share))
    return spice.Table(("time", *fo4.TAPS), np.column_stack(columns))


def node_times(arrival, wrong_node=None, twice=None):
    """What the deck's measurements give for those ramps: 30 % and 70 % lie a fifth of the ramp from 50 %."""
    times = {}
    for number, (node, at) in enumerate(zip(fo4.NODES, arrival)):
        sense = 1 if (number % 2 == 0) != (number == wrong_node) else -1
        times[node] = {"t30": at - sense * 0.2 * RAMP, "t50": at, "t70": at + sense * 0.2 * RAMP,
                       "last50": at + (30 * PS if number == twice else 0)}
    return times


def measures(late=(), wrong=None, twice=None, shift=None, stretch=None):
    """The deck's measurement table of the three points. A late point lacks its last node's measurements.

    shift moves node shift[0] and all after it by shift[1] on point 0, and stretch lengthens the ramp of node
    stretch[0] there by the share stretch[1].
    """
    names, values = [], []
    for index in range(len(CHOSEN)):
        arrival = arrivals(index)
        if shift and index == 0:
            arrival = arrival + np.where(np.arange(len(arrival)) >= shift[0], shift[1], 0)
        times = node_times(arrival, wrong if index == 1 else None, twice if index == 2 else None)
        if stretch and index == 0:
            found = times[fo4.NODES[stretch[0]]]
            for level in ("t30", "t70"):
                found[level] = found["t50"] + (found[level] - found["t50"]) * (1 + stretch[1])
        for node, found in times.items():
            if index in late and node == "n10":
                continue
            for quantity, value in found.items():
                names.append(f"p{index}_{quantity}_{node}")
                values.append(value)
    return spice.Table(tuple(names), np.array([values]))


def vectors(**keywords):
    return {fo4.MEASURES: measures(**keywords)}


def test_measure_chain_gives_each_stage_delay_and_input_ramp():
    stages = fo4.measure_chain(CHOSEN)(vectors(), "deck.sp")
    assert len(stages) == 30
    for index, point in enumerate(CHOSEN):
        rows = stages[(stages.vdd_V == point.vdd) & (stages.temp_C == point.temp)].sort_values("stage")
        assert rows.stage.tolist() == list(range(1, 11))
        assert rows.delay_s.to_numpy() == pytest.approx(stage_delays(index), rel=1e-9)
        assert rows.input_ramp_s.to_numpy() == pytest.approx(np.full(10, RAMP), rel=1e-9)
        assert rows.edge.tolist() == ["tphl", "tplh"] * 5


@pytest.mark.parametrize("late", [(1,), (0, 2)])
def test_measure_chain_names_the_late_points(late):
    with pytest.raises(spice.EdgeNotArrived, match="p.*_t30_n10") as caught:
        fo4.measure_chain(CHOSEN)(vectors(late=late), "deck.sp")
    assert caught.value.points == late


def test_measure_chain_refuses_a_node_moving_the_wrong_way():
    with pytest.raises(spice.MeasurementError, match="wrong way") as caught:
        fo4.measure_chain(CHOSEN)(vectors(wrong=3), "deck.sp")
    assert not isinstance(caught.value, spice.EdgeNotArrived)
    assert "v(n3)" in str(caught.value)


def test_measure_chain_refuses_a_node_crossing_twice():
    with pytest.raises(spice.MeasurementError, match=r"v\(n4\) crosses VDD/2 more than once"):
        fo4.measure_chain(CHOSEN)(vectors(twice=4), "deck.sp")


def test_summarize_sums_the_edges():
    summary = fo4.summarize(fo4.measure_chain(CHOSEN)(vectors(), "deck.sp"))
    for index, point in enumerate(CHOSEN):
        row = summary[(summary.vdd_V == point.vdd) & (summary.temp_C == point.temp)].iloc[0]
        delays = stage_delays(index)
        assert row.tphl_sum_s == pytest.approx(delays[0::2].sum(), rel=1e-9)
        assert row.tplh_sum_s == pytest.approx(delays[1::2].sum(), rel=1e-9)
        assert row.chain_s == pytest.approx(row.tphl_sum_s + row.tplh_sum_s, rel=1e-12)


def test_summarize_refuses_a_point_short_of_stages():
    stages = fo4.measure_chain(CHOSEN)(vectors(), "deck.sp")
    with pytest.raises(spice.MeasurementError, match="lacks"):
        fo4.summarize(stages[stages.stage != 10])


# SECOND METHOD
def test_crossings_of_the_taps_give_the_deck_values():
    for index, point in enumerate(CHOSEN):
        times = fo4.tap_times(chain_table(point.vdd, arrivals(index)), point, "deck.sp")
        for node, expected in node_times(arrivals(index)).items():
            assert [times[node][key] for key in expected] == pytest.approx(list(expected.values()), rel=1e-9)


def test_tap_times_refuse_a_node_moving_the_wrong_way():
    point = CHOSEN[0]
    times = fo4.tap_times(chain_table(point.vdd, arrivals(0), wrong_node=5), point, "deck.sp")
    with pytest.raises(spice.MeasurementError, match=r"v\(n5\) moves the wrong way"):
        fo4.stage_rows(point, times, "deck.sp")


def committed_case():
    point = points.Point(55.0, 1.62)
    measured = spice.read_measures(CASES / "sky130_tt_svt_chain_1v62.meas", "deck.sp")
    with gzip.open(CASES / "sky130_tt_svt_chain_1v62_55C_taps.txt.gz", "rt") as stream:
        lines = stream.read().strip().split("\n")
    taps = spice.Table(tuple(lines[0].split()), np.array([[float(word) for word in line.split()] for line in lines[1:]]))
    return point, measured, taps


def test_deck_measurements_agree_with_the_crossings_of_the_committed_taps():
    point, measured, taps = committed_case()
    # The asked point is the second of the run, after its companion at -40 C.
    by_deck = pd.DataFrame(fo4.stage_rows(point, fo4.point_times(measured, 1)[0], "case"))
    by_taps = pd.DataFrame(fo4.stage_rows(point, fo4.tap_times(taps, point, "case"), "case"))
    assert fo4.agreement(by_deck, by_taps) < fo4.AGREEMENT
    assert by_deck.delay_s.sum() == pytest.approx(8.432871e-10, rel=1e-6)


@pytest.mark.parametrize("shift, passes", [(0.00095, True), (0.00105, False)])
def test_measure_both_fails_just_past_the_agreement_limit_on_a_delay(shift, passes):
    # Moving node 6 and all after it lengthens stage 6 alone by the share given.
    delay = stage_delays(0)[5]
    taps = {fo4._file(index): chain_table(point.vdd, arrivals(index)) for index, point in enumerate(CHOSEN)}
    vectors = {fo4.MEASURES: measures(shift=(6, shift * delay))} | taps
    if passes:
        assert len(fo4.measure_both(CHOSEN)(vectors, "deck.sp")) == 30
    else:
        with pytest.raises(spice.MeasurementError, match="differ by 0.105%"):
            fo4.measure_both(CHOSEN)(vectors, "deck.sp")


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


@pytest.mark.parametrize("stretch, passes", [(0.00095, True), (0.00105, False)])
def test_measure_both_fails_just_past_the_agreement_limit_on_a_ramp(stretch, passes):
    taps = {fo4._file(index): chain_table(point.vdd, arrivals(index)) for index, point in enumerate(CHOSEN)}
    vectors = {fo4.MEASURES: measures(stretch=(4, stretch))} | taps
    if passes:
        assert len(fo4.measure_both(CHOSEN)(vectors, "deck.sp")) == 30
    else:
        with pytest.raises(spice.MeasurementError, match="differ by 0.10"):
            fo4.measure_both(CHOSEN)(vectors, "deck.sp")


def test_tap_times_refuse_a_node_crossing_twice():
    point = CHOSEN[0]
    table = chain_table(point.vdd, arrivals(0))
    # A glitch on n7 well after its edge takes it back across VDD/2 and home again.
    time, column = table.column("time"), table.columns.index("v(n7)")
    table.data[(time > arrivals(0)[7] + 20 * PS) & (time < arrivals(0)[7] + 25 * PS), column] = 0.9 * point.vdd
    with pytest.raises(spice.MeasurementError, match=r"v\(n7\) crosses VDD/2 more than once"):
        fo4.stage_rows(point, fo4.tap_times(table, point, "deck.sp"), "deck.sp")


# PUBLICATION
@pytest.fixture
def failing_hvt(tmp_path, monkeypatch):
    """A flow whose hvt thresholds can't be extracted. It records the chains that it would run."""
    from cellvtscale import fit, kits, pending, sweep

    def extracted(kit, process, flavour, iv, temperatures, supplies):
        if flavour == "hvt":
            raise fit.FitError("VT stops at the window's lower edge")
        return {}

    chains = []

    def direct(kit, process, studies, sweeps):
        chains.extend((study, flavour) for study, flavour, _ in studies)
        return {(study, flavour): None for study, flavour, _ in studies}

    summary = pd.DataFrame({"vdd_V": [1.4], "temp_C": [25.0], "chain_s": [2e-10], "tphl_sum_s": [1e-10],
                            "tplh_sum_s": [1e-10], "run": ["runs/unit"]})
    monkeypatch.setattr(sweep, "sweep", lambda kit, process, flavours: {name: pd.DataFrame({"run": ["runs/unit"]}) for name in flavours})
    monkeypatch.setattr(fo4, "direct", direct)
    monkeypatch.setattr(fo4, "direct_summary", lambda frame: summary)
    monkeypatch.setattr(fit, "thresholds", extracted)
    monkeypatch.setattr(fit, "measured_beta", lambda frames: (1.6, pd.DataFrame({"flavour": sorted(frames)})))
    monkeypatch.setattr(fit, "fit_flavour", lambda kit, process, flavour, *rest: pd.DataFrame([{"flavour": flavour}]))
    monkeypatch.setattr(fit, "write_table", lambda table: None)
    listing = tmp_path / "pending"
    monkeypatch.setattr(pending, "PENDING", listing)
    return listing, chains


def test_held_back_base_flavour_may_fail_its_fit_and_still_runs_beta_chains(failing_hvt):
    listing, chains = failing_hvt
    listing.write_text("fit:sky130:hvt:tt  no fit, the window holds VT at -40 C\n")
    found = fo4.fits("sky130", "tt", ["svt", "hvt"], held_out=True)
    assert list(found.tables) == ["svt"]
    assert "lower edge" in found.failures["hvt"]
    # hvt and lvt are base flavours, so beta needs their training chains, but only svt is played back.
    assert sorted(chains) == [("fo4_held_out", "svt"), ("fo4_training", "hvt"), ("fo4_training", "lvt"),
                              ("fo4_training", "svt")]


def test_between_chains_run_for_each_flavour_with_thresholds(failing_hvt):
    listing, chains = failing_hvt
    listing.write_text("fit:sky130:hvt:tt  no fit, the window holds VT at -40 C\n")
    found = fo4.fits("sky130", "tt", ["svt", "hvt"], held_out=True, between=True)
    assert list(found.between) == ["svt"]
    assert sorted(chains) == [("fo4_between", "svt"), ("fo4_held_out", "svt"), ("fo4_training", "hvt"),
                              ("fo4_training", "lvt"), ("fo4_training", "svt")]


def test_flavour_outside_the_base_runs_no_chain_without_thresholds(failing_hvt, monkeypatch):
    from cellvtscale import kits

    listing, chains = failing_hvt
    listing.write_text("fit:sky130:hvt:tt  no fit, the window holds VT at -40 C\n")
    narrowed = dataclasses.replace(kits.KITS["sky130"], base_flavours=("svt", "lvt"))
    monkeypatch.setitem(kits.KITS, "sky130", narrowed)
    found = fo4.fits("sky130", "tt", ["svt", "hvt"])
    assert list(found.failures) == ["hvt"]
    assert sorted(chains) == [("fo4_training", "lvt"), ("fo4_training", "svt")]


def test_published_flavour_that_fails_its_fit_stops_the_flow(failing_hvt):
    from cellvtscale import fit

    failing_hvt[0].write_text("fit:sky130:lvt:tt  held back for another reason\n")
    with pytest.raises(fit.FitError, match="lower edge"):
        fo4.fits("sky130", "tt", ["svt", "hvt"])


# LEAVE ONE TEMPERATURE OUT
@pytest.mark.parametrize("temp, k", [(25.0, 3.25e-11), (90.0, 4.3e-11), (-40.0, 2.6e-11), (125.0, 5.0e-11)])
def test_k_line_interpolates_inside_and_extends_past_the_ends(temp, k):
    # K rises 1e-13 per K from 0 to 50 C and 2e-13 per K from 50 to 100 C.
    assert fo4._k_line([0.0, 50.0, 100.0], [3.0e-11, 3.5e-11, 4.5e-11], temp) == pytest.approx(k, rel=1e-12)


def coupled_training(bend, polarities=("n", "p")):
    """Training sums that follow the coupled law exactly, with K of the given edges raised by bend at 25 C."""
    from cellvtscale import fit

    temperatures = [-40.0, 0.0, 25.0, 85.0, 125.0]
    temp = np.repeat(temperatures, 3)
    vdd = np.tile([1.40, 1.70, 1.95], 5)
    line = {"n": (0.80, -0.0005, 0.05), "p": (0.70, -0.0015, 0.12)}
    vt = {polarity: vt0 + kvt * (temp - 25) - lowering * (vdd - fit.LINEAR_VDS)
          for polarity, (vt0, kvt, lowering) in line.items()}
    k = {"n": 3.0e-11 + 1e-13 * (temp + 40), "p": 4.0e-11 + 1.5e-13 * (temp + 40)}
    k = {polarity: np.where((temp == 25.0) & (polarity in polarities), 1 + bend, 1) * values
         for polarity, values in k.items()}
    alpha = {"n": 1.45, "p": 1.25}
    steps = {polarity: fit.stage_delay(vdd, vt[polarity], alpha[polarity], k[polarity]) for polarity in alpha}
    slopes = {polarity: fit.slope_coefficient(vdd, vt[polarity], alpha[polarity], 1.6) for polarity in alpha}
    tphl, tplh = fit.coupled_delays(steps["n"], steps["p"], slopes["n"], slopes["p"])
    training = pd.DataFrame({"vdd_V": vdd, "temp_C": temp, "tphl_sum_s": 5 * tphl, "tplh_sum_s": 5 * tplh,
                             "chain_s": 5 * (tphl + tplh)})
    extracted = {polarity: fit.Extracted((), *values) for polarity, values in line.items()}
    return extracted, training


def test_table_carries_each_device_its_own_line_and_lowering():
    from cellvtscale import fit

    extracted, training = coupled_training(0.0)
    temperatures = sorted(training.temp_C.unique())
    row = {"vt": 0.8, "vt_saturation": 0.9, "alpha": 1.2, "window_low": 0.975}
    extracted = {polarity: dataclasses.replace(device, rows=(row,) * len(temperatures))
                 for polarity, device in extracted.items()}
    table = fit.fit_flavour("sky130", "tt", "svt", extracted, training, 1.6, "runs/unit")
    model = fit.model_from_table(table, "sky130", "tt", "svt")
    assert (model.n.vt0, model.n.kvt, model.n.lowering) == pytest.approx((0.80, -0.0005, 0.05))
    assert (model.p.vt0, model.p.kvt, model.p.lowering) == pytest.approx((0.70, -0.0015, 0.12))


def test_leave_one_out_of_a_law_with_k_linear_in_temperature_has_no_error():
    extracted, training = coupled_training(0.0)
    found = fo4.leave_one_out("sky130", "tt", "svt", extracted, training, 1.6)
    assert found.temp_C.tolist() == [-40.0, 0.0, 25.0, 85.0, 125.0]
    assert found.extrapolated.tolist() == [True, False, False, False, True]
    assert found.worst_ratio.max() < 1e-3


def test_leave_one_out_finds_a_bend_at_the_temperature_left_out():
    # K 10 % high on both edges at 25 C makes every delay there 10 % longer than the line through 0 and 85 C,
    # since the coupled law scales with K. Left out, 25 C is predicted 1/1.1 - 1 = -9.09 % off.
    extracted, training = coupled_training(0.10)
    found = fo4.leave_one_out("sky130", "tt", "svt", extracted, training, 1.6).set_index("temp_C")
    assert found.error_pct[25.0] == pytest.approx(-100 / 11, rel=1e-4)
    assert found.worst_ratio[25.0] == pytest.approx(100 / 55, rel=1e-4)


def test_leave_one_out_reports_the_worst_figure():
    # With only the n edge bent, tpHL carries most of the error and tpLH only its share through the slope term.
    extracted, training = coupled_training(0.10, polarities=("n",))
    found = fo4.leave_one_out("sky130", "tt", "svt", extracted, training, 1.6).set_index("temp_C")
    assert found.figure[25.0] == "tphl_sum"
    assert -9.1 < found.error_pct[25.0] < -6


def test_leave_one_out_writes_a_failed_refit_as_its_row(monkeypatch):
    from cellvtscale import fit

    extracted, training = coupled_training(0.0)
    original = fit.fit_delays

    def failing(vdd, temp, *rest):
        if 0.0 not in set(temp):
            raise fit.FitError("the delay fit did not converge")
        return original(vdd, temp, *rest)

    monkeypatch.setattr(fit, "fit_delays", failing)
    found = fo4.leave_one_out("sky130", "tt", "svt", extracted, training, 1.6).set_index("temp_C")
    assert found.failure[0.0] == "the delay fit did not converge"
    assert np.isnan(found.worst_ratio[0.0])
    assert (found.drop(0.0).failure == "").all()
