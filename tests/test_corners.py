import shutil

import pytest

from cellvtscale import corners, fit, inversion, kits, paths, points

SAMPLES = paths.ROOT / "samples" / "sky130"
PROCESSES = ("tt", "ss", "ff")


def laid_out(folder, processes=PROCESSES, flavours=("svt",)):
    for process in processes:
        (folder / process / "fit").mkdir(parents=True)
        for flavour in flavours:
            shutil.copy(SAMPLES / process / f"{flavour}.csv", folder / process / "fit")
    return folder


@pytest.fixture
def empty_pending(tmp_path):
    path = tmp_path / "pending"
    path.write_text("# nothing open\n")
    return path


# RANKING ACROSS PROCESSES
def test_ss_cold_and_ss_hot_trade_places_across_the_ss_inversion_supply(tmp_path, empty_pending):
    found = corners.tables("sky130", laid_out(tmp_path / "sky130"), empty_pending)
    frame = corners.ranking("sky130", found.models)
    svt = frame[frame.flavour == "svt"].set_index("vdd_V")
    assert svt.loc[1.40, "slowest"] == "ss -40 C"
    assert svt.loc[1.95, "slowest"] == "ss 125 C"
    moves = [move for move in corners.changes(frame) if move[0] == "svt"]
    assert len(moves) == 1
    _, low, high, below, above = moves[0]
    assert (below, above) == ("ss -40 C", "ss 125 C")
    # The fitted law's own root lies between the two supplies where the ranking turns.
    model = found.models["ss", "svt"]
    floor = inversion.scan_floor(model, -40.0)
    root, crossings = inversion.fitted_root(model, floor, 1.95, -40.0, 125.0, "chain")
    assert crossings == 1 and low < root < high


def test_the_fastest_corner_is_ff_at_either_end(tmp_path, empty_pending):
    found = corners.tables("sky130", laid_out(tmp_path / "sky130"), empty_pending)
    svt = corners.ranking("sky130", found.models).set_index("vdd_V")
    assert svt.loc[1.40, "fastest"].startswith("ff ")
    assert svt.loc[1.95, "fastest"].startswith("ff ")


def test_the_ranking_is_the_same_whichever_process_comes_first(tmp_path, empty_pending):
    found = corners.tables("sky130", laid_out(tmp_path / "sky130"), empty_pending)
    forward = corners.ranking("sky130", found.models)
    backward = corners.ranking("sky130", dict(reversed(list(found.models.items()))))
    assert forward[["vdd_V", "slowest", "fastest"]].equals(backward[["vdd_V", "slowest", "fastest"]])


def test_the_slowest_delay_is_the_table_prediction_by_hand(tmp_path, empty_pending):
    found = corners.tables("sky130", laid_out(tmp_path / "sky130"), empty_pending)
    row = corners.ranking("sky130", found.models).set_index("vdd_V").loc[1.40]
    model = found.models["ss", "svt"]
    tphl, tplh = model.stages(1.40, -40.0)
    assert row.slowest_s == pytest.approx(fit.STAGES_PER_EDGE * (tphl + tplh), rel=1e-12)


def test_every_training_and_held_out_supply_is_ranked(tmp_path, empty_pending):
    # hvt has no ff sample, since the pending list holds it back there.
    found = corners.tables("sky130", laid_out(tmp_path / "sky130", processes=("tt", "ss"), flavours=("svt", "hvt")),
                           empty_pending)
    frame = corners.ranking("sky130", found.models)
    spec = points.load("sky130")
    for flavour in ("svt", "hvt"):
        assert sorted(frame[frame.flavour == flavour].vdd_V) == sorted(spec.training_supplies + spec.held_out_supplies)
    assert set(frame.processes) == {"ss tt"}


# TABLES
def test_an_unpublished_pair_is_left_out(tmp_path):
    path = tmp_path / "pending"
    path.write_text("fit:sky130:svt:ss  missed by a deliberate case\n")
    found = corners.tables("sky130", laid_out(tmp_path / "sky130"), path)
    assert found.held == {("ss", "svt"): "fit:sky130:svt:ss"}
    assert sorted(found.models) == [("ff", "svt"), ("tt", "svt")]
    frame = corners.ranking("sky130", found.models)
    assert not frame.slowest.str.startswith("ss").any()


def test_no_table_fails(tmp_path, empty_pending):
    (tmp_path / "sky130" / "tt" / "fit").mkdir(parents=True)
    with pytest.raises(fit.TableError):
        corners.tables("sky130", tmp_path / "sky130", empty_pending)


def test_a_garbled_table_fails(tmp_path, empty_pending):
    folder = laid_out(tmp_path / "sky130")
    table = folder / "ss" / "fit" / "svt.csv"
    text = table.read_text()
    table.write_text(text[:len(text) // 2])
    with pytest.raises(fit.TableError):
        corners.tables("sky130", folder, empty_pending)


def test_a_table_of_another_process_in_a_process_folder_fails(tmp_path, empty_pending):
    folder = laid_out(tmp_path / "sky130", processes=("tt", "ss"))
    shutil.copy(folder / "tt" / "fit" / "svt.csv", folder / "ss" / "fit" / "svt.csv")
    with pytest.raises(fit.TableError):
        corners.tables("sky130", folder, empty_pending)


def test_an_unknown_process_folder_fails(tmp_path, empty_pending):
    folder = laid_out(tmp_path / "sky130", processes=("tt",))
    shutil.copytree(folder / "tt", folder / "nokit")
    with pytest.raises(kits.UnknownName):
        corners.tables("sky130", folder, empty_pending)


def test_one_table_ranks_its_temperatures(tmp_path, empty_pending):
    found = corners.tables("sky130", laid_out(tmp_path / "sky130", processes=("tt",)), empty_pending)
    frame = corners.ranking("sky130", found.models).set_index("vdd_V")
    assert frame.loc[1.40, "slowest"] == "tt -40 C"
    assert frame.loc[1.95, "slowest"] == "tt 125 C"
