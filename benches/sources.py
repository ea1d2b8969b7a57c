# ------------------------------------------------------------------------------
# sources.py        bench clock and bit sources without breakpoints
# ------------------------------------------------------------------------------
"""Behavioural (B) sources for the clock phases and lanes of the loopback start deck.

ngspice puts a breakpoint at every corner of a PULSE or PWL source and, after
each one, restarts its time step at a tenth of the last step. Eight 4 GHz
phases give a corner every 7.8 ps, so a deck spends most of its steps climbing
back to its step limit. A B source has no corners for ngspice to stop at: the
step rests at its limit and the truncation-error control places the points on
each edge. The typical loopback start bench went from 817 to 601 CPU s with
the same words, latencies and sampling offsets (design notes, section 12.1).
The lane and loopback decks keep PULSE and PWL sources, because with these
they failed at ff (section 12.2).

clock() is a square wave built as vdd/2 * (1 - tanh(k * sin(w (t - fall)))):
it holds vdd until its first fall through vdd/2 at `fall`, rises half a period
later, and k sets the 10 to 90% edge. bits() is ngspice's pwl() function of
time, which extrapolates its end segments, so the last level is written twice.
"""

import math

# tanh(x) passes 10% and 90% of its swing at x = -/+ atanh(0.8)
_SPAN = 2.0 * math.atanh(0.8)


def tanh_gain(period, edge):
    """k of a clock of this period whose 10 to 90% edge lasts `edge` seconds.

    Near a crossing sin(w t) is w t, so the edge spans 2 atanh(0.8) / (k w).
    """
    if period <= 0 or edge <= 0 or edge >= period / 4:
        raise ValueError(f"a clock of period {period:g} s cannot have a {edge:g} s edge")
    return _SPAN / (2.0 * math.pi / period * edge)


def clock_level(t, fall, period, vdd, edge):
    """The clock source's value at time t (seconds); the model of clock()."""
    if t < fall - period / 4:
        return vdd
    k = tanh_gain(period, edge)
    return 0.5 * vdd * (1.0 - math.tanh(k * math.sin(2.0 * math.pi / period * (t - fall))))


def clock(name, node, fall, period, vdd, edge):
    """B source line of a clock whose first fall through vdd/2 is at `fall`.

    Like a pulse source, it holds vdd until that first edge: the sine's top,
    a quarter period before `fall`, is where the wave takes over, so the join
    moves the level by vdd * exp(-2k) and not its slope, and no phase switches
    while the supply ramps.
    """
    k = tanh_gain(period, edge)
    return (f"B{name} {node} 0 V = time < {fall - period / 4:.6e} ? {vdd:.6g} : "
            f"{0.5 * vdd:.6g} * (1 - tanh({k:.6g} * "
            f"sin({2.0 * math.pi / period:.10e} * (time - {fall:.6e}))))")


def bits(name, node, points, end):
    """B source line that follows (time, volts) points from 0 to past `end`.

    The first point must be at time 0 (a deck never asks for earlier) and
    the times must rise; the last level is held to `end` and beyond, so the
    end does not extrapolate a ramp.
    """
    if not points or points[0][0] != 0.0:
        raise ValueError(f"{name}: the points must start at time 0")
    times = [t for t, _ in points]
    if any(later <= earlier for earlier, later in zip(times, times[1:])):
        raise ValueError(f"{name}: the point times must rise")
    held = list(points)
    last = max(end, times[-1]) + 1e-9
    held.append((last, held[-1][1]))
    listed = ", ".join(f"{t:.6e}, {v:.6g}" for t, v in held)
    return f"B{name} {node} 0 V = pwl(time, {listed})"
