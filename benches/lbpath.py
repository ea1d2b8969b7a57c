#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# lbpath.py         loopback return path and loopback start testbench
# ------------------------------------------------------------------------------
"""PRBS7 from the main mux through the pre-driver tap, tx_lbbuf, four
tx_lbsamp and tx_lbdes, captured on ck2g, for two lb_en starts in one run,
the second one 4 GHz cycle later against ck2g than the first.

Usage: python3 benches/lbpath.py [--corner tt|ss|ff] [--wl 1|2] [--dir DIR]
"""

import argparse
import os
import sys

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
sys.path.insert(0, HERE)
import codemap  # noqa: E402
import kitcells  # noqa: E402
import netlist  # noqa: E402
import sources  # noqa: E402
import spicerun  # noqa: E402
import txmeas  # noqa: E402

# ------------------------------------------------------------------------------
# Timing
# ------------------------------------------------------------------------------

UI        = 62.5e-12
PERIOD    = 4 * UI
WORD      = 8 * UI
T0        = 100e-12      # first ck0 source edge, 50 ps after the supply ramp
EDGE      = 15e-12
RST_OFF   = T0 + 190e-12 # rst_n released clear of both ck0 edges
# The first lb_en rise comes just after rst_n, which keeps the relation to
# ck2g that the second start is offset from. The first ck2g rise after it is
# the divider's first, 16 ps late at tt, and falls in an ignored word.
EN_FIRST  = T0 + 200e-12
# The logic's checker ignores its first two 32-bit words at lb after lb_en
# rises. The bench leaves out only three ck2g words, because the first bit of
# the third one can enter its mux window 27 ps after lb_en, before the route
# enable has opened (152 to 215 ps at tt).
IGNORED   = 3            # ck2g words left out after lb_en
COMPARED  = 8            # words compared after each start
CAPTURE   = 150e-12      # ck2g edge to the sampled capture flop output

# ck2g rises about 120 ps after EN_FIRST + PERIOD at tt. A start's window
# closes after its last compared word has been captured; a corner whose ck2g
# comes more than EDGE_WAIT after that phase fails with too few words.
EDGE_WAIT = 250e-12
WINDOW    = EDGE_WAIT + (IGNORED + COMPARED - 1) * WORD + CAPTURE + 50e-12

# Both starts share one run. lb_en falls when the first start's window closes
# and stays low for at least OFF_TIME, which stops every sampler clock and
# leaves tx_lbdes holding its last word, as the end of a loopback test would.
# It rises again a whole number of ck2g cycles plus one 4 GHz cycle after the
# first rise, so the second start meets ck2g one 4 GHz cycle later in phase.
OFF_TIME  = WORD
EN_CYCLES = int(np.ceil((WINDOW + OFF_TIME) / WORD - 1e-9))
EN_RISES  = (EN_FIRST, EN_FIRST + PERIOD + EN_CYCLES * WORD)
EN_FALL   = EN_FIRST + PERIOD + WINDOW
ENDS      = (EN_FALL, EN_RISES[1] + WINDOW)
TSTOP     = ENDS[-1]
TIMEOUT   = 1800

# Maximum time step by process card. At ff the fastest nodes and latch loops
# of the deck resolve within 2.4 to 4.7 ps, and with 5 ps steps and these
# breakpoint-free sources the fast deck stopped at a different place in every
# trial (design notes, section 23), so ff keeps 2.5 ps.
MAX_STEP  = {"tt": 5e-12, "ss": 5e-12, "ff": 2.5e-12}

# The steps sum to a time a few ulp short of TSTOP, and ngspice then tries a
# last step of about 1e-22 s, on which no Newton iteration converges. A
# source corner END_STEP before the end forces a breakpoint there, so the
# last steps are fractions of END_STEP; its other corner lies past the end.
END_STEP  = 2e-12

FIRE      = -1           # the pmos StrongARM fires on the falling ckf
LATENCY   = range(0, 96) # bits from the mux input lanes to the captured word

# Codes of the select trees that load main_d; the driver is off.
SELECT = codemap.select_bits(1, 20, 0)

BLOCKS   = ("tx_lbbuf", "tx_lbsamp", "tx_lbdes")
UPSTREAM = ("tx_predrv", "tx_mux41", "tx_ser84")
CLOCKS   = "tx_ckbuf"
KIT      = ("INVx2_ASAP7_75t_R", "DFFHQNx1_ASAP7_75t_R")


class BenchError(Exception):
    pass


# ------------------------------------------------------------------------------
# Netlist helpers
# ------------------------------------------------------------------------------

def subckt_ports(path, name):
    """Port names of subcircuit name in the netlist at path, or None."""
    with open(path) as handle:
        joined = handle.read().replace("\n+", " ")
    for line in joined.splitlines():
        words = line.split()
        if len(words) > 1 and words[0].lower() == ".subckt" and words[1] == name:
            return [w for w in words[2:] if "=" not in w]
    return None


def top_uses(cell, top=os.path.join(ROOT, "circuits", "tx_top.sp")):
    """True when tx_top places cell, so the bench places it the same way."""
    if not os.path.isfile(top):
        raise BenchError(f"missing {top}")
    with open(top) as handle:
        joined = handle.read().replace("\n+", " ")
    for line in joined.splitlines():
        words = [w for w in line.split() if "=" not in w]
        if words and words[0][:1] in "Xx" and words[-1] == cell:
            return True
    return False


def by_name(name, ports, nets):
    """Instance line that connects every port to the net of the same name."""
    missing = [port for port in ports if port not in nets]
    if missing:
        raise BenchError(f"{name}: no net for ports {missing}")
    return f"{name} " + " ".join(nets[port] for port in ports)


# ------------------------------------------------------------------------------
# Stimulus
# ------------------------------------------------------------------------------

def pwl_bits(bits, start, vdd, invert):
    """(time, volts) points of an NRZ stream whose bit j starts at start + j*UI."""
    high, low = (0.0, vdd) if invert else (vdd, 0.0)
    level = [high if b else low for b in bits]
    points = [(0.0, level[0])]
    for j in range(1, len(bits)):
        if start + j * UI + EDGE >= TSTOP:
            break
        if bits[j] != bits[j - 1]:
            edge = start + j * UI
            points.append((edge - EDGE / 2, level[j - 1]))
            points.append((edge + EDGE / 2, level[j]))
    return points


def step_pwl(changes, vdd):
    """Level changes starting at each time of `changes`, the first one a
    rise, written for a source that feeds a kit inverter (so inverted)."""
    level = vdd
    points = [f"0 {level:g}"]
    for at in changes:
        points.append(f"{at * 1e12:.3f}p {level:g}")
        level = vdd - level
        points.append(f"{(at + EDGE) * 1e12:.3f}p {level:g}")
    return "pwl(" + " ".join(points) + ")"


def source(name, net, line):
    """Bench source through 100 ohm into a kit inverter that drives `net`;
    line is the source element that drives node {name}_src."""
    return (f"{line}\n"
            f"R{name} {name}_src {name}_in 100\n"
            + kitcells.instance(name, "INVx2_ASAP7_75t_R",
                                {"A": f"{name}_in", "Y": net, "VDD": "vdd", "VSS": "vss"})
            + "\n")


def clock(name, net, rise, vdd):
    # the kit inverter flips the source, so the source falls where net rises;
    # a B source without breakpoints, with the 10 to 90% edge of a linear EDGE
    return source(name, net, sources.clock(name, f"{name}_src", rise, PERIOD, vdd, 0.8 * EDGE))


def lane_bits(bits, lane):
    """Lane k holds bit 4n+k for one 4 GHz cycle, two UI before its window."""
    levels = []
    for n in range(len(bits) // 4):
        levels += [bits[4 * n + lane]] * 4
    return levels


# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------

PROBES = (["lb_en", "ck2g", "lbin", "lb_tap"]
          + [f"q{k}" for k in range(4)] + [f"ckd{k}" for k in range(4)]
          + [f"xs{k}.ckf" for k in range(4)] + ["xdes.c1", "xdes.c3"]
          + [f"lb{k}" for k in range(8)] + [f"qn{k}" for k in range(8)])

# q0 and q1 are re-latched on the delayed cks270 (c3), q2 and q3 taken on c1
RELATCH = {0: "xdes.c3", 1: "xdes.c3", 2: "xdes.c1", 3: "xdes.c1"}

PHASES = ("ck0", "ck90", "ck180", "ck270")
COMPLEMENTS = ("ckc0", "ckc90", "ckc180", "ckc270")
SAMPLER_PHASES = ("cks0", "cks90", "cks180", "cks270")


def max_step(corner):
    """Maximum time step of the deck at this corner's process card."""
    try:
        return MAX_STEP[corner["process"]]
    except KeyError:
        raise BenchError(f"no time step for process {corner['process']!r}") from None


def deck(corner, bits, data_file, ckbuf_ports=None):
    vdd = corner["vdd"]
    text = [f"* lbpath {corner['name']} wl={corner['wl']:g} lb_en rises at "
            + " and ".join(f"{at * 1e12:.0f}" for at in EN_RISES) + " ps"]
    text += corner["header"]
    if corner["netlist"] is None:
        blocks = BLOCKS + UPSTREAM + ((CLOCKS,) if ckbuf_ports else ())
        text += [f".include {os.path.join(ROOT, 'circuits', block + '.sp')}" for block in blocks]
    text.append(".include kitcells.sp")

    # the supply ramps from zero because the latch loops give no DC solution
    text.append("Vdd vdd 0 pwl(0 0 50p {vdd})\nVss vss 0 0")
    text.append(f"Vend end 0 pwl(0 0 {(TSTOP - END_STEP) * 1e12:.3f}p 0 "
                f"{(TSTOP + END_STEP) * 1e12:.3f}p 0)\n"
                "Rend end 0 1k\n")

    text.append("* clock phases")
    for k, name in enumerate(PHASES):
        text.append(clock(name, name, T0 + k * UI, vdd))
    for k, name in enumerate(SAMPLER_PHASES):
        text.append(clock(name, name, T0 + k * UI + UI / 2, vdd))
    if ckbuf_ports:
        nets = {port: port for port in ckbuf_ports}
        text.append(by_name("Xckbuf", ckbuf_ports, nets) + f" {CLOCKS}\n")
        mux_phases = " ".join(f"ckb{p}" for p in (0, 90, 180, 270))
        sampler_phases = [f"cksb{p}" for p in (0, 90, 180, 270)]
    else:
        # the complements come from the bench, half a period after each phase
        for k, name in enumerate(COMPLEMENTS):
            text.append(clock(name, name, T0 + k * UI + PERIOD / 2, vdd))
        mux_phases = " ".join(PHASES)
        sampler_phases = list(SAMPLER_PHASES)
    complements = " ".join(COMPLEMENTS)

    text.append("* controls")
    text.append(source("rst", "rst_n", f"Vrst rst_src 0 {step_pwl([RST_OFF - EDGE / 2], vdd)}"))
    changes = [EN_RISES[0] - EDGE / 2, EN_FALL, EN_RISES[1] - EDGE / 2]
    text.append(source("en", "lb_en", f"Ven en_src 0 {step_pwl(changes, vdd)}"))
    text.append("Vvref vref_src 0 {vdd/2}\nRvref vref_src vref 1k\nCvref vref 0 100f")
    for index, level in enumerate(SELECT):
        text.append(f"Vsel{index} sel{index}_src 0 {level * vdd:.4f}\n"
                    f"Rsel{index} sel{index}_src sel{index} 1k")
    text.append("Vdrv drv_en_src 0 0\nRdrv drv_en_src drv_en 1k\n")

    # the nets that tx_top takes as inputs carry their wire load there
    loaded = (list(PHASES) + list(SAMPLER_PHASES) + ["rst_n", "lb_en", "drv_en", "vref"]
              + [f"sel{index}" for index in range(len(SELECT))] + [f"lane{k}" for k in range(4)]
              + ([] if ckbuf_ports else list(COMPLEMENTS)))
    text.append("* wire load of the bench-driven nets")
    text += [f"Cw_{net} {net} vss {{0.15f*wl*cscale}}" for net in loaded]
    text.append("")

    text.append("* main mux lanes, bit 4n+k of the stream on lane k")
    for k in range(4):
        start = T0 + k * UI - 2 * UI
        wave = pwl_bits(lane_bits(bits, k), start, vdd, True)
        text.append(source(f"lane{k}", f"lane{k}", sources.bits(f"lane{k}", f"lane{k}_src",
                                                                 wave, TSTOP)))

    # tx_ser84 gives ck2g and, with its data idle, the static pre and post lanes
    text.append("* serializer and muxes wired as in tx_top")
    text.append(f"Xser vss vss vss vss vss vss vss vss {mux_phases} rst_n\n"
                "+ lane_pre0 lane_pre1 lane_pre2 lane_pre3 main0 main1 main2 main3\n"
                "+ lane_post0 lane_post1 lane_post2 lane_post3 ck2g vdd vss tx_ser84")
    text.append(f"Xmain lane0 lane1 lane2 lane3 {mux_phases} {complements} main mainb vdd vss tx_mux41")
    text.append(f"Xpre  lane_pre1 lane_pre2 lane_pre3 lane_pre0 {mux_phases} {complements} pre preb vdd vss "
                "tx_mux41")
    text.append(f"Xpost lane_post3 lane_post0 lane_post1 lane_post2 {mux_phases} {complements} post postb "
                "vdd vss tx_mux41\n")

    text.append("* pre-driver with the driver off, and the loopback path")
    text.append("Xpredrv pre preb main mainb post postb\n"
                "+ " + " ".join(f"sel{i}" for i in range(24)) + "\n"
                "+ drv_en lb_en lb_tap\n"
                "+ " + " ".join(f"gp{i}" for i in range(12)) + "\n"
                "+ " + " ".join(f"gn{i}" for i in range(12)) + "\n"
                "+ vdd vss tx_predrv")
    text.append("Xbuf lb_tap lb_en lbin vdd vss tx_lbbuf")
    for k in range(4):
        text.append(f"Xs{k} lbin vref {sampler_phases[k]} lb_en q{k} ckd{k} vdd vss tx_lbsamp")
    text.append("Xdes q0 q1 q2 q3 ckd0 ckd1 ckd2 ckd3 rst_n ck2g\n"
                "+ lb0 lb1 lb2 lb3 lb4 lb5 lb6 lb7 vdd vss tx_lbdes\n")

    text.append("* word capture on ck2g, standing in for the logic's input registers")
    for k in range(8):
        text.append(kitcells.instance(f"cap{k}", "DFFHQNx1_ASAP7_75t_R",
                                      {"CLK": "ck2g", "D": f"lb{k}", "QN": f"qn{k}",
                                       "VDD": "vdd", "VSS": "vss"}))

    vectors = " ".join(f"v({p})" for p in PROBES)
    text.append(f"""
.save {vectors}
.options klu
.control
set numdgt=15
tran 0.5p {TSTOP * 1e9:.4f}n 0 {max_step(corner) * 1e12:.1f}p
wrdata {data_file} {vectors}
quit
.endc
.end
""")
    return "\n".join(text)


def count_instances():
    """Devices, R and C of the three loopback blocks, flattened, m counted once."""
    try:
        return {block: netlist.instance_count(os.path.join(ROOT, "circuits", block + ".sp"), block)
                for block in BLOCKS}
    except netlist.NetlistError as error:
        raise BenchError(str(error)) from None


# ------------------------------------------------------------------------------
# Waveforms
# ------------------------------------------------------------------------------

def load(path):
    t, columns = txmeas.read_wrdata(path, len(PROBES))
    if t.size < 100:
        raise BenchError(f"waveform file too short: {path}")
    waves = dict(zip(PROBES, columns))
    waves["time"] = t
    return waves


def edges(t, wave, level, direction=0):
    """Crossing times of level as an array, in one direction or both."""
    return np.array([time for time, sense in txmeas.crossings(t, wave, level)
                     if direction == 0 or sense == direction])


# ------------------------------------------------------------------------------
# Word check
# ------------------------------------------------------------------------------

def captured_words(waves, vdd, lb_en_at, ignored=IGNORED, least=COMPARED, until=None):
    """Words taken on ck2g after lb_en rises, the first `ignored` left out.

    Only words whose capture output has settled before `until` (the end of
    the run when None) are taken. Returns (slots, words, unknown): the ck2g
    slot of each word (edge time over one UI from T0, rounded), an (n, 8)
    array of lb0..lb7 and the count of capture outputs that sat between 20
    and 80% of vdd.
    """
    t = waves["time"]
    until = t[-1] if until is None else min(until, t[-1])
    clock = edges(t, waves["ck2g"], vdd / 2, +1)
    clock = clock[(clock > lb_en_at) & (clock + CAPTURE < until)]
    clock = clock[ignored:]
    if len(clock) < least:
        raise BenchError(f"only {len(clock)} ck2g edges to compare after lb_en")
    words, unknown = [], 0
    for edge in clock:
        levels = np.array([txmeas.sample(t, waves[f"qn{k}"], [edge + CAPTURE])[0]
                           for k in range(8)])
        unknown += int(np.count_nonzero((levels > 0.2 * vdd) & (levels < 0.8 * vdd)))
        words.append((levels < vdd / 2).astype(np.uint8))
    slots = np.rint((clock - T0) / UI).astype(int)
    return slots, np.array(words), unknown


def word_errors(bits, slots, words, latency):
    """Bit errors of the words against the stream at one latency in bits,
    and the count of bits compared.

    The word taken in ck2g slot s holds stream bits s - latency to
    s - latency + 7, lb0 first. Bits that fall before the stream's first bit
    or after its last are not compared.
    """
    bits = np.asarray(bits)
    errors = compared = 0
    for slot, word in zip(slots, words):
        first = slot - latency
        low, high = max(first, 0), min(first + 8, bits.size)
        if high <= low:
            continue
        errors += int(np.count_nonzero(bits[low:high] != word[low - first:high - first]))
        compared += high - low
    return errors, compared


def best_latency(bits, slots, words):
    """Latency with the most matching bits, and its errors; ties go to the
    smallest. A latency that pushes words out of the stream matches fewer."""
    found = []
    for latency in LATENCY:
        errors, compared = word_errors(bits, slots, words, latency)
        if compared:
            found.append((errors - compared, latency, errors))
    if not found:
        raise BenchError("no latency fits the captured words into the stream")
    _, latency, errors = min(found)
    return latency, errors


def first_good_bit(bits, slots, words, latency):
    """Stream index of the first bit after which every captured bit is right.

    The first word after the first lb_en rise can reach back before the
    stream's first bit, where the lanes hold that bit's level, so only
    stream bits are judged.
    """
    good = max(slots[0] - latency, 0)
    for slot, word in zip(slots, words):
        start = slot - latency
        skip = max(-start, 0)
        if skip >= 8:
            continue
        wrong = np.flatnonzero(np.asarray(bits[start + skip:start + 8]) != word[skip:])
        if wrong.size:
            good = start + skip + int(wrong[-1]) + 1
    return good


def check_starts(bits, starts):
    """Compare every start at the latency of the first one.

    starts holds (slots, words, unknown) for each start. A start whose own best
    latency differs from the first start's has slipped, and its errors are
    counted at the first start's latency all the same. start_bits is the
    smaller count of stream bits compared in one start.
    """
    reference, _ = best_latency(bits, starts[0][0], starts[0][1])
    figures = {"start_slips": 0, "start_errors": 0}
    compared = []
    for number, (slots, words, unknown) in enumerate(starts, 1):
        latency, _ = best_latency(bits, slots, words)
        errors, count = word_errors(bits, slots, words, reference)
        if not count:
            raise BenchError(f"start {number} compares no bit of the stream")
        figures[f"latency_bits_{number}"] = latency
        figures[f"lb_bits_{number}"] = count
        figures[f"lb_errors_{number}"] = errors + unknown
        figures["start_slips"] += int(latency != reference)
        figures["start_errors"] += errors + unknown
        compared.append(count)
    figures["start_bits"] = min(compared)
    return figures


# ------------------------------------------------------------------------------
# Timing measures
# ------------------------------------------------------------------------------

def window(data_edges, clock_edges):
    try:
        return txmeas.timing_window(data_edges, clock_edges)
    except txmeas.MeasureError as error:
        raise BenchError(str(error)) from None


def timing(waves, vdd, settled, until=None):
    """Clock offset of each sampler, the aperture not added, and the tx_lbdes
    re-latch and word margins between settled and until (the end of the run
    when None)."""
    t = waves["time"]
    until = t[-1] if until is None else min(until, t[-1])
    half = vdd / 2
    result = {}

    def between(wave, start, direction=0):
        found = edges(t, wave, half, direction)
        return found[(found > start) & (found < until)]

    data = between(waves["lbin"], settled - UI)
    offsets = []
    for k in range(4):
        clocks = between(waves[f"xs{k}.ckf"], settled, FIRE)
        clocks = clocks[clocks < until - UI]
        if len(clocks) < 8:
            raise BenchError(f"sampler {k} clock has too few edges")
        try:
            offset = txmeas.sample_offset(data, clocks, UI)
        except txmeas.MeasureError as error:
            raise BenchError(f"sampler {k}: {error}") from None
        result[f"clock_offset_ui_{k}"] = offset
        offsets.append(offset)
    result["clock_offset_ui"] = max(offsets, key=abs)

    setups, holds = [], []
    for k in range(4):
        setup, hold = window(between(waves[f"q{k}"], settled),
                             between(waves[RELATCH[k]], settled - PERIOD, +1))
        setups.append(setup)
        holds.append(hold)
    result["lbdes_setup_ps"] = min(setups) * 1e12
    result["lbdes_hold_ps"] = min(holds) * 1e12

    ck2g = between(waves["ck2g"], settled - WORD, +1)
    setups, holds = [], []
    for k in range(8):
        setup, hold = window(between(waves[f"lb{k}"], settled), ck2g)
        setups.append(setup)
        holds.append(hold)
    result["word_setup_ps"] = min(setups) * 1e12
    result["word_hold_ps"] = min(holds) * 1e12
    return result


def worst_timing(results):
    """Worst of each timing figure over the starts."""
    worst = {}
    for key in results[0]:
        values = [result[key] for result in results]
        if key.startswith("clock_offset"):
            worst[key] = max(values, key=abs)
        else:
            worst[key] = min(values)
    return worst


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------

def run(corner, folder, use_ckbuf):
    bits = txmeas.prbs7(int(TSTOP / UI) + 8)

    ckbuf_ports = None
    if use_ckbuf:
        source_file = corner["netlist"] or os.path.join(ROOT, "circuits", CLOCKS + ".sp")
        if not os.path.isfile(source_file):
            raise BenchError(f"missing {source_file}")
        ckbuf_ports = subckt_ports(source_file, CLOCKS)
        if ckbuf_ports is None:
            raise BenchError(f"{CLOCKS} is placed in tx_top but not defined in {source_file}")
    for block in BLOCKS + UPSTREAM:
        if corner["netlist"] is None:
            path = os.path.join(ROOT, "circuits", block + ".sp")
        else:
            path = corner["netlist"]
        if subckt_ports(path, block) is None:
            raise BenchError(f"{block} is not defined in {path}")

    os.makedirs(folder, exist_ok=True)
    spicerun.write_spiceinit(folder)
    with open(os.path.join(folder, "kitcells.sp"), "w") as handle:
        handle.write(kitcells.extract(KIT))

    if os.path.exists(os.path.join(folder, "wave.txt")):
        os.remove(os.path.join(folder, "wave.txt"))
    with open(os.path.join(folder, "lbpath.sp"), "w") as handle:
        handle.write(deck(corner, bits, "wave.txt", ckbuf_ports))
    try:
        cpu = spicerun.run(folder, "lbpath.sp", TIMEOUT)
    except spicerun.SpiceError as error:
        raise BenchError(str(error)) from None

    waves = load(os.path.join(folder, "wave.txt"))
    t, vdd = waves["time"], corner["vdd"]
    rises = edges(t, waves["lb_en"], vdd / 2, +1)
    falls = edges(t, waves["lb_en"], vdd / 2, -1)
    if len(rises) != len(EN_RISES) or len(falls) != 1:
        raise BenchError(f"lb_en rises {len(rises)} times and falls {len(falls)} times, "
                         f"expected {len(EN_RISES)} and 1")

    # each start is judged up to the end of its own window, which for the
    # first is where the lb_en source begins to fall
    starts, timings, enables = [], [], []
    for lb_en_at, until in zip(rises, ENDS):
        starts.append(captured_words(waves, vdd, lb_en_at, until=until))
        every = captured_words(waves, vdd, lb_en_at, ignored=0, until=until)
        enables.append((lb_en_at, every[0], every[1]))
        timings.append(timing(waves, vdd, lb_en_at + (IGNORED + 1) * WORD, until))

    figures = check_starts(bits, starts)

    # lb_en to the bench window of the first bit from which every captured bit
    # is right, ignored words included; a diagnostic for the checker's ignore
    for number, (lb_en_at, slots, words) in enumerate(enables, 1):
        good = first_good_bit(bits, slots, words, figures["latency_bits_1"])
        figures[f"settle_ps_{number}"] = (T0 + good * UI - lb_en_at) * 1e12
    figures.update(worst_timing(timings))
    figures.update({f"instances_{block}": count
                    for block, count in count_instances().items()})
    figures["lb_en_off_ps"] = (rises[1] - falls[0]) * 1e12
    figures["simulated_ui"] = TSTOP / UI
    figures["max_step_ps"] = max_step(corner) * 1e12
    figures["cpu_s"] = cpu
    return figures


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--corner", default="tt", help="tt, ss or ff when run by hand")
    parser.add_argument("--wl", type=float, default=1.0)
    parser.add_argument("--dir", default=None, help="run folder when run by hand")
    parser.add_argument("--ckbuf", choices=("auto", "yes", "no"), default="auto",
                        help="place tx_ckbuf in front of the phases (auto: as tx_top does)")
    args = parser.parse_args()
    kitcells.require_kit()

    corner = kitcells.bench_corner(args.corner, args.wl)
    folder = corner["dir"] or args.dir or os.path.join(
        ROOT, "build", "lbpath", f"{corner['name']}_wl{corner['wl']:g}")
    use_ckbuf = top_uses(CLOCKS) if args.ckbuf == "auto" else args.ckbuf == "yes"

    figures = run(corner, folder, use_ckbuf)

    print(f"# corner {corner['name']} ({corner['process']}, {corner['vdd']:g} V, "
          f"{corner['temp']:g} C, wl {corner['wl']:g}), run folder {folder}")
    print("# phases through " + ("tx_ckbuf" if use_ckbuf else "bench kit inverters only")
          + "; tx_ser84, three tx_mux41 and tx_predrv with the driver off")
    for key, value in figures.items():
        if isinstance(value, (int, np.integer)):
            print(f"{key} = {int(value)}")
        else:
            print(f"{key} = {value:.4g}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, kitcells.KitError, txmeas.MeasureError, OSError, ValueError) as error:
        print(f"lbpath failed: {error}", file=sys.stderr)
        sys.exit(1)
