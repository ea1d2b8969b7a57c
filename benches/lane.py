# ------------------------------------------------------------------------------
# lane.py           model step, lane and loopback decks
# ------------------------------------------------------------------------------
"""Command benches `model`, `lane` and `loopback` of the sign-off configuration.

Run from the project's root with the SIGNOFF_* variables set, as
`python3 benches/lane.py model|lane|loopback`.
"""

import math
import os
import sys
import time

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import aperture  # noqa: E402
import channel  # noqa: E402
import codemap  # noqa: E402
import driver  # noqa: E402
import jitter  # noqa: E402
import kitcells  # noqa: E402
import model  # noqa: E402
import modelparams  # noqa: E402
import netlist  # noqa: E402
import spicerun  # noqa: E402
import stateye  # noqa: E402
import txmeas  # noqa: E402

ROOT = os.getcwd()

# ------------------------------------------------------------------------------
# Lane timing
# ------------------------------------------------------------------------------

UI = 62.5e-12
PERIOD = 4 * UI                  # 4 GHz phases
WORD = 8 * UI                    # one ck2g cycle carries eight bits
FIRST_EDGE = 100e-12             # first rising edge of ck0 at the source
RESET_RELEASE = 0.35e-9
# The first ck2g edge comes 0.59 ns after the first phase edge, and the first
# word of the stream is launched on it.
DATA_START = 0.35e-9 + FIRST_EDGE + PERIOD / 2
PREAMBLE = 16
COMPARED = 127
EDGE = 15e-12

# The energy window is placed in launch time over sent bits. It starts three
# words into the stream, because the common-mode charge of the channel and
# the far-end centre tap, which start at zero, raised the supply current by
# up to a third in the first words (0.5 to 1.8 ns after the data start at tt).
# The stream runs on for the window, and the deck for the pipeline behind it.
ENERGY_WORDS = -(-COMPARED // 8)
ENERGY_FROM_WORD = 3
WORDS = max(-(-(PREAMBLE + COMPARED) // 8), ENERGY_FROM_WORD + ENERGY_WORDS)
# A 5 ps limit gave the far eyes of a 2.5 ps limit within 1.7%, the energies
# within 0.6%, the same errors and sampling offsets within 0.01 UI, for 17 to
# 23% less CPU (design notes, section 2.7). With the complement phases of
# tx_ckbuf the fast decks stopped on a singular matrix at 5 and 4 ps and ran
# through at 2.5 ps, as the loopback start deck does (design notes, section 24).
MAX_STEP = {"tt": 5e-12, "ss": 5e-12, "ff": 2.5e-12}
DECK_TIMEOUT = 3600

# The deck stops once the last compared bit has crossed the pipeline and the
# channel (lane) or come back as a loopback word on ck2g (loopback). The lane
# slices floor(141.7 + tail - phase) bits after the data start and needs
# PREAMBLE + latency + COMPARED of them, so a tail of latency + 3 UI serves
# any bit phase. The tail also holds the energy window and the pipeline behind
# it, which matters only on a channel shorter than 5.5 UI. Its latency is the
# pipeline to the pad and the channel's, which the model step measures on the
# channel in use. The pipeline takes at most 12.5 UI, because the lane latency
# was 20 to 21 UI in the sign-off runs on the project's channel, whose step
# crosses half-way 8.7 UI after the source's, and 53 UI at tt on the 2.5 ns
# stripline of tests/cases, whose step does so after 40.6 UI.
PIPELINE_UI = 12.5
SLICE_MARGIN_UI = 3

# The loopback compares whole words read CAPTURE_READ after each ck2g edge
# from the first edge after the data start, which can come up to a word
# later. Its latency through the loopback path, which holds no channel, is
# 27 bits (design notes, section 2.8), so its tail holds the 22 words that
# carry PREAMBLE + 27 + COMPARED bits at the latest ck2g phase, and these
# serve a latency of up to 33 bits.
LOOPBACK_LATENCY_BITS = 27
CAPTURE_READ = 150e-12


def longest_lane_latency(channel_latency_s):
    """Largest lane latency in bits that the lane deck is cut for."""
    if not 0 < channel_latency_s < 100e-9:
        raise BenchError(f"channel latency of {channel_latency_s:.4g} s is not a channel's")
    return math.ceil(PIPELINE_UI + channel_latency_s / UI)


def tail_ui(mode, channel_latency_s=None):
    """UI simulated after the last compared bit leaves the launch flops."""
    if mode == "loopback":
        words = -(-(PREAMBLE + LOOPBACK_LATENCY_BITS + COMPARED) // 8)
        return math.ceil(8 * words + CAPTURE_READ / UI - PREAMBLE - COMPARED)
    if channel_latency_s is None:
        raise BenchError("the lane deck needs the latency of the channel in use")
    energy_end = 8 * (ENERGY_FROM_WORD + ENERGY_WORDS) + PIPELINE_UI - PREAMBLE - COMPARED
    return max(longest_lane_latency(channel_latency_s) + SLICE_MARGIN_UI, math.ceil(energy_end))


def deck_stop(mode, channel_latency_s=None):
    return DATA_START + (PREAMBLE + COMPARED + tail_ui(mode, channel_latency_s)) * UI


# The DC operating point of the latch-rich deck does not converge, so the
# transient starts from zero with the bench supply ramped up before the
# clocks. The IP supply is not ramped. Vip stands at VDD and the decap starts
# charged, so the package network starts settled. An 80 ps ramp through the
# package rang the IP supply up to 0.89 V at ff and stopped both ff decks on a
# singular matrix in the first 0.4 ns.
SUPPLY_RAMP = 80e-12

# Serial position p of a word leaves from d[SERIAL_ORDER[p]]: lane 3 goes
# first because its main flop is clocked on ck90, ahead of W0.
SERIAL_ORDER = [3, 0, 1, 2, 7, 4, 5, 6]

# ------------------------------------------------------------------------------
# Blocks of each deck
# ------------------------------------------------------------------------------
# A deck holds the blocks of the path that its mode uses, each loaded by its
# next stage. tx_top stays the one parent of the leaf blocks, and each deck
# includes a copy of it without the instances named here, written by
# netlist.derived. A figure of a block left out comes from a short deck of
# that block at the corner.

LEFT_OUT = {
    "lane": {
        "Xsamp0": "loopback sampler, whose clock and route stand still while lb_en is low",
        "Xsamp1": "loopback sampler, whose clock and route stand still while lb_en is low",
        "Xsamp2": "loopback sampler, whose clock and route stand still while lb_en is low",
        "Xsamp3": "loopback sampler, whose clock and route stand still while lb_en is low",
        "Xlbdes": "loopback deserializer, whose re-latch clocks stand still while lb_en is low",
    },
    "loopback": {
        "Xsst": "driver in electrical idle while drv_en is low, with its gate buses still and "
                "its static current in a resistor from its operating point",
    },
    "loopback_driver_on": {},
}

# Bench elements left out beside them
BENCH_LEFT_OUT = {
    "lane": {
        "capture": "kit flops that capture lb, which stands still while lb_en is low",
    },
    "loopback": {
        "far_end": "pads, channel and far-end termination hold DC while the driver idles",
    },
    "loopback_driver_on": {},
}
BENCH_PARTS = ("capture", "far_end")

# Nets that feed the blocks left out, which must stand still in the deck
LANE_IDLE_NETS = ["xtop.lb_route", "xtop.cksb0", "xtop.cksb90", "xtop.cksb180", "xtop.cksb270"]
IDLE_BUSES = [f"xtop.gp{g}" for g in range(12)] + [f"xtop.gn{g}" for g in range(12)]
STILL_FRACTION = 0.05            # of vdd, peak to peak over the compared bits
DERIVED_TOP = "tx_top_deck.sp"
OP_TIMEOUT = 300
START_AID_PS = 30

# The operating point of the loopback blocks did not converge at ff and
# -40 C (the kit flop alone failed every stepping method), so their current
# in the lane's state comes from a short transient from zero. Its last two
# ck2g cycles must agree within 5% or 0.1 uA, which is 4.6e-6 pJ/bit.
LEAKAGE_FIRST_CK2G = 0.6e-9
LEAKAGE_SETTLE = 3                # ck2g cycles before the mean is taken
LEAKAGE_CYCLES = 2
LEAKAGE_SETTLED = 0.05
LEAKAGE_FLOOR_A = 2e-6


def max_step(env):
    """Maximum time step of the decks at this corner's process card."""
    try:
        return MAX_STEP[env["process"]]
    except KeyError:
        raise BenchError(f"no time step for process {env.get('process')!r}") from None


def deck_kind(mode, driver_on=0):
    if mode == "lane":
        return "lane"
    if mode == "loopback":
        return "loopback_driver_on" if driver_on else "loopback"
    raise BenchError(f"no deck for mode '{mode}'")


def derived_top(kind):
    """Text of tx_top without the instances that the deck kind leaves out."""
    try:
        return netlist.derived(os.path.join(ROOT, "circuits", "tx_top.sp"), "tx_top",
                               LEFT_OUT[kind], f"kurbel-tx {kind} deck")
    except netlist.NetlistError as error:
        raise BenchError(str(error)) from None


# ------------------------------------------------------------------------------
# Loopback codes
# ------------------------------------------------------------------------------
# The loopback decks run with the driver off and take no model step, so every
# group idles and the taps do not reach the pad. The impedance codes are the
# driver bench's 50 ohm codes at typical; at other corners they only set how
# hard the idle sets hold both pads at VDD/2.

LOOPBACK_CODES = {
    "pre":      0,
    "post":     0,
    "swing":    0,
    "zcode_pu": 25,
    "zcode_pd": 23,
}

# Design work only: taps that replace the FIR search, and a delay of one phase
TAPS_VARIABLE = "LANE_TAPS"
SKEW_VARIABLE = "LANE_SKEW_PS"
SKEW_RANGE_PS = (0.0, 20.0)

# Fixed bench elements, printed by the model bench with its figures
RREF_OHM = 206.25
TERMINATION_OHM = 50.0

# ------------------------------------------------------------------------------
# Parked calibration
# ------------------------------------------------------------------------------
# After bring-up the logic parks the replica (zsel 3) and holds the comparator
# clock low, in every mode. The trim is the logic's code at typical on the
# model (32), and it only sets which trim cells hang on each side of the idle
# comparator.
PARKED_ZSEL = 3
PARKED_TRIM = 32

# ------------------------------------------------------------------------------
# IP supply network
# ------------------------------------------------------------------------------
# Each rail of the IP reaches the ideal supply through the slice's two bumps
# and the package vias and plane to the package capacitors, 40 pH in all. The
# 0.3 ohm across each inductance stands for the loss of the plane pair and the
# ESR of the package capacitors near the resonance. The 25 mOhm of series
# resistance of bumps and plane is left out: it drops 0.3 mV at 12 mA, and
# with it the fast loopback deck stopped at 2.32 ns on a singular matrix at
# the node between it and the inductance. The package elements keep their
# values at every corner.
RAIL_HENRY = 40e-12
RAIL_DAMPING_OHM = 0.3

# The on-die decap is 10,000 um2 of long-channel MOS cells at 20 fF/um2,
# about half the area of a slice, with 0.5 ohm of ESR from their channels.
# Undamped, the package and decap would resonate at 1.26 GHz at tt (1.15 to
# 1.41 GHz over the corners). With both resistances the IP sees at most
# 0.41 ohm at tt, near 1.08 GHz, and 0.26 to 0.35 ohm at 0.5, 2 and 4 GHz, so
# no harmonic of the word clock meets a peak.
DECAP_FARAD = 200e-12
DECAP_OHM = 0.5

# ------------------------------------------------------------------------------
# Bench cells
# ------------------------------------------------------------------------------

KIT_CELLS = ["DFFHQNx1_ASAP7_75t_R", "INVx1_ASAP7_75t_R", "INVx3_ASAP7_75t_R"]
FLOP = "DFFHQNx1_ASAP7_75t_R"
CLOCK_DRIVER = "INVx3_ASAP7_75t_R"
DATA_DRIVER = "INVx1_ASAP7_75t_R"

# Loopback timing probes: the sampler data pin, each comparator's firing
# clock (the pmos StrongARM fires on the falling edge of ckf), the sampler
# outputs, the tx_lbdes re-latch (c3) and group (c1) clocks, and the word.
LOOPBACK_PROBES = (["v(xtop.lb_route)", "v(ck2g)"]
                   + [f"v(xtop.xsamp{k}.ckf)" for k in range(4)]
                   + [f"v(xtop.q{k})" for k in range(4)]
                   + ["v(xtop.xlbdes.c3)", "v(xtop.xlbdes.c1)"]
                   + [f"v(lb{j})" for j in range(8)])
FIRE = -1
RELATCH_CLOCK = {0: 0, 1: 0, 2: 1, 3: 1}          # q0, q1 on c3; q2, q3 on c1

# Supply current, both rails of the IP and the decap's inner node
SUPPLY_PROBES = ["i(Vip)", "v(vdd_ip_inner)", "v(vss_ip_inner)", "v(decap_esr)"]

# Current of tx_zrep and tx_sacmp, positive into the slice's vdd_cal pin
REPLICA_PROBE = "i(Vcal)"

PHASES = ["ck0", "ck90", "ck180", "ck270"]
SAMPLER_PHASES = ["cks0", "cks90", "cks180", "cks270"]


class BenchError(Exception):
    pass


def fail(reason):
    print(f"lane bench failed: {reason}", file=sys.stderr)
    sys.exit(1)


def environment():
    env = {}
    for key in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD"):
        value = os.environ.get(key)
        if not value:
            raise BenchError(f"{key} is not set")
        env[key] = value
    for key in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        if not os.path.isfile(env[key]):
            raise BenchError(f"{key} names a missing file: {env[key]}")
    env["vdd"] = float(env["SIGNOFF_VDD"])
    process = os.environ.get("SIGNOFF_PROCESS")
    if not process:
        raise BenchError("SIGNOFF_PROCESS is not set")
    env["process"] = process.lower()
    cscale = os.environ.get("SIGNOFF_CSCALE")
    if not cscale:
        raise BenchError("SIGNOFF_CSCALE is not set")
    env["cscale"] = float(cscale)
    setting = os.environ.get("LOOPBACK_DRIVER", "off")
    if setting not in ("on", "off"):
        raise BenchError(f"LOOPBACK_DRIVER must be on or off, got '{setting}'")
    env["driver_on"] = int(setting == "on")
    return env


# ------------------------------------------------------------------------------
# Stimulus
# ------------------------------------------------------------------------------

def word_bits(bits):
    """Launch-flop values of each word: d[j] of word w."""
    words = []
    for w in range(len(bits) // 8):
        d = [0] * 8
        for position, index in enumerate(SERIAL_ORDER):
            d[index] = int(bits[8 * w + position])
        words.append(d)
    return words


def pwl(levels, start, step, vdd, initial=0):
    """PWL points of a bit stream: level k holds from start + k*step."""
    points = [(0.0, initial * vdd)]
    previous = initial
    for k, level in enumerate(levels):
        t = start + k * step
        if level != previous:
            points.append((t, previous * vdd))
            points.append((t + EDGE, level * vdd))
            previous = level
    return " ".join(f"{t:.4e} {v:.4f}" for t, v in points)


def static_level(name, value, vdd):
    return f"V{name} {name}_src 0 {value * vdd:.4f}\nR{name} {name}_src {name} 1k\n"


def supply_network():
    """Bumps and package from Vip to the IP's rails, and the IP's own decap."""
    wire = "{0.15f*wl*cscale}"
    return [
        f"Lpkg_vdd      vdd_ip        vdd_ip_inner  {RAIL_HENRY:.4g}     $ two bumps and the package plane",
        f"Rpkg_vdd      vdd_ip        vdd_ip_inner  {RAIL_DAMPING_OHM:.4g}       $ plane pair loss",
        f"Lpkg_vss      vss_ip_inner  0             {RAIL_HENRY:.4g}     $ two bumps and the package plane",
        f"Rpkg_vss      vss_ip_inner  0             {RAIL_DAMPING_OHM:.4g}       $ plane pair loss",
        f"Cdecap        vdd_ip_inner  decap_esr     {{{DECAP_FARAD:.4g}*cscale}} ic={{vdd}}  $ half the slice area",
        f"Rdecap        decap_esr     vss_ip_inner  {{{DECAP_OHM:.4g}*rscale}}      $ damps the package resonance",
        f"Cw_vdd_inner  vdd_ip_inner  vss_ip_inner  {wire}",
        f"Cw_vss_inner  vss_ip_inner  0             {wire}",
        f"Cw_decap_esr  decap_esr     vss_ip_inner  {wire}",
    ]


# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------

def deck(env, mode, bits, codes, channel_latency_s=None, idle_ohm=None):
    vdd = env["vdd"]
    run = env["SIGNOFF_DIR"]
    kind = deck_kind(mode, env.get("driver_on", 0))
    bench_left_out = BENCH_LEFT_OUT[kind]
    far_end = "far_end" not in bench_left_out
    if "Xsst" in LEFT_OUT[kind] and not (idle_ohm and idle_ohm > 0):
        raise BenchError("a deck without tx_sst needs the idle driver's resistance")
    stop = deck_stop(mode, channel_latency_s)
    lines = [f"kurbel-tx {kind} deck",
             f".include {env['SIGNOFF_HEADER']}",
             f".include {env['SIGNOFF_NETLIST']}",
             f".include {os.path.join(run, DERIVED_TOP)}"]
    if far_end:
        lines.append(f".include {channel.channel_in_use()}")
    lines += [f".include {os.path.join(run, 'kitcells.sp')}", ""]

    # supplies
    lines += ["Vip vdd_ip 0 {vdd}",
              f"Vbench vdd_bench 0 PWL(0 0 {SUPPLY_RAMP:.3e} {{vdd}})",
              ""]

    # bumps, package and decap of the IP supply
    lines += supply_network()

    # the idle driver's static path from rail to pads to rail, from its operating point
    if "Xsst" in LEFT_OUT[kind]:
        lines.append(f"Ridle         vdd_ip_inner  vss_ip_inner  {idle_ohm:.6g}   $ tx_sst in electrical idle")
    lines.append("")

    # Every node of the slice charges at once in the first picoseconds from
    # zero. Without tx_sst the fast loopback deck stopped at 7 ps on a
    # singular matrix at vdd_ip_inner, after the step had grown from 1 to
    # 4.4 ps, so a source with a corner every picosecond, which drives its own
    # resistor only, holds the steps of the first START_AID_PS to 1 ps.
    corners = " ".join(f"{k}p 0" for k in range(1, START_AID_PS + 1))
    lines += [f"Vstart_aid start_aid 0 PWL(0 0 {corners})",
              "Rstart_aid start_aid 0 1k",
              ""]

    # clock phases through kit inverters
    for k, name in enumerate(PHASES + SAMPLER_PHASES):
        delay = FIRST_EDGE + (k % 4) * UI + (UI / 2 if k >= 4 else 0.0)
        low = PERIOD / 2 - 10e-12
        lines.append(f"V{name} {name}_src 0 PULSE({vdd} 0 {delay:.4e} 10p 10p {low:.4e} {PERIOD:.4e})")
        lines.append(f"R{name} {name}_src {name}_in 50")
        lines.append(kitcells.instance(name, CLOCK_DRIVER, {"A": f"{name}_in", "Y": name,
                                                             "VDD": "vdd_bench", "VSS": "0"}))
    lines.append("")

    # reset, released well after the phases run
    lines.append(f"Vrst rst_src 0 PWL(0 {vdd} {RESET_RELEASE:.4e} {vdd} {RESET_RELEASE + 10e-12:.4e} 0)")
    lines.append("Rrst rst_src rst_in 50")
    lines.append(kitcells.instance("rst", DATA_DRIVER, {"A": "rst_in", "Y": "rst_n",
                                                         "VDD": "vdd_bench", "VSS": "0"}))
    lines.append("")

    # launch flops of the word, standing in for the logic's output registers
    words = word_bits(bits)
    for j in range(8):
        levels = [word[j] for word in words]
        lines.append(f"Vd{j} d{j}_src 0 PWL({pwl(levels, DATA_START, WORD, vdd)})")
        lines.append(f"Rd{j} d{j}_src d{j}_in 100")
        lines.append(kitcells.instance(f"din{j}", DATA_DRIVER, {"A": f"d{j}_in", "Y": f"d{j}_flop",
                                                                 "VDD": "vdd_bench", "VSS": "0"}))
        lines.append(kitcells.instance(f"dff{j}", FLOP, {"CLK": "ck2g", "D": f"d{j}_flop",
                                                         "QN": f"d{j}", "VDD": "vdd_bench",
                                                         "VSS": "0"}))
    lines.append("")

    # loopback capture flops on ck2g, standing in for the logic's input registers
    if "capture" not in bench_left_out:
        lines += capture_flops() + [""]

    # static controls
    drv_en, lb_en = (1, 0) if mode == "lane" else (int(env.get("driver_on", 0)), 1)
    select = codemap.select_bits(codes["pre"], codes["post"], codes["swing"])
    for index, level in enumerate(select):
        lines.append(static_level(f"sel{index}", level, vdd).rstrip())
    for bit in range(6):
        lines.append(static_level(f"zcode_pu{bit}", (codes["zcode_pu"] >> bit) & 1, vdd).rstrip())
        lines.append(static_level(f"zcode_pd{bit}", (codes["zcode_pd"] >> bit) & 1, vdd).rstrip())
    lines.append(static_level("drv_en", drv_en, vdd).rstrip())
    lines.append(static_level("lb_en", lb_en, vdd).rstrip())
    lines += reference_lines(vdd)
    lines.append("")

    # parked replica and idle comparator, as the logic leaves them after bring-up
    for bit in range(2):
        lines.append(static_level(f"zsel{bit}", (PARKED_ZSEL >> bit) & 1, vdd).rstrip())
    for bit in range(6):
        lines.append(static_level(f"trim{bit}", (PARKED_TRIM >> bit) & 1, vdd).rstrip())
    lines.append(static_level("cmp_clk", 0, vdd).rstrip())
    lines.append(f"Rref zq 0 {RREF_OHM:g}")
    lines.append(kitcells.instance("cmpin", DATA_DRIVER, {"A": "cmp", "Y": "cmp_logic",
                                                          "VDD": "vdd_bench", "VSS": "0"}))
    lines.append("")

    # The calibration blocks have their own supply pin on the slice, fed from
    # the inner IP rail through a 0 V source that senses their current.
    lines.append("Vcal vdd_ip_inner vdd_cal 0")
    lines.append("")

    # slice
    ports = (" ".join(f"d{j}" for j in range(8)) + " " + " ".join(PHASES + SAMPLER_PHASES)
             + " rst_n " + " ".join(f"sel{i}" for i in range(24)) + " drv_en lb_en "
             + " ".join(f"zcode_pu{i}" for i in range(6)) + " "
             + " ".join(f"zcode_pd{i}" for i in range(6)) + " zsel0 zsel1 "
             + " ".join(f"trim{i}" for i in range(6)) + " cmp_clk zq cmp"
             + " vref padp padn ck2g " + " ".join(f"lb{j}" for j in range(8))
             + " vdd_cal vdd_ip_inner vss_ip_inner")
    lines.append(f"Xtop {ports} tx_top")
    lines.append("")

    # pads, channel and far-end termination
    if far_end:
        lines += far_end_lines() + [""]

    saved = ["v(ck2g)", "vip#branch"] + SUPPLY_PROBES[1:] + ["vcal#branch"]
    writes = ["wrdata supply.txt " + " ".join(SUPPLY_PROBES),
              f"wrdata replica.txt {REPLICA_PROBE}",
              "wrdata ck2g.txt v(ck2g)"]
    if far_end:
        saved += ["v(farp)", "v(farn)", "v(padp)", "v(padn)"]
        writes += ["wrdata far.txt v(farp) v(farn)"]
    if "capture" not in bench_left_out:
        saved += [f"v(lbq{j})" for j in range(8)]
        writes += ["wrdata lb.txt " + " ".join(f"v(lbq{j})" for j in range(8))]
    if mode == "loopback":
        saved += LOOPBACK_PROBES
        writes += ["wrdata lbtiming.txt " + " ".join(LOOPBACK_PROBES)]
        if far_end:
            writes += ["wrdata pads.txt v(padp) v(padn)"]
        else:
            saved += [f"v({net})" for net in IDLE_BUSES]
            writes += ["wrdata buses.txt " + " ".join(f"v({net})" for net in IDLE_BUSES)]
    if "Xlbdes" in LEFT_OUT[kind]:
        saved += [f"v({net})" for net in LANE_IDLE_NETS]
        writes += ["wrdata lbidle.txt " + " ".join(f"v({net})" for net in LANE_IDLE_NETS)]
    lines.append(".save " + " ".join(saved))
    lines.append(".options klu")
    lines.append(f".tran 0.5p {stop:.4e} 0 {max_step(env):.1e} uic")
    lines.append(".control")
    lines.append("run")
    lines.append("set numdgt=15")
    lines += writes
    lines.append("quit")
    lines.append(".endc")
    lines.append(".end")
    return "\n".join(lines) + "\n", stop


def capture_flops():
    return [kitcells.instance(f"lbff{j}", FLOP, {"CLK": "ck2g", "D": f"lb{j}", "QN": f"lbq{j}",
                                                 "VDD": "vdd_bench", "VSS": "0"})
            for j in range(8)]


def reference_lines(vdd):
    return [f"Vref vref_src 0 {vdd / 2:.4f}",
            "Rvref vref_src vref 1k",
            "Cref vref 0 100f"]


def far_end_lines():
    return ["Xpadp padp pad_esd",
            "Xpadn padn pad_esd",
            "Xchannel padp padn farp farn channel",
            "Xfarp farp pad_esd",
            "Xfarn farn pad_esd",
            "Xterm farp farn far_term"]


# ------------------------------------------------------------------------------
# Simulation
# ------------------------------------------------------------------------------

def simulate(env, text, kind):
    run = env["SIGNOFF_DIR"]
    spicerun.write_spiceinit(run)
    with open(os.path.join(run, "kitcells.sp"), "w") as handle:
        handle.write(kitcells.extract(KIT_CELLS))
    with open(os.path.join(run, DERIVED_TOP), "w") as handle:
        handle.write(derived_top(kind))
    with open(os.path.join(run, "lane.sp"), "w") as handle:
        handle.write(text)
    return spicerun.run(run, "lane.sp", DECK_TIMEOUT, log_name="ngspice.log")


# ------------------------------------------------------------------------------
# Figures of the blocks left out
# ------------------------------------------------------------------------------

def still_levels(run, data, nets, vdd, t0, t1):
    """Mean level of each net over [t0, t1], which must not move."""
    t, waves = txmeas.read_wrdata(os.path.join(run, data), len(nets))
    levels = {}
    for net, wave in zip(nets, waves):
        swing = txmeas.peak_to_peak(t, wave, t0, t1)
        if swing > STILL_FRACTION * vdd:
            raise BenchError(f"{net} moves by {swing * 1e3:.1f} mV in the deck that leaves out "
                             "the blocks it feeds")
        levels[net.split(".")[-1]] = txmeas.time_average(t, wave, t0, t1)
    return levels


def operating_point(folder, name, lines):
    """Write and run an operating-point deck; returns its CPU seconds."""
    os.makedirs(folder, exist_ok=True)
    spicerun.write_spiceinit(folder)
    with open(os.path.join(folder, f"{name}.sp"), "w") as handle:
        handle.write("\n".join(lines) + "\n")
    return spicerun.run(folder, f"{name}.sp", OP_TIMEOUT)


def op_values(folder, data, count):
    """Values of one operating point written by wrdata."""
    _, values = txmeas.read_wrdata(os.path.join(folder, data), count)
    if len(values[0]) != 1:
        raise BenchError(f"{data} holds {len(values[0])} points, not one operating point")
    return [float(value[0]) for value in values]


def lane_leakage(env, levels):
    """Supply current of the loopback blocks that the lane deck leaves out.

    They run in the lane's state: lb_en low, the route and the sampler clocks
    at the levels that the lane deck held, rst_n released after the lane's
    reset and ck2g running, so tx_lbdes stays cleared while its clocks stand.
    The current is the mean over the last LEAKAGE_CYCLES ck2g cycles of a
    short transient from zero. Returns the current in A and the CPU seconds.
    """
    vdd = env["vdd"]
    folder = os.path.join(env["SIGNOFF_DIR"], "leakage")
    top = os.path.join(ROOT, "circuits", "tx_top.sp")
    try:
        blocks = netlist.placed(top, "tx_top", list(LEFT_OUT["lane"]))
    except netlist.NetlistError as error:
        raise BenchError(str(error)) from None
    stop = LEAKAGE_FIRST_CK2G + (LEAKAGE_SETTLE + LEAKAGE_CYCLES) * WORD
    lines = ["kurbel-tx loopback blocks in the lane's state",
             f".include {env['SIGNOFF_HEADER']}",
             f".include {env['SIGNOFF_NETLIST']}",
             f".include {os.path.join(env['SIGNOFF_DIR'], 'kitcells.sp')}",
             "",
             "Vip vdd 0 {vdd}",
             "Vss vss 0 0",
             "Vbench vdd_bench 0 {vdd}",
             f"Vrst rst_n 0 PWL(0 0 {RESET_RELEASE:.4e} 0 {RESET_RELEASE + 10e-12:.4e} {vdd:.4f})",
             "Vlb_en lb_en 0 0",
             f"Vck2g ck2g 0 PULSE(0 {vdd:.4f} {LEAKAGE_FIRST_CK2G:.4e} {EDGE:.3e} {EDGE:.3e} "
             f"{WORD / 2 - EDGE:.4e} {WORD:.4e})"]
    lines += [f"V{net} {net} 0 {level:.6f}" for net, level in levels.items()]
    lines += reference_lines(vdd) + [""] + blocks + [""] + capture_flops() + [""]
    lines += [".options klu",
              f".tran 0.5p {stop:.4e} 0 {max_step(env):.1e} uic",
              ".control",
              "run",
              "set numdgt=15",
              "wrdata leakage.txt i(vip) v(xlbdes.rst)",
              "quit",
              ".endc",
              ".end"]
    os.makedirs(folder, exist_ok=True)
    spicerun.write_spiceinit(folder)
    with open(os.path.join(folder, "leakage.sp"), "w") as handle:
        handle.write("\n".join(lines) + "\n")
    cpu = spicerun.run(folder, "leakage.sp", OP_TIMEOUT)

    t, (current, cleared) = txmeas.read_wrdata(os.path.join(folder, "leakage.txt"), 2)
    return leakage_current(t, -current, cleared, vdd, stop), cpu


def leakage_current(t, drawn, cleared, vdd, stop):
    """Mean current over the last LEAKAGE_CYCLES ck2g cycles before stop.

    tx_lbdes must still be cleared, and the mean over the last cycle must
    agree with that over the one before it, so that no node is still settling.
    """
    cycle = WORD
    start = stop - LEAKAGE_CYCLES * cycle
    if txmeas.time_average(t, cleared, start, stop) < vdd / 2:
        raise BenchError("tx_lbdes left its cleared state in the lane's state")
    halves = [txmeas.time_average(t, drawn, stop - (k + 1) * cycle, stop - k * cycle)
              for k in (1, 0)]
    if abs(halves[1] - halves[0]) > LEAKAGE_SETTLED * max(abs(halves[1]), LEAKAGE_FLOOR_A):
        raise BenchError(f"the current of the blocks left out still moves from "
                         f"{halves[0] * 1e6:.4g} to {halves[1] * 1e6:.4g} uA a ck2g cycle")
    return txmeas.time_average(t, drawn, start, stop)


def idle_driver(env, codes):
    """Operating point of the driver in electrical idle with its pre-driver.

    tx_predrv and tx_sst are placed as tx_top places them, with drv_en low,
    lb_en high, the selects and codes of the loopback deck and the cursors at
    rest, and the pads carry the pads, channel and termination of the lane
    deck. tx_sst has a supply of its own, so its current is the static current
    of electrical idle. Returns the figures, the gate-bus levels and the CPU
    seconds.
    """
    vdd = env["vdd"]
    folder = os.path.join(env["SIGNOFF_DIR"], "idle")
    top = os.path.join(ROOT, "circuits", "tx_top.sp")
    try:
        blocks = netlist.placed(top, "tx_top", ["Xpredrv", "Xsst"])
    except netlist.NetlistError as error:
        raise BenchError(str(error)) from None
    words = blocks[-1].split()
    if words[-3:] != ["vdd", "vss", "tx_sst"]:
        raise BenchError(f"tx_top places tx_sst on other supplies: '{blocks[-1]}'")
    blocks[-1] = " ".join(words[:-3] + ["vdd_sst", "vss", "tx_sst"])

    lines = ["kurbel-tx driver in electrical idle, operating point",
             f".include {env['SIGNOFF_HEADER']}",
             f".include {env['SIGNOFF_NETLIST']}",
             f".include {channel.channel_in_use()}",
             "",
             "Vip vdd 0 {vdd}",
             "Vsst vdd_sst 0 {vdd}",
             "Vss vss 0 0",
             "Vdrv_en drv_en 0 0",
             f"Vlb_en lb_en 0 {vdd:.4f}"]
    for cursor in ("pre", "main", "post"):
        lines.append(f"V{cursor} {cursor} 0 0")
        lines.append(f"V{cursor}b {cursor}b 0 {vdd:.4f}")
    select = codemap.select_bits(codes["pre"], codes["post"], codes["swing"])
    lines += [f"Vsel{index} sel{index} 0 {vdd * level:.4f}" for index, level in enumerate(select)]
    for bit in range(6):
        lines.append(f"Vzcode_pu{bit} zcode_pu{bit} 0 {vdd * ((codes['zcode_pu'] >> bit) & 1):.4f}")
        lines.append(f"Vzcode_pd{bit} zcode_pd{bit} 0 {vdd * ((codes['zcode_pd'] >> bit) & 1):.4f}")
    lines += [""] + blocks + [""] + far_end_lines() + [""]
    buses = [net.split(".")[-1] for net in IDLE_BUSES]
    lines += [".options klu",
              ".control",
              "set numdgt=15",
              "op",
              "wrdata idle.txt i(vsst) v(padp) v(padn) " + " ".join(f"v({net})" for net in buses),
              "quit",
              ".endc",
              ".end"]
    cpu = operating_point(folder, "idle", lines)
    values = op_values(folder, "idle.txt", 3 + len(buses))
    current, padp, padn = values[:3]
    if not -current > 0:
        raise BenchError(f"the idle driver draws {-current * 1e3:.4g} mA")
    figures = {"pad_p_v": padp, "pad_n_v": padn, "pad_diff_mv": (padp - padn) * 1e3,
               "idle_current_ma": -current * 1e3, "idle_ohm": vdd / -current}
    return figures, dict(zip(buses, values[3:])), cpu


def check_idle_buses(held, idle, vdd):
    """The deck's pre-driver must hold the gate buses of the operating point."""
    for net, level in idle.items():
        if abs(held[net] - level) > STILL_FRACTION * vdd:
            raise BenchError(f"{net} sits at {held[net]:.3f} V in the loopback deck and at "
                             f"{level:.3f} V in the idle driver's operating point")


def instance_count(paths):
    """Leaf elements of tx_top, counting an element with m once."""
    try:
        return netlist.instance_count(paths, "tx_top")
    except netlist.NetlistError as error:
        raise BenchError(str(error)) from None


def transistor_count(top, kit_path, text):
    """BSIM-CMG devices that the deck evaluates: its tx_top and its kit cells."""
    try:
        total = netlist.device_count(top, "tx_top")
        for line in text.splitlines():
            words = line.split()
            if words and words[0].lower().startswith("x") and words[0].lower() != "xtop":
                cell = [word for word in words[1:] if "=" not in word][-1]
                if cell in KIT_CELLS:
                    total += netlist.device_count([kit_path], cell)
    except (netlist.NetlistError, IndexError) as error:
        raise BenchError(f"cannot count the deck's transistors: {error}") from None
    return total


# ------------------------------------------------------------------------------
# Analysis
# ------------------------------------------------------------------------------

def compare_stream(sent, received):
    """Errors over the compared bits, after the preamble, at the found alignment.

    Returns the errors, the first compared bit of sent, the alignment and the
    count of bits compared, which falls below COMPARED when either stream ends
    early.
    """
    if len(received) < 64 + 8:
        raise BenchError(f"only {len(received)} bits received")
    middle = len(received) // 2 - 32
    shift, _, polarity = txmeas.align(sent, received[middle:middle + 64], len(sent) - 64)
    if polarity < 0:
        raise BenchError("the received stream is inverted against the sent one")
    offset = shift - middle          # received[i] carries sent[i + offset]
    first = max(PREAMBLE, offset)
    count = min(COMPARED, len(sent) - first, len(received) - (first - offset))
    if count < 1:
        raise BenchError(f"alignment {offset} leaves no bits to compare after the preamble")
    reference = sent[first:first + count]
    got = received[first - offset:first - offset + count]
    return txmeas.count_errors(reference, got), first, offset, count


def analyse_lane(env, sent, stop):
    run = env["SIGNOFF_DIR"]
    t, (vp, vn) = txmeas.read_wrdata(os.path.join(run, "far.txt"), 2)
    v = vp - vn

    # bit phase from the data crossings
    settled = t > DATA_START + 3e-9
    crossings = [c for c, _ in txmeas.crossings(t[settled], v[settled], 0.0)]
    if len(crossings) < 20:
        raise BenchError(f"far end shows {len(crossings)} crossings; the lane is not switching")
    phase = np.angle(np.mean(np.exp(2j * np.pi * np.array(crossings) / UI))) / (2 * np.pi)
    first_centre = (np.floor(DATA_START / UI) + phase % 1.0 + 0.5) * UI
    count = int((stop - first_centre - UI) / UI)
    received = txmeas.slice_bits(t, v, first_centre, UI, count)
    errors, first, offset, compared = compare_stream(sent, received)

    start = first_centre - UI / 2 + (first - offset) * UI
    reference = sent[first:first + compared]
    height, _ = txmeas.eye_height(t, v, start, UI, reference)

    figures = {"prbs_bits": compared, "prbs_errors": errors, "far_eye_mv": height * 1e3,
               "alignment_bits": offset}
    figures.update(lane_supply(env, DATA_START + first * UI, start + compared * UI))
    return figures


def lane_supply(env, bounce_from, bounce_to):
    """Energy over whole words of sent bits, and the supply bounce.

    The energy window holds ENERGY_WORDS ck2g cycles in launch time from
    ENERGY_FROM_WORD on, so the clock ripple of the source current averages
    out, and the decap's charge gained over it is printed beside the energy
    as a check that the network has settled.
    """
    t, drawn, v_vdd, v_vss, v_decap = read_supply(env["SIGNOFF_DIR"])
    start = DATA_START + ENERGY_FROM_WORD * WORD
    end = start + ENERGY_WORDS * WORD
    energy = txmeas.energy_per_bit(t, drawn, env["vdd"], start, end, ENERGY_WORDS * 8)
    figures = {"energy_pj_bit": energy * 1e12,
               "replica_ua": replica_ua(env["SIGNOFF_DIR"], start, end),
               "decap_charge_pct": decap_charge_pct(t, drawn, v_decap,
                                                    DECAP_FARAD * env["cscale"], start, end)}
    figures.update(bounce_figures(t, v_vdd, v_vss, bounce_from, bounce_to))
    return figures


def with_leakage(figures, current_a, vdd):
    """Energy with the leakage of the blocks that the deck leaves out added."""
    if not current_a > 0:
        raise BenchError(f"the blocks left out draw {current_a * 1e6:.4g} uA, not a leakage")
    figures = dict(figures)
    leakage = vdd * current_a * UI * 1e12
    figures["deck_energy_pj_bit"] = figures["energy_pj_bit"]
    figures["lb_leak_ua"] = current_a * 1e6
    figures["lb_leak_pj_bit"] = leakage
    figures["energy_pj_bit"] = figures["deck_energy_pj_bit"] + leakage
    return figures


def read_supply(run):
    """Drawn current (positive out of Vip), both IP rails and the decap voltage."""
    t, (current, v_vdd, v_vss, v_esr) = txmeas.read_wrdata(os.path.join(run, "supply.txt"),
                                                           len(SUPPLY_PROBES))
    return t, -current, v_vdd, v_vss, v_vdd - v_esr


def replica_ua(run, t0, t1):
    """Mean current of tx_zrep and tx_sacmp over [t0, t1], in uA.

    It is part of the current drawn from Vip, because the sense source sits
    behind the package on the inner rail.
    """
    t, (current,) = txmeas.read_wrdata(os.path.join(run, "replica.txt"), 1)
    return txmeas.time_average(t, current, t0, t1) * 1e6


def decap_charge_pct(t, drawn, v_decap, farad, t0, t1):
    """Charge the decap gains over [t0, t1], in percent of the charge drawn."""
    drawn_charge = txmeas.time_average(t, drawn, t0, t1) * (t1 - t0)
    if drawn_charge <= 0:
        raise BenchError(f"no charge drawn from the supply between {t0:.4g} and {t1:.4g} s")
    gained = farad * (np.interp(t1, t, v_decap) - np.interp(t0, t, v_decap))
    return 100.0 * gained / drawn_charge


def bounce_figures(t, v_vdd, v_vss, t0, t1):
    """Peak-to-peak bounce across the IP and of each rail, in mV."""
    across, vdd_rail, vss_rail = txmeas.supply_bounce(t, v_vdd, v_vss, t0, t1)
    return {"supply_bounce_mv": across * 1e3, "vdd_bounce_mv": vdd_rail * 1e3,
            "vss_bounce_mv": vss_rail * 1e3}


def analyse_loopback(env, sent):
    run = env["SIGNOFF_DIR"]
    t, (ck,) = txmeas.read_wrdata(os.path.join(run, "ck2g.txt"), 1)
    edges = [c for c, d in txmeas.crossings(t, ck, env["vdd"] / 2) if d > 0 and c > DATA_START]
    if len(edges) < 10:
        raise BenchError(f"ck2g shows {len(edges)} rising edges after the data start")
    t_lb, flops = txmeas.read_wrdata(os.path.join(run, "lb.txt"), 8)
    received = []
    for edge in [edge for edge in edges if edge + CAPTURE_READ <= t_lb[-1]]:
        levels = [txmeas.sample(t_lb, q, [edge + CAPTURE_READ])[0] for q in flops]
        received += [0 if level > env["vdd"] / 2 else 1 for level in levels]
    received = np.array(received, dtype=np.uint8)
    errors, first, offset, compared = compare_stream(sent, received)
    figures = {"prbs_bits": compared, "prbs_errors": errors, "alignment_bits": offset,
               "driver_on": env["driver_on"]}
    figures.update(loopback_timing(env))
    if env["driver_on"]:
        figures.update(loopback_levels(env, edges[0], edges[-1]))
    else:
        figures.update(loopback_current(env, edges[0], edges[-1]))

    # from the launch of the first compared bit to the capture of the last
    last = edges[(first - offset + compared - 1) // 8]
    t_sup, _, v_vdd, v_vss, _ = read_supply(env["SIGNOFF_DIR"])
    figures.update(bounce_figures(t_sup, v_vdd, v_vss, DATA_START + first * UI, last))
    return figures


def with_aperture(figures, aperture_s):
    """Sampling offset of each sampler and the worst, the aperture included.

    The loopback timing takes the sampler's falling ckf as the sampling
    instant, while the StrongARM decides one aperture later, which its own
    block bench measures at the same corner. The aperture is added to every
    sampler before the worst is picked, because it moves all four alike.
    """
    figures = dict(figures)
    clock = [figures.pop(f"clock_offset_ui_{k}") for k in range(4)]
    figures["aperture_ps"] = aperture_s * 1e12
    sampling = [offset + aperture_s / UI for offset in clock]
    for k in range(4):
        figures[f"clock_offset_ui_{k}"] = clock[k]
    for k in range(4):
        figures[f"sample_offset_ui_{k}"] = sampling[k]
    figures["sample_offset_ui"] = max(sampling, key=abs)
    return figures


def loopback_current(env, t0, t1):
    """IP supply current over [t0, t1] with the driver off, the idle driver a resistor."""
    run = env["SIGNOFF_DIR"]
    t_sup, drawn, _, _, _ = read_supply(run)
    return {"supply_ma": txmeas.time_average(t_sup, drawn, t0, t1) * 1e3,
            "replica_ua": replica_ua(run, t0, t1)}


def loopback_levels(env, t0, t1):
    """Pad levels and IP supply current over [t0, t1] in near loopback."""
    run = env["SIGNOFF_DIR"]
    t, (vp, vn) = txmeas.read_wrdata(os.path.join(run, "pads.txt"), 2)
    t_sup, drawn, _, _, _ = read_supply(run)
    return {"pad_p_v": txmeas.time_average(t, vp, t0, t1),
            "pad_n_v": txmeas.time_average(t, vn, t0, t1),
            "pad_diff_mv": txmeas.time_average(t, vp - vn, t0, t1) * 1e3,
            "supply_ma": txmeas.time_average(t_sup, drawn, t0, t1) * 1e3,
            "replica_ua": replica_ua(run, t0, t1)}


def loopback_timing(env):
    """Clock offset of each sampler, tx_lbdes re-latch margins and word margins."""
    half = env["vdd"] / 2
    t, waves = txmeas.read_wrdata(os.path.join(env["SIGNOFF_DIR"], "lbtiming.txt"),
                                  len(LOOPBACK_PROBES))
    route, ck2g = waves[0], waves[1]
    firing, outputs = waves[2:6], waves[6:10]
    relatch, words = waves[10:12], waves[12:20]
    settled = DATA_START + 1e-9

    def edges(wave, direction=0):
        found = [c for c, d in txmeas.crossings(t, wave, half)
                 if c > settled and (direction == 0 or d == direction)]
        return np.array(found)

    data = edges(route)
    offsets = [txmeas.sample_offset(data, edges(firing[k], FIRE), UI) for k in range(4)]

    setups, holds = [], []
    for k in range(4):
        setup, hold = txmeas.timing_window(edges(outputs[k]), edges(relatch[RELATCH_CLOCK[k]], +1))
        setups.append(setup)
        holds.append(hold)

    word_setups, word_holds = [], []
    clock = edges(ck2g, +1)
    for k in range(8):
        setup, hold = txmeas.timing_window(edges(words[k]), clock)
        word_setups.append(setup)
        word_holds.append(hold)

    figures = {f"clock_offset_ui_{k}": offsets[k] for k in range(4)}
    return {**figures,
            "lbdes_setup_ps": min(setups) * 1e12, "lbdes_hold_ps": min(holds) * 1e12,
            "word_setup_ps": min(word_setups) * 1e12, "word_hold_ps": min(word_holds) * 1e12}


# ------------------------------------------------------------------------------
# Model step
# ------------------------------------------------------------------------------

def model_step(env, skew=0.0):
    """Block runs, model parameters, and the logic on the model at this corner.

    Returns the model's figures (codes chosen by the logic and the FIR search
    among them) and the CPU seconds spent. skew delays one phase in the clock
    deck behind the model (modelparams.SKEWED_PHASE).
    """
    folder = os.path.join(env["SIGNOFF_DIR"], "model")
    params, params_figures = modelparams.write_params(folder, environ=os.environ, skew=skew)
    binary, build_cpu = model.build(folder)
    figures = model.run_model(folder, params, binary, forced_taps())
    figures.pop("samples")
    figures.pop("eyes")
    figures.update(params_figures)
    figures["build_cpu_s"] = build_cpu
    cpu = params_figures["params_cpu_s"] + build_cpu + figures["model_cpu_s"]
    return figures, cpu


def forced_taps():
    """Taps from LANE_TAPS ("pre post swing") in place of the FIR search, or None.

    For design work on a setting that the search does not choose. Sign-off
    never sets it.
    """
    value = os.environ.get(TAPS_VARIABLE)
    if value is None:
        return None
    try:
        taps = tuple(int(word) for word in value.split())
        codemap.select_bits(*taps)
    except (TypeError, ValueError):
        raise BenchError(f"{TAPS_VARIABLE} must name an applied setting as 'pre post swing', "
                         f"got '{value}'") from None
    print(f"lane bench: taps {taps} from {TAPS_VARIABLE}, no FIR search", file=sys.stderr)
    return taps


def forced_skew():
    """Delay in s of one phase from LANE_SKEW_PS, or 0.

    For design work on the cost of phase skew. Sign-off never sets it.
    """
    value = os.environ.get(SKEW_VARIABLE)
    if value is None:
        return 0.0
    try:
        skew_ps = float(value)
    except ValueError:
        raise BenchError(f"{SKEW_VARIABLE} must be a delay in ps, got '{value}'") from None
    if not SKEW_RANGE_PS[0] <= skew_ps <= SKEW_RANGE_PS[1]:
        raise BenchError(f"{SKEW_VARIABLE} of {skew_ps:g} ps lies outside {SKEW_RANGE_PS[0]:g} "
                         f"to {SKEW_RANGE_PS[1]:g} ps")
    print(f"lane bench: ck{90 * modelparams.SKEWED_PHASE} delayed by {skew_ps:g} ps from "
          f"{SKEW_VARIABLE}", file=sys.stderr)
    return skew_ps * 1e-12


def model_codes(figures):
    return {name: int(figures[name]) for name in ("pre", "post", "swing", "zcode_pu", "zcode_pd")}


def driver_at_codes(env, codes):
    """Zout, de-emphasis and return loss of the transistor driver at the codes."""
    folder = os.path.join(env["SIGNOFF_DIR"], "driver")
    os.makedirs(folder, exist_ok=True)
    measured = driver.zout_and_deemphasis(env, folder, codes["pre"], codes["post"],
                                          codes["swing"], codes["zcode_pu"], codes["zcode_pd"])
    loss = driver.return_loss_db(env, os.path.join(folder, "ac"), codes["zcode_pu"],
                                 codes["zcode_pd"])
    zout = [measured[f"zout_{pad}_{side}_ohm"] for pad in ("padp", "padn")
            for side in ("up", "down")]
    slopes = [measured[f"slope_{pad}_{side}_ohm"] for pad in ("padp", "padn")
              for side in ("up", "down")]
    figures = {
        "zout_ohm": zout,
        "zout_slope_ohm": slopes,
        "deemph_range_db": measured["deemph_range_db"],
        "deemph_step_db": measured["deemph_step_db"],
        "deemph_db": measured["deemph_db"],
        "idle_diff_mv": measured["idle_diff_v"] * 1e3,
        "idle_current_ma": measured["idle_current_a"] * 1e3,
        "return_loss_db": loss["return_loss_db"],
    }
    return figures, measured["cpu_s"] + loss["cpu_s"]


def eye_with_jitter(env, pulse, skew=0.0):
    """Statistical eye of the model's pulse with the transmitter's jitter.

    The jitter deck of tx_ckbuf and tx_mux41 runs at this corner at 47% and
    53% phase duty, with one phase delayed by skew. Returns the figures and
    the CPU seconds of the deck and of the eye.
    """
    folder = os.path.join(env["SIGNOFF_DIR"], "jitter")
    values = modelparams.corner(folder, environ=os.environ)
    figures, terms, deck_cpu = jitter.measure(values, folder, skew)
    start = time.process_time()
    figures.update(stateye.figures(*pulse, terms))
    return figures, deck_cpu + time.process_time() - start


def eye_agreement_pct(model_mv, transistor_mv):
    """Model against transistor far-eye height, in percent of the transistor's."""
    if transistor_mv <= 0:
        raise BenchError(f"the transistor far eye is closed ({transistor_mv:.1f} mV), "
                         "so no agreement can be taken")
    return abs(model_mv - transistor_mv) / transistor_mv * 100.0


def print_figures(figures):
    """One line a value; a list prints every value under its name."""
    for name, value in figures.items():
        for item in (value if isinstance(value, list) else [value]):
            print(f"{name} = {item:.6g}")


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------

def main(argv):
    if len(argv) != 2 or argv[1] not in ("model", "lane", "loopback"):
        fail("usage: lane.py model|lane|loopback")
    mode = argv[1]
    kitcells.require_kit()
    figures = {}
    try:
        env = environment()
        if os.environ.get(channel.CHANNEL_VARIABLE) is not None:
            print(f"lane bench: channel {channel.channel_in_use()} from "
                  f"{channel.CHANNEL_VARIABLE}", file=sys.stderr)
        cpu = 0.0
        skew = forced_skew() if mode == "model" else 0.0
        if mode in ("model", "lane"):
            model_figures, model_cpu = model_step(env, skew)
            codes = model_codes(model_figures)
            cpu += model_cpu
        else:
            codes = dict(LOOPBACK_CODES)

        if mode == "model":
            pulse = model_figures.pop("pulse")
            figures.update(model_figures)
            driver_figures, driver_cpu = driver_at_codes(env, codes)
            figures.update(driver_figures)
            eye_figures, eye_cpu = eye_with_jitter(env, pulse, skew)
            figures.update(eye_figures)
            if skew:
                figures["added_skew_ps"] = skew * 1e12
            figures["rref_ohm"] = RREF_OHM
            figures["termination_ohm"] = TERMINATION_OHM
            figures["cpu_s"] = cpu + driver_cpu + eye_cpu
            print_figures(figures)
            return

        sent = txmeas.prbs7(WORDS * 8)
        with open(os.path.join(env["SIGNOFF_DIR"], "stimulus.txt"), "w") as handle:
            handle.write("".join(str(b) for b in sent) + "\n")
        latency = model_figures["channel_latency_ps"] * 1e-12 if mode == "lane" else None
        kind = deck_kind(mode, env["driver_on"])
        idle, idle_buses, op_cpu = {}, {}, 0.0
        if "Xsst" in LEFT_OUT[kind]:
            idle, idle_buses, op_cpu = idle_driver(env, codes)
        text, stop = deck(env, mode, sent, codes, latency, idle.get("idle_ohm"))
        deck_cpu = simulate(env, text, kind)
        cpu += deck_cpu
        still_from, still_to = DATA_START + PREAMBLE * UI, stop - UI
        if mode == "lane":
            figures = analyse_lane(env, sent, stop)
            levels = still_levels(env["SIGNOFF_DIR"], "lbidle.txt", LANE_IDLE_NETS, env["vdd"],
                                  still_from, still_to)
            leakage, leakage_cpu = lane_leakage(env, levels)
            op_cpu += leakage_cpu
            figures = with_leakage(figures, leakage, env["vdd"])
            figures["channel_latency_ps"] = model_figures["channel_latency_ps"]
            figures["model_far_eye_mv"] = model_figures["far_eye_mv"]
            figures["eye_agree_pct"] = eye_agreement_pct(model_figures["far_eye_mv"],
                                                         figures["far_eye_mv"])
        else:
            figures = analyse_loopback(env, sent)
            if kind == "loopback":
                held = still_levels(env["SIGNOFF_DIR"], "buses.txt", IDLE_BUSES, env["vdd"],
                                    still_from, still_to)
                check_idle_buses(held, idle_buses, env["vdd"])
                figures.update(idle)
            mean, _, _, aperture_cpu = aperture.aperture_offset_s(
                env, os.path.join(env["SIGNOFF_DIR"], "aperture"))
            figures = with_aperture(figures, mean)
            cpu += aperture_cpu
        cpu += op_cpu
        for name in ("pre", "post", "swing", "zcode_pu", "zcode_pd"):
            figures[name] = codes[name]
        top = [env["SIGNOFF_NETLIST"], os.path.join(env["SIGNOFF_DIR"], DERIVED_TOP)]
        figures["instances"] = instance_count(top)
        figures["transistors"] = transistor_count(top, os.path.join(env["SIGNOFF_DIR"], "kitcells.sp"),
                                                  text)
        figures["simulated_ui"] = stop / UI
        figures["op_cpu_s"] = op_cpu
        figures["cpu_s"] = cpu
        figures["cpu_s_per_bit"] = deck_cpu / (stop / UI)
    except (BenchError, aperture.BenchError, spicerun.SpiceError, txmeas.MeasureError,
            kitcells.KitError, modelparams.ParamsError, model.ModelError, driver.DriverError,
            channel.SimulationError, jitter.JitterError, stateye.EyeError, ValueError,
            OSError) as error:
        fail(str(error))
    print_figures(figures)


if __name__ == "__main__":
    main(sys.argv)
