import dataclasses
import itertools
import os
import re
import subprocess
import types

import numpy as np
import pandas
import pytest

from cellvtscale import kits, paths, spice
from cellvtscale.liberty import build, characterise, grid, measure, netlists, plan, processes, states, views
from cellvtscale.liberty.deck import CellDeck, Transient, pair
from cellvtscale.liberty.measure import Point
from cellvtscale.liberty.plan import Arc, CharacteriseError, Corner, Event

PREFIX = "sky130_fd_sc_hd__"
NOR3 = PREFIX + "nor3_4"
INVERTING = (("Y", "negative_unate"),)
HD = kits.cell_library("sky130hd")
HD_THRESHOLDS = (0.2, 0.8, 1.0)

# The conftest keeps unit tests off ngspice and off the run cache. The one real simulation takes both back.
SIMULATE, NGSPICE_VERSION, CACHE_ROOT = spice._simulate, spice.ngspice_version, paths.cache_root


def point(rise, fall, transition=(0.04, 0.03), energy=(0.01, 0.02), output="Y"):
    return Point({(output, "rise"): rise, (output, "fall"): fall},
                 {(output, "rise"): transition[0], (output, "fall"): transition[1]}, energy, (1e-15, -1e-15))


# CORNER
@pytest.mark.parametrize("name, process, vdd, temperature", [
    ("tt_025C_1v50", "tt", 1.5, 25.0),
    ("ss_n40C_1v60", "ss", 1.6, -40.0),
    ("ff_100C_1v95", "ff", 1.95, 100.0),
])
def test_corner_from_its_name(name, process, vdd, temperature):
    assert Corner.from_name(name) == Corner(name, process, vdd, temperature)


@pytest.mark.parametrize("name", ["tt_25C", "tt_025_1v50", "typical_025C_1v50", "tt_025C_1.50", ""])
def test_a_garbled_corner_name_raises(name):
    with pytest.raises(CharacteriseError, match=f"corner {re.escape(repr(name))} is not named"):
        Corner.from_name(name)


# PLAN
@pytest.fixture(scope="module")
def shipped():
    return views.shipped_liberty()


def test_plan_of_a221oi(shipped):
    events, arcs = plan.plan(views.read_cell(shipped, PREFIX + "a221oi_1"))
    assert len(events) == 21 and len(arcs) == 5
    assert [arc.pin for arc in arcs] == ["A1", "A2", "B1", "B2", "C1"]
    assert all(arc.state is None and arc.sense == "negative_unate" for arc in arcs)
    assert [len(arc.events) for arc in arcs] == [3, 3, 3, 3, 9]


def test_plan_of_the_full_adder(shipped):
    events, arcs = plan.plan(views.read_cell(shipped, PREFIX + "fa_2"))
    assert len(events) == 12
    total = [arc for arc in arcs if arc.output == "SUM"]
    carry = [arc for arc in arcs if arc.output == "COUT"]
    assert len(total) == 12 and all(arc.state is not None and len(arc.events) == 1 for arc in total)
    assert {arc.sense for arc in total} == {"positive_unate", "negative_unate"}
    assert len(carry) == 3 and all(arc.state is None and len(arc.events) == 2 for arc in carry)
    both = [event for event in events if len(event.outputs) == 2]
    assert len(both) == 6
    assert {event for arc in carry for event in arc.events} == set(both)
    assert all([output for output, _ in event.outputs] == ["COUT", "SUM"] for event in both)


def test_plan_of_mux2i(shipped):
    _, arcs = plan.plan(views.read_cell(shipped, PREFIX + "mux2i_1"))
    select = [arc for arc in arcs if arc.pin == "S"]
    assert len(select) == 2
    assert {arc.state.when(): arc.sense for arc in select} == {"!A0&A1": "negative_unate", "A0&!A1": "positive_unate"}
    assert all(arc.state is None and len(arc.events) == 2 for arc in arcs if arc.pin != "S")


# EDGES
@pytest.mark.parametrize("sense, direction, edge", [
    ("positive_unate", 0, "rise"), ("positive_unate", 1, "fall"),
    ("negative_unate", 0, "fall"), ("negative_unate", 1, "rise"),
])
def test_edge_of(sense, direction, edge):
    assert plan.edge_of(sense, direction) == edge


# SLOWEST EVENT
SIDE_HIGH = Event("A", (("B", 1),), INVERTING)
SIDE_LOW = Event("A", (("B", 0),), INVERTING)
ALONE = Event("C", (), INVERTING)
PROBE_PLACES = [(0.01, (0.001,)), (0.01, (0.1,)), (1.5, (0.001,)), (1.5, (0.1,)), (0.12, (0.01,))]
CORNER_PLACE, CENTRE_PLACE = PROBE_PLACES[3], PROBE_PLACES[4]


def probe_store(delays, transitions=None):
    """The probe points of three events, delays giving each event's rise and fall delays at all places and at any
    that differ, and transitions likewise, or equal to the delays where not given."""
    events = [SIDE_HIGH, SIDE_LOW, ALONE]
    probe = {}
    for index, event in enumerate(events):
        for place in PROBE_PLACES:
            rise, fall = delays[event].get(place, delays[event]["all"])
            found = (transitions or {}).get(event, {})
            probe[(index, *place)] = point(rise, fall, transition=found.get(place, found.get("all", (rise, fall))))
    return events, probe


@pytest.mark.parametrize("delays, chosen", [
    ({SIDE_HIGH: {"all": (0.3, 0.2)}, SIDE_LOW: {"all": (0.1, 0.15)}}, [SIDE_HIGH]),
    ({SIDE_HIGH: {"all": (0.1, 0.15)}, SIDE_LOW: {"all": (0.3, 0.2)}}, [SIDE_LOW]),
    ({SIDE_HIGH: {"all": (0.3, 0.2)}, SIDE_LOW: {"all": (0.1, 0.15), CENTRE_PLACE: (0.1, 0.25)}}, [SIDE_HIGH, SIDE_LOW]),
    ({SIDE_HIGH: {"all": (0.3, 0.2), CORNER_PLACE: (0.3, 0.1)}, SIDE_LOW: {"all": (0.1, 0.15)}}, [SIDE_HIGH, SIDE_LOW]),
])
def test_slowest_events_keep_each_event_slowest_somewhere(delays, chosen):
    events, probe = probe_store({**delays, ALONE: {"all": (0.05, 0.05)}})
    arcs = [Arc("Y", "A", "negative_unate", (SIDE_HIGH, SIDE_LOW)), Arc("Y", "C", "negative_unate", (ALONE,))]
    assert states.slowest_events(arcs, probe, events, PROBE_PLACES) == [*chosen, ALONE]


@pytest.mark.parametrize("slow, long", [(SIDE_HIGH, SIDE_LOW), (SIDE_LOW, SIDE_HIGH)])
def test_slowest_events_leave_out_an_event_whose_slew_alone_is_longest(slow, long):
    delays = {slow: {"all": (0.3, 0.2)}, long: {"all": (0.1, 0.15)}, ALONE: {"all": (0.05, 0.05)}}
    # The faster event's fall is the longer one at one corner only.
    transitions = {long: {"all": (0.1, 0.15), CORNER_PLACE: (0.1, 0.25)}}
    events, probe = probe_store(delays, transitions)
    arcs = [Arc("Y", "A", "negative_unate", (SIDE_HIGH, SIDE_LOW)), Arc("Y", "C", "negative_unate", (ALONE,))]
    assert states.slowest_events(arcs, probe, events, PROBE_PLACES) == [slow, ALONE]
    # The probe still reports the faster event's longer slew, against the slowest event's written one.
    found = states.shadowed(arcs, probe, events, PROBE_PLACES)
    assert len(found) == 2 * len(PROBE_PLACES) and all(one.event == long for one in found)
    worst = max(found, key=lambda one: one.ratio)
    assert (worst.edge, worst.slew, worst.column, worst.written, worst.own) == ("fall", *CORNER_PLACE, 0.2, 0.25)
    assert worst.ratio == pytest.approx(0.05 / 0.01)


@pytest.mark.parametrize("order", ["high first", "low first"])
def test_delay_and_slew_come_from_the_event_of_the_largest_delay(order):
    slew, column = 0.1, (0.01,)
    # The event slower to rise is the other's faster to fall, and each slower event has the shorter slew and the
    # smaller energy.
    slow_rise = point(0.30, 0.10, transition=(0.05, 0.09), energy=(0.020, 0.011))
    slow_fall = point(0.20, 0.25, transition=(0.08, 0.04), energy=(0.007, 0.030))
    events = [SIDE_HIGH, SIDE_LOW] if order == "high first" else [SIDE_LOW, SIDE_HIGH]
    store = {(0, slew, column): slow_rise, (1, slew, column): slow_fall}
    arc = Arc("Y", "A", "negative_unate", (SIDE_HIGH, SIDE_LOW))

    def value(kind, edge):
        return states.arc_value(arc, store, events, slew, column, kind, edge)

    assert (value("delay", "rise"), value("transition", "rise")) == (0.30, 0.05)
    assert (value("delay", "fall"), value("transition", "fall")) == (0.25, 0.04)
    # Energy follows the event of the largest delay. An inverting output rises in the run of the falling input.
    assert states.arc_energy(arc, store, events, slew, column, "rise") == 0.011
    assert states.arc_energy(arc, store, events, slew, column, "fall") == 0.007


def test_arc_value_without_a_simulated_event_raises():
    arc = Arc("Y", "C", "negative_unate", (ALONE,))
    with pytest.raises(CharacteriseError, match="no simulated event for the arc C to Y"):
        states.arc_value(arc, {}, [SIDE_HIGH], 0.1, (0.01,), "delay", "rise")


# ENERGY SHARES
@pytest.fixture(scope="module")
def adder(shipped):
    return plan.plan(views.read_cell(shipped, PREFIX + "fa_2"))


def adder_store(events, slowest, slew, column):
    """Every event at one point, the one named slowest for COUT, with an energy of its own."""
    store = {}
    for index, event in enumerate(events):
        delay, transition = {}, {}
        for output, _ in event.outputs:
            for edge in ("rise", "fall"):
                delay[(output, edge)] = 0.5 if event == slowest else 0.1 + 0.01 * index
                transition[(output, edge)] = 0.05
        store[(index, slew, column)] = Point(delay, transition, (0.1 + 0.01 * index, 0.3 + 0.01 * index), (0.0, 0.0))
    return store


def test_a_two_output_event_shares_its_energy(adder):
    events, arcs = adder
    slew, column = 0.1, (0.01, 0.01)
    event = next(event for event in events if event.pin == "A" and dict(event.side) == {"B": 0, "CIN": 1})
    assert dict(event.outputs) == {"COUT": "positive_unate", "SUM": "negative_unate"}
    store = adder_store(events, event, slew, column)
    energy = store[(events.index(event), slew, column)].energy
    carry = next(arc for arc in arcs if arc.output == "COUT" and arc.pin == "A")
    total = next(arc for arc in arcs if arc.output == "SUM" and arc.events == (event,))

    def share(arc, edge):
        return states.arc_energy(arc, store, events, slew, column, edge)

    # The input's rise lifts COUT and drops SUM, its fall the reverse.
    assert share(carry, "rise") + share(total, "fall") == pytest.approx(energy[0], rel=1e-12)
    assert share(carry, "fall") + share(total, "rise") == pytest.approx(energy[1], rel=1e-12)
    assert share(carry, "rise") == pytest.approx(energy[0] / 2, rel=1e-12)


def test_a_sum_only_event_keeps_its_whole_energy(adder):
    events, arcs = adder
    slew, column = 0.1, (0.01, 0.01)
    event = next(event for event in events if event.pin == "A" and dict(event.side) == {"B": 0, "CIN": 0})
    assert dict(event.outputs) == {"SUM": "positive_unate"}
    store = adder_store(events, event, slew, column)
    energy = store[(events.index(event), slew, column)].energy
    total = next(arc for arc in arcs if arc.output == "SUM" and arc.events == (event,))
    assert states.arc_energy(total, store, events, slew, column, "rise") == energy[0]
    assert states.arc_energy(total, store, events, slew, column, "fall") == energy[1]


# REFINEMENT BOUND
@pytest.mark.parametrize("direct, error, inside", [
    (1.0, 0.0124, True), (1.0, 0.0126, False),
    (0.02, 0.00049, True), (0.02, 0.00051, False),
])
@pytest.mark.parametrize("sign", [1, -1])
def test_within_quarter(direct, error, inside, sign):
    assert grid.within_quarter(direct + sign * error, direct) == inside


# INTERPOLATION
SLEW_AXIS = [0.01, 0.05, 0.2, 0.6]
LOAD_AXIS = [0.001, 0.004, 0.02]


def bilinear(slew, load):
    return 0.1 + 2.0 * slew + 5.0 * load + 30.0 * slew * load


@pytest.mark.parametrize("slew, load", [
    (0.03, 0.002),
    (0.4, 0.003),
    (0.12, 0.015),
    (0.5, 0.018),
    (0.05, 0.02),
])
def test_interpolate_reproduces_a_bilinear_table(slew, load):
    table = [[bilinear(x, y) for y in LOAD_AXIS] for x in SLEW_AXIS]
    assert len({value for row in table for value in row}) == len(SLEW_AXIS) * len(LOAD_AXIS)
    found = grid.interpolate(SLEW_AXIS, LOAD_AXIS, table, slew, load)
    assert found == pytest.approx(bilinear(slew, load), rel=1e-12)


# REFINEMENT
REFINED_SLEWS = [0.1, 0.5, 1.0]
REFINED_COLUMNS = [(0.01,), (0.05,), (0.1,)]


def refinement_of(delay, grid_slews=REFINED_SLEWS, grid_columns=REFINED_COLUMNS):
    """The refinement of a one-event, one-output cell whose delays and slews follow delay(slew, load)."""
    event = Event("A", (), INVERTING)
    arc = Arc("Y", "A", "negative_unate", (event,))
    centre_slews, centre_columns = grid.Grid(grid_slews, grid_columns).centres()
    store = {}
    for slews, columns in ((grid_slews, grid_columns), (centre_slews, centre_columns)):
        for slew in slews:
            for column in columns:
                value = delay(slew, column[0])
                store[(0, slew, column)] = point(value, 0.8 * value, transition=(1.5 * value, 1.2 * value))
    slews, columns, worst, jumps = grid.refinement([arc], [event], store, grid_slews, grid_columns, ["Y"])
    assert jumps == []
    return slews, columns, worst


def test_refinement_inserts_a_slew_where_the_table_bends_along_slew():
    slews, columns, worst = refinement_of(lambda slew, load: 0.1 + slew ** 2 + 2.0 * load)
    assert sorted(slews) == pytest.approx([0.3, 0.75]) and columns == set()
    assert worst[0] > 1 and "ns" in worst[1]


def test_refinement_inserts_a_column_where_the_table_bends_along_load():
    slews, columns, worst = refinement_of(lambda slew, load: 0.1 + 0.5 * slew + 20.0 * load ** 2)
    assert slews == set() and sorted(column for column, in columns) == pytest.approx([0.03, 0.075])
    assert worst[0] > 1


def test_refinement_inserts_nothing_within_the_quarter():
    slews, columns, worst = refinement_of(lambda slew, load: 0.1 + 0.5 * slew + 2.0 * load + 3.0 * slew * load
                                          + 0.001 * slew ** 2)
    assert slews == set() and columns == set()
    assert 0 < worst[0] < 1


@pytest.mark.xfail(strict=True, reason="listed miss review:edge_midpoints: refinement judges cell centres only, where "
                   "opposite curvatures along slew and load cancel")
def test_refinement_sees_a_miss_at_the_middle_of_a_cell_edge():
    # At every centre the two bends cancel, while the middle of each slew interval is off by 2 %.
    slews, columns, worst = refinement_of(lambda slew, load: 2.0 + slew ** 2 - 100.0 * load ** 2,
                                          [0.1, 0.5, 0.9], [(0.01,), (0.05,), (0.09,)])
    assert slews or columns


def test_a_bend_beside_an_interval_is_not_charged_to_it():
    axis = [0.1, 0.3, 0.5, 0.7, 0.9]
    values = [max(0.0, x - 0.5) ** 2 for x in axis]
    # Interval 1 lies wholly where the function is flat, though one of its stencils reaches the bend at 0.5.
    assert grid.second_difference(axis, values, 1) == 0.0
    assert grid.second_difference(axis, values, 2) > 0.0
    assert grid.second_difference(axis, values, 3) > 0.0


# CROSSINGS
def test_crossing_by_hand():
    # The first event leads by 0.02 ns and trails by 0.06 ns, so the delays cross a quarter of the way along.
    share, slews = grid.crossing((0.02, -0.06), (0.1, 0.2), (0.3, 0.1))
    assert share == pytest.approx(0.25) and slews == pytest.approx((0.125, 0.25))
    assert grid.crossing((0.0, 0.0), (0.1, 0.2), (0.3, 0.1))[0] == 0.5


@pytest.mark.parametrize("margins", [(-0.01, -0.02), (0.01, 0.02), (-0.01, 0.02)])
def test_margins_that_do_not_cross_raise(margins):
    with pytest.raises(CharacteriseError, match="do not cross"):
        grid.crossing(margins, (0.1, 0.2), (0.3, 0.1))


# Two states of one arc whose delays cross on the line slew + 7.5 load = 1 in the last interval of both axes, the
# state with B high slower below it. Their slews differ everywhere, by 0.1 ns across the line, and no corner of the
# grid has the same slew as another.
CROSSING_SLEWS = [0.1, 0.5, 1.0]
CROSSING_COLUMNS = [(0.01,), (0.05,), (0.1,)]


def crossing_point(event, slew, load):
    if event == SIDE_HIGH:
        delay, transition = 0.5 + 0.2 * slew + 1.0 * load, 0.2 + 0.1 * slew + 0.5 * load
    else:
        delay, transition = 0.48 + 0.22 * slew + 1.15 * load, 0.1 + 0.3 * slew + 2.0 * load
    return point(delay, delay, transition=(transition, transition))


@pytest.mark.parametrize("order", ["high first", "low first"])
def test_refinement_skips_and_reports_a_slew_table_where_delays_cross(order):
    events = [SIDE_HIGH, SIDE_LOW] if order == "high first" else [SIDE_LOW, SIDE_HIGH]
    arc = Arc("Y", "A", "negative_unate", (SIDE_HIGH, SIDE_LOW))
    centre_slews, centre_columns = grid.Grid(CROSSING_SLEWS, CROSSING_COLUMNS).centres()
    store = {(index, slew, column): crossing_point(event, slew, column[0]) for index, event in enumerate(events)
             for slews, columns in ((CROSSING_SLEWS, CROSSING_COLUMNS), (centre_slews, centre_columns))
             for slew in slews for column in columns}
    slews, columns, worst, jumps = grid.refinement([arc], events, store, CROSSING_SLEWS, CROSSING_COLUMNS, ["Y"])
    # Without the skip the 0.1 ns step would pull points into the three cells that straddle the line.
    assert slews == set() and columns == set() and worst[0] < 1
    assert {(jump.slew_index, jump.load_index) for jump in jumps} == {(0, 1), (1, 0), (1, 1)}
    assert {jump.table for jump in jumps} == {"rise_transition", "fall_transition"}
    last = {(round(jump.slew, 9), round(jump.load, 9)): jump for jump in jumps
            if (jump.slew_index, jump.load_index) == (1, 1) and jump.table == "rise_transition"}
    # Along the slew edge at 0.05 pF and along the load edge at 0.5 ns
    assert set(last) == {(0.625, 0.05), (0.5, round(0.2 / 3, 9))}
    along_slew = last[(0.625, 0.05)]
    assert along_slew.events == (SIDE_HIGH, SIDE_LOW)
    assert along_slew.slews == pytest.approx((0.2875, 0.3875)) and along_slew.step == pytest.approx(0.1)
    assert along_slew.ratio == pytest.approx(0.1 / (0.05 * 0.2875))


def jump(ratio):
    """A jump of the arc from A with B high whose ratio to the allowance is the given one."""
    arc = Arc("Y", "A", "negative_unate", (SIDE_HIGH, SIDE_LOW))
    return grid.Jump(arc, "rise_transition", 0, 0, 0.2, 0.01, (SIDE_HIGH, SIDE_LOW), (0.1, 0.1 + 0.005 * ratio))


@pytest.mark.parametrize("ratios", [(2.0, 3.0), (3.0, 2.0)])
def test_steepest_keeps_the_largest_jump_of_each_arc(ratios):
    (found,) = grid.steepest([jump(ratio) for ratio in ratios]).values()
    assert found.ratio == pytest.approx(3.0)


def shadow(edge, own):
    arc = Arc("Y", "A", "negative_unate", (SIDE_HIGH, SIDE_LOW))
    return states.Shadowed(arc, SIDE_LOW, edge, 0.1, (0.01,), 0.1, own)


@pytest.mark.parametrize("reverse", [False, True])
def test_the_report_keeps_the_largest_jump_and_the_largest_slew_past_the_allowance(reverse):
    def ordered(found):
        return found[::-1] if reverse else found

    # Slews past the written 0.1 ns by 0.0049, 0.0051 and 0.0070 ns on the rise and by 0.0060 ns on the fall
    shadows = ordered([shadow("rise", 0.1049), shadow("rise", 0.1051), shadow("rise", 0.107), shadow("fall", 0.106)])
    tables = types.SimpleNamespace(jumps=ordered([jump(0.5), jump(0.9)]), splits=[jump(1.3)], split_transients=40,
                                   shadowed=shadows)
    found = build.crossing_columns(tables, 100.0, 400)
    assert found["jump_worst_ratio"] == 0.9 and found["jump_worst"] == jump(0.9).describe()
    assert found["split_arcs"] == f"{jump(1.3).describe()} (1.30 of the allowance)"
    assert (found["split_transients"], found["split_core_s"]) == (40, 10.0)
    assert found["shadowed_worst_ratio"] == 1.4
    past = found["shadowed_past"].split("; ")
    assert sorted(past) == sorted([f"{shadow('rise', 0.107).describe()} (1.40 of the allowance)",
                                   f"{shadow('fall', 0.106).describe()} (1.20 of the allowance)"])


def test_the_report_of_a_cell_without_crossings():
    tables = types.SimpleNamespace(jumps=[], splits=[], split_transients=0, shadowed=[])
    found = build.crossing_columns(tables, None, 400)
    assert (found["jump_worst_ratio"], found["jump_worst"], found["split_arcs"], found["split_core_s"]) == (0.0, "", "", "")


# CHARACTERISING A CROSSING
# mux2i_1 with A0's delays and slews those of the crossing above, the state with A1 high in place of B high. Its
# state with A1 low has slews longer by the share longer of the case, so the jump at the crossing is that share of
# the allowance's 5 %.
def crossing_run(longer):
    def run(name, setting, events, transients, study, states=(), priority=0):
        points = {}
        for transient in transients:
            event = events[transient.event]
            side = dict(event.side)
            slew, load = transient.slew, transient.column[0]
            if event.pin == "A0":
                delay = 0.5 + 0.2 * slew + 1.0 * load if side["A1"] else 0.48 + 0.22 * slew + 1.15 * load
                transition = (0.1 + 0.3 * slew + 1.0 * load) * (1.0 if side["A1"] else 1.0 + longer)
            else:
                delay = 0.3 + 0.2 * slew + 1.0 * load + 0.05 * sum(side.values())
                transition = 0.1 + 0.3 * slew + 1.0 * load
            points[transient.point] = Point({("Y", "rise"): delay, ("Y", "fall"): delay},
                                            {("Y", "rise"): transition, ("Y", "fall"): transition}, (0.01, 0.02),
                                            (1e-15, -1e-15), (1e-13, 1e-13), (0.0, 0.0), (1e-9, 1e-9), 1.8)
        record = {"pass": name, "points": len(transients) // 2, "transients": len(transients), "processes": 1,
                  "core_seconds": 1.0, "simulated": True}
        return points, [(1e-9, 1e-9)] * len(states), record
    return run


@pytest.mark.parametrize("longer, split", [(0.049, False), (0.051, True)])
def test_an_arc_whose_slew_jumps_past_the_allowance_is_written_per_side_state(shipped, monkeypatch, longer, split):
    view = views.read_cell(shipped, PREFIX + "mux2i_1")
    monkeypatch.setattr(characterise, "deck_setting", lambda view, *_: {"outputs": list(view.outputs)})
    monkeypatch.setattr(characterise.processes, "run", crossing_run(longer))
    tables = characterise.characterise(view, Corner.from_name("tt_025C_1v80"),
                                       grid.Grid(list(CROSSING_SLEWS), list(CROSSING_COLUMNS)), None, "unit", HD,
                                       HD_THRESHOLDS, log=lambda line: None)
    written = [arc for arc, _ in tables.arcs if arc.pin == "A0"]
    if split:
        assert [arc.state.when() for arc in written] == ["!A1&!S", "A1&!S"]
        assert [jump.arc.pin for jump in tables.splits] == ["A0"]
        assert tables.splits[0].ratio == pytest.approx(1.02)
        assert not any(jump.arc.pin == "A0" for jump in tables.jumps)
        assert all(record.ratio < 1e-6 for record in tables.offgrid if record.pin == "A0")
    else:
        assert [arc.state for arc in written] == [None] and tables.splits == []
        steepest = max((jump for jump in tables.jumps if jump.arc.pin == "A0"), key=lambda found: found.ratio)
        assert steepest.ratio == pytest.approx(0.98)
        # The table holds the slew of the state with the larger delay at each grid point.
        (found,) = [found for arc, found in tables.arcs if arc.pin == "A0"]
        low, high = (0.1 + 0.3 * 1.0 + 1.0 * 0.1) * (1 + longer), 0.1 + 0.3 * 0.1 + 1.0 * 0.01
        assert found["rise_transition"][-1][-1] == pytest.approx(low)
        assert found["rise_transition"][0][0] == pytest.approx(high)


# READING A DECK
@pytest.fixture
def small_deck(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", "/opt/pdk")
    order = ["A", "VGND", "VNB", "VPB", "VPWR", "Y"]
    cell_deck = CellDeck(HD, "small_inverter", Corner.from_name("tt_025C_1v80"), tmp_path / "small_inverter.spice",
                         order, ["A"], ["Y"], [Event("A", (), INVERTING)], pair(0, 0.1, (0.01,), 2.0, (0.05, 0.06)),
                         leakage=({"A": 0},), thresholds=HD_THRESHOLDS)
    return cell_deck, cell_deck.text("unit", "small")



@pytest.mark.parametrize("corner, section, temperature, supply", [("ss_100C_1v60", "ss", "100", "1.6"),
                                                                  ("ff_n40C_1v95", "ff", "-40", "1.95"),
                                                                  ("tt_025C_1v50", "tt", "25", "1.5")])
def test_a_cell_deck_loads_its_corners_process_temperature_and_supply(tmp_path, monkeypatch, corner, section,
                                                                       temperature, supply):
    monkeypatch.setenv("PDK_ROOT", "/opt/pdk")
    order = ["A", "VGND", "VNB", "VPB", "VPWR", "Y"]
    cell_deck = CellDeck(HD, "small_inverter", Corner.from_name(corner), tmp_path / "small_inverter.spice",
                         order, ["A"], ["Y"], [Event("A", (), INVERTING)], pair(0, 0.1, (0.01,), 2.0, (0.05, 0.06)),
                         thresholds=HD_THRESHOLDS)
    text = cell_deck.text("unit", f"small-{corner}").text
    assert re.findall(r"^\.lib \S+sky130\.lib\.spice (\w+)$", text, re.MULTILINE) == [section]
    assert re.findall(r"^\.temp (\S+)$", text, re.MULTILINE) == [temperature]
    assert re.findall(r"^vsupply supply 0 (\S+)$", text, re.MULTILINE) == [supply]

# One value for each measurement of the small deck, by its transient and kind.
MEASURED = {
    "m0dy": 5.0e-11, "m0ty": 3.0e-11, "m0qy": -1.7e-14, "m0vy": 0.002, "m0s": -5.0e-15, "m0i": 3.0e-15, "m0c": -1.0e-7,
    "m0w": -5.4e-15,
    "m1dy": 8.0e-11, "m1ty": 6.0e-11, "m1qy": 1.8e-14, "m1vy": 1.795, "m1s": -2.6e-14, "m1i": -2.9e-15, "m1c": -4.0e-7,
    "m1w": -2.7e-14,
}
LEAKAGE = {"leak0": 2.0e-9, "second0": 2.1e-9}


def vectors(names, changed=None, dropped=()):
    values = {}
    for name in names:
        key = name.lower()
        if key in dropped:
            continue
        values[key] = LEAKAGE.get(key, MEASURED.get(key))
    values.update(changed or {})
    return {"measures": spice.Table(tuple(values), np.array([list(values.values())]))}


def printed(deck):
    return re.findall(r"^print (\S+) >> measures$", deck.text, re.MULTILINE)


def test_deck_prints_each_measurement_the_reader_takes(small_deck):
    _, deck = small_deck
    names = printed(deck)
    assert names[-2:] == ["leak0", "second0"]
    assert {name.lower() for name in names[:-2]} == set(MEASURED)


def test_deck_runs_one_copy_an_edge(small_deck):
    _, deck = small_deck
    assert len(re.findall(r"^xcell ", deck.text, re.MULTILINE)) == 1
    # Each run sets its load and its source, then gives its largest step from its own edge.
    runs = re.findall(r"^tran (\S+) (\S+) 0 (\S+)$", deck.text, re.MULTILINE)
    stop = f"{0.2 + 0.1 / 0.6 + 2.0:.6g}n"
    assert runs == [("0.05n", stop, "0.05n"), ("0.06n", stop, "0.06n")]
    # The leakage state is set after the edges.
    assert re.findall(r"^alter @vsource_A\[pulse\] = \[ (\S+) (\S+) ", deck.text, re.MULTILINE) == [
        ("0", "1.8"), ("1.8", "0"), ("0", "0")]
    assert len(re.findall(r"^alter cload_Y = 1\.000000e-14$", deck.text, re.MULTILINE)) == 2


def control_lines(deck):
    return deck.text.split(".control\n", 1)[1].split("\n")


def test_leakage_runs_after_the_edges_at_two_gmins_where_gmin_no_longer_moves_it(small_deck):
    _, deck = small_deck
    lines = control_lines(deck)
    last_edge = max(number for number, line in enumerate(lines) if line.startswith("tran "))
    block = lines[last_edge:]
    # The edges run at ngspice's defaults, and nothing after them but operating points.
    assert not any(line.startswith(("option", "optran")) for line in lines[:last_edge])
    assert [line for line in block if line.startswith("tran ")] == [lines[last_edge]]
    analyses = [line for line in block if line == "op" or line.startswith("option gmin")]
    assert analyses == ["option gmin=1e-18", "op", "option gmin=1e-19", "op"]
    assert "optran 1 1 1 0 0 0" in block and "option reltol=1e-6 vntol=3e-3 itl1=10000" in block
    assert block.index("let leak0 = -i(vsupply)") < block.index("option gmin=1e-19") < block.index(
        "let second0 = -i(vsupply)")


def test_a_deck_without_leakage_sets_no_option(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", "/opt/pdk")
    cell_deck = CellDeck(HD, "small_inverter", Corner.from_name("tt_025C_1v80"), tmp_path / "small_inverter.spice",
                         ["A", "VGND", "VNB", "VPB", "VPWR", "Y"], ["A"], ["Y"], [Event("A", (), INVERTING)],
                         pair(0, 0.1, (0.01,), 2.0, (0.05, 0.06)), thresholds=HD_THRESHOLDS)
    lines = control_lines(cell_deck.text("unit", "small-edges"))
    assert not [line for line in lines if line.startswith(("option", "optran", "op"))]


def test_an_event_without_a_side_level_raises(tmp_path):
    event = Event("A", (("B", 1),), INVERTING)
    with pytest.raises(CharacteriseError, match="sets no level on C"):
        CellDeck(HD, "small_gate", Corner.from_name("tt_025C_1v80"), tmp_path / "small_gate.spice",
                 ["A", "B", "C", "VGND", "VNB", "VPB", "VPWR", "Y"], ["A", "B", "C"], ["Y"], [event], [],
                 thresholds=HD_THRESHOLDS)


def test_read_one_point(small_deck):
    cell_deck, deck = small_deck
    points, leakage = measure.read(cell_deck, vectors(printed(deck)), deck.path)
    assert list(points) == [(0, 0.1, (0.01,))] and leakage == [(2.0e-9, 2.1e-9)]
    found = points[(0, 0.1, (0.01,))]
    # An inverting output falls when the input rises and rises when it falls.
    assert found.delay == pytest.approx({("Y", "fall"): 0.05, ("Y", "rise"): 0.08}, rel=1e-12)
    assert found.transition == pytest.approx({("Y", "fall"): 0.03, ("Y", "rise"): 0.06}, rel=1e-12)
    # Each edge's run holds a ramp of slew / 0.6 and the settling time, and the static current is the mean of the
    # currents before the two ramps, one for each state.
    window = (0.1 / 0.6 + 2.0) * 1e-9
    static = (1.0e-7 + 4.0e-7) / 2 * window
    falling = (5.0e-15 - static) * 1.8 * 1e12
    rising = (2.6e-14 - 1.8e-14 - static) * 1.8 * 1e12
    assert found.energy == pytest.approx((falling, rising), rel=1e-9)
    assert found.input_charge == (3.0e-15, -2.9e-15)
    # The second method takes the whole run from time zero, the raised load's charge on the rising output only,
    # and the static power that it is given.
    run = (0.2 + 0.1 / 0.6 + 2.0) * 1e-9
    assert found.second_energy(0, 1e-7) == pytest.approx((5.4e-15 * 1.8 - 1e-7 * run) * 1e12, rel=1e-9)
    assert found.second_energy(1, 1e-7) == pytest.approx(((2.7e-14 - 1.8e-14) * 1.8 - 1e-7 * run) * 1e12, rel=1e-9)



def test_a_derated_deck_reads_its_slews_over_the_derate(tmp_path, monkeypatch):
    # The same measured times with a derate of 0.75: slews read a third longer, delays and the ramp's window move
    # as the table slew of 0.1 ns drives 0.075 ns between 20 and 80 %.
    monkeypatch.setenv("PDK_ROOT", "/opt/pdk")
    order = ["A", "VGND", "VNB", "VPB", "VPWR", "Y"]
    cell_deck = CellDeck(HD, "small_inverter", Corner.from_name("tt_025C_1v80"), tmp_path / "small_inverter.spice",
                         order, ["A"], ["Y"], [Event("A", (), INVERTING)], pair(0, 0.1, (0.01,), 2.0, (0.05, 0.06)),
                         leakage=({"A": 0},), thresholds=(0.2, 0.8, 0.75))
    deck = cell_deck.text("unit", "small-derated")
    assert cell_deck.ramp(0.1) == pytest.approx(0.125)
    points, _ = measure.read(cell_deck, vectors(printed(deck)), deck.path)
    found = points[(0, 0.1, (0.01,))]
    assert found.delay == pytest.approx({("Y", "fall"): 0.05, ("Y", "rise"): 0.08}, rel=1e-12)
    assert found.transition == pytest.approx({("Y", "fall"): 0.04, ("Y", "rise"): 0.08}, rel=1e-12)

@pytest.mark.parametrize("name", ["m1s", "m0w", "leak0", "second0"])
def test_a_missing_measurement_names_the_deck(small_deck, name):
    cell_deck, deck = small_deck
    with pytest.raises(CharacteriseError, match=f"printed no {name}; see {re.escape(str(deck.path))}"):
        measure.read(cell_deck, vectors(printed(deck), dropped=(name,)), deck.path)


@pytest.mark.parametrize("name, value, accepted", [("leak0", 1e-18, True), ("leak0", 0.0, False),
                                                  ("second0", 1e-18, True), ("second0", -2e-16, False)])
def test_a_leakage_at_or_below_zero_names_the_deck(small_deck, name, value, accepted):
    cell_deck, deck = small_deck
    table = vectors(printed(deck), changed={name: value})
    if accepted:
        measure.read(cell_deck, table, deck.path)
        return
    with pytest.raises(CharacteriseError, match=f"not above zero; see {re.escape(str(deck.path))}"):
        measure.read(cell_deck, table, deck.path)


def test_a_garbled_measurement_file_raises(tmp_path):
    path = tmp_path / "measures"
    path.write_text("m0dy = 5.0e-11\nm0ty = nonsense\n")
    with pytest.raises(spice.MeasurementError, match="measures:2 is not a measurement"):
        spice.read_measures(path, tmp_path / "deck.sp")


@pytest.mark.parametrize("name, level, settled", [
    ("m1vy", 1.8 - 0.017, True), ("m1vy", 1.8 - 0.019, False),
    ("m0vy", 0.017, True), ("m0vy", 0.019, False),
])
def test_an_output_that_has_not_settled_raises(small_deck, name, level, settled):
    cell_deck, deck = small_deck
    table = vectors(printed(deck), changed={name: level})
    if settled:
        measure.read(cell_deck, table, deck.path)
        return
    with pytest.raises(CharacteriseError, match=f"not settled at .* V; see {re.escape(str(deck.path))}"):
        measure.read(cell_deck, table, deck.path)


def test_an_edge_without_its_twin_raises(tmp_path):
    transients = pair(0, 0.1, (0.01,), 2.0, (0.05, 0.05))[:1]
    cell_deck = CellDeck(HD, "small_inverter", Corner.from_name("tt_025C_1v80"), tmp_path / "small_inverter.spice",
                         ["A", "VGND", "VNB", "VPB", "VPWR", "Y"], ["A"], ["Y"], [Event("A", (), INVERTING)], transients,
                         thresholds=HD_THRESHOLDS)
    values = {key: value for key, value in MEASURED.items() if key.startswith("m0")}
    table = {"measures": spice.Table(tuple(values), np.array([list(values.values())]))}
    with pytest.raises(CharacteriseError, match="has no falling twin"):
        measure.read(cell_deck, table, tmp_path / "deck.sp")


# PROCESSES
def four_transients(tmp_path):
    transients = pair(0, 0.1, (0.01,), 2.0, (0.05, 0.05)) + pair(0, 0.2, (0.02,), 2.0, (0.05, 0.05))
    setting = {"views": HD, "cell": "small_inverter", "corner": Corner.from_name("tt_025C_1v80"),
               "netlist": tmp_path / "small_inverter.spice", "order": ["A", "VGND", "VNB", "VPB", "VPWR", "Y"],
               "inputs": ["A"], "outputs": ["Y"], "thresholds": HD_THRESHOLDS}
    return setting, transients


@pytest.mark.parametrize("limit, sizes", [(4, [4]), (3, [2, 2]), (2, [2, 2]), (1, [2, 2])])
def test_split_keeps_each_points_edges_together(tmp_path, limit, sizes):
    _, transients = four_transients(tmp_path)
    groups = processes.split(transients, limit)
    assert [len(group) for group in groups] == sizes
    assert all(group[0].point == group[1].point for group in groups if len(group) == 2)


def test_split_of_nothing_is_no_process():
    assert processes.split([]) == []


def test_a_pass_without_transients_runs_nothing(tmp_path):
    setting, _ = four_transients(tmp_path)
    points, leakage, record = processes.run("pass1", setting, [Event("A", (), INVERTING)], [], "unit")
    assert (points, leakage, record["processes"], record["core_seconds"]) == ({}, [], 0, 0.0)


def test_split_refuses_an_unpaired_edge(tmp_path):
    _, transients = four_transients(tmp_path)
    with pytest.raises(CharacteriseError, match="do not come in pairs"):
        processes.split(transients[1:])


def test_a_failed_measurement_names_its_transient(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", "/opt/pdk")
    setting, transients = four_transients(tmp_path)
    (tmp_path / "small_inverter.spice").write_text(".subckt small_inverter A VGND VNB VPB VPWR Y\n.ends\n")

    def failing(deck):
        raise spice.SimulationError(f"ngspice failed: Error: measure  m2dY  trig(TARG) : out of interval; see {deck.path}")

    monkeypatch.setattr(spice, "ngspice_version", lambda: "ngspice-45")
    monkeypatch.setattr(spice, "_simulate", failing)
    with pytest.raises(CharacteriseError, match=r"transient 3 of 4 \(rising A at \{\}, slew 0.2 ns, Y 0.02 pF\) failed its "
                                                r"measurement: .*see .*deck.sp"):
        processes.run("pass0", setting, [Event("A", (), INVERTING)], transients, "unit")
    # Nothing of the process is kept.
    assert not list(paths.cache_root().rglob("*.npz"))
    assert not list((tmp_path / "build").rglob("measured.csv"))


# PREDICTED EDGES
def test_edge_span_counts_a_negative_delay_as_zero():
    found = point(-0.02, 0.05, transition=(0.04, 0.03))
    # The rising input drops the inverting output, the falling input lifts it.
    assert characterise.edge_span(found, Event("A", (), INVERTING), 0) == pytest.approx(0.05 + 0.03)
    assert characterise.edge_span(found, Event("A", (), INVERTING), 1) == pytest.approx(0.04)


def predictor():
    """A probe whose four corners all differ, rising input spans 0.1, 0.3, 0.5 and 0.9 ns."""
    event = Event("A", (), INVERTING)
    slews, columns = (0.01, 1.5), ((0.001,), (0.101,))
    probe = {}
    for (s, slew), (c, column) in itertools.product(enumerate(slews), enumerate(columns)):
        span = {(0, 0): 0.1, (0, 1): 0.3, (1, 0): 0.5, (1, 1): 0.9}[(s, c)]
        probe[(0, slew, column)] = point(span, span, transition=(0.0, 0.0))
    return characterise.Predictor(probe, [event], (slews, columns)), event


@pytest.mark.parametrize("slew, load, expected", [
    (0.01, 0.001, 0.1), (1.5, 0.101, 0.9),
    # 30 % along slew and 70 % along load, and the reverse.
    (0.457, 0.071, 0.7 * 0.3 * 0.1 + 0.3 * 0.3 * 0.5 + 0.7 * 0.7 * 0.3 + 0.3 * 0.7 * 0.9),
    (1.053, 0.031, 0.3 * 0.7 * 0.1 + 0.7 * 0.7 * 0.5 + 0.3 * 0.3 * 0.3 + 0.7 * 0.3 * 0.9),
])
def test_predictor_is_bilinear_between_the_probe_corners(slew, load, expected):
    found, event = predictor()
    assert found.span(event, 0, slew, (load,)) == pytest.approx(expected, rel=1e-9)


@pytest.mark.parametrize("span, settle", [(0.99 / 8, 1.0), (1.01 / 8, 1.01)])
def test_grid_pair_windows_and_steps(span, settle):
    event = Event("A", (), INVERTING)
    probe = {(0, slew, column): point(span, span, transition=(0.0, 0.0)) for slew in (0.01, 1.5) for column in ((0.001,), (0.1,))}
    found = characterise.Predictor(probe, [event], ((0.01, 1.5), ((0.001,), (0.1,))))
    rising, falling = characterise.grid_pair(0, event, 0.3, (0.01,), found, 0.6)
    assert (rising.direction, falling.direction) == (0, 1)
    assert rising.settle == falling.settle == pytest.approx(settle, rel=1e-9)
    assert rising.max_step == pytest.approx((0.3 / 0.6 + span) / characterise.STEPS_PER_EDGE, rel=1e-9)


# NETLIST
def test_port_order_of_a_missing_netlist(tmp_path):
    with pytest.raises(CharacteriseError, match=f"no netlist for {NOR3} at .*nokit.spice"):
        plan.port_order(tmp_path / "nokit.spice", NOR3)


def test_port_order_of_a_netlist_without_the_cell(tmp_path):
    path = tmp_path / "other.spice"
    path.write_text(".subckt other_inverter A VGND VPWR Y\n.ends\n")
    assert plan.port_order(path, "other_inverter") == ["A", "VGND", "VPWR", "Y"]
    with pytest.raises(CharacteriseError, match=f"other.spice holds no subcircuit {NOR3}"):
        plan.port_order(path, NOR3)


# ONE REAL SIMULATION
# Input A of nor3_4 at the middle slew and load of the shipped grid.
SLEW_NS = 0.122474
LOAD_PF = 0.00876979
# The smallest load, where the default charge tolerance of ngspice left output slews up to 3 % off.
SMALL_PF = 0.0005
SETTLE_NS = 4.0
DELAY_SHARE = 0.01
SLEW_SHARE = 0.01
ENERGY_SHARE = 0.03


@pytest.fixture
def real_ngspice(tmp_path, monkeypatch):
    monkeypatch.setattr(spice, "_simulate", SIMULATE)
    monkeypatch.setattr(spice, "ngspice_version", NGSPICE_VERSION)
    monkeypatch.setattr(paths, "cache_root", CACHE_ROOT)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "build"))


@pytest.fixture
def nor3_netlist(tmp_path):
    """A fresh extraction in tmp, so the test never writes build/extracted while a build reads it."""
    folder = tmp_path / "extracted"
    # Keep signoff's report folder in tmp, since its default is emptied first.
    done = subprocess.run(["signoff", "extract", "signoff/sky130hd_cells.toml", NOR3, "--to", str(folder),
                           "--out", str(tmp_path / "extract")],
                          cwd=paths.ROOT, capture_output=True, text=True, stdin=subprocess.DEVNULL)
    path = folder / f"{NOR3}.spice"
    assert done.returncode == 0 and path.is_file(), f"signoff extract failed:\n{done.stdout}{done.stderr}"
    return path


def crossing(time, values, level, rising, after):
    """The first time after the given one at which values cross level in the given direction, interpolated."""
    above = values > level
    steps = np.flatnonzero((above[1:] != above[:-1]) & (above[1:] == rising) & (time[1:] > after))
    assert steps.size, f"no {'rising' if rising else 'falling'} crossing of {level} V after {after:g} s"
    k = steps[0]
    return time[k] + (level - values[k]) * (time[k + 1] - time[k]) / (values[k + 1] - values[k])


def charge(time, current, begin, end):
    inside = (time >= begin) & (time <= end)
    return np.trapezoid(current[inside], time[inside])


def run_points(cell_deck, name):
    found = {}

    def measured(vectors, deck_path):
        found["points"], _ = measure.read(cell_deck, vectors, deck_path)
        table = vectors["measures"]
        return pandas.DataFrame({"name": table.columns, "value": table.data[0]})

    spice.run(cell_deck.text("unit", name), measured)
    return found["points"]


def plain_edges(folder, kit, title, netlist, lines, vdd, load, slew, thresholds, settle, step, output_follows):
    """Delays and slews in ns and energies in pJ of the output's rise and fall, from plain ngspice runs of one copy
    whose input node is `input` and output node `output`, one run an input edge, each from the operating point
    before its ramp. lines place the cell and any side source, and output_follows says whether the output rises
    with the input."""
    ramp = slew / (thresholds[1] - thresholds[0])
    start, stop = 0.2, 0.2 + ramp + settle
    folder.mkdir(parents=True)
    (folder / "deck.sp").write_text(f"""* {title}
{chr(10).join(kits.kit(kit).model_lines("tt"))}
.include '{netlist}'
.temp 25
.option reltol=1e-5 method=gear
vsupply supply 0 {vdd}
vinput input 0 pwl(0 0 {start}n 0 {start + ramp}n {vdd})
{chr(10).join(lines)}
vload output load 0
cload load 0 {load}p
.control
set wr_singlescale
set wr_vecnames
tran {step} {stop}n 0 {step}
wrdata rising.txt v(input) v(output) i(vsupply) i(vload)
alter @vinput[pwl] = [ 0 {vdd} {start}n {vdd} {start + ramp}n 0 ]
tran {step} {stop}n 0 {step}
wrdata falling.txt v(input) v(output) i(vsupply) i(vload)
quit
.endc
.end
""")
    (folder / ".spiceinit").write_text("\n".join(kits.kit(kit).spiceinit_lines()) + "\n")
    done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True, stdin=subprocess.DEVNULL,
                          env=os.environ | {"SPICE_USERINIT_DIR": str(folder)})
    assert done.returncode == 0, done.stdout[-2000:] + done.stderr[-2000:]
    waves = {name: np.loadtxt(folder / f"{name}.txt", skiprows=1).T for name in ("rising", "falling")}
    begin, end = start * 1e-9, stop * 1e-9
    # Leakage of both states, each from the operating point before a ramp.
    leakage = -sum(np.interp(begin - 0.01e-9, wave[0], wave[3]) for wave in waves.values()) / 2
    found = {}
    for name, input_rises in (("rising", True), ("falling", False)):
        time, input_voltage, output_voltage, supply_current, load_current = waves[name]
        output_rises = input_rises == output_follows
        delay = (crossing(time, output_voltage, vdd / 2, output_rises, 0.0)
                 - crossing(time, input_voltage, vdd / 2, input_rises, 0.0))
        low, high = thresholds[0] * vdd, thresholds[1] * vdd
        first, second = (low, high) if output_rises else (high, low)
        transition = crossing(time, output_voltage, second, output_rises, 0.0) - crossing(time, output_voltage, first, output_rises, 0.0)
        delivered = -charge(time, supply_current, begin, end)
        loads = max(charge(time, load_current, begin, end), 0.0)
        energy = (delivered - loads - leakage * (end - begin)) * vdd * 1e12
        found["rise" if output_rises else "fall"] = (delay * 1e9, energy, transition * 1e9)
    return found


def independent_run(folder, netlist, order, vdd, load):
    """nor3_4's input A alone, by plain_edges."""
    nodes = {"A": "input", "B": "0", "C": "0", "VGND": "0", "VNB": "0", "VPB": "supply", "VPWR": "supply", "Y": "output"}
    return plain_edges(folder, "sky130", f"{NOR3}, input A alone", netlist,
                       [f"xcell {' '.join(nodes[port] for port in order)} {NOR3}"], vdd, load, SLEW_NS, (0.2, 0.8),
                       SETTLE_NS, "1p", False)


@pytest.mark.usefixtures("real_ngspice")
def test_nor3_arc_agrees_with_an_independent_run(nor3_netlist, tmp_path, shipped):
    view = views.read_cell(shipped, NOR3)
    slews, loads = views.shipped_indices(shipped, NOR3)["Y"]
    assert slews[len(slews) // 2] == SLEW_NS and loads[len(loads) // 2] == LOAD_PF
    _, arcs = plan.plan(view)
    arc = next(arc for arc in arcs if arc.pin == "A")
    (event,) = arc.events
    corner = Corner.from_name("tt_025C_1v80")
    order = plan.port_order(nor3_netlist, NOR3)
    columns = ((LOAD_PF,), (SMALL_PF,))
    transients = []
    for column in columns:
        stop = 0.2 + SLEW_NS / 0.6 + SETTLE_NS
        transients += pair(0, SLEW_NS, column, SETTLE_NS, (stop / 50, stop / 50))
    cell_deck = CellDeck(HD, NOR3, corner, nor3_netlist, order, view.inputs, ["Y"], [event], transients, title="unit test",
                         thresholds=HD_THRESHOLDS)
    assert cell_deck.text("unit", f"{corner.name}-{NOR3}-one-arc").folder.is_relative_to(tmp_path)
    points = run_points(cell_deck, f"{corner.name}-{NOR3}-one-arc")
    for copy, column in enumerate(columns):
        store = {(0, SLEW_NS, column): points[(0, SLEW_NS, column)]}
        product = {edge: (states.arc_value(arc, store, [event], SLEW_NS, column, "delay", edge),
                          states.arc_energy(arc, store, [event], SLEW_NS, column, edge),
                          states.arc_value(arc, store, [event], SLEW_NS, column, "transition", edge))
                   for edge in ("rise", "fall")}
        independent = independent_run(tmp_path / f"independent{copy}", nor3_netlist, order, corner.vdd, column[0])

        delay, energy, _ = product["rise"]
        assert delay == pytest.approx(independent["rise"][0], rel=DELAY_SHARE)
        assert energy == pytest.approx(independent["rise"][1], rel=ENERGY_SHARE)
        assert product["fall"][0] == pytest.approx(independent["fall"][0], rel=DELAY_SHARE)
        assert product["fall"][1] == pytest.approx(independent["fall"][1], rel=ENERGY_SHARE)
        assert product["rise"][2] == pytest.approx(independent["rise"][2], rel=SLEW_SHARE)
        assert product["fall"][2] == pytest.approx(independent["fall"][2], rel=SLEW_SHARE)
        # The other edge lies well outside every bound, so a swapped edge or sense would fail.
        assert independent["fall"][0] != pytest.approx(delay, rel=DELAY_SHARE)
        assert independent["fall"][1] != pytest.approx(energy, rel=ENERGY_SHARE)
        assert product["fall"][0] != pytest.approx(independent["rise"][0], rel=DELAY_SHARE)
        assert product["fall"][1] != pytest.approx(independent["rise"][1], rel=ENERGY_SHARE)
        assert product["fall"][2] != pytest.approx(independent["rise"][2], rel=SLEW_SHARE)


# ASAP7 XNOR2 AGAINST A SECOND SIMULATION
# Input A of the R flavour with B high and with B low, at a slew and load of the shipped grid where the two output
# edges differ by more than a tenth in delay, slew and energy.
XNOR2 = "XNOR2x1_ASAP7_75t_R"
XNOR2_SLEW_NS = 0.04
XNOR2_LOAD_PF = 0.01152
XNOR2_SETTLE_NS = 1.0
XNOR2_THRESHOLDS = (0.1, 0.9, 1.0)


def independent_xnor2_run(folder, netlist, vdd, side, load):
    """XNOR2's input A with B held at side, by plain_edges."""
    return plain_edges(folder, "asap7", f"{XNOR2}, input A with B at {side}", netlist,
                       [f"vside side 0 {vdd * side}", f"xcell 0 supply side input output {XNOR2}"], vdd, load,
                       XNOR2_SLEW_NS, XNOR2_THRESHOLDS, XNOR2_SETTLE_NS, "0.1p", bool(side))


@pytest.mark.usefixtures("real_ngspice")
def test_xnor2_arc_agrees_with_an_independent_run(tmp_path):
    asap7 = kits.cell_library("asap7")
    netlist = netlists.netlist(asap7, XNOR2)
    assert netlist.is_relative_to(tmp_path)
    view = views.CellView(XNOR2, ("A", "B"), {"Y": "(A * B) + (!A * !B)"},
                          (("VDD", "primary_power", "VDD"), ("VSS", "primary_ground", "VSS")))
    events, arcs = plan.plan(view)
    corner = Corner.from_name("tt_025C_0v70")
    column = (XNOR2_LOAD_PF,)
    chosen = [event for event in events if event.pin == "A"]
    transients = [transient for number in range(len(chosen))
                  for transient in pair(number, XNOR2_SLEW_NS, column, XNOR2_SETTLE_NS, (0.005, 0.005))]
    cell_deck = CellDeck(asap7, XNOR2, corner, netlist, plan.port_order(netlist, XNOR2), view.inputs, ["Y"], chosen,
                         transients, title="unit test", thresholds=XNOR2_THRESHOLDS)
    store = run_points(cell_deck, f"{corner.name}-{XNOR2}-input-A")
    independent = {side: independent_xnor2_run(tmp_path / f"independent{side}", netlist, corner.vdd, side, XNOR2_LOAD_PF)
                   for side in (0, 1)}
    for arc in (arc for arc in arcs if arc.pin == "A"):
        side = dict(arc.state.values)["B"]
        assert arc.sense == ("positive_unate" if side else "negative_unate")
        product = {edge: (states.arc_value(arc, store, chosen, XNOR2_SLEW_NS, column, "delay", edge),
                          states.arc_energy(arc, store, chosen, XNOR2_SLEW_NS, column, edge),
                          states.arc_value(arc, store, chosen, XNOR2_SLEW_NS, column, "transition", edge))
                   for edge in ("rise", "fall")}
        same, other = independent[side], independent[1 - side]
        for edge, flipped in (("rise", "fall"), ("fall", "rise")):
            delay, energy, transition = product[edge]
            assert delay == pytest.approx(same[edge][0], rel=DELAY_SHARE)
            assert energy == pytest.approx(same[edge][1], rel=ENERGY_SHARE)
            assert transition == pytest.approx(same[edge][2], rel=SLEW_SHARE)
            # A swapped edge or a swapped side state lies outside every bound.
            assert delay != pytest.approx(same[flipped][0], rel=DELAY_SHARE)
            assert energy != pytest.approx(same[flipped][1], rel=ENERGY_SHARE)
            assert transition != pytest.approx(same[flipped][2], rel=SLEW_SHARE)
            assert delay != pytest.approx(other[edge][0], rel=DELAY_SHARE)


# ONE COPY A TRANSIENT AGAINST THE SHARED TRANSIENT
# Values of the build that held one copy per load in a shared transient, at the same points, windows and step
# limits, written by tests/cases/shared_transient_values.py at commit a8c16af.
SHARED = paths.ROOT / "tests" / "cases" / "shared_transient_tt_025C_1v80.csv"
SAME_SHARE = 0.002


def shared_figures(cell):
    frame = pandas.read_csv(SHARED)
    return frame[frame.cell == cell]


def one_copy_figures(cell, frame, netlist, shipped):
    """The same figures from one cell copy a transient, keyed as the saved ones."""
    view = views.read_cell(shipped, cell)
    events, _ = plan.plan(view)
    first = frame.iloc[0]
    side = dict(part.split("=") for part in first.side.split())
    (event,) = [event for event in events if event.pin == first.pin and {pin: str(level) for pin, level in event.side} == side]
    corner = Corner.from_name("tt_025C_1v80")
    transients = []
    for (loads, stop, step), _ in frame.groupby(["loads_pF", "stop_ns", "step_ns"], sort=False):
        column = tuple(float(load) for load in loads.split())
        transients += pair(0, first.slew_ns, column, stop - 0.2 - first.slew_ns / 0.6, (step, step))
    cell_deck = CellDeck(HD, cell, corner, netlist, plan.port_order(netlist, cell), view.inputs, list(view.outputs),
                         [event], transients, title="one copy a transient", thresholds=HD_THRESHOLDS)
    figures = {}
    for (_, _, column), point in run_points(cell_deck, f"{corner.name}-{cell}-one-copy").items():
        loads = " ".join(f"{load:g}" for load in column)
        for (output, edge), value in point.delay.items():
            figures[(loads, f"delay {output} {edge}")] = value
        for (output, edge), value in point.transition.items():
            figures[(loads, f"transition {output} {edge}")] = value
        for direction, value, charge in zip(("rising", "falling"), point.energy, point.input_charge):
            figures[(loads, f"energy {direction} input")] = value
            figures[(loads, f"input charge {direction} input")] = charge
    return figures


@pytest.fixture
def extracted(tmp_path):
    def extract(cell):
        folder = tmp_path / "extracted"
        done = subprocess.run(["signoff", "extract", "signoff/sky130hd_cells.toml", cell, "--to", str(folder),
                               "--out", str(tmp_path / f"extract-{cell}")],
                              cwd=paths.ROOT, capture_output=True, text=True, stdin=subprocess.DEVNULL)
        path = folder / f"{cell}.spice"
        assert done.returncode == 0 and path.is_file(), f"signoff extract failed:\n{done.stdout}{done.stderr}"
        return path

    return extract


@pytest.mark.usefixtures("real_ngspice")
@pytest.mark.xfail(strict=True, reason="listed miss review:slew_truncation_error: at the same step limit, slews of up to "
                   "0.1 ns move by up to 0.63 % and one energy and one charge by 0.22 %, the truncation error that trtol 3 "
                   "allows in either deck")
@pytest.mark.parametrize("cell", [PREFIX + "a221oi_1", PREFIX + "fa_2"])
def test_one_copy_a_transient_keeps_the_shared_transients_figures(cell, extracted, shipped):
    frame = shared_figures(cell)
    assert len(frame) >= 24
    found = one_copy_figures(cell, frame, extracted(cell), shipped)
    assert set(found) == {(row.loads_pF, row.figure) for row in frame.itertuples()}
    for row in frame.itertuples():
        assert found[(row.loads_pF, row.figure)] == pytest.approx(row.value, rel=SAME_SHARE), (row.loads_pF, row.figure)


# THE STEP LIMIT AGAINST A TEN TIMES FINER ONE
FULL_ADDER = PREFIX + "fa_2"
STEP_POINTS = [(0.969, (0.188, 0.188)), (0.0230506, (0.00144638, 0.00144258))]


@pytest.mark.usefixtures("real_ngspice")
@pytest.mark.xfail(strict=True, reason="listed miss review:slew_truncation_error: the fa_2 SUM fall slew of 68 ps moves by "
                   "0.27 % with a ten times finer step, and slews of up to 0.1 ns by up to 0.85 % with a hundred times finer one")
def test_the_edge_step_limit_against_a_step_ten_times_finer(extracted, shipped):
    # CIN to COUT of fa_2 at tt_025C_1v50, where the shared-transient build's refinement failed, and a fast point.
    netlist = extracted(FULL_ADDER)
    view = views.read_cell(shipped, FULL_ADDER)
    events, _ = plan.plan(view)
    (event,) = [event for event in events if event.pin == "CIN" and dict(event.side) == {"A": 1, "B": 0}]
    corner = Corner.from_name("tt_025C_1v50")
    order = plan.port_order(netlist, FULL_ADDER)
    corners = ((0.01, 1.5), ((0.0005, 0.0005), (0.292979, 0.288401)))

    def deck(transients, title):
        return CellDeck(HD, FULL_ADDER, corner, netlist, order, view.inputs, list(view.outputs), [event], transients,
                        title=title, thresholds=HD_THRESHOLDS)

    probe = []
    for slew, column in itertools.product(*corners):
        stop = 0.2 + slew / 0.6 + characterise.PROBE_SETTLE_NS
        probe += pair(0, slew, column, characterise.PROBE_SETTLE_NS, (stop / characterise.PROBE_STEPS,) * 2)
    predictor = characterise.Predictor(run_points(deck(probe, "probe"), "probe"), [event], corners)
    chosen = [transient for slew, column in STEP_POINTS for transient in characterise.grid_pair(0, event, slew, column, predictor, 0.6)]
    finer = [dataclasses.replace(transient, max_step=transient.max_step / 10) for transient in chosen]
    found = run_points(deck(chosen, "edge step"), "edge-step")
    reference = run_points(deck(finer, "ten times finer"), "finer-step")
    assert set(found) == set(reference) and len(found) == len(STEP_POINTS)
    for place, point in found.items():
        other = reference[place]
        for kind in ("delay", "transition"):
            for key, value in getattr(point, kind).items():
                assert value == pytest.approx(getattr(other, kind)[key], rel=SAME_SHARE), (place, kind, key)
        assert point.energy == pytest.approx(other.energy, rel=SAME_SHARE)
        assert point.input_charge == pytest.approx(other.input_charge, rel=SAME_SHARE)
