"""One run of each deck a build: a deck whose inputs match an earlier run's takes that run's outputs.

ngspice is deterministic, so a deck gives the same waveforms whenever its text and every file it reads are
the same. The key is the deck's text with each file it names replaced by the hash of that file's content
(an included netlist by the key of its own text, so nested includes count too), the start-up file in
SPICE_USERINIT_DIR read the same way, and ngspice's version. Paths themselves do not count, so the same
deck written by two benches, or by a copy of the project, is the same run; a changed cell, model, corner
or logic library changes the key.

The first bench to reach a key runs it under a lock; a bench that reaches it meanwhile waits for the lock
and then takes the outputs. ULUTAPS_MEMO names the folder (build/memo under the project unless set), and
ULUTAPS_MEMO=off runs every deck, as a single bench's CPU figure wants."""

import fcntl
import hashlib
import json
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

from .waveform import MeasurementError

MEMO_VARIABLE = "ULUTAPS_MEMO"
ROOT = Path(__file__).resolve().parent.parent
INCLUDES = {".include", ".inc", ".lib"}
WRITES = {"wrdata", "write"}  # the file named next is the run's output
TOKEN = re.compile(r"""'([^']*)'|"([^"]*)"|(\S+)""")
_VERSION = []


def folder(environment=None):
    """The memo's folder, or None when it is off."""
    environment = os.environ if environment is None else environment
    text = environment.get(MEMO_VARIABLE, "")
    if text.lower() == "off":
        return None
    return Path(text) if text else ROOT / "build" / "memo"


def version():
    if not _VERSION:
        try:
            done = subprocess.run(["ngspice", "-v"], capture_output=True, text=True, timeout=60)
        except FileNotFoundError:
            raise MeasurementError("ngspice is not on PATH") from None
        _VERSION.append(" ".join(done.stdout.split()[:8]))
    return _VERSION[0]


def file_hash(path):
    digest = hashlib.sha256()
    with open(path, "rb") as handle:
        for block in iter(lambda: handle.read(1 << 20), b""):
            digest.update(block)
    return digest.hexdigest()


def text_key(text, here, seen=(), own=""):
    """The text with every token that names an existing file replaced by that file's hash.

    A token counts as a file when it is an absolute path, or names a file in here (the deck's own name,
    own, aside), or follows .include, .inc or .lib relative to here. Included files are keyed the same
    way, so a change deep in an include changes the key; a file that includes itself is an error. Comment
    lines do not count, nor does the content of a file that wrdata or write names, since the run writes it."""
    out = []
    for line in text.split("\n"):
        if line.lstrip().startswith("*"):
            continue
        words = []
        previous = ""
        for match in TOKEN.finditer(line):
            token = next(group for group in match.groups() if group is not None)
            words.append(token if previous.lower() in WRITES else token_key(token, previous, here, seen, own))
            previous = token
        out.append(" ".join(words))
    return "\n".join(out)


def token_key(token, previous, here, seen, own):
    """A token as it counts in the key: a file by its content, a folder as <dir>, anything else as written.
    A token such as file=name counts by the part after its last =."""
    name = re.split(r"[=(),]", token.strip("()"))[-1].strip("'\"") or token
    included = previous.lower() in INCLUDES
    candidate = None
    if name.startswith("/"):
        candidate = Path(name)
    elif included or "/" not in name and name != own:
        candidate = here / name
    if candidate is not None and candidate.is_file():
        resolved = candidate.resolve()
        if included:
            if resolved in seen:
                raise MeasurementError(f"{resolved} includes itself")
            return token.replace(name, "<" + included_key(resolved, seen) + ">")
        return token.replace(name, "<" + file_hash(resolved) + ">")
    if name.startswith("/"):
        return token.replace(name, "<dir>")
    return token


_INCLUDED = {}


def included_key(path, seen):
    """The key of an included file's text, kept while the file is unchanged."""
    stamp = (path, path.stat().st_mtime_ns, path.stat().st_size)
    if stamp not in _INCLUDED:
        inner = text_key(path.read_text(errors="replace"), path.parent, (*seen, path))
        _INCLUDED[stamp] = hashlib.sha256(inner.encode()).hexdigest()
    return _INCLUDED[stamp]


def key(deck, environment=None):
    """The memo key of a deck as it stands, in its folder."""
    environment = os.environ if environment is None else environment
    deck = Path(deck)
    if not deck.is_file():
        raise MeasurementError(f"{deck} does not exist")
    parts = [version(), text_key(deck.read_text(), deck.parent, own=deck.name)]
    start_up = environment.get("SPICE_USERINIT_DIR")
    if start_up and (Path(start_up) / ".spiceinit").is_file():
        parts.append(text_key((Path(start_up) / ".spiceinit").read_text(), Path(start_up)))
    return hashlib.sha256("\n\0\n".join(parts).encode()).hexdigest()


class Entry:
    """A key's place in the memo: a lock, the outputs of its run, and what the run printed."""

    def __init__(self, root, name):
        self.place = root / name[:2] / name
        self.lock_path = root / name[:2] / f"{name}.lock"
        self.record = self.place / "run.json"

    def found(self):
        return self.record.is_file()

    def restore(self, into, log):
        """Copy the outputs into the deck's folder and the log beside the deck; returns (text, cpu then)."""
        record = json.loads(self.record.read_text())
        for name in record["files"]:
            shutil.copyfile(self.place / "files" / name, into / name)
        Path(log).write_text(record["log"])
        return record["log"], None if record["cpu"] is None else float(record["cpu"])

    def store(self, outputs, text, cpu):
        partial = self.place.with_name(self.place.name + f".part{os.getpid()}")
        shutil.rmtree(partial, ignore_errors=True)
        (partial / "files").mkdir(parents=True)
        for path in outputs:
            shutil.copyfile(path, partial / "files" / path.name)
        (partial / "run.json").write_text(json.dumps({"files": [path.name for path in outputs], "log": text, "cpu": cpu}))
        shutil.rmtree(self.place, ignore_errors=True)
        partial.rename(self.place)


def outputs(into, since, deck, log):
    """Files in the deck's folder written since the run began, other than the deck and its log."""
    return sorted(path for path in into.iterdir()
                  if path.is_file() and path.stat().st_mtime >= since and path.name not in (Path(deck).name, Path(log).name))


class Held:
    """The lock of one key, held for the run of its deck."""

    def __init__(self, entry):
        self.entry = entry

    def __enter__(self):
        self.entry.lock_path.parent.mkdir(parents=True, exist_ok=True)
        self.handle = open(self.entry.lock_path, "a")
        fcntl.flock(self.handle, fcntl.LOCK_EX)
        return self.entry

    def __exit__(self, *_):
        fcntl.flock(self.handle, fcntl.LOCK_UN)
        self.handle.close()
        return False


def cached(deck, log, run):
    """run() -> (log text, CPU seconds or None) for the deck, once a build; returns what it returned, or the
    earlier run's log with 0 s of CPU, since none was spent."""
    root = folder()
    if root is None:
        return run()
    deck = Path(deck)
    entry = Entry(root, key(deck))
    with Held(entry):
        if entry.found():
            text, then = entry.restore(deck.parent, log)
            spent = "" if then is None else f" ({then:.1f} s of CPU then)"
            print(f"ngspice run of {deck.parent.name}/{deck.name}: the same deck ran before in this build{spent}, "
                  "its outputs reused", file=sys.stderr, flush=True)
            return text, 0.0
        since = time.time()
        text, cpu = run()
        entry.store(outputs(deck.parent, since, deck, log), text, cpu)
    return text, cpu
