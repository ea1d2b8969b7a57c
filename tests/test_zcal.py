# ------------------------------------------------------------------------------
# test_zcal.py      short calibration bench: stand-ins, Zout and model run
# ------------------------------------------------------------------------------

import shutil
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import model  # noqa: E402
import modelparams  # noqa: E402
import zcal  # noqa: E402

DT = modelparams.DT


# ------------------------------------------------------------------------------
# Lane stand-ins
# ------------------------------------------------------------------------------

def test_edge_table_crosses_at_the_lead():
    edge = zcal.edge_table()
    lead = int(round(modelparams.EDGE_LEAD / DT))
    assert edge[lead] == pytest.approx(0.5)
    assert edge[0] == 0.0 and edge[-1] == 1.0
    assert np.all(np.diff(edge) >= 0)
    # 10 ps from 0 to 1, so 2 ticks either side of the crossing
    assert edge[lead - 2] == pytest.approx(0.0) and edge[lead + 2] == pytest.approx(1.0)


def test_channel_table_delay_and_level():
    step = zcal.channel_table()
    delay = int(round(zcal.CHANNEL_DELAY_S / DT))
    assert step.size == zcal.CHANNEL_SAMPLES
    assert np.all(step[:delay + 1] == 0.0)
    assert step[delay + 2] == pytest.approx(0.25)
    assert np.all(step[delay + 4:] == pytest.approx(0.5))


# ------------------------------------------------------------------------------
# Zout at the codes
# ------------------------------------------------------------------------------

PULL_UP = 1.0 / np.linspace(80.0, 30.0, 64)
PULL_DOWN = 1.0 / np.linspace(90.0, 40.0, 64)


def test_model_zout_known_tables():
    zout = zcal.model_zout(PULL_UP, PULL_DOWN, 10, 20)
    up = 80.0 - 10 * 50.0 / 63
    down = 90.0 - 20 * 50.0 / 63
    assert zout == pytest.approx({"zout_padp_up_ohm": up, "zout_padp_down_ohm": down,
                                  "zout_padn_up_ohm": up, "zout_padn_down_ohm": down})


def test_model_zout_takes_each_table_its_own_way():
    # swapping tables or codes must show
    straight = zcal.model_zout(PULL_UP, PULL_DOWN, 10, 20)
    assert zcal.model_zout(PULL_DOWN, PULL_UP, 10, 20) != pytest.approx(straight)
    assert zcal.model_zout(PULL_UP, PULL_DOWN, 20, 10) != pytest.approx(straight)


@pytest.mark.parametrize("code", [-1, 64, 2.5])
def test_model_zout_refuses_a_wrong_code(code):
    with pytest.raises(zcal.ZcalError):
        zcal.model_zout(PULL_UP, PULL_DOWN, code, 20)


def test_model_zout_refuses_a_dead_table():
    broken = PULL_DOWN.copy()
    broken[20] = 0.0
    with pytest.raises(zcal.ZcalError):
        zcal.model_zout(PULL_UP, broken, 10, 20)
    broken[20] = np.nan
    with pytest.raises(zcal.ZcalError):
        zcal.model_zout(PULL_UP, broken, 10, 20)


def test_codes_need_every_result():
    results = {"zcode_pu": 25.0, "zcode_pd": 24.0, "trim": 30.0, "state": 7.0}
    assert zcal.calibrated_codes(results) == {"zcode_pu": 25, "zcode_pd": 24, "trim": 30}
    for name in results:
        partial = dict(results)
        del partial[name]
        with pytest.raises(zcal.ZcalError):
            zcal.calibrated_codes(partial)


# ------------------------------------------------------------------------------
# Calibration on the model with stand-ins
# ------------------------------------------------------------------------------
# Pad tables g(code) = (0.65 + 0.015 code) / (k 50 ohm), k = 1.03 up and 0.995
# down, and a replica of 8/33 of the pad, which puts 50 ohm between pull-up
# codes 25 and 26 and at pull-down code 23.6.

CORNER = {"name": "tt", "process": "tt", "vdd": 0.7, "temp": 25.0, "rscale": 1.0,
          "cscale": 1.0, "wl": 1.0}


def pad_table(k, legs=(1, 2, 4, 8, 16, 32)):
    codes = np.arange(64)
    weight = sum(np.where(codes & (1 << bit), legs[bit], 0) for bit in range(6))
    return (0.65 + 0.015 * weight) / (k * 50.0)


def calibrate(folder, binary, replica_pu):
    measured = zcal.lane_standins()
    measured.update({"zrep_pu_g": replica_pu, "zrep_pd_g": pad_table(0.995) * 8 / 33,
                     "cmp_threshold_v": 0.004 + 0.002 * (np.arange(64) - 32), "cmp_delay_s": 30e-12,
                     "drv_pu_g": pad_table(1.03), "drv_pd_g": pad_table(0.995)})
    folder.mkdir()
    params = folder / "model_params.txt"
    params.write_text(modelparams.format_params(CORNER, measured))
    results, _, _ = model.run(binary, str(params), str(folder), "final")
    codes = zcal.calibrated_codes(results)
    return codes, zcal.model_zout(measured["drv_pu_g"], measured["drv_pd_g"],
                                  codes["zcode_pu"], codes["zcode_pd"])


@pytest.fixture(scope="module")
def binary(tmp_path_factory):
    if shutil.which("verilator") is None:
        pytest.fail("Verilator is not on PATH")
    built, _ = model.build(str(tmp_path_factory.mktemp("zcal_model")))
    return built


def test_stand_ins_bring_the_model_up(tmp_path, binary):
    codes, zout = calibrate(tmp_path / "good", binary, pad_table(1.03) * 8 / 33)
    assert 24 <= codes["zcode_pu"] <= 27
    assert 23 <= codes["zcode_pd"] <= 26
    assert all(45 < value < 55 for value in zout.values())


def test_replica_leg_of_wrong_weight_moves_zout(tmp_path, binary):
    _, good = calibrate(tmp_path / "good", binary, pad_table(1.03) * 8 / 33)
    # the replica's pull-up leg of trim bit 3 at half its weight
    codes, wrong = calibrate(tmp_path / "wrong", binary, pad_table(1.03, (1, 2, 4, 4, 16, 32)) * 8 / 33)
    assert abs(wrong["zout_padp_up_ohm"] - good["zout_padp_up_ohm"]) > 1.0


@pytest.mark.parametrize("change, message", [("turned", "steps by"), ("short", "holds 63 values"),
                                             ("wide", "out of range")])
def test_model_refuses_a_bad_trim_table(tmp_path, binary, change, message):
    measured = zcal.lane_standins()
    measured.update({"zrep_pu_g": pad_table(1.03) * 8 / 33, "zrep_pd_g": pad_table(0.995) * 8 / 33,
                     "cmp_threshold_v": 0.004 + 0.002 * (np.arange(64) - 32), "cmp_delay_s": 30e-12,
                     "drv_pu_g": pad_table(1.03), "drv_pd_g": pad_table(0.995)})
    table = list(measured["cmp_threshold_v"])
    if change == "turned":
        table[40] = table[38]
    if change == "short":
        table = table[:63]
    if change == "wide":
        table[0] = -0.4
    lines = modelparams.format_params(CORNER, measured).splitlines()
    lines = [" ".join(["cmp_threshold_v"] + [f"{value:.6e}" for value in table])
             if line.startswith("cmp_threshold_v") else line for line in lines]
    params = tmp_path / "model_params.txt"
    params.write_text("\n".join(lines) + "\n")
    with pytest.raises(model.ModelError):
        model.run(binary, str(params), str(tmp_path), "final")
    assert message in (tmp_path / "model_final.log").read_text()

