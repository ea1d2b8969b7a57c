# ------------------------------------------------------------------------------
# test_kit.py       missing or wrong ASAP7 kit at every entry point
# ------------------------------------------------------------------------------

import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import kitcells  # noqa: E402
import spicerun  # noqa: E402
from kitcells import KitError  # noqa: E402


def stand_in_kit(folder, leave_out=None):
    """Empty files at every path of the kit that the benches load."""
    for name in kitcells.KIT_FILES:
        if name != leave_out:
            path = folder / name
            path.parent.mkdir(parents=True, exist_ok=True)
            path.write_text("")
    return folder


@pytest.fixture
def nokit(tmp_path):
    folder = tmp_path / "nokit"
    folder.mkdir()
    return folder


def missing_line(root, name="asap7/models/osdi/bsimcmg.osdi"):
    return f"ASAP7 kit not found: PDK_ROOT={root} has no {name}"


# ------------------------------------------------------------------------------
# The check
# ------------------------------------------------------------------------------

def test_complete_kit_passes(tmp_path):
    root = stand_in_kit(tmp_path / "kit")
    assert kitcells.kit_root({"PDK_ROOT": str(root)}) == str(root)


@pytest.mark.parametrize("name", kitcells.KIT_FILES)
def test_each_missing_file_is_named(tmp_path, name):
    root = stand_in_kit(tmp_path / "kit", leave_out=name)
    with pytest.raises(KitError) as failure:
        kitcells.kit_root({"PDK_ROOT": str(root)})
    assert str(failure.value) == missing_line(root, name)


def test_empty_folder_names_the_model_first(nokit):
    with pytest.raises(KitError) as failure:
        kitcells.kit_root({"PDK_ROOT": str(nokit)})
    assert str(failure.value) == missing_line(nokit)


@pytest.mark.parametrize("value", ["", "   "])
def test_empty_root_fails(value):
    with pytest.raises(KitError, match="PDK_ROOT is set but empty"):
        kitcells.kit_root({"PDK_ROOT": value})


def test_unset_root_means_the_default(tmp_path, monkeypatch):
    monkeypatch.setattr(kitcells, "DEFAULT_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(KitError, match=str(tmp_path / "nokit")):
        kitcells.kit_root({})


def test_spiceinit_refuses_a_missing_kit(nokit, tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(nokit))
    with pytest.raises(spicerun.SpiceError, match="ASAP7 kit not found"):
        spicerun.write_spiceinit(str(tmp_path))
    assert not (tmp_path / ".spiceinit").exists()


# ------------------------------------------------------------------------------
# Entry points
# ------------------------------------------------------------------------------
# Each bench that reads the kit, started with PDK_ROOT on a folder named nokit,
# must print the one line and exit 1 before it simulates or writes anything.

ENTRY_POINTS = {
    "lane":        ["benches/lane.py", "lane"],
    "model":       ["benches/lane.py", "model"],
    "loopback":    ["benches/lane.py", "loopback"],
    "lbstart":     ["benches/lbpath.py"],
    "zcomp":       ["benches/zcomp.py"],
    "zloop":       ["benches/zloop.py"],
    "channel":     ["benches/channel.py"],
    "driver":      ["benches/driver.py"],
    "driver_edge": ["benches/driver.py", "--edges"],
    "ser84":       ["benches/ser84.py"],
    "ser84duty":   ["benches/ser84.py", "--duties"],
    "aperture":    ["benches/aperture.py"],
    "ring":        ["benches/ring.py"],
    "modelparams": ["benches/modelparams.py", "--dir", "{tmp}/params"],
    "wake":        ["benches/wake.py", "--dir", "{tmp}/wake"],
    "crossed":     ["benches/crossed.py"],
    "wireload2x":  ["benches/wireload2x.py", "--bench", "driver"],
    "kitcells":    ["benches/kitcells.py"],
}


def bare_environment(pdk_root):
    # nothing of signoff's run or of an outer make reaches the bench
    outer = ("MAKEFLAGS", "MFLAGS", "MAKELEVEL", "MAKEOVERRIDES")
    env = {key: value for key, value in os.environ.items()
           if not key.startswith("SIGNOFF_") and key not in outer}
    env["PDK_ROOT"] = str(pdk_root)
    return env


def run_entry(words, pdk_root, tmp_path):
    command = [sys.executable] + [word.format(tmp=tmp_path) for word in words]
    return subprocess.run(command, cwd=ROOT, env=bare_environment(pdk_root), capture_output=True,
                          text=True, timeout=120)


@pytest.mark.parametrize("bench", sorted(ENTRY_POINTS))
def test_entry_point_names_the_missing_kit(bench, nokit, tmp_path):
    result = run_entry(ENTRY_POINTS[bench], nokit, tmp_path)
    assert result.returncode == 1
    assert (result.stdout + result.stderr).strip() == missing_line(nokit)
    assert sorted(path.name for path in tmp_path.iterdir()) == ["nokit"]


def test_empty_root_at_an_entry_point(tmp_path):
    result = run_entry(ENTRY_POINTS["lane"], "", tmp_path)
    assert result.returncode == 1
    assert (result.stdout + result.stderr).strip() == "ASAP7 kit not found: PDK_ROOT is set but empty"


def test_signoff_run_of_a_bench_names_the_missing_kit(nokit, tmp_path):
    # as signoff starts a command bench, with every SIGNOFF_* value set
    (tmp_path / "header.spice").write_text(f".include {nokit}/asap7/models/ngspice/7nm_TT.pm\n")
    (tmp_path / "cells.spice").write_text("* no cells\n")
    env = bare_environment(nokit)
    env.update(SIGNOFF_DIR=str(tmp_path / "run"), SIGNOFF_HEADER=str(tmp_path / "header.spice"),
               SIGNOFF_NETLIST=str(tmp_path / "cells.spice"), SIGNOFF_CORNER="tt",
               SIGNOFF_PROCESS="tt", SIGNOFF_VDD="0.7", SIGNOFF_TEMP="25", SIGNOFF_SEED="",
               SIGNOFF_RSCALE="1", SIGNOFF_CSCALE="1", SIGNOFF_WL="1")
    result = subprocess.run([sys.executable, "benches/lane.py", "lane"], cwd=ROOT, env=env,
                            capture_output=True, text=True, timeout=120)
    assert result.returncode == 1
    assert (result.stdout + result.stderr).strip() == missing_line(nokit)

# ------------------------------------------------------------------------------
# make
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("target", ["kit-ok", "lane", "wake", "test"])
def test_make_target_stops_at_the_kit(target, nokit, tmp_path):
    # a stamp in place keeps make from creating the environment for this test
    venv = tmp_path / "venv"
    venv.mkdir()
    (venv / "installed").write_text("stand-in\n")
    os.utime(venv / "installed", (4e9, 4e9))
    result = subprocess.run(["make", "--no-print-directory", target, f"VENV={venv}"], cwd=ROOT,
                            env=bare_environment(nokit), capture_output=True, text=True,
                            timeout=120)
    assert result.returncode != 0
    lines = (result.stdout + result.stderr).strip().splitlines()
    assert lines[0] == missing_line(nokit)
    assert len(lines) == 2 and lines[1].startswith("make: ***") and "kit-ok" in lines[1]
