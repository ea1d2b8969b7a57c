# ------------------------------------------------------------------------------
# test_lane.py      lane bench stimulus, compare and counting
# ------------------------------------------------------------------------------

import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))

import lane  # noqa: E402
import txmeas  # noqa: E402

# ------------------------------------------------------------------------------
# Word mapping
# ------------------------------------------------------------------------------


def test_word_bits_follow_serial_order():
    bits = [0, 1, 0, 0, 0, 0, 0, 0,
            0, 0, 0, 0, 1, 0, 0, 0]
    words = lane.word_bits(bits)
    assert len(words) == 2
    assert words[0] == [1, 0, 0, 0, 0, 0, 0, 0]   # serial 1 leaves from d0
    assert words[1] == [0, 0, 0, 0, 0, 0, 0, 1]   # serial 4 leaves from d7


def test_word_bits_round_trip():
    bits = txmeas.prbs7(64)
    words = lane.word_bits(bits)
    back = [words[w][lane.SERIAL_ORDER[p]] for w in range(8) for p in range(8)]
    assert back == list(bits)


def test_pwl_edges():
    text = lane.pwl([1, 1, 0], 1e-9, 0.5e-9, 0.7)
    values = [float(x) for x in text.split()]
    times, levels = values[0::2], values[1::2]
    assert levels[0] == 0.0
    assert times[1] == pytest.approx(1e-9) and levels[1] == 0.0
    assert times[2] == pytest.approx(1e-9 + lane.EDGE) and levels[2] == pytest.approx(0.7)
    assert times[3] == pytest.approx(2e-9) and levels[3] == pytest.approx(0.7)
    assert levels[4] == 0.0
    assert all(b > a for a, b in zip(times, times[1:]))


# ------------------------------------------------------------------------------
# Stream compare
# ------------------------------------------------------------------------------

SENT = txmeas.prbs7(160)


def test_compare_known_delay():
    received = np.concatenate([np.zeros(5, dtype=np.uint8), SENT[:155]])
    errors, first, offset = lane.compare_stream(SENT, received)
    assert offset == -5
    assert errors == 0
    assert first == lane.PREAMBLE


def test_compare_counts_flipped_bits():
    received = SENT[3:155].copy()
    for index in (30, 60, 90):
        received[index] ^= 1
    errors, first, offset = lane.compare_stream(SENT, received)
    assert offset == 3
    assert errors == 3


def test_compare_ignores_errors_in_preamble():
    received = SENT[:155].copy()
    received[2] ^= 1
    errors, _, _ = lane.compare_stream(SENT, received)
    assert errors == 0


def test_compare_rejects_inverted_stream():
    with pytest.raises(lane.BenchError):
        lane.compare_stream(SENT, 1 - SENT[:155])


def test_compare_rejects_short_stream():
    with pytest.raises(lane.BenchError):
        lane.compare_stream(SENT, SENT[:100])


# ------------------------------------------------------------------------------
# Instance count
# ------------------------------------------------------------------------------


def test_instance_count(tmp_path):
    netlist = tmp_path / "cells.sp"
    netlist.write_text(
        ".subckt leaf a b vdd vss\n"
        "Nn1 b a vss vss nmos_rvt l=20n nfin=2 m=8\n"
        "C1 b vss 0.15f\n"
        ".ends\n"
        ".subckt tx_top a b vdd vss\n"
        "X1 a m vdd vss leaf\n"
        "X2 m b vdd vss\n+ leaf\n"
        "R1 a b 1k\n"
        ".ends\n")
    assert lane.instance_count([str(netlist)]) == 5


def test_instance_count_missing_cell(tmp_path):
    netlist = tmp_path / "cells.sp"
    netlist.write_text(".subckt tx_top a b\nX1 a b nowhere\n.ends\n")
    with pytest.raises(lane.BenchError):
        lane.instance_count([str(netlist)])
