from pathlib import Path

import pytest

from cellvtscale.liberty import checks, point, views
from cellvtscale.liberty.plan import CharacteriseError

CASES = Path(__file__).parent / "cases"
MUX = "sky130_fd_sc_hd__mux2i_1"
SPLIT = CASES / "split_arc_by_hand.lib"


@pytest.fixture(scope="module")
def mux():
    return views.read_cell(views.shipped_liberty(), MUX)


# EVENT OF A STATE
def test_the_event_of_a_named_state(mux):
    event = point.event_of(mux, "A1", "A0&S")
    assert (event.pin, dict(event.side), event.outputs) == ("A1", {"A0": 1, "S": 1}, (("Y", "negative_unate"),))


@pytest.mark.parametrize("when, message", [("A0&&S", "can't be read"), ("A0", "no event of A1 when 'A0'"),
                                           ("A0&!S", "no event of A1 when 'A0&!S'")])
def test_a_garbled_or_missing_state_fails(mux, when, message):
    with pytest.raises(CharacteriseError, match=message):
        point.event_of(mux, "A1", when)


# TIMING GROUP OF A STATE
def test_a_split_arc_gives_the_group_of_its_state():
    cell = checks._cell(SPLIT, MUX)
    for when, base in (("A1&!S", 10), ("!A1&!S", 20)):
        group = point.timing_group(cell, "Y", "A0", when, SPLIT)
        assert checks._when(group) == when
        assert checks.table_value(group, "cell_rise", 0.01, 1, SPLIT) == pytest.approx(base)


def test_a_unate_arc_over_its_states_gives_its_one_group():
    group = point.timing_group(checks._cell(SPLIT, MUX), "Y", "A1", "A0&S", SPLIT)
    assert checks._when(group) == ""
    assert checks.table_value(group, "rise_transition", 0.1, 2, SPLIT) == pytest.approx(31.4)


def test_no_group_of_the_pin_fails():
    with pytest.raises(checks.CheckError, match="no timing group of S to Y"):
        point.timing_group(checks._cell(SPLIT, MUX), "Y", "S", "A0&!A1", SPLIT)


# COMPARISON
def test_the_ratio_of_a_comparison_by_hand():
    assert point.Comparison("cell_rise", "", 0.147, 0.1470).ratio == 0.0
    assert point.Comparison("rise_transition", "", 0.123, 0.087).ratio == pytest.approx(0.036 / 0.00435)
