import re
import tomllib

import pandas as pd
import pytest

from cellvtscale import fit, paths, samples

FILES = sorted(samples.FOLDER.glob("*/*/*.csv"))
# Every device configuration, whose locked limits name no cell library
CONFIGURATIONS = sorted(path.stem for path in (paths.ROOT / "signoff").glob("*.toml")
                        if not path.stem.endswith(".limits")
                        and "[library]" not in (path.parent / f"{path.stem}.limits.toml").read_text())


def _name(path):
    return str(path.relative_to(samples.FOLDER))


# COMMITTED SAMPLES
def test_readme_lists_every_sample():
    listed = re.findall(r"^\| (\S+\.csv) \|", (samples.FOLDER / "README.md").read_text(), re.M)
    assert FILES
    assert sorted(listed) == sorted(_name(path) for path in FILES)


@pytest.mark.parametrize("path", FILES, ids=_name)
def test_sample_loads_with_the_columns_of_the_writer(path):
    kit, process, flavour = path.parent.parent.name, path.parent.name, path.stem
    assert list(pd.read_csv(path).columns) == fit.COLUMNS
    model = fit.load_model(kit, process, flavour, path)
    assert (model.kit, model.process, model.flavour) == (kit, process, flavour)


def test_rebuilt_entries_name_every_sample_and_its_own_table():
    entries = []
    for name in CONFIGURATIONS:
        with open(paths.ROOT / "signoff" / f"{name}.toml", "rb") as stream:
            entries += [(name, entry) for entry in tomllib.load(stream).get("rebuilt", [])]
    committed = [entry["committed"] for _, entry in entries]
    assert sorted(committed) == sorted(f"samples/{_name(path)}" for path in FILES)
    for name, entry in entries:
        kit, process, flavour = entry["committed"].removesuffix(".csv").split("/")[1:]
        assert entry["built"] == f"build/signoff/{name}/spec/fo4/{process}/{kit}/{process}/fit/{flavour}.csv"


# COMPARISON WITH THE TABLES JUST WRITTEN
def committed(table, tmp_path, names):
    """The samples folder with the table just written committed under each name of sky130 tt, and the table."""
    folder = tmp_path / "samples"
    written = fit.write_table(table)
    (folder / "sky130" / "tt").mkdir(parents=True)
    for name in names:
        (folder / "sky130" / "tt" / f"{name}.csv").write_bytes(written.read_bytes())
    return folder, written


def test_stale_finds_a_changed_number_and_a_missing_table(table, tmp_path):
    folder, written = committed(table, tmp_path, ["svt"])
    sample = folder / "sky130" / "tt" / "svt.csv"
    assert samples.stale("sky130", "tt", ["svt"], folder) == ([sample], [])
    sample.write_text(written.read_text().replace("0.975", "0.976", 1))
    missing = folder / "sky130" / "tt" / "lvt.csv"
    missing.write_bytes(written.read_bytes())
    assert samples.stale("sky130", "tt", ["svt", "lvt"], folder) == ([missing, sample], [missing, sample])


def test_stale_reads_only_the_samples_of_the_benchs_flavours(table, tmp_path):
    # The hv sample beside the base ones has no table in a bench of the base flavours, and is none of its business.
    folder, _ = committed(table, tmp_path, ["svt", "hv"])
    sample, other = folder / "sky130" / "tt" / "svt.csv", folder / "sky130" / "tt" / "hv.csv"
    assert samples.stale("sky130", "tt", ["svt"], folder) == ([sample], [])
    assert samples.stale("sky130", "tt", ["svt", "hv"], folder) == ([other, sample], [other])
