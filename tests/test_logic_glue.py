# ------------------------------------------------------------------------------
# test_logic_glue.py    output parsing of the logic and reset benches
# ------------------------------------------------------------------------------
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "benches"))

import logic  # noqa: E402
import reset  # noqa: E402


def read(name):
    return (CASES / name).read_text()


# ------------------------------------------------------------------------------
# Verdicts
# ------------------------------------------------------------------------------
def test_verdict_pass():
    passed, detail = logic.parse_verdict("calibration_tt", read("logic_case_pass.log"))
    assert passed
    assert detail.startswith("pu 23 (crossing 24)")


def test_verdict_fail():
    passed, detail = logic.parse_verdict("prbs7_errors", read("logic_case_fail.log"))
    assert not passed
    assert detail == "5 errors counted, 16 planted (1 faults)"


@pytest.mark.parametrize("name, case", [
    ("logic_case_crash.log", "wake"),
    ("logic_case_garbled.log", "calibration_tt"),
    ("logic_case_twice.log", "wake"),
    ("logic_case_pass.log", "calibration_ss"),
])
def test_verdict_refused(name, case):
    with pytest.raises(logic.VerdictError):
        logic.parse_verdict(case, read(name))


def test_verdict_empty():
    with pytest.raises(logic.VerdictError):
        logic.parse_verdict("wake", "")


# ------------------------------------------------------------------------------
# Parameter variants
# ------------------------------------------------------------------------------
def test_params_variant_replaces_one_line():
    text = read("logic_params_tt.txt")
    variant = logic.params_variant(text, {"rref_ohm": "1e9", "cmp_delay_s": "6e-11"})
    lines = variant.splitlines()
    assert "rref_ohm 1e9" in lines
    assert "cmp_delay_s 6e-11" in lines
    assert sum(line.split()[:1] == ["rref_ohm"] for line in lines) == 1
    assert len(lines) == len(text.splitlines())
    assert [line for line in lines if line.startswith("zrep_pu_g")] == \
        [line for line in text.splitlines() if line.startswith("zrep_pu_g")]


def test_trim_table_is_linear_about_code_32():
    values = [float(word) for word in logic.trim_table(23.4e-3, -2.0e-3).split()]
    assert len(values) == 64
    assert values[32] == pytest.approx(23.4e-3)
    assert values[0] == pytest.approx(23.4e-3 + 64e-3)
    assert values[63] == pytest.approx(23.4e-3 - 62e-3)


def test_params_variant_ignores_comments_and_prefixes():
    text = "# rref_ohm in a comment\nrref_ohm_spare 5\nrref_ohm 206.25  # bench\n"
    assert logic.params_variant(text, {"rref_ohm": "1e-3"}) == \
        "# rref_ohm in a comment\nrref_ohm_spare 5\nrref_ohm 1e-3\n"


@pytest.mark.parametrize("text", ["vdd 0.7\n", "vdd 0.7\nrref_ohm 1\nrref_ohm 2\n"])
def test_params_variant_refuses_missing_or_repeated(text):
    with pytest.raises(logic.BenchError):
        logic.params_variant(text, {"rref_ohm": "1e9"})


def test_corner_files_hold_every_model_name():
    for corner in ("tt", "ss", "ff"):
        names = {}
        for line in read(f"logic_params_{corner}.txt").splitlines():
            words = line.split("#")[0].split()
            if words:
                names[words[0]] = [float(value) for value in words[1:]]
        for name in ("vdd", "rref_ohm", "cmp_delay_s"):
            assert len(names[name]) == 1
        for name in ("zrep_pu_g", "zrep_pd_g", "cmp_threshold_v"):
            assert len(names[name]) == 64
            assert names[name] == sorted(names[name])


# ------------------------------------------------------------------------------
# Verilator class lists
# ------------------------------------------------------------------------------
def test_make_list():
    text = read("logic_classes.mk")
    assert logic.make_list(text, "VM_CLASSES_FAST") == ["Vtb_logic", "Vtb_logic___024root__0", "Vtb_logic__main"]
    assert logic.make_list(text, "VM_CLASSES_SLOW") == ["Vtb_logic__ConstPool__0__Slow", "Vtb_logic___024root__Slow"]
    assert logic.make_list(text, "VM_SUPPORT_FAST") == []
    assert logic.make_list(text, "VM_GLOBAL_FAST") == ["verilated", "verilated_timing", "verilated_threads"]


def test_make_list_missing():
    with pytest.raises(logic.BenchError):
        logic.make_list(read("logic_classes.mk"), "VM_CLASSES_OTHER")


# ------------------------------------------------------------------------------
# Reset counts
# ------------------------------------------------------------------------------
def test_reset_counts():
    assert reset.parse_counts(read("logic_reset_clean.log")) == (0, 90)
    assert reset.parse_counts(read("logic_reset_unknown.log")) == (3, 90)


@pytest.mark.parametrize("name", ["logic_reset_garbled.log", "logic_reset_truncated.log",
                                  "logic_reset_unfinished.log"])
def test_reset_counts_refused(name):
    with pytest.raises(reset.BenchError):
        reset.parse_counts(read(name))


def test_reset_counts_twice():
    text = read("logic_reset_clean.log") + "unknown_bits = 0\n"
    with pytest.raises(reset.BenchError):
        reset.parse_counts(text)


# ------------------------------------------------------------------------------
# Run folder
# ------------------------------------------------------------------------------
@pytest.mark.parametrize("bench", [logic, reset])
def test_no_run_folder(bench, monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    monkeypatch.setattr(sys, "argv", [bench.__file__])
    assert bench.main() == 2


# ------------------------------------------------------------------------------
# Synthesis statistics
# ------------------------------------------------------------------------------
def test_yosys_figures():
    assert logic.yosys_figures(read("logic_yosys_clean.log")) == (4264, 461, 0)
    assert logic.yosys_figures(read("logic_yosys_latch.log")) == (4266, 461, 2)


@pytest.mark.parametrize("text", ["", "3. Printing statistics.\n\n=== tx_logic ===\n"])
def test_yosys_figures_missing(text):
    with pytest.raises(logic.BenchError):
        logic.yosys_figures(text)


def test_yosys_figures_garbled():
    with pytest.raises(logic.BenchError):
        logic.yosys_figures(read("logic_yosys_garbled.log"))


def test_yosys_warnings():
    text = ("Build succeeded: 0 errors, 0 warnings\n"
            "ABC: Warning: The network is combinational (run \"fraig\" or \"fraig_sweep\").\n")
    assert logic.yosys_warnings(text) == []
    assert logic.yosys_warnings("Build succeeded: 0 errors, 2 warnings\n") == \
        ["Build succeeded: 0 errors, 2 warnings"]
    assert logic.yosys_warnings("rtl/tx_seq.sv:40:3: warning: implicit conversion\n") == \
        ["rtl/tx_seq.sv:40:3: warning: implicit conversion"]
    assert logic.yosys_warnings("Warning: Replacing memory with list of registers.\n") == \
        ["Warning: Replacing memory with list of registers."]


# ------------------------------------------------------------------------------
# Code map against benches/codemap.py
# ------------------------------------------------------------------------------
def replace_line(text, start, new):
    lines = text.splitlines()
    hits = [index for index, line in enumerate(lines) if line.startswith(start)]
    assert len(hits) == 1
    lines[hits[0]] = new
    return "\n".join(lines) + "\n"


def test_expected_map_known():
    # all main is 0x555555, post 1 puts group 10 on post (sel[21:20] = 3)
    assert logic.expected_map(0, 0, 0) == (True, 0x555555)
    assert logic.expected_map(0, 0, 1) == (True, 0x755555)
    assert logic.expected_map(3, 7, 31) == (False, None)   # main weight negative
    assert logic.expected_map(2, 0, 31) == (False, None)   # main not above post


def test_map_pass():
    assert logic.compare_map(read("logic_codemap_map.log")) == \
        (True, "1024 settings equal to benches/codemap.py, 719 valid")


def test_map_planted_sel():
    text = replace_line(read("logic_codemap_map.log"), "MAP 1 3 9 1 ", "MAP 1 3 9 1 7d7d4e")
    passed, detail = logic.compare_map(text)
    assert not passed
    assert detail.startswith("1 of 1024 settings differ, first swing 1 pre 3 post 9 sel 0x7d7d4e")


@pytest.mark.parametrize("start, new, expected", [
    ("MAP 3 7 31 ", "MAP 3 7 31 1 000000", "valid 1, expected 0"),
    ("MAP 0 5 12 ", "MAP 0 5 12 0 000000", "valid 0, expected 1"),
])
def test_map_planted_valid(start, new, expected):
    passed, detail = logic.compare_map(replace_line(read("logic_codemap_map.log"), start, new))
    assert not passed
    assert detail.endswith(expected)


def test_map_invalid_sel_not_compared():
    text = replace_line(read("logic_codemap_map.log"), "MAP 3 7 31 ", "MAP 3 7 31 0 123456")
    assert logic.compare_map(text)[0]


def test_map_truncated():
    lines = read("logic_codemap_map.log").splitlines()
    with pytest.raises(logic.VerdictError):
        logic.compare_map("\n".join(lines[:500]) + "\n")
    with pytest.raises(logic.VerdictError):
        logic.compare_map("\n".join(line for line in lines if line != "MAP END") + "\n")
    with pytest.raises(logic.VerdictError):
        logic.compare_map("\n".join(line for line in lines if not line.startswith("MAP 2 4 7 ")) + "\n")


@pytest.mark.parametrize("start, new", [
    ("MAP 0 2 5 ", "MAP 0 2 5 1 57x755"),
    ("MAP 0 2 5 ", "MAP 0 2 5 1 5755"),
    ("MAP 0 2 5 ", "MAP 0 2 5 x 575755"),
    ("MAP 0 2 5 ", "MAP 0 2 6 1 575755"),
    ("MAP 0 2 5 ", "MAP 4 2 5 1 575755"),
])
def test_map_garbled(start, new):
    with pytest.raises(logic.VerdictError):
        logic.compare_map(replace_line(read("logic_codemap_map.log"), start, new))


def test_map_empty():
    with pytest.raises(logic.VerdictError):
        logic.compare_map("")
