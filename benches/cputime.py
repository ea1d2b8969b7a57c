#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# cputime.py        runs a command and prints its CPU total
# ------------------------------------------------------------------------------
import resource
import subprocess
import sys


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


def main(argv):
    try:
        status, cpu = run(argv[1:])
    except ValueError as error:
        print(f"cputime.py: {error}", file=sys.stderr)
        return 2
    # Only processes that were waited for are counted, which every bench does.
    print(f"CPU total: {cpu / 60:.1f} CPU minutes ({cpu:.0f} s, user and system)")
    return status


if __name__ == "__main__":
    sys.exit(main(sys.argv))
