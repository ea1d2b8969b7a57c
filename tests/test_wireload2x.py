# ------------------------------------------------------------------------------
# test_wireload2x.py   parsing and margins of the wire-load table
# ------------------------------------------------------------------------------

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "benches"))

import wireload2x  # noqa: E402
from wireload2x import Budget, OutputError, Result  # noqa: E402


def case(name):
    return (CASES / name).read_text()


def entry(entries, figure):
    found = [e for e in entries if e.figure == figure]
    assert len(found) == 1, figure
    return found[0]


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

def test_parse_figures_known_values():
    figures = wireload2x.parse_figures(case("wireload2x_ser84.txt"))
    assert figures["mux_ck_to_out_ps"] == [28.9]
    assert figures["align_hold_ps"] == [18.7]
    assert figures["flop_hold_ps"] == [-3.1]
    assert "serial" not in figures


def test_parse_figures_keeps_every_value_of_a_name():
    figures = wireload2x.parse_figures("zout_ohm = 49.1\nzout_ohm = 56.2\n")
    assert figures["zout_ohm"] == [49.1, 56.2]


def test_parse_figures_trailing_comment():
    assert wireload2x.parse_figures("energy_pj_bit = 0.412    # limit 0.6\n") == {
        "energy_pj_bit": [0.412]}


def test_parse_figures_garbled_fails():
    with pytest.raises(OutputError, match="align_setup_ps"):
        wireload2x.parse_figures(case("wireload2x_ser84_garbled.txt"))


def test_parse_figures_not_a_number_fails():
    with pytest.raises(OutputError, match="not a number"):
        wireload2x.parse_figures("phase_skew_ps = n/a\n")


def test_parse_figures_stray_text_fails():
    with pytest.raises(OutputError, match="unparsed"):
        wireload2x.parse_figures("Traceback (most recent call last):\n")


# ------------------------------------------------------------------------------
# Rows printed by signoff
# ------------------------------------------------------------------------------

def test_parse_rows_known_lines():
    rows = wireload2x.parse_rows(case("wireload2x_model_sim.txt"))
    assert [row.name for row in rows] == ["output_impedance_wl2x", "model_far_eye_mask_wl2x",
                                          "wake_time_wl2x", "ber_estimate"]
    zout, eye, wake, _ = rows
    assert (zout.status, zout.value, zout.unit, zout.low, zout.high, zout.where) == (
        "missed on the schematic", 56.2, "ohm", 45, 55, "ss wl=2.0")
    assert (eye.low, eye.high) == (40, None)
    assert (wake.unit, wake.low, wake.high) == ("word clocks", None, 32)


def test_parse_rows_not_measured():
    rows = wireload2x.parse_rows(case("wireload2x_zcomp_failed.txt"))
    assert len(rows) == 1
    assert (rows[0].value, rows[0].status) == (None, "not measured")
    assert "trim search ran out of codes" in rows[0].why


def test_parse_rows_garbled_fails():
    with pytest.raises(OutputError, match="row"):
        wireload2x.parse_rows("row output_impedance_wl2x met 49.1 ohm\n")


def test_parse_limit_unknown_fails():
    with pytest.raises(OutputError, match="limit"):
        wireload2x.parse_limit("within 5")


# ------------------------------------------------------------------------------
# Margins
# ------------------------------------------------------------------------------

def test_margin_sides():
    assert wireload2x.margin(56.9, 10, None) == pytest.approx(46.9)
    assert wireload2x.margin(28.9, None, 20) == pytest.approx(-8.9)
    assert wireload2x.margin(49.1, 45, 55) == pytest.approx(4.1)
    assert wireload2x.margin(53.0, 45, 55) == pytest.approx(2.0)
    assert wireload2x.margin(1.0, None, None) is None


@pytest.mark.parametrize("values", [[49.1, 53.5], [53.5, 49.1]])
def test_worst_both_orders(values):
    assert wireload2x.worst(values, 45, None) == 49.1
    assert wireload2x.worst(values, None, 55) == 53.5
    assert wireload2x.worst(values, 45, 55) == 53.5


def test_worst_without_limit_takes_largest_size():
    assert wireload2x.worst([3.0, -7.5], None, None) == -7.5


# ------------------------------------------------------------------------------
# Table entries
# ------------------------------------------------------------------------------

def test_block_bench_entries():
    result = Result("ser84", 0, case("wireload2x_ser84.txt"), case("wireload2x_ser84.txt"))
    entries = wireload2x.bench_entries(result, [b for b in wireload2x.BUDGETS
                                                if b.job == "ser84"])
    mux = entry(entries, "ser84.mux_ck_to_out_ps")
    assert (mux.value, mux.margin, mux.status, mux.met) == ("28.9 ps", "-8.9 ps", "not met", False)
    align = entry(entries, "ser84.align_hold_ps")
    assert (align.limit, align.margin, align.status) == ("≥ 10", "8.7 ps", "met")
    assert "ser84.py, ss wl 2, schematic" == align.run
    assert wireload2x.exit_status(entries) == 1


def test_driver_entries():
    text = case("wireload2x_driver.txt")
    entries = wireload2x.bench_entries(Result("driver", 0, text, text),
                                       [b for b in wireload2x.BUDGETS if b.job == "driver"])
    linearity = entry(entries, "driver.zout_linearity_pct")
    assert (linearity.value, linearity.margin, linearity.status) == ("2.4 %", "0.6 %", "met")
    delay = entry(entries, "driver.predrv_delay_ps")
    assert (delay.margin, delay.status) == ("-26.2 ps", "not met")
    assert entry(entries, "driver.predrv_skew_ps").status == "met"


def test_missing_figure_breaks_the_table():
    budgets = [Budget("ser84", "align_setup_ps", 10, None, "ps", "architecture, section 3"),
               Budget("ser84", "dcd_ps", None, 7.5, "ps", "architecture, section 3")]
    text = case("wireload2x_ser84.txt")
    entries = wireload2x.bench_entries(Result("ser84", 0, text, text), budgets)
    assert entry(entries, "ser84.dcd_ps").status == "missing"
    assert entry(entries, "ser84.align_setup_ps").status == "met"
    assert wireload2x.exit_status(entries) == 2


def test_garbled_output_breaks_every_budget():
    text = case("wireload2x_ser84_garbled.txt")
    entries = wireload2x.bench_entries(Result("ser84", 0, text, text),
                                       [b for b in wireload2x.BUDGETS if b.job == "ser84"])
    assert entries and all(e.broken for e in entries)
    hold = entry(entries, "ser84.align_hold_ps")
    assert hold.status == "unparsed output"
    assert "align_setup_ps = 31.2 ps" in hold.detail


def test_failed_block_bench_breaks_its_budgets():
    text = case("wireload2x_ser84.txt")
    entries = wireload2x.bench_entries(Result("ser84", 1, text, text),
                                       [b for b in wireload2x.BUDGETS if b.job == "ser84"])
    assert all(e.broken and e.status == "bench failed (exit 1)" for e in entries)


def test_signoff_rows_keep_signoff_verdicts():
    result = Result("model", 1, case("wireload2x_model_sim.txt"), "far_eye_mv = 99.3\n")
    entries = wireload2x.bench_entries(result, [])
    zout = entry(entries, "output_impedance_wl2x")
    assert (zout.limit, zout.value, zout.margin) == ("≥ 45 and ≤ 55", "56.2 ohm", "-1.2 ohm")
    assert (zout.status, zout.met, zout.broken) == ("missed on the schematic", False, False)
    assert zout.source == "specification row"
    assert entry(entries, "wake_time_wl2x").met
    stretch = entry(entries, "ber_estimate")
    assert (stretch.status, stretch.met) == ("missed on the schematic (stretch)", True)
    assert wireload2x.exit_status(entries) == 1


def test_signoff_bench_budgets_from_command_log():
    result = Result("lbstart", 0, case("wireload2x_lbstart_sim.txt"),
                    case("wireload2x_lbstart_command.log"))
    entries = wireload2x.bench_entries(result, [b for b in wireload2x.BUDGETS
                                                if b.job == "lbstart"])
    assert entry(entries, "loopback_start_slips").met
    hold = entry(entries, "lbstart.word_hold_ps")
    assert (hold.margin, hold.status) == ("-1.5 ps", "not met")
    assert entry(entries, "lbstart.word_setup_ps").margin == "222 ps"


def test_signoff_bench_failure_is_broken():
    result = Result("zcomp", 1, case("wireload2x_zcomp_failed.txt"), "")
    budgets = [Budget("zcomp", "offset_mv", None, 10, "mV", "architecture, section 4")]
    entries = wireload2x.bench_entries(result, budgets)
    assert entry(entries, "comparator_offset_wl2x").broken
    budget = entry(entries, "zcomp.offset_mv")
    assert budget.broken and "ran out of codes" in budget.detail
    assert wireload2x.exit_status(entries) == 2


def test_signoff_exit_without_missed_row_is_broken():
    result = Result("lbstart", 2, case("wireload2x_lbstart_sim.txt"),
                    case("wireload2x_lbstart_command.log"))
    entries = wireload2x.bench_entries(result, [])
    assert entry(entries, "lbstart rows").status == "bench failed (exit 2)"
    assert wireload2x.exit_status(entries) == 2


def test_signoff_bench_without_rows_is_broken():
    result = Result("lane", 0, "Not a sign-off.\n", "prbs_bits = 127\n")
    entries = wireload2x.bench_entries(result, [])
    assert entry(entries, "lane rows").status == "no row verdict printed"


def test_command_log_missing_fails(tmp_path):
    with pytest.raises(OutputError, match="command.log"):
        wireload2x.command_log(tmp_path, "model")


def test_command_log_found(tmp_path):
    folder = tmp_path / "build" / "signoff" / "kurbel_tx.sim.model" / "spec" / "model" / "ss_wl_2.0"
    folder.mkdir(parents=True)
    (folder / "command.log").write_text("far_eye_mv = 99.3\n")
    assert wireload2x.command_log(tmp_path, "model") == "far_eye_mv = 99.3\n"


def test_table_lists_every_entry():
    text = case("wireload2x_ser84.txt")
    entries = wireload2x.margin_table([Result("ser84", 0, text, text)])
    table = wireload2x.format_table(entries)
    assert table.count("\n") == len(entries) + 2
    assert "| ser84.mux_ck_to_out_ps" in table


def test_every_budget_names_its_source():
    for budget in wireload2x.BUDGETS:
        assert budget.job in wireload2x.JOBS
        assert budget.source.startswith("architecture, section ") or budget.source == "no budget"


def test_run_that_never_started_is_broken():
    result = Result("driver", -1, "", error="could not start: no such file")
    budgets = [b for b in wireload2x.BUDGETS if b.job == "driver"]
    entries = wireload2x.bench_entries(result, budgets)
    assert len(entries) == len(budgets) + 1
    assert all(e.broken and e.status == "could not run" for e in entries)
    assert all("could not start" in e.detail for e in entries)
