#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# driver.py         pre-driver and SST driver testbench
# ------------------------------------------------------------------------------
import argparse
import math
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import codemap  # noqa: E402
import kitcells  # noqa: E402
import netlist  # noqa: E402
import spicerun  # noqa: E402
import txmeas  # noqa: E402

ROOT     = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CIRCUITS = ("tx_predrv", "tx_sst")

# ------------------------------------------------------------------------------
# Corners and bench constants
# ------------------------------------------------------------------------------
#          process  vdd    temp  rscale  cscale
CORNERS = {
    "tt": ("tt",    0.700,   25,  1.0,    1.0),
    "ss": ("ss",    0.665,  125,  1.2,    1.2),
    "ff": ("ff",    0.735,  -40,  0.8,    0.8),
}
CROSSED = ("SIGNOFF_PROCESS", "SIGNOFF_VDD", "SIGNOFF_TEMP",
           "SIGNOFF_RSCALE", "SIGNOFF_CSCALE", "SIGNOFF_WL")

UI          = 62.5e-12
EDGE        = 15e-12        # source edge of the cursor inputs
STATIC_EDGE = 5e-12         # source edge of selects, codes, enables and forced pads
PAD_LOAD    = 200e-15
TERMINATION = 50.0
CENTRE_TAP  = 10e-12
LB_LOAD     = 0.3e-15
ZSTEP       = 0.010         # forced pad step either side of VDD/2
WINDOW      = 5e-12         # averaging window at the end of a hold
SETTLE_GAP  = 10e-12        # a level must not move over this much of its hold
SETTLE_V    = 0.2e-3        # settled level: volts, or amps with SETTLE_A
SETTLE_A    = 1e-6
SETTLE_REL  = 2e-3
SLOPE_REL   = 2e-4          # tighter for the currents of a slope
MAX_STEP    = 1e-12         # transient step limit of the edge run
DC_STEP     = 2.5e-12       # step limit of the DC-like runs, as in the lane deck
SST_STEP    = 5e-12         # the same for runs of tx_sst alone
TIMEOUT     = 900
RUN_TAIL    = 10e-12
SWEEP_FIRST = 150e-12       # start of the post sweep from zero
SWEEP_HOLD  = 60e-12        # a gate-bus change settles the pads with an 8 ps tail
DATA_HOLD   = 250e-12       # a cursor change moved 0.6 mV in the last 20 ps of 150 at ss, wl 2
IDLE_HOLD   = 250e-12       # drv_enb has a slow edge into fourteen NOR2 gates
ZOUT_FIRST  = 400e-12       # pull-up enables charge slowly from zero, 0.02% in 300 ps at ss, wl 2
ZOUT_TURN   = 350e-12       # padn current still moved 1.7 uA in 10 ps of 250 at ss, wl 2
FORCE_HOLD  = 150e-12       # a forced step still moved 0.02% after 80 ps at ss, wl 2
CODES       = 64
TABLE_FIRST = 500e-12       # every pull-up enable charges from zero
CODE_HOLD   = (60e-12, 60e-12, 80e-12, 150e-12, 220e-12, 350e-12)   # by the bit turned on
DEEMPH_STEP = 1.5           # dB, largest step counted in the range

# Typical tap setting of the lane, for the CLI's de-emphasis at a setting
LANE_SETTING = {"pre": 1, "post": 20, "swing": 0}


class DriverError(Exception):
    pass


# ------------------------------------------------------------------------------
# Corner inputs
# ------------------------------------------------------------------------------
def settings(env):
    """Header, netlist and supply that a corner hands to the bench."""
    for key in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD"):
        if not env.get(key):
            raise DriverError(f"{key} is not set")
    for key in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        if not os.path.isfile(env[key]):
            raise DriverError(f"{key} names a missing file: {env[key]}")
    with open(env["SIGNOFF_NETLIST"]) as handle:
        text = handle.read().lower()
    for name in CIRCUITS:
        if f".subckt {name} " not in text:
            raise DriverError(f"{env['SIGNOFF_NETLIST']} does not define {name}")
    try:
        vdd = float(env["SIGNOFF_VDD"])
    except ValueError:
        raise DriverError(f"SIGNOFF_VDD is not a number: {env['SIGNOFF_VDD']}") from None
    if not 0.3 < vdd < 1.2:
        raise DriverError(f"SIGNOFF_VDD of {vdd} V is not a supply of this kit")
    return os.path.abspath(env["SIGNOFF_HEADER"]), os.path.abspath(env["SIGNOFF_NETLIST"]), vdd


def own_header(process, vdd, temp, rscale, cscale, wl):
    """Header text in the form the sign-off run writes, for the bench's own CLI."""
    if process not in ("tt", "ss", "ff"):
        raise DriverError(f"unknown process '{process}'")
    try:
        root = kitcells.kit_root()
    except kitcells.KitError as error:
        raise DriverError(str(error)) from None
    models = os.path.join(root, "asap7", "models", "ngspice", f"7nm_{process.upper()}.pm")
    if not os.path.isfile(models):
        raise DriverError(f"missing model card {models}")
    return (f".include {models}\n.option seed=1\n.temp {temp}\n.param vdd={vdd}\n"
            f".param rscale={rscale}\n.param cscale={cscale}\n.param wl={wl}\n")


def own_netlist():
    text = []
    for name in CIRCUITS:
        path = os.path.join(ROOT, "circuits", f"{name}.sp")
        if not os.path.isfile(path):
            raise DriverError(f"missing circuits/{name}.sp")
        with open(path) as handle:
            text.append(handle.read())
    return "\n".join(text)


# ------------------------------------------------------------------------------
# Stimulus
# ------------------------------------------------------------------------------
def cursor_levels(vdd, pre=None, main=None, post=None):
    """Source levels of the cursor inputs, which feed inverting stand-ins."""
    levels = {}
    for name, bit in (("pre", pre), ("main", main), ("post", post)):
        if bit is None:
            continue
        levels[f"src_{name}"] = vdd * (1 - bit)
        levels[f"src_{name}b"] = vdd * bit
    return levels


def select_levels(vdd, pre, post, swing):
    try:
        bits = codemap.select_bits(pre, post, swing)
    except ValueError as error:
        raise DriverError(str(error)) from None
    return {f"sel{index}": vdd * bit for index, bit in enumerate(bits)}


def code_levels(vdd, zcode_pu, zcode_pd):
    for code in (zcode_pu, zcode_pd):
        if not (isinstance(code, (int, np.integer)) and 0 <= code < CODES):
            raise DriverError(f"impedance code {code!r} is not 0..63")
    levels = {}
    for bit in range(6):
        levels[f"zcode_pu{bit}"] = vdd * ((zcode_pu >> bit) & 1)
        levels[f"zcode_pd{bit}"] = vdd * ((zcode_pd >> bit) & 1)
    return levels


def schedule(holds, edge=EDGE, static_edge=STATIC_EDGE):
    """PWL points of every source over holds of (duration, {source: volts}).

    A level holds until a later hold changes it. Each change starts with its
    hold and takes edge (static_edge for every source but the cursor inputs).
    Returns the points by source and the end of each hold.
    """
    points, level, ends = {}, {}, []
    now = 0.0
    for duration, changes in holds:
        longest = 0.0
        for name, value in changes.items():
            if name not in level:
                if now > 0:
                    raise DriverError(f"source {name} first appears after the start")
                points[name] = [(0.0, value)]
            elif value != level[name]:
                ramp = edge if name.startswith("src_") else static_edge
                points[name] += [(now, level[name]), (now + ramp, value)]
                longest = max(longest, ramp)
            level[name] = value
        if duration <= longest + WINDOW + SETTLE_GAP:
            raise DriverError(f"hold of {duration:.3g} s is too short to settle and measure")
        now += duration
        ends.append(now)
    return points, ends


def pwl_lines(points):
    lines = []
    for name, pairs in points.items():
        if len(pairs) == 1:
            lines.append(f"V{name} {name} 0 {pairs[0][1]:.5f}")
            continue
        text = [f"{t:.5e} {v:.5f}" for t, v in pairs]
        rows = [" ".join(text[index:index + 6]) for index in range(0, len(text), 6)]
        lines.append(f"V{name} {name} 0 PWL(" + "\n+ ".join(rows) + ")")
    return lines


# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------
STAND_IN = [
    "* mux output stand-in, the 4-fin output inverter of tx_mux41",
    ".subckt drvtb_inv a y vdd vss",
    "Np y a vdd vdd pmos_slvt l=20n nfin=4 asej=2.92e-15 adej=2.92e-15 psej=216n pdej=216n",
    "Nn y a vss vss nmos_slvt l=20n nfin=4 asej=2.92e-15 adej=2.92e-15 psej=216n pdej=216n",
    ".ends drvtb_inv",
]


def names(prefix, count):
    return " ".join(f"{prefix}{index}" for index in range(count))


def deck(title, header, netlist, vdd, blocks, points, load, control):
    """Deck text shared by the sign-off benches and the CLI."""
    lines = [f"* kurbel-tx driver testbench, {title}",
             f".include {header}",
             f".include {netlist}",
             ""]
    lines += STAND_IN
    lines += ["", "Vdd vdd 0 {vdd}", "Vss vss 0 0", "", "* stimulus"]
    lines += pwl_lines(points)
    lines += ["", "* blocks"]
    if blocks == "full":
        for net in ("pre", "preb", "main", "mainb", "post", "postb"):
            lines.append(f"Xs_{net} src_{net} {net} vdd vss drvtb_inv")
        lines.append(f"Xpre pre preb main mainb post postb {names('sel', 24)} drv_en lb_en lb_tap "
                     f"{names('gp', 12)} {names('gn', 12)} vdd vss tx_predrv")
        lines.append(f"Clb lb_tap 0 {LB_LOAD:.3g}")
    lines.append(f"Xsst {names('gp', 12)} {names('gn', 12)} {names('zcode_pu', 6)} "
                 f"{names('zcode_pd', 6)} padp padn vdd vss tx_sst")
    lines += ["", "* pads"]
    if load == "forced":
        lines += ["Vmp vforce padp 0", "Vmn vforce padn 0"]
    elif load == "terminated":
        lines += [f"Cpp padp 0 {PAD_LOAD:.3g}", f"Cpn padn 0 {PAD_LOAD:.3g}",
                  f"Rtp padp ct {TERMINATION:g}", f"Rtn padn ct {TERMINATION:g}",
                  f"Cct ct 0 {CENTRE_TAP:.3g}",
                  "* the transient starts from zero, so the centre tap starts at its level",
                  f".ic v(ct)={vdd / 2:.5f}"]
    elif load == "resistive":
        # Settled levels only, so the pad capacitors and the centre tap's 10 pF,
        # which would hold the centre tap for 250 ps, are left out.
        lines += [f"Rtp padp ct {TERMINATION:g}", f"Rtn padn ct {TERMINATION:g}"]
    elif load == "ports":
        lines += [f"Cpp padp 0 {PAD_LOAD:.3g}", f"Cpn padn 0 {PAD_LOAD:.3g}",
                  f"Rtp padp portp {TERMINATION:g}", f"Rtn padn portn {TERMINATION:g}",
                  "Vpp portp ct DC 0 AC 0.5", "Vpn portn ct DC 0 AC 0.5 180",
                  f"Cct ct 0 {CENTRE_TAP:.3g}"]
    else:
        raise DriverError(f"unknown pad load {load!r}")
    lines += ["", ".control", "set noaskquit", "set numdgt=15"] + control + ["quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def transient(stop, step_limit, vectors, data):
    """Control lines of a transient from zero with the supplies up (uic)."""
    # The last time point of a run can carry a glitch in a source's current (2%
    # on the supply at ff), so every run goes on past the end of its last hold.
    return [f"tran 0.5p {stop + RUN_TAIL:.5e} 0 {step_limit:.3e} uic",
            f"wrdata {data} " + " ".join(vectors)]


def simulate(folder, name, text):
    os.makedirs(folder, exist_ok=True)
    spicerun.write_spiceinit(folder)
    with open(os.path.join(folder, f"{name}.sp"), "w") as handle:
        handle.write(text)
    try:
        return spicerun.run(folder, f"{name}.sp", TIMEOUT)
    except spicerun.SpiceError as error:
        raise DriverError(str(error)) from None


def read(folder, data, count):
    try:
        return txmeas.read_wrdata(os.path.join(folder, data), count)
    except txmeas.MeasureError as error:
        raise DriverError(str(error)) from None


# ------------------------------------------------------------------------------
# Measurements
# ------------------------------------------------------------------------------
def hold_level(t, v, end, window=WINDOW, floor=SETTLE_V, relative=SETTLE_REL):
    """Mean of a trace over the window that ends a hold, checked to be settled.

    The trace must not have moved by more than floor (in its own unit) or
    relative times its level over the SETTLE_GAP before the window.
    """
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.size < 2 or v.shape != t.shape:
        raise DriverError("a trace needs two or more points and one value a time")
    if end - window - SETTLE_GAP < t[0] or end > t[-1] * (1 + 1e-9):
        raise DriverError(f"hold ending at {end:.4e} s lies outside the run (to {t[-1]:.4e} s)")
    level = float(np.mean(np.interp(np.linspace(end - window, end, 11), t, v)))
    before = float(np.interp(end - window - SETTLE_GAP, t, v))
    if abs(level - before) > max(floor, relative * abs(level)):
        raise DriverError(f"level {level:.6g} at {end:.4e} s has not settled (was {before:.6g})")
    return level


def pad_resistance(current_into_pad, vpad, vdd, pulling):
    """Large-signal resistance of a pad driven to one rail, forced to vpad.

    current_into_pad is the current the forcing source pushes into the pad. A
    pad pulling up sends current out, so a positive value there means that the
    pad pulls the other way.
    """
    if pulling == "up":
        current, drop = -current_into_pad, vdd - vpad
    elif pulling == "down":
        current, drop = current_into_pad, vpad
    else:
        raise DriverError(f"pulling must be 'up' or 'down', not {pulling!r}")
    if not (math.isfinite(current) and current > 0):
        raise DriverError(f"pad does not pull {pulling}: {current_into_pad:.4g} A into the pad")
    return drop / current


def slope_resistance(v_low, v_high, i_low, i_high):
    """Small-signal resistance between two forced points from the current into the pad."""
    if not v_high > v_low:
        raise DriverError("the forced points must rise")
    delta = i_high - i_low
    if not (math.isfinite(delta) and delta > 0):
        raise DriverError(f"pad current does not rise with the pad voltage ({i_low:.4g}, {i_high:.4g} A)")
    return (v_high - v_low) / delta


def deemphasis_db(transition, repeated):
    if not (transition > 0 and repeated > 0):
        raise DriverError(f"de-emphasis needs positive levels, got {transition:.4g} and {repeated:.4g} V")
    return 20 * math.log10(transition / repeated)


def deemphasis_range(decibels, largest=DEEMPH_STEP):
    """Highest de-emphasis reached from post 0 with every step at most largest.

    Returns the range, the largest step taken on the way and the last post
    setting reached.
    """
    if len(decibels) < 2:
        raise DriverError("de-emphasis range needs two or more post settings")
    reach, step, last = decibels[0], 0.0, 0
    for post in range(1, len(decibels)):
        jump = decibels[post] - decibels[post - 1]
        if abs(jump) > largest:
            break
        reach, step, last = max(reach, decibels[post]), max(step, abs(jump)), post
    return reach, step, last


def crossing(t, v, level, after, rising):
    try:
        return txmeas.first_crossing(t, v, level, after, rising)
    except txmeas.MeasureError as error:
        raise DriverError(str(error)) from None


def edge_time(t, v, low, high, after, rising):
    """20 to 80% time of one edge between settled low and high levels."""
    if not high - low > 0:
        raise DriverError(f"edge needs a high level above the low one ({low:.4g}, {high:.4g} V)")
    first, last = (0.2, 0.8) if rising else (0.8, 0.2)
    t_first = crossing(t, v, low + first * (high - low), after, rising)
    t_last = crossing(t, v, low + last * (high - low), t_first, rising)
    return t_last - t_first


def nearest_code(table, target=50.0):
    """Code whose resistance is nearest target; the lower code on a tie."""
    if len(table) != CODES or not all(math.isfinite(value) and value > 0 for value in table):
        raise DriverError("a code table needs 64 positive resistances")
    return min(range(CODES), key=lambda code: (abs(table[code] - target), code))


def return_loss(z_diff, reference=2 * TERMINATION):
    """Differential return loss of an impedance against the reference.

    Given as 20 log10 of the reflection's magnitude, as S11 is, so a better
    match gives a more negative figure.
    """
    gamma = abs((z_diff - reference) / (z_diff + reference))
    if not math.isfinite(gamma):
        raise DriverError(f"impedance {z_diff} gives no reflection")
    if gamma == 0:
        return -math.inf
    return 20 * math.log10(gamma)


# ------------------------------------------------------------------------------
# Impedance code table
# ------------------------------------------------------------------------------
CUMULATIVE = [(1 << bits) - 1 for bits in range(7)]       # codes 0, 1, 3, 7, 15, 31, 63


def code_table(env, folder):
    """Pull-up resistance of padp and pull-down of padn at VDD/2 for every code.

    With the pad forced, each trim leg carries its own current, so the current
    of a code is the base current plus that of each bit it sets. The run turns
    the bits on one at a time (codes 0, 1, 3 and on to 63), because a leg that
    turns off bleeds the charge of its inner nodes through its resistor into
    the pad for hundreds of picoseconds. The tx_sst gate buses are held at the
    rails that the pre-driver gives a static one.
    """
    header, netlist, vdd = settings(env)
    holds = [(TABLE_FIRST, {"vforce": vdd / 2, **code_levels(vdd, 0, 0), **role_buses(vdd, 0, 0, 0, 1)})]
    holds += [(CODE_HOLD[bit], code_levels(vdd, code, code)) for bit, code in enumerate(CUMULATIVE[1:])]
    points, ends = schedule(holds)
    control = transient(ends[-1], SST_STEP, ["i(vmp)", "i(vmn)"], "table.txt")
    text = deck("impedance code table", header, netlist, vdd, "driver", points, "forced", control)
    cpu = simulate(folder, "table", text)

    t, (into_p, into_n) = read(folder, "table.txt", 2)
    figures = table_figures(t, into_p, into_n, ends, vdd)
    figures["cpu_s"] = cpu
    return figures


def code_currents(cumulative):
    """Pad current of every code from the currents of codes 0, 1, 3, ..., 63."""
    if len(cumulative) != 7 or not all(math.isfinite(value) for value in cumulative):
        raise DriverError("a code table needs the currents of codes 0, 1, 3, 7, 15, 31 and 63")
    legs = [cumulative[bit + 1] - cumulative[bit] for bit in range(6)]
    for bit, current in enumerate(legs):
        if not current > 0:
            raise DriverError(f"trim bit {bit} adds no current ({current:.4g} A)")
    return [cumulative[0] + sum(legs[bit] for bit in range(6) if (code >> bit) & 1)
            for code in range(CODES)]


def table_figures(t, into_p, into_n, ends, vdd):
    """Resistance tables from the forced-pad currents of the cumulative codes."""
    if len(ends) != len(CUMULATIVE):
        raise DriverError(f"code table needs {len(CUMULATIVE)} holds, got {len(ends)}")
    out_p = [-hold_level(t, into_p, end, floor=SETTLE_A) for end in ends]
    into = [hold_level(t, into_n, end, floor=SETTLE_A) for end in ends]
    up = [pad_resistance(-current, vdd / 2, vdd, "up") for current in code_currents(out_p)]
    down = [pad_resistance(current, vdd / 2, vdd, "down") for current in code_currents(into)]
    return {"r_pullup_ohm": up, "r_pulldown_ohm": down}


# ------------------------------------------------------------------------------
# Zout and de-emphasis
# ------------------------------------------------------------------------------
def zout_at_codes(env, folder, zcode_pu, zcode_pd):
    """Zout of each pad pulling up and down at VDD/2, and the slope there."""
    header, netlist, vdd = settings(env)
    forced = [vdd / 2 - ZSTEP, vdd / 2, vdd / 2 + ZSTEP]
    static = {**select_levels(vdd, 0, 0, 0), **code_levels(vdd, zcode_pu, zcode_pd),
              "drv_en": vdd, "lb_en": 0.0}
    holds = []
    for main in (1, 0):
        for index, level in enumerate(forced):
            changes = {"vforce": level}
            if index == 0:
                changes.update(cursor_levels(vdd, 0, main, 0))
            duration = FORCE_HOLD if index else (ZOUT_FIRST if main else ZOUT_TURN)
            holds.append((duration, changes))
    holds[0][1].update(static)
    points, ends = schedule(holds)
    control = transient(ends[-1], DC_STEP, ["i(vmp)", "i(vmn)"], "zout.txt")
    text = deck("Zout at VDD/2", header, netlist, vdd, "full", points, "forced", control)
    cpu = simulate(folder, "zout", text)

    t, (into_p, into_n) = read(folder, "zout.txt", 2)
    figures = zout_figures(t, into_p, into_n, ends, forced, vdd)
    figures["cpu_s"] = cpu
    return figures


def zout_figures(t, into_p, into_n, ends, forced, vdd):
    """Zout and slope of both pads from six holds: main high, then main low."""
    if len(ends) != 6 or len(forced) != 3:
        raise DriverError("Zout needs three forced points in each of two states")
    figures = {}
    # main high drives padp up and padn down, main low the reverse
    for state, (pad_p, pad_n) in enumerate((("up", "down"), ("down", "up"))):
        for pad, trace, pulling in (("padp", into_p, pad_p), ("padn", into_n, pad_n)):
            currents = [hold_level(t, trace, end, floor=SETTLE_A, relative=SLOPE_REL)
                        for end in ends[3 * state:3 * state + 3]]
            figures[f"zout_{pad}_{pulling}_ohm"] = pad_resistance(currents[1], forced[1], vdd, pulling)
            figures[f"slope_{pad}_{pulling}_ohm"] = slope_resistance(forced[0], forced[2],
                                                                      currents[0], currents[2])
    return figures


# ------------------------------------------------------------------------------
# Zout linearity
# ------------------------------------------------------------------------------
LINEARITY_POINTS = (0.25, 0.5, 0.75)       # forced pad, fractions of VDD
LINEARITY_NAMES  = ("vdd4", "vdd2", "3vdd4")
LINEARITY_HOLD   = 400e-12     # disabled trim legs recharge their inner nodes after a pad step


def zout_linearity(env, folder, zcode_pu, zcode_pd):
    """Large-signal Zout of each pad both ways with the pad at VDD/4, VDD/2 and 3VDD/4.

    The gate buses of tx_sst are held at the rails of a settled bit, as in
    the code table, because no static current flows into them.
    """
    header, netlist, vdd = settings(env)
    forced = [vdd * fraction for fraction in LINEARITY_POINTS]
    holds = []
    for bit in (1, 0):
        for index, level in enumerate(forced):
            changes = {"vforce": level}
            if index == 0:
                changes.update(role_buses(vdd, 0, 0, 0, bit))
            holds.append((TABLE_FIRST if bit and not index else LINEARITY_HOLD, changes))
    holds[0][1].update(code_levels(vdd, zcode_pu, zcode_pd))
    points, ends = schedule(holds)
    control = transient(ends[-1], SST_STEP, ["i(vmp)", "i(vmn)"], "linearity.txt")
    text = deck("Zout at VDD/4, VDD/2 and 3VDD/4", header, netlist, vdd, "driver", points,
                "forced", control)
    cpu = simulate(folder, "linearity", text)

    t, (into_p, into_n) = read(folder, "linearity.txt", 2)
    figures = linearity_figures(t, into_p, into_n, ends, forced, vdd)
    figures["cpu_s"] = cpu
    return figures


def largest_change(resistances, centre=1):
    """Largest relative change of a pad's resistance from the one at the centre point."""
    values = list(resistances)
    if len(values) < 2 or not 0 <= centre < len(values):
        raise DriverError("linearity needs the centre point and at least one other")
    if not all(math.isfinite(value) and value > 0 for value in values):
        raise DriverError(f"linearity needs positive resistances, got {values}")
    return max(abs(value - values[centre]) / values[centre]
               for index, value in enumerate(values) if index != centre)


def linearity_figures(t, into_p, into_n, ends, forced, vdd):
    """Zout at each forced point of both pads both ways, and the worst change in percent."""
    if len(forced) != len(LINEARITY_POINTS) or len(ends) != 2 * len(forced):
        raise DriverError(f"linearity needs {len(LINEARITY_POINTS)} forced points in each of two states")
    if not all(low < high for low, high in zip(forced, forced[1:])):
        raise DriverError("the forced points must rise")
    figures, changes = {}, []
    count = len(forced)
    # bit 1 drives padp up and padn down, bit 0 the reverse
    for state, (pad_p, pad_n) in enumerate((("up", "down"), ("down", "up"))):
        for pad, trace, pulling in (("padp", into_p, pad_p), ("padn", into_n, pad_n)):
            ohms = []
            for end, level, name in zip(ends[count * state:count * state + count], forced,
                                        LINEARITY_NAMES):
                current = hold_level(t, trace, end, floor=SETTLE_A, relative=SLOPE_REL)
                ohms.append(pad_resistance(current, level, vdd, pulling))
                figures[f"zout_{pad}_{pulling}_{name}_ohm"] = ohms[-1]
            change = largest_change(ohms, centre=LINEARITY_NAMES.index("vdd2"))
            figures[f"zout_change_{pad}_{pulling}_pct"] = 100 * change
            changes.append(change)
    figures["zout_linearity_pct"] = 100 * max(changes)
    return figures


def role_buses(vdd, pre, post, swing, bit):
    """Gate-bus levels of every group in tx_sst for a setting and a repeated bit.

    Each bus carries the complement of its pad, main groups follow the bit, pre
    and post groups its inverse, and idle groups sit in their idle set.
    """
    try:
        sel = codemap.select_bits(pre, post, swing)
    except ValueError as error:
        raise DriverError(str(error)) from None
    levels = {}
    for group in range(12):
        role = sel[2 * group] | (sel[2 * group + 1] << 1)
        if role == codemap.IDLE:
            high = codemap.IDLE_HIGH[group]
        else:
            high = bit if role == codemap.MAIN else 1 - bit
        levels[f"gp{group}"] = 0.0 if high else vdd
        levels[f"gn{group}"] = vdd if high else 0.0
    return levels


def post_sweep(env, folder, zcode_pu, zcode_pd):
    """Settled levels into 2 x 50 ohm for every post step at full swing, pre 0.

    The tx_sst gate buses are driven from the code map at the rails that the
    pre-driver holds in a settled bit. The pre-driver's own select trees are
    run at the logic's setting in setting_levels.
    """
    header, netlist, vdd = settings(env)

    # In a transition bit every group pulls one way whatever its role, so one
    # level serves every post step.
    holds = [(SWEEP_FIRST, {**code_levels(vdd, zcode_pu, zcode_pd), **role_buses(vdd, 0, 0, 0, 1)})]
    holds += [(SWEEP_HOLD, role_buses(vdd, 0, step, 0, 1)) for step in range(32)]
    points, ends = schedule(holds)
    control = transient(ends[-1], SST_STEP, ["v(padp)", "v(padn)"], "sweep.txt")
    text = deck("post sweep", header, netlist, vdd, "driver", points, "resistive", control)
    cpu = simulate(folder, "sweep", text)

    t, (padp, padn) = read(folder, "sweep.txt", 2)
    figures = sweep_figures(t, padp, padn, ends)
    figures["cpu_s"] = cpu
    return figures


def sweep_figures(t, padp, padn, ends):
    """De-emphasis over post from the transition hold and 32 repeated holds."""
    if len(ends) != 33:
        raise DriverError(f"post sweep needs 33 holds, got {len(ends)}")
    difference = np.asarray(padp) - np.asarray(padn)
    level = [hold_level(t, difference, end) for end in ends]
    transition, repeated = level[0], level[1:]
    decibels = [deemphasis_db(transition, value) for value in repeated]
    reach, step, last = deemphasis_range(decibels)
    return {
        "level_transition_v": transition,
        "level_repeated_v": repeated,
        "deemph_db_post": decibels,
        "deemph_range_db": reach,
        "deemph_step_db": step,
        "deemph_range_post": last,
    }


def setting_levels(env, folder, pre, post, swing, zcode_pu, zcode_pd):
    """Settled levels through pre-driver and driver at a setting, then in idle."""
    header, netlist, vdd = settings(env)
    static = {**code_levels(vdd, zcode_pu, zcode_pd), "drv_en": vdd, "lb_en": 0.0,
              **select_levels(vdd, pre, post, swing)}

    # a transition bit, a repeated bit, then drv_en low; pre repeats main
    holds = [(DATA_HOLD, {**static, **cursor_levels(vdd, 1, 1, 0)}),
             (DATA_HOLD, cursor_levels(vdd, post=1)),
             (IDLE_HOLD, {"drv_en": 0.0})]
    points, ends = schedule(holds)
    control = transient(ends[-1], DC_STEP, ["v(padp)", "v(padn)", "i(vdd)"], "setting.txt")
    text = deck("settled levels at a setting", header, netlist, vdd, "full", points, "resistive",
                control)
    cpu = simulate(folder, "setting", text)

    t, (padp, padn, supply) = read(folder, "setting.txt", 3)
    figures = setting_figures(t, padp, padn, supply, ends)
    figures["cpu_s"] = cpu
    return figures


def setting_figures(t, padp, padn, supply, ends):
    """De-emphasis at a setting and the idle figures from three holds."""
    if len(ends) != 3:
        raise DriverError(f"setting run needs 3 holds, got {len(ends)}")
    difference = np.asarray(padp) - np.asarray(padn)
    level = [hold_level(t, difference, end) for end in ends]
    return {
        "deemph_db": deemphasis_db(level[0], level[1]),
        "level_setting_transition_v": level[0],
        "level_setting_repeated_v": level[1],
        "idle_padp_v": hold_level(t, padp, ends[2]),
        "idle_padn_v": hold_level(t, padn, ends[2]),
        "idle_diff_v": level[2],
        # ngspice gives a source's current from + to - inside it, so the supply's is negative
        "idle_current_a": -hold_level(t, supply, ends[2], floor=SETTLE_A),
    }


def zout_and_deemphasis(env, folder, pre, post, swing, zcode_pu, zcode_pd):
    """Zout both ways on both pads, and de-emphasis at a setting and over post."""
    figures, cpu = {}, 0.0
    for part in (zout_at_codes(env, folder, zcode_pu, zcode_pd),
                 post_sweep(env, folder, zcode_pu, zcode_pd),
                 setting_levels(env, folder, pre, post, swing, zcode_pu, zcode_pd)):
        cpu += part.pop("cpu_s")
        figures.update(part)
    figures["cpu_s"] = cpu
    return figures


# ------------------------------------------------------------------------------
# Edges and pre-driver timing
# ------------------------------------------------------------------------------
RISE_AT     = 150e-12
FALL_AT     = RISE_AT + 4 * UI
EDGE_STOP   = FALL_AT + 6 * UI     # the fall level still moved 0.5 mV in 10 ps at 3 UI at ss, wl 2


def edge_timing(env, folder, zcode_pu, zcode_pd):
    """Pad edges into 200 fF and 2 x 50 ohm, pre-driver delay and skew, full swing."""
    header, netlist, vdd = settings(env)
    static = {**select_levels(vdd, 0, 0, 0), **code_levels(vdd, zcode_pu, zcode_pd),
              "drv_en": vdd, "lb_en": 0.0}
    holds = [(RISE_AT, {**static, **cursor_levels(vdd, 0, 0, 0)}),
             (FALL_AT - RISE_AT, cursor_levels(vdd, main=1)),
             (EDGE_STOP - FALL_AT, cursor_levels(vdd, main=0))]
    points, ends = schedule(holds)
    vectors = ["v(main)", "v(mainb)", "v(padp)", "v(padn)"]
    vectors += [f"v(gp{g})" for g in range(12)] + [f"v(gn{g})" for g in range(12)]
    control = transient(ends[-1], MAX_STEP, vectors, "edges.txt")
    text = deck("edges", header, netlist, vdd, "full", points, "terminated", control)
    cpu = simulate(folder, "edges", text)

    t, traces = read(folder, "edges.txt", len(vectors))
    figures = timing_figures(t, traces, vdd)
    figures["cpu_s"] = cpu
    return figures


def timing_figures(t, traces, vdd):
    """Edges, delays and skews from the traces of edge_timing, in its order."""
    if len(traces) != 28:
        raise DriverError(f"edge run needs 28 traces, got {len(traces)}")
    main, mainb, padp, padn = traces[:4]
    gp, gn = traces[4:16], traces[16:28]
    t = np.asarray(t, dtype=float)
    half = vdd / 2

    def level(trace, end):
        return hold_level(t, trace, end, window=10e-12)

    figures, delays, skews, pad_skews = {}, [], [], []
    for start, rising in ((RISE_AT, True), (FALL_AT, False)):
        reference = crossing(t, main - mainb, 0.0, start - EDGE, rising)
        for g in range(12):
            # each bus carries the complement of its pad
            t_p = crossing(t, gp[g], half, start - EDGE, not rising)
            t_n = crossing(t, gn[g], half, start - EDGE, rising)
            delays += [t_p - reference, t_n - reference]
            skews.append(abs(t_p - t_n))
        before, after = start - 2e-12, (FALL_AT if rising else EDGE_STOP) - 2e-12
        for pad, trace, up in (("padp", padp, rising), ("padn", padn, not rising)):
            low_end, high_end = (before, after) if up else (after, before)
            low, high = level(trace, low_end), level(trace, high_end)
            figures[f"{pad}_{'rise' if up else 'fall'}_s"] = edge_time(t, trace, low, high, start, up)
        mid_p = (level(padp, before) + level(padp, after)) / 2
        mid_n = (level(padn, before) + level(padn, after)) / 2
        pad_skews.append(abs(crossing(t, padp, mid_p, start, rising)
                             - crossing(t, padn, mid_n, start, not rising)))
    figures["rise_s"] = max(figures["padp_rise_s"], figures["padn_rise_s"])
    figures["fall_s"] = max(figures["padp_fall_s"], figures["padn_fall_s"])
    if min(delays) <= 0:
        raise DriverError("a gate bus moved before the mux output")
    figures["predrv_delay_s"] = max(delays)
    figures["predrv_delay_mean_s"] = float(np.mean(delays))
    figures["predrv_skew_s"] = max(skews)
    figures["pad_skew_s"] = max(pad_skews)
    return figures


def driver_model_params(env, folder, zcode_pu, zcode_pd):
    """What the Thevenin driver model needs at this corner."""
    table = code_table(env, folder)
    edges = edge_timing(env, folder, zcode_pu, zcode_pd)
    figures = {
        "r_pullup_ohm": table["r_pullup_ohm"],
        "r_pulldown_ohm": table["r_pulldown_ohm"],
        "zcode_pu_50": nearest_code(table["r_pullup_ohm"]),
        "zcode_pd_50": nearest_code(table["r_pulldown_ohm"]),
    }
    figures.update(edges)
    figures["cpu_s"] = table["cpu_s"] + edges["cpu_s"]
    return figures


# ------------------------------------------------------------------------------
# Return loss
# ------------------------------------------------------------------------------
def return_loss_db(env, folder, zcode_pu, zcode_pd, freq_hz=8e9):
    """Differential return loss of driver and pads against 100 ohm.

    The operating point is a static one (padp up, padn down) into the two
    50 ohm port resistors, whose centre node carries the 10 pF of the far-end
    termination, so the pads sit at their mission levels of about 3VDD/4 and
    VDD/4 while the ports drive a differential AC signal. The gate buses are
    held at the rails of that bit by ideal sources, because the operating
    point of the whole deck took 48 CPU s at tt against 6 s for tx_sst alone.
    The 40 to 48-fin bus inverters of the pre-driver come close to an AC
    ground as well.
    """
    header, netlist, vdd = settings(env)
    if not (1e8 <= freq_hz <= 1e11):
        raise DriverError(f"frequency {freq_hz} Hz is outside 0.1 to 100 GHz")
    static = {**code_levels(vdd, zcode_pu, zcode_pd), **role_buses(vdd, 0, 0, 0, 1)}
    points = {name: [(0.0, value)] for name, value in static.items()}
    control = ["op", "print v(padp) v(padn) v(ct)",
               f"ac lin 1 {freq_hz:.6e} {freq_hz:.6e}",
               "let vd = v(padp) - v(padn)",
               f"let id = (v(portp) - v(padp)) / {TERMINATION:g}",
               "wrdata ac.txt real(vd) imag(vd) real(id) imag(id)"]
    text = deck("return loss", header, netlist, vdd, "driver", points, "ports", control)
    cpu = simulate(folder, "rloss", text)
    f, (vd_re, vd_im, id_re, id_im) = read(folder, "ac.txt", 4)
    if f.size != 1 or not np.isclose(f[0], freq_hz, rtol=1e-6):
        raise DriverError(f"AC run returned {f} Hz, not {freq_hz} Hz")
    z_diff = complex(vd_re[0], vd_im[0]) / complex(id_re[0], id_im[0])
    return {"return_loss_db": return_loss(z_diff), "zdiff_re_ohm": z_diff.real,
            "zdiff_im_ohm": z_diff.imag, "cpu_s": cpu}


# ------------------------------------------------------------------------------
# CLI
# ------------------------------------------------------------------------------
def count_instances(path, cell=None):
    """Leaf elements of a block in its own file, an element with m once; the block is the file's name."""
    cell = cell or os.path.splitext(os.path.basename(path))[0]
    try:
        return netlist.instance_count(path, cell)
    except netlist.NetlistError as error:
        raise DriverError(str(error)) from None


def corner_env(args):
    """SIGNOFF_* entries for a run, from the environment where set."""
    given = [key for key in CROSSED if os.environ.get(key)]
    if given and len(given) != len(CROSSED):
        missing = ", ".join(key for key in CROSSED if key not in given)
        raise DriverError(f"a crossed corner needs every one of {', '.join(CROSSED)}; missing {missing}")
    if given:
        process = os.environ["SIGNOFF_PROCESS"].lower()
        try:
            vdd, temp, rscale, cscale, wl = (float(os.environ[key]) for key in CROSSED[1:])
        except ValueError as error:
            raise DriverError(f"corner setting is not a number: {error}") from None
        name = os.environ.get("SIGNOFF_CORNER", f"{process}_{vdd:g}v_{temp:g}c")
    else:
        process, vdd, temp, rscale, cscale = CORNERS[args.corner]
        wl, name = args.wl, args.corner
    folder = os.environ.get("SIGNOFF_DIR") or args.dir or os.path.join(
        ROOT, "build", "driver", f"{name}_wl{wl:g}")
    os.makedirs(folder, exist_ok=True)
    env = {"SIGNOFF_VDD": str(vdd)}
    if os.environ.get("SIGNOFF_HEADER") and os.environ.get("SIGNOFF_NETLIST"):
        env["SIGNOFF_HEADER"] = os.environ["SIGNOFF_HEADER"]
        env["SIGNOFF_NETLIST"] = os.environ["SIGNOFF_NETLIST"]
    else:
        env["SIGNOFF_HEADER"] = os.path.join(folder, "header.sp")
        env["SIGNOFF_NETLIST"] = os.path.join(folder, "netlist.sp")
        with open(env["SIGNOFF_HEADER"], "w") as handle:
            handle.write(own_header(process, vdd, temp, rscale, cscale, wl))
        with open(env["SIGNOFF_NETLIST"], "w") as handle:
            handle.write(own_netlist())
    return env, folder


EDGE_FIGURES = ("rise_s", "fall_s", "predrv_delay_s", "predrv_delay_mean_s", "predrv_skew_s", "pad_skew_s")


def edges_at_nearest_codes(env, folder):
    """Code table, then the edge run at the codes nearest 50 ohm, as in the full bench."""
    table = code_table(env, folder)
    code_pu = nearest_code(table["r_pullup_ohm"])
    code_pd = nearest_code(table["r_pulldown_ohm"])
    edges = edge_timing(env, folder, code_pu, code_pd)
    figures = {"zcode_pu_50": code_pu, "zcode_pd_50": code_pd}
    for key in EDGE_FIGURES:
        figures[key[:-2] + "_ps"] = edges[key] * 1e12
    figures["cpu_table_s"] = table["cpu_s"]
    figures["cpu_edges_s"] = edges["cpu_s"]
    figures["cpu_s"] = table["cpu_s"] + edges["cpu_s"]
    return figures


def print_figures(figures):
    for name, value in figures.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")


def main(argv=None):
    parser = argparse.ArgumentParser(description="pre-driver and SST driver testbench")
    parser.add_argument("--corner", choices=sorted(CORNERS), default="tt")
    parser.add_argument("--wl", type=float, default=1.0)
    parser.add_argument("--dir", default=None, help="run folder")
    parser.add_argument("--return-loss", action="store_true", help="add the AC return-loss run")
    parser.add_argument("--edges", action="store_true",
                        help="code table and edge run only (sign-off bench driver)")
    args = parser.parse_args(argv)
    kitcells.require_kit()

    # short bench
    if args.edges:
        try:
            env, folder = corner_env(args)
            figures = edges_at_nearest_codes(env, folder)
        except DriverError as error:
            print(f"driver.py: {error}", file=sys.stderr)
            return 1
        print_figures(figures)
        return 0

    try:
        env, folder = corner_env(args)
        table = code_table(env, folder)
        code_pu = nearest_code(table["r_pullup_ohm"])
        code_pd = nearest_code(table["r_pulldown_ohm"])
        figures = {"zcode_pu_50": code_pu, "zcode_pd_50": code_pd,
                   "r_pullup_code0_ohm": table["r_pullup_ohm"][0],
                   "r_pullup_code63_ohm": table["r_pullup_ohm"][-1],
                   "r_pulldown_code0_ohm": table["r_pulldown_ohm"][0],
                   "r_pulldown_code63_ohm": table["r_pulldown_ohm"][-1]}
        zout = zout_and_deemphasis(env, folder, LANE_SETTING["pre"], LANE_SETTING["post"],
                                   LANE_SETTING["swing"], code_pu, code_pd)
        linearity = zout_linearity(env, folder, code_pu, code_pd)
        edges = edge_timing(env, folder, code_pu, code_pd)
        extra = return_loss_db(env, folder, code_pu, code_pd) if args.return_loss else {"cpu_s": 0.0}
        instances = {f"instances_{name[3:]}": count_instances(os.path.join(ROOT, "circuits", f"{name}.sp"))
                     for name in CIRCUITS}
    except DriverError as error:
        print(f"driver.py: {error}", file=sys.stderr)
        return 1

    for key in ("zout_padp_up_ohm", "slope_padp_up_ohm", "zout_padp_down_ohm", "slope_padp_down_ohm",
                "zout_padn_up_ohm", "slope_padn_up_ohm", "zout_padn_down_ohm", "slope_padn_down_ohm",
                "deemph_range_db", "deemph_step_db", "deemph_range_post", "deemph_db",
                "idle_padp_v", "idle_padn_v", "idle_diff_v", "idle_current_a"):
        figures[key] = zout[key]
    for key, value in linearity.items():
        if key != "cpu_s":
            figures[key] = value
    for post, value in enumerate(zout["deemph_db_post"]):
        figures[f"deemph_db_post{post}"] = value
    for key in EDGE_FIGURES:
        figures[key[:-2] + "_ps"] = edges[key] * 1e12
    if args.return_loss:
        figures["return_loss_db"] = extra["return_loss_db"]
    figures.update(instances)
    figures["cpu_table_s"] = table["cpu_s"]
    figures["cpu_zout_deemphasis_s"] = zout["cpu_s"]
    figures["cpu_linearity_s"] = linearity["cpu_s"]
    figures["cpu_edges_s"] = edges["cpu_s"]
    if args.return_loss:
        figures["cpu_return_loss_s"] = extra["cpu_s"]
    figures["cpu_s"] = (table["cpu_s"] + zout["cpu_s"] + linearity["cpu_s"] + edges["cpu_s"]
                        + extra["cpu_s"])
    print_figures(figures)
    return 0


if __name__ == "__main__":
    sys.exit(main())
