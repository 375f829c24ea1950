import dataclasses
import re

import pandas

from .. import kits, paths, spice
from . import views
from .build import configuration, header_of, held_back, library_folder, netlist, shipped, slew_thresholds
from .checks import CheckError, run_tool
from .plan import port_order

PATH_SCRIPT = paths.ROOT / "sta" / "path.tcl"
# The transient after the input ramp, and its largest step, over the path's expected delay.
SETTLE_NS = {"sky130": 20.0, "asap7": 2.0}
STEP_NS = {"sky130": 0.005, "asap7": 0.0005}


@dataclasses.dataclass(frozen=True)
class Stage:
    """One cell of a path: the pin that the path enters, the output it leaves by, and the levels of the other inputs."""
    cell: str
    pin: str
    output: str
    side: tuple


@dataclasses.dataclass(frozen=True)
class Wire:
    """The route between two cells: its length in um, and its resistance and capacitance per um in ohm and pF."""
    length: float
    ohms_per_um: float
    pf_per_um: float

    @property
    def ohms(self):
        return self.length * self.ohms_per_um

    @property
    def pf(self):
        return self.length * self.pf_per_um


@dataclasses.dataclass(frozen=True)
class Path:
    name: str
    library: str
    stages: tuple
    wire: Wire
    # The input port's slew in ns and each end output's load in pF
    slew: float
    load: float


# The signal wire RC of each platform's setRC.tcl in the flow: sky130hd met1, and ASAP7's signal average.
SKY130_WIRE = Wire(20.0, 0.8929, 1.72375e-4)
ASAP7_WIRE = Wire(5.0, 32.3151, 1.73323e-4)
HD = "sky130_fd_sc_hd__"


def _xnor2_chain(flavour):
    cell = f"XNOR2x1_ASAP7_75t_{flavour}"
    return Path(f"xnor2_{flavour}", "asap7",
                tuple(Stage(cell, "A", "Y", (("B", number % 2),)) for number in range(5)), ASAP7_WIRE, 0.02, 0.002)


# A unate arc's tables take its slowest side state, so the paths hold a221oi_1, mux2i_1 and fa_2 in theirs: one of B1
# and B2 high, A1 high on A0 and A0 high on A1, and B high with CIN low on A to COUT. With B1, B2 and A1 low the
# fall arrival of the hd path read 10.4 % long at tt_025C_1v80.
HD_PATH = Path("hd", "sky130hd", (
    Stage(HD + "clkbuf_8", "A", "X", ()),
    Stage(HD + "a221oi_1", "A1", "Y", (("A2", 1), ("B1", 1), ("B2", 0), ("C1", 0))),
    Stage(HD + "nor3_4", "A", "Y", (("B", 0), ("C", 0))),
    Stage(HD + "mux2i_1", "A0", "Y", (("A1", 1), ("S", 0))),
    Stage(HD + "fa_2", "A", "SUM", (("B", 1), ("CIN", 0))),
), SKY130_WIRE, 0.1, 0.01)
# The three mux2i_1 take the path through A0, A1 and S, the last a non-unate arc in the state where Y follows S.
MUX_PATH = Path("hd_mux", "sky130hd", (
    Stage(HD + "clkbuf_8", "A", "X", ()),
    Stage(HD + "mux2i_1", "A0", "Y", (("A1", 1), ("S", 0))),
    Stage(HD + "mux2i_1", "A1", "Y", (("A0", 1), ("S", 1))),
    Stage(HD + "mux2i_1", "S", "Y", (("A0", 1), ("A1", 0))),
    Stage(HD + "clkbuf_8", "A", "X", ()),
), SKY130_WIRE, 0.1, 0.01)
# A ripple carry: the carry enters the first fa_2 on A and the next two on CIN, each SUM left open.
CARRY_PATH = Path("hd_carry", "sky130hd", (
    Stage(HD + "clkbuf_8", "A", "X", ()),
    Stage(HD + "fa_2", "A", "COUT", (("B", 1), ("CIN", 0))),
    Stage(HD + "fa_2", "CIN", "COUT", (("A", 1), ("B", 0))),
    Stage(HD + "fa_2", "CIN", "COUT", (("A", 1), ("B", 0))),
    Stage(HD + "clkbuf_8", "A", "X", ()),
), SKY130_WIRE, 0.1, 0.01)
HDLL = "sky130_fd_sc_hdll__"
# The hd path without fa_2, which hdll does not have, on the twins
HDLL_PATH = Path("hdll", "sky130hdll", tuple(Stage(HDLL + stage.cell.removeprefix(HD), stage.pin, stage.output, stage.side)
                                             for stage in HD_PATH.stages[:4]), SKY130_WIRE, 0.1, 0.01)


def buffer_path(name, library, cell):
    """Five buffers, for a sample that holds one buffer alone."""
    return Path(name, library, tuple(Stage(cell, "A", "X", ()) for _ in range(5)), SKY130_WIRE, 0.1, 0.01)


PATHS = {
    "sky130hd_cells": (HD_PATH,),
    "sky130hd_corners": (HD_PATH,),
    "sky130hd_sample_slow": (buffer_path("hd_buffers", "sky130hd", HD + "clkbuf_8"),),
    "sky130hdll_cells": (HDLL_PATH,),
    "sky130hdll_sample": (buffer_path("hdll_buffers", "sky130hdll", HDLL + "clkbuf_8"),),
    "sky130hd_sample_shipped": (MUX_PATH,),
    "sky130hd_sample_target": (CARRY_PATH,),
    "asap7_cells": tuple(_xnor2_chain(flavour) for flavour in ("R", "L", "SL")),
    "asap7_sample": (_xnor2_chain("R"),),
}


# SENSITIZATION
def senses(path, view_of):
    """Each stage's sense within its side state, after checking that the side values let the path through. A side
    value that blocks the path fails before any run."""
    found = []
    for number, stage in enumerate(path.stages):
        view = view_of(stage.cell)
        side = dict(stage.side)
        expected = set(view.inputs) - {stage.pin}
        if set(side) != expected:
            raise CheckError(f"path {path.name}: stage {number + 1}, {stage.cell}, holds {', '.join(sorted(side)) or 'no input'} "
                             f"but its other inputs are {', '.join(sorted(expected)) or 'none'}")
        function = view.function(stage.output)
        low, high = (function.value({**side, stage.pin: level}) for level in (0, 1))
        if low == high:
            raise CheckError(f"path {path.name}: stage {number + 1}, {stage.cell}, is blocked: with "
                             f"{', '.join(f'{pin}={level}' for pin, level in stage.side)} its {stage.output} stays at "
                             f"{int(low)} whatever {stage.pin} does")
        found.append("positive_unate" if high else "negative_unate")
    return found


def output_edge(found, input_edge):
    inverting = sum(sense == "negative_unate" for sense in found) % 2
    return input_edge if not inverting else {"rise": "fall", "fall": "rise"}[input_edge]


# NAMES
def nets(path):
    """The path's nets, from the input port through each wire to the end port."""
    return ["in", *(f"n{number}" for number in range(1, len(path.stages))), "out"]


def extra_outputs(path, view_of):
    """Each stage's outputs that the path does not leave by, as (stage number, pin). The last stage's drive the end
    load as ports, and the others are left open."""
    found = []
    for number, stage in enumerate(path.stages):
        found += [(number, pin) for pin in view_of(stage.cell).outputs if pin != stage.output]
    return found


# VERILOG
def verilog(path, view_of):
    ports = ["in", "out"] + [f"s{number}_{pin}" for number, stage in enumerate(path.stages) for pin, _ in stage.side]
    ends = [f"e{number}_{pin}" for number, pin in extra_outputs(path, view_of) if number == len(path.stages) - 1]
    lines = [f"module {path.name} ({', '.join(ports + ends)});", "  input in;", "  output out;"]
    lines += [f"  input {port};" for port in ports[2:]] + [f"  output {port};" for port in ends]
    wires = nets(path)
    lines += [f"  wire {net};" for net in wires[1:-1]]
    for number, stage in enumerate(path.stages):
        connections = [f".{stage.pin}({wires[number]})", f".{stage.output}({wires[number + 1]})"]
        connections += [f".{pin}(s{number}_{pin})" for pin, _ in stage.side]
        for other, pin in extra_outputs(path, view_of):
            if other == number:
                connections.append(f".{pin}(e{number}_{pin})" if number == len(path.stages) - 1 else f".{pin}()")
        lines.append(f"  {stage.cell} u{number} ({', '.join(connections)});")
    lines.append("endmodule")
    return "\n".join(lines) + "\n"


# SPEF
def spef(path, units):
    """The wires between the cells as one resistor with half the capacitance at each end, in the library's units."""
    farads = {1e-12: "PF", 1e-15: "FF"}[1e-12 / units.capacitance]
    seconds = {1e-9: "NS", 1e-12: "PS"}[1e-9 / units.time]
    lines = ['*SPEF "IEEE 1481-1998"', f'*DESIGN "{path.name}"', '*DATE "0"', '*VENDOR "cellvtscale"',
             '*PROGRAM "cellvtscale"', '*VERSION "1"', '*DESIGN_FLOW "NETLIST_TYPE_VERILOG"', "*DIVIDER /",
             "*DELIMITER :", "*BUS_DELIMITER [ ]", f"*T_UNIT 1 {seconds}", f"*C_UNIT 1 {farads}", "*R_UNIT 1 OHM",
             "*L_UNIT 1 HENRY", ""]
    wires = nets(path)
    capacitance = path.wire.pf * units.capacitance
    for number in range(1, len(path.stages)):
        driver = f"u{number - 1}:{path.stages[number - 1].output}"
        load = f"u{number}:{path.stages[number].pin}"
        lines += [f"*D_NET {wires[number]} {capacitance:.6g}", "*CONN", f"*I {driver} O", f"*I {load} I", "*CAP",
                  f"1 {driver} {capacitance / 2:.6g}", f"2 {load} {capacitance / 2:.6g}", "*RES",
                  f"1 {driver} {load} {path.wire.ohms:.6g}", "*END", ""]
    return "\n".join(lines)


def spef_capacitance(text):
    """{net: total capacitance} of a SPEF's D_NET lines."""
    found = {}
    for line in text.splitlines():
        words = line.split()
        if words[:1] == ["*D_NET"]:
            if len(words) != 3:
                raise CheckError(f"the SPEF line {line!r} is not *D_NET NAME CAPACITANCE")
            found[words[1]] = float(words[2])
    return found


# OPENSTA
def warnings(text):
    return [line for line in text.splitlines() if re.match(r"\s*(Warning|Error)\b", line)]


def sta_arrivals(path, folder, libraries, units, cases, sdf_out=None, sdf_in=None):
    """{input edge: arrival at the end in ns} from OpenSTA, reading the SPEF or an SDF."""
    environment = {"LIBRARIES": " ".join(str(library_path) for library_path in libraries), "NETLIST": str(folder / "path.v"),
                   "TOP": path.name, "SLEW": f"{path.slew * units.time:.10g}", "LOAD": f"{path.load * units.capacitance:.10g}",
                   "CASES": " ".join(f"{port} {level}" for port, level in cases), "SPEF": "" if sdf_in else str(folder / "path.spef"),
                   "SDF_OUT": str(sdf_out or ""), "SDF_IN": str(sdf_in or "")}
    log = folder / (f"sta_{'sdf' if sdf_in else 'spef'}.log")
    code, text = run_tool(["sta", "-no_init", "-no_splash", "-exit", str(PATH_SCRIPT)], f"OpenSTA's run of path {path.name}",
                          environment, folder, log)
    if code:
        raise CheckError(f"OpenSTA failed on path {path.name}; see {log}")
    said = warnings(text)
    if said:
        raise CheckError(f"OpenSTA warned on path {path.name}: {said[0].strip()}; see {log}")
    return arrivals(text, path.name, log, units)


def arrivals(text, name, log, units):
    found = dict(re.findall(r"^arrival (rise|fall) (\S+)$", text, re.MULTILINE))
    result = {}
    for edge in ("rise", "fall"):
        if edge not in found:
            raise CheckError(f"OpenSTA printed no arrival for the {edge} input of path {name}; see {log}")
        try:
            result[edge] = float(found[edge]) / units.time
        except ValueError:
            raise CheckError(f"OpenSTA's {edge} arrival of path {name} is {found[edge]!r}; see {log}") from None
    return result


# NGSPICE
def spice_arrivals(path, corner, view_of, found_senses, order_of, netlist_of, thresholds, study):
    """{input edge: delay from the input's 50 % to the end's 50 % in ns} of the same cells, wires, ramp and loads."""
    views_entry = kits.cell_library(path.library)
    kit = kits.kit(views_entry.kit)
    supply = corner.vdd
    ramp = path.slew * thresholds[2] / (thresholds[1] - thresholds[0])
    settle, step = SETTLE_NS[views_entry.kit], STEP_NS[views_entry.kit]
    wires = nets(path)
    instances, end_loads = [], []
    for number, stage in enumerate(path.stages):
        side = dict(stage.side)
        nodes = []
        for port in order_of(stage.cell):
            if port == stage.pin:
                nodes.append(wires[number] if number == 0 else f"{wires[number]}_load")
            elif port == stage.output:
                nodes.append(wires[number + 1])
            elif port in side:
                nodes.append("supply" if side[port] else "0")
            elif port in views_entry.power_ports:
                nodes.append("supply")
            elif port in views_entry.ground_ports:
                nodes.append("0")
            elif port in view_of(stage.cell).outputs:
                nodes.append(f"open{number}_{port}")
            else:
                raise CheckError(f"{stage.cell} has a port {port} that the path can't place")
        instances.append(f"xu{number} {' '.join(nodes)} {stage.cell}")
        if number == len(path.stages) - 1:
            end_loads += [f"cend_{pin} open{number}_{pin} 0 {path.load:g}p"
                          for pin in view_of(stage.cell).outputs if pin != stage.output]
    end_loads.append(f"cend out 0 {path.load:g}p")
    edges = [{"name": "rise", "source": "", "end": output_edge(found_senses, "rise")},
             {"name": "fall", "source": f"0 {supply:g} 0.2n {supply:g} {0.2 + ramp:.6g}n 0",
              "end": output_edge(found_senses, "fall")}]
    text = spice.render("liberty_path.sp.j2", name=path.name, corner=corner.name,
                        models="\n".join(kit.model_lines(corner.process)),
                        netlists=[netlist_of(cell) for cell in dict.fromkeys(stage.cell for stage in path.stages)],
                        temperature=f"{corner.temperature:g}", supply=f"{supply:g}", start="0.2", ramp_end=f"{0.2 + ramp:.6g}",
                        instances=instances, end_loads=end_loads,
                        wires=[{"net": wires[number], "ohms": f"{path.wire.ohms:.6g}", "half": f"{path.wire.pf / 2:.6g}"}
                               for number in range(1, len(path.stages))],
                        edges=edges, step=f"{step:g}", stop=f"{0.2 + ramp + settle:.6g}", middle=f"{supply / 2:g}")
    printed = [f"arrival_{edge['name']}" for edge in edges]
    deck = spice.Deck(study=study, name=f"{corner.name}-{path.name}", text=text, outputs={"measures": spice.MEASURES},
                      temperatures=(corner.temperature,) * len(edges), spiceinit=kit.spiceinit_lines())
    found = {}

    def measured(vectors, deck_path):
        table = vectors["measures"]
        values = dict(zip(table.columns, table.data[0]))
        for name in printed:
            if name not in values:
                raise CheckError(f"the direct run of path {path.name} printed no {name}; see {deck_path}")
        found.update({name.split("_")[1]: float(values[name]) * 1e9 for name in printed})
        return pandas.DataFrame({"name": table.columns, "value": table.data[0]})

    spice.run(deck, measured)
    return found


# THE CHECK
@dataclasses.dataclass(frozen=True)
class PathResult:
    path: str
    edge: str
    sta_ns: float
    spice_ns: float
    sdf_ns: float

    @property
    def error_pct(self):
        return abs(self.sta_ns - self.spice_ns) / self.spice_ns * 100

    @property
    def sdf_pct(self):
        return abs(self.sdf_ns - self.sta_ns) / self.sta_ns * 100


def worst(results, key):
    """The result of the largest figure by key. The first of equal figures is kept."""
    if not results:
        raise CheckError("no timed path was compared")
    return max(results, key=key)


def path_results(name, corner_name):
    """Each path of the configuration at the corner, timed by OpenSTA from Liberty and SPEF, by OpenSTA from the SDF
    that it wrote, and by ngspice. A named cell left out of the build makes the check fail."""
    chosen = configuration(name)
    entry = chosen.library
    corner = chosen.corner(corner_name)
    folder = library_folder(entry.name, corner_name)
    results = []
    for path in PATHS[name]:
        cells = list(dict.fromkeys(stage.cell for stage in path.stages))
        foreign = [cell for cell in cells if cell not in chosen.cells]
        if foreign:
            raise CheckError(f"path {path.name} names {', '.join(foreign)}, which configuration {name} does not hold")
        left = [cell for cell in cells if held_back(chosen, cell, corner_name)]
        if left:
            raise CheckError(f"path {path.name} names {', '.join(left)}, left out at {corner_name}, so it can't be timed")
        libraries = [folder / f"{cell}.lib" for cell in cells]
        missing = [str(library_path) for library_path in libraries if not library_path.is_file()]
        if missing:
            raise CheckError(f"path {path.name} has no library at {', '.join(missing)}")
        view_cache = {cell: views.read_cell(shipped(entry, cell, corner), cell) for cell in cells}
        found_senses = senses(path, view_cache.__getitem__)
        header = header_of(shipped(entry, cells[0], corner))
        units = views.units(header, entry.views)
        work = paths.build_root() / "paths" / name / corner_name / path.name
        work.mkdir(parents=True, exist_ok=True)
        (work / "path.v").write_text(verilog(path, view_cache.__getitem__))
        (work / "path.spef").write_text(spef(path, units))
        cases = [(f"s{number}_{pin}", level) for number, stage in enumerate(path.stages) for pin, level in stage.side]
        sdf = work / "path.sdf"
        sdf.unlink(missing_ok=True)
        timed = sta_arrivals(path, work, libraries, units, cases, sdf_out=sdf)
        if not sdf.is_file():
            raise CheckError(f"OpenSTA wrote no SDF for path {path.name} at {sdf}")
        annotated = sta_arrivals(path, work, libraries, units, cases, sdf_in=sdf)
        netlists_of = {cell: netlist(entry, cell) for cell in cells}
        orders = {cell: port_order(netlists_of[cell], cell) for cell in cells}
        direct = spice_arrivals(path, corner, view_cache.__getitem__, found_senses, orders.__getitem__,
                                netlists_of.__getitem__, slew_thresholds(header), "paths")
        results += [PathResult(path.name, edge, timed[edge], direct[edge], annotated[edge]) for edge in ("rise", "fall")]
    return results
