# ------------------------------------------------------------------------------
# test_flow.py      report reading of the flow bench
# ------------------------------------------------------------------------------
import json
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "flow"
sys.path.insert(0, str(ROOT / "benches"))

import flow  # noqa: E402


def read(name):
    return (CASES / name).read_text()


def corner(setup_ps, hold_ps, derate_pct):
    return {"setup_ps": setup_ps, "hold_ps": hold_ps, "derate_pct": derate_pct}


# ------------------------------------------------------------------------------
# Read-back after the clock tree
# ------------------------------------------------------------------------------
def test_readback_clean():
    figures, missing = flow.parse_readback(read("readback_clean.txt"))
    assert missing == []
    assert figures["clk2g_period_ps"] == 500
    assert figures["clk_word_period_ps"] == 2000
    assert figures["lb_input_max_ps"] == 450
    assert figures["lb_input_min_ps"] == 10
    assert figures["d8_output_max_ps"] == 50
    assert figures["unclocked_registers"] == 0
    assert flow.smallest_derate(figures, "case") == 5


def test_readback_net_derate_missing():
    figures, missing = flow.parse_readback(read("readback_net_derate.txt"))
    assert missing == ["early derate on nets", "late derate on nets"]
    assert flow.smallest_derate(figures, "case") == 0


def test_readback_io_delay_missing():
    figures, missing = flow.parse_readback(read("readback_lb_missing.txt"))
    assert missing == ["input delay -min on 8 of 8 lb ports"]
    assert "lb_input_min_ps" not in figures
    assert flow.smallest_derate(figures, "case") == 5


@pytest.mark.parametrize("name", ["readback_garbled.txt", "readback_unparsed.txt"])
def test_readback_bad_report_fails(name):
    with pytest.raises(flow.BenchError):
        flow.parse_readback(read(name))


def test_readback_without_derate_fails():
    text = "\n".join(line for line in read("readback_clean.txt").splitlines()
                     if not line.startswith("derate_net_late"))
    with pytest.raises(flow.BenchError, match="derate_net_late_pct"):
        flow.parse_readback(text)


def test_readback_empty_fails():
    with pytest.raises(flow.BenchError):
        flow.parse_readback("")


def test_readback_twice_fails():
    with pytest.raises(flow.BenchError, match="twice"):
        flow.parse_readback(read("readback_clean.txt") + "clk2g_period_ps = 500\n")


def test_missing_report_fails(tmp_path):
    with pytest.raises(flow.BenchError, match="missing read-back report"):
        flow.read(tmp_path / "4_readback.txt", "read-back report")


@pytest.mark.parametrize("values, smallest", [
    ((5, 4, 6, 5), 4),
    ((6, 5, 5, 4), 4),
    ((5, 5, 5, 2.5), 2.5),
    ((2.5, 5, 5, 5), 2.5),
])
def test_smallest_derate_both_orders(values, smallest):
    figures = dict(zip(flow.DERATES, values))
    assert flow.smallest_derate(figures, "case") == smallest


def test_stop_at_readback():
    figures, missing = flow.parse_readback(read("readback_net_derate.txt"))
    printed = dict(flow.stopped_figures(figures, missing, 2, 612.4))
    assert printed["derate_pct"] == 0
    assert printed["readback_derate_cell_late_pct"] == 5
    assert printed["flow_cpu_s"] == 612.4
    for row in ("route_violations", "setup_slack_slow_ns", "hold_slack_fast_ns"):
        assert row not in printed


def test_stop_without_failed_flow_fails():
    figures, missing = flow.parse_readback(read("readback_net_derate.txt"))
    with pytest.raises(flow.BenchError, match="went on"):
        flow.stopped_figures(figures, missing, 0, 612.4)


# ------------------------------------------------------------------------------
# Slack of the routed logic at one corner
# ------------------------------------------------------------------------------
def test_slack_clean():
    slow = flow.parse_slack(read("slack_slow.txt"), "slow", "case")
    fast = flow.parse_slack(read("slack_fast.txt"), "fast", "case")
    assert slow["setup_ps"] > 0 and slow["hold_ps"] > 0
    assert fast["setup_ps"] > 0 and fast["hold_ps"] > 0
    assert slow["derate_pct"] == fast["derate_pct"] == 5


def test_slack_negative_kept():
    slow = flow.parse_slack(read("slack_negative.txt"), "slow", "case")
    assert slow["setup_ps"] == -1.2885
    assert slow["hold_ps"] == -9.9284
    figures = dict(flow.routed_figures(0, {"slow": slow, "fast": corner(30.0, 9.0, 5)}, 4700, 1800, 1200))
    assert figures["setup_slack_slow_ns"] == -0.00129
    assert figures["hold_slack_slow_ns"] == -0.00993
    assert figures["hold_slack_fast_ns"] == 0.009


def test_slack_wrong_corner_fails():
    with pytest.raises(flow.BenchError, match="expected fast"):
        flow.parse_slack(read("slack_slow.txt"), "fast", "case")


@pytest.mark.parametrize("name", ["slack_garbled.txt", "slack_no_hold.txt", "slack_missing_derate.txt"])
def test_slack_bad_report_fails(name):
    with pytest.raises(flow.BenchError):
        flow.parse_slack(read(name), "slow", "case")


@pytest.mark.parametrize("slow_derate, fast_derate", [(5, 4), (4, 5)])
def test_derate_takes_worse_corner_both_orders(slow_derate, fast_derate):
    corners = {"slow": corner(10.0, 12.0, slow_derate), "fast": corner(30.0, 9.0, fast_derate)}
    figures = dict(flow.routed_figures(0, corners, 4700, 1800, 1200))
    assert figures["derate_pct"] == 4


def test_corners_stay_apart():
    corners = {"slow": corner(11.5, 12.6, 5), "fast": corner(29.7, 8.9, 5)}
    figures = dict(flow.routed_figures(0, corners, 4724, 1797, 1188))
    assert figures["setup_slack_slow_ns"] == 0.0115
    assert figures["hold_slack_slow_ns"] == 0.0126
    assert figures["setup_slack_fast_ns"] == 0.0297
    assert figures["hold_slack_fast_ns"] == 0.0089


def test_missing_corner_fails():
    with pytest.raises(flow.BenchError, match="fast"):
        flow.routed_figures(0, {"slow": corner(10.0, 12.0, 5)}, 4700, 1800, 1200)


# ------------------------------------------------------------------------------
# Route violations, CPU and instances
# ------------------------------------------------------------------------------
def test_route_clean():
    assert flow.count_violations(read("drc_clean.rpt")) == 0


def test_route_violations():
    assert flow.count_violations(read("drc_violations.rpt")) == 65


def test_route_garbled_fails():
    with pytest.raises(flow.BenchError):
        flow.count_violations(read("drc_garbled.rpt"))


def test_step_cpu():
    assert flow.step_cpu(read("step_log.txt"), "case") == pytest.approx(556.08)


@pytest.mark.parametrize("text", ["", "Elapsed time: 0:07.65[h:]min:sec. CPU time: user 7.1.8 sys 0.46 (99%).",
                                  "CPU time: user 1 sys 2\nCPU time: user 1 sys 2"])
def test_step_cpu_bad_fails(text):
    with pytest.raises(flow.BenchError):
        flow.step_cpu(text, "case")


def test_flow_cpu_sums_steps(tmp_path):
    (tmp_path / "1_2_yosys.log").write_text("CPU time: user 10.5 sys 0.5 (99%)\n")
    (tmp_path / "5_2_route.log").write_text(read("step_log.txt"))
    (tmp_path / "7_slack_slow.log").write_text("no CPU line\n")
    total, route = flow.flow_cpu(tmp_path)
    assert total == pytest.approx(567.08)
    assert route == pytest.approx(556.08)


def test_flow_cpu_without_logs_fails(tmp_path):
    with pytest.raises(flow.BenchError):
        flow.flow_cpu(tmp_path)


def test_instances():
    assert flow.instance_count(read("report.json"), "case") == 4413


@pytest.mark.parametrize("text", ["{", json.dumps({"finish__design__instance__area": 600}),
                                  json.dumps({"finish__design__instance__count": "4724"})])
def test_instances_bad_fails(text):
    with pytest.raises(flow.BenchError):
        flow.instance_count(text, "case")
