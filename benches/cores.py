import fcntl
import os
import tempfile
import time
from contextlib import contextmanager
from pathlib import Path

POLL_SECONDS = 0.2


def given():
    """The cores this process may run on."""
    return sorted(os.sched_getaffinity(0))


def pool_folder(cores=None):
    """One lock file a core, shared by every bench process on the same cores.

    signoff runs as many benches as there are cores, and a bench may start several runs
    of its own, so each simulation holds one of these locks while it runs."""
    cores = given() if cores is None else cores
    base = os.environ.get("DAEDAL_CORE_POOL") or Path(tempfile.gettempdir()) / f"daedal-quad-cores-{os.getuid()}"
    return Path(base) / ("cpus-" + "-".join(str(c) for c in cores))


def try_take(folder, count):
    """An open, locked slot file, or None when every slot is held."""
    for slot in range(count):
        handle = open(folder / f"slot{slot}", "a")
        try:
            fcntl.flock(handle, fcntl.LOCK_EX | fcntl.LOCK_NB)
        except BlockingIOError:
            handle.close()
            continue
        return handle
    return None


@contextmanager
def core():
    """Hold one of the given cores for a simulation. The lock goes with the process, so a
    killed bench frees its core."""
    cores = given()
    folder = pool_folder(cores)
    folder.mkdir(parents=True, exist_ok=True)
    while (handle := try_take(folder, len(cores))) is None:
        time.sleep(POLL_SECONDS)
    try:
        yield
    finally:
        fcntl.flock(handle, fcntl.LOCK_UN)
        handle.close()
