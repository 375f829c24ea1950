import pandas as pd
import pytest

from cellvtscale import fit, paths, spice

TEMPERATURES = (-40.0, 0.0, 25.0, 85.0, 125.0)
BETA = 1.6

# Known look-up table. Every K entry differs, so a wrong interval or share shows.
KNOWN = {
    "n": {"vt0": 0.80, "kvt": -0.0005, "lowering_V_per_V": 0.05, "alpha": 1.5, "k": (3.0e-11, 3.2e-11, 3.5e-11, 3.9e-11, 4.4e-11)},
    "p": {"vt0": 0.70, "kvt": -0.0015, "lowering_V_per_V": 0.10, "alpha": 1.3, "k": (3.6e-11, 3.9e-11, 4.1e-11, 4.6e-11, 5.2e-11)},
}


def _refuse_ngspice(*arguments, **keywords):
    raise AssertionError("a unit test tried to start ngspice")


# ISOLATION
@pytest.fixture(autouse=True)
def isolated(tmp_path, monkeypatch):
    """Each test writes only under its own tmp folder and never starts ngspice."""
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "build"))
    for name in ("SIGNOFF_PROCESS", "SIGNOFF_HEADER"):
        monkeypatch.delenv(name, raising=False)
    monkeypatch.setattr(paths, "cache_root", lambda: tmp_path / "cache")
    monkeypatch.setattr(paths, "slots_root", lambda: tmp_path / "slots")
    monkeypatch.setattr(spice, "_simulate", _refuse_ngspice)
    monkeypatch.setattr(spice, "ngspice_version", _refuse_ngspice)
    return tmp_path


# LOOK-UP TABLE
@pytest.fixture
def table():
    rows = []
    for polarity, known in KNOWN.items():
        for temp, k in zip(TEMPERATURES, known["k"]):
            rows.append({"kit": "sky130", "process": "tt", "flavour": "svt", "polarity": polarity, "temp_C": temp,
                         "vt_V": known["vt0"] + known["kvt"] * (temp - 25), "vt_sweep_V": known["vt0"],
                         "lowering_V_per_V": known["lowering_V_per_V"], "vt_saturation_V": known["vt0"] + 0.1, "window_low_V": 0.975,
                         "alpha": known["alpha"], "alpha_sweep": known["alpha"], "k_s": k,
                         "kvt_V_per_K": known["kvt"], "beta": BETA, "fit_rms_pct": 1.0, "run": "runs/unit"})
    return pd.DataFrame(rows, columns=fit.COLUMNS)
