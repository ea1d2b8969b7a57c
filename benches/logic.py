#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# logic.py          self-checking Verilator bench of tx_logic on the model
# ------------------------------------------------------------------------------
import argparse
import os
import re
import resource
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import codemap  # noqa: E402

CASES_DIR = ROOT / "tests" / "cases"
TOP = "tb_logic"
SOURCES = (
    [ROOT / "model" / "tx_params.sv"]
    + sorted((ROOT / "rtl").glob("*.sv"))
    + [ROOT / "model" / name for name in ("tx_zrep.sv", "tx_sacmp.sv", "tx_ser84.sv")]
    + [ROOT / "tests" / "logic" / "tb_logic.sv"]
)
BUILD_TIMEOUT = 600
CASE_TIMEOUT = 60

# ------------------------------------------------------------------------------
# Cases
# ------------------------------------------------------------------------------
# A pull-down of 10 kohm at every code holds the inner node above vref, so the
# pull-down step runs past code 63.
WEAK_PULLDOWN = " ".join(["1.0e-04"] * 64)


def trim_table(offset, step):
    """Comparator thresholds of a linear trim, offset at code 32 and step a code."""
    return " ".join(f"{offset + step * (code - 32):.6e}" for code in range(64))


# name, corner parameter file, parameter overrides, bench switches
CASES = [
    ("cold_bringup",     "tt", {},                            []),
    ("calibration_tt",   "tt", {},                            []),
    ("calibration_ss",   "ss", {},                            []),
    ("calibration_ff",   "ff", {},                            []),
    ("rref_open",        "tt", {"rref_ohm": "1e9"},           []),
    ("rref_short",       "tt", {"rref_ohm": "1e-3"},          []),
    ("pulldown_end",     "tt", {"zrep_pd_g": WEAK_PULLDOWN},  []),
    ("cmp_stuck_low",    "tt", {},                            ["+cmp_stuck=0"]),
    ("cmp_stuck_high",   "tt", {},                            ["+cmp_stuck=1"]),
    ("trim_positive",    "tt", {"cmp_threshold_v": trim_table(23.4e-3, 2.0e-3)},   []),
    ("trim_negative",    "tt", {"cmp_threshold_v": trim_table(-37.1e-3, 2.0e-3)},  []),
    ("trim_reversed",    "tt", {"cmp_threshold_v": trim_table(23.4e-3, -2.0e-3)},  []),
    ("trim_end",         "tt", {"cmp_threshold_v": trim_table(63.0e-3, 2.0e-3)},   []),
    ("step_timeout",     "tt", {},                            []),
    ("replica_park",     "tt", {},                            []),
    ("prbs7_errors",     "tt", {},                            []),
    ("prbs15_errors",    "tt", {},                            []),
    ("prbs31_errors",    "tt", {},                            []),
    ("lock_loss",        "tt", {},                            []),
    ("digital_loopback", "tt", {},                            []),
    ("registers",        "tt", {},                            []),
    ("wake",             "tt", {},                            []),
    ("invalid_taps",     "tt", {},                            []),
    ("codemap",          "tt", {},                            []),
    ("serial_order",     "tt", {},                            []),
]
EQUIVALENCE_CASE = "codemap_equivalence"
SETTINGS = 4 * 8 * 32
SYNTHESIS_CASE = "synthesis"


class BenchError(Exception):
    pass


class VerdictError(Exception):
    pass


# ------------------------------------------------------------------------------
# Output and parameter glue
# ------------------------------------------------------------------------------
VERDICT = re.compile(r"^(PASS|FAIL) ([A-Za-z0-9_]+): (.*)$")
MAP_LINE = re.compile(r"^MAP (\d+) (\d+) (\d+) ([01]) ([0-9a-f]{6})$")


def parse_verdict(name, text):
    """Return (passed, detail) from the one verdict line of case name in text."""
    found = []
    for line in text.splitlines():
        if line.startswith(("PASS", "FAIL")):
            match = VERDICT.match(line.strip())
            if not match:
                raise VerdictError(f"garbled verdict line: {line.strip()!r}")
            found.append(match)
    if not found:
        raise VerdictError(f"{name}: no verdict in the output")
    if len(found) > 1:
        raise VerdictError(f"{name}: {len(found)} verdicts in the output")
    kind, case, detail = found[0].groups()
    if case != name:
        raise VerdictError(f"{name}: verdict is for case {case}")
    return kind == "PASS", detail


def params_variant(text, overrides):
    """Return parameter file text with each named value replaced exactly once."""
    lines = text.splitlines()
    for name, value in overrides.items():
        hits = [i for i, line in enumerate(lines) if line.split("#")[0].split()[:1] == [name]]
        if len(hits) != 1:
            raise BenchError(f"parameter {name} found {len(hits)} times, expected once")
        lines[hits[0]] = f"{name} {value}"
    return "\n".join(lines) + "\n"


def make_list(text, variable):
    """Entries of a 'VAR += \\' list in a Verilator classes makefile."""
    entries, inside, seen = [], False, False
    for line in text.splitlines():
        if not inside:
            if re.match(rf"^{re.escape(variable)}\s*\+?=", line):
                inside, seen = True, True
                head = line.split("=", 1)[1].strip()
                if head and head != "\\":
                    raise BenchError(f"{variable}: unexpected text {head!r}")
            continue
        entry = line.strip()
        if not entry:
            inside = False
            continue
        entries.append(entry.rstrip("\\").strip())
        if not entry.endswith("\\"):
            inside = False
    if not seen:
        raise BenchError(f"{variable} missing from the classes makefile")
    return [entry for entry in entries if entry]


# ------------------------------------------------------------------------------
# Build
# ------------------------------------------------------------------------------
def run_tool(command, folder, timeout, log):
    try:
        result = subprocess.run(command, cwd=folder, capture_output=True, text=True, timeout=timeout)
    except FileNotFoundError as error:
        raise BenchError(f"missing tool: {command[0]}") from error
    except subprocess.TimeoutExpired as error:
        raise BenchError(f"{command[0]} timed out after {timeout} s") from error
    (folder / log).write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        tail = "\n".join((result.stdout + result.stderr).splitlines()[-20:])
        raise BenchError(f"{command[0]} failed ({result.returncode}):\n{tail}")
    return result


def build(folder):
    """Verilate the bench and compile it as one translation unit."""
    for source in SOURCES:
        if not source.is_file():
            raise BenchError(f"missing source: {source}")
    objects = folder / "obj"
    shutil.rmtree(objects, ignore_errors=True)
    run_tool(["verilator", "--cc", "--exe", "--main", "--timing", "--timescale", "1ps/1fs",
              "--top-module", TOP, "-Mdir", str(objects)]
             + [str(source) for source in SOURCES], folder, BUILD_TIMEOUT, "verilate.log")

    root = Path(run_tool(["verilator", "--getenv", "VERILATOR_ROOT"], folder, 60,
                         "verilator_root.log").stdout.strip())
    include = root / "include"
    classes = (objects / f"V{TOP}_classes.mk").read_text()
    files = []
    for variable in ("VM_CLASSES_FAST", "VM_CLASSES_SLOW", "VM_SUPPORT_FAST", "VM_SUPPORT_SLOW"):
        files += [objects / f"{entry}.cpp" for entry in make_list(classes, variable)]
    for variable in ("VM_GLOBAL_FAST", "VM_GLOBAL_SLOW"):
        files += [include / f"{entry}.cpp" for entry in make_list(classes, variable)]
    for path in files:
        if not path.is_file():
            raise BenchError(f"listed source missing: {path}")
    unity = folder / "unity.cpp"
    unity.write_text("".join(f'#include "{path}"\n' for path in files))

    # One translation unit at -O0 takes about half the CPU of Verilator's own
    # make, which parses the runtime headers once per file.
    binary = folder / TOP
    run_tool(["c++", "-O0", "-fcoroutines", "-faligned-new", "-w",
              f"-I{objects}", f"-I{include}", f"-I{include / 'vltstd'}",
              "-DVERILATOR=1", "-DVM_COVERAGE=0", "-DVM_SC=0", "-DVM_TIMING=1", "-DVM_TRACE=0",
              "-DVM_TRACE_FST=0", "-DVM_TRACE_VCD=0", "-DVM_TRACE_SAIF=0", "-DVL_TIME_CONTEXT",
              str(unity), "-o", str(binary), "-pthread", "-lpthread", "-latomic"],
             folder, BUILD_TIMEOUT, "compile.log")
    return binary


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------
def write_params(folder, name, corner, overrides):
    source = CASES_DIR / f"logic_params_{corner}.txt"
    if not source.is_file():
        raise BenchError(f"missing parameter file: {source}")
    path = folder / f"params_{name}.txt"
    path.write_text(params_variant(source.read_text(), overrides))
    return path


def run_case(binary, folder, name, corner, overrides, switches):
    """Return (passed, detail, crashed)."""
    params = write_params(folder, name, corner, overrides)
    command = [str(binary), f"+case={name}", f"+params={params}"] + switches
    try:
        result = subprocess.run(command, cwd=folder, capture_output=True, text=True, timeout=CASE_TIMEOUT)
    except subprocess.TimeoutExpired:
        return False, f"no verdict within {CASE_TIMEOUT} s", True
    output = result.stdout + result.stderr
    (folder / f"case_{name}.log").write_text(output)
    try:
        passed, detail = parse_verdict(name, output)
    except VerdictError as error:
        last = output.strip().splitlines()[-1:] or ["no output"]
        return False, f"{error}; exit {result.returncode}; last line: {last[0]}", True
    if passed and result.returncode != 0:
        return False, f"{detail}; but the run exited {result.returncode}", True
    return passed, detail, False


# ------------------------------------------------------------------------------
# Code map against benches/codemap.py
# ------------------------------------------------------------------------------
def expected_map(swing, pre, post):
    """Return (valid, sel) of one setting as benches/codemap.py builds it."""
    try:
        bits = codemap.select_bits(pre, post, swing)
    except ValueError:
        return False, None
    return True, sum(bit << index for index, bit in enumerate(bits))


def read_map(text):
    """Return {(swing, pre, post): (valid, sel)} from the MAP lines of a run."""
    table, ended = {}, False
    for line in text.splitlines():
        if not line.startswith("MAP"):
            continue
        if line.strip() == "MAP END":
            if ended:
                raise VerdictError("MAP END printed twice")
            ended = True
            continue
        if ended:
            raise VerdictError(f"map line after MAP END: {line.strip()!r}")
        match = MAP_LINE.match(line.strip())
        if not match:
            raise VerdictError(f"garbled map line: {line.strip()!r}")
        swing, pre, post = (int(match.group(index)) for index in (1, 2, 3))
        if swing > 3 or pre > 7 or post > 31:
            raise VerdictError(f"setting out of range: {line.strip()!r}")
        if (swing, pre, post) in table:
            raise VerdictError(f"swing {swing} pre {pre} post {post} printed twice")
        table[(swing, pre, post)] = (match.group(4) == "1", int(match.group(5), 16))
    if not ended:
        raise VerdictError("no MAP END, the run stopped early")
    if len(table) != SETTINGS:
        raise VerdictError(f"{len(table)} of {SETTINGS} settings printed")
    return table


def compare_map(text):
    """Return (passed, detail) for the printed map against benches/codemap.py."""
    table = read_map(text)
    differences, valid = [], 0
    for (swing, pre, post), (got_valid, got_sel) in sorted(table.items()):
        want_valid, want_sel = expected_map(swing, pre, post)
        valid += want_valid
        if got_valid != want_valid:
            differences.append(f"swing {swing} pre {pre} post {post} valid {int(got_valid)}, "
                               f"expected {int(want_valid)}")
        elif want_valid and got_sel != want_sel:
            differences.append(f"swing {swing} pre {pre} post {post} sel 0x{got_sel:06x}, "
                               f"expected 0x{want_sel:06x}")
    if differences:
        return False, f"{len(differences)} of {SETTINGS} settings differ, first {differences[0]}"
    return True, f"{SETTINGS} settings equal to benches/codemap.py, {valid} valid"


def equivalence_case(binary, folder):
    """Every tap setting through tx_codemap against benches/codemap.py."""
    params = write_params(folder, EQUIVALENCE_CASE, "tt", {})
    command = [str(binary), f"+case={EQUIVALENCE_CASE}", f"+params={params}"]
    try:
        result = subprocess.run(command, cwd=folder, capture_output=True, text=True, timeout=CASE_TIMEOUT)
    except subprocess.TimeoutExpired as error:
        raise BenchError(f"no map within {CASE_TIMEOUT} s") from error
    output = result.stdout + result.stderr
    (folder / f"case_{EQUIVALENCE_CASE}.log").write_text(output)
    if result.returncode != 0:
        raise BenchError(f"the map run exited {result.returncode}")
    return compare_map(output)


def strip_comments(text):
    text = re.sub(r"/\*.*?\*/", " ", text, flags=re.DOTALL)
    return re.sub(r"//[^\n]*", " ", text)


def yosys_figures(log):
    """Return (cells, flip-flops, latches) from the last statistics of a Yosys log."""
    if "Printing statistics" not in log:
        raise BenchError("no statistics in the Yosys log")
    last = log.rsplit("Printing statistics", 1)[1]
    cells = re.findall(r"^\s+(\d+) cells\s*$", last, flags=re.MULTILINE)
    types = re.findall(r"^\s+(\d+)\s+(\$\S+)\s*$", last, flags=re.MULTILINE)
    if len(cells) != 1 or not types:
        raise BenchError("unreadable cell statistics in the Yosys log")
    if sum(int(count) for count, _ in types) != int(cells[0]):
        raise BenchError("cell types do not add up to the cell count")
    flops = sum(int(count) for count, name in types if name.upper().startswith("$_DFF"))
    latches = sum(int(count) for count, name in types
                  if "LATCH" in name.upper() or name.upper().startswith("$_SR"))
    return int(cells[0]), flops, latches


def yosys_warnings(text):
    """Warning lines of Yosys and of its SystemVerilog front end."""
    found = []
    for line in text.splitlines():
        # ABC's note that a network is combinational is not a design warning
        if line.startswith("ABC:"):
            continue
        if re.search(r"(^|: )warning:", line, flags=re.IGNORECASE) \
                or re.search(r"Build succeeded: \d+ errors?, [1-9]\d* warnings?", line):
            found.append(line.strip())
    return found


def synthesis_case(folder):
    """Every rtl file synthesises with Yosys, with no latch and no initial block."""
    sources = sorted((ROOT / "rtl").glob("*.sv"))
    with_initial = [source.name for source in sources
                    if re.search(r"\binitial\b", strip_comments(source.read_text()))]
    if with_initial:
        return False, f"initial block in {', '.join(with_initial)}"
    script = (f"read_slang {' '.join(str(source) for source in sources)} --top tx_logic; "
              "synth -top tx_logic; stat")
    result = run_tool(["yosys", "-q", "-l", "yosys.log", "-p", script], folder, BUILD_TIMEOUT,
                      "yosys_stdout.log")
    log = (folder / "yosys.log").read_text()
    cells, flops, latches = yosys_figures(log)
    if latches:
        return False, f"{latches} latches after synthesis"
    warnings = yosys_warnings(log + result.stdout + result.stderr)
    if warnings:
        return False, f"Yosys warning: {warnings[0]}"
    return True, f"{cells} generic cells, {flops} flip-flops, no latch"


def cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def main():
    parser = argparse.ArgumentParser(description="tx_logic bench on the model (Verilator)")
    parser.add_argument("--case", action="append", help="run only this case (repeatable)")
    parser.add_argument("--dir", help="run folder (default: $SIGNOFF_DIR)")
    args = parser.parse_args()

    folder = args.dir or os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("logic: SIGNOFF_DIR is not set and no --dir given", file=sys.stderr)
        return 2
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)

    known = [case[0] for case in CASES] + [EQUIVALENCE_CASE, SYNTHESIS_CASE]
    chosen = args.case or known
    unknown = [name for name in chosen if name not in known]
    if unknown:
        print(f"logic: unknown case {', '.join(unknown)}; cases are {', '.join(known)}", file=sys.stderr)
        return 2

    build_cpu, binary = 0.0, None
    if any(case[0] in chosen for case in CASES) or EQUIVALENCE_CASE in chosen:
        try:
            start = cpu_seconds()
            binary = build(folder)
            build_cpu = cpu_seconds() - start
        except BenchError as error:
            print(f"logic: build failed: {error}", file=sys.stderr)
            return 1

    results, crashed = [], []
    start = cpu_seconds()
    for name, corner, overrides, switches in CASES:
        if name not in chosen:
            continue
        try:
            passed, detail, crash = run_case(binary, folder, name, corner, overrides, switches)
        except BenchError as error:
            passed, detail, crash = False, str(error), True
        results.append((name, passed, detail))
        if crash:
            crashed.append(name)
    if EQUIVALENCE_CASE in chosen:
        try:
            passed, detail = equivalence_case(binary, folder)
        except (BenchError, VerdictError) as error:
            passed, detail = False, str(error)
            crashed.append(EQUIVALENCE_CASE)
        results.append((EQUIVALENCE_CASE, passed, detail))
    if SYNTHESIS_CASE in chosen:
        try:
            passed, detail = synthesis_case(folder)
        except BenchError as error:
            passed, detail = False, str(error).splitlines()[0]
            crashed.append(SYNTHESIS_CASE)
        results.append((SYNTHESIS_CASE, passed, detail))
    run_cpu = cpu_seconds() - start

    # a detail must not read as a figure
    for name, passed, detail in results:
        print(f"{'PASS' if passed else 'FAIL'} {name}: {detail.replace('=', ':')}")
    print(f"CPU seconds: build {build_cpu:.1f}, cases {run_cpu:.1f}")
    print(f"failures = {sum(1 for _, passed, _ in results if not passed)}")
    print(f"cases = {len(results)}")
    if crashed:
        print(f"logic: no verdict from {', '.join(crashed)}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
