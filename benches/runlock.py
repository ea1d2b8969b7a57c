# ------------------------------------------------------------------------------
# runlock.py        file locks between runs in one clone
# ------------------------------------------------------------------------------
import contextlib
import fcntl
import os
import sys


class Busy(Exception):
    pass


@contextlib.contextmanager
def hold(path, wait=True, note=None):
    """Hold an exclusive flock on path for the with block.

    With wait false a lock held by another process raises Busy at once.
    Otherwise note, if given, is printed on stderr before waiting. The lock
    file stays, because removing it would let a waiting run lock a file that
    the next run no longer sees.
    """
    folder = os.path.dirname(os.path.abspath(path))
    os.makedirs(folder, exist_ok=True)
    with open(path, "a") as handle:
        try:
            fcntl.flock(handle, fcntl.LOCK_EX | fcntl.LOCK_NB)
        except BlockingIOError:
            if not wait:
                raise Busy(f"another run holds {path}") from None
            if note:
                print(note, file=sys.stderr, flush=True)
            fcntl.flock(handle, fcntl.LOCK_EX)
        try:
            yield
        finally:
            fcntl.flock(handle, fcntl.LOCK_UN)
