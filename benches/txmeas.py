# ------------------------------------------------------------------------------
# txmeas.py         eye, bit and energy measures for the lane
# ------------------------------------------------------------------------------

import math
import operator
from pathlib import Path

import numpy as np


class MeasureError(Exception):
    """A measure that cannot be made from the data given."""


# ------------------------------------------------------------------------------
# Input checks
# ------------------------------------------------------------------------------

def _integer(value, name, lowest):
    try:
        number = operator.index(value)
    except TypeError:
        raise MeasureError(f"{name} must be an integer, got {value!r}") from None
    if number < lowest:
        raise MeasureError(f"{name} must be at least {lowest}, got {number}")
    return number


def _finite(value, name):
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise MeasureError(f"{name} must be a number, got {value!r}") from None
    if not math.isfinite(number):
        raise MeasureError(f"{name} must be finite, got {number}")
    return number


def _positive(value, name):
    number = _finite(value, name)
    if number <= 0:
        raise MeasureError(f"{name} must be positive, got {number}")
    return number


def _trace(t, v):
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or v.shape != t.shape:
        raise MeasureError(f"time and value must be 1-D and of one length, got {t.shape} and {v.shape}")
    if t.size < 2:
        raise MeasureError("a trace needs at least two points")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise MeasureError("trace holds a value that is not finite")
    if np.any(np.diff(t) <= 0):
        raise MeasureError("time is not increasing")
    return t, v


def _times(values, name):
    try:
        array = np.asarray(values, dtype=float)
    except (TypeError, ValueError):
        raise MeasureError(f"{name} must hold numbers") from None
    if array.ndim != 1:
        raise MeasureError(f"{name} must be 1-D, got shape {array.shape}")
    if not np.all(np.isfinite(array)):
        raise MeasureError(f"{name} holds a value that is not finite")
    return array


def _bits(bits, name):
    array = np.asarray(bits)
    if array.ndim != 1:
        raise MeasureError(f"{name} must be 1-D, got shape {array.shape}")
    if not np.all((array == 0) | (array == 1)):
        raise MeasureError(f"{name} must hold only 0 and 1")
    return array.astype(np.uint8)


# ------------------------------------------------------------------------------
# Pattern
# ------------------------------------------------------------------------------

def prbs7(count, seed=0x7F):
    """PRBS7 (x^7 + x^6 + 1) as a uint8 array of 0/1.

    Fibonacci form: the new bit is b6 ^ b5 of the 7-bit state, it is shifted
    in at bit 0 and it is also the output bit.
    """
    count = _integer(count, "count", 0)
    state = _integer(seed, "seed", 1)
    if state > 0x7F:
        raise MeasureError(f"seed must fit in 7 bits, got {state:#x}")

    sequence = np.empty(count, dtype=np.uint8)
    for index in range(count):
        new = ((state >> 6) ^ (state >> 5)) & 1
        state = ((state << 1) | new) & 0x7F
        sequence[index] = new
    return sequence


# ------------------------------------------------------------------------------
# Simulator output
# ------------------------------------------------------------------------------

def read_wrdata(path, columns):
    """Read an ngspice wrdata file of real vectors (x y x y ...).

    Returns (t, [y1, y2, ...]). The file must be written without wr_vecnames
    and without wr_singlescale, and every x column must repeat the first one.
    Set numdgt=15 before wrdata, because the default eight digits can print two
    close time points alike and such a file is refused here.
    """
    columns = _integer(columns, "columns", 1)
    width = 2 * columns
    path = Path(path)
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise MeasureError(f"cannot read {path}: {error}") from None

    rows = []
    numbers = []
    for number, line in enumerate(text.splitlines(), start=1):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != width:
            raise MeasureError(f"{path}:{number}: {len(fields)} fields, expected {width}")
        try:
            row = [float(field) for field in fields]
        except ValueError:
            raise MeasureError(f"{path}:{number}: field that is not a number") from None
        if not all(math.isfinite(value) for value in row):
            raise MeasureError(f"{path}:{number}: value that is not finite")
        rows.append(row)
        numbers.append(number)
    if not rows:
        raise MeasureError(f"{path} holds no data")

    data = np.array(rows)
    t = data[:, 0]
    for column in range(2, width, 2):
        if not np.allclose(data[:, column], t, rtol=1e-9, atol=0.0):
            raise MeasureError(f"{path}: x column {column + 1} differs from column 1")
    steps = np.flatnonzero(np.diff(t) <= 0)
    if steps.size:
        raise MeasureError(f"{path}:{numbers[steps[0] + 1]}: time is not increasing")
    return t, [data[:, column + 1].copy() for column in range(0, width, 2)]


# ------------------------------------------------------------------------------
# Sampling and bits
# ------------------------------------------------------------------------------

def sample(t, v, times):
    """Linear interpolation of v(t) at the given times, all inside t."""
    t, v = _trace(t, v)
    query = np.asarray(times, dtype=float)
    if not np.all(np.isfinite(query)):
        raise MeasureError("sample time is not finite")
    if query.size and (query.min() < t[0] or query.max() > t[-1]):
        raise MeasureError(
            f"sample times {query.min():.6g} to {query.max():.6g} s lie outside the data "
            f"({t[0]:.6g} to {t[-1]:.6g} s)")
    return np.interp(query, t, v)


def slice_bits(t, v, t_first, ui, count, threshold=0.0):
    """Slice v against threshold at t_first + k*ui for k = 0 .. count-1."""
    t_first = _finite(t_first, "t_first")
    ui = _positive(ui, "ui")
    count = _integer(count, "count", 0)
    threshold = _finite(threshold, "threshold")
    times = t_first + np.arange(count) * ui
    return (sample(t, v, times) > threshold).astype(np.uint8)


def align(sent, received, max_shift):
    """Best shift s in 0..max_shift of received[0:n] against sent[s:s+n].

    Returns (shift, errors, polarity). Ties go to the smallest shift, and the
    polarity is -1 only when the inverted stream has strictly fewer errors.
    """
    sent = _bits(sent, "sent")
    received = _bits(received, "received")
    max_shift = _integer(max_shift, "max_shift", 0)
    length = received.size
    if length == 0:
        raise MeasureError("received stream is empty")
    if sent.size < length + max_shift:
        raise MeasureError(
            f"sent stream of {sent.size} bits is shorter than {length} received "
            f"plus {max_shift} shifts")

    straight = np.array([np.count_nonzero(sent[shift:shift + length] != received)
                         for shift in range(max_shift + 1)])
    inverted = length - straight

    # argmin returns the first minimum, which is the smallest shift
    shift = int(np.argmin(straight))
    shift_inverted = int(np.argmin(inverted))
    if inverted[shift_inverted] < straight[shift]:
        return shift_inverted, int(inverted[shift_inverted]), -1
    return shift, int(straight[shift]), 1


def count_errors(sent, received):
    """Number of positions in which two bit streams of one length differ."""
    sent = _bits(sent, "sent")
    received = _bits(received, "received")
    if sent.size != received.size:
        raise MeasureError(f"stream lengths differ: {sent.size} sent, {received.size} received")
    return int(np.count_nonzero(sent != received))


# ------------------------------------------------------------------------------
# Eye
# ------------------------------------------------------------------------------

def _eye_profile(t, v, t_start, ui, bits, points, phase_count):
    """Inner eye height at the phases index/points for index < phase_count."""
    t, v = _trace(t, v)
    t_start = _finite(t_start, "t_start")
    ui = _positive(ui, "ui")
    bits = _bits(bits, "bits")
    ones = bits == 1
    if ones.all() or not ones.any():
        raise MeasureError("the eye needs both ones and zeros")

    # phase grid by trace, labelled by the slot that holds each sample
    index = np.arange(phase_count)[:, None]
    trace = np.arange(bits.size)[None, :]
    label = trace + index // points
    times = t_start + (trace + index / points) * ui
    inside = (label < bits.size) & (times >= t[0]) & (times <= t[-1])
    values = np.interp(times, t, v)
    label_one = np.zeros(inside.shape, dtype=bool)
    label_one[inside] = ones[label[inside]]
    label_zero = inside & ~label_one

    lowest_one = np.where(label_one, values, np.inf).min(axis=1)
    highest_zero = np.where(label_zero, values, -np.inf).max(axis=1)
    missing = np.flatnonzero(np.isinf(lowest_one) | np.isinf(highest_zero))
    if missing.size:
        raise MeasureError(
            f"no ones or no zeros inside the data at phase {missing[0] / points:.4f} UI")
    return lowest_one - highest_zero


def _centre_of_best(values):
    """Centre index of the longest circular run that ties for the maximum.

    Returns None when every value ties.
    """
    top = values.max()
    tolerance = 1e-9 * max(float(np.abs(values).max()), 1e-30)
    tied = values >= top - tolerance
    if tied.all():
        return None

    # walk the runs starting at a value that is not tied
    size = values.size
    offset = int(np.argmin(tied))
    rolled = np.roll(tied, -offset)
    best_length, best_centre = 0, 0.0
    start = None
    for position in range(size + 1):
        if position < size and rolled[position]:
            if start is None:
                start = position
        elif start is not None:
            length = position - start
            centre = (offset + start + (length - 1) / 2) % size
            if length > best_length or (length == best_length and centre < best_centre):
                best_length, best_centre = length, centre
            start = None
    return best_centre


def eye_height(t, v, t_start, ui, bits, window_ui=0.40, points=64):
    """Inner opening over the best window of window_ui on the folded eye.

    Bit k occupies [t_start + k*ui, t_start + (k+1)*ui). Returns (height,
    p_centre) with p_centre in UI in [0, 1). A closed eye gives a negative
    height.
    """
    window_ui = _positive(window_ui, "window_ui")
    if window_ui >= 1:
        raise MeasureError(f"window_ui must be below 1 UI, got {window_ui}")
    points = _integer(points, "points", 2)

    # the window is closed at both ends, so it holds span + 1 phases
    span = int(math.floor(window_ui * points + 1e-9))
    heights = _eye_profile(t, v, t_start, ui, bits, points, points + span)
    window = np.array([heights[start:start + span + 1].min() for start in range(points)])

    centre = _centre_of_best(window)
    if centre is None:
        p_centre = 0.5
    else:
        p_centre = (centre / points + window_ui / 2) % 1.0
    return float(window.max()), float(p_centre)


def best_phase(t, v, t_start, ui, bits, points=64):
    """Phase in UI, in [0, 1), of the largest inner eye height."""
    points = _integer(points, "points", 2)
    heights = _eye_profile(t, v, t_start, ui, bits, points, points)
    centre = _centre_of_best(heights)
    return 0.5 if centre is None else float(centre / points)


# ------------------------------------------------------------------------------
# Energy
# ------------------------------------------------------------------------------

def window(t, v, t0, t1):
    """Times and values of a trace over [t0, t1], both ends interpolated."""
    t, v = _trace(t, v)
    t0 = _finite(t0, "t0")
    t1 = _finite(t1, "t1")
    if not t[0] <= t0 < t1 <= t[-1]:
        raise MeasureError(
            f"interval {t0:.6g} to {t1:.6g} s is empty or outside the data "
            f"({t[0]:.6g} to {t[-1]:.6g} s)")
    inside = (t > t0) & (t < t1)
    times = np.concatenate(([t0], t[inside], [t1]))
    values = np.concatenate(([np.interp(t0, t, v)], v[inside], [np.interp(t1, t, v)]))
    return times, values


def time_average(t, v, t0, t1):
    """Mean of a trace over [t0, t1], each step weighted by its length."""
    times, values = window(t, v, t0, t1)
    return float(np.sum(np.diff(times) * (values[1:] + values[:-1]) / 2) / (times[-1] - times[0]))


def energy_per_bit(t, i_supply, vdd, t0, t1, bits):
    """Supply energy over [t0, t1] divided by bits, in joules.

    i_supply is the current drawn from the supply, positive when drawn.
    """
    vdd = _positive(vdd, "vdd")
    bits = _positive(bits, "bits")
    charge = time_average(t, i_supply, t0, t1) * (t1 - t0)
    return vdd * charge / bits


# ------------------------------------------------------------------------------
# Crossings
# ------------------------------------------------------------------------------

def crossings(t, v, level):
    """All crossings of level as a list of (time, direction) pairs.

    The direction is +1 rising and -1 falling. A sample exactly at level counts
    as above it, so rising and falling crossings always alternate.
    """
    t, v = _trace(t, v)
    level = _finite(level, "level")
    above = v >= level
    edges = np.flatnonzero(above[1:] != above[:-1])
    fraction = (level - v[edges]) / (v[edges + 1] - v[edges])
    times = t[edges] + fraction * (t[edges + 1] - t[edges])
    directions = np.where(above[edges + 1], 1, -1)
    return [(float(time), int(direction)) for time, direction in zip(times, directions)]


def first_crossing(t, v, level, after, rising=True):
    """Time of the first crossing of level later than after, in one direction."""
    after = _finite(after, "after")
    wanted = 1 if rising else -1
    for time, direction in crossings(t, v, level):
        if direction == wanted and time > after:
            return time
    edge = "rising" if rising else "falling"
    raise MeasureError(f"no {edge} crossing of {level:.6g} after {after:.6g} s")


# ------------------------------------------------------------------------------
# Timing windows
# ------------------------------------------------------------------------------

def timing_window(data_edges, clock_edges):
    """Worst setup (clock edge after a data edge) and hold (data edge after
    the clock edge before it) over all data edges, in seconds."""
    data = _times(data_edges, "data edges")
    clocks = np.sort(_times(clock_edges, "clock edges"))
    if len(data) == 0 or len(clocks) < 2:
        raise MeasureError("too few edges for a timing window")
    setups, holds = [], []
    for edge in data:
        later = clocks[clocks > edge]
        earlier = clocks[clocks <= edge]
        if len(later):
            setups.append(later[0] - edge)
        if len(earlier):
            holds.append(edge - earlier[-1])
    if not setups or not holds:
        raise MeasureError("data edges lie outside the clocked span")
    return min(setups), min(holds)


def sample_offset(data_edges, clock_edges, ui):
    """Sampling instant against the eye centre, in UI, positive when late.

    For every clock edge the nearest data edge before it and after it (within
    one UI) are found. The eye centre is half-way between the latest edge
    before and the earliest edge after over all clock edges."""
    data = np.sort(_times(data_edges, "data edges"))
    clocks = _times(clock_edges, "clock edges")
    ui = _positive(ui, "ui")
    if len(clocks) == 0 or len(data) < 2:
        raise MeasureError("too few edges for a sampling offset")
    opening, closing = [], []
    for edge in clocks:
        before = data[(data > edge - ui) & (data <= edge)]
        after = data[(data > edge) & (data < edge + ui)]
        if len(before):
            opening.append(before[-1] - edge)
        if len(after):
            closing.append(after[0] - edge)
    if not opening or not closing:
        raise MeasureError("no data edges around the sampling clock")
    return -(max(opening) + min(closing)) / 2 / ui


# ------------------------------------------------------------------------------
# Supply bounce
# ------------------------------------------------------------------------------

def peak_to_peak(t, v, t0, t1):
    """Highest minus lowest value of v over [t0, t1], both ends interpolated."""
    _, values = window(t, v, t0, t1)
    return float(values.max() - values.min())


def supply_bounce(t, v_vdd, v_vss, t0, t1):
    """Peak-to-peak of vdd - vss, of vdd and of vss over [t0, t1], in volts.

    Both rails are taken against the bench ground, so the first figure is the
    bounce across the circuit and the other two that of each rail alone.
    """
    t, v_vdd = _trace(t, v_vdd)
    _, v_vss = _trace(t, v_vss)
    return (peak_to_peak(t, v_vdd - v_vss, t0, t1),
            peak_to_peak(t, v_vdd, t0, t1),
            peak_to_peak(t, v_vss, t0, t1))
