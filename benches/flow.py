#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# flow.py           stock OpenROAD flow of tx_logic as a bench
# ------------------------------------------------------------------------------
import argparse
import json
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
FLOW_SCRIPT = ROOT / "flow" / "flow.sh"
SLACK_SCRIPT = ROOT / "flow" / "slack.tcl"
STAGE_DIR = Path("asap7") / "tx_logic" / "base"
CORNERS = ("slow", "fast")
DERATES = ("derate_cell_early_pct", "derate_cell_late_pct", "derate_net_early_pct", "derate_net_late_pct")
TOOLS = ("openroad", "yosys", "klayout")

NUMBER = re.compile(r"^[-+]?(?:\d+(?:\.\d*)?|\.\d+)(?:[eE][-+]?\d+)?$")
FIGURE = re.compile(r"^([A-Za-z_]\w*) = (\S+)$")
MISSING = re.compile(r"^missing: (.+)$")
CPU = re.compile(r"CPU time: user (\S+) sys (\S+)")
CORNER_LINE = re.compile(r"^corner = (\S+)$")


class BenchError(Exception):
    pass


# ------------------------------------------------------------------------------
# Reports
# ------------------------------------------------------------------------------

def number(text, name, source):
    if not NUMBER.match(text):
        raise BenchError(f"{source}: {name} is not a number: {text!r}")
    return float(text)


def parse_figures(text, source):
    """({name: value}, [missing constraints]) of a 'name = number' report.

    Every non-empty line must be a figure or a 'missing:' line, and no figure
    may come twice.
    """
    figures, missing = {}, []
    for line in text.splitlines():
        line = line.strip()
        if not line:
            continue
        match = FIGURE.match(line)
        if match:
            name = match.group(1)
            if name in figures:
                raise BenchError(f"{source}: {name} printed twice")
            figures[name] = number(match.group(2), name, source)
            continue
        match = MISSING.match(line)
        if match:
            missing.append(match.group(1))
            continue
        raise BenchError(f"{source}: unparsed line {line!r}")
    if not figures:
        raise BenchError(f"{source}: no figures")
    return figures, missing


def smallest_derate(figures, source):
    """The smallest derate in percent of cells and nets, early and late."""
    absent = [name for name in DERATES if name not in figures]
    if absent:
        raise BenchError(f"{source}: no {', '.join(absent)}")
    return min(figures[name] for name in DERATES)


def parse_readback(text, source="read-back report"):
    """(figures, missing) of the read-back after the clock tree."""
    figures, missing = parse_figures(text, source)
    smallest_derate(figures, source)
    if not any(name.endswith("_period_ps") for name in figures):
        raise BenchError(f"{source}: no clock period")
    return figures, missing


def parse_slack(text, corner, source):
    """{setup_ps, hold_ps, derate_pct} of one corner's timing of the routed logic."""
    lines = text.splitlines()
    first = lines[0].strip() if lines else ""
    match = CORNER_LINE.match(first)
    if not match:
        raise BenchError(f"{source}: no corner line")
    if match.group(1) != corner:
        raise BenchError(f"{source}: corner {match.group(1)}, expected {corner}")
    figures, missing = parse_figures("\n".join(lines[1:]), source)
    if missing:
        raise BenchError(f"{source}: the routed design lacks {', '.join(missing)}")
    for name in ("setup_slack_ps", "hold_slack_ps"):
        if name not in figures:
            raise BenchError(f"{source}: no {name}")
    return {
        "setup_ps": figures["setup_slack_ps"],
        "hold_ps": figures["hold_slack_ps"],
        "derate_pct": smallest_derate(figures, source),
    }


def count_violations(text, source="detailed route report"):
    """Markers in the detailed router's DRC report; an empty report has none.

    Each marker opens with a 'violation type:' line and goes on in indented
    lines, so any other line means the report is not understood.
    """
    count = 0
    for line in text.splitlines():
        if not line.strip():
            continue
        if line.startswith("violation type:"):
            count += 1
        elif not line[0].isspace() or count == 0:
            raise BenchError(f"{source}: unparsed line {line.strip()!r}")
    return count


def step_cpu(text, source):
    """User and system CPU seconds of one ORFS step log."""
    found = CPU.findall(text)
    if len(found) != 1:
        raise BenchError(f"{source}: {len(found)} CPU time lines, expected one")
    user, system = found[0]
    return number(user, "user CPU", source) + number(system, "system CPU", source)


def flow_cpu(logs):
    """CPU seconds of every step log (1_* to 6_*) and of detailed routing alone."""
    paths = sorted(logs.glob("[1-6]_*.log"))
    if not paths:
        raise BenchError(f"no step logs in {logs}")
    total, route = 0.0, None
    for path in paths:
        seconds = step_cpu(path.read_text(errors="replace"), path.name)
        total += seconds
        if path.name == "5_2_route.log":
            route = seconds
    return total, route


def instance_count(text, source):
    """Instances of the final design, from the finish metrics."""
    try:
        metrics = json.loads(text)
    except json.JSONDecodeError as error:
        raise BenchError(f"{source}: {error}") from None
    value = metrics.get("finish__design__instance__count") if isinstance(metrics, dict) else None
    if not isinstance(value, (int, float)) or isinstance(value, bool):
        raise BenchError(f"{source}: no finish__design__instance__count")
    return int(value)


def read(path, what):
    if not path.is_file():
        raise BenchError(f"missing {what}: {path}")
    return path.read_text(errors="replace")


def stopped_figures(readback, missing, status, cpu_s):
    """Figures of a flow that the read-back stopped before routing.

    The derate row then takes the smallest derate that the timer holds, and
    the rows of routing and slack get no figure, so they fail.
    """
    if status == 0:
        raise BenchError("the read-back lacks constraints but the flow went on")
    figures = [(f"readback_{name}", value) for name, value in readback.items()]
    figures.append(("derate_pct", smallest_derate(readback, "read-back report")))
    figures.append(("flow_cpu_s", round(cpu_s, 1)))
    return figures


def routed_figures(violations, corners, instances, cpu_s, route_cpu_s):
    """Figures of the routed logic, from each corner's own timing."""
    absent = [corner for corner in CORNERS if corner not in corners]
    if absent:
        raise BenchError(f"no timing at the {', '.join(absent)} corner")
    figures = [("route_violations", violations)]
    for corner in CORNERS:
        figures.append((f"setup_slack_{corner}_ns", round(corners[corner]["setup_ps"] / 1000.0, 5)))
        figures.append((f"hold_slack_{corner}_ns", round(corners[corner]["hold_ps"] / 1000.0, 5)))
    figures.append(("derate_pct", min(corners[corner]["derate_pct"] for corner in CORNERS)))
    figures += [("instances", instances), ("flow_cpu_s", round(cpu_s, 1)), ("route_cpu_s", round(route_cpu_s, 1))]
    return figures


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

def check_tools():
    home = os.environ.get("FLOW_HOME")
    if not home or not (Path(home) / "Makefile").is_file():
        raise BenchError("FLOW_HOME names no OpenROAD-flow-scripts flow folder")
    absent = [tool for tool in TOOLS if shutil.which(tool) is None]
    if absent:
        raise BenchError(f"missing tool: {', '.join(absent)}")


def run_flow(work, log, *arguments):
    """Run flow/flow.sh into work with its output in log; return its status."""
    with open(log, "w") as handle:
        return subprocess.call(["bash", str(FLOW_SCRIPT), str(work), *arguments],
                               stdout=handle, stderr=subprocess.STDOUT)


def tail(path, count=15):
    lines = Path(path).read_text(errors="replace").splitlines()
    return "\n".join(lines[-count:])


def print_figures(figures):
    for name, value in figures:
        print(f"{name} = {value:g}" if isinstance(value, float) else f"{name} = {value}")


def main():
    parser = argparse.ArgumentParser(description="stock OpenROAD flow of tx_logic")
    parser.add_argument("--dir", help="run folder (default: $SIGNOFF_DIR)")
    args = parser.parse_args()

    folder = args.dir or os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("flow: SIGNOFF_DIR is not set and no --dir given", file=sys.stderr)
        return 2
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    work = folder / "orfs"
    logs = work / "logs" / STAGE_DIR
    reports = work / "reports" / STAGE_DIR
    results = work / "results" / STAGE_DIR

    try:
        check_tools()
        # a stale run would answer for this one
        if work.exists():
            shutil.rmtree(work)
        status = run_flow(work, folder / "flow.log")

        readback_file = reports / "4_readback.txt"
        if status != 0 and not readback_file.is_file():
            raise BenchError(f"the flow failed ({status}) before the read-back:\n{tail(folder / 'flow.log')}")
        readback, missing = parse_readback(read(readback_file, "read-back report"))
        printed = [(f"readback_{name}", value) for name, value in readback.items()]

        if missing:
            total, _ = flow_cpu(logs)
            print_figures(stopped_figures(readback, missing, status, total))
            print(f"flow: stopped after the clock tree, the timer holds no {'; no '.join(missing)}",
                  file=sys.stderr)
            return 0
        if status != 0:
            raise BenchError(f"the flow failed ({status}):\n{tail(folder / 'flow.log')}")

        violations = count_violations(read(reports / "5_route_drc.rpt", "detailed route report"))
        corners = {}
        for corner in CORNERS:
            stem = f"7_slack_{corner}"
            status = run_flow(work, folder / f"{stem}.log", "run", f"RUN_SCRIPT={SLACK_SCRIPT}",
                              f"RUN_LOG_NAME_STEM={stem}", f"SLACK_CORNER={corner}")
            if status != 0:
                raise BenchError(f"timing at the {corner} corner failed ({status}):\n"
                                 f"{tail(folder / f'{stem}.log')}")
            corners[corner] = parse_slack(read(reports / f"{stem}.txt", f"{corner} slack report"),
                                          corner, f"{corner} slack report")
        instances = instance_count(read(logs / "6_report.json", "finish metrics"), "6_report.json")
        total, route = flow_cpu(logs)
        if route is None:
            raise BenchError("no detailed route log 5_2_route.log")
        if not (results / "6_final.gds").is_file():
            raise BenchError(f"missing layout: {results / '6_final.gds'}")
        figures = routed_figures(violations, corners, instances, total, route)
    except (BenchError, OSError) as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1

    print_figures(printed + figures)
    derate = dict(figures)["derate_pct"]
    slow, fast = corners["slow"], corners["fast"]
    print(f"flow: {violations} route violations; setup and hold slack "
          f"{slow['setup_ps'] / 1000:+.4f} and {slow['hold_ps'] / 1000:+.4f} ns slow, "
          f"{fast['setup_ps'] / 1000:+.4f} and {fast['hold_ps'] / 1000:+.4f} ns fast; derate {derate:g}%; "
          f"{instances} instances; {total:.0f} CPU s, {route:.0f} in detailed routing")
    return 0


if __name__ == "__main__":
    sys.exit(main())
