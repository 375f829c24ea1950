import itertools
import re
import shutil
import subprocess
from pathlib import Path

import pytest

import dataclasses

from cellvtscale import kits
from cellvtscale.liberty import functions, views
from cellvtscale.liberty.plan import Corner

CASES = Path(__file__).parent / "cases"
PREFIX = "sky130_fd_sc_hd__"
A221OI = "!((A1&A2) | (B1&B2) | C1)"
SUM = "(A&!B&!CIN) | (!A&B&!CIN) | (!A&!B&CIN) | (A&B&CIN)"
COUT = "(A&B) | (A&CIN) | (B&CIN)"
PG_PINS = (("VGND", "primary_ground", "VGND"), ("VNB", "pwell", "VNB"),
           ("VPB", "nwell", "VPB"), ("VPWR", "primary_power", "VPWR"))

TINY_CELL = """    cell ("tiny_inverter") {
        area : 1;
        pg_pin ("VGND") {
            pg_type : "primary_ground";
            voltage_name : "VGND";
        }
        pg_pin ("VPWR") {
            pg_type : "primary_power";
            voltage_name : "VPWR";
        }
        pin ("A") {
            direction : "input";
            capacitance : 0.002;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
        }
        pin ("Y") {
            direction : "output";
            function : "!A";
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            timing () {
                related_pin : "A";
                timing_sense : "negative_unate";
                cell_fall (scalar) {
                    values ("0.05");
                }
                cell_rise (scalar) {
                    values ("0.07");
                }
                fall_transition (scalar) {
                    values ("0.03");
                }
                rise_transition (scalar) {
                    values ("0.04");
                }
            }
        }
    }
}
"""


def equivalent(first, second):
    first, second = functions.parse(first), functions.parse(second)
    names = sorted(set(first.inputs) | set(second.inputs))
    return all(first.value(dict(zip(names, levels))) == second.value(dict(zip(names, levels)))
               for levels in itertools.product((0, 1), repeat=len(names)))


# KIT FILES READ ONCE
@pytest.fixture(scope="module")
def shipped():
    return views.shipped_liberty()


@pytest.fixture(scope="module")
def header(shipped):
    return views.read_header(shipped)


@pytest.fixture(scope="module")
def header_text(shipped):
    with open(shipped) as stream:
        text = stream.read(1 << 16)
    return text[:text.index('\n    cell ("')] + "\n}\n"


# PARSING
@pytest.mark.parametrize("first, second", [
    ("A B", "A&B"),
    ("A*B + C", "(A&B) | C"),
    ("A'", "!A"),
    ("~A | B", "!A + B"),
    ("A | B & C", "A | (B & C)"),
    ("A ^ B & C", "(A ^ B) & C"),
    ("!A ^ B", "(!A) ^ B"),
    ("(A B)' + 0", "!(A&B)"),
    ("A & 1", "A"),
])
def test_liberty_and_verilog_spellings_agree(first, second):
    assert equivalent(first, second)


def test_precedence_is_not_a_left_to_right_reading():
    assert not equivalent("A | B & C", "(A | B) & C")
    assert not equivalent("A ^ B & C", "A ^ (B & C)")


@pytest.mark.parametrize("text", ["(A&B", "A&B)", "A &", "| A", "A # B", "", "   ", "A ^"])
def test_a_garbled_function_names_its_text(text):
    with pytest.raises(functions.FunctionError, match=re.escape(f"function {text!r}")):
        functions.parse(text)


def test_inputs_are_sorted_and_a_missing_value_raises():
    function = functions.parse(A221OI)
    assert function.text == A221OI
    assert function.inputs == ("A1", "A2", "B1", "B2", "C1")
    assert function.value({"A1": 1, "A2": True, "B1": 0, "B2": 0, "C1": 0}) is False
    assert functions.output_value(A221OI, {"A1": 0, "A2": 1, "B1": 0, "B2": 1, "C1": 0}) == 1
    with pytest.raises(functions.FunctionError, match="no value for C1"):
        function.value({"A1": 1, "A2": 1, "B1": 0, "B2": 0})


# SENSE
@pytest.mark.parametrize("text, pin, sense", [
    ("A&B", "A", "positive_unate"),
    ("(A&B) | C", "C", "positive_unate"),
    ("!(A&B)", "A", "negative_unate"),
    ("!(B&A)", "A", "negative_unate"),
    ("A' B", "A", "negative_unate"),
    ("A^B", "A", "non_unate"),
    ("B^A", "A", "non_unate"),
    ("(A0&!S) | (A1&S)", "S", "non_unate"),
    ("(A0&!S) | (A1&S)", "A1", "positive_unate"),
    (SUM, "CIN", "non_unate"),
    (COUT, "CIN", "positive_unate"),
])
def test_sense(text, pin, sense):
    assert functions.sense(text, pin) == sense


@pytest.mark.parametrize("text, pin", [("A&B", "C"), ("A | !A | B", "A"), ("(A&0) | B", "A")])
def test_sense_of_a_pin_the_output_ignores_raises(text, pin):
    with pytest.raises(functions.FunctionError, match=pin):
        functions.sense(text, pin)


# SIDE STATES
def test_side_states_of_a221oi():
    inputs = ("A1", "A2", "B1", "B2", "C1")
    states = functions.side_states(A221OI, "A1", inputs)
    assert [state.values for state in states] == [
        (("A2", 1), ("B1", 0), ("B2", 0), ("C1", 0)),
        (("A2", 1), ("B1", 0), ("B2", 1), ("C1", 0)),
        (("A2", 1), ("B1", 1), ("B2", 0), ("C1", 0)),
    ]
    assert {state.sense for state in states} == {"negative_unate"}
    assert states[1].when() == "A2&!B1&B2&!C1"
    assert states[1].sdf_cond() == "A2 == 1'b1 && B1 == 1'b0 && B2 == 1'b1 && C1 == 1'b0"
    assert len(functions.side_states(A221OI, "C1", inputs)) == 9


def test_side_states_follow_the_order_of_the_inputs_given():
    states = functions.side_states(A221OI, "A1", ("C1", "B2", "B1", "A2", "A1"))
    assert states[0].when() == "!C1&!B2&!B1&A2"
    assert states[1].when() == "!C1&!B2&B1&A2"


@pytest.mark.parametrize("pin", ["A", "B", "CIN"])
def test_side_states_of_the_full_adder(pin):
    inputs = ("A", "B", "CIN")
    total = functions.side_states(SUM, pin, inputs)
    assert len(total) == 4
    assert sorted(state.sense for state in total) == ["negative_unate"] * 2 + ["positive_unate"] * 2
    carry = functions.side_states(COUT, pin, inputs)
    assert len(carry) == 2
    assert {state.sense for state in carry} == {"positive_unate"}


def test_side_state_of_a_single_input_is_unconditional():
    (state,) = functions.side_states("!A", "A", ("A",))
    assert state.values == () and state.sense == "negative_unate"
    assert state.when() == "" and state.sdf_cond() == ""


def test_side_states_refuse_inputs_that_do_not_match():
    with pytest.raises(functions.FunctionError, match="CIN"):
        functions.side_states(COUT, "A", ("A", "B"))
    with pytest.raises(functions.FunctionError, match="D is not among"):
        functions.side_states(COUT, "D", ("A", "B", "CIN"))


# HEADER
def test_shipped_header(header, shipped):
    assert header.path == shipped and header.name == "sky130_fd_sc_hd__tt_025C_1v80"
    assert (header.time_unit, header.voltage_unit, header.current_unit) == ("1ns", "1V", "1mA")
    assert (header.leakage_power_unit, header.pulling_resistance_unit) == ("1nW", "1kohm")
    assert header.capacitive_load_unit == (1.0, "pf")
    for edge in ("rise", "fall"):
        assert getattr(header, f"input_threshold_pct_{edge}") == 50
        assert getattr(header, f"output_threshold_pct_{edge}") == 50
        assert getattr(header, f"slew_lower_threshold_pct_{edge}") == 20
        assert getattr(header, f"slew_upper_threshold_pct_{edge}") == 80
    assert header.slew_derate_from_library == 1
    assert header.voltage_map[:4] == (("VSS", 0.0), ("KAPWR", 1.8), ("LOWLVPWR", 1.8), ("VGND", 0.0))
    assert header.operating_conditions == views.OperatingConditions("tt_025C_1v80", 1.0, 1.8, 25.0, "balanced_tree")
    assert (header.nom_process, header.nom_voltage, header.nom_temperature) == (1.0, 1.8, 25.0)
    assert header.delay_model == "table_lookup" and header.default_max_transition == 1.5
    assert header.template("del_1_7_7").sizes == (7, 7)
    assert header.template("power_inputs_1").kind == "power_lut_template"


def test_an_unclosed_group_in_the_header_raises():
    path = CASES / "header_unclosed_group.lib"
    with pytest.raises(views.ViewError, match="header_unclosed_group.lib: .* line 6 leaves 2 groups open"):
        views.read_header(path)


@pytest.mark.parametrize("old, new, message", [
    ("input_threshold_pct_rise : 50.000000000;", "input_threshold_pct_rise : fifty;", "'fifty', not a number"),
    ("slew_derate_from_library : 1.0000000000;", "", "has no slew_derate_from_library"),
    ('library ("sky130_fd_sc_hd__tt_025C_1v80") {', 'library ("sky130_fd_sc_hd__tt_025C_1v80") { {', "does not parse"),
    ('operating_conditions ("tt_025C_1v80") {', 'conditions ("tt_025C_1v80") {', "no operating_conditions"),
])
def test_a_garbled_copy_of_the_header_raises(header_text, tmp_path, old, new, message):
    assert old in header_text
    path = tmp_path / "garbled.lib"
    path.write_text(header_text.replace(old, new))
    with pytest.raises(views.ViewError, match=f"garbled.lib: .*{message}"):
        views.read_header(path)


def test_a_missing_file_raises(tmp_path):
    with pytest.raises(views.ViewError, match="nokit.lib: no such file"):
        views.read_header(tmp_path / "nokit.lib")
    with pytest.raises(views.ViewError, match="nokit.lef: no such file"):
        views.lef_area(tmp_path / "nokit.lef", PREFIX + "fa_2")


# HEADER OF A CORNER
@pytest.mark.parametrize("library, corner, chosen", [
    ("sky130hd", "ss_100C_1v50", "ss_100C_1v60"),
    ("sky130hd", "ss_100C_1v60", "ss_100C_1v60"),
    ("sky130hd", "ss_100C_1v41", "ss_100C_1v60"),
    ("sky130hd", "ss_100C_1v40", "ss_100C_1v40"),
    ("sky130hd", "ff_n40C_1v85", "ff_n40C_1v95"),
    ("sky130hd", "ff_n40C_1v77", "ff_n40C_1v95"),
    ("sky130hd", "ff_n40C_1v76", "ff_n40C_1v76"),
    ("sky130hd", "tt_025C_1v50", "tt_025C_1v80"),
    ("asap7", "tt_025C_0v65", "tt_025C_0v70"),
    ("sky130hdll", "tt_025C_1v50", "tt_025C_1v80"),
    ("sky130hdll", "ss_n40C_1v44", "ss_n40C_1v44"),
    ("sky130hdll", "ff_100C_1v95", "ff_100C_1v95"),
])
def test_a_corner_takes_the_header_of_the_nearest_supply_at_or_above(library, corner, chosen):
    assert views.header_corner(library, Corner.from_name(corner)) == chosen


def test_the_choice_is_the_same_whichever_order_the_kit_lists_its_corners(monkeypatch):
    entry = kits.cell_library("sky130hd")
    backward = dataclasses.replace(entry, shipped=tuple(reversed(entry.shipped)))
    monkeypatch.setitem(kits.CELL_LIBRARIES, "sky130hd", backward)
    assert views.header_corner("sky130hd", Corner.from_name("ss_100C_1v50")) == "ss_100C_1v60"
    assert views.header_corner("sky130hd", Corner.from_name("ff_n40C_1v85")) == "ff_n40C_1v95"


@pytest.mark.parametrize("corner", ["ss_100C_1v61", "ss_025C_1v50", "ff_n40C_1v96", "sf_025C_1v80"])
def test_a_corner_with_no_shipped_supply_at_or_above_fails(corner):
    with pytest.raises(views.ViewError, match="ships no Liberty"):
        views.header_corner("sky130hd", Corner.from_name(corner))


def test_the_tie_between_ss_100C_1v40_and_1v60_takes_the_upper_header():
    # The two headers differ in default_max_transition, 10 against 1.5 ns.
    header = views.read_header(views.shipped_liberty("sky130hd", PREFIX + "clkbuf_8", Corner.from_name("ss_100C_1v50")))
    assert header.default_max_transition == 1.5
    assert (header.nom_voltage, header.nom_temperature) == (1.6, 100.0)
    lower = views.read_header(views.shipped_liberty("sky130hd", PREFIX + "clkbuf_8", Corner.from_name("ss_100C_1v40")))
    assert lower.default_max_transition == 10.0


@pytest.mark.parametrize("library, cell", [("sky130hd", PREFIX + "clkbuf_8"), ("sky130hdll", "sky130_fd_sc_hdll__clkbuf_8")])
def test_every_corner_the_kit_ships_has_its_file(library, cell):
    for name in kits.cell_library(library).shipped:
        assert views.shipped_liberty(library, cell, Corner.from_name(name)).is_file(), name


@pytest.mark.parametrize("corner", ["tt_025C_1v80", "ss_n40C_1v44", "ff_100C_1v95"])
def test_the_hdll_headers_derate_their_slews_and_keep_the_kit_entrys_units(corner):
    from cellvtscale.liberty import build

    header = views.read_header(views.shipped_liberty("sky130hdll", "sky130_fd_sc_hdll__clkbuf_8", Corner.from_name(corner)))
    assert build.slew_thresholds(header) == (0.2, 0.8, 0.75)
    units = views.units(header, kits.cell_library("sky130hdll"))
    assert (units.time, units.capacitance, units.leakage, units.energy) == (1.0, 1.0, 1.0, 1.0)


def test_kit_paths_need_pdk_root(monkeypatch):
    monkeypatch.setenv("PDK_ROOT", "/opt/pdk")
    assert views.kit_lef() == Path("/opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/lef/sky130_fd_sc_hd.lef")
    monkeypatch.delenv("PDK_ROOT")
    with pytest.raises(views.ViewError, match="PDK_ROOT is not set"):
        views.shipped_liberty()


# MATCHED HEADER
def test_matched_header_sets_the_corner(header, tmp_path):
    text = views.matched_header(header, "tt_025C_1v50", 1.5, 25, 1.0, "cellvtscale_tt_025C_1v50",
                                "cellvtscale liberty --corner tt_025C_1v50")
    lines = text.split("\n")
    assert lines[0] == 'library ("cellvtscale_tt_025C_1v50") {'
    assert lines[1] == "    /* Written by cellvtscale: cellvtscale liberty --corner tt_025C_1v50 */"
    assert "extrapolated" not in text and "cell" not in text.replace("cellvtscale", "")
    path = tmp_path / "matched.lib"
    path.write_text(text + "}\n")
    matched = views.read_header(path)
    assert matched.name == "cellvtscale_tt_025C_1v50"
    assert matched.operating_conditions == views.OperatingConditions("tt_025C_1v50", 1.0, 1.5, 25.0, "balanced_tree")
    assert (matched.nom_process, matched.nom_voltage, matched.nom_temperature) == (1.0, 1.5, 25.0)
    supplies = dict(matched.voltage_map)
    assert supplies["VPWR"] == supplies["VPB"] == 1.5 and supplies["VGND"] == supplies["VNB"] == 0
    assert [name for name, _ in matched.voltage_map] == [name for name, _ in header.voltage_map]
    assert matched.capacitive_load_unit == header.capacitive_load_unit
    assert matched.slew_upper_threshold_pct_fall == 80 and matched.slew_derate_from_library == 1
    assert "    nom_voltage : 1.5;" in lines and "    capacitive_load_unit (1, \"pf\");" in lines


def test_command_cannot_close_its_comment(header):
    text = views.matched_header(header, "tt_025C_1v50", 1.5, 25, 1.0, "unit", "cellvtscale liberty --out runs/*/")
    assert text.split("\n")[1] == "    /* Written by cellvtscale: cellvtscale liberty --out runs/* / */"


@pytest.mark.parametrize("temperature, outside", [(-41, True), (-40, False), (125, False), (125.5, True), (150, True)])
def test_temperature_outside_the_range_is_marked(header, temperature, outside):
    assert views.extrapolated(temperature) == outside
    text = views.matched_header(header, "tt_1v50", 1.5, temperature, 1.0, "unit", "cellvtscale liberty")
    assert ('define ("extrapolated", "library", "string");' in text) == outside
    note = f'extrapolated : "temperature {temperature:g} C lies outside -40 to 125 C";'
    assert (note in text) == outside


@pytest.mark.parametrize("temperature", [25, 150])
def test_opensta_reads_the_header_with_a_cell(header, tmp_path, temperature):
    sta = shutil.which("sta")
    assert sta, "OpenSTA (sta) is not on PATH"
    library = tmp_path / "tiny.lib"
    library.write_text(views.matched_header(header, "tt_025C_1v50", 1.5, temperature, 1.0, "cellvtscale_tiny",
                                            "cellvtscale liberty") + TINY_CELL)
    script = tmp_path / "read.tcl"
    script.write_text(f"read_liberty {library}\nreport_lib_cell cellvtscale_tiny/tiny_inverter\n")
    run = subprocess.run([sta, "-no_init", "-exit", str(script)], capture_output=True, text=True,
                         stdin=subprocess.DEVNULL)
    output = run.stdout + run.stderr
    assert run.returncode == 0, output
    assert "Warning" not in output and "Error" not in output, output
    assert "A -> Y" in output, output


# CELLS
@pytest.mark.parametrize("cell, inputs, outputs, reference", [
    ("a221oi_1", ("A1", "A2", "B1", "B2", "C1"),
     {"Y": "(!A1&!B1&!C1) | (!A1&!B2&!C1) | (!A2&!B1&!C1) | (!A2&!B2&!C1)"}, {"Y": A221OI}),
    ("mux2i_1", ("A0", "A1", "S"), {"Y": "(!A0&!S) | (!A1&S)"}, {"Y": "!((A0&!S) | (A1&S))"}),
    ("fa_2", ("A", "B", "CIN"), {"COUT": COUT, "SUM": SUM}, {"COUT": COUT, "SUM": "A^B^CIN"}),
    ("nor3_4", ("A", "B", "C"), {"Y": "(!A&!B&!C)"}, {"Y": "!(A|B|C)"}),
    ("clkbuf_8", ("A",), {"X": "(A)"}, {"X": "A"}),
])
def test_cells_of_the_shipped_library(shipped, cell, inputs, outputs, reference):
    view = views.read_cell(shipped, PREFIX + cell)
    assert view.name == PREFIX + cell
    assert view.inputs == inputs
    assert view.outputs == outputs and list(view.outputs) == list(outputs)
    assert view.pg_pins == PG_PINS
    for pin, text in reference.items():
        assert equivalent(view.function(pin).text, text)


def test_a_missing_cell_raises(shipped):
    with pytest.raises(views.ViewError, match="no cell sky130_fd_sc_hd__nosuchcell_1"):
        views.read_cell(shipped, PREFIX + "nosuchcell_1")


def test_cell_found_unquoted_past_braces_in_strings_and_comments():
    view = views.read_cell(CASES / "cells_by_hand.lib", "unquoted_inverter")
    assert view.inputs == ("A",) and view.outputs == {"Y": "A'"} and view.pg_pins == ()
    assert functions.sense(view.function("Y"), "A") == "negative_unate"
    with pytest.raises(views.ViewError, match="unquoted_inverter has no output Z"):
        view.function("Z")


def test_a_cell_in_a_comment_or_an_output_without_function_raises():
    path = CASES / "cells_by_hand.lib"
    with pytest.raises(views.ViewError, match="no cell commented_out"):
        views.read_cell(path, "commented_out")
    with pytest.raises(views.ViewError, match="output Y of no_function has no function"):
        views.read_cell(path, "no_function")


# LEF
def test_lef_area():
    assert views.lef_area(views.kit_lef(), PREFIX + "fa_2") == pytest.approx(22.5216, abs=1e-6)
    with pytest.raises(views.ViewError, match="no MACRO sky130_fd_sc_hd__nosuchcell_1"):
        views.lef_area(views.kit_lef(), PREFIX + "nosuchcell_1")
