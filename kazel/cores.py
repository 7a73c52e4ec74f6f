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
# rather than crowd one, and the lane's runs look for a free core most often.
# The setting names the folder and the count:
#
#     KAZEL_CORES=build/cores:8
#
# With no setting, a run starts at once, as when a bench is run by hand. The
# cores decide when a run starts, never what it computes.

import fcntl
import os
import time
from contextlib import contextmanager
from pathlib import Path

SETTING  = "KAZEL_CORES"
POLL     = 0.5     # s between looks at the cores while all are taken
POLL_NOW = 0.1     # s, the same for a run at niceness 0, the lane's, which so mostly starts first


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


@contextmanager
def core(niceness=0, environment=None):
    """Holds one shared core for the length of the block; at once where no cores are set.

    The lock goes with the process, so a run that is killed frees its core.
    """
    shared = setting(environment)
    if shared is None:
        yield None
        return
    folder, count = shared
    wait = poll(niceness)
    while (handle := take(folder, count)) is None:
        time.sleep(wait)
    try:
        yield handle
    finally:
        fcntl.flock(handle, fcntl.LOCK_UN)
        handle.close()
