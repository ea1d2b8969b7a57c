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
    errors, first, offset, count = lane.compare_stream(SENT, received)
    assert offset == -5
    assert errors == 0
    assert first == lane.PREAMBLE
    assert count == lane.COMPARED


def test_compare_counts_flipped_bits():
    received = SENT[3:155].copy()
    for index in (30, 60, 90):
        received[index] ^= 1
    errors, first, offset, count = lane.compare_stream(SENT, received)
    assert offset == 3
    assert errors == 3
    assert count == lane.COMPARED


def test_compare_ignores_errors_in_preamble():
    received = SENT[:155].copy()
    received[2] ^= 1
    errors, _, _, _ = lane.compare_stream(SENT, received)
    assert errors == 0


def test_compare_rejects_inverted_stream():
    with pytest.raises(lane.BenchError):
        lane.compare_stream(SENT, 1 - SENT[:155])


def test_compare_rejects_short_stream():
    with pytest.raises(lane.BenchError):
        lane.compare_stream(SENT, SENT[:60])


@pytest.mark.parametrize("received_bits, compared", [(155, 127), (143, 127), (142, 126),
                                                     (120, 104), (100, 84)])
def test_compare_counts_the_bits_it_compared(received_bits, compared):
    # the received stream starts with sent bit 0, so it ends after
    # received_bits - PREAMBLE compared bits
    errors, first, offset, count = lane.compare_stream(SENT, SENT[:received_bits].copy())
    assert (errors, first, offset) == (0, lane.PREAMBLE, 0)
    assert count == compared


def test_compare_counts_a_short_sent_stream():
    errors, _, _, count = lane.compare_stream(SENT[:130], SENT[:155].copy())
    assert (errors, count) == (0, 130 - lane.PREAMBLE)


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


def clock_offsets(*picoseconds):
    return {f"clock_offset_ui_{k}": value * 1e-12 / lane.UI for k, value in enumerate(picoseconds)}


def test_aperture_moves_every_sampler_late():
    figures = lane.with_aperture({**clock_offsets(-10.28, -4.0, 1.0, -6.0), "prbs_errors": 0},
                                 11.73e-12)
    assert figures["sample_offset_ui_0"] == pytest.approx(1.45 / 62.5)
    assert figures["sample_offset_ui_1"] == pytest.approx(7.73 / 62.5)
    assert figures["sample_offset_ui_2"] == pytest.approx(12.73 / 62.5)
    assert figures["sample_offset_ui_3"] == pytest.approx(5.73 / 62.5)
    assert figures["clock_offset_ui_0"] == pytest.approx(-10.28 / 62.5)
    assert figures["aperture_ps"] == pytest.approx(11.73)
    assert figures["prbs_errors"] == 0


# The worst is taken after the aperture: the clock offset of largest
# magnitude (-7 ps) is the sampler that the aperture brings nearest the
# centre, and picking it first printed 4.73 ps, 0.076 UI.
@pytest.mark.parametrize("offsets, aperture_ps, worst_ps", [
    ((3, -7, 5, -2), 11.73, 16.73),
    ((-3, 7, -5, 2), -11.73, -16.73),
])
def test_aperture_added_before_the_worst_is_picked(offsets, aperture_ps, worst_ps):
    figures = lane.with_aperture(clock_offsets(*offsets), aperture_ps * 1e-12)
    assert figures["sample_offset_ui"] == pytest.approx(worst_ps / 62.5)
    assert figures["sample_offset_ui"] == pytest.approx(0.268 * np.sign(worst_ps), abs=5e-4)
    assert abs(figures["sample_offset_ui"]) > 0.2


def test_aperture_worst_keeps_its_sign():
    early = lane.with_aperture(clock_offsets(-20, -3, -2, -1), 5e-12)
    late = lane.with_aperture(clock_offsets(20, 3, 2, 1), -5e-12)
    assert early["sample_offset_ui"] == pytest.approx(-15 / 62.5)
    assert late["sample_offset_ui"] == pytest.approx(15 / 62.5)


def test_aperture_needs_every_clock_offset():
    with pytest.raises(KeyError):
        lane.with_aperture({"prbs_errors": 0}, 11.73e-12)
    with pytest.raises(KeyError):
        lane.with_aperture(clock_offsets(3, -7, 5), 11.73e-12)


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
           "SIGNOFF_NETLIST": "netlist.sp", "driver_on": 0, "cscale": 1.0, "process": "tt"}
    latency = 0.545e-9 if mode == "lane" else None
    text, _ = lane.deck(env, mode, txmeas.prbs7(lane.WORDS * 8), dict(lane.LOOPBACK_CODES),
                        latency, 100.0)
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
                       "SIGNOFF_CSCALE": "0.8", "SIGNOFF_PROCESS": "FF"}.items():
        monkeypatch.setenv(key, value)
    monkeypatch.delenv("LOOPBACK_DRIVER", raising=False)
    env = lane.environment()
    assert env["cscale"] == pytest.approx(0.8)
    assert env["vdd"] == pytest.approx(0.735)
    assert env["process"] == "ff"
    monkeypatch.delenv("SIGNOFF_CSCALE")
    with pytest.raises(lane.BenchError):
        lane.environment()
    monkeypatch.setenv("SIGNOFF_CSCALE", "0.8")
    monkeypatch.delenv("SIGNOFF_PROCESS")
    with pytest.raises(lane.BenchError, match="SIGNOFF_PROCESS"):
        lane.environment()


@pytest.mark.parametrize("process, step", [("tt", 5e-12), ("ss", 5e-12), ("ff", 2.5e-12)])
def test_deck_step_by_process(process, step):
    env = {"vdd": 0.7, "SIGNOFF_DIR": "run", "SIGNOFF_HEADER": "header.sp",
           "SIGNOFF_NETLIST": "netlist.sp", "driver_on": 0, "cscale": 1.0, "process": process}
    for mode, latency in (("lane", 0.545e-9), ("loopback", None)):
        text, stop = lane.deck(env, mode, txmeas.prbs7(lane.WORDS * 8), dict(lane.LOOPBACK_CODES),
                               latency, 100.0)
        tran = [line.split() for line in text.splitlines() if line.startswith(".tran ")]
        assert len(tran) == 1
        assert float(tran[0][4]) == pytest.approx(step)


def test_deck_unknown_process_fails():
    env = {"vdd": 0.7, "SIGNOFF_DIR": "run", "SIGNOFF_HEADER": "header.sp",
           "SIGNOFF_NETLIST": "netlist.sp", "driver_on": 0, "cscale": 1.0, "process": "nokit"}
    with pytest.raises(lane.BenchError, match="nokit"):
        lane.deck(env, "lane", txmeas.prbs7(lane.WORDS * 8), dict(lane.LOOPBACK_CODES), 0.545e-9, 100.0)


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


# ------------------------------------------------------------------------------
# Blocks of each deck
# ------------------------------------------------------------------------------

TOP = os.path.join(os.path.dirname(__file__), "..", "circuits", "tx_top.sp")


def top_elements(text):
    joined = text.replace("\n+", " ")
    inside, names = False, []
    for line in joined.splitlines():
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".subckt":
            inside = True
        elif words[0].lower().startswith(".ends"):
            inside = False
        elif inside:
            names.append(words[0])
    return names


@pytest.mark.parametrize("kind", sorted(lane.LEFT_OUT))
def test_left_out_names_real_instances(kind):
    with open(TOP) as handle:
        whole = top_elements(handle.read())
    for name in lane.LEFT_OUT[kind]:
        assert name in whole
        assert name.startswith("X")
    derived = top_elements(lane.derived_top(kind))
    assert sorted(derived) == sorted(name for name in whole if name not in lane.LEFT_OUT[kind])
    assert set(lane.BENCH_LEFT_OUT[kind]) <= set(lane.BENCH_PARTS)


def test_lane_deck_keeps_the_mission_path_and_the_tap_load():
    derived = top_elements(lane.derived_top("lane"))
    for name in ("Xckbuf", "Xser", "Xmain", "Xpre", "Xpost", "Xpredrv", "Xsst", "Xlbbuf",
                 "Xzrep", "Xzcmp"):
        assert name in derived
    for name in ("Xsamp0", "Xsamp1", "Xsamp2", "Xsamp3", "Xlbdes"):
        assert name not in derived
    assert "Xsst" not in top_elements(lane.derived_top("loopback"))
    assert len(top_elements(lane.derived_top("loopback_driver_on"))) == len(
        top_elements(open(TOP).read()))


def test_misspelt_instance_fails(monkeypatch):
    monkeypatch.setitem(lane.LEFT_OUT, "lane", {**lane.LEFT_OUT["lane"], "Xsmap0": "misspelt"})
    with pytest.raises(lane.BenchError, match="Xsmap0"):
        lane.derived_top("lane")


def test_derived_top_keeps_the_ports():
    with open(TOP) as handle:
        original = handle.read().replace("\n+", " ")
    derived = lane.derived_top("lane").replace("\n+", " ")
    header = [line for line in original.splitlines() if line.lower().startswith(".subckt tx_top")]
    assert len(header) == 1
    assert header[0] in derived.splitlines()
    assert "left out Xlbdes" in derived


def test_deck_kinds():
    assert lane.deck_kind("lane") == "lane"
    assert lane.deck_kind("loopback", 0) == "loopback"
    assert lane.deck_kind("loopback", 1) == "loopback_driver_on"
    with pytest.raises(lane.BenchError):
        lane.deck_kind("model")


def deck_of(mode, driver_on=0, idle_ohm=100.0):
    env = {"vdd": 0.7, "SIGNOFF_DIR": "run", "SIGNOFF_HEADER": "header.sp",
           "SIGNOFF_NETLIST": "netlist.sp", "driver_on": driver_on, "cscale": 1.0, "process": "tt"}
    latency = 0.545e-9 if mode == "lane" else None
    text, _ = lane.deck(env, mode, txmeas.prbs7(lane.WORDS * 8), dict(lane.LOOPBACK_CODES), latency,
                        idle_ohm)
    return text


def element_names(text):
    return {line.split()[0] for line in text.splitlines() if line.split()}


def test_lane_deck_leaves_out_the_capture_flops():
    lane_deck = element_names(deck_of("lane"))
    assert not {f"Xlbff{j}" for j in range(8)} & lane_deck
    assert {f"Xdff{j}" for j in range(8)} <= lane_deck
    assert {"Xpadp", "Xchannel", "Xterm"} <= lane_deck
    text = deck_of("lane")
    assert "wrdata lbidle.txt " + " ".join(f"v({net})" for net in lane.LANE_IDLE_NETS) in text
    assert "lb.txt" not in text


def test_loopback_deck_carries_the_idle_driver_as_a_resistor():
    off = deck_of("loopback", 0, 98.5)
    assert element(off, "Ridle")[1:4] == ["vdd_ip_inner", "vss_ip_inner", "98.5"]
    for mode, driver_on in (("lane", 0), ("loopback", 1)):
        assert "Ridle" not in element_names(deck_of(mode, driver_on))
    for ohm in (None, 0.0):
        with pytest.raises(lane.BenchError):
            deck_of("loopback", 0, ohm)


def test_loopback_deck_leaves_out_the_far_end_with_the_driver_off():
    off = deck_of("loopback", 0)
    assert not {"Xpadp", "Xpadn", "Xchannel", "Xfarp", "Xfarn", "Xterm"} & element_names(off)
    assert "pads.txt" not in off and "far.txt" not in off
    assert "wrdata buses.txt " + " ".join(f"v({net})" for net in lane.IDLE_BUSES) in off
    assert {f"Xlbff{j}" for j in range(8)} <= element_names(off)
    on = deck_of("loopback", 1)
    assert {"Xpadp", "Xpadn", "Xchannel", "Xfarp", "Xfarn", "Xterm"} <= element_names(on)
    assert "wrdata pads.txt v(padp) v(padn)" in on
    assert "buses.txt" not in on


@pytest.mark.parametrize("mode, driver_on", [("lane", 0), ("loopback", 0), ("loopback", 1)])
def test_deck_includes_its_own_tx_top(mode, driver_on):
    text = deck_of(mode, driver_on)
    assert f".include {os.path.join('run', lane.DERIVED_TOP)}" in text
    assert "circuits/tx_top.sp" not in text


# ------------------------------------------------------------------------------
# Figures of the blocks left out
# ------------------------------------------------------------------------------

def test_leakage_added_to_the_energy():
    # 50 uA at 0.7 V over 62.5 ps a bit is 2.1875 fJ a bit
    figures = lane.with_leakage({"energy_pj_bit": 0.3, "prbs_errors": 0}, 50e-6, 0.7)
    assert figures["lb_leak_pj_bit"] == pytest.approx(0.0021875)
    assert figures["lb_leak_ua"] == pytest.approx(50.0)
    assert figures["deck_energy_pj_bit"] == pytest.approx(0.3)
    assert figures["energy_pj_bit"] == pytest.approx(0.3021875)
    assert figures["prbs_errors"] == 0


@pytest.mark.parametrize("current", [0.0, -1e-6, float("nan")])
def test_leakage_that_is_none_fails(current):
    with pytest.raises(lane.BenchError):
        lane.with_leakage({"energy_pj_bit": 0.3}, current, 0.7)


def test_idle_buses_held_by_the_deck():
    idle = {"gp0": 0.0, "gn0": 0.0, "gp1": 0.7, "gn1": 0.7}
    lane.check_idle_buses({"gp0": 0.001, "gn0": 0.0, "gp1": 0.69, "gn1": 0.7}, idle, 0.7)
    with pytest.raises(lane.BenchError, match="gn1"):
        lane.check_idle_buses({"gp0": 0.0, "gn0": 0.0, "gp1": 0.7, "gn1": 0.0}, idle, 0.7)
    with pytest.raises(KeyError):
        lane.check_idle_buses({"gp0": 0.0}, idle, 0.7)


def write_columns(path, t, columns):
    with open(path, "w") as handle:
        for index, time in enumerate(t):
            handle.write("".join(f" {time:.15e} {column[index]:.15e}" for column in columns) + "\n")


def test_still_levels_known_answer(tmp_path):
    t = np.linspace(0, 10e-9, 1001)
    # a start-up edge before the window, then 0.7 V and 10 mV of ripple
    route = np.where(t < 1e-9, 0.0, 0.7) + 0.005 * np.sin(2 * np.pi * 2e9 * t)
    clock = np.full(t.size, 0.02)
    write_columns(tmp_path / "idle.txt", t, [route, clock])
    levels = lane.still_levels(str(tmp_path), "idle.txt", ["xtop.lb_route", "xtop.cksb0"], 0.7,
                               2e-9, 9e-9)
    assert levels["lb_route"] == pytest.approx(0.7, abs=1e-3)
    assert levels["cksb0"] == pytest.approx(0.02)
    assert list(levels) == ["lb_route", "cksb0"]


def test_still_levels_moving_net_fails(tmp_path):
    t = np.linspace(0, 10e-9, 1001)
    toggling = 0.35 + 0.35 * np.sign(np.sin(2 * np.pi * 4e9 * t))
    write_columns(tmp_path / "idle.txt", t, [np.full(t.size, 0.7), toggling])
    with pytest.raises(lane.BenchError, match="cksb0 moves"):
        lane.still_levels(str(tmp_path), "idle.txt", ["xtop.lb_route", "xtop.cksb0"], 0.7,
                          2e-9, 9e-9)


def test_still_levels_missing_or_short_file_fails(tmp_path):
    with pytest.raises(txmeas.MeasureError):
        lane.still_levels(str(tmp_path), "idle.txt", ["xtop.lb_route"], 0.7, 2e-9, 9e-9)
    t = np.linspace(0, 10e-9, 11)
    write_columns(tmp_path / "idle.txt", t, [np.full(t.size, 0.7)])
    with pytest.raises(txmeas.MeasureError):
        lane.still_levels(str(tmp_path), "idle.txt", ["xtop.lb_route", "xtop.cksb0"], 0.7,
                          2e-9, 9e-9)


def test_op_values_reads_one_point(tmp_path):
    # wrdata after op writes the sweep value in each x column
    (tmp_path / "op.txt").write_text(" 7.0e-01 -2.75e-06  7.0e-01  6.9e-01\n")
    assert lane.op_values(str(tmp_path), "op.txt", 2) == pytest.approx([-2.75e-6, 0.69])
    (tmp_path / "two.txt").write_text(" 0 1 0 2\n 1 1 1 2\n")
    with pytest.raises(lane.BenchError):
        lane.op_values(str(tmp_path), "two.txt", 2)
    (tmp_path / "bad.txt").write_text(" 7.0e-01 -2.75e-06  7.0e-01\n")
    with pytest.raises(txmeas.MeasureError):
        lane.op_values(str(tmp_path), "bad.txt", 2)


def leakage_run(current, cleared=0.7, stop=3.1e-9):
    t = np.linspace(0.0, stop, 3101)
    return t, current(t), np.full(t.size, cleared), stop


def test_leakage_current_over_the_last_cycles():
    # 1.2 uA of leakage plus a spike at every ck2g edge that averages out over
    # whole cycles, after a start-up current of 1 mA
    def current(t):
        into = np.mod(t - lane.LEAKAGE_FIRST_CK2G, lane.WORD)
        return 1.2e-6 + 1e-3 * (t < 1e-9) + 40e-6 * (np.abs(into - 0.1e-9) < 10e-12)
    t, drawn, cleared, stop = leakage_run(current)
    expected = 1.2e-6 + 40e-6 * 20e-12 / lane.WORD
    assert lane.leakage_current(t, drawn, cleared, 0.7, stop) == pytest.approx(expected, rel=2e-2)


def test_leakage_current_still_settling_fails():
    t, drawn, cleared, stop = leakage_run(lambda t: 5e-6 * (1 + t / 1e-9))
    with pytest.raises(lane.BenchError, match="still moves"):
        lane.leakage_current(t, drawn, cleared, 0.7, stop)


def test_leakage_current_small_drift_at_the_floor_passes():
    # 0.11 uA falling by 6 nA a cycle, as at ff and -40 C
    t, drawn, cleared, stop = leakage_run(lambda t: 0.11e-6 - 12e-9 * t / 1e-9)
    assert lane.leakage_current(t, drawn, cleared, 0.7, stop) == pytest.approx(
        0.11e-6 - 12e-9 * 2.6, rel=1e-2)


def test_leakage_current_needs_tx_lbdes_cleared():
    t, drawn, cleared, stop = leakage_run(lambda t: np.full(t.size, 1.2e-6), cleared=0.0)
    with pytest.raises(lane.BenchError, match="cleared"):
        lane.leakage_current(t, drawn, cleared, 0.7, stop)


@pytest.mark.parametrize("mode, driver_on", [("lane", 0), ("loopback", 0), ("loopback", 1)])
def test_start_aid_holds_the_first_steps_and_drives_nothing(mode, driver_on):
    text = deck_of(mode, driver_on)
    source = " ".join(element(text, "Vstart_aid")[3:]).replace("PWL(", "").rstrip(")").split()
    times = [spicerun.spice_number(value) for value in source[0::2]]
    assert all(float(value) == 0.0 for value in source[1::2])
    assert times[-1] == pytest.approx(lane.START_AID_PS * PICOSECOND)
    assert max(b - a for a, b in zip(times, times[1:])) == pytest.approx(PICOSECOND)
    users = [line.split()[0] for line in text.splitlines() if "start_aid" in line.split()[1:3]]
    assert users == ["Vstart_aid", "Rstart_aid"]


# ------------------------------------------------------------------------------
# Phase skew for design work
# ------------------------------------------------------------------------------

def test_forced_skew(monkeypatch):
    monkeypatch.delenv(lane.SKEW_VARIABLE, raising=False)
    assert lane.forced_skew() == 0.0
    monkeypatch.setenv(lane.SKEW_VARIABLE, "4")
    assert lane.forced_skew() == pytest.approx(4e-12)


@pytest.mark.parametrize("value", ["4ps", "", "-1", "25", "nan"])
def test_forced_skew_refused(monkeypatch, value):
    monkeypatch.setenv(lane.SKEW_VARIABLE, value)
    with pytest.raises(lane.BenchError):
        lane.forced_skew()
