# ==============================================================================
# cores.py                 Cores shared by the ngspice runs of a whole check
# ==============================================================================
#
# A whole check runs the transmitter's benches, the drawn cells' benches and
# the tests side by side, and each of them starts ngspice runs of its own.
# Once up to 18 runs shared 8 cores, so the lane, the longest path, shared
# its core with others, while at the end three benches ran one worker each
# on an idle machine. Every run therefore takes one of a fixed number of
# cores, a lock file each in one folder, and holds it for as long as ngspice
# runs; the benches may then start more workers, which wait for a core
# rather than crowd one. The lane's runs take the first core that frees.
# Every other run waits its turn in a queue, so a long run asked for early
# does not start last behind short ones and end the check alone. The
# setting names the folder and the count:
#
#     KAZEL_CORES=build/cores:8
#
# With no setting, a run starts at once, as when a bench is run by hand. The
# cores decide when a run starts, never what it computes.

import fcntl
import itertools
import os
import threading
import time
from contextlib import contextmanager
from pathlib import Path

SETTING  = "KAZEL_CORES"
POLL     = 0.5     # s between looks at the cores while all are taken
POLL_NOW = 0.1     # s, the same for a run at niceness 0, the lane's, which passes the queue
QUEUE    = "queue"

_COUNT   = itertools.count()


class CoresError(RuntimeError):
    pass


def parse(text):
    """Folder and count of a setting "FOLDER:COUNT"; refused unless the count is a whole number from 1."""
    folder, colon, count = str(text).rpartition(":")
    if not colon or not folder or not count.isdigit() or int(count) < 1:
        raise CoresError(f"{SETTING} is {text!r}, not FOLDER:COUNT with a count of 1 or more")
    return Path(folder), int(count)


def setting(environment=None):
    """The shared cores of the environment, or None where it names none."""
    environment = os.environ if environment is None else environment
    text = environment.get(SETTING, "")
    return parse(text) if text else None


def take(folder, count):
    """Open and lock the first free core's file; None while all are taken."""
    folder.mkdir(parents=True, exist_ok=True)
    for index in range(count):
        handle = open(folder / f"core{index}", "a")
        try:
            fcntl.flock(handle, fcntl.LOCK_EX | fcntl.LOCK_NB)
        except BlockingIOError:
            handle.close()
            continue
        return handle
    return None


def poll(niceness):
    """Seconds between looks for a run at a niceness of its own above this process's."""
    return POLL_NOW if os.nice(0) + niceness <= 0 else POLL


# ------------------------------------------------------------------------------
# Queue
# ------------------------------------------------------------------------------

def ticket(folder):
    """A place in the queue: a file named by the time asked, locked by its
    process for as long as it waits, and moved into the queue only once
    locked, so that no other process takes it for a dead one's."""
    queue = folder / QUEUE
    queue.mkdir(parents=True, exist_ok=True)
    name = f"{time.time_ns():020d}-{os.getpid():07d}-{threading.get_ident()}-{next(_COUNT)}"
    draft = queue / f".{name}"
    handle = open(draft, "a")
    fcntl.flock(handle, fcntl.LOCK_EX)
    os.rename(draft, queue / name)
    return name, handle


def leave(folder, name, handle):
    (folder / QUEUE / name).unlink(missing_ok=True)
    fcntl.flock(handle, fcntl.LOCK_UN)
    handle.close()


def first(folder, name):
    """Whether no waiting ticket is older than this one. A ticket whose lock no
    process holds is a dead process's, and is removed."""
    queue = folder / QUEUE
    for other in sorted(os.listdir(queue)):
        if other.startswith("."):
            continue
        if other >= name:
            return True
        try:
            handle = open(queue / other, "a")
        except FileNotFoundError:
            continue
        try:
            fcntl.flock(handle, fcntl.LOCK_EX | fcntl.LOCK_NB)
        except BlockingIOError:
            return False
        finally:
            handle.close()
        (queue / other).unlink(missing_ok=True)
    return True


@contextmanager
def core(niceness=0, environment=None):
    """Holds one shared core for the length of the block; at once where no cores are set.

    A run at niceness 0 takes the first free core; any other waits until no
    older run waits. The lock goes with the process, so a run that is killed
    frees its core and its place.
    """
    shared = setting(environment)
    if shared is None:
        yield None
        return
    folder, count = shared
    folder.mkdir(parents=True, exist_ok=True)
    wait = poll(niceness)
    if wait == POLL_NOW:
        while (handle := take(folder, count)) is None:
            time.sleep(wait)
    else:
        name, place = ticket(folder)
        try:
            while not first(folder, name) or (handle := take(folder, count)) is None:
                time.sleep(wait)
        finally:
            leave(folder, name, place)
    try:
        yield handle
    finally:
        fcntl.flock(handle, fcntl.LOCK_UN)
        handle.close()
