from . import paths

PENDING = paths.ROOT / "signoff" / "pending"


class PendingError(ValueError):
    pass


def rows(path=None):
    """{key: reason} of the list of open items, one row a line, comments left out."""
    path = path or PENDING
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise PendingError(f"{path}: the pending list is missing") from None
    found = {}
    for number, line in enumerate(text.split("\n"), 1):
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        key, reason = (line.split(None, 1) + [""])[:2]
        if not reason.strip():
            raise PendingError(f"{path}:{number}: {key} has no reason")
        # A fit row without its process would hold the flavour back at every process.
        if key.startswith("fit:") and len(key.split(":")) != 4:
            raise PendingError(f"{path}:{number}: {key} is not fit:KIT:FLAVOUR:PROCESS")
        found[key] = reason.strip()
    return found


def unpublished(kit, process, path=None):
    """Flavours held back at a process by a row fit:KIT:FLAVOUR:PROCESS."""
    flavours = set()
    for key in rows(path):
        parts = key.split(":")
        if parts[0] == "fit" and parts[1] == kit and parts[3] == process:
            flavours.add(parts[2])
    return flavours


def held_back(kit, flavour, process, path=None):
    """(key, reason) of the row that holds a flavour back at a process, or None where it is published."""
    key = f"fit:{kit}:{flavour}:{process}"
    reason = rows(path).get(key)
    return None if reason is None else (key, reason)


ACCURACY_GATES = ("fo4_heldout", "fo4_between", "offgrid", "off_grid", "paths", "kit_median", "reference", "arcs")


def accuracy_rows(found):
    """Keys that name an accuracy gate. Such a gate fails when missed and never stands on the list. A leakage item
    of signoff's arcs check is none, since signoff compares leakage only within a factor of 1.35."""
    gates = []
    for key in found:
        parts = key.split(":")
        if len(parts) == 3 and parts[1] == "arcs" and parts[2].split("/")[2:3] == ["leakage"]:
            continue
        if any(part in ACCURACY_GATES for part in parts):
            gates.append(key)
    return gates
