import os

import pytest

from cellvtscale import workers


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
