# ------------------------------------------------------------------------------
# test_zloop.py     known-answer tests of the closed calibration bench
# ------------------------------------------------------------------------------
import shutil
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import zloop  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
VDD = 0.7


def case(name):
    return (CASES / name).read_text()


# ------------------------------------------------------------------------------
# Synthetic run
# ------------------------------------------------------------------------------
# The logic's timing: a code change, cmp_clk 18 ns later for 4 ns, and the
# answer edge with the next code change 26 ns after the first.
FIRST = 23.25e-9
PERIOD = 26e-9
RISE, FALL = 18e-9, 22e-9
STEP_V, TAU = 10e-3, 0.2e-9


def bits(done, zsel, pd, pu, trim, clock):
    return f"{done:01b}{zsel:02b}{pd:06b}{pu:06b}{trim:06b}{clock:01b}"


def synthetic(pu=2, pd=1, trim=40):
    """Logic log lines and waveforms of a run ending on the given codes, with
    inp - inn stepping by STEP_V at every code change and settling with TAU."""
    steps = ([(2, trim, 0, 0, answer) for answer in [0, 1] + [0] * 18]
             + [(3, trim, code, 0, int(code == pu)) for code in range(pu + 1)]
             + [(4, trim, pu, code, int(code != pd)) for code in range(pd + 1)])
    zsel_of = {2: 2, 3: 0, 4: 1}
    lines = [f"drive 1 {bits(0, 3, 0, 0, 32, 0)}"]
    rises, changes = [], []
    for k, (state, code_trim, code_pu, code_pd, answer) in enumerate(steps):
        start = FIRST + k * PERIOD
        setting = (zsel_of[state], code_pd, code_pu, code_trim)
        previous = steps[k - 1] if k else None
        if previous is None or (zsel_of[previous[0]], previous[3], previous[2], previous[1]) != setting:
            lines.append(f"drive {round(start * 1e12)} {bits(0, *setting, 0)}")
            changes.append(start)
        lines.append(f"drive {round((start + RISE) * 1e12)} {bits(0, *setting, 1)}")
        lines.append(f"drive {round((start + FALL) * 1e12)} {bits(0, *setting, 0)}")
        lines.append(f"decision {round((start + PERIOD) * 1e12)} {state} {code_trim} {code_pu} {code_pd} "
                     f"{setting[0]} {answer}")
        rises.append(start + RISE)
    end = FIRST + len(steps) * PERIOD
    lines.append(f"end {round(end * 1e12)} 5 0 {trim} {pu} {pd}")
    lines.append(f"drive {round(end * 1e12)} {bits(1, 3, pd, pu, trim, 0)}")

    t = np.arange(0.0, end + 1e-9, 5e-12)
    dv = np.zeros_like(t)
    for change in changes:
        after = t >= change
        dv[after] = STEP_V * np.exp(-(t[after] - change) / TAU)
    cmp = np.zeros_like(t)
    for rise, step in zip(rises, steps):
        cmp[t >= rise + 0.3e-9] = VDD * step[4]
    waves = {"zq": np.full_like(t, 0.35), "zinp": VDD / 2 + dv, "zinn": np.full_like(t, VDD / 2),
             "cmp": cmp, "cmp_clk": np.zeros_like(t)}
    return "\n".join(lines) + "\n", t, waves


def run_figures(text, t, waves):
    logic = zloop.parse_logic_log(text)
    planned = zloop.output_events(logic["drives"])
    return zloop.loop_results(logic, t, waves, planned, VDD)


# ------------------------------------------------------------------------------
# Logic log
# ------------------------------------------------------------------------------
def test_log_lines_parse_with_their_times_and_answers():
    logic = zloop.parse_logic_log(case("zloop_logic_short.txt"))
    assert [t for t, _ in logic["drives"]] == pytest.approx([1e-12, 23.25e-9, 41.25e-9, 45.25e-9, 49.25e-9])
    assert logic["decisions"][0] == {"t": pytest.approx(49.25e-9), "state": 2, "trim": 0, "pu": 0, "pd": 0,
                                     "zsel": 2, "answer": 1}
    assert logic["end"]["pu"] == 26 and logic["end"]["pd"] == 24 and logic["end"]["status"] == 0


def test_garbled_log_line_fails():
    with pytest.raises(zloop.ZloopError, match="line 3"):
        zloop.parse_logic_log(case("zloop_logic_garbled.txt"))


@pytest.mark.parametrize("line", ["drive 100 01", "decision 100 2 0 0 0 2 2", "decision 1e3 2 0 0 0 2 1",
                                  "end 100 5 0 1 2", "cmp 100 1"])
def test_bad_log_lines_fail(line):
    with pytest.raises(zloop.ZloopError):
        zloop.parse_logic_log(line + "\n")


def test_log_running_back_in_time_fails():
    text = f"drive 200 {bits(0, 3, 0, 0, 32, 0)}\ndrive 100 {bits(0, 2, 0, 0, 0, 0)}\n"
    with pytest.raises(zloop.ZloopError, match="back in time"):
        zloop.parse_logic_log(text)


def test_events_tell_clock_edges_from_code_changes():
    drives = [(0.0, bits(0, 3, 0, 0, 32, 0)), (1e-9, bits(0, 2, 0, 0, 0, 0)), (2e-9, bits(0, 2, 0, 0, 0, 1)),
              (3e-9, bits(0, 2, 0, 0, 0, 0)), (4e-9, bits(0, 0, 0, 1, 0, 1)), (5e-9, bits(1, 3, 0, 1, 0, 0))]
    assert zloop.output_events(drives) == [(1e-9, "code"), (2e-9, "rise"), (3e-9, "fall"),
                                           (4e-9, "rise"), (4e-9, "code"), (5e-9, "fall"), (5e-9, "code")]


def test_unknown_output_fails():
    with pytest.raises(zloop.ZloopError, match="unknown output"):
        zloop.output_events([(0.0, bits(0, 3, 0, 0, 32, 0)), (1e-9, "x" * 22)])


def test_change_outside_the_plan_fails():
    planned = [(1e-9, "code"), (2e-9, "rise")]
    zloop.check_schedule([(2e-9, "rise")], planned)
    with pytest.raises(zloop.ZloopError, match="a rise change at 3.000 ns"):
        zloop.check_schedule([(2e-9, "rise"), (3e-9, "rise")], planned)
    with pytest.raises(zloop.ZloopError, match="code change at 2.000 ns"):
        zloop.check_schedule([(2e-9, "code")], planned)


def test_plan_that_does_not_reach_code_load_fails():
    text = case("zloop_logic_short.txt").replace("end 1895250 5 0", "end 1895250 8 4")
    with pytest.raises(zloop.ZloopError, match="code load"):
        zloop.plan_events(text)


# ------------------------------------------------------------------------------
# Breakpoints
# ------------------------------------------------------------------------------
def test_breakpoints_cover_each_window_at_its_spacing():
    level = {"power": (20e-12, 10e-12), "code": (50e-12, 25e-12), "rise": (20e-12, 10e-12),
             "fall": (25e-12, 25e-12)}
    found = zloop.breakpoints([(1e-9, "code"), (2e-9, "rise")], level, delay=10e-12)
    expected = [0.0, 10e-12, 20e-12,
                985e-12, 1010e-12, 1035e-12, 1060e-12,
                2000e-12, 2010e-12, 2020e-12, 2030e-12]
    assert found == pytest.approx(expected, abs=1e-16)


def test_breakpoint_levels_refine_every_window():
    coarse, fine = (zloop.LEVELS[step] for step in sorted(zloop.LEVELS, reverse=True))
    for kind in coarse:
        assert fine[kind][1] < coarse[kind][1] and fine[kind][0] >= coarse[kind][0]


def test_grid_source_has_increasing_corners():
    lines = zloop.pwl_lines("Vgrid", "grid 0", [0.0, 1e-12, 2.5e-12, 3.871e-6])
    values = " ".join(line.lstrip("+") for line in lines[1:-1]).split()
    times = [float(value) for value in values[0::2]]
    assert times == pytest.approx([0.0, 1e-12, 2.5e-12, 3.871e-6])
    assert values[1::2] == ["0", "1", "0", "1"]


# ------------------------------------------------------------------------------
# Slice wiring
# ------------------------------------------------------------------------------
def test_slice_lines_take_both_blocks_and_their_wire_loads_from_tx_top():
    lines, nets = zloop.slice_lines(ROOT / "circuits" / "tx_top.sp")
    assert lines[0].lower().startswith("xzrep ") and lines[0].endswith("tx_zrep")
    assert lines[1].lower().startswith("xzcmp zinp zinn cmp_clk ") and lines[1].endswith("tx_sacmp")
    wires = {line.split()[1] for line in lines[2:]}
    assert "cmp" in wires and "vref" in wires and "trim5" in wires and "zcode_pd0" in wires
    assert "zq" not in wires and "padp" not in wires
    assert len(wires) == 23
    assert {"zq", "zinp", "zinn", "vdd_cal", "vss"} <= nets


def test_slice_without_the_comparator_fails():
    with pytest.raises(zloop.ZloopError, match="xzcmp"):
        zloop.slice_lines(CASES / "zloop_top_no_comparator.sp")


def test_slice_with_another_block_fails(tmp_path):
    text = (ROOT / "circuits" / "tx_top.sp").read_text().replace("cmp vdd_cal vss tx_sacmp",
                                                                "cmp vdd_cal vss tx_lbsamp")
    (tmp_path / "top.sp").write_text(text)
    with pytest.raises(zloop.ZloopError, match="not a tx_sacmp"):
        zloop.slice_lines(tmp_path / "top.sp")


def test_missing_top_fails(tmp_path):
    with pytest.raises(zloop.ZloopError, match="cannot read"):
        zloop.slice_lines(tmp_path / "none.sp")


# ------------------------------------------------------------------------------
# ngspice output
# ------------------------------------------------------------------------------
def test_accepted_points_are_read_once():
    assert zloop.accepted_points("Transient timepoints = 21053\nAccepted timepoints = 21052\n") == 21052
    with pytest.raises(zloop.ZloopError):
        zloop.accepted_points("Transient timepoints = 21053\n")
    with pytest.raises(zloop.ZloopError):
        zloop.accepted_points("Accepted timepoints = 1\nAccepted timepoints = 2\n")


def test_waves_read_back_by_name():
    t, waves = zloop.read_waves(CASES / "zloop_wave_short.txt")
    assert t == pytest.approx([0.0, 1e-12, 2e-12])
    assert waves["zq"] == pytest.approx([0.1, 0.2, 0.3])
    assert waves["cmp_clk"] == pytest.approx([0.5, 0.6, 0.7])


@pytest.mark.parametrize("name", ["zloop_wave_garbled.txt", "zloop_wave_columns.txt", "missing.txt"])
def test_bad_waves_fail(name):
    with pytest.raises(zloop.ZloopError):
        zloop.read_waves(CASES / name)


# ------------------------------------------------------------------------------
# Measures
# ------------------------------------------------------------------------------
def test_settling_of_an_exponential_step():
    t = np.arange(0.0, 20e-9, 1e-12)
    tau = 1e-9
    dv = 10e-3 * np.exp(-(t - 1e-9) / tau) * (t >= 1e-9)
    waves = {"zinp": VDD / 2 + dv, "zinn": np.full_like(t, VDD / 2)}
    settle, residual = zloop.input_settling(t, waves, [(1e-9, "code"), (19e-9, "rise")])
    assert settle == pytest.approx(tau * np.log(10e-3 / 0.1e-3), rel=2e-3)
    assert residual == pytest.approx(10e-3 * (np.exp(-16) - np.exp(-18)), rel=1e-3)


def test_settling_counts_from_the_last_change_before_each_rise():
    t = np.arange(0.0, 40e-9, 1e-12)
    dv = np.where(t >= 21e-9, 10e-3 * np.exp(-(t - 21e-9) / 0.5e-9), 0.0)
    dv += np.where((t >= 1e-9) & (t < 21e-9), 10e-3 * np.exp(-(t - 1e-9) / 0.2e-9), 0.0)
    waves = {"zinp": VDD / 2 + dv, "zinn": np.full_like(t, VDD / 2)}
    events = [(1e-9, "code"), (19e-9, "rise"), (21e-9, "code"), (39e-9, "rise")]
    settle, _ = zloop.input_settling(t, waves, events)
    assert settle == pytest.approx(0.5e-9 * np.log(100), rel=2e-3)
    first, _ = zloop.input_settling(t, waves, events[:2])
    assert first == pytest.approx(0.2e-9 * np.log(100), rel=5e-3)


def test_end_margins_take_the_nearer_end():
    thresholds = {(1, 0): 110e-3, (1, 63): -9.5e-3, (-1, 0): 28.4e-3, (-1, 63): -91.1e-3}
    margins = zloop.end_margins(thresholds)
    assert margins[1] == pytest.approx(9.5e-3) and margins[-1] == pytest.approx(28.4e-3)
    assert zloop.worse_sign(margins) == 1
    assert zloop.worse_sign({1: 61.9e-3, -1: 40.0e-3}) == -1


def test_trim_range_upside_down_fails():
    thresholds = {(1, 0): -9.5e-3, (1, 63): 110e-3, (-1, 0): 28.4e-3, (-1, 63): -91.1e-3}
    with pytest.raises(zloop.ZloopError, match="not above"):
        zloop.end_margins(thresholds)


# ------------------------------------------------------------------------------
# Whole run
# ------------------------------------------------------------------------------
def test_synthetic_run_gives_its_codes_and_settling():
    text, t, waves = synthetic(pu=2, pd=1, trim=40)
    figures = run_figures(text, t, waves)
    assert (figures["trim_code"], figures["zcode_pu"], figures["zcode_pd"]) == (40, 2, 1)
    assert figures["decisions"] == 25 and figures["decisions_pullup"] == 3 and figures["decisions_pulldown"] == 2
    assert figures["answers_confirmed"] == 25
    assert figures["calibration_us"] == pytest.approx(25 * PERIOD * 1e6)
    assert figures["input_settle_ns"] == pytest.approx(TAU * np.log(STEP_V / 0.1e-3) * 1e9, rel=0.03)


def test_changed_decision_fails_against_the_comparator():
    text, t, waves = synthetic(pu=2, pd=1)
    lines = text.splitlines()
    index = next(i for i, line in enumerate(lines) if line.startswith("decision") and line.split()[2] == "3")
    words = lines[index].split()
    words[-1] = str(1 - int(words[-1]))
    lines[index] = " ".join(words)
    with pytest.raises(zloop.ZloopError, match="decision 20: cmp was 0.000 V, the logic took 1"):
        run_figures("\n".join(lines) + "\n", t, waves)


def test_comparator_between_the_rails_fails():
    text, t, waves = synthetic(pu=2, pd=1)
    waves["cmp"] = np.full_like(t, VDD / 2)
    with pytest.raises(zloop.ZloopError, match="sat at"):
        run_figures(text, t, waves)


def test_failed_calibration_fails_with_its_status():
    text, t, waves = synthetic(pu=2, pd=1)
    lines = [line for line in text.splitlines() if not line.startswith("end")]
    lines.append(f"end {round(t[-1] * 1e12) - 1000} 8 3 40 63 0")
    with pytest.raises(zloop.ZloopError, match="state failed with status pull-up end"):
        run_figures("\n".join(lines) + "\n", t, waves)


def test_run_without_an_end_fails():
    text, t, waves = synthetic(pu=2, pd=1)
    text = "\n".join(line for line in text.splitlines() if not line.startswith("end")) + "\n"
    with pytest.raises(zloop.ZloopError, match="never left"):
        run_figures(text, t, waves)


def test_decision_count_that_does_not_fit_the_codes_fails():
    text, t, waves = synthetic(pu=2, pd=1)
    end_line = next(line for line in text.splitlines() if line.startswith("end"))
    words = end_line.split()
    words[5] = "3"
    with pytest.raises(zloop.ZloopError, match="do not fit codes 3 and 1"):
        run_figures(text.replace(end_line, " ".join(words)), t, waves)


# ------------------------------------------------------------------------------
# Logic's plan
# ------------------------------------------------------------------------------
@pytest.mark.skipif(shutil.which("iverilog") is None, reason="Icarus Verilog is not on PATH")
def test_plan_of_the_logic_has_the_longest_calibration(tmp_path):
    events, end = zloop.plan_events(zloop.build_logic(str(tmp_path)))
    rises = [t for t, kind in events if kind == "rise"]
    falls = [t for t, kind in events if kind == "fall"]
    assert len(rises) == len(falls) == zloop.TRIM_DECISIONS + 2 * 64
    assert np.diff(rises) == pytest.approx(PERIOD, abs=1e-15)
    assert np.array(falls) - np.array(rises) == pytest.approx(FALL - RISE, abs=1e-15)
    assert rises[0] == pytest.approx(FIRST + RISE)
    assert end == pytest.approx(rises[-1] - RISE + PERIOD)


# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------
def test_deck_wires_tx_top_and_puts_the_die_on_the_comparator():
    env = {"SIGNOFF_HEADER": "header.spice", "SIGNOFF_NETLIST": "cells.spice", "temp": 25, "vdd": VDD,
           "rscale": 1.0, "cscale": 1.0, "wl": 1.0}
    events = [(23.25e-9, "code"), (41.25e-9, "rise"), (45.25e-9, "fall"), (49.25e-9, "code")]
    deck = zloop.loop_deck(env, zloop.calib.tail_offsets(1), events, 70e-9, 1e-9)
    lines = deck.splitlines()
    assert lines[0].startswith("*")
    assert any(line.startswith("Xzcmp zinp zinn cmp_clk trim0") for line in lines)
    assert "alter @n.xzcmp.nin1[delvtrand] = 2.040000e-02" in lines
    assert "alter @n.xzcmp.nin2[delvtrand] = -2.040000e-02" in lines
    assert "stop when v(done) > 0.3500" in lines
    assert "tran 1p 7.000000e-08 0 1.00e-09 uic" in lines
    assert "Rref zq 0 206.25" in lines
    start = lines.index("Vgrid grid 0 PWL(")
    corners = " ".join(line.lstrip("+") for line in lines[start + 1:lines.index("+ )", start)]).split()
    expected = zloop.breakpoints(events, zloop.LEVELS[1e-9]) + [70e-9 - 2e-12, 70e-9]
    assert [float(value) for value in corners[0::2]] == pytest.approx(expected, abs=1e-16)


# ------------------------------------------------------------------------------
# Configuration
# ------------------------------------------------------------------------------
def test_rows_of_the_closed_loop_are_configured_with_their_source():
    import tomllib

    import datasheet

    config = tomllib.loads((ROOT / "signoff" / "kurbel_tx.toml").read_text())
    bench = next(entry for entry in config["bench"] if entry["name"] == "zloop")
    assert {"tx_zrep", "tx_sacmp", "tx_predrv", "tx_sst"} <= set(bench["cell"])
    rows = {row["name"]: row for row in config["spec"] if row["figure"] == "zloop.zout_ohm"}
    assert sorted(rows) == ["closed_calibration_zout", "closed_calibration_zout_wl2x"]
    assert rows["closed_calibration_zout"]["corners"] == ["tt"]
    assert rows["closed_calibration_zout_wl2x"]["corners"] == ["ss"]
    assert rows["closed_calibration_zout_wl2x"]["at"] == {"wl": 2}
    assert all(row["min"] == 45 and row["max"] == 55 and row["reason"] for row in rows.values())
    assert datasheet.SOURCES["zloop.zout_ohm"] == datasheet.SCHEMATIC
