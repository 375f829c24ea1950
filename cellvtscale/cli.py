import argparse
import concurrent.futures
import os
import subprocess
import sys
from pathlib import Path

import pandas as pd

from . import corners, fit, fo4, inversion, kits, mixvt, paths, pending, points, samples, shortcircuit, spice, sweep, workers
from .liberty import build as liberty_build
from .liberty import characterise, views
from .liberty import checks as liberty_checks
from .liberty import histograms as liberty_histograms
from .liberty import mapping as liberty_mapping
from .liberty import point as liberty_point
from .liberty import timing as liberty_timing

DEFAULT_KIT = "sky130"
DEFAULT_LIBRARY = "sky130hd"
TARGET_CORNER = "tt_025C_1v50"


def _process(arguments):
    entry = kits.kit(arguments.kit)
    return entry.check_process(arguments.process or os.environ.get("SIGNOFF_PROCESS") or entry.default_process)


def _flavours(arguments):
    """The flavours named, else the kit's base flavours, so a flavour added to a kit entry joins no run by itself."""
    entry = kits.kit(arguments.kit)
    chosen = arguments.flavour or list(entry.base_flavours)
    for flavour in chosen:
        entry.flavour(flavour)
    return chosen


def _figures(values):
    for figure in fo4.FIGURES:
        print(f"{figure} = {values[figure]:.6e}")


# COMMANDS
def sweep_command(arguments):
    frames = sweep.sweep(arguments.kit, _process(arguments), _flavours(arguments))
    for flavour, frame in frames.items():
        print(f"{flavour}: {len(frame)} sweep points from {frame.run.iloc[0]}")


def _beta(found):
    print(f"beta of the base flavours {' '.join(kits.kit(found.kit).base_flavours)}: {found.beta:.4f}")
    for row in found.spread.itertuples():
        print(f"  {row.flavour} {row.input} inputs: mean {row.mean:.3f}, {row.min:.3f} to {row.max:.3f}, {row.count} stages")


def fit_command(arguments):
    process = _process(arguments)
    found = fo4.fits(arguments.kit, process, _flavours(arguments))
    _beta(found)
    for flavour in found.tables:
        print(f"{flavour}: {fit.table_path(arguments.kit, process, flavour)}")
    for flavour, reason in found.failures.items():
        print(f"{flavour}: no fit, {reason}")


def _left_out(result):
    for flavour, rows in result.left_out.groupby("flavour", sort=False):
        values = ", ".join(f"{row.temp_C:g} C {row.failure or f'{row.worst_ratio:.3f}'}"
                           f"{' (K extended)' if row.extrapolated else ''}" for row in rows.itertuples())
        print(f"{flavour} training error with one temperature left out, worst ratio: {values}")


def _devices(kit, process, flavours):
    result = fo4.devices(kit, process, flavours)
    _beta(result.fits)
    for flavour in flavours:
        state = "published" if flavour in result.published else "not published"
        if flavour in result.fits.failures:
            print(f"{flavour}: no fit ({state}), {result.fits.failures[flavour]}")
        else:
            print(f"{flavour}: worst held-out ratio {result.ratios[flavour]:.3f} ({state})")
    _left_out(result)
    flavour, ratio = result.worst
    print(f"worst over the published flavours: {ratio:.3f} ({flavour})")
    return result


def fo4_command(arguments):
    _devices(arguments.kit, _process(arguments), _flavours(arguments))


def run_command(arguments):
    """The whole flow for the embedded default: sky130 at its typical process, with each base flavour's fit, held-out
    playback and temperature inversion, the mixed fingers and the short-circuit split, and the five hd cells at the
    target corner. It ends with each output and its headline figure."""
    entry = kits.kit(DEFAULT_KIT)
    process, flavours = entry.default_process, list(entry.base_flavours)
    configuration = liberty_build.FULL[DEFAULT_LIBRARY][0]
    extract(configuration)
    # The Liberty build shares the pool's slots with the device studies, so both go on at once.
    with concurrent.futures.ThreadPoolExecutor(max_workers=1) as pool:
        libraries = pool.submit(liberty_build.build, configuration, [TARGET_CORNER])
        devices = _devices(DEFAULT_KIT, process, flavours)
        inversions = inversion.study(DEFAULT_KIT, process, flavours)
        mixed = mixvt.study(DEFAULT_KIT, process)
        shares = shortcircuit.study(DEFAULT_KIT, process)
        rows = libraries.result()
    print()
    for line in summary(DEFAULT_KIT, process, devices, inversions, mixed, shares, rows):
        print(line)


def summary(kit, process, devices, inversions, mixed, shares, rows):
    """One line an output file of the run, with its headline figure."""
    def shown(path):
        return os.path.relpath(path, paths.ROOT)

    folder = paths.kit_folder(kit, process)
    lines = [f"summary of {kit} at {process} and the {DEFAULT_LIBRARY} cells at {TARGET_CORNER}:"]
    for flavour in devices.ratios:
        state = "" if flavour in devices.published else ", not published by signoff/pending"
        lines.append(f"{shown(fit.table_path(kit, process, flavour))}: {flavour} worst held-out ratio "
                     f"{devices.ratios[flavour]:.3f} of the allowance{state}")
    lines.append(f"{shown(folder / 'fo4' / 'report.csv')}: the held-out points of every flavour")
    for flavour, found in inversions.items():
        row = found.row
        direct = "none" if row.get("direct_V") is None else f"{row['direct_V']:.4f} V"
        fitted = "none" if row.get("fit_V") is None else f"{row['fit_V']:.4f} V" + (
            " (extrapolated)" if row.get("extrapolated") else "")
        lines.append(f"{shown(folder / 'inversion.csv')}: {flavour} inversion supply direct {direct}, fitted {fitted}")
    lines.append(f"{shown(folder / 'mixvt' / 'report.csv')}: mixed fingers, worst ratio {mixvt.worst(mixed.matches).ratio:.3f} "
                 "of the allowance")
    for factor, group in shares.groupby("slew_factor"):
        lines.append(f"{shown(folder / 'shortcircuit.csv')}: short-circuit energy from lvt to hvt reduced by "
                     f"{group.measured_reduction.mean() * 100:.1f} % at {factor}x the chain's ramps")
    for row in rows:
        path = liberty_build.output_folder(row["library"], row["corner"]) / f"{row['cell']}.lib"
        lines.append(f"{shown(path)}: off-grid worst {row['offgrid_worst_ratio']:.3f} of the allowance")
    return lines


def extract(name):
    """The cells' netlists of a cell configuration, extracted by signoff as its own re-simulation reads them. A
    library that simulates the kit's netlists has none to extract."""
    chosen = liberty_build.configuration(name)
    if chosen.library.views.netlist:
        return
    configuration = f"signoff/{name}.toml"
    try:
        done = subprocess.run(["signoff", "extract", configuration], cwd=paths.ROOT, capture_output=True, text=True)
    except FileNotFoundError:
        raise liberty_build.BuildError("signoff is not on PATH, so the cells can't be extracted") from None
    if done.returncode:
        raise liberty_build.BuildError(f"signoff extract {configuration} failed: {(done.stdout + done.stderr).strip()[-400:]}")


def _configurations(arguments):
    """The cell configurations named, each library standing for its full configurations."""
    names = list(arguments.configuration or [])
    for name in arguments.library or []:
        if name not in liberty_build.FULL:
            raise liberty_build.BuildError(f"unknown library {name!r}; the libraries are {', '.join(liberty_build.FULL)}")
        names.extend(liberty_build.FULL[name])
    if not names:
        raise liberty_build.BuildError("name a cell configuration with --configuration, or a library with --library")
    return list(dict.fromkeys(names))


def liberty_command(arguments):
    names = _configurations(arguments)
    if arguments.extract:
        for name in names:
            extract(name)
    rows = liberty_build.build(names, arguments.corner, arguments.cell)
    for row in rows:
        print(f"{row['cell']} {row['corner']}: {row['slews']} slews by {row['loads']} loads, {row['events']} events, "
              f"{row['passes']} passes, worst centre {row['worst_centre_of_quarter']} of the quarter, off-grid worst "
              f"{row['offgrid_worst_ratio']} of the allowance, largest slew jump {row['jump_worst_ratio']} of it, "
              f"{len(row['split_arcs'].split('; ')) if row['split_arcs'] else 0} arcs per side state"
              + (", extrapolated" if row["extrapolated"] else ""))


def arc_point_command(arguments):
    """One event of a written cell at one slew and load: each table of its arc against a direct run of the event."""
    direction = {"rise": 0, "fall": 1}[arguments.input]
    rows = liberty_point.arc_point(arguments.library, arguments.corner, arguments.cell, arguments.pin, arguments.when,
                                   arguments.slew, arguments.load, direction)
    for row in rows:
        state = f" when {row.when}" if row.when else ""
        print(f"{row.table}{state}: table {row.written:.5g} ns, direct {row.direct:.5g} ns, {row.ratio:.3f} of the allowance")


def checks_command(arguments):
    """The own Liberty checks of one corner, as the cell configuration's bench prints them: one figure a line."""
    corner = arguments.corner or os.environ.get("SIGNOFF_CORNER")
    if not corner:
        raise liberty_checks.CheckError("no corner given, and SIGNOFF_CORNER is not set")
    name = arguments.configuration
    findings, left_out = liberty_checks.corner_findings(name, corner)
    for cell, found in findings.items():
        for check, finding in found.items():
            print(f"{cell} {check}: {finding.figure:.4g} at {finding.where}")
    for cell in left_out:
        print(f"{cell}: left out at {corner} by the pending list")
    for check, figure in (("offgrid", "offgrid_worst_ratio"), ("leakage", "leakage_worst_pct"), ("energy", "energy_worst_pct")):
        worst = max((found[check] for found in findings.values()), key=lambda finding: finding.figure)
        print(f"{figure} = {worst.figure:.4f}")
    for label, finding in liberty_checks.power_findings(name, corner).items():
        print(f"fa_2 power {label}: {finding.where}")
        print(f"fa2_power_{label}_pct = {finding.figure:.4f}")
    results = liberty_timing.path_results(name, corner)
    for result in results:
        print(f"path {result.path} {result.edge} input: OpenSTA {result.sta_ns:.6g} ns, ngspice {result.spice_ns:.6g} ns, "
              f"{result.error_pct:.2f} %; with its SDF {result.sdf_ns:.6g} ns, {result.sdf_pct:.4f} %")
    print(f"path_worst_pct = {liberty_timing.worst(results, lambda result: result.error_pct).error_pct:.4f}")
    print(f"sdf_worst_pct = {liberty_timing.worst(results, lambda result: result.sdf_pct).sdf_pct:.4f}")
    mapped = liberty_mapping.mapping_results(name, corner)
    for result in mapped:
        print(f"mapping {result.mapping}: " + ", ".join(f"{count} {kind}" for kind, count in sorted(result.used.items())))
    print(f"mapping_written = {sum(result.written_count for result in mapped)}")
    print(f"mapping_unmapped = {sum(result.unmapped_count for result in mapped)}")


def histograms_command(arguments):
    """Error histograms of delays and slews against the kits' tables, from the sign-off run's comparison."""
    for corner, frame in liberty_histograms.histograms(arguments.configuration).items():
        print(f"{corner}: build/histograms/{arguments.configuration}/{corner}/")
        for row in frame.itertuples():
            print(f"  {row.cell} {row.kind}: {row.entries} entries, median {row.median_pct:.2f} %, "
                  f"90th percentile {row.p90_pct:.2f} %")


def predict_command(arguments):
    kit, process, flavour = arguments.kit, _process(arguments), arguments.flavour[0]
    model = fit.load_model(kit, process, flavour)
    held = pending.held_back(kit, flavour, process)
    _figures(model.predict(arguments.vdd, arguments.temp))
    if held:
        key, reason = held
        print(f"cellvtscale: {kit} {flavour} at {process} is unpublished ({key} in signoff/pending, {reason})", file=sys.stderr)


def fo4_point_command(arguments):
    """A direct run of one point. It keeps the saved taps, and checks the deck's measurements against their crossings."""
    kit, process, flavour = arguments.kit, _process(arguments), arguments.flavour[0]
    spec = points.load(kit, flavour=flavour)
    sweeps = sweep.sweep(kit, process, [flavour])
    # A companion point at the far training temperature lets the study check that delays move with temperature.
    far = max(spec.training_temperatures, key=lambda temp: abs(temp - arguments.temp))
    chosen = sorted([points.Point(arguments.temp, arguments.vdd), points.Point(far, arguments.vdd)])
    study = f"fo4_point/{arguments.vdd:g}V_{arguments.temp:g}C"
    frame = fo4.direct(kit, process, [(study, flavour, chosen)], sweeps, waveforms=True)[study, flavour]
    summary = fo4.summarize(frame)
    asked = summary[summary.temp_C == arguments.temp].iloc[0]
    _figures({figure: asked[f"{figure}_s"] for figure in fo4.FIGURES})


def bench_command(arguments):
    """The sign-off bench: one figure a line, as name = number."""
    kit, process = arguments.kit, _process(arguments)
    flavours = _flavours(arguments)
    result = fo4.devices(kit, process, flavours, between=arguments.between)
    _beta(result.fits)
    for flavour in flavours:
        if flavour in result.fits.failures:
            print(f"{flavour}: no fit, {result.fits.failures[flavour]}")
            continue
        print(f"{flavour}_ratio = {result.ratios[flavour]:.4f}")
        if arguments.between:
            print(f"{flavour}_between_ratio = {result.between_ratios[flavour]:.4f}")
    _left_out(result)
    held = [flavour for flavour in flavours if flavour not in result.published]
    if held:
        print(f"not published, by the pending list: {' '.join(held)}")
    flavour, ratio = result.worst
    print(f"worst_error_ratio = {ratio:.4f}")
    if arguments.between:
        flavour, ratio = result.between_worst
        print(f"between_worst_ratio = {ratio:.4f}")
    committed, stale = samples.stale(kit, process, flavours)
    for path in stale:
        table = fit.table_path(kit, process, path.stem)
        print(f"samples/{kit}/{process}/{path.name} {'differs from' if table.is_file() else 'has no table at'} {paths.shown(table)}")
    print(f"samples = {len(committed)}")
    print(f"stale_samples = {len(stale)}")
    print(f"beta = {result.fits.beta:.4f}")
    print(f"workers = {workers.count()}")
    print(f"cache_misses = {spice.counts['misses']}")


def inversion_command(arguments):
    """Direct and fitted inversion supplies. Values print as name = number, for the sign-off bench."""
    kit, process = arguments.kit, _process(arguments)
    results = inversion.study(kit, process, _flavours(arguments))
    for flavour, found in results.items():
        row = found.row
        if row.get("direct_V") is None:
            print(f"{flavour}: no direct inversion supply, {row['status']}; cold less hot: {row['scan_cold_minus_hot']}")
        else:
            print(f"inversion_{flavour}_direct_V = {row['direct_V']:.4f}")
        if row.get("fit_V") is None:
            print(f"{flavour}: no fitted inversion supply above {row['floor_V']:.3f} V, {row['fit_crossings']} crossings")
        else:
            state = " (extrapolated)" if row["extrapolated"] else ""
            print(f"inversion_{flavour}_fit_V = {row['fit_V']:.4f}")
            print(f"{flavour}: fitted {row['fit_V']:.4f} V{state}; tpHL sum {_edge(row, 'tphl_sum')}; "
                  f"tpLH sum {_edge(row, 'tplh_sum')}")
    held = [flavour for flavour, found in results.items() if not found.row["published"]]
    if held:
        print(f"not published, by the pending list: {' '.join(held)}")
    print(f"workers = {workers.count()}")
    print(f"cache_misses = {spice.counts['misses']}")


def mixvt_command(arguments):
    """Equation 7's fingers and the mixed inverters against the single ones. Values print as name = number, for the
    sign-off bench."""
    kit, process = arguments.kit, _process(arguments)
    result = mixvt.study(kit, process, None if arguments.target is None else [arguments.target])
    for (polarity, temp), law in result.laws.items():
        print(f"{polarity} unit device at {temp:g} C: VT {law.vt:.4f} V, alpha {law.alpha:.4f}, a shift of "
              f"{mixvt.SWEEP_SHIFT_V:g} V moves its constant-current VT by {result.sweep_moved[polarity, temp] * 1000:.1f} mV")
    width = sum(mixvt.UNITS.values()) * mixvt.UNIT_WIDTH_UM
    for setting, powers in result.powers.items():
        print(f"{setting} power per um of width: " + ", ".join(f"{power / width * 1e9:.4g} nW at {shift:+g} V"
                                                               for shift, power in sorted(powers.items())))
    for match in result.matches:
        widths = ", ".join(f"{polarity} {found.low_units} VTL and {found.high_units} VTH units (fractions {found.fractions.low:.4f} "
                           f"and {found.fractions.high:.4f})" for polarity, found in match.fingers.items())
        differences = ", ".join(f"{figure} {value:.2f} %" for figure, value in match.differences.items())
        print(f"{match.setting} {match.target:+g} V: {widths}, {match.widths_um[0]:g} um against {match.widths_um[1]:g} um; "
              f"{differences}")
    print(f"mixvt_worst_ratio = {mixvt.worst(result.matches).ratio:.4f}")
    print(f"cache_misses = {spice.counts['misses']}")


def shortcircuit_command(arguments):
    """Short-circuit and switching energy of the lvt and hvt inverters, and the reductions. Values print as
    name = number, for the sign-off bench."""
    kit, process = arguments.kit, _process(arguments)
    frame = shortcircuit.study(kit, process)
    for row in frame.itertuples():
        estimated = "none" if row.estimated_reduction is None or pd.isna(row.estimated_reduction) else f"{row.estimated_reduction:.2%}"
        print(f"{row.vdd_V:g} V, {row.slew_factor}x the chain's ramps: short-circuit share lvt {row.lvt_share:.2%}, "
              f"hvt {row.hvt_share:.2%}; reduction measured {row.measured_reduction:.2%}, estimated {estimated}"
              + (f" ({row.estimate})" if row.estimate else "") + f"; second method within {row.lvt_second_agreement_pct:.2f} "
              f"and {row.hvt_second_agreement_pct:.2f} %")
    for factor, rows in frame.groupby("slew_factor"):
        print(f"reduction_measured_x{factor}_pct = {rows.measured_reduction.mean() * 100:.4f}")
    estimated = frame.drop_duplicates("vdd_V").estimated_reduction.astype(float)
    if estimated.isna().any():
        print("the estimate is missing at some supply, where the lvt cube is zero")
    else:
        print(f"reduction_estimated_pct = {estimated.mean() * 100:.4f}")
    worst = max(frame.lvt_second_agreement_pct.max(), frame.hvt_second_agreement_pct.max())
    print(f"second_method_worst_pct = {worst:.4f}")
    print(f"cache_misses = {spice.counts['misses']}")


def shift_survey_command(arguments):
    for row in mixvt.survey(arguments.kit, _process(arguments)):
        print(f"{row.kit} {row.flavour} {row.polarity}: {row.parameter} {row.before:g} to {row.after:g} moves the current "
              f"from {row.current_before:.4g} to {row.current_after:.4g} A, {row.change_pct:+.2f} %, {row.sense}")


def corners_command(arguments):
    """The slowest and fastest process and temperature per flavour and supply, from the fitted tables of every
    process."""
    found, frame, out = corners.study(arguments.kit, arguments.folder and Path(arguments.folder))
    for (process, flavour), key in sorted(found.held.items()):
        print(f"{flavour} at {process}: left out, {key} in signoff/pending")
    for row in frame.itertuples():
        print(f"{row.flavour} {row.vdd_V:.3f} V: slowest {row.slowest} ({row.slowest_s * 1e12:.1f} ps), "
              f"fastest {row.fastest} ({row.fastest_s * 1e12:.1f} ps), over {row.processes}")
    for column in ("slowest", "fastest"):
        for flavour, low, high, below, above in corners.changes(frame, column):
            print(f"{flavour}: the {column} corner moves from {below} to {above} between {low:.3f} and {high:.3f} V")
    print(f"table: {paths.shown(out)}")


def _edge(row, edge):
    def value(source):
        found = row.get(f"{edge}_{source}_V")
        if found is None or found != found:
            return f"{row[f'{edge}_{source}_crossings']} crossings"
        return f"{found:.4f} V"

    return f"direct {value('direct')}, fitted {value('fit')}"


def pending_command(arguments):
    """Print the list of open items, and fail where a row names an accuracy gate."""
    found = pending.rows()
    print(pending.PENDING.read_text(), end="")
    gates = pending.accuracy_rows(found)
    print(f"{len(found)} open items")
    if gates:
        raise ValueError(f"an accuracy gate stands on the pending list: {', '.join(gates)}")


# PARSER
def parser():
    top = argparse.ArgumentParser(prog="cellvtscale", description="Alpha-power delay fits per threshold flavour, from ngspice runs")
    commands = top.add_subparsers(dest="command", required=True)

    def command(name, function, text, point=False, one_flavour=False):
        entry = commands.add_parser(name, help=text, description=text)
        entry.set_defaults(function=function)
        if name in ("run", "pending"):
            return entry
        if name == "histograms":
            entry.add_argument("--configuration", required=True, help="a cell configuration, such as sky130hd_cells")
            return entry
        if name == "arc-point":
            entry.add_argument("--library", required=True, help="sky130hd or asap7")
            entry.add_argument("--corner", required=True, help="such as tt_025C_1v80")
            entry.add_argument("--cell", required=True, help="the cell's full name")
            entry.add_argument("--pin", required=True, help="the input that switches")
            entry.add_argument("--when", default="", help="the other inputs' levels, such as A0&S")
            entry.add_argument("--input", choices=("rise", "fall"), required=True, help="the input's edge")
            entry.add_argument("--slew", type=float, required=True, help="input slew in ns")
            entry.add_argument("--load", type=float, required=True, help="load on every output in pF")
            return entry
        if name == "checks":
            entry.add_argument("--configuration", required=True, help="a cell configuration, such as asap7_sample")
            entry.add_argument("--corner", help="default: SIGNOFF_CORNER")
            return entry
        if name == "liberty":
            entry.add_argument("--configuration", action="append",
                               help="a cell configuration; repeat for several, built in one pool")
            entry.add_argument("--library", action="append",
                               help="sky130hd or asap7, for the library's full configuration; repeat for several")
            entry.add_argument("--corner", action="append", help="repeat for several; default: every corner")
            entry.add_argument("--cell", action="append", help="repeat for several; default: every cell")
            entry.add_argument("--extract", action="store_true",
                               help="extract the cells with signoff first, where the library simulates extractions")
            return entry
        entry.add_argument("--kit", required=True)
        if name == "corners":
            entry.add_argument("--folder", help="default: build/KIT, with the tables under PROCESS/fit/")
            return entry
        entry.add_argument("--process", help="default: SIGNOFF_PROCESS, else the kit's typical process")
        if name == "mixvt":
            entry.add_argument("--target", type=float,
                               help="the target's |VT| shift from the unit device's in volts; default: -0.05, 0 and 0.05")
        if name in ("mixvt", "shift-survey", "shortcircuit"):
            return entry
        entry.add_argument("--flavour", action="append", required=one_flavour,
                           help="one flavour" if one_flavour else "repeat for several; default: the kit's base flavours")
        if name == "bench":
            entry.add_argument("--between", action="store_true",
                               help="also judge the supplies midway between the specification's, at -40 and 125 C")
        if point:
            entry.add_argument("--vdd", type=float, required=True, help="supply in volts")
            entry.add_argument("--temp", type=float, required=True, help="temperature in Celsius")
        return entry

    command("sweep", sweep_command, "I-V sweeps of each flavour's devices")
    command("fit", fit_command, "sweeps, FO4 training runs and the alpha-power look-up tables")
    command("fo4", fo4_command, "fits and FO4 playback at the held-out points")
    command("run", run_command, "the whole flow on the embedded default, sky130")
    command("predict", predict_command, "chain and per-edge sums from the look-up tables", point=True, one_flavour=True)
    command("fo4-point", fo4_point_command, "chain and per-edge sums from a direct ngspice run", point=True, one_flavour=True)
    command("bench", bench_command, "the sign-off bench of a kit's device configuration")
    command("corners", corners_command, "the slowest and fastest process and temperature per flavour and supply, by the fits")
    command("inversion", inversion_command, "the supply where the chain delay is the same at -40 and 125 C, direct and fitted")
    command("mixvt", mixvt_command, "an intermediate threshold from mixed fingers, against the single target device")
    command("shortcircuit", shortcircuit_command, "short-circuit energy of the sky130 lvt and hvt inverters against the Veendrick cube")
    command("shift-survey", shift_survey_command, "whether the kit's threshold shift parameter moves its devices' current")
    command("liberty", liberty_command, "NLDM Liberty of the library's cells, one library a cell and corner")
    command("arc-point", arc_point_command, "one event of a written cell at one point, its tables against a direct run")
    command("checks", checks_command, "the own Liberty checks of the libraries just built at one corner")
    command("histograms", histograms_command, "error histograms against the kits' tables, from the sign-off run")
    command("pending", pending_command, "print the open items; fail where one names an accuracy gate")
    return top


ERRORS = (spice.RunError, fit.FitError, fit.TableError, kits.UnknownName, points.SpecificationError,
          pending.PendingError, liberty_build.BuildError, characterise.CharacteriseError, views.ViewError, workers.SlotError,
          liberty_checks.CheckError, mixvt.MixvtError, shortcircuit.ShortCircuitError,
          ValueError)


def main(argv=None):
    arguments = parser().parse_args(argv)
    if getattr(arguments, "flavour", None) and len(arguments.flavour) > 1 and arguments.command in ("predict", "fo4-point"):
        parser().error(f"{arguments.command} takes one flavour")
    try:
        arguments.function(arguments)
    except ERRORS as error:
        print(f"cellvtscale: {error}", file=sys.stderr)
        return 1
    return 0
