#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# ser84.py          tx_ser84 and tx_mux41 timing testbench
# ------------------------------------------------------------------------------
import argparse
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import channel  # noqa: E402
import kitcells  # noqa: E402
import model  # noqa: E402
import modelparams  # noqa: E402
import spicerun  # noqa: E402
import txmeas  # noqa: E402

SER84 = ROOT / "circuits" / "tx_ser84.sp"
MUX41 = ROOT / "circuits" / "tx_mux41.sp"
CKBUF = ROOT / "circuits" / "tx_ckbuf.sp"

# ==============================================================================
# Timing
# ==============================================================================
UI = 62.5e-12
PERIOD = 4 * UI
CK2G_PERIOD = 2 * PERIOD
SOURCE_EDGE = 20e-12
SOURCE_R = 100
FIRST_EDGE = 100e-12
RESET_RELEASE = 300e-12
CK2G_DELAY = 75e-12
WORDS = 17
TSTOP = 10.1e-9
SERIAL_ORDER = [3, 0, 1, 2, 7, 4, 5, 6]
NGSPICE_TIMEOUT = 5400
DUTY_RANGE = (0.4, 0.6)

# The source's duty error is 3% either way (architecture, section 3).
DUTIES = (0.47, 0.53)

# A 2.5 ps limit gave every margin of a 1 ps limit within 0.5 ps at tt for
# 38% less CPU; ss and ff were not compared.
SLICE_STEP = 2.5e-12
KIT_CELLS = ["INVx1_ASAP7_75t_R", "INVx3_ASAP7_75t_R", "INVx5_ASAP7_75t_R", "DFFHQNx1_ASAP7_75t_R"]

DEVICE_4FIN = "l=20n nfin=4 asej=2.916e-15 adej=2.916e-15 psej=216n pdej=216n"


class BenchError(Exception):
    pass


# ==============================================================================
# Kit cells
# ==============================================================================
def kit(name, cell, **pins):
    """Kit cell instance connected by pin name."""
    pins.setdefault("VDD", "vdd")
    pins.setdefault("VSS", "vss")
    try:
        return kitcells.instance(name, cell, pins)
    except kitcells.KitError as error:
        raise BenchError(str(error)) from None


# ==============================================================================
# Stimulus
# ==============================================================================
def serial_stream(words):
    """Bits in the order they must leave the main cursor."""
    return [word[index] for word in words for index in SERIAL_ORDER]


def make_words(count):
    bits = txmeas.prbs7(127)
    stream = [int(bits[n % 127]) for n in range(8 * count)]
    words = []
    for w in range(count):
        word = [0] * 8
        for slot, index in enumerate(SERIAL_ORDER):
            word[index] = stream[8 * w + slot]
        words.append(word)
    return words


def pwl_levels(levels, times, vdd, edge=SOURCE_EDGE):
    points = [(0.0, levels[0] * vdd)]
    for level, t in zip(levels[1:], times):
        points.append((t, points[-1][1]))
        points.append((t + edge, level * vdd))
    return "PWL(" + " ".join(f"{t:.4e} {v:.4f}" for t, v in points) + ")"


def clock_source(name, node, delay, vdd, invert, duty=0.5):
    """Pulse source for a kit inverter, so the inverter output has the wanted phase.

    delay is the first rising edge of the inverter output when invert is set,
    else its first falling edge. duty is the high fraction of the output.
    """
    high, low = (vdd, 0.0) if invert else (0.0, vdd)
    width = (duty if invert else 1 - duty) * PERIOD - SOURCE_EDGE
    return (f"{name} {node} vss PULSE({high:.4f} {low:.4f} {delay:.4e} {SOURCE_EDGE:.1e} "
            f"{SOURCE_EDGE:.1e} {width:.4e} {PERIOD:.4e})")


def header(title, corner):
    # The latches make the operating point fail to converge, so every deck
    # ramps the supply from zero with uic and starts its clocks after the ramp.
    lines = [title] + corner["header"]
    if corner["netlist"] is None:
        lines += [f".include {SER84}", f".include {MUX41}", f".include {CKBUF}"]
    lines += [".include kit_cells.sp",
              "Vdd vdd 0 PWL(0 0 30p {vdd})",
              "Vss vss 0 0"]
    return "\n".join(lines)


# ==============================================================================
# Slice deck
# ==============================================================================
PHASES = ["ck0", "ck90", "ck180", "ck270"]
BUFFERED = ["ckb0", "ckb90", "ckb180", "ckb270"]
COMPLEMENTS = ["ckc0", "ckc90", "ckc180", "ckc270"]

SLICE_VECTORS = (
    PHASES + BUFFERED + ["ck2g", "main", "mainb", "pre", "preb", "post", "postb"]
    + [f"d{i}" for i in range(8)]
    + [f"xser.cb{p}" for p in (0, 90, 180, 270)]
    + [f"xmain.w{k}" for k in range(4)]
    + [f"xmain.wb{k}" for k in range(4)]
    + ["xser.ck2gn", "xser.align2d"]
    + [f"xser.lane{j}" for j in range(4)]
    + [f"xser.align{j}" for j in range(4)]
    + [f"lane_{c}{j}" for c in ("pre", "main", "post") for j in range(4)]
)


def slice_deck(corner, words, duty=0.5):
    vdd = corner["vdd"]
    title = f"* tx_ser84 slice, corner {corner['name']}, wl {corner['wl']:g}, duty {duty:g}"
    lines = [header(title, corner), ""]
    lines.append("Vddm vddm 0 PWL(0 0 30p {vdd})")

    lines.append("* clock phases")
    # ck180 and ck270 start high, so every flop sees complementary clocks at the
    # operating point. Their first fall moves with the duty cycle to keep every
    # rising edge on the UI grid.
    for k, name in enumerate(("ck0", "ck90", "ck180", "ck270")):
        if k < 2:
            first = FIRST_EDGE + k * UI
        else:
            first = FIRST_EDGE + (k % 2) * UI + (duty - 0.5) * PERIOD
        lines.append(clock_source(f"Vs{name}", f"s{name}", first, vdd, invert=k < 2, duty=duty))
        lines.append(f"Rs{name} s{name} i{name} {SOURCE_R}")
        lines.append(kit(f"i{name}", "INVx5_ASAP7_75t_R", A=f"i{name}", Y=name))
        lines.append(f"Cw_{name} {name} vss {{0.15f*wl*cscale}}")

    lines.append("* phase buffers as tx_top places them, loopback off")
    lines.append("Vlb_en lb_en vss 0")
    for name in ("cks0", "cks90", "cks180", "cks270"):
        lines.append(f"V{name} {name} vss 0")
    lines.append("Xckbuf " + " ".join(PHASES) + " cks0 cks90 cks180 cks270 lb_en "
                 + " ".join(BUFFERED + COMPLEMENTS) + " cksb0 cksb90 cksb180 cksb270 vdd vss tx_ckbuf")

    lines.append("* reset, released in the low half of ck0")
    lines.append(f"Vsrst srst vss {pwl_levels([1, 0], [RESET_RELEASE], vdd)}")
    lines.append(f"Rsrst srst irst {SOURCE_R}")
    lines.append(kit("irst", "INVx1_ASAP7_75t_R", A="irst", Y="rst_n"))

    # the first ck2g rise follows the second ck0 edge after release
    first_rise = FIRST_EDGE + PERIOD * (int((RESET_RELEASE - FIRST_EDGE) / PERIOD) + 2)
    change_times = [first_rise + CK2G_DELAY + w * CK2G_PERIOD - PERIOD for w in range(1, len(words))]
    lines.append("* logic output registers")
    for i in range(8):
        levels = [word[i] for word in words]
        lines.append(f"Vsd{i} sd{i} vss {pwl_levels(levels, change_times, vdd)}")
        lines.append(f"Rsd{i} sd{i} id{i} {SOURCE_R}")
        lines.append(kit(f"id{i}", "INVx1_ASAP7_75t_R", A=f"id{i}", Y=f"dd{i}"))
        lines.append(kit(f"reg{i}", "DFFHQNx1_ASAP7_75t_R", CLK="ck2g", D=f"dd{i}", QN=f"d{i}"))
    lines.append("* logic input registers and tx_lbdes clock input")
    for i in range(8):
        lines.append(kit(f"in{i}", "DFFHQNx1_ASAP7_75t_R", CLK="ck2g", D="vss", QN=f"qin{i}"))
    lines.append("Clbdes ck2g vss 1f")

    lines.append("* serializer and cursor muxes, the muxes on their own supply for the power figure")
    phases = " ".join(BUFFERED)
    lines.append(f"Xser d0 d1 d2 d3 d4 d5 d6 d7 {phases} rst_n "
                 "lane_pre0 lane_pre1 lane_pre2 lane_pre3 lane_main0 lane_main1 lane_main2 lane_main3 "
                 "lane_post0 lane_post1 lane_post2 lane_post3 ck2g vdd vss tx_ser84")
    phases = " ".join(BUFFERED + COMPLEMENTS)
    lines.append(f"Xmain lane_main0 lane_main1 lane_main2 lane_main3 {phases} main mainb vddm vss tx_mux41")
    lines.append(f"Xpre lane_pre1 lane_pre2 lane_pre3 lane_pre0 {phases} pre preb vddm vss tx_mux41")
    lines.append(f"Xpost lane_post3 lane_post0 lane_post1 lane_post2 {phases} post postb vddm vss tx_mux41")

    lines.append("* pre-driver input stage on every mux output")
    for net in ("main", "mainb", "pre", "preb", "post", "postb"):
        lines.append(f"Nld{net} ld{net} {net} vss vss nmos_rvt {DEVICE_4FIN}")
        lines.append(f"Nlp{net} ld{net} {net} vdd vdd pmos_rvt {DEVICE_4FIN}")
        lines.append(f"Cld{net} ld{net} vss 1f")

    vectors = " ".join(f"v({name})" for name in SLICE_VECTORS) + " i(vddm)"
    lines += [
        f".save {vectors}",
        f".tran 0.5p {TSTOP:.4e} 0 {SLICE_STEP:.2e} uic",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=7",
        "run",
        f"wrdata slice.txt {vectors}",
        "quit",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n", first_rise


# ==============================================================================
# Flop sweep deck
# ==============================================================================
SWEEP_OFFSETS = [-60e-12] + [x * 1e-12 for x in range(-40, 26, 2)]
SWEEP_GROUP = 9
SWEEP_EDGE = FIRST_EDGE + PERIOD
SWEEP_STOP = SWEEP_EDGE + 220e-12


def sweep_cases():
    return [(polarity, offset) for polarity in (1, 0) for offset in SWEEP_OFFSETS]


def sweep_deck(corner):
    vdd = corner["vdd"]
    title = f"* tx_ser84_dff setup and hold sweep, corner {corner['name']}, wl {corner['wl']:g}"
    lines = [header(title, corner), ""]
    lines.append(clock_source("Vsck", "sck", FIRST_EDGE, vdd, invert=True))
    lines.append(clock_source("Vsckn", "sckn", FIRST_EDGE, vdd, invert=False))
    lines.append(f"Rsck sck ick {SOURCE_R}")
    lines.append(f"Rsckn sckn ickn {SOURCE_R}")
    lines.append(kit("ick", "INVx3_ASAP7_75t_R", A="ick", Y="bck"))
    lines.append(kit("ickn", "INVx3_ASAP7_75t_R", A="ickn", Y="bckn"))

    cases = sweep_cases()
    for group in range((len(cases) + SWEEP_GROUP - 1) // SWEEP_GROUP):
        lines.append(f"Xgck{group} bck gck{group} vdd vss tx_ser84_phase")
        lines.append(f"Xgckn{group} bckn gckn{group} vdd vss tx_ser84_phase")
    for n, (polarity, offset) in enumerate(cases):
        group = n // SWEEP_GROUP
        # source drives an inverter, so it carries the complement of D
        change = SWEEP_EDGE + offset
        lines.append(f"Vsd{n} sd{n} vss {pwl_levels([polarity, 1 - polarity], [change], vdd)}")
        lines.append(f"Rsd{n} sd{n} id{n} {SOURCE_R}")
        lines.append(kit(f"id{n}", "INVx1_ASAP7_75t_R", A=f"id{n}", Y=f"fd{n}"))
        lines.append(f"Xf{n} fd{n} fq{n} gck{group} gckn{group} vdd vss tx_ser84_dff")
        lines.append(f"Cfq{n} fq{n} vss 0.5f")

    vectors = " ".join(f"v(gck{n // SWEEP_GROUP}) v(fd{n}) v(fq{n})" for n in range(len(cases)))
    lines += [
        f".save {vectors}",
        f".tran 0.25p {SWEEP_STOP:.4e} 0 0.5p uic",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=7",
        "run",
        f"wrdata sweep.txt {vectors}",
        "quit",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


# ==============================================================================
# Running
# ==============================================================================
def run_ngspice(folder, deck_name, text, output):
    (folder / deck_name).write_text(text)
    (folder / output).unlink(missing_ok=True)
    spicerun.write_spiceinit(str(folder))
    try:
        cpu = spicerun.run(str(folder), deck_name, NGSPICE_TIMEOUT, log_name=deck_name + ".log")
    except spicerun.SpiceError as error:
        raise BenchError(f"{deck_name}: {error}") from None
    if not (folder / output).is_file():
        raise BenchError(f"ngspice wrote no {output}, see {folder / (deck_name + '.log')}")
    t, waves = read_waves(folder / output)
    return t, waves, cpu


def read_waves(path):
    """Read a wrdata file written with wr_singlescale and wr_vecnames."""
    rows = path.read_text().split("\n")
    names = rows[0].split()
    columns = [[] for _ in names]
    for number, row in enumerate(rows[1:], start=2):
        fields = row.split()
        if not fields:
            continue
        if len(fields) != len(names):
            raise BenchError(f"{path}:{number}: {len(fields)} fields, expected {len(names)}")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise BenchError(f"{path}:{number}: field that is not a number") from None
        for column, value in zip(columns, values):
            column.append(value)
    waves = {}
    time_column = columns[0] if columns else []
    for name, column in zip(names[1:], columns[1:]):
        key = name.lower()
        if key.startswith("v(") and key.endswith(")"):
            key = key[2:-1]
        waves[key] = column
    if len(time_column) < 10:
        raise BenchError(f"{path} holds no waveform")
    return time_column, waves


# ==============================================================================
# Measurements
# ==============================================================================
def crossings(t, v, level, direction=0):
    """Times where v crosses level, linearly interpolated; direction +1 rise, -1 fall."""
    found = []
    for n in range(1, len(t)):
        a, b = v[n - 1] - level, v[n] - level
        if a < 0 <= b and direction >= 0 or a >= 0 > b and direction <= 0:
            found.append(t[n - 1] + (t[n] - t[n - 1]) * a / (a - b))
    return found


def value_at(t, v, when):
    lo, hi = 0, len(t) - 1
    while hi - lo > 1:
        mid = (lo + hi) // 2
        if t[mid] <= when:
            lo = mid
        else:
            hi = mid
    if t[hi] == t[lo]:
        return v[lo]
    return v[lo] + (v[hi] - v[lo]) * (when - t[lo]) / (t[hi] - t[lo])


def window_slacks(clock_edges, data_edges, period):
    """Smallest time from a data edge to the next clock edge, and from a clock edge to the next data edge."""
    setup, hold = None, None
    for edge in clock_edges:
        before = [edge - d for d in data_edges if 0 <= edge - d < period]
        after = [d - edge for d in data_edges if 0 < d - edge < period]
        if before:
            setup = min(before) if setup is None else min(setup, min(before))
        if after:
            hold = min(after) if hold is None else min(hold, min(after))
    return setup, hold


def setup_time(results):
    """Earliest-first sweep of (data - clock, passed); setup is the latest passing arrival."""
    latest = None
    for offset, passed in sorted(results):
        if not passed:
            break
        latest = offset
    return None if latest is None else -latest


def hold_time(results):
    """Latest-first sweep of (data - clock, passed); hold is the earliest passing change."""
    earliest = None
    for offset, passed in sorted(results, reverse=True):
        if not passed:
            break
        earliest = offset
    return earliest


def skew_spread(edge_lists, start):
    """Worst spread of edges k UI apart, per 4 GHz cycle, after start."""
    worst = 0.0
    base = [e for e in edge_lists[0] if e > start]
    for edge in base[:-1]:
        offsets = [edge]
        for k, edges in enumerate(edge_lists[1:], start=1):
            near = [e - k * UI for e in edges if abs(e - k * UI - edge) < UI / 2]
            if not near:
                raise BenchError("buffered phase edge missing")
            offsets.append(near[0])
        worst = max(worst, max(offsets) - min(offsets))
    return worst


def rise_time(t, v, vdd, start):
    """Worst 20 to 80 percent rise time after start."""
    worst = None
    for high in crossings(t, v, 0.8 * vdd, +1):
        lows = [low for low in crossings(t, v, 0.2 * vdd, +1) if start < low < high]
        if lows:
            worst = high - lows[-1] if worst is None else max(worst, high - lows[-1])
    return worst


def phase_duty(t, v, level, start):
    """Mean high fraction of a clock over its whole cycles after start."""
    rises = [e for e in crossings(t, v, level, +1) if e > start]
    falls = [e for e in crossings(t, v, level, -1) if e > start]
    fractions = []
    for first, second in zip(rises, rises[1:]):
        between = [f for f in falls if first < f < second]
        if len(between) != 1:
            raise BenchError(f"clock has {len(between)} falling edges in one cycle")
        fractions.append((between[0] - first) / (second - first))
    if not fractions:
        raise BenchError("clock has no whole cycle")
    return sum(fractions) / len(fractions)


def single_bit_widths(edges, window_start):
    """Widths of the single-UI bits of a serial output, by (window, level).

    edges holds (time, +1 rising or -1 falling) of the output and
    window_start the sorted (start, k) of every window. Each edge belongs to
    the latest window that starts before it, and a bit is single when its
    two edges belong to adjacent windows.
    """
    starts = [start for start, _ in window_start]
    widths = {}
    previous = None
    for time, direction in sorted(edges):
        if previous is not None and direction == previous[1]:
            raise BenchError(f"two {'rising' if direction > 0 else 'falling'} output edges in a row")
        index = int(np.searchsorted(starts, time)) - 1
        if index >= 0 and previous is not None and previous[2] >= 0 and index == previous[2] + 1:
            key = (window_start[previous[2]][1], 1 if previous[1] > 0 else 0)
            widths.setdefault(key, []).append(time - previous[0])
        previous = (time, direction, index)
    return widths


def window_breaks(t, wins, winbs, level, start):
    """Least and most time by which each window closes before the next one opens.

    wins and winbs hold the decode outputs of W0 to W3. At the start of Wk the
    pull-up of Wk-1 (winb rising) must close before the pull-down of Wk (win
    rising) opens, and the pull-down of Wk-1 (win falling) before the pull-up
    of Wk (winb falling), or the two lanes drive the shared node against each
    other. A negative value is an overlap.
    """
    count = len(wins)
    if count < 2 or len(winbs) != count:
        raise BenchError("window breaks need win and winb of every window")
    breaks = []
    for k in range(count):
        before = (k - 1) % count
        pairs = ((crossings(t, winbs[before], level, +1), crossings(t, wins[k], level, +1)),
                 (crossings(t, wins[before], level, -1), crossings(t, winbs[k], level, -1)))
        for closing, opening in pairs:
            found = False
            for close in (c for c in closing if c > start):
                near = [o - close for o in opening if abs(o - close) < UI / 2]
                if near:
                    breaks.append(min(near, key=abs))
                    found = True
            if not found:
                raise BenchError(f"no break found at the start of W{k}")
    return min(breaks), max(breaks)


def duty_distortion(widths):
    """Longest minus shortest mean width of the eight single-bit classes, and the means."""
    missing = [f"W{k} {'high' if level else 'low'}" for k in range(4) for level in (1, 0)
               if not widths.get((k, level))]
    if missing:
        raise BenchError(f"no single bit in {', '.join(missing)}")
    means = {key: sum(values) / len(values) for key, values in widths.items()}
    return max(means.values()) - min(means.values()), means


def mean_power(t, current, vdd, start, stop):
    """Mean power delivered through a supply source (current into its + node) from start to stop."""
    try:
        return -vdd * txmeas.time_average(t, current, start, stop)
    except txmeas.MeasureError as error:
        raise BenchError(f"power window: {error}") from None


def sample_bits(t, v, times, vdd):
    return [1 if value_at(t, v, when) > vdd / 2 else 0 for when in times]


def find_alignment(observed, words, span):
    """First offset at which every slot of the observed stream matches one d index for all words."""
    for offset in range(span):
        order = []
        for slot in range(8):
            match = [i for i in range(8)
                     if all(observed[offset + 8 * w + slot] == words[w][i] for w in range(len(words))
                            if offset + 8 * w + slot < len(observed))]
            if len(match) != 1:
                break
            order.append(match[0])
        if len(order) == 8:
            return offset, order
    return None, None


# ==============================================================================
# Analysis
# ==============================================================================
def analyse_sweep(t, waves, vdd):
    outcome = {}
    cases = sweep_cases()
    for n, (polarity, offset) in enumerate(cases):
        clock = crossings(t, waves[f"gck{n // SWEEP_GROUP}"], vdd / 2, +1)
        edge = [c for c in clock if abs(c - SWEEP_EDGE) < UI]
        data = crossings(t, waves[f"fd{n}"], vdd / 2, +1 if polarity else -1)
        if not edge or not data:
            raise BenchError(f"sweep flop {n} has no clock or data edge")
        measured = data[0] - edge[0]
        q = waves[f"fq{n}"]
        turned = crossings(t, q, vdd / 2, +1 if polarity else -1)
        turned = [c for c in turned if c > edge[0] - UI / 2]
        old = 1 - polarity
        after = [value for when, value in zip(t, q) if when > edge[0]]
        glitch = max(abs(value - old * vdd) for value in after)
        outcome[n] = (polarity, measured, turned[0] - edge[0] if turned else None, glitch)

    ck_to_q = {p: outcome[n][2] for n, (p, offset) in enumerate(cases) if offset == SWEEP_OFFSETS[0]}
    if None in ck_to_q.values():
        raise BenchError("reference flop did not capture")
    setup_times, hold_times = [], []
    for polarity in (1, 0):
        captured, held = [], []
        for n, (p, offset) in enumerate(cases):
            if p != polarity or offset == SWEEP_OFFSETS[0]:
                continue
            _, measured, delay, glitch = outcome[n]
            captured.append((measured, delay is not None and delay <= 1.1 * ck_to_q[polarity]))
            held.append((measured, delay is None and glitch < 0.1 * vdd))
        setup, hold = setup_time(captured), hold_time(held)
        if setup is None or hold is None:
            raise BenchError("flop sweep found no setup or hold boundary")
        setup_times.append(setup)
        hold_times.append(hold)
    return max(setup_times), max(hold_times), max(ck_to_q.values())


def launch_edge(t, waves, vdd, first_rise):
    ck2g_rise = crossings(t, waves["ck2g"], vdd / 2, +1)
    launch = [e for e in ck2g_rise if abs(e - first_rise) < PERIOD / 2 + CK2G_DELAY]
    if not launch:
        raise BenchError("no ck2g edge near the expected first rise")
    return launch[0]


def analyse_slice(t, waves, vdd, words, first_rise, setup, hold):
    figures = {}
    half = vdd / 2
    launch = launch_edge(t, waves, vdd, first_rise)
    settled = launch + CK2G_PERIOD

    # phase skew, serializer buffers and main mux window decode
    skew = skew_spread([[e for e in crossings(t, waves[f"xser.cb{p}"], half, +1)] for p in (0, 90, 180, 270)],
                       settled)
    skew = max(skew, skew_spread([crossings(t, waves[f"xmain.w{k}"], half, +1) for k in range(4)], settled))
    figures["phase_skew_ps"] = skew
    figures["ck2g_rise_ps"] = rise_time(t, waves["ck2g"], vdd, settled)
    figures["ck0_rise_ps"] = rise_time(t, waves["ck0"], vdd, settled)

    # capture on the falling edge of ck2g
    capture_clock = [e for e in crossings(t, waves["xser.ck2gn"], half, +1) if e > launch]
    worst_setup, worst_hold = None, None
    for i in range(8):
        s, h = window_slacks(capture_clock, crossings(t, waves[f"d{i}"], half), CK2G_PERIOD)
        worst_setup = s if worst_setup is None or (s is not None and s < worst_setup) else worst_setup
        worst_hold = h if worst_hold is None or (h is not None and h < worst_hold) else worst_hold
    if worst_setup is None or worst_hold is None:
        raise BenchError("capture rank saw no data edges")
    figures["capture_setup_ps"] = worst_setup - setup
    figures["capture_hold_ps"] = worst_hold - hold

    # alignment rank
    paths = [(f"xser.lane{j}", "xser.cb270") for j in range(4)]
    figures["align_setup_ps"], figures["align_hold_ps"] = path_margins(t, waves, paths, settled, half,
                                                                        setup, hold)

    # cursor chains
    paths = []
    for j in range(4):
        source = "xser.align2d" if j == 2 else f"xser.align{j}"
        paths.append((source, f"xser.cb{90 * ((j + 1) % 4)}"))
        paths.append((f"lane_pre{j}", f"xser.cb{90 * ((j + 2) % 4)}"))
        paths.append((f"lane_main{j}", f"xser.cb{90 * ((j + 3) % 4)}"))
    figures["chain_setup_ps"], figures["chain_hold_ps"] = path_margins(t, waves, paths, settled, half,
                                                                        setup, hold)
    figures["chain_ck_to_q_ps"] = chain_clock_to_output(t, waves, settled, half)

    mux, window_start = mux_figures(t, waves, vdd, launch)
    figures.update(mux)
    order, first_window = bit_order(t, waves, vdd, words, window_start, figures, launch)
    return figures, order, first_window


def window_starts(t, waves, half, after):
    """Sorted (time, k) of the ckb(k) rises at the mux input after a time; window Wk opens on each."""
    starts = []
    for k, name in enumerate(BUFFERED):
        starts += [(e, k) for e in crossings(t, waves[name], half, +1) if e > after]
    return sorted(starts)


def mux_figures(t, waves, vdd, launch):
    """Mux delays, window breaks, phase duty, duty-cycle distortion and mux power.

    Returns the figures, with the window delays under mux_window_s, and the
    window starts.
    """
    figures = {}
    half = vdd / 2
    settled = launch + CK2G_PERIOD
    window_start = window_starts(t, waves, half, launch)
    figures["mux_ck_to_out_ps"] = mux_delay(t, waves, window_start, half)

    figures["phase_duty"] = sum(phase_duty(t, waves[name], half, settled) for name in PHASES) / 4
    try:
        windows = modelparams.window_delays(np.asarray(t), [np.asarray(waves[name]) for name in BUFFERED],
                                            np.asarray(waves["main"]), half, settled)
    except modelparams.ParamsError as error:
        raise BenchError(str(error)) from None
    for k in range(4):
        figures[f"mux_w{k}_rise_ps"] = windows[k][0]
        figures[f"mux_w{k}_fall_ps"] = windows[k][1]
    figures["mux_rise_ps"] = max(windows[k][0] for k in range(4))
    figures["mux_fall_ps"] = max(windows[k][1] for k in range(4))
    figures["window_break_min_ps"], figures["window_break_max_ps"] = window_breaks(
        t, [waves[f"xmain.w{k}"] for k in range(4)], [waves[f"xmain.wb{k}"] for k in range(4)],
        half, settled)

    edges = [(e, +1) for e in crossings(t, waves["main"], half, +1) if e > settled]
    edges += [(e, -1) for e in crossings(t, waves["main"], half, -1) if e > settled]
    figures["dcd_ps"], means = duty_distortion(single_bit_widths(edges, window_start))
    for k in range(4):
        figures[f"ui_w{k}_high_ps"] = means[(k, 1)]
        figures[f"ui_w{k}_low_ps"] = means[(k, 0)]
    stop = settled + PERIOD * int((t[-1] - settled) / PERIOD)
    figures["mux_power_uw"] = mean_power(t, waves["i(vddm)"], vdd, settled, stop) * 1e6
    figures["mux_window_s"] = windows
    return figures, window_start


def bit_order(t, waves, vdd, words, window_start, figures, launch):
    """Bits of the three muxes at the window centres against the words sent.

    Adds the error counts to figures; returns the serial order and the first
    window, or None for both when no alignment is found.
    """
    delay = figures["mux_ck_to_out_ps"]
    centres = [start + UI / 2 + delay for start, _ in window_start if start + UI / 2 + delay < t[-1]]
    main = sample_bits(t, waves["main"], centres, vdd)
    mainb = sample_bits(t, waves["mainb"], centres, vdd)
    pre = sample_bits(t, waves["pre"], centres, vdd)
    post = sample_bits(t, waves["post"], centres, vdd)
    offset, order = find_alignment(main, words, 24)
    stream = serial_stream(words)
    if offset is None:
        figures["order_errors"] = len(stream)
        figures["pre_errors"] = len(stream)
        figures["post_errors"] = len(stream)
        return None, None
    count = min(len(stream), len(main) - offset)
    if count < 127:
        raise BenchError(f"only {count} bits reached the main mux")
    figures["order_errors"] = sum(main[offset + n] != stream[n] for n in range(count))
    figures["complement_errors"] = sum(mainb[offset + n] == main[offset + n] for n in range(count))
    figures["pre_errors"] = sum(pre[offset + n] != stream[n + 1] for n in range(count - 1))
    figures["post_errors"] = sum(post[offset + n] != stream[n - 1] for n in range(1, count))
    figures["bits_checked"] = count
    figures["latency_ps"] = window_start[offset][0] - launch
    return order, window_start[offset][1]


def path_margins(t, waves, paths, start, half, setup, hold):
    worst_setup, worst_hold = None, None
    for data, clock in paths:
        edges = [e for e in crossings(t, waves[clock], half, +1) if e > start]
        s, h = window_slacks(edges, [d for d in crossings(t, waves[data], half) if d > start - PERIOD],
                             PERIOD)
        if s is None or h is None:
            raise BenchError(f"no data edges on {data}")
        worst_setup = s if worst_setup is None else min(worst_setup, s)
        worst_hold = h if worst_hold is None else min(worst_hold, h)
    return worst_setup - setup, worst_hold - hold


def chain_clock_to_output(t, waves, start, half):
    worst = 0.0
    for j in range(4):
        for stage, phase in (("pre", j + 1), ("main", j + 2), ("post", j + 3)):
            edges = [e for e in crossings(t, waves[f"xser.cb{90 * (phase % 4)}"], half, +1) if e > start]
            for output in crossings(t, waves[f"lane_{stage}{j}"], half):
                if output > start:
                    prior = [output - e for e in edges if 0 < output - e < PERIOD]
                    if prior:
                        worst = max(worst, min(prior))
    return worst


def mux_delay(t, waves, window_start, half):
    starts = [s for s, _ in window_start]
    worst = None
    for name in ("main", "mainb", "pre", "preb", "post", "postb"):
        for edge in crossings(t, waves[name], half):
            prior = [edge - s for s in starts if 0 < edge - s < UI]
            if prior and edge > starts[0] + PERIOD:
                worst = min(prior) if worst is None else max(worst, min(prior))
    if worst is None:
        raise BenchError("no mux output edges")
    return worst


# ==============================================================================
# Model eye with the measured mux delays
# ==============================================================================
def params_with_mux_delays(text, delays):
    """Parameter file text with mux_delay_s replaced by delays, [window][rise, fall] in s."""
    values = np.asarray(delays, dtype=float)
    if values.shape != (4, 2) or not np.all(np.isfinite(values)):
        raise BenchError(f"mux delays of shape {values.shape} or not finite")
    if np.any(values <= 0) or np.any(values >= UI):
        raise BenchError("a mux delay lies outside 0 to 1 UI")
    lines = text.split("\n")
    found = [n for n, line in enumerate(lines) if line.split()[:1] == ["mux_delay_s"]]
    if len(found) != 1:
        raise BenchError(f"parameter file holds {len(found)} mux_delay_s lines")
    if len(lines[found[0]].split()) != 9:
        raise BenchError("mux_delay_s of the parameter file does not hold 8 values")
    lines[found[0]] = modelparams.table_line("mux_delay_s", values.reshape(-1))
    return "\n".join(lines)


def model_eye_loss(corner, folder, delays):
    """Far-end eye of the model at the lane's codes, nominal and with the given mux delays.

    The nominal run measures every block, as the lane bench does, and its FIR
    search and calibration give the codes that the second run keeps.
    """
    folder = Path(folder)
    params, params_figures = modelparams.write_params(str(folder / "params"), corner["name"],
                                                      corner["wl"])
    binary, build_cpu = model.build(str(folder / "build"))
    nominal = model.run_model(str(folder / "nominal"), params, binary)
    taps = (int(nominal["pre"]), int(nominal["post"]), int(nominal["swing"]))
    zcodes = (int(nominal["zcode_pu"]), int(nominal["zcode_pd"]))

    distorted_params = folder / "duty" / "model_params.txt"
    distorted_params.parent.mkdir(parents=True, exist_ok=True)
    distorted_params.write_text(params_with_mux_delays(Path(params).read_text(), delays))
    distorted = model.run_model(str(folder / "duty"), str(distorted_params), binary, taps=taps,
                                zcodes=zcodes)

    return {
        "model_pre": taps[0], "model_post": taps[1], "model_swing": taps[2],
        "model_zcode_pu": zcodes[0], "model_zcode_pd": zcodes[1],
        "far_eye_nominal_mv": nominal["far_eye_mv"],
        "far_eye_duty_mv": distorted["far_eye_mv"],
        "far_eye_loss_mv": nominal["far_eye_mv"] - distorted["far_eye_mv"],
        "far_eye_duty_errors": distorted["far_eye_errors"],
        "model_cpu_s": (params_figures["params_cpu_s"] + build_cpu + nominal["model_cpu_s"]
                        + distorted["model_cpu_s"]),
    }


# ==============================================================================
# Main
# ==============================================================================
# ==============================================================================
# Duty runs
# ==============================================================================
def duty_runs(corner, folder, words):
    """Slice at each duty of DUTIES; figures named by duty in percent and the CPU seconds.

    Each run must pass its bits in order, or its distortion is not the serial
    data's.
    """
    figures, cpu = {}, 0.0
    for duty in DUTIES:
        percent = round(100 * duty)
        run = folder / f"duty{percent}"
        run.mkdir(parents=True, exist_ok=True)
        (run / "kit_cells.sp").write_text((folder / "kit_cells.sp").read_text())
        deck, first_rise = slice_deck(corner, words, duty)
        t, waves, spent = run_ngspice(run, "slice.cir", deck, "slice.txt")
        cpu += spent
        launch = launch_edge(t, waves, corner["vdd"], first_rise)
        measured, window_start = mux_figures(t, waves, corner["vdd"], launch)
        bit_order(t, waves, corner["vdd"], words, window_start, measured, launch)
        wrong = {name: measured.get(name) for name in ("order_errors", "complement_errors")}
        if any(value != 0 for value in wrong.values()):
            raise BenchError(f"duty {duty:g}: bits out of order or wrong ({wrong})")
        for name in ("phase_duty", "dcd_ps", "mux_ck_to_out_ps", "mux_rise_ps", "mux_fall_ps",
                     "window_break_min_ps", "window_break_max_ps", "bits_checked"):
            stem, unit = (name[:-3], "_ps") if name.endswith("_ps") else (name, "")
            figures[f"{stem}_{percent}{unit}"] = measured[name]
    return figures, cpu


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default="tt", help="tt, ss or ff when run by hand")
    parser.add_argument("--wl", type=float, default=1)
    parser.add_argument("--dir", default=None, help="run folder when run by hand")
    parser.add_argument("--duty", type=float, default=None,
                        help="high fraction of the four phases, 0.5 if not given; "
                             "when given, the model's far-end eye is also run with the "
                             "measured mux delays")
    parser.add_argument("--duties", action="store_true",
                        help="only the slice at 47%% and 53%% phase duty, for the distortion rows")
    args = parser.parse_args()
    if args.duties and args.duty is not None:
        print("ser84: --duties runs its own duties and takes no --duty", file=sys.stderr)
        return 1
    duty = 0.5 if args.duty is None else args.duty
    if not DUTY_RANGE[0] <= duty <= DUTY_RANGE[1]:
        print(f"ser84: duty {duty:g} outside {DUTY_RANGE[0]:g} to {DUTY_RANGE[1]:g}", file=sys.stderr)
        return 1
    kitcells.require_kit()

    try:
        corner = kitcells.bench_corner(args.corner, args.wl)
        vdd = corner["vdd"]
        folder = Path(corner["dir"] or args.dir or
                      ROOT / "build" / "ser84" / f"{corner['name']}_wl{corner['wl']:g}")
        folder.mkdir(parents=True, exist_ok=True)
        if corner["netlist"] is None:
            for path in (SER84, MUX41, CKBUF):
                if not path.is_file():
                    raise BenchError(f"missing {path}")
        (folder / "kit_cells.sp").write_text(kitcells.extract(KIT_CELLS))
        words = make_words(WORDS)

        if args.duties:
            figures, cpu = duty_runs(corner, folder, words)
            print(f"# corner {corner['name']} ({corner['process']}, {vdd:g} V, {corner['temp']:g} C, "
                  f"rscale {corner['rscale']:g}, cscale {corner['cscale']:g}), run folder {folder}")
            print(f"wl = {corner['wl']:g}")
            for name, value in figures.items():
                if name.endswith("_ps"):
                    print(f"{name} = {value * 1e12:.2f}")
                else:
                    print(f"{name} = {value:.4g}")
            print(f"cpu_s = {cpu:.1f}")
            return 0

        t, waves, cpu_sweep = run_ngspice(folder, "sweep.cir", sweep_deck(corner), "sweep.txt")
        setup, hold, ck_to_q = analyse_sweep(t, waves, vdd)

        deck, first_rise = slice_deck(corner, words, duty)
        t, waves, cpu_slice = run_ngspice(folder, "slice.cir", deck, "slice.txt")
        figures, order, first_window = analyse_slice(t, waves, vdd, words, first_rise, setup, hold)
        windows = figures.pop("mux_window_s")

        eye = {}
        if args.duty is not None:
            eye = model_eye_loss(corner, folder / "model", windows)
    except (BenchError, kitcells.KitError, OSError, model.ModelError, modelparams.ParamsError,
            channel.SimulationError, txmeas.MeasureError) as error:
        print(f"ser84: {error}", file=sys.stderr)
        return 1

    print(f"# corner {corner['name']} ({corner['process']}, {vdd:g} V, {corner['temp']:g} C, "
          f"rscale {corner['rscale']:g}, cscale {corner['cscale']:g}), run folder {folder}")
    print(f"wl = {corner['wl']:g}")
    print(f"duty = {duty:g}")
    print(f"flop_setup_ps = {setup * 1e12:.2f}")
    print(f"flop_hold_ps = {hold * 1e12:.2f}")
    print(f"flop_ck_to_q_ps = {ck_to_q * 1e12:.2f}")
    for name, value in figures.items():
        if value is None:
            continue
        if name.endswith("_ps"):
            print(f"{name} = {value * 1e12:.2f}")
        elif isinstance(value, float):
            print(f"{name} = {value:.4g}")
        else:
            print(f"{name} = {value}")
    if order:
        print("# serial order " + " ".join(f"d{i}" for i in order) + f", first window W{first_window}")
    print(f"cpu_s_sweep = {cpu_sweep:.1f}")
    print(f"cpu_s_slice = {cpu_slice:.1f}")
    for name, value in eye.items():
        print(f"{name} = {value:.2f}" if isinstance(value, float) else f"{name} = {value}")

    required = ["order_errors", "pre_errors", "post_errors", "align_setup_ps", "align_hold_ps",
                "chain_setup_ps", "chain_hold_ps", "capture_setup_ps", "capture_hold_ps",
                "phase_skew_ps", "mux_ck_to_out_ps", "latency_ps", "ck2g_rise_ps", "dcd_ps",
                "mux_power_uw"]
    missing = [name for name in required if figures.get(name) is None]
    if missing:
        print(f"ser84: measure missing: {', '.join(missing)}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
