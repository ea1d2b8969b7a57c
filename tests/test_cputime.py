# ------------------------------------------------------------------------------
# test_cputime.py   CPU total of a command and its children
# ------------------------------------------------------------------------------

import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))

import cputime  # noqa: E402

BURN = "import time\nend = time.process_time() + {0}\nwhile time.process_time() < end: pass\n"


def test_busy_child_counted():
    status, cpu = cputime.run([sys.executable, "-c", BURN.format(0.6)])
    assert status == 0
    assert 0.55 < cpu < 1.2


def test_grandchild_counted():
    inner = f"import subprocess, sys; subprocess.call([sys.executable, '-c', {BURN.format(0.6)!r}])"
    status, cpu = cputime.run([sys.executable, "-c", inner])
    assert status == 0
    assert 0.55 < cpu < 1.2


def test_sleeping_child_costs_little():
    status, cpu = cputime.run([sys.executable, "-c", "import time; time.sleep(0.6)"])
    assert status == 0
    assert cpu < 0.3


def test_status_passed_on():
    status, _ = cputime.run([sys.executable, "-c", "import sys; sys.exit(3)"])
    assert status == 3


def test_missing_command_fails():
    with pytest.raises(ValueError):
        cputime.run([])
    with pytest.raises(ValueError):
        cputime.run(["/nonexistent/nokit-tool"])
    assert cputime.main(["cputime.py"]) == 2
