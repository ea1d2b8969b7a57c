# ------------------------------------------------------------------------------
# ring.py           kit inverter ring oscillator across corners
# ------------------------------------------------------------------------------
"""Ring oscillator of kit inverters, to find which slow corner is slower.

`python3 benches/ring.py` runs tt, ss (hot), ss_cold and ff one after the
other. With SIGNOFF_PROCESS, SIGNOFF_VDD, SIGNOFF_TEMP, SIGNOFF_RSCALE,
SIGNOFF_CSCALE and SIGNOFF_WL set it runs once at exactly those values.
"""

import argparse
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import kitcells  # noqa: E402
import spicerun  # noqa: E402
import txmeas  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
PDK = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "asap7")

# ------------------------------------------------------------------------------
# Ring
# ------------------------------------------------------------------------------

# The design is mostly SLVT and LVT, while the RVT cell has the highest
# threshold and so the most temperature inversion of the three.
FLAVOURS = ("R", "L", "SL")
STAGES = 11
# Each stage drives the next and two more kit inverters (fan-out 3, as the
# IP's buffer chains) plus the local wire load.
EXTRA_LOADS = 2
WIRE_LOAD = 0.15e-15

STOP = 4e-9
MAX_STEP = 0.5e-12
SKIP_PERIODS = 3                 # start-up from the initial condition
LEAST_PERIODS = 5
SPREAD = 0.02                    # steady oscillation: periods within 2%
TIMEOUT = 600

# name: process, vdd, temp, rscale, cscale, wl
CASES = {
    "tt":      ("tt", 0.700,  25, 1.0, 1.0, 1.0),
    "ss":      ("ss", 0.665, 125, 1.2, 1.2, 1.0),
    "ss_cold": ("ss", 0.665, -40, 1.2, 1.2, 1.0),
    "ff":      ("ff", 0.735, -40, 0.8, 0.8, 1.0),
}
SLOW_CASES = ("ss", "ss_cold")

ENVIRONMENT = ("SIGNOFF_PROCESS", "SIGNOFF_VDD", "SIGNOFF_TEMP",
               "SIGNOFF_RSCALE", "SIGNOFF_CSCALE", "SIGNOFF_WL")


class BenchError(Exception):
    pass


# ------------------------------------------------------------------------------
# Measurement
# ------------------------------------------------------------------------------

def frequency(t, v, level, skip=SKIP_PERIODS, least=LEAST_PERIODS, spread=SPREAD):
    """Frequency from the rising crossings of level after skip start-up periods.

    Fails on a waveform with too few periods or one whose periods differ by
    more than spread from their mean, so a ring that stalls or has not settled
    gives no figure.
    """
    try:
        rising = [time for time, direction in txmeas.crossings(t, v, level) if direction > 0]
    except txmeas.MeasureError as error:
        raise BenchError(f"ring waveform unusable: {error}") from None
    if len(rising) < skip + least + 1:
        raise BenchError(f"ring waveform has {len(rising)} rising crossings of {level:.3f} V, "
                         f"needs {skip + least + 1}")
    periods = np.diff(rising[skip:])
    mean = float(np.mean(periods))
    worst = float(np.max(np.abs(periods - mean))) / mean
    if worst > spread:
        raise BenchError(f"ring periods vary by {100 * worst:.1f}% of their mean")
    return 1.0 / mean


def slower(frequencies):
    """Name of the case with the lowest frequency."""
    if not frequencies:
        raise BenchError("no frequencies to compare")
    for name, value in frequencies.items():
        if not np.isfinite(value) or value <= 0:
            raise BenchError(f"frequency of {name} is not a positive number: {value}")
    return min(frequencies, key=frequencies.get)


# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------

def cell_of(flavour):
    if flavour not in FLAVOURS:
        raise BenchError(f"unknown threshold flavour {flavour!r}")
    return (f"INVx1_ASAP7_75t_{flavour}",
            os.path.join(os.path.dirname(kitcells.KIT_NETLIST), f"asap7sc7p5t_28_{flavour}.cdl"))


def deck(process, vdd, temp, rscale, cscale, wl, flavour="R"):
    cell, netlist = cell_of(flavour)
    card = os.path.join(PDK, "models", "ngspice", f"7nm_{process.upper()}.pm")
    if not os.path.isfile(card):
        raise BenchError(f"no model card for process {process!r}: {card}")
    lines = [f"* ring of {STAGES} {cell}, {process} {vdd} V {temp} C",
             f".include {card}",
             f".temp {temp}",
             f".param vdd={vdd} rscale={rscale} cscale={cscale} wl={wl}",
             kitcells.extract([cell], netlist),
             "Vdd vdd 0 {vdd}",
             ""]

    for k in range(STAGES):
        node, following = f"n{k}", f"n{(k + 1) % STAGES}"
        lines.append(kitcells.instance(f"stage{k}", cell,
                                       {"A": node, "Y": following, "VDD": "vdd", "VSS": "0"},
                                       netlist))
        for j in range(EXTRA_LOADS):
            lines.append(kitcells.instance(f"load{k}_{j}", cell,
                                           {"A": node, "Y": f"d{k}_{j}", "VDD": "vdd", "VSS": "0"},
                                           netlist))
            lines.append(f"Cd{k}_{j} d{k}_{j} 0 {{{WIRE_LOAD}*wl*cscale}}")
        lines.append(f"Cw{k} {node} 0 {{{WIRE_LOAD}*wl*cscale}}")
    lines.append("")

    # Alternate levels round the ring, so one edge travels from the start and
    # the ring cannot sit in the symmetric mode where every node moves at once.
    levels = " ".join(f"v(n{k})={vdd if k % 2 else 0}" for k in range(STAGES))
    lines += [f".ic {levels}",
              ".option klu",
              f".tran {MAX_STEP} {STOP} 0 {MAX_STEP} uic",
              ".control",
              "set numdgt=15",
              "run",
              "wrdata ring.txt v(n0)",
              ".endc",
              ".end",
              ""]
    return "\n".join(lines)


def run(folder, values, flavour="R"):
    os.makedirs(folder, exist_ok=True)
    spicerun.write_spiceinit(folder)
    with open(os.path.join(folder, "ring.cir"), "w") as handle:
        handle.write(deck(*values, flavour=flavour))
    cpu = spicerun.run(folder, "ring.cir", TIMEOUT)
    t, (v,) = txmeas.read_wrdata(os.path.join(folder, "ring.txt"), 1)
    return frequency(t, v, values[1] / 2), cpu


# ------------------------------------------------------------------------------
# Corners
# ------------------------------------------------------------------------------

def from_environment():
    """The corner set in the environment, or None where none of it is set."""
    given = [key for key in ENVIRONMENT if os.environ.get(key)]
    if not given:
        return None
    missing = [key for key in ENVIRONMENT if not os.environ.get(key)]
    if missing:
        raise BenchError(f"{', '.join(missing)} not set beside {', '.join(given)}")
    process = os.environ["SIGNOFF_PROCESS"].lower()
    try:
        numbers = [float(os.environ[key]) for key in ENVIRONMENT[1:]]
    except ValueError as error:
        raise BenchError(f"corner value is not a number: {error}") from None
    return (process, *numbers)


def main():
    parser = argparse.ArgumentParser(description="kit inverter ring oscillator")
    parser.add_argument("--case", choices=sorted(CASES), action="append",
                        help="run only these cases (default: all four)")
    parser.add_argument("--flavour", choices=FLAVOURS, default="R",
                        help="threshold flavour of the kit inverter (default: R)")
    parser.add_argument("--dir", default=os.path.join(ROOT, "build", "corners", "ring"))
    args = parser.parse_args()
    kitcells.require_kit()
    cell = cell_of(args.flavour)[0]

    try:
        values = from_environment()
        if values is not None:
            folder = os.environ.get("SIGNOFF_DIR") or args.dir
            hertz, cpu = run(folder, values, args.flavour)
            print(f"# ring of {STAGES} {cell} at {' '.join(str(value) for value in values)}")
            print(f"ring_frequency_ghz = {hertz / 1e9:.4f}")
            print(f"ring_stage_delay_ps = {1e12 / (2 * STAGES * hertz):.3f}")
            print(f"ring_cpu_s = {cpu:.2f}")
            return 0

        print(f"# ring of {STAGES} {cell}")
        frequencies = {}
        total = 0.0
        for name in args.case or list(CASES):
            hertz, cpu = run(os.path.join(args.dir, f"{args.flavour}_{name}"), CASES[name],
                             args.flavour)
            frequencies[name] = hertz
            total += cpu
            print(f"ring_frequency_ghz_{name} = {hertz / 1e9:.4f}")
            print(f"ring_stage_delay_ps_{name} = {1e12 / (2 * STAGES * hertz):.3f}")
        if all(name in frequencies for name in SLOW_CASES):
            worst = slower({name: frequencies[name] for name in SLOW_CASES})
            print(f"ring_hot_over_cold = {frequencies['ss'] / frequencies['ss_cold']:.4f}")
            print(f"# slower slow corner: {worst} "
                  f"({'125 C' if worst == 'ss' else '-40 C'} at 0.665 V)")
        print(f"ring_cpu_s = {total:.2f}")
        return 0
    except (BenchError, spicerun.SpiceError, txmeas.MeasureError, kitcells.KitError) as error:
        print(f"ring bench failed: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
