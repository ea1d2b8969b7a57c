# ------------------------------------------------------------------------------
# test_simrun.py    progress and answer of a signoff sim run
# ------------------------------------------------------------------------------

import os
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import simrun  # noqa: E402
from simrun import AnswerError  # noqa: E402

LANE_LOG = """# edge.sp: 1.20 of 2.00 ns simulated (60%)
pre = 0
post = 21
far_eye_mv = 104.83
prbs_bits = 127
prbs_errors = 3
# lane.sp: 6.11 of 12.22 ns simulated (50%)
model_far_eye_mv = 106.4
cpu_s = 812.5
"""


# ------------------------------------------------------------------------------
# Figures and answer
# ------------------------------------------------------------------------------

def test_progress_lines_are_no_figures():
    figures = simrun.figures(LANE_LOG)
    assert figures["far_eye_mv"] == [104.83]
    assert figures["prbs_errors"] == [3.0]
    assert not any(name.startswith("#") or "sp" in name for name in figures)


def test_garbled_figure_fails():
    with pytest.raises(AnswerError, match="far_eye_mv"):
        simrun.figures("far_eye_mv = open\n")


def test_lane_answer():
    # bits and errors differ, so a swap shows
    line = simrun.answer("lane", "ss, wire load 2", LANE_LOG)
    assert line == ("lane at ss, wire load 2: 127 PRBS7 bits compared, 3 errors, "
                    "far eye 104.8 mV (schematic)")


def test_loopback_answer():
    text = "prbs_bits = 127\nprbs_errors = 0\nsample_offset_ui = -0.0876\n"
    assert simrun.answer("loopback", "tt, wire load 1", text) == (
        "loopback at tt, wire load 1: 127 PRBS7 bits compared, 0 errors, "
        "sampling offset -0.088 UI (schematic)")


def test_missing_figure_fails():
    with pytest.raises(AnswerError, match="printed no far_eye_mv"):
        simrun.answer("lane", "tt", LANE_LOG.replace("far_eye_mv = 104.83\n", ""))


def test_figure_printed_twice_fails():
    with pytest.raises(AnswerError, match="prbs_errors 2 times"):
        simrun.answer("lane", "tt", LANE_LOG + "prbs_errors = 0\n")


@pytest.mark.parametrize("command, place", [
    (["signoff", "sim", "c.toml", "lane", "--corner", "ss", "--at", "wl=2", "--out", "x"],
     "ss, wire load 2"),
    (["signoff", "sim", "c.toml", "zcomp", "--corner", "ff", "--out", "x"], "ff"),
    (["signoff", "sim", "c.toml", "lane", "--out", "x"], "its corners"),
])
def test_where(command, place):
    assert simrun.where(command) == place


# ------------------------------------------------------------------------------
# Whole run with a stand-in for signoff
# ------------------------------------------------------------------------------
# The stand-in writes the bench's command.log in steps, as a command bench
# does under signoff, and prints a summary of its own at the end.

STAND_IN = """import os, sys, time
out = sys.argv[sys.argv.index("--out") + 1]
folder = os.path.join(out, "spec", "lane", "tt_wl_1.0")
os.makedirs(folder, exist_ok=True)
with open(os.path.join(folder, "command.log"), "w") as log:
    for line in {lines!r}:
        log.write(line + "\\n")
        log.flush()
        time.sleep(0.05)
print("lane tt wl=1.0: stand-in summary")
sys.exit({status})
"""


def stand_in(tmp_path, text, status=0):
    script = tmp_path / "signoff_stand_in.py"
    script.write_text(STAND_IN.format(lines=text.splitlines(), status=status))
    return [sys.executable, str(script), "--corner", "tt", "--at", "wl=1"]


def test_run_echoes_progress_and_ends_with_the_answer(tmp_path, capfd):
    out = tmp_path / "out"
    # an older run's log, which signoff would remove, must not be read
    old = out / "spec" / "lane" / "old"
    old.mkdir(parents=True)
    (old / "command.log").write_text("prbs_bits = 1\nprbs_errors = 99\nfar_eye_mv = 1\n")
    os.utime(old / "command.log", (1e9, 1e9))

    status = simrun.main(["--out", str(out), "--answer", "lane", "--"] + stand_in(tmp_path, LANE_LOG),
                         poll_s=0.02)
    assert status == 0
    lines = capfd.readouterr().out.splitlines()
    assert lines[1:3] == ["# edge.sp: 1.20 of 2.00 ns simulated (60%)",
                          "# lane.sp: 6.11 of 12.22 ns simulated (50%)"]
    assert not any(" = " in line for line in lines)
    assert lines[-2] == "lane tt wl=1.0: stand-in summary"
    assert lines[-1] == ("lane at tt, wire load 1: 127 PRBS7 bits compared, 3 errors, "
                         "far eye 104.8 mV (schematic)")


def test_failed_bench_gives_no_answer(tmp_path, capfd):
    text = "# lane.sp: 0.61 of 12.22 ns simulated (5%)\nlane bench failed: only 12 bits received\n"
    status = simrun.main(["--out", str(tmp_path / "out"), "--answer", "lane", "--"]
                         + stand_in(tmp_path, text, status=1), poll_s=0.02)
    assert status == 1
    lines = capfd.readouterr().out.splitlines()
    assert "lane bench failed: only 12 bits received" in lines
    assert lines[-1].startswith("lane at tt, wire load 1: the bench printed no prbs_bits")


def test_missing_answer_fails_a_passing_run(tmp_path, capfd):
    status = simrun.main(["--out", str(tmp_path / "out"), "--answer", "lane", "--"]
                         + stand_in(tmp_path, "cpu_s = 1\n"), poll_s=0.02)
    assert status == 1


def test_missing_command_fails(tmp_path):
    assert simrun.main(["--out", str(tmp_path), "--", str(tmp_path / "no-signoff")]) == 2
