"""One simulation of each identical block deck in a sign-off.

The loop and model benches each take the model's parameters from the same block runs at a corner: the bands, the DAC
anchors, the pump reference, the sampler and the proportional path. Their decks differ only in the folders that their
.include lines name and in comment lines, so a deck is keyed by its text with each included file replaced by the key
of its own content, comment and blank lines dropped, with the commands, the OSDI model and the ngspice program.

A run whose key has been published is not simulated again: its outputs are copied from the published folder, and a
note beside them names that folder. A run in progress is claimed by a file that holds its process and priority. A
bench at the same or a lower priority than the claim's waits for its result; one at a higher priority runs its own
copy, since a claim held at nice 10 would hold back the loop bench's chain. Whichever run ends first publishes, and a
run whose key another publishes meanwhile stops and takes that result. A claim whose process has gone is removed. A
run that fails publishes nothing, so the next bench runs the deck and fails on it itself.

The cache is used only where TAYRA_RUN_CACHE names its folder, which the sign-off's commands do and `make signoff`
empties first, so that a bench's minutes outside the sign-off are its own.
"""

import hashlib
import json
import os
import shutil
import threading
import time
from pathlib import Path

from . import spice

VARIABLE = "TAYRA_RUN_CACHE"
# a change to the rules of the key or the folder's layout changes this
FORMAT = "tayra run cache 1"
# seconds between looks at a claim or a published key
POLL = 0.5
NOTE = "cached.txt"
LOG = "run.log"
ORIGIN = "origin.txt"


class CacheError(RuntimeError):
    """A deck that cannot be keyed, or a published key without the outputs that its run wrote."""


def root(environment=None):
    """The cache folder that TAYRA_RUN_CACHE names, relative to the working folder, or None."""
    environment = os.environ if environment is None else environment
    text = environment.get(VARIABLE, "").strip()
    return Path(text).resolve() if text else None


def _file_key(path, memo):
    path = Path(path)
    if not path.is_file():
        raise CacheError(f"cannot key a deck whose included file {path} does not exist")
    stat = path.stat()
    token = (str(path.resolve()), stat.st_size, stat.st_mtime_ns)
    if token not in memo:
        memo[token] = hashlib.sha256("\n".join(_normalised(path.read_text(errors="replace").splitlines(), path.parent, memo,
                                                             title=False)).encode()).hexdigest()
    return memo[token]


def _normalised(lines, base, memo, title=True):
    """Lines that decide what a deck computes: comments and blank lines dropped, each include by its content's key."""
    out = []
    for number, line in enumerate(lines):
        text = line.strip()
        if number == 0 and title:
            # ngspice's title line, which names the run and is kept
            out.append(text)
            continue
        if not text or text.startswith("*"):
            continue
        fields = text.split()
        keyword = fields[0].lower()
        if keyword in (".include", ".inc") and len(fields) == 2:
            out.append(".include " + _file_key(base / fields[1].strip("'\""), memo))
        elif keyword == ".lib" and len(fields) == 3:
            out.append(".lib " + _file_key(base / fields[1].strip("'\""), memo) + " " + fields[2].lower())
        elif keyword == ".lib" and len(fields) == 2:
            # a section's start inside a library file, which the whole file's key already holds
            out.append(text.lower())
        elif keyword in (".include", ".inc", ".lib"):
            raise CacheError(f"cannot key the include line {text!r}")
        else:
            out.append(text)
    return out


def deck_key(deck_text, commands, osdi=spice.BSIMCMG_OSDI, executable="ngspice", base=None):
    """The key of a run: its deck with each include by its content, the commands, the OSDI model and the program.

    base is the folder that the deck runs in, against which ngspice reads a relative include."""
    memo = {}
    base = Path.cwd() if base is None else Path(base)
    parts = [FORMAT, *_normalised(deck_text.splitlines(), base, memo), "commands", *commands]
    parts.append("osdi " + ("none" if osdi is None else _raw_key(osdi)))
    program = shutil.which(executable)
    if program is None:
        raise CacheError(f"cannot key a run of {executable}, which is not on PATH")
    stat = Path(program).resolve().stat()
    parts.append(f"program {Path(program).resolve()} {stat.st_size} {stat.st_mtime_ns}")
    return hashlib.sha256("\n".join(parts).encode()).hexdigest()


def _raw_key(path):
    path = Path(path)
    if not path.is_file():
        raise CacheError(f"cannot key a run whose model {path} does not exist")
    return hashlib.sha256(path.read_bytes()).hexdigest()


class _Published:
    """Set once the key is published, or once the bench's own cancel is set."""

    def __init__(self, done, cancel=None):
        self.done = done
        self.cancel = cancel

    def is_set(self):
        return self.done.is_dir() or (self.cancel is not None and self.cancel.is_set())


def _alive(pid):
    try:
        os.kill(pid, 0)
    except ProcessLookupError:
        return False
    except PermissionError:
        return True
    return True


def _niceness(nice):
    return min(os.getpriority(os.PRIO_PROCESS, 0) + nice, 19)


def _fetch(done, deck_text, folder, name, outputs):
    folder.mkdir(parents=True, exist_ok=True)
    for output in outputs:
        source = done / output
        if not source.is_file():
            raise CacheError(f"the published run {done} lacks its output {output}")
        shutil.copyfile(source, folder / output)
    log = (done / LOG).read_text(errors="replace")
    (folder / f"{name}.sp").write_text(deck_text)
    (folder / f"{name}.log").write_text(log)
    origin = (done / ORIGIN).read_text().strip()
    (folder / f"{name}.{NOTE}").write_text(
        f"not simulated here: this deck equals, include by include, the one run in {origin}, and its outputs "
        f"{', '.join(outputs)} and log were copied from that run's published copy {done}\n")
    return log


def _publish(cache, key, folder, name, outputs, log):
    done = cache / key
    staging = cache / f".{key}.{os.getpid()}.{threading.get_ident()}"
    staging.mkdir(parents=True)
    for output in outputs:
        shutil.copyfile(folder / output, staging / output)
    (staging / LOG).write_text(log)
    (staging / ORIGIN).write_text(f"{folder.resolve()}\n")
    try:
        os.rename(staging, done)
    except OSError:
        # another run of the same key published first
        shutil.rmtree(staging, ignore_errors=True)


def run(deck_text, folder, name, outputs, commands=(), osdi=spice.BSIMCMG_OSDI, executable="ngspice", nice=0, cancel=None,
        cache=None, timeout_s=None):
    """spice.run, once a key where a cache folder is given or named by TAYRA_RUN_CACHE; returns the log text.

    outputs are the files, relative to folder, that the run writes and its readers take."""
    folder = Path(folder)
    commands = list(commands)
    cache = root() if cache is None else Path(cache)
    if cache is None:
        return spice.run(deck_text, folder, name, timeout_s, osdi=osdi, commands=commands, executable=executable, nice=nice,
                         cancel=cancel)
    cache.mkdir(parents=True, exist_ok=True)
    key = deck_key(deck_text, commands, osdi, executable, base=folder)
    done = cache / key
    claim = cache / f"{key}.claim"
    mine = _niceness(nice)
    while True:
        if cancel is not None and cancel.is_set():
            raise spice.Cancelled(f"the bench stopped this run before it started ({folder / name})")
        if done.is_dir():
            return _fetch(done, deck_text, folder, name, outputs)
        try:
            handle = os.open(claim, os.O_CREAT | os.O_EXCL | os.O_WRONLY)
        except FileExistsError:
            handle = None
        if handle is not None:
            with os.fdopen(handle, "w") as file:
                json.dump({"pid": os.getpid(), "nice": mine}, file)
            try:
                return _simulate(deck_text, folder, name, outputs, commands, osdi, executable, nice, cancel, cache, key,
                                 timeout_s)
            finally:
                claim.unlink(missing_ok=True)
        try:
            holder = json.loads(claim.read_text())
        except FileNotFoundError:
            continue
        except ValueError:
            # a claim being written
            time.sleep(POLL)
            continue
        if not _alive(int(holder["pid"])):
            claim.unlink(missing_ok=True)
            continue
        if int(holder["nice"]) > mine:
            return _simulate(deck_text, folder, name, outputs, commands, osdi, executable, nice, cancel, cache, key,
                             timeout_s)
        time.sleep(POLL)


def _simulate(deck_text, folder, name, outputs, commands, osdi, executable, nice, cancel, cache, key, timeout_s):
    done = cache / key
    try:
        log = spice.run(deck_text, folder, name, timeout_s, osdi=osdi, commands=commands, executable=executable,
                        nice=nice, cancel=_Published(done, cancel))
    except spice.Cancelled:
        if done.is_dir() and not (cancel is not None and cancel.is_set()):
            return _fetch(done, deck_text, folder, name, outputs)
        raise
    _publish(cache, key, folder, name, outputs, log)
    return log
