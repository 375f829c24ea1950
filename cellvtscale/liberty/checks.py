import dataclasses
import math
import os
import re
import subprocess

import numpy as np
import pandas

from .. import paths
from . import views
from .build import CHECK_COLUMNS, configuration, held_back, library_folder
from .grid import interpolate
from .offgrid import allowance

KINDS = ("offgrid", "leakage", "energy", "event")
# OpenSTA's power is read for these events of fa_2: A toggling with B high and CIN low, which switches SUM and
# COUT, and with both high, which switches SUM alone, in every configuration that holds fa_2.
POWER_CELL = "sky130_fd_sc_hd__fa_2"
POWER_EVENTS = (("sum_cout", "A", "B&!CIN"), ("sum_alone", "A", "B&CIN"))
POWER_SCRIPT = paths.ROOT / "sta" / "fa2_power.tcl"
POWER_NETLIST = paths.ROOT / "sta" / "fa2_power.v"
# A long period keeps the leakage far below the internal power, though only the internal column is read.
POWER_PERIOD_NS = 10.0


class CheckError(RuntimeError):
    pass


@dataclasses.dataclass(frozen=True)
class Finding:
    """The worst of one check over one cell: its figure and where it falls."""
    cell: str
    check: str
    figure: float
    where: str


# READING
_plain = views._plain


def _cell(path, cell):
    try:
        found = views._parse(path, views._read(path), "the library")
    except views.ViewError as error:
        raise CheckError(str(error)) from None
    groups = [group for group in found.get_groups("cell") if str(_plain(group.args[0])) == cell]
    if len(groups) != 1:
        raise CheckError(f"{path} holds {len(groups)} cells named {cell}, not one")
    return groups[0]


def _when(group):
    values = group.get_attributes("when")
    return str(_plain(values[0])) if values else ""


def _only(groups, what, path):
    if len(groups) != 1:
        raise CheckError(f"{path}: {len(groups)} groups of {what}, not one")
    return groups[0]


def _pin(cell, name, path):
    return _only([pin for pin in cell.get_groups("pin") if str(_plain(pin.args[0])) == name], f"pin {name}", path)


def _related(groups, pin, when):
    return [group for group in groups if str(_plain(group["related_pin"])) == pin and _when(group) == when]


def table_value(group, name, slew, load, path):
    """A table of the group at slew and load, bilinear between its indices as OpenSTA reads it inside its range."""
    table = _only(group.get_groups(name), name, path)
    try:
        slews, loads = table.get_array("index_1")[0], table.get_array("index_2")[0]
        values = table.get_array("values")
    except (ValueError, TypeError, KeyError) as error:
        raise CheckError(f"{path}: {name} can't be read as a table ({error})") from None
    if values.shape != (len(slews), len(loads)):
        raise CheckError(f"{path}: {name} holds {values.shape} values for {len(slews)} slews by {len(loads)} loads")
    if not (slews[0] <= slew <= slews[-1] and loads[0] <= load <= loads[-1]):
        raise CheckError(f"{path}: {name} has no range over slew {slew:g} and load {load:g}")
    return float(interpolate(np.asarray(slews), np.asarray(loads), values, slew, load))


def _rows(path):
    try:
        frame = pandas.read_csv(path, keep_default_na=False, dtype=str)
    except FileNotFoundError:
        raise CheckError(f"{path}: no such file") from None
    except (pandas.errors.ParserError, pandas.errors.EmptyDataError, UnicodeDecodeError) as error:
        raise CheckError(f"{path} can't be read: {error}") from None
    if tuple(frame.columns) != CHECK_COLUMNS:
        raise CheckError(f"{path} has the columns {', '.join(frame.columns)}, not {', '.join(CHECK_COLUMNS)}")
    for kind in KINDS:
        if not (frame.check == kind).any():
            raise CheckError(f"{path} holds no {kind} row")
    unknown = set(frame.check) - set(KINDS)
    if unknown:
        raise CheckError(f"{path} holds rows of no known check: {', '.join(sorted(unknown))}")
    return frame


def _number(text, what, path):
    try:
        value = float(text)
    except ValueError:
        raise CheckError(f"{path}: {what} is {text!r}, not a number") from None
    if not math.isfinite(value):
        raise CheckError(f"{path}: {what} is {text!r}")
    return value


# TOOLS
# A tool that runs for an hour has hung. The guard is far past any run's length, even on two shared cores.
HANG_MINUTES = 60


def run_tool(command, what, environment, folder=None, log=None):
    """A tool's exit code and log, written to log where given. A missing tool or a hang fails, naming the command."""
    try:
        done = subprocess.run(command, capture_output=True, text=True, env=os.environ | environment,
                              stdin=subprocess.DEVNULL, timeout=60 * HANG_MINUTES, cwd=folder)
    except FileNotFoundError:
        raise CheckError(f"{command[0]} is not on PATH, so {what} can't run") from None
    except subprocess.TimeoutExpired:
        raise CheckError(f"{what} ran for {HANG_MINUTES} minutes and was stopped as hung: {' '.join(command)}") from None
    text = done.stdout + done.stderr
    if log:
        log.write_text(text)
    return done.returncode, text


# CHECKS
def _worst(findings):
    """The finding of the largest figure. The first of equal figures is kept."""
    return max(findings, key=lambda finding: finding.figure)


def cell_findings(library_path, rows_path, cell, time_factor):
    """The worst off-grid ratio, leakage error and energy error of one written cell library against the second
    methods' values of its build. time_factor is the library's time units in a ns, for the 2 ps floor."""
    group = _cell(library_path, cell)
    frame = _rows(rows_path)
    found = {"offgrid": [], "leakage": [], "energy": []}
    for number, row in enumerate(frame.itertuples(index=False), 2):
        where = f"{rows_path.name}:{number}"
        value = _number(row.value, "value", where)
        if row.check == "event":
            continue
        if row.check == "leakage":
            groups = [power for power in group.get_groups("leakage_power") if _when(power) == row.when]
            written = float(_only(groups, f"leakage_power when {row.when}", library_path)["value"])
            if value <= 0:
                raise CheckError(f"{where}: the second leakage value is {value:g}, not above zero")
            error = abs(written - value) / value * 100
            found["leakage"].append(Finding(cell, "leakage", error, f"when {row.when}: written {written:.5g}, "
                                            f"at gmin 1e-19 {value:.5g}"))
            continue
        slew, load = _number(row.slew, "slew", where), _number(row.load, "load", where)
        pin = _pin(group, row.output, library_path)
        state = f" when {row.when}" if row.when else ""
        if row.check == "offgrid":
            timing = _only(_related(pin.get_groups("timing"), row.pin, row.when), f"timing of {row.pin}{state}",
                           library_path)
            written = table_value(timing, row.table, slew, load, library_path)
            ratio = abs(written - value) / allowance(value, time_factor)
            found["offgrid"].append(Finding(cell, "offgrid", ratio, f"{row.table} of {row.pin} to {row.output}{state} at "
                                            f"slew {slew:.5g} and load {load:.5g}: table {written:.5g}, direct {value:.5g}"))
        else:
            power = _only(_related(pin.get_groups("internal_power"), row.pin, row.when),
                          f"internal_power of {row.pin}{state}", library_path)
            written = sum(table_value(power, name, slew, load, library_path) for name in ("rise_power", "fall_power"))
            if value == 0:
                raise CheckError(f"{where}: the second method's energy is zero")
            error = abs(written - value) / abs(value) * 100
            found["energy"].append(Finding(cell, "energy", error, f"rise plus fall power of {row.pin} to {row.output}{state} "
                                           f"at slew {slew:.5g} and load {load:.5g}: written {written:.5g}, "
                                           f"second method {value:.5g}"))
    return {check: _worst(findings) for check, findings in found.items()}


# OPENSTA POWER
def _levels(when):
    levels = {}
    for term in when.split("&"):
        name = term.lstrip("!")
        if not name or name in levels:
            raise CheckError(f"the side state {when!r} can't be read")
        levels[name] = 0 if term.startswith("!") else 1
    return levels


def internal_power(output):
    """The internal power in W of the instance line of `report_power -instances`."""
    found = [line.split() for line in output.splitlines() if line.split()[-1:] == ["cell"]]
    if len(found) != 1 or len(found[0]) != 5:
        raise CheckError(f"OpenSTA printed no single power line for the instance cell:\n{output[-800:]}")
    try:
        return float(found[0][0])
    except ValueError:
        raise CheckError(f"OpenSTA's internal power {found[0][0]!r} is not a number") from None


def power_findings(name, corner, folder=None):
    """OpenSTA's internal power of each named fa_2 event against the event's energy by the second method, in percent.
    fa_2 is named, so where it is left out the check can't run and fails. A configuration without fa_2 gives no
    findings."""
    chosen = configuration(name)
    if POWER_CELL not in chosen.cells:
        return {}
    if held_back(chosen, POWER_CELL, corner):
        raise CheckError(f"{POWER_CELL} is left out at {corner}, so OpenSTA's power check of its events can't run")
    folder = folder or library_folder(chosen.library.name, corner)
    library_path = folder / f"{POWER_CELL}.lib"
    units = views.units(views.read_header(library_path), chosen.library.views)
    frame = _rows(folder / f"{POWER_CELL}.checks.csv")
    findings = {}
    for label, pin, when in POWER_EVENTS:
        rows = frame[(frame.check == "event") & (frame.pin == pin) & (frame.when == when)]
        if len(rows) != 1:
            raise CheckError(f"{POWER_CELL}.checks.csv holds {len(rows)} event rows of {pin} when {when}, not one")
        row = rows.iloc[0]
        outputs, loads = row.output.split(), row.load.split()
        if outputs != ["COUT", "SUM"] and outputs != ["SUM", "COUT"] or len(loads) != 2:
            raise CheckError(f"the event row of {pin} when {when} names outputs {row.output!r} and loads {row.load!r}")
        load = dict(zip(outputs, loads))
        levels = _levels(when)
        period = POWER_PERIOD_NS * units.time
        environment = {"LIBRARY": str(library_path), "NETLIST": str(POWER_NETLIST), "PERIOD": f"{period:.10g}",
                       "SLEW": row.slew, "LOAD_SUM": load["SUM"], "LOAD_COUT": load["COUT"],
                       "DUTY_B": str(levels["B"]), "DUTY_CIN": str(levels["CIN"])}
        code, text = run_tool(["sta", "-no_init", "-no_splash", "-exit", str(POWER_SCRIPT)], "OpenSTA's power check",
                              environment)
        if code:
            raise CheckError(f"OpenSTA's power check failed:\n{text[-800:]}")
        if re.search(r"^(Warning|Error)", text, re.MULTILINE):
            raise CheckError(f"OpenSTA warned in the power check:\n{text[-800:]}")
        # One toggle of A a period, so the internal power times the period is one event's energy.
        energy = internal_power(text) * POWER_PERIOD_NS * 1e-9 * 1e12 * units.energy
        direct = _number(row.value, "value", f"the event row of {pin} when {when}")
        if direct <= 0:
            raise CheckError(f"the event of {pin} when {when} has an energy of {direct:g}, not above zero")
        findings[label] = Finding(POWER_CELL, f"power_{label}", abs(energy - direct) / direct * 100,
                                  f"{pin} toggling when {when} at slew {row.slew} and loads SUM {load['SUM']} and COUT "
                                  f"{load['COUT']}: OpenSTA {energy:.5g}, direct {direct:.5g} a toggle")
    return findings


def corner_findings(name, corner):
    """{cell: findings} of every cell of the configuration at the corner that the build wrote, and the cells left out
    by the pending list. A cell neither written nor left out fails."""
    chosen = configuration(name)
    if corner not in [known.name for known in chosen.corners]:
        raise CheckError(f"configuration {name} has no corner {corner}")
    folder = library_folder(chosen.library.name, corner)
    findings, left_out = {}, []
    for cell in chosen.cells:
        if held_back(chosen, cell, corner):
            left_out.append(cell)
            continue
        library_path = folder / f"{cell}.lib"
        header = views.read_header(library_path)
        units = views.units(header, chosen.library.views)
        findings[cell] = cell_findings(library_path, folder / f"{cell}.checks.csv", cell, units.time)
    if not findings:
        raise CheckError(f"no cell of {name} was built at {corner}, so no own check can run")
    return findings, left_out
