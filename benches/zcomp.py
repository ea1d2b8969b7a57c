#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# zcomp.py          calibration comparator mismatch and trim testbench
# ------------------------------------------------------------------------------
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import calib  # noqa: E402
import driver  # noqa: E402
import kitcells  # noqa: E402
import spicerun  # noqa: E402

# ------------------------------------------------------------------------------
# Mismatch run
# ------------------------------------------------------------------------------
# Sixteen samples, each drawn from SIGNOFF_SEED and its index with numpy's
# default_rng, with 10 mV sigma between the devices of every matched pair.
SAMPLES       = 16
RESOLUTION    = 0.2e-3
WIDE_SPAN     = 150e-3           # a residual beyond the trim run's search


def fail(reason):
    print(f"zcomp bench failed: {reason}", file=sys.stderr)
    sys.exit(1)


def thresholds(env, folder, settings, span):
    """Input-referred threshold of each (trim, offsets) setting, to RESOLUTION,
    searched with one decision a deck after the warm-up."""
    def decide(levels):
        comparators = [{"trim": code, "dv": level, "offsets": offset}
                       for (code, offset), level in zip(settings, levels)]
        bits, _ = calib.run_decisions(env, folder, "search", comparators, 1)
        return [row[0] for row in bits]

    found, outside = calib.threshold_search(decide, len(settings), -span, span, RESOLUTION)
    if outside.any():
        raise calib.CalibError(f"a trimmed threshold lies beyond {span * 1e3:.0f} mV")
    return found


def calibrate(nodes_up, pull_down_nodes, threshold):
    """The logic's pull-up and pull-down searches on swept node voltages with
    the comparator threshold (inp - inn at which out turns 1) at threshold.

    nodes_up holds [v(zq), v(mid), v(inp), v(inn)] per pull-up code, and
    pull_down_nodes(code_pu) the same rows per pull-down code."""
    code_pu = calib.pullup_search(lambda code: nodes_up[code][2] - nodes_up[code][3] > threshold)
    if code_pu is None:
        raise calib.CalibError(f"pull-up calibration reached code 63 (threshold {threshold * 1e3:.2f} mV)")
    nodes_down = pull_down_nodes(code_pu)
    code_pd = calib.pulldown_search(lambda code: nodes_down[code][2] - nodes_down[code][3] > threshold)
    if code_pd is None:
        raise calib.CalibError(f"pull-down calibration reached code 63 (threshold {threshold * 1e3:.2f} mV)")
    return code_pu, code_pd


def impedance_at_offset(env, folder, offset):
    """Codes found with the residual offset added both ways, and Zout at them."""
    nodes_up = calib.run_replica(env, folder, "pullup")["0"]
    swept = {}

    def pull_down_nodes(code_pu):
        if code_pu not in swept:
            swept[code_pu] = calib.run_replica(env, folder, "pulldown", code_pu)["1"]
        return swept[code_pu]

    figures, resistances = {}, []
    for sign, name in ((1, "hi"), (-1, "lo")):
        code_pu, code_pd = calibrate(nodes_up, pull_down_nodes, sign * offset)
        figures[f"zcode_pu_offset_{name}"] = code_pu
        figures[f"zcode_pd_offset_{name}"] = code_pd
        zout = driver.zout_at_codes(env["source"], os.path.join(folder, f"zout_{name}"), code_pu, code_pd)
        resistances += [value for key, value in zout.items() if key.startswith("zout_")]
    if len(resistances) != 8:
        raise calib.CalibError("the driver bench returned the wrong number of Zout figures")

    # what the comparator sees against the replica node it is switched to
    error = max(abs(row[2] - row[0]) for row in nodes_up)
    for rows in swept.values():
        error = max(error, max(abs(row[2] - row[1]) for row in rows))
    figures["zout_offset_min_ohm"] = min(resistances)
    figures["zout_offset_max_ohm"] = max(resistances)
    figures["select_error_uv"] = 1e6 * error
    return figures


def main():
    kitcells.require_kit()
    start = calib.cpu_seconds()
    try:
        env = calib.environment()
        folder = os.path.join(env["SIGNOFF_DIR"], "zcomp")
        offsets = [calib.pair_offsets(env["seed"], index) for index in range(SAMPLES)]

        found = calib.run_trim(env, folder, offsets)
        trimmed = np.array(found["residual"])
        again = [k for k in range(SAMPLES) if found["outside"][k]]
        if again:
            settings = [(found["codes"][k], offsets[k]) for k in again]
            trimmed[again] = thresholds(env, folder, settings, WIDE_SPAN)
        step, _ = calib.run_step(env, folder)
        trim_cpu = calib.cpu_seconds() - start

        worst = int(np.argmax(np.abs(trimmed)))
        impedance = impedance_at_offset(env, folder, trimmed[worst])
    except (calib.CalibError, spicerun.SpiceError, driver.DriverError) as error:
        fail(str(error))

    untrimmed = np.array(found["untrimmed"])
    figures = {
        "offset_mv":             1e3 * abs(trimmed[worst]),
        "offset_signed_mv":      1e3 * trimmed[worst],
        "offset_untrimmed_mv":   1e3 * np.max(np.abs(untrimmed)),
        "trim_step_mv":          1e3 * abs(step),
        "trim_direction":        int(np.sign(step)),
        "trim_code_min":         min(found["codes"]),
        "trim_code_max":         max(found["codes"]),
        "trim_failures":         sum(state != calib.TRIM_OK for state in found["status"]),
        **impedance,
        "samples":               SAMPLES,
        "sigma_pair_mv":         1e3 * calib.SIGMA_PAIR,
        "retries":               calib.simulate.retries,
        "cpu_trim_s":            trim_cpu,
        "cpu_s":                 calib.cpu_seconds() - start,
    }
    for name, value in figures.items():
        print(f"{name} = {value:.4g}" if isinstance(value, (float, np.floating)) else f"{name} = {value}")


if __name__ == "__main__":
    main()
