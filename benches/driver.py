#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# driver.py         pre-driver and SST driver testbench
# ------------------------------------------------------------------------------
import argparse
import math
import os
import resource
import shutil
import subprocess
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import codemap  # noqa: E402

ROOT     = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
KIT      = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "asap7")
MODELS   = f"{KIT}/models/ngspice"
OSDI     = f"{KIT}/models/osdi/bsimcmg.osdi"
CIRCUITS = ("tx_predrv", "tx_sst")

# ------------------------------------------------------------------------------
# Corners and stimulus
# ------------------------------------------------------------------------------
CORNERS = {
    "tt": ("7nm_TT.pm", 0.700,  25, 1.0, 1.0),
    "ss": ("7nm_SS.pm", 0.665, 125, 1.2, 1.2),
    "ff": ("7nm_FF.pm", 0.735, -40, 0.8, 0.8),
}

UI       = 62.5e-12
EDGE     = 15e-12
SEGMENT  = 8                      # UI held per settled level
TIMING   = 16                     # first UI of the 16 Gb/s pattern
STOP_UI  = 48
ZSTEP    = 0.01                   # pad voltage step for Zout
ZSETTLE  = 140e-12                # forced pad step time in each code run
ZSTOP    = 215e-12

# settled states: main, post (pre held low)
SETTLED  = [(1, 0), (1, 1)]
PATTERN  = [0] * 8 + [1] * 8 + [0, 1, 0, 0, 1, 1, 0, 1, 0, 1, 1, 1, 0, 0, 1, 0]
RISE_UI  = TIMING + 8             # rising edge after eight zeros
FALL_UI  = TIMING + 16


def fail(reason):
    print(f"driver.py: {reason}", file=sys.stderr)
    sys.exit(1)


def cursors():
    """Bit per UI for the pre, main and post cursors."""
    # two settled levels first, then the 16 Gb/s pattern
    main = [state[0] for state in SETTLED for _ in range(SEGMENT)] + PATTERN
    post = [state[1] for state in SETTLED for _ in range(SEGMENT)]
    post += [main[TIMING - 1]] + PATTERN[:-1]
    pre = [0] * TIMING + PATTERN[1:] + [PATTERN[-1]]
    return {"pre": pre, "main": main, "post": post}


def pwl(bits, vdd):
    """PWL text for a source that feeds an inverting driver, so it carries ~bits."""
    points = [(0.0, vdd * (1 - bits[0]))]
    for index in range(1, len(bits)):
        if bits[index] != bits[index - 1]:
            start = index * UI - EDGE / 2
            points.append((start, vdd * (1 - bits[index - 1])))
            points.append((start + EDGE, vdd * (1 - bits[index])))
    return " ".join(f"{time:.4e} {value:.4f}" for time, value in points)


def count_instances(path):
    """Device, resistor and capacitor lines of one block, an m= instance once."""
    count = 0
    with open(path) as handle:
        for line in handle:
            if line[:1].upper() in "NRCMX":
                count += 1
    return count


# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------
def junction(fins):
    area = fins * 7.29e-16
    return f"asej={area:.3g} adej={area:.3g} psej={fins * 54}n pdej={fins * 54}n"


def build_deck(corner, wl):
    model, vdd, temp, rscale, cscale = CORNERS[corner]
    bits = cursors()
    lines = [
        "* kurbel-tx driver testbench",
        f".param vdd={vdd} rscale={rscale} cscale={cscale} wl={wl}",
        f".include {MODELS}/{model}",
        f".temp {temp}",
        ".options method=gear",
        f".include {ROOT}/circuits/tx_predrv.sp",
        f".include {ROOT}/circuits/tx_sst.sp",
        "",
        "* mux output inverter stand-in, 4 fins as in tx_mux41",
        ".subckt drvtb_inv a y vdd vss",
        f"Np y a vdd vdd pmos_slvt l=20n nfin=4 {junction(4)}",
        f"Nn y a vss vss nmos_slvt l=20n nfin=4 {junction(4)}",
        ".ends drvtb_inv",
        "",
        "Vdd vdd 0 {vdd}",
        "Vss vss 0 0",
    ]

    lines.append("")
    lines.append("* cursor inputs")
    for name, pattern in bits.items():
        inverse = [1 - bit for bit in pattern]
        for net, seq in ((name, pattern), (name + "b", inverse)):
            lines.append(f"Vs_{net} src_{net} 0 PWL({pwl(seq, vdd)})")
            lines.append(f"Rs_{net} src_{net} in_{net} 100")
            lines.append(f"Xs_{net} in_{net} {net} vdd vss drvtb_inv")

    lines.append("")
    lines.append("* static controls")
    for index in range(24):
        lines.append(f"Vsel{index} sel{index} 0 0")
    for index in range(6):
        lines.append(f"Vzpu{index} zcode_pu{index} 0 0")
        lines.append(f"Vzpd{index} zcode_pd{index} 0 0")
    lines.append("Vdrv drv_en 0 {vdd}")
    lines.append("Vlb lb_en 0 {vdd}")

    sel = " ".join(f"sel{index}" for index in range(24))
    gp = " ".join(f"gp{g}" for g in range(12))
    gn = " ".join(f"gn{g}" for g in range(12))
    zpu = " ".join(f"zcode_pu{i}" for i in range(6))
    zpd = " ".join(f"zcode_pd{i}" for i in range(6))
    lines += [
        "",
        "* blocks",
        f"Xpre pre preb main mainb post postb {sel} drv_en lb_en lb_tap {gp} {gn} vdd vss tx_predrv",
        f"Xsst {gp} {gn} {zpu} {zpd} padp padn vdd vss tx_sst",
        "Clb lb_tap 0 0.3f",
        "",
        "* pads and far-end termination",
        "Cpp padp 0 200f",
        "Cpn padn 0 200f",
        "Rtp padp ct 50",
        "Rtn padn ct 50",
        "Cct ct 0 10p",
        "",
        "* pad forcing for Zout, open except during the zcode sweep",
        f"Vfp forcep 0 PWL(0 {0.75 * vdd - ZSTEP:.4f} {ZSETTLE:.3e} {0.75 * vdd - ZSTEP:.4f} {ZSETTLE + 10e-12:.3e} {0.75 * vdd + ZSTEP:.4f})",
        f"Vfn forcen 0 PWL(0 {0.25 * vdd - ZSTEP:.4f} {ZSETTLE:.3e} {0.25 * vdd - ZSTEP:.4f} {ZSETTLE + 10e-12:.3e} {0.25 * vdd + ZSTEP:.4f})",
        "Rfp padp forcep 1e12",
        "Rfn padn forcen 1e12",
        "",
        "* Transients start from uic because the operating point of this deck takes",
        "* about 20 s, so the centre tap is preset to its settled level.",
        f".ic v(ct)={vdd / 2:.4f}",
        ".save v(padp) v(padn) v(main) v(mainb) i(vfp) i(vfn) " + " ".join(f"v(gp{g}) v(gn{g})" for g in range(12)),
    ]
    lines += control(vdd, bits) + control_tail(vdd)
    lines.append(".end")
    return "\n".join(lines) + "\n"


def control(vdd, bits):
    full = codemap.select_bits(0, 0, 0)
    out = [".control", "set noaskquit", "set filetype=ascii"]
    out += [f"alter vsel{i} dc = {vdd * bit:.4f}" for i, bit in enumerate(full)]

    # Zout is the slope between pad voltages 10 mV either side of the matched
    # level (3VDD/4 pulling up, VDD/4 pulling down) with the termination open.
    out += [
        "alter rtp = 1e12", "alter rtn = 1e12", "alter rfp = 1e-3", "alter rfn = 1e-3",
        "set bestpu = -1", "set bestpd = -1", "set errpu = 1e9", "set errpd = 1e9",
        "let code = 0",
        "while code < 64",
    ]
    out += code_bits("code", vdd, both=True)
    out += [
        f"  tran 1p {ZSTOP:.3e} 0 2p uic",
        f"  meas tran ipu0 avg i(vfp) from={ZSETTLE - 30e-12:.3e} to={ZSETTLE:.3e}",
        f"  meas tran ipu1 avg i(vfp) from={ZSTOP - 30e-12:.3e} to={ZSTOP:.3e}",
        f"  meas tran ipd0 avg i(vfn) from={ZSETTLE - 30e-12:.3e} to={ZSETTLE:.3e}",
        f"  meas tran ipd1 avg i(vfn) from={ZSTOP - 30e-12:.3e} to={ZSTOP:.3e}",
        f"  let zpu = abs({2 * ZSTEP}/(ipu1 - ipu0))",
        f"  let zpd = abs({2 * ZSTEP}/(ipd1 - ipd0))",
        "  echo ZSWEEP $&code $&zpu $&zpd",
    ]
    for side in ("pu", "pd"):
        out += [
            f"  let err = abs(z{side} - 50)",
            f"  let last = $err{side}",
            "  if err < last",
            f'    set err{side} = "$&err"',
            f'    set best{side} = "$&code"',
            "  end",
        ]
    out += [
        "  let code = code + 1",
        "end",
        "alter rtp = 50", "alter rtn = 50", "alter rfp = 1e12", "alter rfn = 1e12",
        "echo ZCHOSEN $bestpu $bestpd",
        "let codepu = $bestpu",
        "let codepd = $bestpd",
    ]
    out += code_bits("codepu", vdd, side="pu") + code_bits("codepd", vdd, side="pd")
    return out


def code_bits(vector, vdd, both=False, side="pu"):
    """Control lines that load the six bits of a code vector into the zcode sources."""
    out = []
    for i in range(6):
        out.append(f"  let bit = {vdd}*(floor({vector}/{2 ** i}) - 2*floor({vector}/{2 ** (i + 1)}))")
        targets = ("pu", "pd") if both else (side,)
        out += [f"  alter vz{target}{i} dc = $&bit" for target in targets]
    return out


def control_tail(vdd):
    half = vdd / 2
    out = []

    # settled levels for every post step
    for post in range(32):
        sel = codemap.select_bits(0, post, 0)
        out += [f"alter vsel{i} dc = {vdd * bit:.4f}" for i, bit in enumerate(sel)]
        out.append(f"tran 2p {len(SETTLED) * SEGMENT * UI:.4e} 0 4p uic")
        for index in range(len(SETTLED)):
            start = (index * SEGMENT + SEGMENT - 2) * UI
            stop = (index * SEGMENT + SEGMENT - 0.2) * UI
            out.append(f"meas tran high{index} avg v(padp) from={start:.4e} to={stop:.4e}")
            out.append(f"meas tran low{index} avg v(padn) from={start:.4e} to={stop:.4e}")
            out.append(f"let lev{index} = high{index} - low{index}")
        out.append(f"echo LEVELS {post} $&lev0 $&lev1")
        out.append("destroy")

    # 16 Gb/s pattern, every group on main
    full = codemap.select_bits(0, 0, 0)
    out += [f"alter vsel{i} dc = {vdd * bit:.4f}" for i, bit in enumerate(full)]
    out.append(f"tran 0.5p {STOP_UI * UI:.4e} 0 1p uic")
    rise, fall = RISE_UI * UI, FALL_UI * UI
    out += [
        f"meas tran plow avg v(padp) from={rise - 2 * UI:.4e} to={rise - 0.5 * UI:.4e}",
        f"meas tran phigh avg v(padp) from={fall - 2 * UI:.4e} to={fall - 0.5 * UI:.4e}",
        "let p20 = plow + 0.2*(phigh - plow)",
        "let p80 = plow + 0.8*(phigh - plow)",
        f"meas tran t20 when v(padp)=$&p20 rise=1 td={rise - UI:.4e}",
        f"meas tran t80 when v(padp)=$&p80 rise=1 td={rise - UI:.4e}",
        f"meas tran f80 when v(padp)=$&p80 fall=1 td={fall - UI:.4e}",
        f"meas tran f20 when v(padp)=$&p20 fall=1 td={fall - UI:.4e}",
        "echo EDGE $&plow $&phigh $&t20 $&t80 $&f80 $&f20",
    ]
    for edge, when, direction, other in (("r", rise, "rise", "fall"), ("f", fall, "fall", "rise")):
        td = when - UI
        out.append(f"meas tran mux{edge} when v(main)=v(mainb) {direction}=1 td={td:.4e}")
        for g in range(12):
            out.append(f"meas tran bp{edge}{g} when v(gp{g})={half:.4f} {other}=1 td={td:.4e}")
            out.append(f"meas tran bn{edge}{g} when v(gn{g})={half:.4f} {direction}=1 td={td:.4e}")
        values = " ".join(f"$&bp{edge}{g} $&bn{edge}{g}" for g in range(12))
        out.append(f"echo BUS {edge} $&mux{edge} {values}")
    out += ["rusage totcputime", "echo DONE", ".endc"]
    return out


# ------------------------------------------------------------------------------
# Run and parse
# ------------------------------------------------------------------------------
def numbers(line, count):
    fields = line.split()[1:]
    if len(fields) != count:
        fail(f"malformed line from ngspice: {line.strip()}")
    try:
        return [float(field) for field in fields]
    except ValueError:
        fail(f"measure missing in: {line.strip()}")


def choose(sweep, column):
    """Code whose impedance is nearest 50 ohm."""
    return min(sweep, key=lambda code: abs(sweep[code][column] - 50.0))


def main():
    parser = argparse.ArgumentParser(description="pre-driver and SST driver testbench")
    parser.add_argument("--corner", choices=sorted(CORNERS), default="tt")
    parser.add_argument("--wl", type=int, choices=(1, 2), default=1)
    parser.add_argument("--dir", default=None, help="run folder")
    args = parser.parse_args()

    for name in CIRCUITS:
        if not os.path.isfile(f"{ROOT}/circuits/{name}.sp"):
            fail(f"missing circuits/{name}.sp")
    for path in (OSDI, f"{MODELS}/{CORNERS[args.corner][0]}"):
        if not os.path.isfile(path):
            fail(f"missing {path}")
    if shutil.which("ngspice") is None:
        fail("ngspice not on PATH")

    folder = args.dir or f"/tmp/drv/driver_{args.corner}_wl{args.wl}"
    os.makedirs(folder, exist_ok=True)
    with open(f"{folder}/.spiceinit", "w") as handle:
        handle.write(f"set num_threads=1\nosdi {OSDI}\n")
    deck = build_deck(args.corner, args.wl)
    with open(f"{folder}/driver.sp", "w") as handle:
        handle.write(deck)
    try:
        run = subprocess.run(["ngspice", "-b", "driver.sp"], cwd=folder, capture_output=True,
                             text=True, timeout=3600)
    except subprocess.TimeoutExpired:
        fail("ngspice timed out after 3600 s")
    text = run.stdout + run.stderr
    with open(f"{folder}/driver.log", "w") as handle:
        handle.write(text)
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime

    if run.returncode != 0:
        fail(f"ngspice exit code {run.returncode}, see {folder}/driver.log")
    for marker in ("aborted", "Error", "error:", "singular matrix", "Timestep too small"):
        if marker in text:
            fail(f"ngspice reported '{marker}', see {folder}/driver.log")
    if "DONE" not in text:
        fail(f"ngspice stopped early, see {folder}/driver.log")

    sweep, chosen = {}, None
    for line in text.splitlines():
        if line.startswith("ZSWEEP"):
            code, zpu, zpd = numbers(line, 3)
            sweep[int(code)] = (zpu, zpd)
        elif line.startswith("ZCHOSEN"):
            chosen = [int(value) for value in numbers(line, 2)]
    if len(sweep) != 64 or chosen is None:
        fail("zcode sweep incomplete")
    code_pu, code_pd = chosen
    if code_pu != choose(sweep, 0) or code_pd != choose(sweep, 1):
        fail("zcode chosen by ngspice disagrees with the sweep")
    report(text, sweep, code_pu, code_pd, cpu)


def report(text, sweep, code_pu, code_pd, cpu):
    levels = {}
    edge = bus = None
    buses = {}
    for line in text.splitlines():
        if line.startswith("LEVELS"):
            values = numbers(line, 3)
            levels[int(values[0])] = values[1:]
        elif line.startswith("EDGE"):
            edge = numbers(line, 6)
        elif line.startswith("BUS"):
            fields = line.split()
            buses[fields[1]] = numbers(" ".join([fields[0]] + fields[2:]), 25)
    if len(levels) != 32 or edge is None or len(buses) != 2:
        fail("measure missing from the ngspice log")

    results = {}
    decibels = []
    for post in range(32):
        trans, rep = levels[post]
        if trans <= 0 or rep <= 0:
            fail(f"non-positive level at post {post}")
        results[f"deemph_trans_mv_post{post}"] = 1e3 * trans
        results[f"deemph_rep_mv_post{post}"] = 1e3 * rep
        decibels.append(20 * math.log10(trans / rep))
        results[f"deemph_db_post{post}"] = decibels[-1]
    reach, step = decibels[0], 0.0
    for post in range(1, 32):
        jump = decibels[post] - decibels[post - 1]
        if jump > 1.5 or jump < 0:
            break
        reach, step = decibels[post], max(step, jump)
    results["deemph_range_db"] = reach
    results["deemph_step_db"] = step

    results["zout_pu_ohm"] = sweep[code_pu][0]
    results["zout_pd_ohm"] = sweep[code_pd][1]
    results["zcode_pu_50"] = code_pu
    results["zcode_pd_50"] = code_pd

    low, high, t20, t80, f80, f20 = edge
    results["rise_ps"] = 1e12 * (t80 - t20)
    results["fall_ps"] = 1e12 * (f20 - f80)

    delays, skews = [], []
    for values in buses.values():
        for g in range(12):
            delay_p = values[1 + 2 * g] - values[0]
            delay_n = values[2 + 2 * g] - values[0]
            delays += [delay_p, delay_n]
            skews.append(abs(delay_p - delay_n))
    results["predrv_delay_ps"] = 1e12 * max(delays)
    results["predrv_skew_ps"] = 1e12 * max(skews)
    results["instances_predrv"] = count_instances(f"{ROOT}/circuits/tx_predrv.sp")
    results["instances_sst"] = count_instances(f"{ROOT}/circuits/tx_sst.sp")
    results["cpu_s"] = cpu

    for name, value in results.items():
        print(f"{name} = {value:.4g}" if isinstance(value, float) else f"{name} = {value}")


if __name__ == "__main__":
    main()
