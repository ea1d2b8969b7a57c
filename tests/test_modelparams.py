# ------------------------------------------------------------------------------
# test_modelparams.py   measures and file of the model parameters
# ------------------------------------------------------------------------------

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import codemap  # noqa: E402
import modelparams  # noqa: E402
from modelparams import ParamsError  # noqa: E402

UI = 62.5e-12
VDD = 0.7


def bits_wave(t, bits, start, delay, low, high, width):
    """Levels per UI from start + delay with linear edges of full width `width`."""
    v = np.full_like(t, low if bits[0] == 0 else high)
    for k in range(len(bits)):
        level = high if bits[k] else low
        previous = (high if bits[k - 1] else low) if k else level
        boundary = start + delay + k * UI
        v[t >= boundary + width / 2] = level
        ramp = np.abs(t - boundary) < width / 2
        v[ramp] = previous + (level - previous) * ((t[ramp] - boundary) / width + 0.5)
    return v


# ------------------------------------------------------------------------------
# Delays and edges
# ------------------------------------------------------------------------------

def test_paired_delay_known():
    starts = np.array([1e-10, 2e-10, 3e-10])
    assert modelparams.paired_delay(starts, starts + 17e-12, UI) == pytest.approx(17e-12)


def test_paired_delay_takes_first_later_edge():
    starts = np.array([1e-10])
    ends = np.array([0.9e-10, 1.2e-10, 1.4e-10])
    assert modelparams.paired_delay(starts, ends, UI) == pytest.approx(20e-12)


def test_paired_delay_none_fails():
    with pytest.raises(ParamsError):
        modelparams.paired_delay(np.array([1e-10]), np.array([0.5e-10]), UI)


def synthetic_edges(width=20e-12, bus=40e-12, skew=3e-12, drive=12e-12, tap=20e-12,
                    route=55e-12):
    """Waves in the order of EDGE_PROBES. Every bus follows main after bus, and
    padn's buses lag padp's by skew; each pad follows the mean of its buses."""
    start = modelparams.DRIVER_START
    bits = modelparams.DRIVER_BITS
    inverse = [1 - b for b in bits]
    t = np.arange(0.0, start + (len(bits) + 3) * UI, 0.25e-12)
    main = bits_wave(t, bits, start, 0.0, 0.0, VDD, 10e-12)
    padp = bits_wave(t, bits, start, bus + drive, 0.175, 0.525, width)
    padn = bits_wave(t, inverse, start, bus + skew + drive, 0.175, 0.525, width)
    lb_tap = bits_wave(t, bits, start, tap, 0.0, VDD, 10e-12)
    lb_route = bits_wave(t, bits, start, tap + route, 0.0, VDD, 10e-12)
    # a bus carries the complement of its pad
    buses_p = [bits_wave(t, inverse, start, bus, 0.0, VDD, 10e-12) for _ in range(12)]
    buses_n = [bits_wave(t, bits, start, bus + skew, 0.0, VDD, 10e-12) for _ in range(12)]
    mainb = VDD - main
    return t, [main, padp, padn, lb_tap, lb_route] + buses_p + buses_n + [mainb]


def test_analyse_edges_known_answer():
    t, waves = synthetic_edges()
    found = modelparams.analyse_edges(t, waves, VDD)
    # a linear edge spends 0.6 of its width between 20 and 80%
    assert found["drv_rise_s"] == pytest.approx(12e-12, abs=0.3e-12)
    assert found["drv_fall_s"] == pytest.approx(12e-12, abs=0.3e-12)
    assert found["bus_delay_s"][0] == pytest.approx(np.full((12, 2), 40e-12), abs=0.3e-12)
    assert found["bus_delay_s"][1] == pytest.approx(np.full((12, 2), 43e-12), abs=0.3e-12)
    assert found["predrv_delay_s"] == pytest.approx(41.5e-12, abs=0.3e-12)
    assert found["drv_delay_s"] == pytest.approx(12e-12, abs=0.3e-12)
    assert found["lbtap_delay_s"] == pytest.approx(20e-12, abs=0.3e-12)
    assert found["lbbuf_delay_s"] == pytest.approx(55e-12, abs=0.3e-12)


def test_analyse_edges_padp_bus_from_mainb():
    # mainb crosses 3 ps after main, so the padp buses come 37 ps after it,
    # and the pads still come the same time after their buses
    t, waves = synthetic_edges()
    inverse = [1 - b for b in modelparams.DRIVER_BITS]
    waves[29] = bits_wave(t, inverse, modelparams.DRIVER_START, 3e-12, 0.0, VDD, 10e-12)
    found = modelparams.analyse_edges(t, waves, VDD)
    assert found["bus_delay_s"][0] == pytest.approx(np.full((12, 2), 37e-12), abs=0.3e-12)
    assert found["bus_delay_s"][1] == pytest.approx(np.full((12, 2), 43e-12), abs=0.3e-12)
    assert found["drv_delay_s"] == pytest.approx(12e-12, abs=0.3e-12)


def test_analyse_edges_tables_follow_the_pad():
    # a straight edge of 20 ps is half done at its crossing and whole 10 ps later
    t, waves = synthetic_edges()
    found = modelparams.analyse_edges(t, waves, VDD)
    offsets = np.arange(modelparams.EDGE_SAMPLES) * modelparams.DT - modelparams.EDGE_LEAD
    expected = np.clip(0.5 + offsets / 20e-12, 0.0, 1.0)
    assert found["drv_edge_rise"] == pytest.approx(expected, abs=0.02)
    assert found["drv_edge_fall"] == pytest.approx(expected, abs=0.02)


def test_analyse_edges_slow_tail_is_kept():
    # padp rises 80% in 12 ps and the last 20% over 100 ps more
    t, waves = synthetic_edges()
    start, bits = modelparams.DRIVER_START, modelparams.DRIVER_BITS
    rise_50 = start + modelparams.DRIVER_RISE * UI + 52e-12
    fall_at = start + modelparams.DRIVER_FALL * UI
    slow = 0.175 + 0.35 * np.clip(0.8 * (t - rise_50 + 6e-12) / 12e-12, 0, 0.8)
    slow += 0.35 * 0.2 * np.clip((t - rise_50 - 6e-12) / 100e-12, 0, 1)
    waves[1] = np.where((t > rise_50 - UI) & (t < fall_at), slow, waves[1])
    found = modelparams.analyse_edges(t, waves, VDD)
    table = found["drv_edge_rise"]
    index = int(round((modelparams.EDGE_LEAD + 56e-12) / modelparams.DT))
    # the table counts from the crossing at 0.35 V, 1.5 ps after rise_50
    assert table[index] == pytest.approx(0.8 + 0.2 * (index * 2.5 - 20 + 1.5 - 6) / 100, abs=0.02)
    assert found["drv_rise_s"] == pytest.approx(0.6 * 12e-12 / 0.8, abs=0.5e-12)


def test_analyse_edges_direction_of_one_bus():
    # group 3 of padp pulls up 5 ps later than it pulls down
    t, waves = synthetic_edges()
    start, bits = modelparams.DRIVER_START, modelparams.DRIVER_BITS
    inverse = [1 - b for b in bits]
    early = bits_wave(t, inverse, start, 40e-12, 0.0, VDD, 10e-12)
    late = bits_wave(t, inverse, start, 45e-12, 0.0, VDD, 10e-12)
    # the higher of the two falls late and rises early, and a falling bus pulls its pad up
    waves[5 + 3] = np.maximum(early, late)
    found = modelparams.analyse_edges(t, waves, VDD)
    assert found["bus_delay_s"][0, 3, 0] == pytest.approx(45e-12, abs=0.3e-12)
    assert found["bus_delay_s"][0, 3, 1] == pytest.approx(40e-12, abs=0.3e-12)


def test_analyse_edges_unequal_edges_not_swapped():
    # padp falls with an edge twice as wide as its rise
    t, waves = synthetic_edges()
    start, bits = modelparams.DRIVER_START, modelparams.DRIVER_BITS
    fast = bits_wave(t, bits, start, 52e-12, 0.175, 0.525, 20e-12)
    slow = bits_wave(t, bits, start, 52e-12, 0.175, 0.525, 40e-12)
    fall_at = start + modelparams.DRIVER_FALL * UI
    waves[1] = np.where(t < fall_at - UI / 2, fast, slow)
    found = modelparams.analyse_edges(t, waves, VDD)
    assert found["drv_rise_s"] == pytest.approx(12e-12, abs=0.3e-12)
    assert found["drv_fall_s"] == pytest.approx(24e-12, abs=0.3e-12)


def test_analyse_edges_delays_past_a_ui():
    # 70 ps from mainb to padp and 100 ps through tx_lbbuf, so the previous
    # bit's edge comes first after each edge of the single-UI bit
    t, waves = synthetic_edges(bus=40e-12, drive=30e-12, route=100e-12)
    found = modelparams.analyse_edges(t, waves, VDD)
    assert found["drv_delay_s"] == pytest.approx(30e-12, abs=0.5e-12)
    assert found["lbbuf_delay_s"] == pytest.approx(100e-12, abs=0.3e-12)


def test_matched_delay_both_directions():
    # three rising edges 30 ps late and two falling edges 10 ps late, so
    # edges paired the wrong way round give 18 ps
    t = np.arange(0.0, 1e-9, 0.25e-12)
    bits = [0, 0, 1, 1, 0, 1, 0, 0, 1, 1, 1, 1]
    source = bits_wave(t, bits, 0.0, 100e-12, 0.0, VDD, 10e-12)
    late = bits_wave(t, bits, 0.0, 130e-12, 0.0, VDD, 10e-12)
    early = bits_wave(t, bits, 0.0, 110e-12, 0.0, VDD, 10e-12)
    target = np.minimum(early, late)
    found = modelparams.matched_delay(t, source, VDD / 2, target, VDD / 2, 0.0, UI,
                                      inverting=False)
    assert found == pytest.approx(22e-12, abs=0.3e-12)
    found = modelparams.matched_delay(t, source, VDD / 2, VDD - target, VDD / 2, 0.0, UI,
                                      inverting=True)
    assert found == pytest.approx(22e-12, abs=0.3e-12)


def test_analyse_edges_inverted_pad_fails():
    t, waves = synthetic_edges()
    waves[1] = 0.7 - waves[1]
    with pytest.raises(ParamsError, match="swings"):
        modelparams.analyse_edges(t, waves, VDD)


def test_nearest_code():
    table = 1.0 / np.array([80.0, 60.0, 51.0, 49.5, 40.0])
    assert modelparams.nearest_code(table, 50.0) == 3
    assert modelparams.nearest_code(table[::-1], 50.0) == 1


# ------------------------------------------------------------------------------
# Parameter file
# ------------------------------------------------------------------------------

def measured_values(**changes):
    values = {"drv_rise_s": 5e-12, "drv_fall_s": 4e-12, "predrv_delay_s": 44e-12,
              "drv_edge_rise": np.linspace(0.0, 1.0, 64), "drv_edge_fall": np.linspace(0.0, 1.0, 64),
              "bus_delay_s": 44e-12 + 1e-12 * np.arange(48).reshape(2, 12, 2),
              "drv_delay_s": -3.5e-12, "lbtap_delay_s": 20e-12, "lbbuf_delay_s": 55e-12,
              "ckbuf_delay_s": 16e-12, "mux_delay_s": 17.5e-12,
              "mux_window_s": 17e-12 + 0.5e-12 * np.arange(8).reshape(4, 2),
              "lbsamp_replica_s": 108e-12, "lbsamp_clk_q_s": 42e-12, "lbsamp_ckd_s": 3.4e-12,
              "cmp_threshold_v": 3e-3 - 2e-3 * (np.arange(64) - 32), "cmp_delay_s": 40e-12,
              "drv_pu_g": np.linspace(0.013, 0.031, 64), "drv_pd_g": np.linspace(0.013, 0.032, 64),
              "zrep_pu_g": np.linspace(0.0031, 0.0075, 64), "zrep_pd_g": np.linspace(0.0032, 0.0078, 64),
              "chan_step_v": np.linspace(0.0, 0.49, 1201),
              "selects": {"full_slope_s": 1e-13 * np.arange(4).reshape(2, 2),
                          "park_slope_s": 5e-14 * np.arange(4).reshape(2, 2),
                          "idle_delay_s": 20e-12 + 1e-12 * np.arange(48).reshape(2, 12, 2),
                          "pre": {"drv_delay_s": -2.5e-12, "edge_rise": np.linspace(0.0, 1.0, 64),
                                  "edge_fall": np.linspace(0.0, 1.0, 64)},
                          "post": {"drv_delay_s": -2.0e-12, "edge_rise": np.linspace(0.0, 1.0, 64),
                                   "edge_fall": np.linspace(0.0, 1.0, 64)},
                          "idle": {"drv_delay_s": 1.5e-12, "edge_rise": np.linspace(0.0, 1.0, 64),
                                   "edge_fall": np.linspace(0.0, 1.0, 64)}}}
    values.update(changes)
    return values


CORNER = {"name": "tt", "process": "tt", "vdd": 0.7, "temp": 25, "rscale": 1.0, "cscale": 1.0,
          "wl": 1.0}


def parse(text):
    table = {}
    for line in text.splitlines():
        words = line.split("#")[0].split()
        if words:
            table[words[0]] = [float(word) for word in words[1:]]
    return table


def test_format_params_delay_layout():
    # predrv_delay_s[(12 s + g) * 2 + d], mux_delay_s[2 k + d]
    table = parse(modelparams.format_params(CORNER, measured_values()))
    assert len(table["predrv_delay_s"]) == 48
    assert table["predrv_delay_s"][(12 * 1 + 5) * 2 + 1] == pytest.approx(44e-12 + 35e-12)
    assert table["mux_delay_s"][2 * 3 + 0] == pytest.approx(17e-12 + 3e-12)
    assert table["drv_delay_s"] == [pytest.approx(-3.5e-12)]
    assert len(table["drv_edge_rise"]) == 64 and table["drv_edge_lead_s"] == [pytest.approx(20e-12)]


def test_format_params_select_layout():
    # predrv_full_slope_s[2 s + d], predrv_idle_delay_s as predrv_delay_s
    table = parse(modelparams.format_params(CORNER, measured_values()))
    assert table["predrv_full_slope_s"] == pytest.approx([0.0, 1e-13, 2e-13, 3e-13])
    assert table["predrv_park_slope_s"][3] == pytest.approx(1.5e-13)
    assert table["predrv_idle_delay_s"][(12 * 1 + 5) * 2 + 1] == pytest.approx(20e-12 + 35e-12)
    assert table["drv_pre_delay_s"] == [pytest.approx(-2.5e-12)]
    assert table["drv_post_delay_s"] == [pytest.approx(-2.0e-12)]
    assert table["drv_idle_delay_s"] == [pytest.approx(1.5e-12)]
    for name in ("pre", "post", "idle"):
        for direction in ("rise", "fall"):
            assert len(table[f"drv_{name}_edge_{direction}"]) == 64


def test_format_params_wrong_select_shape_fails():
    values = measured_values()
    values["selects"]["idle_delay_s"] = np.zeros((12, 2))
    with pytest.raises(ParamsError):
        modelparams.format_params(CORNER, values)


def test_format_params_wrong_table_shape_fails():
    with pytest.raises(ParamsError):
        modelparams.format_params(CORNER, measured_values(mux_window_s=np.zeros(4)))


def test_format_params_tables():
    table = parse(modelparams.format_params(CORNER, measured_values()))
    assert len(table["drv_pu_g"]) == 64 and len(table["zrep_pu_g"]) == 64
    # the replica tables are tx_zrep's own, never scaled from the driver's
    assert table["zrep_pd_g"][63] == pytest.approx(0.0078, rel=1e-5)
    assert table["zrep_pu_g"][0] == pytest.approx(0.0031, rel=1e-5)
    assert len(table["chan_step_v"]) == 1201
    assert table["rref_ohm"] == [206.25]


def test_format_params_comparator_table():
    table = parse(modelparams.format_params(CORNER, measured_values()))
    assert len(table["cmp_threshold_v"]) == 64
    assert table["cmp_threshold_v"][0] == pytest.approx(67e-3)
    assert table["cmp_threshold_v"][63] == pytest.approx(-59e-3)
    assert "cmp_trim_step_v" not in table and "cmp_offset_v" not in table
    with pytest.raises(ParamsError):
        modelparams.format_params(CORNER, measured_values(cmp_threshold_v=np.zeros(63)))


@pytest.mark.parametrize("sign", [1, -1])
def test_trim_figures(sign):
    thresholds = sign * (3e-3 - 2e-3 * (np.arange(64) - 32))
    thresholds[sign * 10 % 64:] += sign * -1.5e-3
    figures = modelparams.trim_figures(thresholds)
    assert figures["trim_step_max_mv"] == pytest.approx(3.5)
    assert figures["trim_range_high_mv"] - figures["trim_range_low_mv"] == pytest.approx(127.5)
    with pytest.raises(ParamsError):
        modelparams.trim_figures(thresholds[:10])


def test_format_params_missing_value_fails():
    values = measured_values()
    del values["cmp_delay_s"]
    with pytest.raises(KeyError):
        modelparams.format_params(CORNER, values)


# ------------------------------------------------------------------------------
# Corner
# ------------------------------------------------------------------------------

def test_corner_crossed_values(tmp_path):
    environ = {"SIGNOFF_PROCESS": "ss", "SIGNOFF_VDD": "0.735", "SIGNOFF_TEMP": "-40",
               "SIGNOFF_RSCALE": "1.2", "SIGNOFF_CSCALE": "1.2", "SIGNOFF_WL": "2"}
    values = modelparams.corner(tmp_path, "tt", 1.0, environ)
    assert (values["process"], values["vdd"], values["temp"], values["wl"]) == ("ss", 0.735, -40, 2)
    assert ".temp -40" in values["include"]
    header = Path(values["header_path"]).read_text()
    assert "7nm_SS.pm" in header


def test_corner_missing_value_fails(tmp_path):
    with pytest.raises(ParamsError, match="SIGNOFF_TEMP"):
        modelparams.corner(tmp_path, "tt", 1.0, {"SIGNOFF_PROCESS": "ss", "SIGNOFF_VDD": "0.7",
                                                 "SIGNOFF_RSCALE": "1", "SIGNOFF_CSCALE": "1",
                                                 "SIGNOFF_WL": "1"})


# ------------------------------------------------------------------------------
# Wire load of the block decks
# ------------------------------------------------------------------------------

class DeckTaken(Exception):
    pass


def decks_at(tmp_path, monkeypatch, wl):
    """Text of every block deck at ss with wire load wl, none of them run."""
    folder = tmp_path / f"wl{wl:g}"
    values = modelparams.corner(folder, "ss", wl, {})
    decks = {}

    def take(run_folder, name, lines):
        decks[name] = [line.replace(str(folder), "RUN") for line in lines]
        raise DeckTaken(name)

    monkeypatch.setattr(modelparams, "simulate", take)
    with pytest.raises(DeckTaken):
        modelparams.driver_tables(values, str(folder / "zout"))
    with pytest.raises(DeckTaken):
        modelparams.driver_edges(values, str(folder / "edges"), 40, 41)
    with pytest.raises(DeckTaken):
        modelparams.clock_timing(values, str(folder / "clocks"))
    return decks


def test_decks_differ_in_wire_load_only(tmp_path, monkeypatch):
    single = decks_at(tmp_path, monkeypatch, 1)
    double = decks_at(tmp_path, monkeypatch, 2)
    assert sorted(single) == sorted(double) == ["clocks", "edges", "zout"]
    for name in single:
        assert len(single[name]) == len(double[name])
        changed = [(a, b) for a, b in zip(single[name], double[name]) if a != b]
        assert changed == [(".param vdd=0.665 rscale=1.2 cscale=1.2 wl=1",
                            ".param vdd=0.665 rscale=1.2 cscale=1.2 wl=2")], name


def test_stand_in_nets_carry_wire_load(tmp_path, monkeypatch):
    decks = decks_at(tmp_path, monkeypatch, 2)
    wire = "{0.15f*wl*cscale}"
    for net in ("main", "mainb", "pre", "preb", "post", "postb"):
        assert f"Cw_{net} {net} 0 {wire}" in decks["edges"]
    for net in ("ck0", "ck270", "cks0", "cks270", "lane0", "lane3", "lb_tap"):
        assert f"Cw_{net} {net} 0 {wire}" in decks["clocks"]


def test_calibration_carries_wire_load(tmp_path, monkeypatch):
    values = modelparams.corner(tmp_path, "ss", 2, {})
    given = {}

    def fake(folder, settings):
        given.update(settings)
        return {"zrep_pu_g": [1.0], "zrep_pd_g": [1.0], "cmp_threshold_v": [0.0] * 64,
                "cmp_delay_s": 30e-12}

    monkeypatch.setattr(modelparams.calib, "model_parameters", fake)
    modelparams.calibration(values, str(tmp_path / "calibration"))
    assert given["SIGNOFF_WL"] == "2"
    assert (given["SIGNOFF_RSCALE"], given["SIGNOFF_CSCALE"]) == ("1.2", "1.2")


# ------------------------------------------------------------------------------
# Channel step
# ------------------------------------------------------------------------------
# The span follows the channel's latency: about 3.05 ns on the project's
# channel and 5.04 ns on the held-out 2.5 ns stripline, which stopped the
# model step when the span was a fixed 3 ns.

@pytest.mark.parametrize("channel_file, latency", [(None, 0.545e-9),
                                                   ("tests/cases/channel_stripline.sp", 2.539e-9)])
def test_channel_step_follows_the_latency(tmp_path, monkeypatch, channel_file, latency):
    if channel_file is None:
        monkeypatch.delenv("LANE_CHANNEL", raising=False)
    else:
        monkeypatch.setenv("LANE_CHANNEL", channel_file)
    step, found = modelparams.channel_step(str(tmp_path))
    assert found == pytest.approx(latency, abs=5e-12)
    span = (step.size - 1) * modelparams.DT
    assert span == pytest.approx(latency + modelparams.STEP_SETTLE, abs=modelparams.DT)
    assert step[-1] == pytest.approx(0.49, abs=0.01)
    half = np.argmax(step > step[-1] / 2) * modelparams.DT
    assert half == pytest.approx(latency, abs=modelparams.DT)


def test_channel_step_too_short_to_settle_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("LANE_CHANNEL", "tests/cases/channel_stripline.sp")
    monkeypatch.setattr(modelparams, "STEP_SETTLE", 0.5e-9)
    with pytest.raises(ParamsError, match="still moves"):
        modelparams.channel_step(str(tmp_path))


# ------------------------------------------------------------------------------
# Pre-driver and driver at each select
# ------------------------------------------------------------------------------
# A synthetic select run: every bus follows its group's pull with the delay
# of the all-main table plus chosen slopes in the units fully on and parked on
# its input, drv_en moves the groups to their idle sets with chosen delays, and
# padp and padn follow the unit-weighted pulls with 10 ps ramps placed a
# chosen driver delay after each bus crossing.

FULL_SLOPE = np.array([[0.15e-12, 0.13e-12], [0.14e-12, 0.16e-12]])
PARK_SLOPE = np.array([[0.07e-12, 0.05e-12], [0.06e-12, 0.08e-12]])
MAIN_DELAY = (40e-12 + 0.3e-12 * np.arange(12)[None, :, None]
              + np.array([0.0, 0.5e-12])[:, None, None] + np.array([0.0, 1.0e-12])[None, None, :])
IDLE_INTO = 25e-12 + 0.2e-12 * np.arange(12)
IDLE_OUT = 60e-12 - 0.2e-12 * np.arange(12)
DRIVER = {"main": 3e-12, "pre": 2e-12, "post": 3.5e-12, "idle": 4e-12}


def select_run():
    names = {codemap.MAIN: "main", codemap.PRE: "pre", codemap.POST: "post"}
    streams = modelparams.select_streams()
    roles, loads = modelparams.input_loads(codemap.select_bits(*modelparams.SELECT_TAPS))
    stop = modelparams.DRIVER_START + modelparams.SELECT_BITS * UI
    t = np.arange(0.0, stop, 0.25e-12)

    def at(k):
        return modelparams.DRIVER_START + k * UI

    def pull(group, side, k):
        """1 when the group pulls its pad up during UI k."""
        if not streams["drv_en"][k]:
            return int(codemap.IDLE_HIGH[group])
        level = streams[names[roles[group]]][k]
        level = level if roles[group] == codemap.MAIN else 1 - level
        return level if side == 0 else 1 - level

    def ramp(changes, levels, width):
        return bits_wave_at(t, changes, levels, width)

    buses = [[None] * 12 for _ in range(2)]
    pads = [np.zeros_like(t), np.zeros_like(t)]
    for side in range(2):
        for group in range(12):
            changes, levels = [], [pull(group, side, 0)]
            pad_changes = []
            for k in range(1, modelparams.SELECT_BITS):
                before, after = pull(group, side, k - 1), pull(group, side, k)
                if before == after:
                    continue
                direction = 0 if after else 1
                if streams["drv_en"][k] != streams["drv_en"][k - 1]:
                    delay = IDLE_INTO[group] if not streams["drv_en"][k] else IDLE_OUT[group]
                    kind = "idle"
                else:
                    full, parked = loads[roles[group]]
                    delay = (MAIN_DELAY[side, group, direction]
                             + FULL_SLOPE[side, direction] * (full - codemap.TOTAL_HALF)
                             + PARK_SLOPE[side, direction] * parked)
                    kind = names[roles[group]]
                changes.append(at(k) + delay)
                pad_changes.append(at(k) + delay + DRIVER[kind])
                levels.append(after)
            buses[side][group] = VDD * (1 - ramp(changes, levels, 5e-12))
            pads[side] += codemap.HALF_UNITS[group] / 66 * ramp(pad_changes, levels, 10e-12)
    padp, padn = (0.175 + 0.35 * pad for pad in pads)
    cursors = [VDD * ramp([at(k) for k in range(1, modelparams.SELECT_BITS)
                           if streams[name][k] != streams[name][k - 1]],
                          [streams[name][0]] + [streams[name][k]
                                                for k in range(1, modelparams.SELECT_BITS)
                                                if streams[name][k] != streams[name][k - 1]],
                          5e-12)
               for name in ("pre", "main", "post", "drv_en")]
    complements = [VDD - cursor for cursor in cursors[:3]]
    return t, cursors + [padp, padn] + buses[0] + buses[1] + complements


def bits_wave_at(t, changes, levels, width):
    """levels[i] after changes[i - 1], with linear ramps of width centred on each change."""
    v = np.full_like(t, float(levels[0]))
    for when, before, after in zip(changes, levels[:-1], levels[1:]):
        v = np.where(t >= when - width / 2,
                     before + (after - before) * np.clip((t - when) / width + 0.5, 0.0, 1.0), v)
    return v


def test_input_loads_of_the_select_run():
    roles, loads = modelparams.input_loads(codemap.select_bits(3, 13, 0))
    assert [g for g in range(12) if roles[g] == codemap.PRE] == [4, 8]
    assert [g for g in range(12) if roles[g] == codemap.POST] == [1, 10]
    assert loads == {codemap.MAIN: (47, 13), codemap.PRE: (6, 0), codemap.POST: (13, 47)}
    _, idle = modelparams.input_loads(codemap.select_bits(0, 0, 1))
    assert idle[codemap.PRE] == (0, 8)


def test_analyse_selects_known_answer():
    t, waves = select_run()
    found = modelparams.analyse_selects(t, waves, VDD, MAIN_DELAY)
    assert found["full_slope_s"] == pytest.approx(FULL_SLOPE, abs=0.005e-12)
    assert found["park_slope_s"] == pytest.approx(PARK_SLOPE, abs=0.005e-12)
    assert found["fit_s"] < 0.1e-12
    for group in range(12):
        into = 0 if codemap.IDLE_HIGH[group] else 1
        for side in range(2):
            assert found["idle_delay_s"][side, group, into] == pytest.approx(IDLE_INTO[group],
                                                                             abs=0.1e-12)
            assert found["idle_delay_s"][side, group, 1 - into] == pytest.approx(IDLE_OUT[group],
                                                                                 abs=0.1e-12)
    for name in ("pre", "post", "idle"):
        assert found[name]["drv_delay_s"] == pytest.approx(DRIVER[name], abs=0.3e-12), name
        rise = found[name]["edge_rise"]
        assert rise[8] == pytest.approx(0.5, abs=0.02)
        assert rise[3] == pytest.approx(0.0, abs=0.01) and rise[13] == pytest.approx(1.0, abs=0.01)


def test_analyse_selects_bad_fit_fails():
    # main delays off by 4 ps in one group leave a residual the slopes cannot take
    t, waves = select_run()
    skewed = MAIN_DELAY.copy()
    skewed[:, 3, :] += 4e-12
    with pytest.raises(ParamsError, match="load fit"):
        modelparams.analyse_selects(t, waves, VDD, skewed)


def test_analyse_selects_missing_edge_fails():
    t, waves = select_run()
    waves[0] = np.full_like(t, VDD)
    with pytest.raises(ParamsError):
        modelparams.analyse_selects(t, waves, VDD, MAIN_DELAY)


# ------------------------------------------------------------------------------
# Decks of each measure
# ------------------------------------------------------------------------------

def fake_decks(monkeypatch):
    """Every deck replaced by a stand-in that records its name and spends 1 CPU s."""
    called = []

    def deck(name, result):
        def run(*args):
            called.append(name)
            return result
        return run

    table = np.linspace(0.013, 0.032, 64)
    monkeypatch.setattr(modelparams, "driver_tables", deck("zout", (table, table, 1.0)))
    monkeypatch.setattr(modelparams, "driver_edges", deck("edges", ({"bus_delay_s": 1}, 1.0)))
    monkeypatch.setattr(modelparams, "driver_selects", deck("selects", ({"fit_s": 0.0}, 1.0)))
    monkeypatch.setattr(modelparams, "channel_step", deck("channel", (np.zeros(4), 545e-12)))
    monkeypatch.setattr(modelparams, "clock_timing", deck("clocks", ({"ckbuf_delay_s": 1}, 1.0)))
    monkeypatch.setattr(modelparams, "calibration", deck("calibration", ({"cmp_delay_s": 1}, 1.0)))
    return called


def test_measure_driver_runs_the_driver_path_only(tmp_path, monkeypatch):
    called = fake_decks(monkeypatch)
    measured = modelparams.measure_driver(CORNER, str(tmp_path))
    assert called == ["zout", "edges", "selects", "channel"]
    assert measured["cpu_s"] == pytest.approx(3.0)
    assert measured["code_pu_50"] == modelparams.nearest_code(np.linspace(0.013, 0.032, 64), 50.0)
    assert "ckbuf_delay_s" not in measured and "cmp_delay_s" not in measured


def test_measure_runs_every_deck(tmp_path, monkeypatch):
    called = fake_decks(monkeypatch)
    measured = modelparams.measure(CORNER, str(tmp_path))
    assert called == ["zout", "edges", "selects", "channel", "clocks", "calibration"]
    assert measured["cpu_s"] == pytest.approx(5.0)
    assert measured["ckbuf_delay_s"] == 1 and measured["cmp_delay_s"] == 1


def test_format_params_note_replaces_the_replica_line():
    text = modelparams.format_params(CORNER, measured_values(), ["Stand-ins for the clocks."])
    assert "# Stand-ins for the clocks.\n" in text
    assert "tx_zrep's own" not in text
    assert "# The replica tables are tx_zrep's own" in modelparams.format_params(CORNER,
                                                                                measured_values())


# ------------------------------------------------------------------------------
# Phase skew for design work
# ------------------------------------------------------------------------------

def pulse_delays(lines):
    return [float(line.split("PULSE(")[1].split()[2]) for line in lines if "PULSE(" in line]


def test_phases_skew_delays_one_phase_only():
    names = ["ck0", "ck90", "ck180", "ck270"]
    plain = pulse_delays(modelparams.phases(0.7, names))
    skewed = pulse_delays(modelparams.phases(0.7, names, skew=4e-12))
    shift = [b - a for a, b in zip(plain, skewed)]
    expected = [4e-12 if k == modelparams.SKEWED_PHASE else 0.0 for k in range(4)]
    assert shift == pytest.approx(expected, abs=1e-16)
    assert plain == pytest.approx([modelparams.FIRST_EDGE + k * modelparams.UI for k in range(4)])
