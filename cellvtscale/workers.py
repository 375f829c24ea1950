import os
import re
from pathlib import Path

VARIABLE = "CELLVTSCALE_JOBS"


def count(cgroup_file=Path("/proc/self/cgroup"), mounts_file=Path("/proc/self/mounts"), environment=os.environ):
    """The number of single-threaded ngspice processes the run pool may drive at once."""
    if VARIABLE in environment:
        return _override(environment[VARIABLE])
    paths = _cgroup_paths(cgroup_file)
    mounts = _cgroup_mounts(mounts_file) if paths else {}
    limits = [len(os.sched_getaffinity(0))]
    for version, read in (("v2", _cpu_max), ("v1", _cfs_quota)):
        if version in paths and version in mounts:
            for folder in _folders(Path(mounts[version]), paths[version]):
                if (limit := read(folder)) is not None:
                    limits.append(limit)
    return min(limits)


# OVERRIDE
def _override(value):
    if not re.fullmatch(r"\s*[0-9]+\s*", value) or int(value) < 1:
        raise ValueError(f"{VARIABLE} is {value!r}, but it must be a whole number of 1 or more")
    return int(value)


# CGROUP FOLDERS
def _cgroup_paths(cgroup_file):
    found = {}
    if not cgroup_file.exists():
        return found
    for line in cgroup_file.read_text().splitlines():
        fields = line.split(":", 2)
        if len(fields) != 3:
            raise ValueError(f"{cgroup_file} has a line we cannot read: {line!r}")
        number, controllers, path = fields
        if number == "0" and controllers == "":
            found["v2"] = path
        elif "cpu" in controllers.split(","):
            found["v1"] = path
    return found


def _cgroup_mounts(mounts_file):
    found = {}
    if not mounts_file.exists():
        return found
    for line in mounts_file.read_text().splitlines():
        fields = line.split()
        if len(fields) < 4:
            continue
        # The kernel writes a space in a mount point as \040.
        point = re.sub(r"\\([0-7]{3})", lambda match: chr(int(match[1], 8)), fields[1])
        if fields[2] == "cgroup2":
            found.setdefault("v2", point)
        elif fields[2] == "cgroup" and "cpu" in fields[3].split(","):
            found.setdefault("v1", point)
    return found


def _folders(mount, path):
    """The cgroup folder and each parent up to the mount point."""
    parts = [part for part in path.split("/") if part]
    # A cgroup outside our cgroup namespace shows as ../; its quota files are out of sight.
    if ".." in parts:
        raise ValueError(f"the cgroup {path} lies outside the mount at {mount}; set {VARIABLE} to choose the count")
    return [mount.joinpath(*parts[:depth]) for depth in range(len(parts), -1, -1)]


# QUOTA FILES
def _cpu_max(folder):
    file = folder / "cpu.max"
    if not file.exists():
        return None
    text = file.read_text()
    fields = text.split()
    if len(fields) != 2:
        raise _garbled(file, text)
    period = _positive(file, text, fields[1])
    if fields[0] == "max":
        return None
    return max(1, _positive(file, text, fields[0]) // period)


def _cfs_quota(folder):
    quota_file = folder / "cpu.cfs_quota_us"
    if not quota_file.exists():
        return None
    quota_text = quota_file.read_text()
    if quota_text.strip() == "-1":
        return None
    quota = _positive(quota_file, quota_text, quota_text.strip())
    period_file = folder / "cpu.cfs_period_us"
    period_text = period_file.read_text()
    return max(1, quota // _positive(period_file, period_text, period_text.strip()))


def _positive(file, text, field):
    if not re.fullmatch(r"[0-9]+", field) or int(field) == 0:
        raise _garbled(file, text)
    return int(field)


def _garbled(file, text):
    return ValueError(f"{file} holds {text.strip()!r}, which is not a CPU quota we can read")
