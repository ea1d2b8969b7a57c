#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# wake.py           wake from idle on the lane model
# ------------------------------------------------------------------------------
"""Wake from idle on the model at one corner and wire load, run by hand:

    python3 benches/wake.py --corner ss --wl 2

The block runs give the model's parameters at the corner, the logic runs on
the model through bring-up, calibration, the FIR search and the wake, and the
wake is printed in word clocks. Unlike the model bench, no transistor driver
run follows.
"""

import argparse
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import channel  # noqa: E402
import kitcells  # noqa: E402
import model  # noqa: E402
import modelparams  # noqa: E402
import runlock  # noqa: E402
import spicerun  # noqa: E402
import txmeas  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

SHOWN = ["wake_cycles", "pre", "post", "swing", "zcode_pu", "zcode_pd", "trim", "far_eye_mv",
         "params_cpu_s", "build_cpu_s", "model_cpu_s", "cpu_s"]


def run(corner, wl, folder):
    """Figures of the model at the corner, the wake among them."""
    params, params_figures = modelparams.write_params(folder, corner, wl)
    binary, build_cpu = model.build(folder)
    figures = model.run_model(folder, params, binary)
    figures.update(params_figures)
    figures["build_cpu_s"] = build_cpu
    figures["cpu_s"] = params_figures["params_cpu_s"] + build_cpu + figures["model_cpu_s"]
    return figures


def summary(corner, wl, figures):
    wake = figures.get("wake_cycles")
    if wake is None:
        raise model.ModelError("the model printed no wake_cycles")
    return (f"wake at {corner}, wire load {wl:g}: {wake:g} word clocks from idle to the first "
            "error-free far-end word (model)")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Wake from idle on the lane model.")
    parser.add_argument("--corner", default="tt", choices=sorted(kitcells.CORNERS))
    parser.add_argument("--wl", type=float, default=1.0, help="wire load factor")
    parser.add_argument("--dir", help="run folder (default build/wake/CORNER-wlWL)")
    args = parser.parse_args(argv)
    kitcells.require_kit()
    folder = os.path.abspath(args.dir or os.path.join(ROOT, "build", "wake",
                                                      f"{args.corner}-wl{args.wl:g}"))
    try:
        with runlock.hold(folder + ".lock", wait=False):
            figures = run(args.corner, args.wl, folder)
            line = summary(args.corner, args.wl, figures)
    except runlock.Busy:
        print(f"wake: another run is using {os.path.relpath(folder, ROOT)}", file=sys.stderr)
        return 1
    except (model.ModelError, modelparams.ParamsError, kitcells.KitError, spicerun.SpiceError,
            channel.SimulationError, txmeas.MeasureError, OSError, ValueError) as error:
        print(f"wake: {error}", file=sys.stderr)
        return 1
    for name in SHOWN:
        if name in figures:
            print(f"{name} = {figures[name]:.6g}")
    print(line)
    return 0


if __name__ == "__main__":
    sys.exit(main())
