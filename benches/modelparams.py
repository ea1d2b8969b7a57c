#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# modelparams.py    lane model parameters from block simulations
# ------------------------------------------------------------------------------
"""Writes the lane model's parameter file of one corner.

Every number comes from an ngspice run of the project's blocks made here,
through $SIGNOFF_HEADER and $SIGNOFF_NETLIST when sign-off runs it, or at a
corner of kitcells.CORNERS (or the SIGNOFF_* values given) when run by hand:

    python3 benches/modelparams.py --corner tt --dir build/model_runs/params_tt
"""

import argparse
import math
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import calib  # noqa: E402
import channel  # noqa: E402
import codemap  # noqa: E402
import kitcells  # noqa: E402
import spicerun  # noqa: E402
import txmeas  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

UI = 62.5e-12
PERIOD = 4 * UI
DT = 2.5e-12                    # model tick
STEP_SETTLE = 2.5e-9            # channel step kept past the channel's latency
CODES = 64
RREF = 206.25
SOURCE_OHM = 100.0              # differential source of the channel step
DECK_TIMEOUT = 900

# bench stand-ins, as in the lane deck
CLOCK_DRIVER = "INVx3_ASAP7_75t_R"
DATA_DRIVER = "INVx1_ASAP7_75t_R"
KIT_CELLS = [CLOCK_DRIVER, DATA_DRIVER]
FIRST_EDGE = 100e-12
SUPPLY_RAMP = 80e-12
EDGE = 15e-12
MAX_STEP = 2.5e-12

CIRCUITS = ["tx_ckbuf", "tx_ser84", "tx_mux41", "tx_predrv", "tx_sst", "tx_lbbuf",
            "tx_lbsamp", "tx_zrep", "tx_sacmp"]


class ParamsError(Exception):
    pass


# ------------------------------------------------------------------------------
# Corner and decks
# ------------------------------------------------------------------------------

def corner(folder, name="tt", wl=1.0, environ=None):
    """Corner values with the header and netlist files of every deck.

    Run by sign-off, these are $SIGNOFF_HEADER and $SIGNOFF_NETLIST. By hand,
    a header for the corner and a netlist of the circuits are written into
    folder. The corner's values follow the header in each deck, so a crossed
    corner needs no header of its own.
    """
    try:
        values = kitcells.bench_corner(name, wl, environ)
    except kitcells.KitError as error:
        raise ParamsError(str(error)) from None
    folder = os.path.abspath(folder)
    os.makedirs(folder, exist_ok=True)
    if values["netlist"] is None:
        header = os.path.join(folder, "header.spice")
        netlist = os.path.join(folder, "cells.spice")
        with open(header, "w") as handle:
            handle.write("\n".join([f"* {values['name']}"] + values["header"]) + "\n")
        with open(netlist, "w") as handle:
            for cell in CIRCUITS:
                path = os.path.join(ROOT, "circuits", f"{cell}.sp")
                if not os.path.isfile(path):
                    raise ParamsError(f"missing circuits/{cell}.sp")
                with open(path) as source:
                    handle.write(source.read() + "\n")
    else:
        header = (environ or os.environ)["SIGNOFF_HEADER"]
        netlist = values["netlist"]
    values["header_path"] = header
    values["netlist_path"] = netlist
    values["include"] = [f".include {header}", f".include {netlist}",
                         f".temp {values['temp']:g}",
                         f".param vdd={values['vdd']:g} rscale={values['rscale']:g} "
                         f"cscale={values['cscale']:g} wl={values['wl']:g}"]
    return values


def junction(fins):
    area = fins * 7.29e-16
    return f"asej={area:.4g} adej={area:.4g} psej={fins * 54}n pdej={fins * 54}n"


def stand_in_inverter():
    """4-fin SLVT inverter, the size of the pre-driver's first stage."""
    return [".subckt mp_inv a y vdd vss",
            f"Np y a vdd vdd pmos_slvt l=20n nfin=4 {junction(4)}",
            f"Nn y a vss vss nmos_slvt l=20n nfin=4 {junction(4)}",
            ".ends mp_inv"]


def deck_head(values, title):
    return [f"* {title}"] + values["include"] + [".options klu", ""]


def simulate(folder, name, lines):
    folder = os.path.abspath(folder)
    os.makedirs(folder, exist_ok=True)
    spicerun.write_spiceinit(folder)
    with open(os.path.join(folder, "kitcells.sp"), "w") as handle:
        handle.write(kitcells.extract(KIT_CELLS))
    with open(os.path.join(folder, f"{name}.sp"), "w") as handle:
        handle.write("\n".join(lines) + "\n")
    try:
        return spicerun.run(folder, f"{name}.sp", DECK_TIMEOUT)
    except spicerun.SpiceError as error:
        raise ParamsError(f"{name}: {error}") from None


def phases(vdd, names, shift=0.0, skew=0.0):
    """Bench phases through 50 ohm into kit inverters, rising k UI apart.

    skew delays the phase of SKEWED_PHASE alone.
    """
    lines = []
    for k, name in enumerate(names):
        delay = FIRST_EDGE + k * UI + shift + (skew if k == SKEWED_PHASE else 0.0)
        low = PERIOD / 2 - 10e-12
        lines.append(f"V{name} {name}_src 0 PULSE({vdd} 0 {delay:.4e} 10p 10p {low:.4e} {PERIOD:.4e})")
        lines.append(f"R{name} {name}_src {name}_in 50")
        lines.append(kitcells.instance(name, CLOCK_DRIVER, {"A": f"{name}_in", "Y": name,
                                                             "VDD": "vdd", "VSS": "0"}))
        lines.append(wire(name))
    return lines


def bit_source(name, bits, start, vdd, invert=True):
    """A bit per UI at the output of a kit inverter (its complement with invert False)."""
    points = [(0.0, vdd * (bits[0] if invert else 1 - bits[0]))]
    for k in range(1, len(bits)):
        if bits[k] != bits[k - 1]:
            t = start + k * UI - EDGE / 2
            points.append((t, vdd * (bits[k - 1] if invert else 1 - bits[k - 1])))
            points.append((t + EDGE, vdd * (bits[k] if invert else 1 - bits[k])))
    wave = " ".join(f"{t:.4e} {v:.4f}" for t, v in points)
    return [f"V{name} {name}_src 0 PWL({wave})",
            f"R{name} {name}_src {name}_in 100",
            kitcells.instance(name, DATA_DRIVER, {"A": f"{name}_in", "Y": name,
                                                   "VDD": "vdd", "VSS": "0"})]


def wire(net):
    """Wire load of a slice net that a bench stand-in drives here."""
    return f"Cw_{net} {net} 0 {{0.15f*wl*cscale}}"


def static(name, level, vdd):
    return [f"V{name} {name} 0 {level * vdd:.4f}"]


def edges(t, v, level, after, direction=0):
    return np.array([time for time, sign in txmeas.crossings(t, v, level)
                     if time > after and (direction == 0 or sign == direction)])


def edge_pairs(starts, ends, limit):
    """Delay from each start edge to the first end edge within limit."""
    delays = []
    for start in starts:
        later = ends[(ends > start) & (ends < start + limit)]
        if later.size:
            delays.append(later[0] - start)
    return delays


def paired_delay(starts, ends, limit):
    """Mean delay from each start edge to the first end edge within limit."""
    delays = edge_pairs(starts, ends, limit)
    if not delays:
        raise ParamsError("no edge pairs to take a delay from")
    return float(np.mean(delays))


def matched_delay(t, source, source_level, target, target_level, after, limit, inverting):
    """Mean delay from each edge of source to the edge of target that it causes.

    Each source edge is paired only with a target edge of its own direction,
    or of the other when inverting. Once the delay passes a UI, the first
    target edge of any direction after a single-UI bit is the previous bit's.
    """
    delays = []
    for direction in (+1, -1):
        delays += edge_pairs(edges(t, source, source_level, after, direction),
                             edges(t, target, target_level, after,
                                   -direction if inverting else direction), limit)
    if not delays:
        raise ParamsError("no edge pairs to take a delay from")
    return float(np.mean(delays))


# ------------------------------------------------------------------------------
# Driver conductance per code
# ------------------------------------------------------------------------------

PROBE_CODES = [0, 1, 2, 4, 8, 16, 32, 63]


def driver_tables(values, folder):
    """Conductance of a whole pad pulling up and down at VDD/2, per code.

    padp pulls up and padn pulls down through every group, each pad held at
    VDD/2. With the pad voltage held, every trim leg carries its own current,
    so the table is built from code 0 and the six single-bit codes, and code
    63 checks the sum. Returns (pull-up S[64], pull-down S[64], CPU s).
    """
    vdd = values["vdd"]
    lines = deck_head(values, "driver conductance per code")
    lines += [f"Vdd vdd 0 {vdd:.4f}"]
    # a bus carries the complement of its pad level
    lines += ["Vgp gpall 0 0", f"Vgn gnall 0 {vdd:.4f}"]
    for bit in range(6):
        lines.append(f"Vpu{bit} zcode_pu{bit} 0 0")
        lines.append(f"Vpd{bit} zcode_pd{bit} 0 0")
    buses = " ".join(["gpall"] * 12 + ["gnall"] * 12)
    codes = " ".join(f"zcode_pu{bit}" for bit in range(6)) + " " + \
        " ".join(f"zcode_pd{bit}" for bit in range(6))
    # Newton from zero fails at every code, so each op goes straight to gmin
    # stepping, which gave the same currents to six digits in 30% less CPU.
    lines += [f"Xsst {buses} {codes} padp padn vdd 0 tx_sst",
              f"Vfp padp 0 {vdd / 2:.4f}",
              f"Vfn padn 0 {vdd / 2:.4f}",
              ".options noopiter",
              ".control"]
    for code in PROBE_CODES:
        for bit in range(6):
            level = vdd * ((code >> bit) & 1)
            lines.append(f"alter vpu{bit} dc = {level:.4f}")
            lines.append(f"alter vpd{bit} dc = {level:.4f}")
        lines += ["op",
                  "let up = vfp#branch",
                  "let down = vfn#branch",
                  f"echo ZOUT {code} $&up $&down"]
    lines += ["quit", ".endc", ".end"]
    cpu = simulate(folder, "zout", lines)
    with open(os.path.join(os.path.abspath(folder), "zout.log"), errors="replace") as handle:
        found = {}
        for line in handle:
            words = line.split()
            if words[:1] == ["ZOUT"]:
                try:
                    found[int(words[1])] = (float(words[2]), float(words[3]))
                except (IndexError, ValueError):
                    raise ParamsError(f"unreadable line in zout.log: {line.strip()}") from None
    if sorted(found) != sorted(PROBE_CODES):
        raise ParamsError(f"zout.log holds codes {sorted(found)}, expected {PROBE_CODES}")

    # current into the forcing source is positive, so the pull-up pushes it
    # in and the pull-down draws it out
    measured = {code: (up / (vdd / 2), -down / (vdd / 2)) for code, (up, down) in found.items()}
    tables = []
    for side in range(2):
        base = measured[0][side]
        legs = [measured[1 << bit][side] - base for bit in range(6)]
        table = np.array([base + sum(legs[bit] for bit in range(6) if (code >> bit) & 1)
                          for code in range(CODES)])
        if abs(table[63] - measured[63][side]) > 0.005 * measured[63][side]:
            raise ParamsError(f"code 63 gives {measured[63][side]:.5g} S, the legs add to "
                              f"{table[63]:.5g} S")
        if np.any(table <= 0) or np.any(np.diff(table) <= 0):
            raise ParamsError("driver conductance does not rise with the code")
        tables.append(table)
    return tables[0], tables[1], cpu


def nearest_code(table, target):
    return int(np.argmin(np.abs(1.0 / table - target)))


# ------------------------------------------------------------------------------
# Pre-driver and driver edge
# ------------------------------------------------------------------------------

DRIVER_BITS = [0] * 4 + [1] * 4 + [0] * 5 + [1, 0, 0]
DRIVER_RISE = 4
DRIVER_FALL = 8
EDGE_LEAD = 20e-12              # edge table starts this long before the 50% crossing
EDGE_SAMPLES = 64
DRIVER_START = 150e-12
EDGE_PROBES = (["v(main)", "v(padp)", "v(padn)", "v(lb_tap)", "v(lb_route)"]
               + [f"v(gp{group})" for group in range(12)] + [f"v(gn{group})" for group in range(12)]
               + ["v(mainb)"])


def driver_edges(values, folder, code_pu, code_pd):
    """Edge and delays of the pre-driver and driver at one code pair.

    The driver loads 50 ohm to VDD/2 on each pad without the pad capacitance,
    which the channel's step response holds. lb_tap drives tx_lbbuf and the
    four samplers' inputs, as in tx_top.
    """
    folder = os.path.abspath(folder)
    vdd = values["vdd"]
    lines = deck_head(values, "pre-driver and driver edges")
    lines += stand_in_inverter()
    lines += [f".include {os.path.join(folder, 'kitcells.sp')}",
              f"Vdd vdd 0 PWL(0 0 {SUPPLY_RAMP:.3e} {vdd:.4f})"]

    # mux output stand-ins, each driven through a kit inverter
    for name, bits in (("main", DRIVER_BITS), ("mainb", [1 - b for b in DRIVER_BITS]),
                       ("pre", [0] * len(DRIVER_BITS)), ("preb", [1] * len(DRIVER_BITS)),
                       ("post", [0] * len(DRIVER_BITS)), ("postb", [1] * len(DRIVER_BITS))):
        lines += bit_source(f"s{name}", bits, DRIVER_START, vdd)
        lines.append(f"X{name} s{name} {name} vdd 0 mp_inv")
        lines.append(wire(name))

    select = codemap.select_bits(0, 0, 0)
    for index, bit in enumerate(select):
        lines += static(f"sel{index}", bit, vdd)
    for bit in range(6):
        lines += static(f"zcode_pu{bit}", (code_pu >> bit) & 1, vdd)
        lines += static(f"zcode_pd{bit}", (code_pd >> bit) & 1, vdd)
    lines += static("drv_en", 1, vdd) + static("lb_en", 1, vdd) + static("vref", 0.5, vdd)

    sel = " ".join(f"sel{i}" for i in range(24))
    gp = " ".join(f"gp{g}" for g in range(12))
    gn = " ".join(f"gn{g}" for g in range(12))
    zpu = " ".join(f"zcode_pu{i}" for i in range(6))
    zpd = " ".join(f"zcode_pd{i}" for i in range(6))
    lines += [f"Xpre pre preb main mainb post postb {sel} drv_en lb_en lb_tap {gp} {gn} vdd 0 tx_predrv",
              f"Xsst {gp} {gn} {zpu} {zpd} padp padn vdd 0 tx_sst",
              "Xlbbuf lb_tap lb_en lb_route vdd 0 tx_lbbuf"]
    for k in range(4):
        lines.append(f"Xsamp{k} lb_route vref 0 0 q{k} ckd{k} vdd 0 tx_lbsamp")
    stop = DRIVER_START + len(DRIVER_BITS) * UI
    lines += [f"Vmid mid 0 {vdd / 2:.4f}",
              "Rtp padp mid 50",
              "Rtn padn mid 50",
              ".save " + " ".join(EDGE_PROBES),
              f".tran 0.5p {stop:.4e} 0 {MAX_STEP:.1e} uic",
              ".control", "run", "set numdgt=15",
              "wrdata edges.txt " + " ".join(EDGE_PROBES),
              "quit", ".endc", ".end"]
    cpu = simulate(folder, "edges", lines)
    try:
        t, waves = txmeas.read_wrdata(os.path.join(folder, "edges.txt"), len(EDGE_PROBES))
    except txmeas.MeasureError as error:
        raise ParamsError(str(error)) from None
    return analyse_edges(t, waves, vdd), cpu


def analyse_edges(t, waves, vdd):
    """Edge, bus delays and loopback tap delays from the waves of EDGE_PROBES.

    bus_delay_s[side][group][direction] runs from the crossing of the mux
    output that feeds the bus to the bus crossing of each group (side 0 padp,
    fed by mainb, 1 padn, fed by main; direction 0 when the group pulls its
    pad up, 1 when down). A bus carries the complement of its pad, so a pad is
    pulled up when its feeding net falls. drv_delay_s runs from the
    unit-weighted mean bus crossing to the pad.
    """
    main, padp, padn, tap, route = waves[:5]
    buses = [waves[5:17], waves[17:29]]
    feeds = [waves[29], main]

    half = vdd / 2
    settled = DRIVER_START + 2 * UI
    step = pad_edges(t, padp, DRIVER_START + DRIVER_RISE * UI, DRIVER_START + DRIVER_FALL * UI,
                     0.1 * vdd)

    bus_delay = np.zeros((2, 12, 2))
    for side in range(2):
        for group in range(12):
            bus_delay[side, group] = bus_delays(t, feeds[side], buses[side][group], half, settled)

    weights = np.array([codemap.HALF_UNITS[group] for group in range(12)], dtype=float)
    mean_bus = float(np.sum(bus_delay.mean(axis=2) * weights) / (2 * weights.sum()))
    # four inversions from the feeding net to the bus, and the pad follows the
    # bus inverted
    drive = np.mean([matched_delay(t, feeds[side], half, pad, step["middle"], settled, 2 * UI,
                                   inverting=True)
                     - np.sum(bus_delay[side].mean(axis=1) * weights) / weights.sum()
                     for side, pad in enumerate((padp, padn))])
    return {"drv_rise_s": step["rise_s"], "drv_fall_s": step["fall_s"],
            "drv_edge_rise": step["edge_rise"], "drv_edge_fall": step["edge_fall"],
            "predrv_delay_s": mean_bus, "bus_delay_s": bus_delay,
            "drv_delay_s": float(drive),
            "lbtap_delay_s": matched_delay(t, main, half, tap, half, settled, 2 * UI,
                                           inverting=False),
            "lbbuf_delay_s": matched_delay(t, tap, half, route, half, settled, 4 * UI,
                                           inverting=False),
            "pad_low_v": step["low"], "pad_high_v": step["high"]}


def bus_delays(t, feed, bus, half, settled):
    """Delays from the feeding net to the bus, [pad pulled up, pad pulled down].

    A falling feed pulls the pad up and takes the bus low.
    """
    return (paired_delay(edges(t, feed, half, settled, -1), edges(t, bus, half, settled, -1), 2 * UI),
            paired_delay(edges(t, feed, half, settled, +1), edges(t, bus, half, settled, +1), 2 * UI))


def pad_edges(t, pad, rise_at, fall_at, least):
    """Levels, 20 to 80% times and whole edge tables of a pad step up and back.

    The pad rises near rise_at and falls near fall_at, with at least 2 UI
    settled before each edge and 4 UI after the fall. The tables hold the
    share of the transition done every DT from EDGE_LEAD before its 50%
    crossing, because a pad edge settles more slowly than its 20 to 80% time
    says and an isolated bit does not reach its level.
    """
    def level(start, stop):
        return float(np.mean(pad[(t > start) & (t < stop)]))

    def cross(value, after, direction):
        found = edges(t, pad, value, after, direction)
        if not found.size:
            raise ParamsError("an expected pad edge is missing from the driver run")
        return found[0]

    low = level(rise_at - 2 * UI, rise_at - 0.5 * UI)
    high = level(fall_at - 2 * UI, fall_at - 0.5 * UI)
    low_after = level(fall_at + 2.5 * UI, fall_at + 4 * UI)
    if high - low < least:
        raise ParamsError(f"the pad swings only {1e3 * (high - low):.1f} mV")

    rise = (cross(low + 0.8 * (high - low), rise_at - UI, +1)
            - cross(low + 0.2 * (high - low), rise_at - UI, +1))
    fall = (cross(low + 0.2 * (high - low), fall_at - UI, -1)
            - cross(low + 0.8 * (high - low), fall_at - UI, -1))
    offsets = np.arange(EDGE_SAMPLES) * DT - EDGE_LEAD
    rise_50 = cross((low + high) / 2, rise_at - UI, +1)
    fall_50 = cross((high + low_after) / 2, fall_at - UI, -1)
    edge_rise = (np.interp(rise_50 + offsets, t, pad) - low) / (high - low)
    edge_fall = (high - np.interp(fall_50 + offsets, t, pad)) / (high - low_after)
    for name, table in (("rising", edge_rise), ("falling", edge_fall)):
        if table[0] > 0.1 or table[-1] < 0.9:
            raise ParamsError(f"the {name} pad edge runs from {table[0]:.2f} to {table[-1]:.2f} "
                              "of its step over the table")
    return {"low": low, "high": high, "middle": (low + high) / 2, "rise_s": rise, "fall_s": fall,
            "edge_rise": edge_rise, "edge_fall": edge_fall}


# ------------------------------------------------------------------------------
# Pre-driver and driver at each select
# ------------------------------------------------------------------------------
# Each cursor's input stage drives the pass trees of the groups that select it
# and the parked side of some others: a main group leaves its post side on
# post, a post group its main side on main and an idle group its pre side on
# pre. The fewer units hang on an input stage, the faster its edge, so a group
# reaches its bus sooner at pre (at most 7 units) than at main. This deck runs
# a setting with all three cursors and toggles each cursor alone in its own
# slot, then drv_en. A group's delay at a select is its all-main delay plus a
# slope in the units fully on its input and one in the units parked there,
# both fitted here against the all-main run.

SELECT_TAPS = (3, 13, 0)
SELECT_BITS = 38
SELECT_SLOTS = {"pre": (4, 8), "post": (13, 17), "idle": (30, 34)}    # UI of the padp rise, fall
MAIN_TOGGLES = (22, 23, 24, 25)
SELECT_PROBES = (["v(pre)", "v(main)", "v(post)", "v(drv_en)", "v(padp)", "v(padn)"]
                 + [f"v(gp{group})" for group in range(12)] + [f"v(gn{group})" for group in range(12)]
                 + ["v(preb)", "v(mainb)", "v(postb)"])
FIT_LIMIT = 3e-12               # largest residual of the load fit


def select_streams():
    """Levels of pre, main, post and drv_en, a UI each.

    Outside its slot every group pulls padp down: main 0, pre and post 1
    (their groups drive the inverted cursor) and the driver enabled.
    """
    pre = [0 if SELECT_SLOTS["pre"][0] <= k < SELECT_SLOTS["pre"][1] else 1 for k in range(SELECT_BITS)]
    post = [0 if SELECT_SLOTS["post"][0] <= k < SELECT_SLOTS["post"][1] else 1
            for k in range(SELECT_BITS)]
    main = [sum(k >= toggle for toggle in MAIN_TOGGLES) % 2 for k in range(SELECT_BITS)]
    drv_en = [0 if SELECT_SLOTS["idle"][0] <= k < SELECT_SLOTS["idle"][1] else 1
              for k in range(SELECT_BITS)]
    return {"pre": pre, "main": main, "post": post, "drv_en": drv_en}


def input_loads(select):
    """Half-units fully on and parked on the pre, main and post input stages."""
    roles = [select[2 * group] | (select[2 * group + 1] << 1) for group in range(12)]
    full = {role: sum(codemap.HALF_UNITS[g] for g in range(12) if roles[g] == role)
            for role in (codemap.IDLE, codemap.MAIN, codemap.PRE, codemap.POST)}
    parked = {codemap.MAIN: full[codemap.POST], codemap.POST: full[codemap.MAIN],
              codemap.PRE: full[codemap.IDLE]}
    return roles, {role: (full[role], parked[role])
                   for role in (codemap.MAIN, codemap.PRE, codemap.POST)}


def driver_selects(values, folder, code_pu, code_pd, main_delay):
    """Delays and edges of the pre-driver and driver at each select.

    main_delay is the bus delay table of the all-main run at the same codes.
    The deck runs in mission mode (lb_en low), with lb_tap loaded by tx_lbbuf.
    """
    folder = os.path.abspath(folder)
    vdd = values["vdd"]
    lines = deck_head(values, "pre-driver and driver at each select")
    lines += stand_in_inverter()
    lines += [f".include {os.path.join(folder, 'kitcells.sp')}",
              f"Vdd vdd 0 PWL(0 0 {SUPPLY_RAMP:.3e} {vdd:.4f})"]

    streams = select_streams()
    for name in ("pre", "main", "post"):
        for net, bits in ((name, streams[name]), (f"{name}b", [1 - b for b in streams[name]])):
            lines += bit_source(f"s{net}", bits, DRIVER_START, vdd)
            lines.append(f"X{net} s{net} {net} vdd 0 mp_inv")
            lines.append(wire(net))
    lines += bit_source("drv_en", [1 - b for b in streams["drv_en"]], DRIVER_START, vdd)
    lines.append(wire("drv_en"))

    for index, bit in enumerate(codemap.select_bits(*SELECT_TAPS)):
        lines += static(f"sel{index}", bit, vdd)
    for bit in range(6):
        lines += static(f"zcode_pu{bit}", (code_pu >> bit) & 1, vdd)
        lines += static(f"zcode_pd{bit}", (code_pd >> bit) & 1, vdd)
    lines += static("lb_en", 0, vdd)

    sel = " ".join(f"sel{i}" for i in range(24))
    gp = " ".join(f"gp{g}" for g in range(12))
    gn = " ".join(f"gn{g}" for g in range(12))
    zpu = " ".join(f"zcode_pu{i}" for i in range(6))
    zpd = " ".join(f"zcode_pd{i}" for i in range(6))
    stop = DRIVER_START + SELECT_BITS * UI
    lines += [f"Xpre pre preb main mainb post postb {sel} drv_en lb_en lb_tap {gp} {gn} vdd 0 tx_predrv",
              f"Xsst {gp} {gn} {zpu} {zpd} padp padn vdd 0 tx_sst",
              "Xlbbuf lb_tap lb_en lb_route vdd 0 tx_lbbuf",
              f"Vmid mid 0 {vdd / 2:.4f}",
              "Rtp padp mid 50",
              "Rtn padn mid 50",
              ".save " + " ".join(SELECT_PROBES),
              f".tran 0.5p {stop:.4e} 0 {MAX_STEP:.1e} uic",
              ".control", "run", "set numdgt=15",
              "wrdata selects.txt " + " ".join(SELECT_PROBES),
              "quit", ".endc", ".end"]
    cpu = simulate(folder, "selects", lines)
    try:
        t, waves = txmeas.read_wrdata(os.path.join(folder, "selects.txt"), len(SELECT_PROBES))
    except txmeas.MeasureError as error:
        raise ParamsError(str(error)) from None
    return analyse_selects(t, waves, vdd, main_delay), cpu


def analyse_selects(t, waves, vdd, main_delay):
    """Load slopes, idle delays, and edges and driver delays of each select.

    Returns bus_select_s (each group's bus delay at its select in this run,
    [side][group][direction] as in the all-main table), full_slope_s and
    park_slope_s ([side][direction], s per half-unit), fit_s (the largest
    residual), idle_delay_s (from drv_en to each bus) and, for pre, post and
    idle, edge_rise, edge_fall and drv_delay_s.
    """
    # the net that feeds each pad's bus at each select: padp takes mainb, pre
    # and post, padn main, preb and postb
    feeds = [{codemap.PRE: waves[0], codemap.MAIN: waves[31], codemap.POST: waves[2]},
             {codemap.PRE: waves[30], codemap.MAIN: waves[1], codemap.POST: waves[32]}]
    drv_en, padp, padn = waves[3], waves[4], waves[5]
    buses = [waves[6:18], waves[18:30]]
    half = vdd / 2
    settled = DRIVER_START + 2 * UI
    weights = np.array(codemap.HALF_UNITS, dtype=float)
    roles, loads = input_loads(codemap.select_bits(*SELECT_TAPS))

    # bus delays at the select each group serves
    measured = np.zeros((2, 12, 2))
    for group in range(12):
        for side in range(2):
            measured[side, group] = bus_delays(t, feeds[side][roles[group]], buses[side][group],
                                               half, settled)

    # slopes in the units fully on and parked on the group's input stage,
    # against the all-main run (66 half-units fully on main, none parked)
    rows = np.array([[loads[roles[group]][0] - codemap.TOTAL_HALF, loads[roles[group]][1]]
                     for group in range(12)], dtype=float)
    full_slope = np.zeros((2, 2))
    park_slope = np.zeros((2, 2))
    fit = 0.0
    for side in range(2):
        for direction in range(2):
            shift = measured[side, :, direction] - np.asarray(main_delay)[side, :, direction]
            slopes = np.linalg.lstsq(rows, shift, rcond=None)[0]
            full_slope[side, direction], park_slope[side, direction] = slopes
            fit = max(fit, float(np.max(np.abs(rows @ slopes - shift))))
    if fit > FIT_LIMIT:
        raise ParamsError(f"the pre-driver load fit leaves {fit * 1e12:.2f} ps, more than "
                          f"{FIT_LIMIT * 1e12:.0f} ps")

    # edges and driver delay of the groups of one select toggling alone
    figures = {"bus_select_s": measured, "full_slope_s": full_slope, "park_slope_s": park_slope,
               "fit_s": fit}
    for name, role in (("pre", codemap.PRE), ("post", codemap.POST)):
        rise_at, fall_at = (DRIVER_START + k * UI for k in SELECT_SLOTS[name])
        step = pad_edges(t, padp, rise_at, fall_at, 0.02 * vdd)
        inside = (t > rise_at - 2 * UI) & (t < fall_at + 2 * UI)
        switching = np.array([roles[group] == role for group in range(12)], dtype=float)
        delays = []
        for side, pad in enumerate((padp, padn)):
            feed = edges(t[inside], feeds[side][role][inside], half, 0.0)
            mean_bus = np.sum(measured[side].mean(axis=1) * weights * switching)
            delays.append(driver_delay(t, inside, feed, pad)
                          - mean_bus / np.sum(weights * switching))
        figures[name] = {"edge_rise": step["edge_rise"], "edge_fall": step["edge_fall"],
                         "drv_delay_s": float(np.mean(delays))}

    # drv_en low takes every group to its idle set; with padp pulled down
    # before, the high groups move padp up and the low groups padn down
    rise_at, fall_at = (DRIVER_START + k * UI for k in SELECT_SLOTS["idle"])
    step = pad_edges(t, padp, rise_at, fall_at, 0.02 * vdd)
    inside = (t > rise_at - 2 * UI) & (t < fall_at + 2 * UI)
    enable_off = edges(t[inside], drv_en[inside], half, 0.0, -1)
    enable_on = edges(t[inside], drv_en[inside], half, 0.0, +1)
    idle = np.zeros((2, 12, 2))
    for group in range(12):
        high = codemap.IDLE_HIGH[group]
        side = 0 if high else 1
        bus = buses[side][group]
        into = paired_delay(enable_off, edges(t, bus, half, settled, -1 if high else +1), 2 * UI)
        out = paired_delay(enable_on, edges(t, bus, half, settled, +1 if high else -1), 2 * UI)
        # both pads of a group have the same gate and load, so the other
        # side takes the same delays
        direction_into = 0 if high else 1
        idle[:, group, direction_into] = into
        idle[:, group, 1 - direction_into] = out
    high_groups = np.array(codemap.IDLE_HIGH, dtype=float)
    mean_p = float(np.sum(idle[0].mean(axis=1) * weights * high_groups)
                   / np.sum(weights * high_groups))
    mean_n = float(np.sum(idle[1].mean(axis=1) * weights * (1 - high_groups))
                   / np.sum(weights * (1 - high_groups)))
    enable_edges = np.sort(np.concatenate((enable_off, enable_on)))
    delay_p = driver_delay(t, inside, enable_edges, padp)
    delay_n = driver_delay(t, inside, enable_edges, padn)
    figures["idle_delay_s"] = idle
    figures["idle"] = {"edge_rise": step["edge_rise"], "edge_fall": step["edge_fall"],
                       "drv_delay_s": (delay_p - mean_p + delay_n - mean_n) / 2}
    return figures


def driver_delay(t, inside, starts, *pads):
    """Mean delay from the start edges to the middle crossings of each pad in a slot."""
    delays = []
    for pad in pads:
        levels = pad[inside]
        middle = (levels.min() + levels.max()) / 2
        delays.append(paired_delay(starts, edges(t[inside], levels, middle, 0.0), 2 * UI))
    return float(np.mean(delays))


# ------------------------------------------------------------------------------
# Clock buffer, mux and sampler timing
# ------------------------------------------------------------------------------

CLOCK_PERIODS = 8

# Design work only: the phase that a skew run delays, ck90, which opens W1
SKEWED_PHASE = 1


def lane_source(name, levels, first_change, vdd):
    """One lane bit per 4 GHz period from a kit inverter, changing at first_change + p PERIOD."""
    points = [(0.0, vdd * (1 - levels[0]))]
    for period in range(1, len(levels)):
        if levels[period] != levels[period - 1]:
            t = first_change + period * PERIOD - EDGE / 2
            points += [(t, vdd * (1 - levels[period - 1])), (t + EDGE, vdd * (1 - levels[period]))]
    wave = " ".join(f"{t:.4e} {v:.4f}" for t, v in points)
    return [f"V{name} {name}_src 0 PWL({wave})",
            f"R{name} {name}_src {name}_in 100",
            kitcells.instance(name, DATA_DRIVER, {"A": f"{name}_in", "Y": name,
                                                   "VDD": "vdd", "VSS": "0"})]


def clock_timing(values, folder, skew=0.0):
    """tx_ckbuf delay, tx_mux41 clock to output and the sampler's clock path.

    The bench phases drive tx_ckbuf, which drives three muxes and tx_ser84's
    phase inputs as in the slice. The lanes carry PRBS7 and change two UI
    before their window, as the cursor flops do, so the main mux shows rising
    and falling edges in every window. A stand-in tap drives tx_lbbuf with
    11110000, so that each sampler sees its bit alternate, and the four
    samplers take it on the buffered sampler phases. A skew delays one bench
    phase, and the delays of its window are then taken from the time that
    phase should have risen.
    """
    folder = os.path.abspath(folder)
    vdd = values["vdd"]
    ck = ["ck0", "ck90", "ck180", "ck270"]
    cks = ["cks0", "cks90", "cks180", "cks270"]
    lines = deck_head(values, "clock buffer, mux and sampler timing")
    lines += stand_in_inverter()
    lines += [f".include {os.path.join(folder, 'kitcells.sp')}",
              f"Vdd vdd 0 PWL(0 0 {SUPPLY_RAMP:.3e} {vdd:.4f})"]
    lines += phases(vdd, ck, skew=skew) + phases(vdd, cks, UI / 2)
    lines += static("lb_en", 1, vdd) + static("vref", 0.5, vdd)
    # this stretch of PRBS7 rises and falls in every window after the first period
    stream = txmeas.prbs7(30 + 4 * CLOCK_PERIODS)[30:]
    for lane in range(4):
        levels = [int(stream[4 * period + lane]) for period in range(CLOCK_PERIODS)]
        lines += lane_source(f"lane{lane}", levels, FIRST_EDGE + (lane - 2) * UI, vdd)
        lines.append(wire(f"lane{lane}"))
    lines.append("Xckbuf ck0 ck90 ck180 ck270 cks0 cks90 cks180 cks270 lb_en "
                 "ckb0 ckb90 ckb180 ckb270 ckc0 ckc90 ckc180 ckc270 cksb0 cksb90 cksb180 cksb270 "
                 "vdd 0 tx_ckbuf")
    # tx_ser84's phase inputs, as copied by tx_ckbuf onto the cks phases
    for k in range(4):
        lines.append(f"Xserin{k} ckb{90 * k} vdd 0 tx_ckbuf_serin")
    for name in ("main", "pre", "post"):
        lines.append(f"X{name} lane0 lane1 lane2 lane3 ckb0 ckb90 ckb180 ckb270 "
                     f"ckc0 ckc90 ckc180 ckc270 {name} {name}b vdd 0 tx_mux41")
        lines.append(f"X{name}l {name} {name}_load vdd 0 mp_inv")
        lines.append(f"X{name}bl {name}b {name}b_load vdd 0 mp_inv")

    # loopback route with a pattern that each sampler sees alternate
    count = 4 * CLOCK_PERIODS
    pattern = [(k // 4) % 2 for k in range(count)]
    lines += bit_source("tap", pattern, FIRST_EDGE + PERIOD, vdd, invert=False)
    lines.append("Xtapi tap lb_tap vdd 0 mp_inv")
    lines.append(wire("lb_tap"))
    lines.append("Xlbbuf lb_tap lb_en lb_route vdd 0 tx_lbbuf")
    for k in range(4):
        lines.append(f"Xsamp{k} lb_route vref cksb{90 * k} lb_en q{k} ckd{k} vdd 0 tx_lbsamp")
    stop = FIRST_EDGE + count * UI
    probes = ["v(ck0)", "v(ckb0)", "v(ckb90)", "v(ckb180)", "v(ckb270)", "v(main)",
              "v(cksb0)", "v(xsamp0.ckf)", "v(q0)", "v(ckd0)"]
    lines += [".save " + " ".join(probes),
              f".tran 0.5p {stop:.4e} 0 {MAX_STEP:.1e} uic",
              ".control", "run", "set numdgt=15",
              "wrdata clocks.txt " + " ".join(probes),
              "quit", ".endc", ".end"]
    cpu = simulate(folder, "clocks", lines)
    try:
        t, waves = txmeas.read_wrdata(os.path.join(folder, "clocks.txt"), len(probes))
    except txmeas.MeasureError as error:
        raise ParamsError(str(error)) from None
    return analyse_clocks(t, waves, vdd, skew), cpu


def analyse_clocks(t, waves, vdd, skew=0.0):
    ck0, ckb0, ckb90, ckb180, ckb270, main, cksb0, ckf, q0, ckd0 = waves

    half = vdd / 2
    settled = FIRST_EDGE + PERIOD
    ckbuf = paired_delay(edges(t, ck0, half, settled, +1), edges(t, ckb0, half, settled, +1), UI)
    mux = window_delays(t, (ckb0, ckb90, ckb180, ckb270), main, half, settled)
    mux[SKEWED_PHASE] += skew
    fires = edges(t, ckf, half, settled, -1)
    replica = paired_delay(edges(t, cksb0, half, settled, +1), fires, 4 * PERIOD)
    # At ss with doubled wire load the decision reaches q 75 ps after ckf.
    decision = paired_delay(fires, edges(t, q0, half, settled), 2 * UI)
    delayed = paired_delay(fires, edges(t, ckd0, half, settled, +1), 2 * UI)
    return {"ckbuf_delay_s": ckbuf, "mux_delay_s": float(np.mean(mux)), "mux_window_s": mux,
            "lbsamp_replica_s": replica,
            "lbsamp_clk_q_s": decision, "lbsamp_ckd_s": delayed}


def window_delays(t, windows, out, half, settled):
    """Delay of out after the start of its window, [window][0 rising, 1 falling]."""
    starts = [edges(t, wave, half, settled, +1) for wave in windows]
    delays = [[[], []] for _ in windows]
    for time, direction in txmeas.crossings(t, out, half):
        if time <= settled:
            continue
        latest = [(start[start < time].max() if np.any(start < time) else -np.inf)
                  for start in starts]
        window = int(np.argmax(latest))
        if time - latest[window] < UI:
            delays[window][0 if direction > 0 else 1].append(time - latest[window])
    for window in range(len(windows)):
        for side in range(2):
            if not delays[window][side]:
                raise ParamsError(f"no {'rising' if side == 0 else 'falling'} mux edge in "
                                  f"window {window}")
    return np.array([[np.mean(side) for side in window] for window in delays])


# ------------------------------------------------------------------------------
# Channel
# ------------------------------------------------------------------------------

def channel_step(folder):
    """Far-end response to a 1 V differential step behind 2 x 50 ohm, on the tick.

    Returns the response and the channel's latency. The span kept is the
    latency and STEP_SETTLE, which is 3.05 ns on the project's channel.
    """
    path = channel.channel_in_use()
    latency, t, v = channel.step_latency(folder, DT, channel_file=path)
    span = DT * math.ceil((latency + STEP_SETTLE) / DT)
    if t[-1] < span - DT / 2:
        t, v = channel.step_response(folder, DT, span, channel_file=path)
    keep = t <= span + DT / 2
    t, v = t[keep], v[keep]
    if not np.allclose(np.diff(t), DT, rtol=1e-6):
        raise ParamsError("channel step is not on the model tick")
    # the last nanosecond must be near its end value, or the span is too short
    tail = v[t > span - 1e-9]
    if np.ptp(tail) > 0.02 * abs(v[-1]):
        raise ParamsError(f"channel step still moves by {1e3 * np.ptp(tail):.1f} mV in its "
                          "last nanosecond")
    return v, latency


# ------------------------------------------------------------------------------
# Calibration
# ------------------------------------------------------------------------------

def calibration(values, folder):
    """Replica tables and comparator figures from the decks of benches/calib.py.

    The replica conductances are measured on tx_zrep itself at VDD/2, and the
    comparator's threshold at every trim code and its clock to output on
    tx_sacmp without mismatch.
    """
    settings = {
        "SIGNOFF_DIR": os.path.abspath(folder),
        "SIGNOFF_HEADER": values["header_path"],
        "SIGNOFF_NETLIST": values["netlist_path"],
        "SIGNOFF_PROCESS": values["process"],
        "SIGNOFF_VDD": f"{values['vdd']:g}",
        "SIGNOFF_TEMP": f"{values['temp']:g}",
        "SIGNOFF_SEED": "1",
        "SIGNOFF_RSCALE": f"{values['rscale']:g}",
        "SIGNOFF_CSCALE": f"{values['cscale']:g}",
        "SIGNOFF_WL": f"{values['wl']:g}",
    }
    os.makedirs(folder, exist_ok=True)
    before = calib.cpu_seconds()
    try:
        measured = calib.model_parameters(folder, settings)
    except (calib.CalibError, spicerun.SpiceError, txmeas.MeasureError) as error:
        raise ParamsError(f"calibration blocks: {error}") from None
    return {"zrep_pu_g": np.asarray(measured["zrep_pu_g"], dtype=float),
            "zrep_pd_g": np.asarray(measured["zrep_pd_g"], dtype=float),
            "cmp_threshold_v": np.asarray(measured["cmp_threshold_v"], dtype=float),
            "cmp_delay_s": measured["cmp_delay_s"]}, calib.cpu_seconds() - before


# ------------------------------------------------------------------------------
# Parameter file
# ------------------------------------------------------------------------------

def table_line(name, numbers):
    return f"{name} " + " ".join(f"{value:.6e}" for value in numbers)


def measure_driver(values, folder):
    """Driver tables, pre-driver and driver runs, and channel step at the corner."""
    pull_up, pull_down, cpu = driver_tables(values, os.path.join(folder, "zout"))
    code_pu, code_pd = nearest_code(pull_up, 50.0), nearest_code(pull_down, 50.0)
    edge, spent = driver_edges(values, os.path.join(folder, "edges"), code_pu, code_pd)
    cpu += spent
    selects, spent = driver_selects(values, os.path.join(folder, "selects"), code_pu, code_pd,
                                    edge["bus_delay_s"])
    cpu += spent
    step, latency = channel_step(os.path.join(folder, "channel"))

    measured = dict(edge)
    measured.update({"selects": selects, "drv_pu_g": pull_up, "drv_pd_g": pull_down,
                     "chan_step_v": step, "chan_latency_s": latency,
                     "code_pu_50": code_pu, "code_pd_50": code_pd, "cpu_s": cpu})
    return measured


def measure(values, folder, skew=0.0):
    """Run every block deck at the corner; return the measured values."""
    measured = measure_driver(values, folder)
    clocks, spent = clock_timing(values, os.path.join(folder, "clocks"), skew)
    measured["cpu_s"] += spent
    cmp, spent = calibration(values, os.path.join(folder, "calibration"))
    measured["cpu_s"] += spent
    measured.update(clocks)
    measured.update(cmp)
    return measured


def format_params(values, measured, note=None):
    """Text of the parameter file; note replaces the lines on the replica and
    comparator in its header."""
    buses = np.asarray(measured["bus_delay_s"], dtype=float)
    windows = np.asarray(measured["mux_window_s"], dtype=float)
    if buses.shape != (2, 12, 2) or windows.shape != (4, 2):
        raise ParamsError(f"delay tables of shape {buses.shape} and {windows.shape}")
    selects = measured["selects"]
    idle = np.asarray(selects["idle_delay_s"], dtype=float)
    slopes = [np.asarray(selects[name], dtype=float) for name in ("full_slope_s", "park_slope_s")]
    if idle.shape != (2, 12, 2) or any(slope.shape != (2, 2) for slope in slopes):
        raise ParamsError(f"select tables of shape {idle.shape}, {slopes[0].shape} and "
                          f"{slopes[1].shape}")
    thresholds = np.asarray(measured["cmp_threshold_v"], dtype=float)
    if thresholds.shape != (CODES,):
        raise ParamsError(f"a comparator trim table of shape {thresholds.shape}")

    lines = [
        "# Lane model parameters, written by benches/modelparams.py from block",
        f"# simulations at {values['name']} ({values['process']}, {values['vdd']:g} V, "
        f"{values['temp']:g} C, rscale {values['rscale']:g}, cscale {values['cscale']:g}, "
        f"wl {values['wl']:g}).",
        *(f"# {line}" for line in (note or ["The replica tables are tx_zrep's own, and the "
                                            "comparator is tx_sacmp", "without mismatch."])),
        "",
        f"vdd               {values['vdd']:g}",
        f"rref_ohm          {RREF:g}",
        "",
        table_line("zrep_pu_g", measured["zrep_pu_g"]),
        table_line("zrep_pd_g", measured["zrep_pd_g"]),
        table_line("cmp_threshold_v", thresholds),
        f"cmp_delay_s       {measured['cmp_delay_s']:.6e}",
        "",
        f"ckbuf_delay_s     {measured['ckbuf_delay_s']:.6e}",
        table_line("mux_delay_s", windows.reshape(-1)),
        table_line("predrv_delay_s", buses.reshape(-1)),
        table_line("predrv_full_slope_s", slopes[0].reshape(-1)),
        table_line("predrv_park_slope_s", slopes[1].reshape(-1)),
        table_line("predrv_idle_delay_s", idle.reshape(-1)),
        f"drv_delay_s       {measured['drv_delay_s']:.6e}",
        f"drv_pre_delay_s   {selects['pre']['drv_delay_s']:.6e}",
        f"drv_post_delay_s  {selects['post']['drv_delay_s']:.6e}",
        f"drv_idle_delay_s  {selects['idle']['drv_delay_s']:.6e}",
        f"drv_edge_dt_s     {DT:.6e}",
        f"drv_edge_lead_s   {EDGE_LEAD:.6e}",
        table_line("drv_edge_rise", measured["drv_edge_rise"]),
        table_line("drv_edge_fall", measured["drv_edge_fall"]),
        table_line("drv_pre_edge_rise", selects["pre"]["edge_rise"]),
        table_line("drv_pre_edge_fall", selects["pre"]["edge_fall"]),
        table_line("drv_post_edge_rise", selects["post"]["edge_rise"]),
        table_line("drv_post_edge_fall", selects["post"]["edge_fall"]),
        table_line("drv_idle_edge_rise", selects["idle"]["edge_rise"]),
        table_line("drv_idle_edge_fall", selects["idle"]["edge_fall"]),
        table_line("drv_pu_g", measured["drv_pu_g"]),
        table_line("drv_pd_g", measured["drv_pd_g"]),
        "",
        f"chan_dt_s         {DT:.6e}",
        f"chan_source_ohm   {SOURCE_OHM:g}",
        table_line("chan_step_v", measured["chan_step_v"]),
        "",
        f"lbtap_delay_s     {measured['lbtap_delay_s']:.6e}",
        f"lbbuf_delay_s     {measured['lbbuf_delay_s']:.6e}",
        f"lbsamp_replica_s  {measured['lbsamp_replica_s']:.6e}",
        f"lbsamp_clk_q_s    {measured['lbsamp_clk_q_s']:.6e}",
        f"lbsamp_ckd_s      {measured['lbsamp_ckd_s']:.6e}",
    ]
    return "\n".join(lines) + "\n"


def select_mean(measured, role):
    """Unit-weighted mean bus delay of the groups at one select of the select run."""
    roles, _ = input_loads(codemap.select_bits(*SELECT_TAPS))
    weights = np.array([codemap.HALF_UNITS[g] if roles[g] == role else 0 for g in range(12)],
                       dtype=float)
    delays = np.asarray(measured["selects"]["bus_select_s"]).mean(axis=(0, 2))
    return float(np.sum(delays * weights) / weights.sum())


def write_params(folder, name="tt", wl=1.0, environ=None, skew=0.0):
    """Measure every block at the corner and write model_params.txt into folder.

    Returns (path, figures): figures holds the CPU seconds of the decks and
    a few measured values for the bench's printout. skew delays one phase in
    the clock deck (clock_timing).
    """
    values = corner(folder, name, wl, environ)
    measured = measure(values, folder, skew)
    path = os.path.join(os.path.abspath(folder), "model_params.txt")
    with open(path, "w") as handle:
        handle.write(format_params(values, measured))
    figures = driver_figures(measured)
    figures.update({
        "mux_spread_ps": float(np.ptp(measured["mux_window_s"])) * 1e12,
        "mux_delay_ps": measured["mux_delay_s"] * 1e12,
        **trim_figures(measured["cmp_threshold_v"]),
        "channel_dc_gain": float(measured["chan_step_v"][-1]),
        "channel_latency_ps": measured["chan_latency_s"] * 1e12,
    })
    return path, figures


def write_driver_params(folder, stand_ins, note, name="tt", wl=1.0, environ=None):
    """Measure the driver path only and write model_params.txt with stand-ins.

    stand_ins holds every value of the parameter file that the driver decks
    do not measure, and note says in the file's header what they are.
    Returns (path, figures) with the driver figures of write_params.
    """
    values = corner(folder, name, wl, environ)
    measured = measure_driver(values, folder)
    measured.update({key: value for key, value in stand_ins.items() if key not in measured})
    path = os.path.join(os.path.abspath(folder), "model_params.txt")
    with open(path, "w") as handle:
        handle.write(format_params(values, measured, note))
    figures = driver_figures(measured)
    figures["channel_dc_gain"] = float(measured["chan_step_v"][-1])
    figures["channel_latency_ps"] = measured["chan_latency_s"] * 1e12
    return path, figures


def trim_figures(thresholds):
    """Range ends and largest step of the comparator trim table, in mV."""
    try:
        span = calib.table_figures(thresholds)
    except calib.CalibError as error:
        raise ParamsError(f"comparator trim table: {error}") from None
    return {"trim_range_low_mv": span["low"] * 1e3, "trim_range_high_mv": span["high"] * 1e3,
            "trim_step_max_mv": span["step_max"] * 1e3}


def driver_figures(measured):
    return {
        "params_cpu_s": measured["cpu_s"],
        "driver_code_pu_50": measured["code_pu_50"],
        "driver_code_pd_50": measured["code_pd_50"],
        "driver_rise_ps": measured["drv_rise_s"] * 1e12,
        "driver_fall_ps": measured["drv_fall_s"] * 1e12,
        "predrv_delay_ps": measured["predrv_delay_s"] * 1e12,
        "predrv_spread_ps": float(np.ptp(measured["bus_delay_s"])) * 1e12,
        "predrv_pre_delay_ps": select_mean(measured, codemap.PRE) * 1e12,
        "predrv_post_delay_ps": select_mean(measured, codemap.POST) * 1e12,
        "predrv_fit_ps": measured["selects"]["fit_s"] * 1e12,
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write the lane model parameters of a corner.")
    parser.add_argument("--corner", default="tt", choices=sorted(kitcells.CORNERS))
    parser.add_argument("--wl", type=float, default=1.0)
    parser.add_argument("--dir", required=True, help="run folder")
    args = parser.parse_args(argv)
    kitcells.require_kit()
    try:
        path, figures = write_params(args.dir, args.corner, args.wl)
    except (ParamsError, channel.SimulationError, kitcells.KitError, OSError,
            ValueError) as error:
        print(f"modelparams: {error}", file=sys.stderr)
        return 1
    print(f"params = {path}")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
