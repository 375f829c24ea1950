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
        found[key] = reason.strip()
    return found


def unpublished(kit, process, path=None):
    """Flavours held back by a row fit:KIT:FLAVOUR, or fit:KIT:FLAVOUR:PROCESS for one process."""
    flavours = set()
    for key in rows(path):
        parts = key.split(":")
        if parts[0] == "fit" and len(parts) in (3, 4) and parts[1] == kit and (len(parts) == 3 or parts[3] == process):
            flavours.add(parts[2])
    return flavours


def held_back(kit, flavour, process, path=None):
    """(key, reason) of the row that holds a flavour back at a process, or None where it is published."""
    found = rows(path)
    for key in (f"fit:{kit}:{flavour}:{process}", f"fit:{kit}:{flavour}"):
        if key in found:
            return key, found[key]
    return None


ACCURACY_GATES = ("fo4_heldout", "offgrid", "off_grid", "paths", "kit_median", "reference", "arcs")


def accuracy_rows(found):
    """Keys that name an accuracy gate. Such a gate fails when missed and never stands on the list."""
    return [key for key in found if any(part in ACCURACY_GATES for part in key.split(":"))]
