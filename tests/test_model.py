# ------------------------------------------------------------------------------
# test_model.py     parameter reader, eye, search and pulse response
# ------------------------------------------------------------------------------

import math
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "benches"))

import codemap  # noqa: E402
import model  # noqa: E402
import txmeas  # noqa: E402
from model import ModelError  # noqa: E402

UI = 62.5e-12
DT = 2.5e-12


# ------------------------------------------------------------------------------
# tx_params, read by the SystemVerilog models
# ------------------------------------------------------------------------------

@pytest.fixture(scope="module")
def probe(tmp_path_factory):
    if shutil.which("iverilog") is None or shutil.which("vvp") is None:
        pytest.fail("Icarus Verilog is not on PATH")
    binary = tmp_path_factory.mktemp("probe") / "probe"
    subprocess.run(["iverilog", "-g2012", "-o", str(binary), str(ROOT / "model" / "tx_params.sv"),
                    str(CASES / "model_params_probe.sv")], check=True)
    return binary


def read_param(probe, case, name):
    result = subprocess.run(["vvp", "-n", str(probe), f"+params={CASES / case}", f"+name={name}"],
                            capture_output=True, text=True)
    return result.returncode, result.stdout + result.stderr


def test_params_known_values(probe):
    status, text = read_param(probe, "model_params_good.txt", "table")
    assert status == 0
    words = [line.split() for line in text.splitlines() if line.startswith("value")][0]
    assert words[1:3] == ["table", "3"]
    assert float(words[3]) == pytest.approx(1e-3)
    assert float(words[4]) == pytest.approx(32.5)


@pytest.mark.parametrize("name, value", [("vdd", 0.7), ("delay_s", 0.5e-12), ("small", 5.0)])
def test_params_single_values(probe, name, value):
    status, text = read_param(probe, "model_params_good.txt", name)
    assert status == 0
    words = [line.split() for line in text.splitlines() if line.startswith("value")][0]
    assert float(words[3]) == pytest.approx(value)


@pytest.mark.parametrize("case, name, message", [
    ("model_params_good.txt", "missing", "has no parameter missing"),
    ("model_params_garbled.txt", "vdd", "'1.5x' is not a number"),
    ("model_params_two_points.txt", "vdd", "'1.2.3' is not a number"),
    ("model_params_no_value.txt", "vdd", "name without value"),
    ("model_params_twice.txt", "vdd", "given twice"),
    ("model_params_absent.txt", "vdd", "cannot open"),
])
def test_params_failures(probe, case, name, message):
    status, text = read_param(probe, case, name)
    assert status != 0
    assert "FATAL" in text and message in text


# ------------------------------------------------------------------------------
# Eye file and eye
# ------------------------------------------------------------------------------

def nrz(bits, amplitude, edge, start, dt=DT, ui=UI):
    """Samples every dt of +-amplitude bits with linear edges of width edge
    centred on the bit boundaries; bit k starts at start + k ui."""
    levels = amplitude * (2.0 * np.asarray(bits, dtype=float) - 1.0)
    t = np.arange(0.0, start + len(bits) * ui, dt)
    slot = np.clip(np.floor((t - start) / ui).astype(int), 0, len(bits) - 1)
    v = levels[slot].copy()
    for k in range(1, len(bits)):
        if levels[k] == levels[k - 1]:
            continue
        boundary = start + k * ui
        near = np.abs(t - boundary) < edge / 2
        v[near] = levels[k - 1] + (levels[k] - levels[k - 1]) * ((t[near] - boundary) / edge + 0.5)
    return t, v


def write_blocks(path, blocks):
    with open(path, "w") as handle:
        for name, (t, v) in blocks.items():
            handle.write(f"block {name} {t[0]:.9e} {t[1] - t[0]:.9e}\n")
            handle.writelines(f"{value:.6e}\n" for value in v)
            handle.write(f"end {len(v)}\n")


def test_blocks_round_trip(tmp_path):
    bits = txmeas.prbs7(160)
    t, v = nrz(bits, 0.1, 20e-12, 100e-12)
    write_blocks(tmp_path / "eye.txt", {"pre1_post19_swing0": (t, v)})
    blocks = model.read_blocks(tmp_path / "eye.txt")
    t_read, v_read = blocks["pre1_post19_swing0"]
    assert np.allclose(t_read, t, atol=1e-18)
    assert np.allclose(v_read, v, atol=1e-9)


@pytest.mark.parametrize("text, message", [
    ("block a 0 2.5e-12\n0.1\n0.2\n", "no end line"),
    ("block a 0 2.5e-12\n0.1\n0.2\nend 3\n", "wrong count"),
    ("block a 0 2.5e-12\n0.1\nx\nend 2\n", "not a number"),
    ("block a 0 -2.5e-12\n0.1\n0.2\nend 2\n", "not positive"),
    ("0.1\n", "expected 'block"),
    ("block a 0 2.5e-12\n0.1\n0.2\nend 2\nblock a 0 2.5e-12\n0.1\n0.2\nend 2\n", "twice"),
    ("", "no blocks"),
])
def test_blocks_garbled(tmp_path, text, message):
    (tmp_path / "eye.txt").write_text(text)
    with pytest.raises(ModelError, match=message):
        model.read_blocks(tmp_path / "eye.txt")


def test_blocks_missing_file(tmp_path):
    with pytest.raises(ModelError, match="cannot read"):
        model.read_blocks(tmp_path / "absent.txt")


def test_far_eye_hand_computed():
    # Edges of 0.8 UI leave the level at 0.75 of full swing at 0.2 UI either
    # side of the bit centre, so the inner opening over 0.40 UI is 1.5 A.
    amplitude = 0.1
    bits = txmeas.prbs7(200)[37:]
    t, v = nrz(bits, amplitude, 0.8 * UI, 101.3e-12)
    eye = model.far_eye(t, v)
    assert eye["height_v"] == pytest.approx(1.5 * amplitude, rel=0.02)
    assert eye["errors"] == 0
    assert eye["centre_ui"] == pytest.approx(0.5, abs=0.03)


def test_far_eye_sharp_edges_full_swing():
    amplitude = 0.2
    bits = txmeas.prbs7(200)[5:]
    t, v = nrz(bits, amplitude, 0.2 * UI, 77.0e-12)
    assert model.far_eye(t, v)["height_v"] == pytest.approx(2 * amplitude, rel=0.01)


def test_far_eye_inverted_fails():
    bits = txmeas.prbs7(200)
    t, v = nrz(bits, 0.1, 0.2 * UI, 90e-12)
    with pytest.raises(ModelError, match="inverted"):
        model.far_eye(t, -v)


def test_far_eye_too_short_fails():
    bits = txmeas.prbs7(100)
    t, v = nrz(bits, 0.1, 0.2 * UI, 90e-12)
    with pytest.raises(ModelError, match="fewer than"):
        model.far_eye(t, v)


# ------------------------------------------------------------------------------
# Search
# ------------------------------------------------------------------------------

def test_best_setting_both_orders():
    low, high = (0, 4, 0), (1, 19, 0)
    assert model.best_setting({low: 0.05, high: 0.11}) == high
    assert model.best_setting({low: 0.11, high: 0.05}) == low


def test_best_setting_tie_goes_to_lower_pre():
    assert model.best_setting({(2, 3, 0): 0.1, (1, 9, 0): 0.1}) == (1, 9, 0)


def test_best_setting_all_closed_fails():
    with pytest.raises(ModelError):
        model.best_setting({(0, 0, 0): -math.inf})


def test_search_settings_are_applied_ones():
    settings = model.search_settings()
    assert len(settings) == 235
    assert (7, 25, 0) in settings and (7, 26, 0) not in settings
    assert all(swing == 0 for _, _, swing in settings)


# ------------------------------------------------------------------------------
# Model output
# ------------------------------------------------------------------------------

def test_parse_results():
    figures = model.parse_results("result zcode_pu = 25\nresult bringup_us = 1.87\n- $finish\n")
    assert figures == {"zcode_pu": 25.0, "bringup_us": 1.87}


@pytest.mark.parametrize("text", [
    "result zcode_pu = 25\n[100] %Error: tx_ckbuf.sv:58: Assertion failed\n",
    "[0] %Fatal: tx_params.sv:89: cannot open x\n",
    "result zcode_pu = twenty\n",
    "result zcode_pu 25\n",
])
def test_parse_results_failures(text):
    with pytest.raises(ModelError):
        model.parse_results(text)


# ------------------------------------------------------------------------------
# Pulse response
# ------------------------------------------------------------------------------

def test_pulse_from_block_needs_settled_start():
    t = np.arange(0.0, 400 * DT, DT)
    v = np.full_like(t, -0.3)
    v[200:210] = 0.1
    _, pulse = model.pulse_from_block(t, v)
    assert pulse[0] == pytest.approx(0.0) and pulse[205] == pytest.approx(0.4)
    v[10] = 0.0
    with pytest.raises(ModelError, match="not settled"):
        model.pulse_from_block(t, v)


# ------------------------------------------------------------------------------
# Margin scan map
# ------------------------------------------------------------------------------

def test_scan_map_marks():
    cells = {(swing, post): 0.05 for swing in range(4) for post in range(32)}
    cells[(0, 0)] = 0.039
    cells[(1, 5)] = -math.inf
    cells[(3, 31)] = None
    rows = model.scan_map(cells).splitlines()
    assert rows[1].split()[1] == "F" + "P" * 31
    assert rows[2].split()[1][5] == "F"
    assert rows[4].split()[1][31] == "-"
    assert rows[0].index("31") + 1 == rows[1].index("F") + 31


# ------------------------------------------------------------------------------
# Driver groups of the model against the code map
# ------------------------------------------------------------------------------

def test_model_groups_match_codemap():
    text = (ROOT / "model" / "tx_lane_pkg.sv").read_text()
    idle = re.search(r"IDLE_HIGH\s*=\s*12'b([01_]+)", text).group(1).replace("_", "")
    assert [bit == "1" for bit in reversed(idle)] == list(codemap.IDLE_HIGH)
    cases = dict()
    for groups, value in re.findall(r"^\s*([\d, ]+|default):\s*return (\d+);", text, re.MULTILINE):
        for group in groups.split(","):
            cases[group.strip()] = int(value)
    half = [cases.get(str(group), cases["default"]) for group in range(12)]
    assert half == list(codemap.HALF_UNITS)
    assert f"TOTAL_HALF = {codemap.TOTAL_HALF};" in text


# ------------------------------------------------------------------------------
# Prebuilt binary
# ------------------------------------------------------------------------------

@pytest.fixture
def source_tree(tmp_path):
    for folder in ("rtl", "model"):
        shutil.copytree(ROOT / folder, tmp_path / folder)
    return tmp_path


def plant_binary(root, digest):
    folder = Path(model.prebuilt_folder(str(root)))
    (folder / "obj_dir").mkdir(parents=True)
    (folder / "obj_dir" / model.BINARY).write_text("stand-in binary\n")
    (folder / "digest").write_text(digest + "\n")
    return folder / "obj_dir" / model.BINARY


def test_digest_follows_source_content(source_tree):
    first = model.source_digest(str(source_tree))
    assert model.source_digest(str(source_tree)) == first
    path = source_tree / "model" / "tx_mux41.sv"
    path.write_text(path.read_text() + "// changed\n")
    assert model.source_digest(str(source_tree)) != first


def test_prebuilt_used_only_on_matching_digest(source_tree, tmp_path_factory):
    assert model.prebuilt(str(source_tree)) is None
    binary = plant_binary(source_tree, model.source_digest(str(source_tree)))
    assert model.prebuilt(str(source_tree)) == str(binary)
    run = tmp_path_factory.mktemp("run")
    assert model.build(str(run), str(source_tree)) == (str(binary), 0.0)
    assert "prebuilt" in (run / "build.log").read_text()

    path = source_tree / "rtl" / sorted(p.name for p in (source_tree / "rtl").glob("*.sv"))[0]
    path.write_text(path.read_text() + "// changed\n")
    assert model.prebuilt(str(source_tree)) is None


def test_prebuilt_with_garbled_or_missing_stamp(source_tree):
    binary = plant_binary(source_tree, "not a digest")
    assert model.prebuilt(str(source_tree)) is None
    (Path(model.prebuilt_folder(str(source_tree))) / "digest").unlink()
    assert model.prebuilt(str(source_tree)) is None
    assert binary.exists()


def test_digest_fails_on_missing_source(source_tree):
    (source_tree / "model" / "tx_lane_tb.sv").unlink()
    with pytest.raises(ModelError):
        model.source_digest(str(source_tree))


# ------------------------------------------------------------------------------
# Builds at once
# ------------------------------------------------------------------------------
# A stand-in for Verilator writes the binary a line at a time, so two builds
# in one folder without the lock would interleave or truncate it.

STAND_IN = """import os, sys, time
# wait until both builds have started, so they meet
markers = os.environ.get("BUILD_MARKERS")
end = time.monotonic() + 30
while markers and len(os.listdir(markers)) < 2 and time.monotonic() < end:
    time.sleep(0.05)
with open(os.environ["BUILD_COUNT"], "a") as handle:
    handle.write(f"{os.getpid()}\\n")
os.makedirs("obj_dir", exist_ok=True)
with open(os.path.join("obj_dir", "tx_lane"), "w") as handle:
    for line in range(20):
        handle.write(f"line {line}\\n")
        handle.flush()
        time.sleep(0.05)
print("stand-in build of", os.getcwd())
sys.exit(int(os.environ.get("BUILD_STATUS", "0")))
"""

PREBUILD = """import os, sys
sys.path.insert(0, {benches!r})
import model
open(os.path.join(os.environ["BUILD_MARKERS"], str(os.getpid())), "w").close()
model.build_command = lambda: [sys.executable, {stand_in!r}]
binary, cpu = model.prebuild({root!r})
print(binary)
"""

COMPLETE = "".join(f"line {line}\n" for line in range(20))


@pytest.fixture
def stand_in(source_tree, tmp_path_factory, monkeypatch):
    folder = tmp_path_factory.mktemp("stand_in")
    script = folder / "build.py"
    script.write_text(STAND_IN)
    count = folder / "count.txt"
    monkeypatch.setenv("BUILD_COUNT", str(count))
    monkeypatch.setattr(model, "build_command", lambda: [sys.executable, str(script)])
    return script, count


def test_two_builds_at_once_leave_one_good_binary(source_tree, stand_in, tmp_path, monkeypatch):
    script, count = stand_in
    markers = tmp_path / "markers"
    markers.mkdir()
    monkeypatch.setenv("BUILD_MARKERS", str(markers))
    driver = tmp_path / "prebuild.py"
    driver.write_text(PREBUILD.format(benches=str(ROOT / "benches"), stand_in=str(script),
                                      root=str(source_tree)))
    runs = [subprocess.Popen([sys.executable, str(driver)], stdout=subprocess.PIPE,
                             stderr=subprocess.PIPE, text=True) for _ in range(2)]
    outputs = [run.communicate(timeout=60) for run in runs]
    assert [run.returncode for run in runs] == [0, 0], outputs
    binaries = {out.strip() for out, _ in outputs}
    assert len(binaries) == 1
    binary = Path(binaries.pop())
    assert binary.read_text() == COMPLETE
    assert len(count.read_text().split()) == 1
    assert "waiting for another build" in "".join(err for _, err in outputs)
    store = source_tree / model.PREBUILT
    assert [path.name for path in store.iterdir()] == [binary.parents[1].name]
    assert "stand-in build of" in (binary.parents[1] / "build.log").read_text()
    assert model.prebuilt(str(source_tree)) == str(binary)


def test_second_prebuild_uses_the_first(source_tree, stand_in):
    _, count = stand_in
    binary, cpu = model.prebuild(str(source_tree))
    assert cpu is not None
    assert model.prebuild(str(source_tree)) == (binary, None)
    assert len(count.read_text().split()) == 1


def test_failed_build_keeps_its_log_and_no_binary(source_tree, stand_in, monkeypatch):
    monkeypatch.setenv("BUILD_STATUS", "1")
    with pytest.raises(ModelError, match="build.log") as failure:
        model.prebuild(str(source_tree))
    log = Path(str(failure.value).split("see ")[-1])
    assert "stand-in build of" in log.read_text()
    assert model.prebuilt(str(source_tree)) is None
    assert not Path(model.prebuilt_folder(str(source_tree))).exists()

    monkeypatch.setenv("BUILD_STATUS", "0")
    binary, _ = model.prebuild(str(source_tree))
    assert Path(binary).read_text() == COMPLETE
    assert not log.exists()
