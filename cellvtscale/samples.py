from . import fit, paths

FOLDER = paths.ROOT / "samples"


def _same(sample, table):
    # Word by word, as signoff's rebuilt check compares a view that is not Liberty.
    return table.is_file() and sample.read_bytes().split() == table.read_bytes().split()


def stale(kit, process, flavours, folder=None):
    """The committed samples of the flavours at a kit and process, and those of them that differ from the tables just
    written or have none."""
    committed = sorted(path for path in ((folder or FOLDER) / kit / process).glob("*.csv") if path.stem in flavours)
    return committed, [path for path in committed if not _same(path, fit.table_path(kit, process, path.stem))]
