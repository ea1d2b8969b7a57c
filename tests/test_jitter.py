# ------------------------------------------------------------------------------
# test_jitter.py    serial data jitter terms on known edges
# ------------------------------------------------------------------------------

import random
import re
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import jitter  # noqa: E402
from jitter import JitterError  # noqa: E402

UI = jitter.UI
PERIOD = jitter.PERIOD
ORIGIN = jitter.FIRST_EDGE

# mean offset of each window's rising and falling edges, ps
RISE = [30.0, 31.5, 29.0, 30.5]
FALL = [25.0, 26.0, 24.0, 27.0]


def known_edges(rise=RISE, fall=FALL, latency=0.0, periods=3):
    """One rising and one falling edge in every window of every period."""
    times, directions = [], []
    for period in range(periods):
        for window in range(4):
            slot = 8 * period + window
            times.append(ORIGIN + slot * UI + (rise[window] + latency) * 1e-12)
            directions.append(1)
            slot = 8 * period + 4 + window
            times.append(ORIGIN + slot * UI + (fall[window] + latency) * 1e-12)
            directions.append(-1)
    return times, directions


# ------------------------------------------------------------------------------
# Edge offsets and terms
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("order", ["sorted", "reversed", "shuffled"])
def test_offsets_by_window_and_direction(order):
    times, directions = known_edges()
    pairs = list(zip(times, directions))
    if order == "reversed":
        pairs.reverse()
    elif order == "shuffled":
        random.Random(7).shuffle(pairs)
    table = jitter.edge_offsets([p[0] for p in pairs], [p[1] for p in pairs], ORIGIN)
    assert np.allclose(table[:, 0] * 1e12, RISE)
    assert np.allclose(table[:, 1] * 1e12, FALL)


def test_swapped_directions_swap_the_columns():
    times, directions = known_edges()
    table = jitter.edge_offsets(times, [-d for d in directions], ORIGIN)
    assert np.allclose(table[:, 0] * 1e12, FALL)
    assert np.allclose(table[:, 1] * 1e12, RISE)


def test_terms_of_known_offsets():
    table = np.array([RISE, FALL]).T * 1e-12
    terms = jitter.jitter_terms(table)
    # mean rise 30.25 ps against mean fall 25.5 ps; window means 27.5, 28.75,
    # 26.5 and 28.75 ps
    assert terms["dcd_s"] * 1e12 == pytest.approx(4.75)
    assert terms["skew_s"] * 1e12 == pytest.approx(2.25)
    swapped = jitter.jitter_terms(table[:, ::-1])
    assert swapped["dcd_s"] == pytest.approx(terms["dcd_s"])


def test_terms_survive_a_latency_past_one_ui():
    times, directions = known_edges(latency=45.0)
    late = jitter.jitter_terms(jitter.edge_offsets(times, directions, ORIGIN))
    assert late["dcd_s"] * 1e12 == pytest.approx(4.75)
    assert late["skew_s"] * 1e12 == pytest.approx(2.25)


def test_even_edges_give_no_jitter():
    times, directions = known_edges(rise=[28.0] * 4, fall=[28.0] * 4)
    terms = jitter.jitter_terms(jitter.edge_offsets(times, directions, ORIGIN))
    assert terms["dcd_s"] == pytest.approx(0.0, abs=1e-18)
    assert terms["skew_s"] == pytest.approx(0.0, abs=1e-18)


@pytest.mark.parametrize("measured, expected", [
    ([{"dcd_s": 3.0, "skew_s": 1.0}, {"dcd_s": 2.0, "skew_s": 4.0}], {"dcd_s": 3.0, "skew_s": 4.0}),
    ([{"dcd_s": 2.0, "skew_s": 4.0}, {"dcd_s": 3.0, "skew_s": 1.0}], {"dcd_s": 3.0, "skew_s": 4.0}),
])
def test_worse_terms_in_both_orders(measured, expected):
    assert jitter.worse_terms(measured) == expected


@pytest.mark.parametrize("measured", [[], [{"dcd_s": 1.0}], [{"dcd_s": 1.0, "skew_s": np.nan}]])
def test_worse_terms_without_a_term_fail(measured):
    with pytest.raises(JitterError):
        jitter.worse_terms(measured)


def test_missing_class_fails():
    times, directions = known_edges(periods=1)
    keep = [n for n in range(len(times)) if not (directions[n] < 0 and n == 7)]
    with pytest.raises(JitterError, match="no falling edge in window 3"):
        jitter.edge_offsets([times[n] for n in keep], [directions[n] for n in keep], ORIGIN)


@pytest.mark.parametrize("times, directions", [
    ([], []),
    ([1e-10, 2e-10], [1]),
    ([1e-10, 2e-10], [1, 0]),
])
def test_garbled_edges_fail(times, directions):
    with pytest.raises(JitterError):
        jitter.edge_offsets(times, directions, ORIGIN)


@pytest.mark.parametrize("late", [45.0, 50.0])
def test_edges_spread_over_half_a_ui_fail(late):
    # an edge that far off can't be told from the next window's
    times, directions = known_edges(rise=[10.0, 10.0, late, 10.0], fall=[10.0] * 4)
    with pytest.raises(JitterError, match="spread|no rising edge"):
        jitter.edge_offsets(times, directions, ORIGIN)


# ------------------------------------------------------------------------------
# One run on synthetic waves
# ------------------------------------------------------------------------------

STEP = 0.25e-12
EDGE = 10e-12
VDD = 0.7


def wave(t, changes, first):
    """Levels 0 and 1 (times VDD) with linear edges centred on the change times."""
    level = np.full_like(t, float(first))
    previous = first
    for when, value in sorted(changes):
        ramp = np.clip((t - when) / EDGE + 0.5, 0.0, 1.0)
        level += (value - previous) * ramp
        previous = value
    return VDD * level


def synthetic_run(duty, main_rise, main_fall, bar_rise, bar_fall, delay=15e-12):
    periods = jitter.PERIODS
    t = np.arange(0.0, ORIGIN + periods * PERIOD + UI, STEP)
    waves = {}
    for k, (name, buffered) in enumerate(zip(jitter.PHASES, jitter.BUFFERED)):
        for net, shift in ((name, 0.0), (buffered, delay)):
            changes = []
            for period in range(-1, periods + 1):
                rise = ORIGIN + k * UI + period * PERIOD + shift
                changes += [(rise, 1), (rise + duty * PERIOD, 0)]
            waves[net] = wave(t, changes, 0)
    bits = [int(b) for b in
            jitter.txmeas.prbs7(jitter.PRBS_START + 4 * periods)[jitter.PRBS_START:]]
    for net, rise, fall, sign in (("main", main_rise, main_fall, 1),
                                  ("mainb", bar_rise, bar_fall, -1)):
        changes = []
        for n in range(1, len(bits)):
            if bits[n] != bits[n - 1]:
                level = bits[n] if sign > 0 else 1 - bits[n]
                offset = (rise if level else fall)[n % 4] * 1e-12
                changes.append((ORIGIN + n * UI + offset, level))
        waves[net] = wave(t, changes, bits[0] if sign > 0 else 1 - bits[0])
    return t, waves


def test_analyse_takes_the_worse_output():
    # main has 4.75 ps of distortion, mainb 2 ps, and mainb the larger skew
    bar_rise = [26.0, 29.0, 26.0, 29.0]
    bar_fall = [24.0, 27.0, 24.0, 27.0]
    t, waves = synthetic_run(0.53, RISE, FALL, bar_rise, bar_fall)
    found = jitter.analyse(t, waves, VDD, 0.53)
    assert found["dcd_s"] * 1e12 == pytest.approx(4.75, abs=0.05)
    assert found["skew_s"] * 1e12 == pytest.approx(3.0, abs=0.05)
    assert found["mux_phase_duty"] == pytest.approx(0.53, abs=0.002)
    # the difference crosses midway between main's and mainb's edges, at a
    # mean of 27.875 ps on main's rise and 26.5 ps on its fall
    assert found["diff_dcd_s"] * 1e12 == pytest.approx(1.375, abs=0.05)


def test_analyse_refuses_a_wrong_phase_duty():
    t, waves = synthetic_run(0.50, RISE, FALL, RISE, FALL)
    with pytest.raises(JitterError, match="duty"):
        jitter.analyse(t, waves, VDD, 0.53)


def test_analyse_of_a_still_output_fails():
    t, waves = synthetic_run(0.47, RISE, FALL, RISE, FALL)
    waves["main"] = np.zeros_like(t)
    with pytest.raises(JitterError, match="does not switch"):
        jitter.analyse(t, waves, VDD, 0.47)


# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------

@pytest.fixture(scope="module")
def deck_text(tmp_path_factory):
    values = {"vdd": VDD, "include": [".include header.spice", ".include cells.spice"]}
    return "\n".join(jitter.deck(values, 0.53, tmp_path_factory.mktemp("deck")))


def test_deck_phases_at_the_duty(deck_text):
    # a source low for width + edge drives its kit inverter high as long
    source = r"^Vck\d+ \S+ vss PULSE\((\S+) (\S+) \S+ \S+ \S+ (\S+) (\S+)\)"
    found = re.findall(source, deck_text, re.M)
    assert len(found) == 4
    for first, second, width, period in found:
        high = float(width) + jitter.ser84.SOURCE_EDGE
        if float(first) < float(second):
            high = float(period) - high
        assert high == pytest.approx(0.53 * float(period))
    for name in jitter.PHASES:
        assert re.search(rf"^R{name} {name}_src {name}_in 50$", deck_text, re.M)


def test_deck_loads_every_output_and_net(deck_text):
    for mux in jitter.MUXES:
        for net in (mux, mux + "b"):
            assert re.search(rf"^Xin_{net} {net} \S+ \S+ vdd 0 tx_predrv_input$", deck_text, re.M)
    for net in jitter.BUFFERED:
        assert re.search(rf"^X\S+ {net} vdd 0 tx_ckbuf_serin$", deck_text, re.M)
    for net in jitter.PHASES + jitter.SAMPLER_PHASES + ["lb_en"] + [f"lane{k}" for k in range(4)]:
        assert re.search(rf"^Cw_{net} {net} 0 ", deck_text, re.M)


def test_deck_muxes_take_the_buffered_phases_and_complements(deck_text):
    phases = " ".join(jitter.BUFFERED + jitter.COMPLEMENTS)
    for mux in jitter.MUXES:
        assert re.search(rf"^X{mux} lane0 lane1 lane2 lane3 {phases} {mux} {mux}b vdd 0 tx_mux41$",
                         deck_text, re.M)
    assert re.search(rf"^Xckbuf .* {phases} cksb0 cksb90 cksb180 cksb270 vdd 0 tx_ckbuf$", deck_text, re.M)


def test_deck_drives_the_ip_through_kit_cells(deck_text):
    # every source but the supplies and the static controls feeds a resistor
    for line in deck_text.splitlines():
        if re.match(r"^V\S+ ", line):
            node = line.split()[1]
            assert (node.endswith("_src") or node in ("vdd", "vss", "lb_en")
                    or node in jitter.SAMPLER_PHASES), line


def test_deck_skew_delays_one_phase_only(tmp_path):
    values = {"vdd": VDD, "include": [".include header.spice", ".include cells.spice"]}
    plain = jitter.deck(values, 0.47, tmp_path)
    skewed = jitter.deck(values, 0.47, tmp_path, 4e-12)
    changed = [(a, b) for a, b in zip(plain, skewed) if a != b]
    assert len(plain) == len(skewed) and len(changed) == 1
    name = jitter.PHASES[jitter.modelparams.SKEWED_PHASE]
    before, after = (float(line.split("PULSE(")[1].split()[2]) for line in changed[0])
    assert changed[0][0].startswith(f"V{name} ")
    assert after - before == pytest.approx(4e-12, abs=1e-16)
