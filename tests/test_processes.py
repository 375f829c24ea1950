import os

import pandas as pd
import pytest

from cellvtscale import fit, kits, spice, sweep

# The real runner, taken before the isolation fixture replaces it.
SIMULATE, NGSPICE_VERSION = spice._simulate, spice.ngspice_version
TEMPERATURE = 25.0
CURRENTS = [f"i(vmeter_{bias}_{polarity})" for polarity in sweep.POLARITIES for bias in sweep.BIASES]
# A deck that loads tt at both processes gives the same current to the last digit. The smallest shift measured at
# the nominal supply is 14 %, on the sky130 ss p device.
SHIFT = 0.05

# KITS AND PROCESSES
# The second process of each kit, the model line of each process under PDK_ROOT, and whether the second process
# drives more than tt. The lines are written out here, so a kit entry that names the wrong file or section fails.
CASES = [
    pytest.param("sky130", "ss", {"tt": ".lib {root}/sky130A/libs.tech/combined/sky130.lib.spice tt",
                                  "ss": ".lib {root}/sky130A/libs.tech/combined/sky130.lib.spice ss"},
                 False, id="sky130"),
    pytest.param("asap7", "ff", {"tt": ".include {root}/asap7/models/ngspice/7nm_TT.pm",
                                 "ff": ".include {root}/asap7/models/ngspice/7nm_FF.pm"},
                 True, id="asap7"),
    pytest.param("ihp-sg13g2", "ss", {"tt": ".lib {root}/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt",
                                      "ss": ".lib {root}/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_ss"},
                 False, id="ihp-sg13g2"),
]


# The run cache stays in tmp, so each process is simulated afresh.
@pytest.fixture
def real_ngspice(monkeypatch):
    monkeypatch.setattr(spice, "_simulate", SIMULATE)
    monkeypatch.setattr(spice, "ngspice_version", NGSPICE_VERSION)


# ONE POINT OF THE SWEEP
def point_deck(kit, process):
    """The sweep deck of the kit's first base flavour cut to one temperature and one supply. Its DC sweep takes a
    single step from 0 to the nominal supply."""
    entry = kits.kit(kit)
    flavour = entry.base_flavours[0]
    devices = {polarity: entry.flavour(flavour).device(polarity) for polarity in sweep.POLARITIES}
    vdd = entry.nominal_vdd
    text = spice.render("iv_sweep.sp.j2", kit=kit, process=process, flavour=flavour, models=entry.model_lines(process),
                        linear_vds=fit.LINEAR_VDS, supplies=[vdd], devices=devices, currents=CURRENTS,
                        temperatures=[f"{TEMPERATURE:g}"], top=f"{vdd:g}", step=vdd, file=sweep._file)
    return spice.Deck("processes", f"{kit}-{process}-{flavour}", text, {sweep._file(0, 0): ("v-sweep", *CURRENTS)},
                      (TEMPERATURE,), entry.spiceinit_lines(), entry.environment)


def measure_point(vdd):
    def measured(vectors, deck_path):
        table = vectors[sweep._file(0, 0)]
        if abs(table.column("v-sweep")[-1] - vdd) > 1e-9:
            raise spice.MeasurementError(f"the sweep ends off {vdd:g} V; see {deck_path}")
        # Drain current flows into the n device and out of the p device.
        return pd.DataFrame([{"polarity": polarity, "bias": bias,
                              "id_A": table.column(f"i(vmeter_{bias}_{polarity})")[-1] * (1 if polarity == "n" else -1)}
                             for polarity in sweep.POLARITIES for bias in sweep.BIASES])

    return measured


def model_lines(text):
    return [line for line in text.split("\n") if line.lower().startswith((".lib ", ".include ", ".inc "))]


@pytest.mark.usefixtures("real_ngspice")
@pytest.mark.parametrize("kit, other, lines, faster", CASES)
def test_one_sweep_point_loads_each_process_and_drives_its_way(kit, other, lines, faster):
    entry = kits.kit(kit)
    saturation = {}
    for process in ("tt", other):
        deck = point_deck(kit, process)
        measured = spice.run(deck, measure_point(entry.nominal_vdd))
        ran = model_lines(deck.path.read_text())
        assert ran == [lines[process].format(root=os.environ["PDK_ROOT"])]
        assert model_lines(sweep.deck(kit, process, entry.base_flavours[0]).text) == ran
        saturation[process] = measured[measured.bias == "saturation"].set_index("polarity").id_A
        assert (saturation[process] > 0).all(), f"{kit} {process} conducts no forward current at {entry.nominal_vdd} V"

    ratios = saturation[other] / saturation["tt"]
    for polarity, ratio in ratios.items():
        shown = f"{kit} {polarity}: {saturation[other][polarity]:.4g} A at {other}, {saturation['tt'][polarity]:.4g} A at tt"
        if faster:
            assert ratio > 1 + SHIFT, shown
        else:
            assert ratio < 1 - SHIFT, shown


# REFUSED NAMES
def test_a_process_the_kit_lacks_is_refused():
    with pytest.raises(kits.UnknownName, match="kit asap7 has no process 'sf'; it has tt, ff, ss"):
        sweep.deck("asap7", "sf", "R")


def test_nokit_has_no_sweep_deck():
    with pytest.raises(kits.UnknownName, match="unknown kit 'nokit'"):
        sweep.deck("nokit", "tt", "svt")
