import concurrent.futures
import dataclasses
import os
import sys
import tomllib

import pandas

from .. import paths, pending, workers
from . import characterise, plan, processes, views, writer
from .grid import Grid


class BuildError(RuntimeError):
    pass


@dataclasses.dataclass(frozen=True)
class Library:
    name: str
    configuration: str
    kit: str


LIBRARIES = {"sky130hd": Library("sky130hd", "sky130hd_cells", "sky130")}
NOT_BUILT = {"asap7": "the XNOR2x1 library of asap7 is not built yet"}


def library(name):
    if name in NOT_BUILT:
        raise BuildError(NOT_BUILT[name])
    if name not in LIBRARIES:
        raise BuildError(f"unknown library {name!r}; the libraries are {', '.join(LIBRARIES)}")
    return LIBRARIES[name]


def specification(entry):
    """The cells and corners of the library's locked limits."""
    path = paths.ROOT / "signoff" / f"{entry.configuration}.limits.toml"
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
    chosen = []
    for corner in corners:
        parsed = characteriser_corner(corner["name"])
        if (parsed.process, parsed.vdd, parsed.temperature) != (corner["process"], corner["vdd"], corner["temp"]):
            raise BuildError(f"{path}: corner {corner['name']} says {corner['process']}, {corner['vdd']} V and "
                             f"{corner['temp']} C, which its name does not")
        chosen.append(parsed)
    return cells, chosen


def characteriser_corner(name):
    try:
        return plan.Corner.from_name(name)
    except plan.CharacteriseError as error:
        raise BuildError(str(error)) from None


def held_back(entry, cell, corner):
    """The reason of a pending row that leaves this cell at this corner out of the build, or None."""
    reason = pending.rows().get(f"{entry.configuration}:liberty:{cell}/{corner}/present")
    if reason is None or reason.startswith("not built yet"):
        return None
    return reason


def netlist(cell):
    return paths.ROOT / "build" / "extracted" / f"{cell}.spice"


def output_folder(corner):
    return paths.build_root() / "lib" / corner


def command_text(entry, corner, cell):
    return f"cellvtscale liberty --library {entry.name} --corner {corner} --cell {cell}"


def slew_span(header):
    """The share of the swing between the slew thresholds, after checking the thresholds that the decks measure at:
    50 % for delays, 20 % and 80 % for slews, on both edges."""
    thresholds = (header.input_threshold_pct_rise, header.input_threshold_pct_fall, header.output_threshold_pct_rise,
                  header.output_threshold_pct_fall, header.slew_lower_threshold_pct_rise, header.slew_lower_threshold_pct_fall,
                  header.slew_upper_threshold_pct_rise, header.slew_upper_threshold_pct_fall)
    if thresholds != (50, 50, 50, 50, 20, 20, 80, 80):
        raise BuildError(f"the shipped header's thresholds are {thresholds}, not the 50, 20 and 80 % that the decks measure at")
    if header.slew_derate_from_library != 1.0:
        raise BuildError(f"the shipped header derates slews by {header.slew_derate_from_library}, which the decks don't follow")
    return (header.slew_upper_threshold_pct_rise - header.slew_lower_threshold_pct_rise) / 100


def model_loads(entry, built, span):
    """{corner name: CPU seconds of the model load}, timed once a corner on the first cell built there."""
    loads = {}
    for tables in sorted(built, key=lambda found: found.cell):
        if tables.corner.name not in loads:
            view = views.read_cell(views.shipped_liberty(), tables.cell)
            setting = characterise.deck_setting(view, tables.corner, netlist(tables.cell), entry.kit, span)
            loads[tables.corner.name] = processes.model_load_seconds(setting, "liberty")
    return loads


def build_one(entry, cell, corner, header, priority=0):
    view = views.read_cell(views.shipped_liberty(), cell)
    indices = views.shipped_indices(views.shipped_liberty(), cell)
    outputs = list(view.outputs)
    missing = [output for output in outputs if output not in indices]
    if missing:
        raise BuildError(f"the shipped {cell} has no delay table on {', '.join(missing)}")
    slews = list(indices[outputs[0]][0])
    if any(list(indices[output][0]) != slews for output in outputs):
        raise BuildError(f"the outputs of the shipped {cell} have different slew indices")
    if len({len(indices[output][1]) for output in outputs}) != 1:
        raise BuildError(f"the outputs of the shipped {cell} have load indices of different lengths")
    columns = list(zip(*(indices[output][1] for output in outputs)))
    tables = characterise.characterise(view, corner, Grid(slews, columns), netlist(cell), "liberty", kit=entry.kit,
                                       span=slew_span(header),
                                       log=lambda line: print(line, file=sys.stderr, flush=True), priority=priority)
    area = views.lef_area(views.kit_lef(), cell)
    text = writer.library_text(header, view, tables, area, command_text(entry, corner.name, cell),
                               header.operating_conditions.process)
    return tables, text


def report_row(tables, load_seconds):
    """One line of the corner's report. Times are core-seconds of ngspice processes, empty where the run cache served,
    and load_seconds is the corner's model load, timed alone."""
    grid_passes = [one for one in tables.passes if one["pass"].startswith("pass")]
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
            "core_s_per_transient_after_load": rounded((core - load) / transients if simulated else None, 4)}


def priorities(jobs):
    """{(cell, corner): rank}, the cells with most arc copies first and the lower supply first at equal size, since
    their runs are longest."""
    def size(job):
        cell, corner = job
        view = views.read_cell(views.shipped_liberty(), cell)
        events, _ = plan.plan(view)
        return (-len(events) * len(view.outputs), corner.vdd)

    return {(cell, corner.name): rank for rank, (cell, corner) in enumerate(sorted(jobs, key=size))}


def build(name, corners=None, cells=None):
    entry = library(name)
    all_cells, all_corners = specification(entry)
    chosen_corners = [corner for corner in all_corners if not corners or corner.name in corners]
    unknown = set(corners or ()) - {corner.name for corner in all_corners}
    unknown |= set(cells or ()) - set(all_cells)
    if unknown:
        raise BuildError(f"library {name} has no corner or cell {', '.join(sorted(unknown))}")
    header = views.read_header(views.shipped_liberty())
    jobs, touched = [], []
    for corner in chosen_corners:
        for cell in [cell for cell in all_cells if not cells or cell in cells]:
            reason = held_back(entry, cell, corner.name)
            target = output_folder(corner.name) / f"{cell}.lib"
            touched.append((cell, corner.name))
            if reason:
                target.unlink(missing_ok=True)
                print(f"{cell} at {corner.name}: left out, {reason}", file=sys.stderr)
                continue
            if not netlist(cell).is_file():
                raise BuildError(f"no netlist for {cell} at {netlist(cell)}; run `signoff extract "
                                 f"signoff/{entry.configuration}.toml` first")
            # A stale library must not stand in for one that fails now.
            target.unlink(missing_ok=True)
            jobs.append((cell, corner))
    # Every cell runs in its own thread, and their ngspice processes share the pool's slots. A cell that fails
    # leaves the others to finish and be written, and the build fails at the end naming it.
    print(f"liberty {name}: {len(jobs)} cell libraries on {workers.count()} workers", file=sys.stderr, flush=True)
    built, failures = [], []
    if jobs:
        with concurrent.futures.ThreadPoolExecutor(max_workers=len(jobs)) as pool:
            ranks = priorities(jobs)
            futures = {pool.submit(build_one, entry, cell, corner, header, ranks[cell, corner.name]): (cell, corner)
                       for cell, corner in jobs}
            for future in concurrent.futures.as_completed(futures):
                cell, corner = futures[future]
                try:
                    tables, text = future.result()
                # Any error of one cell fails the build at the end, after the others are written.
                except Exception as error:
                    failures.append(f"{cell} at {corner.name}: {type(error).__name__}: {error}")
                    print(f"liberty {name}: {cell} at {corner.name} failed: {type(error).__name__}: {error}",
                          file=sys.stderr, flush=True)
                    continue
                folder = output_folder(corner.name)
                folder.mkdir(parents=True, exist_ok=True)
                temporary = folder / f".{cell}.lib.tmp"
                temporary.write_text(text)
                os.replace(temporary, folder / f"{cell}.lib")
                built.append(tables)
                print(f"liberty {name}: wrote {folder / f'{cell}.lib'}, {len(built)} of {len(jobs)}", file=sys.stderr, flush=True)
    loads = model_loads(entry, built, slew_span(header))
    rows = [report_row(tables, loads[tables.corner.name]) for tables in built]
    for corner in chosen_corners:
        written = [row for row in rows if row["corner"] == corner.name]
        report = output_folder(corner.name) / "report.csv"
        kept = pandas.DataFrame()
        if report.exists():
            kept = pandas.read_csv(report)
            # A cell that failed or was left out loses its old row with its library.
            kept = kept[~kept["cell"].isin([cell for cell, name in touched if name == corner.name])]
        frame = pandas.concat([kept, pandas.DataFrame(written)], ignore_index=True) if written else kept
        if not frame.empty:
            report.parent.mkdir(parents=True, exist_ok=True)
            frame.sort_values("cell").to_csv(report, index=False)
        else:
            report.unlink(missing_ok=True)
    if failures:
        raise BuildError(f"{len(failures)} of {len(jobs)} cell libraries failed:\n" + "\n".join(failures))
    return rows
