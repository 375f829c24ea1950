import concurrent.futures
import dataclasses
import functools
import hashlib
import math
import os
import re
import shutil
import subprocess
import sys
import tempfile
import threading
import time
from pathlib import Path

import numpy as np

from . import paths, workers


class RunError(RuntimeError):
    pass


class SimulationError(RunError):
    pass


class MeasurementError(RunError):
    pass


class EdgeNotArrived(MeasurementError):
    """Some points of a transient deck ended before their last edge. points holds their indices."""

    def __init__(self, message, points):
        super().__init__(message)
        self.points = tuple(points)


# An output file of `print NAME >> FILE` lines, one a measurement, in place of wrdata columns.
MEASURES = "measures"


@dataclasses.dataclass(frozen=True)
class Deck:
    study: str
    name: str
    text: str
    outputs: dict
    temperatures: tuple
    spiceinit: tuple
    environment: dict = dataclasses.field(default_factory=dict)

    @property
    def folder(self):
        return paths.build_root() / "runs" / self.study / self.name

    @property
    def path(self):
        return self.folder / "deck.sp"


@dataclasses.dataclass(frozen=True)
class Table:
    columns: tuple
    data: np.ndarray

    def column(self, name):
        return self.data[:, self.columns.index(name)]


# COUNTERS
_lock = threading.Lock()
counts = {"hits": 0, "misses": 0}


def _count(key):
    with _lock:
        counts[key] += 1


# CANONICAL INPUT
_INCLUDE = re.compile(r"""^\s*\.(include|inc|lib)\s+(['"]?)([^'"\s]+)\2(?:\s+(\S+))?\s*$""", re.I)
_OSDI = re.compile(r"""^\s*osdi\s+(['"]?)([^'"\s]+)\1\s*$""", re.I)
_VARIABLE = re.compile(r"\$(\w+|\{\w+\})")


def expand_variables(name, environment):
    """$NAME and ${NAME} from the environment that ngspice will run with. An unset variable fails."""
    def value(found):
        key = found[1].strip("{}")
        if key not in environment:
            raise SimulationError(f"{name} names ${key}, which is not set")
        return environment[key]

    return _VARIABLE.sub(value, name)


@functools.lru_cache(maxsize=None)
def ngspice_version():
    try:
        done = subprocess.run(["ngspice", "-v"], capture_output=True, text=True, stdin=subprocess.DEVNULL)
    except FileNotFoundError:
        raise SimulationError("ngspice is not on PATH") from None
    found = re.search(r"ngspice-\S+", done.stdout)
    if not found:
        raise SimulationError(f"ngspice -v printed no version: {done.stdout.strip()[:200]}")
    return found[0]


def _file_digest(path, section, environment):
    text = Path(path).read_text(errors="replace")
    if section is not None:
        found = re.search(rf"(?ims)^\.lib\s+{re.escape(section)}\s*$(.*?)^\.endl\b", text)
        if not found:
            raise SimulationError(f"{path} has no section {section}")
        text = found[1]
    body = expand(text, Path(path).parent, environment)
    return hashlib.sha256(f"{section}\n{body}".encode()).hexdigest()


def _digest(name, base, section, environment):
    path = Path(expand_variables(name, environment))
    if not path.is_absolute():
        path = base / path
    if not path.is_file():
        raise SimulationError(f"the include {name} is not a file")
    return _file_digest(path.resolve(), section, environment)


def expand(text, base, environment):
    """The text with each include, .lib section and OSDI file replaced by the digest of its content."""
    lines = []
    for line in text.split("\n"):
        if found := _INCLUDE.match(line):
            kind = found[1].lower()
            section = found[4] if kind == "lib" else None
            lines.append(f".{kind} sha256:{_digest(found[3], base, section, environment)}")
        elif found := _OSDI.match(line):
            path = Path(expand_variables(found[2], environment))
            if not path.is_absolute():
                path = base / path
            if not path.is_file():
                raise SimulationError(f"the OSDI file {path} is missing")
            lines.append(f"osdi sha256:{hashlib.sha256(path.read_bytes()).hexdigest()}")
        else:
            lines.append(line)
    return "\n".join(lines)


def spiceinit_text(deck):
    return "\n".join(["set num_threads=1", *deck.spiceinit]) + "\n"


def run_environment(deck):
    return os.environ | {"OMP_NUM_THREADS": "1", "SPICE_USERINIT_DIR": str(deck.folder)} | deck.environment


def cache_key(deck):
    folder, environment = str(deck.folder), run_environment(deck)
    parts = [ngspice_version(), expand(spiceinit_text(deck), deck.folder, environment),
             expand(deck.text.replace(folder, "."), deck.folder, environment)]
    return hashlib.sha256("\n\0\n".join(parts).encode()).hexdigest()


# RUN CACHE
def _cache_file(key):
    return paths.cache_root() / key[:2] / f"{key}.npz"


def _load(key):
    file = _cache_file(key)
    if not file.exists():
        return None
    try:
        with np.load(file, allow_pickle=False) as stored:
            names = [str(name) for name in stored["names"]]
            return {name: Table(tuple(str(column) for column in stored[f"columns{index}"]), stored[f"data{index}"])
                    for index, name in enumerate(names)}
    except (OSError, ValueError, KeyError) as error:
        raise SimulationError(f"the run cache entry {file} can't be read ({error}); remove it") from None


def _store(key, vectors):
    file = _cache_file(key)
    file.parent.mkdir(parents=True, exist_ok=True)
    arrays = {"names": np.array(list(vectors))}
    for index, table in enumerate(vectors.values()):
        arrays[f"columns{index}"] = np.array(table.columns)
        arrays[f"data{index}"] = table.data
    handle, temporary = tempfile.mkstemp(dir=file.parent, suffix=".tmp")
    with os.fdopen(handle, "wb") as stream:
        np.savez_compressed(stream, **arrays)
    os.replace(temporary, file)


# CLAIMS
# signoff starts a configuration's benches together, and two of them may need the same deck. The first to claim
# its key runs it, and the others wait for the cache entry, so the deck runs once. A claim names its process,
# and a waiter whose holder has died or never stores runs the deck itself.
CLAIM_POLLS = 1800
CLAIM_POLL_S = 1.0


def _claim_file(key):
    return _cache_file(key).with_suffix(".claim")


def _claim(key):
    """True if this process now holds the key. The claim appears whole, with its process id, or not at all."""
    file = _claim_file(key)
    file.parent.mkdir(parents=True, exist_ok=True)
    handle, temporary = tempfile.mkstemp(dir=file.parent, suffix=".tmp")
    with os.fdopen(handle, "w") as stream:
        stream.write(str(os.getpid()))
    try:
        os.link(temporary, file)
    except FileExistsError:
        return False
    finally:
        os.unlink(temporary)
    return True


def _holder_alive(key):
    try:
        holder = int(_claim_file(key).read_text())
    except (FileNotFoundError, ValueError):
        return False
    try:
        os.kill(holder, 0)
    except ProcessLookupError:
        return False
    except PermissionError:
        return True
    return True


def _wait_for(key):
    """The entry that the holder of the key stores, or None once the holder is gone without one."""
    for _ in range(CLAIM_POLLS):
        vectors = _load(key)
        if vectors is not None:
            return vectors
        if not _holder_alive(key):
            return _load(key)
        time.sleep(CLAIM_POLL_S)
    return None


# NGSPICE
_ERROR = re.compile(r"^\s*(error\b|fatal\b)|error:|simulation\(s\) aborted|timestep too small|could not find a valid modelname|"
                    r"no such vector|unable to open|undefined parameter|too (few|many) parameters|unknown (subckt|model)", re.I)
_TEMPERATURE = re.compile(r"Doing analysis at TEMP = (\S+)")
# A `when` that finds no crossing inside the window. Its print line is then missing, which the study's
# measurement sees, so the log line itself is not a simulation error.
_MEASURE_MISSED = re.compile(r"^\s*error: measure\s+\S+\s+when\(when\)\s*:\s*out of interval\s*$", re.I)
_MEASURE_LINE = re.compile(r"^\s*(\w+)\s*=\s*(\S+)\s*$")
# The user and system seconds of the ngspice process, beside its log.
CPU_SECONDS = "cpu_seconds.txt"


def read_wrdata(path, columns, deck_path):
    """A wrdata file written with wr_singlescale and wr_vecnames, checked against the columns that the deck asked for."""
    try:
        text = Path(path).read_text()
    except FileNotFoundError:
        raise SimulationError(f"ngspice wrote no {Path(path).name}; see {deck_path}") from None
    lines = text.strip().split("\n")
    header = tuple(word.lower() for word in lines[0].split())
    if header != tuple(columns):
        raise MeasurementError(f"{Path(path).name} has the columns {' '.join(header)}, not {' '.join(columns)}; see {deck_path}")
    try:
        data = np.array([[float(word) for word in line.split()] for line in lines[1:]])
    except ValueError as error:
        raise MeasurementError(f"{Path(path).name} has a line that is not numbers ({error}); see {deck_path}") from None
    if data.ndim != 2 or data.shape[0] < 2 or data.shape[1] != len(columns) or not np.all(np.isfinite(data)):
        raise MeasurementError(f"{Path(path).name} holds no complete table of {len(columns)} columns; see {deck_path}")
    return Table(tuple(columns), data)


def log_errors(text):
    """The lines of an ngspice log that void the run. A measurement without a crossing is left to the study."""
    return [line.strip() for line in text.split("\n") if _ERROR.search(line) and not _MEASURE_MISSED.match(line)]


def read_measures(path, deck_path):
    """The measurements that ngspice printed as NAME = VALUE lines, as a table of one row."""
    try:
        text = Path(path).read_text()
    except FileNotFoundError:
        raise SimulationError(f"ngspice wrote no {Path(path).name}; see {deck_path}") from None
    found = {}
    for number, line in enumerate(text.split("\n"), 1):
        if not line.strip():
            continue
        parsed = _MEASURE_LINE.match(line)
        try:
            value = float(parsed[2]) if parsed else math.nan
        except ValueError:
            value = math.nan
        if not math.isfinite(value):
            raise MeasurementError(f"{Path(path).name}:{number} is not a measurement: {line.strip()[:80]!r}; see {deck_path}")
        if parsed[1].lower() in found:
            raise MeasurementError(f"{Path(path).name}:{number} repeats {parsed[1]}; see {deck_path}")
        found[parsed[1].lower()] = value
    if not found:
        raise MeasurementError(f"{Path(path).name} holds no measurement; see {deck_path}")
    return Table(tuple(found), np.array([list(found.values())]))


def run_timed(command, **options):
    """Run a command to its end. Its exit code and the CPU seconds, user and system, that it and its waited-for
    children used."""
    with subprocess.Popen(command, **options) as child:
        try:
            _, status, usage = os.wait4(child.pid, 0)
        except BaseException:
            child.kill()
            raise
        # wait4 reaped the child, so Popen must be told its exit code rather than wait for it.
        child.returncode = os.waitstatus_to_exitcode(status)
    return child.returncode, usage.ru_utime + usage.ru_stime


def cpu_seconds(deck):
    """The CPU seconds of the deck's last ngspice run, or None where its vectors came from the run cache."""
    folder = deck.folder
    if (folder / "cache.txt").exists():
        return None
    file = folder / CPU_SECONDS
    try:
        return float(file.read_text())
    except FileNotFoundError:
        raise SimulationError(f"the run wrote no {CPU_SECONDS}; see {deck.path}") from None
    except ValueError:
        raise SimulationError(f"{file} holds no number of seconds") from None


def _simulate(deck):
    folder = deck.folder
    log = folder / "ngspice.log"
    with open(log, "w") as stream:
        code, seconds = run_timed(["ngspice", "-b", "deck.sp"], cwd=folder, env=run_environment(deck),
                                  stdin=subprocess.DEVNULL, stdout=stream, stderr=subprocess.STDOUT)
    (folder / CPU_SECONDS).write_text(f"{seconds:.6f}\n")
    text = log.read_text(errors="replace")
    errors = log_errors(text)
    if code or errors:
        first = errors[0] if errors else f"exit code {code}"
        raise SimulationError(f"ngspice failed: {first[:200]}; see {deck.path}")
    ran = [float(value) for value in _TEMPERATURE.findall(text)]
    if len(ran) != len(deck.temperatures) or any(abs(one - other) > 1e-6 for one, other in zip(ran, deck.temperatures)):
        raise SimulationError(f"the deck ran {len(ran)} analyses at {sorted(set(ran))} C, not {len(deck.temperatures)} "
                              f"at {sorted(set(deck.temperatures))} C; see {deck.path}")
    return {name: read_measures(folder / name, deck.path) if columns == MEASURES else read_wrdata(folder / name, columns, deck.path)
            for name, columns in deck.outputs.items()}


def _prepare(deck):
    folder = deck.folder
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir(parents=True)
    deck.path.write_text(deck.text)
    (folder / ".spiceinit").write_text(spiceinit_text(deck))
    return folder


def cost(deck, priority=0):
    """The CPU seconds of one ngspice run of the deck, never taken from the run cache, since the run is made for its
    cost alone."""
    _prepare(deck)
    with workers.slot(priority):
        _simulate(deck)
    return cpu_seconds(deck)


def run(deck, measure, priority=0):
    """Run a deck, or take its vectors from the run cache, and measure them. Only a measured run is stored.
    A simulation holds one slot of the shared pool, asked for at the priority given, lowest first."""
    folder = _prepare(deck)
    key = cache_key(deck)
    vectors = _load(key)
    claimed = False
    if vectors is None:
        claimed = _claim(key)
        if not claimed:
            vectors = _wait_for(key)
    try:
        hit = vectors is not None
        if hit:
            (folder / "cache.txt").write_text(f"vectors from the run cache, entry {key}\n")
        else:
            with workers.slot(priority):
                vectors = _simulate(deck)
        _count("hits" if hit else "misses")
        result = measure(vectors, deck.path)
        if not hit:
            _store(key, vectors)
    finally:
        if claimed:
            _claim_file(key).unlink(missing_ok=True)
    result.to_csv(folder / "measured.csv", index=False)
    return result


# POOL
def run_all(tasks, label):
    """Run the tasks (functions of no argument) on the pool, in order of the results, and print its size."""
    results = [None] * len(tasks)
    if not tasks:
        return results
    size = min(workers.count(), len(tasks))
    print(f"{label}: {len(tasks)} runs on {size} workers", file=sys.stderr, flush=True)
    with concurrent.futures.ThreadPoolExecutor(max_workers=size) as pool:
        futures = {pool.submit(task): index for index, task in enumerate(tasks)}
        done = 0
        try:
            for future in concurrent.futures.as_completed(futures):
                results[futures[future]] = future.result()
                done += 1
                print(f"{label}: {done} of {len(tasks)} runs done", file=sys.stderr, flush=True)
        except BaseException:
            for future in futures:
                future.cancel()
            raise
    return results


# TEMPLATES
@functools.lru_cache(maxsize=None)
def _templates():
    import jinja2

    return jinja2.Environment(loader=jinja2.FileSystemLoader(Path(__file__).parent / "templates"), trim_blocks=True,
                              lstrip_blocks=True, keep_trailing_newline=True, undefined=jinja2.StrictUndefined)


def render(template, **values):
    return _templates().get_template(template).render(**values)
