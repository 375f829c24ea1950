import contextlib
import fcntl
import heapq
import itertools
import os
import re
import threading
from pathlib import Path

from . import paths

VARIABLE = "CELLVTSCALE_JOBS"
# An hour of waiting for a free slot.
SLOT_POLLS = 36000
SLOT_POLL_S = 0.1


class SlotError(RuntimeError):
    pass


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


# SLOT POOL
# Every ngspice run of every cellvtscale process on the tree holds one lock file under slots_root(), so that together
# they run no more than count() ngspice processes. The kernel drops the lock of a holder that dies, so a crash
# leaves no slot taken. The process id in a slot file is for a person to read and is never trusted.
class _Queue:
    """The threads of this process that wait for a slot, lowest priority first, then in the order they asked.
    Only the head of the queue tries the slot files, so priorities hold within the process."""

    def __init__(self):
        self.condition = threading.Condition()
        self.waiting = []
        self.tickets = itertools.count()

    def take(self, priority):
        with self.condition:
            ticket = (priority, next(self.tickets))
            heapq.heappush(self.waiting, ticket)
            try:
                return self._poll(ticket)
            finally:
                self.waiting.remove(ticket)
                heapq.heapify(self.waiting)
                self.condition.notify_all()

    def _poll(self, ticket):
        size = count()
        folder = _slot_folder(size)
        for poll in range(SLOT_POLLS):
            # A release in this process wakes the head at once, and one in another process is seen at the next poll.
            if poll:
                self.condition.wait(SLOT_POLL_S)
            while self.waiting[0] != ticket:
                self.condition.wait()
            if (held := _take(folder, size)) is not None:
                return held
        raise SlotError(f"none of the {size} ngspice slots in {folder} came free in {SLOT_POLLS} polls "
                        f"{SLOT_POLL_S} s apart; a slot file names the process that took it last")

    def release(self, handle):
        try:
            os.ftruncate(handle, 0)
        finally:
            os.close(handle)
        with self.condition:
            self.condition.notify_all()


_queue = _Queue()


@contextlib.contextmanager
def slot(priority=0):
    """Hold one slot of the pool shared by every cellvtscale process on the tree. Yields the slot file."""
    handle, path = _queue.take(priority)
    try:
        yield path
    finally:
        _queue.release(handle)


def _slot_folder(size):
    folder = paths.slots_root()
    if folder.exists() and not folder.is_dir():
        raise SlotError(f"the slot folder {folder} is a file; remove it")
    try:
        folder.mkdir(parents=True, exist_ok=True)
    except OSError as error:
        raise SlotError(f"the slot folder {folder} can't be created ({error.strerror})") from None
    for number in range(size):
        path = _slot_file(folder, number)
        if path.exists() and not path.is_file():
            raise SlotError(f"the slot {path} is not a lock file; remove it")
    return folder


def _slot_file(folder, number):
    return folder / f"{number}.lock"


def _take(folder, size):
    """The open handle and path of a slot file that this call has locked, or None while every slot is held."""
    for number in range(size):
        path = _slot_file(folder, number)
        try:
            handle = os.open(path, os.O_RDWR | os.O_CREAT, 0o644)
        except OSError as error:
            raise SlotError(f"the slot {path} can't be opened for writing ({error.strerror})") from None
        try:
            fcntl.flock(handle, fcntl.LOCK_EX | fcntl.LOCK_NB)
            os.ftruncate(handle, 0)
            os.write(handle, f"{os.getpid()}\n".encode())
        except BlockingIOError:
            os.close(handle)
            continue
        except OSError as error:
            os.close(handle)
            raise SlotError(f"the slot {path} can't be locked and written ({error.strerror})") from None
        return handle, path
    return None
