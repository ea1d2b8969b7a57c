# ------------------------------------------------------------------------------
# test_setup.py     Python environment that make creates, and run locks
# ------------------------------------------------------------------------------

import os
import subprocess
import sys
import time
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import runlock  # noqa: E402

# Targets that need the pinned packages. make -n runs the recipe of check,
# which calls make, so check is read from make's database instead.
PYTHON_TARGETS = ["lane", "model", "wake", "zcomp", "zloop", "loopback", "channel", "driver", "budget",
                  "test", "model-binary"]


# Run by make test, the tests must not pass the outer make's flags on.
MAKE_VARIABLES = ("MAKEFLAGS", "MFLAGS", "MAKELEVEL", "MAKEOVERRIDES")


def offline_environment():
    """No package index, so a test can never reach the network."""
    env = {key: value for key, value in os.environ.items()
           if not key.startswith("PIP_") and key not in MAKE_VARIABLES}
    env.update(PIP_NO_INDEX="1", PIP_CONFIG_FILE=os.devnull, PIP_DISABLE_PIP_VERSION_CHECK="1")
    return env


def make(*words, env=None):
    return subprocess.run(["make", "--no-print-directory", *words], cwd=ROOT,
                          env=env or offline_environment(), capture_output=True, text=True,
                          timeout=300)


# ------------------------------------------------------------------------------
# Dry runs
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("target", PYTHON_TARGETS)
def test_missing_environment_is_created_first(target, tmp_path):
    venv = tmp_path / "venv"
    result = make("-n", target, f"VENV={venv}")
    assert result.returncode == 0, result.stderr
    lines = result.stdout.splitlines()
    setup = [k for k, line in enumerate(lines) if f"benches/venvsetup.py {venv} requirements.txt" in line]
    assert len(setup) == 1
    users = [k for k, line in enumerate(lines) if f"{venv}/bin/python3" in line]
    assert users and min(users) > setup[0]


@pytest.mark.parametrize("target", PYTHON_TARGETS)
def test_environment_in_place_is_used_as_it_is(target, tmp_path):
    venv = tmp_path / "venv"
    venv.mkdir()
    (venv / "installed").write_text("stand-in\n")
    os.utime(venv / "installed", (4e9, 4e9))
    result = make("-n", target, f"VENV={venv}")
    assert result.returncode == 0, result.stderr
    assert "venvsetup.py" not in result.stdout
    assert f"{venv}/bin/python3" in result.stdout


def test_check_needs_the_kit_and_the_environment(tmp_path):
    result = make("-p", "-n", "help", f"VENV={tmp_path / 'venv'}")
    rules = [line for line in result.stdout.splitlines() if line.startswith("check:")]
    assert len(rules) == 1
    assert rules[0].split()[1:3] == ["kit-ok", "venv"]


def test_older_stamp_than_requirements_runs_the_set_up(tmp_path):
    venv = tmp_path / "venv"
    venv.mkdir()
    (venv / "installed").write_text("stand-in\n")
    os.utime(venv / "installed", (1e9, 1e9))
    result = make("-n", "venv", f"VENV={venv}")
    assert f"benches/venvsetup.py {venv} requirements.txt" in result.stdout


def test_benches_under_signoff_find_the_environment_first(tmp_path):
    venv = tmp_path / "venv"
    result = make("-s", "--eval", "show-path: ; @echo $$PATH", "show-path", f"VENV={venv}")
    assert result.stdout.split(":")[0] == f"{venv}/bin"


# ------------------------------------------------------------------------------
# The rule, run into a temporary folder
# ------------------------------------------------------------------------------
# An empty requirements file installs without an index. A requirement that the
# offline pip cannot find must fail and leave no stamp.

def test_rule_creates_updates_and_fails(tmp_path):
    venv = tmp_path / "venv"
    requirements = tmp_path / "requirements.txt"
    requirements.write_text("# no packages\n")
    words = ["venv", f"VENV={venv}", f"REQUIREMENTS={requirements}"]

    first = make(*words)
    assert first.returncode == 0, first.stderr
    assert "set up from" in first.stdout
    assert os.access(venv / "bin" / "python3", os.X_OK)
    stamp = (venv / "installed").read_text()

    again = make(*words)
    assert again.returncode == 0
    assert "Nothing to be done" in again.stdout

    # same content, newer file: no new install
    os.utime(requirements, (4e9, 4e9))
    touched = make(*words)
    assert touched.returncode == 0
    assert "set up from" not in touched.stdout
    assert (venv / "installed").read_text() == stamp

    requirements.write_text("kurbel-tx-absent-package==1.0\n")
    broken = make(*words)
    assert broken.returncode != 0
    assert "venvsetup: pip could not install" in broken.stderr
    assert not (venv / "installed").exists()


def test_folder_that_is_no_environment_is_left_alone(tmp_path):
    venv = tmp_path / "venv"
    venv.mkdir()
    (venv / "notes.txt").write_text("not an environment\n")
    requirements = tmp_path / "requirements.txt"
    requirements.write_text("")
    result = subprocess.run([sys.executable, str(ROOT / "benches" / "venvsetup.py"), str(venv),
                             str(requirements)], env=offline_environment(), capture_output=True,
                            text=True, timeout=120)
    assert result.returncode == 1
    assert "is not a Python environment" in result.stderr
    assert sorted(path.name for path in venv.iterdir()) == ["notes.txt"]


def test_missing_requirements_fail(tmp_path):
    result = subprocess.run([sys.executable, str(ROOT / "benches" / "venvsetup.py"),
                             str(tmp_path / "venv"), str(tmp_path / "absent.txt")],
                            env=offline_environment(), capture_output=True, text=True, timeout=60)
    assert result.returncode == 1
    assert "cannot read" in result.stderr
    assert not (tmp_path / "venv").exists()


# ------------------------------------------------------------------------------
# Locks
# ------------------------------------------------------------------------------

def test_lock_held_elsewhere_is_busy(tmp_path):
    path = str(tmp_path / "run.lock")
    with runlock.hold(path):
        with pytest.raises(runlock.Busy):
            with runlock.hold(path, wait=False):
                pass
    with runlock.hold(path, wait=False):
        pass


def test_lock_waits_for_the_holder(tmp_path):
    path = tmp_path / "run.lock"
    holder = subprocess.Popen([sys.executable, "-c",
                               "import fcntl, sys, time\n"
                               f"handle = open({str(path)!r}, 'a')\n"
                               "fcntl.flock(handle, fcntl.LOCK_EX)\n"
                               "print('held', flush=True)\n"
                               "time.sleep(1.0)\n"], stdout=subprocess.PIPE, text=True)
    assert holder.stdout.readline().strip() == "held"
    started = time.monotonic()
    with runlock.hold(str(path), note="waiting"):
        assert time.monotonic() - started > 0.5
    holder.wait()
