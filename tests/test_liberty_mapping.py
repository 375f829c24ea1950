import json
import shutil
from pathlib import Path

import pytest

from cellvtscale import pending
from cellvtscale.liberty import checks, mapping, timing

ROOT = Path(__file__).parent.parent
XNOR2_R = "XNOR2x1_ASAP7_75t_R"
CLKBUF = "sky130_fd_sc_hd__clkbuf_8"
SAMPLE_XNOR2 = ROOT / "lib" / "tt_025C_0v70" / f"{XNOR2_R}.lib"
SAMPLE_CLKBUF = ROOT / "lib" / "tt_025C_1v80" / f"{CLKBUF}.lib"
FULL_ADDER = "sky130_fd_sc_hd__fa_2"
FULL_ADDER_BY_HAND = ROOT / "tests" / "cases" / "fa2_power_by_hand.lib"


@pytest.fixture
def yosys():
    if shutil.which("yosys") is None:
        pytest.fail("yosys is not on PATH, so the mapping can't be tested")


def _stat(tmp_path, used, modules=1):
    path = tmp_path / "stat.json"
    module = {"num_cells": sum(used.values()), "num_cells_by_type": used}
    path.write_text(json.dumps({"modules": {f"\\top{number}": module for number in range(modules)}}))
    return path


# MAPPING ONTO A WRITTEN LIBRARY
def test_the_parity_tree_maps_onto_the_committed_xnor2_alone(yosys, tmp_path):
    parity = mapping.Mapping("parity_R", "parity.v", "parity", (XNOR2_R,))
    result = mapping.run(parity, [SAMPLE_XNOR2], tmp_path / "parity")
    assert result.used == {XNOR2_R: 4}
    assert result.unmapped_count == 0
    assert "mapping_aid" in (tmp_path / "parity" / "mapping.lib").read_text()


def test_the_ripple_adder_maps_onto_four_full_adders_by_the_techmap(yosys, tmp_path):
    result = mapping.run(mapping.ADDER, [FULL_ADDER_BY_HAND], tmp_path / "adder")
    assert result.used == {FULL_ADDER: 4}
    assert result.written_count == 4 and result.unmapped_count == 0


def test_the_fanout_maps_onto_the_committed_buffer_by_insbuf(yosys, tmp_path):
    result = mapping.run(mapping.FANOUT, [SAMPLE_CLKBUF], tmp_path / "fanout")
    assert result.used == {CLKBUF: 4}
    assert result.written_count == 4 and result.unmapped_count == 0


def test_a_buffer_netlist_mapped_by_abc_alone_holds_no_cell_and_fails(yosys, tmp_path):
    # ABC removes buffers, so without insbuf the fan-out maps to no cell at all.
    plain = mapping.Mapping("clock_fanout", "clock_fanout.v", "clock_fanout", (CLKBUF,))
    with pytest.raises(checks.CheckError, match="lists no cells"):
        mapping.run(plain, [SAMPLE_CLKBUF], tmp_path / "plain")


def test_a_named_cell_that_the_netlist_does_not_use_fails(yosys, tmp_path):
    text = SAMPLE_CLKBUF.read_text()
    copy = tmp_path / "copy.lib"
    copy.write_text(text.replace(f'cell ("{CLKBUF}")', 'cell ("copy_8")'))
    both = mapping.Mapping("clock_fanout", "clock_fanout.v", "clock_fanout", (CLKBUF, "copy_8"), buffer=CLKBUF)
    with pytest.raises(checks.CheckError, match="netlist of mapping clock_fanout holds no copy_8"):
        mapping.run(both, [SAMPLE_CLKBUF, copy], tmp_path / "both")


def test_a_design_that_needs_an_aid_fails(yosys, tmp_path):
    (tmp_path / "and2.v").write_text("module and2 (a, b, y);\n  input a, b;\n  output y;\n  assign y = a & b;\nendmodule\n")
    and2 = mapping.Mapping("and2", str(tmp_path / "and2.v"), "and2", (XNOR2_R,))
    with pytest.raises(checks.CheckError, match="Yosys failed on mapping and2"):
        mapping.run(and2, [SAMPLE_XNOR2], tmp_path / "and2")


# MAPPING LIBRARY
def test_two_cells_keep_their_own_templates(tmp_path):
    text = SAMPLE_CLKBUF.read_text()
    copy = tmp_path / "copy.lib"
    copy.write_text(text.replace(f'cell ("{CLKBUF}")', 'cell ("copy_8")').replace('index_1 ("0.01,', 'index_1 ("0.02,'))
    merged = mapping.mapping_library([(SAMPLE_CLKBUF, CLKBUF), (copy, "copy_8")], "both")
    templates = [line.split('"')[1] for line in merged.splitlines() if "lu_table_template" in line]
    assert len(templates) == 2 and templates[0].startswith(f"{CLKBUF}_") and templates[1].startswith("copy_8_")
    assert merged.count('cell ("') == 5
    assert merged.startswith('library ("both") {')
    assert merged.rstrip().endswith("}") and merged.count("{") == merged.count("}")


def test_cells_of_two_corners_can_not_share_a_mapping_library():
    other = ROOT / "lib" / "tt_025C_1v50" / f"{CLKBUF}.lib"
    with pytest.raises(checks.CheckError, match="has another header"):
        mapping.mapping_library([(SAMPLE_CLKBUF, CLKBUF), (other, CLKBUF)], "two")


def test_a_missing_or_garbled_library_fails(tmp_path):
    with pytest.raises(checks.CheckError, match="no such file"):
        mapping.mapping_library([(tmp_path / "none.lib", CLKBUF)], "none")
    garbled = tmp_path / "garbled.lib"
    text = SAMPLE_CLKBUF.read_text().replace("lu_table_template", "table").replace("power_lut_template", "table")
    garbled.write_text(text)
    with pytest.raises(checks.CheckError, match="no table template before its cell"):
        mapping.mapping_library([(garbled, CLKBUF)], "garbled")


# STATISTICS
def test_one_gate_left_unmapped_counts_and_none_is_zero(tmp_path):
    left = mapping.MappingResult("m", (XNOR2_R,), mapping.statistics(_stat(tmp_path, {XNOR2_R: 3, "$_NOT_": 1})))
    assert left.unmapped == {"$_NOT_": 1} and left.unmapped_count == 1
    clean = mapping.MappingResult("m", (XNOR2_R,), mapping.statistics(_stat(tmp_path, {XNOR2_R: 4})))
    assert clean.unmapped_count == 0


@pytest.mark.parametrize("text, message", [
    ("{", "can't be read"),
    ('{"modules": {}}', "holds 0 modules"),
    ('{"modules": {"\\\\top": {"num_cells_by_type": {}}}}', "lists no cells"),
    ('{"modules": {"\\\\top": {"num_cells_by_type": {"X": 1.5}}}}', "not whole numbers"),
])
def test_garbled_statistics_fail(tmp_path, text, message):
    path = tmp_path / "stat.json"
    path.write_text(text)
    with pytest.raises(checks.CheckError, match=message):
        mapping.statistics(path)


def test_missing_statistics_and_two_modules_fail(tmp_path):
    with pytest.raises(checks.CheckError, match="no such file"):
        mapping.statistics(tmp_path / "none.json")
    with pytest.raises(checks.CheckError, match="holds 2 modules"):
        mapping.statistics(_stat(tmp_path, {XNOR2_R: 4}, modules=2))


# LOGS
def test_one_warning_line_of_yosys_or_abc_is_a_problem():
    assert mapping.problems("5. Executing ABC pass.\nFound and reported 0 problems.\n") == []
    assert mapping.problems("ABC: Warning: Detected 1 multi-output cells.\n") == ["ABC: Warning: Detected 1 multi-output cells."]
    assert mapping.problems("Warning: Resizing cell port.\nok\n") == ["Warning: Resizing cell port."]
    assert mapping.problems("ERROR: ABC script did not complete successfully\n")


# COVERAGE
def test_a_cell_of_the_specification_that_no_mapping_reads_fails(monkeypatch):
    short = {"asap7_cells": tuple(entry for entry in mapping.MAPPINGS["asap7_cells"] if entry.name != "parity_SL")}
    monkeypatch.setattr(mapping, "MAPPINGS", short)
    with pytest.raises(checks.CheckError, match="no mapping of asap7_cells reads XNOR2x1_ASAP7_75t_SL"):
        mapping.mapping_results("asap7_cells", "tt_025C_0v70")


def test_every_cell_configuration_maps_every_cell_it_holds():
    from cellvtscale.liberty import build

    for name in build.CONFIGURATIONS:
        named = {cell for entry in mapping.MAPPINGS[name] for cell in entry.cells}
        assert named == set(build.configuration(name).cells), name


@pytest.mark.parametrize("name, path_name", [("sky130hd_cells", "hd"), ("sky130hd_sample_target", "hd_carry")])
def test_a_named_cell_left_out_fails_the_mapping_and_the_path(tmp_path, monkeypatch, name, path_name):
    path = tmp_path / "pending"
    path.write_text(f"{name}:liberty:sky130_fd_sc_hd__fa_2/tt_025C_1v50/present  1.2 of allowance in a probe\n")
    monkeypatch.setattr(pending, "PENDING", path)
    with pytest.raises(checks.CheckError, match="mapping ripple_adder names sky130_fd_sc_hd__fa_2, left out at tt_025C_1v50"):
        mapping.mapping_results(name, "tt_025C_1v50")
    with pytest.raises(checks.CheckError, match=f"path {path_name} names sky130_fd_sc_hd__fa_2, left out at tt_025C_1v50"):
        timing.path_results(name, "tt_025C_1v50")


def test_a_cell_left_out_of_one_configuration_stays_in_another(tmp_path, monkeypatch):
    from cellvtscale.liberty import build

    path = tmp_path / "pending"
    path.write_text("sky130hd_cells:liberty:sky130_fd_sc_hd__fa_2/tt_025C_1v50/present  1.2 of allowance in a probe\n")
    monkeypatch.setattr(pending, "PENDING", path)
    fa_2 = "sky130_fd_sc_hd__fa_2"
    assert build.held_back(build.configuration("sky130hd_cells"), fa_2, "tt_025C_1v50").startswith("1.2 of allowance")
    assert build.held_back(build.configuration("sky130hd_sample_target"), fa_2, "tt_025C_1v50") is None
