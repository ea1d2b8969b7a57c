#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# reset.py          unknown outputs of tx_logic after reset (Icarus)
# ------------------------------------------------------------------------------
import argparse
import os
import re
import resource
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
TOP = "tb_reset"
SOURCES = sorted((ROOT / "rtl").glob("*.sv")) + [ROOT / "tests" / "logic" / "tb_reset.sv"]
TIMEOUT = 300


class BenchError(Exception):
    pass


# ------------------------------------------------------------------------------
# Output glue
# ------------------------------------------------------------------------------
def parse_counts(text):
    """Return (unknown_bits, checked_bits), each printed exactly once."""
    counts = {}
    for name in ("unknown_bits", "checked_bits"):
        values = re.findall(rf"^{name} = (\S+)\s*$", text, flags=re.MULTILINE)
        if len(values) != 1:
            raise BenchError(f"{name} printed {len(values)} times, expected once")
        if not re.fullmatch(r"\d+", values[0]):
            raise BenchError(f"{name} is not a count: {values[0]!r}")
        counts[name] = int(values[0])
    if counts["checked_bits"] == 0:
        raise BenchError("no output bits checked")
    if counts["unknown_bits"] > counts["checked_bits"]:
        raise BenchError("more unknown bits than checked bits")
    if "$finish called" not in text:
        raise BenchError("the run did not reach its $finish")
    return counts["unknown_bits"], counts["checked_bits"]


# ------------------------------------------------------------------------------
# Build and run
# ------------------------------------------------------------------------------
def run_tool(command, folder, log):
    try:
        result = subprocess.run(command, cwd=folder, capture_output=True, text=True, timeout=TIMEOUT)
    except FileNotFoundError as error:
        raise BenchError(f"missing tool: {command[0]}") from error
    except subprocess.TimeoutExpired as error:
        raise BenchError(f"{command[0]} timed out after {TIMEOUT} s") from error
    output = result.stdout + result.stderr
    (folder / log).write_text(output)
    if result.returncode != 0:
        tail = "\n".join(output.splitlines()[-20:])
        raise BenchError(f"{command[0]} failed ({result.returncode}):\n{tail}")
    return output


def main():
    parser = argparse.ArgumentParser(description="tx_logic reset test (Icarus)")
    parser.add_argument("--dir", help="run folder (default: $SIGNOFF_DIR)")
    args = parser.parse_args()

    folder = args.dir or os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("reset: SIGNOFF_DIR is not set and no --dir given", file=sys.stderr)
        return 2
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)

    try:
        for source in SOURCES:
            if not source.is_file():
                raise BenchError(f"missing source: {source}")
        run_tool(["iverilog", "-g2012", "-o", TOP, "-s", TOP] + [str(source) for source in SOURCES],
                 folder, "iverilog.log")
        output = run_tool(["vvp", "-n", TOP], folder, "vvp.log")
        unknown, checked = parse_counts(output)
    except BenchError as error:
        print(f"reset: {error}", file=sys.stderr)
        return 1

    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"CPU seconds: {usage.ru_utime + usage.ru_stime:.1f}")
    print(f"unknown_bits = {unknown}")
    print(f"checked_bits = {checked}")
    return 1 if unknown else 0


if __name__ == "__main__":
    sys.exit(main())
