# ------------------------------------------------------------------------------
# test_cputime.py   CPU total of a command and of each bench
# ------------------------------------------------------------------------------

import os
import sys
import time
import tomllib

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))

import cputime  # noqa: E402

ROOT = os.path.join(os.path.dirname(__file__), "..")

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


# ------------------------------------------------------------------------------
# One bench
# ------------------------------------------------------------------------------

def test_bench_record_written(tmp_path):
    status = cputime.record_bench([sys.executable, "-c", BURN.format(0.6)], str(tmp_path))
    assert status == 0
    assert 0.55 < cputime.read_record(str(tmp_path / cputime.RECORD)) < 1.2


def test_failed_bench_still_recorded(tmp_path):
    command = [sys.executable, "-c", BURN.format(0.3) + "import sys; sys.exit(3)"]
    assert cputime.record_bench(command, str(tmp_path)) == 3
    assert cputime.read_record(str(tmp_path / cputime.RECORD)) > 0.25


def test_bench_without_run_folder_fails(monkeypatch, tmp_path):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert cputime.main(["cputime.py", "--bench", sys.executable, "-c", "pass"]) == 2
    with pytest.raises(ValueError):
        cputime.record_bench([sys.executable, "-c", "pass"], str(tmp_path / "absent"))


# ------------------------------------------------------------------------------
# Records of a run
# ------------------------------------------------------------------------------

CASES = os.path.join(os.path.dirname(__file__), "cases", "cputime")


def test_good_run_by_bench_and_corner():
    records, problems = cputime.bench_records(os.path.join(CASES, "good"))
    assert problems == []
    assert records == {("lane", "tt"): 812.4, ("lane", "ss_wl_2"): 643.0,
                       ("zcomp", "tt"): 247.1, ("logic", "tt"): 30.5}
    lines = cputime.table(records)
    assert any(line.split()[:3] == ["lane", "all", "1455"] for line in lines)
    assert not any(line.split()[:2] == ["zcomp", "all"] for line in lines)


def test_good_run_report():
    lines, complete = cputime.report(1800.0, os.path.join(CASES, "good"))
    assert complete
    assert lines[-1].startswith("CPU total: 30.0 CPU minutes (1800 s")
    assert any("Benches: 28.9 CPU minutes" in line and "signoff: 1.1" in line for line in lines)


def test_missing_record_is_named_not_zero():
    records, problems = cputime.bench_records(os.path.join(CASES, "missing"))
    assert records == {("lane", "tt"): 812.4}
    assert len(problems) == 1 and os.path.join("model", "tt") in problems[0]
    lines, complete = cputime.report(1000.0, os.path.join(CASES, "missing"))
    assert not complete
    assert any("model" in line and line.startswith("cputime.py:") for line in lines)


def test_garbled_records_fail():
    records, problems = cputime.bench_records(os.path.join(CASES, "garbled"))
    assert records == {}
    assert len(problems) == 3
    for bench in ("lane", "model", "zcomp"):
        assert any(os.path.join(bench, "tt") in problem for problem in problems)


@pytest.mark.parametrize("text", ["cpu_s = 8l2\n", "cpu_s = -5\n", "cpu = 12\n", "",
                                  "cpu_s = 1\ncpu_s = 2\n", "cpu_s = 12 s\n"])
def test_garbled_record_lines(tmp_path, text):
    path = tmp_path / cputime.RECORD
    path.write_text(text)
    with pytest.raises(cputime.RecordError):
        cputime.read_record(str(path))


def test_missing_run_folder_and_empty_run(tmp_path):
    with pytest.raises(cputime.RecordError):
        cputime.bench_records(str(tmp_path / "absent"))
    records, problems = cputime.bench_records(str(tmp_path))
    assert records == {} and len(problems) == 1
    lines, complete = cputime.report(60.0, str(tmp_path / "absent"))
    assert not complete and lines[-1].startswith("CPU total: 1.0")


def test_records_of_an_earlier_run_are_left_out(tmp_path):
    for bench, age in (("lane", 0), ("zcomp", 7200)):
        folder = tmp_path / "spec" / bench / "tt"
        folder.mkdir(parents=True)
        (folder / cputime.BENCH_LOG).write_text("cpu_s = 1\n")
        (folder / cputime.RECORD).write_text("cpu_s = 10.00\n")
        stamp = time.time() - age
        os.utime(folder / cputime.BENCH_LOG, (stamp, stamp))
    records, problems = cputime.bench_records(str(tmp_path), since=time.time() - 3600)
    assert records == {("lane", "tt"): 10.0} and problems == []


def test_fault_folder_goes_before_the_bench(tmp_path):
    folder = tmp_path / "fault_zrep" / "spec" / "zcal" / "ss"
    folder.mkdir(parents=True)
    (folder / cputime.BENCH_LOG).write_text("")
    (folder / cputime.RECORD).write_text("cpu_s = 42.00\n")
    records, problems = cputime.bench_records(str(tmp_path))
    assert records == {("fault_zrep/zcal", "ss"): 42.0} and problems == []


def test_bare_command():
    assert cputime.bare_command(cputime.WRAPPER + "python3 benches/zcomp.py") == "python3 benches/zcomp.py"
    assert cputime.bare_command("python3 benches/zcomp.py") == "python3 benches/zcomp.py"


def test_every_configured_bench_records_its_cpu():
    with open(os.path.join(ROOT, "signoff", "kurbel_tx.toml"), "rb") as handle:
        config = tomllib.load(handle)
    benches = config.get("bench", [])
    assert len(benches) >= 10
    unwrapped = [bench["name"] for bench in benches
                 if not bench["command"].startswith(cputime.WRAPPER)]
    assert unwrapped == []
