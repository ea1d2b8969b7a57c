#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# budget.py         energy and signal budget of the lane
# ------------------------------------------------------------------------------
"""Energy by block at typical and the far-end signal budget from the
channel's pulse response.

Usage: python3 benches/budget.py [--block NAME=MW ...] [--source TEXT] [--dir DIR]
"""

import argparse
import os
import sys

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
sys.path.insert(0, HERE)
import channel  # noqa: E402
import txmeas  # noqa: E402

BIT_RATE = 16e9
UI = 1 / BIT_RATE
DT = UI / 125                    # 0.5 ps, a whole number of samples a UI
SPAN = 4e-9
UNITS = 33                       # units a pad

ENERGY_LIMIT_PJ = 0.6            # mission mode at typical
MASK_MV = 40.0                   # far-end eye mask at ss
TARGET_MV = 80.0                 # design target at ss with doubled wire load
WINDOW_UI = 0.40
SKEW_S = 4e-12                   # phase skew allowance between buffered phases

# Launched swing into a matched load, peak to peak differential
LAUNCH_VPPD = {"tt": 0.700, "ss": 0.665}

PRE_UNITS = range(0, 8)          # whole units
POST_HALF_UNITS = range(0, 32)   # half units

# ------------------------------------------------------------------------------
# Energy table
# ------------------------------------------------------------------------------
# The planned figures stand until a block run gives its own, which is passed
# with --block and printed with the source named by --source.

PLAN = "plan estimate, kurbel-tx architecture, section 6"
BLOCKS = [
    ("tx_sst",    4.00, PLAN),
    ("tx_predrv", 0.50, PLAN),
    ("tx_ckbuf",  0.30, PLAN),
    ("tx_mux41",  0.90, PLAN),
    ("tx_ser84",  0.70, PLAN),
    ("loopback",  0.05, PLAN),
]


class BudgetError(Exception):
    pass


def parse_blocks(entries, source, table=BLOCKS):
    """Table rows with NAME=MW entries put in place of the planned ones."""
    rows = [list(row) for row in table]
    names = [row[0] for row in rows]
    for entry in entries:
        name, separator, value = entry.partition("=")
        if not separator or name not in names:
            raise BudgetError(f"--block wants NAME=MW with NAME one of {names}, got {entry!r}")
        try:
            power = float(value)
        except ValueError:
            raise BudgetError(f"--block {name}: {value!r} is not a number") from None
        if not np.isfinite(power) or power < 0:
            raise BudgetError(f"--block {name}: {power} mW is out of range")
        rows[names.index(name)][1:] = [power, source]
    return [tuple(row) for row in rows]


def pj_per_bit(power_mw, bit_rate=BIT_RATE):
    return power_mw * 1e-3 / bit_rate * 1e12


# ------------------------------------------------------------------------------
# Taps and eye
# ------------------------------------------------------------------------------

def tap_weights(pre_units, post_half_units, units=UNITS):
    """Pre, main and post weights of the FIR, their magnitudes summing to 1."""
    pre = pre_units / units
    post = post_half_units / 2 / units
    main = 1 - pre - post
    if pre < 0 or post < 0:
        raise BudgetError("tap codes must not be negative")
    if main <= post:
        raise BudgetError(f"main weight {main:.3f} is not above post {post:.3f}")
    return -pre, main, -post


def equalised_pulse(pulse, samples_per_ui, weights):
    """Pulse response of the FIR, starting one UI before the main cursor's slot.

    pulse starts at the start of a symbol's slot. The pre cursor carries the
    symbol one UI early and the post cursor one UI late.
    """
    pre, main, post = weights
    pulse = np.asarray(pulse, dtype=float)
    n = samples_per_ui
    length = pulse.size
    result = np.zeros(length + 2 * n)
    result[:length] += pre * pulse
    result[n:n + length] += main * pulse
    result[2 * n:2 * n + length] += post * pulse
    return result


def prbs_waveform(pulse, samples_per_ui, bits, amplitude):
    """Steady periodic response to +-amplitude symbols of bits, one period long.

    Bit k of the period starts at sample k * samples_per_ui. The pulse is
    wrapped onto the period, so the response is the circular convolution.
    """
    bits = np.asarray(bits)
    pulse = np.asarray(pulse, dtype=float)
    period = bits.size * samples_per_ui
    if pulse.size > period:
        raise BudgetError("the pulse response outlasts one pattern period")
    symbols = np.zeros(period)
    symbols[::samples_per_ui] = amplitude * (2.0 * bits - 1.0)
    wrapped = np.zeros(period)
    wrapped[:pulse.size] = pulse
    return np.fft.irfft(np.fft.rfft(symbols) * np.fft.rfft(wrapped), period)


def prbs_eye(pulse, dt, ui, weights, amplitude, bits=None, window_ui=WINDOW_UI):
    """Inner PRBS7 eye over the best window, from the txmeas eye function."""
    samples = int(round(ui / dt))
    if abs(samples * dt - ui) > 1e-6 * ui:
        raise BudgetError("the pulse step must divide the UI")
    bits = txmeas.prbs7(127) if bits is None else np.asarray(bits)
    response = equalised_pulse(pulse, samples, weights)
    wave = prbs_waveform(response, samples, bits, amplitude)

    # bit k is labelled over the UI centred on its main cursor's peak
    peak = int(np.argmax(np.abs(response)))
    wave = np.roll(wave, samples // 2 - peak)
    wave = np.concatenate((wave, wave[:1]))
    t = np.arange(wave.size) * dt
    return txmeas.eye_height(t, wave, 0.0, ui, bits, window_ui=window_ui)


def best_taps(pulse, dt, ui, amplitude, pres=PRE_UNITS, posts=POST_HALF_UNITS):
    """(eye, pre, post) of the largest eye; ties go to the first pair tried."""
    best = None
    for pre in pres:
        for post in posts:
            try:
                weights = tap_weights(pre, post)
            except BudgetError:
                continue
            height, _ = prbs_eye(pulse, dt, ui, weights, amplitude)
            if best is None or height > best[0]:
                best = (height, pre, post)
    if best is None:
        raise BudgetError("no tap setting could be built")
    return best


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------

def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--block", action="append", default=[], metavar="NAME=MW",
                        help="a block's power from its own run, in place of the plan")
    parser.add_argument("--source", default="command line", help="run that gave --block")
    parser.add_argument("--dir", default=None, help="run folder of the channel simulation "
                        "(default build/budget)")
    args = parser.parse_args()

    try:
        rows = parse_blocks(args.block, args.source)
        folder = args.dir or os.path.join(ROOT, "build", "budget")
        _, pulse = channel.pulse_response(UI, DT, SPAN, pads=True, folder=folder)

        # a symbol of +-e volts of EMF behind 2 x 50 ohm launches e Vppd into a match
        eyes = {}
        for corner, vppd in LAUNCH_VPPD.items():
            eyes[corner] = best_taps(pulse, DT, UI, vppd)
        _, pre, post = eyes["tt"]
        weights = tap_weights(pre, post)
        plain, _ = prbs_eye(pulse, DT, UI, tap_weights(0, 0), LAUNCH_VPPD["tt"])
        skewed, _ = prbs_eye(pulse, DT, UI, weights, LAUNCH_VPPD["ss"],
                             window_ui=WINDOW_UI + SKEW_S / UI)
    except (BudgetError, channel.SimulationError, txmeas.MeasureError, OSError) as error:
        print(f"budget: {error}", file=sys.stderr)
        return 1

    print("# energy at tt, 16 Gb/s, synthesised stage excluded")
    total = 0.0
    for name, power, source in rows:
        total += power
        print(f"power_mw_{name} = {power:.3g}    # {pj_per_bit(power):.3f} pJ/bit, {source}")
    print(f"power_mw_total = {total:.3g}")
    print(f"energy_pj_bit = {pj_per_bit(total):.3f}    # limit {ENERGY_LIMIT_PJ} pJ/bit")
    print(f"energy_margin_pj_bit = {ENERGY_LIMIT_PJ - pj_per_bit(total):.3f}")

    print("# signal budget, channel pulse response with pads (schematic, benches/channel.py)")
    print(f"pulse_peak_mv = {1e3 * pulse.max():.1f}    # 1 V differential pulse of one UI")
    for corner, vppd in LAUNCH_VPPD.items():
        height, best_pre, best_post = eyes[corner]
        print(f"launch_vppd_{corner} = {vppd:.3f}")
        print(f"eye_mv_{corner} = {1e3 * height:.1f}    # PRBS7, best {WINDOW_UI} UI window, "
              f"pre {best_pre} units, post {best_post / 2:g} units")
    print(f"eye_mv_tt_no_taps = {1e3 * plain:.1f}")
    print(f"eye_mv_ss_skew = {1e3 * skewed:.1f}    # window widened by {SKEW_S * 1e12:g} ps of phase skew")
    print(f"eye_margin_mv_ss = {1e3 * eyes['ss'][0] - MASK_MV:.1f}    # over the {MASK_MV:g} mV mask")
    print(f"eye_target_mv_ss = {TARGET_MV:g}    # with doubled wire load, not modelled here")
    print("# an estimate: linear superposition, ideal driver edges, no jitter or noise")
    return 0


if __name__ == "__main__":
    sys.exit(main())
