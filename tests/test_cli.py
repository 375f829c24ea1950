import pytest

from cellvtscale import cli, paths, pending

PREDICT = ["predict", "--kit", "sky130", "--process", "tt", "--flavour", "svt", "--vdd", "1.47", "--temp", "105"]


@pytest.fixture
def written(table):
    path = paths.build_root() / "sky130" / "tt" / "fit" / "svt.csv"
    path.parent.mkdir(parents=True)
    table.to_csv(path, index=False)
    return path


# PREDICT
def test_predict_prints_three_figures(written, capsys):
    assert cli.main(PREDICT) == 0
    lines = capsys.readouterr().out.splitlines()
    assert [line.split(" = ")[0] for line in lines] == ["chain", "tphl_sum", "tplh_sum"]
    figures = {name: float(value) for name, value in (line.split(" = ") for line in lines)}
    # The coupled law by hand at 1.47 V and 105 C, as in test_fit
    tphl = 5 * 1.403000e-10
    tplh = 5 * 1.128609e-10
    assert figures["tphl_sum"] == pytest.approx(tphl, rel=1e-6)
    assert figures["tplh_sum"] == pytest.approx(tplh, rel=1e-6)
    assert figures["chain"] == pytest.approx(tphl + tplh, rel=1e-6)


def test_predict_takes_the_process_from_signoff(written, capsys, monkeypatch):
    monkeypatch.setenv("SIGNOFF_PROCESS", "tt")
    arguments = PREDICT[:3] + PREDICT[5:]
    assert cli.main(arguments) == 0
    assert len(capsys.readouterr().out.splitlines()) == 3


def test_predict_names_the_row_of_an_unpublished_flavour(written, capsys, monkeypatch, tmp_path):
    listing = tmp_path / "pending"
    listing.write_text("fit:sky130:svt:tt  1.20 of allowance: tpLH sum at 1.40 V and -20 C is 6.0 % short\n")
    monkeypatch.setattr(pending, "PENDING", listing)
    assert cli.main(PREDICT) == 0
    printed = capsys.readouterr()
    assert len(printed.out.splitlines()) == 3
    assert "unpublished" in printed.err
    assert "fit:sky130:svt:tt" in printed.err
    assert "1.20 of allowance: tpLH sum at 1.40 V and -20 C is 6.0 % short" in printed.err


def test_predict_of_a_published_flavour_prints_no_note(written, capsys, monkeypatch, tmp_path):
    listing = tmp_path / "pending"
    listing.write_text("fit:sky130:hvt:tt  1.32 of allowance\nfit:sky130:svt:ss  held back at ss only\n")
    monkeypatch.setattr(pending, "PENDING", listing)
    assert cli.main(PREDICT) == 0
    printed = capsys.readouterr()
    assert len(printed.out.splitlines()) == 3
    assert printed.err == ""


# FAILURES
def test_predict_with_nokit_fails(capsys):
    assert cli.main(["predict", "--kit", "nokit", "--flavour", "svt", "--vdd", "1.47", "--temp", "105"]) == 1
    printed = capsys.readouterr()
    assert printed.out == ""
    assert "unknown kit 'nokit'" in printed.err


def test_predict_without_a_table_fails(capsys):
    assert cli.main(PREDICT) == 1
    assert "no look-up table" in capsys.readouterr().err


def test_predict_outside_the_table_fails(written, capsys):
    assert cli.main(PREDICT[:-1] + ["150"]) == 1
    printed = capsys.readouterr()
    assert printed.out == ""
    assert "not extrapolated" in printed.err


def test_predict_takes_one_flavour(capsys):
    with pytest.raises(SystemExit):
        cli.main(PREDICT + ["--flavour", "lvt"])
    assert "one flavour" in capsys.readouterr().err


# CONFIGURATIONS
def _arguments(argv):
    return cli.parser().parse_args(argv)


def test_a_library_stands_for_its_full_configurations():
    arguments = _arguments(["liberty", "--library", "asap7", "--configuration", "sky130hd_sample_target"])
    assert cli._configurations(arguments) == ["sky130hd_sample_target", "asap7_cells"]
    arguments = _arguments(["liberty", "--library", "sky130hd", "--configuration", "sky130hd_cells"])
    assert cli._configurations(arguments) == ["sky130hd_cells", "sky130hd_corners"]


@pytest.mark.parametrize("argv, message", [(["liberty"], "name a cell configuration"),
                                           (["liberty", "--library", "nokit"], "unknown library 'nokit'")])
def test_a_build_without_a_known_configuration_fails(argv, message, capsys):
    assert cli.main(argv) == 1
    assert message in capsys.readouterr().err


def test_the_device_flavours_default_to_the_base_flavours(monkeypatch):
    import dataclasses

    from cellvtscale import kits

    widened = dataclasses.replace(kits.KITS["sky130"], flavours={**kits.KITS["sky130"].flavours, "nokit": None})
    monkeypatch.setitem(kits.KITS, "sky130", widened)
    assert cli._flavours(_arguments(["bench", "--kit", "sky130"])) == ["svt", "lvt", "hvt"]
    assert cli._flavours(_arguments(["inversion", "--kit", "sky130", "--flavour", "lvt"])) == ["lvt"]


@pytest.mark.parametrize("name, extra", [("sky130_devices", []), ("asap7_devices", []), ("asap7_corners", []),
                                         ("sg13g2_devices", []), ("sky130_hv_devices", ["hv"]),
                                         ("sg13g2_hv_devices", ["hv"])])
def test_each_device_configuration_names_its_flavours(name, extra):
    import shlex
    import tomllib

    from cellvtscale import kits

    configuration = tomllib.loads((paths.ROOT / "signoff" / f"{name}.toml").read_text())
    kit = tomllib.loads((paths.ROOT / "signoff" / f"{name}.limits.toml").read_text())["kit"]
    # The mixed fingers and the short-circuit split name their devices in their own studies.
    for bench in configuration["bench"]:
        words = shlex.split(bench["command"])
        if bench["name"] in ("fo4", "inversion"):
            named = [words[index + 1] for index, word in enumerate(words) if word == "--flavour"]
            assert named == [*extra, *kits.kit(kit).base_flavours], bench["name"]


def test_the_bench_prints_the_between_figure_over_the_published_flavours(monkeypatch, capsys):
    import types

    import pandas as pd

    from cellvtscale import fo4, samples

    found = types.SimpleNamespace(kit="asap7", beta=1.5, failures={}, spread=pd.DataFrame(
        columns=["flavour", "input", "mean", "min", "max", "count"]))
    result = fo4.Devices(found, pd.DataFrame(), {"R": 0.5, "L": 0.6, "SL": 0.7}, ["R", "SL"],
                         pd.DataFrame(columns=["flavour"]), pd.DataFrame(), {"R": 0.9, "L": 1.2, "SL": 0.95})
    monkeypatch.setattr(fo4, "devices", lambda kit, process, flavours, between: result)
    monkeypatch.setattr(samples, "stale", lambda kit, process, flavours: ([], []))
    assert cli.main(["bench", "--kit", "asap7", "--process", "ff", "--flavour", "R", "--flavour", "L", "--flavour", "SL",
                     "--between"]) == 0
    printed = capsys.readouterr().out
    assert "L_between_ratio = 1.2000" in printed
    # L is held back, so the worst between the supplies is SL's.
    assert "between_worst_ratio = 0.9500" in printed and "worst_error_ratio = 0.7000" in printed


def test_ci_names_its_configurations_in_a_fixed_list():
    text = (paths.ROOT / ".ci" / "run").read_text()
    line = next(line for line in text.splitlines() if line.startswith("CI_CONFIGURATIONS="))
    names = line.split("=", 1)[1].strip('"').split()
    assert names == ["sky130_devices", "asap7_devices", "sg13g2_devices", "sky130hd_sample_shipped",
                     "sky130hd_sample_target", "sky130hdll_sample", "asap7_sample"]
    assert "*" not in line


# SUMMARY OF THE RUN
def test_the_summary_names_each_output_and_its_headline(monkeypatch):
    import types

    import pandas

    from cellvtscale import mixvt

    monkeypatch.setattr(mixvt, "worst", lambda matches: types.SimpleNamespace(ratio=max(matches)))
    # Outside signoff the run writes under the project's build folder, and the summary names its files from there.
    monkeypatch.delenv("SIGNOFF_DIR")
    devices = types.SimpleNamespace(ratios={"svt": 0.41, "hvt": 1.32}, published=["svt"])
    inversions = {"svt": types.SimpleNamespace(row={"direct_V": 1.7021, "fit_V": 1.6903, "extrapolated": False}),
                  "hvt": types.SimpleNamespace(row={"direct_V": None, "fit_V": 2.01, "extrapolated": True})}
    mixed = types.SimpleNamespace(matches=[0.5, 0.795])
    shares = pandas.DataFrame({"slew_factor": [1, 1, 4], "measured_reduction": [0.2, 0.4, 0.7]})
    rows = [{"library": "sky130hd", "corner": "tt_025C_1v50", "cell": "sky130_fd_sc_hd__fa_2", "offgrid_worst_ratio": 0.211}]
    lines = cli.summary("sky130", "tt", devices, inversions, mixed, shares, rows)
    assert "build/sky130/tt/fit/svt.csv: svt worst held-out ratio 0.410 of the allowance" in lines
    assert "build/sky130/tt/fit/hvt.csv: hvt worst held-out ratio 1.320 of the allowance, not published by signoff/pending" in lines
    assert "build/sky130/tt/inversion.csv: svt inversion supply direct 1.7021 V, fitted 1.6903 V" in lines
    assert "build/sky130/tt/inversion.csv: hvt inversion supply direct none, fitted 2.0100 V (extrapolated)" in lines
    assert "build/sky130/tt/mixvt/report.csv: mixed fingers, worst ratio 0.795 of the allowance" in lines
    assert "build/sky130/tt/shortcircuit.csv: short-circuit energy from lvt to hvt reduced by 30.0 % at 1x the chain's ramps" in lines
    assert "build/sky130/tt/shortcircuit.csv: short-circuit energy from lvt to hvt reduced by 70.0 % at 4x the chain's ramps" in lines
    assert "build/lib/sky130hd/tt_025C_1v50/sky130_fd_sc_hd__fa_2.lib: off-grid worst 0.211 of the allowance" in lines
