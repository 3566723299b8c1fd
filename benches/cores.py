import os
import threading
from contextlib import contextmanager


def given():
    """The cores this process may run on."""
    return sorted(os.sched_getaffinity(0))


def share(count=None, under_signoff=None):
    """Simulations this bench may run at once.

    signoff runs max(2, cores) benches side by side, so under signoff a bench takes its part of
    the cores from its start and never waits for a core that another bench holds. Run by hand, a
    bench has every given core."""
    count = len(given()) if count is None else count
    under_signoff = bool(os.environ.get("SIGNOFF_DIR")) if under_signoff is None else under_signoff
    if under_signoff:
        return max(1, count // max(2, count))
    return max(1, count)


_slots = None
_slots_lock = threading.Lock()


def slots():
    global _slots
    with _slots_lock:
        if _slots is None:
            _slots = threading.BoundedSemaphore(share())
        return _slots


@contextmanager
def core():
    """Hold one of this bench's own cores for a simulation. Only the bench's own runs wait here."""
    held = slots()
    held.acquire()
    try:
        yield
    finally:
        held.release()
