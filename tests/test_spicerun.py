# ------------------------------------------------------------------------------
# test_spicerun.py  ngspice runner and log check on canned logs
# ------------------------------------------------------------------------------

import re
import sys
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


def test_a_failed_measure_still_fails():
    with pytest.raises(spicerun.SpiceError, match="failed"):
        spicerun.check_log("ngspice-45\n meas tran tp when v(y)=0.35 fall=1 failed!\n")
