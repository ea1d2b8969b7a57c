# ------------------------------------------------------------------------------
# test_lbpath.py    loopback start word check and bench corner
# ------------------------------------------------------------------------------

import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))

import kitcells  # noqa: E402
import lbpath  # noqa: E402
import txmeas  # noqa: E402

UI = lbpath.UI
WORD = lbpath.WORD
VDD = 0.7
BITS = txmeas.prbs7(400)


# ------------------------------------------------------------------------------
# Synthetic capture
# ------------------------------------------------------------------------------
# ck2g rises at T0 + 8 n UI + 70 ps. The capture flop output (QN, so the
# inverted word) changes 40 ps after each edge and holds the word taken there.

CK2G_DELAY = 70e-12
CLOCK_TO_Q = 40e-12
START = lbpath.T0 + 5 * WORD


def capture_waves(latency, lb_en_at, words=20, flips=(), shift_after=None, mid_rail=()):
    """Waves of ck2g and qn0..qn7 for a path of the given latency in bits.

    flips holds (word, bit) pairs to invert, shift_after moves every word from
    that index on by one bit, and mid_rail holds (word, bit) pairs left at VDD/2.
    """
    step = 1e-12
    stop = lbpath.T0 + (words + 1) * WORD
    t = np.arange(0.0, stop, step)
    ck2g = np.zeros_like(t)
    qn = np.full((8, t.size), VDD)
    for n in range(words):
        edge = lbpath.T0 + n * WORD + CK2G_DELAY
        ck2g[(t >= edge) & (t < edge + WORD / 2)] = VDD
        slot = int(round((edge - lbpath.T0) / UI))
        first = slot - latency + (1 if shift_after is not None and n >= shift_after else 0)
        word = BITS[first:first + 8].copy() if first >= 0 else np.zeros(8, dtype=np.uint8)
        for word_index, bit in flips:
            if word_index == n:
                word[bit] ^= 1
        held = (t >= edge + CLOCK_TO_Q) & (t < edge + WORD + CLOCK_TO_Q)
        for k in range(8):
            level = VDD / 2 if (n, k) in mid_rail else (0.0 if word[k] else VDD)
            qn[k, held] = level
    waves = {"time": t, "ck2g": ck2g}
    for k in range(8):
        waves[f"qn{k}"] = qn[k]
    return waves


def capture(latency, lb_en_at, **kwargs):
    waves = capture_waves(latency, lb_en_at, **kwargs)
    return lbpath.captured_words(waves, VDD, lb_en_at)


# ------------------------------------------------------------------------------
# Captured words
# ------------------------------------------------------------------------------

def test_captured_words_skip_the_ignored_words():
    lb_en_at = START
    slots, words, unknown = capture(24, lb_en_at)
    # edges at word 5 onward follow lb_en, and the first IGNORED of them are left out
    first_edge = lbpath.T0 + (5 + lbpath.IGNORED) * WORD + CK2G_DELAY
    assert slots[0] == int(round((first_edge - lbpath.T0) / UI))
    assert np.all(np.diff(slots) == 8)
    assert unknown == 0
    assert words.shape[1] == 8
    first = slots[0] - 24
    assert list(words[0]) == list(BITS[first:first + 8])


def test_captured_words_count_mid_rail_outputs():
    _, _, unknown = capture(24, START, mid_rail=[(8, 3), (9, 0)])
    assert unknown == 2


def test_captured_words_too_few_fail():
    with pytest.raises(lbpath.BenchError):
        capture(24, lbpath.T0 + 12 * WORD)


# ------------------------------------------------------------------------------
# Latency and start check
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("latency", [17, 24, 40])
def test_best_latency_known(latency):
    slots, words, _ = capture(latency, START)
    assert lbpath.best_latency(BITS, slots, words) == (latency, 0)


def test_word_errors_counts_flipped_bits():
    slots, words, _ = capture(24, START, flips=[(8, 0), (12, 7), (12, 6)])
    assert lbpath.word_errors(BITS, slots, words, 24) == (3, 8 * len(words))
    assert lbpath.best_latency(BITS, slots, words) == (24, 3)


def test_word_errors_compare_only_stream_bits():
    slots, words, _ = capture(24, START)
    assert lbpath.word_errors(BITS, slots, words, 200) == (0, 0)
    # the stream ends 3 bits into the third word
    end = slots[2] - 24 + 3
    assert lbpath.word_errors(BITS[:end], slots, words, 24) == (0, 19)
    # the stream starts 3 bits into the first word, so 5 of its bits count
    _, compared = lbpath.word_errors(BITS, slots, words, slots[0] + 3)
    assert compared == 5 + 8 * (len(words) - 1)


def test_best_latency_prefers_matches_over_fewer_compared_bits():
    # near the end of a short stream a wrong latency compares fewer bits and
    # may make fewer errors, but the right one matches more
    slots, words, _ = capture(24, START)
    end = slots[-1] - 24 + 8
    assert lbpath.best_latency(BITS[:end], slots, words) == (24, 0)


def test_best_latency_with_nothing_compared_fails():
    slots, words, _ = capture(24, START)
    with pytest.raises(lbpath.BenchError):
        lbpath.best_latency(BITS[:0], slots, words)


def test_clean_starts_pass():
    first = capture(24, START)
    second = capture(24, START + lbpath.PERIOD)
    figures = lbpath.check_starts(BITS, [first, second])
    assert figures["start_slips"] == 0
    assert figures["start_errors"] == 0
    assert figures["latency_bits_1"] == figures["latency_bits_2"] == 24
    assert figures["start_bits"] == 8 * min(len(first[1]), len(second[1]))
    assert figures["start_bits"] >= 64


@pytest.mark.parametrize("late", [1, 2])
def test_one_bit_slip_between_starts_fails(late):
    # each start alone is error-free at its own best latency
    starts = [capture(24, START), capture(24, START + lbpath.PERIOD)]
    starts[late - 1] = capture(23, START + (late - 1) * lbpath.PERIOD)
    figures = lbpath.check_starts(BITS, starts)
    assert figures["start_slips"] == 1
    assert figures["start_errors"] > 8
    # start 1 sets the latency, so the other start carries the errors
    assert figures["lb_errors_1"] == 0
    assert figures["lb_errors_2"] > 8


def test_slip_inside_a_start_counts_errors():
    first = capture(24, START)
    # the slip moves only the last compared word of the second start
    last = 5 + lbpath.IGNORED + lbpath.COMPARED - 1
    second = capture(24, START + lbpath.PERIOD, shift_after=last)
    figures = lbpath.check_starts(BITS, [first, second])
    assert figures["start_slips"] == 0
    assert figures["lb_errors_2"] > 0


def test_unknown_outputs_count_as_errors():
    first = capture(24, START, mid_rail=[(9, 2)])
    second = capture(24, START + lbpath.PERIOD)
    figures = lbpath.check_starts(BITS, [first, second])
    assert figures["lb_errors_1"] >= 1
    assert figures["start_errors"] >= 1


# ------------------------------------------------------------------------------
# Both starts in one run
# ------------------------------------------------------------------------------
# A synthetic run in which lb_en rises at word 5, falls after word 18 and rises
# again one 4 GHz cycle later in phase at word 21.

FIRST_RISE = START
FIRST_END = lbpath.T0 + 18 * WORD
SECOND_RISE = lbpath.T0 + 21 * WORD + lbpath.PERIOD


def one_run_starts(latency=24, **kwargs):
    waves = capture_waves(latency, FIRST_RISE, words=36, **kwargs)
    return [lbpath.captured_words(waves, VDD, FIRST_RISE, until=FIRST_END),
            lbpath.captured_words(waves, VDD, SECOND_RISE)]


def test_schedule_of_the_two_starts():
    first, second = lbpath.EN_RISES
    phase = (second - first) % WORD
    assert phase == pytest.approx(lbpath.PERIOD, abs=1e-15)
    assert second - lbpath.EN_FALL >= lbpath.OFF_TIME - 1e-15
    assert lbpath.EN_FALL == pytest.approx(lbpath.ENDS[0])
    assert lbpath.TSTOP == pytest.approx(lbpath.ENDS[1])
    # both windows reach equally far past the ck2g phase they start at
    assert lbpath.ENDS[0] - first - lbpath.PERIOD == pytest.approx(lbpath.ENDS[1] - second)


def test_first_start_follows_the_reset_at_the_old_ck2g_relation():
    # rst_n is released between a fall and a rise of ck0, lb_en rises after
    # it, and the first rise stays in the phase of ck2g that it had a ck2g
    # cycle later (T0 + 700 ps), which the second start is offset from
    assert lbpath.RST_OFF - lbpath.T0 == pytest.approx(190e-12)
    assert lbpath.EN_FIRST > lbpath.RST_OFF
    assert (lbpath.EN_FIRST - lbpath.T0) % WORD == pytest.approx(700e-12 % WORD)


def test_step_pwl_inverts_for_the_kit_inverter():
    text = lbpath.step_pwl([100e-12, 500e-12], VDD)
    assert text.startswith("pwl(") and text.endswith(")")
    numbers = text[4:-1].replace("p", "e-12").split()
    times = [float(value) for value in numbers[0::2]]
    levels = [float(value) for value in numbers[1::2]]
    assert times == pytest.approx([0, 100e-12, 115e-12, 500e-12, 515e-12])
    # the net rises at the first change, so the source falls there
    assert levels == pytest.approx([VDD, VDD, 0.0, 0.0, VDD])


def test_words_end_at_the_window():
    first, second = one_run_starts()
    # ck2g words 5 to 17 are captured before the first window ends
    assert len(first[1]) == 13 - lbpath.IGNORED
    assert first[0][-1] == int(round((17 * WORD + CK2G_DELAY) / UI))
    assert second[0][0] > first[0][-1] + 8
    assert len(first[1]) >= lbpath.COMPARED and len(second[1]) >= lbpath.COMPARED


def test_one_run_without_slip_passes():
    figures = lbpath.check_starts(BITS, one_run_starts())
    assert figures["start_slips"] == 0
    assert figures["start_errors"] == 0
    assert figures["latency_bits_1"] == figures["latency_bits_2"] == 24


def test_one_run_slip_in_the_second_start_fails():
    # from the first word of the second start on, every word is one bit late
    figures = lbpath.check_starts(BITS, one_run_starts(shift_after=21))
    assert figures["start_slips"] == 1
    assert figures["latency_bits_2"] == 23
    assert figures["lb_errors_1"] == 0
    assert figures["lb_errors_2"] > 8


def test_start_bits_count_the_compared_bits():
    first, second = one_run_starts()
    figures = lbpath.check_starts(BITS, [first, second])
    assert figures["lb_bits_1"] == 8 * len(first[1])
    assert figures["lb_bits_2"] == 8 * len(second[1])
    assert figures["start_bits"] == 8 * min(len(first[1]), len(second[1]))


def test_short_stream_lowers_the_second_start_bits():
    first, second = one_run_starts()
    # the stream ends 3 bits into the sixth word of the second start
    end = second[0][5] - 24 + 3
    figures = lbpath.check_starts(BITS[:end], [first, second])
    assert figures["lb_bits_1"] == 8 * len(first[1])
    assert figures["lb_bits_2"] == 5 * 8 + 3
    assert figures["start_bits"] == 43
    assert figures["start_errors"] == 0


def test_late_stream_lowers_the_first_start_bits():
    # at this latency the first compared word reaches 3 bits before the stream
    slots = one_run_starts()[0][0]
    latency = slots[0] + 3
    first, second = one_run_starts(latency=latency)
    figures = lbpath.check_starts(BITS, [first, second])
    assert figures["latency_bits_1"] == figures["latency_bits_2"] == latency
    assert figures["lb_bits_1"] == 5 + 8 * (len(first[1]) - 1)
    assert figures["lb_bits_2"] == 8 * len(second[1])
    assert figures["start_bits"] == figures["lb_bits_1"]
    assert figures["start_errors"] == 0


def test_start_with_no_stream_bit_fails():
    first, second = one_run_starts()
    end = second[0][0] - 24
    with pytest.raises(lbpath.BenchError, match="start 2"):
        lbpath.check_starts(BITS[:end], [first, second])


def test_too_short_window_fails():
    waves = capture_waves(24, FIRST_RISE, words=36)
    with pytest.raises(lbpath.BenchError):
        lbpath.captured_words(waves, VDD, FIRST_RISE, until=FIRST_RISE + 10 * WORD)


# ------------------------------------------------------------------------------
# Timing window
# ------------------------------------------------------------------------------
# Samplers fire 10 ps after each bit centre, the sampler outputs change 30 ps
# after the first sampler's clock and are re-latched 100 ps later, and the
# word changes 200 ps before each ck2g rise.

RUN = 8e-9
STEP = 1e-12
FIRE_LATE = 10e-12
RELATCH_SETUP = 100e-12
WORD_SETUP = 200e-12


def square(t, first, period, high, rising=True):
    """A square wave whose first edge (rising or falling) is at first."""
    phase = np.mod(t - first, period)
    wave = np.where(phase < high, VDD, 0.0) if rising else np.where(phase < high, 0.0, VDD)
    return np.where(t < first, 0.0 if rising else VDD, wave)


def timing_waves():
    t = np.arange(0.0, RUN, STEP)
    waves = {"time": t}
    waves["lbin"] = square(t, 5e-12, 2 * UI, UI)
    for k in range(4):
        fire = 5e-12 + k * UI + UI / 2 + FIRE_LATE
        waves[f"xs{k}.ckf"] = square(t, fire, lbpath.PERIOD, lbpath.PERIOD / 2, rising=False)
        waves[f"q{k}"] = square(t, 5e-12 + UI / 2 + FIRE_LATE + 30e-12, 2 * lbpath.PERIOD,
                                lbpath.PERIOD)
    relatch = 5e-12 + UI / 2 + FIRE_LATE + 30e-12 + RELATCH_SETUP
    waves["xdes.c3"] = square(t, relatch, lbpath.PERIOD, lbpath.PERIOD / 2)
    waves["xdes.c1"] = square(t, relatch, lbpath.PERIOD, lbpath.PERIOD / 2)
    waves["ck2g"] = square(t, 100e-12 + WORD_SETUP, WORD, WORD / 2)
    for k in range(8):
        waves[f"lb{k}"] = square(t, 100e-12, 2 * WORD, WORD)
    return waves


def test_timing_of_a_known_path():
    result = lbpath.timing(timing_waves(), VDD, 1e-9)
    assert result["clock_offset_ui"] == pytest.approx(FIRE_LATE / UI, abs=0.02)
    assert result["lbdes_setup_ps"] == pytest.approx(RELATCH_SETUP * 1e12, abs=2)
    assert result["lbdes_hold_ps"] == pytest.approx((lbpath.PERIOD - RELATCH_SETUP) * 1e12, abs=2)
    assert result["word_setup_ps"] == pytest.approx(WORD_SETUP * 1e12, abs=2)
    assert result["word_hold_ps"] == pytest.approx((WORD - WORD_SETUP) * 1e12, abs=2)


def test_timing_ends_at_the_window():
    waves = timing_waves()
    t = waves["time"]
    # a late q0 glitch 5 ps ahead of a re-latch edge, after the window
    late = lbpath.edges(t, waves["xdes.c3"], VDD / 2, +1)
    late = late[late > 6e-9][0]
    glitch = (t > late - 5e-12) & (t < late + 20e-12)
    waves["q0"] = np.where(glitch, VDD - waves["q0"], waves["q0"])
    assert lbpath.timing(waves, VDD, 1e-9)["lbdes_setup_ps"] < 6
    assert lbpath.timing(waves, VDD, 1e-9, until=6e-9)["lbdes_setup_ps"] == pytest.approx(
        RELATCH_SETUP * 1e12, abs=2)


# ------------------------------------------------------------------------------
# Timing worst
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("order", [0, 1])
def test_worst_timing_in_both_orders(order):
    results = [{"clock_offset_ui": -0.12, "lbdes_setup_ps": 30.0, "lbdes_hold_ps": 80.0},
               {"clock_offset_ui": 0.08, "lbdes_setup_ps": 45.0, "lbdes_hold_ps": 20.0}]
    if order:
        results.reverse()
    worst = lbpath.worst_timing(results)
    assert worst == {"clock_offset_ui": -0.12, "lbdes_setup_ps": 30.0, "lbdes_hold_ps": 20.0}


# ------------------------------------------------------------------------------
# Deck and netlist helpers
# ------------------------------------------------------------------------------

def test_pwl_bits_edges():
    points = lbpath.pwl_bits([1, 1, 0, 1], 100e-12, VDD, invert=False)
    times, levels = [t for t, _ in points], [v for _, v in points]
    assert times[0] == 0.0 and levels[0] == pytest.approx(VDD)
    # the first change is at bit 2, centred on 100 ps + 2 UI
    centre = 100e-12 + 2 * UI
    assert times[1] == pytest.approx(centre - lbpath.EDGE / 2)
    assert times[2] == pytest.approx(centre + lbpath.EDGE / 2)
    assert levels[1] == pytest.approx(VDD) and levels[2] == 0.0
    assert levels[-1] == pytest.approx(VDD)
    assert all(b > a for a, b in zip(times, times[1:]))


def fake_corner(process):
    return {"name": process, "process": process, "wl": 1.0, "vdd": VDD,
            "header": ["* corner header"], "netlist": "cells.spice"}


def deck_lines(process):
    ports = ["ck0", "ck90", "ck180", "ck270", "cks0", "cks90", "cks180", "cks270", "lb_en",
             "ckb0", "ckb90", "ckb180", "ckb270", "ckc0", "ckc90", "ckc180", "ckc270",
             "cksb0", "cksb90", "cksb180", "cksb270",
             "vdd", "vss"]
    text = lbpath.deck(fake_corner(process), BITS, "wave.txt", ports)
    return text.replace("\n+", " ").splitlines()


def spice_seconds(word):
    scale = {"p": 1e-12, "n": 1e-9}
    return float(word[:-1]) * scale[word[-1]] if word[-1] in scale else float(word)


@pytest.mark.parametrize("process, step", [("tt", 5e-12), ("ss", 5e-12), ("ff", 2.5e-12)])
def test_deck_step_by_process(process, step):
    tran = [line.split() for line in deck_lines(process) if line.startswith("tran ")]
    assert len(tran) == 1
    assert spice_seconds(tran[0][2]) == pytest.approx(lbpath.TSTOP)
    assert spice_seconds(tran[0][4]) == pytest.approx(step)


def test_deck_unknown_process_fails():
    with pytest.raises(lbpath.BenchError, match="nokit"):
        deck_lines("nokit")


def test_deck_breaks_before_the_end():
    # one source corner END_STEP before the stop time and none closer to it
    lines = deck_lines("tt")
    corners = []
    for line in lines:
        if " pwl(" in line.lower() and not line.startswith("B"):
            inside = line[line.lower().index("pwl(") + 4:line.rindex(")")].split()
            corners += [spice_seconds(word) for word in inside[0::2]]
    end = [line for line in lines if line.startswith("Vend ")]
    assert len(end) == 1
    assert lbpath.END_STEP >= 1e-12
    before = [t for t in corners if t < lbpath.TSTOP - 1e-15]
    assert max(before) == pytest.approx(lbpath.TSTOP - lbpath.END_STEP)
    assert not [t for t in corners if abs(t - lbpath.TSTOP) < 1e-15]


def test_lane_bits_hold_one_cycle():
    assert lbpath.lane_bits([1, 0, 0, 1, 0, 1, 1, 0], 0) == [1, 1, 1, 1, 0, 0, 0, 0]
    assert lbpath.lane_bits([1, 0, 0, 1, 0, 1, 1, 0], 3) == [1, 1, 1, 1, 0, 0, 0, 0]
    assert lbpath.lane_bits([1, 0, 0, 1, 0, 1, 1, 0], 1) == [0, 0, 0, 0, 1, 1, 1, 1]


def test_top_uses_reads_placed_cells(tmp_path):
    top = tmp_path / "top.sp"
    top.write_text(".subckt tx_top a b\nXck a\n+ b vdd vss tx_ckbuf\nXm a b tx_mux41 m=1\n.ends\n")
    assert lbpath.top_uses("tx_ckbuf", str(top))
    assert lbpath.top_uses("tx_mux41", str(top))
    assert not lbpath.top_uses("tx_lbdes", str(top))
    with pytest.raises(lbpath.BenchError):
        lbpath.top_uses("tx_ckbuf", str(tmp_path / "absent.sp"))


def test_subckt_ports_and_by_name(tmp_path):
    netlist = tmp_path / "cells.sp"
    netlist.write_text(".subckt cell a b\n+ c vdd vss\nN1 a b vss vss nmos_rvt\n.ends\n")
    ports = lbpath.subckt_ports(str(netlist), "cell")
    assert ports == ["a", "b", "c", "vdd", "vss"]
    assert lbpath.subckt_ports(str(netlist), "other") is None
    nets = {port: f"n_{port}" for port in ports}
    assert lbpath.by_name("X1", ports, nets) == "X1 n_a n_b n_c n_vdd n_vss"
    del nets["c"]
    with pytest.raises(lbpath.BenchError):
        lbpath.by_name("X1", ports, nets)


# ------------------------------------------------------------------------------
# Bench corner
# ------------------------------------------------------------------------------

CROSSED = {"SIGNOFF_PROCESS": "ss", "SIGNOFF_VDD": "0.735", "SIGNOFF_TEMP": "-40",
           "SIGNOFF_RSCALE": "1.2", "SIGNOFF_CSCALE": "1.2", "SIGNOFF_WL": "2"}


def test_corner_by_name():
    corner = kitcells.bench_corner("ff", 2)
    assert (corner["process"], corner["vdd"], corner["temp"]) == ("ff", 0.735, -40)
    assert corner["wl"] == 2.0
    assert any("7nm_FF.pm" in line for line in corner["header"])
    assert corner["netlist"] is None


def test_crossed_corner_from_environment():
    corner = kitcells.bench_corner("tt", 1, environ=dict(CROSSED))
    assert corner["process"] == "ss"
    assert corner["vdd"] == 0.735 and corner["temp"] == -40
    assert corner["wl"] == 2.0 and corner["cscale"] == 1.2
    assert any("7nm_SS.pm" in line for line in corner["header"])
    assert ".param vdd=0.735 rscale=1.2 cscale=1.2 wl=2" in corner["header"]
    assert ".temp -40" in corner["header"]


@pytest.mark.parametrize("missing", sorted(CROSSED))
def test_partial_environment_fails(missing):
    environ = dict(CROSSED)
    del environ[missing]
    with pytest.raises(kitcells.KitError, match=missing):
        kitcells.bench_corner(environ=environ)


def test_signoff_run_needs_every_value(tmp_path):
    header = tmp_path / "header.spice"
    netlist = tmp_path / "cells.spice"
    header.write_text("* tt\n")
    netlist.write_text("* cells\n")
    environ = dict(CROSSED, SIGNOFF_DIR=str(tmp_path), SIGNOFF_HEADER=str(header),
                   SIGNOFF_NETLIST=str(netlist))
    corner = kitcells.bench_corner(environ=environ)
    assert corner["header"] == [f".include {header}", f".include {netlist}"]
    assert corner["dir"] == str(tmp_path)
    for key in ("SIGNOFF_VDD", "SIGNOFF_WL", "SIGNOFF_HEADER"):
        broken = dict(environ)
        del broken[key]
        with pytest.raises(kitcells.KitError, match=key):
            kitcells.bench_corner(environ=broken)
    broken = dict(environ, SIGNOFF_NETLIST=str(tmp_path / "absent.spice"))
    with pytest.raises(kitcells.KitError):
        kitcells.bench_corner(environ=broken)


@pytest.mark.parametrize("key, value", [("SIGNOFF_VDD", "0.7V"), ("SIGNOFF_PROCESS", "nokit"),
                                        ("SIGNOFF_WL", "-1")])
def test_garbled_environment_fails(key, value):
    with pytest.raises(kitcells.KitError):
        kitcells.bench_corner(environ=dict(CROSSED, **{key: value}))


def test_unknown_corner_fails():
    with pytest.raises(kitcells.KitError):
        kitcells.bench_corner("nokit", 1, environ={})


# ------------------------------------------------------------------------------
# Settling after lb_en
# ------------------------------------------------------------------------------

def test_first_good_bit_after_the_last_error():
    slots, words, _ = capture(24, START, flips=[(7, 5), (8, 2)])
    # word 8 holds stream bits from its slot minus the latency
    slot_8 = int(round((lbpath.T0 + 8 * WORD + CK2G_DELAY - lbpath.T0) / UI))
    assert lbpath.first_good_bit(BITS, slots, words, 24) == slot_8 - 24 + 3


def test_first_good_bit_without_errors_is_the_first_bit():
    slots, words, _ = capture(24, START)
    assert lbpath.first_good_bit(BITS, slots, words, 24) == slots[0] - 24


def test_first_good_bit_judges_only_stream_bits():
    # the first word reaches 8 and then 3 bits back before the stream's
    # first bit; what it holds there is no data and is not judged
    slots = np.array([9, 17, 25])
    words = np.array([1 - BITS[0:8], BITS[0:8], BITS[8:16]])
    words[2, 2] ^= 1
    assert lbpath.first_good_bit(BITS, slots, words, 17) == 11
    words = np.array([np.concatenate(([1, 1, 1], BITS[0:5])), BITS[5:13], BITS[13:21]])
    words[0] = words[0] ^ np.array([1, 0, 1, 0, 1, 0, 0, 0], dtype=words.dtype)
    assert lbpath.first_good_bit(BITS, slots, words, 12) == 2
    words[0, 4] ^= 1
    assert lbpath.first_good_bit(BITS, slots, words, 12) == 0
