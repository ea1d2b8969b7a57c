# ------------------------------------------------------------------------------
# test_ring.py      ring oscillator frequency measurement tests
# ------------------------------------------------------------------------------

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import ring  # noqa: E402
import txmeas  # noqa: E402

VDD = 0.7
STEP = 0.5e-12
STOP = 4e-9


# ------------------------------------------------------------------------------
# Synthetic waveforms
# ------------------------------------------------------------------------------

def pulses(period, duty=0.5, edge=10e-12, delay=37e-12, stop=STOP):
    """Rail-to-rail pulse train with linear edges, first rise at delay."""
    t = np.arange(0.0, stop, STEP)
    phase = np.mod(t - delay, period)
    high = duty * period
    v = np.where(phase < edge, phase / edge,
                 np.where(phase < high, 1.0,
                          np.where(phase < high + edge, 1.0 - (phase - high) / edge, 0.0)))
    return t, VDD * v


def write_wrdata(path, t, v):
    path.write_text("".join(f"{a:.15e} {b:.15e}\n" for a, b in zip(t, v)))


# ------------------------------------------------------------------------------
# Frequency
# ------------------------------------------------------------------------------

def test_known_period():
    t, v = pulses(200e-12)
    assert ring.frequency(t, v, VDD / 2) == pytest.approx(5e9, rel=1e-3)


def test_factor_of_two_shows():
    t, v = pulses(100e-12)
    hertz = ring.frequency(t, v, VDD / 2)
    assert hertz == pytest.approx(10e9, rel=1e-3)
    assert hertz != pytest.approx(5e9, rel=0.5)


def test_uneven_duty_counts_whole_periods():
    # A measure taken from every edge would read twice the frequency here.
    t, v = pulses(250e-12, duty=0.3)
    assert ring.frequency(t, v, VDD / 2) == pytest.approx(4e9, rel=1e-3)


def test_sine_at_mid_rail():
    t = np.arange(0.0, STOP, STEP)
    v = VDD / 2 + 0.3 * np.sin(2 * np.pi * 3.3e9 * t + 0.4)
    assert ring.frequency(t, v, VDD / 2) == pytest.approx(3.3e9, rel=1e-3)


def test_start_up_is_skipped():
    # Three long start-up periods followed by a steady 5 GHz train.
    t, v = pulses(200e-12)
    start_t, start_v = pulses(400e-12, stop=1.2e-9)
    shifted = t + 1.2e-9
    t = np.concatenate([start_t, shifted[shifted < STOP + 1.2e-9]])
    v = np.concatenate([start_v, v[: t.size - start_t.size]])
    assert ring.frequency(t, v, VDD / 2) == pytest.approx(5e9, rel=1e-3)


def test_flat_waveform_fails():
    t = np.arange(0.0, STOP, STEP)
    with pytest.raises(ring.BenchError):
        ring.frequency(t, np.full(t.size, VDD / 2 + 0.01), VDD / 2)
    with pytest.raises(ring.BenchError):
        ring.frequency(t, np.zeros(t.size), VDD / 2)


def test_too_few_periods_fail():
    t, v = pulses(1e-9)
    with pytest.raises(ring.BenchError):
        ring.frequency(t, v, VDD / 2)


def test_unsteady_periods_fail():
    t = np.arange(0.0, STOP, STEP)
    v = VDD / 2 + 0.3 * np.sin(2 * np.pi * (2e9 * t + 0.5e18 * t ** 2))
    with pytest.raises(ring.BenchError):
        ring.frequency(t, v, VDD / 2)


def test_empty_and_mismatched_traces_fail():
    with pytest.raises(ring.BenchError):
        ring.frequency(np.array([]), np.array([]), VDD / 2)
    with pytest.raises(ring.BenchError):
        ring.frequency(np.arange(10.0), np.arange(9.0), VDD / 2)


# ------------------------------------------------------------------------------
# Waveform files
# ------------------------------------------------------------------------------

def test_file_round_trip(tmp_path):
    t, v = pulses(200e-12)
    write_wrdata(tmp_path / "ring.txt", t, v)
    t, (v,) = txmeas.read_wrdata(tmp_path / "ring.txt", 1)
    assert ring.frequency(t, v, VDD / 2) == pytest.approx(5e9, rel=1e-3)


def test_missing_file_fails(tmp_path):
    with pytest.raises(txmeas.MeasureError):
        txmeas.read_wrdata(tmp_path / "ring.txt", 1)


def test_garbled_file_fails():
    with pytest.raises(txmeas.MeasureError):
        txmeas.read_wrdata(ROOT / "tests" / "cases" / "ring_garbled.txt", 1)


# ------------------------------------------------------------------------------
# Slower corner
# ------------------------------------------------------------------------------

def test_slower_in_both_orders():
    assert ring.slower({"ss": 3.5e9, "ss_cold": 4.1e9}) == "ss"
    assert ring.slower({"ss": 4.1e9, "ss_cold": 3.5e9}) == "ss_cold"
    assert ring.slower({"ss_cold": 3.5e9, "ss": 4.1e9}) == "ss_cold"
    assert ring.slower({"ss_cold": 4.1e9, "ss": 3.5e9}) == "ss"


def test_slower_refuses_bad_figures():
    with pytest.raises(ring.BenchError):
        ring.slower({})
    with pytest.raises(ring.BenchError):
        ring.slower({"ss": float("nan"), "ss_cold": 4e9})
    with pytest.raises(ring.BenchError):
        ring.slower({"ss": 0.0, "ss_cold": 4e9})


# ------------------------------------------------------------------------------
# Corner and deck
# ------------------------------------------------------------------------------

def test_unknown_kit_process_fails():
    with pytest.raises(ring.BenchError):
        ring.deck("nokit", 0.7, 25, 1.0, 1.0, 1.0)


def test_deck_takes_the_corner():
    text = ring.deck("ss", 0.665, -40, 1.2, 1.2, 2.0)
    assert "7nm_SS.pm" in text
    assert ".temp -40" in text
    assert ".param vdd=0.665 rscale=1.2 cscale=1.2 wl=2.0" in text
    placed = [line for line in text.splitlines()
              if line.startswith("X") and line.endswith(" INVx1_ASAP7_75t_R")]
    assert len(placed) == ring.STAGES * (1 + ring.EXTRA_LOADS)


def test_environment_corner(monkeypatch):
    for key in ring.ENVIRONMENT:
        monkeypatch.delenv(key, raising=False)
    assert ring.from_environment() is None
    values = {"SIGNOFF_PROCESS": "ff", "SIGNOFF_VDD": "0.665", "SIGNOFF_TEMP": "125",
              "SIGNOFF_RSCALE": "0.8", "SIGNOFF_CSCALE": "0.8", "SIGNOFF_WL": "1"}
    for key, value in values.items():
        monkeypatch.setenv(key, value)
    assert ring.from_environment() == ("ff", 0.665, 125.0, 0.8, 0.8, 1.0)


def test_partial_environment_fails(monkeypatch):
    for key in ring.ENVIRONMENT:
        monkeypatch.delenv(key, raising=False)
    monkeypatch.setenv("SIGNOFF_PROCESS", "ss")
    monkeypatch.setenv("SIGNOFF_TEMP", "-40")
    with pytest.raises(ring.BenchError):
        ring.from_environment()
    for key in ring.ENVIRONMENT:
        monkeypatch.setenv(key, "1")
    monkeypatch.setenv("SIGNOFF_VDD", "high")
    with pytest.raises(ring.BenchError):
        ring.from_environment()


# ------------------------------------------------------------------------------
# Crossed corners
# ------------------------------------------------------------------------------

import crossed  # noqa: E402


def test_crossing_header():
    text = crossed.header("ss_cold")
    assert "7nm_SS.pm" in text
    assert ".temp -40" in text
    for line in (".param vdd=0.665", ".param rscale=1.2", ".param cscale=1.2", ".param wl=1"):
        assert line in text.splitlines()
    text = crossed.header("ff_hot_low")
    assert "7nm_FF.pm" in text and ".temp 125" in text and ".param vdd=0.665" in text


def test_crossing_is_never_named_as_a_locked_corner(tmp_path):
    for name in crossed.CROSSINGS:
        env = crossed.environment("ring", name, str(tmp_path), str(tmp_path))
        assert env["SIGNOFF_CORNER"] == name
        assert env["SIGNOFF_CORNER"] not in ("tt", "ss", "ff")
        assert float(env["SIGNOFF_TEMP"]) == crossed.CROSSINGS[name][2]


def test_unready_bench_is_refused(tmp_path, monkeypatch):
    source = tmp_path / "benches" / "partial.py"
    source.parent.mkdir()
    source.write_text('os.environ["SIGNOFF_PROCESS"]\nos.environ["SIGNOFF_TEMP"]\n')
    monkeypatch.setattr(crossed, "ROOT", str(tmp_path))
    monkeypatch.setitem(crossed.BENCHES, "partial",
                        {"command": "python3 benches/partial.py", "cells": [], "minutes": 1})
    assert "SIGNOFF_VDD" in crossed.readiness("partial")
    source.unlink()
    assert "does not exist" in crossed.readiness("partial")


def test_logged_temperature_is_found(tmp_path):
    text = (ROOT / "tests" / "cases" / "ring_crossed_run.log").read_text()
    (tmp_path / "ring.log").write_text(text)
    assert crossed.temperatures(str(tmp_path)) == [125.0]
    (tmp_path / "other.log").write_text(text.replace("125.000000", "-40.000000"))
    assert crossed.temperatures(str(tmp_path)) == [-40.0, 125.0]


def test_printed_figures_are_read():
    values = crossed.figures("# comment\nring_frequency_ghz = 4.1144\nserial_order = d3 d0\n"
                             "ring bench failed: x = y\n")
    assert values["ring_frequency_ghz"] == pytest.approx(4.1144)
    assert values["serial_order"] == "d3 d0"
    assert "ring" not in values


def test_deck_at_another_corner_is_found(tmp_path):
    (tmp_path / "header.spice").write_text(crossed.header("tt_rc_high"))
    (tmp_path / "good.sp").write_text("* deck\n.include /x/header.spice\n.end\n")
    (tmp_path / "own.cir").write_text("* deck\n.param vdd=0.7 rscale=1.2 cscale=1.2\n.end\n")
    assert crossed.stray_decks(str(tmp_path), "tt_rc_high") == []
    (tmp_path / "locked.sp").write_text("* deck\n.param vdd=0.7 rscale=1.0 cscale=1.0\n.end\n")
    assert crossed.stray_decks(str(tmp_path), "tt_rc_high") == ["locked.sp"]
    assert crossed.stray_decks(str(tmp_path), "tt_rc_low") == ["locked.sp", "own.cir"]
