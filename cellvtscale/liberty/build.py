import concurrent.futures
import dataclasses
import functools
import os
import sys
import tomllib

import pandas

from .. import kits, paths, pending, workers
from . import characterise, netlists, plan, processes, views, writer
from .grid import Grid


class BuildError(RuntimeError):
    pass


@dataclasses.dataclass(frozen=True)
class Library:
    name: str

    @property
    def views(self):
        return kits.cell_library(self.name)

    @property
    def kit(self):
        return self.views.kit


LIBRARIES = {"sky130hd": Library("sky130hd"), "sky130hdll": Library("sky130hdll"), "asap7": Library("asap7")}
# The cell configurations that the build serves, the samples that CI builds first. Each names its cells and corners
# in its locked limits, and its library by the limits' kit.
CONFIGURATIONS = ("sky130hd_sample_shipped", "sky130hd_sample_target", "sky130hd_sample_slow", "sky130hdll_sample",
                  "asap7_sample", "sky130hd_cells", "sky130hd_corners", "sky130hdll_cells", "asap7_cells")
# The configurations that together hold every cell and corner of a library, the typical corners first
FULL = {"sky130hd": ("sky130hd_cells", "sky130hd_corners"), "sky130hdll": ("sky130hdll_cells",), "asap7": ("asap7_cells",)}


@dataclasses.dataclass(frozen=True)
class Configuration:
    name: str
    library: Library
    cells: tuple
    corners: tuple

    def corner(self, name):
        for corner in self.corners:
            if corner.name == name:
                return corner
        raise BuildError(f"configuration {self.name} has no corner {name}")


def library(name):
    if name not in LIBRARIES:
        raise BuildError(f"unknown library {name!r}; the libraries are {', '.join(LIBRARIES)}")
    return LIBRARIES[name]


def configuration(name, folder=None):
    """The library, cells and corners of a cell configuration's locked limits."""
    if name not in CONFIGURATIONS:
        raise BuildError(f"unknown cell configuration {name!r}; the cell configurations are {', '.join(CONFIGURATIONS)}")
    path = (folder or paths.ROOT / "signoff") / f"{name}.limits.toml"
    try:
        found = tomllib.loads(path.read_text())
    except FileNotFoundError:
        raise BuildError(f"{path} is missing") from None
    except tomllib.TOMLDecodeError as error:
        raise BuildError(f"{path} can't be read: {error}") from None
    cells = found.get("library", {}).get("cells")
    corners = found.get("corner")
    if not cells or not corners:
        raise BuildError(f"{path} names no cells or no corners")
    entry = library(found.get("kit"))
    chosen = []
    for corner in corners:
        parsed = characteriser_corner(corner["name"])
        if (parsed.process, parsed.vdd, parsed.temperature) != (corner["process"], corner["vdd"], corner["temp"]):
            raise BuildError(f"{path}: corner {corner['name']} says {corner['process']}, {corner['vdd']} V and "
                             f"{corner['temp']} C, which its name does not")
        chosen.append(parsed)
    return Configuration(name, entry, tuple(cells), tuple(chosen))


def characteriser_corner(name):
    try:
        return plan.Corner.from_name(name)
    except plan.CharacteriseError as error:
        raise BuildError(str(error)) from None


def held_back(chosen, cell, corner):
    """The reason of a pending row that leaves this cell at this corner out of the configuration, or None."""
    reason = pending.rows().get(f"{chosen.name}:liberty:{cell}/{corner}/present")
    if reason is None or reason.startswith("not built yet"):
        return None
    return reason


def netlist(entry, cell):
    try:
        return netlists.netlist(entry.views, cell)
    except characterise.CharacteriseError as error:
        raise BuildError(str(error)) from None


def shipped(entry, cell, corner):
    """The shipped Liberty whose header and grid serve the cell at a corner."""
    return views.shipped_liberty(entry.name, cell, corner)


@functools.cache
def header_of(path):
    return views.read_header(path)


def output_folder(name, corner):
    """Where the build writes a library's cells at a corner."""
    return paths.build_root() / "lib" / name / corner


def library_folder(name, corner):
    """Where the own checks read a library's cells at a corner, the build's folder outside signoff."""
    return paths.ROOT / "build" / "lib" / name / corner


def command_text(entry, corner, cell):
    return f"cellvtscale liberty --library {entry.name} --corner {corner} --cell {cell}"


def slew_thresholds(header):
    """The low and high slew thresholds as shares of the swing and the slew derate, after checking that the header
    measures delays at 50 % and slews at the same thresholds on both edges. A table slew times the derate is the time
    between the thresholds, as Liberty's slew_derate_from_library says."""
    delays = (header.input_threshold_pct_rise, header.input_threshold_pct_fall, header.output_threshold_pct_rise,
              header.output_threshold_pct_fall)
    if delays != (50, 50, 50, 50):
        raise BuildError(f"{header.path}: the delay thresholds are {delays}, not the 50 % that the decks measure at")
    low = (header.slew_lower_threshold_pct_rise, header.slew_lower_threshold_pct_fall)
    high = (header.slew_upper_threshold_pct_rise, header.slew_upper_threshold_pct_fall)
    if low[0] != low[1] or high[0] != high[1] or not 0 < low[0] < high[0] < 100:
        raise BuildError(f"{header.path}: the slew thresholds are {low} low and {high} high, which the decks can't "
                         "measure as one pair on both edges")
    derate = header.slew_derate_from_library
    if not 0 < derate <= 1:
        raise BuildError(f"{header.path}: the header derates slews by {derate}, outside 0 to 1")
    return low[0] / 100, high[0] / 100, derate


def model_loads(built):
    """{(kit, corner name): CPU seconds of the model load}, timed once a kit and corner on the first cell built there."""
    loads = {}
    for entry, tables in sorted(built, key=lambda found: (found[0].name, found[1].cell)):
        key = (entry.kit, tables.corner.name)
        if key not in loads:
            header = header_of(shipped(entry, tables.cell, tables.corner))
            view = views.read_cell(shipped(entry, tables.cell, tables.corner), tables.cell)
            setting = characterise.deck_setting(view, tables.corner, netlist(entry, tables.cell), entry.views,
                                                slew_thresholds(header))
            loads[key] = processes.model_load_seconds(setting, "liberty")
    return loads


def build_one(entry, cell, corner, priority=0):
    path = shipped(entry, cell, corner)
    header = header_of(path)
    units = views.units(header, entry.views)
    view = views.read_cell(path, cell)
    indices = views.shipped_indices(path, cell)
    outputs = list(view.outputs)
    missing = [output for output in outputs if output not in indices]
    if missing:
        raise BuildError(f"the shipped {cell} has no delay table on {', '.join(missing)}")
    slews = list(indices[outputs[0]][0])
    if any(list(indices[output][0]) != slews for output in outputs):
        raise BuildError(f"the outputs of the shipped {cell} have different slew indices")
    if len({len(indices[output][1]) for output in outputs}) != 1:
        raise BuildError(f"the outputs of the shipped {cell} have load indices of different lengths")
    # The characteriser works in ns and pF, and the writer goes back to the header's units.
    slews = [slew / units.time for slew in slews]
    columns = [tuple(load / units.capacitance for load in column) for column in zip(*(indices[output][1] for output in outputs))]
    tables = characterise.characterise(view, corner, Grid(slews, columns), netlist(entry, cell), "liberty", entry.views,
                                       slew_thresholds(header),
                                       log=lambda line: print(line, file=sys.stderr, flush=True), priority=priority)
    area = views.lef_area(views.kit_lef(entry.name, cell), cell)
    text = writer.library_text(header, view, tables, area, command_text(entry, corner.name, cell),
                               header.operating_conditions.process, units)
    return tables, text, check_rows(tables, units, outputs)


CHECK_COLUMNS = ("check", "pin", "output", "when", "table", "slew", "load", "value")


def check_rows(tables, units, outputs):
    """The second methods' values that the own checks hold the written library to, in the header's units: each
    off-grid point's direct delay or slew, each state's leakage at gmin 1e-19, each power table's rise plus fall
    energy by the second method at the smallest load, and each event's whole energy at the first slew and the first
    load of every output, the mean of its rising and falling input."""
    rows = []
    for record in tables.offgrid:
        rows.append(("offgrid", record.pin, record.output, record.when, record.table, record.slew * units.time,
                     record.load * units.capacitance, record.direct * units.time))
    for state, power in tables.second_leakage:
        rows.append(("leakage", "", "", writer.leakage_when(state), "leakage_power", "", "", power * units.leakage))
    for arc, event, energies in tables.second_energy:
        load = tables.grid.columns[0][outputs.index(arc.output)] * units.capacitance
        for slew, rise, fall in zip(tables.grid.slews, energies["rise"], energies["fall"]):
            rows.append(("energy", arc.pin, arc.output, writer.power_when(arc, event), "rise_power+fall_power",
                         slew * units.time, load, (rise + fall) * units.energy))
    for event, energy in tables.event_energy:
        rows.append(("event", event.pin, " ".join(outputs), writer.leakage_when(dict(event.side)),
                     "energy", tables.grid.slews[0] * units.time,
                     " ".join(f"{load * units.capacitance:.10g}" for load in tables.grid.columns[0]), energy * units.energy))
    return pandas.DataFrame(rows, columns=CHECK_COLUMNS)


def report_row(tables, load_seconds):
    """One line of the corner's report. Times are core-seconds of ngspice processes, empty where the run cache served,
    and load_seconds is the corner's model load, timed alone."""
    grid_passes = [one for one in tables.passes if one["pass"].startswith("pass")]
    (wave,) = [one for one in tables.passes if one["pass"] == "offgrid"]
    simulated = all(one["simulated"] for one in tables.passes)
    first = grid_passes[0]
    transients = sum(one["transients"] for one in tables.passes)
    core = sum(one["core_seconds"] for one in tables.passes) if simulated else None
    load = load_seconds * sum(one["processes"] for one in tables.passes)

    def rounded(value, digits):
        return "" if value is None else round(value, digits)

    return {"cell": tables.cell, "corner": tables.corner.name, "extrapolated": views.extrapolated(tables.corner.temperature),
            "slews": len(tables.grid.slews), "loads": len(tables.grid.columns),
            "events": len(tables.selected), "passes": len(grid_passes),
            "points": sum(one["points"] for one in grid_passes),
            "worst_centre_of_quarter": round(tables.worst_centre[0], 3), "worst_centre": tables.worst_centre[1],
            "transients": transients, "processes": sum(one["processes"] for one in tables.passes),
            "first_pass_transients": first["transients"],
            "first_pass_core_s": rounded(first["core_seconds"] if first["simulated"] else None, 1),
            "core_s": rounded(core, 1), "model_load_s": round(load_seconds, 2),
            "load_share": rounded(load / core if simulated and core else None, 3),
            "core_s_per_transient": rounded(core / transients if simulated else None, 4),
            "core_s_per_transient_after_load": rounded((core - load) / transients if simulated else None, 4),
            "offgrid_worst_ratio": round(tables.offgrid_worst.ratio, 3), "offgrid_worst": tables.offgrid_worst.describe(),
            "offgrid_transients": wave["transients"], "offgrid_processes": wave["processes"],
            "offgrid_core_s": rounded(wave["core_seconds"] if wave["simulated"] else None, 1),
            "offgrid_load_share": rounded(load_seconds * wave["processes"] / wave["core_seconds"]
                                          if wave["simulated"] and wave["core_seconds"] else None, 3),
            **crossing_columns(tables, core, transients)}


def crossing_columns(tables, core, transients):
    """The largest jump of a slew table written over several side states, the arcs written per side state with the
    jump that split each and the share of the runs that their added states took, and the side states whose slews
    pass the written slowest state's by more than the allowance at a probe place, the largest of each arc and edge."""
    jump = max(tables.jumps, key=lambda found: found.ratio, default=None)
    past = {}
    for found in tables.shadowed:
        key = (found.arc.pin, found.arc.output, found.edge)
        if found.ratio > 1.0 and (key not in past or found.ratio > past[key].ratio):
            past[key] = found
    shadowed = max(tables.shadowed, key=lambda found: found.ratio, default=None)
    return {"jump_worst_ratio": round(jump.ratio, 3) if jump else 0.0, "jump_worst": jump.describe() if jump else "",
            "split_arcs": "; ".join(f"{found.describe()} ({found.ratio:.2f} of the allowance)" for found in tables.splits),
            "split_transients": tables.split_transients,
            "split_core_s": "" if core is None else round(core * tables.split_transients / transients, 1),
            "shadowed_worst_ratio": round(shadowed.ratio, 3) if shadowed else 0.0,
            "shadowed_past": "; ".join(f"{found.describe()} ({found.ratio:.2f} of the allowance)"
                                       for found in past.values())}


def priorities(jobs):
    """{(cell, corner): rank}, the cells with most arc copies first and the lower supply first at equal size, since
    their runs are longest."""
    def size(job):
        entry, cell, corner = job
        view = views.read_cell(shipped(entry, cell, corner), cell)
        events, _ = plan.plan(view)
        return (-len(events) * len(view.outputs), corner.vdd, cell)

    return {(cell, corner.name): rank for rank, (_, cell, corner) in enumerate(sorted(jobs, key=size))}


def _chosen(names, corners, cells):
    """{(library, cell, corner name): [configurations that hold it]} of the names after the filters, each of which
    must name something."""
    known_corners, known_cells, pairs = set(), set(), {}
    for name in dict.fromkeys(names):
        found = configuration(name)
        known_corners |= {corner.name for corner in found.corners}
        known_cells |= set(found.cells)
        for corner in found.corners:
            for cell in found.cells:
                if (not corners or corner.name in corners) and (not cells or cell in cells):
                    pairs.setdefault((found.library.name, cell, corner.name), []).append(found)
    unknown = (set(corners or ()) - known_corners) | (set(cells or ()) - known_cells)
    if unknown:
        named = " and ".join(dict.fromkeys(names))
        said = f"configuration {named} has" if len(set(names)) == 1 else f"configurations {named} have"
        raise BuildError(f"{said} no corner or cell {', '.join(sorted(unknown))}")
    return pairs


def build(names, corners=None, cells=None):
    """Every cell library of the named cell configurations at their corners, all in one pool of ngspice slots. A
    cell and corner that several configurations hold is built once, unless every one of them leaves it out."""
    if isinstance(names, str):
        names = [names]
    pairs = _chosen(names, corners, cells)
    jobs, touched = [], []
    for (name, cell, corner_name), holders in pairs.items():
        entry = library(name)
        corner = holders[0].corner(corner_name)
        touched.append((name, cell, corner_name))
        # A stale library must not stand in for one that fails now or is left out.
        for suffix in (".lib", ".checks.csv"):
            (output_folder(name, corner_name) / f"{cell}{suffix}").unlink(missing_ok=True)
        reasons = [held_back(holder, cell, corner_name) for holder in holders]
        if all(reasons):
            print(f"{cell} at {corner_name}: left out, {reasons[0]}", file=sys.stderr)
            continue
        jobs.append((entry, cell, corner))
    # Every netlist is in place before the threads start, so a missing one fails the build at once.
    for entry, cell, corner in jobs:
        path = netlist(entry, cell)
        if not path.is_file():
            holder = pairs[entry.name, cell, corner.name][0].name
            raise BuildError(f"no netlist for {cell} at {path}; run `signoff extract signoff/{holder}.toml` first")
    # Every cell runs in its own thread, and their ngspice processes share the pool's slots. A cell that fails
    # leaves the others to finish and be written, and the build fails at the end naming it.
    label = " and ".join(dict.fromkeys(names))
    print(f"liberty {label}: {len(jobs)} cell libraries on {workers.count()} workers", file=sys.stderr, flush=True)
    built, failures = [], []
    if jobs:
        with concurrent.futures.ThreadPoolExecutor(max_workers=len(jobs)) as pool:
            ranks = priorities(jobs)
            futures = {pool.submit(build_one, entry, cell, corner, ranks[cell, corner.name]): (entry, cell, corner)
                       for entry, cell, corner in jobs}
            for future in concurrent.futures.as_completed(futures):
                entry, cell, corner = futures[future]
                try:
                    tables, text, checks = future.result()
                # Any error of one cell fails the build at the end, after the others are written.
                except Exception as error:
                    failures.append(f"{cell} at {corner.name}: {type(error).__name__}: {error}")
                    print(f"liberty {label}: {cell} at {corner.name} failed: {type(error).__name__}: {error}",
                          file=sys.stderr, flush=True)
                    continue
                folder = output_folder(entry.name, corner.name)
                folder.mkdir(parents=True, exist_ok=True)
                temporary = folder / f".{cell}.checks.csv.tmp"
                checks.to_csv(temporary, index=False)
                os.replace(temporary, folder / f"{cell}.checks.csv")
                temporary = folder / f".{cell}.lib.tmp"
                temporary.write_text(text)
                os.replace(temporary, folder / f"{cell}.lib")
                built.append((entry, tables))
                print(f"liberty {label}: wrote {folder / f'{cell}.lib'}, {len(built)} of {len(jobs)}", file=sys.stderr,
                      flush=True)
    loads = model_loads(built)
    rows = [{"library": entry.name, **report_row(tables, loads[(entry.kit, tables.corner.name)])} for entry, tables in built]
    for name, corner in dict.fromkeys((name, corner) for name, _, corner in touched):
        written = [row for row in rows if (row["library"], row["corner"]) == (name, corner)]
        report = output_folder(name, corner) / "report.csv"
        kept = pandas.DataFrame()
        if report.exists():
            kept = pandas.read_csv(report)
            # A cell that failed or was left out loses its old row with its library.
            kept = kept[~kept["cell"].isin([cell for other, cell, at in touched if (other, at) == (name, corner)])]
        frame = pandas.concat([kept, pandas.DataFrame(written)], ignore_index=True) if written else kept
        if not frame.empty:
            report.parent.mkdir(parents=True, exist_ok=True)
            frame.sort_values("cell").to_csv(report, index=False)
        else:
            report.unlink(missing_ok=True)
    if failures:
        raise BuildError(f"{len(failures)} of {len(jobs)} cell libraries failed:\n" + "\n".join(failures))
    return rows
