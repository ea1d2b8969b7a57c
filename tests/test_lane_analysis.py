# ------------------------------------------------------------------------------
# test_lane_analysis.py  lane and loopback figures from synthetic waveforms
# ------------------------------------------------------------------------------

import os
import sys

import numpy as np
import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "benches"))
sys.path.insert(0, os.path.join(HERE, "cases"))

import lane  # noqa: E402
import lane_synthetic as synthetic  # noqa: E402
import txmeas  # noqa: E402

UI = lane.UI
VDD = 0.7
SENT = txmeas.prbs7(lane.WORDS * 8)


def environment(folder, cscale=1.0):
    return {"SIGNOFF_DIR": str(folder), "vdd": VDD, "driver_on": 0, "cscale": cscale}


# ------------------------------------------------------------------------------
# Supply
# ------------------------------------------------------------------------------
# vdd rings 6 mV and vss 3 mV at 2 GHz in opposite phase, so the bounce across
# the IP is 18 mV peak to peak. A start-up spike of 100 mV on both lies before
# the first compared bit leaves the launch flops and must not count. The decap
# holds 0.69 V unless ramp_v is given, which it then gains linearly from 0.69 V
# between ramp_from and ramp_to.

VDD_RING = 6e-3
VSS_RING = 3e-3

# The calibration blocks draw 3.4 mA until 0.1 ns before the data start, and
# 2 uA of leakage after it.
REPLICA_RUN_A = 3.4e-3
REPLICA_PARKED_A = 2e-6


def write_supply(folder, t, current, spike_at, ramp_v=0.0, ramp_from=0.0, ramp_to=1.0):
    ring = np.sin(2 * np.pi * 2e9 * t)
    spike = 0.1 * (np.abs(t - spike_at) < 5e-12)
    v_vdd = 0.695 + VDD_RING * ring - spike
    v_vss = 0.004 - VSS_RING * ring + spike
    v_decap = 0.69 + ramp_v * np.clip((t - ramp_from) / (ramp_to - ramp_from), 0.0, 1.0)
    synthetic.write_wrdata(folder / "supply.txt", t, [-current, v_vdd, v_vss, v_vdd - v_decap])
    replica = np.where(t < lane.DATA_START - 0.1e-9, REPLICA_RUN_A, REPLICA_PARKED_A)
    synthetic.write_wrdata(folder / "replica.txt", t, [replica])


# ------------------------------------------------------------------------------
# Lane
# ------------------------------------------------------------------------------
# Far-end levels are 60 mV times the bit plus -15 mV times the bit before, so
# the inner eye is 2 x (60 - 15) = 90 mV over a flat top wider than 0.40 UI.
# Bit k reaches the far end at DATA_START + (latency + 0.45 + k) UI, and the
# bench draws 5 mA from the IP supply throughout.

MAIN = 0.060
POST = -0.015
SUPPLY_A = 5e-3

# Channel latencies of the step's half-way point: the project's channel and
# the held-out stripline of tests/cases
PROJECT_CHANNEL_S = 0.545e-9
STRIPLINE_S = 2.539e-9


def lane_case(folder, latency, sent_at_far_end=SENT, channel_s=PROJECT_CHANNEL_S, edge_ui=0.45,
              **ramp):
    stop = lane.deck_stop("lane", channel_s)
    first_bit_at = lane.DATA_START + (latency + edge_ui) * UI
    t, v = synthetic.far_end(sent_at_far_end, first_bit_at, UI, MAIN, POST, 20e-12, stop)
    synthetic.write_wrdata(folder / "far.txt", t, [v / 2, -v / 2])
    write_supply(folder, t, np.full(t.size, SUPPLY_A),
                 lane.DATA_START + (lane.PREAMBLE - 2) * UI, **ramp)
    return stop


def first_compared_at_far_end(latency):
    return lane.DATA_START + (latency + 0.45 + lane.PREAMBLE) * UI


@pytest.mark.parametrize("latency", [10, 13, 21])
def test_lane_known_latency_and_eye(tmp_path, latency):
    stop = lane_case(tmp_path, latency)
    figures = lane.analyse_lane(environment(tmp_path), SENT, stop)
    assert figures["prbs_errors"] == 0
    assert figures["prbs_bits"] == 127
    assert figures["alignment_bits"] == -latency
    assert figures["far_eye_mv"] == pytest.approx(2 * (MAIN + POST) * 1e3, abs=0.05)
    assert figures["energy_pj_bit"] == pytest.approx(VDD * SUPPLY_A * UI * 1e12, rel=1e-4)
    assert figures["supply_bounce_mv"] == pytest.approx(2e3 * (VDD_RING + VSS_RING), rel=1e-3)
    assert figures["vdd_bounce_mv"] == pytest.approx(2e3 * VDD_RING, rel=1e-3)
    assert figures["vss_bounce_mv"] == pytest.approx(2e3 * VSS_RING, rel=1e-3)
    assert figures["decap_charge_pct"] == pytest.approx(0.0, abs=1e-9)
    assert figures["replica_ua"] == pytest.approx(REPLICA_PARKED_A * 1e6, rel=1e-6)


def test_lane_missing_replica_file_fails(tmp_path):
    stop = lane_case(tmp_path, 10)
    (tmp_path / "replica.txt").unlink()
    with pytest.raises(txmeas.MeasureError):
        lane.analyse_lane(environment(tmp_path), SENT, stop)


# The deck's tail serves the longest latency that the channel's own allows at
# any bit phase and no more: bit edges 0.79 UI after a UI of the data start put
# the bit phase at 0.99, the latest that the analysis slices from.
@pytest.mark.parametrize("channel_s, longest", [(PROJECT_CHANNEL_S, 22), (STRIPLINE_S, 54)])
def test_lane_tail_holds_the_longest_latency(tmp_path, channel_s, longest):
    assert lane.longest_lane_latency(channel_s) == longest
    for edge_ui in (0.45, 0.79):
        stop = lane_case(tmp_path, longest, channel_s=channel_s, edge_ui=edge_ui)
        figures = lane.analyse_lane(environment(tmp_path), SENT, stop)
        assert figures["prbs_errors"] == 0
        assert figures["alignment_bits"] == -longest
        assert figures["far_eye_mv"] == pytest.approx(2 * (MAIN + POST) * 1e3, abs=0.05)


@pytest.mark.parametrize("channel_s, longest", [(PROJECT_CHANNEL_S, 22), (STRIPLINE_S, 54)])
def test_lane_tail_is_one_bit_short_past_the_longest_latency(tmp_path, channel_s, longest):
    stop = lane_case(tmp_path, longest + 1, channel_s=channel_s, edge_ui=0.79)
    figures = lane.analyse_lane(environment(tmp_path), SENT, stop)
    assert figures["prbs_bits"] == 126
    assert figures["prbs_errors"] == 0


def test_lane_short_stream_lowers_the_bit_count(tmp_path):
    # The deck slices floor(141.7 + 25 - 0.45) = 166 bits and latency 12
    # needs 16 + 12 + 127 of them. A far end that stops 20 UI early leaves
    # 146 bits, of which 118 can be compared.
    stop = lane_case(tmp_path, 12)
    figures = lane.analyse_lane(environment(tmp_path), SENT, stop - 20 * UI)
    assert figures["prbs_bits"] == 118
    assert figures["prbs_errors"] == 0


def test_lane_deck_needs_the_channel_latency():
    with pytest.raises(lane.BenchError):
        lane.deck_stop("lane")
    with pytest.raises(lane.BenchError):
        lane.deck_stop("lane", 0.0)
    assert lane.deck_stop("lane", STRIPLINE_S) > lane.deck_stop("lane", PROJECT_CHANNEL_S)


def energy_window_start():
    return lane.DATA_START + lane.ENERGY_FROM_WORD * lane.WORD


def test_lane_tail_also_holds_the_energy_window():
    # 19 words of stream and 12.5 UI of pipeline after the last, 152 + 12.5 -
    # 143 = 21.5 UI, on a channel too short to need more for the latency
    assert lane.tail_ui("lane", 0.05e-9) == 22
    assert lane.tail_ui("lane", PROJECT_CHANNEL_S) == 25
    assert lane.deck_stop("lane", PROJECT_CHANNEL_S) == pytest.approx(lane.DATA_START + 168 * UI)


def test_lane_energy_over_whole_words(tmp_path):
    # 5 mA plus a triangle of 40 mA and 2 UI at the middle of every word from
    # the launch of the first compared bit on, each pulse 2.5 pC, so a window
    # of 127 UI would read 16 pulses over 127 bits and the whole-word window
    # 16 over 128
    latency = 12
    stop = lane_case(tmp_path, latency)
    t, _ = txmeas.read_wrdata(tmp_path / "supply.txt", 4)
    start = energy_window_start()
    into_word = np.mod(t - start, lane.WORD)
    triangle = np.clip(1.0 - np.abs(into_word - 4 * UI) / UI, 0.0, 1.0)
    current = SUPPLY_A + 40e-3 * triangle * (t >= start)
    write_supply(tmp_path, t, current, lane.DATA_START)
    figures = lane.analyse_lane(environment(tmp_path), SENT, stop)
    expected = VDD * (SUPPLY_A + 40e-3 / 8) * UI * 1e12
    assert figures["energy_pj_bit"] == pytest.approx(expected, rel=2e-3)


# The serializer launches the sent bits from DATA_START on and then repeats
# its last word. 5 mA flows while the last 16 sent words are launched, and
# 20 mA before and after, so only a window placed in launch time over them
# reads 5 mA. At latency 20 a window from the far-end arrival of the first
# compared bit would take 12.45 UI of 20 mA.
@pytest.mark.parametrize("latency", [12, 20])
def test_lane_energy_window_in_launch_time(tmp_path, latency):
    stop = lane_case(tmp_path, latency)
    t, _ = txmeas.read_wrdata(tmp_path / "supply.txt", 4)
    start = energy_window_start()
    end = lane.DATA_START + lane.WORDS * lane.WORD
    assert end == pytest.approx(start + lane.ENERGY_WORDS * lane.WORD)
    assert start > lane.DATA_START + lane.PIPELINE_UI * UI
    assert end + lane.PIPELINE_UI * UI <= stop
    current = np.where((t >= start) & (t < end), SUPPLY_A, 20e-3)
    write_supply(tmp_path, t, current, lane.DATA_START)
    figures = lane.analyse_lane(environment(tmp_path), SENT, stop)
    assert figures["energy_pj_bit"] == pytest.approx(VDD * SUPPLY_A * UI * 1e12, rel=2e-3)


@pytest.mark.parametrize("cscale", [1.0, 0.8])
def test_lane_decap_charge_known_answer(tmp_path, cscale):
    # the decap gains 10 mV over the energy window of 16 words, 2 pC at 200 pF,
    # against 5 mA for 8 ns, 40 pC
    latency = 12
    start = energy_window_start()
    stop = lane_case(tmp_path, latency, ramp_v=10e-3, ramp_from=start,
                     ramp_to=start + lane.ENERGY_WORDS * lane.WORD)
    figures = lane.analyse_lane(environment(tmp_path, cscale), SENT, stop)
    gained = lane.DECAP_FARAD * cscale * 10e-3
    drawn = SUPPLY_A * lane.ENERGY_WORDS * lane.WORD
    assert figures["decap_charge_pct"] == pytest.approx(100 * gained / drawn, rel=2e-3)
    assert figures["decap_charge_pct"] == pytest.approx(5.0 * cscale, rel=2e-3)


def test_lane_decap_charge_sign():
    t = np.linspace(0, 10e-9, 1001)
    drawn = np.full(t.size, 5e-3)
    falling = 0.70 - 1e-3 * t / 10e-9
    rising = 0.70 + 1e-3 * t / 10e-9
    assert lane.decap_charge_pct(t, drawn, rising, 200e-12, 0.0, 10e-9) == pytest.approx(0.4)
    assert lane.decap_charge_pct(t, drawn, falling, 200e-12, 0.0, 10e-9) == pytest.approx(-0.4)
    with pytest.raises(lane.BenchError):
        lane.decap_charge_pct(t, -drawn, rising, 200e-12, 0.0, 10e-9)


def test_lane_bounce_counts_a_spike_inside_the_compared_bits(tmp_path):
    latency = 12
    stop = lane_case(tmp_path, latency)
    t, _ = txmeas.read_wrdata(tmp_path / "supply.txt", 4)
    write_supply(tmp_path, t, np.full(t.size, SUPPLY_A), first_compared_at_far_end(latency))
    figures = lane.analyse_lane(environment(tmp_path), SENT, stop)
    # the spike pulls the rails 100 mV together from their ringing
    assert figures["supply_bounce_mv"] > 200.0
    assert figures["vdd_bounce_mv"] > 100.0
    assert figures["vss_bounce_mv"] > 100.0


def test_lane_garbled_supply_file_fails(tmp_path):
    stop = lane_case(tmp_path, 10)
    path = tmp_path / "supply.txt"
    lines = path.read_text().splitlines()
    lines[2000] = lines[2000].replace("e-", "x-", 1)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(txmeas.MeasureError):
        lane.analyse_lane(environment(tmp_path), SENT, stop)


def test_lane_missing_supply_file_fails(tmp_path):
    stop = lane_case(tmp_path, 10)
    (tmp_path / "supply.txt").unlink()
    with pytest.raises(txmeas.MeasureError):
        lane.analyse_lane(environment(tmp_path), SENT, stop)


def test_lane_planted_bit_error(tmp_path):
    received = SENT.copy()
    received[60] ^= 1
    stop = lane_case(tmp_path, 10, received)
    figures = lane.analyse_lane(environment(tmp_path), SENT, stop)
    assert figures["prbs_errors"] == 1
    assert figures["alignment_bits"] == -10
    # the flipped one arrives as a zero after a zero, level -45 mV, which is
    # also the highest zero, so the eye closes to exactly nothing
    assert figures["far_eye_mv"] == pytest.approx(0.0, abs=0.05)


def test_lane_missing_far_end_fails(tmp_path):
    stop = lane_case(tmp_path, 10)
    (tmp_path / "far.txt").unlink()
    with pytest.raises(txmeas.MeasureError):
        lane.analyse_lane(environment(tmp_path), SENT, stop)


def test_lane_silent_far_end_fails(tmp_path):
    stop = lane_case(tmp_path, 10)
    t = synthetic.grid(stop)
    synthetic.write_wrdata(tmp_path / "far.txt", t, [np.zeros(t.size), np.zeros(t.size)])
    with pytest.raises(lane.BenchError):
        lane.analyse_lane(environment(tmp_path), SENT, stop)


# ------------------------------------------------------------------------------
# Loopback
# ------------------------------------------------------------------------------
# ck2g rises 100 ps after DATA_START and every word after. The capture flops
# (QN) change 40 ps after each edge. The route carries the stream from
# DATA_START, and sampler k fires (ckf falls) at its bit centre plus
# FIRING[k]. Sampler outputs change a fixed time before their re-latch clock,
# and each word bit a fixed time before ck2g.

LOOPBACK_STOP = 13.5e-9
CK2G_FIRST = lane.DATA_START + 100e-12
LATENCY = 16
RELATCH_AT = (lane.DATA_START + 300e-12, lane.DATA_START + 425e-12)       # c3, c1
WORD_SETUP = (100e-12, 100e-12, 70e-12, 100e-12, 100e-12, 450e-12, 100e-12, 100e-12)
PADS = (0.36, 0.34)
LOOPBACK_SUPPLY_A = 7e-3


def loopback_case(folder, firing, output_setup, flips=(), stop=LOOPBACK_STOP,
                  ck2g_first=CK2G_FIRST, latency=LATENCY):
    t = synthetic.grid(stop)
    ck2g = synthetic.periodic(t, ck2g_first, lane.WORD, VDD)

    # capture flops
    count = int((stop - ck2g_first) / lane.WORD) + 1
    words = synthetic.words_stream(SENT, latency, count)
    for word, bit in flips:
        words[word, bit] ^= 1
    changes = [ck2g_first + n * lane.WORD + 40e-12 for n in range(count)]
    flops = [synthetic.stepped(t, changes, [VDD] + [VDD * (1 - b) for b in words[:, j]], 10e-12)
             for j in range(8)]
    synthetic.write_wrdata(folder / "ck2g.txt", t, [ck2g])
    synthetic.write_wrdata(folder / "lb.txt", t, flops)

    # route and sampler clocks
    bits = list(SENT)
    route = synthetic.stepped(t, [lane.DATA_START + k * UI for k in range(len(bits))],
                              [0.0] + [VDD * b for b in bits], 10e-12)
    firing_waves = []
    for k in range(4):
        fall = lane.DATA_START + (k + 0.5) * UI + firing[k]
        firing_waves.append(synthetic.periodic(t, fall - lane.PERIOD / 2, lane.PERIOD, VDD))

    # sampler outputs toggle each cycle ahead of their re-latch clock
    relatch = [synthetic.periodic(t, start, lane.PERIOD, VDD) for start in RELATCH_AT]
    outputs = []
    for k in range(4):
        clock = RELATCH_AT[lane.RELATCH_CLOCK[k]]
        toggles = np.arange(clock - output_setup[k], stop, lane.PERIOD)
        outputs.append(synthetic.stepped(t, list(toggles),
                                         [VDD * (n % 2) for n in range(len(toggles) + 1)], 10e-12))

    # word bits toggle each word ahead of ck2g
    word_waves = []
    for j in range(8):
        toggles = np.arange(ck2g_first - WORD_SETUP[j], stop, lane.WORD)
        word_waves.append(synthetic.stepped(t, list(toggles),
                                            [VDD * (n % 2) for n in range(len(toggles) + 1)], 10e-12))

    columns = [route, ck2g] + firing_waves + outputs + relatch + word_waves
    assert len(columns) == len(lane.LOOPBACK_PROBES)
    synthetic.write_wrdata(folder / "lbtiming.txt", t, columns)
    synthetic.write_wrdata(folder / "pads.txt", t, [np.full(t.size, PADS[0]), np.full(t.size, PADS[1])])
    write_supply(folder, t, np.full(t.size, LOOPBACK_SUPPLY_A),
                 lane.DATA_START + (lane.PREAMBLE - 2) * UI)


# Worst sampling offset and worst re-latch margins in both orders: the largest
# offset is early in one case and late in the other, and the smallest setup and
# hold sit on different samplers.
CASES = {
    "early": ((3e-12, -7e-12, 5e-12, -2e-12), (60e-12, 200e-12, 90e-12, 30e-12),
              -7 / 62.5, 30.0, 50.0),
    "late":  ((-3e-12, 2e-12, 7e-12, -5e-12), (220e-12, 80e-12, 40e-12, 150e-12),
              7 / 62.5, 40.0, 30.0),
}


@pytest.mark.parametrize("case", sorted(CASES))
def test_loopback_known_figures(tmp_path, case):
    firing, output_setup, offset, setup_ps, hold_ps = CASES[case]
    loopback_case(tmp_path, firing, output_setup)
    figures = lane.analyse_loopback(environment(tmp_path), SENT)
    assert figures["prbs_errors"] == 0
    assert figures["alignment_bits"] == -LATENCY
    for k in range(4):
        assert figures[f"clock_offset_ui_{k}"] == pytest.approx(firing[k] / UI, abs=2e-4)
    assert max((figures[f"clock_offset_ui_{k}"] for k in range(4)), key=abs) == pytest.approx(
        offset, abs=2e-4)
    assert figures["lbdes_setup_ps"] == pytest.approx(setup_ps, abs=0.01)
    assert figures["lbdes_hold_ps"] == pytest.approx(hold_ps, abs=0.01)
    assert figures["word_setup_ps"] == pytest.approx(70.0, abs=0.01)
    assert figures["word_hold_ps"] == pytest.approx(50.0, abs=0.01)
    assert figures["prbs_bits"] == 127
    assert figures["supply_ma"] == pytest.approx(7.0)
    assert "pad_p_v" not in figures
    assert figures["replica_ua"] == pytest.approx(REPLICA_PARKED_A * 1e6, rel=1e-6)
    assert figures["supply_bounce_mv"] == pytest.approx(2e3 * (VDD_RING + VSS_RING), rel=1e-3)
    assert figures["vdd_bounce_mv"] == pytest.approx(2e3 * VDD_RING, rel=1e-3)
    assert figures["vss_bounce_mv"] == pytest.approx(2e3 * VSS_RING, rel=1e-3)


@pytest.mark.parametrize("inside", [True, False])
def test_loopback_bounce_window_ends_at_the_last_capture(tmp_path, inside):
    # a spike just before or just after the ck2g edge that captures the last
    # compared bit (latency 16: received bits 32 to 158, the last in word 19)
    firing, output_setup, _, _, _ = CASES["early"]
    loopback_case(tmp_path, firing, output_setup)
    t, _ = txmeas.read_wrdata(tmp_path / "supply.txt", 4)
    last_capture = CK2G_FIRST + 19 * lane.WORD
    when = last_capture - 20e-12 if inside else last_capture + 20e-12
    write_supply(tmp_path, t, np.full(t.size, LOOPBACK_SUPPLY_A), when)
    figures = lane.analyse_loopback(environment(tmp_path), SENT)
    if inside:
        assert figures["supply_bounce_mv"] > 200.0
    else:
        assert figures["supply_bounce_mv"] == pytest.approx(2e3 * (VDD_RING + VSS_RING), rel=1e-3)


def test_loopback_deck_tail_holds_the_longest_latency(tmp_path):
    # the deck's own stop and ck2g at the latest phase after the data start:
    # the 22 words that hold the measured 27-bit latency serve up to 33 bits
    stop = lane.deck_stop("loopback")
    firing, output_setup, _, _, _ = CASES["early"]
    loopback_case(tmp_path, firing, output_setup, stop=stop,
                  ck2g_first=lane.DATA_START + lane.WORD - 1e-12, latency=33)
    figures = lane.analyse_loopback(environment(tmp_path), SENT)
    assert figures["prbs_errors"] == 0
    assert figures["alignment_bits"] == -33


def test_loopback_deck_tail_is_one_bit_short_past_the_longest_latency(tmp_path):
    stop = lane.deck_stop("loopback")
    firing, output_setup, _, _, _ = CASES["early"]
    loopback_case(tmp_path, firing, output_setup, stop=stop,
                  ck2g_first=lane.DATA_START + lane.WORD - 1e-12, latency=34)
    figures = lane.analyse_loopback(environment(tmp_path), SENT)
    assert figures["prbs_bits"] == 126
    assert figures["prbs_errors"] == 0


def test_loopback_short_stream_lowers_the_bit_count(tmp_path):
    # three words fewer captured than the compared bits need
    firing, output_setup, _, _, _ = CASES["early"]
    loopback_case(tmp_path, firing, output_setup, stop=CK2G_FIRST + 17 * lane.WORD)
    figures = lane.analyse_loopback(environment(tmp_path), SENT)
    assert figures["prbs_bits"] < 127
    assert figures["prbs_bits"] == 17 * 8 - lane.PREAMBLE - LATENCY


def test_loopback_pads_and_current_with_the_driver_on(tmp_path):
    firing, output_setup, _, _, _ = CASES["early"]
    loopback_case(tmp_path, firing, output_setup)
    env = environment(tmp_path)
    env["driver_on"] = 1
    figures = lane.analyse_loopback(env, SENT)
    assert figures["pad_p_v"] == pytest.approx(PADS[0])
    assert figures["pad_n_v"] == pytest.approx(PADS[1])
    assert figures["pad_diff_mv"] == pytest.approx(20.0)
    assert figures["supply_ma"] == pytest.approx(7.0)


# R39: with clock offsets of +3, -7, +5 and -2 ps and an 11.73 ps aperture the
# sampling instants are 14.73, 4.73, 16.73 and 9.73 ps, the worst 0.268 UI,
# where the pick before the aperture printed 0.076 UI. The mirror case must
# give -0.268 UI.
@pytest.mark.parametrize("firing, aperture_s, worst", [
    ((3e-12, -7e-12, 5e-12, -2e-12), 11.73e-12, 0.2677),
    ((-3e-12, 7e-12, -5e-12, 2e-12), -11.73e-12, -0.2677),
])
def test_loopback_worst_sampler_after_the_aperture(tmp_path, firing, aperture_s, worst):
    loopback_case(tmp_path, firing, CASES["early"][1])
    figures = lane.with_aperture(lane.analyse_loopback(environment(tmp_path), SENT), aperture_s)
    assert figures["sample_offset_ui"] == pytest.approx(worst, abs=5e-4)
    instants = [(firing[k] + aperture_s) / UI for k in range(4)]
    for k in range(4):
        assert figures[f"sample_offset_ui_{k}"] == pytest.approx(instants[k], abs=2e-4)


def test_loopback_timing_alone(tmp_path):
    firing, output_setup, offset, setup_ps, hold_ps = CASES["early"]
    loopback_case(tmp_path, firing, output_setup)
    figures = lane.loopback_timing(environment(tmp_path))
    assert figures["clock_offset_ui_1"] == pytest.approx(offset, abs=2e-4)
    assert (figures["lbdes_setup_ps"], figures["lbdes_hold_ps"]) == (
        pytest.approx(setup_ps, abs=0.01), pytest.approx(hold_ps, abs=0.01))


def test_loopback_planted_bit_error(tmp_path):
    firing, output_setup, _, _, _ = CASES["early"]
    loopback_case(tmp_path, firing, output_setup, flips=[(10, 3)])
    figures = lane.analyse_loopback(environment(tmp_path), SENT)
    assert figures["prbs_errors"] == 1


def test_loopback_garbled_timing_file_fails(tmp_path):
    firing, output_setup, _, _, _ = CASES["early"]
    loopback_case(tmp_path, firing, output_setup)
    path = tmp_path / "lbtiming.txt"
    lines = path.read_text().splitlines()
    lines[100] = " ".join(lines[100].split()[:-1])
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(txmeas.MeasureError):
        lane.loopback_timing(environment(tmp_path))
