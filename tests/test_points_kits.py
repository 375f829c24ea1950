import os

import pytest

from cellvtscale import fo4, kits, points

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


def test_between_points_lie_midway_between_neighbouring_supplies_at_the_temperature_ends():
    spec = points.load("asap7")
    # 0.45 0.49 0.53 0.57 0.61 0.65 0.70 0.75 0.80 V, training and held out together
    middles = (0.47, 0.51, 0.55, 0.59, 0.63, 0.675, 0.725, 0.775)
    assert spec.between == [points.Point(temp, vdd) for temp in (-40, 125) for vdd in middles]
    assert not set(spec.between) & (set(spec.training) | set(spec.held_out))


def test_between_points_of_a_small_specification(tmp_path):
    path = tmp_path / "points.toml"
    path.write_text(GOOD)
    assert points.load("sky130", path).between == [points.Point(temp, vdd) for temp in (-40, 125) for vdd in (1.50, 1.70)]


HV = GOOD + """
[kit.sky130.flavour.hv]
training_supplies = [2.70, 3.60]
held_out_supplies = [3.15]
"""


@pytest.mark.parametrize("kit, top, low", [("sky130", 3.95, 2.70), ("ihp-sg13g2", 3.60, 2.70)])
def test_the_hv_flavour_takes_its_own_supplies_of_the_specification(kit, top, low):
    spec = points.load(kit, flavour="hv")
    assert (spec.top_supply, min(spec.training_supplies)) == (top, low)
    assert spec.training_temperatures == points.load(kit).training_temperatures
    assert len(spec.training) == 25 and len(spec.held_out) == 47


def test_a_flavour_without_a_table_takes_the_kits_supplies(tmp_path):
    path = tmp_path / "points.toml"
    path.write_text(HV)
    assert points.load("sky130", path, flavour="svt").training_supplies == (1.40, 1.80)
    hv = points.load("sky130", path, flavour="hv")
    assert (hv.training_supplies, hv.held_out_supplies) == ((2.70, 3.60), (3.15,))


@pytest.mark.parametrize("edit, word", [
    (("held_out_supplies = [3.15]", "held_out_supplies = [3.60]"), "kit.sky130.flavour.hv] has a supply that is both"),
    (("training_supplies = [2.70, 3.60]", "training_supplies = [2.70, 0.0]"), "flavour.hv] has a supply of zero"),
    (("training_supplies = [2.70, 3.60]", 'training_supplies = ["2.70"]'), r"flavour.hv\]: training_supplies holds"),
])
def test_a_garbled_flavour_table_fails(tmp_path, edit, word):
    path = tmp_path / "points.toml"
    path.write_text(HV.replace(*edit))
    with pytest.raises(points.SpecificationError, match=word):
        points.load("sky130", path, flavour="hv")


def test_a_flavour_key_that_is_no_table_fails(tmp_path):
    path = tmp_path / "points.toml"
    path.write_text(GOOD + "flavour = 3\n")
    with pytest.raises(points.SpecificationError, match=r"\[kit.sky130.flavour\] must hold one table a flavour"):
        points.load("sky130", path, flavour="hv")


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


# KIT ENTRIES
@pytest.mark.parametrize("kit, process, line", [
    ("sky130", "tt", ".lib {root}/sky130A/libs.tech/combined/sky130.lib.spice tt"),
    ("sky130", "ss", ".lib {root}/sky130A/libs.tech/combined/sky130.lib.spice ss"),
    ("asap7", "tt", ".include {root}/asap7/models/ngspice/7nm_TT.pm"),
    ("asap7", "ff", ".include {root}/asap7/models/ngspice/7nm_FF.pm"),
    ("asap7", "ss", ".include {root}/asap7/models/ngspice/7nm_SS.pm"),
    ("ihp-sg13g2", "tt", ".lib {root}/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt"),
])
def test_chain_deck_of_each_kit_loads_the_model_file_of_its_process(kit, process, line):
    entry = kits.kit(kit)
    flavour = entry.base_flavours[0]
    deck = fo4.chain_deck(kit, process, flavour, "unit", [points.Point(25.0, entry.nominal_vdd)], [fo4.Window(1e-11)])
    root = os.environ["PDK_ROOT"]
    assert line.format(root=root) in deck.text.split("\n")
    assert len([row for row in deck.text.split("\n") if row.startswith((".lib ", ".include "))]) == 1


@pytest.mark.parametrize("kit, hv, lines", [
    ("sky130", "xn out in vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5", 1),
    ("ihp-sg13g2", "xn out in vss vss sg13_hv_nmos w=6e-07 l=4.5e-07", 2),
])
def test_the_hv_chain_deck_sizes_its_devices_and_loads_their_models(kit, hv, lines):
    deck = fo4.chain_deck(kit, "tt", "hv", "unit", [points.Point(25.0, 3.3)], [fo4.Window(1e-10)])
    assert hv in deck.text
    loaded = [row for row in deck.text.split("\n") if row.startswith((".lib ", ".include "))]
    assert len(loaded) == lines
    if kit == "ihp-sg13g2":
        assert loaded[1] == f".lib {os.environ['PDK_ROOT']}/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_tt"


def test_the_hv_flavour_is_no_base_flavour_and_carries_its_own_figures():
    for name in ("sky130", "ihp-sg13g2"):
        entry = kits.kit(name)
        assert "hv" in entry.flavours and "hv" not in entry.base_flavours
        assert entry.nominal("hv") == 3.3 and entry.nominal(entry.base_flavours[0]) == entry.nominal_vdd
        assert entry.stage_capacitance("hv") > entry.stage_capacitance(entry.base_flavours[0]) == entry.window_capacitance
        assert entry.sampled("tt") == (*entry.base_flavours, "hv") and entry.sampled("ss") == entry.base_flavours


def test_the_hv_limits_give_the_flavours_nominal_supply():
    import tomllib
    for name, kit in (("sky130_hv_devices", "sky130"), ("sg13g2_hv_devices", "ihp-sg13g2")):
        with open(os.path.join(os.path.dirname(points.SPECIFICATION), "..", "signoff", f"{name}.limits.toml"), "rb") as stream:
            (corner,) = tomllib.load(stream)["corner"]
        assert corner["vdd"] == kits.kit(kit).nominal("hv")


def test_a_window_from_a_sweep_of_two_flavours_fails():
    import pandas as pd
    rows = pd.DataFrame({"flavour": ["svt", "hv"] * 2, "polarity": ["n", "n", "p", "p"], "temp_C": 25.0,
                         "bias": "diode", "vgs_V": 1.0, "id_A": 1e-4})
    with pytest.raises(Exception, match="holds the flavours hv, svt, not one"):
        fo4.window("sky130", rows, points.Point(25.0, 1.0))


@pytest.mark.parametrize("kit, process", [("asap7", "sf"), ("asap7", "fs"), ("ihp-sg13g2", "noprocess")])
def test_a_process_the_kit_lacks_fails(kit, process):
    with pytest.raises(kits.UnknownName, match=f"kit {kit} has no process '{process}'"):
        fo4.chain_deck(kit, process, kits.kit(kit).base_flavours[0], "unit", [points.Point(25.0, 1.0)], [fo4.Window(1e-11)])


def test_nokit_has_no_deck():
    with pytest.raises(kits.UnknownName, match="unknown kit 'nokit'"):
        fo4.chain_deck("nokit", "tt", "svt", "unit", [points.Point(25.0, 1.0)], [fo4.Window(1e-11)])


def test_asap7_devices_are_osdi_instances_sized_by_fins():
    deck = fo4.chain_deck("asap7", "tt", "SL", "unit", [points.Point(25.0, 0.7)], [fo4.Window(1e-11)])
    assert "Nn out in vss vss nmos_slvt l=2e-08 nfin=3" in deck.text
    assert "Np out in vdd vdd pmos_slvt l=2e-08 nfin=3" in deck.text
    # ngspice expands $PDK_ROOT, as in the IHP kit's own .spiceinit.
    assert deck.spiceinit == ("osdi '$PDK_ROOT/asap7/models/osdi/bsimcmg.osdi'",)


def test_ihp_deck_takes_the_kit_spiceinit_and_sets_pdk():
    deck = fo4.chain_deck("ihp-sg13g2", "tt", "lv", "unit", [points.Point(25.0, 1.2)], [fo4.Window(1e-10)])
    assert "xn out in vss vss sg13_lv_nmos w=7.4e-07 l=1.3e-07" in deck.text
    assert "xp out in vdd vdd sg13_lv_pmos w=1.12e-06 l=1.3e-07" in deck.text
    assert any(line.startswith("osdi") and "psp103.osdi" in line for line in deck.spiceinit)
    assert deck.environment == {"PDK": "ihp-sg13g2"}


def test_kit_spiceinit_must_exist(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(kits.UnknownName, match="no .spiceinit at"):
        kits.kit("ihp-sg13g2").spiceinit_lines()


def test_model_file_must_exist(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(kits.UnknownName, match="no model file at .*7nm_FF.pm"):
        kits.kit("asap7").model_lines("ff")
