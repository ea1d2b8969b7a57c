# ------------------------------------------------------------------------------
# test_zcomp.py     known-answer tests of the calibration measures
# ------------------------------------------------------------------------------
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import calib  # noqa: E402
import zcomp  # noqa: E402
from calib import CalibError  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
STEP = 2e-3


# ------------------------------------------------------------------------------
# Comparator stand-ins
# ------------------------------------------------------------------------------
def comparator(offset, step=-STEP):
    """out with both inputs equal: threshold = offset + (t - 32) * step."""
    return lambda code: int(0.0 > offset + (code - 32) * step)


def logic_trim(offsets, step=-STEP):
    units = [comparator(offset, step) for offset in offsets]
    calls = []

    def ends():
        return [[unit(0), unit(63)] for unit in units]

    def votes(codes):
        calls.append(list(codes))
        return [[unit(code)] * calib.VOTES for unit, code in zip(units, codes)]

    codes, status = calib.logic_trim(ends, votes, len(units))
    return codes, status, calls


# ------------------------------------------------------------------------------
# Offset trim
# ------------------------------------------------------------------------------
def test_trim_starts_at_32_msb_first():
    _, _, calls = logic_trim([9e-3])
    assert calls[0] == [32]
    assert len(calls) == calib.TRIM_BITS


def test_trim_lands_on_the_last_code_below_the_threshold():
    # 9 mV needs 4.5 steps: code 36 still reads 0, code 37 reads 1
    codes, status, _ = logic_trim([9e-3, -9e-3])
    assert codes == [36, 27]
    assert status == [calib.TRIM_OK, calib.TRIM_OK]
    residuals = [9e-3 + (36 - 32) * -STEP, -9e-3 + (27 - 32) * -STEP]
    assert residuals == pytest.approx([1e-3, 1e-3])


def test_trim_follows_a_reversed_trim_direction():
    codes, status, _ = logic_trim([9e-3, -9e-3], step=STEP)
    assert codes == [27, 36]
    assert status == [calib.TRIM_OK, calib.TRIM_OK]


def test_trim_reports_an_offset_beyond_the_range():
    codes, status, _ = logic_trim([0.2, -0.2, 61.5e-3])
    assert codes == [63, 63, 62]
    assert status == [calib.NO_ANSWER, calib.NO_ANSWER, calib.TRIM_OK]


def test_trim_end_code_is_a_failure():
    # the threshold crosses zero between codes 0 and 1, so the search ends at 0
    codes, status, _ = logic_trim([-63e-3])
    assert codes == [0]
    assert status == [calib.TRIM_END]


def test_majority():
    assert calib.majority([1, 0, 0]) == 0
    assert calib.majority([0, 1, 1]) == 1
    for bad in ([1, 0], [1, 0, 2], [1, 1, 1, 1]):
        with pytest.raises(CalibError):
            calib.majority(bad)


def test_trim_rejects_a_short_answer():
    with pytest.raises(CalibError):
        calib.logic_trim(lambda: [[0, 1]], lambda codes: [[0, 0, 0]], 2)


# ------------------------------------------------------------------------------
# Threshold search
# ------------------------------------------------------------------------------
def test_search_finds_known_thresholds_in_both_orders():
    for truth in ([3.3e-3, -7.1e-3], [-7.1e-3, 3.3e-3]):
        found, outside = calib.threshold_search(
            lambda levels: [int(level > limit) for level, limit in zip(levels, truth)],
            2, -16e-3, 16e-3, 0.2e-3)
        assert found == pytest.approx(truth, abs=0.2e-3)
        assert not outside.any()


def test_search_flags_a_threshold_outside_its_bracket():
    truth = [30e-3, 1e-3]
    found, outside = calib.threshold_search(
        lambda levels: [int(level > limit) for level, limit in zip(levels, truth)],
        2, -16e-3, 16e-3, 0.2e-3)
    assert list(outside) == [True, False]


def test_search_with_a_bracket_per_comparator():
    truth = [50e-3, 1e-3]
    found, outside = calib.threshold_search(
        lambda levels: [int(level > limit) for level, limit in zip(levels, truth)],
        2, [-96e-3, -8e-3], [96e-3, 8e-3], 0.2e-3)
    assert found[0] == pytest.approx(50e-3, abs=1.5e-3)
    assert found[1] == pytest.approx(1e-3, abs=0.2e-3)
    assert not outside.any()


def test_search_rejects_a_non_bit():
    with pytest.raises(CalibError):
        calib.threshold_search(lambda levels: [2], 1, -1e-3, 1e-3, 0.2e-3)


# ------------------------------------------------------------------------------
# Impedance searches
# ------------------------------------------------------------------------------
def nodes(crossing, slope, vref=0.35):
    """Rows [v(zq), v(mid), v(inp), v(inn)] of a node rising with the code."""
    rows = []
    for code in range(calib.CODES):
        node = vref + (code - crossing) * slope
        rows.append([node, node, node, vref])
    return rows


def test_pullup_and_pulldown_searches():
    up = nodes(25.5, 2.5e-3)
    down = [row[:] for row in nodes(23.5, -2.5e-3)]
    code_pu, code_pd = zcomp.calibrate(up, lambda code: down, 0.0)
    assert (code_pu, code_pd) == (26, 24)


def test_offset_moves_both_codes_the_same_way():
    up = nodes(25.5, 2.5e-3)
    down = nodes(23.5, -2.5e-3)
    high = zcomp.calibrate(up, lambda code: down, 4e-3)
    low = zcomp.calibrate(up, lambda code: down, -4e-3)
    assert high == (28, 22)
    assert low == (24, 26)


def test_search_ends_fail():
    up = nodes(80.0, 2.5e-3)
    with pytest.raises(CalibError):
        zcomp.calibrate(up, lambda code: up, 0.0)
    assert calib.pullup_search(lambda code: False) is None
    assert calib.pulldown_search(lambda code: True) is None


# ------------------------------------------------------------------------------
# Log readers
# ------------------------------------------------------------------------------
def test_read_decisions():
    text = (CASES / "zcomp_decisions.log").read_text()
    bits = calib.read_decisions(text, 2, 3, 0.7)
    assert bits.tolist() == [[1, 0, 1], [0, 0, 1]]


@pytest.mark.parametrize("name", ["zcomp_decisions_midrail.log", "zcomp_decisions_missing.log",
                                  "zcomp_decisions_cut.log", "zcomp_decisions_garbled.log"])
def test_read_decisions_rejects_a_bad_log(name):
    with pytest.raises(CalibError):
        calib.read_decisions((CASES / name).read_text(), 2, 3, 0.7)


def test_read_decisions_rejects_an_extra_comparator():
    text = (CASES / "zcomp_decisions.log").read_text()
    with pytest.raises(CalibError):
        calib.read_decisions(text, 1, 3, 0.7)


def test_parse_delays():
    text = (CASES / "zcomp_delay.log").read_text()
    assert calib.parse_delays(text, 3) == pytest.approx((140.2e-12 + 149.8e-12 + 142.0e-12) / 3)
    with pytest.raises(CalibError):
        calib.parse_delays(text, 4)
    with pytest.raises(CalibError):
        calib.parse_delays(text.replace("1.498000e-10", "-1.498000e-10"), 3)


def replica_log(currents, drop=None, garble=None):
    lines = []
    for side in ("pu", "pd"):
        for code in range(calib.CODES):
            if (side, code) == drop:
                continue
            value = currents(side, code)
            text = f"{value:.6e}" if (side, code) != garble else "1.2.3"
            lines.append(f"r_{side}_{code}          =  {text} from=  1.0e-09 to=  1.1e-09")
    return "\n".join(lines + ["REPLICA DONE"]) + "\n"


def test_parse_replica_currents():
    current = lambda side, code: (1.0 if side == "pu" else -1.0) * 1e-3 * (1 + code / 64)
    table = calib.parse_replica(replica_log(current), ["pu", "pd"], True)
    assert table["pu"][0] == pytest.approx(1e-3)
    assert table["pd"][63] == pytest.approx(-1e-3 * (1 + 63 / 64))
    with pytest.raises(CalibError):
        calib.parse_replica(replica_log(current, drop=("pd", 17)), ["pu", "pd"], True)
    with pytest.raises(CalibError):
        calib.parse_replica(replica_log(current, garble=("pu", 3)), ["pu", "pd"], True)
    with pytest.raises(CalibError):
        calib.parse_replica(replica_log(current).replace("REPLICA DONE", ""), ["pu", "pd"], True)


def test_leg_table_known_answer():
    legs = [0.1e-3, 0.2e-3, 0.4e-3, 0.8e-3, 1.6e-3, 3.2e-3]
    measured = [3e-3] + [3e-3 + leg for leg in legs] + [3e-3 + sum(legs)]
    table = calib.leg_table(measured)
    assert len(table) == calib.CODES
    assert table[0] == pytest.approx(3e-3)
    assert table[5] == pytest.approx(3e-3 + 0.1e-3 + 0.4e-3)
    assert table[40] == pytest.approx(3e-3 + 0.8e-3 + 3.2e-3)
    assert table[63] == pytest.approx(measured[-1])


def test_leg_table_sum_or_count_wrong_fails():
    legs = [0.1e-3, 0.2e-3, 0.4e-3, 0.8e-3, 1.6e-3, 3.2e-3]
    measured = [3e-3] + [3e-3 + leg for leg in legs] + [3e-3 + sum(legs)]
    with pytest.raises(CalibError, match="legs add"):
        calib.leg_table(measured[:-1] + [1.003 * measured[-1]])
    with pytest.raises(CalibError):
        calib.leg_table(measured[:-1])


def test_replica_deck_of_the_legs(tmp_path):
    env = calib.environment(settings(tmp_path))
    deck = calib.replica_deck(env, "legs")
    holds = 2 * (calib.REPLICA_LEAD + len(calib.LEG_CODES))
    stop = calib.REPLICA_START + holds * calib.LEG_HOLD
    assert f".tran 1p {stop:.4e} 0 " in deck
    assert "Vzq zq 0 0.332500" in deck and "Rref zq" not in deck
    measures = [line for line in deck.splitlines() if line.startswith("meas tran r_")]
    assert len(measures) == 2 * len(calib.LEG_CODES)
    # the pull-down half reads its code 63 at the end of the last hold
    assert measures[-1].startswith("meas tran r_pd_7 avg i(vzq) ")
    assert measures[-1].endswith(f"to={stop:.4e}")
    log = "\n".join(f"r_{side}_{index} = {1e-3 * (index + 1):.6e}" for side in ("pu", "pd")
                    for index in range(len(calib.LEG_CODES))) + "\nREPLICA DONE\n"
    table = calib.parse_replica(log, ["pu", "pd"], True, len(calib.LEG_CODES))
    assert table["pd"] == pytest.approx([1e-3 * (index + 1) for index in range(8)])


def test_parse_replica_nodes():
    lines = []
    for code in range(calib.CODES):
        for index, probe in enumerate(calib.NODE_PROBES):
            lines.append(f"n_0_{code}_{probe}  =  {0.3 + 0.001 * code + 0.01 * index:.6e}")
    text = "\n".join(lines + ["REPLICA DONE"])
    table = calib.parse_replica(text, ["0"], False)
    assert table["0"][10] == pytest.approx([0.31, 0.32, 0.33, 0.34])
    with pytest.raises(CalibError):
        calib.parse_replica(text.replace("n_0_10_inp", "n_0_10_inq"), ["0"], False)


# ------------------------------------------------------------------------------
# Mismatch and environment
# ------------------------------------------------------------------------------
def test_pair_offsets_repeat_and_scale():
    first = calib.pair_offsets(7, 3)
    assert np.array_equal(first, calib.pair_offsets(7, 3))
    assert not np.array_equal(first, calib.pair_offsets(7, 4))
    assert not np.array_equal(first, calib.pair_offsets(8, 3))
    many = np.concatenate([calib.pair_offsets(1, index) for index in range(400)])
    assert np.std(many) == pytest.approx(calib.SIGMA_PAIR, rel=0.1)


def test_tail_offsets_on_input_pair():
    high = calib.tail_offsets(1)
    assert high[0] == pytest.approx(40.8e-3)
    assert np.all(high[1:] == 0)
    assert calib.tail_offsets(-1)[0] == pytest.approx(-40.8e-3)
    with pytest.raises(ValueError):
        calib.tail_offsets(0)
    with pytest.raises(ValueError):
        calib.tail_offsets(2)


def test_mismatch_lines_split_each_pair():
    lines = calib.mismatch_lines("xc3", [4e-3, -2e-3, 0, 0, 0])
    assert lines[0] == "alter @n.xc3.nin1[delvtrand] = 2.000000e-03"
    assert lines[1] == "alter @n.xc3.nin2[delvtrand] = -2.000000e-03"
    assert lines[2].endswith("nlt1[delvtrand] = -1.000000e-03")


def settings(tmp_path, process="tt"):
    header = tmp_path / "header.spice"
    header.write_text(f".include /pdk/asap7/models/ngspice/7nm_{process.upper()}.pm\n.temp 25\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* cells\n")
    return {"SIGNOFF_DIR": str(tmp_path / "run"), "SIGNOFF_HEADER": str(header),
            "SIGNOFF_NETLIST": str(netlist), "SIGNOFF_PROCESS": process, "SIGNOFF_VDD": "0.665",
            "SIGNOFF_TEMP": "-40", "SIGNOFF_SEED": "1", "SIGNOFF_RSCALE": "1.2",
            "SIGNOFF_CSCALE": "1.2", "SIGNOFF_WL": "2"}


def test_environment_takes_a_crossed_corner(tmp_path):
    env = calib.environment(settings(tmp_path, "ss"))
    assert (env["vdd"], env["temp"], env["wl"]) == (0.665, -40.0, 2.0)
    text = "\n".join(calib.preamble(env, "* title"))
    assert ".temp -40" in text and "vdd=0.665" in text and "wl=2" in text


def test_environment_takes_an_empty_seed_as_one(tmp_path):
    env = calib.environment({**settings(tmp_path), "SIGNOFF_SEED": ""})
    assert env["seed"] == 1
    env = calib.environment({**settings(tmp_path), "SIGNOFF_SEED": "5"})
    assert env["seed"] == 5


def test_environment_rejects_missing_or_wrong_inputs(tmp_path):
    good = settings(tmp_path)
    for key in ("SIGNOFF_HEADER", "SIGNOFF_VDD", "SIGNOFF_WL", "SIGNOFF_SEED"):
        broken = dict(good)
        del broken[key]
        with pytest.raises(CalibError):
            calib.environment(broken)
    with pytest.raises(CalibError):
        calib.environment({**good, "SIGNOFF_VDD": "0.7V"})
    with pytest.raises(CalibError):
        calib.environment({**good, "SIGNOFF_PROCESS": "ff"})
    with pytest.raises(CalibError):
        calib.environment({**good, "SIGNOFF_NETLIST": str(tmp_path / "none.spice")})


# ------------------------------------------------------------------------------
# Threshold run
# ------------------------------------------------------------------------------
def search_log(units, truths, steps, drop=None, bad=None):
    """Log of a threshold run by ideal comparators with the given thresholds,
    following the run's slots."""
    state = [{"lo": unit["low"], "hi": unit["high"]} for unit in units]
    lines = []
    for slot in range(steps + calib.WARMUP):
        for k, (unit, truth) in enumerate(zip(state, truths)):
            level = (unit["lo"] + unit["hi"]) / 2
            bit = int(level > truth)
            if (slot, k) == bad:
                lines.append(f"SLOT {slot} {k} 0.5")
            elif (slot, k) != drop:
                lines.append(f"SLOT {slot} {k} {bit}")
            if slot >= calib.WARMUP:
                unit["hi" if bit else "lo"] = level
    lines += [f"RESULT {k} {unit['lo']:.9e} {unit['hi']:.9e}" for k, unit in enumerate(state)]
    return "\n".join(lines + ["RAIL 0", "THRESHOLD RUN DONE"]) + "\n"


def units_at(codes, low, high, offsets=None):
    return [{"trim": code, "low": low, "high": high, "offsets": offsets} for code in codes]


@pytest.mark.parametrize("truths", [[3.3e-3, -7.1e-3, 20.05e-3], [20.05e-3, -7.1e-3, 3.3e-3]])
def test_search_run_replay_known_thresholds(truths):
    units = units_at([10, 20, 30], -32e-3, 32e-3)
    bits, results, rail = calib.parse_search_run(search_log(units, truths, 8), 3, 9)
    found, outside = calib.replay_search(bits, [-32e-3] * 3, [32e-3] * 3, 8)
    assert found == pytest.approx(truths, abs=0.125e-3)
    assert not outside.any()
    assert [sum(results[k]) / 2 for k in range(3)] == pytest.approx(list(found), abs=1e-9)
    assert rail == 0


def test_search_run_flags_a_threshold_beyond_its_bracket():
    units = units_at([10, 20], -4e-3, 4e-3)
    bits, _, _ = calib.parse_search_run(search_log(units, [9e-3, -1e-3], 5), 2, 6)
    _, outside = calib.replay_search(bits, [-4e-3] * 2, [4e-3] * 2, 5)
    assert list(outside) == [True, False]


def test_search_run_needs_its_slots():
    units = units_at([10], -4e-3, 4e-3)
    bits, _, _ = calib.parse_search_run(search_log(units, [1e-3], 5), 1, 6)
    with pytest.raises(CalibError):
        calib.replay_search(bits, [-4e-3], [4e-3], 6)


@pytest.mark.parametrize("change", ["drop", "bad", "done", "result", "rail", "garbled"])
def test_search_run_rejects_a_bad_log(change):
    units = units_at([10, 20], -8e-3, 8e-3)
    text = search_log(units, [1e-3, -2e-3], 5, drop=(3, 1) if change == "drop" else None,
                      bad=(3, 1) if change == "bad" else None)
    if change == "done":
        text = text.replace("THRESHOLD RUN DONE", "")
    if change == "result":
        text = text.replace("RESULT 1 ", "RESULT 7 ")
    if change == "rail":
        text = text.replace("RAIL 0\n", "")
    if change == "garbled":
        text = text.replace("RESULT 0 ", "RESULT 0 1.2.3e-3 ")
    with pytest.raises(CalibError):
        calib.parse_search_run(text, 2, 6)


def test_search_deck(tmp_path):
    env = calib.environment(settings(tmp_path))
    units = units_at([5, 40], -6e-3, 2e-3) + units_at([63], 1e-3, 3e-3, [4e-3, 0, 0, 0, 0])
    deck = calib.search_deck(env, units, 4, 5e-12)
    assert deck.count(" tx_sacmp\n") == 3
    # the first level is the middle of the bracket, split about vref
    assert "Vp0 inp_src0 0 DC 0.3315000" in deck and "Vn0 inn_src0 0 DC 0.3335000" in deck
    assert "Vp2 inp_src2 0 DC 0.3335000" in deck and "Vn2 inn_src2 0 DC 0.3315000" in deck
    # code 40 is bits 3 and 5, held for the whole run
    levels = [line.split()[-1] for line in deck.splitlines() if line.startswith("Vt1_")]
    assert levels == ["0.0000", "0.0000", "0.0000", "0.6650", "0.0000", "0.6650"]
    assert "alter @n.xc2.nin1[delvtrand] = 2.000000e-03" in deck
    assert "@n.xc0." not in deck
    assert deck.count("resume") == 4
    assert f"stop when time > {calib.read_time(4):.6e}" in deck
    with pytest.raises(CalibError):
        calib.search_deck(env, units_at([64], -1e-3, 1e-3), 4, 5e-12)
    with pytest.raises(CalibError):
        calib.search_deck(env, units_at([3], 1e-3, 1e-3), 4, 5e-12)


def ideal_runs(monkeypatch, truth, record=None):
    """run_thresholds by ideal comparators whose threshold is truth(unit)."""
    def run(env, folder, name, units, steps):
        if record is not None:
            record.append((name, [unit["trim"] for unit in units]))
        bits, _, _ = calib.parse_search_run(search_log(units, [truth(unit) for unit in units], steps),
                                            len(units), steps + calib.WARMUP)
        return calib.replay_search(bits, [unit["low"] for unit in units],
                                   [unit["high"] for unit in units], steps)
    monkeypatch.setattr(calib, "run_thresholds", run)


def test_run_thresholds_reads_its_own_log(tmp_path, monkeypatch):
    env = calib.environment(settings(tmp_path))
    units = units_at([10, 20], -8e-3, 8e-3)
    text = search_log(units, [2.3e-3, -5.1e-3], 6)
    monkeypatch.setattr(calib, "simulate", lambda *args, **kwargs: text)
    found, outside = calib.run_thresholds(env, str(tmp_path), "t", units, 6)
    assert found == pytest.approx([2.3e-3, -5.1e-3], abs=0.25e-3)
    monkeypatch.setattr(calib, "simulate", lambda *args, **kwargs: text.replace("RAIL 0", "RAIL 1"))
    with pytest.raises(CalibError, match="between the rails"):
        calib.run_thresholds(env, str(tmp_path), "t", units, 6)
    lines = [line for line in text.splitlines() if not line.startswith("RESULT 1 ")]
    lines.insert(-2, "RESULT 1 1.0e-3 1.1e-3")
    monkeypatch.setattr(calib, "simulate", lambda *args, **kwargs: "\n".join(lines) + "\n")
    with pytest.raises(CalibError, match="disagrees"):
        calib.run_thresholds(env, str(tmp_path), "t", units, 6)
    with pytest.raises(CalibError):
        calib.run_thresholds(env, str(tmp_path), "t", [], 6)


def test_run_thresholds_splits_its_decks(tmp_path, monkeypatch):
    env = calib.environment(settings(tmp_path))
    count = calib.DECK_UNITS + 2
    truths = [1e-3 * k - 4e-3 for k in range(count)]
    units = units_at(range(count), -8e-3, 8e-3)
    decks = []

    def simulate(folder, name, deck_for, steps, paused=False):
        lines = deck_for(steps[0]).splitlines()
        size = sum(line.startswith("Xc") and not line.startswith("Xck") for line in lines)
        start = sum(size for _, size in decks)
        decks.append((name, size))
        return search_log(units[start:start + size], truths[start:start + size], 6)

    monkeypatch.setattr(calib, "simulate", simulate)
    found, outside = calib.run_thresholds(env, str(tmp_path), "t", units, 6)
    assert [size for _, size in decks] == [count // 2, count - count // 2]
    assert [name for name, _ in decks] == ["t_0", "t_1"]
    assert found == pytest.approx(truths, abs=0.25e-3)
    assert not outside.any()


# ------------------------------------------------------------------------------
# Trim table
# ------------------------------------------------------------------------------
RESOLUTION = 2 * calib.TABLE_SPAN / 2 ** calib.TABLE_STEPS


def curved(code):
    """A falling trim with steps from 7.7 mV at code 0 to 3.1 mV, as at ss."""
    return 0.162 - 7.7e-3 * code + 0.0365e-3 * code ** 2


def test_trim_table_known_answer(tmp_path, monkeypatch):
    record = []
    ideal_runs(monkeypatch, lambda unit: curved(unit["trim"]), record)
    table = calib.trim_table(calib.environment(settings(tmp_path)), str(tmp_path))
    assert table == pytest.approx([curved(code) for code in range(64)], abs=RESOLUTION / 2 + 1e-9)
    assert calib.trim_table.missed == 0
    assert record == [("table_anchors", list(calib.TABLE_ANCHORS)),
                      ("table", [code for code in range(64) if code not in calib.TABLE_ANCHORS])]


def test_trim_table_searches_a_missed_guess_again(tmp_path, monkeypatch):
    # a jump of 4 mV at the carry into bit 3 of code 40, which no cubic follows
    truth = lambda code: curved(code) - (4e-3 if code >= 40 else 0.0)
    record = []
    ideal_runs(monkeypatch, lambda unit: truth(unit["trim"]), record)
    table = calib.trim_table(calib.environment(settings(tmp_path)), str(tmp_path))
    assert table == pytest.approx([truth(code) for code in range(64)], abs=RESOLUTION / 2 + 1e-9)
    assert calib.trim_table.missed > 0
    assert record[-1][0].startswith("table_missed")


def test_trim_table_follows_a_step_between_its_halves(tmp_path, monkeypatch):
    truth = lambda code: curved(code) - (0.8e-3 if code >= 32 else 0.0)
    ideal_runs(monkeypatch, lambda unit: truth(unit["trim"]))
    table = calib.trim_table(calib.environment(settings(tmp_path)), str(tmp_path))
    assert table == pytest.approx([truth(code) for code in range(64)], abs=RESOLUTION / 2 + 1e-9)
    assert calib.trim_table.missed == 0


def test_table_guess_needs_four_anchors_a_half():
    with pytest.raises(CalibError):
        calib.table_guess([0, 10, 21, 32, 42, 53, 63], np.zeros(7))


@pytest.mark.parametrize("code", [0, 5, 31])
def test_trim_table_beyond_its_span_fails(tmp_path, monkeypatch, code):
    truth = lambda trim: 0.25 if trim == code else curved(trim)
    ideal_runs(monkeypatch, lambda unit: truth(unit["trim"]))
    with pytest.raises(CalibError, match=f"trim {code} "):
        calib.trim_table(calib.environment(settings(tmp_path)), str(tmp_path))


def linear(offset, step):
    return offset + step * (np.arange(64) - 32)


def test_table_figures_known_answer():
    span = calib.table_figures(linear(1e-3, -2e-3))
    assert (span["low"], span["high"]) == pytest.approx((-61e-3, 65e-3))
    assert (span["step_max"], span["step_min"]) == pytest.approx((2e-3, 2e-3))


@pytest.mark.parametrize("where", [3, 60])
@pytest.mark.parametrize("sign", [1, -1])
def test_table_figures_find_the_largest_step_either_way(where, sign):
    table = sign * linear(0.0, -2e-3)
    table[where + 1:] += sign * -3e-3
    span = calib.table_figures(table)
    assert span["step_max"] == pytest.approx(5e-3)
    assert span["step_min"] == pytest.approx(2e-3)
    assert span["high"] - span["low"] == pytest.approx(63 * 2e-3 + 3e-3)


def test_table_figures_show_a_step_against_the_trim():
    table = linear(0.0, -2e-3)
    table[20] = table[19] + 0.5e-3
    assert calib.table_figures(table)["step_min"] == pytest.approx(-0.5e-3)


@pytest.mark.parametrize("table", [linear(0.0, -2e-3)[:63], np.append(linear(0.0, -2e-3)[:63], np.nan),
                                   np.zeros(64), [[0.0] * 64]])
def test_table_figures_reject_a_bad_table(table):
    with pytest.raises(CalibError):
        calib.table_figures(table)


# ------------------------------------------------------------------------------
# Codes from the table
# ------------------------------------------------------------------------------
def test_pick_codes_as_the_logic_trims():
    # the dies of the logic's own tests, 9 mV either way on a 2 mV trim
    table = linear(0.0, -STEP)
    codes, status, predicted = calib.pick_codes(table, [9e-3, -9e-3])
    assert codes == [36, 27]
    assert status == [calib.TRIM_OK, calib.TRIM_OK]
    assert predicted == pytest.approx([1e-3, 1e-3])
    codes, _, _ = calib.pick_codes(-table, [9e-3, -9e-3])
    assert codes == [27, 36]


def test_pick_codes_shift_the_table_by_its_value_at_32():
    table = linear(5e-3, -STEP)
    codes, _, predicted = calib.pick_codes(table, [15e-3])
    assert codes == [39]
    assert predicted == pytest.approx([1e-3])


def test_pick_codes_on_a_curved_table():
    table = np.array([curved(code) for code in range(64)])
    shift = 40.8e-3
    codes, status, predicted = calib.pick_codes(table, [table[32] + shift])
    last = max(code for code in range(64) if table[code] + shift > 0)
    assert codes == [last]
    assert status == [calib.TRIM_OK]
    assert 0 < predicted[0] <= table[last] - table[last + 1]


def test_pick_codes_report_the_range_ends():
    codes, status, _ = calib.pick_codes(linear(0.0, -STEP), [0.2, -0.2, -63e-3])
    assert codes == [63, 63, 0]
    assert status == [calib.NO_ANSWER, calib.NO_ANSWER, calib.TRIM_END]


def test_pick_codes_reject_a_short_table():
    with pytest.raises(CalibError):
        calib.pick_codes(linear(0.0, -STEP)[:40], [1e-3])


def test_trim_failures_count_ends_and_residuals_beyond_reach():
    ok, end = calib.TRIM_OK, calib.TRIM_END
    assert zcomp.trim_failures([ok, ok], [1.9e-3, -0.4e-3], 2e-3) == 0
    assert zcomp.trim_failures([ok, ok], [2.1e-3, -0.4e-3], 2e-3) == 1
    assert zcomp.trim_failures([ok, ok], [-0.4e-3, -2.1e-3], 2e-3) == 1
    assert zcomp.trim_failures([end, ok], [0.1e-3, 0.1e-3], 2e-3) == 1
    assert zcomp.trim_failures([ok, calib.NO_ANSWER], [0.1e-3, 0.1e-3], 2e-3) == 1


def test_tail_margin_to_the_nearer_end():
    table = np.linspace(100e-3, -50e-3, 64)
    assert zcomp.tail_margin(table, 40.8e-3) == pytest.approx(9.2e-3)
    assert zcomp.tail_margin(table, -40.8e-3) == pytest.approx(59.2e-3)
    assert zcomp.tail_margin(-table, 40.8e-3) == pytest.approx(59.2e-3)
    assert zcomp.tail_margin(table, 60e-3) == pytest.approx(-10e-3)


def test_confirm_searches_a_missed_prediction_again(tmp_path, monkeypatch):
    # the second die's residual lies 4 mV from the one predicted
    truths = {10: 1.2e-3, 20: 5.2e-3}
    record = []
    ideal_runs(monkeypatch, lambda unit: truths[unit["trim"]], record)
    env = calib.environment(settings(tmp_path))
    residual, again = zcomp.confirm(env, str(tmp_path), [None, None], [10, 20], [1.0e-3, 1.2e-3])
    assert residual == pytest.approx([1.2e-3, 5.2e-3], abs=0.1e-3)
    assert again == 1
    assert record == [("confirm", [10, 20]), ("confirm_wide", [20])]


def test_untrimmed_beyond_the_span_fails(tmp_path, monkeypatch):
    ideal_runs(monkeypatch, lambda unit: 70e-3)
    with pytest.raises(CalibError, match="die 0"):
        zcomp.untrimmed(calib.environment(settings(tmp_path)), str(tmp_path), [None])


def test_pauses_are_dropped_and_nothing_else():
    import spicerun
    clean = calib.without_pauses((CASES / "zcomp_paused.log").read_text())
    assert "pause requested" not in clean and "SLOT 1 0 0" in clean
    spicerun.check_log(clean)
    with pytest.raises(spicerun.SpiceError):
        spicerun.check_log(calib.without_pauses((CASES / "zcomp_paused_timestep.log").read_text()))
