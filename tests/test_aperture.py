# ------------------------------------------------------------------------------
# test_aperture.py  sampler aperture measurement
# ------------------------------------------------------------------------------

import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))

import aperture  # noqa: E402
import txmeas  # noqa: E402

VDD = 0.7
PERIOD = aperture.PERIOD


# ------------------------------------------------------------------------------
# Synthetic sampler
# ------------------------------------------------------------------------------

def ramp_wave(t, edges, start_level, edge_time=8e-12):
    """Rail-to-rail wave that toggles at each edge time with a linear edge."""
    v = np.full(t.shape, start_level, dtype=float)
    level = start_level
    for time in edges:
        target = VDD - level
        slope = np.clip((t - (time - edge_time / 2)) / edge_time, 0.0, 1.0)
        v = np.where(t >= time - edge_time / 2, level + (target - level) * slope, v)
        level = target
    return v


def synthetic_run(offsets_rising, offsets_falling, rise_step, fall_step):
    """ckf, din and q of an ideal sampler with given steps for each direction."""
    targets = aperture.paired(offsets_rising, offsets_falling)
    t0 = 400e-12
    fires = [t0 + k * PERIOD for k in range(len(targets))]
    data_edges = [fire + offset for fire, (offset, _) in zip(fires, targets)]
    t = np.arange(0.0, t0 + (len(targets) + 1) * PERIOD, 0.1e-12)

    # ckf falls at each firing and rises half a period later
    ckf_edges = []
    for fire in fires:
        ckf_edges += [fire, fire + PERIOD / 2]
    ckf = ramp_wave(t, ckf_edges, VDD)

    din = ramp_wave(t, data_edges, 0.0)

    # q takes the new level when the edge came before the step
    q_edges, level = [], 0
    for fire, (offset, direction) in zip(fires, targets):
        step = rise_step if direction > 0 else fall_step
        new = 1 if direction > 0 else 0
        decision = new if offset < step else 1 - new
        if decision != level:
            q_edges.append(fire + 30e-12)
            level = decision
    q = ramp_wave(t, q_edges, 0.0)
    return t, ckf, din, q, fires


# ------------------------------------------------------------------------------
# Decision step
# ------------------------------------------------------------------------------

def test_step_half_way_between_last_new_and_first_old():
    offsets = np.arange(-10e-12, 10.1e-12, 2e-12)
    took = offsets < 3e-12
    assert aperture.decision_step(offsets, took) == pytest.approx(3e-12, abs=1e-16)


def test_step_ignores_input_order():
    offsets = np.arange(-10e-12, 10.1e-12, 2e-12)
    took = offsets < -5e-12
    order = np.random.default_rng(7).permutation(offsets.size)
    assert aperture.decision_step(offsets[order], took[order]) == pytest.approx(-5e-12, abs=1e-16)


@pytest.mark.parametrize("took", [
    [True, True, True, True],             # never changes
    [False, False, False, False],
    [False, True, True, False],           # starts after the step
    [True, False, True, False],           # changes three times
])
def test_step_refuses_a_sweep_without_one_change(took):
    with pytest.raises(txmeas.MeasureError):
        aperture.decision_step([0.0, 1e-12, 2e-12, 3e-12], np.array(took))


def test_step_refuses_garbled_input():
    with pytest.raises(txmeas.MeasureError):
        aperture.decision_step([0.0, 1e-12], np.array([True]))
    with pytest.raises(txmeas.MeasureError):
        aperture.decision_step([0.0, float("nan")], np.array([True, False]))
    with pytest.raises(txmeas.MeasureError):
        aperture.decision_step([0.0, 0.0, 1e-12], np.array([True, True, False]))
    with pytest.raises(txmeas.MeasureError):
        aperture.decision_step([0.0, 1e-12], np.array([1, 0]))


# ------------------------------------------------------------------------------
# Waveforms to decisions
# ------------------------------------------------------------------------------

GRID = np.arange(-6e-12, 14.1e-12, 1e-12)


@pytest.mark.parametrize("rise_step,fall_step", [(2.5e-12, 8.5e-12), (8.5e-12, 2.5e-12)])
def test_known_steps_each_direction(rise_step, fall_step):
    t, ckf, din, q, fires = synthetic_run(GRID, GRID, rise_step, fall_step)
    found = aperture.aperture(*aperture.cycle_decisions(t, ckf, din, q, VDD, fires))
    assert found["rise"] == pytest.approx(rise_step, abs=0.1e-12)
    assert found["fall"] == pytest.approx(fall_step, abs=0.1e-12)
    assert found["mean"] == pytest.approx(5.5e-12, abs=0.1e-12)


def test_negative_step_when_sampling_before_ckf():
    t, ckf, din, q, fires = synthetic_run(GRID - 8e-12, GRID - 8e-12, -4.5e-12, -6.5e-12)
    found = aperture.aperture(*aperture.cycle_decisions(t, ckf, din, q, VDD, fires))
    assert found["mean"] == pytest.approx(-5.5e-12, abs=0.1e-12)


def test_offsets_are_taken_from_the_falling_ckf_edge():
    t, ckf, din, q, fires = synthetic_run(GRID, GRID, 2.5e-12, 2.5e-12)
    offsets, took, rising = aperture.cycle_decisions(t, ckf, din, q, VDD, fires)
    expected = np.repeat(GRID, 2)
    assert offsets == pytest.approx(expected, abs=0.05e-12)
    assert list(rising) == [True, False] * GRID.size


def test_one_direction_only_is_refused():
    offsets = np.arange(-4e-12, 4.1e-12, 1e-12)
    with pytest.raises(txmeas.MeasureError):
        aperture.aperture(offsets, offsets < 0, np.ones(offsets.size, dtype=bool))


def test_planned_cycle_without_its_edge_is_refused():
    t, ckf, din, q, fires = synthetic_run(GRID, GRID, 2.5e-12, 2.5e-12)
    with pytest.raises(txmeas.MeasureError):
        aperture.cycle_decisions(t, ckf, np.full(t.shape, 0.0), q, VDD, fires)
    with pytest.raises(txmeas.MeasureError):
        aperture.cycle_decisions(t, ckf, din, q, VDD, fires + [fires[-1] + 10 * PERIOD])


def test_no_timed_cycle_is_refused():
    t = np.arange(0.0, 1e-9, 1e-12)
    flat = np.full(t.shape, VDD)
    with pytest.raises(txmeas.MeasureError):
        aperture.cycle_decisions(t, flat, flat, flat, VDD)


# ------------------------------------------------------------------------------
# Stimulus and set-up
# ------------------------------------------------------------------------------

def test_paired_targets_alternate_rising_first():
    targets = aperture.paired([1e-12, 2e-12], [3e-12, 4e-12])
    assert targets == [(1e-12, +1), (3e-12, -1), (2e-12, +1), (4e-12, -1)]


def test_sweep_refuses_targets_out_of_turn(tmp_path):
    with pytest.raises(aperture.BenchError):
        aperture.sweep(str(tmp_path), "x", "h", "n", VDD, 0.0, {+1: 0.0, -1: 0.0},
                       [(0.0, +1), (1e-12, +1)])


def test_plan_leaves_a_quiet_cycle_before_each_edge():
    delay = {+1: 80e-12, -1: 90e-12}
    source, fires = aperture.plan(aperture.paired([1e-12, 2e-12], [3e-12, 4e-12]), 150e-12, delay)
    assert np.diff(fires) == pytest.approx([2 * PERIOD] * 3)
    offsets = np.array(source) - np.array(fires) + np.array([80e-12, 90e-12, 80e-12, 90e-12])
    assert offsets == pytest.approx([1e-12, 3e-12, 2e-12, 4e-12])


def test_pwl_starts_high_and_toggles():
    values = [float(x.rstrip("p")) for x in aperture.pwl_edges([100e-12, 200e-12], VDD,
                                                                 300e-12).split()]
    times, levels = values[0::2], values[1::2]
    assert levels[0] == pytest.approx(VDD)
    assert levels[2] == pytest.approx(0.0)
    assert levels[-1] == pytest.approx(VDD)
    assert times[1] == pytest.approx(100 - aperture.EDGE * 1e12 / 2)
    assert all(b >= a for a, b in zip(times, times[1:]))


def test_missing_environment_fails(tmp_path):
    with pytest.raises(aperture.BenchError):
        aperture.aperture_offset_s({"SIGNOFF_VDD": "0.7"}, str(tmp_path))
    header = tmp_path / "header.sp"
    header.write_text("* empty\n")
    with pytest.raises(aperture.BenchError):
        aperture.aperture_offset_s({"SIGNOFF_HEADER": str(header),
                                    "SIGNOFF_NETLIST": str(tmp_path / "missing.sp"),
                                    "SIGNOFF_VDD": "0.7"}, str(tmp_path))
    with pytest.raises(aperture.BenchError):
        aperture.aperture_offset_s({"SIGNOFF_HEADER": str(header),
                                    "SIGNOFF_NETLIST": str(header),
                                    "SIGNOFF_VDD": "high"}, str(tmp_path))
