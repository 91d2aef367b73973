import hashlib
import heapq
import itertools
import os
import re
import subprocess
import sys
import tempfile
import threading
from concurrent.futures import CancelledError, Future, as_completed
from dataclasses import dataclass
from functools import lru_cache
from pathlib import Path

from .results import SimulationError, parse_output

# .lib with a file and a section includes; .lib with a section name alone opens a section
INCLUDE = re.compile(r'^\s*\.(?:include|inc\b|lib[ \t]+(?="?[^"\s]+"?[ \t]+\S))[ \t]*"?([^"\s]+)"?', re.IGNORECASE | re.MULTILINE)


# control commands whose transients the deck's text cannot count
UNCOUNTED = re.compile(r"^(repeat|while|dowhile|foreach|goto|run|source)\b", re.IGNORECASE)
TRANSIENT = re.compile(r"^tran\b", re.IGNORECASE)
TRANSIENT_CARD = re.compile(r"^\.tran\b", re.IGNORECASE)
TRANSIENT_ARGUMENTS = re.compile(r"^\.?tran\s+(\S+)\s+(\S+)(?:\s+(\S+))?(?:\s+(\S+))?", re.IGNORECASE)
NETLIST_INCLUDE = re.compile(r'^\s*\.include[ \t]+"?([^"\s]+)"?', re.IGNORECASE | re.MULTILINE)
DEVICE = re.compile(r"^[xm]", re.IGNORECASE | re.MULTILINE)
SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


@dataclass
class Deck:
    name: str
    text: str


@lru_cache(maxsize=None)
def ngspice_version():
    try:
        result = subprocess.run(["ngspice", "--version"], capture_output=True, text=True, check=True)
    except (OSError, subprocess.CalledProcessError) as error:
        raise SimulationError(f"ngspice does not run: {error}") from None
    return result.stdout.strip()


def file_digest(path):
    """Digest of a file and of everything it includes, followed through .include and .lib.

    Each file is stat'ed on every call, so a changed file anywhere below the deck changes the digest.
    """
    path = Path(path)
    if not path.is_file():
        raise SimulationError(f"included file {path} does not exist")
    status = path.stat()
    own, included = read_digest(path, status.st_mtime_ns, status.st_size)
    digest = hashlib.sha256(own.encode())
    for name in included:
        digest.update(file_digest(resolve(name, path.parent)).encode())
    return digest.hexdigest()


# keyed by time and size as well, so a file rewritten during a run is read again
@lru_cache(maxsize=None)
def read_digest(path, modified, size):
    text = path.read_text(errors="replace")
    return hashlib.sha256(text.encode()).hexdigest(), tuple(INCLUDE.findall(text))


def resolve(name, folder):
    candidate = Path(os.path.expandvars(name))
    return candidate if candidate.is_absolute() else (folder / candidate).resolve()


def deck_key(deck, folder=None, init=None):
    folder = Path.cwd() if folder is None else Path(folder)
    digest = hashlib.sha256(deck.text.encode())
    if init is not None:
        digest.update(b"\0spiceinit\0" + init.encode())
    for included in INCLUDE.findall(deck.text):
        digest.update(file_digest(resolve(included, folder)).encode())
    digest.update(ngspice_version().encode())
    return digest.hexdigest()


def transient_count(text):
    """Transient analyses that a deck runs, taken as the tran commands of its .control block, or None where the text cannot tell.

    A loop, a jump, a run of the netlist's own analyses or a sourced file would make the count depend on what
    ngspice does at run time, so such a deck is not counted.
    """
    count = 0
    control = False
    for line in text.splitlines()[1:]:
        command = line.strip()
        if command.lower().startswith(".control"):
            control = True
        elif command.lower().startswith(".endc"):
            control = False
        elif control and TRANSIENT.match(command):
            count += 1
        elif control and UNCOUNTED.match(command):
            return None
        elif not control and TRANSIENT_CARD.match(command):
            return None
    return count


def spice_number(text):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?[a-z]*", text.lower())
    if match is None:
        raise ValueError(f"{text!r} is not a SPICE number")
    return float(match.group(1)) * SCALE.get(match.group(2), 1.0)


def time_points(text):
    """Time points that the deck's transients ask for at least: each one's stop time over its largest step."""
    points = 0.0
    for line in text.splitlines()[1:]:
        match = TRANSIENT_ARGUMENTS.match(line.strip())
        if match is None:
            continue
        try:
            stop = spice_number(match.group(2))

            # ngspice's largest step defaults to a fiftieth of the span
            largest = spice_number(match.group(4)) if match.group(4) else stop / 50
        except ValueError:
            continue
        points += stop / largest if largest > 0 else 50
    return points


@lru_cache(maxsize=None)
def netlist_devices(path, modified):
    return len(DEVICE.findall(Path(path).read_text(errors="replace")))


def device_count(path):
    path = Path(path)
    return netlist_devices(path, path.stat().st_mtime_ns) if path.is_file() else 0


def deck_cost(deck):
    """Relative cost of a deck for ordering only: its time points times the devices of the netlists it includes.

    The model library comes in by .lib and is not counted. A deck that includes no netlist counts as one device.
    """
    devices = 0
    for name in NETLIST_INCLUDE.findall(deck.text):
        devices += device_count(resolve(name, Path.cwd()))
    return time_points(deck.text) * max(devices, 1)


def simulate(path, folder, started=None):
    """Exit status, printed output and CPU seconds of one ngspice run of a deck.

    The child is reaped with wait4 rather than by subprocess, so that its own user and system time is read.
    That figure counts neither this process nor the children of the other workers. started, if given, is called
    with the process as soon as it exists.
    """
    with tempfile.TemporaryFile("w+") as stdout, tempfile.TemporaryFile("w+") as stderr:
        process = subprocess.Popen(
            ["ngspice", "-b", path.name],
            cwd=folder,
            stdout=stdout,
            stderr=stderr,
            stdin=subprocess.DEVNULL,
            env={**os.environ, "HOME": str(folder)},
        )
        try:
            if started is not None:
                started(process)
            _, status, usage = os.wait4(process.pid, 0)
        except BaseException:
            process.kill()
            process.wait()
            raise
        process.returncode = os.waitstatus_to_exitcode(status)
        stdout.seek(0)
        stderr.seek(0)
        output = stdout.read() + stderr.read()
    return process.returncode, output, usage.ru_utime + usage.ru_stime


class Pool:
    """Runs decks in ngspice, one process and one run folder a worker, with a cache of what ngspice printed.

    Every caller's decks go to one queue, taken by the workers dearest first, so that several cells and corners
    characterised in threads of their own share the workers and no round waits on one slow deck.
    """

    def __init__(self, build, jobs=None, progress=sys.stderr, init=None):
        self.build = Path(build)
        self.init = init
        self.cache = self.build / "cache"
        self.jobs = max(1, jobs or os.cpu_count() or 1)
        self.progress = progress
        self.simulated = 0
        self.reused = 0
        self.processes = 0
        self.transients = 0
        self.cpu_seconds = 0.0

        # transients and ngspice CPU seconds by the last three dotted parts of a deck's name, its cell, corner and variant;
        # a label before them may hold dots of its own, as in a slew of 23.05 ps
        self.by_bench = {}
        self.uncounted = []
        self.deck_seconds = {}
        self.started = []
        self.failure = None
        self._local = threading.local()
        self._lock = threading.Lock()
        self._ready = threading.Condition(self._lock)
        self._queue = []
        self._order = itertools.count()
        self._threads = []
        self._workers = 0

        # ngspice processes running now, and workers inside a run, so that a failure can end them and wait
        self._processes = set()
        self._active = 0
        self._idle = threading.Condition(self._lock)

    def _folder(self):
        if not hasattr(self._local, "folder"):
            with self._lock:
                self._workers += 1
                self._local.folder = self.build / "run" / f"worker{self._workers}"
            self._local.folder.mkdir(parents=True, exist_ok=True)

            # ngspice reads .spiceinit from its working folder, so a folder of another run must not lend it one
            spiceinit = self._local.folder / ".spiceinit"
            if self.init is None:
                spiceinit.unlink(missing_ok=True)
            else:
                spiceinit.write_text(self.init)
        return self._local.folder

    def _run(self, deck):
        key = deck_key(deck, init=self.init)
        cached = self.cache / f"{key}.out"
        if cached.is_file():
            with self._lock:
                self.reused += 1
            return cached.read_text()
        folder = self._folder()
        path = folder / f"{deck.name}.sp"
        path.write_text(deck.text)
        try:
            returncode, output, cpu_seconds = simulate(path, folder, self._started)
        finally:
            with self._lock:
                self._processes = {process for process in self._processes if process.returncode is None}

        # a process that fails still took its time, but its transients are counted only once it succeeds
        bench = ".".join(deck.name.split(".")[-3:])
        with self._lock:
            self.processes += 1
            self.cpu_seconds += cpu_seconds
            self.by_bench.setdefault(bench, [0, 0.0])[1] += cpu_seconds
            self.deck_seconds[deck.name] = cpu_seconds
        (folder / f"{deck.name}.out").write_text(output)
        if returncode != 0:
            raise SimulationError(f"{path}: ngspice exited with status {returncode}")
        parse_output(output, path)
        self.cache.mkdir(parents=True, exist_ok=True)
        partial = cached.with_suffix(f".{os.getpid()}.{threading.get_ident()}")
        partial.write_text(output)
        partial.replace(cached)
        transients = transient_count(deck.text)
        with self._lock:
            self.simulated += 1
            if transients is None:
                self.uncounted.append(deck.name)
            else:
                self.transients += transients
                self.by_bench[bench][0] += transients
        return output

    def _started(self, process):
        with self._lock:
            if self.failure is not None:
                process.kill()
            else:
                self._processes.add(process)

    def _work(self):
        while True:
            with self._ready:
                while not self._queue:
                    self._ready.wait()
                _, _, deck, future = heapq.heappop(self._queue)
            if not future.set_running_or_notify_cancel():
                continue
            with self._lock:
                self.started.append(deck.name)
                self._active += 1
            try:
                output = self._run(deck)
            except BaseException as error:
                self.stop(error)
                future.set_exception(error)
            else:
                future.set_result(output)
            finally:
                with self._idle:
                    self._active -= 1
                    self._idle.notify_all()

    def _submit(self, decks):
        futures = []
        with self._ready:
            if self.failure is not None:
                raise SimulationError(f"the pool stopped after an earlier failure: {self.failure}")
            for deck in decks:
                future = Future()
                heapq.heappush(self._queue, (-deck_cost(deck), next(self._order), deck, future))
                futures.append(future)
            while len(self._threads) < min(self.jobs, len(self._threads) + len(decks)):
                thread = threading.Thread(target=self._work, name=f"ngspice worker {len(self._threads) + 1}", daemon=True)
                self._threads.append(thread)
                thread.start()
            self._ready.notify_all()
        return futures

    def stop(self, error):
        """Cancel every queued deck of every caller and end the ngspice processes running, whose results nobody reads."""
        with self._ready:
            if self.failure is None:
                self.failure = error
            for _, _, _, future in self._queue:
                future.cancel()
            self._queue.clear()
            for process in self._processes:
                if process.returncode is None:
                    process.kill()

    def wait_idle(self):
        """Return once no worker is inside a run, so no ngspice process of this pool outlives the caller."""
        with self._idle:
            while self._active:
                self._idle.wait()

    def run(self, decks):
        """Output of each deck, in the order given; the first failure stops the pool for every caller."""
        decks = list(decks)
        names = [deck.name for deck in decks]
        if len(set(names)) != len(names):
            raise SimulationError("two decks share a name")
        futures = dict(zip(self._submit(decks), decks))
        outputs = {}
        done = 0
        try:
            for future in as_completed(futures):
                deck = futures[future]
                try:
                    text = future.result()
                except CancelledError:
                    raise SimulationError(f"{deck.name} was not run: the pool stopped after another failure: {self.failure}") from None
                outputs[deck.name] = parse_output(text, deck.name)
                done += 1
                seconds = self.deck_seconds.get(deck.name)
                cost = "from the cache" if seconds is None else f"{seconds:.1f} s of ngspice CPU"
                print(f"decks done {done} of {len(decks)}: {deck.name}, {cost}", file=self.progress, flush=True)
        except BaseException as error:
            self.stop(error)
            self.wait_idle()
            raise
        return [outputs[name] for name in names]
