# ==============================================================================
# runstore.py              Runs of the same deck and inputs, made once
# ==============================================================================
#
# Benches at one corner make some runs that are the same to the byte: the
# calibration's replica and comparator runs, which every bench at the corner
# starts with, and the edge runs at the found codes, which the lane and model
# benches both make. ngspice runs on one thread, so the same deck on the same
# inputs gives the same waves. In a whole check such a run is made once; the
# next run folder that asks for it gets a copy of its outputs and its log, and
# a file reused.txt that names the run it came from.
#
# A run's key is its deck with every path it names replaced by that file's
# contents, the files it includes followed down, the files of its folder
# before the run, and the simulator. A path in the kit is kept as a path.
# Only a run that succeeded is kept. The setting names the store's folder:
#
#     KAZEL_RUNS=build/runs
#
# With no setting every run is made.

import fcntl
import hashlib
import os
import re
import shutil
from contextlib import contextmanager
from pathlib import Path

SETTING = "KAZEL_RUNS"
MARK    = "reused.txt"
LOG     = "log.txt"
DONE    = "done"

INCLUDE  = re.compile(r"^\s*\.(?:include|inc|lib)\s+['\"]?([^\s'\"]+)", re.I | re.M)
ABSOLUTE = re.compile(r"(?<![\w.~+-])(/[\w./+-]+)")


def store(environment=None):
    """Folder of the store, or None where the environment names none."""
    environment = os.environ if environment is None else environment
    text = environment.get(SETTING, "")
    return Path(text) if text else None


# ------------------------------------------------------------------------------
# Key
# ------------------------------------------------------------------------------

def kit():
    return str(Path(os.environ["PDK_ROOT"]).resolve())


def file_key(path, seen=None):
    """Digest of a file's lines but its comment lines and, down its include lines, of
    the files it includes; a kit file by its path."""
    seen = set() if seen is None else seen
    path = Path(path).resolve()
    if str(path).startswith(kit() + os.sep):
        return f"kit:{path}"
    if path in seen:
        return f"again:{path}"
    seen.add(path)
    text = path.read_bytes().decode(errors="surrogateescape")
    # ngspice reads a line that starts with * as a comment, such as the
    # sign-off's note of the bench that a cell netlist was written for
    digest = hashlib.sha256("\n".join(line for line in text.splitlines() if not line.startswith("*"))
                            .encode(errors="surrogateescape"))
    for name in INCLUDE.findall(text):
        target = Path(name) if Path(name).is_absolute() else path.parent / name
        digest.update((file_key(target, seen) if target.is_file() else f"missing:{name}").encode())
    return digest.hexdigest()


def deck_text(text, folder):
    """The deck with each existing file it names replaced by that file's key, and
    each other path inside the run folder by its place there."""
    folder = Path(folder).resolve()

    def token(match):
        path = Path(match.group(1))
        if path.is_file():
            return f"file:{file_key(path)}"
        try:
            return f"run:{path.resolve().relative_to(folder)}"
        except ValueError:
            return match.group(1)

    return ABSOLUTE.sub(token, text)


def simulator():
    """Path, size and time of the ngspice that runs the decks."""
    found = shutil.which("ngspice")
    if not found:
        raise FileNotFoundError("ngspice is not on PATH")
    status = Path(found).resolve().stat()
    return f"{Path(found).resolve()} {status.st_size} {status.st_mtime_ns}"


def snapshot(folder):
    """Size and time of every file under the folder, by its place there."""
    folder = Path(folder)
    return {str(path.relative_to(folder)): (path.stat().st_size, path.stat().st_mtime_ns)
            for path in sorted(folder.rglob("*")) if path.is_file()}


def key(deck, folder, log):
    """Key of a run of the deck in its folder, whose log is the file given."""
    deck, folder = Path(deck).resolve(), Path(folder).resolve()
    digest = hashlib.sha256(simulator().encode())
    digest.update(deck_text(deck.read_text(), folder).encode())
    # a relative include is looked for beside the deck and in the folder that ngspice runs in
    for name in INCLUDE.findall(deck.read_text()):
        if not Path(name).is_absolute():
            for target in (deck.parent / name, folder / name):
                digest.update((file_key(target) if target.is_file() else f"missing:{name}").encode())
    for name in snapshot(folder):
        path = folder / name
        if path.resolve() in (deck, Path(log).resolve()) or name == MARK:
            continue
        digest.update(f"{name} {file_key(path)}".encode())
    return digest.hexdigest()


# ------------------------------------------------------------------------------
# Store
# ------------------------------------------------------------------------------

@contextmanager
def held(root, name):
    """Holds the lock of one key, so one run of a deck is made while the others wait for it."""
    root.mkdir(parents=True, exist_ok=True)
    handle = open(root / f"{name}.lock", "a")
    try:
        fcntl.flock(handle, fcntl.LOCK_EX)
        yield
    finally:
        fcntl.flock(handle, fcntl.LOCK_UN)
        handle.close()


def fetch(entry, folder, log):
    """Copies a kept run into the folder; its log's text, or None where none is kept."""
    if not (entry / DONE).is_file():
        return None
    files = entry / "files"
    for path in sorted(files.rglob("*")):
        if path.is_file():
            target = Path(folder) / path.relative_to(files)
            target.parent.mkdir(parents=True, exist_ok=True)
            shutil.copyfile(path, target)
    text = (entry / LOG).read_text()
    Path(log).write_text(text)
    Path(folder, MARK).write_text((entry / DONE).read_text())
    return text


def keep(entry, folder, before, log, text):
    """Keeps the files that a run wrote or changed in its folder, and its log's text."""
    folder = Path(folder)
    log = Path(log).resolve()
    partial = entry.with_name(entry.name + f".{os.getpid()}")
    shutil.rmtree(partial, ignore_errors=True)
    (partial / "files").mkdir(parents=True)
    for name, stamp in snapshot(folder).items():
        if before.get(name) == stamp or name == MARK or (folder / name).resolve() == log:
            continue
        target = partial / "files" / name
        target.parent.mkdir(parents=True, exist_ok=True)
        shutil.copyfile(folder / name, target)
    (partial / LOG).write_text(text)
    (partial / DONE).write_text(f"{folder.resolve()}\n")
    os.replace(partial, entry)


def run(deck, folder, log, simulate, environment=None):
    """Text of a run of the deck: simulate() where no run of the same key is kept, else the kept one's."""
    root = store(environment)
    Path(folder, MARK).unlink(missing_ok=True)
    if root is None:
        return simulate()
    root = root.resolve()
    name = key(deck, folder, log)
    with held(root, name):
        entry = root / name
        text = fetch(entry, folder, log)
        if text is not None:
            return text
        before = snapshot(folder)
        text = simulate()
        keep(entry, folder, before, log, text)
        return text


def reused(folder):
    """Folder of the run whose outputs this one took, or None where it made its own."""
    path = Path(folder, MARK)
    return path.read_text().strip() if path.is_file() else None


def reused_under(folder):
    """Runs under a folder that took their outputs from the store, by their place there."""
    folder = Path(folder)
    return sorted(str(path.parent.relative_to(folder)) for path in folder.rglob(MARK))
