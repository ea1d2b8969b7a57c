# ------------------------------------------------------------------------------
# spicerun.py       ngspice runner and log check of every bench
# ------------------------------------------------------------------------------
import math
import os
import re
import resource
import subprocess
import sys
import time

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


# A stepping method can meet a singular matrix on its way and then give up.
# Such a line is passed only inside an attempt that the log reports failed,
# or in the plain Newton iteration of the first operating point, which ngspice
# leaves for gmin stepping only when it has failed.
STEPPING_START = re.compile(r"^note: starting (dynamic gmin|true gmin|source) stepping$", re.IGNORECASE)
STEPPING_FAILED = re.compile(r"^warning: (dynamic gmin|true gmin|source) stepping failed$", re.IGNORECASE)
STEPPING_SINGULAR = re.compile(r"^warning: singular matrix:\s+check node \S+$", re.IGNORECASE)
STEPPING_DONE = re.compile(r"^note: (dynamic gmin|true gmin|source) stepping completed$", re.IGNORECASE)
ANALYSIS_STARTED = re.compile(r"^reference value\s*:", re.IGNORECASE)


def failed_stepping_lines(lines):
    """Indices of the lines inside failed stepping attempts or the first
    operating point's plain Newton iteration."""
    inside, current, newton = set(), None, True
    for index, line in enumerate(lines):
        text = line.strip()
        start = STEPPING_START.match(text)
        if start:
            if newton:
                inside.update(range(index))
            newton = False
            current = (start.group(1).lower(), index)
            continue
        if STEPPING_DONE.match(text) or ANALYSIS_STARTED.match(text):
            newton = False
        failed = STEPPING_FAILED.match(text)
        if failed and current and failed.group(1).lower() == current[0]:
            inside.update(range(current[1] + 1, index))
            current = None
    return inside


def check_log(text):
    """Raise SpiceError on the first line of an ngspice log that shows a failure."""
    if text is None or not text.strip():
        raise SpiceError("the ngspice log is empty")
    lines = text.splitlines()
    passed = failed_stepping_lines(lines)
    for index, line in enumerate(lines):
        if BENIGN.search(line):
            continue
        if index in passed and STEPPING_SINGULAR.match(line.strip()):
            continue
        if FAILURE.search(line):
            raise SpiceError(f"ngspice reported '{line.strip()}'")


# ------------------------------------------------------------------------------
# Progress
# ------------------------------------------------------------------------------
# ngspice -b writes "Reference value : T" into its log a few times a second
# during a transient. A deck with one transient reports T against its stop
# time every PROGRESS_STEP percent on stderr. The lines start with '#' and
# hold no '=', so no reader of the benches' output takes one for a figure.

PROGRESS_STEP = 5
PROGRESS_QUIET_S = 10.0       # decks that end sooner print nothing
POLL_S = 1.0

REFERENCE = re.compile(r"Reference value\s*:\s*(\S+)\s*[\r\n]")
SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "mil": 25.4e-6, "u": 1e-6,
         "n": 1e-9, "p": 1e-12, "f": 1e-15}
NUMBER = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|mil|[tgkmunpf])?[a-z]*",
                    re.IGNORECASE)
OTHER_ANALYSES = {"ac", "dc", "noise", "pz", "sens", "tf", "disto", "pss", "sp"}


def spice_number(text):
    """Value of a SPICE number such as 1.2e-9, 250p or 3meg; None if it is none."""
    match = NUMBER.fullmatch(text.strip())
    if not match:
        return None
    scale = SCALE[match.group(2).lower()] if match.group(2) else 1.0
    return float(match.group(1)) * scale


def transient_stop(text):
    """Stop time of a deck that runs exactly one transient, else None."""
    stops, runs, others = [], 0, 0
    for line in text.splitlines():
        words = line.split()
        if not words:
            continue
        head = words[0].lower().lstrip(".")
        if head == "tran":
            stops.append(spice_number(words[2]) if len(words) > 2 else None)
        elif head in OTHER_ANALYSES:
            others += 1
        elif words[0].lower() == "run":
            runs += 1
    if len(stops) != 1 or others or runs > 1 or stops[0] is None or stops[0] <= 0:
        return None
    return stops[0]


def simulated_time(text):
    """Last complete reference time that ngspice wrote into a log, or None."""
    found = REFERENCE.findall(text)
    for value in reversed(found):
        number = spice_number(value)
        if number is not None:
            return number
    return None


def progress_line(deck_name, simulated, stop):
    percent = 100.0 * simulated / stop
    return f"# {deck_name}: {simulated * 1e9:.2f} of {stop * 1e9:.2f} ns simulated ({percent:.0f}%)"


class Progress:
    """Progress lines of one run, one each time a new step is passed."""

    def __init__(self, deck_name, stop, stream=None, step=PROGRESS_STEP):
        self.deck_name = deck_name
        self.stop = stop
        self.stream = stream
        self.step = step
        self.next = step

    def update(self, simulated):
        if simulated is None or self.stop is None:
            return None
        percent = 100.0 * simulated / self.stop
        if percent < self.next:
            return None
        self.next = (math.floor(percent / self.step) + 1) * self.step
        line = progress_line(self.deck_name, simulated, self.stop)
        stream = self.stream or sys.stderr
        print(line, file=stream, flush=True)
        return line


def log_tail(path, size=4096):
    try:
        with open(path, "rb") as handle:
            handle.seek(0, os.SEEK_END)
            handle.seek(max(0, handle.tell() - size))
            return handle.read().decode(errors="replace")
    except OSError:
        return ""


# ------------------------------------------------------------------------------
# Runner
# ------------------------------------------------------------------------------

def run(folder, deck_name, timeout_s, log_name=None, quiet_s=PROGRESS_QUIET_S, poll_s=POLL_S):
    """Run ngspice -b on a deck in folder; return the CPU seconds it used."""
    deck = os.path.join(folder, deck_name)
    if not os.path.isfile(deck):
        raise SpiceError(f"no deck {deck}")
    with open(deck, errors="replace") as handle:
        progress = Progress(deck_name, transient_stop(handle.read()))
    log_name = log_name or os.path.splitext(deck_name)[0] + ".log"
    log_path = os.path.join(folder, log_name)
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    started = time.monotonic()
    try:
        with open(log_path, "w") as log:
            process = subprocess.Popen(["ngspice", "-b", deck_name], cwd=folder, stdout=log,
                                       stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL)
            while True:
                remaining = started + timeout_s - time.monotonic()
                try:
                    returncode = process.wait(timeout=max(0.0, min(poll_s, remaining)))
                    break
                except subprocess.TimeoutExpired:
                    if time.monotonic() >= started + timeout_s:
                        process.kill()
                        process.wait()
                        raise SpiceError(f"ngspice ran past {timeout_s} s on {deck_name}") from None
                if time.monotonic() - started >= quiet_s:
                    progress.update(simulated_time(log_tail(log_path)))
    except OSError as error:
        raise SpiceError(f"ngspice could not start: {error}")
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    with open(log_path, errors="replace") as log:
        text = log.read()
    if returncode != 0:
        raise SpiceError(f"ngspice exited with {returncode} on {deck_name}; see {log_name}")
    check_log(text)
    return cpu
