#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# aperture.py       tx_lbsamp aperture offset testbench
# ------------------------------------------------------------------------------
"""Aperture offset of the loopback sampler: the time from the falling ckf edge
to the data-edge time at which the decision changes, positive when the sampler
decides on data later than ckf.

Usage: python3 benches/aperture.py [--corner tt|ss|ff] [--wl N] [--dir DIR]
With SIGNOFF_HEADER and SIGNOFF_NETLIST set it runs at the corner they give.
"""

import argparse
import os
import sys

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
sys.path.insert(0, HERE)
import kitcells  # noqa: E402
import spicerun  # noqa: E402
import txmeas  # noqa: E402

# ------------------------------------------------------------------------------
# Corners and timing
# ------------------------------------------------------------------------------

CORNERS = {
    #        process  vdd    temp  rscale cscale
    "tt": ("tt",     0.700,   25,   1.0,   1.0),
    "ss": ("ss",     0.665,  125,   1.2,   1.2),
    "ff": ("ff",     0.735,  -40,   0.8,   0.8),
}
CORNER_KEYS = ("SIGNOFF_PROCESS", "SIGNOFF_VDD", "SIGNOFF_TEMP",
               "SIGNOFF_RSCALE", "SIGNOFF_CSCALE", "SIGNOFF_WL")

UI        = 62.5e-12
PERIOD    = 4 * UI
EDGE      = 15e-12
RAMP      = 50e-12
T0        = 300e-12      # first rising ck edge at the source
SETTLE    = 2            # clock periods before the first timed cycle
MAX_STEP  = {"calibrate": "2p", "coarse": "2.5p", "fine": "1.5p"}
TIMEOUT   = 600

# The coarse sweep finds each step to within its spacing, and the fine sweep
# places ten edges 0.5 ps apart across a little more than one spacing around it.
COARSE    = np.arange(-8e-12, 36.1e-12, 4e-12)
FINE      = np.linspace(-0.5625, 0.5625, 10)   # in coarse spacings

CLOCK_DRIVER = "INVx3_ASAP7_75t_R"
DATA_DRIVER  = "INVx1_ASAP7_75t_R"
FIRE         = -1        # the pmos StrongARM fires on the falling ckf
PROBES       = ["xsamp.ckf", "din", "q"]


class BenchError(Exception):
    pass


# ------------------------------------------------------------------------------
# Measurement
# ------------------------------------------------------------------------------

def decision_step(offsets, took_new):
    """Data-edge offset at which the decision changes from new to old data.

    offsets are data-edge times against the firing edge and took_new whether
    the sampler returned the level after that edge. Earlier edges must give the
    new level and later ones the old, with one change between them; the step
    lies half-way between the last new and the first old offset.
    """
    offsets = np.asarray(offsets, dtype=float)
    took_new = np.asarray(took_new)
    if offsets.ndim != 1 or offsets.size != took_new.size or offsets.size < 2:
        raise txmeas.MeasureError("offsets and decisions must be 1-D, of one length, at least two")
    if not np.all(np.isfinite(offsets)):
        raise txmeas.MeasureError("an offset is not finite")
    if took_new.dtype != bool:
        raise txmeas.MeasureError("decisions must be booleans")
    order = np.argsort(offsets, kind="stable")
    offsets, took_new = offsets[order], took_new[order]
    if np.any(np.diff(offsets) <= 0):
        raise txmeas.MeasureError("two data edges share one offset")
    if not took_new[0]:
        raise txmeas.MeasureError(f"the earliest edge ({offsets[0] * 1e12:.2f} ps) was not taken; "
                                  "the sweep starts after the step")
    if took_new[-1]:
        raise txmeas.MeasureError(f"the latest edge ({offsets[-1] * 1e12:.2f} ps) was taken; "
                                  "the sweep ends before the step")
    changes = np.flatnonzero(took_new[1:] != took_new[:-1])
    if changes.size != 1:
        raise txmeas.MeasureError(f"the decision changes {changes.size} times across the sweep")
    last = changes[0]
    return float((offsets[last] + offsets[last + 1]) / 2)


def cycle_decisions(t, ckf, din, q, vdd, fire_times=None):
    """Offset and decision of every firing that has one data edge in its cycle.

    With fire_times given, every planned firing must be found and must have
    exactly one data edge. A cycle runs from half a period before a firing edge to half a period
    after it. Its data edge is the one crossing of vdd/2 in that span, and the
    decision is the level of q a half period after the firing. Returns
    (offsets, took_new, rising) as arrays.
    """
    half = vdd / 2
    fires = [c for c, d in txmeas.crossings(t, ckf, half) if d == FIRE]
    planned = fire_times is not None
    if planned:
        fires = [f for f in fires if any(abs(f - x) < PERIOD / 2 for x in fire_times)]
        if len(fires) != len(fire_times):
            raise txmeas.MeasureError(f"ckf fell {len(fires)} times near {len(fire_times)} "
                                      "planned firings")
    edges = txmeas.crossings(t, din, half)
    offsets, took_new, rising = [], [], []
    for fire in fires:
        if fire - PERIOD / 2 < t[0] or fire + PERIOD / 2 > t[-1]:
            if planned:
                raise txmeas.MeasureError(f"the firing at {fire:.4g} s lies too near the end")
            continue
        inside = [(c, d) for c, d in edges if fire - PERIOD / 2 <= c < fire + PERIOD / 2]
        if len(inside) != 1:
            if planned:
                raise txmeas.MeasureError(f"the firing at {fire:.4g} s has {len(inside)} data "
                                          "edges in its cycle")
            continue
        edge, direction = inside[0]
        level = txmeas.sample(t, q, [fire + PERIOD / 2])[0] > half
        offsets.append(edge - fire)
        took_new.append(level == (direction > 0))
        rising.append(direction > 0)
    if not offsets:
        raise txmeas.MeasureError("no firing edge has exactly one data edge in its cycle")
    return np.array(offsets), np.array(took_new, dtype=bool), np.array(rising, dtype=bool)


def aperture(offsets, took_new, rising):
    """Aperture offset for rising and falling data edges, and their mean."""
    rising = np.asarray(rising, dtype=bool)
    offsets = np.asarray(offsets, dtype=float)
    took_new = np.asarray(took_new, dtype=bool)
    if not rising.any() or rising.all():
        raise txmeas.MeasureError("the sweep needs both rising and falling data edges")
    rise = decision_step(offsets[rising], took_new[rising])
    fall = decision_step(offsets[~rising], took_new[~rising])
    return {"rise": rise, "fall": fall, "mean": (rise + fall) / 2}


# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------

def corner_environment(env):
    """The header, netlist and supply of a run, from SIGNOFF_* entries."""
    for key in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD"):
        if not env.get(key):
            raise BenchError(f"{key} is not set")
    for key in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        if not os.path.isfile(env[key]):
            raise BenchError(f"{key} names a missing file: {env[key]}")
    try:
        vdd = float(env["SIGNOFF_VDD"])
    except ValueError:
        raise BenchError(f"SIGNOFF_VDD is not a number: {env['SIGNOFF_VDD']}") from None
    return env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"], vdd


def pwl_edges(edges, vdd, stop):
    """PWL of a level that starts high and toggles at each edge time.

    The kit inverter turns it round, so the sampler input starts low.
    """
    points = [(0.0, vdd)]
    level = vdd
    for time in edges:
        points.append((time - EDGE / 2, level))
        level = vdd - level
        points.append((time + EDGE / 2, level))
    points.append((stop, level))
    return " ".join(f"{t * 1e12:.3f}p {v:.4f}" for t, v in points)


def deck(header, netlist, vdd, source_edges, cycles, data_file, max_step):
    stop = T0 + (cycles + 0.6) * PERIOD
    kit = lambda name, cell, **pins: kitcells.instance(name, cell, dict(pins, VDD="vdd", VSS="0"))
    low = PERIOD / 2 - EDGE
    lines = ["* tx_lbsamp aperture",
             f".include {header}",
             f".include {netlist}",
             ".include kitcells.sp",
             "",
             "* supply ramped, because the latches have no DC solution",
             f"Vdd vdd 0 pwl(0 0 {RAMP * 1e12:.0f}p {vdd})",
             f"Ven en_src 0 pwl(0 0 {RAMP * 1e12:.0f}p {vdd})",
             "Ren en_src en 1k",
             f"Vref vref_src 0 {vdd / 2:.4f}",
             "Rref vref_src vref 1k",
             "Cref vref 0 100f",
             "",
             "* sampler clock, the kit inverter flips the source",
             f"Vck ck_src 0 pulse({vdd} 0 {(T0 - EDGE / 2) * 1e12:.3f}p {EDGE * 1e12:.0f}p "
             f"{EDGE * 1e12:.0f}p {low * 1e12:.3f}p {PERIOD * 1e12:.0f}p)",
             "Rck ck_src ck_in 50",
             kit("Xck", CLOCK_DRIVER, A="ck_in", Y="ck"),
             "",
             "* data through the loopback route, as from the tap NAND2",
             f"Vd d_src 0 pwl({pwl_edges(source_edges, vdd, stop)})",
             "Rd d_src d_in 100",
             kit("Xd", DATA_DRIVER, A="d_in", Y="tap"),
             "Xbuf tap en din vdd 0 tx_lbbuf",
             "",
             "* the sampler, and the input pairs of the other three",
             "Xsamp din vref ck en q ckd vdd 0 tx_lbsamp",
             "Nload vdd din vdd vdd pmos_slvt l=20n nfin=12 asej=8.748e-15 adej=8.748e-15 "
             "psej=648n pdej=648n",
             "Cw_din din 0 {0.15f*wl*cscale}",
             "",
             ".options klu",
             ".control",
             "set numdgt=15",
             f"tran 0.25p {stop * 1e12:.1f}p 0 {max_step} uic",
             f"wrdata {data_file} " + " ".join(f"v({p})" for p in PROBES),
             "quit",
             ".endc",
             ".end"]
    return "\n".join(lines) + "\n"


def simulate(folder, name, text):
    with open(os.path.join(folder, name + ".sp"), "w") as handle:
        handle.write(text)
    data = os.path.join(folder, name + ".txt")
    if os.path.exists(data):
        os.remove(data)
    cpu = spicerun.run(folder, name + ".sp", TIMEOUT)
    t, waves = txmeas.read_wrdata(data, len(PROBES))
    return cpu, t, dict(zip(PROBES, waves))


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

def calibrate(folder, header, netlist, vdd):
    """Firing phase against the source clock and the route delay each way."""
    cycles = SETTLE + 4
    # data edges half a period away from every firing, alternating
    source = [T0 + k * PERIOD + PERIOD / 2 for k in range(SETTLE, cycles)]
    cpu, t, waves = simulate(folder, "calibrate", deck(header, netlist, vdd, source, cycles,
                                                       "calibrate.txt", MAX_STEP["calibrate"]))
    half = vdd / 2
    fires = [c for c, d in txmeas.crossings(t, waves["xsamp.ckf"], half)
             if d == FIRE and c > T0 + SETTLE * PERIOD]
    if len(fires) < 2:
        raise BenchError(f"ckf fell {len(fires)} times after the settling cycles")
    phase = float(np.mean([(f - T0) % PERIOD for f in fires]))
    edges = [(c, d) for c, d in txmeas.crossings(t, waves["din"], half) if c > T0]
    if len(edges) != len(source):
        raise BenchError(f"the route shows {len(edges)} data edges for {len(source)} sent")
    delay = {+1: [], -1: []}
    for (edge, direction), sent in zip(edges, source):
        delay[direction].append(edge - sent)
    if not delay[+1] or not delay[-1]:
        raise BenchError("the calibration run needs rising and falling data edges")
    return cpu, phase, {d: float(np.mean(v)) for d, v in delay.items()}


def plan(targets, phase, delay):
    """Source edge times and firing times of a sweep.

    Every measured cycle follows a quiet cycle with no data edge, so the
    sampler always comes from a decision on the old level. The sampler keeps a
    trace of its last decision, which moved the step by up to 3 ps at ss when
    the previous cycle held a near-metastable decision.
    """
    directions = [direction for _, direction in targets]
    if directions != [(+1, -1)[k % 2] for k in range(len(targets))]:
        raise BenchError("sweep targets must alternate rising and falling, rising first")
    source, fires = [], []
    for k, (offset, direction) in enumerate(targets):
        fire = T0 + (SETTLE + 2 * k + 1) * PERIOD + phase
        source.append(fire + offset - delay[direction])
        fires.append(fire)
    return source, fires


def sweep(folder, name, header, netlist, vdd, phase, delay, targets):
    """One measured data edge every other cycle at each (offset, direction)."""
    source, fires = plan(targets, phase, delay)
    cycles = SETTLE + 2 * len(targets) + 1
    cpu, t, waves = simulate(folder, name, deck(header, netlist, vdd, source, cycles,
                                                name + ".txt", MAX_STEP[name]))
    result = cycle_decisions(t, waves["xsamp.ckf"], waves["din"], waves["q"], vdd, fires)
    return cpu, result


def paired(rise_offsets, fall_offsets):
    targets = []
    for rise, fall in zip(rise_offsets, fall_offsets):
        targets += [(float(rise), +1), (float(fall), -1)]
    return targets


def aperture_offset_s(env, folder):
    """Aperture offset in seconds at the corner of env's header and netlist.

    env maps SIGNOFF_HEADER, SIGNOFF_NETLIST and SIGNOFF_VDD as in a command
    bench. Returns (mean, rise, fall, cpu seconds).
    """
    header, netlist, vdd = corner_environment(env)
    os.makedirs(folder, exist_ok=True)
    spicerun.write_spiceinit(folder)
    with open(os.path.join(folder, "kitcells.sp"), "w") as handle:
        handle.write(kitcells.extract([CLOCK_DRIVER, DATA_DRIVER]))

    cpu, phase, delay = calibrate(folder, header, netlist, vdd)
    used, coarse = sweep(folder, "coarse", header, netlist, vdd, phase, delay,
                         paired(COARSE, COARSE))
    cpu += used
    rough = aperture(*coarse)

    # the fine sweep spans one coarse spacing around each step
    spacing = float(COARSE[1] - COARSE[0])
    rise = rough["rise"] + FINE * spacing
    fall = rough["fall"] + FINE * spacing
    used, fine = sweep(folder, "fine", header, netlist, vdd, phase, delay, paired(rise, fall))
    cpu += used
    result = aperture(*fine)
    return result["mean"], result["rise"], result["fall"], cpu


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def own_corner(args, folder):
    """Header and netlist of a CLI corner, or of the SIGNOFF_* values if set."""
    given = [key for key in CORNER_KEYS if os.environ.get(key)]
    if given and len(given) != len(CORNER_KEYS):
        missing = sorted(set(CORNER_KEYS) - set(given))
        raise BenchError(f"a crossed corner needs every one of {', '.join(missing)}")
    if given:
        process = os.environ["SIGNOFF_PROCESS"].lower()
        vdd = os.environ["SIGNOFF_VDD"]
        temp = os.environ["SIGNOFF_TEMP"]
        rscale, cscale, wl = (os.environ[k] for k in ("SIGNOFF_RSCALE", "SIGNOFF_CSCALE",
                                                      "SIGNOFF_WL"))
    else:
        process, vdd, temp, rscale, cscale = CORNERS[args.corner]
        wl = args.wl
    if process not in CORNERS:
        raise BenchError(f"unknown process '{process}'")
    card = os.path.join(kitcells.kit_root(), "asap7", "models", "ngspice",
                        f"7nm_{process.upper()}.pm")
    header = os.path.join(folder, "header.sp")
    with open(header, "w") as handle:
        handle.write(f".include {card}\n.temp {temp}\n.param vdd={vdd}\n"
                     f".param rscale={rscale} cscale={cscale} wl={wl}\n")
    netlist = os.path.join(folder, "netlist.sp")
    with open(netlist, "w") as handle:
        for block in ("tx_lbbuf", "tx_lbsamp"):
            with open(os.path.join(ROOT, "circuits", block + ".sp")) as source:
                handle.write(source.read() + "\n")
    return {"SIGNOFF_HEADER": header, "SIGNOFF_NETLIST": netlist, "SIGNOFF_VDD": str(vdd)}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--corner", choices=sorted(CORNERS), default="tt")
    parser.add_argument("--wl", type=float, default=1.0)
    parser.add_argument("--dir", default=os.path.join(ROOT, "build", "aperture"))
    args = parser.parse_args(argv)
    kitcells.require_kit()
    args.dir = os.path.abspath(args.dir)
    try:
        os.makedirs(args.dir, exist_ok=True)
        if os.environ.get("SIGNOFF_HEADER") and os.environ.get("SIGNOFF_NETLIST"):
            env = dict(os.environ)
            folder = os.environ.get("SIGNOFF_DIR") or args.dir
        else:
            env = own_corner(args, args.dir)
            folder = args.dir
        mean, rise, fall, cpu = aperture_offset_s(env, folder)
    except (BenchError, txmeas.MeasureError, spicerun.SpiceError, kitcells.KitError,
            OSError) as error:
        print(f"aperture bench failed: {error}", file=sys.stderr)
        return 1
    print(f"aperture_offset_ps = {mean * 1e12:.4g}")
    print(f"aperture_rise_ps = {rise * 1e12:.4g}")
    print(f"aperture_fall_ps = {fall * 1e12:.4g}")
    print(f"aperture_offset_ui = {mean / UI:.4g}")
    print(f"cpu_s = {cpu:.3g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
