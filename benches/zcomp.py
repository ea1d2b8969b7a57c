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
# default_rng, with 10 mV sigma between the devices of every matched pair,
# and a die at 4 sigma on the input pair in each direction.
SAMPLES         = 16
TAILS           = (1, -1)
UNTRIMMED_SPAN  = 64e-3
UNTRIMMED_STEPS = 9
CONFIRM_SPAN    = 0.75e-3        # around the residual that the table predicts
CONFIRM_STEPS   = 3
SHOWN_CODES     = (0, 16, 32, 48, 63)


def fail(reason):
    print(f"zcomp bench failed: {reason}", file=sys.stderr)
    sys.exit(1)


def untrimmed(env, folder, dies):
    """Threshold of each die at the trim's start code."""
    units = [{"trim": calib.TRIM_START, "offsets": offsets, "low": -UNTRIMMED_SPAN,
              "high": UNTRIMMED_SPAN} for offsets in dies]
    found, outside = calib.run_thresholds(env, folder, "untrimmed", units, UNTRIMMED_STEPS)
    if outside.any():
        raise calib.CalibError(f"die {int(np.argmax(outside))} has an untrimmed threshold beyond "
                               f"{UNTRIMMED_SPAN * 1e3:.0f} mV")
    return found


def confirm(env, folder, dies, codes, predicted):
    """Threshold of each die at its code, searched around the predicted one.
    A die whose threshold the prediction missed is searched again over the
    table's span. Returns the residuals and the number searched again."""
    units = [{"trim": code, "offsets": offsets, "low": guess - CONFIRM_SPAN, "high": guess + CONFIRM_SPAN}
             for offsets, code, guess in zip(dies, codes, predicted)]
    residual, outside = calib.run_thresholds(env, folder, "confirm", units, CONFIRM_STEPS)
    again = [k for k in range(len(dies)) if outside[k]]
    if again:
        units = [{"trim": codes[k], "offsets": dies[k], "low": -calib.TABLE_SPAN, "high": calib.TABLE_SPAN}
                 for k in again]
        found, outside = calib.run_thresholds(env, folder, "confirm_wide", units, calib.TABLE_STEPS)
        if outside.any():
            raise calib.CalibError(f"die {again[int(np.argmax(outside))]} has a trimmed threshold beyond "
                                   f"{calib.TABLE_SPAN * 1e3:.0f} mV")
        residual[again] = found
    return residual, len(again)


def trim_failures(status, residual, reach):
    """Dies whose trim ended in a failed state, at a code end, or with a
    residual beyond reach."""
    return sum(state != calib.TRIM_OK or abs(value) > reach for state, value in zip(status, residual))


def tail_margin(table, shift):
    """Distance from the threshold that a die with this shift needs (-shift)
    to the nearer end of the table; negative beyond the range."""
    needed = -shift
    return min(needed - np.min(table), np.max(table) - needed)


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
        table = calib.trim_table(env, folder)
        table_cpu = calib.cpu_seconds() - start
        with open(os.path.join(folder, "trim_table.txt"), "w") as handle:
            handle.write("# trim code, input-referred threshold (mV), tx_sacmp without mismatch\n")
            handle.writelines(f"{code:2d} {1e3 * value:9.3f}\n" for code, value in enumerate(table))
        span = calib.table_figures(table)

        dies = [calib.pair_offsets(env["seed"], index) for index in range(SAMPLES)]
        dies += [calib.tail_offsets(sign) for sign in TAILS]
        found = untrimmed(env, folder, dies)
        codes, status, predicted = calib.pick_codes(table, found)
        residual, missed = confirm(env, folder, dies, codes, predicted)
        trim_cpu = calib.cpu_seconds() - start

        worst = int(np.argmax(np.abs(residual[:SAMPLES])))
        impedance = impedance_at_offset(env, folder, residual[worst])
    except (calib.CalibError, spicerun.SpiceError, driver.DriverError, OSError) as error:
        fail(str(error))

    # The trim leaves a residual within one step of the table, and the
    # search resolution of both runs is allowed on top of it.
    resolution = 2 * CONFIRM_SPAN / 2 ** CONFIRM_STEPS
    reach = span["step_max"] + resolution

    shifts = np.asarray(found) - table[calib.TRIM_START]
    figures = {
        "offset_mv":                1e3 * abs(residual[worst]),
        "offset_signed_mv":         1e3 * residual[worst],
        "offset_untrimmed_mv":      1e3 * np.max(np.abs(found[:SAMPLES])),
        "trim_range_low_mv":        1e3 * span["low"],
        "trim_range_high_mv":       1e3 * span["high"],
        "trim_step_max_mv":         1e3 * span["step_max"],
        "trim_step_min_mv":         1e3 * span["step_min"],
        **{f"trim_at_{code}_mv": 1e3 * table[code] for code in SHOWN_CODES},
        "trim_direction":           int(np.sign(table[-1] - table[0])),
        "trim_code_min":            min(codes),
        "trim_code_max":            max(codes),
        "trim_failures":            trim_failures(status, residual, reach),
        "trim_prediction_error_mv": 1e3 * np.max(np.abs(np.asarray(residual) - predicted)),
    }
    margins = {}
    for index, sign in enumerate(TAILS):
        k = SAMPLES + index
        name = "tail_pos" if sign > 0 else "tail_neg"
        margins[sign] = tail_margin(table, shifts[k])
        figures[f"{name}_code"] = codes[k]
        figures[f"{name}_offset_mv"] = 1e3 * residual[k]
        figures[f"{name}_margin_mv"] = 1e3 * margins[sign]
        figures[f"{name}_failures"] = trim_failures(status[k:k + 1], residual[k:k + 1], reach)
    figures["tail_worst_direction"] = min(margins, key=margins.get)
    figures.update({
        **impedance,
        "samples":                  SAMPLES,
        "sigma_pair_mv":            1e3 * calib.SIGMA_PAIR,
        "retries":                  calib.simulate.retries,
        "table_searched_again":     calib.trim_table.missed,
        "confirm_searched_again":   missed,
        "cpu_table_s":              table_cpu,
        "cpu_trim_s":               trim_cpu,
        "cpu_s":                    calib.cpu_seconds() - start,
    })
    for name, value in figures.items():
        print(f"{name} = {value:.4g}" if isinstance(value, (float, np.floating)) else f"{name} = {value}")


if __name__ == "__main__":
    main()
