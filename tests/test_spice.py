import dataclasses
import fcntl
import os
import subprocess
import sys

import numpy as np
import pandas as pd
import pytest

from cellvtscale import paths, spice, workers

COLUMNS = ("time", "v(a)")
# The real runner, taken before the isolation fixture replaces it.
SIMULATE = spice._simulate


# READ WRDATA
def test_read_wrdata_reads_the_columns_asked_for(tmp_path):
    path = tmp_path / "out.txt"
    path.write_text(" time v(a)\n 0.0 0.0\n 1e-12 0.9\n 2e-12 1.8\n")
    table = spice.read_wrdata(path, COLUMNS, tmp_path / "deck.sp")
    assert table.column("v(a)") == pytest.approx([0.0, 0.9, 1.8])


def test_read_wrdata_on_a_missing_file(tmp_path):
    with pytest.raises(spice.SimulationError, match="wrote no out.txt"):
        spice.read_wrdata(tmp_path / "out.txt", COLUMNS, tmp_path / "deck.sp")


def test_read_wrdata_on_a_garbled_number(tmp_path):
    path = tmp_path / "out.txt"
    path.write_text(" time v(a)\n 0.0 0.0\n 1e-12 0.9x\n")
    with pytest.raises(spice.MeasurementError, match="not numbers"):
        spice.read_wrdata(path, COLUMNS, tmp_path / "deck.sp")


def test_read_wrdata_on_wrong_column_names(tmp_path):
    path = tmp_path / "out.txt"
    path.write_text(" time v(b)\n 0.0 0.0\n 1e-12 0.9\n")
    with pytest.raises(spice.MeasurementError, match="columns"):
        spice.read_wrdata(path, COLUMNS, tmp_path / "deck.sp")


# READ MEASUREMENTS
def test_read_measures_reads_each_printed_value(tmp_path):
    path = tmp_path / "chain.meas"
    path.write_text("p0_t50_n0 = 3.888339000000e-10\np0_t50_n1 = 5.112724000000e-10\n")
    table = spice.read_measures(path, tmp_path / "deck.sp")
    assert table.columns == ("p0_t50_n0", "p0_t50_n1")
    assert table.column("p0_t50_n1")[0] == pytest.approx(5.112724e-10, rel=1e-12)


@pytest.mark.parametrize("line", ["p0_t50_n1 = 5.11e-10x", "p0_t50_n1 5.11e-10", "p0_t50_n1 = nan",
                                  "Error: measure  p0_t50_n1  when(WHEN) : out of interval"])
def test_read_measures_on_a_garbled_line(tmp_path, line):
    path = tmp_path / "chain.meas"
    path.write_text(f"p0_t50_n0 = 3.888339000000e-10\n{line}\n")
    with pytest.raises(spice.MeasurementError, match="chain.meas:2 is not a measurement"):
        spice.read_measures(path, tmp_path / "deck.sp")


def test_read_measures_on_a_repeated_name(tmp_path):
    path = tmp_path / "chain.meas"
    path.write_text("p0_t50_n0 = 3.8e-10\np0_t50_n0 = 3.9e-10\n")
    with pytest.raises(spice.MeasurementError, match="repeats p0_t50_n0"):
        spice.read_measures(path, tmp_path / "deck.sp")


@pytest.mark.parametrize("text", [None, "", "\n"])
def test_read_measures_when_every_measurement_failed(tmp_path, text):
    # ngspice's print writes nothing for a measurement that failed, so a run without any leaves no file.
    path = tmp_path / "chain.meas"
    if text is not None:
        path.write_text(text)
    with pytest.raises(spice.RunError, match="chain.meas"):
        spice.read_measures(path, tmp_path / "deck.sp")


def test_log_errors_leave_a_missed_crossing_to_the_study():
    log = ("Error: measure  p3_t50_n10  when(WHEN) : out of interval\n"
           " meas tran p3_t50_n10 when v(n10)=0.7 cross=1 failed!\n"
           "Warning from checkvalid: vector p3_t50_n10 is not available or has zero length.\n")
    assert spice.log_errors(log) == []


@pytest.mark.parametrize("line", ["Error: measure  p3_t50_n10  : no such vector v(n99)",
                                  "Error: measure  p0_energy  find(AT) : out of interval",
                                  "Error: unknown subckt: xstage1 n0 n1 vdd 0 inverter",
                                  "doAnalyses: TRAN:  Timestep too small; time = 1e-10",
                                  "Error: Transient op failed, timestep too small"])
def test_log_errors_keep_every_other_error(line):
    assert spice.log_errors(f"Circuit: * FO4 chain\n{line}\n") == [line]


# RUN CACHE
class Simulator:
    """Stands in for ngspice and counts its runs."""

    def __init__(self):
        self.runs = 0

    def __call__(self, deck):
        self.runs += 1
        return {"out.txt": spice.Table(COLUMNS, np.array([[0.0, 0.0], [1e-12, 0.9], [2e-12, 1.8]]))}


def measured(vectors, deck_path):
    return pd.DataFrame({"last_V": [vectors["out.txt"].column("v(a)")[-1]]})


def failed(vectors, deck_path):
    raise spice.MeasurementError(f"v(a) never settles; see {deck_path}")


def make_deck(include, option="reltol=1e-4", extra=""):
    text = (f"* cache unit deck\n.include {include}\nvdd a 0 1.8\n.option {option}\n"
            f".control\ntran 1e-12 2e-12\nwrdata {extra}out.txt v(a)\nquit\n.endc\n.end\n")
    return spice.Deck("cache_unit", "sky130-tt-svt", text, {"out.txt": COLUMNS}, (25.0,), ("set ngbehavior=hsa",))


@pytest.fixture
def simulator(monkeypatch):
    found = Simulator()
    monkeypatch.setattr(spice, "_simulate", found)
    monkeypatch.setattr(spice, "ngspice_version", lambda: "ngspice-unit")
    return found


@pytest.fixture
def include(tmp_path):
    path = tmp_path / "models" / "corner.spice"
    path.parent.mkdir()
    path.write_text(".param vth_shift=0.010\n")
    return path


def stored_entries():
    return sorted(paths.cache_root().rglob("*.npz"))


def test_same_deck_hits_the_cache(simulator, include):
    first = spice.run(make_deck(include), measured)
    second = spice.run(make_deck(include), measured)
    assert simulator.runs == 1
    assert len(stored_entries()) == 1
    assert (make_deck(include).folder / "cache.txt").is_file()
    assert second.last_V.tolist() == first.last_V.tolist() == [1.8]


def test_changed_include_content_misses_the_cache(simulator, include):
    before = spice.cache_key(make_deck(include))
    spice.run(make_deck(include), measured)
    include.write_text(".param vth_shift=0.020\n")
    assert spice.cache_key(make_deck(include)) != before
    spice.run(make_deck(include), measured)
    assert simulator.runs == 2


def test_changed_option_line_misses_the_cache(simulator, include):
    assert spice.cache_key(make_deck(include, "reltol=1e-5")) != spice.cache_key(make_deck(include))
    spice.run(make_deck(include), measured)
    spice.run(make_deck(include, "reltol=1e-5"), measured)
    assert simulator.runs == 2


def test_moved_run_folder_hits_the_cache(simulator, include, tmp_path, monkeypatch):
    spice.run(make_deck(include), measured)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "moved"))
    assert make_deck(include).folder.is_relative_to(tmp_path / "moved")
    result = spice.run(make_deck(include), measured)
    assert simulator.runs == 1
    assert result.last_V.tolist() == [1.8]


def test_deck_that_names_its_own_folder_hits_the_cache_when_moved(simulator, include, tmp_path, monkeypatch):
    keys = []
    for root in ("build", "moved"):
        monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / root))
        folder = make_deck(include).folder
        keys.append(spice.cache_key(make_deck(include, extra=f"{folder}/")))
    assert keys[0] == keys[1]


def stage(vectors, deck_path):
    return pd.DataFrame({"delay_s": [np.diff(vectors["chain.meas"].data[0])[0]]})


def test_measurement_table_comes_back_from_the_cache(simulator, include, monkeypatch):
    table = spice.Table(("p0_t50_n0", "p0_t50_n1"), np.array([[3.888339e-10, 5.112724e-10]]))
    monkeypatch.setattr(spice, "_simulate", lambda deck: {"chain.meas": table})
    first = spice.run(make_deck(include), stage)
    monkeypatch.setattr(spice, "_simulate", simulator)
    second = spice.run(make_deck(include), stage)
    assert simulator.runs == 0
    assert second.delay_s.tolist() == first.delay_s.tolist() == pytest.approx([5.112724e-10 - 3.888339e-10])


def test_failed_run_is_never_stored(simulator, include):
    with pytest.raises(spice.MeasurementError, match="never settles"):
        spice.run(make_deck(include), failed)
    assert stored_entries() == []
    spice.run(make_deck(include), measured)
    assert simulator.runs == 2
    assert len(stored_entries()) == 1


# CLAIMS
def claims():
    return sorted(paths.cache_root().rglob("*.claim"))


def test_a_key_is_claimed_once_and_released_after_the_run(simulator, include):
    key = spice.cache_key(make_deck(include))
    assert spice._claim(key)
    assert not spice._claim(key)
    spice._claim_file(key).unlink()
    spice.run(make_deck(include), measured)
    assert claims() == []


def test_a_failed_run_releases_its_claim(simulator, include):
    with pytest.raises(spice.MeasurementError, match="never settles"):
        spice.run(make_deck(include), failed)
    assert claims() == []


def test_a_waiter_takes_the_entry_that_the_holder_stores(simulator, include, monkeypatch):
    deck = make_deck(include)
    key = spice.cache_key(deck)
    # This process holds the claim, as a second bench would see the first one do.
    assert spice._claim(key)
    entry = {"out.txt": spice.Table(COLUMNS, np.array([[0.0, 0.0], [1e-12, 0.9], [2e-12, 1.8]]))}
    polls = []

    def sleep(seconds):
        polls.append(seconds)
        if len(polls) == 3:
            spice._store(key, entry)

    monkeypatch.setattr(spice.time, "sleep", sleep)
    result = spice.run(deck, measured)
    assert simulator.runs == 0 and len(polls) == 3
    assert result.last_V[0] == pytest.approx(1.8)


def test_a_waiter_runs_the_deck_when_the_holder_is_gone(simulator, include, monkeypatch):
    deck = make_deck(include)
    key = spice.cache_key(deck)
    finished = subprocess.Popen(["true"])
    finished.wait()
    spice._claim_file(key).parent.mkdir(parents=True, exist_ok=True)
    spice._claim_file(key).write_text(str(finished.pid))
    monkeypatch.setattr(spice.time, "sleep", lambda seconds: pytest.fail("waited on a process that is gone"))
    spice.run(deck, measured)
    assert simulator.runs == 1


@pytest.mark.parametrize("polls, runs", [(4, 0), (3, 1)])
def test_a_waiter_gives_up_after_its_count_of_polls(simulator, include, monkeypatch, polls, runs):
    # The holder stores during the third wait, which a waiter with three polls never looks past.
    deck = make_deck(include)
    key = spice.cache_key(deck)
    assert spice._claim(key)
    entry = {"out.txt": spice.Table(COLUMNS, np.array([[0.0, 0.0], [1e-12, 0.9], [2e-12, 1.8]]))}
    slept = []

    def sleep(seconds):
        slept.append(seconds)
        if len(slept) == 3:
            spice._store(key, entry)

    monkeypatch.setattr(spice, "CLAIM_POLLS", polls)
    monkeypatch.setattr(spice.time, "sleep", sleep)
    spice.run(deck, measured)
    assert simulator.runs == runs


# ENVIRONMENT OF THE KIT
@pytest.mark.parametrize("name", ["$PDK_ROOT/$PDK/models.osdi", "${PDK_ROOT}/${PDK}/models.osdi"])
def test_variables_expand_from_the_run_environment(name):
    assert spice.expand_variables(name, {"PDK_ROOT": "/pdk", "PDK": "kit"}) == "/pdk/kit/models.osdi"


def test_an_unset_variable_fails():
    with pytest.raises(spice.SimulationError, match=r"names \$PDK, which is not set"):
        spice.expand_variables("$PDK_ROOT/$PDK/models.osdi", {"PDK_ROOT": "/pdk"})


def test_osdi_file_of_the_kit_environment_enters_the_cache_key(simulator, include, tmp_path, monkeypatch):
    for kit, content in (("one", b"first"), ("two", b"second")):
        (tmp_path / kit).mkdir()
        (tmp_path / kit / "model.osdi").write_bytes(content)
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    keys = []
    for kit in ("one", "two"):
        deck = dataclasses.replace(make_deck(include), spiceinit=("osdi '$PDK_ROOT/$PDK/model.osdi'",),
                                   environment={"PDK": kit})
        keys.append(spice.cache_key(deck))
    assert keys[0] != keys[1]


# SLOTS AND CPU TIME
def test_simulation_holds_a_slot_and_a_cache_hit_none(simulator, include, monkeypatch):
    monkeypatch.setattr(workers, "count", lambda: 1)
    asked, held = [], []
    original = workers.slot

    def slot(priority=0):
        asked.append(priority)
        return original(priority)

    def simulate(deck):
        probe = os.open(paths.slots_root() / "0.lock", os.O_RDWR)
        try:
            fcntl.flock(probe, fcntl.LOCK_EX | fcntl.LOCK_NB)
            held.append(False)
        except BlockingIOError:
            held.append(True)
        finally:
            os.close(probe)
        return simulator(deck)

    monkeypatch.setattr(workers, "slot", slot)
    monkeypatch.setattr(spice, "_simulate", simulate)
    spice.run(make_deck(include), measured, priority=5)
    spice.run(make_deck(include), measured, priority=5)
    assert asked == [5] and held == [True] and simulator.runs == 1
    assert spice.cpu_seconds(make_deck(include)) is None


# A child that counts to burn CPU and prints the CPU seconds it used by its own clock.
BURN = "import time\nfor _ in range(5_000_000):\n    pass\nprint(time.process_time())"


def test_cpu_time_of_a_busy_child(tmp_path):
    with open(tmp_path / "out.txt", "w") as stream:
        code, seconds = spice.run_timed([sys.executable, "-c", BURN], stdout=stream)
    reported = float((tmp_path / "out.txt").read_text())
    assert code == 0 and reported > 0.1
    assert reported <= seconds < reported + 0.25


def test_cpu_time_of_a_sleeping_child_is_not_its_wall_time():
    code, seconds = spice.run_timed([sys.executable, "-c", "import sys, time\ntime.sleep(0.5)\nsys.exit(3)"])
    assert code == 3
    assert seconds < 0.2


# Stands in for ngspice: the log line of one analysis, the vectors, and some CPU time.
FAKE_NGSPICE = f"""#!{sys.executable}
for _ in range(5_000_000):
    pass
print("Doing analysis at TEMP = 25.000000")
with open("out.txt", "w") as stream:
    stream.write(" time v(a)\\n 0.0 0.0\\n 1e-12 0.9\\n 2e-12 1.8\\n")
"""


def test_simulation_writes_its_cpu_seconds(include, tmp_path, monkeypatch):
    program = tmp_path / "bin" / "ngspice"
    program.parent.mkdir()
    program.write_text(FAKE_NGSPICE)
    program.chmod(0o755)
    monkeypatch.setenv("PATH", f"{program.parent}{os.pathsep}{os.environ['PATH']}")
    monkeypatch.setattr(spice, "_simulate", SIMULATE)
    monkeypatch.setattr(spice, "ngspice_version", lambda: "ngspice-unit")
    deck = make_deck(include)
    assert spice.run(deck, measured).last_V.tolist() == [1.8]
    assert (deck.folder / "ngspice.log").is_file()
    seconds = spice.cpu_seconds(deck)
    assert float((deck.folder / "cpu_seconds.txt").read_text()) == seconds
    assert 0.02 < seconds < 5
    spice.run(deck, measured)
    assert spice.cpu_seconds(deck) is None


def test_run_without_cpu_seconds_fails(include):
    deck = make_deck(include)
    deck.folder.mkdir(parents=True)
    with pytest.raises(spice.SimulationError, match="wrote no cpu_seconds.txt"):
        spice.cpu_seconds(deck)
