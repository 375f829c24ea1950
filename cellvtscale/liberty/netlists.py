import re

from .. import kits, paths
from .plan import CharacteriseError

# Resistors under this are raised to it. The kit's extraction holds resistors of 10 micro-ohms, which stall
# ngspice's time steps, and the sign-off's own runs raise them alike.
LEAST_OHMS = 0.05
NUMBER = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpfa]?)[a-z]*", re.IGNORECASE)
SCALES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "": 1.0, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15,
          "a": 1e-18}


def extracted(cell):
    """The netlist that signoff extracts from the cell's layout."""
    return paths.ROOT / "build" / "extracted" / f"{cell}.spice"


def value(word):
    found = NUMBER.fullmatch(word)
    if not found:
        return None
    return float(found[1]) * SCALES[found[2].lower()]


# READING
def _lines(text):
    """Whole lines, continuations joined, with comments and the extraction's $ annotations dropped."""
    lines = []
    for line in text.split("\n"):
        line = re.sub(r"\s\$.*$", "", line).rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise CharacteriseError(f"a continuation line opens the netlist: {line!r}")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line.strip())
    return lines


def subcircuits(text):
    """{lower-case name: (its .subckt line, its element lines)} of a SPICE text."""
    found, inside = {}, None
    for line in _lines(text):
        words = line.split()
        first = words[0].lower()
        if first == ".subckt":
            if inside is not None:
                raise CharacteriseError(f"subcircuit {inside[0]} holds another, {words[1]}")
            inside = (words[1], line, [])
        elif first == ".ends":
            if inside is None:
                raise CharacteriseError(f"an .ends closes no subcircuit: {line!r}")
            name, head, body = inside
            if name.lower() in found:
                raise CharacteriseError(f"subcircuit {name} is defined twice")
            found[name.lower()] = (head, body)
            inside = None
        elif inside is not None:
            inside[2].append(line)
    if inside is not None:
        raise CharacteriseError(f"subcircuit {inside[0]} has no .ends")
    return found


# CONVERSION
def element(line):
    """One element in the form that ngspice runs with the kit's OSDI models: a MOSFET takes the letter N and drops
    its width, which BSIM-CMG takes from nfin, and a resistor under the least is raised to it."""
    words = line.split()
    letter = words[0][0].lower()
    if letter == "m":
        return " ".join(["N" + words[0]] + [word for word in words[1:] if not word.lower().startswith("w=")])
    if letter == "r":
        if len(words) < 4 or value(words[3]) is None:
            raise CharacteriseError(f"the resistor {line!r} has no value that can be read")
        if value(words[3]) < LEAST_OHMS:
            words[3] = f"{LEAST_OHMS:g}"
        return " ".join(words)
    return line


def _instance_of(line):
    """The subcircuit that an x line places: its last word that is no parameter."""
    names = [word for word in line.split()[1:] if "=" not in word]
    return names[-1] if names else None


def kit_text(source_text, cell):
    """The cell's subcircuit and every one under it, converted, those below first."""
    found = subcircuits(source_text)
    ordered = []

    def add(name, above):
        key = name.lower()
        if key in above:
            raise CharacteriseError(f"subcircuit {name} holds itself")
        if key not in found:
            raise CharacteriseError(f"the netlist has no subcircuit {name}" + (f", which {above[-1]} places" if above else ""))
        if key in ordered:
            return
        for line in found[key][1]:
            if line[0].lower() == "x":
                add(_instance_of(line), (*above, key))
        ordered.append(key)

    add(cell, ())
    parts = []
    for key in ordered:
        head, body = found[key]
        parts += [head, *(element(line) for line in body), ".ends", ""]
    return "\n".join(parts)


def kit_netlist(views, cell):
    """The cell's netlist from the kit's SPICE, written under build/ once its text changes."""
    try:
        source = views.netlist_path(cell)
    except kits.UnknownName as error:
        raise CharacteriseError(str(error)) from None
    try:
        text = source.read_text(errors="replace")
    except FileNotFoundError:
        raise CharacteriseError(f"no kit netlist at {source}") from None
    body = kit_text(text, cell)
    target = paths.build_root() / views.kit / "netlists" / f"{cell}.spice"
    written = f"* {cell}, converted by cellvtscale for ngspice from {source}\n{body}"
    if not target.is_file() or target.read_text() != written:
        target.parent.mkdir(parents=True, exist_ok=True)
        temporary = target.with_suffix(".spice.tmp")
        temporary.write_text(written)
        temporary.replace(target)
    return target


def netlist(views, cell):
    """The netlist that the characteriser simulates: the kit's SPICE where the library has one, else the extraction."""
    return kit_netlist(views, cell) if views.netlist else extracted(cell)
