import hashlib
import os
import re
import subprocess
import sys
import threading
from concurrent.futures import ThreadPoolExecutor, as_completed
from dataclasses import dataclass
from functools import lru_cache
from pathlib import Path

from .results import SimulationError, parse_output

# .lib with a file and a section includes; .lib with a section name alone opens a section
INCLUDE = re.compile(r'^\s*\.(?:include|inc\b|lib[ \t]+(?="?[^"\s]+"?[ \t]+\S))[ \t]*"?([^"\s]+)"?', re.IGNORECASE | re.MULTILINE)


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


def deck_key(deck, folder=None):
    folder = Path.cwd() if folder is None else Path(folder)
    digest = hashlib.sha256(deck.text.encode())
    for included in INCLUDE.findall(deck.text):
        digest.update(file_digest(resolve(included, folder)).encode())
    digest.update(ngspice_version().encode())
    return digest.hexdigest()


class Pool:
    """Runs decks in ngspice, one process and one run folder a worker, with a cache of what ngspice printed."""

    def __init__(self, build, jobs=None, progress=sys.stderr):
        self.build = Path(build)
        self.cache = self.build / "cache"
        self.jobs = max(1, jobs or os.cpu_count() or 1)
        self.progress = progress
        self.simulated = 0
        self.reused = 0
        self._local = threading.local()
        self._lock = threading.Lock()
        self._workers = 0

    def _folder(self):
        if not hasattr(self._local, "folder"):
            with self._lock:
                self._workers += 1
                self._local.folder = self.build / "run" / f"worker{self._workers}"
            self._local.folder.mkdir(parents=True, exist_ok=True)
        return self._local.folder

    def _run(self, deck):
        key = deck_key(deck)
        cached = self.cache / f"{key}.out"
        if cached.is_file():
            with self._lock:
                self.reused += 1
            return cached.read_text()
        folder = self._folder()
        path = folder / f"{deck.name}.sp"
        path.write_text(deck.text)
        result = subprocess.run(
            ["ngspice", "-b", path.name],
            cwd=folder,
            capture_output=True,
            text=True,
            stdin=subprocess.DEVNULL,
            env={**os.environ, "HOME": str(folder)},
        )
        output = result.stdout + result.stderr
        (folder / f"{deck.name}.out").write_text(output)
        if result.returncode != 0:
            raise SimulationError(f"{path}: ngspice exited with status {result.returncode}")
        parse_output(output, path)
        self.cache.mkdir(parents=True, exist_ok=True)
        partial = cached.with_suffix(f".{os.getpid()}.{threading.get_ident()}")
        partial.write_text(output)
        partial.replace(cached)
        with self._lock:
            self.simulated += 1
        return output

    def run(self, decks):
        """Output of each deck, in the order given; the first failure stops the pool."""
        decks = list(decks)
        names = [deck.name for deck in decks]
        if len(set(names)) != len(names):
            raise SimulationError("two decks share a name")
        outputs = {}
        done = 0
        with ThreadPoolExecutor(max_workers=self.jobs) as executor:
            futures = {executor.submit(self._run, deck): deck for deck in decks}
            try:
                for future in as_completed(futures):
                    deck = futures[future]
                    outputs[deck.name] = parse_output(future.result(), deck.name)
                    done += 1
                    print(f"decks done {done} of {len(decks)}: {deck.name}", file=self.progress, flush=True)
            except BaseException:
                for pending in futures:
                    pending.cancel()
                raise
        return [outputs[name] for name in names]
