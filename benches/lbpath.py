#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# lbpath.py         loopback return path block testbench
# ------------------------------------------------------------------------------
"""PRBS7 through tx_lbbuf, four tx_lbsamp and tx_lbdes, captured on ck2g.

Usage: python3 benches/lbpath.py [--corner tt|ss|ff] [--wl 1|2] [--dir DIR]
"""

import argparse
import os
import subprocess
import sys
import time

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
sys.path.insert(0, HERE)
import kitcells  # noqa: E402
import txmeas  # noqa: E402

PDK = os.environ.get("PDK_ROOT", "/opt/pdk")
OSDI = os.path.join(PDK, "asap7", "models", "osdi", "bsimcmg.osdi")
MODELS = os.path.join(PDK, "asap7", "models", "ngspice")

# ------------------------------------------------------------------------------
# Corners and timing
# ------------------------------------------------------------------------------

CORNERS = {
    #        card          vdd    temp  rscale cscale
    "tt": ("7nm_TT.pm", 0.700,   25,   1.0,   1.0),
    "ff": ("7nm_FF.pm", 0.735,  -40,   0.8,   0.8),
    "ss": ("7nm_SS.pm", 0.665,  125,   1.2,   1.2),
}

UI        = 62.5e-12
PERIOD    = 4 * UI
T0        = 200e-12      # first ck0 source edge
EDGE      = 15e-12
RST_OFF   = 390e-12      # rst_n released clear of both ck0 edges
EN_STARTS = (1030e-12, 1030e-12 + PERIOD)
SETTLE    = 1.5e-9       # lb_en to the first timed edge
COMPARE   = 2.0e-9       # lb_en to the first compared word
TSTOP     = 8.6e-9
STEP      = "1p"
TIMEOUT   = 1800
FIRE      = -1           # the pmos StrongARM fires on the falling ckf

BLOCKS   = ("tx_lbbuf", "tx_lbsamp", "tx_lbdes")
UPSTREAM = ("tx_mux41", "tx_ser84")
KIT      = ("INVx2_ASAP7_75t_R", "DFFHQNx1_ASAP7_75t_R")


class BenchError(Exception):
    pass


KIT_PORTS = {}


def kit_ports(text):
    """Port order of each extracted kit cell, which differs between views."""
    for line in text.splitlines():
        words = line.split()
        if words and words[0].lower() == ".subckt":
            KIT_PORTS[words[1]] = [w.upper() for w in words[2:] if "=" not in w]


def kit(name, cell, **pins):
    pins.setdefault("VDD", "vdd")
    pins.setdefault("VSS", "vss")
    if cell not in KIT_PORTS:
        raise BenchError(f"kit cell {cell} was not extracted")
    try:
        nets = [pins[port] for port in KIT_PORTS[cell]]
    except KeyError as missing:
        raise BenchError(f"kit cell {cell} has an unconnected pin {missing}")
    return f"{name} {' '.join(nets)} {cell}"


# ------------------------------------------------------------------------------
# Pattern
# ------------------------------------------------------------------------------

def prbs7(count, seed=0x7F):
    state = seed
    bits = []
    for _ in range(count):
        new = ((state >> 6) ^ (state >> 5)) & 1
        bits.append((state >> 6) & 1)
        state = ((state << 1) | new) & 0x7F
    return bits


def pwl_bits(bits, start, vdd, invert):
    """PWL text for an NRZ stream whose bit j starts at start + j*UI."""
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
    points.append((TSTOP, level[-1]))
    return " ".join(f"{t * 1e12:.3f}p {v:.4f}" for t, v in points)


def step_pwl(at, vdd, rising):
    """Level change at `at`, written for a source that feeds a kit inverter."""
    before, after = (vdd, 0.0) if rising else (0.0, vdd)
    return (f"pwl(0 {before} {(at - EDGE / 2) * 1e12:.3f}p {before} "
            f"{(at + EDGE / 2) * 1e12:.3f}p {after})")


# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------

PREDRV_STANDIN = """
* Pre-driver main first stage and tap NAND2 with the sizes of tx_predrv. Its
* twelve select gates are idle, as with the driver off, and load main_i.
.subckt lbpath_predrv main mainb lb_en lb_tap vdd vss
Nnm  main_i main  vss vss nmos_slvt l=20n nfin=4 asej=2.916e-15 adej=2.916e-15 psej=216n pdej=216n
Npm  main_i main  vdd vdd pmos_slvt l=20n nfin=4 asej=2.916e-15 adej=2.916e-15 psej=216n pdej=216n
Nnb  mainb_i mainb vss vss nmos_slvt l=20n nfin=4 asej=2.916e-15 adej=2.916e-15 psej=216n pdej=216n
Npb  mainb_i mainb vdd vdd pmos_slvt l=20n nfin=4 asej=2.916e-15 adej=2.916e-15 psej=216n pdej=216n
Nns  main_i vss   vss vss nmos_slvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=108n pdej=108n m=12
Nps  main_i vdd   vdd vdd pmos_slvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=108n pdej=108n m=12
Nna  lb_tap main_i tm  vss nmos_slvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=108n pdej=108n
Nnc  tm     lb_en vss vss nmos_slvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=108n pdej=108n
Npa  lb_tap main_i vdd vdd pmos_slvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=108n pdej=108n
Npc  lb_tap lb_en vdd vdd pmos_slvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=108n pdej=108n
Cw1 main_i  vss {0.15f*wl*cscale}
Cw2 mainb_i vss {0.15f*wl*cscale}
Cw3 tm      vss {0.15f*wl*cscale}
Cw4 lb_tap  vss {0.15f*wl*cscale}
.ends lbpath_predrv
"""

PROBES = (["lb_en", "ck2g", "lbin", "lb_tap"]
          + [f"q{k}" for k in range(4)] + [f"ckd{k}" for k in range(4)]
          + [f"xs{k}.ckf" for k in range(4)] + ["xdes.c1", "xdes.c3"]
          + [f"lb{k}" for k in range(8)] + [f"qn{k}" for k in range(8)])


def source(name, net, wave):
    """Bench source through 100 ohm into a kit inverter that drives `net`."""
    return (f"V{name} {name}_src 0 {wave}\n"
            f"R{name} {name}_src {name}_in 100\n"
            + kit(f"X{name}", "INVx2_ASAP7_75t_R", A=f"{name}_in", Y=net) + "\n")


def clock(name, net, rise, vdd):
    # the kit inverter flips the source, so the source falls where net rises
    delay = rise - EDGE / 2
    return source(name, net, f"pulse({vdd} 0 {delay * 1e12:.3f}p {EDGE * 1e12:.0f}p "
                             f"{EDGE * 1e12:.0f}p {(PERIOD / 2 - EDGE) * 1e12:.3f}p "
                             f"{PERIOD * 1e12:.0f}p)")


def deck(corner, wl, en_at, bits, data_file, signoff=None):
    card, vdd, temp, rscale, cscale = CORNERS[corner]
    text = [f"* lbpath {corner} wl={wl} lb_en at {en_at * 1e12:.0f} ps"]
    if signoff:
        text += [f".include {signoff['header']}", f".include {signoff['netlist']}"]
    else:
        text += [f".include {os.path.join(MODELS, card)}",
                 f".param vdd={vdd} rscale={rscale} cscale={cscale} wl={wl}",
                 f".temp {temp}"]
        for block in BLOCKS + UPSTREAM:
            text.append(f".include {os.path.join(ROOT, 'circuits', block + '.sp')}")
    text.append(".include kitcells.sp")
    text.append(PREDRV_STANDIN)

    # the supply ramps from zero because the latch loops give no DC solution
    text.append("Vdd vdd 0 pwl(0 0 50p {vdd})\nVss vss 0 0\n")
    text.append("* clocks")
    for k in range(4):
        text.append(clock(f"ck{k * 90}", f"ck{k * 90}", T0 + k * UI, vdd))
    for k in range(4):
        text.append(clock(f"cks{k * 90}", f"cks{k * 90}", T0 + k * UI + UI / 2, vdd))

    text.append("* controls")
    text.append(source("rst", "rst_n", step_pwl(RST_OFF, vdd, True)))
    text.append(source("en", "lb_en", step_pwl(en_at, vdd, True)))
    text.append("Vvref vref_src 0 {vdd/2}\nRvref vref_src vref 1k\nCvref vref 0 100f\n")

    # lane k changes two UI before its window opens
    text.append("* lane data, bit 4n+k of the stream on lane k")
    for k in range(4):
        lane = []
        for n in range(len(bits) // 4):
            lane += [bits[4 * n + k]] * 4
        start = T0 + k * UI - 2 * UI
        wave = pwl_bits(lane[:len(bits)], start, vdd, True)
        text.append(source(f"lane{k}", f"lane{k}", f"pwl({wave})"))
    text.append("Xmux lane0 lane1 lane2 lane3 ck0 ck90 ck180 ck270 main mainb vdd vss tx_mux41")

    text.append("* ck2g from the serializer, data inputs idle")
    text.append("Xser vss vss vss vss vss vss vss vss ck0 ck90 ck180 ck270 rst_n\n"
                "+ pre0 pre1 pre2 pre3 main0 main1 main2 main3 post0 post1 post2 post3\n"
                "+ ck2g vdd vss tx_ser84\n")

    text.append("* loopback path")
    text.append("Xpre main mainb lb_en lb_tap vdd vss lbpath_predrv\n"
                "Xbuf lb_tap lb_en lbin vdd vss tx_lbbuf")
    for k in range(4):
        text.append(f"Xs{k} lbin vref cks{k * 90} lb_en q{k} ckd{k} vdd vss tx_lbsamp")
    text.append("Xdes q0 q1 q2 q3 ckd0 ckd1 ckd2 ckd3 rst_n ck2g\n"
                "+ lb0 lb1 lb2 lb3 lb4 lb5 lb6 lb7 vdd vss tx_lbdes\n")

    text.append("* word capture on ck2g")
    for k in range(8):
        text.append(kit(f"Xcap{k}", "DFFHQNx1_ASAP7_75t_R", CLK="ck2g", D=f"lb{k}", QN=f"qn{k}"))

    vectors = " ".join(f"v({p})" for p in PROBES)
    text.append(f"""
.control
set wr_singlescale
set wr_vecnames
option numdgt=12
option klu
tran {STEP} {TSTOP * 1e9:.3f}n 0 {STEP}
wrdata {data_file} {vectors}
quit
.endc
.end
""")
    return "\n".join(text)


def count_instances():
    """Devices, R and C of the three blocks, flattened, m counted once."""
    subckts = {}
    for block in BLOCKS:
        name = None
        with open(os.path.join(ROOT, "circuits", block + ".sp")) as handle:
            for line in handle:
                words = line.split()
                if not words or words[0].startswith(("*", "+")):
                    continue
                if words[0].lower() == ".subckt":
                    name = words[1]
                    subckts[name] = []
                elif words[0].lower() == ".ends":
                    name = None
                elif name is not None:
                    subckts[name].append(words)

    def flat(name):
        total = 0
        for words in subckts[name]:
            if words[0][0] in "Xx":
                cells = [w for w in words if "=" not in w and w != "$"]
                total += flat(words[words.index("$") - 1] if "$" in words else cells[-1])
            elif words[0][0] in "NnRrCc":
                total += 1
        return total

    return {block: flat(block) for block in BLOCKS}


# ------------------------------------------------------------------------------
# Run
# ------------------------------------------------------------------------------

def start(folder, corner, wl, en_at, bits, tag, signoff=None):
    os.makedirs(folder, exist_ok=True)
    with open(os.path.join(folder, ".spiceinit"), "w") as handle:
        handle.write(f"set num_threads=1\nosdi {OSDI}\n")
    data = f"wave_{tag}.txt"
    if os.path.exists(os.path.join(folder, data)):
        os.remove(os.path.join(folder, data))
    with open(os.path.join(folder, f"lbpath_{tag}.sp"), "w") as handle:
        handle.write(deck(corner, wl, en_at, bits, data, signoff))
    log = open(os.path.join(folder, f"lbpath_{tag}.log"), "w")
    proc = subprocess.Popen(["ngspice", "-b", f"lbpath_{tag}.sp"], cwd=folder,
                            stdout=log, stderr=subprocess.STDOUT)
    return proc, log


def finish(folder, proc, log, tag):
    began = time.time()
    while True:
        pid, status, usage = os.wait4(proc.pid, os.WNOHANG)
        if pid:
            proc.reaped = True
            break
        if time.time() - began > TIMEOUT:
            proc.kill()
            os.wait4(proc.pid, 0)
            proc.reaped = True
            raise BenchError(f"ngspice run {tag} timed out after {TIMEOUT} s")
        time.sleep(0.5)
    log.close()
    code = os.waitstatus_to_exitcode(status)
    with open(os.path.join(folder, f"lbpath_{tag}.log")) as handle:
        text = handle.read()
    if code != 0:
        raise BenchError(f"ngspice run {tag} exited with {code}")
    for word in ("aborted", "Error", "doAnalyses: TRAN"):
        if word in text:
            raise BenchError(f"ngspice run {tag} log reports '{word}'")
    return usage.ru_utime + usage.ru_stime


def load(path):
    if not os.path.isfile(path):
        raise BenchError(f"waveform file missing: {path}")
    with open(path) as handle:
        header = handle.readline().split()
    table = np.loadtxt(path, skiprows=1)
    if table.ndim != 2 or table.shape[0] < 100:
        raise BenchError(f"waveform file too short: {path}")
    waves = {}
    for probe in PROBES:
        key = f"v({probe})"
        if key not in header:
            raise BenchError(f"vector {key} missing from {path}")
        waves[probe] = table[:, header.index(key)]
    waves["time"] = table[:, 0]
    return waves


# ------------------------------------------------------------------------------
# Measures
# ------------------------------------------------------------------------------

def crossings(time_axis, wave, level, direction=0):
    above = wave > level
    index = np.nonzero(above[1:] != above[:-1])[0]
    if direction > 0:
        index = index[above[index + 1]]
    elif direction < 0:
        index = index[~above[index + 1]]
    t0, t1 = time_axis[index], time_axis[index + 1]
    v0, v1 = wave[index], wave[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def window(data_edges, clock_edges):
    """Worst setup (clock after data) and hold (data after clock)."""
    try:
        return txmeas.timing_window(data_edges, clock_edges)
    except txmeas.MeasureError as error:
        raise BenchError(str(error)) from None


def measure(waves, vdd, bits):
    t = waves["time"]
    half = vdd / 2
    en_edges = crossings(t, waves["lb_en"], half, +1)
    if len(en_edges) != 1:
        raise BenchError("lb_en edge not found")
    settled = en_edges[0] + SETTLE
    compared = en_edges[0] + COMPARE
    result = {}

    # sampling instant against the eye centre at the sampler input
    data = crossings(t, waves["lbin"], half)
    data = data[data > settled - UI]
    worst = 0.0
    for k in range(4):
        clocks = crossings(t, waves[f"xs{k}.ckf"], half, FIRE)
        clocks = clocks[(clocks > settled) & (clocks < t[-1] - UI)]
        if len(clocks) < 8:
            raise BenchError(f"sampler {k} clock has too few edges")
        try:
            offset = txmeas.sample_offset(data, clocks, UI)
        except txmeas.MeasureError as error:
            raise BenchError(f"sampler {k}: {error}") from None
        result[f"sample_offset_ui_{k}"] = offset
        worst = max(worst, abs(offset))
    result["sample_offset_ui"] = worst

    # sampler outputs into the re-latch and group flops
    clock_of = {0: "xdes.c3", 1: "xdes.c3", 2: "xdes.c1", 3: "xdes.c1"}
    setups, holds = [], []
    for k in range(4):
        edges = crossings(t, waves[f"q{k}"], half)
        edges = edges[edges > settled]
        clocks = crossings(t, waves[clock_of[k]], half, +1)
        setup, hold = window(edges, clocks[clocks > settled - PERIOD])
        setups.append(setup)
        holds.append(hold)
    result["lbdes_setup_ps"] = min(setups) * 1e12
    result["lbdes_hold_ps"] = min(holds) * 1e12

    # word against the capturing ck2g edge
    ck2g = crossings(t, waves["ck2g"], half, +1)
    setups, holds = [], []
    for k in range(8):
        edges = crossings(t, waves[f"lb{k}"], half)
        edges = edges[edges > settled]
        setup, hold = window(edges, ck2g[ck2g > settled - 2 * PERIOD])
        setups.append(setup)
        holds.append(hold)
    result["word_setup_ps"] = min(setups) * 1e12
    result["word_hold_ps"] = min(holds) * 1e12

    # captured words, lb0 first
    stream, unknown = [], 0
    for edge in ck2g[(ck2g > compared) & (ck2g < t[-1] - 200e-12)]:
        at = np.searchsorted(t, edge + 150e-12)
        for k in range(8):
            level = waves[f"qn{k}"][at]
            if 0.2 * vdd < level < 0.8 * vdd:
                unknown += 1
            stream.append(0 if level > half else 1)
    if len(stream) < 64:
        raise BenchError(f"only {len(stream)} bits captured")
    period = bits[:127]
    errors = min(sum(b != period[(offset + i) % 127] for i, b in enumerate(stream))
                 for offset in range(127))
    result["lb_bits"] = len(stream)
    result["lb_errors"] = errors + unknown
    return result


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------

def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--corner", choices=sorted(CORNERS), default="tt")
    parser.add_argument("--wl", type=int, choices=(1, 2), default=1)
    parser.add_argument("--dir", default=None, help="run folder")
    args = parser.parse_args()

    # as a command bench of the sign-off run, the corner and cells come from it
    signoff = None
    if "SIGNOFF_DIR" in os.environ:
        signoff = {"header": os.environ.get("SIGNOFF_HEADER", ""),
                   "netlist": os.environ.get("SIGNOFF_NETLIST", "")}
        for key, path in signoff.items():
            if not os.path.isfile(path):
                raise BenchError(f"SIGNOFF_{key.upper()} names a missing file: {path!r}")
        args.corner = os.environ.get("SIGNOFF_CORNER", "")
        if args.corner not in CORNERS:
            raise BenchError(f"unknown SIGNOFF_CORNER {args.corner!r}")
        args.wl = int(float(os.environ.get("SIGNOFF_WL", "1")))
        args.dir = os.environ["SIGNOFF_DIR"]

    folder = args.dir or f"/tmp/lb/lbpath_{args.corner}_wl{args.wl}"
    vdd = CORNERS[args.corner][1]
    bits = prbs7(int(TSTOP / UI) + 2)

    for block in BLOCKS + UPSTREAM:
        path = os.path.join(ROOT, "circuits", block + ".sp")
        if not os.path.isfile(path):
            raise BenchError(f"block file missing: {path}")

    # both starts run at once, one thread each
    os.makedirs(folder, exist_ok=True)
    cells = kitcells.extract(KIT)
    kit_ports(cells)
    with open(os.path.join(folder, "kitcells.sp"), "w") as handle:
        handle.write(cells)
    runs = []
    for number, en_at in enumerate(EN_STARTS, 1):
        proc, log = start(folder, args.corner, args.wl, en_at, bits, str(number), signoff)
        runs.append((number, proc, log))
    cpu = {}
    try:
        for number, proc, log in runs:
            cpu[number] = finish(folder, proc, log, str(number))
    finally:
        # a failed run must not leave the other one behind
        for number, proc, log in runs:
            if not getattr(proc, "reaped", False):
                proc.kill()
                os.wait4(proc.pid, 0)

    figures = {}
    worst = {}
    for number, _, _ in runs:
        result = measure(load(os.path.join(folder, f"wave_{number}.txt")), vdd, bits)
        figures[f"lb_bits_{number}"] = result["lb_bits"]
        figures[f"lb_errors_{number}"] = result["lb_errors"]
        for key in ("sample_offset_ui", "lbdes_setup_ps", "lbdes_hold_ps",
                    "word_setup_ps", "word_hold_ps"):
            pick = max if key == "sample_offset_ui" else min
            worst[key] = pick(worst.get(key, result[key]), result[key])
        for k in range(4):
            key = f"sample_offset_ui_{k}"
            if abs(result[key]) >= abs(worst.get(key, 0.0)):
                worst[key] = result[key]

    print(f"# corner {args.corner}, wl {args.wl}, run folder {folder}")
    print("# upstream blocks wired: tx_mux41, tx_ser84, and a pre-driver stand-in")
    for key, value in figures.items():
        print(f"{key} = {value}")
    print(f"start_bits = {min(figures[f'lb_bits_{n}'] for n, _, _ in runs)}")
    print(f"start_errors = {sum(figures[f'lb_errors_{n}'] for n, _, _ in runs)}")
    for key in ("sample_offset_ui", "lbdes_setup_ps", "lbdes_hold_ps",
                "word_setup_ps", "word_hold_ps"):
        print(f"{key} = {worst[key]:.4g}")
    for k in range(4):
        print(f"sample_offset_ui_{k} = {worst[f'sample_offset_ui_{k}']:.4g}")
    for block, count in count_instances().items():
        print(f"instances_{block} = {count}")
    for number in cpu:
        print(f"cpu_s_{number} = {cpu[number]:.1f}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, kitcells.KitError, OSError, ValueError) as error:
        print(f"lbpath failed: {error}")
        sys.exit(1)
    except Exception as error:  # noqa: BLE001
        print(f"lbpath failed: {type(error).__name__}: {error}")
        sys.exit(1)
