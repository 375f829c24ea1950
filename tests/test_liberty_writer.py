import itertools
import shutil
import statistics
import subprocess

import liberty.parser
import numpy as np
import pytest
from liberty.types import EscapedString

from cellvtscale import pending
from cellvtscale.liberty import build, characterise, views, writer

PREFIX = "sky130_fd_sc_hd__"
CELLS = (PREFIX + "mux2i_1", PREFIX + "fa_2")
SLEWS = [0.01, 0.1, 1.0]
LOADS = [0.001, 0.01, 0.1]
DELAY_KINDS = ("cell_rise", "rise_transition", "cell_fall", "fall_transition")
POWER_KINDS = ("rise_power", "fall_power")


@pytest.fixture(scope="module")
def header():
    return views.read_header(views.shipped_liberty())


@pytest.fixture(scope="module")
def units(header):
    return views.units(header, build.library("sky130hd").views)


def made_up_tables(view, corner):
    """A CellTables of the cell's planned arcs on a 3 by 3 grid, each arc and kind with its own monotonic values."""
    _, arcs = characterise.plan(view)
    outputs = list(view.outputs)
    columns = [tuple(round(load * (1 + 0.5 * position), 6) for position in range(len(outputs))) for load in LOADS]
    found = []
    for number, arc in enumerate(arcs):
        kinds = {}
        for offset, kind in enumerate(DELAY_KINDS):
            kinds[kind] = [[round(0.05 + 0.3 * i + 0.1 * j + 0.02 * i * j + 0.001 * number + 0.0001 * offset, 6)
                            for j in range(len(LOADS))] for i in range(len(SLEWS))]
        # Power per side state where the arc has several, as the characteriser writes it once every state ran.
        events = arc.events if arc.state is None and len(arc.events) > 1 else (None,)
        kinds["power"] = []
        for place, event in enumerate(events):
            energies = {kind: [[round(0.002 + 0.001 * i + 0.004 * j + 0.0005 * i * j + 0.00001 * number + 0.000001 * offset
                                      + 0.0000001 * place, 10) for j in range(len(LOADS))] for i in range(len(SLEWS))]
                        for offset, kind in enumerate(POWER_KINDS)}
            kinds["power"].append((event, energies))
        found.append((arc, kinds))
    capacitance = {pin: (round(0.0021 + 0.0001 * index, 6), round(0.0019 + 0.0001 * index, 6))
                   for index, pin in enumerate(view.inputs)}
    states = [dict(zip(view.inputs, values)) for values in itertools.product((0, 1), repeat=len(view.inputs))]
    leakage = [(state, 1.5 + 0.25 * index) for index, state in enumerate(states)]
    return characterise.CellTables(view.name, corner, characterise.Grid(SLEWS, columns), found, capacitance, leakage,
                                   [], [], (0.0, ""))


def command(corner, cell):
    return build.command_text(build.library("sky130hd"), corner.name, cell)


@pytest.fixture(scope="module", params=CELLS)
def written(request, header, units):
    cell = request.param
    view = views.read_cell(views.shipped_liberty(), cell)
    corner = characterise.Corner.from_name("tt_025C_1v50")
    tables = made_up_tables(view, corner)
    text = writer.library_text(header, view, tables, views.lef_area(views.kit_lef(), cell), command(corner, cell), 1.0, units)
    return view, tables, text


def plain(value):
    return value.value if isinstance(value, EscapedString) else value


def read_back(text, cell):
    library = liberty.parser.parse_liberty(text)
    (group,) = library.get_groups("cell")
    assert plain(group.args[0]) == cell
    return group


def pins(group):
    return {plain(pin.args[0]): pin for pin in group.get_groups("pin")}


# OPENSTA
@pytest.mark.parametrize("corner", ["tt_025C_1v50", "tt_150C_1v80"])
@pytest.mark.parametrize("cell", CELLS)
def test_opensta_reads_the_written_library(header, units, tmp_path, corner, cell):
    sta = shutil.which("sta")
    assert sta, "OpenSTA (sta) is not on PATH"
    view = views.read_cell(views.shipped_liberty(), cell)
    corner = characterise.Corner.from_name(corner)
    path = tmp_path / f"{cell}.lib"
    path.write_text(writer.library_text(header, view, made_up_tables(view, corner), 10.0, command(corner, cell), 1.0, units))
    script = tmp_path / "read.tcl"
    script.write_text(f"read_liberty {path}\n")
    run = subprocess.run([sta, "-no_init", "-exit", str(script)], capture_output=True, text=True,
                         stdin=subprocess.DEVNULL)
    output = run.stdout + run.stderr
    assert run.returncode == 0, output
    assert "Warning" not in output and "Error" not in output, output


# READING BACK
def test_arcs_carry_their_conditions(written):
    view, tables, text = written
    group = read_back(text, view.name)
    for output, pin in pins(group).items():
        if output not in view.outputs:
            continue
        arcs = [(arc, kinds) for arc, kinds in tables.arcs if arc.output == output]
        timings = pin.get_groups("timing")
        powers = iter(pin.get_groups("internal_power"))
        assert len(timings) == len(arcs)
        assert len(pin.get_groups("internal_power")) == sum(len(kinds["power"]) for _, kinds in arcs)
        for (arc, kinds), timing in zip(arcs, timings):
            assert plain(timing["related_pin"]) == arc.pin
            assert plain(timing["timing_sense"]) == arc.sense
            if arc.state is None:
                assert "when" not in timing and "sdf_cond" not in timing
                assert arc.sense != "non_unate"
            else:
                assert plain(timing["when"]) == arc.state.when()
                assert plain(timing["sdf_cond"]) == arc.state.sdf_cond()
            for event, _ in kinds["power"]:
                power = next(powers)
                assert plain(power["related_pin"]) == arc.pin
                if arc.state is not None:
                    assert plain(power["when"]) == arc.state.when()
                elif event is None:
                    assert "when" not in power
                else:
                    assert plain(power["when"]) == "&".join(name if level else f"!{name}" for name, level in event.side)


def test_fa2_cout_power_is_written_per_side_state(header, units):
    view = views.read_cell(views.shipped_liberty(), PREFIX + "fa_2")
    corner = characterise.Corner.from_name("tt_025C_1v50")
    text = writer.library_text(header, view, made_up_tables(view, corner), 10.0, command(corner, view.name), 1.0, units)
    powers = pins(read_back(text, view.name))["COUT"].get_groups("internal_power")
    assert sorted((plain(power["related_pin"]), plain(power["when"])) for power in powers) == [
        ("A", "!B&CIN"), ("A", "B&!CIN"), ("B", "!A&CIN"), ("B", "A&!CIN"), ("CIN", "!A&B"), ("CIN", "A&!B")]


def test_non_unate_arcs_of_mux2i_have_a_sense_per_state(header, units):
    view = views.read_cell(views.shipped_liberty(), PREFIX + "mux2i_1")
    corner = characterise.Corner.from_name("tt_025C_1v50")
    text = writer.library_text(header, view, made_up_tables(view, corner), 10.0, command(corner, view.name), 1.0, units)
    timings = pins(read_back(text, view.name))["Y"].get_groups("timing")
    select = {plain(timing["when"]): (plain(timing["sdf_cond"]), plain(timing["timing_sense"]))
              for timing in timings if plain(timing["related_pin"]) == "S"}
    assert select == {"!A0&A1": ("A0 == 1'b0 && A1 == 1'b1", "negative_unate"),
                      "A0&!A1": ("A0 == 1'b1 && A1 == 1'b0", "positive_unate")}


def test_tables_read_back_as_written(written):
    view, tables, text = written
    group = read_back(text, view.name)
    outputs = list(view.outputs)
    for output, pin in pins(group).items():
        if output not in view.outputs:
            continue
        loads = [column[outputs.index(output)] for column in tables.grid.columns]
        found = [kinds for arc, kinds in tables.arcs if arc.output == output]
        powers = iter(pin.get_groups("internal_power"))
        for kinds, timing in zip(found, pin.get_groups("timing")):
            groups = [(kind, timing, kinds[kind]) for kind in DELAY_KINDS]
            for _, energies in kinds["power"]:
                power = next(powers)
                groups += [(kind, power, energies[kind]) for kind in POWER_KINDS]
            for kind, group_of, values in groups:
                (table,) = group_of.get_groups(kind)
                np.testing.assert_allclose(table.get_array("values"), values, rtol=1e-12)
                np.testing.assert_allclose(table.get_array("index_1")[0], SLEWS, rtol=1e-12)
                np.testing.assert_allclose(table.get_array("index_2")[0], loads, rtol=1e-12)


def test_capacitance_and_leakage(written):
    view, tables, text = written
    group = read_back(text, view.name)
    found = pins(group)
    for pin in view.inputs:
        rise, fall = tables.capacitance[pin]
        assert found[pin]["rise_capacitance"] == pytest.approx(rise, rel=1e-12)
        assert found[pin]["fall_capacitance"] == pytest.approx(fall, rel=1e-12)
        assert found[pin]["capacitance"] == pytest.approx((rise + fall) / 2, rel=1e-12)
    leakage = {plain(state["when"]): state["value"] for state in group.get_groups("leakage_power")}
    assert len(leakage) == 2 ** len(view.inputs)
    for state, power in tables.leakage:
        when = "&".join(pin if level else f"!{pin}" for pin, level in state.items())
        assert leakage[when] == pytest.approx(power, rel=1e-12)
    assert group["cell_leakage_power"] == pytest.approx(statistics.fmean(power for _, power in tables.leakage), rel=1e-12)


def test_header_comment_carries_the_command(written):
    view, tables, text = written
    line = text.split("\n")[1]
    assert line == f"    /* Written by cellvtscale: {command(tables.corner, view.name)} */"
    assert f"--cell {view.name}" in line
    assert "extrapolated" not in text


def test_a_150_c_corner_is_marked_extrapolated(header, units):
    view = views.read_cell(views.shipped_liberty(), PREFIX + "mux2i_1")
    corner = characterise.Corner.from_name("tt_150C_1v80")
    text = writer.library_text(header, view, made_up_tables(view, corner), 10.0, command(corner, view.name), 1.0, units)
    assert '    extrapolated : "temperature 150 C lies outside -40 to 125 C";' in text.split("\n")
    library = liberty.parser.parse_liberty(text)
    assert plain(library["extrapolated"]) == "temperature 150 C lies outside -40 to 125 C"
    assert library["nom_temperature"] == 150


# HELD BACK
@pytest.fixture
def pending_rows(tmp_path, monkeypatch):
    path = tmp_path / "pending"
    path.write_text("# Open items\n"
                    f"sky130hd_cells:liberty:{PREFIX}fa_2/tt_025C_1v80/present  1.4 of allowance: cell_rise of A to SUM\n"
                    f"sky130hd_cells:liberty:{PREFIX}mux2i_1/tt_025C_1v80/present  not built yet\n")
    monkeypatch.setattr(pending, "PENDING", path)


@pytest.mark.usefixtures("pending_rows")
@pytest.mark.parametrize("cell, corner, reason", [
    (PREFIX + "fa_2", "tt_025C_1v80", "1.4 of allowance: cell_rise of A to SUM"),
    (PREFIX + "fa_2", "tt_025C_1v50", None),
    (PREFIX + "mux2i_1", "tt_025C_1v80", None),
    (PREFIX + "nor3_4", "tt_025C_1v80", None),
])
def test_held_back(cell, corner, reason):
    assert build.held_back(build.configuration("sky130hd_cells"), cell, corner) == reason


# LIBRARIES
def test_an_unknown_library_or_configuration_raises():
    with pytest.raises(build.BuildError, match="unknown library 'nokit'; the libraries are sky130hd, sky130hdll, asap7"):
        build.library("nokit")
    with pytest.raises(build.BuildError, match="unknown cell configuration 'nokit_cells'"):
        build.configuration("nokit_cells")
    # A device configuration names no cells, so the build does not serve it.
    with pytest.raises(build.BuildError, match="unknown cell configuration 'sky130_devices'"):
        build.configuration("sky130_devices")


def test_a_limits_file_of_a_kit_that_is_no_cell_library_fails(tmp_path, monkeypatch):
    (tmp_path / "signoff").mkdir()
    (tmp_path / "signoff" / "sky130hd_cells.limits.toml").write_text(
        'kit = "nokit"\n[library]\ncells = ["sky130_fd_sc_hd__nor3_4"]\n'
        '[[corner]]\nname = "tt_025C_1v50"\nprocess = "tt"\nvdd = 1.5\ntemp = 25\n')
    monkeypatch.setattr(build.paths, "ROOT", tmp_path)
    with pytest.raises(build.BuildError, match="unknown library 'nokit'"):
        build.configuration("sky130hd_cells")


def test_a_missing_netlist_stops_the_build(tmp_path, monkeypatch):
    monkeypatch.setattr(build, "netlist", lambda entry, cell: tmp_path / f"{cell}.spice")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "build"))
    with pytest.raises(build.BuildError, match="no netlist for sky130_fd_sc_hd__nor3_4 at .*; run `signoff extract"):
        build.build("sky130hd_cells", corners=["tt_025C_1v50"], cells=["sky130_fd_sc_hd__nor3_4"])


def test_an_unknown_corner_or_cell_stops_the_build():
    with pytest.raises(build.BuildError, match="has no corner or cell tt_025C_1v65"):
        build.build("sky130hd_cells", corners=["tt_025C_1v65"])
    with pytest.raises(build.BuildError, match="has no corner or cell sky130_fd_sc_hd__nokit_1"):
        build.build("sky130hd_cells", cells=["sky130_fd_sc_hd__nokit_1"])


def test_a_garbled_limits_file_stops_the_build(tmp_path, monkeypatch):
    (tmp_path / "signoff").mkdir()
    (tmp_path / "signoff" / "sky130hd_cells.limits.toml").write_text('kind = "models"\n[library\n')
    monkeypatch.setattr(build.paths, "ROOT", tmp_path)
    with pytest.raises(build.BuildError, match="sky130hd_cells.limits.toml can't be read"):
        build.build("sky130hd_cells")


def test_a_corner_whose_name_disagrees_with_its_supply_stops_the_build(tmp_path, monkeypatch):
    (tmp_path / "signoff").mkdir()
    (tmp_path / "signoff" / "sky130hd_cells.limits.toml").write_text(
        'kit = "sky130hd"\n[library]\ncells = ["sky130_fd_sc_hd__nor3_4"]\n'
        '[[corner]]\nname = "tt_025C_1v50"\nprocess = "tt"\nvdd = 1.55\ntemp = 25\n')
    monkeypatch.setattr(build.paths, "ROOT", tmp_path)
    with pytest.raises(build.BuildError, match="corner tt_025C_1v50 says tt, 1.55 V and 25 C, which its name does not"):
        build.build("sky130hd_cells")
