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
    listing.write_text("fit:sky130:hvt  1.32 of allowance\nfit:sky130:svt:ss  held back at ss only\n")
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
