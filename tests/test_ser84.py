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


# ------------------------------------------------------------------------------
# Clock duty and duty-cycle distortion
# ------------------------------------------------------------------------------

def square(duty, cycles=6, period=250.0, step=0.5):
    t = [n * step for n in range(int(cycles * period / step) + 1)]
    v = [1.0 if (time % period) < duty * period else 0.0 for time in t]
    return t, v


@pytest.mark.parametrize("duty", [0.47, 0.53])
def test_phase_duty_of_a_square_wave(duty):
    t, v = square(duty)
    assert ser84.phase_duty(t, v, 0.5, 10.0) == pytest.approx(duty, abs=0.005)


def test_phase_duty_without_a_cycle_fails():
    t, v = square(0.5, cycles=1)
    with pytest.raises(ser84.BenchError):
        ser84.phase_duty(t, v, 0.5, 10.0)


def output_edges(bits, rise, fall, windows=None):
    """Edges of a serial output that rises rise and falls fall after each window start."""
    edges = []
    for n in range(1, len(bits)):
        if bits[n] != bits[n - 1]:
            k = n % 4
            shift = (rise if bits[n] else fall) + (0.0 if windows is None else windows[k])
            edges.append((n * UI + shift, +1 if bits[n] else -1))
    return edges


BITS = [int(b) for b in ser84.serial_stream(ser84.make_words(ser84.WORDS))]
STARTS = [(n * UI, n % 4) for n in range(len(BITS) + 1)]


@pytest.mark.parametrize("rise, fall", [(22e-12, 29e-12), (29e-12, 22e-12)])
def test_dcd_of_a_rise_to_fall_offset(rise, fall):
    # a high single bit lasts UI + fall - rise and a low one UI + rise - fall
    widths = ser84.single_bit_widths(output_edges(BITS, rise, fall), STARTS)
    dcd, means = ser84.duty_distortion(widths)
    assert dcd == pytest.approx(14e-12)
    for k in range(4):
        assert means[(k, 1)] == pytest.approx(UI + fall - rise)
        assert means[(k, 0)] == pytest.approx(UI + rise - fall)


def test_dcd_of_one_late_window():
    # W2 late by 5 ps: a single bit in W1 is 5 ps long and one in W2 5 ps short
    widths = ser84.single_bit_widths(output_edges(BITS, 20e-12, 20e-12, [0, 0, 5e-12, 0]), STARTS)
    dcd, means = ser84.duty_distortion(widths)
    assert dcd == pytest.approx(10e-12)
    assert means[(1, 1)] == pytest.approx(UI + 5e-12)
    assert means[(2, 0)] == pytest.approx(UI - 5e-12)
    assert means[(0, 1)] == pytest.approx(UI)


def test_dcd_of_an_even_output_is_zero():
    widths = ser84.single_bit_widths(output_edges(BITS, 25e-12, 25e-12), STARTS)
    assert ser84.duty_distortion(widths)[0] == pytest.approx(0.0, abs=1e-18)


def test_dcd_edges_in_any_order():
    edges = output_edges(BITS, 22e-12, 29e-12)
    shuffled = list(edges)
    random.Random(4).shuffle(shuffled)
    assert ser84.single_bit_widths(shuffled, STARTS) == ser84.single_bit_widths(edges, STARTS)


def test_dcd_missing_edge_fails():
    edges = output_edges(BITS, 22e-12, 29e-12)
    del edges[7]
    with pytest.raises(ser84.BenchError):
        ser84.single_bit_widths(edges, STARTS)


def test_dcd_without_every_class_fails():
    bits = [0, 1, 1, 0, 0] * 8
    starts = [(n * UI, n % 4) for n in range(len(bits) + 1)]
    widths = ser84.single_bit_widths(output_edges(bits, 20e-12, 20e-12), starts)
    with pytest.raises(ser84.BenchError):
        ser84.duty_distortion(widths)


# ------------------------------------------------------------------------------
# Window breaks
# ------------------------------------------------------------------------------
# win of Wk is high and winb low from k UI to (k + 1) UI, each edge moved by
# its offset in ps, over three periods; the edges are 2 ps ramps centred on
# their times.

def pulses(intervals, high, step=0.25e-12, stop=12 * UI, ramp=2e-12):
    t = [n * step for n in range(int(stop / step) + 1)]
    v = []
    for time in t:
        level = 0.0
        for start, end in intervals:
            up = min(max((time - start) / ramp + 0.5, 0.0), 1.0)
            down = min(max((end - time) / ramp + 0.5, 0.0), 1.0)
            level = max(level, min(up, down))
        v.append(level if high else 1.0 - level)
    return t, v


def decode(win_open=0.0, win_close=0.0, winb_open=0.0, winb_close=0.0, late=None):
    """Decode outputs of W0 to W3; late = (k, ps) moves the opening of both paths of Wk."""
    wins, winbs = [], []
    for k in range(4):
        shift = late[1] * 1e-12 if late and late[0] == k else 0.0
        spans = [((k + 4 * n) * UI, (k + 4 * n + 1) * UI) for n in range(3)]
        t, v = pulses([(s + win_open * 1e-12 + shift, e + win_close * 1e-12) for s, e in spans], True)
        wins.append(v)
        _, v = pulses([(s + winb_open * 1e-12 + shift, e + winb_close * 1e-12) for s, e in spans], False)
        winbs.append(v)
    return t, wins, winbs


def test_window_breaks_of_known_offsets():
    # pull-down of Wk opens 5 ps after the edge, pull-up of Wk-1 closes 3 ps after: 2 ps
    # pull-up of Wk opens 4 ps after the edge, pull-down of Wk-1 closes 1 ps after: 3 ps
    t, wins, winbs = decode(win_open=5, win_close=1, winb_open=4, winb_close=3)
    least, most = ser84.window_breaks(t, wins, winbs, 0.5, UI / 2)
    assert least == pytest.approx(2e-12, abs=0.05e-12)
    assert most == pytest.approx(3e-12, abs=0.05e-12)


def test_window_breaks_overlap_is_negative():
    t, wins, winbs = decode(win_open=3, win_close=6, winb_open=4, winb_close=1)
    least, most = ser84.window_breaks(t, wins, winbs, 0.5, UI / 2)
    assert least == pytest.approx(-2e-12, abs=0.05e-12)
    assert most == pytest.approx(2e-12, abs=0.05e-12)


@pytest.mark.parametrize("window", [1, 3])
def test_window_breaks_take_the_worst_window_anywhere(window):
    # one window that opens 6 ps early overlaps its predecessor by 3 ps
    t, wins, winbs = decode(win_open=2, win_close=1, winb_open=2, winb_close=3, late=(window, -6))
    least, most = ser84.window_breaks(t, wins, winbs, 0.5, UI / 2)
    assert least == pytest.approx(-7e-12, abs=0.05e-12)
    assert most == pytest.approx(1e-12, abs=0.05e-12)


def test_window_breaks_without_an_edge_fail():
    t, wins, winbs = decode(win_open=5, win_close=1, winb_open=4, winb_close=3)
    wins[2] = [0.0] * len(t)
    with pytest.raises(ser84.BenchError, match="W"):
        ser84.window_breaks(t, wins, winbs, 0.5, UI / 2)


def test_window_breaks_need_both_outputs_of_every_window():
    t, wins, winbs = decode()
    with pytest.raises(ser84.BenchError):
        ser84.window_breaks(t, wins, winbs[:3], 0.5, UI / 2)


def test_window_starts_are_the_buffered_rises():
    t, v = square(0.5, cycles=3, period=4 * UI, step=0.25e-12)
    waves = {}
    for k, name in enumerate(ser84.BUFFERED):
        shift = int(round(k * UI / 0.25e-12))
        waves[name] = v[-shift:] + v[:-shift] if shift else list(v)
    starts = ser84.window_starts(t, waves, 0.5, 1e-12)
    assert [k for _, k in starts[:5]] == [1, 2, 3, 0, 1]
    assert starts[0][0] == pytest.approx(UI, abs=0.3e-12)
    assert all(b[0] - a[0] == pytest.approx(UI, abs=0.3e-12) for a, b in zip(starts, starts[1:]))


# ------------------------------------------------------------------------------
# Mux supply power
# ------------------------------------------------------------------------------

def test_mean_power_of_a_known_current():
    # 1 mA up to 100 ps and 3 mA from 101 ps, at 0.7 V
    t = [0.0, 100e-12, 101e-12, 200e-12]
    current = [-1e-3, -1e-3, -3e-3, -3e-3]
    assert ser84.mean_power(t, current, 0.7, 0.0, 100e-12) == pytest.approx(0.7e-3)
    assert ser84.mean_power(t, current, 0.7, 101e-12, 200e-12) == pytest.approx(2.1e-3)
    assert ser84.mean_power(t, current, 0.7, 50e-12, 150e-12) == pytest.approx(1.4e-3, rel=0.01)


@pytest.mark.parametrize("start, stop", [(0.0, 300e-12), (150e-12, 100e-12)])
def test_mean_power_outside_the_run_fails(start, stop):
    with pytest.raises(ser84.BenchError):
        ser84.mean_power([0.0, 200e-12], [-1e-3, -1e-3], 0.7, start, stop)


# ------------------------------------------------------------------------------
# Model parameters with measured mux delays
# ------------------------------------------------------------------------------

PARAMS = "vdd               0.63\nmux_delay_s " + " ".join(["2.0e-11"] * 8) + "\ndrv_delay_s 1e-11\n"


def test_params_take_the_delays_in_window_order():
    delays = [[20e-12 + k * 1e-12, 30e-12 + k * 1e-12] for k in range(4)]
    text = ser84.params_with_mux_delays(PARAMS, delays)
    line = [row for row in text.splitlines() if row.startswith("mux_delay_s")][0]
    values = [float(field) for field in line.split()[1:]]
    assert values == pytest.approx([20e-12, 30e-12, 21e-12, 31e-12, 22e-12, 32e-12, 23e-12, 33e-12])
    assert text.splitlines()[0] == "vdd               0.63"
    assert text.splitlines()[2] == "drv_delay_s 1e-11"


@pytest.mark.parametrize("text", [
    "vdd 0.63\n",
    PARAMS + "mux_delay_s " + " ".join(["2.0e-11"] * 8) + "\n",
    "mux_delay_s 2.0e-11 2.0e-11\n",
])
def test_params_without_one_whole_table_fail(text):
    with pytest.raises(ser84.BenchError):
        ser84.params_with_mux_delays(text, [[20e-12, 30e-12]] * 4)


@pytest.mark.parametrize("delays", [[[20e-12, 30e-12]] * 3, [[20e-12, 70e-12]] * 4,
                                    [[20e-12, float("nan")]] * 4, [[-1e-12, 30e-12]] * 4])
def test_params_with_bad_delays_fail(delays):
    with pytest.raises(ser84.BenchError):
        ser84.params_with_mux_delays(PARAMS, delays)


# ------------------------------------------------------------------------------
# Duty runs
# ------------------------------------------------------------------------------

def fake_duty_runs(monkeypatch, tmp_path, errors=0):
    (tmp_path / "kit_cells.sp").write_text("* kit cells\n")
    monkeypatch.setattr(ser84, "slice_deck", lambda corner, words, duty: (f"* duty {duty}\n", 0.0))
    monkeypatch.setattr(ser84, "run_ngspice", lambda folder, name, text, output: (text, {}, 7.0))
    monkeypatch.setattr(ser84, "launch_edge", lambda t, waves, vdd, first: 0.0)

    def figures(t, waves, vdd, launch):
        duty = float(t.split()[-1])
        measured = {"phase_duty": duty, "dcd_ps": (duty - 0.4) * 1e-10, "mux_ck_to_out_ps": 20e-12,
                    "mux_rise_ps": 19e-12, "mux_fall_ps": 18e-12, "window_break_min_ps": 1e-12,
                    "window_break_max_ps": 3e-12}
        return measured, []

    def order(t, waves, vdd, words, starts, measured, launch):
        measured.update(order_errors=errors, complement_errors=0, bits_checked=136)
        return [0] * 8, 0

    monkeypatch.setattr(ser84, "mux_figures", figures)
    monkeypatch.setattr(ser84, "bit_order", order)
    return ser84.duty_runs({"vdd": 0.7}, tmp_path, [])


def test_duty_runs_name_each_figure_by_its_duty(monkeypatch, tmp_path):
    figures, cpu = fake_duty_runs(monkeypatch, tmp_path)
    assert figures["dcd_47_ps"] == pytest.approx(7e-12)
    assert figures["dcd_53_ps"] == pytest.approx(13e-12)
    assert figures["phase_duty_47"] == pytest.approx(0.47)
    assert figures["window_break_min_53_ps"] == pytest.approx(1e-12)
    assert cpu == pytest.approx(14.0)
    assert (tmp_path / "duty47" / "kit_cells.sp").is_file()


def test_duty_runs_with_a_wrong_bit_fail(monkeypatch, tmp_path):
    with pytest.raises(ser84.BenchError, match="0.47"):
        fake_duty_runs(monkeypatch, tmp_path, errors=1)
