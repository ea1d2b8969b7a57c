# ------------------------------------------------------------------------------
# test_budget.py    energy and signal budget arithmetic
# ------------------------------------------------------------------------------

import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))

import budget  # noqa: E402

UI = budget.UI
DT = budget.DT
N = int(round(UI / DT))


# ------------------------------------------------------------------------------
# Energy
# ------------------------------------------------------------------------------

def test_power_to_energy_per_bit():
    assert budget.pj_per_bit(9.6) == pytest.approx(0.6)
    assert budget.pj_per_bit(6.45) == pytest.approx(0.403125)
    assert budget.pj_per_bit(1.0, bit_rate=8e9) == pytest.approx(0.125)


def test_block_from_command_line_replaces_plan():
    rows = budget.parse_blocks(["tx_sst=4.2", "tx_mux41=1.1"], "driver bench at tt")
    table = {name: (power, source) for name, power, source in rows}
    assert table["tx_sst"] == (4.2, "driver bench at tt")
    assert table["tx_mux41"] == (1.1, "driver bench at tt")
    assert table["tx_predrv"] == (0.5, budget.PLAN)
    assert len(rows) == len(budget.BLOCKS)
    assert sum(power for _, power, _ in rows) == pytest.approx(6.45 + 0.2 + 0.2)


@pytest.mark.parametrize("entry", ["tx_sst", "tx_sst=", "tx_sst=4.2mW", "nokit=1.0",
                                   "tx_sst=-1", "tx_sst=nan"])
def test_garbled_block_fails(entry):
    with pytest.raises(budget.BudgetError):
        budget.parse_blocks([entry], "command line")


# ------------------------------------------------------------------------------
# Taps
# ------------------------------------------------------------------------------

def test_tap_weights():
    assert budget.tap_weights(0, 0) == (0.0, 1.0, 0.0)
    pre, main, post = budget.tap_weights(1, 20)
    assert pre == pytest.approx(-1 / 33)
    assert post == pytest.approx(-10 / 33)
    assert main == pytest.approx(22 / 33)
    assert abs(pre) + main + abs(post) == pytest.approx(1.0)


@pytest.mark.parametrize("pre, post", [(7, 31), (0, 33), (-1, 0)])
def test_tap_weights_that_cannot_be_built(pre, post):
    with pytest.raises(budget.BudgetError):
        budget.tap_weights(pre, post)


def test_equalised_pulse_places_the_cursors():
    pulse = np.ones(N)
    response = budget.equalised_pulse(pulse, N, (-0.1, 0.7, -0.2))
    assert response.size == 3 * N
    assert np.allclose(response[:N], -0.1)
    assert np.allclose(response[N:2 * N], 0.7)
    assert np.allclose(response[2 * N:], -0.2)


# ------------------------------------------------------------------------------
# Periodic waveform and eye
# ------------------------------------------------------------------------------

def test_prbs_waveform_of_an_impulse_is_the_pattern():
    bits = np.array([1, 0, 0, 1, 1, 0, 1])
    wave = budget.prbs_waveform([1.0], 1, bits, 0.5)
    assert np.allclose(wave, 0.5 * (2 * bits - 1))
    # a one-sample delay moves the pattern round by one
    wave = budget.prbs_waveform([0.0, 1.0], 1, bits, 0.5)
    assert np.allclose(wave, 0.5 * (2 * np.roll(bits, 1) - 1))


def test_prbs_waveform_pulse_too_long_fails():
    with pytest.raises(budget.BudgetError):
        budget.prbs_waveform(np.ones(200), 1, np.array([1, 0, 1]), 0.5)


# A lossless matched channel passes half of the source EMF, so a symbol of
# +-0.70 V gives +-0.35 V and an eye of 700 mV, reduced by the taps.
IDEAL = 0.5 * np.ones(N)


@pytest.mark.parametrize("pre, post, expected", [(0, 0, 0.700),
                                                 (1, 0, 0.7 * 31 / 33),
                                                 (0, 20, 0.7 * 13 / 33),
                                                 (2, 6, 0.7 * 23 / 33)])
def test_eye_of_an_ideal_channel(pre, post, expected):
    height, _ = budget.prbs_eye(IDEAL, DT, UI, budget.tap_weights(pre, post), 0.7)
    assert height == pytest.approx(expected, rel=1e-6)


def test_eye_does_not_depend_on_channel_delay():
    delayed = np.concatenate((np.zeros(int(3.3 * N)), IDEAL))
    weights = budget.tap_weights(1, 6)
    plain, _ = budget.prbs_eye(IDEAL, DT, UI, weights, 0.7)
    late, _ = budget.prbs_eye(delayed, DT, UI, weights, 0.7)
    assert late == pytest.approx(plain, rel=1e-9)


def test_eye_of_a_known_post_cursor():
    # half of each pulse spills into the next UI at 30%: levels 0.5a s(k) + 0.3 * 0.5a s(k-1)
    pulse = np.concatenate((IDEAL, 0.3 * IDEAL))
    height, _ = budget.prbs_eye(pulse, DT, UI, budget.tap_weights(0, 0), 0.7)
    assert height == pytest.approx(2 * 0.35 * (1 - 0.3), rel=1e-6)


def test_step_must_divide_the_ui():
    with pytest.raises(budget.BudgetError):
        budget.prbs_eye(IDEAL, UI / 124.5, UI, (0.0, 1.0, 0.0), 0.7)


# ------------------------------------------------------------------------------
# Tap search
# ------------------------------------------------------------------------------

def rc_pulse(tau):
    """First-order low-pass response to a one-UI pulse of 1 V, sampled at DT."""
    t = np.arange(20 * N) * DT
    rise = 1 - np.exp(-t / tau)
    fall = np.where(t >= UI, 1 - np.exp(-np.clip(t - UI, 0, None) / tau), 0.0)
    return 0.5 * (rise - fall)


def test_ideal_channel_wants_no_taps():
    height, pre, post = budget.best_taps(IDEAL, DT, UI, 0.7, range(0, 3), range(0, 6))
    assert (pre, post) == (0, 0)
    assert height == pytest.approx(0.7)


@pytest.mark.parametrize("reverse", [False, True])
def test_lossy_channel_wants_post_cursor(reverse):
    pulse = rc_pulse(UI)
    pres, posts = list(range(0, 4)), list(range(0, 24))
    if reverse:
        pres, posts = pres[::-1], posts[::-1]
    height, pre, post = budget.best_taps(pulse, DT, UI, 0.7, pres, posts)
    plain, _ = budget.prbs_eye(pulse, DT, UI, budget.tap_weights(0, 0), 0.7)
    assert post > 0
    assert height > plain
    every = [budget.prbs_eye(pulse, DT, UI, budget.tap_weights(a, b), 0.7)[0]
             for a in range(0, 4) for b in range(0, 24)]
    assert height == pytest.approx(max(every))
