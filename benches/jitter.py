#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# jitter.py         serial data jitter of tx_ckbuf and tx_mux41
# ------------------------------------------------------------------------------
"""Deterministic jitter of the serial data at 47% and 53% phase duty.

Run by the model bench (benches/lane.py model), or by hand:

    python3 benches/jitter.py --corner ss --wl 2 --dir build/jitter/ss_wl2
"""

import argparse
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import kitcells  # noqa: E402
import modelparams  # noqa: E402
import ser84  # noqa: E402
import spicerun  # noqa: E402
import txmeas  # noqa: E402

# ==============================================================================
# Timing
# ==============================================================================
UI = 62.5e-12
PERIOD = 4 * UI
FIRST_EDGE = 100e-12
SUPPLY_RAMP = 80e-12
MAX_STEP = 2.5e-12
DECK_TIMEOUT = 900

# The source's duty error is 3% either way (architecture, section 3).
DUTIES = (0.47, 0.53)

# The phases start at their steady levels, so only the first window after
# the supply ramp is left out. The four periods of PRBS7 from bit 41 rise and
# fall in every window after it, 9 edges in all. Nine periods give two edges
# of each kind but cost 49 CPU s at ss with doubled wire load, and a whole
# period of settling cost 11 s more at ff.
PERIODS = 4
PRBS_START = 41
SETTLED = FIRST_EDGE + UI

# The measured high time of every phase at the IP input must lie this close
# to the duty asked for, or the source is not what the figure claims.
DUTY_TOLERANCE = 0.01

CLOCK_DRIVER = "INVx3_ASAP7_75t_R"
DATA_DRIVER = "INVx1_ASAP7_75t_R"
CLOCK_SOURCE_OHM = 50
PHASES = ["ck0", "ck90", "ck180", "ck270"]
BUFFERED = ["ckb0", "ckb90", "ckb180", "ckb270"]
COMPLEMENTS = ["ckc0", "ckc90", "ckc180", "ckc270"]
SAMPLER_PHASES = ["cks0", "cks90", "cks180", "cks270"]
MUXES = ["main", "pre", "post"]
PROBES = PHASES + BUFFERED + ["main", "mainb"]


class JitterError(Exception):
    pass


# ==============================================================================
# Deck
# ==============================================================================
def deck(values, duty, folder, skew=0.0):
    """Phases, tx_ckbuf, three tx_mux41 and the pre-driver input stages.

    The lanes change two UI before their window, as the cursor flops do, and
    every mux output drives the tx_predrv input stage that it drives in the
    slice. tx_ser84's phase inputs are the copy that tx_ckbuf itself places
    on the sampler phases. Loopback is off, so the cks chains stand still.
    skew delays the phase of modelparams.SKEWED_PHASE.
    """
    vdd = values["vdd"]
    lines = modelparams.deck_head(values, f"tx_ckbuf and tx_mux41 jitter, duty {duty:g}")
    lines += [f".include {os.path.join(os.path.abspath(folder), 'kitcells.sp')}",
              f"Vdd vdd 0 PWL(0 0 {SUPPLY_RAMP:.3e} {vdd:.4f})",
              "Vss vss 0 0",
              ""]

    # phases, duty set at the IP input; ck180 and ck270 start high
    for k, name in enumerate(PHASES):
        late = skew if k == modelparams.SKEWED_PHASE else 0.0
        if k < 2:
            lines.append(ser84.clock_source(f"V{name}", f"{name}_src", FIRST_EDGE + k * UI + late,
                                            vdd, invert=True, duty=duty))
        else:
            first_fall = FIRST_EDGE + (k - 2) * UI + (duty - 0.5) * PERIOD + late
            lines.append(ser84.clock_source(f"V{name}", f"{name}_src", first_fall, vdd,
                                            invert=False, duty=duty))
        lines.append(f"R{name} {name}_src {name}_in {CLOCK_SOURCE_OHM}")
        lines.append(kitcells.instance(name, CLOCK_DRIVER, {"A": f"{name}_in", "Y": name,
                                                             "VDD": "vdd", "VSS": "0"}))
        lines.append(modelparams.wire(name))
    for name in SAMPLER_PHASES + ["lb_en"]:
        lines += modelparams.static(name, 0, vdd)
        lines.append(modelparams.wire(name))
    lines.append("")

    # lanes
    stream = txmeas.prbs7(PRBS_START + 4 * PERIODS)[PRBS_START:]
    for lane in range(4):
        levels = [int(stream[4 * period + lane]) for period in range(PERIODS)]
        lines += modelparams.lane_source(f"lane{lane}", levels, FIRST_EDGE + (lane - 2) * UI, vdd)
        lines.append(modelparams.wire(f"lane{lane}"))
    lines.append("")

    # blocks
    lines.append("Xckbuf " + " ".join(PHASES + SAMPLER_PHASES) + " lb_en "
                 + " ".join(BUFFERED + COMPLEMENTS) + " cksb0 cksb90 cksb180 cksb270 vdd 0 tx_ckbuf")
    for k, name in enumerate(BUFFERED):
        lines.append(f"Xserin{k} {name} vdd 0 tx_ckbuf_serin")
    for mux in MUXES:
        lines.append(f"X{mux} lane0 lane1 lane2 lane3 " + " ".join(BUFFERED + COMPLEMENTS)
                     + f" {mux} {mux}b vdd 0 tx_mux41")
        for net in (mux, mux + "b"):
            lines.append(f"Xin_{net} {net} {net}_i {net}_d vdd 0 tx_predrv_input")
    lines.append("")

    stop = FIRST_EDGE + PERIODS * PERIOD + UI
    vectors = " ".join(f"v({net})" for net in PROBES)
    lines += [f".save {vectors}",
              f".tran 0.5p {stop:.4e} 0 {MAX_STEP:.1e} uic",
              ".control", "run", "set numdgt=15",
              f"wrdata jitter.txt {vectors}",
              "quit", ".endc", ".end"]
    return lines


def simulate(values, duty, folder, skew=0.0):
    """Run the deck at one duty; return (t, {net: wave}, CPU seconds)."""
    folder = os.path.abspath(folder)
    os.makedirs(folder, exist_ok=True)
    with open(os.path.join(folder, "kitcells.sp"), "w") as handle:
        handle.write(kitcells.extract([CLOCK_DRIVER, DATA_DRIVER]))
    text = "\n".join(deck(values, duty, folder, skew)) + "\n"
    with open(os.path.join(folder, "jitter.sp"), "w") as handle:
        handle.write(text)
    spicerun.write_spiceinit(folder)
    output = os.path.join(folder, "jitter.txt")
    if os.path.exists(output):
        os.remove(output)
    try:
        cpu = spicerun.run(folder, "jitter.sp", DECK_TIMEOUT)
        t, waves = txmeas.read_wrdata(output, len(PROBES))
    except (spicerun.SpiceError, txmeas.MeasureError) as error:
        raise JitterError(f"duty {duty:g}: {error}") from None
    return t, dict(zip(PROBES, waves)), cpu


# ==============================================================================
# Measurements
# ==============================================================================
def edge_offsets(times, directions, origin, ui=UI, windows=4):
    """Mean edge time against the UI grid, [window][0 rising, 1 falling].

    An edge belongs to the window that opens on the grid point its mean
    latency points back to. The mean latency is taken from the circular
    mean of the edge phases, so the assignment holds while the offsets
    spread by less than half a UI.
    """
    times = np.asarray(times, dtype=float)
    directions = np.asarray(directions)
    if times.ndim != 1 or times.shape != directions.shape or times.size == 0:
        raise JitterError("edges need matching times and directions")
    if not np.all(np.isin(directions, (-1, 1))):
        raise JitterError("an edge direction is neither +1 nor -1")
    phase = (times - origin) / ui
    latency = (np.angle(np.mean(np.exp(2j * np.pi * phase))) / (2 * np.pi)) % 1.0
    slot = np.round(phase - latency).astype(int)
    offsets = (phase - slot) * ui
    if np.ptp(offsets) >= ui / 2:
        raise JitterError(f"edges spread over {np.ptp(offsets) * 1e12:.1f} ps of the UI")
    table = np.empty((windows, 2))
    for window in range(windows):
        for side, direction in enumerate((1, -1)):
            chosen = offsets[(slot % windows == window) & (directions == direction)]
            if chosen.size == 0:
                raise JitterError(f"no {'rising' if direction > 0 else 'falling'} edge "
                                  f"in window {window}")
            table[window, side] = chosen.mean()
    return table


def jitter_terms(offsets):
    """Peak-to-peak duty-cycle distortion and window skew of an offset table.

    The distortion is the mean rising offset less the mean falling one, and
    the skew is the spread of the windows' mean offsets. Each is one
    dual-Dirac term of the serial data.
    """
    offsets = np.asarray(offsets, dtype=float)
    if offsets.ndim != 2 or offsets.shape[1] != 2 or offsets.shape[0] < 2:
        raise JitterError(f"offset table of shape {offsets.shape}")
    if not np.all(np.isfinite(offsets)):
        raise JitterError("offset table holds a value that is not finite")
    dcd = abs(float(np.mean(offsets[:, 0]) - np.mean(offsets[:, 1])))
    skew = float(np.ptp(offsets.mean(axis=1)))
    return {"dcd_s": dcd, "skew_s": skew}


def worse_terms(measured):
    """Each term at its worst over a list of term sets."""
    if not measured:
        raise JitterError("no jitter terms to choose from")
    worst = {}
    for name in ("dcd_s", "skew_s"):
        values = [terms.get(name) for terms in measured]
        if any(value is None or not np.isfinite(value) for value in values):
            raise JitterError(f"a set of jitter terms lacks {name}")
        worst[name] = max(values)
    return worst


def output_terms(t, wave, level, after):
    edges = [(time, direction) for time, direction in txmeas.crossings(t, wave, level)
             if time > after]
    if not edges:
        raise JitterError("the mux output does not switch")
    return jitter_terms(edge_offsets([e for e, _ in edges], [d for _, d in edges], FIRST_EDGE))


def analyse(t, waves, vdd, duty):
    """Phase duty and the main mux's jitter terms at one duty.

    Each of main and mainb feeds one pad, and the worse of the two gives the
    terms. Their difference, which the far end sees when the pre-driver's two
    paths match, is given beside them.
    """
    half = vdd / 2
    try:
        duties = [ser84.phase_duty(t, waves[name], half, SETTLED) for name in PHASES]
        buffered = [ser84.phase_duty(t, waves[name], half, SETTLED) for name in BUFFERED]
    except ser84.BenchError as error:
        raise JitterError(f"duty {duty:g}: {error}") from None
    if max(abs(value - duty) for value in duties) > DUTY_TOLERANCE:
        raise JitterError(f"phases run at {min(duties):.3f} to {max(duties):.3f} duty, "
                          f"not {duty:g}")

    single = [output_terms(t, waves[net], half, SETTLED) for net in ("main", "mainb")]
    difference = output_terms(t, waves["main"] - waves["mainb"], 0.0, SETTLED)
    figures = {"mux_phase_duty": float(np.mean(buffered))}
    figures.update(worse_terms(single))
    figures["diff_dcd_s"] = difference["dcd_s"]
    figures["diff_skew_s"] = difference["skew_s"]
    return figures


# ==============================================================================
# Corner
# ==============================================================================
def measure(values, folder, skew=0.0):
    """Both duties at one corner; return (figures, worse terms, CPU seconds).

    values is a corner of modelparams.corner(), so sign-off's header and
    netlist are used when the bench runs under sign-off. skew delays one
    phase, as in deck().
    """
    figures = {}
    single, difference = [], []
    cpu = 0.0
    for duty in DUTIES:
        percent = round(100 * duty)
        t, waves, spent = simulate(values, duty, os.path.join(folder, f"duty{percent}"), skew)
        cpu += spent
        measured = analyse(t, waves, values["vdd"], duty)
        single.append({name: measured[name] for name in ("dcd_s", "skew_s")})
        difference.append({"dcd_s": measured["diff_dcd_s"], "skew_s": measured["diff_skew_s"]})
        figures[f"dj_phase_duty_{percent}"] = measured["mux_phase_duty"]
        figures[f"dj_dcd_{percent}_ps"] = measured["dcd_s"] * 1e12
        figures[f"dj_skew_{percent}_ps"] = measured["skew_s"] * 1e12
    terms = worse_terms(single)
    figures["dj_dcd_ps"] = terms["dcd_s"] * 1e12
    figures["dj_skew_ps"] = terms["skew_s"] * 1e12
    worse_difference = worse_terms(difference)
    figures["dj_diff_dcd_ps"] = worse_difference["dcd_s"] * 1e12
    figures["dj_diff_skew_ps"] = worse_difference["skew_s"] * 1e12
    figures["dj_cpu_s"] = cpu
    return figures, terms, cpu


def main(argv=None):
    parser = argparse.ArgumentParser(description="Serial data jitter at 47% and 53% phase duty.")
    parser.add_argument("--corner", default="tt", choices=sorted(kitcells.CORNERS))
    parser.add_argument("--wl", type=float, default=1.0)
    parser.add_argument("--dir", required=True, help="run folder")
    args = parser.parse_args(argv)
    try:
        values = modelparams.corner(args.dir, args.corner, args.wl)
        figures, _, _ = measure(values, args.dir)
    except (JitterError, modelparams.ParamsError, kitcells.KitError, OSError) as error:
        print(f"jitter: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
