# ------------------------------------------------------------------------------
# test_ser84.py     serializer bench measures on known waveforms
# ------------------------------------------------------------------------------

import os
import random
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))

import ser84  # noqa: E402

UI = ser84.UI


# ------------------------------------------------------------------------------
# Crossings and slacks
# ------------------------------------------------------------------------------

def triangle():
    t = [0.0, 10.0, 20.0, 30.0, 40.0]
    v = [0.0, 1.0, 0.0, 1.0, 0.0]
    return t, v


def test_crossings_times_and_directions():
    t, v = triangle()
    assert ser84.crossings(t, v, 0.25, +1) == pytest.approx([2.5, 22.5])
    assert ser84.crossings(t, v, 0.25, -1) == pytest.approx([17.5, 37.5])
    assert ser84.crossings(t, v, 0.25) == pytest.approx([2.5, 17.5, 22.5, 37.5])


def test_value_at_interpolates():
    t, v = triangle()
    assert ser84.value_at(t, v, 5.0) == pytest.approx(0.5)
    assert ser84.value_at(t, v, 27.5) == pytest.approx(0.75)


@pytest.mark.parametrize("reverse", [False, True])
def test_window_slacks_worst_in_both_orders(reverse):
    clocks = [0.0, 100.0, 200.0]
    data = [30.0, 180.0]
    if reverse:
        data = data[::-1]
    setup, hold = ser84.window_slacks(clocks, data, 100.0)
    assert setup == pytest.approx(20.0)
    assert hold == pytest.approx(30.0)


def test_window_slacks_without_data():
    assert ser84.window_slacks([0.0, 100.0], [], 100.0) == (None, None)


# ------------------------------------------------------------------------------
# Flop sweep boundaries
# ------------------------------------------------------------------------------
# A flop that captures when data leads the clock by 12 ps or more and holds
# when data changes 8 ps or more after it: setup 12 ps, hold 8 ps.

OFFSETS = [x * 1e-12 for x in range(-40, 26, 2)]


def test_setup_and_hold_from_a_sweep_in_any_order():
    captured = [(offset, offset <= -12e-12) for offset in OFFSETS]
    held = [(offset, offset >= 8e-12) for offset in OFFSETS]
    for seed in (1, 2):
        random.Random(seed).shuffle(captured)
        random.Random(seed).shuffle(held)
        assert ser84.setup_time(captured) == pytest.approx(12e-12)
        assert ser84.hold_time(held) == pytest.approx(8e-12)


def test_setup_stops_at_the_first_failure():
    # a late pass after a failure is a metastable fluke, not margin
    captured = [(offset, offset <= -12e-12 or offset == 0.0) for offset in OFFSETS]
    assert ser84.setup_time(captured) == pytest.approx(12e-12)


def test_no_passing_point_gives_none():
    assert ser84.setup_time([(offset, False) for offset in OFFSETS]) is None
    assert ser84.hold_time([(offset, False) for offset in OFFSETS]) is None


# ------------------------------------------------------------------------------
# Skew and rise time
# ------------------------------------------------------------------------------

def test_skew_spread_of_four_phases():
    skews = [0.0, 2e-12, -1e-12, 3e-12]
    lists = [[k * UI + skews[k] + n * ser84.PERIOD for n in range(6)] for k in range(4)]
    assert ser84.skew_spread(lists, 0.0) == pytest.approx(4e-12)


def test_skew_spread_missing_edge_fails():
    lists = [[n * ser84.PERIOD for n in range(6)], [], [], []]
    with pytest.raises(ser84.BenchError):
        ser84.skew_spread(lists, -1.0)


def test_rise_time_of_a_ramp():
    t = [0.0, 100e-12, 150e-12, 300e-12, 330e-12, 400e-12]
    v = [0.0, 0.0, 0.7, 0.7, 0.0, 0.0]
    assert ser84.rise_time(t, v, 0.7, 0.0) == pytest.approx(30e-12)


# ------------------------------------------------------------------------------
# Serial order
# ------------------------------------------------------------------------------

def test_find_alignment_recovers_order_and_offset():
    words = ser84.make_words(ser84.WORDS)
    stream = ser84.serial_stream(words)
    observed = [0, 1, 1, 0, 1] + stream
    offset, order = ser84.find_alignment(observed, words, 12)
    assert offset == 5
    assert order == ser84.SERIAL_ORDER


def test_find_alignment_fails_on_noise():
    words = ser84.make_words(ser84.WORDS)
    rng = random.Random(3)
    observed = [rng.randint(0, 1) for _ in range(8 * ser84.WORDS + 12)]
    assert ser84.find_alignment(observed, words, 12) == (None, None)


# ------------------------------------------------------------------------------
# Waveform file
# ------------------------------------------------------------------------------

def write(path, rows):
    path.write_text("time v(ck0) v(xser.cb0)\n" + "\n".join(" ".join(map(str, r)) for r in rows) + "\n")


def test_read_waves_names_and_values(tmp_path):
    path = tmp_path / "slice.txt"
    write(path, [(k * 1e-12, 0.1 * k, 0.7) for k in range(12)])
    t, waves = ser84.read_waves(path)
    assert t[3] == pytest.approx(3e-12)
    assert waves["ck0"][4] == pytest.approx(0.4)
    assert set(waves) == {"ck0", "xser.cb0"}


@pytest.mark.parametrize("bad", ["1e-12 0.5", "1e-12 0.5 x", ""])
def test_read_waves_garbled_fails(tmp_path, bad):
    path = tmp_path / "slice.txt"
    rows = [(k * 1e-12, 0.1 * k, 0.7) for k in range(12)]
    write(path, rows)
    if bad:
        text = path.read_text().splitlines()
        text[5] = bad
        path.write_text("\n".join(text) + "\n")
    else:
        write(path, rows[:4])
    with pytest.raises(ser84.BenchError):
        ser84.read_waves(path)
