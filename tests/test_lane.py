# ------------------------------------------------------------------------------
# test_lane.py      lane bench stimulus, compare and counting
# ------------------------------------------------------------------------------

import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))

import lane  # noqa: E402
import spicerun  # noqa: E402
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


# ------------------------------------------------------------------------------
# Loopback levels
# ------------------------------------------------------------------------------


def test_loopback_levels_from_files(tmp_path):
    t = np.linspace(0, 10e-9, 1001)
    with open(tmp_path / "pads.txt", "w") as handle:
        for time in t:
            handle.write(f" {time:.6e}  0.3600 {time:.6e}  0.3400\n")
    with open(tmp_path / "supply.txt", "w") as handle:
        for time in t:
            handle.write(f" {time:.6e}  -7.0e-3 {time:.6e}  0.69 {time:.6e}  0.01"
                         f" {time:.6e}  0.01\n")
    write_replica(tmp_path, t, np.full(len(t), 1.5e-6))
    levels = lane.loopback_levels({"SIGNOFF_DIR": str(tmp_path)}, 2e-9, 8e-9)
    assert levels["pad_p_v"] == pytest.approx(0.36)
    assert levels["pad_n_v"] == pytest.approx(0.34)
    assert levels["pad_diff_mv"] == pytest.approx(20.0)
    assert levels["supply_ma"] == pytest.approx(7.0)
    assert levels["replica_ua"] == pytest.approx(1.5)


def write_replica(folder, t, current):
    (folder / "replica.txt").write_text("".join(f" {x:.6e} {i:.6e}\n" for x, i in zip(t, current)))


def test_replica_current_over_its_window(tmp_path):
    # 3.4 mA while the replica runs, 2 uA once parked at 5 ns
    t = np.linspace(0, 10e-9, 1001)
    write_replica(tmp_path, t, np.where(t < 5e-9, 3.4e-3, 2e-6))
    assert lane.replica_ua(str(tmp_path), 6e-9, 9e-9) == pytest.approx(2.0)
    assert lane.replica_ua(str(tmp_path), 1e-9, 4e-9) == pytest.approx(3400.0)
    assert lane.replica_ua(str(tmp_path), 3e-9, 7e-9) == pytest.approx(1701.0, rel=1e-2)


def test_replica_current_missing_or_garbled_file_fails(tmp_path):
    with pytest.raises(txmeas.MeasureError):
        lane.replica_ua(str(tmp_path), 2e-9, 8e-9)
    (tmp_path / "replica.txt").write_text(" 0.0 1e-6\n 1e-9 one\n")
    with pytest.raises(txmeas.MeasureError):
        lane.replica_ua(str(tmp_path), 0.0, 1e-9)


def test_loopback_levels_without_replica_file_fails(tmp_path):
    t = np.linspace(0, 10e-9, 101)
    (tmp_path / "pads.txt").write_text("".join(f" {x:.6e} 0.36 {x:.6e} 0.34\n" for x in t))
    (tmp_path / "supply.txt").write_text("".join(f" {x:.6e} -7.0e-3 {x:.6e} 0.69 {x:.6e} 0.01"
                                                 f" {x:.6e} 0.01\n" for x in t))
    with pytest.raises(txmeas.MeasureError):
        lane.loopback_levels({"SIGNOFF_DIR": str(tmp_path)}, 2e-9, 8e-9)


def test_loopback_levels_old_supply_file_fails(tmp_path):
    # a supply file of the current alone, as written before the supply network
    t = np.linspace(0, 10e-9, 101)
    (tmp_path / "pads.txt").write_text("".join(f" {x:.6e} 0.36 {x:.6e} 0.34\n" for x in t))
    (tmp_path / "supply.txt").write_text("".join(f" {x:.6e} -7.0e-3\n" for x in t))
    with pytest.raises(txmeas.MeasureError):
        lane.loopback_levels({"SIGNOFF_DIR": str(tmp_path)}, 2e-9, 8e-9)


def test_loopback_levels_missing_file_fails(tmp_path):
    with pytest.raises((txmeas.MeasureError, OSError)):
        lane.loopback_levels({"SIGNOFF_DIR": str(tmp_path)}, 2e-9, 8e-9)


def test_aperture_moves_the_sampling_instant_late():
    figures = lane.with_aperture({"sample_offset_ui": -0.1645, "prbs_errors": 0}, 11.73e-12)
    assert figures["clock_offset_ui"] == pytest.approx(-0.1645)
    assert figures["sample_offset_ui"] == pytest.approx(-0.1645 + 0.18768, abs=1e-4)
    assert figures["aperture_ps"] == pytest.approx(11.73)
    assert figures["prbs_errors"] == 0


def test_aperture_needs_the_clock_offset():
    with pytest.raises(KeyError):
        lane.with_aperture({"prbs_errors": 0}, 11.73e-12)


# ------------------------------------------------------------------------------
# Model step glue
# ------------------------------------------------------------------------------


def test_eye_agreement_known_answer():
    assert lane.eye_agreement_pct(90.0, 100.0) == pytest.approx(10.0)
    assert lane.eye_agreement_pct(110.0, 100.0) == pytest.approx(10.0)
    # taken against the transistor eye, so the two orders differ
    assert lane.eye_agreement_pct(100.0, 80.0) == pytest.approx(25.0)
    assert lane.eye_agreement_pct(80.0, 100.0) == pytest.approx(20.0)


def test_eye_agreement_closed_transistor_eye_fails():
    with pytest.raises(lane.BenchError):
        lane.eye_agreement_pct(50.0, -3.0)
    with pytest.raises(lane.BenchError):
        lane.eye_agreement_pct(50.0, 0.0)


def test_model_codes_taken_from_figures():
    figures = {"pre": 1.0, "post": 21.0, "swing": 0.0, "zcode_pu": 25.0, "zcode_pd": 24.0,
               "far_eye_mv": 106.5}
    assert lane.model_codes(figures) == {"pre": 1, "post": 21, "swing": 0,
                                         "zcode_pu": 25, "zcode_pd": 24}
    with pytest.raises(KeyError):
        lane.model_codes({"pre": 1})


def test_print_figures_repeats_a_list(capsys):
    lane.print_figures({"zout_ohm": [49.8, 50.25], "pre": 1})
    assert capsys.readouterr().out.splitlines() == ["zout_ohm = 49.8", "zout_ohm = 50.25",
                                                    "pre = 1"]


# ------------------------------------------------------------------------------
# Supply network
# ------------------------------------------------------------------------------


def deck_text(mode="lane"):
    env = {"vdd": 0.7, "SIGNOFF_DIR": "run", "SIGNOFF_HEADER": "header.sp",
           "SIGNOFF_NETLIST": "netlist.sp", "driver_on": 0, "cscale": 1.0}
    latency = 0.545e-9 if mode == "lane" else None
    text, _ = lane.deck(env, mode, txmeas.prbs7(lane.WORDS * 8), dict(lane.LOOPBACK_CODES),
                        latency)
    return text


def element(text, name):
    found = [line.split() for line in text.splitlines() if line.split()[:1] == [name]]
    assert len(found) == 1, name
    return found[0]


@pytest.mark.parametrize("mode", ["lane", "loopback"])
def test_network_between_source_and_ip(mode):
    text = deck_text(mode)
    # the IP supply starts settled: no ramp on Vip, decap charged
    assert element(text, "Vip")[1:] == ["vdd_ip", "0", "{vdd}"]
    assert element(text, "Cdecap")[4] == "ic={vdd}"
    assert " ".join(element(text, "Vbench")[3:]).startswith("PWL(0 0 ")
    assert element(text, "Lpkg_vdd")[1:3] == ["vdd_ip", "vdd_ip_inner"]
    assert element(text, "Rpkg_vdd")[1:3] == ["vdd_ip", "vdd_ip_inner"]
    assert element(text, "Lpkg_vss")[1:3] == ["vss_ip_inner", "0"]
    assert element(text, "Rpkg_vss")[1:3] == ["vss_ip_inner", "0"]
    assert element(text, "Cdecap")[1:4] == ["vdd_ip_inner", "decap_esr", "{2e-10*cscale}"]
    assert element(text, "Rdecap")[1:4] == ["decap_esr", "vss_ip_inner", "{0.5*rscale}"]

    # the IP sits on the inner rails, the bench cells and the pads stay on the bench's own
    top = element(text, "Xtop")
    assert top[-3:] == ["vdd_ip_inner", "vss_ip_inner", "tx_top"]
    assert element(text, "Xck0")[1:4] == ["ck0_in", "vdd_bench", "0"]
    assert element(text, "Cref")[1:3] == ["vref", "0"]


# ------------------------------------------------------------------------------
# Phase sources
# ------------------------------------------------------------------------------

PICOSECOND = 1e-12


def pulse(text, name):
    """Values of a PULSE element: v1, v2, delay, rise, fall, width, period."""
    values = " ".join(element(text, name)[3:]).replace("PULSE(", "").rstrip(")").split()
    return [spicerun.spice_number(value) for value in values]


@pytest.mark.parametrize("mode", ["lane", "loopback"])
def test_phase_sources_keep_their_crossings(mode):
    text = deck_text(mode)
    for k, name in enumerate(lane.PHASES + lane.SAMPLER_PHASES):
        high, low, delay, rise, fall, width, period = pulse(text, f"V{name}")
        assert (high, low) == (pytest.approx(0.7), 0.0)
        assert period == pytest.approx(250 * PICOSECOND)
        # down through 50% at 105 ps plus 62.5 ps a phase, cks half a UI later
        falling = delay + rise / 2
        assert falling == pytest.approx((105 + 62.5 * (k % 4) + 31.25 * (k >= 4)) * PICOSECOND)
        assert delay + rise + width + fall / 2 - falling == pytest.approx(125 * PICOSECOND)


def test_pulse_reads_every_value():
    text = "Vck0 ck0_src 0 PULSE(0.7 0 1.0000e-10 10p 10p 1.1500e-10 2.5000e-10)\n"
    assert pulse(text, "Vck0") == pytest.approx([0.7, 0.0, 1e-10, 1e-11, 1e-11, 1.15e-10, 2.5e-10])


# ------------------------------------------------------------------------------
# Parked calibration blocks
# ------------------------------------------------------------------------------


def static_volts(text, name):
    return float(element(text, f"V{name}")[3])


@pytest.mark.parametrize("mode", ["lane", "loopback"])
def test_deck_parks_the_replica(mode):
    text = deck_text(mode)
    # zsel 3 on both select bits, comparator clock low, trim at 32
    assert static_volts(text, "zsel0") == pytest.approx(0.7)
    assert static_volts(text, "zsel1") == pytest.approx(0.7)
    assert element(text, "Rzsel0")[1:4] == ["zsel0_src", "zsel0", "1k"]
    assert static_volts(text, "cmp_clk") == pytest.approx(0.0)
    trim = sum(1 << bit for bit in range(6) if static_volts(text, f"trim{bit}") > 0.35)
    assert trim == 32
    # Rref at its fixed value from zq to ground, with no corner scale
    assert element(text, "Rref")[1:] == ["zq", "0", "206.25"]
    assert element(text, "Rvref")[1:3] == ["vref_src", "vref"]


def test_deck_senses_the_calibration_supply():
    text = deck_text()
    assert element(text, "Vcal")[1:] == ["vdd_ip_inner", "vdd_cal", "0"]
    top = element(text, "Xtop")
    assert top[-4:] == ["vdd_cal", "vdd_ip_inner", "vss_ip_inner", "tx_top"]
    assert "wrdata replica.txt i(Vcal)" in text
    assert "vcal#branch" in element(text, ".save")


def test_deck_comparator_output_loaded():
    text = deck_text()
    loads = [line.split() for line in text.splitlines()
             if line.startswith("X") and line.split()[-1] == lane.DATA_DRIVER
             and "cmp" in line.split()[1:-1]]
    assert len(loads) == 1


def test_xtop_nets_follow_the_ports_of_tx_top():
    path = os.path.join(os.path.dirname(__file__), "..", "circuits", "tx_top.sp")
    with open(path) as handle:
        joined = handle.read().replace("\n+", " ")
    header = [line.split() for line in joined.splitlines() if line.lower().startswith(".subckt tx_top")]
    assert len(header) == 1
    ports = header[0][2:]
    rails = {"vdd": "vdd_ip_inner", "vss": "vss_ip_inner"}
    assert element(deck_text(), "Xtop")[1:-1] == [rails.get(port, port) for port in ports]


def test_network_nets_carry_wire_load():
    text = deck_text()
    loaded = [line.split()[1:3] for line in text.splitlines()
              if line.startswith("Cw_") and line.split()[3] == "{0.15f*wl*cscale}"]
    nets = {net for pair in loaded for net in pair}
    assert {"vdd_ip_inner", "vss_ip_inner", "decap_esr"} <= nets


def test_network_values_of_a_flip_chip_slice():
    # undamped at about 1.26 GHz, and damped to below 0.5 ohm seen from the IP
    loop = 2 * lane.RAIL_HENRY
    resonance = 1 / (2 * np.pi * np.sqrt(loop * lane.DECAP_FARAD))
    assert 1.1e9 < resonance < 1.4e9
    omega = 2 * np.pi * np.linspace(1e8, 2e10, 20000)
    inductor = 1j * omega * lane.RAIL_HENRY
    rails = 2 * inductor * lane.RAIL_DAMPING_OHM / (inductor + lane.RAIL_DAMPING_OHM)
    decap = lane.DECAP_OHM + 1 / (1j * omega * lane.DECAP_FARAD)
    assert np.abs(rails * decap / (rails + decap)).max() < 0.5


def test_supply_probes_written():
    text = deck_text()
    assert "wrdata supply.txt i(Vip) v(vdd_ip_inner) v(vss_ip_inner) v(decap_esr)" in text


def test_environment_needs_cscale(tmp_path, monkeypatch):
    header = tmp_path / "header.sp"
    netlist = tmp_path / "netlist.sp"
    header.write_text("* header\n")
    netlist.write_text("* netlist\n")
    for key, value in {"SIGNOFF_DIR": str(tmp_path), "SIGNOFF_HEADER": str(header),
                       "SIGNOFF_NETLIST": str(netlist), "SIGNOFF_VDD": "0.735",
                       "SIGNOFF_CSCALE": "0.8"}.items():
        monkeypatch.setenv(key, value)
    monkeypatch.delenv("LOOPBACK_DRIVER", raising=False)
    env = lane.environment()
    assert env["cscale"] == pytest.approx(0.8)
    assert env["vdd"] == pytest.approx(0.735)
    monkeypatch.delenv("SIGNOFF_CSCALE")
    with pytest.raises(lane.BenchError):
        lane.environment()


# ------------------------------------------------------------------------------
# Forced taps for design work
# ------------------------------------------------------------------------------

def test_forced_taps(monkeypatch):
    monkeypatch.delenv(lane.TAPS_VARIABLE, raising=False)
    assert lane.forced_taps() is None
    monkeypatch.setenv(lane.TAPS_VARIABLE, "3 13 0")
    assert lane.forced_taps() == (3, 13, 0)


@pytest.mark.parametrize("value", ["3 13", "3 x 0", "", "7 30 0", "8 0 0"])
def test_forced_taps_refused(monkeypatch, value):
    monkeypatch.setenv(lane.TAPS_VARIABLE, value)
    with pytest.raises(lane.BenchError):
        lane.forced_taps()
