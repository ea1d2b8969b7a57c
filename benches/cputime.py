#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# cputime.py        CPU of the whole run and of each bench
# ------------------------------------------------------------------------------
"""CPU time of the sign-off run, in total and by bench and corner.

    python3 benches/cputime.py COMMAND...           run COMMAND, then print the total
                                                    and the records under build/signoff/kurbel_tx
    python3 benches/cputime.py --bench COMMAND...   run one bench command and write its
                                                    CPU into $SIGNOFF_DIR/bench_cpu.txt
"""
import os
import re
import resource
import subprocess
import sys
import time

RUNS = os.path.join("build", "signoff", "kurbel_tx")
WRAPPER = "python3 benches/cputime.py --bench "
RECORD = "bench_cpu.txt"
BENCH_LOG = "command.log"        # written by signoff in every command bench's run folder
LINE = re.compile(r"^cpu_s = (\d+(?:\.\d+)?)$")


class RecordError(Exception):
    pass


def children_cpu_s():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def run(command):
    """Run command; return (exit status, CPU seconds of it and its waited-for children)."""
    if not command:
        raise ValueError("no command given")
    before = children_cpu_s()
    try:
        status = subprocess.call(command)
    except OSError as error:
        raise ValueError(f"cannot run {command[0]}: {error}") from None
    return status, children_cpu_s() - before


# ------------------------------------------------------------------------------
# One bench
# ------------------------------------------------------------------------------

def record_bench(command, folder):
    """Run a bench command and write its CPU into folder; return its status.

    The record is written whether the bench passes or fails, because a failed
    bench has spent its CPU all the same.
    """
    if not folder or not os.path.isdir(folder):
        raise ValueError(f"SIGNOFF_DIR names no folder: '{folder or ''}'")
    status, cpu = run(command)
    with open(os.path.join(folder, RECORD), "w") as handle:
        handle.write(f"cpu_s = {cpu:.2f}\n")
    return status


def bare_command(command):
    """A configured bench command without the CPU record in front of it."""
    return command[len(WRAPPER):] if command.startswith(WRAPPER) else command


def read_record(path):
    """CPU seconds of one record; anything but one 'cpu_s = N' line fails."""
    try:
        with open(path) as handle:
            lines = [line.strip() for line in handle.read().splitlines() if line.strip()]
    except (OSError, UnicodeDecodeError) as error:
        raise RecordError(f"cannot read {path}: {error}") from None
    match = LINE.match(lines[0]) if len(lines) == 1 else None
    if not match:
        raise RecordError(f"{path} is not one 'cpu_s = N' line")
    return float(match.group(1))


# ------------------------------------------------------------------------------
# Every bench of a run
# ------------------------------------------------------------------------------

def bench_records(root, since=0.0):
    """CPU seconds of every bench run under root since a time, by (bench, corner).

    A bench run is a folder that holds signoff's command log, written at or
    after `since` (seconds of the epoch); its bench and corner are the last
    two parts of its path, and any parts before them (a fault's folder, for
    example) go in front of the bench's name. Returns (records, problems): a
    folder without a record or with a garbled one is listed in problems, never
    counted as zero.
    """
    if not os.path.isdir(root):
        raise RecordError(f"no run folder {root}")
    records, problems = {}, []
    for folder, _, files in sorted(os.walk(root)):
        if BENCH_LOG not in files or os.path.getmtime(os.path.join(folder, BENCH_LOG)) < since:
            continue
        parts = [part for part in os.path.relpath(folder, root).split(os.sep) if part != "spec"]
        if len(parts) < 2:
            problems.append(f"{folder}: a bench folder outside BENCH/CORNER")
            continue
        bench = "/".join(parts[:-1])
        corner = parts[-1]
        try:
            records[(bench, corner)] = read_record(os.path.join(folder, RECORD))
        except RecordError as error:
            problems.append(str(error))
    if not records and not problems:
        problems.append(f"no bench folders of this run under {root}")
    return records, problems


def table(records):
    """Lines of the table by bench and corner, with each bench's sum."""
    lines = [f"{'Bench':<12} {'Corner':<14} {'CPU s':>8} {'CPU min':>8}"]
    benches = sorted({bench for bench, _ in records})
    for bench in benches:
        corners = sorted(corner for name, corner in records if name == bench)
        for corner in corners:
            seconds = records[(bench, corner)]
            lines.append(f"{bench:<12} {corner:<14} {seconds:8.0f} {seconds / 60:8.1f}")
        if len(corners) > 1:
            seconds = sum(records[(bench, corner)] for corner in corners)
            lines.append(f"{bench:<12} {'all':<14} {seconds:8.0f} {seconds / 60:8.1f}")
    return lines


def report(total, root, since=0.0):
    """Printed lines of the run, and whether every bench left a readable record."""
    lines = []
    try:
        records, problems = bench_records(root, since)
    except RecordError as error:
        records, problems = {}, [str(error)]
    if records:
        lines.append(f"CPU by bench and corner (user and system, the bench and its children), {root}:")
        lines += ["  " + line for line in table(records)]
        benches = sum(records.values())
        lines.append(f"Benches: {benches / 60:.1f} CPU minutes; unit tests, model build and "
                     f"signoff: {(total - benches) / 60:.1f}")
    for problem in problems:
        lines.append(f"cputime.py: {problem}")
    lines.append(f"CPU total: {total / 60:.1f} CPU minutes ({total:.0f} s, user and system)")
    return lines, not problems


def main(argv):
    arguments = argv[1:]
    try:
        if arguments[:1] == ["--bench"]:
            return record_bench(arguments[1:], os.environ.get("SIGNOFF_DIR"))
        started = time.time()
        status, cpu = run(arguments)
    except ValueError as error:
        print(f"cputime.py: {error}", file=sys.stderr)
        return 2
    # Only processes that were waited for are counted, which every bench does.
    lines, complete = report(cpu, RUNS, started - 1.0)
    print("\n".join(lines))
    if status == 0 and not complete:
        return 1
    return status


if __name__ == "__main__":
    sys.exit(main(sys.argv))
