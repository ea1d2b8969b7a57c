# ------------------------------------------------------------------------------
# test_wake.py      wake target on the model alone
# ------------------------------------------------------------------------------

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import runlock  # noqa: E402
import wake  # noqa: E402
from model import ModelError  # noqa: E402


def test_summary_names_corner_wire_load_and_word_clocks():
    assert wake.summary("ss", 2.0, {"wake_cycles": 3.0, "pre": 0.0}) == (
        "wake at ss, wire load 2: 3 word clocks from idle to the first error-free far-end "
        "word (model)")


def test_summary_without_the_wake_fails():
    with pytest.raises(ModelError, match="wake_cycles"):
        wake.summary("tt", 1.0, {"far_eye_mv": 104.8})


def test_run_folder_in_use_is_refused(tmp_path, capsys):
    folder = tmp_path / "tt-wl1"
    with runlock.hold(str(folder) + ".lock"):
        assert wake.main(["--corner", "tt", "--dir", str(folder)]) == 1
    assert "another run is using" in capsys.readouterr().err
    assert not folder.exists()

