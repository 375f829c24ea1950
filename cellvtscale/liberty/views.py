import dataclasses
import gzip
import re
from pathlib import Path

import liberty.parser
from liberty.types import EscapedString, WithUnit

from .. import kits
from . import functions, plan

TEMPERATURE_RANGE_C = (-40.0, 125.0)

UNITS = ("time_unit", "voltage_unit", "current_unit", "leakage_power_unit", "pulling_resistance_unit")
THRESHOLDS = tuple(f"{kind}_{edge}" for kind in ("input_threshold_pct", "output_threshold_pct",
                                                 "slew_lower_threshold_pct", "slew_upper_threshold_pct")
                   for edge in ("rise", "fall"))
NUMBERS = (*THRESHOLDS, "slew_derate_from_library", "nom_process", "nom_voltage", "nom_temperature",
           "default_max_transition")
TEMPLATES = ("lu_table_template", "power_lut_template")

CELL_START = re.compile(r"^[ \t]*cell\s*\(", re.MULTILINE)
# Strings and comments first, so a brace inside either is not counted.
BRACES = re.compile(r'"(?:[^"\\]|\\.)*"|/\*.*?\*/|//[^\n]*|[{}]', re.DOTALL)
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class ViewError(RuntimeError):
    pass


# KIT PATHS
def header_corner(library, corner):
    """The shipped corner that gives a corner its header and starting grid: the same process and temperature at the
    nearest supply at or above the corner's, so a target halfway between two shipped supplies takes the upper one."""
    entry = kits.cell_library(library)
    above = [shipped for shipped in map(plan.Corner.from_name, entry.shipped)
             if (shipped.process, shipped.temperature) == (corner.process, corner.temperature) and shipped.vdd >= corner.vdd - 1e-9]
    if not above:
        raise ViewError(f"{library} ships no Liberty at {corner.process} and {corner.temperature:g} C at or above "
                        f"{corner.vdd:g} V, so {corner.name} has no header")
    return min(above, key=lambda shipped: shipped.vdd).name


def shipped_liberty(library="sky130hd", cell="", corner=None):
    """The shipped Liberty of the cell's threshold flavour that serves a corner, by default the typical one."""
    try:
        return kits.cell_library(library).liberty_path(cell, corner and header_corner(library, corner))
    except kits.UnknownName as error:
        raise ViewError(str(error)) from error


def kit_lef(library="sky130hd", cell=""):
    try:
        return kits.cell_library(library).lef_path(cell)
    except kits.UnknownName as error:
        raise ViewError(str(error)) from error


# READING
def _open(path):
    """A text stream of the file, unpacked where its name ends in .gz as the kits ship some Liberty."""
    if path.suffix == ".gz":
        return gzip.open(path, "rt", encoding="utf-8")
    return open(path, encoding="utf-8")


def _read(path):
    path = Path(path)
    try:
        with _open(path) as stream:
            return stream.read()
    except FileNotFoundError as error:
        raise ViewError(f"{path}: no such file") from error
    except (OSError, EOFError, UnicodeDecodeError) as error:
        raise ViewError(f"{path}: can't be read ({error})") from error


def _read_until(path, pattern):
    """The file's text up to the first match of pattern, read in blocks; the whole text if none matches."""
    path = Path(path)
    text = ""
    try:
        with _open(path) as stream:
            while True:
                block = stream.read(1 << 16)
                # Search the new block and a line or two before it, where a match may have been cut.
                start = max(0, len(text) - 200)
                text += block
                match = _outside_comments(pattern, text, start)
                if match or not block:
                    return text, match
    except FileNotFoundError as error:
        raise ViewError(f"{path}: no such file") from error
    except (OSError, EOFError, UnicodeDecodeError) as error:
        raise ViewError(f"{path}: can't be read ({error})") from error


def _outside_comments(pattern, text, start=0):
    for match in pattern.finditer(text, start):
        if text.rfind("/*", 0, match.start()) <= text.rfind("*/", 0, match.start()):
            return match
    return None


def _parse(path, text, what, first_line=1):
    try:
        return liberty.parser.parse_liberty(text)
    except liberty.parser.ExceptionWithLineNum as error:
        raise ViewError(f"{path}: {what} does not parse, line {first_line + error.line_num}: {error.e!r}") from error
    except liberty.parser.LibertyParserError as error:
        raise ViewError(f"{path}: {what} does not parse: {error}") from error


def _depth(text):
    depth = 0
    for token in BRACES.finditer(text):
        depth += {"{": 1, "}": -1}.get(token.group(), 0)
    return depth


def _plain(value):
    if isinstance(value, EscapedString):
        return value.value
    if isinstance(value, WithUnit):
        return f"{value.value:g}{value.unit}"
    return value


def _single(path, group, name, where):
    values = group.get_attributes(name)
    if not values:
        raise ViewError(f"{path}: {where} has no {name}")
    if len(values) > 1:
        raise ViewError(f"{path}: {where} has {len(values)} {name} attributes")
    return _plain(values[0])


def _number(path, group, name, where):
    value = _single(path, group, name, where)
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise ViewError(f"{path}: {name} in {where} is {value!r}, not a number")
    return float(value)


def _text(path, group, name, where):
    value = _single(path, group, name, where)
    if not isinstance(value, str):
        raise ViewError(f"{path}: {name} in {where} is {value!r}, not text")
    return value


def _name(group):
    return str(_plain(group.args[0])) if group.args else ""


# HEADER
@dataclasses.dataclass(frozen=True)
class OperatingConditions:
    name: str
    process: float
    voltage: float
    temperature: float
    # None where the shipped header gives none
    tree_type: str = None


@dataclasses.dataclass(frozen=True)
class Template:
    kind: str
    name: str
    variables: tuple
    indices: tuple

    @property
    def sizes(self):
        return tuple(len(index) for index in self.indices)


@dataclasses.dataclass(frozen=True)
class Header:
    path: Path
    name: str
    time_unit: str
    voltage_unit: str
    current_unit: str
    leakage_power_unit: str
    pulling_resistance_unit: str
    capacitive_load_unit: tuple
    input_threshold_pct_rise: float
    input_threshold_pct_fall: float
    output_threshold_pct_rise: float
    output_threshold_pct_fall: float
    slew_lower_threshold_pct_rise: float
    slew_lower_threshold_pct_fall: float
    slew_upper_threshold_pct_rise: float
    slew_upper_threshold_pct_fall: float
    slew_derate_from_library: float
    nom_process: float
    nom_voltage: float
    nom_temperature: float
    default_max_transition: float
    delay_model: str
    voltage_map: tuple
    operating_conditions: OperatingConditions
    templates: tuple

    def template(self, name):
        for template in self.templates:
            if template.name == name:
                return template
        raise ViewError(f"{self.path}: no template {name}")


def _capacitive_load_unit(path, group):
    value = _single(path, group, "capacitive_load_unit", "the library")
    if not (isinstance(value, list) and len(value) == 2 and isinstance(value[0], (int, float))):
        raise ViewError(f"{path}: capacitive_load_unit is {value!r}, not a number and a unit")
    return float(value[0]), str(_plain(value[1]))


def _voltage_map(path, group):
    entries = []
    for value in group.get_attributes("voltage_map"):
        if not (isinstance(value, list) and len(value) == 2 and isinstance(value[1], (int, float))):
            raise ViewError(f"{path}: voltage_map {value!r} is not a name and a voltage")
        entries.append((str(_plain(value[0])), float(value[1])))
    if not entries:
        raise ViewError(f"{path}: the library has no voltage_map")
    return tuple(entries)


def _operating_conditions(path, group):
    groups = group.get_groups("operating_conditions")
    if not groups:
        raise ViewError(f"{path}: the library has no operating_conditions")
    default = group.get_attributes("default_operating_conditions")
    if default:
        name = _text(path, group, "default_operating_conditions", "the library")
        groups = [conditions for conditions in groups if _name(conditions) == name]
        if not groups:
            raise ViewError(f"{path}: default_operating_conditions {name} has no operating_conditions group")
    elif len(groups) > 1:
        raise ViewError(f"{path}: {len(groups)} operating_conditions and no default_operating_conditions")
    conditions = groups[0]
    where = f"operating_conditions {_name(conditions)}"
    tree_type = _text(path, conditions, "tree_type", where) if "tree_type" in conditions else None
    return OperatingConditions(_name(conditions), *(_number(path, conditions, name, where)
                                                    for name in ("process", "voltage", "temperature")), tree_type)


def _templates(path, group):
    templates = []
    for kind in TEMPLATES:
        for template in group.get_groups(kind):
            where = f"{kind} {_name(template)}"
            variables = []
            indices = []
            for number in (1, 2, 3):
                if f"variable_{number}" not in template:
                    break
                variables.append(_text(path, template, f"variable_{number}", where))
                index = template.get_attributes(f"index_{number}")
                if index:
                    try:
                        indices.append(tuple(float(item) for item in str(_plain(index[0][0])).split(",")))
                    except (TypeError, ValueError, IndexError) as error:
                        raise ViewError(f"{path}: index_{number} of {where} is not a list of numbers") from error
            templates.append(Template(kind, _name(template), tuple(variables), tuple(indices)))
    return tuple(templates)


def read_header(path):
    """The library group of a Liberty file up to its first cell."""
    path = Path(path)
    text, match = _read_until(path, CELL_START)
    if not text.strip():
        raise ViewError(f"{path}: the file is empty")
    if match:
        text = text[:match.start()]
        line = text.count("\n") + 1
        depth = _depth(text)
        if depth != 1:
            raise ViewError(f"{path}: the header before the first cell at line {line} leaves {depth} groups open, not 1")
        text += "}\n"
    library = _parse(path, text, "the header")
    if library.group_name != "library":
        raise ViewError(f"{path}: the first group is {library.group_name}, not library")
    where = "the library"
    return Header(
        path=path,
        name=_name(library),
        **{name: _text(path, library, name, where) for name in UNITS},
        capacitive_load_unit=_capacitive_load_unit(path, library),
        **{name: _number(path, library, name, where) for name in NUMBERS},
        delay_model=_text(path, library, "delay_model", where),
        voltage_map=_voltage_map(path, library),
        operating_conditions=_operating_conditions(path, library),
        templates=_templates(path, library),
    )


# UNITS
PREFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}


@dataclasses.dataclass(frozen=True)
class Units:
    """How many of the header's units make one of the characteriser's ns, pF, nW and pJ. A table's energy is in
    the header's capacitance unit times its voltage unit squared."""
    time: float
    capacitance: float
    leakage: float
    energy: float


def _unit(path, name, text, base):
    found = re.fullmatch(rf"\s*({NUMBER})\s*([fpnum]?){base}\s*", text)
    if not found or float(found[1]) <= 0:
        raise ViewError(f"{path}: {name} is {text!r}, not a positive number of {base}")
    return float(found[1]) * PREFIXES[found[2]]


def units(header, views):
    """The header's units, after checking them against those that the kit entry gives for its library."""
    path = header.path
    given = {"time_unit": header.time_unit, "capacitive_load_unit": header.capacitive_load_unit,
             "leakage_power_unit": header.leakage_power_unit}
    for name, value in given.items():
        expected = getattr(views, name)
        same = (value[0] == expected[0] and value[1].lower() == expected[1].lower() if name == "capacitive_load_unit"
                else value == expected)
        if not same:
            raise ViewError(f"{path}: {name} is {value}, but the kit entry of {views.name} gives {expected}")
    if _unit(path, "voltage_unit", header.voltage_unit, "V") != 1.0:
        raise ViewError(f"{path}: voltage_unit is {header.voltage_unit!r}, not 1V")
    amount, unit = header.capacitive_load_unit
    farad = amount * _unit(path, "capacitive_load_unit", f"1{unit.lower()}", "f")
    ratios = (1e-9 / _unit(path, "time_unit", header.time_unit, "s"), 1e-12 / farad,
              1e-9 / _unit(path, "leakage_power_unit", header.leakage_power_unit, "W"), 1e-12 / farad)
    # Rounded, so that a thousand is written as 1000 and not 1000.0000000000001.
    return Units(*(float(f"{ratio:.12g}") for ratio in ratios))


# MATCHED HEADER
def extrapolated(temperature):
    low, high = TEMPERATURE_RANGE_C
    return not low <= temperature <= high


def _format(value):
    if value == 0:
        return "0"
    return f"{value:.10g}"


def _quoted(value):
    if '"' in value or "\n" in value:
        raise ValueError(f"{value!r} can't be written as a Liberty string")
    return f'"{value}"'


def matched_header(header, corner, vdd, temperature, process_value, library_name, command):
    """A new library's opening for one corner, up to its first cell, with the shipped units and thresholds."""
    nominal = header.nom_voltage
    # Keep the command from closing its comment early, since a glob such as runs/*/ holds "*/".
    command = " ".join(str(command).split()).replace("*/", "* /")
    lines = [f"library ({_quoted(library_name)}) {{",
             f"    /* Written by cellvtscale: {command} */",
             '    technology ("cmos");',
             '    delay_model : "table_lookup";']
    if extrapolated(temperature):
        low, high = (_format(limit) for limit in TEMPERATURE_RANGE_C)
        note = f"temperature {_format(temperature)} C lies outside {low} to {high} C"
        lines += [f"    /* Extrapolated: {note} */",
                  '    define ("extrapolated", "library", "string");',
                  f"    extrapolated : {_quoted(note)};"]
    lines += [f"    {name} : {_quoted(getattr(header, name))};" for name in UNITS]
    value, unit = header.capacitive_load_unit
    lines.append(f"    capacitive_load_unit ({_format(value)}, {_quoted(unit)});")
    lines += [f"    {name} : {_format(getattr(header, name))};" for name in (*THRESHOLDS, "slew_derate_from_library")]
    lines.append(f"    default_max_transition : {_format(header.default_max_transition)};")
    lines += [f"    nom_process : {_format(process_value)};",
              f"    nom_temperature : {_format(temperature)};",
              f"    nom_voltage : {_format(vdd)};"]
    for name, voltage in header.voltage_map:
        matched = vdd if abs(voltage - nominal) < 1e-9 else voltage
        lines.append(f"    voltage_map ({_quoted(name)}, {_format(matched)});")
    lines += [f"    operating_conditions ({_quoted(corner)}) {{",
              f"        process : {_format(process_value)};",
              f"        temperature : {_format(temperature)};",
              f"        voltage : {_format(vdd)};",
              *([f"        tree_type : {_quoted(header.operating_conditions.tree_type)};"]
                if header.operating_conditions.tree_type else []),
              "    }",
              f"    default_operating_conditions : {_quoted(corner)};",
              ""]
    return "\n".join(lines)


# CELLS
@dataclasses.dataclass(frozen=True)
class CellView:
    name: str
    inputs: tuple
    outputs: dict
    pg_pins: tuple

    def function(self, pin):
        if pin not in self.outputs:
            raise ViewError(f"{self.name} has no output {pin}; its outputs are {' '.join(self.outputs)}")
        return functions.parse(self.outputs[pin])


def _cell_starts(text, cell):
    """Where each cell group named cell opens, outside comments.

    We find the name first and check the text around it, because a line-anchored pattern runs over the
    whole 13 MB file for each cell.
    """
    before = re.compile(r'(?:^|\n)[ \t]*cell\s*\(\s*("?)$')
    after = re.compile(r'("?)\s*\)\s*\{')
    starts = []
    position = text.find(cell)
    while position >= 0:
        opening = before.search(text, max(0, position - 80), position)
        closing = after.match(text, position + len(cell))
        commented = text.rfind("/*", 0, position) > text.rfind("*/", 0, position)
        if opening and closing and opening.group(1) == closing.group(1) and not commented:
            starts.append((opening.start() + (text[opening.start()] == "\n"), closing.end()))
        position = text.find(cell, position + len(cell))
    return starts


def _cell_text(path, text, cell):
    if not cell:
        raise ViewError(f"{path}: no cell name given")
    starts = _cell_starts(text, cell)
    if not starts:
        raise ViewError(f"{path}: no cell {cell}")
    if len(starts) > 1:
        raise ViewError(f"{path}: cell {cell} appears {len(starts)} times")
    start, brace = starts[0]
    depth = 0
    for token in BRACES.finditer(text, brace - 1):
        if token.group() == "{":
            depth += 1
        elif token.group() == "}":
            depth -= 1
            if depth == 0:
                return text.count("\n", 0, start) + 1, text[start:token.end()]
    raise ViewError(f"{path}: cell {cell} does not close")


def read_cell(path, cell):
    """The pins and functions of one cell, parsed from its group alone."""
    path = Path(path)
    line, text = _cell_text(path, _read(path), cell)
    library = _parse(path, f"library (cells) {{\n{text}\n}}\n", f"cell {cell}", first_line=line - 1)
    groups = library.get_groups("cell")
    if len(groups) != 1:
        raise ViewError(f"{path}: cell {cell} does not read as one cell group")
    group = groups[0]
    inputs = []
    outputs = {}
    for pin in group.get_groups("pin"):
        for name in (str(_plain(argument)) for argument in pin.args):
            where = f"pin {name} of {cell}"
            direction = _text(path, pin, "direction", where)
            if direction == "input":
                inputs.append(name)
            elif direction == "output":
                if "function" not in pin:
                    raise ViewError(f"{path}: output {name} of {cell} has no function")
                outputs[name] = _text(path, pin, "function", where)
                try:
                    functions.parse(outputs[name])
                except functions.FunctionError as error:
                    raise ViewError(f"{path}: output {name} of {cell}: {error}") from error
    if not outputs:
        raise ViewError(f"{path}: cell {cell} has no output pin")
    pg_pins = []
    for pin in group.get_groups("pg_pin"):
        where = f"pg_pin {_name(pin)} of {cell}"
        pg_pins.append((_name(pin), _text(path, pin, "pg_type", where), _text(path, pin, "voltage_name", where)))
    return CellView(cell, tuple(inputs), outputs, tuple(pg_pins))


# LEF
def lef_area(path, cell):
    """The cell's footprint in um^2 from its LEF SIZE."""
    path = Path(path)
    text = _read(path)
    start = re.search(rf"^[ \t]*MACRO[ \t]+{re.escape(cell)}[ \t]*$", text, re.MULTILINE)
    if not start:
        raise ViewError(f"{path}: no MACRO {cell}")
    end = re.compile(rf"^[ \t]*END[ \t]+{re.escape(cell)}[ \t]*$", re.MULTILINE).search(text, start.end())
    if not end:
        raise ViewError(f"{path}: MACRO {cell} has no END {cell}")
    size = re.search(rf"^[ \t]*SIZE[ \t]+({NUMBER})[ \t]+BY[ \t]+({NUMBER})[ \t]*;", text[start.end():end.start()],
                     re.MULTILINE)
    if not size:
        raise ViewError(f"{path}: MACRO {cell} has no SIZE")
    return float(size.group(1)) * float(size.group(2))


# SHIPPED INDICES
def _numbers(path, table, name, where):
    try:
        values = table.get_array(name)
    except (ValueError, TypeError):
        raise ViewError(f"{path}: {name} of {where} is not a list of numbers") from None
    if values.ndim != 2 or values.shape[0] != 1 or values.shape[1] < 2:
        raise ViewError(f"{path}: {name} of {where} is not one list of two numbers or more")
    return tuple(float(value) for value in values[0])


def shipped_indices(path, cell):
    """{output: (slews in ns, loads in pF)} of the first delay table of each output, where the grid starts."""
    path = Path(path)
    line, text = _cell_text(path, _read(path), cell)
    library = _parse(path, f"library (cells) {{\n{text}\n}}\n", f"cell {cell}", first_line=line - 1)
    group = library.get_groups("cell")[0]
    found = {}
    for pin in group.get_groups("pin"):
        name = str(_plain(pin.args[0]))
        for timing in pin.get_groups("timing"):
            tables = timing.get_groups("cell_rise") or timing.get_groups("cell_fall")
            if not tables:
                continue
            where = f"the delay table of {name} in {cell}"
            if "index_1" not in tables[0] or "index_2" not in tables[0]:
                raise ViewError(f"{path}: {where} has no index_1 and index_2")
            found[name] = (_numbers(path, tables[0], "index_1", where), _numbers(path, tables[0], "index_2", where))
            break
    if not found:
        raise ViewError(f"{path}: cell {cell} has no delay table")
    return found
