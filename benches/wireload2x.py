#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# wireload2x.py     margin table at ss with doubled wire load
# ------------------------------------------------------------------------------
import argparse
import concurrent.futures
import os
import re
import shutil
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import kitcells  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
CONFIG = "signoff/kurbel_tx.toml"
CORNER = "ss"
WIRE_LOAD = 2
RUN_FOLDER = ROOT / "build" / "wireload2x"

# ------------------------------------------------------------------------------
# Benches
# ------------------------------------------------------------------------------

SIGNOFF_BENCHES = ["lane", "loopback", "model", "zcomp", "zcal", "lbstart"]
BLOCK_BENCHES = {
    "ser84":        ["benches/ser84.py"],
    "ser84_duty47": ["benches/ser84.py", "--duty", "0.47"],
    "ser84_duty53": ["benches/ser84.py", "--duty", "0.53"],
    "driver":       ["benches/driver.py"],
}
JOBS = SIGNOFF_BENCHES + list(BLOCK_BENCHES)


def job_command(name, python=sys.executable):
    if name in SIGNOFF_BENCHES:
        return ["signoff", "sim", CONFIG, name, "--corner", CORNER, "--at", f"wl={WIRE_LOAD}"]
    return ([python] + BLOCK_BENCHES[name]
            + ["--corner", CORNER, "--wl", str(WIRE_LOAD), "--dir", f"build/wireload2x/{name}"])


def run_label(name):
    if name in SIGNOFF_BENCHES:
        return f"{name}, {CORNER} wl {WIRE_LOAD}, schematic"
    script = " ".join(Path(word).name if word.endswith(".py") else word
                      for word in BLOCK_BENCHES[name])
    return f"{script}, {CORNER} wl {WIRE_LOAD}, schematic"


# ------------------------------------------------------------------------------
# Budgets without a specification row
# ------------------------------------------------------------------------------

ARCH_TIMING = "architecture, section 3"
ARCH_DRIVER = "architecture, section 4"
ARCH_ENERGY = "architecture, section 6"


@dataclass(frozen=True)
class Budget:
    job: str
    figure: str
    low: float | None
    high: float | None
    unit: str
    source: str


# The word and capture hold limits take the 10 ps of the re-latch paths,
# because the timing table gives those paths a setup budget only.
BUDGETS = [
    Budget("ser84",        "align_setup_ps",       10,   None, "ps",     ARCH_TIMING),
    Budget("ser84",        "align_hold_ps",        10,   None, "ps",     ARCH_TIMING),
    Budget("ser84",        "chain_ck_to_q_ps",     None, 40,   "ps",     ARCH_TIMING),
    Budget("ser84",        "phase_skew_ps",        None, 4,    "ps",     ARCH_TIMING),
    Budget("ser84",        "mux_ck_to_out_ps",     None, 20,   "ps",     ARCH_TIMING),
    Budget("ser84",        "capture_setup_ps",     50,   None, "ps",     ARCH_TIMING),
    Budget("ser84",        "capture_hold_ps",      10,   None, "ps",     ARCH_TIMING),
    Budget("ser84",        "order_errors",         None, 0,    "bits",   ARCH_TIMING),
    Budget("ser84",        "pre_errors",           None, 0,    "bits",   ARCH_TIMING),
    Budget("ser84",        "post_errors",          None, 0,    "bits",   ARCH_TIMING),
    Budget("ser84_duty47", "dcd_ps",               None, 10,   "ps",     ARCH_TIMING),
    Budget("ser84_duty47", "far_eye_loss_mv",      None, None, "mV",     "no budget"),
    Budget("ser84_duty53", "dcd_ps",               None, 10,   "ps",     ARCH_TIMING),
    Budget("ser84_duty53", "far_eye_loss_mv",      None, None, "mV",     "no budget"),
    Budget("driver",       "predrv_delay_ps",      None, 35,   "ps",     ARCH_TIMING),
    Budget("driver",       "predrv_skew_ps",       None, 2,    "ps",     ARCH_TIMING),
    Budget("driver",       "rise_ps",              None, 20,   "ps",     ARCH_TIMING),
    Budget("driver",       "fall_ps",              None, 20,   "ps",     ARCH_TIMING),
    Budget("driver",       "zout_linearity_pct",   None, 3,    "%",      ARCH_DRIVER),
    Budget("lbstart",      "lbdes_setup_ps",       10,   None, "ps",     ARCH_TIMING),
    Budget("lbstart",      "lbdes_hold_ps",        10,   None, "ps",     ARCH_TIMING),
    Budget("lbstart",      "word_setup_ps",        50,   None, "ps",     ARCH_TIMING),
    Budget("lbstart",      "word_hold_ps",         10,   None, "ps",     ARCH_TIMING),
    Budget("lane",         "energy_pj_bit",        None, 0.40, "pJ/bit", ARCH_ENERGY),
]


class OutputError(Exception):
    pass


# ------------------------------------------------------------------------------
# Reading bench output
# ------------------------------------------------------------------------------

FIGURE = re.compile(r"^([A-Za-z_][\w.]*)\s*=\s*(\S+)$")
ROW = re.compile(r"^row (?P<name>[\w.-]+), (?P<status>[^:]+): (?P<value>\S+)"
                 r"(?: (?P<unit>[^(]*?))? \((?P<limit>[^()]*)\) at (?P<where>[^;]+)(?:; .*)?$")
UNMEASURED = re.compile(r"^row (?P<name>[\w.-]+), not measured: (?P<why>.+)$")


def parse_figures(text):
    """Figures printed as `name = number`, each name with every value printed."""
    figures = {}
    for line in text.splitlines():
        line = line.split("#", 1)[0].strip()
        if not line:
            continue
        match = FIGURE.match(line)
        if not match:
            raise OutputError(f"unparsed line: {line}")
        try:
            value = float(match.group(2))
        except ValueError:
            raise OutputError(f"not a number: {line}") from None
        figures.setdefault(match.group(1), []).append(value)
    return figures


def parse_limit(text):
    """(low, high) from signoff's limit text, e.g. `at least 45, at most 55`."""
    low = high = None
    for part in text.split(","):
        words = part.split()
        try:
            if words[:2] == ["at", "least"] and len(words) == 3:
                low = float(words[2])
            elif words[:2] == ["at", "most"] and len(words) == 3:
                high = float(words[2])
            else:
                raise ValueError
        except ValueError:
            raise OutputError(f"unparsed limit: {text}") from None
    if low is None and high is None:
        raise OutputError(f"unparsed limit: {text}")
    return low, high


@dataclass
class Row:
    name: str
    status: str
    value: float | None
    unit: str = ""
    low: float | None = None
    high: float | None = None
    where: str = ""
    why: str = ""


def parse_rows(text):
    """Row verdicts that `signoff sim` prints, one `row NAME, STATUS: ...` line each."""
    rows = []
    for line in text.splitlines():
        if not line.startswith("row "):
            continue
        unmeasured = UNMEASURED.match(line.strip())
        if unmeasured:
            rows.append(Row(unmeasured["name"], "not measured", None, why=unmeasured["why"]))
            continue
        match = ROW.match(line.strip())
        if not match:
            raise OutputError(f"unparsed row line: {line.strip()}")
        try:
            value = float(match["value"])
        except ValueError:
            raise OutputError(f"row value is not a number: {line.strip()}") from None
        low, high = parse_limit(match["limit"])
        rows.append(Row(match["name"], match["status"].strip(), value,
                        (match["unit"] or "").strip(), low, high, match["where"].strip()))
    return rows


def command_log(copy, bench):
    """Figures that the bench printed in its signoff run folder."""
    logs = sorted((copy / "build" / "signoff").glob(f"*.sim.{bench}/spec/{bench}/*/command.log"))
    if len(logs) != 1:
        raise OutputError(f"expected one command.log of {bench}, found {len(logs)}")
    return logs[0].read_text(errors="replace")


# ------------------------------------------------------------------------------
# Margins
# ------------------------------------------------------------------------------

def margin(value, low, high):
    """Distance inside the limit, negative outside; both sides count."""
    sides = []
    if low is not None:
        sides.append(value - low)
    if high is not None:
        sides.append(high - value)
    if not sides:
        return None
    return min(sides)


def worst(values, low, high):
    """Value of the list nearest to or furthest past its limit."""
    if not values:
        raise OutputError("no value")
    if low is None and high is None:
        return max(values, key=abs)
    return min(values, key=lambda value: margin(value, low, high))


def limit_text(low, high):
    parts = []
    if low is not None:
        parts.append(f"≥ {low:g}")
    if high is not None:
        parts.append(f"≤ {high:g}")
    return " and ".join(parts) if parts else "none"


# ------------------------------------------------------------------------------
# Table
# ------------------------------------------------------------------------------

@dataclass
class Result:
    job: str
    returncode: int
    stdout: str
    figures_text: str = ""
    error: str = ""


@dataclass
class Entry:
    figure: str
    limit: str
    value: str
    margin: str
    status: str
    source: str
    run: str
    broken: bool = False
    met: bool = True
    detail: str = ""


def number(value, unit):
    return f"{value:.4g} {unit}".strip()


def row_met(status):
    """A stretch row gates nothing, so only its status marks a miss."""
    return status.startswith("met") or "stretch" in status


def bench_entries(result, budgets):
    """Rows printed by signoff, then the budgets of one job."""
    entries = []
    label = run_label(result.job)

    def broken(figure, why, detail="", limit="", source=""):
        entries.append(Entry(figure, limit, "", "", why, source, label, broken=True, met=False,
                             detail=detail))

    def break_budgets(why, detail):
        for budget in budgets:
            broken(f"{budget.job}.{budget.figure}", why, detail,
                   limit_text(budget.low, budget.high), budget.source)

    if result.returncode != 0 and not result.stdout and result.error:
        broken(f"{result.job} run", "could not run", result.error)
        break_budgets("could not run", result.error)
        return entries

    failed, detail = "", result.error
    if result.job in SIGNOFF_BENCHES:
        try:
            rows = parse_rows(result.stdout)
        except OutputError as error:
            failed, detail, rows = "unparsed output", str(error), []
            broken(f"{result.job} rows", failed, detail)
        for row in rows:
            if row.value is None:
                broken(row.name, row.status, row.why)
                failed, detail = failed or "bench failed", detail or row.why
                continue
            entries.append(Entry(row.name, limit_text(row.low, row.high),
                                 number(row.value, row.unit),
                                 number(margin(row.value, row.low, row.high), row.unit),
                                 row.status, "specification row",
                                 f"{result.job}, {row.where}, schematic",
                                 met=row_met(row.status)))
        missed = any(row.value is not None and not row_met(row.status) for row in rows)
        if not rows and not failed:
            failed = "no row verdict printed"
            broken(f"{result.job} rows", failed, detail)
        elif result.returncode != 0 and not missed and not failed:
            failed = f"bench failed (exit {result.returncode})"
            broken(f"{result.job} rows", failed, detail)
    elif result.returncode != 0:
        failed = f"bench failed (exit {result.returncode})"
        detail = detail or f"see build/wireload2x/{result.job}/stderr.log"
    if result.error and not failed:
        failed = "unreadable figures"

    if not failed:
        try:
            figures = parse_figures(result.figures_text)
        except OutputError as error:
            failed, detail = "unparsed output", str(error)
    if failed:
        break_budgets(failed, detail)
        return entries

    for budget in budgets:
        name = f"{budget.job}.{budget.figure}"
        limit = limit_text(budget.low, budget.high)
        values = figures.get(budget.figure)
        if not values:
            broken(name, "missing", "", limit, budget.source)
            continue
        value = worst(values, budget.low, budget.high)
        room = margin(value, budget.low, budget.high)
        if room is None:
            entries.append(Entry(name, limit, number(value, budget.unit), "", "no budget",
                                 budget.source, label))
            continue
        entries.append(Entry(name, limit, number(value, budget.unit), number(room, budget.unit),
                             "met" if room >= 0 else "not met", budget.source, label,
                             met=room >= 0))
    return entries


def margin_table(results, budgets=BUDGETS):
    entries = []
    for result in results:
        entries += bench_entries(result, [b for b in budgets if b.job == result.job])
    return entries


def format_table(entries):
    head = ["Figure", "Limit", "Value", "Margin", "Status", "Source", "Run"]
    rows = [[e.figure, e.limit, e.value, e.margin, e.status, e.source, e.run] for e in entries]
    widths = [max(len(str(cell)) for cell in column) for column in zip(head, *rows)]
    lines = ["| " + " | ".join(cell.ljust(width) for cell, width in zip(row, widths)) + " |"
             for row in [head] + rows]
    lines.insert(1, "|" + "|".join("-" * (width + 2) for width in widths) + "|")
    return "\n".join(lines) + "\n"


def exit_status(entries):
    if any(entry.broken for entry in entries):
        return 2
    if any(not entry.met for entry in entries):
        return 1
    return 0


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

def copy_project(destination):
    """The project's tracked and new files, build/ left out, copied to destination."""
    listed = subprocess.run(["git", "ls-files", "-co", "--exclude-standard", "-z"], cwd=ROOT,
                            capture_output=True, check=True).stdout.split(b"\0")
    files = b"\n".join(name for name in listed if name and not name.startswith(b"build/"))
    if destination.exists():
        shutil.rmtree(destination)
    destination.mkdir(parents=True)
    subprocess.run(["rsync", "-a", "--files-from=-", f"{ROOT}/", f"{destination}/"],
                   input=files, check=True)


def run_job(name):
    folder = RUN_FOLDER / name
    copy = folder / "proj"
    try:
        copy_project(copy)
    except (subprocess.CalledProcessError, OSError) as error:
        return Result(name, -1, "", error=f"project copy failed: {error}")
    env = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    env["OMP_NUM_THREADS"] = "1"
    try:
        with open(folder / "stdout.log", "w") as out, open(folder / "stderr.log", "w") as err:
            process = subprocess.run(job_command(name), cwd=copy, env=env, stdout=out, stderr=err)
    except OSError as error:
        return Result(name, -1, "", error=f"could not start: {error}")
    stdout = (folder / "stdout.log").read_text(errors="replace")
    result = Result(name, process.returncode, stdout)
    if name in SIGNOFF_BENCHES:
        try:
            result.figures_text = command_log(copy, name)
        except OutputError as error:
            result.returncode = result.returncode or -1
            result.error = str(error)
    else:
        result.figures_text = stdout
    return result


def main(argv=None):
    parser = argparse.ArgumentParser(
        description=f"Margins at {CORNER} with wire load {WIRE_LOAD}. Exit 1 when a figure misses "
                    "its limit, 2 when a bench fails or its output is missing or unreadable.")
    parser.add_argument("--bench", action="append", choices=JOBS,
                        help="run only this bench (repeatable); default every bench")
    parser.add_argument("--jobs", type=int, default=4, help="benches run at once")
    args = parser.parse_args(argv)
    if args.jobs < 1:
        parser.error("--jobs must be at least 1")
    kitcells.require_kit()
    chosen = [name for name in JOBS if name in (args.bench or JOBS)]

    RUN_FOLDER.mkdir(parents=True, exist_ok=True)
    with concurrent.futures.ThreadPoolExecutor(args.jobs) as pool:
        results = list(pool.map(run_job, chosen))

    entries = margin_table(results)
    table = format_table(entries)
    skipped = [name for name in JOBS if name not in chosen]
    lines = ["# Margins at ss with doubled wire load", "",
             f"The table below gives every figure at {CORNER} with wire load {WIRE_LOAD} against its "
             "specification row or architecture budget.", "", table]
    if skipped:
        lines.append(f"Benches not run: {', '.join(skipped)}.\n")
    details = []
    for entry in entries:
        line = f"{entry.run}: {entry.detail}"
        if entry.detail and line not in details:
            details.append(line)
    if details:
        lines.append("Failures:\n")
        lines += [f"- {line}" for line in details] + [""]
    text = "\n".join(lines)
    (RUN_FOLDER / "margins.md").write_text(text)
    print(text)
    return exit_status(entries)


if __name__ == "__main__":
    sys.exit(main())
