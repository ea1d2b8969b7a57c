# ------------------------------------------------------------------------------
# test_spicerun.py  ngspice runner and log check on canned logs
# ------------------------------------------------------------------------------

import os
import re
import sys
import time
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "benches"))
import spicerun  # noqa: E402


def log(name):
    return (CASES / name).read_text()


# ------------------------------------------------------------------------------
# Clean logs
# ------------------------------------------------------------------------------
# The ASAP7 log carries the card's "unrecognized parameter ... - ignored" lines,
# which every kit deck prints and which must not fail a run.

@pytest.mark.parametrize("name", ["spicerun_clean.log", "spicerun_clean_rc.log"])
def test_clean_log_passes(name):
    spicerun.check_log(log(name))


# ------------------------------------------------------------------------------
# Logs that must fail
# ------------------------------------------------------------------------------
# Each planted log is the clean ASAP7 log with one line added, so the line named
# in the message is the one that failed it.

PLANTED = {
    "spicerun_error_upper.log":    "Error: measure  tpd  :  out of interval",
    "spicerun_error_lower.log":    "xtop.xsst: error: bad instance parameter value",
    "spicerun_fatal.log":          "Fatal: memory allocation of the KLU matrix",
    "spicerun_undefined_only.log": "Undefined parameter [rref]",
    "spicerun_ignored.log":        "on line 6, ignored",
    "spicerun_not_valid.log":      "is not a valid capacitor instance line",
    "spicerun_timestep.log":       "Timestep too small; time = 1.3012e-09",
    "spicerun_do_analyses.log":    "doAnalyses: TRAN:",
    "spicerun_aborted.log":        "tran simulation(s) aborted",
}


@pytest.mark.parametrize("name, line", sorted(PLANTED.items()))
def test_planted_line_fails(name, line):
    text = log(name)
    assert text.replace(line, "") != text
    with pytest.raises(spicerun.SpiceError, match=re.escape(line)):
        spicerun.check_log(text)


# These logs were written by ngspice 45 on decks with the fault in them.
@pytest.mark.parametrize("name", ["spicerun_unknown_subckt.log",
                                  "spicerun_undefined_parameter.log",
                                  "spicerun_dropped_resistor.log"])
def test_real_failure_log_fails(name):
    with pytest.raises(spicerun.SpiceError):
        spicerun.check_log(log(name))


@pytest.mark.parametrize("text", ["", "\n\n   \n", None])
def test_empty_log_fails(text):
    with pytest.raises(spicerun.SpiceError):
        spicerun.check_log(text)


def test_blank_log_file_fails():
    with pytest.raises(spicerun.SpiceError):
        spicerun.check_log(log("spicerun_blank.log"))
    with pytest.raises(spicerun.SpiceError):
        spicerun.check_log(log("spicerun_empty.log"))


# ------------------------------------------------------------------------------
# Runner on real decks
# ------------------------------------------------------------------------------

RC = """rc step
V1 a 0 pulse(0 0.7 10p 10p 10p 1n 2n)
R1 a b 1k
{second}
C1 b 0 10f
.control
tran 1p 200p
meas tran vb find v(b) at=100p
.endc
.end
"""


def deck(folder, second="R2 b 0 1meg"):
    folder.mkdir(parents=True, exist_ok=True)
    spicerun.write_spiceinit(str(folder))
    (folder / "rc.sp").write_text(RC.format(second=second))
    return str(folder)


def test_run_clean_deck(tmp_path):
    folder = deck(tmp_path)
    cpu = spicerun.run(folder, "rc.sp", 60)
    assert 0 <= cpu < 30
    text = (tmp_path / "rc.log").read_text()
    assert "vb" in text
    assert "set num_threads=1" in (tmp_path / ".spiceinit").read_text()


def test_run_dropped_element_fails(tmp_path):
    # ngspice exits 0 here, so only the log shows the lost resistor
    folder = deck(tmp_path, second="R2 b 0")
    with pytest.raises(spicerun.SpiceError, match="not a valid"):
        spicerun.run(folder, "rc.sp", 60)


def test_run_unknown_subcircuit_fails(tmp_path):
    folder = deck(tmp_path, second="X2 b 0 nowhere")
    with pytest.raises(spicerun.SpiceError):
        spicerun.run(folder, "rc.sp", 60)


def test_run_missing_deck_fails(tmp_path):
    with pytest.raises(spicerun.SpiceError):
        spicerun.run(str(tmp_path), "absent.sp", 60)


def test_run_time_out_fails(tmp_path):
    folder = deck(tmp_path)
    with pytest.raises(spicerun.SpiceError):
        spicerun.run(folder, "rc.sp", 1e-3)


# ------------------------------------------------------------------------------
# Operating point fall-backs
# ------------------------------------------------------------------------------

STEPPING = """Note: Starting dynamic gmin stepping
Warning: Dynamic gmin stepping failed
Note: Starting true gmin stepping
Warning: True gmin stepping failed
Note: Starting source stepping
Warning: source stepping failed
Note: Transient op started
"""


def test_stepping_fall_back_that_ends_well_passes():
    spicerun.check_log(STEPPING + "Note: Transient op finished successfully\nngspice-45 done\n")


def test_stepping_fall_back_that_ends_badly_fails():
    with pytest.raises(spicerun.SpiceError, match="Transient op failed"):
        spicerun.check_log(STEPPING + "Warning: Transient op failed, timestep too small\n")


def test_singular_matrix_inside_a_failed_stepping_passes():
    # an idle driver operating point at ss with doubled wire load, found by source stepping
    spicerun.check_log(log("spicerun_op_singular_stepping.log"))


SINGULAR = "Warning: singular matrix:  check node n.x1.m1#di\n"


def test_singular_matrix_of_the_first_newton_passes():
    # an idle driver operating point at tt, found by dynamic gmin stepping
    spicerun.check_log(log("spicerun_op_singular_newton.log"))
    spicerun.check_log(SINGULAR + "Note: Starting dynamic gmin stepping\n"
                       "Note: Dynamic gmin stepping completed\n")


@pytest.mark.parametrize("text", [
    # in the transient, after the operating point
    "Note: Source stepping completed\n Reference value :  1.0e-12\n" + SINGULAR,
    # inside an attempt that the log never reports failed
    "Note: Starting true gmin stepping\n" + SINGULAR + "Note: True gmin stepping completed\n",
    "Note: Starting true gmin stepping\n" + SINGULAR,
    # after a failed attempt has ended, or inside one that another attempt's failure does not close
    "Note: Starting true gmin stepping\nWarning: True gmin stepping failed\n" + SINGULAR,
    "Note: Starting source stepping\n" + SINGULAR + "Warning: True gmin stepping failed\n",
    # in the transient or after an operating point was found, and a later stepping
    " Reference value :  1.0e-12\n" + SINGULAR + "Note: Starting dynamic gmin stepping\n",
    "Note: Source stepping completed\n" + SINGULAR + "Note: Starting dynamic gmin stepping\n",
    # before a stepping of its own that never ends
    SINGULAR,
])
def test_singular_matrix_elsewhere_fails(text):
    with pytest.raises(spicerun.SpiceError, match="singular matrix"):
        spicerun.check_log(text)


def test_a_failed_measure_still_fails():
    with pytest.raises(spicerun.SpiceError, match="failed"):
        spicerun.check_log("ngspice-45\n meas tran tp when v(y)=0.35 fall=1 failed!\n")


# ------------------------------------------------------------------------------
# Progress
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("text, value", [("1.2e-9", 1.2e-9), ("250p", 250e-12), ("3meg", 3e6),
                                         ("10m", 10e-3), ("1ns", 1e-9), (".5u", 0.5e-6),
                                         ("2", 2.0)])
def test_spice_number(text, value):
    assert spicerun.spice_number(text) == pytest.approx(value, rel=1e-12)


@pytest.mark.parametrize("text", ["{stop}", "abc", "", "1.2.3"])
def test_spice_number_refuses_other_words(text):
    assert spicerun.spice_number(text) is None


LANE_LIKE = """kurbel-tx lane deck
.tran 0.5p 1.2345e-08 0 5.0e-12 uic
.control
run
wrdata far.txt v(farp)
.endc
"""


@pytest.mark.parametrize("text, stop", [
    (LANE_LIKE, 1.2345e-8),
    (RC, 200e-12),
    (LANE_LIKE.replace("1.2345e-08", "{tstop}"), None),
    (LANE_LIKE + "tran 1p 2n\n", None),
    (LANE_LIKE.replace(".control", ".ac dec 10 1 1g\n.control"), None),
    (LANE_LIKE.replace("run", "run\nalterparam x=2\nreset\nrun"), None),
    ("title\n.op\n.end\n", None),
])
def test_transient_stop(text, stop):
    found = spicerun.transient_stop(text)
    assert found == (pytest.approx(stop) if stop else None)


def test_simulated_time_takes_the_last_complete_value():
    text = " Reference value :  2.65795e-09\r Reference value :  5.62195e-09\r Reference value :  7.1"
    assert spicerun.simulated_time(text) == pytest.approx(5.62195e-9)
    assert spicerun.simulated_time("Circuit: rc step\n") is None


def test_progress_prints_each_step_once():
    lines = []

    class Stream:
        def write(self, text):
            lines.extend(part for part in text.splitlines() if part)

        def flush(self):
            pass

    progress = spicerun.Progress("lane.sp", 10e-9, stream=Stream())
    for simulated in (0.3e-9, 0.6e-9, 0.7e-9, 2.6e-9, 2.9e-9, 10e-9):
        progress.update(simulated)
    assert lines == ["# lane.sp: 0.60 of 10.00 ns simulated (6%)",
                     "# lane.sp: 2.60 of 10.00 ns simulated (26%)",
                     "# lane.sp: 10.00 of 10.00 ns simulated (100%)"]
    # a progress line must never read as a 'name = number' figure
    assert all(line.startswith("# ") and "=" not in line for line in lines)


def test_progress_without_a_stop_prints_nothing(capsys):
    assert spicerun.Progress("ac.sp", None).update(1e-9) is None
    assert capsys.readouterr().err == ""


# A stand-in for ngspice writes reference values as ngspice -b does, a few a
# second, so the runner's progress can be checked without a simulation.
STAND_IN = """#!{python}
import sys, time
print("Circuit: stand-in", flush=True)
for k in range(1, 11):
    time.sleep({pause})
    sys.stdout.write(f" Reference value :  {{k * 1e-9:.5e}}\\r")
    sys.stdout.flush()
print("\\nngspice-45 done")
"""


@pytest.fixture
def stand_in_ngspice(tmp_path, monkeypatch):
    def make(pause):
        folder = tmp_path / "bin"
        folder.mkdir(exist_ok=True)
        script = folder / "ngspice"
        script.write_text(STAND_IN.format(python=sys.executable, pause=pause))
        script.chmod(0o755)
        monkeypatch.setenv("PATH", f"{folder}:{os.environ['PATH']}")
        (tmp_path / "deck.sp").write_text("stand-in\n.tran 1p 10n\n.end\n")
        return str(tmp_path)
    return make


def test_run_reports_progress_on_stderr(stand_in_ngspice, capsys):
    folder = stand_in_ngspice(0.05)
    spicerun.run(folder, "deck.sp", 60, quiet_s=0, poll_s=0.02)
    captured = capsys.readouterr()
    assert captured.out == ""
    lines = captured.err.splitlines()
    assert lines, "no progress printed"
    percents = [int(re.search(r"\((\d+)%\)$", line).group(1)) for line in lines]
    assert percents == sorted(set(percents)) and percents[-1] >= 50
    assert all(re.fullmatch(r"# deck\.sp: \d+\.\d\d of 10\.00 ns simulated \(\d+%\)", line)
               for line in lines)


def test_run_is_quiet_for_a_short_deck(stand_in_ngspice, capsys):
    folder = stand_in_ngspice(0.01)
    spicerun.run(folder, "deck.sp", 60, quiet_s=30, poll_s=0.02)
    assert capsys.readouterr().err == ""


def test_run_stops_a_deck_past_its_time_out(stand_in_ngspice):
    folder = stand_in_ngspice(1.0)
    started = time.monotonic()
    with pytest.raises(spicerun.SpiceError, match="ran past"):
        spicerun.run(folder, "deck.sp", 0.3, poll_s=0.05)
    assert time.monotonic() - started < 5
