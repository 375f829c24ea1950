import pytest

from cellvtscale import kits, points

GOOD = """[temperatures]
training = [-40, 25, 125]
held_out = [55]

[kit.sky130]
training_supplies = [1.40, 1.80]
held_out_supplies = [1.60]
"""


# OPERATING POINTS
def test_sky130_points_of_the_specification():
    spec = points.load("sky130")
    assert len(spec.training) == 25
    assert len(spec.held_out) == 47
    assert not set(spec.training) & set(spec.held_out)
    assert spec.top_supply == 1.95


def test_held_out_points_of_a_small_specification(tmp_path):
    path = tmp_path / "points.toml"
    path.write_text(GOOD)
    spec = points.load("sky130", path)
    assert spec.training == [points.Point(temp, vdd) for temp in (-40, 25, 125) for vdd in (1.40, 1.80)]
    assert spec.held_out == sorted([points.Point(temp, 1.60) for temp in (-40, 25, 55, 125)]
                                   + [points.Point(55, vdd) for vdd in (1.40, 1.80)])


def test_missing_specification_fails(tmp_path):
    with pytest.raises(points.SpecificationError, match="missing"):
        points.load("sky130", tmp_path / "points.toml")


def test_malformed_specification_fails(tmp_path):
    path = tmp_path / "points.toml"
    path.write_text(GOOD.replace("held_out = [55]", "held_out = [55"))
    with pytest.raises(points.SpecificationError, match="points.toml"):
        points.load("sky130", path)


def test_specification_without_the_kit_table_fails(tmp_path):
    path = tmp_path / "points.toml"
    path.write_text(GOOD.split("[kit.sky130]")[0])
    with pytest.raises(points.SpecificationError, match=r"no \[kit.sky130\] table"):
        points.load("sky130", path)


def test_specification_has_no_table_for_nokit():
    with pytest.raises(points.SpecificationError, match=r"no \[kit.nokit\] table"):
        points.load("nokit")


@pytest.mark.parametrize("edit, word", [
    (("held_out = [55]", "held_out = [25]"), "both training and held out"),
    (("held_out_supplies = [1.60]", "held_out_supplies = [1.80]"), "both training and held out"),
    (("training_supplies = [1.40, 1.80]", "training_supplies = [1.40, \"1.80\"]"), "not a number"),
    (("training_supplies = [1.40, 1.80]", "training_supplies = [1.40, 1.40]"), "repeats"),
    (("training_supplies = [1.40, 1.80]", "training_supplies = [0.0, 1.80]"), "zero or less"),
])
def test_inconsistent_specification_fails(tmp_path, edit, word):
    path = tmp_path / "points.toml"
    path.write_text(GOOD.replace(*edit))
    with pytest.raises(points.SpecificationError, match=word):
        points.load("sky130", path)


# KITS
def test_unknown_kit_fails():
    with pytest.raises(kits.UnknownName, match="unknown kit 'nokit'"):
        kits.kit("nokit")


def test_unknown_flavour_of_sky130_fails():
    with pytest.raises(kits.UnknownName, match="no flavour 'noflavour'"):
        kits.kit("sky130").flavour("noflavour")


def test_unknown_process_of_sky130_fails():
    with pytest.raises(kits.UnknownName, match="no process 'noprocess'"):
        kits.kit("sky130").check_process("noprocess")


def test_signoff_header_serves_only_its_own_process(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "corner.spice"))
    monkeypatch.setenv("SIGNOFF_PROCESS", "tt")
    assert kits.kit("sky130").model_lines("tt") == [f".include {tmp_path / 'corner.spice'}"]
    with pytest.raises(kits.UnknownName, match="can't serve process 'ss'"):
        kits.kit("sky130").model_lines("ss")


def test_models_need_pdk_root(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(kits.UnknownName, match="PDK_ROOT"):
        kits.kit("sky130").model_lines("tt")
