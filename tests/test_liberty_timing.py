import re
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pandas
import pytest

from cellvtscale import spice
from cellvtscale.liberty import checks, histograms, timing, views
from cellvtscale.liberty.plan import Corner

CASES = Path(__file__).parent / "cases"
INVERTER = "inverter_by_hand"
RAILS = (("VPWR", "primary_power", "VPWR"), ("VGND", "primary_ground", "VGND"))
# A wire of 1 kohm and 10 fF into a pin of 2 fF: Elmore's delay is 1e3 * (0.005e-12 + 0.002e-12) = 7 ps.
WIRE = timing.Wire(1.0, 1000.0, 0.01)
UNITS = views.Units(1.0, 1.0, 1.0, 1.0)


def inverter(_):
    return views.CellView(INVERTER, ("A",), {"Y": "!A"}, RAILS)


def chain(stages=5):
    return timing.Path("chain", "sky130hd", tuple(timing.Stage(INVERTER, "A", "Y", ()) for _ in range(stages)), WIRE, 0.1,
                       0.01)


@pytest.fixture
def sta_folder(tmp_path):
    if shutil.which("sta") is None:
        pytest.fail("sta is not on PATH, so the timed path can't be tested")
    return tmp_path


# SENSITIZATION
AOI = views.CellView("aoi", ("A1", "A2", "B1", "B2", "C1"), {"Y": "!((A1&A2)|(B1&B2)|C1)"}, RAILS)


def test_a_side_value_that_blocks_the_path_fails():
    open_path = timing.Path("open", "sky130hd", (timing.Stage("aoi", "A1", "Y", (("A2", 1), ("B1", 1), ("B2", 0), ("C1", 0))),),
                            WIRE, 0.1, 0.01)
    assert timing.senses(open_path, lambda cell: AOI) == ["negative_unate"]
    blocked = timing.Path("blocked", "sky130hd", (timing.Stage("aoi", "A1", "Y", (("A2", 0), ("B1", 1), ("B2", 0), ("C1", 0))),),
                          WIRE, 0.1, 0.01)
    with pytest.raises(checks.CheckError, match="stage 1, aoi, is blocked: with A2=0, B1=1, B2=0, C1=0 its Y stays at 1"):
        timing.senses(blocked, lambda cell: AOI)
    short = timing.Path("short", "sky130hd", (timing.Stage("aoi", "A1", "Y", (("A2", 1),)),), WIRE, 0.1, 0.01)
    with pytest.raises(checks.CheckError, match="holds A2 but its other inputs are A2, B1, B2, C1"):
        timing.senses(short, lambda cell: AOI)


@pytest.mark.parametrize("name", sorted(timing.PATHS))
def test_every_named_path_is_open_and_holds_only_its_configurations_cells(name):
    from cellvtscale.liberty import build

    chosen = build.configuration(name)
    for path in timing.PATHS[name]:
        cells = {stage.cell for stage in path.stages}
        assert cells <= set(chosen.cells)
        for corner in chosen.corners:
            found = timing.senses(path, lambda cell: views.read_cell(build.shipped(chosen.library, cell, corner), cell))
            assert len(found) == len(path.stages)


def test_the_carry_path_takes_cout_through_each_full_adder():
    (path,) = timing.PATHS["sky130hd_sample_target"]
    assert [(stage.pin, stage.output) for stage in path.stages[1:4]] == [("A", "COUT"), ("CIN", "COUT"), ("CIN", "COUT")]


def test_the_end_edge_follows_the_inverting_stages():
    assert timing.output_edge(["negative_unate"] * 5, "rise") == "fall"
    assert timing.output_edge(["negative_unate", "positive_unate"], "rise") == "fall"
    assert timing.output_edge(["negative_unate"] * 2, "fall") == "fall"


# SPEF
def test_openSTA_reads_the_spef_of_two_nets_with_their_capacitance(sta_folder):
    path = chain(3)
    text = timing.spef(path, UNITS)
    assert timing.spef_capacitance(text) == {"n1": 0.01, "n2": 0.01}
    (sta_folder / "path.v").write_text(timing.verilog(path, inverter))
    (sta_folder / "path.spef").write_text(text)
    (sta_folder / "nets.tcl").write_text(f"""read_liberty {CASES / 'inverter_by_hand.lib'}
read_verilog path.v
link_design chain
read_spef path.spef
report_net -digits 6 n1
report_net -digits 6 n2
""")
    done = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", "nets.tcl"], cwd=sta_folder, capture_output=True, text=True,
                          stdin=subprocess.DEVNULL)
    output = done.stdout + done.stderr
    assert done.returncode == 0 and not timing.warnings(output), output
    # Each net's wire capacitance is the written one, and its pin the inverter's 2 fF.
    assert re.findall(r"Wire capacitance: (\S+)", output) == ["0.010000", "0.010000"]
    assert re.findall(r"Total capacitance: (\S+)", output) == ["0.012000", "0.012000"]


def test_a_garbled_spef_line_fails():
    with pytest.raises(checks.CheckError, match="is not \\*D_NET NAME CAPACITANCE"):
        timing.spef_capacitance("*D_NET n1\n")


# ARRIVALS
def test_the_path_arrival_against_a_sum_by_hand(sta_folder):
    # Five inverters of flat tables: a rising input makes three falls of 0.2 ns and two rises of 0.1 ns, and each
    # of the four wires adds Elmore's 7 ps.
    path = chain()
    (sta_folder / "path.v").write_text(timing.verilog(path, inverter))
    (sta_folder / "path.spef").write_text(timing.spef(path, UNITS))
    found = timing.sta_arrivals(path, sta_folder, [CASES / "inverter_by_hand.lib"], UNITS, [])
    assert found["rise"] == pytest.approx(3 * 0.2 + 2 * 0.1 + 4 * 0.007, rel=0.01)
    assert found["fall"] == pytest.approx(3 * 0.1 + 2 * 0.2 + 4 * 0.007, rel=0.01)


def test_a_report_without_an_arrival_fails(tmp_path):
    with pytest.raises(checks.CheckError, match="no arrival for the fall input of path chain"):
        timing.arrivals("arrival rise 1.0\n", "chain", tmp_path / "sta.log", UNITS)
    with pytest.raises(checks.CheckError, match="arrival of path chain is 'soon'"):
        timing.arrivals("arrival rise soon\narrival fall 1.0\n", "chain", tmp_path / "sta.log", UNITS)


def test_one_warning_line_fails_the_log():
    assert timing.warnings("read_spef n1\nWarning: path.spef line 3, pin u9:A not found.\n") == [
        "Warning: path.spef line 3, pin u9:A not found."]
    assert timing.warnings("arrival rise 1.0\n") == []


@pytest.mark.parametrize("sta, figure", [(1.1001, 10.01), (1.0999, 9.99), (0.8999, 10.01), (0.9001, 9.99)])
def test_the_path_error_just_past_and_just_under_ten_percent(sta, figure):
    assert timing.PathResult("chain", "rise", sta, 1.0, sta).error_pct == pytest.approx(figure, abs=1e-6)


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_the_worst_edge_in_both_orders(order):
    found = [timing.PathResult("chain", "rise", 1.02, 1.0, 1.02), timing.PathResult("chain", "fall", 1.05, 1.0, 1.0501)]
    chosen = [found[index] for index in order]
    assert timing.worst(chosen, lambda result: result.error_pct).edge == "fall"
    assert timing.worst(chosen, lambda result: result.sdf_pct).sdf_pct == pytest.approx(0.00952, rel=1e-2)
    with pytest.raises(checks.CheckError, match="no timed path was compared"):
        timing.worst([], lambda result: result.error_pct)


# HISTOGRAMS
def reference(tmp_path, rows):
    path = tmp_path / "reference.tt_025C_1v80.csv"
    pandas.DataFrame(rows, columns=["cell", "arc", "timing_type", "table", "index", "own_ps", "kit_ps"]).to_csv(path, index=False)
    return path


def test_the_histogram_summary_against_a_hand_calculation(tmp_path):
    rows = [["inv", "A-Y", "combinational", "cell_rise", "0 0", own, 100.0] for own in (101, 102, 103, 104, 90)]
    rows += [["inv", "A-Y", "combinational", "rise_transition", "0 0", 50.0, 40.0]]
    rows += [["inv", "A-Y", "combinational", "rise_constraint", "0 0", 1.0, 2.0]]
    frame = histograms.summary(histograms.read_reference(reference(tmp_path, rows)))
    delay = frame[frame.kind == "delay"].iloc[0]
    assert (delay.entries, delay.median_pct) == (5, pytest.approx(3.0))
    assert delay.p90_pct == pytest.approx(4 + 0.6 * 6)
    assert frame[frame.kind == "slew"].iloc[0].median_pct == pytest.approx(25.0)


@pytest.mark.parametrize("rows, message", [
    ([["inv", "A-Y", "combinational", "cell_rise", "0 0", "fast", 100.0]], "no numbers or zero"),
    ([["inv", "A-Y", "combinational", "cell_rise", "0 0", 1.0, 0.0]], "no numbers or zero"),
    ([["inv", "A-Y", "combinational", "hold_rising", "0 0", 1.0, 1.0]], "holds no delay or slew entries"),
])
def test_a_garbled_reference_fails(tmp_path, rows, message):
    with pytest.raises(checks.CheckError, match=message):
        histograms.read_reference(reference(tmp_path, rows))


def test_a_missing_reference_fails(tmp_path):
    with pytest.raises(checks.CheckError, match="no such file"):
        histograms.read_reference(tmp_path / "reference.tt_025C_1v80.csv")


# THE DIRECT RUN'S DECK
def test_the_direct_run_measures_the_end_edge_of_each_input_edge(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", "/opt/pdk")
    captured = {}

    def run(deck, measured):
        captured["text"] = deck.text
        table = spice.Table(("arrival_rise", "arrival_fall"), np.array([[1.2e-9, 1.5e-9]]))
        return measured({"measures": table}, tmp_path / "deck.sp")

    monkeypatch.setattr(spice, "run", run)
    path = chain(3)
    order = ["A", "VGND", "VNB", "VPB", "VPWR", "Y"]
    found = timing.spice_arrivals(path, Corner.from_name("tt_025C_1v80"), inverter, ["negative_unate"] * 3,
                                  lambda cell: order, lambda cell: tmp_path / f"{cell}.spice", (0.2, 0.8, 1.0), "unit")
    assert found == pytest.approx({"rise": 1.2, "fall": 1.5})
    text = captured["text"]
    # Three inverters turn a rising input into a falling end, and each of the two wires is split as the SPEF is.
    assert "meas tran arrival_rise trig v(in) val=0.9 rise=1 targ v(out) val=0.9 fall=1" in text
    assert "meas tran arrival_fall trig v(in) val=0.9 fall=1 targ v(out) val=0.9 rise=1" in text
    assert "xu1 n1_load 0 0 supply supply n2 inverter_by_hand" in text
    assert text.count("rwire") == 2 and "cwire2b n2_load 0 0.005p" in text
    assert "vinput in 0 pwl(0 0 0.2n 0 0.366667n 1.8)" in text and "itl1=500" in text
