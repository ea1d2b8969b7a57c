# ------------------------------------------------------------------------------
# test_txmeas.py    known-answer tests of the lane measures
# ------------------------------------------------------------------------------

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import txmeas  # noqa: E402
from txmeas import (MeasureError, align, best_phase, count_errors, crossings,  # noqa: E402
                    energy_per_bit, eye_height, first_crossing, prbs7, read_wrdata,
                    sample, slice_bits)

UI        = 62.5e-12
AMPLITUDE = 0.15
DELAY     = 137.3e-12


# ------------------------------------------------------------------------------
# Synthetic waveforms
# ------------------------------------------------------------------------------

def nrz(bits, ui, delay, amplitude, edge):
    """Levels of +-amplitude with linear edges of width edge centred on the slot edges."""
    levels = amplitude * (2.0 * np.asarray(bits, dtype=float) - 1.0)
    corner_t = [delay - ui]
    corner_v = [levels[0]]
    for index in range(1, levels.size):
        if levels[index] != levels[index - 1]:
            boundary = delay + index * ui
            corner_t += [boundary - edge / 2, boundary + edge / 2]
            corner_v += [levels[index - 1], levels[index]]
    corner_t.append(delay + (levels.size + 1) * ui)
    corner_v.append(levels[-1])

    t = np.union1d(np.arange(corner_t[0], corner_t[-1], ui / 40), corner_t)
    return t, np.interp(t, corner_t, corner_v)


def stepped(levels, ui, gain=None, steps=256):
    """One level a slot from t = 0, scaled by gain(phase) inside the slot.

    The level changes between two samples, so no eye phase lands on an edge.
    """
    levels = np.asarray(levels, dtype=float)
    count = levels.size * steps
    position = np.arange(count)
    phase = (position % steps) / steps
    scale = np.ones(count) if gain is None else gain(phase)
    return position * (ui / steps), levels[position // steps] * scale


def triangle(phase, centre, half_width):
    return np.clip(1.0 - np.abs(phase - centre) / half_width, 0.0, None)


def circular_distance(first, second):
    gap = abs(first - second) % 1.0
    return min(gap, 1.0 - gap)


# ------------------------------------------------------------------------------
# prbs7
# ------------------------------------------------------------------------------

def test_prbs7_first_bits():
    # seed 1111111 gives six zeros, until only b6 still holds a one
    expected = [0, 0, 0, 0, 0, 0, 1, 0, 0, 0, 0, 0, 1, 1, 0, 0]
    assert prbs7(16).tolist() == expected
    assert prbs7(16).dtype == np.uint8


def test_prbs7_period_and_balance():
    sequence = prbs7(3 * 127)
    assert np.array_equal(sequence[:127], sequence[127:254])
    assert np.array_equal(sequence[:127], sequence[254:])
    shorter = [p for p in range(1, 127) if np.array_equal(sequence[:127], sequence[p:p + 127])]
    assert shorter == []
    assert int(sequence[:127].sum()) == 64


def test_prbs7_seed_sets_phase():
    sequence = prbs7(127 + 40)
    state = 0
    for bit in sequence[:7]:
        state = ((state << 1) | int(bit)) & 0x7F
    assert np.array_equal(prbs7(40, seed=state), sequence[7:47])


@pytest.mark.parametrize("seed", [0, 0x80, -1, 1.5])
def test_prbs7_bad_seed_fails(seed):
    with pytest.raises(MeasureError):
        prbs7(16, seed=seed)


# ------------------------------------------------------------------------------
# read_wrdata
# ------------------------------------------------------------------------------

def write_rows(path, rows):
    path.write_text("".join(" ".join(f"{value: .15e}" for value in row) + "\n" for row in rows))
    return path


def test_read_wrdata_round_trip(tmp_path):
    t = np.array([0.0, 1e-12, 2.5e-12, 4e-12])
    first = np.array([0.0, 0.35, 0.7, -0.1])
    second = np.array([1e-3, 2e-3, -3e-3, 4e-3])
    path = write_rows(tmp_path / "two.data", np.column_stack([t, first, t, second]))

    time, (column_one, column_two) = read_wrdata(path, 2)
    assert np.array_equal(time, t)
    assert np.array_equal(column_one, first)
    assert np.array_equal(column_two, second)


def test_read_wrdata_skips_blank_lines(tmp_path):
    path = tmp_path / "blank.data"
    path.write_text(" 0.0  1.0\n\n 1.0e-12  2.0\n   \n")
    time, (values,) = read_wrdata(path, 1)
    assert time.tolist() == [0.0, 1e-12]
    assert values.tolist() == [1.0, 2.0]


@pytest.mark.parametrize("text", [
    "",
    "  \n\n",
    " 0.0 1.0 0.0 2.0\n 1e-12 1.1 1e-12\n",
    " 0.0 1.0 0.0 2.0\n 1e-12 1.1 1e-12 2.1 7.0\n",
    " 0.0 1.0 0.0 2.0\n 1e-12 abc 1e-12 2.1\n",
    " 0.0 1.0 0.0 2.0\n 1e-12 nan 1e-12 2.1\n",
    " time v(padp) time v(padn)\n 0.0 1.0 0.0 2.0\n",
    " 0.0 1.0 0.0 2.0\n 2e-12 1.1 2e-12 2.1\n 1e-12 1.2 1e-12 2.2\n",
    " 0.0 1.0 0.0 2.0\n 1e-12 1.1 1e-12 2.1\n 1e-12 1.2 1e-12 2.2\n",
    " 0.0 1.0 0.0 2.0\n 1e-12 1.1 2e-12 2.1\n",
], ids=["empty", "blank", "truncated", "extra", "text", "nan", "header",
        "decreasing", "repeated", "scales"])
def test_read_wrdata_garbled_fails(tmp_path, text):
    path = tmp_path / "bad.data"
    path.write_text(text)
    with pytest.raises(MeasureError):
        read_wrdata(path, 2)


def test_read_wrdata_missing_fails(tmp_path):
    with pytest.raises(MeasureError):
        read_wrdata(tmp_path / "absent.data", 1)


# ------------------------------------------------------------------------------
# sample, slice_bits, align, count_errors
# ------------------------------------------------------------------------------

def test_sample_interpolates_and_bounds():
    t = np.array([0.0, 1.0, 3.0])
    v = np.array([0.0, 2.0, -2.0])
    assert np.allclose(sample(t, v, [0.25, 1.0, 2.0, 3.0]), [0.5, 2.0, 0.0, -2.0])
    for outside in ([-0.1], [3.1], [1.0, 3.5]):
        with pytest.raises(MeasureError):
            sample(t, v, outside)


def received_stream(shift, count=127, invert=False):
    sent = prbs7(count + 40)
    t, v = nrz(sent, UI, DELAY, AMPLITUDE, 0.3 * UI)
    if invert:
        v = -v
    bits = slice_bits(t, v, DELAY + (shift + 0.5) * UI, UI, count)
    return sent, bits


def test_slice_bits_exact():
    sent, bits = received_stream(11)
    assert bits.dtype == np.uint8
    assert np.array_equal(bits, sent[11:11 + 127])


def test_slice_bits_threshold():
    t = np.array([0.0, 4 * UI])
    v = np.array([0.0, 0.4])
    assert slice_bits(t, v, 0.5 * UI, UI, 4, threshold=0.2).tolist() == [0, 0, 1, 1]


def test_align_known_shift():
    sent, bits = received_stream(11)
    assert align(sent, bits, 30) == (11, 0, 1)


def test_align_inverted_stream():
    sent, bits = received_stream(11, invert=True)
    assert align(sent, bits, 30) == (11, 0, -1)


def test_align_three_flips():
    sent, bits = received_stream(11)
    bits[[3, 50, 126]] ^= 1
    assert align(sent, bits, 30) == (11, 3, 1)
    assert count_errors(sent[11:11 + 127], bits) == 3


def periodic_streams(flip):
    # sent repeats 1 1 0, so shifts 2 and 5 match until one bit is flipped
    length = 30
    sent = np.tile(np.array([1, 1, 0], dtype=np.uint8), 12)[:length + 6]
    sent[flip] ^= 1
    return sent, length


def test_align_picks_fewer_errors_at_larger_shift():
    sent, length = periodic_streams(34)
    received = sent[5:5 + length]
    assert align(sent, received, 6) == (5, 0, 1)
    assert count_errors(sent[2:2 + length], received) == 1


def test_align_picks_fewer_errors_at_smaller_shift():
    sent, length = periodic_streams(2)
    received = sent[2:2 + length]
    assert align(sent, received, 6) == (2, 0, 1)
    assert count_errors(sent[5:5 + length], received) == 1


def test_align_tie_takes_smallest_shift():
    sent = np.tile(np.array([1, 1, 0], dtype=np.uint8), 12)
    assert align(sent, sent[5:35], 6) == (2, 0, 1)


@pytest.mark.parametrize("flips, expected", [(4, (0, 4, 1)), (6, (0, 4, -1)), (5, (0, 5, 1))])
def test_align_polarity_by_error_count(flips, expected):
    sent = prbs7(10)
    received = sent.copy()
    received[:flips] ^= 1
    assert align(sent, received, 0) == expected


def test_align_bad_input_fails():
    sent = prbs7(40)
    with pytest.raises(MeasureError):
        align(sent, sent[:30], 11)
    with pytest.raises(MeasureError):
        align(sent, np.array([], dtype=np.uint8), 3)
    with pytest.raises(MeasureError):
        align(sent, np.full(10, 2), 3)


def test_count_errors_lengths_must_match():
    assert count_errors([0, 1, 1, 0], [1, 1, 0, 0]) == 2
    with pytest.raises(MeasureError):
        count_errors([0, 1, 1], [0, 1])


# ------------------------------------------------------------------------------
# eye_height and best_phase
# ------------------------------------------------------------------------------

def prbs_eye(amplitude, edge, bits=None):
    bits = prbs7(127) if bits is None else bits
    t, v = nrz(bits, UI, DELAY, amplitude, edge)
    return t, v, bits


def test_eye_height_flat_top():
    t, v, bits = prbs_eye(AMPLITUDE, 0.5 * UI)
    height, centre = eye_height(t, v, DELAY, UI, bits)
    assert height == pytest.approx(2 * AMPLITUDE, rel=0.01)
    assert circular_distance(centre, 0.5) < 0.02


def test_eye_height_sloped_edges():
    # edges of 0.8 UI leave the window ends 0.3125 UI from the crossing
    t, v, bits = prbs_eye(AMPLITUDE, 0.8 * UI)
    expected = 2 * AMPLITUDE * (2 * 0.3125 / 0.8)
    height, centre = eye_height(t, v, DELAY, UI, bits, window_ui=0.375)
    assert height == pytest.approx(expected, rel=0.01)
    assert circular_distance(centre, 0.5) < 0.02


def test_eye_height_scales_with_amplitude():
    full, _ = eye_height(*prbs_eye(AMPLITUDE, 0.8 * UI)[:2], DELAY, UI, prbs7(127))
    half, _ = eye_height(*prbs_eye(AMPLITUDE / 2, 0.8 * UI)[:2], DELAY, UI, prbs7(127))
    assert half / full == pytest.approx(0.5, rel=1e-6)


def two_region_eye(gain_edge, gain_middle):
    # open regions around the slot edge and the slot centre, notched at 0.25 and 0.75 UI
    def gain(phase):
        middle = (phase > 0.28) & (phase < 0.72)
        edge = (phase > 0.78) | (phase < 0.22)
        return np.where(middle, gain_middle, np.where(edge, gain_edge, 0.0))

    bits = prbs7(127)
    t, v = stepped(AMPLITUDE * (2.0 * bits - 1.0), UI, gain)
    return t, v, bits


def test_eye_height_window_straddles_fold():
    t, v, bits = two_region_eye(1.0, 0.6)
    height, centre = eye_height(t, v, 0.0, UI, bits)
    assert height == pytest.approx(2 * AMPLITUDE, rel=0.01)
    assert circular_distance(centre, 0.0) < 0.02


def test_eye_height_picks_middle_when_larger():
    t, v, bits = two_region_eye(0.6, 1.0)
    height, centre = eye_height(t, v, 0.0, UI, bits)
    assert height == pytest.approx(2 * AMPLITUDE, rel=0.01)
    assert circular_distance(centre, 0.5) < 0.02


def test_eye_height_closed_eye():
    # a post cursor of 1.5 leaves ones at -0.5 A and zeros at +0.5 A after a change
    bits = prbs7(127)
    symbols = 2.0 * bits - 1.0
    previous = np.concatenate(([symbols[0]], symbols[:-1]))
    t, v = stepped(AMPLITUDE * (symbols + 1.5 * previous), UI)
    height, _ = eye_height(t, v, 0.0, UI, bits)
    assert height == pytest.approx(-AMPLITUDE, rel=0.01)


def test_eye_height_swapped_classes():
    t, v, bits = prbs_eye(AMPLITUDE, 0.5 * UI)
    height, _ = eye_height(t, v, DELAY, UI, 1 - bits)
    assert height == pytest.approx(-2 * AMPLITUDE, rel=0.01)


def test_eye_height_bad_input_fails():
    t, v, bits = prbs_eye(AMPLITUDE, 0.5 * UI)
    with pytest.raises(MeasureError):
        eye_height(t, v, DELAY, UI, np.ones(127, dtype=np.uint8))
    with pytest.raises(MeasureError):
        eye_height(t, v, DELAY, UI, np.zeros(127, dtype=np.uint8))
    with pytest.raises(MeasureError):
        eye_height(t, v[:-1], DELAY, UI, bits)
    with pytest.raises(MeasureError):
        eye_height(t, v, DELAY, UI, bits, window_ui=1.2)


def test_eye_height_data_too_short_fails():
    t, v, bits = prbs_eye(AMPLITUDE, 0.5 * UI)
    keep = t < DELAY + 0.5 * UI
    with pytest.raises(MeasureError):
        eye_height(t[keep], v[keep], DELAY, UI, bits)


def test_eye_height_window_holds_both_ends():
    # the height rises through the slot, so the best window ends on the last phase before the fold
    bits = prbs7(127)
    t, v = stepped(AMPLITUDE * (2.0 * bits - 1.0), UI, lambda phase: phase)
    height, centre = eye_height(t, v, 0.0, UI, bits)
    assert height == pytest.approx(2 * AMPLITUDE * 38 / 64, rel=1e-6)
    assert centre == pytest.approx(38 / 64 + 0.2, abs=1e-9)


def two_peak_eye(first, second):
    def gain(phase):
        return 0.1 + first * triangle(phase, 0.25, 0.1) + second * triangle(phase, 0.75, 0.1)

    bits = prbs7(127)
    t, v = stepped(AMPLITUDE * (2.0 * bits - 1.0), UI, gain)
    return t, v, bits


@pytest.mark.parametrize("first, second, expected", [(0.8, 0.5, 0.25), (0.5, 0.8, 0.75)])
def test_best_phase_picks_larger_peak(first, second, expected):
    t, v, bits = two_peak_eye(first, second)
    assert best_phase(t, v, 0.0, UI, bits) == pytest.approx(expected, abs=1e-9)


@pytest.mark.parametrize("narrow, wide", [(0.2, 0.65), (0.75, 0.3)])
def test_best_phase_takes_widest_plateau(narrow, wide):
    def gain(phase):
        return np.where((np.abs(phase - narrow) < 0.06) | (np.abs(phase - wide) < 0.16), 1.0, 0.3)

    bits = prbs7(127)
    t, v = stepped(AMPLITUDE * (2.0 * bits - 1.0), UI, gain)
    assert best_phase(t, v, 0.0, UI, bits) == pytest.approx(wide, abs=1 / 64)


def test_best_phase_centre_of_flat_top():
    t, v, bits = prbs_eye(AMPLITUDE, 0.8 * UI)
    assert best_phase(t, v, DELAY, UI, bits) == pytest.approx(0.5, abs=1e-9)


# ------------------------------------------------------------------------------
# energy_per_bit
# ------------------------------------------------------------------------------

def test_energy_constant_current():
    t = np.linspace(0.0, 10e-9, 101)
    current = np.full(t.size, 2e-3)
    energy = energy_per_bit(t, current, 0.7, 1.03e-9, 9.03e-9, 128)
    assert energy == pytest.approx(0.7 * 2e-3 * 8e-9 / 128, rel=1e-9, abs=0)


def pulse():
    # 10 mA for 0.8 ns with 0.1 ns edges carries 9 pC
    corners_t = [0.0, 2.0e-9, 2.1e-9, 2.9e-9, 3.0e-9, 5.0e-9]
    corners_i = [0.0, 0.0, 10e-3, 10e-3, 0.0, 0.0]
    t = np.union1d(np.linspace(0.0, 5e-9, 37), corners_t)
    return t, np.interp(t, corners_t, corners_i)


def test_energy_current_pulse():
    t, current = pulse()
    assert energy_per_bit(t, current, 0.7, 0.5e-9, 4.5e-9, 10) == pytest.approx(
        0.7 * 9e-12 / 10, rel=1e-9, abs=0)
    assert energy_per_bit(t, current, 0.7, 0.5e-9, 2.5e-9, 10) == pytest.approx(
        0.7 * 4.5e-12 / 10, rel=1e-9, abs=0)
    assert energy_per_bit(t, -current, 0.7, 0.5e-9, 4.5e-9, 10) < 0


@pytest.mark.parametrize("t0, t1, bits", [
    (0.5e-9, 5.5e-9, 10), (-1e-9, 4e-9, 10), (3e-9, 2e-9, 10), (0.5e-9, 4.5e-9, 0),
])
def test_energy_bad_interval_fails(t0, t1, bits):
    t, current = pulse()
    with pytest.raises(MeasureError):
        energy_per_bit(t, current, 0.7, t0, t1, bits)


# ------------------------------------------------------------------------------
# crossings and first_crossing
# ------------------------------------------------------------------------------

def triangle_wave():
    # -1 V at 0, +1 V at 2 ns, -1 V at 4 ns, sampled off the peak
    t = np.arange(0.0, 4.0e-9 + 1e-15, 0.35e-9)
    return t, 1.0 - np.abs(t - 2e-9) * 1e9


def test_crossings_times_and_directions():
    t, v = triangle_wave()
    found = crossings(t, v, 0.5)
    assert [direction for _, direction in found] == [1, -1]
    assert np.allclose([time for time, _ in found], [1.5e-9, 2.5e-9], rtol=0, atol=1e-18)

    found = crossings(t, -v, -0.5)
    assert [direction for _, direction in found] == [-1, 1]
    assert np.allclose([time for time, _ in found], [1.5e-9, 2.5e-9], rtol=0, atol=1e-18)

    assert crossings(t, v, 1.5) == []


def test_first_crossing_direction():
    t, v = triangle_wave()
    assert first_crossing(t, v, 0.5, 0.0) == pytest.approx(1.5e-9, abs=1e-18)
    assert first_crossing(t, v, 0.5, 0.0, rising=False) == pytest.approx(2.5e-9, abs=1e-18)
    assert first_crossing(t, v, 0.0, 1.2e-9, rising=False) == pytest.approx(3.0e-9, abs=1e-18)
    with pytest.raises(MeasureError):
        first_crossing(t, v, 0.5, 1.6e-9, rising=True)
    with pytest.raises(MeasureError):
        first_crossing(t, v, 1.5, 0.0)


# ------------------------------------------------------------------------------
# Timing windows
# ------------------------------------------------------------------------------

def test_timing_window_known_margins():
    clocks = [0.0, 100.0, 200.0, 300.0]
    data = [30.0, 180.0, 250.0]
    setup, hold = txmeas.timing_window(data, clocks)
    assert setup == pytest.approx(20.0)
    assert hold == pytest.approx(30.0)


def test_timing_window_order_of_edges():
    clocks = [0.0, 100.0, 200.0]
    assert txmeas.timing_window([90.0, 10.0], clocks) == txmeas.timing_window([10.0, 90.0], clocks)
    assert txmeas.timing_window([90.0, 10.0], clocks) == (pytest.approx(10.0), pytest.approx(10.0))


def test_timing_window_needs_edges():
    with pytest.raises(txmeas.MeasureError):
        txmeas.timing_window([], [0.0, 1.0])
    with pytest.raises(txmeas.MeasureError):
        txmeas.timing_window([0.5], [1.0])


def test_sample_offset_centre_late_and_early():
    ui = 62.5
    data = [k * ui for k in range(10)]
    centred = [k * ui + ui / 2 for k in range(1, 8)]
    late = [k * ui + ui / 2 + 12.5 for k in range(1, 8)]
    early = [k * ui + ui / 2 - 6.25 for k in range(1, 8)]
    assert txmeas.sample_offset(data, centred, ui) == pytest.approx(0.0, abs=1e-12)
    assert txmeas.sample_offset(data, late, ui) == pytest.approx(0.2)
    assert txmeas.sample_offset(data, early, ui) == pytest.approx(-0.1)


def test_sample_offset_takes_worst_edges():
    ui = 62.5
    data = [0.0, 62.5, 130.0, 187.5]
    clocks = [31.25, 93.75]
    # latest opening -31.25 (at 93.75 from 62.5), earliest closing 31.25 (from 31.25 to 62.5)
    assert txmeas.sample_offset(data, clocks, ui) == pytest.approx(0.0)
    assert txmeas.sample_offset(data, clocks[::-1], ui) == pytest.approx(0.0)


def test_sample_offset_needs_edges():
    with pytest.raises(txmeas.MeasureError):
        txmeas.sample_offset([0.0, 62.5], [500.0], 62.5)


def test_timing_window_worst_from_different_edges_in_both_orders():
    # setup is worst at the second data edge, hold at the third
    clocks = [0.0, 100.0, 200.0, 300.0]
    data = [50.0, 185.0, 206.0]
    for order in (data, data[::-1]):
        setup, hold = txmeas.timing_window(order, clocks[::-1])
        assert setup == pytest.approx(15.0)
        assert hold == pytest.approx(6.0)


def test_timing_window_edge_on_the_clock_is_zero_hold():
    setup, hold = txmeas.timing_window([100.0], [0.0, 100.0, 200.0])
    assert hold == pytest.approx(0.0)
    assert setup == pytest.approx(100.0)


def test_sample_offset_with_jittered_edges():
    # the opening edge at 67.5 is 5 late and the closing edge at 122 is 3
    # early, so the eye centre is 94.75 and the clock at 93.75 is 1/62.5 UI early
    ui = 62.5
    data = [0.0, 67.5, 122.0, 187.5, 250.0, 312.5]
    clocks = [93.75, 218.75, 281.25]
    assert txmeas.sample_offset(data, clocks, ui) == pytest.approx(-1.0 / ui)
    assert txmeas.sample_offset(data[::-1], clocks[::-1], ui) == pytest.approx(-1.0 / ui)


@pytest.mark.parametrize("data, clocks, ui", [(["a", 62.5], [31.0], 62.5),
                                              ([0.0, float("nan")], [31.0], 62.5),
                                              ([0.0, 62.5], [31.0], 0.0),
                                              ([0.0, 62.5], [31.0], -62.5)])
def test_sample_offset_garbled_input_fails(data, clocks, ui):
    with pytest.raises(txmeas.MeasureError):
        txmeas.sample_offset(data, clocks, ui)


@pytest.mark.parametrize("data, clocks", [(["x"], [0.0, 1.0]), ([0.5], [0.0, float("inf")]),
                                          ([[0.5]], [0.0, 1.0])])
def test_timing_window_garbled_input_fails(data, clocks):
    with pytest.raises(txmeas.MeasureError):
        txmeas.timing_window(data, clocks)


# ------------------------------------------------------------------------------
# peak_to_peak and supply_bounce
# ------------------------------------------------------------------------------

def ringing(amplitude, offset, first_peak_high):
    # one cycle of a 1 GHz sine, sampled at 1 ps, starting with its high peak
    # or its low peak
    t = np.arange(0.0, 4e-9, 1e-12)
    sign = 1.0 if first_peak_high else -1.0
    return t, offset + sign * amplitude * np.sin(2 * np.pi * 1e9 * t)


def test_peak_to_peak_of_a_sine():
    t, v = ringing(12e-3, 0.7, True)
    assert txmeas.peak_to_peak(t, v, 0.5e-9, 3.5e-9) == pytest.approx(24e-3, rel=1e-4)
    # a quarter cycle from the high peak to the zero crossing
    assert txmeas.peak_to_peak(t, v, 0.25e-9, 0.5e-9) == pytest.approx(12e-3, rel=1e-4)


@pytest.mark.parametrize("first_peak_high", [True, False])
def test_peak_to_peak_either_peak_first(first_peak_high):
    # a spike up of 30 mV and a dip of 10 mV, in both orders
    t = np.linspace(0.0, 4e-9, 401)
    v = np.full(t.size, 0.7)
    v[100 if first_peak_high else 300] += 30e-3
    v[300 if first_peak_high else 100] -= 10e-3
    assert txmeas.peak_to_peak(t, v, 0.5e-9, 3.5e-9) == pytest.approx(40e-3, rel=1e-9)
    assert txmeas.peak_to_peak(t, v, 0.5e-9, 2e-9) == pytest.approx(
        30e-3 if first_peak_high else 10e-3, rel=1e-9)


def test_peak_to_peak_interpolates_the_window_ends():
    t = np.array([0.0, 1e-9, 2e-9])
    v = np.array([0.0, 1.0, 0.0])
    assert txmeas.peak_to_peak(t, v, 0.25e-9, 0.75e-9) == pytest.approx(0.5)


def test_supply_bounce_across_and_each_rail():
    # vdd rings 12 mV and vss 5 mV in phase against each other, so the
    # bounce across the circuit is the sum
    t, vdd = ringing(12e-3, 0.7, True)
    _, vss = ringing(5e-3, 0.0, False)
    across, vdd_rail, vss_rail = txmeas.supply_bounce(t, vdd, vss, 0.5e-9, 3.5e-9)
    assert across == pytest.approx(34e-3, rel=1e-4)
    assert vdd_rail == pytest.approx(24e-3, rel=1e-4)
    assert vss_rail == pytest.approx(10e-3, rel=1e-4)


def test_supply_bounce_common_mode_cancels():
    # both rails move together, so nothing appears across the circuit
    t, vdd = ringing(8e-3, 0.7, True)
    _, vss = ringing(8e-3, 0.0, True)
    across, vdd_rail, vss_rail = txmeas.supply_bounce(t, vdd, vss, 0.5e-9, 3.5e-9)
    assert across == pytest.approx(0.0, abs=1e-12)
    assert vdd_rail == pytest.approx(16e-3, rel=1e-4)
    assert vss_rail == pytest.approx(16e-3, rel=1e-4)


@pytest.mark.parametrize("t0, t1", [(3e-9, 1e-9), (1e-9, 1e-9), (-1e-9, 2e-9), (1e-9, 5e-9),
                                    (float("nan"), 2e-9)])
def test_peak_to_peak_bad_window_fails(t0, t1):
    t, v = ringing(12e-3, 0.7, True)
    with pytest.raises(MeasureError):
        txmeas.peak_to_peak(t, v, t0, t1)


def test_supply_bounce_garbled_input_fails():
    t, vdd = ringing(12e-3, 0.7, True)
    with pytest.raises(MeasureError):
        txmeas.supply_bounce(t, vdd, vdd[:-1], 0.5e-9, 3.5e-9)
    broken = vdd.copy()
    broken[1000] = np.nan
    with pytest.raises(MeasureError):
        txmeas.supply_bounce(t, broken, np.zeros(t.size), 0.5e-9, 3.5e-9)
    with pytest.raises(MeasureError):
        txmeas.supply_bounce(t[::-1], vdd, np.zeros(t.size), 0.5e-9, 3.5e-9)


# ------------------------------------------------------------------------------
# Time average
# ------------------------------------------------------------------------------

def test_time_average_weights_uneven_steps():
    # 0 V for 1 ns then 1 V for 3 ns, sampled unevenly: the mean is 0.75 V
    t = np.array([0.0, 0.2e-9, 1.0e-9, 1.0001e-9, 1.5e-9, 4.0e-9])
    v = np.array([0.0, 0.0, 0.0, 1.0, 1.0, 1.0])
    assert txmeas.time_average(t, v, 0.0, 4.0e-9) == pytest.approx(0.75, abs=1e-3)
    assert txmeas.time_average(t, v, 1.0001e-9, 4.0e-9) == pytest.approx(1.0)


def test_time_average_sign_kept():
    t = np.linspace(0, 1e-9, 11)
    assert txmeas.time_average(t, -0.35 * np.ones(11), 0.1e-9, 0.9e-9) == pytest.approx(-0.35)


def test_time_average_outside_data_fails():
    t = np.linspace(0, 1e-9, 11)
    with pytest.raises(txmeas.MeasureError):
        txmeas.time_average(t, np.ones(11), 0.5e-9, 2e-9)
    with pytest.raises(txmeas.MeasureError):
        txmeas.time_average(t, np.ones(11), 0.6e-9, 0.5e-9)
