#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# channel.py        channel loss bench and response functions
# ------------------------------------------------------------------------------

import argparse
import os
import re
import resource
import sys
import tempfile
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import kitcells  # noqa: E402
import spicerun  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
CHANNEL_FILE = ROOT / "channel" / "channel.sp"

# The lane and model benches take another channel netlist from this variable,
# for tests and design work. Sign-off never sets it.
CHANNEL_VARIABLE = "LANE_CHANNEL"
PLOT_FILE = ROOT / "doc" / "channel_loss.png"
TIMEOUT_S = 300

# Bench sweep and reported figures. delay_ps is the phase delay at 8 GHz, the
# Nyquist frequency, where the cursors of the pulse response are set.
SWEEP_STEP_HZ = 0.1e9
SWEEP_STOP_HZ = 20e9
REPORTED = [("loss_db",       "loss_bare", 8e9),
            ("loss_db_1g",    "loss_bare", 1e9),
            ("loss_db_4g",    "loss_bare", 4e9),
            ("loss_db_16g",   "loss_bare", 16e9),
            ("loss_db_pads",  "loss_pads", 8e9),
            ("delay_ps",      "delay_bare", 8e9)]

# Image impedance of one lossy section, reported over the band 1 to 8 GHz
SECTION = "channel_section"
BAND_HZ = np.linspace(1e9, 8e9, 29)
PLOT_HZ = np.arange(1, int(round(SWEEP_STOP_HZ / SWEEP_STEP_HZ)) + 1) * SWEEP_STEP_HZ


class SimulationError(RuntimeError):
    pass


# ------------------------------------------------------------------------------
# ngspice
# ------------------------------------------------------------------------------

def run_ngspice(deck, folder, name):
    """Write deck into folder, run ngspice once and return (log, CPU seconds)."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    spicerun.write_spiceinit(str(folder))
    (folder / f"{name}.sp").write_text(deck)
    try:
        cpu_s = spicerun.run(str(folder), f"{name}.sp", TIMEOUT_S)
    except spicerun.SpiceError as error:
        raise SimulationError(f"{error} (run folder {folder})") from None
    return (folder / f"{name}.log").read_text(errors="replace"), cpu_s


def read_columns(path, count):
    """Read a wrdata file, failing when it is absent or short."""
    path = Path(path)
    if not path.is_file():
        raise SimulationError(f"ngspice wrote no {path}")
    data = np.loadtxt(path, ndmin=2)
    if data.shape[0] == 0 or data.shape[1] < count:
        raise SimulationError(f"{path} holds no usable data")
    return data


def work_folder(folder):
    if folder is not None:
        Path(folder).mkdir(parents=True, exist_ok=True)
        return Path(folder), None
    holder = tempfile.TemporaryDirectory(prefix="channel_")
    return Path(holder.name), holder


# ------------------------------------------------------------------------------
# Port circuits
# ------------------------------------------------------------------------------
# Each copy is driven by two sources in opposite phase through 50 ohm each and
# loaded by far_term. With the AC sources at +1 and -1 the differential far-end
# voltage equals the differential S21 for a 100 ohm reference.

def port_circuit(tag, source_p, source_n, pads, subckt):
    lines = [f"* port circuit {tag}",
             f"Vp_{tag}   sp_{tag}   0        {source_p}",
             f"Vn_{tag}   sn_{tag}   0        {source_n}",
             f"Rsp_{tag}  sp_{tag}   inp_{tag}  50",
             f"Rsn_{tag}  sn_{tag}   inn_{tag}  50",
             f"Xdut_{tag} inp_{tag} inn_{tag} outp_{tag} outn_{tag} {subckt}",
             f"Xterm_{tag} outp_{tag} outn_{tag} far_term"]
    if pads:
        lines += [f"Xpadip_{tag} inp_{tag}  pad_esd",
                  f"Xpadin_{tag} inn_{tag}  pad_esd",
                  f"Xpadop_{tag} outp_{tag} pad_esd",
                  f"Xpadon_{tag} outn_{tag} pad_esd"]
    return lines


def deck_head(title, channel_file, includes=()):
    channel_file = Path(channel_file).resolve()
    if not channel_file.is_file():
        raise SimulationError(f"channel file {channel_file} is missing")
    lines = [title]
    lines += [f".include {Path(path).resolve()}" for path in includes]
    lines.append(f".include {channel_file}")
    return lines


def ac_commands(freqs_hz, vector, output="s21.txt"):
    """Sweep commands for the given frequencies, one sweep when they are evenly spaced."""
    freqs = np.asarray(freqs_hz, dtype=float)
    if freqs.ndim != 1 or freqs.size == 0 or np.any(freqs <= 0):
        raise ValueError("frequencies must be a non-empty list of positive values")
    # ngspice returns a single point for "ac lin 2", so two points are swept one by one
    steps = np.diff(freqs)
    if freqs.size > 2 and np.all(steps > 0) and np.allclose(steps, steps[0], rtol=1e-9):
        sweeps = [f"ac lin {freqs.size} {freqs[0]:.12g} {freqs[-1]:.12g}"]
    else:
        sweeps = [f"ac lin 1 {f:.12g} {f:.12g}" for f in freqs]
    commands = []
    for sweep in sweeps:
        commands += [sweep,
                     f"let sdd = {vector}",
                     f"wrdata {output} sdd"]
    return commands


# ------------------------------------------------------------------------------
# Response functions
# ------------------------------------------------------------------------------

def s21(freqs_hz, pads=False, folder=None, channel_file=CHANNEL_FILE, subckt="channel"):
    """Complex differential S21 (100 ohm reference) at freqs_hz from an ngspice AC run.

    With pads=True a pad_esd is placed at each of the four ports.
    """
    folder, holder = work_folder(folder)
    try:
        (folder / "s21.txt").unlink(missing_ok=True)
        deck = deck_head("channel s21", channel_file)
        deck += port_circuit("x", "dc 0 ac 1", "dc 0 ac 1 180", pads, subckt)
        deck += [".control", "set appendwrite"]
        deck += ac_commands(freqs_hz, "v(outp_x) - v(outn_x)")
        deck += [".endc", ".end", ""]
        run_ngspice("\n".join(deck), folder, "s21")

        data = read_columns(folder / "s21.txt", 3)
        freqs = np.asarray(freqs_hz, dtype=float)
        if data.shape[0] != freqs.size or not np.allclose(data[:, 0], freqs, rtol=1e-6):
            raise SimulationError("ngspice returned other frequencies than those asked for")
        return data[:, 1] + 1j * data[:, 2]
    finally:
        if holder is not None:
            holder.cleanup()


def far_end_transient(vertices, dt_s, span_s, pads=True, folder=None,
                      channel_file=CHANNEL_FILE, subckt="channel", name="tran"):
    """Differential far-end voltage (t, v) for a differential source of PWL vertices.

    The source is 2 x 50 ohm with the differential EMF given by vertices, and
    the load far_term. Samples are on t = 0, dt_s, 2 dt_s, ... up to span_s.
    """
    if not (0 < dt_s < span_s):
        raise ValueError("need 0 < dt_s < span_s")
    folder, holder = work_folder(folder)
    try:
        (folder / f"{name}.txt").unlink(missing_ok=True)

        def pwl(sign):
            points = " ".join(f"{t:.6g} {0.5 * sign * v:.6g}" for t, v in vertices)
            return f"pwl({points})"

        deck = deck_head(f"channel {name} response", channel_file)
        deck += port_circuit("x", pwl(1), pwl(-1), pads, subckt)
        deck += [".control",
                 f"tran {dt_s:.6g} {span_s:.6g} 0 {dt_s:.6g}",
                 "let vdiff = v(outp_x) - v(outn_x)",
                 f"wrdata {name}.txt vdiff",
                 ".endc", ".end", ""]
        run_ngspice("\n".join(deck), folder, name)

        data = read_columns(folder / f"{name}.txt", 2)
        if data[-1, 0] < span_s * (1 - 1e-6):
            raise SimulationError("the transient stopped before the end of the span")
        t = np.arange(int(round(span_s / dt_s)) + 1) * dt_s
        return t, np.interp(t, data[:, 0], data[:, 1])
    finally:
        if holder is not None:
            holder.cleanup()


def pulse_response(ui_s, dt_s, span_s, pads=True, folder=None,
                   channel_file=CHANNEL_FILE, subckt="channel"):
    """Differential far-end response (t, v) to a 1 V differential pulse one UI wide.

    The pulse starts at t = 0 with linear edges of dt_s, so its 50% points are
    dt_s/2 and ui_s + dt_s/2.
    """
    if not (0 < dt_s < ui_s < span_s):
        raise ValueError("need 0 < dt_s < ui_s < span_s")
    vertices = [(0, 0), (dt_s, 1), (ui_s, 1), (ui_s + dt_s, 0)]
    return far_end_transient(vertices, dt_s, span_s, pads, folder, channel_file, subckt,
                             "pulse")


def step_response(folder, dt_s, span_s, pads=True, channel_file=CHANNEL_FILE,
                  subckt="channel"):
    """Differential far-end response (t, v) to a 1 V differential step.

    The step rises linearly from t = 0 to dt_s behind 2 x 50 ohm, the source
    impedance of the calibrated driver, into pads, channel, pads and far_term
    as the lane deck places them. A driver of EMF e volts differential gives
    e times this response.
    """
    vertices = [(0, 0), (dt_s, 1)]
    return far_end_transient(vertices, dt_s, span_s, pads, folder, channel_file, subckt,
                             "step")


def image_impedance(freqs_hz, folder=None, channel_file=CHANNEL_FILE, subckt=SECTION):
    """Complex image impedance of a symmetric two-port subcircuit (a b).

    The input impedance is taken at a with b open and with b shorted, and
    the image impedance is the root of their product.
    """
    folder, holder = work_folder(folder)
    try:
        deck = deck_head("channel section image impedance", channel_file)
        # 1 A into each port; the teraohm legs give a section without a DC
        # path to ground an operating point and move the result by 1e-10
        deck += ["Iopen  0 ao dc 0 ac 1",
                 "Rholdo ao 0 1t",
                 f"Xopen  ao bo {subckt}",
                 "Ishort 0 as dc 0 ac 1",
                 "Rholds as 0 1t",
                 f"Xshort as 0  {subckt}"]
        deck += [".control", "set appendwrite"]
        deck += ac_commands(freqs_hz, "v(ao)", "zopen.txt")
        deck += ac_commands(freqs_hz, "v(as)", "zshort.txt")
        deck += [".endc", ".end", ""]
        for name in ("zopen.txt", "zshort.txt"):
            (folder / name).unlink(missing_ok=True)
        run_ngspice("\n".join(deck), folder, "zimage")

        freqs = np.asarray(freqs_hz, dtype=float)
        values = []
        for name in ("zopen.txt", "zshort.txt"):
            data = read_columns(folder / name, 3)
            if data.shape[0] != freqs.size or not np.allclose(data[:, 0], freqs, rtol=1e-6):
                raise SimulationError("ngspice returned other frequencies than those asked for")
            values.append(data[:, 1] + 1j * data[:, 2])
        image = np.sqrt(values[0] * values[1])
        return np.where(image.real < 0, -image, image)
    finally:
        if holder is not None:
            holder.cleanup()


def channel_in_use():
    """The channel netlist of the lane benches, channel/channel.sp unless LANE_CHANNEL is set."""
    value = os.environ.get(CHANNEL_VARIABLE)
    if value is None:
        return CHANNEL_FILE
    path = Path(value)
    if not path.is_absolute():
        path = ROOT / path
    if not path.is_file():
        raise SimulationError(f"{CHANNEL_VARIABLE} names a missing channel file: {value}")
    return path.resolve()


# ------------------------------------------------------------------------------
# Latency
# ------------------------------------------------------------------------------
# The step is run over a span that doubles until it has crossed half its final
# level and settled over its last quarter, so a channel of any length is
# measured without a span chosen for it.

LATENCY_FIRST_SPAN = 2e-9
LATENCY_SPANS = 5                # up to 32 ns
SETTLED = 0.02                   # of the final level, peak to peak
LEAST_GAIN = 0.01                # settled level of a 1 V step that counts as a channel


def half_crossing(t, v, level):
    """First time v reaches level, interpolated, or None."""
    above = np.flatnonzero(v >= level)
    if not above.size or above[0] == 0:
        return None
    index = above[0]
    fraction = (level - v[index - 1]) / (v[index] - v[index - 1])
    return t[index - 1] + fraction * (t[index] - t[index - 1])


def step_latency(folder, dt_s, pads=True, channel_file=CHANNEL_FILE, subckt="channel"):
    """Latency of the channel and the step response (t, v) it was taken from.

    The latency runs from the 50% point of the source step (dt_s/2) to the
    first crossing of half the settled far-end level.
    """
    span = LATENCY_FIRST_SPAN
    for _ in range(LATENCY_SPANS):
        t, v = step_response(folder, dt_s, span, pads, channel_file, subckt)
        final = v[-1]
        if final >= LEAST_GAIN:
            half = half_crossing(t, v, final / 2)
            last = v[t >= 0.75 * span]
            if half is not None and half < 0.75 * span and np.ptp(last) <= SETTLED * final:
                return half - dt_s / 2, t, v
        span *= 2
    raise SimulationError(f"the channel step has not settled within {span / 2e-9:.0f} ns")


# ------------------------------------------------------------------------------
# Bench
# ------------------------------------------------------------------------------

def bench_deck(channel_file, subckt, includes):
    points = int(round(SWEEP_STOP_HZ / SWEEP_STEP_HZ))
    deck = deck_head("channel insertion loss", channel_file, includes)
    deck += port_circuit("bare", "dc 0 ac 1", "dc 0 ac 1 180", False, subckt)
    deck += port_circuit("pads", "dc 0 ac 1", "dc 0 ac 1 180", True, subckt)

    # The phase is unwrapped by cph, which needs a step well under half a
    # period of the delay. At 0.1 GHz and 0.5 ns the step is 0.1 cycle.
    deck += [".control",
             f"ac lin {points} {SWEEP_STEP_HZ:.6g} {SWEEP_STOP_HZ:.6g}",
             "let s21_bare = v(outp_bare) - v(outn_bare)",
             "let s21_pads = v(outp_pads) - v(outn_pads)",
             "let loss_bare = -db(s21_bare)",
             "let loss_pads = -db(s21_pads)",
             "let delay_bare = -1e12 * cph(s21_bare) / (2 * pi * frequency)"]
    deck += [f"meas ac {name} find {vector} at={freq:.6g}" for name, vector, freq in REPORTED]
    deck += ["wrdata loss.txt loss_bare loss_pads",
             ".endc", ".end", ""]
    return "\n".join(deck)


def read_measures(log):
    values = {}
    for name, _, _ in REPORTED:
        match = re.search(rf"^\s*{name}\s*=\s*(\S+)", log, re.MULTILINE)
        if match is None:
            raise SimulationError(f"measure {name} is missing from the log")
        try:
            values[name] = float(match.group(1))
        except ValueError:
            raise SimulationError(f"measure {name} is not a number: {match.group(1)}")
    return values


def plot_loss(data, freqs_hz, image, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    freq_ghz = data[:, 0] / 1e9
    loss_bare = data[:, 1]
    loss_pads = data[:, 3]
    at_8g = np.argmin(np.abs(freq_ghz - 8.0))

    figure, (axes, lower) = plt.subplots(2, 1, figsize=(6, 5.5), dpi=100, sharex=True,
                                         gridspec_kw={"height_ratios": [2, 1]})
    axes.plot(freq_ghz, loss_bare, label="trace and connector")
    axes.plot(freq_ghz, loss_pads, label="with 200 fF pads at both ends")
    axes.axvline(8.0, color="grey", linestyle=":", linewidth=1)
    axes.plot([8.0], [loss_bare[at_8g]], "o", color="C0")
    axes.annotate(f"{loss_bare[at_8g]:.1f} dB at 8 GHz", (8.0, loss_bare[at_8g]),
                  xytext=(8, -12), textcoords="offset points", fontsize=8)
    axes.set_xlim(0, SWEEP_STOP_HZ / 1e9)
    axes.set_ylim(bottom=0)
    axes.set_ylabel("Differential insertion loss (dB)")
    axes.set_title("Channel, schematic (benches/channel.py --plot)", fontsize=9)
    axes.grid(True, linewidth=0.5, alpha=0.5)
    axes.legend(fontsize=8, loc="upper left")

    lower.plot(np.asarray(freqs_hz) / 1e9, np.abs(image), color="C2",
               label="image impedance of one lossy section")
    lower.axhspan(47.5, 52.5, xmin=1 / 20, xmax=8 / 20, color="grey", alpha=0.2,
                  label="50 ohm +-5%, 1 to 8 GHz")
    lower.set_ylim(40, 70)
    lower.set_xlabel("Frequency (GHz)")
    lower.set_ylabel("|Z| (ohm)")
    lower.grid(True, linewidth=0.5, alpha=0.5)
    lower.legend(fontsize=8, loc="upper right")

    figure.tight_layout()
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path, dpi=100)
    plt.close(figure)


def signoff_includes(required):
    """The corner header and IP netlist, both required when run by sign-off."""
    includes = []
    for variable in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        value = os.environ.get(variable)
        if not value:
            if required:
                raise SimulationError(f"{variable} is not set")
            continue
        if not Path(value).is_file():
            raise SimulationError(f"{variable} file {value} is missing")
        includes.append(value)
    return includes


def main():
    parser = argparse.ArgumentParser(description="Differential insertion loss of the channel.")
    parser.add_argument("--plot", metavar="PATH", nargs="?", const=str(PLOT_FILE),
                        help=f"also write a PNG of the loss (default {PLOT_FILE.relative_to(ROOT)})")
    parser.add_argument("--channel", default=str(CHANNEL_FILE), help="channel netlist")
    parser.add_argument("--subckt", default="channel", help="channel subcircuit name")
    parser.add_argument("--section", default=SECTION, help="lossy section subcircuit name")
    args = parser.parse_args()
    kitcells.require_kit()

    # A run by hand keeps its folder in /tmp so that the deck and log can be read
    run_dir = os.environ.get("SIGNOFF_DIR")
    try:
        includes = signoff_includes(required=run_dir is not None)
        if run_dir is None:
            run_dir = tempfile.mkdtemp(prefix="channel_")
        folder = Path(run_dir)
        folder.mkdir(parents=True, exist_ok=True)
        (folder / "loss.txt").unlink(missing_ok=True)

        log, _ = run_ngspice(bench_deck(args.channel, args.subckt, includes), folder, "channel")
        values = read_measures(log)
        data = read_columns(folder / "loss.txt", 4)

        image = np.abs(image_impedance(BAND_HZ, folder / "section", args.channel, args.section))
        values["zimage_min_ohm"] = image.min()
        values["zimage_max_ohm"] = image.max()
        if args.plot:
            image_plot = image_impedance(PLOT_HZ, folder / "section_plot", args.channel,
                                         args.section)
            plot_loss(data, PLOT_HZ, image_plot, args.plot)
    except (SimulationError, OSError, ValueError) as error:
        sys.exit(f"channel: {error}")

    # every ngspice run of the bench, the plot's sweep included
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    for name, value in values.items():
        print(f"{name} = {value:.4g}")
    print(f"cpu_s = {usage.ru_utime + usage.ru_stime:.3g}")


if __name__ == "__main__":
    main()
