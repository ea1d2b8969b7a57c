# ------------------------------------------------------------------------------
# calib.py          comparator and replica decks for impedance calibration
# ------------------------------------------------------------------------------
import os
import re
import resource
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import spicerun  # noqa: E402

# ------------------------------------------------------------------------------
# Calibration constants
# ------------------------------------------------------------------------------
RREF        = 206.25             # ohm, eight units of a 50 ohm pad
TRIM_BITS   = 6
TRIM_START  = 32
VOTES       = 3
CODES       = 64

# Decisions come faster than the logic's cmp_clk, to save CPU time, with
# 450 ps to decide and 950 ps to precharge. At ss with doubled wire load a
# 250 ps precharge left dp and dn short of the supply and read the threshold
# at trim 0 as +69 mV against +162 mV, and 950 ps agrees with 1650 ps to
# 0.2 mV at every code tried.
PERIOD      = 1400e-12
EVALUATE    = 450e-12
FIRST_RISE  = 0.2e-9
EDGE        = 20e-12

# The first decision after the start from zero reads several mV off, because
# the integration nodes and the trim cells are not yet fully precharged, so
# every deck opens with a warm-up decision whose answer is dropped.
WARMUP      = 1

# Inputs and trim codes change just after the clock falls, as the logic's do.
CHANGE_LEAD = PERIOD - EVALUATE - EDGE

# bench sources
INPUT_R     = 1e3                # select switch and node, seen from the comparator
INPUT_C     = 5e-15
STATIC_R    = 1e3                # logic flop driving a static code

# The latches have no preferred state, so the operating point only converges
# through gmin stepping. Transients start from zero with the supply ramped.
SUPPLY_RAMP = 150e-12
DECK_TIMEOUT = 600

# BSIM-CMG has no voltage limiting, and now and then a 10 ps step into a
# decision sends Newton so far off that a device's internal node loses its
# conductance (singular matrix) or no smaller step converges (timestep too
# small). Such a deck is run again with the next smaller limit.
MAX_STEPS   = (10e-12, 5e-12, 2.5e-12)
NEWTON_FAILURES = ("timestep too small", "singular matrix")

# Every matched pair of the StrongARM gets a threshold offset of SIGMA_PAIR
# between its two devices, half on each side.
SIGMA_PAIR  = 10e-3
PAIRS       = [("nin1", "nin2"), ("nlt1", "nlt2"), ("nlp1", "nlp2"),
               ("npx1", "npx2"), ("npd1", "npd2")]

# A die at 4 sigma of the combined threshold offset (10.2 mV, the input pair
# moving the threshold 1.0 mV a mV and every other pair 0.16 or less) is put
# on the input pair alone, which is where most of the spread comes from.
TAIL_SIGMAS  = 4
OFFSET_SIGMA = 10.2e-3


class CalibError(Exception):
    pass


# ------------------------------------------------------------------------------
# Run environment
# ------------------------------------------------------------------------------
def environment(source=None):
    """SIGNOFF_* settings of the run (os.environ unless a mapping is given)."""
    source = os.environ if source is None else source
    env = {}
    for key in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_PROCESS",
                "SIGNOFF_VDD", "SIGNOFF_TEMP", "SIGNOFF_SEED", "SIGNOFF_RSCALE",
                "SIGNOFF_CSCALE", "SIGNOFF_WL"):
        value = source.get(key)
        if value is None or (not value.strip() and key != "SIGNOFF_SEED"):
            raise CalibError(f"{key} is not set")
        env[key] = value.strip()

    # A run without samples sets SIGNOFF_SEED empty, and its header then
    # seeds with 1, so the mismatch draws take 1 as well.
    if not env["SIGNOFF_SEED"]:
        env["SIGNOFF_SEED"] = "1"
    for key in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        if not os.path.isfile(env[key]):
            raise CalibError(f"{key} names a missing file: {env[key]}")
    try:
        for key in ("SIGNOFF_VDD", "SIGNOFF_TEMP", "SIGNOFF_RSCALE", "SIGNOFF_CSCALE", "SIGNOFF_WL"):
            env[key.split("_", 1)[1].lower()] = float(env[key])
        env["seed"] = int(env["SIGNOFF_SEED"])
    except ValueError as error:
        raise CalibError(f"unreadable SIGNOFF setting: {error}")
    process = env["SIGNOFF_PROCESS"].lower()
    with open(env["SIGNOFF_HEADER"]) as handle:
        header = handle.read()
    if not re.search(rf"7nm_{process}\.pm", header, re.IGNORECASE):
        raise CalibError(f"the header does not load the {process} model card")
    os.makedirs(env["SIGNOFF_DIR"], exist_ok=True)
    env["source"] = source
    return env


def preamble(env, title):
    """Title, header and netlist, then the run's own supply, temperature and scales.

    The values from the environment follow the header, so a crossed corner
    (for example ss at -40 C) runs without a header of its own."""
    return [title,
            f".include {env['SIGNOFF_HEADER']}",
            f".include {env['SIGNOFF_NETLIST']}",
            f".temp {env['temp']:g}",
            f".param vdd={env['vdd']:g} rscale={env['rscale']:g} cscale={env['cscale']:g} wl={env['wl']:g}",
            ".options klu rshunt=1e12",
            ""]


def junction(fins):
    area = fins * 7.29e-16
    return f"asej={area:.4g} adej={area:.4g} psej={fins * 54}n pdej={fins * 54}n"


# ------------------------------------------------------------------------------
# Mismatch
# ------------------------------------------------------------------------------
def pair_offsets(seed, index, pairs=len(PAIRS), sigma=SIGMA_PAIR):
    """Threshold offset of each matched pair for mismatch sample index of a run seed."""
    generator = np.random.default_rng([int(seed), int(index)])
    return sigma * generator.standard_normal(pairs)


def tail_offsets(sign):
    """Pair offsets of a die at TAIL_SIGMAS of the combined offset, sign +1 or -1."""
    if sign not in (1, -1):
        raise ValueError(f"tail sign must be +1 or -1, not {sign}")
    offsets = np.zeros(len(PAIRS))
    offsets[0] = sign * TAIL_SIGMAS * OFFSET_SIGMA
    return offsets


def mismatch_lines(instance, offsets):
    """alter lines that split each pair's offset between its two devices."""
    lines = []
    for (first, second), offset in zip(PAIRS, offsets):
        lines.append(f"alter @n.{instance}.{first}[delvtrand] = {offset / 2:.6e}")
        lines.append(f"alter @n.{instance}.{second}[delvtrand] = {-offset / 2:.6e}")
    return lines


# ------------------------------------------------------------------------------
# Comparator deck
# ------------------------------------------------------------------------------
def decision_time(index):
    """Rising clock edge of decision index, counted after the warm-up."""
    return FIRST_RISE + (index + WARMUP) * PERIOD


def bench_cells():
    """Stand-ins for the logic's clock driver and the flop that reads out."""
    return [
        ".subckt calib_inv a y vdd vss",
        f"Np y a vdd vdd pmos_slvt l=20n nfin=4 {junction(4)}",
        f"Nn y a vss vss nmos_slvt l=20n nfin=4 {junction(4)}",
        ".ends calib_inv",
        ".subckt calib_load a vdd vss",
        f"Np y a vdd vdd pmos_rvt l=20n nfin=2 {junction(2)}",
        f"Nn y a vss vss nmos_rvt l=20n nfin=2 {junction(2)}",
        ".ends calib_load",
        "",
    ]


def comparator_deck(env, comparators, decisions, max_step=MAX_STEPS[0]):
    """Deck of independent tx_sacmp instances clocked together.

    comparators is a list of dicts with 'trim' (0..63), 'dv' (V, inp above inn,
    a number or one value per decision) and optional 'offsets' (V per pair).
    Returns the deck text and the times at which out is read."""
    vdd = env["vdd"]
    vref = vdd / 2
    slots = decisions + WARMUP
    stop = FIRST_RISE + slots * PERIOD
    lines = preamble(env, "* tx_sacmp decisions") + bench_cells()
    lines += [
        f"Vdd vdd 0 PWL(0 0 {SUPPLY_RAMP:.3e} {{vdd}})",
        "Vss vss 0 0",
        f"Vref vref_src 0 {vref:.6f}",
    ]

    # The clock source is inverted because each comparator has its own
    # inverter stand-in for the logic's clock driver.
    high = EVALUATE - EDGE
    lines.append(f"Vclk clk_src 0 PULSE({vdd:.4f} 0 {FIRST_RISE - EDGE / 2:.4e} {EDGE:.1e} {EDGE:.1e} "
                 f"{high:.4e} {PERIOD:.4e})")
    lines.append("Rclk clk_src clk_in 50")

    reads = [decision_time(i) + 0.9 * PERIOD for i in range(decisions)]
    for k, comp in enumerate(comparators):
        trims = list(comp["trim"]) if np.ndim(comp["trim"]) else [comp["trim"]] * decisions
        if len(trims) != decisions or any(not 0 <= int(code) < CODES for code in trims):
            raise CalibError(f"trim codes {comp['trim']} do not fit {decisions} decisions")
        dv = comp["dv"]
        steps = list(dv) if np.ndim(dv) else [dv] * decisions
        if len(steps) != decisions:
            raise CalibError("one input step per decision is needed")
        trims = [trims[0]] * WARMUP + trims
        steps = [steps[0]] * WARMUP + steps
        lines.append(f"* comparator {k}")
        points = [(0.0, vref + steps[0])]
        for i in range(1, slots):
            change = FIRST_RISE + i * PERIOD - CHANGE_LEAD
            points += [(change, vref + steps[i - 1]), (change + EDGE, vref + steps[i])]
        lines.append(f"Vp{k} inp_src{k} 0 PWL(" + " ".join(f"{t:.4e} {v:.7f}" for t, v in points) + ")")
        lines.append(f"Rp{k} inp_src{k} inp{k} {INPUT_R:g}")
        lines.append(f"Cp{k} inp{k} 0 {INPUT_C:g}")
        lines.append(f"Rn{k} vref_src inn{k} {INPUT_R:g}")
        lines.append(f"Cn{k} inn{k} 0 {INPUT_C:g}")
        for bit in range(TRIM_BITS):
            levels = code_pwl([int(code) for code in trims], bit, vdd, FIRST_RISE - CHANGE_LEAD, PERIOD)
            lines.append(f"Vt{k}_{bit} trim_src{k}_{bit} 0 PWL({levels})")
            lines.append(f"Rt{k}_{bit} trim_src{k}_{bit} trim{k}_{bit} {STATIC_R:g}")
        lines.append(f"Xck{k} clk_in clk{k} vdd vss calib_inv")
        trims = " ".join(f"trim{k}_{bit}" for bit in range(TRIM_BITS))
        lines.append(f"Xc{k} inp{k} inn{k} clk{k} {trims} out{k} vdd vss tx_sacmp")
        lines.append(f"Xl{k} out{k} vdd vss calib_load")

    lines += ["", f".tran 1p {stop:.4e} 0 {max_step:.2e} uic",
              ".save " + " ".join(f"v(out{k})" for k in range(len(comparators))) + " v(clk0)",
              ".control"]
    for k, comp in enumerate(comparators):
        if comp.get("offsets") is not None:
            lines += mismatch_lines(f"xc{k}", comp["offsets"])
    lines.append("run")
    for k in range(len(comparators)):
        for i, t in enumerate(reads):
            lines.append(f"meas tran o{k}_{i} find v(out{k}) at={t:.4e}")
    lines += ["echo DECISIONS DONE", "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n", reads


VALUE = re.compile(r"^\s*o(\d+)_(\d+)\s*=\s*(\S+)", re.MULTILINE)


def read_decisions(text, comparators, decisions, vdd):
    """Decision bits [comparator][decision] from the meas lines of a log."""
    if "DECISIONS DONE" not in text:
        raise CalibError("the decision run stopped early")
    levels = np.full((comparators, decisions), np.nan)
    for match in VALUE.finditer(text):
        k, i = int(match.group(1)), int(match.group(2))
        if k >= comparators or i >= decisions:
            raise CalibError(f"unexpected decision o{k}_{i}")
        try:
            levels[k, i] = float(match.group(3))
        except ValueError:
            raise CalibError(f"unreadable decision o{k}_{i} = {match.group(3)}")
    if np.isnan(levels).any():
        raise CalibError("a decision is missing from the log")
    low, high = levels < 0.2 * vdd, levels > 0.8 * vdd
    if not (low | high).all():
        raise CalibError("an output sat between the rails when it was read")
    return high.astype(int)


def simulate(folder, name, deck_for, steps, paused=False):
    """Write deck_for(max_step) and run it, again with the next smaller step
    limit after a Newton failure (the failed log is kept); returns the log."""
    os.makedirs(folder, exist_ok=True)
    spicerun.write_spiceinit(folder)
    log = os.path.join(folder, f"{name}.log")
    for max_step in steps:
        with open(os.path.join(folder, f"{name}.sp"), "w") as handle:
            handle.write(deck_for(max_step))
        try:
            if paused:
                run_paused(folder, f"{name}.sp")
            else:
                spicerun.run(folder, f"{name}.sp", DECK_TIMEOUT)
        except spicerun.SpiceError as error:
            numeric = any(word in str(error).lower() for word in NEWTON_FAILURES)
            if not numeric or max_step == steps[-1]:
                raise
            simulate.retries += 1
            os.replace(log, os.path.join(folder, f"{name}_{max_step * 1e12:g}ps.log"))
            continue
        with open(log, errors="replace") as handle:
            return handle.read()


simulate.retries = 0


def cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def run_decisions(env, folder, name, comparators, decisions):
    """Simulate the decisions; returns bits [comparator][decision] and the
    CPU seconds of the runs, retries included."""
    start = cpu_seconds()
    log = simulate(folder, name, lambda step: comparator_deck(env, comparators, decisions, step)[0], MAX_STEPS)
    return read_decisions(log, len(comparators), decisions, env["vdd"]), cpu_seconds() - start


# ------------------------------------------------------------------------------
# Logic's algorithms
# ------------------------------------------------------------------------------
def majority(votes):
    votes = list(votes)
    if len(votes) != VOTES or any(vote not in (0, 1) for vote in votes):
        raise CalibError(f"a trim step needs {VOTES} decisions of 0 or 1, got {votes}")
    return int(sum(votes) * 2 > len(votes))


TRIM_OK, NO_ANSWER, TRIM_END = "ok", "no answer", "trim end"


def logic_trim(decide_ends, decide_votes, count):
    """Offset trim of count comparators, as the logic's sequencer runs it.

    decide_ends() returns, for each comparator, one decision at trim 0 and one
    at trim 63, and decide_votes(codes) VOTES decisions at the given codes,
    both inputs at vref. Equal answers at the ends stop the trim (no answer,
    code 63). Otherwise the search starts at 32, MSB first, and keeps a bit
    while its majority equals the answer at trim 0, so it ends on the last
    code on the trim-0 side of the threshold. A result of 0 or 63 is a trim
    end. Returns the codes and a status for each comparator."""
    ends = decide_ends()
    if len(ends) != count:
        raise CalibError("an end decision set is missing comparators")
    low_end = []
    for pair in ends:
        if len(pair) != 2 or any(bit not in (0, 1) for bit in pair):
            raise CalibError(f"end decisions must be two bits, got {pair}")
        low_end.append(pair[0])
    status = [TRIM_OK if pair[0] != pair[1] else NO_ANSWER for pair in ends]
    codes = [0] * count
    for bit in reversed(range(TRIM_BITS)):
        trial = [code | (1 << bit) for code in codes]
        votes = decide_votes(trial)
        if len(votes) != count:
            raise CalibError("a decision set is missing comparators")
        codes = [tried if majority(vote) == low else code
                 for code, tried, vote, low in zip(codes, trial, votes, low_end)]
    for k in range(count):
        if status[k] == NO_ANSWER:
            codes[k] = CODES - 1
        elif codes[k] in (0, CODES - 1):
            status[k] = TRIM_END
    return codes, status


def threshold_search(decide, count, low, high, resolution):
    """Input-referred threshold of count comparators by bisection.

    decide(levels) returns one decision per comparator with inp - inn at the
    given level. low and high are numbers or one per comparator, and the
    narrowest bracket is halved down to resolution, the others as often. The
    threshold is where out changes from 0 to 1. Returns the
    thresholds and a flag per comparator that is set when the search ended
    at an end of the bracket, where the threshold may lie outside it."""
    low = np.broadcast_to(np.asarray(low, dtype=float), (count,)).copy()
    high = np.broadcast_to(np.asarray(high, dtype=float), (count,)).copy()
    if (high <= low).any():
        raise CalibError("a search bracket is empty")
    lows, highs = low.copy(), high.copy()
    steps = int(np.ceil(np.log2(np.min(high - low) / resolution)))
    for _ in range(steps):
        middle = (lows + highs) / 2
        bits = decide(list(middle))
        if len(bits) != count:
            raise CalibError("a decision set is missing comparators")
        for k in range(count):
            if bits[k] not in (0, 1):
                raise CalibError(f"decision {bits[k]} is not 0 or 1")
            if bits[k]:
                highs[k] = middle[k]
            else:
                lows[k] = middle[k]
    outside = (lows <= low) | (highs >= high)
    return (lows + highs) / 2, outside


def pullup_search(node_above, last=CODES - 1):
    """Pull-up calibration: the first code whose decision is 1, or None at the end."""
    for code in range(last + 1):
        if node_above(code):
            return code
    return None


def pulldown_search(node_above, last=CODES - 1):
    """Pull-down calibration: the first code whose decision is 0, or None at the end."""
    for code in range(last + 1):
        if not node_above(code):
            return code
    return None


# ------------------------------------------------------------------------------
# Replica sweep
# ------------------------------------------------------------------------------
def code_pwl(codes, bit, vdd, start, hold):
    """PWL points that hold bit of each code in turn for hold seconds."""
    points = [(0.0, vdd * ((codes[0] >> bit) & 1))]
    for index in range(1, len(codes)):
        before, after = (codes[index - 1] >> bit) & 1, (codes[index] >> bit) & 1
        if before != after:
            change = start + index * hold
            points += [(change, vdd * before), (change + EDGE, vdd * after)]
    return " ".join(f"{t:.4e} {v:.4f}" for t, v in points)


# The operating point of BSIM-CMG decks only converges through gmin stepping,
# which reports a singular matrix, so the sweeps are quasi-static transients
# from zero that step the code every REPLICA_HOLD.
REPLICA_START = 0.3e-9
REPLICA_HOLD  = 0.3e-9
REPLICA_STEPS = (25e-12, 10e-12, 5e-12)
REPLICA_AVERAGE = 50e-12

# A change of zsel drives pu_g, and with it 928 gate fins, through the
# decode, so each sweep first holds its first code for REPLICA_LEAD holds.
REPLICA_LEAD  = 3

# With zq held, every trim leg carries its own current, so the current sweep
# takes code 0 and the six single-bit codes, and code 63 checks their sum.
# Its codes flip up to five bits at once, so they are held longer.
LEG_CODES     = [0, 1, 2, 4, 8, 16, 32, 63]
LEG_HOLD      = 0.6e-9
LEG_SUM_LIMIT = 1e-3             # code 63 against the sum of the legs


def replica_halves(mode, code_pu=None):
    """(label, zsel, pull-up codes, pull-down codes) of each sweep in a deck."""
    codes, zeros = list(range(CODES)), [0] * CODES
    if mode == "legs":
        return [("pu", 0, LEG_CODES, [0] * len(LEG_CODES)),
                ("pd", 3, [0] * len(LEG_CODES), LEG_CODES)]
    if mode == "pullup":
        return [("0", 0, codes, zeros)]
    if mode == "pulldown":
        if code_pu is None or not 0 <= int(code_pu) < CODES:
            raise CalibError(f"the pull-down sweep needs a pull-up code, got {code_pu}")
        return [("1", 1, [int(code_pu)] * CODES, codes)]
    raise CalibError(f"unknown replica sweep {mode}")


def replica_deck(env, mode, code_pu=None, max_step=REPLICA_STEPS[0]):
    """Code sweep of tx_zrep with tx_sacmp on its inputs.

    In mode legs the zq pin is forced to VDD/2. Copy one pulls up at zsel 0
    and, with its switch gates high in park (zsel 3), pulls down through the
    same legs as the pull-down half, so the measures give both replica
    currents i(vzq) at LEG_CODES. In modes pullup and pulldown the zq pin carries
    Rref and the measures give v(zq), v(mid), v(inp) and v(inn) of the
    logic's pull-up search (zsel 0) or pull-down search (zsel 1, the
    pull-up half at code_pu)."""
    vdd = env["vdd"]
    currents = mode == "legs"
    hold = LEG_HOLD if currents else REPLICA_HOLD
    halves = replica_halves(mode, code_pu)
    count = len(halves[0][2])
    held = lambda values: [values[0]] * REPLICA_LEAD + list(values)
    pu_codes = [code for half in halves for code in held(half[2])]
    pd_codes = [code for half in halves for code in held(half[3])]
    selects = [half[1] for half in halves for _ in range(REPLICA_LEAD + count)]
    stop = REPLICA_START + len(selects) * hold
    lines = preamble(env, "* tx_zrep code sweep")
    lines += [f"Vdd vdd 0 PWL(0 0 {SUPPLY_RAMP:.3e} {{vdd}})", "Vss vss 0 0",
              f"Vref vref_src 0 {vdd / 2:.6f}", "Rref_src vref_src vref 1k", "Cvref vref 0 100f"]
    if currents:
        lines.append(f"Vzq zq 0 {vdd / 2:.6f}")
    else:
        lines.append(f"Rref zq 0 {RREF}")
    for bit in range(TRIM_BITS):
        lines.append(f"Vpu{bit} zpu_src{bit} 0 PWL({code_pwl(pu_codes, bit, vdd, REPLICA_START, hold)})")
        lines.append(f"Rpu{bit} zpu_src{bit} zcode_pu{bit} {STATIC_R:g}")
        lines.append(f"Vpd{bit} zpd_src{bit} 0 PWL({code_pwl(pd_codes, bit, vdd, REPLICA_START, hold)})")
        lines.append(f"Rpd{bit} zpd_src{bit} zcode_pd{bit} {STATIC_R:g}")
        lines.append(f"Vtr{bit} trim{bit} 0 {vdd * ((TRIM_START >> bit) & 1):.4f}")
    for bit, name in ((0, "zsel0"), (1, "zsel1")):
        lines.append(f"V{name} {name}_src 0 PWL({code_pwl(selects, bit, vdd, REPLICA_START, hold)})")
        lines.append(f"R{name} {name}_src {name} {STATIC_R:g}")
    lines.append("Vclk clk 0 0")
    zpu = " ".join(f"zcode_pu{bit}" for bit in range(TRIM_BITS))
    zpd = " ".join(f"zcode_pd{bit}" for bit in range(TRIM_BITS))
    trims = " ".join(f"trim{bit}" for bit in range(TRIM_BITS))
    lines += [f"Xrep {zpu} {zpd} zsel0 zsel1 zq vref inp inn vdd vss tx_zrep",
              f"Xcmp inp inn clk {trims} out vdd vss tx_sacmp",
              "", ".options klu",
              f".tran 1p {stop:.4e} 0 {max_step:.2e} uic",
              ".control", "run"]
    for index, (label, _, _, _) in enumerate(halves):
        for code in range(count):
            end = REPLICA_START + (index * (REPLICA_LEAD + count) + REPLICA_LEAD + code + 1) * hold
            window = f"from={end - REPLICA_AVERAGE:.4e} to={end:.4e}"
            if currents:
                lines.append(f"meas tran r_{label}_{code} avg i(vzq) {window}")
            else:
                for probe in ("zq", "xrep.mid", "inp", "inn"):
                    lines.append(f"meas tran n_{label}_{code}_{probe.split('.')[-1]} avg v({probe}) {window}")
    lines += ["echo REPLICA DONE", "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def run_replica(env, folder, mode, code_pu=None):
    """Replica sweep of one mode; see replica_deck and parse_replica."""
    name = mode if code_pu is None else f"{mode}{int(code_pu)}"
    log = simulate(folder, name, lambda step: replica_deck(env, mode, code_pu, step), REPLICA_STEPS)
    halves = replica_halves(mode, code_pu)
    return parse_replica(log, [half[0] for half in halves], mode == "legs", len(halves[0][2]))


REPLICA_VALUE = re.compile(r"^\s*([rn])_(\w+?)_(\d+)(?:_(\w+))?\s*=\s*(\S+)", re.MULTILINE)
NODE_PROBES = ("zq", "mid", "inp", "inn")


def parse_replica(text, sides, currents, count=CODES):
    """Tables of a replica sweep log; each of the count steps of every side
    must be there.

    Currents give {'pu': [i], 'pd': [i]}; nodes give {'0': [[v(zq), v(mid),
    v(inp), v(inn)] per code], '1': [...]}."""
    if "REPLICA DONE" not in text:
        raise CalibError("the replica sweep stopped early")
    found = {}
    for kind, side, code, probe, value in REPLICA_VALUE.findall(text):
        if (kind == "r") != currents:
            raise CalibError(f"unexpected replica measure {kind}_{side}_{code}")
        try:
            found[(side, int(code), probe)] = float(value)
        except ValueError:
            raise CalibError(f"unreadable replica measure {kind}_{side}_{code} = {value}")
    probes = ("",) if currents else NODE_PROBES
    table = {}
    for side in sides:
        rows = []
        for code in range(count):
            row = []
            for probe in probes:
                if (side, code, probe) not in found:
                    raise CalibError(f"replica sweep {side} is missing code {code} {probe}".rstrip())
                row.append(found[(side, code, probe)])
            rows.append(row[0] if currents else row)
        table[side] = rows
    return table


# ------------------------------------------------------------------------------
# Model parameters
# ------------------------------------------------------------------------------
DELAY_INPUT = 10e-3
DELAY_STEPS = (2.5e-12, 1e-12)


DELAY_VALUE = re.compile(r"^\s*delay(\d+)\s*=\s*(\S+)", re.MULTILINE)


def comparator_delay(env, folder):
    """Mean delay from clk at VDD/2 to out at VDD/2 for +-10 mV decisions."""
    vdd = env["vdd"]
    steps = [DELAY_INPUT, -DELAY_INPUT, DELAY_INPUT, -DELAY_INPUT]
    measures = []
    for index in range(1, len(steps)):
        start = decision_time(index) - PERIOD / 4
        measures.append(f"meas tran delay{index} trig v(clk0) val={vdd / 2:.4f} rise=1 td={start:.4e} "
                        f"targ v(out0) val={vdd / 2:.4f} cross=1 td={start:.4e}")

    def deck_for(max_step):
        text, _ = comparator_deck(env, [{"trim": TRIM_START, "dv": steps}], len(steps), max_step)
        return text.replace("echo DECISIONS DONE", "\n".join(measures) + "\necho DECISIONS DONE")

    log = simulate(folder, "delay", deck_for, DELAY_STEPS)
    bits = read_decisions(log, 1, len(steps), vdd)
    if list(bits[0]) != [1, 0, 1, 0]:
        raise CalibError(f"the delay decisions came out {list(bits[0])}")
    return parse_delays(log, len(steps) - 1)


def parse_delays(text, count):
    found = {int(index): value for index, value in DELAY_VALUE.findall(text)}
    if sorted(found) != list(range(1, count + 1)):
        raise CalibError("a delay measure is missing")
    try:
        delays = [float(found[index]) for index in range(1, count + 1)]
    except ValueError:
        raise CalibError("unreadable delay measure")
    if any(not 0 < delay < EVALUATE for delay in delays):
        raise CalibError(f"delay outside the evaluate phase: {delays}")
    return float(np.mean(delays))


def leg_table(measured):
    """Conductance of every code from those at LEG_CODES, each leg on its own."""
    if len(measured) != len(LEG_CODES):
        raise CalibError(f"{len(measured)} replica conductances for {len(LEG_CODES)} codes")
    base = measured[0]
    legs = [measured[LEG_CODES.index(1 << bit)] - base for bit in range(TRIM_BITS)]
    table = [base + sum(legs[bit] for bit in range(TRIM_BITS) if (code >> bit) & 1)
             for code in range(CODES)]
    full = measured[LEG_CODES.index(CODES - 1)]
    if abs(table[-1] - full) > LEG_SUM_LIMIT * abs(full):
        raise CalibError(f"replica code {CODES - 1} gives {full:.5g} S, its legs add to "
                         f"{table[-1]:.5g} S")
    return table


def model_parameters(folder, settings=None):
    """Replica tables and comparator figures of one corner for the model.

    settings maps the SIGNOFF_* names (os.environ when None); folder is where
    the decks run. Returns zrep_pu_g and zrep_pd_g (64 conductances in S of
    the 8-unit pull-up and pull-down replica at a node voltage of VDD/2,
    index = code), cmp_threshold_v (the trim table, see trim_table),
    cmp_delay_s, rref_ohm and vdd."""
    env = environment(settings)
    vdd = env["vdd"]
    currents = run_replica(env, folder, "legs")
    pull_up = leg_table([current / (vdd / 2) for current in currents["pu"]])
    pull_down = leg_table([-current / (vdd / 2) for current in currents["pd"]])
    if min(pull_up) <= 0 or min(pull_down) <= 0:
        raise CalibError("a replica conductance is not positive")
    return {"zrep_pu_g": pull_up, "zrep_pd_g": pull_down,
            "cmp_threshold_v": list(trim_table(env, folder)),
            "cmp_delay_s": comparator_delay(env, folder),
            "rref_ohm": RREF, "vdd": vdd}


# ------------------------------------------------------------------------------
# Threshold run
# ------------------------------------------------------------------------------
# One transient takes every comparator through its own bisection with the
# decisions back to back, and ngspice stops after each decision so that its
# control script can set the next input levels. Slot 0 is the warm-up, at
# the first level of the search.
READ_DELAY      = 20e-12         # after the clock falls

# At a 10 ps limit the threshold runs stopped on a singular matrix in the
# trim cells at tt, so they start at 5 ps, which reads every threshold within
# 0.2 mV of a 2.5 ps run.
SEARCH_STEPS    = (5e-12, 2.5e-12)

# The table's anchors are searched over TABLE_SPAN, and every other code
# over GUESS_SPAN around a cubic through the anchors of its half, to the same
# resolution. The halves meet where every bit flips, because the step from
# code 31 to 32 was 1.9 mV at ff against 2.6 to 2.9 mV around it, and one
# polynomial over all codes missed codes 29 to 31 there by up to 0.8 mV. A
# code whose threshold the guess missed is searched again over TABLE_SPAN.
# Decks hold at most DECK_UNITS comparators, because a comparator costs more
# CPU time in a larger deck: 0.17 s a decision in a deck of 6 and 0.23 s in a
# deck of 18 at tt.
TABLE_ANCHORS   = (0, 10, 21, 31, 32, 42, 53, 63)
TABLE_SPAN      = 192e-3
TABLE_STEPS     = 11
GUESS_SPAN      = 0.75e-3
GUESS_STEPS     = 3
DECK_UNITS      = 6


def read_time(slot):
    return FIRST_RISE + slot * PERIOD + EVALUATE + READ_DELAY


def search_deck(env, units, steps, max_step):
    """Deck and control script of a threshold run.

    units is a list of dicts with 'trim' (0..63), 'low' and 'high' (the
    bracket of inp - inn, V) and optional 'offsets' (V per pair). Each level
    is split evenly about vref, as the logic's trim sees both inputs on
    vref."""
    vdd, vref = env["vdd"], env["vdd"] / 2
    slots = steps + WARMUP
    stop = read_time(slots - 1) + 10e-12
    lines = preamble(env, "* tx_sacmp threshold run") + bench_cells()
    lines += [
        f"Vdd vdd 0 PWL(0 0 {SUPPLY_RAMP:.3e} {{vdd}})",
        "Vss vss 0 0",
        f"Vclk clk_src 0 PULSE({vdd:.4f} 0 {FIRST_RISE - EDGE / 2:.4e} {EDGE:.1e} {EDGE:.1e} "
        f"{EVALUATE - EDGE:.4e} {PERIOD:.4e})",
        "Rclk clk_src clk_in 50",
    ]
    for k, unit in enumerate(units):
        code = unit["trim"]
        if code != int(code) or not 0 <= code < CODES:
            raise CalibError(f"trim code {code} is not a code")
        if not unit["high"] > unit["low"]:
            raise CalibError(f"the bracket {unit['low']} to {unit['high']} V is empty")
        middle = (unit["low"] + unit["high"]) / 2
        lines.append(f"Vp{k} inp_src{k} 0 DC {vref + middle / 2:.7f}")
        lines.append(f"Rp{k} inp_src{k} inp{k} {INPUT_R:g}")
        lines.append(f"Cp{k} inp{k} 0 {INPUT_C:g}")
        lines.append(f"Vn{k} inn_src{k} 0 DC {vref - middle / 2:.7f}")
        lines.append(f"Rn{k} inn_src{k} inn{k} {INPUT_R:g}")
        lines.append(f"Cn{k} inn{k} 0 {INPUT_C:g}")
        for bit in range(TRIM_BITS):
            lines.append(f"Vt{k}_{bit} trim_src{k}_{bit} 0 DC {vdd * ((int(code) >> bit) & 1):.4f}")
            lines.append(f"Rt{k}_{bit} trim_src{k}_{bit} trim{k}_{bit} {STATIC_R:g}")
        trims = " ".join(f"trim{k}_{bit}" for bit in range(TRIM_BITS))
        lines.append(f"Xck{k} clk_in clk{k} vdd vss calib_inv")
        lines.append(f"Xc{k} inp{k} inn{k} clk{k} {trims} out{k} vdd vss tx_sacmp")
        lines.append(f"Xl{k} out{k} vdd vss calib_load")
    lines += ["", ".save " + " ".join(f"v(out{k})" for k in range(len(units))), ".control"]
    for k, unit in enumerate(units):
        if unit.get("offsets") is not None:
            lines += mismatch_lines(f"xc{k}", unit["offsets"])

    # bracket of each comparator
    for k, unit in enumerate(units):
        lines += [f"let lo{k} = {unit['low']:.9e}", f"let hi{k} = {unit['high']:.9e}",
                  f"let lev{k} = (lo{k} + hi{k})/2"]
    lines += ["let rail = 0", f"stop when time > {read_time(0):.6e}",
              f"tran 1p {stop:.6e} 0 {max_step:.2e} uic"]

    for slot in range(slots):
        lines += [f"* slot {slot}", "let n = length(time)"]
        for k in range(len(units)):
            lines += [f"let v{k} = v(out{k})[n-1]", f"let b{k} = v{k} gt {vref:.4f}",
                      f"let rail = rail + (v{k} gt {0.2 * vdd:.4f})*(v{k} lt {0.8 * vdd:.4f})",
                      f"echo SLOT {slot} {k} $&b{k}"]
        if slot >= WARMUP:
            for k in range(len(units)):
                lines += [f"if b{k} eq 1", f"  let hi{k} = lev{k}", "else", f"  let lo{k} = lev{k}", "end",
                          f"let lev{k} = (lo{k} + hi{k})/2", f"let lv = {vref:.6f} + lev{k}/2",
                          f"alter vp{k} dc = $&lv", f"let lv = {vref:.6f} - lev{k}/2",
                          f"alter vn{k} dc = $&lv"]
        if slot != slots - 1:
            lines += ["delete all", f"stop when time > {read_time(slot + 1):.6e}", "resume"]

    for k in range(len(units)):
        lines.append(f"echo RESULT {k} $&lo{k} $&hi{k}")
    lines += ["echo RAIL $&rail", "echo THRESHOLD RUN DONE", "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def parse_search_run(text, units, slots):
    """Logged decisions [slot][comparator], final brackets and the mid-rail count."""
    if "THRESHOLD RUN DONE" not in text:
        raise CalibError("the threshold run stopped early")
    bits = np.full((slots, units), -1)
    results = {}
    rail = None
    for line in text.splitlines():
        words = line.split()
        if not words:
            continue
        try:
            if words[0] == "SLOT" and len(words) == 4:
                slot, k, bit = int(words[1]), int(words[2]), float(words[3])
                if not (0 <= slot < slots and 0 <= k < units) or bit not in (0.0, 1.0):
                    raise CalibError(f"unexpected decision line: {line.strip()}")
                bits[slot, k] = bit
            elif words[0] == "RESULT" and len(words) == 4:
                k = int(words[1])
                if not 0 <= k < units:
                    raise CalibError(f"unexpected result line: {line.strip()}")
                results[k] = (float(words[2]), float(words[3]))
            elif words[0] == "RAIL" and len(words) == 2:
                rail = int(float(words[1]))
        except ValueError:
            raise CalibError(f"unreadable threshold run line: {line.strip()}")
    if (bits < 0).any():
        raise CalibError("a decision is missing from the threshold run")
    if sorted(results) != list(range(units)):
        raise CalibError("a result is missing from the threshold run")
    if rail is None:
        raise CalibError("the threshold run did not count mid-rail outputs")
    return bits, results, rail


def replay_search(bits, low, high, steps):
    """Thresholds and end flags of threshold_search on the logged decisions
    of a threshold run."""
    count = bits.shape[1]
    queue = list(range(WARMUP, WARMUP + steps))
    if bits.shape[0] != WARMUP + steps:
        raise CalibError(f"{bits.shape[0]} slots logged for {steps} steps")
    width = np.min(np.asarray(high, dtype=float) - np.asarray(low, dtype=float))
    return threshold_search(lambda levels: [int(bit) for bit in bits[queue.pop(0)]], count,
                            low, high, width / 2 ** steps * 1.0001)


# ngspice reports each stop of a threshold run with these two lines, and the
# project's log check reads the first as a failure. Only these exact lines
# are dropped before the log is checked again.
PAUSE_LINES = re.compile(r"^(doAnalyses: pause requested|(tran )?simulation interrupted)$")


def run_paused(folder, deck_name):
    """spicerun.run for a deck that stops and resumes its own transient."""
    try:
        spicerun.run(folder, deck_name, DECK_TIMEOUT)
    except spicerun.SpiceError as error:
        if "pause requested" not in str(error):
            raise
        log = os.path.join(folder, os.path.splitext(deck_name)[0] + ".log")
        with open(log, errors="replace") as handle:
            spicerun.check_log(without_pauses(handle.read()))


def without_pauses(text):
    return "\n".join(line for line in text.splitlines() if not PAUSE_LINES.match(line.strip()))


def run_thresholds(env, folder, name, units, steps):
    """Input-referred threshold of each unit of search_deck in V, and a flag
    per unit set when its search ended at an end of its bracket. The units
    are split into decks of at most DECK_UNITS. Each deck's own brackets must
    agree with the search replayed on its decisions, and mid-rail reads fail."""
    if not units:
        raise CalibError("a threshold run needs a comparator")
    found, outside = np.zeros(len(units)), np.zeros(len(units), dtype=bool)
    decks = -(-len(units) // DECK_UNITS)
    for index, part in enumerate(np.array_split(np.arange(len(units)), decks)):
        group = [units[k] for k in part]
        deck_name = f"{name}_{index}" if decks > 1 else name
        log = simulate(folder, deck_name, lambda step: search_deck(env, group, steps, step), SEARCH_STEPS,
                       paused=True)
        bits, results, rail = parse_search_run(log, len(group), steps + WARMUP)
        if rail:
            raise CalibError(f"{rail} comparator outputs sat between the rails when read")
        low = [unit["low"] for unit in group]
        high = [unit["high"] for unit in group]
        found[part], outside[part] = replay_search(bits, low, high, steps)
        for k, (lo, hi) in results.items():
            if abs((lo + hi) / 2 - found[part[k]]) > 1e-6:
                raise CalibError(f"comparator {part[k]}: the deck's search disagrees with its decisions")
    return found, outside


# ------------------------------------------------------------------------------
# Trim table
# ------------------------------------------------------------------------------
def trim_table(env, folder):
    """Input-referred threshold of tx_sacmp without mismatch at every trim
    code, in V, index = code."""
    anchors = list(TABLE_ANCHORS)
    wide = lambda codes: [{"trim": code, "low": -TABLE_SPAN, "high": TABLE_SPAN} for code in codes]
    found, outside = run_thresholds(env, folder, "table_anchors", wide(anchors), TABLE_STEPS)
    if outside.any():
        raise CalibError(f"the threshold at trim {anchors[int(np.argmax(outside))]} lies beyond "
                         f"{TABLE_SPAN * 1e3:.0f} mV")
    table = np.full(CODES, np.nan)
    table[anchors] = found
    guess = table_guess(anchors, found)

    # every other code near its guess
    rest = [code for code in range(CODES) if code not in anchors]
    units = [{"trim": code, "low": guess[code] - GUESS_SPAN, "high": guess[code] + GUESS_SPAN}
             for code in rest]
    table[rest], outside = run_thresholds(env, folder, "table", units, GUESS_STEPS)
    missed = [code for code, flag in zip(rest, outside) if flag]
    if missed:
        table[missed], outside = run_thresholds(env, folder, "table_missed", wide(missed), TABLE_STEPS)
        if outside.any():
            raise CalibError(f"the threshold at trim {missed[int(np.argmax(outside))]} lies beyond "
                             f"{TABLE_SPAN * 1e3:.0f} mV")
    trim_table.missed = len(missed)
    return table


trim_table.missed = 0


def table_guess(anchors, thresholds):
    """Threshold at every code from a cubic through the anchors of its half."""
    anchors, thresholds = np.asarray(anchors), np.asarray(thresholds, dtype=float)
    codes = np.arange(CODES)
    guess = np.zeros(CODES)
    for half in (codes < CODES // 2, codes >= CODES // 2):
        chosen = half[anchors]
        if chosen.sum() < 4:
            raise CalibError("each half of the trim table needs four anchors")
        guess[half] = np.polyval(np.polyfit(anchors[chosen], thresholds[chosen], 3), codes[half])
    return guess


def table_figures(table):
    """Range ends and the largest and smallest step between adjacent codes,
    in V. Steps are taken in the trim's own direction (code 0 to code 63), so
    a step against it comes out negative as the smallest."""
    table = checked_table(table)
    steps = np.diff(table) * np.sign(table[-1] - table[0])
    return {"low": float(table.min()), "high": float(table.max()),
            "step_max": float(steps.max()), "step_min": float(steps.min())}


def checked_table(table):
    table = np.asarray(table, dtype=float)
    if table.shape != (CODES,):
        raise CalibError(f"a trim table needs {CODES} thresholds, got shape {table.shape}")
    if not np.isfinite(table).all():
        raise CalibError("a trim table threshold is not a number")
    if table[-1] == table[0]:
        raise CalibError("the trim table has the same threshold at both ends")
    return table


def pick_codes(table, untrimmed):
    """The logic's trim of each die on the table shifted by the die's offset.

    untrimmed holds each die's threshold at TRIM_START, so its threshold at
    code c is taken as table[c] plus its difference from table[TRIM_START].
    Returns the codes, the status of each trim and the residual thresholds
    that the shifted table predicts at those codes."""
    table = checked_table(table)
    shifts = np.asarray(untrimmed, dtype=float) - table[TRIM_START]
    count = len(shifts)

    # both inputs at vref, so out is 1 where the threshold lies below zero
    def decide(k, code):
        return int(table[code] + shifts[k] < 0.0)

    codes, status = logic_trim(lambda: [[decide(k, 0), decide(k, CODES - 1)] for k in range(count)],
                               lambda trial: [[decide(k, code)] * VOTES for k, code in enumerate(trial)],
                               count)
    predicted = [float(table[code] + shifts[k]) for k, code in enumerate(codes)]
    return codes, status, predicted
