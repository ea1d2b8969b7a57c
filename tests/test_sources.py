# ------------------------------------------------------------------------------
# test_sources.py   breakpoint-free clock and bit sources
# ------------------------------------------------------------------------------
# The clock's level, crossings and edge are checked against their definition,
# first in Python and then as ngspice runs the B source line.

import shutil
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import sources  # noqa: E402
import spicerun  # noqa: E402
import txmeas  # noqa: E402

PERIOD = 250e-12
VDD = 0.7


def crossing(level, t0, t1, fall, edge):
    """Time in [t0, t1] at which the clock passes level, by bisection."""
    f = lambda t: sources.clock_level(t, fall, PERIOD, VDD, edge) - level
    a, b = t0, t1
    assert f(a) * f(b) < 0
    for _ in range(80):
        m = (a + b) / 2
        if f(a) * f(m) <= 0:
            b = m
        else:
            a = m
    return (a + b) / 2


def test_clock_level_falls_at_fall_and_rises_half_a_period_later():
    fall, edge = 105e-12, 8e-12
    assert sources.clock_level(fall, fall, PERIOD, VDD, edge) == pytest.approx(VDD / 2)
    assert sources.clock_level(fall - PERIOD / 4, fall, PERIOD, VDD, edge) == pytest.approx(VDD, abs=1e-6)
    # held high before the first fall, as a pulse source holds its first level
    assert sources.clock_level(fall - PERIOD / 2, fall, PERIOD, VDD, edge) == VDD
    assert sources.clock_level(0.0, fall, PERIOD, VDD, edge) == VDD
    assert sources.clock_level(fall + PERIOD / 4, fall, PERIOD, VDD, edge) == pytest.approx(0.0, abs=1e-6)
    # falling at fall, not rising
    assert sources.clock_level(fall + 2e-12, fall, PERIOD, VDD, edge) < VDD / 2
    rise = crossing(VDD / 2, fall + PERIOD / 4, fall + 3 * PERIOD / 4, fall, edge)
    assert rise == pytest.approx(fall + PERIOD / 2, abs=1e-15)


@pytest.mark.parametrize("edge", [6e-12, 12e-12])
def test_clock_edge_is_the_asked_10_to_90_time(edge):
    fall = PERIOD
    t90 = crossing(0.9 * VDD, fall - PERIOD / 8, fall, fall, edge)
    t10 = crossing(0.1 * VDD, fall, fall + PERIOD / 8, fall, edge)
    assert t10 - t90 == pytest.approx(edge, rel=0.01)


def test_clock_refuses_an_edge_it_cannot_make():
    for edge in (0.0, -1e-12, PERIOD / 4):
        with pytest.raises(ValueError):
            sources.tanh_gain(PERIOD, edge)


def test_bits_refuses_bad_points():
    with pytest.raises(ValueError):
        sources.bits("x", "x", [(1e-12, 0.0), (2e-12, 0.7)], 1e-9)
    with pytest.raises(ValueError):
        sources.bits("x", "x", [(0.0, 0.0), (2e-12, 0.7), (2e-12, 0.0)], 1e-9)
    with pytest.raises(ValueError):
        sources.bits("x", "x", [], 1e-9)


def test_bits_holds_its_last_level_past_the_end():
    line = sources.bits("d", "d", [(0.0, 0.0), (1e-9, 0.0), (1.1e-9, 0.7)], 2e-9)
    numbers = [float(x) for x in line.split("pwl(time,")[1].rstrip(")").split(",")]
    times, levels = numbers[0::2], numbers[1::2]
    assert levels[-1] == levels[-2] == pytest.approx(0.7)
    assert times[-1] > 2e-9


def run_ngspice(tmp_path, lines, stop, probes):
    """The source lines into 1 kohm loads, run through the benches' ngspice runner."""
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    spicerun.write_spiceinit(str(tmp_path))
    (tmp_path / "sources.sp").write_text(
        "* sources\n" + "\n".join(lines) + "\n"
        + "\n".join(f"R{p} {p} 0 1k" for p in probes) + "\n"
        + ".control\nset numdgt=15\n"
        + f"tran 0.1p {stop:.4e} 0 0.2p\n"
        + "wrdata wave.txt " + " ".join(f"v({p})" for p in probes) + "\nquit\n.endc\n.end\n")
    spicerun.run(str(tmp_path), "sources.sp", 120)
    return txmeas.read_wrdata(str(tmp_path / "wave.txt"), len(probes))


def test_ngspice_runs_the_clock_as_written(tmp_path):
    fall, edge = 105e-12, 8e-12
    t, (v,) = run_ngspice(tmp_path, [sources.clock("ck", "ck", fall, PERIOD, VDD, edge)],
                          4 * PERIOD, ["ck"])
    found = txmeas.crossings(t, v, VDD / 2)
    # no edge before the first fall
    assert found[0][0] == pytest.approx(fall, abs=0.1e-12) and found[0][1] < 0
    assert np.all(v[t < fall - PERIOD / 4] == pytest.approx(VDD, abs=1e-9))
    falls = [x for x, sense in found if sense < 0]
    rises = [x for x, sense in found if sense > 0]
    assert np.allclose(falls[:3], [fall + n * PERIOD for n in range(3)], atol=0.1e-12)
    assert np.allclose(rises[:3], [fall + PERIOD / 2 + n * PERIOD for n in range(3)], atol=0.1e-12)
    t90 = [x for x, sense in txmeas.crossings(t, v, 0.9 * VDD) if sense < 0][0]
    t10 = [x for x, sense in txmeas.crossings(t, v, 0.1 * VDD) if sense < 0][0]
    assert t10 - t90 == pytest.approx(edge, rel=0.05)


def test_ngspice_runs_the_bits_as_written(tmp_path):
    points = [(0.0, 0.7), (100e-12, 0.7), (115e-12, 0.0), (300e-12, 0.0), (315e-12, 0.7)]
    t, (v,) = run_ngspice(tmp_path, [sources.bits("d", "d", points, 400e-12)], 600e-12, ["d"])
    for when, level in ((50e-12, 0.7), (107.5e-12, 0.35), (200e-12, 0.0), (390e-12, 0.7),
                        (590e-12, 0.7)):
        assert txmeas.sample(t, v, [when])[0] == pytest.approx(level, abs=1e-3), when
