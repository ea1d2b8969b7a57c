#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# precursor.py      model against transistors at a pre-cursor setting
# ------------------------------------------------------------------------------
"""Command bench `precursor` of the sign-off configuration, or by hand:

    python3 benches/precursor.py --corner tt --dir build/precursor_tt
"""

import argparse
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import channel  # noqa: E402
import codemap  # noqa: E402
import kitcells  # noqa: E402
import model  # noqa: E402
import modelparams  # noqa: E402
import spicerun  # noqa: E402
import txmeas  # noqa: E402
import zcal  # noqa: E402

UI = 62.5e-12
SETTING = (3, 18, 0)            # pre 3 units, post 9 units, swing 0
PREAMBLE = 16
COMPARED = 127
WINDOW_UI = COMPARED + 3        # far_eye needs 128 whole bits after the first boundary
START = 300e-12                 # first stand-in bit after the supply ramp
MAX_STEP = 5e-12
DECK_TIMEOUT = 1800
PROBES = ["v(farp)", "v(farn)", "v(pre)", "v(main)", "v(post)", "v(preb)", "v(mainb)", "v(postb)"]


class BenchError(Exception):
    pass


# ------------------------------------------------------------------------------
# Model stand-ins
# ------------------------------------------------------------------------------
# The drive task feeds the model's pre-driver from the deck's own mux
# stand-ins, so the far end depends only on the pre-driver, driver and
# channel parts of the parameter file, which are measured here at the corner.
# The clock buffer, mux, sampler, replica and comparator parts are fixed
# stand-ins, the same at every corner, that only let the logic's bring-up
# reach data before the drive task takes over. No figure is printed from them.

REPLICA_BASE_S = 3.1e-3         # replica conductance at code 0
REPLICA_STEP_S = 7.1e-5         # and per code
TRIM_STEP_V    = -2.5e-3        # comparator threshold per trim code from 32
STAND_IN_NOTE = ["Driver path measured here. Clock buffer, mux, sampler, replica and",
                 "comparator values are fixed stand-ins of benches/precursor.py."]


def model_standins():
    lane = zcal.lane_standins()
    replica = REPLICA_BASE_S + REPLICA_STEP_S * np.arange(modelparams.CODES)
    standins = {name: lane[name] for name in ("ckbuf_delay_s", "mux_window_s", "lbsamp_replica_s",
                                              "lbsamp_clk_q_s", "lbsamp_ckd_s")}
    standins.update({"zrep_pu_g": replica, "zrep_pd_g": replica.copy(),
                     "cmp_threshold_v": TRIM_STEP_V * (np.arange(modelparams.CODES) - 32),
                     "cmp_delay_s": 140e-12})
    return standins


# ------------------------------------------------------------------------------
# Stimulus
# ------------------------------------------------------------------------------

def streams(count):
    """Bits of the three mux outputs for count UI of PRBS7 on main."""
    bits = txmeas.prbs7(count + 2)
    return {"pre": list(bits[2:]), "main": list(bits[1:count + 1]), "post": list(bits[:count])}


def far_window(latency_s):
    """Deck times of the far-end window that holds the compared bits."""
    first = START + PREAMBLE * UI + latency_s
    return first, first + WINDOW_UI * UI


def stimulus(t, waves, vdd):
    """Crossings of the transistor deck's mux stand-ins as lines for the drive task.

    waves holds pre, main, post, preb, mainb and postb. Each starts at its
    level at time 0 and changes at every crossing of VDD/2, its level after
    the crossing given.
    """
    lines = []
    events = []
    for cursor, wave in enumerate(waves):
        lines.append(f"{cursor} 0.000 {int(wave[0] > vdd / 2)}")
        events += [(time, cursor, int(direction > 0))
                   for time, direction in txmeas.crossings(t, wave, vdd / 2)]
    for time, cursor, level in sorted(events):
        lines.append(f"{cursor} {time * 1e12:.3f} {level}")
    return "\n".join(lines) + "\n"


# ------------------------------------------------------------------------------
# Transistor deck
# ------------------------------------------------------------------------------

def deck(values, folder, codes, channel_file, stop):
    """Pre-driver, driver, pads, channel and termination fed by mux stand-ins.

    Each cursor and its complement come from a kit inverter and a 4-fin
    inverter of the mux output's size, as in the block runs of the model's
    parameters. lb_tap is loaded by tx_lbbuf, the driver is enabled and
    loopback is off, as in mission mode.
    """
    vdd = values["vdd"]
    lines = modelparams.deck_head(values, "pre-cursor setting, driver to far end")
    lines += modelparams.stand_in_inverter()
    lines += [f".include {os.path.join(folder, 'kitcells.sp')}",
              f".include {channel_file}",
              f"Vdd vdd 0 PWL(0 0 {modelparams.SUPPLY_RAMP:.3e} {vdd:.4f})"]

    count = int(round((stop - START) / UI)) + 1
    for name, bits in streams(count).items():
        for net, levels in ((name, bits), (f"{name}b", [1 - b for b in bits])):
            lines += modelparams.bit_source(f"s{net}", levels, START, vdd)
            lines.append(f"X{net} s{net} {net} vdd 0 mp_inv")
            lines.append(modelparams.wire(net))

    for index, bit in enumerate(codemap.select_bits(*SETTING)):
        lines += modelparams.static(f"sel{index}", bit, vdd)
    for bit in range(6):
        lines += modelparams.static(f"zcode_pu{bit}", (codes[0] >> bit) & 1, vdd)
        lines += modelparams.static(f"zcode_pd{bit}", (codes[1] >> bit) & 1, vdd)
    lines += modelparams.static("drv_en", 1, vdd) + modelparams.static("lb_en", 0, vdd)

    sel = " ".join(f"sel{i}" for i in range(24))
    gp = " ".join(f"gp{g}" for g in range(12))
    gn = " ".join(f"gn{g}" for g in range(12))
    zpu = " ".join(f"zcode_pu{i}" for i in range(6))
    zpd = " ".join(f"zcode_pd{i}" for i in range(6))
    lines += [f"Xpre pre preb main mainb post postb {sel} drv_en lb_en lb_tap {gp} {gn} vdd 0 tx_predrv",
              f"Xsst {gp} {gn} {zpu} {zpd} padp padn vdd 0 tx_sst",
              "Xlbbuf lb_tap lb_en lb_route vdd 0 tx_lbbuf",
              "Xpadp padp pad_esd",
              "Xpadn padn pad_esd",
              "Xchannel padp padn farp farn channel",
              "Xfarp farp pad_esd",
              "Xfarn farn pad_esd",
              "Xterm farp farn far_term",
              ".save " + " ".join(PROBES),
              f".tran 0.5p {stop:.4e} 0 {MAX_STEP:.1e} uic",
              ".control", "run", "set numdgt=15",
              "wrdata precursor.txt " + " ".join(PROBES),
              "quit", ".endc", ".end"]
    return lines


def simulate(folder, lines):
    spicerun.write_spiceinit(folder)
    with open(os.path.join(folder, "kitcells.sp"), "w") as handle:
        handle.write(kitcells.extract(modelparams.KIT_CELLS))
    with open(os.path.join(folder, "precursor.sp"), "w") as handle:
        handle.write("\n".join(lines) + "\n")
    return spicerun.run(folder, "precursor.sp", DECK_TIMEOUT)


# ------------------------------------------------------------------------------
# Comparison
# ------------------------------------------------------------------------------

def window_eye(t, v, window):
    """far_eye of the model bench on the far-end samples inside window.

    far_eye compares the whole bits after the first bit boundary, found as it
    finds it, up to COMPARED, so a far end that ends early compares fewer and
    the bit count shows it.
    """
    inside = (t >= window[0]) & (t <= window[1])
    if np.count_nonzero(inside) < 2:
        raise BenchError(f"the far end holds no samples between {window[0]:.4g} and "
                         f"{window[1]:.4g} s")
    t, v = t[inside], v[inside]
    boundary = model.bit_phase(t, v, UI)
    first = t[0] + ((boundary - t[0]) % UI)
    if first - t[0] < UI / 4:
        first += UI
    whole = int((t[-1] - first) / UI) - 1
    if whole < 1:
        raise BenchError(f"the far end holds no whole bit up to {window[1]:.4g} s")
    return model.far_eye(t, v, compared=min(COMPARED, whole))


def agreement_pct(model_v, transistor_v):
    """Model against transistor far-eye height, in percent of the transistor's."""
    if transistor_v <= 0:
        raise BenchError(f"the transistor far eye is closed ({transistor_v * 1e3:.1f} mV)")
    return abs(model_v - transistor_v) / transistor_v * 100.0


def compare(values, folder, params, binary, codes, latency_s):
    """Transistor deck and the model driven by its stand-ins; returns figures and CPU s."""
    vdd = values["vdd"]
    window = far_window(latency_s)
    stop = window[1] + UI / 2
    deck_folder = os.path.join(folder, "deck")
    os.makedirs(deck_folder, exist_ok=True)
    lines = deck(values, deck_folder, codes, channel.channel_in_use(), stop)
    deck_cpu = simulate(deck_folder, lines)
    t, waves = txmeas.read_wrdata(os.path.join(deck_folder, "precursor.txt"), len(PROBES))
    transistor = window_eye(t, waves[0] - waves[1], window)

    stimulus_path = os.path.join(folder, "stimulus.txt")
    with open(stimulus_path, "w") as handle:
        handle.write(stimulus(t, waves[2:8], vdd))
    drive_ui = int(np.ceil(stop / UI)) + 1
    found, eye_path, model_cpu = model.run(
        binary, params, os.path.join(folder, "drive"), "drive", SETTING, zcodes=codes,
        plusargs=[f"+stimulus={stimulus_path}", f"+drive_ui={drive_ui}"])
    if "drive_origin_ps" not in found:
        raise BenchError("the drive run printed no origin")
    blocks = model.read_blocks(eye_path)
    if "drive" not in blocks:
        raise BenchError("the drive run wrote no block 'drive'")
    t_model, v_model = blocks["drive"]
    modelled = window_eye(t_model - found["drive_origin_ps"] * 1e-12, v_model, window)

    figures = {
        "pre": SETTING[0], "post": SETTING[1], "swing": SETTING[2],
        "zcode_pu": codes[0], "zcode_pd": codes[1],
        "prbs_bits": min(len(transistor["bits"]), len(modelled["bits"])),
        "far_eye_errors": transistor["errors"],
        "model_far_eye_errors": modelled["errors"],
        "far_eye_mv": transistor["height_v"] * 1e3,
        "model_far_eye_mv": modelled["height_v"] * 1e3,
        "eye_agree_pct": agreement_pct(modelled["height_v"], transistor["height_v"]),
        "channel_latency_ps": latency_s * 1e12,
        "simulated_ui": stop / UI,
        "deck_cpu_s": deck_cpu,
        "drive_cpu_s": model_cpu,
    }
    return figures, deck_cpu + model_cpu


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(description="Pre-cursor setting, model against transistors.")
    parser.add_argument("--corner", default=None, choices=sorted(kitcells.CORNERS),
                        help="corner when run by hand (sign-off sets SIGNOFF_*)")
    parser.add_argument("--wl", type=float, default=1.0)
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR"), help="run folder")
    args = parser.parse_args(argv)
    if not args.dir:
        parser.error("--dir is needed when SIGNOFF_DIR is not set")
    folder = os.path.abspath(args.dir)
    environ = os.environ if args.corner is None else {}
    try:
        if os.environ.get(channel.CHANNEL_VARIABLE) is not None:
            print(f"precursor bench: channel {channel.channel_in_use()} from "
                  f"{channel.CHANNEL_VARIABLE}", file=sys.stderr)
        model_folder = os.path.join(folder, "model")
        values = modelparams.corner(model_folder, args.corner or "tt", args.wl, environ)
        params, params_figures = modelparams.write_driver_params(
            model_folder, model_standins(), STAND_IN_NOTE, args.corner or "tt", args.wl, environ)
        binary, build_cpu = model.build(model_folder)
        codes = (int(params_figures["driver_code_pu_50"]), int(params_figures["driver_code_pd_50"]))
        figures, cpu = compare(values, folder, params, binary, codes,
                               params_figures["channel_latency_ps"] * 1e-12)
        figures["cpu_s"] = params_figures["params_cpu_s"] + build_cpu + cpu
    except (BenchError, modelparams.ParamsError, model.ModelError, spicerun.SpiceError,
            txmeas.MeasureError, kitcells.KitError, channel.SimulationError, ValueError,
            OSError) as error:
        print(f"precursor bench failed: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
