from pathlib import Path

import liberty.parser
import pytest

from cellvtscale import kits
from cellvtscale.liberty import build, characterise, netlists, plan, views, writer
from cellvtscale.liberty.grid import Grid
from cellvtscale.liberty.deck import CellDeck, pair
from cellvtscale.liberty.plan import CharacteriseError, Corner

FIXTURES = Path(__file__).parent / "fixtures"
HEADER = FIXTURES / "asap7_rvt_tt_header.lib"
ASAP7 = kits.cell_library("asap7")
XNOR2 = "XNOR2x1_ASAP7_75t_R"
FUNCTION = "(A * B) + (!A * !B)"
RAILS = (("VDD", "primary_power", "VDD"), ("VSS", "primary_ground", "VSS"))


# SENSE PER SIDE STATE
@pytest.mark.parametrize("inputs", [("A", "B"), ("B", "A")])
def test_xnor2_arcs_take_their_sense_within_each_side_state(inputs):
    view = views.CellView(XNOR2, inputs, {"Y": FUNCTION}, RAILS)
    events, arcs = plan.plan(view)
    found = {(arc.pin, arc.state.when(), arc.state.sdf_cond(), arc.sense) for arc in arcs}
    assert found == {("A", "B", "B == 1'b1", "positive_unate"), ("A", "!B", "B == 1'b0", "negative_unate"),
                     ("B", "A", "A == 1'b1", "positive_unate"), ("B", "!A", "A == 1'b0", "negative_unate")}
    assert len(events) == 4 and all(len(arc.events) == 1 for arc in arcs)


# HEADER
@pytest.fixture(scope="module")
def header():
    return views.read_header(HEADER)


def test_the_asap7_header_is_read(header):
    assert (header.time_unit, header.capacitive_load_unit, header.leakage_power_unit) == ("1ps", (1.0, "ff"), "1pW")
    assert build.slew_thresholds(header) == (0.1, 0.9, 1.0)
    assert header.slew_derate_from_library == 1.0
    assert header.voltage_map == (("VDD", 0.7), ("VSS", 0.0), ("GND", 0.0))
    assert header.operating_conditions == views.OperatingConditions("PVT_0P7V_25C", 1.0, 0.7, 25.0, None)


def test_asap7_units_are_a_thousand_of_the_characterisers(header):
    assert views.units(header, ASAP7) == views.Units(1000.0, 1000.0, 1000.0, 1000.0)


def test_the_header_matched_at_the_target_corner(header, tmp_path):
    text = views.matched_header(header, "tt_025C_0v65", 0.65, 25, 1.0, "unit", "cellvtscale liberty --library asap7")
    path = tmp_path / "matched.lib"
    path.write_text(text + "}\n")
    matched = views.read_header(path)
    assert matched.operating_conditions == views.OperatingConditions("tt_025C_0v65", 1.0, 0.65, 25.0, None)
    assert matched.voltage_map == (("VDD", 0.65), ("VSS", 0.0), ("GND", 0.0))
    assert (matched.time_unit, matched.capacitive_load_unit, matched.leakage_power_unit) == ("1ps", (1.0, "ff"), "1pW")
    assert build.slew_thresholds(matched) == (0.1, 0.9, 1.0)
    assert matched.nom_voltage == 0.65 and "tree_type" not in text


@pytest.mark.parametrize("before, after, error, message", [
    ("slew_lower_threshold_pct_fall : 10;", "slew_lower_threshold_pct_fall : 20;", build.BuildError,
     r"slew thresholds are \(10.0, 20.0\) low"),
    ("input_threshold_pct_rise : 50;", "input_threshold_pct_rise : 40;", build.BuildError, "not the 50 %"),
    ("slew_derate_from_library : 1;", "slew_derate_from_library : 1.01;", build.BuildError, "derates slews by 1.01, outside"),
    ("slew_derate_from_library : 1;", "slew_derate_from_library : 0;", build.BuildError, "derates slews by 0.0, outside"),
    ('time_unit : "1ps";', 'time_unit : "1ns";', views.ViewError, "time_unit is 1ns, but the kit entry of asap7 gives 1ps"),
    ("capacitive_load_unit (1,ff);", "capacitive_load_unit (1,pf);", views.ViewError, "capacitive_load_unit is"),
    ('leakage_power_unit : "1pW";', 'leakage_power_unit : "1 parsec";', views.ViewError, "leakage_power_unit is 1 parsec"),
    ("voltage_map (VDD, 0.7);", "voltage_map (VDD);", views.ViewError, "is not a name and a voltage"),
    ("  operating_conditions (PVT_0P7V_25C) {", "  operating_conditions (PVT_0P7V_25C) {{", views.ViewError, "parse"),
])
def test_a_garbled_asap7_header_fails(tmp_path, before, after, error, message):
    text = HEADER.read_text()
    assert before in text
    path = tmp_path / "garbled.lib"
    path.write_text(text.replace(before, after, 1))
    with pytest.raises(error, match=message):
        found = views.read_header(path)
        views.units(found, ASAP7)
        build.slew_thresholds(found)


# KIT ENTRY
@pytest.mark.parametrize("suffix, vt", [("R", "RVT"), ("L", "LVT"), ("SL", "SLVT")])
def test_each_flavour_has_its_own_views(suffix, vt, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", "/opt/pdk")
    monkeypatch.setenv("FLOW_HOME", "/opt/orfs/flow")
    cell = f"XNOR2x1_ASAP7_75t_{suffix}"
    assert ASAP7.liberty_path(cell).name == f"asap7sc7p5t_SIMPLE_{vt}_TT_nldm_211120.lib.gz"
    assert ASAP7.lef_path(cell).name == f"asap7sc7p5t_28_{suffix}_1x_220121a.lef"
    assert ASAP7.netlist_path(cell) == Path(f"/opt/pdk/asap7/netlist/asap7sc7p5t_28_{suffix}.sp")


def test_a_cell_of_no_flavour_or_kit_fails(monkeypatch):
    with pytest.raises(kits.UnknownName, match="cell XNOR2x1_nokit of asap7 ends in none of the flavours R, L, SL"):
        ASAP7.liberty_path("XNOR2x1_nokit")
    with pytest.raises(kits.UnknownName, match="unknown cell library 'nokit'; the libraries are sky130hd, sky130hdll, asap7"):
        kits.cell_library("nokit")
    with pytest.raises(build.BuildError, match="unknown library 'nokit'"):
        build.library("nokit")
    monkeypatch.delenv("FLOW_HOME", raising=False)
    with pytest.raises(views.ViewError, match="FLOW_HOME is not set"):
        views.shipped_liberty("asap7", XNOR2)


# NETLIST
SOURCE = """* a kit netlist
.subckt PART vss 2 1
c1 1 vss 0.0008f $X=0.1 $Y=0.06
r1 2 1 0.209877 $w=8.1e-08 $l=1.7e-08
r2 2 1 1e-05
r3 2 1 0.0499
r4 2 1 0.0501
.ends

.subckt INVERTER VSS VDD A Y
M0 Y A VSS VSS nmos_rvt L=2e-08 W=8.1e-08 nfin=3 $X=0.071
+ $Y=0.027
M1 Y A VDD VDD pmos_rvt L=2e-08 W=8.1e-08
+ nfin=3
x_PART vss N_1 N_2
+ PART
.ends

.subckt UNUSED A
.ends
"""


def test_the_kit_netlist_takes_the_osdi_form():
    text = netlists.kit_text(SOURCE, "INVERTER")
    assert text.split("\n") == [
        ".subckt PART vss 2 1", "c1 1 vss 0.0008f", "r1 2 1 0.209877", "r2 2 1 0.05", "r3 2 1 0.05", "r4 2 1 0.0501",
        ".ends", "",
        ".subckt INVERTER VSS VDD A Y", "NM0 Y A VSS VSS nmos_rvt L=2e-08 nfin=3", "NM1 Y A VDD VDD pmos_rvt L=2e-08 nfin=3",
        "x_PART vss N_1 N_2 PART", ".ends", ""]


@pytest.mark.parametrize("source, message", [
    (SOURCE.replace(".subckt PART vss 2 1", ".subckt OTHER vss 2 1"), "no subcircuit PART, which inverter places"),
    (SOURCE.replace("r1 2 1 0.209877", "r1 2 1 ohms"), "the resistor 'r1 2 1 ohms' has no value"),
    (SOURCE.replace(".ends\n\n.subckt UNUSED", "\n.subckt UNUSED", 1), "holds another"),
    (SOURCE.rsplit(".ends", 1)[0], "UNUSED has no .ends"),
    ("+ x\n" + SOURCE, "a continuation line opens the netlist"),
])
def test_a_garbled_kit_netlist_fails(source, message):
    with pytest.raises(CharacteriseError, match=message):
        netlists.kit_text(source, "INVERTER")


def test_the_xnor2_netlist_has_the_kits_ports(monkeypatch):
    monkeypatch.setenv("PDK_ROOT", "/opt/pdk")
    path = netlists.netlist(ASAP7, XNOR2)
    assert path.is_file()
    assert plan.port_order(path, XNOR2) == ["VSS", "VDD", "B", "A", "Y"]
    text = path.read_text()
    assert "\nM" not in text and " W=" not in text and "$" not in text.split("\n", 1)[1]
    assert text.count("\nNM") == 16


def test_a_missing_kit_netlist_fails(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(CharacteriseError, match="no kit netlist at .*nokit/asap7/netlist/asap7sc7p5t_28_R.sp"):
        netlists.netlist(ASAP7, XNOR2)


# WRITTEN UNITS
def test_the_writer_turns_ns_pf_nw_and_pj_into_the_headers_units(header, tmp_path):
    view = views.CellView(XNOR2, ("A", "B"), {"Y": FUNCTION}, RAILS)
    _, arcs = plan.plan(view)
    slews, loads = [0.005, 0.04], [0.00072, 0.00288]
    tables = []
    for number, arc in enumerate(arcs):
        values = {kind: [[0.01 + 0.001 * number + 0.002 * i + 0.0001 * j for j in range(2)] for i in range(2)]
                  for kind in ("cell_rise", "cell_fall", "rise_transition", "fall_transition")}
        values["power"] = [(None, {kind: [[0.0004 + 0.0001 * i + 0.00001 * j for j in range(2)] for i in range(2)]
                                   for kind in ("rise_power", "fall_power")})]
        tables.append((arc, values))
    found = characterise.CellTables(XNOR2, Corner.from_name("tt_025C_0v65"), Grid(slews, [(load,) for load in loads]),
                                    tables, {"A": (0.0006, 0.0005), "B": (0.0007, 0.0004)},
                                    [({"A": 0, "B": 0}, 0.25)] * 4, [], [], (0.0, ""))
    text = writer.library_text(header, view, found, 0.17496, "unit", 1.0, views.units(header, ASAP7))
    library = liberty.parser.parse_liberty(text)
    cell = library.get_groups("cell")[0]
    pin = cell.get_groups("pin", "A")[0]
    assert pin["rise_capacitance"] == pytest.approx(0.6) and pin["fall_capacitance"] == pytest.approx(0.5)
    assert cell["cell_leakage_power"] == pytest.approx(250.0)
    output = cell.get_groups("pin", "Y")[0]
    assert output["max_capacitance"] == pytest.approx(2.88)
    timing = output.get_groups("timing")[0]
    table = timing.get_groups("cell_rise")[0]
    assert table.get_array("index_1").tolist() == [[5.0, 40.0]]
    assert table.get_array("index_2").tolist()[0] == pytest.approx([0.72, 2.88])
    assert table.get_array("values")[1][1] == pytest.approx(1000 * (0.01 + 0.002 + 0.0001))
    power = output.get_groups("internal_power")[0].get_groups("rise_power")[0]
    assert power.get_array("values")[1][0] == pytest.approx(1000 * 0.0005)


# DECK THRESHOLDS
def small_deck(thresholds, tmp_path):
    view = views.CellView(XNOR2, ("A", "B"), {"Y": FUNCTION}, RAILS)
    events, _ = plan.plan(view)
    return CellDeck(ASAP7, XNOR2, Corner.from_name("tt_025C_0v70"), tmp_path / "xnor2.spice", ["VSS", "VDD", "B", "A", "Y"],
                    view.inputs, ["Y"], events, pair(0, 0.04, (0.00288,), 1.0, (0.005, 0.005)), thresholds=thresholds)


def test_the_deck_measures_slews_at_the_headers_thresholds(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", "/opt/pdk")
    deck = small_deck((0.1, 0.9, 1.0), tmp_path)
    assert deck.ramp(0.04) == pytest.approx(0.05)
    text = deck.text("unit", "thresholds").text
    assert "meas tran m0tY trig v(out_Y) val=0.63 fall=1 targ v(out_Y) val=0.07 fall=1" in text
    assert "meas tran m1tY trig v(out_Y) val=0.07 rise=1 targ v(out_Y) val=0.63 rise=1" in text
    assert "xcell 0 supply pin_B pin_A out_Y XNOR2x1_ASAP7_75t_R" in text


@pytest.mark.parametrize("thresholds", [None, (0.9, 0.1, 1.0), (0.0, 0.9, 1.0), (0.1, 1.0, 1.0), (0.1, 0.9)])
def test_slew_thresholds_out_of_order_or_range_fail(thresholds, tmp_path):
    with pytest.raises(CharacteriseError, match="not two shares of the swing in order"):
        small_deck(thresholds, tmp_path)


@pytest.mark.parametrize("derate", [0.0, 1.01])
def test_a_derate_outside_zero_to_one_fails(derate, tmp_path):
    with pytest.raises(CharacteriseError, match="outside 0 to 1"):
        small_deck((0.2, 0.8, derate), tmp_path)


def test_a_derated_table_slew_drives_and_reads_by_hand(tmp_path, monkeypatch):
    # With 20 and 80 % thresholds and a derate of 0.75, a table slew is the 20 to 80 % time over 0.75, so 0.04 ns
    # drives 0.03 ns between the thresholds and a full ramp of 0.05 ns.
    monkeypatch.setenv("PDK_ROOT", "/opt/pdk")
    deck = small_deck((0.2, 0.8, 0.75), tmp_path)
    assert deck.ramp(0.04) == pytest.approx(0.05)
    assert small_deck((0.2, 0.8, 1.0), tmp_path).ramp(0.04) == pytest.approx(0.04 / 0.6)
    text = deck.text("unit", "derated").text
    assert "meas tran m0tY trig v(out_Y) val=0.56 fall=1 targ v(out_Y) val=0.14 fall=1" in text


# SEVERAL CONFIGURATIONS IN ONE BUILD
def test_the_filters_choose_across_libraries():
    pairs = build._chosen(["sky130hd_cells", "asap7_cells"], ["tt_025C_0v65"], None)
    assert list(pairs) == [("asap7", f"XNOR2x1_ASAP7_75t_{flavour}", "tt_025C_0v65") for flavour in ("R", "L", "SL")]


def test_a_cell_that_two_configurations_hold_is_built_once_for_both():
    pairs = build._chosen(["asap7_sample", "asap7_cells"], ["tt_025C_0v70"], None)
    assert list(pairs) == [("asap7", f"XNOR2x1_ASAP7_75t_{flavour}", "tt_025C_0v70") for flavour in ("R", "L", "SL")]
    assert [holder.name for holder in pairs["asap7", "XNOR2x1_ASAP7_75t_R", "tt_025C_0v70"]] == ["asap7_sample", "asap7_cells"]


def test_the_sample_configurations_hold_the_fixed_sample():
    pairs = build._chosen(["sky130hd_sample_shipped", "sky130hd_sample_target", "asap7_sample"], None, None)
    assert sorted(pairs) == sorted([
        ("sky130hd", "sky130_fd_sc_hd__clkbuf_8", "tt_025C_1v80"), ("sky130hd", "sky130_fd_sc_hd__mux2i_1", "tt_025C_1v80"),
        ("sky130hd", "sky130_fd_sc_hd__clkbuf_8", "tt_025C_1v50"), ("sky130hd", "sky130_fd_sc_hd__fa_2", "tt_025C_1v50"),
        ("asap7", "XNOR2x1_ASAP7_75t_R", "tt_025C_0v70")])


def test_a_corner_of_no_configuration_stops_the_build():
    with pytest.raises(build.BuildError, match="configurations sky130hd_cells and asap7_cells have no corner or cell tt_025C_1v65"):
        build.build(["sky130hd_cells", "asap7_cells"], corners=["tt_025C_1v65"])
    with pytest.raises(build.BuildError, match="configuration asap7_cells has no corner or cell XNOR2x1_ASAP7_75t_nokit"):
        build.build(["asap7_cells"], cells=["XNOR2x1_ASAP7_75t_nokit"])
