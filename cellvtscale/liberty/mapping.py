import dataclasses
import json
import re

from .. import paths
from . import views
from .build import configuration, held_back, library_folder
from .checks import CheckError, run_tool

SYNTH = paths.ROOT / "synth"
MAP_SCRIPT = SYNTH / "map.tcl"
ABC_SCRIPT = SYNTH / "map.abc"
AIDS = SYNTH / "mapping_aids.lib"
HD = "sky130_fd_sc_hd__"
TEMPLATE = re.compile(r'\b(?:lu_table_template|power_lut_template)\s*\(\s*"?([^"\s)]+)"?\s*\)')


@dataclasses.dataclass(frozen=True)
class Mapping:
    """A small design under synth/ and the written cells that its mapped netlist must use. A full adder cell takes
    the full adders that Yosys finds through a techmap, and a buffer cell is put on each output port that another
    port drives, since ABC places neither."""
    name: str
    design: str
    top: str
    cells: tuple
    full_adder: str = ""
    buffer: str = ""


ADDER = Mapping("ripple_adder", "ripple_adder.v", "ripple_adder", (HD + "fa_2",), full_adder=HD + "fa_2")
FANOUT = Mapping("clock_fanout", "clock_fanout.v", "clock_fanout", (HD + "clkbuf_8",), buffer=HD + "clkbuf_8")
HD_LOGIC = Mapping("aoi_nor_mux", "aoi_nor_mux.v", "aoi_nor_mux", tuple(HD + cell for cell in ("a221oi_1", "nor3_4", "mux2i_1")))
HDLL = "sky130_fd_sc_hdll__"
HDLL_LOGIC = Mapping("aoi_nor_mux", "aoi_nor_mux.v", "aoi_nor_mux", tuple(HDLL + cell for cell in ("a221oi_1", "nor3_4", "mux2i_1")))
HDLL_FANOUT = Mapping("clock_fanout", "clock_fanout.v", "clock_fanout", (HDLL + "clkbuf_8",), buffer=HDLL + "clkbuf_8")
MAPPINGS = {
    "sky130hd_cells": (HD_LOGIC, ADDER, FANOUT),
    "sky130hd_corners": (HD_LOGIC, ADDER, FANOUT),
    "sky130hd_sample_slow": (FANOUT,),
    "sky130hdll_cells": (HDLL_LOGIC, HDLL_FANOUT),
    "sky130hdll_sample": (HDLL_FANOUT,),
    "sky130hd_sample_shipped": (Mapping("inverting_mux_tree", "inverting_mux_tree.v", "inverting_mux_tree",
                                        (HD + "mux2i_1",)), FANOUT),
    "sky130hd_sample_target": (ADDER, FANOUT),
    "asap7_cells": tuple(Mapping(f"parity_{flavour}", "parity.v", "parity", (f"XNOR2x1_ASAP7_75t_{flavour}",))
                         for flavour in ("R", "L", "SL")),
    "asap7_sample": (Mapping("parity_R", "parity.v", "parity", ("XNOR2x1_ASAP7_75t_R",)),),
}


@dataclasses.dataclass(frozen=True)
class MappingResult:
    mapping: str
    cells: tuple
    # {cell type: count} of the mapped netlist
    used: dict

    @property
    def unmapped(self):
        """The cells of the netlist that are none of the written cells, Yosys's own gates and the aids among them."""
        return {kind: count for kind, count in self.used.items() if kind not in self.cells}

    @property
    def unmapped_count(self):
        return sum(self.unmapped.values())

    @property
    def written_count(self):
        return sum(count for kind, count in self.used.items() if kind in self.cells)


# MAPPING LIBRARY
def _parts(path, cell):
    """The header, the templates and the cell group of one written library."""
    try:
        text = views._read(path)
    except views.ViewError as error:
        raise CheckError(str(error)) from None
    starts = views._cell_starts(text, cell)
    if len(starts) != 1:
        raise CheckError(f"{path} holds {len(starts)} cells named {cell}, not one")
    first_template = views._outside_comments(TEMPLATE, text)
    if first_template is None or first_template.start() > starts[0][0]:
        raise CheckError(f"{path} has no table template before its cell")
    try:
        _, cell_text = views._cell_text(path, text, cell)
    except views.ViewError as error:
        raise CheckError(str(error)) from None
    return text[:first_template.start()], text[first_template.start():starts[0][0]], cell_text


def _header_lines(header):
    """The header without its library line and comments, which differ between the cells of one corner."""
    text = re.sub(r"/\*.*?\*/", "", header, flags=re.DOTALL)
    lines = [line.strip() for line in text.splitlines()]
    return [line for line in lines[1:] if line]


def _renamed(text, names, cell):
    for name in names:
        text = re.sub(rf'\(\s*"?{re.escape(name)}"?\s*\)', f'("{cell}_{name}")', text)
    return text


def mapping_library(libraries, name, aids=AIDS):
    """One Liberty of the written cells [(path, cell)] and the aids. Each cell's templates take its name, since two
    cells' grids may share a template name with different indices. The headers must agree."""
    if not libraries:
        raise CheckError(f"mapping {name} names no library")
    header, body = None, []
    for path, cell in libraries:
        found, templates, cell_text = _parts(path, cell)
        if header is None:
            header = found
        elif _header_lines(found) != _header_lines(header):
            raise CheckError(f"{path} has another header than {libraries[0][0]}, so its cell can't join mapping {name}")
        names = [match.group(1) for match in TEMPLATE.finditer(templates)]
        body += [_renamed(templates, names, cell).rstrip("\n"), "  " + _renamed(cell_text, names, cell)]
    try:
        aids_text = views._read(aids)
    except views.ViewError as error:
        raise CheckError(str(error)) from None
    starts = [match.start() for match in re.finditer(r'^  cell \(', aids_text, re.MULTILINE)]
    if not starts or aids_text.rstrip()[-1] != "}":
        raise CheckError(f"{aids} holds no cell group")
    opening = re.sub(r'^library\s*\(\s*"?[^")]*"?\s*\)', f'library ("{name}")', header.lstrip())
    return opening.rstrip("\n") + "\n" + "\n".join(body) + "\n" + aids_text[starts[0]:].rstrip()[:-1].rstrip() + "\n}\n"


# YOSYS
def problems(text):
    """The lines of a Yosys log that warn or report an error, ABC's own among them."""
    return [line for line in text.splitlines() if re.search(r"\b(warning|error)\b", line, re.IGNORECASE)]


def statistics(path):
    """{cell type: count} of the single module of `stat -json`."""
    try:
        found = json.loads(path.read_text())
    except FileNotFoundError:
        raise CheckError(f"{path}: no such file") from None
    except json.JSONDecodeError as error:
        raise CheckError(f"{path} can't be read: {error}") from None
    modules = found.get("modules") if isinstance(found, dict) else None
    if not isinstance(modules, dict) or len(modules) != 1:
        raise CheckError(f"{path} holds {len(modules) if isinstance(modules, dict) else 'no'} modules, not one")
    (module,) = modules.values()
    used = module.get("num_cells_by_type") if isinstance(module, dict) else None
    if not isinstance(used, dict) or not used:
        raise CheckError(f"{path} lists no cells")
    if not all(isinstance(count, int) and count > 0 for count in used.values()):
        raise CheckError(f"{path} lists cell counts that are not whole numbers above zero")
    return dict(used)


def run(mapping, libraries, folder):
    """Yosys's mapping of the design onto the written libraries, in its own folder."""
    folder.mkdir(parents=True, exist_ok=True)
    mapping_path = folder / "mapping.lib"
    mapping_path.write_text(mapping_library([(path, cell) for cell, path in zip(mapping.cells, libraries)], mapping.name))
    stats = folder / "stat.json"
    stats.unlink(missing_ok=True)
    # Yosys's abc can hang where TMPDIR is long and TERM unset, as in CI, so its files go to /tmp.
    environment = {"LIBERTIES": " ".join(str(path) for path in libraries), "MAPPING_LIBRARY": str(mapping_path),
                   "DESIGN": str(SYNTH / mapping.design), "TOP": mapping.top, "ABC_SCRIPT": str(ABC_SCRIPT),
                   "STATISTICS": str(stats), "TMPDIR": "/tmp", "FULL_ADDER": mapping.full_adder,
                   "BUFFER": mapping.buffer}
    log = folder / "yosys.log"
    code, text = run_tool(["yosys", "-c", str(MAP_SCRIPT)], f"Yosys's mapping {mapping.name}", environment, folder, log)
    said = problems(text)
    if code:
        raise CheckError(f"Yosys failed on mapping {mapping.name}: {said[-1].strip() if said else 'no message'}; see {log}")
    if said:
        raise CheckError(f"Yosys warned on mapping {mapping.name}: {said[0].strip()}; see {log}")
    result = MappingResult(mapping.name, mapping.cells, statistics(stats))
    # ABC removes buffers, so a mapping can come out with no cell of the library and nothing left to flag.
    idle = [cell for cell in mapping.cells if cell not in result.used]
    if idle:
        raise CheckError(f"Yosys's netlist of mapping {mapping.name} holds no {', '.join(idle)}; see {log}")
    return result


# THE CHECK
def mapping_results(name, corner):
    """Each mapping of the configuration at the corner. Every cell of the configuration is mapped onto at least once,
    and a named cell left out of the build makes the check fail."""
    chosen = configuration(name)
    named = {cell for mapping in MAPPINGS[name] for cell in mapping.cells}
    missing = [cell for cell in chosen.cells if cell not in named]
    if missing:
        raise CheckError(f"no mapping of {name} reads {', '.join(missing)}")
    for mapping in MAPPINGS[name]:
        left = [cell for cell in mapping.cells if held_back(chosen, cell, corner)]
        if left:
            raise CheckError(f"mapping {mapping.name} names {', '.join(left)}, left out at {corner}, so it can't run")
    folder = library_folder(chosen.library.name, corner)
    results = []
    for mapping in MAPPINGS[name]:
        libraries = [folder / f"{cell}.lib" for cell in mapping.cells]
        absent = [str(path) for path in libraries if not path.is_file()]
        if absent:
            raise CheckError(f"mapping {mapping.name} has no library at {', '.join(absent)}")
        results.append(run(mapping, libraries, paths.build_root() / "mapping" / name / corner / mapping.name))
    return results
