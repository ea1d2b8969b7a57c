#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# zloop.py          calibration loop closed on transistors
# ------------------------------------------------------------------------------
"""Command bench `zloop` of the sign-off configuration.

Run from the project's root with the SIGNOFF_* variables set, as
`python3 benches/zloop.py`.
"""

import os
import re
import subprocess
import sys

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
sys.path.insert(0, HERE)

import calib  # noqa: E402
import driver  # noqa: E402
import kitcells  # noqa: E402
import netlist  # noqa: E402
import spicerun  # noqa: E402

# ------------------------------------------------------------------------------
# Logic
# ------------------------------------------------------------------------------
LOGIC_SOURCES = ([os.path.join(ROOT, "tests", "logic", "zloop_cosim.sv")]
                 + sorted(os.path.join(ROOT, "rtl", name) for name in os.listdir(os.path.join(ROOT, "rtl"))
                          if name.endswith(".sv")))
PLAN_SOURCE   = os.path.join(ROOT, "tests", "logic", "zloop_plan.sv")
LOGIC_LOG     = "zloop_logic.txt"
TOOL_TIMEOUT  = 120

# drive = {done, zsel[1:0], zcode_pd[5:0], zcode_pu[5:0], trim[5:0], cmp_clk},
# most significant bit first, as d_cosim lists it
DRIVE_BITS    = (["done", "zsel1", "zsel0"] + [f"zcode_pd{bit}" for bit in reversed(range(6))]
                 + [f"zcode_pu{bit}" for bit in reversed(range(6))]
                 + [f"trim{bit}" for bit in reversed(range(6))] + ["cmp_clk"])
CLOCK_BIT     = DRIVE_BITS.index("cmp_clk")

STATES = {2: "trim", 3: "pull-up", 4: "pull-down", 5: "code load", 8: "failed"}
STATUS = {0: "none", 1: "trim end", 2: "no answer", 3: "pull-up end", 4: "pull-down end",
          5: "time-out"}
LOAD   = 5
TRIM_DECISIONS = 2 + calib.TRIM_BITS * calib.VOTES

# The logic samples cmp into its synchroniser one word clock after it raises
# cmp_clk, and that sample is the decision's answer.
WORD_CLOCK    = 2e-9

# ------------------------------------------------------------------------------
# Bench elements and logic stand-ins
# ------------------------------------------------------------------------------
OUTPUT_DELAY  = 10e-12           # logic clock to output
OUTPUT_EDGE   = 20e-12
CODE_R        = 1e3              # logic flop driving a code or select line
CLOCK_R       = 50.0             # into the cmp_clk driver stand-in
VREF_R        = 1e3              # mid-rail reference, as in the lane decks
VREF_C        = 100e-15
SUPPLY_RAMP   = 150e-12

# ------------------------------------------------------------------------------
# Time steps
# ------------------------------------------------------------------------------
# BSIM-CMG has no voltage limiting, and a long step into a moving node sends
# Newton off until a small node in the trim cells or the latch turns singular
# (from 25 ps steps up). The transient therefore takes long steps only while
# nothing moves. A dummy source puts breakpoints in a window after every
# output change of the logic, at times taken from the logic's own schedule,
# and ngspice restarts at a tenth of the breakpoint spacing there. A run that
# still fails is repeated at the finer level.
# Each level maps its maximum step to the (length, spacing) of every window.
LEVELS = {
    1e-9:    {"power": (1.5e-9, 10e-12), "code": (300e-12, 25e-12),
              "rise":  (300e-12, 10e-12), "fall": (150e-12, 25e-12)},
    250e-12: {"power": (1.5e-9, 5e-12),  "code": (400e-12, 10e-12),
              "rise":  (400e-12, 5e-12),  "fall": (200e-12, 10e-12)},
}
RUN_TAIL      = 20e-9            # past the plan's end, in case done never rises
END_CORNER    = 2e-12

# ------------------------------------------------------------------------------
# Comparator and measures
# ------------------------------------------------------------------------------
# The tail die goes in its worse direction, the sign whose thresholds at trim
# codes 0 and 63 leave the smaller margin to an end of the trim range.
END_CODES     = (0, calib.CODES - 1)
END_SPAN      = 300e-3
END_RESOLUTION = 0.5e-3
SETTLE_BAND   = 0.1e-3           # input settled within this of its value at the decision
RESIDUAL_LEAD = 2e-9


class ZloopError(Exception):
    pass


def fail(reason):
    print(f"zloop bench failed: {reason}", file=sys.stderr)
    sys.exit(1)


# ------------------------------------------------------------------------------
# Logic build and plan
# ------------------------------------------------------------------------------
def run_tool(command, folder, log_name):
    try:
        result = subprocess.run(command, cwd=folder, capture_output=True, text=True, timeout=TOOL_TIMEOUT)
    except FileNotFoundError:
        raise ZloopError(f"missing tool: {command[0]}") from None
    except subprocess.TimeoutExpired:
        raise ZloopError(f"{command[0]} ran past {TOOL_TIMEOUT} s") from None
    output = result.stdout + result.stderr
    with open(os.path.join(folder, log_name), "w") as handle:
        handle.write(output)
    if result.returncode != 0:
        raise ZloopError(f"{command[0]} exited with {result.returncode}; see {log_name}")
    return output


def build_logic(folder):
    """Icarus builds of zloop_cosim for d_cosim and of the plan run, which is
    run; returns the plan run's log."""
    for source in LOGIC_SOURCES + [PLAN_SOURCE]:
        if not os.path.isfile(source):
            raise ZloopError(f"missing logic source {source}")
    run_tool(["iverilog", "-g2012", "-o", "zloop.vvp", "-s", "zloop_cosim"] + LOGIC_SOURCES,
             folder, "iverilog.log")
    plan_folder = os.path.join(folder, "plan")
    os.makedirs(plan_folder, exist_ok=True)
    run_tool(["iverilog", "-g2012", "-o", "plan.vvp", "-s", "zloop_plan"] + LOGIC_SOURCES + [PLAN_SOURCE],
             plan_folder, "iverilog.log")
    run_tool(["vvp", "-n", "plan.vvp"], plan_folder, "vvp.log")
    return read_text(os.path.join(plan_folder, LOGIC_LOG))


def read_text(path):
    try:
        with open(path, errors="replace") as handle:
            return handle.read()
    except OSError as error:
        raise ZloopError(f"cannot read {path}: {error}") from None


def parse_logic_log(text):
    """Output changes, decisions and the end line of a zloop_cosim log.

    Returns {'drives': [(t, bits)], 'decisions': [dict], 'end': dict or None},
    times in seconds. Any other line, or a number that does not parse, fails.
    """
    drives, decisions, end = [], [], None
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if not words:
            continue
        try:
            if words[0] == "drive" and len(words) == 3:
                bits = words[2]
                if len(bits) != len(DRIVE_BITS) or set(bits) - {"0", "1", "x", "z"}:
                    raise ValueError(bits)
                drives.append((int(words[1]) * 1e-12, bits))
            elif words[0] == "decision" and len(words) == 8:
                values = [int(word) for word in words[1:]]
                if values[6] not in (0, 1):
                    raise ValueError(words[7])
                decisions.append(dict(zip(("t", "state", "trim", "pu", "pd", "zsel", "answer"),
                                          [values[0] * 1e-12] + values[1:])))
            elif words[0] == "end" and len(words) == 7 and end is None:
                values = [int(word) for word in words[1:]]
                end = dict(zip(("t", "state", "status", "trim", "pu", "pd"), [values[0] * 1e-12] + values[1:]))
            else:
                raise ValueError(line)
        except ValueError:
            raise ZloopError(f"unreadable logic log line {number}: '{line.strip()}'") from None
    if any(later[0] < earlier[0] for earlier, later in zip(drives, drives[1:])):
        raise ZloopError("the logic log runs back in time")
    return {"drives": drives, "decisions": decisions, "end": end}


def output_events(drives):
    """(time, kind) of every change of the logic's outputs after the first
    known state: kind is 'rise' or 'fall' of cmp_clk, or 'code' for any other
    output (selects, codes, trim and done)."""
    events = []
    previous = None
    for t, bits in drives:
        if set(bits) - {"0", "1"}:
            raise ZloopError(f"the logic drove an unknown output at {t * 1e9:.3f} ns: {bits}")
        if previous is not None:
            changed = [i for i in range(len(bits)) if bits[i] != previous[i]]
            if CLOCK_BIT in changed:
                events.append((t, "rise" if bits[CLOCK_BIT] == "1" else "fall"))
            if any(i != CLOCK_BIT for i in changed):
                events.append((t, "code"))
        previous = bits
    return events


def plan_events(plan_text):
    """Events of the plan run; every decision's answer edge counts as a code
    change, whether or not a code moved there."""
    plan = parse_logic_log(plan_text)
    if plan["end"] is None or plan["end"]["state"] != LOAD:
        raise ZloopError("the plan run of the logic did not reach code load")
    events = set(output_events(plan["drives"]))
    events |= {(decision["t"], "code") for decision in plan["decisions"]}
    return sorted(events), plan["end"]["t"]


def check_schedule(events, planned):
    """Every output change of the run must fall at a planned time of its kind."""
    known = {(round(t * 1e12), kind) for t, kind in planned}
    stray = [(t, kind) for t, kind in events if (round(t * 1e12), kind) not in known]
    if stray:
        t, kind = stray[0]
        raise ZloopError(f"{len(stray)} output changes of the logic lie outside its plan, the first a "
                         f"{kind} change at {t * 1e9:.3f} ns")


def breakpoints(events, level, delay=OUTPUT_DELAY):
    """Breakpoint times: the power-up window, then a window after each event."""
    times = set()

    def window(start, span, spacing):
        count = int(round(span / spacing))
        for index in range(-1, count + 1):
            times.add(round(start + index * spacing, 15))

    window(0.0, *level["power"])
    for t, kind in events:
        window(t + delay, *level[kind])
    return sorted(time for time in times if time >= 0.0)


# ------------------------------------------------------------------------------
# Slice wiring
# ------------------------------------------------------------------------------
SLICE_INSTANCES = {"xzrep": "tx_zrep", "xzcmp": "tx_sacmp"}


def slice_lines(path):
    """The tx_zrep and tx_sacmp instances of tx_top and the wire loads of the
    nets they touch, as top-level lines with tx_top's net names."""
    try:
        body = netlist.subcircuit_bodies([path]).get("tx_top")
    except netlist.NetlistError as error:
        raise ZloopError(str(error)) from None
    if body is None:
        raise ZloopError(f"{path} holds no tx_top")
    instances, wires = {}, []
    for words in body:
        head = words[0].lower()
        if head in SLICE_INSTANCES:
            if words[-1].lower() != SLICE_INSTANCES[head]:
                raise ZloopError(f"{words[0]} of tx_top is a {words[-1]}, not a {SLICE_INSTANCES[head]}")
            instances[head] = words
        elif head.startswith("cw_"):
            wires.append(words)
    missing = sorted(set(SLICE_INSTANCES) - set(instances))
    if missing:
        raise ZloopError(f"tx_top holds no {', '.join(missing)}")
    nets = {net.lower() for words in instances.values() for net in words[1:-1]}
    lines = [" ".join(instances[name]) for name in SLICE_INSTANCES]
    lines += [" ".join(words) for words in wires if len(words) == 4 and words[1].lower() in nets]
    return lines, nets


# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------
def stand_ins():
    return [".subckt zloop_inv a y vdd vss",
            f"Np y a vdd vdd pmos_slvt l=20n nfin=4 {calib.junction(4)}",
            f"Nn y a vss vss nmos_slvt l=20n nfin=4 {calib.junction(4)}",
            ".ends zloop_inv",
            ".subckt zloop_load a vdd vss",
            f"Np y a vdd vdd pmos_rvt l=20n nfin=2 {calib.junction(2)}",
            f"Nn y a vss vss nmos_rvt l=20n nfin=2 {calib.junction(2)}",
            ".ends zloop_load"]


def pwl_lines(name, nodes, times):
    """A PWL source whose corners are the given times, eight to a line."""
    points = [f"{time:.9e} {index % 2}" for index, time in enumerate(times)]
    lines = [f"{name} {nodes} PWL("]
    for start in range(0, len(points), 8):
        lines.append("+ " + " ".join(points[start:start + 8]))
    lines.append("+ )")
    return lines


def loop_deck(env, offsets, events, stop, max_step, top=os.path.join(ROOT, "circuits", "tx_top.sp")):
    """Deck of tx_zrep and tx_sacmp wired as in tx_top, with the logic in
    d_cosim, Rref at zq and the mid-rail reference at vref."""
    vdd = env["vdd"]
    level = LEVELS[max_step]
    slice_text, nets = slice_lines(top)
    driven = [name for name in DRIVE_BITS if name != "done"]
    if sorted(set(driven) | {"zq", "vref", "zinp", "zinn", "cmp", "vdd_cal", "vss"}) != sorted(nets):
        raise ZloopError(f"tx_top wires the calibration blocks to {sorted(nets)}")

    lines = calib.preamble(env, "* closed calibration loop, tx_zrep and tx_sacmp with tx_logic")
    lines += [".options method=gear", ""] + stand_ins() + [
        "",
        f"Vdd vdd 0 PWL(0 0 {SUPPLY_RAMP:.3e} {vdd:.4f})",
        f"Vcal vdd_cal 0 PWL(0 0 {SUPPLY_RAMP:.3e} {vdd:.4f})",
        "Vss vss 0 0",
        f"Vref vref_src 0 {vdd / 2:.6f}",
        f"Rvref vref_src vref {VREF_R:g}",
        f"Cvref vref 0 {VREF_C:g}",
        f"Rref zq 0 {calib.RREF:g}",
        "",
        "* slice wiring, from tx_top",
    ] + slice_text + [
        "",
        "* logic",
        f"Alogic [cmp_d] [{' '.join(f'{name}_d' for name in DRIVE_BITS)}] zloop_logic",
        f'.model zloop_logic d_cosim simulation="ivlng" sim_args=["zloop.vvp"] delay={OUTPUT_DELAY:g}',
        "Acmp [cmp] [cmp_d] zloop_adc",
        f".model zloop_adc adc_bridge in_low={vdd / 2:.4f} in_high={vdd / 2:.4f} "
        f"rise_delay={OUTPUT_DELAY:g} fall_delay={OUTPUT_DELAY:g}",
        f".model zloop_dac dac_bridge out_low=0 out_high={vdd:.4f} t_rise={OUTPUT_EDGE:g} t_fall={OUTPUT_EDGE:g}",
        "Adone [done_d] [done] zloop_dac",
        "Rdone done 0 1meg",
    ]
    for name in driven:
        if name == "cmp_clk":
            lines += [f"A{name} [~{name}_d] [{name}_src] zloop_dac",
                      f"R{name} {name}_src {name}_in {CLOCK_R:g}",
                      f"X{name} {name}_in {name} vdd vss zloop_inv"]
        else:
            lines += [f"A{name} [{name}_d] [{name}_src] zloop_dac",
                      f"R{name} {name}_src {name} {CODE_R:g}"]
    lines += ["Xcmp_load cmp vdd vss zloop_load", ""]
    # A corner just before the stop time keeps ngspice off a last step of a
    # rounding error's length, should done never rise.
    lines += pwl_lines("Vgrid", "grid 0", breakpoints(events, level) + [stop - END_CORNER, stop])
    lines += ["Rgrid grid 0 1k", ""]

    # XSPICE cuts trtol to 1 unless xtrtol is set, and at 1 the power-up
    # stopped on a time step too small.
    lines += [".control", "set xtrtol=7",
              "save v(zq) v(zinp) v(zinn) v(cmp) v(cmp_clk) v(done)"]
    lines += calib.mismatch_lines("xzcmp", offsets)
    lines += [f"stop when v(done) > {vdd / 2:.4f}",
              f"tran 1p {stop:.6e} 0 {max_step:.2e} uic",
              "rusage all",
              "wrdata zloop_wave.txt v(zq) v(zinp) v(zinn) v(cmp) v(cmp_clk)",
              "echo ZLOOP DONE", "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


ACCEPTED = re.compile(r"^Accepted timepoints\s*=\s*(\d+)\s*$", re.MULTILINE)


def accepted_points(text):
    found = ACCEPTED.findall(text)
    if len(found) != 1:
        raise ZloopError("the run's log holds no single count of accepted time points")
    return int(found[0])


# ------------------------------------------------------------------------------
# Waveforms
# ------------------------------------------------------------------------------
WAVE_NAMES = ("zq", "zinp", "zinn", "cmp", "cmp_clk")


def read_waves(path):
    """Time and the WAVE_NAMES traces from ngspice's wrdata file."""
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise ZloopError(f"cannot read {path}: {error}") from None
    if data.shape[1] != 2 * len(WAVE_NAMES) or data.shape[0] < 2:
        raise ZloopError(f"{path} holds {data.shape[1]} columns and {data.shape[0]} rows")
    t = data[:, 0]
    if any(not np.array_equal(t, data[:, 2 * k]) for k in range(len(WAVE_NAMES))):
        raise ZloopError(f"{path} holds traces on different time points")
    if np.any(np.diff(t) <= 0) or not np.all(np.isfinite(data)):
        raise ZloopError(f"{path} runs back in time or holds a value that is not finite")
    return t, {name: data[:, 2 * k + 1] for k, name in enumerate(WAVE_NAMES)}


def level_at(t, trace, when):
    if not t[0] <= when <= t[-1]:
        raise ZloopError(f"{when * 1e9:.3f} ns lies outside the run")
    return float(np.interp(when, t, trace))


def confirm_answers(t, waves, events, decisions, vdd, lead=WORD_CLOCK):
    """The comparator's output where the logic sampled it must equal each
    logged answer, one cmp_clk rise to a decision in turn."""
    rises = [time for time, kind in events if kind == "rise"]
    if len(rises) != len(decisions):
        raise ZloopError(f"{len(rises)} cmp_clk rises for {len(decisions)} decisions")
    for index, (rise, decision) in enumerate(zip(rises, decisions)):
        level = level_at(t, waves["cmp"], rise + lead)
        if 0.2 * vdd < level < 0.8 * vdd:
            raise ZloopError(f"cmp sat at {level:.3f} V when decision {index} was sampled")
        if int(level > vdd / 2) != decision["answer"]:
            raise ZloopError(f"decision {index}: cmp was {level:.3f} V, the logic took {decision['answer']}")
    return len(rises)


def input_settling(t, waves, events, band=SETTLE_BAND, lead=RESIDUAL_LEAD):
    """Worst settling of inp - inn before each decision.

    For each cmp_clk rise, the time from the last output change before it to
    the last moment at which inp - inn lay band or more from its value at the
    rise, and the change of inp - inn over the lead before the rise. Returns
    (longest settling in s, largest change in V)."""
    dv = waves["zinp"] - waves["zinn"]
    longest, residual = 0.0, 0.0
    last_change = None
    for time, kind in events:
        if kind in ("code", "fall"):
            last_change = time
            continue
        if last_change is None:
            raise ZloopError("a cmp_clk rise comes before any output change")
        at_rise = level_at(t, dv, time)
        window = (t >= last_change) & (t <= time)
        away = np.nonzero(window & (np.abs(dv - at_rise) >= band))[0]
        settled = t[min(away[-1] + 1, t.size - 1)] if away.size else last_change
        longest = max(longest, settled - last_change)
        residual = max(residual, abs(at_rise - level_at(t, dv, time - lead)))
    return longest, residual


# ------------------------------------------------------------------------------
# Tail die direction
# ------------------------------------------------------------------------------
def end_margins(thresholds):
    """Margin to the nearer end of the trim range for each sign, from the
    thresholds {(sign, code): V} at codes 0 and 63. Code 0 gives the highest
    threshold and 63 the lowest, and trim must bring it to zero."""
    margins = {}
    for sign in (1, -1):
        high, low = thresholds[(sign, END_CODES[0])], thresholds[(sign, END_CODES[1])]
        if high <= low:
            raise ZloopError(f"the threshold at trim {END_CODES[0]} is not above the one at {END_CODES[1]} "
                             f"for the die of sign {sign:+d}")
        margins[sign] = min(high, -low)
    return margins


def worse_sign(margins):
    """The sign with the smaller margin; +1 on a tie."""
    return 1 if margins[1] <= margins[-1] else -1


def tail_thresholds(env, folder):
    """Thresholds of the tail die both ways at trim codes 0 and 63 (comparator alone)."""
    settings = [(sign, code) for sign in (1, -1) for code in END_CODES]

    def decide(levels):
        comparators = [{"trim": code, "dv": level, "offsets": calib.tail_offsets(sign)}
                       for (sign, code), level in zip(settings, levels)]
        bits, _ = calib.run_decisions(env, folder, "ends", comparators, 1)
        return [row[0] for row in bits]

    found, outside = calib.threshold_search(decide, len(settings), -END_SPAN, END_SPAN, END_RESOLUTION)
    if outside.any():
        raise ZloopError(f"a tail threshold at a trim end lies beyond {END_SPAN * 1e3:.0f} mV")
    return dict(zip(settings, (float(value) for value in found)))


# ------------------------------------------------------------------------------
# Closed loop
# ------------------------------------------------------------------------------
def run_loop(env, folder, offsets, planned, plan_end):
    """The transient with the logic in the loop; returns the parsed logic log,
    waveforms, time points and the transient's end."""
    stop = plan_end + RUN_TAIL
    log = calib.simulate(folder, "zloop",
                         lambda step: loop_deck(env, offsets, planned, stop, step),
                         list(LEVELS), paused=True)
    if "ZLOOP DONE" not in log:
        raise ZloopError("the closed-loop run stopped early")
    logic = parse_logic_log(read_text(os.path.join(folder, LOGIC_LOG)))
    t, waves = read_waves(os.path.join(folder, "zloop_wave.txt"))
    return logic, t, waves, accepted_points(log)


def loop_results(logic, t, waves, planned, vdd):
    """Codes, decision counts, answer check and settling of one run."""
    end = logic["end"]
    if end is None:
        raise ZloopError("the logic never left the calibration steps")
    if end["state"] != LOAD or end["status"] != 0:
        raise ZloopError(f"calibration ended in state {STATES.get(end['state'], end['state'])} with status "
                         f"{STATUS.get(end['status'], end['status'])} at trim {end['trim']}, codes "
                         f"{end['pu']} and {end['pd']}")
    events = output_events(logic["drives"])
    check_schedule(events, planned)
    decisions = logic["decisions"]
    steps = {state: sum(decision["state"] == state for decision in decisions) for state in (2, 3, 4)}
    if steps[2] != TRIM_DECISIONS or steps[3] != end["pu"] + 1 or steps[4] != end["pd"] + 1:
        raise ZloopError(f"the decisions by step {steps} do not fit codes {end['pu']} and {end['pd']}")
    checked = confirm_answers(t, waves, events, decisions, vdd)
    settle, residual = input_settling(t, waves, events)
    start = next((time for time, kind in events if kind == "code"), None)
    return {
        "trim_code":          end["trim"],
        "zcode_pu":           end["pu"],
        "zcode_pd":           end["pd"],
        "decisions":          len(decisions),
        "decisions_trim":     steps[2],
        "decisions_pullup":   steps[3],
        "decisions_pulldown": steps[4],
        "answers_confirmed":  checked,
        "calibration_us":     (end["t"] - start) * 1e6,
        "simulated_us":       t[-1] * 1e6,
        "input_settle_ns":    settle * 1e9,
        "input_residual_uv":  residual * 1e6,
    }


def run(env, folder):
    start = calib.cpu_seconds()
    os.makedirs(folder, exist_ok=True)
    planned, plan_end = plan_events(build_logic(folder))

    thresholds = tail_thresholds(env, os.path.join(folder, "ends"))
    margins = end_margins(thresholds)
    sign = worse_sign(margins)
    sign_cpu = calib.cpu_seconds() - start
    figures = {"tail_sign": sign}
    for (die, code), value in thresholds.items():
        figures[f"tail_{'plus' if die > 0 else 'minus'}_threshold_code{code}_mv"] = value * 1e3
    figures.update({"end_margin_plus_mv": margins[1] * 1e3, "end_margin_minus_mv": margins[-1] * 1e3})
    retries = calib.simulate.retries

    logic, t, waves, points = run_loop(env, folder, calib.tail_offsets(sign), planned, plan_end)
    figures.update(loop_results(logic, t, waves, planned, env["vdd"]))
    figures["timepoints"] = points
    figures["loop_retries"] = calib.simulate.retries - retries
    loop_cpu = calib.cpu_seconds() - start - sign_cpu

    zout = driver.zout_at_codes(env["source"], os.path.join(folder, "zout"),
                                figures["zcode_pu"], figures["zcode_pd"])
    pads = [f"zout_{pad}_{side}_ohm" for pad in ("padp", "padn") for side in ("up", "down")]
    if any(name not in zout for name in pads):
        raise ZloopError("the driver bench returned no Zout of every pad both ways")
    figures.update({name: zout[name] for name in pads})
    figures.update({name.replace("zout", "slope"): zout[name.replace("zout", "slope")] for name in pads})
    figures["zout_ohm"] = [zout[name] for name in pads]
    figures["threshold_retries"] = retries
    figures["cpu_sign_s"] = sign_cpu
    figures["cpu_loop_s"] = loop_cpu
    figures["cpu_zout_s"] = calib.cpu_seconds() - start - sign_cpu - loop_cpu
    figures["cpu_s"] = calib.cpu_seconds() - start
    return figures


def main():
    kitcells.require_kit()
    try:
        env = calib.environment()
        figures = run(env, os.path.join(env["SIGNOFF_DIR"], "zloop"))
    except (ZloopError, calib.CalibError, spicerun.SpiceError, driver.DriverError) as error:
        fail(str(error))
    for name, value in figures.items():
        for item in (value if isinstance(value, list) else [value]):
            print(f"{name} = {item:.6g}" if isinstance(item, float) else f"{name} = {item}")


if __name__ == "__main__":
    main()
