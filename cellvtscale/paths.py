import os
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


def build_root():
    """Under signoff a bench writes only in its own folder."""
    folder = os.environ.get("SIGNOFF_DIR")
    return Path(folder) if folder else ROOT / "build"


def cache_root():
    return ROOT / "build" / "cache"


def slots_root():
    return ROOT / "build" / "slots"


def kit_folder(kit, process):
    return build_root() / kit / process


def shown(path):
    """A build path as the reports name it, relative to the build root."""
    try:
        return str(Path(path).relative_to(build_root()))
    except ValueError:
        return str(path)
