#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# zcal.py           replica on transistors, calibration on the model
# ------------------------------------------------------------------------------
"""Command bench `zcal` of the sign-off configuration.

Run from the project's root with the SIGNOFF_* variables set, as
`python3 benches/zcal.py`.
"""

import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import calib  # noqa: E402
import kitcells  # noqa: E402
import model  # noqa: E402
import modelparams  # noqa: E402
import spicerun  # noqa: E402
import txmeas  # noqa: E402

UI = modelparams.UI
DT = modelparams.DT
PADS = (("padp", "up"), ("padp", "down"), ("padn", "up"), ("padn", "down"))


class ZcalError(Exception):
    pass


def fail(reason):
    print(f"zcal bench failed: {reason}", file=sys.stderr)
    sys.exit(1)


# ------------------------------------------------------------------------------
# Lane stand-ins
# ------------------------------------------------------------------------------
# The calibration loop sees only the replica, the comparator and the codes, so
# the lane parts of the parameter file are ideal stand-ins, the same at every
# corner: round delays near the typical schematic figures, straight 10 ps pad
# edges and a channel that settles within one UI. They let the model's
# bring-up reach its first clean far-end word; no lane figure is printed.

EDGE_S = 10e-12
CHANNEL_DELAY_S = 25e-12
CHANNEL_SAMPLES = 60


def edge_table():
    """Share of a pad edge done, every tick from EDGE_LEAD before its crossing."""
    times = np.arange(0.0, 2 * modelparams.EDGE_LEAD + DT / 2, DT) - modelparams.EDGE_LEAD
    return np.clip((times + EDGE_S / 2) / EDGE_S, 0.0, 1.0)


def channel_table():
    """Far-end step of an ideal channel behind the 100 ohm divider."""
    times = np.arange(CHANNEL_SAMPLES) * DT - CHANNEL_DELAY_S
    return 0.5 * np.clip(times / EDGE_S, 0.0, 1.0)


def lane_standins():
    edge = edge_table()
    return {
        "ckbuf_delay_s":    12e-12,
        "mux_window_s":     np.tile([20e-12, 18e-12], (4, 1)),
        "bus_delay_s":      np.full((2, 12, 2), 45e-12),
        "drv_delay_s":      5e-12,
        "drv_edge_rise":    edge,
        "drv_edge_fall":    edge,
        "chan_step_v":      channel_table(),
        "lbtap_delay_s":    20e-12,
        "lbbuf_delay_s":    60e-12,
        "lbsamp_replica_s": 100e-12,
        "lbsamp_clk_q_s":   30e-12,
        "lbsamp_ckd_s":     45e-12,
        "selects": {
            "bus_select_s":  np.full((2, 12, 2), 45e-12),
            "full_slope_s":  np.zeros((2, 2)),
            "park_slope_s":  np.zeros((2, 2)),
            "fit_s":         0.0,
            "idle_delay_s":  np.full((2, 12, 2), 45e-12),
            **{name: {"edge_rise": edge, "edge_fall": edge, "drv_delay_s": 5e-12}
               for name in ("pre", "post", "idle")},
        },
    }


# ------------------------------------------------------------------------------
# Blocks at the corner
# ------------------------------------------------------------------------------

def measure(values, folder):
    """Replica, comparator and driver tables at the corner, with the stand-ins.

    Returns (measured, CPU seconds) in the form of modelparams.format_params.
    """
    measured = lane_standins()
    found, calibration_cpu = modelparams.calibration(values, os.path.join(folder, "calibration"))
    pull_up, pull_down, driver_cpu = modelparams.driver_tables(values, os.path.join(folder, "zout"))
    measured.update(found)
    measured.update({"drv_pu_g": pull_up, "drv_pd_g": pull_down})
    return measured, {"calibration_cpu_s": calibration_cpu, "driver_cpu_s": driver_cpu}


def model_zout(pull_up, pull_down, code_pu, code_pd):
    """Zout of each pad both ways in the model at the calibrated codes.

    The model drives both pads from one pull-up and one pull-down table, each
    the large-signal conductance of a whole pad at VDD/2.
    """
    codes = {"up": code_pu, "down": code_pd}
    tables = {"up": np.asarray(pull_up, dtype=float), "down": np.asarray(pull_down, dtype=float)}
    zout = {}
    for pad, side in PADS:
        code, table = codes[side], tables[side]
        if code != int(code) or not 0 <= code < table.size:
            raise ZcalError(f"{side} code {code} is not a code of the {table.size}-entry table")
        conductance = table[int(code)]
        if not np.isfinite(conductance) or conductance <= 0:
            raise ZcalError(f"{side} conductance {conductance} at code {int(code)} is not positive")
        zout[f"zout_{pad}_{side}_ohm"] = 1.0 / conductance
    return zout


def calibrated_codes(results):
    """Codes and trim that the logic left after bring-up on the model."""
    missing = [name for name in ("zcode_pu", "zcode_pd", "trim", "state") if name not in results]
    if missing:
        raise ZcalError(f"the model run printed no {', '.join(missing)}")
    return {name: int(results[name]) for name in ("zcode_pu", "zcode_pd", "trim")}


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------

def run(folder, environ=None):
    values = modelparams.corner(folder, environ=environ)
    measured, cpu = measure(values, folder)
    params = os.path.join(folder, "model_params.txt")
    with open(params, "w") as handle:
        handle.write(modelparams.format_params(values, measured))

    # the final run at pre 0 and post 0: cold bring-up with trim and both
    # impedance steps, then the lane checks, which the stand-ins pass
    binary, cpu["build_cpu_s"] = model.build(os.path.join(folder, "model"))
    results, _, cpu["model_cpu_s"] = model.run(binary, params, os.path.join(folder, "model"), "final")
    codes = calibrated_codes(results)

    figures = dict(codes)
    figures.update(model_zout(measured["drv_pu_g"], measured["drv_pd_g"],
                              codes["zcode_pu"], codes["zcode_pd"]))
    figures["zout_ohm"] = [figures[f"zout_{pad}_{side}_ohm"] for pad, side in PADS]
    figures.update(modelparams.trim_figures(measured["cmp_threshold_v"]))
    figures["replica_pu_ohm"] = 1.0 / measured["zrep_pu_g"][codes["zcode_pu"]]
    figures.update(cpu)
    figures["cpu_s"] = sum(cpu.values())
    return figures


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    try:
        if not folder:
            raise ZcalError("SIGNOFF_DIR is not set")
        figures = run(folder)
    except (ZcalError, modelparams.ParamsError, model.ModelError, calib.CalibError,
            spicerun.SpiceError, kitcells.KitError,
            txmeas.MeasureError, OSError, ValueError) as error:
        fail(str(error))
    for name, value in figures.items():
        for item in (value if isinstance(value, list) else [value]):
            print(f"{name} = {item:.6g}")


if __name__ == "__main__":
    main()
