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
# Trim run
# ------------------------------------------------------------------------------
def trim_run_log(offsets, step=-STEP, drop=None, bad=None):
    """Log of a trim run (offsets) or a step run (no offsets) by ideal
    comparators, following the run's slots."""
    plan = calib.trim_schedule()
    threshold = lambda offset, code: offset + (code - 32) * step
    lines = []
    if offsets:
        state = [{"offset": offset, "code": 32, "lo": -calib.UNTRIMMED_SPAN, "hi": calib.UNTRIMMED_SPAN,
                  "low": 0, "high": 0, "ones": 0} for offset in offsets]
        slots = plan["slots"]
    else:
        state = [{"offset": 0.0, "code": code, "lo": -calib.STEP_SPAN, "hi": calib.STEP_SPAN}
                 for code in calib.STEP_CODES]
        slots = 1 + calib.STEP_STEPS
    for slot in range(slots):
        for k, unit in enumerate(state):
            level = (unit["lo"] + unit["hi"]) / 2
            if offsets and slot in plan["ends"] + plan["search"]:
                level = 0.0
            bit = int(level > threshold(unit["offset"], unit["code"]))
            if (slot, k) == bad:
                lines.append(f"SLOT {slot} {k} 0.5")
            elif (slot, k) != drop:
                lines.append(f"SLOT {slot} {k} {bit}")
            if not offsets:
                if slot >= 1:
                    unit["hi" if bit else "lo"] = level
                continue
            if slot in plan["untrimmed"]:
                unit["hi" if bit else "lo"] = level
                if slot == plan["untrimmed"][-1]:
                    unit["untrimmed"] = (unit["lo"] + unit["hi"]) / 2
                    unit["code"] = 0
            elif slot == plan["ends"][0]:
                unit["low"], unit["code"] = bit, 63
            elif slot == plan["ends"][1]:
                unit["high"], unit["code"] = bit, 32
            elif slot in plan["search"]:
                index = plan["search"].index(slot)
                bit_index, vote = 5 - index // 3, index % 3
                unit["ones"] += bit
                if vote == 2:
                    if int(unit["ones"] >= 2) != unit["low"]:
                        unit["code"] -= 2 ** bit_index
                    unit["ones"] = 0
                    if bit_index:
                        unit["code"] += 2 ** (bit_index - 1)
                    else:
                        unit["lo"], unit["hi"] = -calib.RESIDUAL_SPAN, calib.RESIDUAL_SPAN
            elif slot in plan["residual"]:
                unit["hi" if bit else "lo"] = level
    for k, unit in enumerate(state):
        if offsets:
            ulo = uhi = unit["untrimmed"]
            lines.append(f"RESULT {k} {unit['code']} {unit['low']} {unit['high']} {ulo} {uhi} {unit['lo']} {unit['hi']}")
        else:
            lines.append(f"RESULT {k} {unit['code']} 0 0 {unit['lo']} {unit['hi']} 0 0")
    return "\n".join(lines + ["RAIL 0", "TRIM RUN DONE"]) + "\n"


def test_trim_run_replay_known_comparators():
    offsets = [9e-3, -9e-3, 20.5e-3]
    text = trim_run_log(offsets)
    bits, results, rail = calib.parse_trim_run(text, len(offsets), calib.trim_schedule()["slots"])
    found = calib.replay_trim(bits, len(offsets))
    assert found["codes"] == [36, 27, 42]
    assert [int(results[k][0]) for k in range(3)] == found["codes"]
    assert found["residual"] == pytest.approx([1e-3, 1e-3, 0.5e-3], abs=0.2e-3)
    assert found["untrimmed"] == pytest.approx(offsets, abs=2e-3)
    assert rail == 0


def test_trim_run_replay_with_the_trim_turned_round():
    bits = calib.parse_trim_run(trim_run_log([9e-3], step=STEP), 1, calib.trim_schedule()["slots"])[0]
    assert calib.replay_trim(bits, 1)["codes"] == [27]


@pytest.mark.parametrize("step", [-STEP, 1.5e-3])
def test_step_run_replay(step):
    count = len(calib.STEP_CODES)
    bits, results, _ = calib.parse_trim_run(trim_run_log([], step=step), count, 1 + calib.STEP_STEPS)
    nominal = calib.replay_trim(bits, 0)["nominal"]
    found = (nominal[-1] - nominal[0]) / (calib.STEP_CODES[-1] - calib.STEP_CODES[0])
    assert found == pytest.approx(step, rel=0.02)
    assert nominal[calib.STEP_CODES.index(32)] == pytest.approx(0.0, abs=0.2e-3)


@pytest.mark.parametrize("change", ["drop", "bad", "done", "result", "rail"])
def test_trim_run_rejects_a_bad_log(change):
    offsets = [9e-3]
    text = trim_run_log(offsets, drop=(12, 0) if change == "drop" else None,
                        bad=(12, 0) if change == "bad" else None)
    if change == "done":
        text = text.replace("TRIM RUN DONE", "")
    if change == "result":
        text = text.replace("RESULT 0 ", "RESULT 7 ")
    if change == "rail":
        text = text.replace("RAIL 0\n", "")
    with pytest.raises(CalibError):
        calib.parse_trim_run(text, 1, calib.trim_schedule()["slots"])


def test_pauses_are_dropped_and_nothing_else():
    import spicerun
    clean = calib.without_pauses((CASES / "zcomp_paused.log").read_text())
    assert "pause requested" not in clean and "SLOT 1 0 0" in clean
    spicerun.check_log(clean)
    with pytest.raises(spicerun.SpiceError):
        spicerun.check_log(calib.without_pauses((CASES / "zcomp_paused_timestep.log").read_text()))
