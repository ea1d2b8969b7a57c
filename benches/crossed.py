# ------------------------------------------------------------------------------
# crossed.py        block benches at crossed corners
# ------------------------------------------------------------------------------
"""Run block benches at corners that cross the locked ones, outside CI.

`python3 benches/crossed.py` runs every ready bench at every crossing, one
run at a time, and keeps each run under build/corners/BENCH/CROSSING/.
`--bench` and `--crossing` pick some, `--summary` prints what was kept.
"""

import argparse
import hashlib
import json
import os
import re
import resource
import signal
import subprocess
import sys
import time
import tomllib

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import kitcells  # noqa: E402
import cputime  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
OUT = os.path.join(ROOT, "build", "corners")

# ------------------------------------------------------------------------------
# Crossings
# ------------------------------------------------------------------------------
# name: process, vdd, temp, rscale, cscale, wl

CROSSINGS = {
    "ss_cold":    ("ss", 0.665, -40, 1.2, 1.2, 1),
    "ff_hot_low": ("ff", 0.665, 125, 0.8, 0.8, 1),
    "tt_rc_high": ("tt", 0.700,  25, 1.2, 1.2, 1),
    "tt_rc_low":  ("tt", 0.700,  25, 0.8, 0.8, 1),
}

# ------------------------------------------------------------------------------
# Benches
# ------------------------------------------------------------------------------
# Cells go into the netlist file as the sign-off configuration lists them for
# the same command, else as below. A bench is
# run only once its source reads every corner variable below, because one that
# falls back on its own corner table would print the locked corner's figures
# under a crossing's name.

BENCHES = {
    "ring":    {"command": "python3 benches/ring.py", "cells": [], "minutes": 5},
    "ser84":   {"command": "python3 benches/ser84.py",
                "cells": ["tx_ckbuf", "tx_ser84", "tx_mux41"], "minutes": 30},
    "driver":  {"command": "python3 benches/driver.py",
                "cells": ["tx_predrv", "tx_sst"], "minutes": 30},
    "lbpath":  {"command": "python3 benches/lbpath.py",
                "cells": ["tx_ckbuf", "tx_ser84", "tx_mux41",
                          "tx_lbbuf", "tx_lbsamp", "tx_lbdes"], "minutes": 60},
    "zcomp":   {"command": "python3 benches/zcomp.py",
                "cells": ["tx_zrep", "tx_sacmp", "tx_predrv", "tx_sst"], "minutes": 40},
    "aperture": {"command": "python3 benches/aperture.py",
                 "cells": ["tx_lbbuf", "tx_lbsamp"], "minutes": 30},
}

CORNER_VARIABLES = ("SIGNOFF_PROCESS", "SIGNOFF_VDD", "SIGNOFF_TEMP",
                    "SIGNOFF_RSCALE", "SIGNOFF_CSCALE", "SIGNOFF_WL")

FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S.*?)\s*$")
TEMPERATURE = re.compile(r"Doing analysis at TEMP = (\S+)")


class CrossedError(Exception):
    pass


# ------------------------------------------------------------------------------
# Run folder
# ------------------------------------------------------------------------------

def bench_source(name):
    return os.path.join(ROOT, BENCHES[name]["command"].split()[1])


def readiness(name):
    """None when the bench can run at a crossing, else the reason why not.

    The bench, or a project module that it imports, must name all six corner
    variables, or take its corner from kitcells.bench_corner, which reads them.
    """
    path = bench_source(name)
    if not os.path.isfile(path):
        return f"{os.path.relpath(path, ROOT)} does not exist"
    with open(path) as handle:
        texts = [handle.read()]
    for module in re.findall(r"(?m)^\s*(?:import|from)\s+(\w+)", texts[0]):
        imported = os.path.join(ROOT, "benches", f"{module}.py")
        if os.path.isfile(imported):
            with open(imported) as handle:
                texts.append(handle.read())
    if any("bench_corner(" in text for text in texts):
        return None
    unread = [key for key in CORNER_VARIABLES if not any(key in text for text in texts)]
    if unread:
        return f"{os.path.relpath(path, ROOT)} does not read {', '.join(unread)}"
    return None


def cells_of(name):
    """Cells of the bench, from the configuration's bench of the same command."""
    path = os.path.join(ROOT, "signoff", "kurbel_tx.toml")
    try:
        with open(path, "rb") as handle:
            configured = tomllib.load(handle).get("bench", [])
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise CrossedError(f"cannot read {path}: {error}") from None
    for bench in configured:
        command = cputime.bare_command(bench.get("command", ""))
        if command == BENCHES[name]["command"] and "cell" in bench:
            cells = bench["cell"]
            return [cells] if isinstance(cells, str) else list(cells)
    return list(BENCHES[name]["cells"])


def present(name):
    """The bench's cells that exist in circuits/ now."""
    return [cell for cell in cells_of(name)
            if os.path.isfile(os.path.join(ROOT, "circuits", f"{cell}.sp"))]


def header(crossing):
    process, vdd, temp, rscale, cscale, wl = CROSSINGS[crossing]
    card = os.path.join(PDK_ROOT, "asap7", "models", "ngspice", f"7nm_{process.upper()}.pm")
    if not os.path.isfile(card):
        raise CrossedError(f"no model card {card}")
    return "\n".join([f"* crossing {crossing}",
                      f".include {card}",
                      ".option seed=1",
                      f".temp {temp}",
                      f".param vdd={vdd}",
                      f".param rscale={rscale}",
                      f".param cscale={cscale}",
                      f".param wl={wl}",
                      ""])


def netlist(name):
    parts = [f"* The cells of bench {name}"]
    for cell in present(name):
        with open(os.path.join(ROOT, "circuits", f"{cell}.sp")) as handle:
            parts.append(handle.read())
    return "\n".join(parts) + "\n"


def spiceinit(folder):
    lines = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10",
             f"osdi {PDK_ROOT}/asap7/models/osdi/bsimcmg.osdi"]
    with open(os.path.join(folder, ".spiceinit"), "w") as handle:
        handle.write("\n".join(lines) + "\n")


def environment(name, crossing, folder, init_folder):
    process, vdd, temp, rscale, cscale, wl = CROSSINGS[crossing]
    env = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    # The crossing's own name goes in SIGNOFF_CORNER, so a bench that looks up
    # a locked corner by name fails instead of running the wrong one.
    env.update({"SIGNOFF_CORNER":  crossing,
                "SIGNOFF_PROCESS": process,
                "SIGNOFF_VDD":     str(vdd),
                "SIGNOFF_TEMP":    str(temp),
                "SIGNOFF_SEED":    "1",
                "SIGNOFF_RSCALE":  str(rscale),
                "SIGNOFF_CSCALE":  str(cscale),
                "SIGNOFF_WL":      str(wl),
                "SIGNOFF_DIR":     folder,
                "SIGNOFF_HEADER":  os.path.join(folder, "header.spice"),
                "SIGNOFF_NETLIST": os.path.join(folder, "cells.spice"),
                "SPICE_USERINIT_DIR": init_folder,
                "OPENBLAS_NUM_THREADS": "1",
                "PDK": "asap7"})
    return env


# ------------------------------------------------------------------------------
# Run
# ------------------------------------------------------------------------------

def figures(text):
    values = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if not match:
            continue
        try:
            values[match[1]] = float(match[2])
        except ValueError:
            values[match[1]] = match[2]
    return values


def temperatures(folder):
    """Temperatures that ngspice reports in the logs of the run folder."""
    found = set()
    for base, _, files in os.walk(folder):
        for file in files:
            if file.endswith(".log") and file != "command.log":
                with open(os.path.join(base, file), errors="replace") as handle:
                    found.update(float(value) for value in TEMPERATURE.findall(handle.read()))
    return sorted(found)


def fingerprints(name):
    """Short hashes of the bench and its cells, to tell which version ran."""
    paths = [bench_source(name)] + [os.path.join(ROOT, "circuits", f"{cell}.sp")
                                    for cell in present(name)]
    prints = {}
    for path in paths:
        with open(path, "rb") as handle:
            prints[os.path.relpath(path, ROOT)] = hashlib.sha1(handle.read()).hexdigest()[:12]
    return prints


def stray_decks(folder, crossing):
    """Decks in the run folder that neither include the crossing's header nor
    set its rscale, so may have run at another corner."""
    rscale = CROSSINGS[crossing][3]
    stray = []
    for base, _, files in os.walk(folder):
        for file in files:
            if not file.endswith((".sp", ".cir")) or file == "kitcells.sp":
                continue
            with open(os.path.join(base, file), errors="replace") as handle:
                text = handle.read()
            if not re.search(r"(?im)^\.title|^\*|^\.end\s*$", text):
                continue
            values = [float(value) for value in re.findall(r"(?i)\brscale\s*=\s*([0-9.eE+-]+)", text)]
            if "header.spice" not in text and not any(abs(value - rscale) < 1e-9 for value in values):
                stray.append(os.path.relpath(os.path.join(base, file), folder))
    return sorted(stray)


def run(name, crossing):
    folder = os.path.join(OUT, name, crossing)
    init_folder = os.path.join(OUT, "spice")
    for path in (folder, init_folder):
        os.makedirs(path, exist_ok=True)
    for entry in os.listdir(folder):
        path = os.path.join(folder, entry)
        if os.path.isfile(path):
            os.remove(path)
    spiceinit(init_folder)
    with open(os.path.join(folder, "header.spice"), "w") as handle:
        handle.write(header(crossing))
    with open(os.path.join(folder, "cells.spice"), "w") as handle:
        handle.write(netlist(name))

    bench = BENCHES[name]
    sources = fingerprints(name)
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    started = time.time()
    process = subprocess.Popen(["bash", "-e", "-o", "pipefail", "-c", bench["command"]],
                               cwd=ROOT, env=environment(name, crossing, folder, init_folder),
                               stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                               stdin=subprocess.DEVNULL, text=True, start_new_session=True)
    try:
        output, _ = process.communicate(timeout=60 * bench["minutes"])
        code = process.returncode
    except subprocess.TimeoutExpired:
        os.killpg(process.pid, signal.SIGKILL)
        output, _ = process.communicate()
        output += f"\ncrossed: stopped after {bench['minutes']} minutes\n"
        code = "timeout"
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    with open(os.path.join(folder, "command.log"), "w") as handle:
        handle.write(output)

    ran_at = temperatures(folder)
    stray = stray_decks(folder, crossing)
    temp = CROSSINGS[crossing][2]
    if code == 0 and stray:
        status = f"decks not at the crossing: {', '.join(stray)}"
    elif code == 0 and ran_at and any(abs(value - temp) > 0.01 for value in ran_at):
        status = f"ran at {ran_at} C, not {temp} C"
    elif code == 0 and not ran_at:
        status = "no ngspice log in the run folder"
    else:
        status = "ok" if code == 0 else f"exit {code}"
    result = {"bench": name, "crossing": crossing, "corner": CROSSINGS[crossing],
              "status": status, "exit": code,
              "cpu_s": round((after.ru_utime - before.ru_utime)
                             + (after.ru_stime - before.ru_stime), 1),
              "wall_s": round(time.time() - started, 1),
              "temperatures": ran_at,
              "cells": present(name),
              "sources": sources,
              "figures": figures(output)}
    with open(os.path.join(folder, "result.json"), "w") as handle:
        json.dump(result, handle, indent=1)
    return result


def summary():
    rows = []
    for name in BENCHES:
        for crossing in CROSSINGS:
            path = os.path.join(OUT, name, crossing, "result.json")
            if os.path.isfile(path):
                with open(path) as handle:
                    rows.append(json.load(handle))
    return rows


def show(result):
    print(f"# {result['bench']} at {result['crossing']} {tuple(result['corner'])}: "
          f"{result['status']}, {result['cpu_s']} CPU s")
    for key, value in result["figures"].items():
        print(f"{result['bench']}.{result['crossing']}.{key} = {value}")


def main():
    parser = argparse.ArgumentParser(description="block benches at crossed corners")
    parser.add_argument("--bench", choices=list(BENCHES), action="append")
    parser.add_argument("--crossing", choices=list(CROSSINGS), action="append")
    parser.add_argument("--summary", action="store_true", help="print the kept results only")
    args = parser.parse_args()

    if args.summary:
        rows = summary()
        if not rows:
            print("crossed: no results kept yet", file=sys.stderr)
            return 1
        for result in rows:
            show(result)
        return 0
    kitcells.require_kit()

    failed = 0
    for name in args.bench or list(BENCHES):
        reason = readiness(name)
        if reason:
            print(f"# {name}: not run, {reason}")
            failed += 1
            continue
        for crossing in args.crossing or list(CROSSINGS):
            try:
                result = run(name, crossing)
            except (CrossedError, OSError) as error:
                print(f"# {name} at {crossing}: not run, {error}")
                failed += 1
                continue
            show(result)
            failed += result["status"] != "ok"
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
