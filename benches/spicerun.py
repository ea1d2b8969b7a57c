# ------------------------------------------------------------------------------
# spicerun.py       ngspice runner and log check of every bench
# ------------------------------------------------------------------------------
import os
import re
import resource
import subprocess
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import kitcells  # noqa: E402


class SpiceError(Exception):
    pass


# ngspice keeps going after many faults and still exits 0, so the log decides.
# A dropped element line only warns ("ignored", "not a valid"), and an aborted
# transient can leave plausible numbers behind.
FAILURE_PATTERNS = [
    r"\berror\b",
    r"\bfatal\b",
    r"\baborted\b",
    r"undefined parameter",
    r"\bignored\b",
    r"not a valid",
    r"timestep too small",
    r"doanalyses",
    r"singular matrix",
    r"no such vector",
    r"could not find",
    r"unknown subckt",
    r"can't find",
    r"cannot compute",
    r"is not available",
    r"\bfailed\b",
]
FAILURE = re.compile("|".join(FAILURE_PATTERNS), re.IGNORECASE)

# Lines that carry a failure word without a failure.
# The kit's BSIM-CMG cards carry a few parameters that the OSDI model does not
# know, and ngspice names each of them as ignored while loading the card.
# A stepping method that fails during the operating point hands over to the
# next one, and the log then says whether the operating point was found.
BENIGN = re.compile(r"^\s*(\*|\$)"
                    r"|^unrecognized parameter \(\w+\) - ignored$"
                    r"|^warning: (dynamic gmin|true gmin|source) stepping failed$"
                    r"|warning: can't find the initialization file", re.IGNORECASE)


def osdi_path():
    try:
        root = kitcells.kit_root()
    except kitcells.KitError as error:
        raise SpiceError(str(error)) from None
    return os.path.join(root, "asap7", "models", "osdi", "bsimcmg.osdi")


def write_spiceinit(folder):
    """One thread and the BSIM-CMG model for every run in folder."""
    osdi = osdi_path()
    with open(os.path.join(folder, ".spiceinit"), "w") as handle:
        handle.write("set num_threads=1\n")
        handle.write(f"osdi {osdi}\n")


def check_log(text):
    """Raise SpiceError on the first line of an ngspice log that shows a failure."""
    if text is None or not text.strip():
        raise SpiceError("the ngspice log is empty")
    for line in text.splitlines():
        if BENIGN.search(line):
            continue
        if FAILURE.search(line):
            raise SpiceError(f"ngspice reported '{line.strip()}'")


def run(folder, deck_name, timeout_s, log_name=None):
    """Run ngspice -b on a deck in folder; return the CPU seconds it used."""
    deck = os.path.join(folder, deck_name)
    if not os.path.isfile(deck):
        raise SpiceError(f"no deck {deck}")
    log_name = log_name or os.path.splitext(deck_name)[0] + ".log"
    log_path = os.path.join(folder, log_name)
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    try:
        with open(log_path, "w") as log:
            result = subprocess.run(["ngspice", "-b", deck_name], cwd=folder, stdout=log,
                                    stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL,
                                    timeout=timeout_s)
    except subprocess.TimeoutExpired:
        raise SpiceError(f"ngspice ran past {timeout_s} s on {deck_name}")
    except OSError as error:
        raise SpiceError(f"ngspice could not start: {error}")
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    with open(log_path, errors="replace") as log:
        text = log.read()
    if result.returncode != 0:
        raise SpiceError(f"ngspice exited with {result.returncode} on {deck_name}; see {log_name}")
    check_log(text)
    return cpu
