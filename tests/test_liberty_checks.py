import shutil
from pathlib import Path

import numpy as np
import pandas
import pytest

from cellvtscale import pending
from cellvtscale.liberty import build, checks, offgrid
from cellvtscale.liberty.grid import interpolate
from cellvtscale.liberty.measure import Point
from cellvtscale.liberty.plan import Arc, CharacteriseError, Event

CASES = Path(__file__).parent / "cases"
POWER_LIBRARY = CASES / "fa2_power_by_hand.lib"
FULL_ADDER = "sky130_fd_sc_hd__fa_2"


# OFF-GRID POINTS
def test_the_checkerboard_of_a_four_by_three_grid():
    slews = [0.01, 0.02, 0.06, 0.1]
    columns = [(0.001,), (0.005,), (0.015,)]
    found = offgrid.places(slews, columns)
    assert [(place.slew_index, place.load_index) for place in found] == [(0, 0), (0, 1), (1, 0), (1, 1), (2, 0), (2, 1)]
    expected = [(0.013, 0.0038), (0.017, 0.008), (0.048, 0.0022), (0.032, 0.012), (0.072, 0.0038), (0.088, 0.008)]
    for place, (slew, load) in zip(found, expected):
        assert place.slew == pytest.approx(slew, rel=1e-12) and place.column[0] == pytest.approx(load, rel=1e-12)
        assert place.slew not in slews and place.column not in columns
    # Every interval of both axes, the last included, at 30 % and at 70 %.
    for i in range(3):
        shares = sorted(round((place.slew - slews[i]) / (slews[i + 1] - slews[i]), 9) for place in found if place.slew_index == i)
        assert shares == [0.3, 0.7]
    for j in range(2):
        low, high = columns[j][0], columns[j + 1][0]
        shares = sorted({round((place.column[0] - low) / (high - low), 9) for place in found if place.load_index == j})
        assert shares == [0.3, 0.7]


def test_each_output_of_a_column_takes_the_same_share():
    found = offgrid.places([0.01, 0.1], [(0.001, 0.002), (0.011, 0.022)])
    assert found[0].column == pytest.approx((0.008, 0.016), rel=1e-12)


# THE EVENT THAT SETS THE DELAY
HIGH = Event("A", (("B", 1),), (("Y", "negative_unate"),))
LOW = Event("A", (("B", 0),), (("Y", "negative_unate"),))


def timed(delay, transition):
    return Point({("Y", "rise"): delay, ("Y", "fall"): delay}, {("Y", "rise"): transition, ("Y", "fall"): transition},
                 (0.0, 0.0), (0.0, 0.0))


@pytest.mark.parametrize("events", [(HIGH, LOW), (LOW, HIGH)])
def test_the_off_grid_slew_is_that_of_the_state_with_the_larger_delay(events):
    # B high is the slower state everywhere and has the shorter slew, the case of mux2i_1's A1 with A0 high.
    slews, columns = [0.1, 0.3], [(0.001,), (0.003,)]
    values = {HIGH: (0.147, 0.087), LOW: (0.117, 0.123)}
    store = {(index, slew, column): timed(*values[event]) for index, event in enumerate(events)
             for slew in slews for column in columns}
    (place,) = offgrid.places(slews, columns)
    unseen = {(index, place.slew, place.column): timed(*values[event]) for index, event in enumerate(events)}
    arc = Arc("Y", "A", "negative_unate", (HIGH, LOW))
    records = offgrid.compare([arc], store, unseen, list(events), slews, columns, ["Y"])
    found = {record.table: (record.interpolated, record.direct) for record in records}
    assert found["cell_rise"] == pytest.approx((0.147, 0.147)) and found["cell_fall"] == pytest.approx((0.147, 0.147))
    assert found["rise_transition"] == pytest.approx((0.087, 0.087))
    assert found["fall_transition"] == pytest.approx((0.087, 0.087))


# INTERPOLATION
TABLE = [[1.0, 2.0, 4.0], [3.0, 7.0, 5.0], [6.0, 11.0, 13.0]]


@pytest.mark.parametrize("slew, load, expected", [
    # Off the grid in both axes, at 30 % of the first interval of each
    (0.019, 0.0019, 0.7 * 0.7 * 1.0 + 0.3 * 0.7 * 3.0 + 0.7 * 0.3 * 2.0 + 0.3 * 0.3 * 7.0),
    # In the last interval of both axes, at 70 % of the slew interval and 30 % of the load interval
    (0.082, 0.007, 0.3 * 0.7 * 7.0 + 0.7 * 0.7 * 11.0 + 0.3 * 0.3 * 5.0 + 0.7 * 0.3 * 13.0),
])
def test_bilinear_interpolation_against_a_hand_calculation(slew, load, expected):
    assert interpolate(np.array([0.01, 0.04, 0.1]), np.array([0.001, 0.004, 0.014]), TABLE, slew, load) == \
        pytest.approx(expected, rel=1e-12)


# WORST POINT
def record(interpolated, direct, table="cell_rise"):
    return offgrid.Record("A", "Y", "", table, 0.05, 0.005, interpolated, direct)


def test_the_2_ps_floor_takes_over_below_40_ps():
    assert offgrid.allowance(0.01) == pytest.approx(0.002)
    assert offgrid.allowance(0.1) == pytest.approx(0.005)
    assert record(0.0119, 0.01).ratio == pytest.approx(0.95)
    assert record(0.105, 0.1).ratio == pytest.approx(1.0)


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_the_worst_record_in_both_orders(order):
    found = [record(1.02, 1.0, "cell_rise"), record(1.04, 1.0, "cell_fall")]
    assert offgrid.worst([found[index] for index in order]).table == "cell_fall"


def test_a_ratio_just_past_one_fails_and_one_just_under_passes():
    assert offgrid.judge("cell", "tt_025C_1v80", [record(1.0499, 1.0)]).ratio == pytest.approx(0.998)
    with pytest.raises(CharacteriseError, match="an off-grid point misses the allowance.*1.00 of it"):
        offgrid.judge("cell", "tt_025C_1v80", [record(1.0501, 1.0)])


def test_no_record_fails():
    with pytest.raises(CharacteriseError, match="no off-grid point was compared"):
        offgrid.worst([])


# THE WRITTEN LIBRARY AGAINST THE SECOND METHODS
def rows(**changed):
    """Check rows of the library by hand: one of each kind, each at a table's first entry."""
    found = {"offgrid": ["offgrid", "A", "SUM", "", "cell_rise", "0.01", "0.001", "0.1"],
             "leakage": ["leakage", "", "", "!A&!B&!CIN", "leakage_power", "", "", "1.0"],
             "energy": ["energy", "A", "SUM", "B&CIN", "rise_power+fall_power", "0.01", "0.001", "0.056"],
             "event": ["event", "A", "SUM COUT", "B&!CIN", "energy", "0.01", "0.001 0.001", "0.024"]}
    for kind, value in changed.items():
        found[kind][-1] = value
    return pandas.DataFrame(found.values(), columns=build.CHECK_COLUMNS)


@pytest.fixture
def small_library(tmp_path):
    """The library by hand, with one leakage state and timing tables whose corners all differ."""
    text = POWER_LIBRARY.read_text()
    leakage = '    leakage_power () {\n      when : "!A&!B&!CIN";\n      value : 1.0;\n    }\n'
    text = text.replace('    pg_pin ("VPWR") {', leakage + '    pg_pin ("VPWR") {', 1)
    path = tmp_path / f"{FULL_ADDER}.lib"
    path.write_text(text)
    return path


def findings(tmp_path, library, frame):
    frame.to_csv(tmp_path / f"{FULL_ADDER}.checks.csv", index=False)
    return checks.cell_findings(library, tmp_path / f"{FULL_ADDER}.checks.csv", FULL_ADDER, 1.0)


@pytest.mark.parametrize("held, figure", [("0.952", 5.04), ("0.953", 4.93), ("1.0531", 5.04), ("1.0520", 4.94)])
def test_leakage_just_past_and_just_inside_five_percent(tmp_path, small_library, held, figure):
    found = findings(tmp_path, small_library, rows(leakage=held))
    assert found["leakage"].figure == pytest.approx(figure, abs=0.01)


@pytest.mark.parametrize("second, figure", [("0.05333", 5.0), ("0.0533", 5.07), ("0.0589", 4.92), ("0.0590", 5.08)])
def test_energy_just_past_and_just_inside_five_percent(tmp_path, small_library, second, figure):
    # The written rise plus fall power of A to SUM when B&CIN at the first entry is 0.026 + 0.030.
    found = findings(tmp_path, small_library, rows(energy=second))
    assert found["energy"].figure == pytest.approx(figure, abs=0.01)


def test_the_offgrid_ratio_reads_the_written_table(tmp_path, small_library):
    # The written cell_rise is 0.1 at the first entry, so a direct 0.097 is 0.003 off against 5 % of 0.097, and a
    # direct 0.03 is 0.07 off against the 2 ps floor.
    found = findings(tmp_path, small_library, rows(offgrid="0.097"))
    assert found["offgrid"].figure == pytest.approx(0.003 / (0.05 * 0.097), rel=1e-6)
    found = findings(tmp_path, small_library, rows(offgrid="0.03"))
    assert found["offgrid"].figure == pytest.approx(0.07 / 0.002, rel=1e-6)


def test_the_offgrid_ratio_interpolates_the_written_table(tmp_path, small_library):
    # At 30 % of the slew interval and 70 % of the load interval of the table 0.1, 0.2 and 0.4, 0.7
    frame = rows()
    frame.loc[frame.check == "offgrid", ["slew", "load", "value"]] = ["0.037", "0.0073", "0.3"]
    expected = 0.7 * 0.3 * 0.1 + 0.3 * 0.3 * 0.4 + 0.7 * 0.7 * 0.2 + 0.3 * 0.7 * 0.7
    found = findings(tmp_path, small_library, frame)
    assert found["offgrid"].figure == pytest.approx(abs(expected - 0.3) / 0.015, rel=1e-6)


@pytest.mark.parametrize("frame, message", [
    (rows(leakage="nan"), "value is 'nan'"),
    (rows(energy="fast"), "value is 'fast', not a number"),
    (rows().drop(columns=["table"]), "has the columns"),
    (rows()[lambda frame: frame.check != "energy"], "holds no energy row"),
    (rows(offgrid="0.1").replace({"cell_rise": "cell_rose"}), "0 groups of cell_rose"),
])
def test_a_garbled_check_file_fails(tmp_path, small_library, frame, message):
    with pytest.raises(checks.CheckError, match=message):
        findings(tmp_path, small_library, frame)


def test_a_missing_check_file_fails(tmp_path, small_library):
    with pytest.raises(checks.CheckError, match="checks.csv: no such file"):
        checks.cell_findings(small_library, tmp_path / f"{FULL_ADDER}.checks.csv", FULL_ADDER, 1.0)


# OPENSTA POWER
@pytest.fixture
def power_folder(tmp_path, small_library):
    if shutil.which("sta") is None:
        pytest.fail("sta is not on PATH, so OpenSTA's power check can't be tested")
    rows(event="0.024").pipe(lambda frame: pandas.concat(
        [frame, pandas.DataFrame([["event", "A", "SUM COUT", "B&CIN", "energy", "0.01", "0.001 0.001", "0.018"]],
                                 columns=build.CHECK_COLUMNS)])).to_csv(tmp_path / f"{FULL_ADDER}.checks.csv", index=False)
    return tmp_path


def test_openstas_power_against_a_hand_calculation(power_folder):
    # OpenSTA weighs every internal_power group of a related pin alike, whatever its when, so A's four SUM groups
    # give (0.020 + 0.014 + 0.010 + 0.028) / 4 = 0.018 pJ a toggle, the mean of rise and fall at the first entry.
    # COUT's two groups give (0.008 + 0.004) / 2 = 0.006 where B and CIN differ, and nothing where COUT can't switch.
    found = checks.power_findings("sky130hd_cells", "tt_025C_1v80", power_folder)
    assert found["sum_cout"].figure == pytest.approx(0.0, abs=1e-3)
    assert found["sum_alone"].figure == pytest.approx(0.0, abs=1e-3)
    assert "OpenSTA 0.024" in found["sum_cout"].where and "OpenSTA 0.018" in found["sum_alone"].where


def test_openstas_power_catches_a_factor_of_two(power_folder):
    frame = pandas.read_csv(power_folder / f"{FULL_ADDER}.checks.csv", keep_default_na=False, dtype=str)
    frame.loc[frame.check == "event", "value"] = ["0.048", "0.009"]
    frame.to_csv(power_folder / f"{FULL_ADDER}.checks.csv", index=False)
    found = checks.power_findings("sky130hd_cells", "tt_025C_1v80", power_folder)
    assert found["sum_cout"].figure == pytest.approx(50.0, abs=0.1)
    assert found["sum_alone"].figure == pytest.approx(100.0, abs=0.1)


def test_openstas_power_check_fails_where_fa_2_is_left_out(tmp_path, monkeypatch):
    path = tmp_path / "pending"
    path.write_text(f"sky130hd_cells:liberty:{FULL_ADDER}/tt_025C_1v80/present  1.2 of allowance in a probe\n")
    monkeypatch.setattr(pending, "PENDING", path)
    with pytest.raises(checks.CheckError, match="left out at tt_025C_1v80, so OpenSTA's power check"):
        checks.power_findings("sky130hd_cells", "tt_025C_1v80", tmp_path)


@pytest.mark.parametrize("name, corner", [("asap7_cells", "tt_025C_0v70"), ("asap7_sample", "tt_025C_0v70"),
                                          ("sky130hd_sample_shipped", "tt_025C_1v80")])
def test_a_configuration_without_fa_2_has_no_power_check(name, corner):
    assert checks.power_findings(name, corner) == {}


def test_a_report_without_the_instance_line_fails():
    with pytest.raises(checks.CheckError, match="no single power line"):
        checks.internal_power("Group Internal Switching\nTotal 1e-6 1e-7 1e-9 1.1e-6 100.0%\n")


# TOOLS
def test_a_tool_that_hangs_fails_naming_its_command(monkeypatch):
    monkeypatch.setattr(checks, "HANG_MINUTES", 0.01)
    with pytest.raises(checks.CheckError, match="the sleeper ran for 0.01 minutes and was stopped as hung: sleep 30"):
        checks.run_tool(["sleep", "30"], "the sleeper", {})


def test_a_missing_tool_fails():
    with pytest.raises(checks.CheckError, match="nokit is not on PATH, so the probe can't run"):
        checks.run_tool(["nokit"], "the probe", {})
