# ------------------------------------------------------------------------------
# test_precursor.py pre-cursor bench: stimulus, window, eye and deck
# ------------------------------------------------------------------------------

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "tests" / "cases"))

import codemap  # noqa: E402
import lane_synthetic as synthetic  # noqa: E402
import modelparams  # noqa: E402
import precursor  # noqa: E402
import txmeas  # noqa: E402

UI = precursor.UI
VDD = 0.7


# ------------------------------------------------------------------------------
# Streams and stimulus
# ------------------------------------------------------------------------------

def test_streams_shift_by_one_bit():
    found = precursor.streams(40)
    bits = txmeas.prbs7(42)
    assert found["main"] == list(bits[1:41])
    assert found["pre"][:-1] == found["main"][1:]
    assert found["post"][1:] == found["main"][:-1]
    assert all(len(stream) == 40 for stream in found.values())


def test_stimulus_from_crossings():
    # pre rises at 100 ps, main falls at 150 ps and rises at 300 ps, post
    # holds high, and each complement crosses 2 ps after its true net
    t = np.linspace(0.0, 400e-12, 4001)
    pre = np.where(t < 100e-12, 0.0, VDD)
    main = np.where((t < 150e-12) | (t >= 300e-12), VDD, 0.0)
    post = np.full(t.size, VDD)
    late = [np.interp(t - 2e-12, t, VDD - wave) for wave in (pre, main, post)]
    lines = precursor.stimulus(t, [pre, main, post] + late, VDD).splitlines()
    assert lines[:6] == ["0 0.000 0", "1 0.000 1", "2 0.000 1", "3 0.000 1", "4 0.000 0",
                         "5 0.000 0"]
    events = [line.split() for line in lines[6:]]
    assert [(int(c), int(level)) for c, _, level in events] == [(0, 1), (3, 0), (1, 0), (4, 1),
                                                                (1, 1), (4, 0)]
    times = [float(time) for _, time, _ in events]
    assert times == pytest.approx([100.0, 102.0, 150.0, 152.0, 300.0, 302.0], abs=0.1)


def test_far_window_follows_the_latency():
    short = precursor.far_window(0.5e-9)
    long = precursor.far_window(2.5e-9)
    assert long[0] - short[0] == pytest.approx(2e-9)
    assert short[1] - short[0] == pytest.approx(precursor.WINDOW_UI * UI)
    assert short[0] == pytest.approx(precursor.START + precursor.PREAMBLE * UI + 0.5e-9)


# ------------------------------------------------------------------------------
# Eye and agreement
# ------------------------------------------------------------------------------

def test_window_eye_known_height():
    # +-60 mV with a post cursor of -15 mV: inner eye 90 mV
    window = precursor.far_window(0.5e-9)
    t, v = synthetic.far_end(txmeas.prbs7(200), 0.2e-9, UI, 0.060, -0.015, 10e-12,
                             window[1] + UI)
    found = precursor.window_eye(t, v, window)
    assert found["height_v"] == pytest.approx(0.090, abs=1e-4)
    assert found["errors"] == 0


def test_window_eye_counts_the_bits_it_compared():
    window = precursor.far_window(0.5e-9)
    t, v = synthetic.far_end(txmeas.prbs7(200), 0.2e-9, UI, 0.060, -0.015, 10e-12,
                             window[1] + UI)
    assert len(precursor.window_eye(t, v, window)["bits"]) == precursor.COMPARED


@pytest.mark.parametrize("short_ui", [5, 40])
def test_window_eye_short_data_lowers_the_count(short_ui):
    # bits start at 0.2 ns, so the window's first boundary lies 0.4 UI in, and
    # far_eye leaves out the last whole bit before the data end
    window = precursor.far_window(0.5e-9)
    t, v = synthetic.far_end(txmeas.prbs7(200), 0.2e-9, UI, 0.060, -0.015, 10e-12,
                             window[1] - short_ui * UI)
    found = precursor.window_eye(t, v, window)
    assert len(found["bits"]) == precursor.WINDOW_UI - short_ui - 2
    assert len(found["bits"]) < precursor.COMPARED
    assert found["errors"] == 0
    assert found["height_v"] == pytest.approx(0.090, abs=1e-4)


def test_window_eye_without_data_fails():
    window = precursor.far_window(0.5e-9)
    t = np.arange(0.0, window[0] - 5 * UI, 0.5e-12)
    with pytest.raises(precursor.BenchError):
        precursor.window_eye(t, np.sin(t / UI), window)


def test_agreement_known_answer_both_orders():
    assert precursor.agreement_pct(0.1107, 0.0884) == pytest.approx(25.23, abs=0.01)
    assert precursor.agreement_pct(0.0884, 0.1107) == pytest.approx(20.14, abs=0.01)
    with pytest.raises(precursor.BenchError):
        precursor.agreement_pct(0.05, 0.0)
    with pytest.raises(precursor.BenchError):
        precursor.agreement_pct(0.05, -0.002)


# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------

def deck_lines(tmp_path):
    values = modelparams.corner(tmp_path, "tt", 1.0, {})
    return precursor.deck(values, str(tmp_path), (25, 24), ROOT / "channel" / "channel.sp",
                          precursor.START + 40 * UI)


def test_deck_setting_codes_and_mission_mode(tmp_path):
    lines = deck_lines(tmp_path)
    select = codemap.select_bits(*precursor.SETTING)
    for index, bit in enumerate(select):
        assert f"Vsel{index} sel{index} 0 {bit * VDD:.4f}" in lines
    assert f"Vzcode_pu0 zcode_pu0 0 {VDD:.4f}" in lines          # 25 = 0b011001
    assert "Vzcode_pu1 zcode_pu1 0 0.0000" in lines
    assert "Vzcode_pd3 zcode_pd3 0 0.7000" in lines              # 24 = 0b011000
    assert "Vdrv_en drv_en 0 0.7000" in lines
    assert "Vlb_en lb_en 0 0.0000" in lines
    assert precursor.SETTING[0] >= 2


def test_deck_stand_ins_carry_wire_load_and_the_lane_loads(tmp_path):
    lines = deck_lines(tmp_path)
    saved = [line for line in lines if line.startswith(".save ")][0].split()
    for net in ("pre", "preb", "main", "mainb", "post", "postb"):
        assert f"Cw_{net} {net} 0 {{0.15f*wl*cscale}}" in lines
        assert f"v({net})" in saved
        assert f"X{net} s{net} {net} vdd 0 mp_inv" in lines
    for line in ("Xpadp padp pad_esd", "Xchannel padp padn farp farn channel",
                 "Xfarn farn pad_esd", "Xterm farp farn far_term",
                 "Xlbbuf lb_tap lb_en lb_route vdd 0 tx_lbbuf"):
        assert line in lines
    assert any(line.startswith(".tran ") and line.endswith(" uic") for line in lines)


# ------------------------------------------------------------------------------
# Failure
# ------------------------------------------------------------------------------

def test_bench_without_its_files_fails(tmp_path, monkeypatch, capsys):
    for key, value in {"SIGNOFF_DIR": str(tmp_path), "SIGNOFF_PROCESS": "tt", "SIGNOFF_VDD": "0.7",
                       "SIGNOFF_TEMP": "25", "SIGNOFF_RSCALE": "1", "SIGNOFF_CSCALE": "1",
                       "SIGNOFF_WL": "1", "SIGNOFF_HEADER": str(tmp_path / "absent.sp"),
                       "SIGNOFF_NETLIST": str(tmp_path / "absent.sp")}.items():
        monkeypatch.setenv(key, value)
    assert precursor.main([]) == 1
    captured = capsys.readouterr()
    assert "precursor bench failed" in captured.err
    assert " = " not in captured.out


# ------------------------------------------------------------------------------
# Model parameters
# ------------------------------------------------------------------------------

def driver_measured():
    """What modelparams.measure_driver returns, with made-up values."""
    edge = np.linspace(0.0, 1.0, 64)
    per_select = {"drv_delay_s": 2e-12, "edge_rise": edge, "edge_fall": edge}
    return {"drv_rise_s": 5e-12, "drv_fall_s": 4.5e-12, "drv_edge_rise": edge, "drv_edge_fall": edge,
            "predrv_delay_s": 44e-12, "bus_delay_s": np.full((2, 12, 2), 44e-12),
            "drv_delay_s": 3.1e-12, "lbtap_delay_s": 20.6e-12, "lbbuf_delay_s": 66e-12,
            "pad_low_v": 0.175, "pad_high_v": 0.525,
            "selects": {"bus_select_s": np.full((2, 12, 2), 40e-12),
                        "full_slope_s": np.full((2, 2), 1.4e-13),
                        "park_slope_s": np.full((2, 2), 7e-14), "fit_s": 0.8e-12,
                        "idle_delay_s": np.full((2, 12, 2), 30e-12),
                        "pre": per_select, "post": per_select, "idle": per_select},
            "drv_pu_g": np.linspace(0.0134, 0.0328, 64), "drv_pd_g": np.linspace(0.0136, 0.0335, 64),
            "chan_step_v": np.linspace(0.0, 0.49, 1200), "chan_latency_s": 545e-12,
            "code_pu_50": 25, "code_pd_50": 23, "cpu_s": 80.0}


def test_driver_parameters_with_stand_ins(tmp_path, monkeypatch):
    monkeypatch.setattr(modelparams, "measure_driver", lambda values, folder: driver_measured())
    standins = precursor.model_standins()
    standins["drv_delay_s"] = 9e-12
    path, figures = modelparams.write_driver_params(str(tmp_path), standins,
                                                    precursor.STAND_IN_NOTE, "tt", 1.0, {})
    text = open(path).read()
    for line in precursor.STAND_IN_NOTE:
        assert f"# {line}\n" in text
    assert "tx_zrep's own" not in text
    table = {}
    for line in text.splitlines():
        words = line.split("#")[0].split()
        if words:
            table[words[0]] = [float(word) for word in words[1:]]
    # measured values win over a stand-in of the same name
    assert table["drv_delay_s"] == [pytest.approx(3.1e-12)]
    assert table["lbtap_delay_s"] == [pytest.approx(20.6e-12)]
    assert table["zrep_pu_g"][0] == pytest.approx(precursor.REPLICA_BASE_S)
    assert table["zrep_pd_g"][63] == pytest.approx(precursor.REPLICA_BASE_S
                                                   + 63 * precursor.REPLICA_STEP_S)
    assert table["cmp_delay_s"] == [pytest.approx(140e-12)]
    assert len(table["mux_delay_s"]) == 8
    # no figure comes from a stand-in
    assert (figures["driver_code_pu_50"], figures["driver_code_pd_50"]) == (25, 23)
    assert figures["channel_latency_ps"] == pytest.approx(545.0)
    assert not any(name.startswith(("mux_", "cmp_")) for name in figures)


def test_stand_ins_leave_the_driver_path_to_the_decks():
    standins = precursor.model_standins()
    measured = driver_measured()
    assert not set(standins) & set(measured)
    for name in ("ckbuf_delay_s", "mux_window_s", "lbsamp_replica_s", "lbsamp_clk_q_s",
                 "lbsamp_ckd_s", "zrep_pu_g", "zrep_pd_g", "cmp_threshold_v", "cmp_delay_s"):
        assert name in standins
