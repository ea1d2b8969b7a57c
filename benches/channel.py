#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# channel.py        channel loss bench and response functions
# ------------------------------------------------------------------------------

import argparse
import os
import re
import resource
import subprocess
import sys
import tempfile
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
CHANNEL_FILE = ROOT / "channel" / "channel.sp"
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
SPICEINIT = ("set num_threads=1\n"
             f"osdi {PDK_ROOT}/asap7/models/osdi/bsimcmg.osdi\n")
TIMEOUT_S = 300

# Log lines that mean ngspice did not do what the deck asked. ngspice can abort
# and still exit with 0, and it drops a malformed element line with no more than
# a warning, so the log is read as well as the exit code.
FAILURE = re.compile(r"error|abort|fatal|failed|cannot|can't find|unknown subckt"
                     r"|ignored|not a valid", re.IGNORECASE)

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


class SimulationError(RuntimeError):
    pass


# ------------------------------------------------------------------------------
# ngspice
# ------------------------------------------------------------------------------

def run_ngspice(deck, folder, name):
    """Write deck into folder, run ngspice once and return (log, CPU seconds)."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    deck_path = folder / f"{name}.sp"
    log_path = folder / f"{name}.log"
    deck_path.write_text(deck)

    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    try:
        result = subprocess.run(["ngspice", "-b", deck_path.name], cwd=folder,
                                stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                                text=True, timeout=TIMEOUT_S)
    except subprocess.TimeoutExpired:
        raise SimulationError(f"ngspice timed out after {TIMEOUT_S} s on {deck_path}")
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu_s = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    log_path.write_text(result.stdout)

    reported = [line.strip() for line in result.stdout.splitlines() if FAILURE.search(line)]
    reported.sort(key=lambda line: "error" not in line.lower())
    if result.returncode != 0:
        reason = f" ({reported[0]})" if reported else ""
        raise SimulationError(f"ngspice exited with {result.returncode}{reason}, see {log_path}")
    if reported:
        raise SimulationError(f"ngspice reported '{reported[0]}', see {log_path}")
    return result.stdout, cpu_s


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


def ac_commands(freqs_hz, vector):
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
                     "wrdata s21.txt sdd"]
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


def pulse_response(ui_s, dt_s, span_s, pads=True, folder=None,
                   channel_file=CHANNEL_FILE, subckt="channel"):
    """Differential far-end response (t, v) to a 1 V differential pulse one UI wide.

    The pulse starts at t = 0 with linear edges of dt_s, so its 50% points are
    dt_s/2 and ui_s + dt_s/2. The source is 2 x 50 ohm and the load far_term.
    Samples are on t = 0, dt_s, 2 dt_s, ... up to span_s.
    """
    if not (0 < dt_s < ui_s < span_s):
        raise ValueError("need 0 < dt_s < ui_s < span_s")
    folder, holder = work_folder(folder)
    try:
        (folder / "pulse.txt").unlink(missing_ok=True)
        vertices = [(0, 0), (dt_s, 1), (ui_s, 1), (ui_s + dt_s, 0)]

        def pwl(sign):
            points = " ".join(f"{t:.6g} {0.5 * sign * v:.6g}" for t, v in vertices)
            return f"pwl({points})"

        deck = deck_head("channel pulse response", channel_file)
        deck += port_circuit("x", pwl(1), pwl(-1), pads, subckt)
        deck += [".control",
                 f"tran {dt_s:.6g} {span_s:.6g} 0 {dt_s:.6g}",
                 "let vdiff = v(outp_x) - v(outn_x)",
                 "wrdata pulse.txt vdiff",
                 ".endc", ".end", ""]
        run_ngspice("\n".join(deck), folder, "pulse")

        data = read_columns(folder / "pulse.txt", 2)
        if data[-1, 0] < span_s * (1 - 1e-6):
            raise SimulationError("the transient stopped before the end of the span")
        t = np.arange(int(round(span_s / dt_s)) + 1) * dt_s
        return t, np.interp(t, data[:, 0], data[:, 1])
    finally:
        if holder is not None:
            holder.cleanup()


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


def plot_loss(data, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    freq_ghz = data[:, 0] / 1e9
    loss_bare = data[:, 1]
    loss_pads = data[:, 3]
    at_8g = np.argmin(np.abs(freq_ghz - 8.0))

    figure, axes = plt.subplots(figsize=(6, 4), dpi=100)
    axes.plot(freq_ghz, loss_bare, label="trace and connector")
    axes.plot(freq_ghz, loss_pads, label="with 200 fF pads at both ends")
    axes.axvline(8.0, color="grey", linestyle=":", linewidth=1)
    axes.plot([8.0], [loss_bare[at_8g]], "o", color="C0")
    axes.annotate(f"{loss_bare[at_8g]:.1f} dB at 8 GHz", (8.0, loss_bare[at_8g]),
                  xytext=(8, -12), textcoords="offset points", fontsize=8)
    axes.set_xlim(0, SWEEP_STOP_HZ / 1e9)
    axes.set_ylim(bottom=0)
    axes.set_xlabel("Frequency (GHz)")
    axes.set_ylabel("Differential insertion loss (dB)")
    axes.set_title("Channel insertion loss, schematic (benches/channel.py --plot)",
                   fontsize=9)
    axes.grid(True, linewidth=0.5, alpha=0.5)
    axes.legend(fontsize=8, loc="upper left")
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
    parser.add_argument("--plot", metavar="PATH", help="also write a PNG of the loss")
    parser.add_argument("--channel", default=str(CHANNEL_FILE), help="channel netlist")
    parser.add_argument("--subckt", default="channel", help="channel subcircuit name")
    args = parser.parse_args()

    # A run by hand keeps its folder in /tmp so that the deck and log can be read
    run_dir = os.environ.get("SIGNOFF_DIR")
    try:
        includes = signoff_includes(required=run_dir is not None)
        if run_dir is None:
            run_dir = tempfile.mkdtemp(prefix="channel_")
        folder = Path(run_dir)
        folder.mkdir(parents=True, exist_ok=True)
        (folder / "loss.txt").unlink(missing_ok=True)

        log, cpu_s = run_ngspice(bench_deck(args.channel, args.subckt, includes),
                                 folder, "channel")
        values = read_measures(log)
        data = read_columns(folder / "loss.txt", 4)
        if args.plot:
            plot_loss(data, args.plot)
    except (SimulationError, OSError, ValueError) as error:
        sys.exit(f"channel: {error}")

    for name, value in values.items():
        print(f"{name} = {value:.4g}")
    print(f"cpu_s = {cpu_s:.3g}")


if __name__ == "__main__":
    main()
