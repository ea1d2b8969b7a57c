# ------------------------------------------------------------------------------
# test_model_lane.py    lane model with the logic on an ideal channel
# ------------------------------------------------------------------------------
# Builds the Verilator model once (about a CPU minute) and runs it on the test
# parameters, whose channel settles inside a UI, so the far-end eye is known
# by hand from the codes that the logic finds.

import shutil
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "benches"))

import model  # noqa: E402

PARAMS = CASES / "model_params_tt.txt"


@pytest.fixture(scope="module")
def lane(tmp_path_factory):
    if shutil.which("verilator") is None:
        pytest.fail("Verilator is not on PATH")
    folder = tmp_path_factory.mktemp("model_lane")
    binary, _ = model.build(str(folder))
    return folder, binary


def table_value(name, index):
    for line in PARAMS.read_text().splitlines():
        words = line.split("#")[0].split()
        if words and words[0] == name:
            return float(words[1 + index])
    raise KeyError(name)


def test_search_and_final_on_ideal_channel(lane):
    folder, binary = lane
    figures = model.run_model(str(folder), str(PARAMS), binary)

    # no ISI, so no equalisation beats none
    assert (figures["pre"], figures["post"], figures["swing"]) == (0, 0, 0)

    # full swing into the 100 ohm divider, scaled by the calibrated source
    r_p = 1.0 / table_value("drv_pu_g", int(figures["zcode_pu"]))
    r_n = 1.0 / table_value("drv_pd_g", int(figures["zcode_pd"]))
    expected = 0.7 * (100.0 + 100.0) / (r_p + r_n + 100.0) * 1e3
    assert figures["far_eye_mv"] == pytest.approx(expected, rel=0.005)

    # the replica tables put 50 ohm between pull-up codes 25 and 26 and at
    # pull-down code 23.6, and the trim leaves about a step of offset
    assert 24 <= figures["zcode_pu"] <= 27
    assert 23 <= figures["zcode_pd"] <= 26
    assert figures["far_eye_errors"] == 0
    assert figures["wake_cycles"] <= 32
    assert 0 < figures["bringup_us"] < 10
    assert figures["loopback_errors"] == 0 and figures["loopback_bits"] > 1000
    assert figures["digital_errors"] == 0


def test_missing_parameter_stops_the_model(lane, tmp_path):
    folder, binary = lane
    text = "\n".join(line for line in PARAMS.read_text().splitlines()
                     if not line.startswith("mux_delay_s"))
    broken = tmp_path / "params.txt"
    broken.write_text(text + "\n")
    with pytest.raises(model.ModelError):
        model.run(binary, str(broken), str(folder), "final")


def test_inverted_channel_step_stops_the_model(lane, tmp_path):
    # a step of the wrong sign would invert the far end; the channel model
    # refuses a settled value outside 0 to 1 V
    folder, binary = lane
    lines = []
    for line in PARAMS.read_text().splitlines():
        if line.startswith("chan_step_v"):
            words = line.split()
            line = " ".join([words[0]] + [f"{-float(word):g}" for word in words[1:]])
        lines.append(line)
    inverted = tmp_path / "params.txt"
    inverted.write_text("\n".join(lines) + "\n")
    with pytest.raises(model.ModelError):
        model.run_model(str(tmp_path), str(inverted), binary, taps=(0, 0, 0))
