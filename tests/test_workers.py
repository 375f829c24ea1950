import fcntl
import os
import queue
import re
import select
import signal
import subprocess
import sys
import threading
import time

import pytest

from cellvtscale import cli, paths, workers


class Host:
    """A fake /proc and cgroup tree under tmp_path, with the job in the cgroup /batch/job."""

    def __init__(self, root):
        self.root = root
        (root / "proc").mkdir()
        (root / "proc" / "cgroup").write_text("1:cpu,cpuacct:/batch/job\n0::/batch/job\n")
        (root / "proc" / "mounts").write_text(f"cgroup2 {root}/unified cgroup2 rw,nosuid 0 0\n"
                                              f"cgroup {root}/cpu cgroup rw,relatime,cpu,cpuacct 0 0\n")
        for folder in ("unified/batch/job", "cpu/batch/job"):
            (root / folder).mkdir(parents=True)

    def write(self, name, text):
        (self.root / name).write_text(text + "\n")

    def count(self):
        return workers.count(self.root / "proc" / "cgroup", self.root / "proc" / "mounts")


@pytest.fixture
def host(tmp_path, monkeypatch):
    monkeypatch.delenv(workers.VARIABLE, raising=False)
    monkeypatch.setattr(os, "sched_getaffinity", lambda pid: set(range(8)))
    monkeypatch.setattr(os, "cpu_count", lambda: 8)
    return Host(tmp_path)


# AFFINITY
def test_count_follows_the_affinity_not_the_host(host, monkeypatch):
    monkeypatch.setattr(os, "sched_getaffinity", lambda pid: {0, 1})
    assert host.count() == 2


def test_affinity_narrower_than_the_quota_wins(host, monkeypatch):
    monkeypatch.setattr(os, "sched_getaffinity", lambda pid: {0, 1})
    host.write("unified/batch/job/cpu.max", "400000 100000")
    assert host.count() == 2


def test_pool_runs_on_the_count(monkeypatch, capsys):
    import concurrent.futures

    from cellvtscale import spice

    sizes = []
    original = concurrent.futures.ThreadPoolExecutor

    def recording(max_workers):
        sizes.append(max_workers)
        return original(max_workers=max_workers)

    monkeypatch.setattr(workers, "count", lambda: 3)
    monkeypatch.setattr(concurrent.futures, "ThreadPoolExecutor", recording)
    assert spice.run_all([lambda value=value: value for value in range(5)], "unit") == list(range(5))
    assert spice.run_all([lambda: 7], "unit") == [7]
    assert sizes == [3, 1]
    assert "unit: 5 runs on 3 workers" in capsys.readouterr().err


def test_count_without_cgroup_information(host):
    assert workers.count(host.root / "proc" / "absent", host.root / "proc" / "mounts") == 8


# CGROUP V2
@pytest.mark.parametrize("text, expected", [("200000 100000", 2), ("max 100000", 8), ("50000 100000", 1),
                                            ("250000 100000", 2)])
def test_cpu_max(host, text, expected):
    host.write("unified/batch/job/cpu.max", text)
    assert host.count() == expected


@pytest.mark.parametrize("parent, child, expected", [("200000 100000", "600000 100000", 2),
                                                     ("600000 100000", "300000 100000", 3)])
def test_cpu_max_tightest_level_wins(host, parent, child, expected):
    host.write("unified/batch/cpu.max", parent)
    host.write("unified/batch/job/cpu.max", child)
    assert host.count() == expected


@pytest.mark.parametrize("text", ["two hundred", "200000", "200000 0", "0 100000", "-1 100000"])
def test_garbled_cpu_max(host, text):
    host.write("unified/batch/job/cpu.max", text)
    with pytest.raises(ValueError, match="cpu.max holds"):
        host.count()


def test_cgroup_outside_the_namespace(host):
    host.write("proc/cgroup", "0::/../other")
    with pytest.raises(ValueError, match="outside the mount"):
        host.count()


# CGROUP V1
@pytest.mark.parametrize("quota, expected", [("300000", 3), ("-1", 8)])
def test_cfs_quota(host, quota, expected):
    host.write("cpu/batch/job/cpu.cfs_quota_us", quota)
    host.write("cpu/batch/job/cpu.cfs_period_us", "100000")
    assert host.count() == expected


@pytest.mark.parametrize("v2, v1, expected", [("400000 100000", "300000", 3), ("300000 100000", "400000", 3)])
def test_tighter_of_v1_and_v2_wins(host, v2, v1, expected):
    host.write("unified/batch/job/cpu.max", v2)
    host.write("cpu/batch/cpu.cfs_quota_us", v1)
    host.write("cpu/batch/cpu.cfs_period_us", "100000")
    assert host.count() == expected


def test_garbled_cfs_quota(host):
    host.write("cpu/batch/job/cpu.cfs_quota_us", "0")
    host.write("cpu/batch/job/cpu.cfs_period_us", "100000")
    with pytest.raises(ValueError, match="cpu.cfs_quota_us holds"):
        host.count()


# OVERRIDE
def test_variable_overrides_the_quota(host, monkeypatch):
    host.write("unified/batch/job/cpu.max", "50000 100000")
    monkeypatch.setenv(workers.VARIABLE, "3")
    assert host.count() == 3


@pytest.mark.parametrize("value", ["0", "abc", ""])
def test_variable_must_be_a_whole_number(host, monkeypatch, value):
    monkeypatch.setenv(workers.VARIABLE, value)
    with pytest.raises(ValueError, match=workers.VARIABLE):
        host.count()


# SLOT POOL
# A child process that holds a slot of a pool of one until its standard input is closed.
HOLDER = """
import sys
from pathlib import Path
from cellvtscale import paths, workers
paths.slots_root = lambda: Path(sys.argv[1])
workers.SLOT_POLLS = 300
events = Path(sys.argv[2])
print("asking", flush=True)
with workers.slot():
    with events.open("a") as stream:
        stream.write(f"in {sys.argv[3]}\\n")
    print("held", flush=True)
    sys.stdin.readline()
    with events.open("a") as stream:
        stream.write(f"out {sys.argv[3]}\\n")
"""


@pytest.fixture
def pool_of_one(monkeypatch):
    monkeypatch.setattr(workers, "count", lambda: 1)
    monkeypatch.setattr(workers, "SLOT_POLLS", 300)
    yield paths.slots_root()
    assert workers._queue.waiting == []


def holder(folder, events, name):
    child = subprocess.Popen([sys.executable, "-c", HOLDER, str(folder), str(events), name], cwd=paths.ROOT,
                             env=os.environ | {workers.VARIABLE: "1"}, stdin=subprocess.PIPE, stdout=subprocess.PIPE,
                             stderr=subprocess.PIPE, bufsize=0)
    assert child.stdout.readline() == b"asking\n", child.stderr.read().decode()
    return child


def printed_within(child, seconds):
    return bool(select.select([child.stdout], [], [], seconds)[0])


def wait_until(condition, what):
    for _ in range(500):
        if condition():
            return
        time.sleep(0.01)
    pytest.fail(f"{what} never happened")


def test_second_process_waits_for_the_first_to_release(pool_of_one, tmp_path):
    events = tmp_path / "events.txt"
    first = holder(pool_of_one, events, "first")
    assert first.stdout.readline() == b"held\n"
    second = holder(pool_of_one, events, "second")
    try:
        assert not printed_within(second, 0.5)
        first.stdin.close()
        assert first.wait(30) == 0
        assert second.stdout.readline() == b"held\n"
        second.stdin.close()
        assert second.wait(30) == 0
    finally:
        for child in (first, second):
            child.kill()
            child.wait()
    assert events.read_text().split("\n") == ["in first", "out first", "in second", "out second", ""]


def test_slot_of_a_killed_holder_goes_to_a_waiter(pool_of_one, tmp_path):
    child = holder(pool_of_one, tmp_path / "events.txt", "killed")
    taken, release = queue.Queue(), threading.Event()

    def wait():
        with workers.slot() as path:
            taken.put((path, path.read_text()))
            release.wait(30)

    waiter = threading.Thread(target=wait)
    try:
        assert child.stdout.readline() == b"held\n"
        waiter.start()
        with pytest.raises(queue.Empty):
            taken.get(timeout=0.5)
        os.kill(child.pid, signal.SIGKILL)
        assert child.wait(30) == -signal.SIGKILL
        path, text = taken.get(timeout=30)
    finally:
        release.set()
        child.kill()
        child.wait()
        waiter.join(30)
    assert path == pool_of_one / "0.lock"
    assert text == f"{os.getpid()}\n"


def order_taken(names, priority_of):
    """The order in which threads, started one by one while the only slot is held, take it after it is freed."""
    order = []

    def take(name):
        with workers.slot(priority_of(name)):
            order.append(name)

    threads = [threading.Thread(target=take, args=(name,)) for name in names]
    with workers.slot():
        for number, thread in enumerate(threads, 1):
            thread.start()
            wait_until(lambda: len(workers._queue.waiting) == number, f"{number} threads waiting")
    for thread in threads:
        thread.join(30)
    return order


@pytest.mark.parametrize("priorities", [(1, 2), (2, 1)])
def test_threads_take_slots_lowest_priority_first(pool_of_one, priorities):
    assert order_taken(priorities, lambda priority: priority) == sorted(priorities)


def test_equal_priorities_go_in_the_order_asked(pool_of_one):
    assert order_taken(["first", "second", "third"], lambda name: 3) == ["first", "second", "third"]


def test_slots_free_in_one_process_are_all_used(monkeypatch):
    monkeypatch.setattr(workers, "count", lambda: 3)
    with workers.slot() as first, workers.slot() as second, workers.slot() as third:
        assert [path.name for path in (first, second, third)] == ["0.lock", "1.lock", "2.lock"]


@pytest.mark.parametrize("polls, taken", [(3, True), (2, False)])
def test_waiter_gives_up_when_its_polls_run_out(pool_of_one, monkeypatch, polls, taken):
    # Another holder releases slot 0 just before the third try, which a waiter of two polls never makes.
    pool_of_one.mkdir()
    other = os.open(pool_of_one / "0.lock", os.O_RDWR | os.O_CREAT)
    fcntl.flock(other, fcntl.LOCK_EX | fcntl.LOCK_NB)
    tries = []
    original = workers._take

    def take(folder, size):
        tries.append(folder)
        if len(tries) == 3:
            os.close(other)
        return original(folder, size)

    monkeypatch.setattr(workers, "_take", take)
    monkeypatch.setattr(workers, "SLOT_POLLS", polls)
    monkeypatch.setattr(workers, "SLOT_POLL_S", 0.001)
    try:
        if taken:
            with workers.slot():
                pass
        else:
            with pytest.raises(workers.SlotError, match=f"none of the 1 ngspice slots in {pool_of_one} came free in 2 polls"):
                with workers.slot():
                    pass
    finally:
        if len(tries) < 3:
            os.close(other)
    assert len(tries) == min(polls, 3)


def slot_folder_is_a_file(root):
    (root / "slots").write_text("")
    return root / "slots"


def slot_is_a_folder(root):
    (root / "slots" / "0.lock").mkdir(parents=True)
    return root / "slots"


def parent_is_a_file(root):
    (root / "blocker").write_text("")
    return root / "blocker" / "slots"


@pytest.mark.parametrize("spoil, message", [(slot_folder_is_a_file, "the slot folder {folder} is a file"),
                                            (slot_is_a_folder, "the slot {folder}/0.lock is not a lock file"),
                                            (parent_is_a_file, "the slot folder {folder} can't be created")])
def test_unusable_slot_folder_fails_clearly(pool_of_one, tmp_path, monkeypatch, spoil, message):
    folder = spoil(tmp_path)
    monkeypatch.setattr(paths, "slots_root", lambda: folder)
    with pytest.raises(workers.SlotError, match=re.escape(message.format(folder=folder))):
        with workers.slot():
            pass
    assert issubclass(workers.SlotError, cli.ERRORS)
